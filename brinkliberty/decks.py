"""SPICE decks built from the templates in decks/."""
from pathlib import Path
from string import Template

import numpy as np

from . import waveform

DECKS = Path(__file__).resolve().parent.parent / "decks"
PRINT_STEPS = 600
# ngspice's alter refuses a PWL of 500 points or more
ALTER_POINTS = 499
# energy window: marks every ENERGY_UNIFORM-th of the timing window, then growing by ENERGY_RATIO a mark, under a
# print step of an ENERGY_PRINT_STEPS-th of the window; against marks every 200th and a 6000th, this put the
# supply charge of 54 points within 0.9%, at a quarter of the time (doc/probes/steps_and_gmin.py)
ENERGY_UNIFORM = 50
ENERGY_RATIO = 1.1
ENERGY_PRINT_STEPS = 100


def template(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"deck template {path} is missing")
    return Template(path.read_text())


def node(pin):
    return pin.lower()


def supply_lines(cell, vdd):
    """One DC source a supply pin: power pins at vdd, ground pins at 0."""
    return [f"v{node(pin)} {node(pin)} 0 {vdd if use == 'power' else 0:.6g}" for pin, use in cell.supplies.items()]


def power_pins(cell):
    return [pin for pin, use in cell.supplies.items() if use == "power"]


def common(kit, cell, corner, gmin):
    return {
        "cell": cell.name,
        "corner": corner.name,
        # the section cut to what the cell reaches, which ngspice reads about ten times faster (brinkliberty/models.py)
        "models": "\n".join(kit.model_lines(corner.section, [cell])),
        "netlist": cell.netlist.strip(),
        "gmin": f"{gmin:.3g}",
        "options": "",
        "temp": f"{corner.temp:g}",
        "supplies": "\n".join(supply_lines(cell, corner.vdd)),
        "ports": " ".join(node(port) for port in cell.ports),
    }


def arc_deck(kit, cell, corner, gmin, related, pin, sides, points, kind="arc", initial=None):
    """A transient deck that walks its points (simulation.Point), each with its own input edge, load and windows.

    initial holds {inner node: share of vdd} that every transient starts from, as a latch's stored level.
    """
    vdd = corner.vdd
    start = 0.0 if points[0].in_edge == "rise" else vdd
    sources = [f"v{node(side)} {node(side)} 0 {vdd * level:.6g}" for side, level in sides.items()]
    blocks = [point_block(cell, corner, related, pin, point) for point in points]
    return template("arc").substitute(common(kit, cell, corner, gmin), kind=kind, related=related, pin=pin,
                                      related_node=node(related), pin_node=node(pin), start_volts=f"{start:.6g}",
                                      side_sources="\n".join(sources), meters="\n".join(meters(cell)),
                                      points="\n".join(blocks), initial=initial_lines(initial, vdd))


def initial_lines(initial, vdd):
    """.ic lines of inner nodes of the cell, which every operating point of the deck starts from."""
    return "\n".join(f".ic v(xdut.{node})={vdd * share:.6g}" for node, share in sorted((initial or {}).items()))


def meters(cell):
    """A node a power pin whose volts are the charge its source has delivered, in fC, from t = 0 on."""
    lines = []
    for supply in power_pins(cell):
        name = node(supply)
        lines += [f"bm_{name} 0 m_{name} I = time > 0 ? i(v{name}) : 0", f"cm_{name} m_{name} 0 1e-15",
                  f"rm_{name} m_{name} 0 1e30"]
    return lines


def point_block(cell, corner, related, pin, point):
    vdd = corner.vdd
    edge = point.in_edge
    times, shares = point.times, point.shares
    if point.dense:
        start, end, count = point.dense
        times, shares = waveform.with_time_points(times, shares, np.linspace(start, end, count))
    pwl = waveform.pwl_volts(times, shares, edge, vdd, start=point.start)
    # ngspice wants a PWL whose first point is at t = 0 and whose level then holds
    text = pwl_text(pwl)
    if not point.timing:
        return template("arc_quiet_point").substitute(
            key=point.key, in_edge=edge, slew=f"{point.slew:.6g}", load=f"{point.load:.6e}", pwl=text,
            step=f"{point.stop / PRINT_STEPS:.6e}", stop=f"{point.stop:.6e}", last=f"{point.stop * (1 - 1e-6):.6e}",
            related_node=node(related), pin_node=node(pin), in_volts=f"{vdd * point.input_pct / 100:.6g}")
    # a point run again for its timing keeps the energy of its first run
    stop = point.stop
    energy_stop = None if point.kept else point.energy_stop
    plain = pwl_text(waveform.pwl_volts(point.times, point.shares, edge, vdd, start=point.start))
    measures = []
    for supply in power_pins(cell) if energy_stop else []:
        name, key = node(supply), point.key
        # a find at the window's printed end can fall just past its last time point
        measures += [f"meas tran m0_{name} find v(m_{name}) at=0",
                     f"meas tran m1_{name} find v(m_{name}) at={energy_stop * (1 - 1e-6):.6e}",
                     f'echo "@ {key} m0_{name} = $&m0_{name}"', f'echo "@ {key} m1_{name} = $&m1_{name}"']
    step, max_step = point_steps(point)
    return template("arc_point").substitute(
        key=point.key, in_edge=edge, out_edge=point.out_edge, slew=f"{point.slew:.6g}",
        load=f"{point.load:.6e}", pwl=text, step=step, stop=f"{stop:.6e}", max_step=max_step,
        related_node=node(related), pin_node=node(pin), in_volts=f"{vdd * point.input_pct / 100:.6g}",
        out_volts=f"{vdd * point.output_pct / 100:.6g}", first_volts=f"{vdd * point.first_pct / 100:.6g}",
        second_volts=f"{vdd * point.second_pct / 100:.6g}", charge=charge_lines(point, corner),
        energy=template("arc_energy").substitute(
            key=point.key, pwl=plain, pin_node=node(pin), out_volts=f"{vdd * point.output_pct / 100:.6g}",
            out_edge=point.out_edge, energy_stop=f"{energy_stop:.6e}", energy_step=f"{energy_stop / ENERGY_PRINT_STEPS:.6e}",
            marks=pwl_text(energy_marks(stop, energy_stop)), meter_measures="\n".join(measures)) if energy_stop else "")


def point_steps(point):
    """The print step of a timing point's tran line, and the text of its maximum step ("" for ngspice's own).

    ngspice caps its step at the print step, a PRINT_STEPS-th of the window, and where time points are laid
    around the output edge (point.dense) their spacing is the step there. A point with a step_divisor over 1 is
    the same run with both made that many times finer: its print step is divided, and its maximum step is the
    finer of the two divided, over the whole window.
    """
    divisor = point.step_divisor
    if isinstance(divisor, bool) or not isinstance(divisor, int) or divisor < 1:
        raise ValueError(f"{point.key}: a step divisor of {divisor!r} is not a whole number of at least 1")
    step = point.stop / PRINT_STEPS
    if divisor == 1:
        return f"{step:.6e}", ""
    finest = step
    if point.dense:
        start, end, count = point.dense
        finest = min(finest, (end - start) / (count - 1))
    return f"{step / divisor:.6e}", f" 0 {finest / divisor:.6e}"


def charge_marks(point, corner):
    """{name: time} of the input edge's delay threshold and its two slew thresholds, in the order it makes them."""
    first, second = waveform.made_marks(point.in_edge, *corner.thresholds[point.in_edge])
    half = point.input_pct / 100 if point.in_edge == "rise" else 1 - point.input_pct / 100
    shares = {"half": half, "lower": first, "upper": second}
    return {name: point.start + float(np.interp(share, point.shares, point.times)) for name, share in shares.items()}


def charge_lines(point, corner):
    """Input charge from the start to each mark of charge_marks, for a point that asks for it."""
    if not point.charge:
        return ""
    lines = []
    for name, at in charge_marks(point, corner).items():
        lines += [f"meas tran q_{name} integ i(vin) from=0 to={at:.9e}", f'echo "@ {point.key} q_{name} = $&q_{name}"']
    return "\n".join(lines)


def pwl_text(points):
    if len(points) > ALTER_POINTS:
        raise ValueError(f"a PWL of {len(points)} points is more than ngspice's alter takes ({ALTER_POINTS})")
    return " ".join(f"{t:.9e} {v:.9g}" for t, v in points)


def energy_marks(stop, energy_stop):
    """PWL corners of the mark source for an energy window: every corner is a time point of the solver.

    The energy window is long (inner nodes settle over milliseconds below threshold), so its print step alone
    would put few points on the edge; the marks hold the step to a fraction of the timing window over it and
    let it grow geometrically through the tail.
    """
    if not 0 < stop < energy_stop:
        raise ValueError(f"the energy window {energy_stop} s does not outlast the timing window {stop} s")
    times = list(np.linspace(0.0, stop, ENERGY_UNIFORM + 1))
    while times[-1] * ENERGY_RATIO < energy_stop:
        times.append(times[-1] * ENERGY_RATIO)
    times.append(energy_stop)
    return [(t, 1e-3 * (number % 2)) for number, t in enumerate(times)]


def dc_deck(kit, cell, corner, gmin, states, kind="dc", guess=None):
    """An operating point per input state (dicts of pin: 0 or 1), printing outputs and every source's current.

    guess holds {inner node: share of vdd} as every operating point's first guess, so a latch settles at the
    stored level it is given wherever both levels are stable.
    """
    vdd = corner.vdd
    inputs = [f"v{node(pin)} {node(pin)} 0 0" for pin in cell.inputs]
    sources = [pin for pin in cell.supplies] + cell.inputs
    blocks = []
    for key, state in states:
        alters = [f"alter v{node(pin)} {vdd * state[pin]:.6g}" for pin in cell.inputs]
        echoes = []
        for out in cell.outputs:
            echoes += [f"let v_{node(out)} = v({node(out)})", f'echo "@ {key} v_{node(out)} = $&v_{node(out)}"']
        for src in sources:
            echoes += [f"let i_{node(src)} = i(v{node(src)})", f'echo "@ {key} i_{node(src)} = $&i_{node(src)}"']
        for inner in sorted(guess or {}):
            echoes += [f"let v_state = v(xdut.{inner})", f'echo "@ {key} v_state = $&v_state"']
        blocks.append(template("dc_point").substitute(key=key, state=" ".join(f"{p}={v}" for p, v in state.items()),
                                                      alters="\n".join(alters), echoes="\n".join(echoes)))
    nodesets = "\n".join(f".nodeset v(xdut.{node})={vdd * share:.6g}" for node, share in sorted((guess or {}).items()))
    return template("dc").substitute(common(kit, cell, corner, gmin), kind=kind, input_sources="\n".join(inputs),
                                     points="\n".join(blocks), guess=nodesets)
