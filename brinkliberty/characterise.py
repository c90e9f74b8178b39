"""Characterisation of a cell list at every corner of a configuration.

Per corner, every cell first gets a DC job (truth table and leakage per state) and a probe job (input
capacitance, and delay and slew from a fast edge at loads up to the kit's max_capacitance). A ranges phase
then finds max_transition as a fixed point over every cell of the configuration, and with it the corner's
slew index and each cell's load index. Each arc and output edge then runs its grid, and a between-point
check at every interval centre adds index points until bilinear reading agrees with a direct run. An input
pin whose delay passes through zero along the slew index stops at a max_transition of its own.
"""
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import arcs as arcs_mod
from . import decks, latch, limits, measure, waveform
from .jobs import Job
from .kit import EXTRACTED, Kit
from .simulation import PointSet, driver_waveforms, holding, initial_state, input_crossing, make_point, run_sets

PROBE_LOADS = (1e-15, 10e-15, 100e-15)
# significant digits to which max_transition is rounded up
TOP_DIGITS = 3
# inner nodes of stacks go on drawing charge long after the output has settled; the corner's floor in
# absolute time covers the slowest of them (a floating node of isobufsrc_4 settles over about 60 ms at 0.30 V)
ENERGY_RESPONSES = 300
# a constraint run lets the output settle for this many delays and slews after its last input edge
CONSTRAINT_RESPONSES = 4
# a new table point's output edge is predicted from this many simulated points nearest to it
NEIGHBOURS = 4


class CellFailure(Exception):
    pass


class Estimate:
    """Delay and slew of a cell's output edge against load, from the probe (piecewise linear, extrapolated)."""

    def __init__(self, loads, delays, slews):
        self.loads, self.delays, self.slews = np.array(loads), np.array(delays), np.array(slews)

    def _at(self, values, load):
        if load <= self.loads[-1]:
            return float(np.interp(load, self.loads, values))
        slope = (values[-1] - values[-2]) / (self.loads[-1] - self.loads[-2])
        return float(values[-1] + slope * (load - self.loads[-1]))

    def delay(self, load):
        return self._at(self.delays, load)

    def slew(self, load):
        return self._at(self.slews, load)


@dataclass
class Ranges:
    slews: list
    max_transition: float
    loads: dict                 # cell: {output pin: load index}
    smallest_capacitance: float
    fastest_slew: float
    rounds: list                # (input slew, slowest output slew at max_capacitance) per round

    def data(self):
        return {"slews_s": self.slews, "max_transition_s": self.max_transition, "loads_f": self.loads,
                "smallest_capacitance_f": self.smallest_capacitance, "fastest_slew_s": self.fastest_slew,
                "rounds_s": self.rounds, "tolerance": limits.SLEW_CLOSURE_TOLERANCE}

    @classmethod
    def from_data(cls, data):
        try:
            return cls(slews=list(data["slews_s"]), max_transition=float(data["max_transition_s"]),
                       loads={cell: {pin: list(index) for pin, index in pins.items()}
                              for cell, pins in data["loads_f"].items()},
                       smallest_capacitance=float(data["smallest_capacitance_f"]),
                       fastest_slew=float(data["fastest_slew_s"]), rounds=[tuple(r) for r in data["rounds_s"]])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CellFailure(f"stored ranges are garbled: {error!r}")


def fixed_point_reached(slew, grown, tolerance=None):
    """True once the slowest output slew grows by less than the tolerance over its input slew."""
    tolerance = limits.SLEW_CLOSURE_TOLERANCE if tolerance is None else tolerance
    if not (slew > 0 and grown > 0):
        raise CellFailure(f"slews {slew} and {grown} s must be positive")
    return grown < slew * (1 + tolerance)


def round_up(value, digits):
    """value rounded up to the given significant digits."""
    if not value > 0:
        raise CellFailure(f"{value} cannot be rounded up to significant digits")
    scale = 10.0 ** (np.floor(np.log10(value)) - digits + 1)
    return float(f"{np.ceil(value / scale - 1e-9) * scale:.{digits}g}")


def needs_run(found, energy):
    """Whether a point runs: it has no figures yet, or it wants its energy and has run without it."""
    return found is None or (energy and found[2] is None)


def _grid_points(grid):
    return [(slew, load) for slew in grid["slews"] for load in grid["loads"]]


def guarded_delays(result, kind, edge, point, load):
    """The delays that a latch constraint guards at a point (enable slew, data slew) and the constraint's load:
    the data-to-output delay of the data's edge at the data slew for setup and hold, and the enable-to-output
    delays of both output edges at the enable slew for the pulse width, each read from its table."""
    cell = result.cell
    if kind == "pulse":
        wanted = [(f"{cell.latch['enable']}_{cell.outputs[0]}", out_edge, point[0]) for out_edge in waveform.EDGES]
    else:
        wanted = [(f"{cell.latch['data_in']}_{cell.outputs[0]}", edge, point[1])]
    delays = []
    for arc, out_edge, slew in wanted:
        table = result.tables.get((arc, out_edge))
        if table is None:
            raise latch.SearchError(f"no {arc} {out_edge} table gives the delay that the {kind} guards")
        delays.append(measure.interpolate(table.slews, table.loads, table.delay, slew, load))
    return delays


def band_text(low, high):
    """A band [low, high) of an error over its bound, in words: "below -1", "-1 to -0.5", "1 or more"."""
    if not np.isfinite(low):
        return f"below {high:g}"
    if not np.isfinite(high):
        return f"{low:g} or more"
    return f"{low:g} to {high:g}"


def output_edge(result):
    """(first, last, width) of a point's output crossings, relative to its input's crossing."""
    crossings = [result[name] - result["t_input"] for name in ("t_output", "t_slew_start", "t_slew_end")]
    return min(crossings), max(crossings), max(crossings) - min(crossings)


def predicted_edge(edges, slew, load, t_input):
    """(earliest, latest, narrowest width) of a new point's output crossings, or None with no point simulated.

    edges holds {(slew, load): (first, last, width)} of simulated points, their crossings relative to their input's.
    The prediction is the union of the nearest points' edges in log slew and log load, shifted by the new point's
    input crossing t_input. Where delay changes fast along an index, that union spans so many edge widths that no
    spacing within ngspice's alter resolves the edge, so it is clipped to one narrowest width about the edge of
    their mean weighted by inverse distance.
    """
    if not edges:
        return None
    where = np.log(np.array(list(edges), dtype=float))
    distance = np.hypot(*(where - np.log([slew, load])).T)
    nearest = np.argsort(distance)[:NEIGHBOURS]
    found = np.array(list(edges.values()), dtype=float)[nearest]
    weights = 1 / np.maximum(distance[nearest], 1e-12)
    first, last = (weights @ found[:, :2]) / weights.sum()
    narrowest = found[:, 2].min()
    earliest = max(found[:, 0].min(), first - narrowest)
    latest = min(found[:, 1].max(), last + narrowest)
    return t_input + earliest, t_input + latest, narrowest


def centre_of(slews, loads, i, j):
    return ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)


def needs_limit(table):
    """True when a table's delay changes sign, or an interval centre misses the whole arc bound."""
    delay = np.asarray(table.delay)
    return max(table.checked.values(), default=0.0) > 1.0 or bool(np.any(delay > 0) and np.any(delay <= 0))


def stops_cleanly(table, limit):
    """True when a table can stop at slew `limit`: at least one index slew lies below it, every row up to it
    holds positive delays, and every interval centre between those rows was checked within the arc bound. A
    limit that the index lacks leaves its last interval unchecked, so it holds only once that row is run."""
    kept = [i for i, slew in enumerate(table.slews) if slew <= limit]
    if not any(table.slews[i] < limit for i in kept):
        return False
    if not np.all(np.asarray(table.delay)[kept] > 0):
        return False
    for i in kept[:-1]:
        for j in range(len(table.loads) - 1):
            if not table.checked.get(centre_of(table.slews, table.loads, i, j), np.inf) <= 1.0:
                return False
    return True


def pin_limit(tables):
    """The largest slew of any of a pin's tables at which every one of them stops cleanly, or None."""
    for limit in sorted({slew for table in tables for slew in table.slews}, reverse=True):
        if all(stops_cleanly(table, limit) for table in tables):
            return limit
    return None


def limit_reason(name, table, limit):
    """Why a table stops at `limit`, in words: where its delay turns, and its worst centre of the intervals that
    reach past the limit where that misses the arc bound."""
    delay = np.asarray(table.delay)
    words = []
    turned = [(i, j) for i in range(delay.shape[0]) for j in range(delay.shape[1]) if delay[i, j] <= 0]
    if turned and np.any(delay > 0):
        i, j = turned[0]
        words.append(f"delay {delay[i, j]:.4g} s at slew {table.slews[i]:.4g} s, load {table.loads[j]:.4g} F")
    # the intervals that reach past the limit
    above = []
    for i, j in itertools.product(range(len(table.slews) - 1), range(len(table.loads) - 1)):
        centre = centre_of(table.slews, table.loads, i, j)
        worst = table.checked.get(centre, 0.0)
        if table.slews[i + 1] > limit and not worst <= 1.0:
            above.append((worst, centre))
    if above:
        worst, centre = max(above)
        words.append(f"worst between-point error {worst:.2f} of the arc bound at slew {centre[0]:.4g} s, "
                     f"load {centre[1]:.4g} F")
    return f"{name}: {'; '.join(words) or 'within the bound'}"


def phase(text, cells):
    print(f"== {text} ({cells} cell-corners)", file=sys.stderr, flush=True)


def _load_key(edge, load):
    return f"{edge}{load * 1e15:.6g}f".replace(".", "p")


@dataclass
class Table:
    slews: list
    loads: list
    delay: np.ndarray
    transition: np.ndarray
    energy: np.ndarray
    worst_centre: float = 0.0          # worst between-point error, as a multiple of the arc bound
    worst_centre_text: str = ""
    centres: list = field(default_factory=list)   # [slew, load, delay error %, transition error %], table less direct
    capped: list = field(default_factory=list)    # axes ("slews", "loads") that refused a wanted point at the cap


@dataclass
class CellResult:
    cell: object
    corner: object
    leakage: dict = field(default_factory=dict)       # when: watts
    truth: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)   # pin: {rise, fall}, as written
    capacitances: dict = field(default_factory=dict)  # pin: {edge: {definition: farads}}, every candidate
    tables: dict = field(default_factory=dict)        # (arc name, out edge): Table
    arcs: list = field(default_factory=list)
    estimates: dict = field(default_factory=dict)     # (arc name, out edge): Estimate
    max_capacitance: dict = field(default_factory=dict)   # output pin: farads, the kit's
    loads: dict = field(default_factory=dict)             # output pin: load index
    failures: list = field(default_factory=list)
    pin_limits: dict = field(default_factory=dict)    # input pin: (its own max_transition in s, why)
    left_out_power: dict = field(default_factory=dict)   # (arc name, out edge): reason
    points: int = 0
    constraints: dict = field(default_factory=dict)   # (kind, data edge): ConstraintTable, for a latch
    left_out_constraints: dict = field(default_factory=dict)   # kind: reason
    constraint_checks: dict = field(default_factory=dict)      # search key: (value, None or what went wrong)
    state_levels: dict = field(default_factory=dict)  # latch state: (storage node volts, output volts)


@dataclass
class ConstraintTable:
    """A latch constraint against the enable's slew (index_1) and, for setup and hold, the data's slew."""
    enable_slews: list
    data_slews: list            # None for the pulse width
    values: np.ndarray
    worst_centre: float = 0.0   # worst between-point error, as a multiple of the constraint's bound
    worst_centre_text: str = ""
    centres: list = field(default_factory=list)   # latch.Grid.record() of the last centres checked


class Characteriser:
    def __init__(self, config, runner, root="."):
        self.config, self.runner, self.root = config, runner, Path(root)
        self.kit = Kit(config.kit, extracted=self.root / EXTRACTED)
        self.spec = limits.specification(self.root / config.raw.get("limits", "signoff/brinkliberty.limits.toml"))
        self.cells = [self.kit.cell(name) for name in config.cells]
        self.libraries = {}
        self.failed_corners = {}      # corner: why its ranges failed

    # DC: truth table and leakage

    def dc(self, results):
        jobs = []
        for result in results:
            states = [(arcs_mod.state_key(state), state) for state in arcs_mod.states(result.cell.inputs)]
            # a latch's operating point starts from each stored level in turn, so its held states are reached
            for stored in ([0, 1] if result.cell.latch else [None]):
                guess = self._stored_guess(result.cell, stored)
                deck = decks.dc_deck(self.kit, result.cell, result.corner, self.config.gmin, states, guess=guess)
                name = f"{result.cell.name}.{result.corner.name}.dc" + ("" if stored is None else f".q{stored}")
                jobs.append((result, states, stored, Job(name, "dc", result.cell.name, result.corner.name, deck,
                                                         [key for key, _ in states])))
        self.runner.run([job for *_, job in jobs])
        for result, states, stored, job in jobs:
            if job.status != "done":
                result.failures.append(f"dc: {'; '.join(job.errors[:2])}")
                continue
            try:
                self._dc_figures(result, states, job.results, stored)
            except (measure.MeasureError, CellFailure) as error:
                result.failures.append(f"dc: {error}")

    def _stored_guess(self, cell, stored):
        """{storage node: share of vdd} for a latch's stored level, as the operating point's first guess."""
        if stored is None:
            return None
        return holding(self.kit, cell, stored if cell.functions[cell.outputs[0]] == arcs_mod.STATE else 1 - stored)

    def _dc_figures(self, result, states, found, stored=None):
        """Truth table and leakage; a latch's state names its stored level, which a held state must keep."""
        cell, vdd = result.cell, result.corner.vdd
        for key, state in states:
            where = f"{cell.name} {result.corner.name} {key}" + ("" if stored is None else f" stored {stored}")
            full = dict(state)
            if stored is not None:
                enable, data = cell.latch["enable"], cell.latch["data_in"]
                level = state[data] if state[enable] else stored
                full = arcs_mod.latch_state(cell, state, level)
                if state[enable] and stored != level:
                    continue
            for out, function in cell.functions.items():
                volts = measure.need(found[key], f"v_{decks.node(out)}", where)
                wanted = full[out] if stored is not None else arcs_mod.evaluate(function, state)
                seen = measure.logic_level(volts, vdd, limits.RAIL_SHARE)
                result.truth[(arcs_mod.when(full), out)] = (wanted, volts)
                if seen != wanted:
                    what = "the latch does not hold its level" if stored is not None and not state[cell.latch["enable"]] \
                        else "its function gives"
                    raise CellFailure(f"{where}: {out} is {volts:.4g} V where {what} {wanted}")
            if stored is not None:
                result.state_levels[arcs_mod.when(full)] = (measure.need(found[key], "v_state", where),
                                                            found[key][f"v_{decks.node(cell.outputs[0])}"])
            watts = measure.leakage(found[key], cell, vdd, state, where)
            if watts <= 0:
                raise CellFailure(f"{where}: leakage of {watts:.3g} W is not positive")
            order = list(cell.inputs) + (list(cell.outputs) if stored is not None else [])
            result.leakage[arcs_mod.when({pin: full[pin] for pin in order})] = watts

    # probe: capacitance and the estimates that size the grid and the windows

    def probe_loads(self, result):
        """The probe's fixed loads and the kit's max_capacitance of each output pin of the cell."""
        return sorted(set(PROBE_LOADS) | {waveform._round(c) for c in result.max_capacitance.values()})

    def probe(self, results):
        sets = []
        for result in results:
            corner = result.corner
            drivers = driver_waveforms(corner, [corner.probe_slew])
            result.arcs = arcs_mod.cell_arcs(result.cell)
            for arc in result.arcs:
                # the first side state that gives each output edge
                for number in sorted({arc.sides_for(edge)[0][0] for edge in waveform.EDGES}):
                    side, points = arc.sides[number], []
                    for in_edge, out_edge, case_number, _ in arc.cases():
                        if case_number != number:
                            continue
                        for load in self.probe_loads(result):
                            stop = 4 * corner.probe_window * (1 + load / 5e-15)
                            points.append(make_point(_load_key(in_edge, load), corner, drivers, in_edge, out_edge,
                                                     corner.probe_slew, load, stop, side))
                    initial = initial_state(self.kit, result.cell, arc, points[0].out_edge)
                    sets.append(PointSet(f"{result.cell.name}.{corner.name}.probe.{arc.name}.s{number}", "probe",
                                         result.cell, corner, arc, side, points, initial))
            sets += self._quiet_sets(result, drivers)
        run_sets(self.runner, self.kit, self.config, sets)
        by_cell = {(result.cell.name, result.corner.name): result for result in results}
        for point_set in sets:
            result = by_cell[(point_set.cell.name, point_set.corner.name)]
            result.points += len(point_set.points)
            if point_set.failed:
                result.failures.append(f"probe: {point_set.failed}")
                continue
            try:
                self._probe_figures(result, point_set)
            except (measure.MeasureError, CellFailure) as error:
                result.failures.append(f"probe: {error}")

    def _quiet_sets(self, result, drivers):
        """A latch's enable falling with the output held: the edge's input charge, which no arc's edge gives."""
        cell, corner = result.cell, result.corner
        if not cell.latch:
            return []
        enable, data = cell.latch["enable"], cell.latch["data_in"]
        arc = arcs_mod.Arc(enable, cell.outputs[0], "non_unate", [{data: 1}])
        load = self.probe_loads(result)[0]
        point = make_point(_load_key("fall", load), corner, drivers, "fall", "fall", corner.probe_slew, load,
                           4 * corner.probe_window, {data: 1}, timing=False)
        return [PointSet(f"{cell.name}.{corner.name}.probe.{enable}_quiet", "probe", cell, corner, arc, {data: 1},
                         [point])]

    def _probe_figures(self, result, point_set):
        corner, arc = result.corner, point_set.arc
        caps = result.capacitance.setdefault(arc.related, {})
        loads = self.probe_loads(result)
        if not next(iter(point_set.points.values())).timing:
            for key, point in point_set.points.items():
                where = f"{point_set.name} {key}"
                held = measure.need(point_set.results[key], "v_output", where)
                if abs(held / corner.vdd - (1 if point.state.get(result.cell.latch["data_in"]) else 0)) > limits.RAIL_SHARE:
                    raise CellFailure(f"{where}: the output moved to {held:.4g} V when the enable fell")
                caps[point.in_edge] = max(caps.get(point.in_edge, 0.0),
                                          measure.input_capacitance(point_set.results[key], corner.vdd, where))
            return
        for in_edge, out_edge in sorted({(point.in_edge, point.out_edge) for point in point_set.points.values()}):
            delays, slews = [], []
            for load in loads:
                key = _load_key(in_edge, load)
                delay, slew = measure.timing(point_set.results[key], point_set.points[key], corner.derate, f"{point_set.name} {key}")
                delays.append(delay)
                slews.append(slew)
            result.estimates[(arc.name, out_edge)] = Estimate(loads, delays, slews)
            first = _load_key(in_edge, loads[0])
            farads = measure.input_capacitance(point_set.results[first], corner.vdd, f"{point_set.name} {first}")
            caps[in_edge] = max(caps.get(in_edge, 0.0), farads)

    # ranges: max_transition, the slew index and the load indexes of a corner

    def ranges(self, corner, results):
        """The corner's Ranges from every cell of the configuration; any failed cell fails them all.

        max_transition is the slowest output slew that any arc gives at its pin's max_capacitance when its own
        input arrives at that same slew. Output slew grows slowly with input slew, so the fixed point is
        reached by running every arc at the last round's slowest slew until it grows by less than the
        tolerance, and is then rounded up.
        """
        failed = [f"{result.cell.name}: {result.failures[0]}" for result in results if result.failures]
        if failed:
            raise CellFailure(f"{corner.name}: the ranges need every cell of the configuration, and "
                              f"{len(failed)} failed ({failed[0]})")

        # starting figures from the probes
        smallest = min(farads for result in results for caps in result.capacitance.values() for farads in caps.values())
        fastest = min(estimate.slew(smallest) for result in results for estimate in result.estimates.values())
        slowest = max(estimate.slew(result.max_capacitance[arc.pin]) for result in results for arc in result.arcs
                      for estimate in (result.estimates[(arc.name, edge)] for edge in waveform.EDGES))

        # fixed point
        rounds = []
        for number in range(self.config.range_rounds):
            grown = self._slowest_at_limit(corner, results, slowest, number)
            rounds.append((slowest, grown))
            if fixed_point_reached(slowest, grown):
                break
            slowest = grown
        else:
            raise CellFailure(f"{corner.name}: the slew fixed point still moved after {len(rounds)} rounds "
                              f"({rounds[-1][0]:.4g} s to {rounds[-1][1]:.4g} s)")
        top = round_up(max(grown, slowest) * (1 + limits.SLEW_CLOSURE_TOLERANCE), TOP_DIGITS)
        if not fastest < top:
            raise CellFailure(f"{corner.name}: the fastest output slew {fastest:.4g} s is not below max_transition {top:.4g} s")

        # indexes
        slews = [waveform._round(value) for value in measure.geometric(fastest, top, self.config.grid)]
        loads = {}
        for result in results:
            result.loads = {}
            for pin, heaviest in result.max_capacitance.items():
                if not smallest < heaviest:
                    raise CellFailure(f"{result.cell.name}: max_capacitance {heaviest:.4g} F of {pin} is not above the "
                                      f"smallest input capacitance {smallest:.4g} F")
                result.loads[pin] = [waveform._round(c) for c in measure.geometric(smallest, heaviest, self.config.grid)]
            loads[result.cell.name] = result.loads
        return Ranges(slews=slews, max_transition=top, loads=loads, smallest_capacitance=smallest,
                      fastest_slew=fastest, rounds=rounds)

    def _slowest_at_limit(self, corner, results, slew, number):
        """The slowest output slew of every arc, edge and side state at its pin's max_capacitance, input at `slew`."""
        drivers = driver_waveforms(corner, [slew])
        sets = []
        for result in results:
            for arc in result.arcs:
                load = result.max_capacitance[arc.pin]
                for in_edge, out_edge, side_number, side in arc.cases():
                    stop = self.window(drivers, result.estimates[(arc.name, out_edge)], in_edge, slew, load)
                    points = [make_point(out_edge, corner, drivers, in_edge, out_edge, slew, load, stop, side)]
                    sets.append(PointSet(f"{result.cell.name}.{corner.name}.range{number}.{arc.name}.{out_edge}"
                                         f".s{side_number}", "range", result.cell, corner, arc, side, points,
                                         initial_state(self.kit, result.cell, arc, out_edge)))
        run_sets(self.runner, self.kit, self.config, sets)
        by_cell = {result.cell.name: result for result in results}
        slews = []
        for point_set in sets:
            by_cell[point_set.cell.name].points += len(point_set.points)
            if point_set.failed:
                raise CellFailure(f"{corner.name}: ranges: {point_set.failed}")
            for key, point in point_set.points.items():
                try:
                    slews.append(measure.timing(point_set.results[key], point, corner.derate, f"{point_set.name} {key}")[1])
                except measure.MeasureError as error:
                    raise CellFailure(f"{corner.name}: ranges: {error}")
        return max(slews)

    def window(self, drivers, estimate, in_edge, slew, load, responses=3):
        times, _ = drivers[in_edge].pwl(slew)
        return times[-1] + responses * (estimate.delay(load) + estimate.slew(load))

    # tables

    def tables(self, corner, results, slews):
        drivers = driver_waveforms(corner, slews)
        grids = []      # per arc and output edge: its indexes, simulated points and checked centres
        for result in results:
            if result.failures:
                continue
            for arc in result.arcs:
                for out_edge in waveform.EDGES:
                    grids.append({"result": result, "arc": arc, "out": out_edge, "slews": list(slews),
                                  "loads": list(result.loads[arc.pin]), "done": {}, "edges": {}, "checked": {},
                                  "drivers": drivers})

        # grid points, then rounds of centre checks and added points
        self._simulate(corner, grids, _grid_points)
        for number in range(self.config.refine_rounds + 1):
            self._simulate(corner, grids, self._centres, energy=False)
            growing = False
            for grid in grids:
                if grid.get("failed"):
                    continue
                growing |= self._refine(grid, last=number == self.config.refine_rounds)
            if not growing:
                break
            self._simulate(corner, grids, _grid_points)

        self._limit_pins(corner, grids)
        for grid in grids:
            result = grid["result"]
            if grid.get("failed"):
                result.failures.append(grid["failed"])
                continue
            result.tables[(grid["arc"].name, grid["out"])] = self._table(grid)

    def _view(self, grid):
        """The grid's slews, loads, delay of the slowest side state, and centre errors over the arc bound."""
        delay = np.array([[self._figure(grid, slew, load)[0] for load in grid["loads"]] for slew in grid["slews"]])
        return SimpleNamespace(slews=list(grid["slews"]), loads=list(grid["loads"]), delay=delay,
                               checked=dict(grid["checked"]))

    def _limit_pins(self, corner, grids):
        """Stops the tables of an input pin whose delay passes through zero, or that still miss between points,
        at the largest slew where all of them stop cleanly; that slew becomes the pin's own max_transition.

        A table whose index lacks the chosen slew is run there and its new centres checked; if one of them
        misses, the next lower slew is tried. A pin with no such slew fails its cell, which is then left out
        of the library rather than written with an arc missing.
        """
        pins = {}
        for grid in grids:
            pins.setdefault((id(grid["result"]), grid["arc"].related), []).append(grid)
        todo = []
        for group in pins.values():
            if any(grid.get("failed") for grid in group):
                continue
            views = [self._view(grid) for grid in group]
            if any(needs_limit(view) for view in views):
                for grid, view in zip(group, views):
                    grid["before"] = view
                todo.append(group)

        while todo:
            # the largest slew that every table's points allow, with the rows above it dropped
            running = []
            for group in todo:
                result, pin = group[0]["result"], group[0]["arc"].related
                limit = pin_limit([self._view(grid) for grid in group])
                if limit is None:
                    reasons = [limit_reason(f"{grid['arc'].name}/{grid['out']}", grid["before"], -np.inf)
                               for grid in group if needs_limit(grid["before"])]
                    result.failures.append(f"{pin}: no slew of its index leaves every table of the pin positive in "
                                           f"delay and within the arc bound between points; {'; '.join(reasons)}")
                    continue
                for grid in group:
                    grid["slews"] = [slew for slew in grid["slews"] if slew < limit] + [limit]
                    grid["checked"], grid["signed"], grid["limit"] = {}, {}, limit
                running.append(group)

            # rows the tables lacked, and every centre below the limit checked again
            every = [grid for group in running for grid in group]
            self._simulate(corner, every, _grid_points)
            self._simulate(corner, every, self._centres, energy=False)
            todo = []
            for group in running:
                if any(grid.get("failed") for grid in group):
                    continue
                for grid in group:
                    self._refine(grid, last=True)
                limit = group[0]["limit"]
                if not all(stops_cleanly(self._view(grid), limit) for grid in group):
                    todo.append(group)
                    continue
                reasons = [limit_reason(f"{grid['arc'].name}/{grid['out']}", grid["before"], limit)
                           for grid in group if needs_limit(grid["before"])]
                group[0]["result"].pin_limits[group[0]["arc"].related] = (limit, "; ".join(reasons))

    def _centres(self, grid):
        slews, loads = grid["slews"], grid["loads"]
        centres = [centre_of(slews, loads, i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
        return [centre for centre in centres if centre not in grid["checked"]]

    def _simulate(self, corner, grids, wanted, energy=True):
        """Runs the wanted points of every grid that lacks them; energy=False leaves out the energy window.

        Interval centres are only checked for delay and slew, so they run without it. A centre that later becomes
        a grid point runs again with its energy.
        """
        sets, owners = [], []
        for grid in grids:
            if grid.get("failed"):
                continue
            result, arc, out_edge = grid["result"], grid["arc"], grid["out"]
            in_edge = arc.input_edge(out_edge, arc.sides_for(out_edge)[0][1])
            estimate = result.estimates[(arc.name, out_edge)]
            for number, side in arc.sides_for(out_edge):
                points = []
                for slew, load in wanted(grid):
                    if not needs_run(grid["done"].get((slew, load, number)), energy):
                        continue
                    key = f"p{len(grid['done']) + len(points)}"
                    stop = self.window(grid["drivers"], estimate, in_edge, slew, load)
                    energy_stop = max(self.window(grid["drivers"], estimate, in_edge, slew, load, ENERGY_RESPONSES),
                                      corner.energy_floor) if energy else None
                    made = make_point(key, corner, grid["drivers"], in_edge, out_edge, slew, load, stop, side,
                                      energy_stop)
                    made.predicted = predicted_edge(grid["edges"].get(number, {}), slew, load, input_crossing(made))
                    points.append(made)
                if points:
                    name = f"{result.cell.name}.{corner.name}.{arc.name}.{out_edge}.s{number}.n{len(grid['done'])}"
                    sets.append(PointSet(name, "arc", result.cell, corner, arc, side, points,
                                         initial_state(self.kit, result.cell, arc, out_edge)))
                    owners.append((grid, number))
        if not sets:
            return
        run_sets(self.runner, self.kit, self.config, sets)

        # figures of every point, or the arc edge fails
        for point_set, (grid, number) in zip(sets, owners):
            result = grid["result"]
            result.points += len(point_set.points)
            if point_set.failed:
                grid["failed"] = f"{grid['arc'].name}/{grid['out']}: {point_set.failed}"
                continue
            try:
                leakage = self._leakage_pair(result, grid["arc"], grid["out"], point_set.side)
                for key, point in point_set.points.items():
                    where = f"{point_set.name} {key}"
                    delay, slew = measure.timing(point_set.results[key], point, corner.derate, where)
                    joules = measure.energy(point_set.results[key], point, result.cell, corner.vdd, *leakage,
                                            where) if point.energy_stop else None
                    grid["done"][(point.slew, point.load, number)] = (delay, slew, joules)
                    grid["edges"].setdefault(number, {})[(point.slew, point.load)] = output_edge(point_set.results[key])
            except (measure.MeasureError, CellFailure) as error:
                grid["failed"] = f"{grid['arc'].name}/{grid['out']}: {error}"

    def _leakage_pair(self, result, arc, out_edge, side):
        in_edge = arc.input_edge(out_edge, side)
        before, after = arcs_mod.cell_edge_states(result.cell, arc, in_edge, out_edge, side)
        try:
            return result.leakage[before], result.leakage[after]
        except KeyError as missing:
            raise CellFailure(f"no leakage for state {missing}")

    def _figure(self, grid, slew, load):
        """(delay, slew, energy) of the slowest side state at a simulated point."""
        found = [grid["done"][(slew, load, number)] for number, _ in grid["arc"].sides_for(grid["out"])]
        return max(found, key=lambda figures: figures[0])

    def _refine(self, grid, last):
        """Checks centres against bilinear reading; adds index points where they miss by more than half the bound."""
        bounds = self.spec["limits"]
        slews, loads = grid["slews"], grid["loads"]
        delay = np.array([[self._figure(grid, slew, load)[0] for load in loads] for slew in slews])
        transition = np.array([[self._figure(grid, slew, load)[1] for load in loads] for slew in slews])

        # each centre against the tables
        missed = []
        for i, j in itertools.product(range(len(slews) - 1), range(len(loads) - 1)):
            centre = centre_of(slews, loads, i, j)
            if (*centre, 0) not in grid["done"]:
                continue
            direct = self._figure(grid, *centre)
            worst, signed = 0.0, []
            for values, found in ((delay, direct[0]), (transition, direct[1])):
                read = measure.interpolate(slews, loads, values, *centre)
                worst = max(worst, abs(read - found) / limits.arc_tolerance(bounds, found))
                signed.append(100 * (read - found) / abs(found) if found else None)
            grid["checked"][centre] = worst
            grid.setdefault("signed", {})[centre] = tuple(signed)
            if worst > limits.REFINE_SHARE_OF_ARC_BOUND:
                missed.append((worst, centre))
        if last or not missed:
            return False

        # new index points, the worst centre first, up to the cap; an axis that refuses one stops at the cap
        new_slews, new_loads = [], []
        for _, centre in sorted(missed, key=lambda item: -item[0]):
            for axis, index, added, value in (("slews", slews, new_slews, centre[0]),
                                              ("loads", loads, new_loads, centre[1])):
                value = waveform._round(value)
                if value in index or value in added:
                    continue
                if len(index) + len(added) < self.config.max_index:
                    added.append(value)
                else:
                    grid.setdefault("capped", set()).add(axis)
        if not new_slews and not new_loads:
            return False
        grid["slews"] = sorted(slews + new_slews)
        grid["loads"] = sorted(loads + new_loads)
        # the old centres no longer lie at centres of the new grid
        grid["checked"], grid["signed"] = {}, {}
        return True

    def _table(self, grid):
        slews, loads = grid["slews"], grid["loads"]
        figures = [[self._figure(grid, slew, load) for load in loads] for slew in slews]
        if any(point[2] is None for row in figures for point in row):
            raise CellFailure(f"{grid['arc'].name}/{grid['out']}: a grid point has no energy")
        table = Table(slews=slews, loads=loads, delay=np.array([[point[0] for point in row] for row in figures]),
                      transition=np.array([[point[1] for point in row] for row in figures]),
                      energy=np.array([[point[2] for point in row] for row in figures]))
        worst = max(grid["checked"].items(), key=lambda item: item[1], default=(None, 0.0))
        table.worst_centre = worst[1]
        table.centres = [[slew, load, *errors] for (slew, load), errors in sorted(grid.get("signed", {}).items())]
        table.capped = sorted(grid.get("capped", ()))
        if worst[0]:
            table.worst_centre_text = (f"worst between-point error {worst[1]:.2f} of the arc bound at slew "
                                       f"{worst[0][0]:.4g} s, load {worst[0][1]:.4g} F")
        return table

    # latch constraints

    def constraints(self, corner, results, slews):
        """Setup and hold of the data on the enable's fall, and the enable's least high pulse, of every latch.

        Each table starts on the first, middle and last slews of the corner's index. At the centre of every
        interval the cell is run at the table's reading plus and less half the constraint's bound, which places
        the reading's error in a band; a centre whose error exceeds half the bound adds slews to the index, and a
        table whose last centres miss by the whole bound is left out.
        """
        drivers = driver_waveforms(corner, slews)
        index = [slews[0], slews[len(slews) // 2], slews[-1]]
        for result in results:
            if not result.cell.latch or result.failures:
                continue
            cell = result.cell
            work = latch.Constraints(self.kit, cell, corner, self.config.gmin, drivers, self.config.points_per_job)
            load = result.loads[cell.outputs[0]][0]
            data_arc = f"{cell.latch['data_in']}_{cell.outputs[0]}"
            enable_arc = f"{cell.latch['enable']}_{cell.outputs[0]}"
            searches, counts, batches = {}, {}, [0]

            def make(kind, data_edge, enable_slew, data_slew, prediction=None, half_width=None):
                # a pulse's data level is steady, and the data slew of its search is not used
                data_slew = index[0] if data_slew is None else data_slew
                estimate = result.estimates[(enable_arc if kind == "pulse" else data_arc, data_edge)]
                settle = CONSTRAINT_RESPONSES * (estimate.delay(load) + estimate.slew(load))
                enable_length = latch.edge_length(drivers["fall"], enable_slew)
                data_length = latch.edge_length(drivers[data_edge], data_slew)
                if kind == "setup":
                    low, high = -(enable_length + data_length), enable_length + data_length + settle
                elif kind == "hold":
                    low, high = -(enable_length + data_length + settle), enable_length + data_length
                else:
                    low, high = 0.0, 2 * latch.edge_length(drivers["rise"], enable_slew) + settle
                number = counts[(kind, data_edge)] = counts.get((kind, data_edge), -1) + 1
                bisection = latch.Bisection(low, high, prediction=prediction, half_width=half_width,
                                            anchored=kind != "hold")
                return latch.Search(f"{kind}_{data_edge}_{number:02d}", kind, data_edge, enable_slew, data_slew, load,
                                    settle, bisection)

            def predict(grid, point, edge):
                """(reading, bound) of the table before its last growth at a point, or (None, None) on the first
                table; a pulse width reads its own stored level's values."""
                level = None
                if grid.kind == "pulse":
                    level = {known: search.bisection.value for (token, known), found in searches.items()
                             if token == id(grid) for search in found if search.data_edge == edge}
                reading = grid.prediction(point, level)
                if reading is None:
                    return None, None
                return reading, latch.tolerance(self.spec["limits"], reading,
                                                guarded_delays(result, grid.kind, grid.edge, point, load))

            def measure_points(wanted):
                """Searches at (grid, point) pairs; a pulse width is the worse of its two stored levels.

                A search at a point that the table read before its last growth starts from a bracket of the
                constraint's bound either side of that reading. Points are added where a reading misses by more
                than half the bound, and a table whose last readings miss by the whole bound is left out, so that
                bracket takes in most misses; a larger miss costs two runs a doubling of the bracket.
                """
                made, values = {}, {}
                for grid, point in wanted:
                    edges = waveform.EDGES if grid.kind == "pulse" else [grid.edge]
                    try:
                        made[(id(grid), point)] = [make(grid.kind, edge, *point, *predict(grid, point, edge))
                                                   for edge in edges]
                    except latch.SearchError as error:
                        values[(id(grid), point)] = error
                every = [search for found in made.values() for search in found]
                work.run(self.runner, every, f"{cell.name}.{corner.name}.constraints{batches[0]}")
                batches[0] += 1
                result.points += sum(search.runs for search in every)
                for key, found in made.items():
                    searches[key] = found
                    failed = [search for search in found if search.bisection.failed]
                    if failed:
                        values[key] = latch.SearchError(f"{failed[0].key}: {failed[0].bisection.failed}")
                    else:
                        values[key] = latch.worse(search.bisection.value for search in found)
                return values

            def check_points(wanted, multiples):
                """Runs about the table's reading at centres and side midpoints, at multiples of the bound."""
                checks, found = {}, {}
                for grid, centre, reading in wanted:
                    key = (id(grid), centre)
                    try:
                        bound = latch.tolerance(self.spec["limits"], reading,
                                                guarded_delays(result, grid.kind, grid.edge, centre, load))
                    except latch.SearchError as error:
                        found[key] = error
                        continue
                    edges = waveform.EDGES if grid.kind == "pulse" else [grid.edge]
                    searches = [make(grid.kind, edge, *centre) for edge in edges]
                    checks[key] = (searches, reading, bound)
                name = f"{cell.name}.{corner.name}.checks{batches[0]}"
                batches[0] += 1
                verdicts = work.straddle(self.runner, checks, multiples, name)
                result.points += sum(search.runs for searches, _, _ in checks.values() for search in searches)
                for key, (searches, reading, bound) in checks.items():
                    verdict = verdicts.get(key, latch.SearchError("no verdict"))
                    found[key] = verdict if isinstance(verdict, latch.SearchError) else (bound, verdict)
                return found

            grids = [latch.Grid(kind, edge, index, index) for kind in ("setup", "hold") for edge in waveform.EDGES]
            grids.append(latch.Grid("pulse", "rise", index))
            latch.refine(grids, measure_points, check_points, self.config.refine_rounds,
                         self.config.constraint_max_index)

            for kind in ("setup", "hold", "pulse"):
                mine = [grid for grid in grids if grid.kind == kind]
                failed = [grid.failed for grid in mine if grid.failed]
                if failed:
                    result.left_out_constraints[kind] = failed[0]
                    continue
                for grid in mine:
                    centre, worst = grid.worst()
                    table = ConstraintTable(grid.enable_slews, grid.data_slews, grid.table(), worst_centre=worst,
                                            centres=grid.record())
                    if centre is not None:
                        where = f"SLEEP_B slew {centre[0]:.4g} s" + (f", D slew {centre[1]:.4g} s"
                                                                    if centre[1] is not None else "")
                        reading, bound, low, high, _ = grid.checked[centre]
                        table.worst_centre_text = (
                            f"{grid.name}: worst between-point error {band_text(low, high)} of the bound "
                            f"({bound * 1e9:.4g} ns) at {where}, where the table reads {reading * 1e9:.4g} ns")
                    result.constraints[(kind, grid.edge)] = table
                    if worst >= 1.0 and kind not in result.left_out_constraints:
                        result.left_out_constraints[kind] = table.worst_centre_text

            # the first grid point of each table, run directly at its value and 10% short of it
            first = (index[0], index[0])
            checked = []
            for grid in grids:
                if grid.kind in result.left_out_constraints:
                    continue
                found = searches[(id(grid), first if grid.kind != "pulse" else (index[0], None))]
                checked.append(max(found, key=lambda search: search.bisection.value))
            try:
                verdicts = work.verify(self.runner, checked, f"{cell.name}.{corner.name}.constraint_check")
            except latch.SearchError as error:
                verdicts = {search.key: str(error) for search in checked}
            result.constraint_checks = {search.key: (search.bisection.value, verdicts[search.key]) for search in checked}
            for search in checked:
                if verdicts[search.key]:
                    result.left_out_constraints[search.kind] = f"{search.key}: {verdicts[search.key]}"

    # pin capacitance: every candidate definition at the middle of the corner's slew index and the cell's loads

    def pin_capacitance(self, corner, results, slews):
        """Each input edge's charge at the middle slew and load, as every candidate definition, and the written
        capacitance by the configuration's definition. An edge that no timing arc makes (a latch's enable
        falling) keeps the probe's whole charge of a fast edge."""
        definition = corner.pin_capacitance
        slew = measure.middle(slews)
        drivers = driver_waveforms(corner, [slew])
        sets = []
        for result in results:
            if result.failures:
                continue
            for arc in result.arcs:
                load = measure.middle(result.loads[arc.pin])
                points, seen = [], set()
                for in_edge, out_edge, number, side in arc.cases():
                    if in_edge in seen or number != arc.sides_for(out_edge)[0][0]:
                        continue
                    seen.add(in_edge)
                    estimate = result.estimates[(arc.name, out_edge)]
                    points.append(make_point(f"{arc.related}_{in_edge}", corner, drivers, in_edge, out_edge, slew,
                                             load, self.window(drivers, estimate, in_edge, slew, load), side,
                                             charge=True))
                for point in points:
                    sets.append(PointSet(f"{result.cell.name}.{corner.name}.capacitance.{arc.name}.{point.in_edge}",
                                         "capacitance", result.cell, corner, arc, point.state, [point],
                                         initial_state(self.kit, result.cell, arc, point.out_edge)))
        run_sets(self.runner, self.kit, self.config, sets)
        by_cell = {result.cell.name: result for result in results}
        for point_set in sets:
            result = by_cell[point_set.cell.name]
            result.points += len(point_set.points)
            if point_set.failed:
                result.failures.append(f"capacitance: {point_set.failed}")
                continue
            for key, point in point_set.points.items():
                where = f"{point_set.name} {key}"
                marks = decks.charge_marks(point, corner)
                made = {name: float(np.interp(at - point.start, point.times, point.shares)) for name, at in marks.items()}
                try:
                    measure.timing(point_set.results[key], point, corner.derate, where)
                    found = measure.pin_charges(point_set.results[key], corner.vdd, made["half"],
                                                (made["lower"], made["upper"]), where)
                except measure.MeasureError as error:
                    result.failures.append(f"capacitance: {error}")
                    continue
                pin = point_set.arc.related
                found["fast_total"] = result.capacitance[pin][point.in_edge]
                mine = result.capacitances.setdefault(pin, {}).setdefault(point.in_edge, {})
                for name, farads in found.items():
                    mine[name] = max(mine.get(name, 0.0), farads)
        for result in results:
            for pin, edges in result.capacitances.items():
                for edge, found in edges.items():
                    result.capacitance[pin][edge] = found[definition]

    # the whole flow

    def reuse(self, ranges, results):
        """Stored ranges for a partial run: its cells take the load indexes that the full run gave them."""
        for result in results:
            if result.cell.name not in ranges.loads:
                raise CellFailure(f"the stored ranges hold no load index of {result.cell.name}")
            result.loads = ranges.loads[result.cell.name]
        return ranges

    def run(self, stored=None):
        """Libraries of every corner; a partial run passes the full run's ranges by corner as `stored`."""
        by_corner = {}
        for corner in self.config.corners:
            by_corner[corner.name] = [CellResult(cell=cell, corner=corner, max_capacitance=self.kit.max_capacitance(cell.name))
                                      for cell in self.cells]
        everything = [r for results in by_corner.values() for r in results]
        phase("DC: truth table and leakage", len(everything))
        self.dc(everything)
        phase("probe: capacitance and estimates", len(everything))
        self.probe([r for r in everything if not r.failures])
        for corner in self.config.corners:
            results = by_corner[corner.name]
            try:
                if stored is None:
                    phase(f"ranges at {corner.name}: max_transition fixed point", len(results))
                    ranges = self.ranges(corner, results)
                else:
                    ranges = self.reuse(stored[corner.name], results)
            except CellFailure as error:
                self.failed_corners[corner.name] = str(error)
                continue
            phase(f"tables at {corner.name}, with their energy", len(results))
            self.tables(corner, results, ranges.slews)
            if any(result.cell.latch for result in results):
                phase(f"latch constraints at {corner.name}", sum(1 for result in results if result.cell.latch))
                self.constraints(corner, results, ranges.slews)
            phase(f"pin capacitance at {corner.name}", len(results))
            self.pin_capacitance(corner, results, ranges.slews)
            self.libraries[corner.name] = {"corner": corner, "results": results, "ranges": ranges,
                                           "slews": ranges.slews, "max_transition": ranges.max_transition,
                                           "drivers": driver_waveforms(corner, ranges.slews)}
        return self.libraries
