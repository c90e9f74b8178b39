"""The fit's active loop and stopping rule on the committed libraries' delay, transition and energy tables.

Treats each committed table's simulated values as the truth: for every timing group's delay, transition and
internal energy table of one output edge (one grid), runs brinkliberty.fit.ActiveFit, answering its requests
from the tables, and compares the filled points with them. Prints, per corner, the share of points the fit
asked for, the tables not filled, and the worst error on points the fit never saw, as a share of the arc bound
(5% or 2 ps) for delay and transition and of the fit's energy bound for energy. The committed grids hold the
points that refinement added. With start=1 the loop starts, as a fitted run does, from the seven-by-seven start
grid run whole (the index points that lie on the geometric start index; a grid without them is left out) and
fills the points that refinement added; without it, from the four corners and a fixed-seed share of the whole
refined grid. Run from the project root, optionally with the loop's settings as key=value:

    python doc/probes/fit_study.py [liberty/*.lib] [start=1] [sigma=0.005] [loo_share=0.5] [batch=8] [limit_share=0.7]
"""
import sys
import time
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from brinkliberty import fit  # noqa: E402

BOUNDS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
START = 7
PAIRS = (("cell_rise", "rise_transition", "rise_power"), ("cell_fall", "fall_transition", "fall_power"))


def tables(path):
    """[(name, slews in s, loads in F, delay and transition arrays in s, energy array in library units)] of a
    library; a table pair whose arc has no internal_power table of its edge is left out, and counted."""
    library = parse_liberty(Path(path).read_text())
    found, without = [], 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            powers = {str(group["related_pin"]).strip('"'): group for group in pin.get_groups("internal_power")}
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                for delay_name, transition_name, power_name in PAIRS:
                    groups = [timing.get_groups(name) for name in (delay_name, transition_name)]
                    if not all(groups):
                        continue
                    power = powers.get(related)
                    if power is None or not power.get_groups(power_name):
                        without += 1
                        continue
                    delay, transition = groups[0][0], groups[1][0]
                    energy = power.get_groups(power_name)[0]
                    slews = [float(v) * 1e-9 for v in delay.get_array("index_1")[0]]
                    loads = [float(v) * 1e-12 for v in delay.get_array("index_2")[0]]
                    if [float(v) * 1e-9 for v in energy.get_array("index_1")[0]] != slews:
                        raise ValueError(f"{cell.args[0]} {power_name} has another slew index than {delay_name}")
                    arrays = [np.array(group.get_array("values"), float) * 1e-9 for group in (delay, transition)]
                    arrays.append(np.array(energy.get_array("values"), float))
                    name = f"{cell.args[0]}/{related}->{pin.args[0]}/{delay_name}"
                    found.append((str(name).replace('"', ""), slews, loads, *arrays))
    return found, without


def start_index(index):
    """The START points of a refined index that lie on the geometric index between its ends, or None."""
    wanted = np.geomspace(index[0], index[-1], START)
    found = [min(index, key=lambda value: abs(np.log(value / target))) for target in wanted]
    if not all(abs(np.log(value / target)) < 1e-3 for value, target in zip(found, wanted)):
        return None
    return found


def study(paths, settings, start=False):
    rows = []
    for path in paths:
        corner = Path(path).stem.rsplit("__", 1)[-1]
        found, without = tables(path)
        print(f"{path}: {len(found)} table pairs, {without} left out for want of an internal_power table")
        for name, slews, loads, delay, transition, energy in found:
            truth = {(slew, load): (delay[i, j], transition[i, j], energy[i, j])
                     for i, slew in enumerate(slews) for j, load in enumerate(loads)}
            known = {}
            if start:
                slew_start, load_start = start_index(slews), start_index(loads)
                if slew_start is None or load_start is None:
                    print(f"left out, no start grid on its index: {corner} {name}")
                    continue
                known = {(slew, load): truth[(slew, load)] for slew in slew_start for load in load_start}
            begin = time.time()
            loop = fit.ActiveFit(slews, loads, BOUNDS, settings, known=known)
            answered = {}
            while True:
                asked = loop.ask(answered)
                if not asked:
                    break
                answered = {point: truth[point] for point in asked}
            values = loop.values()
            unseen = [point for point in truth if point not in loop.known]
            worst = max((abs(values[point][k] - truth[point][k]) / fit.limits.arc_tolerance(BOUNDS, truth[point][k])
                         for point in unseen for k in (0, 1)), default=0.0)
            tolerance = fit.energy_tolerance([figures[2] for figures in loop.known.values()])
            energy_worst = max((abs(values[point][2] - truth[point][2]) / tolerance(truth[point][2])
                                for point in unseen), default=0.0)
            rows.append((corner, name, len(loop.known), len(truth), loop.filled, loop.reason, worst,
                         time.time() - begin, energy_worst))
    return rows


def main(argv):
    paths = [arg for arg in argv if arg.endswith(".lib")] or sorted(map(str, Path("liberty").glob("*.lib")))
    options = {key: float(value) if "." in value else int(value)
               for key, value in (arg.split("=", 1) for arg in argv if "=" in arg)}
    start = bool(options.pop("start", 0))
    settings = fit.Settings(**options)
    rows = study(paths, settings, start)
    print(f"start grid run whole: {start}")
    print(f"settings: {settings}")
    print("| corner | tables | not filled | points asked | worst unseen / bound | tables over the bound | "
          "worst energy unseen / its bound | fit s |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in sorted({row[0] for row in rows}):
        mine = [row for row in rows if row[0] == corner]
        asked = sum(row[2] for row in mine) / sum(row[3] for row in mine)
        print(f"| {corner} | {len(mine)} | {sum(not row[4] for row in mine)} | {100 * asked:.0f}% | "
              f"{max(row[6] for row in mine):.2f} | {sum(row[6] > 1 for row in mine)} | "
              f"{max(row[8] for row in mine):.2f} | {sum(row[7] for row in mine):.0f} |")
    print()
    for row in sorted(rows, key=lambda row: -row[6])[:8]:
        print(f"{row[0]} {row[1]}: {row[2]}/{row[3]} points, {'filled' if row[4] else 'not filled'} ({row[5]}), "
              f"worst unseen {row[6]:.2f} of the bound")
    for row in rows:
        if not row[4]:
            print(f"not filled: {row[0]} {row[1]}: {row[5]}")


if __name__ == "__main__":
    main(sys.argv[1:])
