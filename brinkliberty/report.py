"""Cost of a run, from its manifest, and the run-count check of each CI part."""
import json
import os
import platform
import statistics
import subprocess
import time
from pathlib import Path

from .kit import EXTRACTED, Kit

# how each kind of job counts towards the CI parts of config/ci.toml
PARTS = {"dc": "dc_states", "probe": "probe_points", "range": "range_points", "arc": "table_points",
         "second": "second_points", "constraint": "constraint_points", "capacitance": "capacitance_points"}


class CostError(Exception):
    pass


def manifest(root, run_id):
    path = Path(root) / "build" / "runs" / run_id / "manifest.json"
    if not path.is_file():
        raise CostError(f"run {run_id} has no manifest at {path}")
    data = json.loads(path.read_text())
    for key in ("run", "jobs", "workers", "wall_seconds"):
        if key not in data:
            raise CostError(f"{path} lacks {key}")
    return data


# a fitted run's table runs at points that its fits never saw, to measure them, are named apart
UNSEEN_PART, UNSEEN_TAG = "unseen_points", ".unseen"


def part_of(job):
    """The CI part a job counts towards; a job of unknown kind fails."""
    if job["kind"] not in PARTS:
        raise CostError(f"job {job['name']} is of unknown kind {job['kind']}")
    if job["kind"] == "arc" and UNSEEN_TAG in job["name"]:
        return UNSEEN_PART
    return PARTS[job["kind"]]


def runs_per_part(*manifests):
    """{part: runs} over manifests; every job must be of a known kind."""
    counts = {part: 0 for part in PARTS.values()}
    counts[UNSEEN_PART] = 0
    for job in (job for data in manifests for job in data["jobs"]):
        counts[part_of(job)] += job["points"]
    return counts


def chain_parts(data):
    """{part: (runs, core-seconds)} of a chain run: whole transistor-level chains, traversal stage points, and the
    fanout sample's transistor-level paths that the sweep scores."""
    found = {"chain_runs": [0, 0.0], "chain_points": [0, 0.0], "chain_fanout_runs": [0, 0.0]}
    for job in data["jobs"]:
        if job["kind"] not in ("chain", "fanout"):
            raise CostError(f"chain run {data['run']} holds job {job['name']} of kind {job['kind']}")
        if job["kind"] == "fanout":
            part = "chain_fanout_runs"
        else:
            part = "chain_runs" if job["name"].startswith("chain") else "chain_points"
        found[part][0] += job["points"]
        found[part][1] += job["seconds"]
    return {part: tuple(value) for part, value in found.items()}


def over_budget(counts, budget):
    """[(part, runs, allowed)] for each part over its count; a part without a count is over."""
    missing = [part for part in counts if part not in budget]
    if missing:
        raise CostError(f"config/ci.toml holds no count for {', '.join(missing)}")
    return [(part, runs, budget[part]) for part, runs in counts.items() if runs > budget[part]]


def seconds_per_point(data):
    """{(cell, corner): (core-seconds, points)} of the table jobs."""
    found = {}
    for job in data["jobs"]:
        if part_of(job) != "table_points":
            continue
        seconds, points = found.get((job["cell"], job["corner"]), (0.0, 0))
        found[(job["cell"], job["corner"])] = (seconds + job["seconds"], points + job["points"])
    return found


def _ngspice_seconds(deck, folder, repeats=3):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    times = []
    for _ in range(repeats):
        started = time.monotonic()
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        times.append(time.monotonic() - started)
        if done.returncode != 0 or "rror" in done.stdout + done.stderr:
            raise CostError(f"the timing deck in {folder} failed: {(done.stdout + done.stderr)[-300:]}")
    return statistics.median(times)


def setup_costs(root, section="tt", copies=40):
    """(model load seconds, setup seconds per transistor instance), from two small decks."""
    kit = Kit(extracted=Path(root) / EXTRACTED)
    cell = kit.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8")
    models = "\n".join(kit.model_lines(section, [cell]))
    folder = Path(root) / "build" / "cost"
    bare = f"* model load\n{models}\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    load = _ngspice_seconds(bare, folder / "models")
    lines = [f"* {copies} copies of {cell.name}", models, cell.netlist, "vk vdd 0 1.8", "va a 0 0"]
    lines += [f"x{n} a vdd 0 0 vdd vdd y{n} {cell.name}" for n in range(copies)]
    lines += [".control", "set num_threads=1", "op", ".endc", ".end"]
    many = _ngspice_seconds("\n".join(lines) + "\n", folder / "copies")
    one = _ngspice_seconds("\n".join(lines[:5] + [lines[5]] + lines[-5:]) + "\n", folder / "one")
    return load, (many - one) / ((copies - 1) * cell.transistors)


def signoff_seconds(root):
    path = Path(root) / "build" / "signoff.time"
    if not path.is_file():
        return None
    fields = dict(line.split("=", 1) for line in path.read_text().split() if "=" in line)
    return {key: float(value) for key, value in fields.items()}


def seconds_per_part(data):
    """{part: core-seconds} over a run's jobs, every part of runs_per_part present."""
    seconds = {part: 0.0 for part in runs_per_part(data)}
    for job in data["jobs"]:
        seconds[part_of(job)] += job["seconds"]
    return seconds


def cost_markdown(data, budget, load, per_transistor, signoff=None, chain=None, direct=None):
    counts, seconds = runs_per_part(data), seconds_per_part(data)
    lines = [
        f"# Cost of run {data['run']}",
        "",
        f"Generated by `brinkliberty report` from `build/runs/{data['run']}/manifest.json`. The run used "
        f"{data['workers']} workers on a {len(os.sched_getaffinity(0))}-core {platform.machine()} machine "
        f"({_cpu()}), with ngspice {data['tools']['ngspice']}, and took {data['wall_seconds']:.0f} s of wall time.",
        "",
        "| item | measured | per |",
        "|---|---|---|",
        f"| model load, section tt cut to what clkinvkapwr_8 reaches (brinkliberty/models.py) | {load:.2f} s | "
        f"ngspice start (median of 3) |",
        f"| device setup | {per_transistor * 1e3:.1f} ms | transistor instance (40 against 1 copy of clkinvkapwr_8, operating point) |",
    ]
    for (cell, corner), (core, points) in sorted(seconds_per_point(data).items()):
        lines.append(f"| nominal point, {cell.removeprefix('sky130_fd_sc_hd__')}, {corner} | "
                     f"{core / points:.3f} core-s | grid point ({points} points, model load included) |")
    lines += ["", "| CI part | runs | count in config/ci.toml | core-minutes |", "|---|---|---|---|"]
    for part, runs in counts.items():
        lines.append(f"| {part} | {runs} | {budget.get(part, 'none')} | {seconds[part] / 60:.2f} |")
    total = sum(seconds.values())
    lines.append(f"| all ngspice jobs of the characterisation | {sum(counts.values())} | | {total / 60:.2f} |")
    if chain:
        names = {"chain_runs": "transistor-level chains", "chain_points": "traversal and sweep stage points",
                 "chain_fanout_runs": "fanout sample paths for the sweep"}
        for part, (runs, core) in chain_parts(chain).items():
            lines.append(f"| {names[part]} (chain run {chain['run']}, {chain['wall_seconds']:.0f} s wall) | {runs} | "
                         f"{budget.get(part, 'none')} | {core / 60:.2f} |")
    if signoff:
        lines.append(f"| signoff run, whole | | | {(signoff['user'] + signoff['sys']) / 60:.2f} "
                     f"({signoff['wall']:.0f} s wall) |")
    else:
        lines.append("| signoff run, whole | | | not timed in this run |")
    lines += ["", "Core-minutes are the sum of each ngspice job's own wall time, so they count one core a job."]
    if direct is not None:
        lines += fit_against_direct(data, direct)
    return "\n".join(lines) + "\n"


def fit_against_direct(fitted, direct):
    """Lines of a section that sets a fitted run's table runs beside those of a run of the same configuration
    without [fit], on the same number of workers: points, core-minutes and wall time. Both manifests must say
    which they are, and differ in nothing else."""
    for data, wanted in ((fitted, True), (direct, False)):
        configuration = data.get("configuration")
        if not isinstance(configuration, dict) or "name" not in configuration:
            raise CostError(f"run {data.get('run')}: its manifest names no configuration")
        if (configuration.get("fit") is not None) is not wanted:
            raise CostError(f"run {data['run']} is {'not ' if wanted else ''}a fitted run")
    # the direct run's configuration is a copy of the fitted one's file without its [fit] table
    same = {key: value for key, value in fitted["configuration"].items() if key not in ("fit", "file")}
    if same != {key: value for key, value in direct["configuration"].items() if key not in ("fit", "file")}:
        raise CostError(f"runs {fitted['run']} and {direct['run']} differ in more than their [fit] table")
    if fitted["workers"] != direct["workers"]:
        raise CostError(f"runs {fitted['run']} and {direct['run']} used {fitted['workers']} and "
                        f"{direct['workers']} workers")
    (fit_counts, fit_seconds, fit_wall), (direct_counts, direct_seconds, direct_wall) = (
        (runs_per_part(data), seconds_per_part(data), data["wall_seconds"]) for data in (fitted, direct))
    tables = ("table_points", UNSEEN_PART)
    lines = ["", "## Fitted tables against direct runs", "",
             f"Run {direct['run']} is the same configuration without its `[fit]` table: every table point and "
             f"every interval centre runs. Both used {fitted['workers']} workers on this machine. Core-minutes "
             f"count each job's own run; wall time also counts the fitted run's workers waiting on its fits "
             f"between rounds, and moves with whatever else the machine ran.", "",
             f"| figure | fitted, run {fitted['run']} | direct, run {direct['run']} | fitted less direct |",
             "|---|---|---|---|"]
    for label, fit_value, direct_value, form in (
            ("table point runs, with the points that check the fill", sum(fit_counts[part] for part in tables),
             sum(direct_counts[part] for part in tables), "{:.0f}"),
            ("their core-minutes", sum(fit_seconds[part] for part in tables) / 60,
             sum(direct_seconds[part] for part in tables) / 60, "{:.2f}"),
            ("core-minutes of every ngspice job of the characterisation", sum(fit_seconds.values()) / 60,
             sum(direct_seconds.values()) / 60, "{:.2f}"),
            ("wall minutes of the characterisation", fit_wall / 60, direct_wall / 60, "{:.2f}")):
        lines.append(f"| {label} | {form.format(fit_value)} | {form.format(direct_value)} | "
                     f"{form.format(fit_value - direct_value)} ({100 * (fit_value / direct_value - 1):+.0f}%) |")
    return lines


def _cpu():
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return "unknown processor"


def grids_markdown(summary, max_index):
    """Ranges, index sizes and the worst between-point error of every table of a run; tables at the cap apart."""
    run = summary["run"]
    lines = [f"# Grids of run {run}", "",
             f"Generated by `brinkliberty samples` from `build/lib/summary.json` of run {run} ({summary['config']}). "
             "Each corner's max_transition is the fixed point of the slowest output slew at each cell's "
             "max_capacitance with its input at that same slew, rounded up; every slew index runs from the fastest "
             "output slew at the smallest input capacitance up to it, and every load index from that capacitance up "
             "to the cell's max_capacitance, which is the kit's. Each table starts at 7 by 7, and the between-point "
             "check adds index points where a direct run at an interval centre differs from bilinear reading by more "
             f"than half the arc bound, the worst centres first, up to {max_index} points an axis. The last column "
             "is the worst centre error as a multiple of the arc bound after the last round.", "",
             "| corner | slew index (s) | max_transition (s) | fixed-point rounds (input slew to slowest output slew, s) |",
             "|---|---|---|---|"]
    for corner, data in summary["corners"].items():
        if "failed" in data:
            lines.append(f"| {corner} | no library: {data['failed']} | | |")
            continue
        slews = data["slews_s"]
        rounds = "; ".join(f"{before:.4g} to {after:.4g}" for before, after in data["ranges"]["rounds_s"])
        lines.append(f"| {corner} | {slews[0]:.3g} to {slews[-1]:.3g} | {data['max_transition_s']:.3g} | {rounds} |")
    lines += ["", "| corner | cell | pin capacitances (F) | max_capacitance (F) |", "|---|---|---|---|"]
    for corner, data in summary["corners"].items():
        for cell, found in data.get("cells", {}).items():
            caps = ", ".join(f"{pin} {min(edges.values()):.3g} to {max(edges.values()):.3g}"
                             for pin, edges in sorted(found["capacitance_f"].items()))
            limit = ", ".join(f"{pin} {farads:.3g}" for pin, farads in sorted(found["max_capacitance_f"].items()))
            lines.append(f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | {caps} | {limit} |")
    capped = []
    lines += ["", "| corner | cell | table | slews by loads | loads (F) | worst centre / bound |", "|---|---|---|---|---|---|"]
    for corner, data in summary["corners"].items():
        for cell, found in data.get("cells", {}).items():
            for name, table in found["tables"].items():
                size = (len(table["slews"]), len(table["loads"]))
                lines.append(f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | {name} | {size[0]} by {size[1]} | "
                             f"{table['loads'][0]:.3g} to {table['loads'][-1]:.3g} | {table['worst_centre']:.2f} |")
                axes = table.get("capped")
                if not isinstance(axes, list):
                    raise CostError(f"table {name} of {cell} at {corner} does not say whether it stopped at the cap")
                if axes:
                    capped.append(f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | {name} | {size[0]} by "
                                  f"{size[1]} | {', '.join(axes)} | {table['worst_centre']:.2f} |")
    limited = []
    for corner, data in summary["corners"].items():
        for cell, found in data.get("cells", {}).items():
            if not isinstance(found.get("pin_limits"), dict):
                raise CostError(f"{cell} at {corner} does not say which input pins have a max_transition of their own")
            for pin, limit in sorted(found["pin_limits"].items()):
                limited.append(f"| {corner} | {cell.removeprefix('sky130_fd_sc_hd__')} | {pin} | "
                               f"{limit['max_transition_s']:.4g} | {limit['reason']} |")
    lines += ["", "Input pins whose tables stop at a max_transition of their own, below the corner's, because their "
              "delay passes through zero or their tables miss between points above it:", ""]
    lines += (["| corner | cell | pin | max_transition (s) | what lies above it |", "|---|---|---|---|---|"] + limited
              if limited else ["None."])
    lines += ["", f"Tables whose between-point check wanted more points than the cap of {max_index} an axis allows, "
              "with the axes that stopped there and their remaining worst centre:", ""]
    lines += (["| corner | cell | table | slews by loads | stopped at the cap | worst centre / bound |",
               "|---|---|---|---|---|---|"] + capped if capped else ["None."])
    return "\n".join(lines) + "\n"


def arc_errors(signoff):
    """{corner: (worst relative error, item name)} of signoff's delay and slew items, from its report.json."""
    try:
        items = signoff["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise CostError("signoff's report has no arcs check")
    worst = {}
    for item in items:
        if not item.get("gate"):
            continue
        if "table_ps" not in item or not item.get("ngspice_ps"):
            raise CostError(f"signoff item {item.get('name')} has no table and ngspice figures")
        corner = item["name"].split("/")[1]
        error = max(abs(item["table_ps"] / value - 1) for value in item["ngspice_ps"])
        if corner not in worst or error > worst[corner][0]:
            worst[corner] = (error, item["name"])
    if not worst:
        raise CostError("signoff's arcs check compared no delay or slew")
    return worst


def signoff_markdown(signoff, run_id):
    worst = arc_errors(signoff)
    figures = signoff.get("figures", {})
    lines = [f"# Signoff of run {run_id}", "",
             f"Generated by `brinkliberty samples` from `build/signoff/brinkliberty/report.json`, which "
             f"`signoff run signoff/brinkliberty.toml` (signoff {signoff.get('version', '?')}) wrote on the libraries "
             f"of run {run_id}. The verdict was SIGNOFF {signoff['verdict']}.", "",
             "| corner | worst delay or slew error against ngspice | item |", "|---|---|---|"]
    for corner, (error, name) in sorted(worst.items()):
        lines.append(f"| {corner} | {100 * error:.2f}% | {name} |")
    lines += ["", "| figure | value |", "|---|---|"]
    for name, figure in sorted(figures.items()):
        value = figure["value"] if isinstance(figure, dict) else figure
        lines.append(f"| {name} | {value:.3g} |")
    return "\n".join(lines) + "\n"


def latch_markdown(summary):
    """reports/latch.md: each latch's held levels, its constraint tables and their own checks, by corner."""
    lines = [f"# Latch constraints of run {summary['run']}", "",
             "Generated by `brinkliberty samples` from the run's `summary.json`. Each held state is an operating "
             "point started from that stored level; its margin is the storage node's and the output's distance "
             "from the rail they hold, as a share of vdd. Constraint values are in ns, SLEEP_B slews down and D "
             "slews across: the first, middle and last slews of the corner's index and the points that the "
             "between-point check added. Under each table stands its worst interval centre: the band in which the "
             "table's reading there misses the cell, as a multiple of the constraint's bound (the larger of 10% of "
             "the reading and 5% of the delay it guards), from runs at the reading plus and less half and the "
             "whole bound. The own check runs the first grid point directly at its value and 10% short of it."]
    found = False
    for corner, data in summary["corners"].items():
        for cell, result in data.get("cells", {}).items():
            levels = result.get("state_levels_v") or {}
            if not levels and not result.get("constraints"):
                continue
            found = True
            # the held high levels stand for vdd, which the summary does not carry
            vdd = max(max(pair) for pair in levels.values()) if levels else None
            lines += ["", f"## {cell.removeprefix('sky130_fd_sc_hd__')} at {corner}", "",
                      "| state | storage node (V) | Q (V) |", "|---|---|---|"]
            for state, (node, output) in sorted(levels.items()):
                lines.append(f"| {state} | {node:.4g} | {output:.4g} |")
            if vdd:
                # the held node farthest from the rail it holds
                drift = max(min(abs(node), abs(vdd - node)) for node, _ in levels.values()) / vdd if levels else None
                if drift is not None:
                    lines += ["", f"Every storage node lies within {drift:.1e} of vdd of the rail it holds."]
            for key, table in sorted(result.get("constraints", {}).items()):
                kind, edge = key.split("/")
                title = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}[kind]
                lines += ["", f"{title}, D {edge}" if kind != "pulse" else f"{title} of SLEEP_B (worse of D = 0 and 1)", ""]
                header = ["SLEEP_B slew (ns)"] + ([f"D {slew * 1e9:.4g}" for slew in table["data_slews"]]
                                                  if table["data_slews"] else ["value"])
                lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
                values = table["values"]
                for slew, row in zip(table["enable_slews"], values):
                    cells = row if isinstance(row, list) else [row]
                    lines.append(f"| {slew * 1e9:.4g} | " + " | ".join(f"{value * 1e9:.4g}" for value in cells) + " |")
                if not table.get("centres"):
                    raise CostError(f"{cell} {key} at {corner} has no between-point check")
                worst = ("every one within half the bound" if table["worst_centre"] == 0
                         else table["worst_centre_text"].split(": ", 1)[-1])
                lines += ["", f"{len(table['centres'])} centres checked, {worst}."]
            checks = result.get("constraint_checks") or {}
            if checks:
                lines += ["", "| own check | value (ns) | verdict |", "|---|---|---|"]
                for key, (value, verdict) in sorted(checks.items()):
                    lines.append(f"| {key} | {value * 1e9:.4g} | {verdict or 'meets the definition, and 10% short does not'} |")
            for kind, why in sorted(result.get("left_out_constraints", {}).items()):
                lines.append(f"\nLeft out: {kind}: {why}")
    if not found:
        raise CostError(f"run {summary['run']} holds no latch")
    return "\n".join(lines) + "\n"
