"""Choice of Vshape and of the slew thresholds from recorded gate outputs.

Vshape is fitted by least squares to real output edges once each edge, recorded and analytic alike, is aligned
at its first extraction point and its time axis is scaled by its own slew. The pair of thresholds is then
chosen from a sweep, scoring each pair by the whole-path error of a stage-by-stage traversal and the spread of
its per-stage errors, as in "Timing Modeling for Digital Sub-threshold Circuits", Section II-C.
"""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize_scalar

from brinkliberty import waveform
from brinkliberty.waveform import WaveformError

LOWEST_VSHAPE = 0.002           # V
HIGHEST_VSHAPE_PER_VDD = 2.0
REFERENCE_VSHAPE = {"fall": 0.026, "rise": 0.054}
FIT_SAMPLES = 48
GRID_POINTS = 61
# pair scores (percent) this close count as equal. Below threshold the rising pairs' scores lie within 0.03
# points of each other (0.30 V: 40 to 50% and 30 to 50% both 4.37), and with 1e-9 the choice flipped between
# them with the chain's own drive, so neither was ever chosen from both starts (chain run sweep-a)
TIE = 0.05
EXACT = 1e-9

# a fitted Vshape closer than this to a bound, in ln(V), is taken as the bound
AT_BOUND = 1e-3


class ShapeError(ValueError):
    pass


class BoundError(ShapeError):
    """A fit whose least residual lies at a bound of Vshape, where the shape no longer fixes it."""


@dataclass(frozen=True, eq=False)
class VshapeFit:
    edge: str
    vdd: float
    lower_pct: float
    upper_pct: float
    end_share: float
    vshape: float                   # V
    rms: float                      # share of Vdd, over every sample of every edge
    edges: int
    samples: int                    # per edge
    edge_rms: tuple                 # share of Vdd, one per edge
    curves: tuple = field(default=(), repr=False)   # (normalised time, share made) of each whole recorded edge


def _marks(edge, lower_pct, upper_pct):
    try:
        return waveform.made_marks(edge, lower_pct, upper_pct)
    except WaveformError as error:
        raise ShapeError(str(error)) from error


def _checked(times, volts):
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.ndim != 1 or volts.ndim != 1:
        raise ShapeError("times and volts must be one-dimensional")
    if times.size != volts.size:
        raise ShapeError(f"{times.size} times against {volts.size} volts")
    if times.size < 2:
        raise ShapeError("a recorded edge needs at least two samples")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(volts)):
        raise ShapeError("a recorded edge holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ShapeError("recorded times must strictly increase")
    return times, volts


def _made(volts, vdd, edge):
    if edge == "rise":
        return volts / vdd
    if edge == "fall":
        return 1 - volts / vdd
    raise ShapeError(f"unknown edge {edge!r}")


def edge_crossings(times, volts, vdd, edge, shares):
    """Times (s) at which a recorded output edge first makes each share of its swing, in the order given.

    The search starts at the first sample, which must not yet have made any of the shares. A waveform that
    turns back is read at its first crossing, by linear interpolation between the two samples around it.
    """
    times, volts = _checked(times, volts)
    if not vdd > 0:
        raise ShapeError(f"vdd {vdd} is not positive")
    made = _made(volts, vdd, edge)
    shares = np.atleast_1d(np.asarray(shares, dtype=float))
    if shares.size == 0:
        raise ShapeError("no share to find")
    found = []
    for share in shares:
        if not 0 < share < 1:
            raise ShapeError(f"share {share} is not inside (0, 1)")
        if made[0] >= share:
            raise ShapeError(f"the {edge} edge has made {made[0]:.3f} of its swing at its first sample, "
                             f"so its crossing of {share:.3f} is not recorded")
        reached = np.flatnonzero(made >= share)
        if reached.size == 0:
            raise ShapeError(f"the {edge} edge never makes {share:.3f} of its swing (it reaches {made.max():.3f})")
        after = reached[0]
        before = after - 1
        part = (share - made[before]) / (made[after] - made[before])
        found.append(times[before] + part * (times[after] - times[before]))
    return np.array(found)


def _analytic_made(normalised, vdd, vs, first, second):
    """Share made by the analytic edge at times normalised like a recorded one (either edge)."""
    start = float(waveform.unit_time(first, vdd, vs))
    span = float(waveform.unit_time(second, vdd, vs)) - start
    return 1 - waveform.fall_volts(start + np.asarray(normalised) * span, vdd, vs, 1.0) / vdd


def fit_vshape(waveforms, edge, vdd, lower_pct, upper_pct, end_share=0.95, bounds=None, samples=FIT_SAMPLES):
    """Least-squares Vshape (V) over recorded edges of one direction, each given as (times, volts).

    The bounds default to 2 mV and 2 Vdd. A scan over ln(Vs) finds the best grid point and a bounded Brent
    search refines it between that point's neighbours. A minimum at either bound is not a fit and raises.
    """
    if not vdd > 0:
        raise ShapeError(f"vdd {vdd} is not positive")
    first, second = _marks(edge, lower_pct, upper_pct)
    if not second < end_share < 1:
        raise ShapeError(f"end share {end_share} must lie between the second extraction point {second} and 1")
    if bounds is None:
        bounds = (LOWEST_VSHAPE, HIGHEST_VSHAPE_PER_VDD * vdd)
    low, high = (float(bound) for bound in bounds)
    if not 0 < low < high:
        raise ShapeError(f"Vshape bounds {bounds} are not 0 < low < high")
    if int(samples) != samples or samples < 2:
        raise ShapeError(f"{samples} samples per edge; at least 2 are needed")
    waveforms = list(waveforms)
    if not waveforms:
        raise ShapeError("no recorded edge to fit")
    if any(len(recording) != 2 for recording in waveforms):
        raise ShapeError("every recorded edge must be given as (times, volts)")

    # normalise every recorded edge
    positions, recorded, curves = [], [], []
    for times, volts in waveforms:
        times, volts = _checked(times, volts)
        start, finish, end = edge_crossings(times, volts, vdd, edge, [first, second, end_share])
        slew = finish - start
        normalised = np.linspace(0.0, (end - start) / slew, int(samples))
        positions.append(normalised)
        recorded.append(_made(np.interp(start + normalised * slew, times, volts), vdd, edge))
        curves.append(((times - start) / slew, _made(volts, vdd, edge)))
    everywhere = np.concatenate(positions)
    wanted = np.concatenate(recorded)

    def cost(log_vs):
        residual = wanted - _analytic_made(everywhere, vdd, math.exp(log_vs), first, second)
        value = float(np.sum(residual ** 2))
        if not math.isfinite(value):
            raise ShapeError(f"the fit residual is not finite at Vs {math.exp(log_vs):.4g} V")
        return value

    # coarse scan, then refine
    grid = np.linspace(math.log(low), math.log(high), GRID_POINTS)
    costs = [cost(point) for point in grid]
    best = int(np.argmin(costs))
    bracket = (grid[max(best - 1, 0)], grid[min(best + 1, GRID_POINTS - 1)])
    refined = minimize_scalar(cost, bounds=bracket, method="bounded", options={"xatol": 1e-9})
    log_vs = float(refined.x) if refined.fun <= costs[best] else float(grid[best])
    if log_vs - math.log(low) < AT_BOUND or math.log(high) - log_vs < AT_BOUND:
        raise BoundError(f"the {edge} fit ends at a bound ({math.exp(log_vs) * 1e3:.2f} mV within "
                         f"{low * 1e3:.2f} to {high * 1e3:.2f} mV), so it is not a fit")
    vs = math.exp(log_vs)

    # residuals at the fitted value
    edge_rms = []
    for normalised, made in zip(positions, recorded):
        residual = made - _analytic_made(normalised, vdd, vs, first, second)
        edge_rms.append(float(np.sqrt(np.mean(residual ** 2))))
    rms = float(np.sqrt(cost(log_vs) / everywhere.size))
    return VshapeFit(edge, float(vdd), float(lower_pct), float(upper_pct), float(end_share), vs, rms,
                     len(positions), int(samples), tuple(edge_rms), tuple(curves))


def pair_grid(step_pct=10):
    """Every (lower, upper) threshold pair with lower < upper on the grid from step to 100 - step %."""
    if int(step_pct) != step_pct or not 0 < step_pct < 50 or 100 % step_pct:
        raise ShapeError(f"step {step_pct} % must be a whole divisor of 100 below 50")
    points = range(int(step_pct), 100, int(step_pct))
    return [(lower, upper) for lower in points for upper in points if lower < upper]


def _delays(traversal_delays, reference_delays):
    traversal = np.asarray(traversal_delays, dtype=float)
    reference = np.asarray(reference_delays, dtype=float)
    if traversal.ndim != 1 or traversal.shape != reference.shape or traversal.size == 0:
        raise ShapeError(f"{traversal.size} traversal delays against {reference.size} reference delays")
    if not np.all(np.isfinite(traversal)) or not np.all(np.isfinite(reference)):
        raise ShapeError("a stage delay is NaN or infinite")
    if np.any(reference <= 0):
        raise ShapeError("a reference stage delay is not positive, so its percent error is undefined")
    return traversal, reference


def stage_errors(traversal_delays, reference_delays):
    """Signed percent error of each stage's traversal delay against its reference delay."""
    traversal, reference = _delays(traversal_delays, reference_delays)
    return 100 * (traversal - reference) / reference


def path_error(traversal_delays, reference_delays):
    """Signed percent error of the summed traversal delay against the summed reference delay."""
    traversal, reference = _delays(traversal_delays, reference_delays)
    return float(100 * (traversal.sum() - reference.sum()) / reference.sum())


def spread(errors):
    """Population standard deviation (divisor n) of per-stage errors, in their own unit.

    One stage has no spread to speak of, so fewer than two errors raise.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise ShapeError(f"a spread needs at least two stage errors, not {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise ShapeError("a stage error is NaN or infinite")
    return float(np.std(errors))


def choose_pair(scores, keep=None):
    """The pair minimising the larger of |path error| and spread, from {(lower, upper): (path %, spread %)}.

    Values within TIE (percentage points) of the best count as equal. Among equals the pair `keep` (the
    committed one) stays; other ties go to the smaller sum of the two, then to the smaller |path error|, then
    to the smaller pair, each of these taken exactly.
    """
    if not scores:
        raise ShapeError("no scored pair to choose from")
    candidates = []
    for pair, score in scores.items():
        if len(pair) != 2 or len(score) != 2:
            raise ShapeError(f"pair {pair!r} with score {score!r} is not (lower, upper): (path, spread)")
        try:
            path, deviation = (float(value) for value in score)
        except (TypeError, ValueError) as error:
            raise ShapeError(f"pair {pair} has a score that is not a number: {score!r}") from error
        if not math.isfinite(path) or not math.isfinite(deviation) or deviation < 0:
            raise ShapeError(f"pair {pair} has path error {path} and spread {deviation}")
        candidates.append((tuple(pair), abs(path), deviation))
    candidates.sort()

    # narrow by each rule in turn
    rules = (lambda candidate: max(candidate[1], candidate[2]),
             lambda candidate: candidate[1] + candidate[2],
             lambda candidate: candidate[1])
    for number, rank in enumerate(rules):
        least = min(rank(candidate) for candidate in candidates)
        # the later rules break ties exactly, or a tolerance at each would hand the choice to the smallest pair
        tolerance = TIE if number == 0 else EXACT
        candidates = [candidate for candidate in candidates if rank(candidate) <= least + tolerance]
        if number == 0 and keep is not None and tuple(keep) in [candidate[0] for candidate in candidates]:
            return next(candidate[0] for candidate in candidates if candidate[0] == tuple(keep))
    return candidates[0][0]


def plot_fit(path, fits, reference=None):
    """PNG of the fitted and reference analytic edges over the normalised recorded ones, one panel per key.

    fits is {(corner, edge): VshapeFit}; reference is {edge: Vs in V} and defaults to 26 mV fall, 54 mV rise.
    """
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    if not fits:
        raise ShapeError("no fit to plot")
    reference = REFERENCE_VSHAPE if reference is None else reference
    keys = sorted(fits)
    columns = min(2, len(keys))
    rows = math.ceil(len(keys) / columns)
    figure = Figure(figsize=(5.5 * columns, 4 * rows))
    FigureCanvasAgg(figure)

    for number, key in enumerate(keys, start=1):
        corner, edge = key
        fit = fits[key]
        if fit.edge != edge:
            raise ShapeError(f"the fit under ({corner}, {edge}) is of a {fit.edge} edge")
        if not fit.curves:
            raise ShapeError(f"the {corner} {edge} fit carries no recorded edges")
        first, second = _marks(fit.edge, fit.lower_pct, fit.upper_pct)
        axes = figure.add_subplot(rows, columns, number)

        # recorded edges
        right = max(float(positions[np.flatnonzero(made >= fit.end_share)[0]]) for positions, made in fit.curves)
        for index, (positions, made) in enumerate(fit.curves):
            axes.plot(positions, made, color="0.6", linewidth=1.0, label="recorded" if index == 0 else None)

        # analytic edges from their own start
        for vs, style, name in ((fit.vshape, "-", "fitted"), (reference.get(fit.edge), "--", "reference")):
            if vs is None:
                continue
            start = float(waveform.unit_time(first, fit.vdd, vs))
            span = float(waveform.unit_time(second, fit.vdd, vs)) - start
            positions = np.linspace(-start / span, right * 1.1, 400)
            axes.plot(positions, _analytic_made(positions, fit.vdd, vs, first, second), style,
                      linewidth=1.5, label=f"{name} ({vs * 1e3:.1f} mV)")

        axes.set_xlim(-1.5, right * 1.1)
        axes.set_ylim(-0.05, 1.05)
        axes.axvline(0.0, color="0.85", linewidth=0.8)
        axes.axvline(1.0, color="0.85", linewidth=0.8)
        axes.set_xlabel(f"time from first point / slew ({fit.lower_pct:g}-{fit.upper_pct:g} %)")
        axes.set_ylabel("share of swing made")
        axes.set_title(f"{corner} {edge}: Vs {fit.vshape * 1e3:.1f} mV, rms {fit.rms * 100:.2f} % of Vdd")
        axes.legend(loc="lower right", fontsize=8)

    figure.tight_layout()
    figure.savefig(path, dpi=110)
    return path


def sweep_markdown(run_id, sweep, committed=None):
    """Markdown tables of a threshold sweep, one per corner and edge.

    sweep is {(corner, edge): {(lower, upper): (VshapeFit or None, path error %, spread %)}}. A pair without
    a fit has no scores either and is listed as such. The chosen pair comes from choose_pair, which keeps the
    pair that committed, {(corner, edge): pair}, names among equals.
    """
    if not sweep:
        raise ShapeError("an empty sweep")
    lines = [f"# Slew threshold sweep of run {run_id}", "",
             "Vshape was fitted to the recorded gate outputs for every pair of slew thresholds. Each pair was "
             "then scored by the path error of the stage-by-stage traversal (the largest in size of the chain's, "
             "of the worst two-stage path of the fanout sample and of the worst whole path, where the run had "
             "them) and the spread of the chain's stage errors, and we chose the pair for which the larger of the "
             f"two is smallest; among pairs within {TIE:g} points of it the committed pair stays."]
    for corner, edge in sorted(sweep):
        table = sweep[(corner, edge)]
        scored = {pair: (path, deviation) for pair, (fit, path, deviation) in table.items() if fit is not None}
        chosen = choose_pair(scored, keep=(committed or {}).get((corner, edge)))
        lines += ["", f"## {corner}, {edge}", "",
                  "| thresholds (%) | Vshape (mV) | fit rms (% of Vdd) | path error (%) | spread (%) | chosen |",
                  "|---|---|---|---|---|---|"]
        for pair in sorted(table):
            fit, path, deviation = table[pair]
            name = f"{pair[0]:g}-{pair[1]:g}"
            if fit is None:
                if path is not None or deviation is not None:
                    raise ShapeError(f"{corner} {edge} pair {name} has scores but no fit")
                lines.append(f"| {name} | no fit | | | | |")
                continue
            mark = "yes" if pair == chosen else ""
            lines.append(f"| {name} | {fit.vshape * 1e3:.1f} | {fit.rms * 100:.2f} | {path:+.2f} | "
                         f"{deviation:.2f} | {mark} |")
    return "\n".join(lines) + "\n"
