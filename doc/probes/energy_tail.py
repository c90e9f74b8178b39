"""Probe for the energy window: how long the internal energy of an arc edge of isobufsrc_4 and inputiso0p_1 takes to settle.

Run from the project's root: .venv/bin/python doc/probes/energy_tail.py. It runs each case and corner once out to 1 ms
or 0.3 s with the solver's steps held to a geometric series, reads the energy figure off that run at several window ends,
and checks it against a run at the table decks' print step. Decks and data go to build/probes/energy_tail/.
"""
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from brinkliberty import decks, measure, waveform
from brinkliberty.jobs import Job, run_one
from brinkliberty.kit import EXTRACTED, Kit, KitError

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "probes" / "energy_tail"
PREFIX = "sky130_fd_sc_hd__lpflow_"
WORKERS = 3
GMIN = 1e-18
VSHAPE = {"rise": 0.054, "fall": 0.026}
BAND = 0.005
MARK_RATIO = 1.005
RESPONSES = 300

# corner: slew thresholds, the written library's first slew and load, first time mark, run end, settled window, decades read
CORNERS = {
    "1v80": {"vdd": 1.8, "pct": {"rise": (20, 80), "fall": (20, 80)}, "slew": 4.79508e-12, "load": 1.04662e-15,
             "first_mark": 1e-13, "stop": 1e-3, "settled": 1e-3, "decades": [1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 1e-3]},
    "0v40": {"vdd": 0.4, "pct": {"rise": (40, 80), "fall": (10, 50)}, "slew": 408.978e-9, "load": 0.68376e-15,
             "first_mark": 1e-9, "stop": 0.3, "settled": 0.1, "decades": [1e-4, 1e-3, 1e-2, 1e-1, 0.3]},
    "0v30": {"vdd": 0.3, "pct": {"rise": (40, 80), "fall": (10, 50)}, "slew": 5162.3e-9, "load": 0.691693e-15,
             "first_mark": 1e-8, "stop": 0.3, "settled": 0.1, "decades": [1e-3, 1e-2, 1e-1, 0.3]},
}

# cell, related pin, input edge, output edge, side inputs
CASES = [
    ("isobufsrc_4", "A", "rise", "rise", {"SLEEP": 0}),
    ("isobufsrc_4", "A", "fall", "fall", {"SLEEP": 0}),
    ("isobufsrc_4", "SLEEP", "fall", "rise", {"A": 1}),
    ("isobufsrc_4", "SLEEP", "rise", "fall", {"A": 1}),
    ("inputiso0p_1", "A", "rise", "rise", {"SLEEP": 0}),
    ("inputiso0p_1", "A", "fall", "fall", {"SLEEP": 0}),
]


def label(case):
    short, related, in_edge, _, side = case
    return f"{short} {related} {in_edge}, " + " ".join(f"{pin}={level}" for pin, level in side.items())


def show_time(seconds):
    for unit, scale in (("s", 1), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if seconds >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds:.3g} s"


def edge_points(corner, edge):
    """PWL points of the input edge at the corner's slew, as the library's driver waveform draws it."""
    settings = CORNERS[corner]
    driver = waveform.DriverWaveform(f"brink_{edge}", edge, settings["vdd"], VSHAPE[edge], *settings["pct"][edge],
                                     [settings["slew"]])
    times, shares = driver.pwl(settings["slew"])
    return waveform.pwl_volts(times, shares, edge, settings["vdd"])


def states(case):
    """Input levels before and after the edge."""
    _, related, in_edge, _, side = case
    start = 0 if in_edge == "rise" else 1
    return {"before": {**side, related: start}, "after": {**side, related: 1 - start}}


def header(kit, cell, case, corner, related_source, title):
    _, related, in_edge, _, side = case
    vdd = CORNERS[corner]["vdd"]
    output = decks.node(cell.outputs[0])
    lines = [f"* energy tail probe: {cell.name} {related} {in_edge} at {vdd:g} V, {title}", *kit.model_lines("tt"),
             cell.netlist.strip(), f".option gmin={GMIN:g} method=gear", ".temp 25", *decks.supply_lines(cell, vdd),
             related_source]
    lines += [f"v{decks.node(pin)} {decks.node(pin)} 0 {vdd * level:g}" for pin, level in side.items()]
    lines += [f"xdut {' '.join(decks.node(port) for port in cell.ports)} {cell.name}",
              f"cload {output} 0 {CORNERS[corner]['load']:.6e}"]
    return lines


def operating_deck(kit, cell, case, corner):
    """Every source's current at the input states before and after the edge, in a deck laid out as the DC job's."""
    related = decks.node(case[1])
    vdd = CORNERS[corner]["vdd"]
    lines = header(kit, cell, case, corner, f"v{related} {related} 0 0", "operating points")
    lines += [".control", "set num_threads=1"]
    for key, state in states(case).items():
        lines += [f"alter v{decks.node(pin)} {vdd * level:g}" for pin, level in state.items()] + ["op"]
        for pin in list(cell.supplies) + cell.inputs:
            name = decks.node(pin)
            lines += [f"let i_{name} = i(v{name})", f'echo "@ {key} i_{name} = $&i_{name}"']
        lines += ["destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def transient_deck(kit, cell, case, corner, stop, marks=None):
    """One transient to stop with charge meters on the power pins; marks, if given, cap the solver's step."""
    _, related, in_edge, out_edge, _ = case
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    related, output = decks.node(related), decks.node(cell.outputs[0])
    pwl = " ".join(f"{at:.9e} {volts:.9g}" for at, volts in edge_points(corner, in_edge))
    lines = header(kit, cell, case, corner, f"v{related} {related} 0 pwl({pwl})", "transient")
    lines += decks.meters(cell)
    tran = f"tran {stop / decks.PRINT_STEPS:.6e} {stop:.6e}"
    if marks is not None:
        points = " ".join(f"{at:.9e} {1e-3 * (k % 2):g}" for k, at in enumerate(marks, 1))
        lines += ["* time marks: each corner of this PWL is a time point of the solver", f"vmark mark 0 pwl(0 0 {points})",
                  "rmark mark 0 1meg"]
        tran += f" 0 {stop / decks.PRINT_STEPS:.6e}"

    # output thresholds, earlier crossing first
    lower, upper = settings["pct"][out_edge]
    first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", tran,
              f"meas tran t_input when v({related})={vdd / 2:.6g} {in_edge}=1",
              f"meas tran t_output when v({output})={vdd / 2:.6g} {out_edge}=1",
              f"meas tran t_slew_start when v({output})={vdd * first / 100:.6g} {out_edge}=1",
              f"meas tran t_slew_end when v({output})={vdd * second / 100:.6g} {out_edge}=1"]
    lines += [f'echo "@ edge {name} = $&{name}"' for name in ("t_input", "t_output", "t_slew_start", "t_slew_end")]
    meters = " ".join(f"v(m_{decks.node(pin)})" for pin in decks.power_pins(cell))
    lines += [f"wrdata meters.dat {meters}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_all(named_decks):
    """{name: deck} run at most WORKERS at once; {name: (results, folder)}, or exit on the first failed run."""
    jobs = [Job(name, kind, None, None, deck, keys) for name, (kind, deck, keys) in named_decks.items()]
    with ThreadPoolExecutor(WORKERS) as pool:
        done = list(pool.map(lambda job: run_one(job, FOLDER / job.name), jobs))
    for job in done:
        if job.status != "done":
            raise SystemExit(f"{job.name}: {job.errors[0]} (see {FOLDER / job.name / 'ngspice.log'})")
    return {job.name: (job.results, FOLDER / job.name) for job in done}


def meter_data(folder):
    path = folder / "meters.dat"
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, k] for k, name in enumerate(names)}


def energy(cell, case, corner, data, timing, leakage, at):
    """The project's energy figure at the window ends `at`, from the meter data of one run."""
    vdd = CORNERS[corner]["vdd"]
    drawn = 0.0
    for pin in decks.power_pins(cell):
        drawn = drawn + vdd * -np.interp(at, data["time"], data[f"v(m_{decks.node(pin)})"]) * 1e-15
    point = {"load": CORNERS[corner]["load"], "out_edge": case[3]}
    return measure.internal_energy(drawn, point, vdd, leakage["before"], leakage["after"], timing["t_output"], at)


def settling_time(times, values, final):
    """First time from which every later value lies within BAND of final; None if the last one does not."""
    outside = np.nonzero(np.abs(values - final) > BAND * abs(final))[0]
    if not len(outside):
        return times[0]
    if outside[-1] == len(values) - 1:
        return None
    return times[outside[-1] + 1]


def main():
    started = time.monotonic()
    try:
        kit = Kit(extracted=ROOT / EXTRACTED)
        cells = {short: kit.cell(PREFIX + short) for short in sorted({case[0] for case in CASES})}
    except KitError as error:
        raise SystemExit(str(error))

    # operating points and log-marked runs
    first_runs = {}
    for number, case in enumerate(CASES):
        cell = cells[case[0]]
        for corner, settings in CORNERS.items():
            stop = settings["stop"]
            count = int(np.ceil(np.log(stop / settings["first_mark"]) / np.log(MARK_RATIO))) + 1
            marks = np.geomspace(settings["first_mark"], stop, count)
            first_runs[f"{number}.{corner}.op"] = ("op", operating_deck(kit, cell, case, corner), ["before", "after"])
            first_runs[f"{number}.{corner}.log"] = ("log", transient_deck(kit, cell, case, corner, stop, marks), ["edge"])
    found = run_all(first_runs)

    # figures of the log-marked runs
    figures = {}
    for number, case in enumerate(CASES):
        cell = cells[case[0]]
        for corner, settings in CORNERS.items():
            where = f"{label(case)} at {corner}"
            vdd = settings["vdd"]
            operating, _ = found[f"{number}.{corner}.op"]
            leakage = {key: measure.leakage(operating[key], cell, vdd, state, where)
                       for key, state in states(case).items()}
            results, folder = found[f"{number}.{corner}.log"]
            timing = results["edge"]
            delay, slew = measure.timing(timing, None, 1.0, where)
            edge_end = edge_points(corner, case[2])[-1][0]
            data = meter_data(folder)
            figures[(number, corner)] = {"leakage": leakage, "timing": timing, "data": data, "edge_end": edge_end,
                                         "response": delay + slew}

    # runs at the plain print step to 300 responses
    coarse_runs = {}
    for number, case in enumerate(CASES):
        for corner in CORNERS:
            figure = figures[(number, corner)]
            figure["step_window"] = figure["edge_end"] + RESPONSES * figure["response"]
            coarse_runs[f"{number}.{corner}.plain"] = ("plain", transient_deck(kit, cells[case[0]], case, corner,
                                                                                 figure["step_window"]), ["edge"])
    found.update(run_all(coarse_runs))

    # E(T) tables
    for corner, settings in CORNERS.items():
        heads = ["3 resp.", "300 resp."] + [show_time(window) for window in settings["decades"]]
        print(f"E(T) in fJ at {settings['vdd']:.2f} V (slew {show_time(settings['slew'])}, load "
              f"{settings['load'] * 1e15:.4g} fF); resp. = delay + slew after the input edge's end")
        print(f"  {'case':30s} {'delay+slew':>10s} " + " ".join(f"{head:>9s}" for head in heads))
        for number, case in enumerate(CASES):
            figure = figures[(number, corner)]
            windows = [figure["edge_end"] + 3 * figure["response"], figure["edge_end"] + RESPONSES * figure["response"]]
            windows += settings["decades"]
            values = energy(cells[case[0]], case, corner, figure["data"], figure["timing"], figure["leakage"],
                            np.array(windows))
            print(f"  {label(case):30s} {show_time(figure['response']):>10s} "
                  + " ".join(f"{value * 1e15:9.4g}" for value in values))
        print()

    # settled figure, settling time and step check
    print(f"Settled figure (E at the settled window), first T from which E stays within {BAND:.1%} of it up to that "
          f"window, and E at {RESPONSES} resp. from a run at the print step T/{decks.PRINT_STEPS} against the "
          f"log-marked run")
    print(f"  {'corner':6s} {'case':30s} {'window':>7s} {'settled fJ':>10s} {'within from':>11s} {'resp.':>9s} "
          f"{'T 300 resp.':>11s} {'log fJ':>8s} {'T/600 fJ':>8s} {'T/600':>8s}")
    latest = {}
    for corner, settings in CORNERS.items():
        for number, case in enumerate(CASES):
            cell = cells[case[0]]
            figure = figures[(number, corner)]
            data, timing, leakage = figure["data"], figure["timing"], figure["leakage"]
            window = settings["settled"]
            settled = energy(cell, case, corner, data, timing, leakage, window)

            # settling time over the run's own time points
            times = data["time"][(data["time"] > 0) & (data["time"] < window)]
            times = np.append(times, window)
            entered = settling_time(times, energy(cell, case, corner, data, timing, leakage, times), settled)
            latest.setdefault(corner, []).append((np.inf if entered is None else entered, label(case)))

            # step check
            plain_timing, plain_folder = found[f"{number}.{corner}.plain"]
            step_window = figure["step_window"]
            marked = energy(cell, case, corner, data, timing, leakage, step_window)
            plain = energy(cell, case, corner, meter_data(plain_folder), plain_timing["edge"], leakage, step_window)
            shown = show_time(entered) if entered is not None else "not"
            multiple = f"{(entered - figure['edge_end']) / figure['response']:9.3g}" if entered is not None else f"{'-':>9s}"
            print(f"  {corner:6s} {label(case):30s} {show_time(window):>7s} {settled * 1e15:10.4g} {shown:>11s} "
                  f"{multiple} {show_time(step_window):>11s} {marked * 1e15:8.4g} {plain * 1e15:8.4g} "
                  f"{(plain / marked - 1) * 100:+7.2f}%")
    print()

    # latest settling per corner
    for corner, settings in CORNERS.items():
        entered, name = max(latest[corner])
        if entered == np.inf:
            print(f"{settings['vdd']:.2f} V: {name} does not stay within {BAND:.1%} of its settled figure")
            continue
        print(f"{settings['vdd']:.2f} V: every case is within {BAND:.1%} of its settled figure from {show_time(entered)} on "
              f"(latest: {name}), against a settled window of {show_time(settings['settled'])}")
    print(f"\n{len(first_runs) + len(coarse_runs)} ngspice runs, {WORKERS} at a time, {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
