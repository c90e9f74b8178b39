"""Tables filled by a Gaussian process from the points it asks for (the architecture's Fewer simulations, use case 2).

A table's delay and its transition are each fitted in log space, on log slew and log load scaled to 0 to 1 over
the table's index, by a constant times an anisotropic Matern kernel (nu 2.5) plus a white-noise term, with
normalized targets, a fixed random_state and a fixed number of optimizer restarts; internal energy, which passes
through zero on some tables, is fitted the same way on a linear scale. The first subset is the four corners of
the grid and a fixed-seed share of the other points (the whole grid with a share of 1, as the committed
configurations run it); a grid that refinement has grown starts from the points it has simulated. After each fit the points of largest predictive
sigma (in log space, without the fitted noise) are asked for in a batch. The batch is chosen greedily: a
Gaussian process's predictive variance does not depend on the values, so each chosen point is conditioned on
before the next is chosen, and a batch does not crowd one place.

The fit stops when two things hold (DR-20 of the design review): the largest predictive sigma of delay and slew
at the points it has not simulated is under its threshold, and the leave-one-out residual of every simulated
point (closed form for a Gaussian process) is under the stopping share of its bound: the arc bound for delay and
slew, the energy bound of energy_tolerance for energy. Where
the residuals miss, the unsimulated grid neighbours of the points that miss are asked for next. A table that
reaches its count limit first is not filled: the rest of its points are simulated. A table with a figure at or
below zero is not filled either, because its log is undefined: its points are all simulated.

This module holds the fit and its stopping rule on plain numbers. Nothing here runs ngspice.
"""
import warnings
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import cho_solve
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from threadpoolctl import threadpool_limits

from . import limits

FIGURES = ("delay", "transition", "energy")    # the first two in log space, energy in linear


class FitError(Exception):
    pass


@dataclass
class Settings:
    sigma: float = limits.FIT_SIGMA            # predictive sigma of log value under which a point need not run
    loo_share: float = limits.FIT_LOO_SHARE_OF_ARC_BOUND
    first_share: float = 0.2                   # share of the non-corner points in the first subset; 1 for all
    batch: int = 8                             # points asked for at once
    limit_share: float = 0.7                   # the table's count limit, as a share of its grid points
    seed: int = 0                              # first subset and the optimizer's random_state
    restarts: int = 0


class Axes:
    """Log slew and log load, each scaled to 0 to 1 over the table's index; a point off the index's range fails."""

    def __init__(self, slews, loads):
        self.ends = []
        for name, index in (("slew", slews), ("load", loads)):
            values = np.asarray(index, float)
            if values.ndim != 1 or len(values) < 2 or not np.all(values > 0) or np.any(np.diff(values) <= 0):
                raise FitError(f"the {name} index {list(index)} is not a rising list of positive numbers")
            self.ends.append((float(values[0]), float(values[-1])))

    def __call__(self, points):
        """The scaled coordinates of points (slew, load)."""
        found = np.array(list(points), float).reshape(-1, 2)
        for column, (first, last) in enumerate(self.ends):
            if not np.all((found[:, column] >= first * (1 - 1e-12)) & (found[:, column] <= last * (1 + 1e-12))):
                raise FitError(f"a point {found[:, column].tolist()} lies off the index ({first:.4g}, {last:.4g})")
        return np.column_stack([np.log(found[:, k] / first) / np.log(last / first)
                                for k, (first, last) in enumerate(self.ends)])


def first_subset(slews, loads, share, seed):
    """The four corners of the grid and a fixed-seed share of its other points, in grid order."""
    points = [(slew, load) for slew in slews for load in loads]
    corners = {(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])}
    others = [point for point in points if point not in corners]
    count = int(round(share * len(others)))
    chosen = set(np.random.default_rng(seed).choice(len(others), size=count, replace=False).tolist())
    return [point for point in points if point in corners or (point in others and others.index(point) in chosen)]


class Model:
    """One figure of one table, fitted in log space on the points simulated so far."""

    def __init__(self, axes, values, settings, log=True):
        self.axes, self.settings, self.log = axes, settings, log
        self.points = list(values)
        logs = []
        for point in self.points:
            value = values[point]
            if value is None or not np.isfinite(value):
                raise FitError(f"no simulated value at slew {point[0]:.4g} s, load {point[1]:.4g} F")
            if log and value <= 0:
                raise FitError(f"a value at or below zero ({value:.4g}) at slew {point[0]:.4g} s, "
                               f"load {point[1]:.4g} F has no log")
            logs.append(np.log(value) if log else value)
        if len(self.points) < 4:
            raise FitError(f"{len(self.points)} simulated points are too few to fit")
        self.x = axes(self.points)
        self.y = np.array(logs)
        kernel = (ConstantKernel(1.0, (1e-3, 1e3)) * Matern([0.5, 0.5], (1e-2, 1e2), nu=2.5)
                  + WhiteKernel(1e-6, (1e-12, 1e-2)))
        self.gp = GaussianProcessRegressor(kernel, normalize_y=True, random_state=settings.seed,
                                           n_restarts_optimizer=settings.restarts)
        with warnings.catch_warnings():
            # a length scale or noise at its bound is a fit like any other; its residuals decide
            warnings.simplefilter("ignore", ConvergenceWarning)
            self.gp.fit(self.x, self.y)
        self.signal = self.gp.kernel_.k1       # the kernel without its noise term
        self.scale = float(np.atleast_1d(self.gp._y_train_std)[0])

    def predict(self, points):
        """The fitted values (not logs) at points."""
        found = self.gp.predict(self.axes(points))
        return np.exp(found) if self.log else found

    def value(self, k):
        """The simulated value of the k-th point."""
        return float(np.exp(self.y[k])) if self.log else float(self.y[k])

    def sigma(self, points, extra=()):
        """Predictive sigma of log value at points, without the fitted noise, given the simulated points and
        the points `extra` as if they were simulated too (the variance does not depend on their values)."""
        known = np.vstack([self.x, self.axes(extra)]) if extra else self.x
        target = self.axes(points)
        # the training matrix as the regressor factors it: the noise term and its small diagonal alpha
        jitter = self.gp.kernel_.k2.noise_level + self.gp.alpha
        factor = np.linalg.cholesky(self.signal(known) + jitter * np.eye(len(known)))
        solved = np.linalg.solve(factor, self.signal(target, known).T)
        variance = self.signal.diag(target) - np.sum(solved ** 2, axis=0)
        return self.scale * np.sqrt(np.maximum(variance, 0.0))

    def loo(self):
        """{point: predicted value less simulated value} of each simulated point left out of its own fit, in
        closed form: the residual is alpha_i / [K^-1]_ii, with the kernel's hyperparameters held."""
        inverse_diagonal = np.diag(cho_solve((self.gp.L_, True), np.eye(len(self.x))))
        residual = self.scale * self.gp.alpha_.ravel() / inverse_diagonal
        return {point: (self.value(k) * float(np.exp(-r)) - self.value(k)) if self.log else -float(r)
                for k, (point, r) in enumerate(zip(self.points, residual))}


def loo_ratios(model, tolerance):
    """{point: |leave-one-out residual| as a share of tolerance(simulated value)}."""
    return {point: abs(residual) / tolerance(model.value(k)) for k, (point, residual) in enumerate(model.loo().items())}


def energy_tolerance(values):
    """The energy fill's bound at every point of a table: FIT_ENERGY_PCT of its largest simulated |energy|, because
    internal energy passes through zero on some tables and has no relative bound there."""
    largest = max((abs(value) for value in values), default=0.0)
    if not largest > 0:
        raise FitError("a table's simulated energies are all zero or missing")
    return lambda value: limits.FIT_ENERGY_PCT / 100 * largest


def stops(worst_sigma, ratios, settings):
    """The stopping rule: the largest predictive sigma of the unsimulated points is under its threshold and every
    simulated point's leave-one-out residual is at most the stopping share of the arc bound."""
    if not np.isfinite(worst_sigma) or any(not np.isfinite(ratio) for ratio in ratios.values()):
        raise FitError("a predictive sigma or leave-one-out residual is not a number")
    return worst_sigma < settings.sigma and all(ratio <= settings.loo_share for ratio in ratios.values())


def greedy_batch(models, candidates, count, threshold):
    """Up to `count` candidates, each the one of largest sigma over the models given those already chosen,
    while that sigma is at least `threshold`. Ties go to the earlier candidate."""
    chosen = []
    remaining = list(candidates)
    while remaining and len(chosen) < count:
        sigmas = np.max([model.sigma(remaining, chosen) for model in models], axis=0)
        best = int(np.argmax(sigmas))
        if sigmas[best] < threshold:
            break
        chosen.append(remaining.pop(best))
    return chosen


def neighbours(point, slews, loads):
    """The grid points one index step from `point` along either axis or both."""
    i, j = slews.index(point[0]), loads.index(point[1])
    return [(slews[a], loads[b]) for a in range(max(i - 1, 0), min(i + 2, len(slews)))
            for b in range(max(j - 1, 0), min(j + 2, len(loads))) if (a, b) != (i, j)]


@dataclass
class ActiveFit:
    """The active loop of one table. `ask` returns the points to simulate next, or nothing once the table is
    decided; `values` then holds every grid point's (delay, transition, energy), simulated or filled.

    `known` may hold points simulated before, on a coarser grid of the same ends: a grid that refinement has
    grown starts from them, and the loop goes on until the grown grid is decided too.
    """
    slews: list
    loads: list
    bounds: dict
    settings: Settings = field(default_factory=Settings)
    known: dict = field(default_factory=dict)      # {(slew, load): (delay, transition, energy)} simulated
    filled: bool = False
    decided: bool = False
    reason: str = ""
    rounds: int = 0
    worst_sigma: float = np.inf
    worst_loo: float = np.inf                      # worst leave-one-out residual as a share of its bound

    def __post_init__(self):
        self.axes = Axes(self.slews, self.loads)
        self.grid = [(slew, load) for slew in self.slews for load in self.loads]
        self.limit = max(4, int(np.ceil(self.settings.limit_share * len(self.grid))))
        self.models = []
        self.known = dict(self.known)
        for point, figures in self.known.items():
            self._check(point, figures)

    def _check(self, point, figures):
        if point not in self.grid:
            raise FitError(f"point {point} is not on the table's grid")
        if figures is None or len(figures) != len(FIGURES) or \
                not all(value is not None and np.isfinite(value) for value in figures):
            raise FitError(f"point {point} has no {', '.join(FIGURES)}: {figures}")

    def ask(self, simulated):
        """Takes the figures of the points simulated since the last call and returns the points to run next."""
        # one thread: the fit runs beside the ngspice workers, which hold a core each
        with threadpool_limits(1):
            return self._ask(simulated)

    def _ask(self, simulated):
        for point, figures in simulated.items():
            self._check(point, figures)
            self.known[point] = tuple(float(value) for value in figures)
        if self.decided:
            return []
        if not self.known:
            return first_subset(self.slews, self.loads, self.settings.first_share, self.settings.seed)
        self.rounds += 1
        rest = [point for point in self.grid if point not in self.known]
        try:
            self.models = [Model(self.axes, {point: figures[number] for point, figures in self.known.items()},
                                 self.settings, log=name != "energy") for number, name in enumerate(FIGURES)]
            tolerances = [lambda value: limits.arc_tolerance(self.bounds, value)] * 2 + \
                [energy_tolerance([figures[2] for figures in self.known.values()])]
        except FitError as error:
            return self._direct(rest, str(error))
        timing = self.models[:2]
        ratios = {}
        for model, tolerance in zip(self.models, tolerances):
            for point, ratio in loo_ratios(model, tolerance).items():
                ratios[point] = max(ratio, ratios.get(point, 0.0))
        self.worst_loo = max(ratios.values())
        if not rest:
            # nothing left to fill: the fit stands for reading between the points
            self.worst_sigma = 0.0
            return self._decide(True, "every grid point simulated")
        self.worst_sigma = float(np.max([model.sigma(rest) for model in timing]))
        if stops(self.worst_sigma, ratios, self.settings):
            return self._decide(True, "filled")
        if len(self.known) >= self.limit:
            return self._direct(rest, f"count limit of {self.limit} points reached with sigma "
                                      f"{100 * self.worst_sigma:.2f}% and worst leave-one-out residual "
                                      f"{self.worst_loo:.2f} of its bound")
        room = min(self.settings.batch, self.limit - len(self.known))
        if self.worst_sigma >= self.settings.sigma:
            return greedy_batch(timing, rest, room, self.settings.sigma)
        near = []
        misses = {point: ratio for point, ratio in ratios.items() if ratio > self.settings.loo_share}
        for point, _ in sorted(misses.items(), key=lambda item: -item[1]):
            near += [other for other in neighbours(point, self.slews, self.loads) if other in rest and other not in near]
        return greedy_batch(timing, near or rest, room, 0.0)

    def _decide(self, filled, reason):
        self.filled, self.decided, self.reason = filled, True, reason
        return []

    def _direct(self, rest, reason):
        """Not filled: the rest of the grid is simulated."""
        self.filled, self.decided, self.reason = False, True, reason
        return list(rest)

    def predict(self, points):
        """[(delay, transition, energy)] of the fit at points, on the grid or between its points."""
        if not self.filled or not self.models:
            raise FitError("a table that is not filled has no fit to read")
        found = [model.predict(points) for model in self.models]
        return [tuple(float(values[k]) for values in found) for k in range(len(points))]

    def values(self):
        """{(slew, load): (delay, transition, energy)} of every grid point; filled ones from the fit."""
        missing = [point for point in self.grid if point not in self.known]
        out = dict(self.known)
        if missing:
            if not self.filled:
                raise FitError(f"{len(missing)} points of a table that is not filled were never simulated")
            out.update(zip(missing, self.predict(missing)))
        return out


def turns_in_slew(known, share=limits.FIT_SLEW_TURN_SHARE):
    """True when the simulated delays {(slew, load): figures} along some load column both rise and fall by more
    than `share` of the value before, step to step in slew."""
    columns = {}
    for (slew, load), figures in known.items():
        columns.setdefault(load, []).append((slew, figures[0]))
    for column in columns.values():
        delays = [delay for _, delay in sorted(column)]
        steps = [(after - before) / abs(before) for before, after in zip(delays, delays[1:]) if before]
        if any(step > share for step in steps) and any(step < -share for step in steps):
            return True
    return False


def load_drops(values, tolerance):
    """[(row, column, drop share)] where a table falls along its load axis by more than `tolerance` of the value
    before: values[i][j + 1] < values[i][j] * (1 - tolerance)."""
    table = np.asarray(values, float)
    if table.ndim != 2 or not np.all(np.isfinite(table)):
        raise FitError("a table to check for load monotonicity is not a finite two-dimensional array")
    drops = []
    for i, j in zip(*np.nonzero(table[:, 1:] < table[:, :-1] * (1 - tolerance))):
        drops.append((int(i), int(j + 1), float(1 - table[i, j + 1] / table[i, j])))
    return drops


# the run's record: the unseen-point check and the report

def fitted_tables(summary):
    """[(corner, cell, table name, fit record)] of every table of a summary that went through a fit."""
    found = []
    for corner, data in sorted(summary.get("corners", {}).items()):
        for cell, result in sorted(data.get("cells", {}).items()):
            for name, table in sorted(result.get("tables", {}).items()):
                if table.get("fit"):
                    found.append((corner, cell, name, table["fit"]))
    return found


def unseen_misses(summary):
    """Lines for every listed table whose unseen points miss the arc bound or were not all compared, for a cell
    with filled points and no listed table, and for a garbled record. An empty list passes; a summary with no
    fitted table at all fails, because nothing was checked."""
    tables = fitted_tables(summary)
    if not tables:
        return ["no table of the run went through a fit, so no unseen point was compared"]
    lines, cells = [], {}
    for corner, cell, name, record in tables:
        where = f"{cell} {name} at {corner}"
        try:
            filled = record["points"] - record["simulated"] if record["filled"] else 0
            cells.setdefault((corner, cell), [0, 0])
            cells[(corner, cell)][0] += filled
            if not filled or not record["listed"]:
                continue
            cells[(corner, cell)][1] += 1
            unseen = record["unseen"]
            if not unseen or unseen["points"] != filled:
                lines.append(f"{where}: {filled} filled points, "
                             f"{unseen['points'] if unseen else 0} of them compared with a direct run")
                continue
            if not unseen["worst"] <= 1.0:
                lines.append(f"{where}: worst unseen error {unseen['worst']:.2f} of the arc bound "
                             f"({unseen['where']})")
        except (KeyError, TypeError) as error:
            lines.append(f"{where}: the fit record is garbled ({error!r})")
    for (corner, cell), (filled, listed) in sorted(cells.items()):
        if filled and not listed:
            lines.append(f"{cell} at {corner}: {filled} filled points and no table of the cell on the list")
    return lines


def markdown(summary):
    """reports/fit.md: per corner the share of points simulated, then every fitted table."""
    tables = fitted_tables(summary)
    lines = [f"# Fitted tables of run {summary['run']}", "",
             "Generated by `brinkliberty characterise` with a `[fit]` table in its configuration "
             "(brinkliberty/fit.py). Errors are shares of the arc bound (5% or 2 ps); an unseen point is a grid "
             "point that the fit never saw, run directly after the library's values were fixed.", "",
             "A table whose grid grew no point past its start grid ran whole, and only its centres were read "
             "from the fit.", "",
             "| corner | tables | with points filled | run whole, centres read from the fit | not filled | "
             "points simulated | worst unseen |", "|---|---|---|---|---|---|---|"]
    for corner in sorted({row[0] for row in tables}):
        mine = [row[3] for row in tables if row[0] == corner]
        share = sum(record["simulated"] for record in mine) / sum(record["points"] for record in mine)
        worst = max((record["unseen"]["worst"] for record in mine if record["filled"] and record["unseen"]),
                    default=None)
        some = sum(record["filled"] and record["points"] > record["simulated"] for record in mine)
        whole = sum(record["filled"] and record["points"] == record["simulated"] for record in mine)
        lines.append(f"| {corner} | {len(mine)} | {some} | {whole} | {sum(not record['filled'] for record in mine)} | "
                     f"{100 * share:.0f}% | " + ("none compared" if worst is None else f"{worst:.2f}") + " |")
    lines += ["", "| corner | cell | table | simulated | filled | worst unseen | energy unseen | fit s | reason |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, cell, name, record in tables:
        unseen = record["unseen"] or {}
        lines.append(f"| {corner} | {cell.split('__')[-1]} | {name} | {record['simulated']} of {record['points']} | "
                     f"{record['points'] - record['simulated'] if record['filled'] else 0} | "
                     f"{unseen.get('worst', float('nan')):.2f} | {unseen.get('worst_energy', float('nan')):.2f} | "
                     f"{record['seconds']:.1f} | {record['reason']} |")
    finer = [(corner, cell, name, record["finer"]) for corner, cell, name, record in tables if record.get("finer")]
    lines += ["", "## Rows run again at a finer time step", "",
              f"A table whose simulated points fall with load has the two ends of each such drop run again with "
              f"every time step {limits.FINE_STEP_DIVISOR} times finer. Where a drop still stands, the table runs "
              f"whole and is not filled; where none does, those points keep the finer delay and transition.", ""]
    if not finer:
        lines.append("No table of this run had simulated points that fall with load.")
    else:
        lines += ["| corner | cell | table | points run again | worst drop, committed step | falls at the finer "
                  "step | worst drop, finer step (the same drop at the committed step) |",
                  "|---|---|---|---|---|---|---|"]
        for corner, cell, name, record in finer:
            first = record["committed"]
            worst = max(record["drops"], key=lambda drop: drop[4], default=None)
            lines.append(f"| {corner} | {cell.split('__')[-1]} | {name} | {record['points']} | "
                         f"{first[0]} {100 * first[4]:.3g}% from {first[2]:.4g} F to {first[3]:.4g} F at slew "
                         f"{first[1]:.4g} s | {'yes' if worst else 'no'} | " +
                         (f"{worst[0]} {100 * worst[4]:.3g}% from {worst[2]:.4g} F to {worst[3]:.4g} F at slew "
                          f"{worst[1]:.4g} s ({100 * worst[5]:.3g}%) |" if worst else "none |"))
    return "\n".join(lines) + "\n"
