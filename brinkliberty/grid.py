"""The table grid of each arc and output edge, with its between-point refinement: every interval centre is
run directly and compared with bilinear reading, and index points are added where it misses. An input pin whose
delay passes through zero along the slew index stops at a max_transition of its own."""
import itertools
import time
from types import SimpleNamespace
from dataclasses import dataclass, field

import numpy as np

from . import arcs as arcs_mod
from . import fit, limits, measure, waveform
from .cellresult import CellFailure, Phase
from .simulation import PointSet, driver_waveforms, initial_state, input_crossing, make_point, run_sets

# inner nodes of stacks go on drawing charge long after the output has settled; the corner's floor in
# absolute time covers the slowest of them (a floating node of isobufsrc_4 settles over about 60 ms at 0.30 V)
ENERGY_RESPONSES = 300

# a new table point's output edge is predicted from this many simulated points nearest to it
NEIGHBOURS = 4


def needs_run(found, energy):
    """Whether a point runs: it has no figures yet, or it wants its energy and has run without it."""
    return found is None or (energy and found[2] is None)


def _grid_points(grid):
    return [(slew, load) for slew in grid["slews"] for load in grid["loads"]]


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


def _fitted(grid):
    """True for a grid whose points the fit fills: its centres are read from the fit, not run."""
    return "filled" in grid and not grid.get("direct") and not grid.get("failed")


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
    fit: dict = field(default_factory=dict)       # a fitted run's record of the table's fit, else empty


class GridPhase(Phase):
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
        self._fill(corner, grids)
        self._fill(corner, self._finer(corner, grids))
        for number in range(self.config.refine_rounds + 1):
            self._simulate(corner, [grid for grid in grids if not _fitted(grid)], self._centres, energy=False)
            growing = False
            for grid in grids:
                if grid.get("failed"):
                    continue
                growing |= self._refine(grid, last=number == self.config.refine_rounds)
            if not growing:
                break
            self._fill(corner, grids)

        self._limit_pins(corner, grids)
        if self.config.fit is not None:
            self._monotone(corner, grids)
            self._unseen(corner, grids)
        for grid in grids:
            result = grid["result"]
            if grid.get("failed"):
                result.failures.append(grid["failed"])
                continue
            result.tables[(grid["arc"].name, grid["out"])] = self._table(grid)

    # fitted tables (use case 2)

    def _fill(self, corner, grids):
        """Every point of every grid, simulated or filled. Without [fit] every point runs. With it, each grid's
        fit asks for points until it is decided; a grid whose fit is not filled runs every point from then on."""
        direct = [grid for grid in grids if not grid.get("failed") and (self.config.fit is None or grid.get("direct"))]
        self._simulate(corner, direct, _grid_points)
        fitted = [grid for grid in grids if not grid.get("failed") and not any(grid is other for other in direct)]
        for grid in fitted:
            grid.pop("filled", None)
            self._ask(grid, None)
        while True:
            asking = [grid for grid in fitted if grid.get("asked") and not grid.get("failed")]
            if not asking:
                break
            self._simulate(corner, asking, lambda grid: grid["asked"])
            for grid in asking:
                if not grid.get("failed"):
                    self._ask(grid, {point: self._figure(grid, *point) for point in grid["asked"]})
        for grid in fitted:
            if grid.get("failed"):
                continue
            loop = grid["fit"]
            if loop.filled:
                grid["filled"] = {point: figures for point, figures in loop.values().items()
                                  if point not in loop.known}
            else:
                # any centres it holds were read from an earlier fit: they are run again as for any direct table
                grid["direct"] = loop.reason
                grid["checked"], grid["signed"] = {}, {}

    def _ask(self, grid, figures):
        """One request of a grid's fit, timed: with figures None a new fit of the grid as it stands, from the
        points it has simulated. A fit that fails fails its arc edge."""
        start = time.process_time()
        try:
            if figures is None:
                grid["fit"] = fit.ActiveFit(grid["slews"], grid["loads"], self.spec["limits"], self._fit_settings(),
                                            known=self._known(grid))
                figures = {}
            grid["asked"] = grid["fit"].ask(figures)
        except fit.FitError as error:
            grid["failed"] = f"{grid['arc'].name}/{grid['out']}: fit: {error}"
            grid["asked"] = []
        grid["fit_seconds"] = grid.get("fit_seconds", 0.0) + time.process_time() - start

    def _fit_settings(self):
        chosen = self.config.fit
        return fit.Settings(first_share=chosen.first_share, limit_share=chosen.limit_share, batch=chosen.batch,
                            seed=chosen.seed, restarts=chosen.restarts)

    def _known(self, grid):
        """{(slew, load): (delay, transition, energy)} of the grid's points simulated with their energy."""
        known = {}
        for slew, load in _grid_points(grid):
            found = [grid["done"].get((slew, load, number)) for number, _ in grid["arc"].sides_for(grid["out"])]
            if all(figures is not None and figures[2] is not None for figures in found):
                known[(slew, load)] = max(found, key=lambda figures: figures[0])
        return known

    def _make_direct(self, grid, reason):
        """A fitted grid that from now on runs every point; its centres, read from the fit, are to be run."""
        if _fitted(grid):
            grid.pop("filled", None)
            grid["direct"] = reason
            grid["checked"], grid["signed"] = {}, {}

    def _load_drops(self, grid):
        """[(figure, row, column, drop share, both simulated)] where the grid's written delay or transition falls
        along load from column - 1 to column, and whether both of those points were simulated."""
        known = grid["fit"].known if grid.get("fit") else {}
        found = []
        for number, name in enumerate(fit.FIGURES[:2]):
            values = [[self._figure(grid, slew, load)[number] for load in grid["loads"]] for slew in grid["slews"]]
            for i, j, share in fit.load_drops(values, 0.0):
                ends = [(grid["slews"][i], grid["loads"][j - 1]), (grid["slews"][i], grid["loads"][j])]
                found.append((name, i, j, share, all(point in known for point in ends)))
        return found

    def _finer(self, corner, grids):
        """A fitted grid whose simulated points fall with load has the two ends of each such drop run again with
        every time step limits.FINE_STEP_DIVISOR times finer. Where one of them still falls there, the grid runs
        whole and is reported as not filled, with its drop at both steps; where none does, those points take the
        finer delay and transition (their energy stays) and the grid is fitted again. Returns the grids it
        changed, for _fill."""
        checked = []
        for grid in grids:
            if not _fitted(grid) or grid.get("failed"):
                continue
            falling = [drop for drop in self._load_drops(grid) if drop[4]]
            if falling:
                name, i, j, share, _ = max(falling, key=lambda drop: drop[3])
                grid["finer"] = {"points": 0, "drops": [], "committed": [name, grid["slews"][i], grid["loads"][j - 1],
                                                                         grid["loads"][j], share]}
                grid["fine_pairs"] = sorted({(grid["slews"][i], grid["loads"][j - 1], grid["loads"][j])
                                             for _, i, j, _, _ in falling})
                grid["fine_wanted"] = sorted({(slew, load) for slew, *loads in grid["fine_pairs"] for load in loads})
                checked.append(grid)
        self._simulate(corner, checked, lambda grid: grid["fine_wanted"], energy=False, tag=".fine",
                       divisor=limits.FINE_STEP_DIVISOR, into="fine")
        changed = []
        for grid in checked:
            if grid.get("failed"):
                continue
            try:
                drops = self._fine_drops(grid, grid["fine_pairs"])
            except (KeyError, fit.FitError) as error:
                grid["failed"] = f"{grid['arc'].name}/{grid['out']}: the run at a finer time step: {error!r}"
                continue
            record = grid["finer"]
            record["points"] = len({(slew, load) for slew, load, _ in grid["fine"]})
            record["drops"] = [list(drop) for drop in drops]
            if drops:
                name, slew, before, after, fine, coarse = max(drops, key=lambda drop: drop[4])
                self._make_direct(grid, f"its simulated points fall with load, and still fall with every time step "
                                        f"{limits.FINE_STEP_DIVISOR} times finer: {name} by {100 * fine:.3g}% "
                                        f"({100 * coarse:.3g}% at the committed step) from {before:.4g} F to "
                                        f"{after:.4g} F at slew {slew:.4g} s")
            else:
                for key, (delay, slew, _) in grid["fine"].items():
                    grid["done"][key] = (delay, slew, grid["done"][key][2])
            changed.append(grid)
        return changed

    def _fine_drops(self, grid, pairs):
        """[(figure, slew, load before, load after, drop share at the finer step, drop share at the committed
        step)] of each (slew, load before, load after) of `pairs` whose finer runs still fall, by the slowest side
        state of those runs."""
        drops = []
        sides = grid["arc"].sides_for(grid["out"])
        for slew, *loads in pairs:
            fine = [max((grid["fine"][(slew, load, number)] for number, _ in sides), key=lambda f: f[0])
                    for load in loads]
            coarse = [self._figure(grid, slew, load) for load in loads]
            for number, name in enumerate(fit.FIGURES[:2]):
                for _, _, share in fit.load_drops([[figures[number] for figures in fine]], 0.0):
                    drops.append((name, slew, *loads, share, 1 - coarse[1][number] / coarse[0][number]))
        return drops

    def _falls(self, grid, drops=None, still=False):
        """Runs a fitted grid whole when its simulated points fall with load (no faithful fill can rise there),
        or when `still` and its fill falls; True when it did. Right after the start grid has run, this spares a
        table that cannot be filled the fit's reading of its centres."""
        if not _fitted(grid):
            return False
        drops = self._load_drops(grid) if drops is None else drops
        simulated = [drop for drop in drops if drop[4]]
        if not simulated and not (still and drops):
            return False
        name, i, j, share, _ = max(simulated or drops, key=lambda drop: drop[3])
        whose = "its simulated points fall" if simulated else "its fill still falls"
        self._make_direct(grid, f"{whose} with load: {name} by {100 * share:.3g}% from {grid['loads'][j - 1]:.4g} F "
                                f"to {grid['loads'][j]:.4g} F at slew {grid['slews'][i]:.4g} s")
        return True

    def _monotone(self, corner, grids):
        """A filled table must not fall with load. Where its simulated points fall, no faithful fill can rise, so
        the table is run whole and reported as not filled with the drop. Where only the fill falls, the filled
        points of each drop are run and the fit taken again; a fill that still falls is run whole too."""
        for attempt in range(2):
            self._fill(corner, self._finer(corner, grids))
            again = []
            for grid in [grid for grid in grids if _fitted(grid)]:
                drops = self._load_drops(grid)
                if not drops or self._falls(grid, drops, still=attempt > 0):
                    continue
                wanted = {(grid["slews"][i], grid["loads"][k]) for _, i, j, _, _ in drops for k in (j - 1, j)}
                grid["wanted"] = sorted(point for point in wanted if point in grid["filled"])
                again.append(grid)
            self._simulate(corner, again, lambda grid: grid["wanted"])
            self._fill(corner, again)
        # the tables now run whole, with their centres run and checked
        direct = [grid for grid in grids if grid.get("direct") and not grid.get("failed") and not grid["checked"]]
        self._simulate(corner, direct, _grid_points)
        self._simulate(corner, direct, self._centres, energy=False)
        for grid in direct:
            if not grid.get("failed"):
                self._refine(grid, last=True)

    def _listed(self, grids):
        """The grids whose unseen points run: every filled one, or with unseen = "list" the first filled grid of
        each cell in arc and edge order, and every filled grid whose simulated delays turn along slew."""
        filled = [grid for grid in grids if _fitted(grid) and grid["filled"]]
        if self.config.fit.unseen == "all":
            return filled
        listed, cells = [], set()
        for grid in filled:
            first = id(grid["result"]) not in cells
            cells.add(id(grid["result"]))
            if first or fit.turns_in_slew(grid["fit"].known):
                listed.append(grid)
        return listed

    def _unseen(self, corner, grids):
        """Runs every point that a listed table's fit never saw and records the worst error of the filled values
        against them, as a share of the arc bound (delay and transition) and of the energy's bound."""
        fitted = self._listed(grids)
        for grid in grids:
            grid["listed"] = any(grid is other for other in fitted)
        self._simulate(corner, fitted, lambda grid: list(grid["filled"]), tag=".unseen")
        bounds = self.spec["limits"]
        for grid in fitted:
            if grid.get("failed"):
                continue
            worst, worst_energy, where, errors = 0.0, 0.0, None, []
            tolerance = fit.energy_tolerance([figures[2] for figures in grid["fit"].known.values()])
            for point, filled in grid["filled"].items():
                found = [grid["done"][(*point, number)] for number, _ in grid["arc"].sides_for(grid["out"])]
                direct = max(found, key=lambda figures: figures[0])
                errors.append([*point, *(100 * (filled[k] - direct[k]) / abs(direct[k]) for k in (0, 1))])
                for k in (0, 1):
                    share = abs(filled[k] - direct[k]) / limits.arc_tolerance(bounds, direct[k])
                    if share > worst:
                        worst, where = share, (point, fit.FIGURES[k], filled[k], direct[k])
                worst_energy = max(worst_energy, abs(filled[2] - direct[2]) / tolerance(direct[2]))
            grid["unseen"] = {"points": len(grid["filled"]), "worst": worst, "worst_energy": worst_energy,
                              "errors": errors,
                              "where": None if where is None else
                              f"{where[1]} at slew {where[0][0]:.4g} s, load {where[0][1]:.4g} F: filled "
                              f"{where[2]:.4g} s, simulated {where[3]:.4g} s"}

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
                    self._make_direct(grid, "its pin stops at a max_transition of its own")
                todo.append(group)

        # a fitted table made direct has lost its filled points and the centres read from its fit, so they run
        # before any limit is read from its points
        every = [grid for group in todo for grid in group]
        self._simulate(corner, every, _grid_points)
        self._simulate(corner, every, self._centres, energy=False)
        for grid in every:
            if not grid.get("failed"):
                self._refine(grid, last=True)
        todo = [group for group in todo if not any(grid.get("failed") for grid in group)]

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

    def _simulate(self, corner, grids, wanted, energy=True, tag="", divisor=1, into="done"):
        """Runs the wanted points of every grid that lacks them; energy=False leaves out the energy window. A
        tag marks the deck names of a kind of run (".unseen"), so that the run's manifest counts them apart.

        Interval centres are only checked for delay and slew, so they run without it. A centre that later becomes
        a grid point runs again with its energy. A divisor over 1 runs the points with every time step that many
        times finer (decks.point_steps), and `into` names the grid's record that takes the figures: a record
        other than "done" leaves the output edges that predict later points as they are.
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
                record = grid.setdefault(into, {})
                for slew, load in wanted(grid):
                    if not needs_run(record.get((slew, load, number)), energy):
                        continue
                    key = f"p{len(grid['done']) + len(points)}"
                    stop = self.window(grid["drivers"], estimate, in_edge, slew, load)
                    energy_stop = max(self.window(grid["drivers"], estimate, in_edge, slew, load, ENERGY_RESPONSES),
                                      corner.energy_floor) if energy else None
                    made = make_point(key, corner, grid["drivers"], in_edge, out_edge, slew, load, stop, side,
                                      energy_stop)
                    made.predicted = predicted_edge(grid["edges"].get(number, {}), slew, load, input_crossing(made))
                    made.step_divisor = divisor
                    points.append(made)
                if points:
                    name = (f"{result.cell.name}.{corner.name}.{arc.name}.{out_edge}.s{number}.n{len(grid['done'])}"
                            f"{tag}" + (f".n{len(record)}" if into != "done" else ""))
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
                    grid[into][(point.slew, point.load, number)] = (delay, slew, joules)
                    if into == "done":
                        grid["edges"].setdefault(number, {})[(point.slew, point.load)] = output_edge(
                            point_set.results[key])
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
        """(delay, slew, energy) of the slowest side state at a simulated point, or the fit's at a filled one."""
        if _fitted(grid) and (slew, load) in grid["filled"]:
            return grid["filled"][(slew, load)]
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
            if _fitted(grid):
                direct = grid["fit"].predict([centre])[0]
            elif (*centre, 0) not in grid["done"]:
                continue
            else:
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
        if "fit" in grid:
            loop = grid["fit"]
            table.fit = {"filled": _fitted(grid), "simulated": len(slews) * len(loads) - len(grid.get("filled", {})),
                         "points": len(slews) * len(loads), "reason": grid.get("direct") or loop.reason,
                         "seconds": grid.get("fit_seconds", 0.0), "unseen": grid.get("unseen"),
                         "listed": grid.get("listed", False), "finer": grid.get("finer")}
            if _fitted(grid):
                # the centres were read from the fit, not run: they are no direct comparison
                table.centres = []
        if worst[0]:
            table.worst_centre_text = (f"worst between-point error {worst[1]:.2f} of the arc bound at slew "
                                       f"{worst[0][0]:.4g} s, load {worst[0][1]:.4g} F")
        return table
