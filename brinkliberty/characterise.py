"""Characterisation of a cell list at every corner of a configuration.

Per corner, every cell first gets a DC job (truth table and leakage per state) and a probe job (input
capacitance, and delay and slew at three loads from a fast edge). The probes fix the corner's slew index and
each cell's load index. Each arc and output edge then runs its grid, and a between-point check at every
interval centre adds index points until bilinear reading agrees with a direct run.
"""
import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs as arcs_mod
from . import decks, limits, measure, waveform
from .jobs import Job
from .kit import Kit

PROBE_LOADS = (1e-15, 10e-15, 100e-15)
# inner nodes of stacks go on drawing charge long after the output has settled
ENERGY_RESPONSES = 300


class CellFailure(Exception):
    pass


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    thresholds: dict          # edge: (lower_pct, upper_pct)
    vshape: dict              # edge: volts
    probe_slew: float
    probe_window: float
    max_transition: float = None
    input_pct: float = 50.0
    output_pct: float = 50.0
    derate: float = 1.0
    fitted_vshape: bool = False


@dataclass
class Config:
    name: str
    path: str
    kit: str
    cells: list
    corners: list
    workers: int
    gmin: float
    grid: int
    refine_rounds: int
    max_index: int
    points_per_job: int
    slew_ratio: float
    ci_counts: dict = field(default_factory=dict)
    raw: dict = field(default_factory=dict)


def load_config(path, root="."):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"configuration {path} is missing")
    raw = tomllib.loads(path.read_text())
    spec = limits.specification(Path(root) / raw.get("limits", "signoff/brinkliberty.limits.toml"))
    corners = []
    known = {corner["name"]: corner for corner in spec["corner"]}
    for name, entry in raw.get("corners", {}).items():
        if name not in known:
            raise ValueError(f"{path}: corner {name} is not one of the specification's ({', '.join(known)})")
        base = known[name]
        corners.append(Corner(
            name=name, section=base["process"], vdd=float(base["vdd"]), temp=float(base["temp"]),
            thresholds={edge: tuple(entry["slew_pct"][edge]) for edge in waveform.EDGES},
            vshape={edge: entry["vshape_mv"][edge] / 1000 for edge in waveform.EDGES},
            probe_slew=entry["probe_slew_ns"] * 1e-9, probe_window=entry["probe_window_ns"] * 1e-9,
            max_transition=entry["max_transition_ns"] * 1e-9 if "max_transition_ns" in entry else None))
    if not corners:
        raise ValueError(f"{path} names no corner")
    if not raw.get("cells"):
        raise ValueError(f"{path} names no cell")
    return Config(name=raw.get("name", path.stem), path=str(path), kit=raw.get("kit", "sky130hd"), cells=raw["cells"],
                  corners=corners, workers=int(raw.get("workers", 0)), gmin=float(raw.get("gmin", limits.GMIN)),
                  grid=int(raw.get("grid", 7)), refine_rounds=int(raw.get("refine_rounds", 3)),
                  max_index=int(raw.get("max_index", 13)), points_per_job=int(raw.get("points_per_job", 24)),
                  slew_ratio=float(raw.get("slew_ratio", 150)), ci_counts=raw.get("ci_counts", {}), raw=raw)


def driver_waveforms(corner, slews):
    return {edge: waveform.DriverWaveform(f"brink_{edge}", edge, corner.vdd, corner.vshape[edge],
                                          *corner.thresholds[edge], slews, input_pct=corner.input_pct,
                                          derate=corner.derate) for edge in waveform.EDGES}


def make_point(key, corner, drivers, in_edge, out_edge, slew, load, stop, state=None, energy_stop=None):
    times, shares = drivers[in_edge].pwl(slew)
    lower, upper = corner.thresholds[out_edge]
    first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
    return {"key": key, "in_edge": in_edge, "out_edge": out_edge, "slew": slew, "load": load, "stop": stop,
            "energy_stop": energy_stop,
            "times": times, "shares": shares, "input_pct": corner.input_pct, "output_pct": corner.output_pct,
            "first_pct": first, "second_pct": second, "state": state or {}, "doublings": 0}


class PointSet:
    """Transient points of one cell, arc and corner, with their results as they come in."""

    def __init__(self, name, kind, cell, corner, arc, side, points):
        self.name, self.kind, self.cell, self.corner = name, kind, cell, corner
        self.arc, self.side, self.points = arc, side, {point["key"]: point for point in points}
        self.results, self.failed = {}, None


def run_sets(runner, kit, config, sets):
    """Runs every point; a point that has not crossed by its window's end is run again with twice the window."""
    pending = {id(s): list(s.points) for s in sets}
    for attempt in range(limits.WINDOW_DOUBLINGS + 1):
        jobs, owners = [], {}
        for s in sets:
            keys = pending[id(s)]
            if not keys or s.failed:
                continue
            for at in range(0, len(keys), config.points_per_job):
                chunk = [s.points[key] for key in keys[at:at + config.points_per_job]]
                deck = decks.arc_deck(kit, s.cell, s.corner, config.gmin, s.arc.related, s.arc.pin, s.side, chunk, s.kind)
                name = f"{s.name}.{at // config.points_per_job}.try{attempt}"
                job = Job(name, s.kind, s.cell.name, s.corner.name, deck, [p["key"] for p in chunk])
                jobs.append(job)
                owners[name] = s
        if not jobs:
            break
        runner.run(jobs)
        for job in jobs:
            s = owners[job.name]
            if job.status != "done":
                s.failed = f"{job.name}: {'; '.join(job.errors[:2])}"
                continue
            for key, result in job.results.items():
                point = s.points[key]
                if _complete(result, s.cell, point["energy_stop"]):
                    s.results[key] = result
                    pending[id(s)].remove(key)
                elif attempt < limits.WINDOW_DOUBLINGS:
                    point["stop"] *= 2
                    if point["energy_stop"]:
                        point["energy_stop"] *= 2
                    point["doublings"] += 1
        for s in sets:
            if pending[id(s)] and attempt == limits.WINDOW_DOUBLINGS and not s.failed:
                s.failed = f"{s.name}: {len(pending[id(s)])} points never crossed both thresholds after {attempt} doublings"
    return sets


def _complete(result, cell, energy):
    names = ["tin", "tmid", "tfirst", "tsecond", "qin"]
    if energy:
        names += ["etmid"] + [f"m{n}_{decks.node(pin)}" for pin in decks.power_pins(cell) for n in (0, 1)]
    return all(result.get(name) is not None for name in names)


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

    def load_for_slew(self, slew):
        slope = (self.slews[-1] - self.slews[-2]) / (self.loads[-1] - self.loads[-2])
        if slope <= 0:
            raise CellFailure("output slew does not grow with load in the probe")
        if slew <= self.slews[-1]:
            return float(np.interp(slew, self.slews, self.loads))
        return float(self.loads[-1] + (slew - self.slews[-1]) / slope)


@dataclass
class Table:
    slews: list
    loads: list
    delay: np.ndarray
    transition: np.ndarray
    energy: np.ndarray
    worst_centre: float = 0.0          # worst between-point error, as a multiple of the arc bound
    worst_centre_text: str = ""
    state_delays: dict = field(default_factory=dict)


@dataclass
class CellResult:
    cell: object
    corner: Corner
    leakage: dict = field(default_factory=dict)       # when: watts
    truth: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)   # pin: {rise, fall}
    tables: dict = field(default_factory=dict)        # (arc name, out edge): Table
    arcs: list = field(default_factory=list)
    estimates: dict = field(default_factory=dict)     # (arc name, out edge): Estimate
    loads: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    left_out: dict = field(default_factory=dict)      # (arc name, out edge): reason
    points: int = 0


class Characteriser:
    def __init__(self, config, runner, root="."):
        self.config, self.runner, self.root = config, runner, Path(root)
        self.kit = Kit(config.kit)
        self.spec = limits.specification(self.root / config.raw.get("limits", "signoff/brinkliberty.limits.toml"))
        self.cells = [self.kit.cell(name) for name in config.cells]
        self.libraries = {}

    # DC: truth table and leakage

    def dc(self, results):
        jobs = []
        for result in results:
            states = [(arcs_mod.state_key(state), state) for state in arcs_mod.states(result.cell.inputs)]
            deck = decks.dc_deck(self.kit, result.cell, result.corner, self.config.gmin, states)
            jobs.append((result, states, Job(f"{result.cell.name}.{result.corner.name}.dc", "dc", result.cell.name,
                                             result.corner.name, deck, [key for key, _ in states])))
        self.runner.run([job for _, _, job in jobs])
        for result, states, job in jobs:
            if job.status != "done":
                result.failures.append(f"dc: {'; '.join(job.errors[:2])}")
                continue
            try:
                self._dc_figures(result, states, job.results)
            except (measure.MeasureError, CellFailure) as error:
                result.failures.append(f"dc: {error}")

    def _dc_figures(self, result, states, found):
        cell, vdd = result.cell, result.corner.vdd
        for key, state in states:
            where = f"{cell.name} {result.corner.name} {key}"
            for out, function in cell.functions.items():
                volts = measure.need(found[key], f"v_{decks.node(out)}", where)
                wanted = arcs_mod.evaluate(function, state)
                seen = measure.logic_level(volts, vdd, limits.RAIL_SHARE)
                result.truth[(key, out)] = (wanted, volts)
                if seen != wanted:
                    raise CellFailure(f"{where}: {out} is {volts:.4g} V where its function gives {wanted}")
            watts = measure.leakage(found[key], cell, vdd, state, where)
            if watts <= 0:
                raise CellFailure(f"{where}: leakage of {watts:.3g} W is not positive")
            result.leakage[arcs_mod.when(state)] = watts

    # probe: capacitance and the estimates that size the grid and the windows

    def probe(self, results):
        sets = []
        for result in results:
            corner = result.corner
            drivers = driver_waveforms(corner, [corner.probe_slew])
            result.arcs = arcs_mod.combinational_arcs(result.cell)
            for arc in result.arcs:
                side = arc.sides[0]
                points = []
                for in_edge, load in itertools.product(waveform.EDGES, PROBE_LOADS):
                    stop = 4 * corner.probe_window * (1 + load / 5e-15)
                    key = f"{in_edge}{int(round(load * 1e15))}f"
                    points.append(make_point(key, corner, drivers, in_edge, arc.output_edge(in_edge), corner.probe_slew,
                                             load, stop, side))
                sets.append(PointSet(f"{result.cell.name}.{corner.name}.probe.{arc.name}", "probe", result.cell, corner,
                                     arc, side, points))
        run_sets(self.runner, self.kit, self.config, sets)
        by_cell = {(r.cell.name, r.corner.name): r for r in results}
        for s in sets:
            result = by_cell[(s.cell.name, s.corner.name)]
            result.points += len(s.points)
            if s.failed:
                result.failures.append(f"probe: {s.failed}")
                continue
            try:
                self._probe_figures(result, s)
            except (measure.MeasureError, CellFailure) as error:
                result.failures.append(f"probe: {error}")

    def _probe_figures(self, result, s):
        corner, arc = result.corner, s.arc
        caps = result.capacitance.setdefault(arc.related, {})
        for in_edge in waveform.EDGES:
            out_edge = arc.output_edge(in_edge)
            delays, slews = [], []
            for load in PROBE_LOADS:
                key = f"{in_edge}{int(round(load * 1e15))}f"
                delay, slew = measure.timing(s.results[key], s.points[key], corner.derate, f"{s.name} {key}")
                delays.append(delay)
                slews.append(slew)
            result.estimates[(arc.name, out_edge)] = Estimate(PROBE_LOADS, delays, slews)
            first = f"{in_edge}{int(round(PROBE_LOADS[0] * 1e15))}f"
            farads = measure.input_capacitance(s.results[first], corner.vdd, f"{s.name} {first}")
            caps[in_edge] = max(caps.get(in_edge, 0.0), farads)

    # grids

    def grids(self, corner, results):
        """The corner's slew index and each cell's load index, from the probes."""
        live = [r for r in results if not r.failures]
        if not live:
            raise CellFailure(f"{corner.name}: no cell survived its probe")
        smallest = min(farads for r in live for caps in r.capacitance.values() for farads in caps.values())
        fastest = min(est.slew(smallest) for r in live for est in r.estimates.values())
        top = corner.max_transition or fastest * self.config.slew_ratio
        slews = [waveform._round(s) for s in measure.geometric(fastest, top, self.config.grid)]
        for r in live:
            heaviest = min(est.load_for_slew(top) for est in r.estimates.values())
            r.loads = [waveform._round(c) for c in measure.geometric(smallest, max(heaviest, 2 * smallest), self.config.grid)]
        return slews, top

    def window(self, drivers, estimate, in_edge, slew, load, responses=3):
        times, _ = drivers[in_edge].pwl(slew)
        return times[-1] + responses * (estimate.delay(load) + estimate.slew(load))

    # tables

    def tables(self, corner, results, slews):
        drivers = driver_waveforms(corner, slews)
        work = []      # (result, arc, out edge, grid state)
        for r in results:
            if r.failures:
                continue
            for arc in r.arcs:
                for out_edge in waveform.EDGES:
                    work.append({"result": r, "arc": arc, "out": out_edge, "slews": list(slews), "loads": list(r.loads),
                                 "done": {}, "checked": {}, "drivers": drivers})
        # grid points, then rounds of centre checks and added points
        self._simulate(corner, work, lambda w: [(s, c) for s in w["slews"] for c in w["loads"]])
        for round_ in range(self.config.refine_rounds + 1):
            self._simulate(corner, work, self._centres)
            growing = False
            for w in work:
                if w.get("failed"):
                    continue
                added = self._refine(w, last=round_ == self.config.refine_rounds)
                growing |= added
            if not growing:
                break
            self._simulate(corner, work, lambda w: [(s, c) for s in w["slews"] for c in w["loads"]])
        for w in work:
            r = w["result"]
            if w.get("failed"):
                r.failures.append(w["failed"])
                continue
            table = self._table(w)
            r.tables[(w["arc"].name, w["out"])] = table
            if table.worst_centre > 1.0:
                r.left_out[(w["arc"].name, w["out"])] = table.worst_centre_text

    def _centres(self, w):
        s, c = w["slews"], w["loads"]
        return [((s[i] + s[i + 1]) / 2, (c[j] + c[j + 1]) / 2) for i in range(len(s) - 1) for j in range(len(c) - 1)
                if ((s[i] + s[i + 1]) / 2, (c[j] + c[j + 1]) / 2) not in w["checked"]]

    def _simulate(self, corner, work, wanted):
        sets, owners = [], []
        for w in work:
            if w.get("failed"):
                continue
            r, arc, out_edge = w["result"], w["arc"], w["out"]
            in_edge = arc.input_edge(out_edge)
            estimate = r.estimates[(arc.name, out_edge)]
            for number, side in enumerate(arc.sides):
                points = []
                for slew, load in wanted(w):
                    if (slew, load, number) in w["done"]:
                        continue
                    key = f"p{len(w['done']) + len(points)}"
                    stop = self.window(w["drivers"], estimate, in_edge, slew, load)
                    energy_stop = self.window(w["drivers"], estimate, in_edge, slew, load, ENERGY_RESPONSES)
                    points.append(make_point(key, corner, w["drivers"], in_edge, out_edge, slew, load, stop, side,
                                             energy_stop))
                if points:
                    name = f"{r.cell.name}.{corner.name}.{arc.name}.{out_edge}.s{number}.n{len(w['done'])}"
                    sets.append(PointSet(name, "arc", r.cell, corner, arc, side, points))
                    owners.append((w, number))
        if not sets:
            return
        run_sets(self.runner, self.kit, self.config, sets)
        for s, (w, number) in zip(sets, owners):
            r = w["result"]
            r.points += len(s.points)
            if s.failed:
                w["failed"] = f"{w['arc'].name}/{w['out']}: {s.failed}"
                continue
            try:
                leak = self._leakage_pair(r, w["arc"], w["arc"].input_edge(w["out"]), s.side)
                for key, point in s.points.items():
                    where = f"{s.name} {key}"
                    delay, slew = measure.timing(s.results[key], point, corner.derate, where)
                    joules = measure.energy(s.results[key], point, r.cell, corner.vdd, *leak, where)
                    w["done"][(point["slew"], point["load"], number)] = (delay, slew, joules)
            except (measure.MeasureError, CellFailure) as error:
                w["failed"] = f"{w['arc'].name}/{w['out']}: {error}"

    def _leakage_pair(self, r, arc, in_edge, side):
        before, after = arcs_mod.edge_states(r.cell.inputs, arc.related, in_edge, side)
        try:
            return r.leakage[before], r.leakage[after]
        except KeyError as missing:
            raise CellFailure(f"no leakage for state {missing}")

    def _figure(self, w, slew, load):
        """(delay, slew, energy) of the slowest side state at a simulated point."""
        found = [w["done"][(slew, load, number)] for number in range(len(w["arc"].sides))]
        slowest = max(found, key=lambda figures: figures[0])
        return slowest

    def _refine(self, w, last):
        """Checks centres against bilinear reading; adds index points where they miss by more than half the bound."""
        limits_ = self.spec["limits"]
        s, c = w["slews"], w["loads"]
        delay = np.array([[self._figure(w, a, b)[0] for b in c] for a in s])
        trans = np.array([[self._figure(w, a, b)[1] for b in c] for a in s])
        add_s, add_c = set(), set()
        for i, j in itertools.product(range(len(s) - 1), range(len(c) - 1)):
            centre = ((s[i] + s[i + 1]) / 2, (c[j] + c[j + 1]) / 2)
            if (*centre, 0) not in w["done"]:
                continue
            direct = self._figure(w, *centre)
            worst = 0.0
            for values, found in ((delay, direct[0]), (trans, direct[1])):
                table = measure.interpolate(s, c, values, *centre)
                worst = max(worst, abs(table - found) / limits.arc_tolerance(limits_, found))
            w["checked"][centre] = worst
            if worst > limits.REFINE_SHARE_OF_ARC_BOUND:
                add_s.add(waveform._round(centre[0]))
                add_c.add(waveform._round(centre[1]))
        if last or not (add_s or add_c):
            return False
        room_s = self.config.max_index - len(s)
        room_c = self.config.max_index - len(c)
        add_s = sorted(add_s - set(s))[:max(room_s, 0)]
        add_c = sorted(add_c - set(c))[:max(room_c, 0)]
        if not add_s and not add_c:
            return False
        w["slews"] = sorted(s + add_s)
        w["loads"] = sorted(c + add_c)
        # the old centres no longer lie at centres of the new grid
        w["checked"] = {}
        return True

    def _table(self, w):
        s, c = w["slews"], w["loads"]
        figures = [[self._figure(w, a, b) for b in c] for a in s]
        table = Table(slews=s, loads=c, delay=np.array([[f[0] for f in row] for row in figures]),
                      transition=np.array([[f[1] for f in row] for row in figures]),
                      energy=np.array([[f[2] for f in row] for row in figures]))
        worst = max(w["checked"].items(), key=lambda item: item[1], default=(None, 0.0))
        table.worst_centre = worst[1]
        if worst[0]:
            table.worst_centre_text = (f"worst between-point error {worst[1]:.2f} of the arc bound at slew "
                                       f"{worst[0][0]:.4g} s, load {worst[0][1]:.4g} F")
        return table

    # the whole flow

    def run(self):
        by_corner = {}
        for corner in self.config.corners:
            by_corner[corner.name] = [CellResult(cell=cell, corner=corner) for cell in self.cells]
        everything = [r for results in by_corner.values() for r in results]
        self.dc(everything)
        self.probe([r for r in everything if not r.failures])
        for corner in self.config.corners:
            results = by_corner[corner.name]
            slews, top = self.grids(corner, results)
            self.tables(corner, results, slews)
            self.libraries[corner.name] = {"corner": corner, "results": results, "slews": slews, "max_transition": top,
                                           "drivers": driver_waveforms(corner, slews)}
        return self.libraries
