"""The sub-threshold step response that drives every input edge.

With one device charging the load and DIBL and off-currents dropped, equations (1) and (2) of
"Timing Modeling for Digital Sub-threshold Circuits" (Section II-A) give a falling output
V(t) = Vs ln(1 + (exp(Vdd/Vs) - 1) exp(-t/tau)), and a rising one as its mirror. The printed
equation (4) has the inner exponent's sign flipped and starts at 2 Vdd, so it is not used.
"""
import numpy as np

EDGES = ("fall", "rise")

# shares of the swing made, besides the thresholds, that every table carries
BASE_SHARES = [0.05 * k for k in range(20)] + [0.97, 0.98, 0.99, 0.995]
LAST_SHARE = 0.999
DIGITS = 6
# a row's times carry more digits than the index, because with a late pair of thresholds (80 to 90% of a
# rising edge) a threshold's time is seven times the slew between the two, and six digits put the slew read
# back from the table 2e-5 off its index
TIME_DIGITS = 9


class WaveformError(ValueError):
    pass


def _log_expm1(x):
    """ln(exp(x) - 1) without overflow."""
    x = np.asarray(x, dtype=float)
    if np.any(x <= 0):
        raise WaveformError("ln(expm1(x)) needs x > 0")
    return np.where(x > 30, x + np.log1p(-np.exp(-np.minimum(x, 700))), np.log(np.expm1(np.minimum(x, 30))))


def fall_volts(t, vdd, vs, tau):
    """The falling step response, from vdd at t = 0 towards 0."""
    t = np.asarray(t, dtype=float)
    # ln(1 + (e^a - 1) e^-b) = ln(1 + e^(a - b + ln(1 - e^-a))), finite for large a and for large b
    a = vdd / vs
    b = t / tau
    return vs * np.logaddexp(0.0, a - b + np.log(-np.expm1(-a)))


def rise_volts(t, vdd, vs, tau):
    return vdd - fall_volts(t, vdd, vs, tau)


def printed_eq4(t, vdd, vs, tau):
    """Equation (4) as printed in the reference; kept only so a test can show it starts at 2 Vdd."""
    t = np.asarray(t, dtype=float)
    return vdd - vs * np.log(1 - np.exp(-t / tau) * (1 - np.exp(-vdd / vs)))


def unit_time(made, vdd, vs):
    """Time, in units of tau, at which an edge has made the given share of its swing (either edge)."""
    made = np.asarray(made, dtype=float)
    if np.any(made < 0) or np.any(made >= 1):
        raise WaveformError("a share of the swing lies in [0, 1)")
    x = vdd / vs
    left = (1 - made) * x
    return _log_expm1(x) - _log_expm1(np.where(left > 0, left, x))


def made_marks(edge, lower_pct, upper_pct):
    """The two extraction points as shares of the swing made, earlier first."""
    if not 0 < lower_pct < upper_pct < 100:
        raise WaveformError(f"slew thresholds {lower_pct} and {upper_pct} % are not 0 < lower < upper < 100")
    if edge == "rise":
        return lower_pct / 100, upper_pct / 100
    if edge == "fall":
        return 1 - upper_pct / 100, 1 - lower_pct / 100
    raise WaveformError(f"unknown edge {edge!r}")


def tau_for_slew(slew, edge, vdd, vs, lower_pct, upper_pct, derate=1.0):
    """tau, in closed form, for a slew between the edge's extraction points (Liberty slew, so times derate)."""
    if not slew > 0:
        raise WaveformError(f"slew {slew} is not positive")
    if not vs > 0 or not vdd > 0:
        raise WaveformError("vdd and Vshape must be positive")
    first, second = made_marks(edge, lower_pct, upper_pct)
    span = float(unit_time(second, vdd, vs) - unit_time(first, vdd, vs))
    return slew / derate / span


class DriverWaveform:
    """One edge's normalized_driver_waveform: shares of the swing made (index_2) and times (values), one row a slew."""

    def __init__(self, name, edge, vdd, vs, lower_pct, upper_pct, slews, input_pct=50.0, derate=1.0):
        self.name, self.edge, self.vdd, self.vs = name, edge, vdd, vs
        self.lower_pct, self.upper_pct, self.derate = lower_pct, upper_pct, derate
        self.slews = [float(_round(s)) for s in slews]
        if sorted(set(self.slews)) != self.slews:
            raise WaveformError("the slew index must rise")
        marks = list(made_marks(edge, lower_pct, upper_pct)) + [input_pct / 100 if edge == "rise" else 1 - input_pct / 100]
        shares = sorted(set(round(s, 9) for s in BASE_SHARES + marks))
        unit = unit_time(shares, vdd, vs)
        last = float(unit_time(LAST_SHARE, vdd, vs))
        self.shares = shares + [1.0]
        self.rows = []
        for slew in self.slews:
            tau = tau_for_slew(slew, edge, vdd, vs, lower_pct, upper_pct, derate)
            self.rows.append([float(_round(t, TIME_DIGITS)) for t in list(unit * tau) + [last * tau]])

    def pwl(self, slew):
        """(times, shares made) of an edge of the given slew, from the nearest row scaled as signoff and STA do."""
        at = int(np.argmin(np.abs(np.array(self.slews) - slew)))
        scale = slew / self.slews[at]
        return [t * scale for t in self.rows[at]], list(self.shares)

    def measured_slew(self, row):
        """The slew between the thresholds of a row, read back by interpolation in the table."""
        first, second = made_marks(self.edge, self.lower_pct, self.upper_pct)
        times = np.interp([first, second], self.shares, self.rows[row])
        return float(times[1] - times[0]) * self.derate

    def time_at(self, slew, share):
        times, shares = self.pwl(slew)
        return float(np.interp(share, shares, times))


def _round(value, digits=DIGITS):
    return float(f"{value:.{digits}g}")


def with_time_points(times, shares, extra):
    """The same piecewise-linear edge with more corners at the times `extra`, each on the edge's own line."""
    times, shares = np.asarray(times, float), np.asarray(shares, float)
    extra = np.asarray(extra, float)
    if np.any(np.diff(times) <= 0):
        raise WaveformError("edge times must rise")
    extra = extra[(extra > 0) & (np.min(np.abs(extra[:, None] - times[None, :]), axis=1) > 1e-9 * times[-1])]
    merged = np.unique(np.concatenate([times, extra]))
    return list(merged), list(np.interp(merged, times, shares))


def pwl_volts(times, shares, edge, vdd, start=0.0):
    """PWL points (time, volts) of an input edge that begins at `start`."""
    volts = [vdd * s if edge == "rise" else vdd * (1 - s) for s in shares]
    points = [(start + t, v) for t, v in zip(times, volts)]
    if start > 0:
        points.insert(0, (0.0, volts[0]))
    return points
