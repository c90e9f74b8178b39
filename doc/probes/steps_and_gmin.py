"""Probe for four choices of the decks: the step at slow inputs, the energy run's time marks, gmin and the leakage hold.

Run from the project's root after `brinkliberty extract config/ci.toml`: .venv/bin/python doc/probes/steps_and_gmin.py.
Each part builds decks with the project's own code, runs them in build/probes/steps_and_gmin/ and prints a table.
"""
import dataclasses
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from brinkliberty import arcs, decks, second, simulation
from brinkliberty.config import load_config
from brinkliberty.jobs import Job, run_one
from brinkliberty.kit import EXTRACTED, Kit

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "probes" / "steps_and_gmin"
WORKERS = 6
CONFIG = load_config(ROOT / "config" / "ci.toml", ROOT)
KIT = Kit(extracted=ROOT / EXTRACTED)
# the thresholds and Vshape in force when the figures quoted from this probe were taken (the reference's)
TAKEN_AT = {"thresholds": {"fall": (10, 50), "rise": (40, 80)}, "vshape": {"fall": 0.026, "rise": 0.054}}
CORNERS = {corner.name: dataclasses.replace(corner, **TAKEN_AT) if corner.vdd < 1 else
           dataclasses.replace(corner, vshape=TAKEN_AT["vshape"]) for corner in CONFIG.corners}


def run(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        done = list(pool.map(lambda job: run_one(job, FOLDER / job.name), jobs))
    for job in done:
        if job.status != "done":
            raise SystemExit(f"{job.name}: {job.errors[:2]}")
    return done


def arc_of(cell, related):
    return [arc for arc in arcs.combinational_arcs(cell) if arc.related == related][0]


def timing_deck(cell, corner, arc, point, print_steps):
    decks.PRINT_STEPS = print_steps
    try:
        return decks.arc_deck(KIT, cell, corner, CONFIG.gmin, arc.related, arc.pin, arc.sides[0], [point])
    finally:
        decks.PRINT_STEPS = 600


def slew_and_delay(result):
    return result["t_slew_end"] - result["t_slew_start"], result["t_output"] - result["t_input"]


def step_at_slow_input():
    """inputiso0p_1, SLEEP rising and X falling at 0.30 V, a 3.37 ms input into 1.2 fF."""
    cell = KIT.cell("sky130_fd_sc_hd__lpflow_inputiso0p_1")
    corner, arc = CORNERS["tt_025C_0v30"], arc_of(cell, "SLEEP")
    drivers = simulation.driver_waveforms(corner, [3.36708e-3])
    point = simulation.make_point("p0", corner, drivers, "rise", "fall", 3.36708e-3, 1.20453e-15, 1.47964e-2,
                                  arc.sides[0])
    cases = [(f"print step of a {600 * factor}th of the window", point, 600 * factor) for factor in (1, 4, 16, 64)]
    first = run([Job("step1", "arc", cell.name, corner.name, timing_deck(cell, corner, arc, point, 600), ["p0"])])
    found = first[0].results["p0"]
    low, high = min(found["t_output"], found["t_slew_start"]), max(found["t_output"], found["t_slew_end"])
    width = high - low
    edge_only = dataclasses.replace(point, dense=(low - 0.5 * width, high + 0.5 * width, 60))
    laid = dataclasses.replace(point, dense=simulation.dense_region(found, point))
    cases += [("60 points laid over the edge alone", edge_only, 600),
              ("points laid as run_sets lays them", laid, 600)]
    jobs = [Job(f"step_{number}", "arc", cell.name, corner.name, timing_deck(cell, corner, arc, made, steps), ["p0"])
            for number, (_, made, steps) in enumerate(cases)]
    started = time.monotonic()
    done = run(jobs)
    print("\nSlew at a slow input (inputiso0p_1 SLEEP to X fall, 0.30 V, 3.37 ms input, 1.2 fF)")
    print(f"  {'deck':46s} {'slew (us)':>10s} {'delay (us)':>11s} {'seconds':>8s}")
    for (name, _, _), job in zip(cases, done):
        slew, delay = slew_and_delay(job.results["p0"])
        print(f"  {name:46s} {slew * 1e6:10.3f} {delay * 1e6:11.3f} {job.seconds:8.2f}")
    return time.monotonic() - started


def energy_marks():
    """Supply charge of 54 points with 50 marks a timing window and a hundredth print step, against 200 and a 6000th."""
    cases = [("sky130_fd_sc_hd__lpflow_isobufsrc_4", "A", "tt_025C_1v80", [9.3e-12, 1.5e-10, 1.8e-9], [1.5e-15, 2.5e-14, 2.5e-13]),
             ("sky130_fd_sc_hd__lpflow_inputiso0p_1", "A", "tt_025C_1v80", [9.3e-12, 1.5e-10, 1.8e-9], [1.5e-15, 2.5e-14, 1.69e-13]),
             ("sky130_fd_sc_hd__lpflow_inputiso0p_1", "SLEEP", "tt_025C_0v30", [8.3e-6, 5e-4, 5e-3], [1.2e-15, 1.4e-14, 1.69e-13])]
    schemes = {"marks every 50th, a 100th print step": (50, 100), "marks every 200th, a 6000th print step": (200, 6000)}
    jobs, owners = [], []
    for name, related, corner_name, slews, loads in cases:
        cell, corner = KIT.cell(name), CORNERS[corner_name]
        arc = arc_of(cell, related)
        drivers = simulation.driver_waveforms(corner, slews)
        for out_edge in ("rise", "fall"):
            in_edge = arc.input_edge(out_edge)
            points = []
            for slew in slews:
                for load in loads:
                    times, _ = drivers[in_edge].pwl(slew)
                    response = (3e-10 if corner.vdd > 1 else 4e-4) * (1 + load / 5e-15)
                    points.append(simulation.make_point(f"p{len(points)}", corner, drivers, in_edge, out_edge, slew, load,
                                                        times[-1] + 3 * response, arc.sides[0],
                                                        max(times[-1] + 300 * response, corner.energy_floor)))
            for scheme, (uniform, steps) in schemes.items():
                decks.ENERGY_UNIFORM, decks.ENERGY_PRINT_STEPS = uniform, steps
                deck = decks.arc_deck(KIT, cell, corner, CONFIG.gmin, arc.related, arc.pin, arc.sides[0], points)
                jobs.append(Job(f"marks_{len(jobs)}", "arc", cell.name, corner.name, deck, [p.key for p in points]))
                owners.append((scheme, cell, corner, points))
    decks.ENERGY_UNIFORM, decks.ENERGY_PRINT_STEPS = 50, 100
    done = run(jobs)
    charge, seconds = {}, {scheme: 0.0 for scheme in schemes}
    for job, (scheme, cell, corner, points) in zip(done, owners):
        seconds[scheme] += job.seconds
        for point in points:
            result = job.results[point.key]
            drawn = corner.vdd * -sum(result[f"m1_{decks.node(pin)}"] - result[f"m0_{decks.node(pin)}"]
                                      for pin in decks.power_pins(cell)) * 1e-15
            charged = point.load * corner.vdd ** 2 if point.out_edge == "rise" else 0.0
            charge.setdefault((job.cell, corner.name, point.out_edge, point.key), {})[scheme] = (drawn, charged)
    coarse, fine = list(schemes)
    drawn_error = max(abs(found[coarse][0] / found[fine][0] - 1) for found in charge.values())
    energy_error = max(abs(found[coarse][0] - found[fine][0]) / abs(found[fine][0] - found[fine][1])
                       for found in charge.values())
    print(f"\nEnergy-run time marks, {len(charge)} points of isobufsrc_4 and inputiso0p_1 at 1.80 and 0.30 V")
    for scheme in schemes:
        print(f"  {scheme:42s} {seconds[scheme]:7.1f} core-s")
    print(f"  worst difference of the supply energy: {100 * drawn_error:.2f}%; "
          f"of the supply energy less the load's C V^2: {100 * energy_error:.2f}%")


def leakage_by_gmin():
    rows = []
    jobs = []
    for name in ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_4"):
        cell = KIT.cell(name)
        states = [(arcs.state_key(state), state) for state in arcs.states(cell.inputs)]
        for corner_name in ("tt_025C_0v30", "tt_025C_0v40"):
            corner = CORNERS[corner_name]
            for gmin in (1e-12, 1e-15, 1e-18, 1e-21, 1e-24):
                jobs.append(Job(f"gmin_{len(jobs)}", "dc", name, corner_name, decks.dc_deck(KIT, cell, corner, gmin, states),
                                [key for key, _ in states]))
                rows.append((cell, corner, gmin, states))
    done = run(jobs)
    print("\nMean leakage over input states (fW) against gmin")
    table = {}
    for job, (cell, corner, gmin, states) in zip(done, rows):
        watts = [sum(corner.vdd * -job.results[key][f"i_{decks.node(pin)}"] for pin, use in cell.supplies.items()
                     if use == "power") for key, _ in states]
        table.setdefault((cell.name, corner.name), []).append((gmin, np.mean(watts)))
    for (name, corner), found in table.items():
        print(f"  {name.removeprefix('sky130_fd_sc_hd__'):22s} {corner}  "
              + "  ".join(f"{gmin:.0e}: {watts * 1e15:8.4g}" for gmin, watts in found))


def leakage_hold():
    """isobufsrc_4 at 0.40 V after SLEEP rises with A high: mean supply current held for a while, against its op."""
    cell = KIT.cell("sky130_fd_sc_hd__lpflow_isobufsrc_4")
    corner, arc = CORNERS["tt_025C_0v40"], arc_of(cell, "SLEEP")
    drivers = simulation.driver_waveforms(corner, [6.59e-7])
    jobs = []
    for hold in (0.01, 0.03, 0.1, 0.3):
        made = simulation.make_point("SLEEP_rise", corner, drivers, "rise", "fall", 6.59e-7, 1.2e-15, 1e-3, arc.sides[0])
        point = second.SecondPoint(**vars(made), arc=arc, step=5e-8, fine=1e-4, hold=hold)
        jobs.append(Job(f"hold_{len(jobs)}", "second", cell.name, corner.name,
                        second.deck(KIT, cell, corner, CONFIG.gmin, point), [point.key]))
    states = [("held", {"A": 1, "SLEEP": 1})]
    jobs.append(Job("hold_op", "dc", cell.name, corner.name, decks.dc_deck(KIT, cell, corner, CONFIG.gmin, states),
                    ["held"]))
    done = run(jobs)
    settled = sum(corner.vdd * -done[-1].results["held"][f"i_{decks.node(pin)}"]
                  for pin, use in cell.supplies.items() if use == "power")
    print(f"\nLeakage of isobufsrc_4 with A and SLEEP high at 0.40 V: operating point {settled * 1e15:.4g} fW")
    for job, hold in zip(done, (0.01, 0.03, 0.1, 0.3)):
        watts = sum(corner.vdd * -job.results["SLEEP_rise"][f"i_{decks.node(pin)}"]
                    for pin, use in cell.supplies.items() if use == "power")
        print(f"  held {hold * 1e3:5.0f} ms after SLEEP rises: {watts * 1e15:.4g} fW ({100 * (watts / settled - 1):+.1f}%)")


if __name__ == "__main__":
    FOLDER.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    step_at_slow_input()
    energy_marks()
    leakage_by_gmin()
    leakage_hold()
    print(f"\n{time.monotonic() - started:.0f} s of wall time, {WORKERS} processes at once")
