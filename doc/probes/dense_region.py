"""How far before the output edge the laid time points must reach, and what they cost.

Takes points that needed laid points in a CI run (their first-run decks and logs under build/runs), rebuilds each
point's timing transient alone with laid points from B edge widths before the edge to one after it, at the
spacing of the committed rule, and compares delay and slew with the same transient at a 32 times finer print
step and no laid points. Run from the project root with a run folder and a folder for the decks:

    python doc/probes/dense_region.py build/runs/<run> /tmp/dense_probe [points]
"""
import concurrent.futures
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

BEFORE = (5, 2, 1)
AFTER = 1
COMMITTED_POINTS = 300
FINE = 32
NAMES = ("t_input", "t_output", "t_slew_start", "t_slew_end")


def blocks(deck):
    """{key: timing block text} of a table deck, energy blocks left out."""
    body = deck.split(".control\n", 1)[1]
    found = {}
    for match in re.finditer(r"(\* point (p\d+):.*?\ndestroy all\n)", body, re.S):
        found[match.group(2)] = match.group(1)
    return found


def results(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"@ (\S+) (\S+) = (\S+)", line)
        if match:
            found.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    return found


def with_points(block, start, end, count):
    match = re.search(r"alter @vin\[pwl\] = \[ (.*?) \]", block)
    numbers = [float(x) for x in match.group(1).split()]
    times, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    laid = np.linspace(start, end, count)
    laid = laid[(laid > times[0]) & (laid < times[-1])]
    merged = np.union1d(times, laid)
    values = np.interp(merged, times, volts)
    if len(merged) > 499:
        raise ValueError(f"{len(merged)} PWL points")
    text = " ".join(f"{t:.9e} {v:.9g}" for t, v in zip(merged, values))
    return block.replace(match.group(0), f"alter @vin[pwl] = [ {text} ]")


def finer(block):
    match = re.search(r"\ntran (\S+) (\S+)\n", block)
    step = float(match.group(1)) / FINE
    return block.replace(match.group(0), f"\ntran {step:.6e} {match.group(2)}\n")


def run(deck_path):
    began = time.time()
    done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True, timeout=600)
    seconds = time.time() - began
    return seconds, results(done.stdout + done.stderr)


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    wanted = int(sys.argv[3]) if len(sys.argv) > 3 else 40
    out.mkdir(parents=True, exist_ok=True)
    reruns = sorted(path for path in folder.glob("*.try1") if re.search(r"\.s\d+\.n\d+\.\d+\.try1$", path.name))
    chosen = reruns[::max(1, len(reruns) // wanted)][:wanted]
    jobs = []
    for rerun in chosen:
        again = set(blocks((rerun / "deck.sp").read_text()))
        key = sorted(again, key=lambda k: int(k[1:]))[0]
        # the second run chunks its points afresh, so the first run of a point may lie in any chunk
        prefix = re.sub(r"\.\d+\.try1$", "", rerun.name)
        first = [path for path in folder.glob(f"{prefix}.*.try0") if key in blocks((path / "deck.sp").read_text())][0]
        deck = (first / "deck.sp").read_text()
        head = deck.split(".control\n", 1)[0] + ".control\nset num_threads=1\n"
        found = results((first / "ngspice.log").read_text())
        block = blocks(deck)[key]
        crossings = [found[key][name] for name in NAMES[1:]]
        low, high = min(crossings), max(crossings)
        width = high - low
        spacing = (5 + AFTER + 1) * width / (COMMITTED_POINTS - 1)
        variants = {"plain": block, "fine": finer(block)}
        for before in BEFORE:
            start, end = max(low - before * width, 0.0), high + AFTER * width
            variants[f"before{before}"] = with_points(block, start, end, int(np.ceil((end - start) / spacing)) + 1)
        for name, text in variants.items():
            path = out / f"{rerun.name}.{key}.{name}.sp"
            path.write_text(head + text + ".endc\n.end\n")
            jobs.append((rerun.name, key, name, path))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ran = dict(zip([job[:3] for job in jobs], pool.map(run, [job[3] for job in jobs])))

    rows = {}
    for (deck, key, name), (seconds, found) in ran.items():
        figures = found.get(key, {})
        if any(figures.get(item) is None for item in NAMES):
            raise SystemExit(f"{deck} {key} {name}: a measure is unset")
        delay = figures["t_output"] - figures["t_input"]
        slew = abs(figures["t_slew_end"] - figures["t_slew_start"])
        rows.setdefault((deck, key), {})[name] = (delay, slew, seconds)
    print(f"{len(rows)} points from {folder}")
    print("| variant | worst delay error vs fine | worst slew error vs fine | median seconds over plain |")
    print("|---|---|---|---|")
    for name in ["plain"] + [f"before{before}" for before in BEFORE]:
        delays = [abs(row[name][0] / row["fine"][0] - 1) for row in rows.values()]
        slews = [abs(row[name][1] / row["fine"][1] - 1) for row in rows.values()]
        cost = [row[name][2] / row["plain"][2] for row in rows.values()]
        print(f"| {name} | {100 * max(delays):.3f}% | {100 * max(slews):.3f}% | {statistics.median(cost):.2f} |")


if __name__ == "__main__":
    main()
