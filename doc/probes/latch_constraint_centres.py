"""Probe: how far bilinear reading of the latch's setup and hold tables misses a direct search at the centre of
each interval, at tt_025C_0v40. It was written for the 3 by 3 tables before their refinement and reads tables of
any size, and gives each centre's difference as a share of the characteriser's bound there.

Run from the project's root after `make test` (it reads build/lib/summary.json and the extracted netlists):
.venv/bin/python doc/probes/latch_constraint_centres.py. Each centre is searched as the characteriser searches
a grid point, with a settling window of 300 us, and the runs go to build/probes/latch_constraint_centres/.
"""
import itertools
import json
from pathlib import Path

import numpy as np

from brinkliberty import latch, limits, measure, simulation
from brinkliberty.config import load_config
from brinkliberty.jobs import Runner
from brinkliberty.kit import EXTRACTED, Kit

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_0v40"
CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SETTLE = 300e-6
WORKERS = 6


def main():
    config = load_config(ROOT / "config" / "ci.toml", ROOT)
    corner = next(corner for corner in config.corners if corner.name == CORNER)
    summary = json.loads((ROOT / "build" / "lib" / "summary.json").read_text())
    result = summary["corners"][CORNER]["cells"][CELL]
    kit = Kit(extracted=ROOT / EXTRACTED)
    cell = kit.cell(CELL)
    load = result["tables"]["D_Q/rise"]["loads"][0]

    # one search at each interval centre, and the bilinear reading there
    searches, read = [], {}
    slews = set()
    for key, table in sorted(result["constraints"].items()):
        kind, edge = key.split("/")
        if kind == "pulse":
            continue
        enable, data, values = table["enable_slews"], table["data_slews"], np.array(table["values"])
        for i, j in itertools.product(range(len(enable) - 1), range(len(data) - 1)):
            enable_slew, data_slew = (enable[i] + enable[i + 1]) / 2, (data[j] + data[j + 1]) / 2
            slews |= {enable_slew, data_slew}
            searches.append((kind, edge, i, j, enable_slew, data_slew))
            read[(kind, edge, i, j)] = values[i:i + 2, j:j + 2].mean()
    drivers = simulation.driver_waveforms(corner, sorted(slews))
    work = latch.Constraints(kit, cell, corner, config.gmin, drivers)
    found = []
    for kind, edge, i, j, enable_slew, data_slew in searches:
        enable_length = latch.edge_length(drivers["fall"], enable_slew)
        data_length = latch.edge_length(drivers[edge], data_slew)
        if kind == "setup":
            low, high = -(enable_length + data_length), enable_length + data_length + SETTLE
        else:
            low, high = -(enable_length + data_length + SETTLE), enable_length + data_length
        found.append(latch.Search(f"{kind}_{edge}_{i}{j}", kind, edge, enable_slew, data_slew, load, SETTLE,
                                  latch.Bisection(low, high)))
    folder = ROOT / "build" / "probes" / "latch_constraint_centres"
    work.run(Runner(folder, "centres", WORKERS, {}), found, "centres")

    # the characteriser's bound at each centre, on the D to Q delay of the written library
    bounds = limits.specification(ROOT / "signoff" / "brinkliberty.limits.toml")["limits"]
    delays = data_delays(ROOT / summary["corners"][CORNER]["library"])

    print(f"Interval centres of the latch's setup and hold tables at {CORNER} (run {summary['run']})")
    print(f"  {'centre':16s} {'direct (us)':>12s} {'bilinear (us)':>14s} {'difference (us)':>16s} {'of the bound':>13s}")
    worst, worst_share = 0.0, 0.0
    for search, (kind, edge, i, j, enable_slew, data_slew) in zip(found, searches):
        direct = search.bisection.value
        bilinear = read[(kind, edge, i, j)]
        slews, loads, values = delays[edge]
        guarded = measure.interpolate(slews, loads, values, data_slew, load)
        share = abs(bilinear - direct) / latch.tolerance(bounds, bilinear, [guarded])
        worst, worst_share = max(worst, abs(bilinear - direct)), max(worst_share, share)
        print(f"  {search.key:16s} {direct * 1e6:12.3f} {bilinear * 1e6:14.3f} {(bilinear - direct) * 1e6:+16.3f} "
              f"{share:13.2f}")
    print(f"  largest difference: {worst * 1e6:.3f} us; largest share of the bound: {worst_share:.2f}")


def data_delays(path):
    """{output edge: (slews, loads, delays)} of the latch's D to Q arc in the written library, in seconds and farads."""
    from liberty.parser import parse_liberty
    library = parse_liberty(Path(path).read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == CELL)
    pin = next(group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "Q")
    timing = next(group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == "D")
    found = {}
    for edge in ("rise", "fall"):
        table = timing.get_groups(f"cell_{edge}")[0]
        found[edge] = (np.array(table.get_array("index_1")[0]) * 1e-9, np.array(table.get_array("index_2")[0]) * 1e-12,
                       np.array(table.get_array("values")) * 1e-9)
    return found


if __name__ == "__main__":
    main()
