"""Figures from ngspice results: delay, slew, energy, capacitance, leakage and the truth table."""
import numpy as np

from . import decks


class MeasureError(Exception):
    pass


def need(result, name, where):
    value = result.get(name)
    if value is None:
        raise MeasureError(f"{where}: measure {name} is unset")
    return value


def timing(result, point, derate, where):
    """(delay, slew) of one transient point; slew between the output edge's two thresholds, times derate."""
    tin = need(result, "tin", where)
    tmid = need(result, "tmid", where)
    first = need(result, "tfirst", where)
    second = need(result, "tsecond", where)
    delay = tmid - tin
    slew = (second - first) * derate
    if slew <= 0:
        raise MeasureError(f"{where}: the output crossed its slew thresholds out of order")
    return delay, slew


def energy(result, point, cell, vdd, leak_before, leak_after, where):
    """Internal energy of an edge over its energy window: the supplies' energy from the charge meters, less the
    load's C V^2 where the cell charges it, less the leakage of the state before and after the output's 50% crossing."""
    drawn = 0.0
    for pin in decks.power_pins(cell):
        name = decks.node(pin)
        drawn += vdd * -(need(result, f"m1_{name}", where) - need(result, f"m0_{name}", where)) * 1e-15
    return internal_energy(drawn, point, vdd, leak_before, leak_after, need(result, "etmid", where), point["energy_stop"])


def internal_energy(drawn, point, vdd, leak_before, leak_after, tmid, stop):
    """Supply energy over [0, stop] less the load's C V^2 for an output rise, less leakage split at tmid."""
    leakage = leak_before * tmid + leak_after * (stop - tmid)
    charged = point["load"] * vdd ** 2 if point["out_edge"] == "rise" else 0.0
    return drawn - charged - leakage


def input_capacitance(result, vdd, where):
    return abs(need(result, "qin", where)) / vdd


def leakage(result, cell, vdd, state, where):
    """DC power from every source at one input state: supplies at their volts, inputs at theirs."""
    watts = 0.0
    for pin, use in cell.supplies.items():
        volts = vdd if use == "power" else 0.0
        watts += volts * -need(result, f"i_{decks.node(pin)}", where)
    for pin in cell.inputs:
        watts += vdd * state[pin] * -need(result, f"i_{decks.node(pin)}", where)
    return watts


def logic_level(volts, vdd, share=0.1):
    """0 or 1 where the output is within share of a rail, else None."""
    if volts <= share * vdd:
        return 0
    if volts >= (1 - share) * vdd:
        return 1
    return None


def interpolate(xs, ys, values, x, y):
    """Bilinear interpolation in linear index values, extrapolating past the ends, as STA tools read a table."""
    xs, ys, values = np.asarray(xs, float), np.asarray(ys, float), np.asarray(values, float)
    if values.shape != (len(xs), len(ys)) or len(xs) < 2 or len(ys) < 2:
        raise MeasureError(f"a table of {values.shape} does not fit indexes of {len(xs)} and {len(ys)}")
    if np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise MeasureError("a table index does not rise")
    i = int(min(max(np.searchsorted(xs, x) - 1, 0), len(xs) - 2))
    j = int(min(max(np.searchsorted(ys, y) - 1, 0), len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def relative_error(table, direct):
    if direct == 0:
        raise MeasureError("a direct run gave zero, so no relative error can be formed")
    return table / direct - 1


def geometric(first, last, count):
    if not 0 < first < last or count < 2:
        raise MeasureError(f"no geometric index from {first} to {last} in {count} points")
    return list(np.geomspace(first, last, count))
