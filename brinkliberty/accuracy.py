"""Signed error histograms per arc class, edge and corner, from signoff's own simulation of our tables, its
comparison with the kit's tables and the chain's stage errors."""
import csv
import hashlib
import json
import math
import os
import re
import statistics
from pathlib import Path

import numpy as np

SUMMARY = Path("build") / "lib" / "summary.json"
SIGNOFF = Path("build") / "signoff" / "brinkliberty" / "report.json"
MODELS = Path("build") / "signoff" / "brinkliberty" / "models"
PREFIX = "sky130_fd_sc_hd__"

# bin edges in percent; the end bins are open and a value on an edge counts in the bin above it
EDGES_PCT = (-10.0, -5.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 5.0, 10.0)
# longest bar of a text histogram, in characters
BAR = 40
# signoff's median against the kit, recomputed from its CSV, may differ by the CSV's rounding
MEDIAN_AGREEMENT_PCT = 0.01

# signoff arcs kinds with table_ps and ngspice_ps, and those that it states in words only
FIGURE_KINDS = {"delay": "delay", "slew": "transition"}
TEXT_KINDS = ("capacitance", "leakage", "energy", "setup", "hold", "recovery", "removal", "pulse")
# the kit comparison's tables
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall"),
          "rise_constraint": ("constraint", "rise"), "fall_constraint": ("constraint", "fall")}
REFERENCE_COLUMNS = ("cell", "arc", "table", "index", "own_ps", "kit_ps")
STAGE_KEYS = ("corner", "edge", "view", "stage", "error_pct")
EDGES = ("rise", "fall")
CLASS_ORDER = ("delay", "transition", "constraint", "stage")
SOURCE_ORDER = ("signoff", "kit")
# legends name what each source compares with
AGAINST = {"signoff": "against ngspice", "kit": "against the kit"}


class AccuracyError(Exception):
    pass


def signed_error(value, reference, where):
    """(value - reference) / |reference| in percent, so a positive error is a table above its reference."""
    for number in (value, reference):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise AccuracyError(f"{where}: {number!r} is not a finite number")
    if reference == 0:
        raise AccuracyError(f"{where}: the reference is zero, so no relative error exists")
    return (value - reference) / abs(reference) * 100


def load_json(path):
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise AccuracyError(f"{path} is not valid JSON: {error}")


# signoff's arcs items

def split_name(name):
    """(cell, corner, kind, arc, edge, point) of an arcs item name CELL/CORNER/KIND/ARC/EDGE[/between][/bendN]."""
    parts = name.split("/") if isinstance(name, str) else []
    if len(parts) < 5:
        raise AccuracyError(f"arcs item name {name!r} is not CELL/CORNER/KIND/ARC/EDGE")
    cell, corner, kind, rest = parts[0], parts[1], parts[2], parts[3:]
    qualifiers = []
    while len(rest) > 2 and (rest[-1] == "between" or re.fullmatch(r"bend\d+", rest[-1])):
        qualifiers.append(rest.pop())
    point = "bend" if any(word.startswith("bend") for word in qualifiers) else "between" if qualifiers else "grid"
    if len(rest) < 2 or rest[-1] not in EDGES:
        raise AccuracyError(f"arcs item name {name!r} names no rise or fall edge")
    return cell, corner, kind, "/".join(rest[:-1]), rest[-1], point


def signoff_rows(report, where="report.json"):
    """(rows, left_out) of a signoff report: a row per delay and slew item, and {kind: count} of the rest.

    Where ngspice gives a range over side states, the error is taken against its end farther from the table.
    """
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise AccuracyError(f"{where} has no arcs check")
    if not isinstance(items, list):
        raise AccuracyError(f"{where}: the arcs check's items are not a list")
    rows, left_out = [], {}
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        cell, corner, kind, arc, edge, point = _kind_of(name, where)
        if kind in TEXT_KINDS:
            left_out[kind] = left_out.get(kind, 0) + 1
            continue

        # figures
        if "table_ps" not in item or "ngspice_ps" not in item:
            raise AccuracyError(f"{where}: {kind} item {name} lacks table_ps or ngspice_ps")
        measured = item["ngspice_ps"]
        measured = measured if isinstance(measured, list) else [measured]
        if not 1 <= len(measured) <= 2:
            raise AccuracyError(f"{where}: item {name} gives {len(measured)} ngspice figures, not one or two")
        errors = [signed_error(item["table_ps"], value, f"{where}: {name}") for value in measured]
        rows.append({"source": "signoff", "corner": corner, "cell": cell, "arc": arc,
                     "arc_class": FIGURE_KINDS[kind], "edge": edge, "error_pct": max(errors, key=abs), "name": name,
                     "point": point, "spread": len(set(measured)) > 1})
    if not rows:
        raise AccuracyError(f"{where}: the arcs check compared no delay or slew")
    return rows, left_out


def _kind_of(name, where):
    """split_name for a delay or slew item; a text-only item needs only CELL/CORNER/KIND."""
    parts = name.split("/") if isinstance(name, str) else []
    if len(parts) < 3:
        raise AccuracyError(f"{where}: arcs item name {name!r} is not CELL/CORNER/KIND/...")
    if parts[2] in TEXT_KINDS:
        return parts[0], parts[1], parts[2], None, None, None
    if parts[2] not in FIGURE_KINDS:
        raise AccuracyError(f"{where}: arcs item {name} is of unknown kind {parts[2]!r}")
    try:
        return split_name(name)
    except AccuracyError as error:
        raise AccuracyError(f"{where}: {error}")


def read_signoff(path):
    return signoff_rows(load_json(path), str(path))


def same_libraries(report, summary, root=".", where="report.json"):
    """Raises unless signoff read exactly the libraries of the summary's run, by their SHA-256."""
    inputs = report.get("inputs") if isinstance(report, dict) else None
    if not isinstance(inputs, dict):
        raise AccuracyError(f"{where} lists no inputs, so its libraries cannot be matched to a run")
    for corner, data in summary["corners"].items():
        if "library" not in data:
            continue
        path = data["library"]
        if path not in inputs:
            raise AccuracyError(f"{where} did not read {path} of run {summary['run']}")
        library = Path(root) / path
        if not library.is_file():
            raise AccuracyError(f"library {library} of run {summary['run']} is missing")
        digest = hashlib.sha256(library.read_bytes()).hexdigest()
        if digest != inputs[path]:
            raise AccuracyError(f"{where} was made on another {path} than that of run {summary['run']}")


# the kit comparison

def read_reference(path):
    """Rows of signoff's models/reference.CORNER.csv: our table entry against the kit's at the same index."""
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path} is missing")
    match = re.fullmatch(r"reference\.(.+)\.csv", path.name)
    if not match:
        raise AccuracyError(f"{path} is not named reference.CORNER.csv")
    corner = match.group(1)
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in REFERENCE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise AccuracyError(f"{path} lacks the columns {', '.join(missing)}")
        rows = []
        for number, line in enumerate(reader, start=2):
            where = f"{path}:{number}"
            if None in line or any(line[column] in (None, "") for column in REFERENCE_COLUMNS):
                raise AccuracyError(f"{where}: the row is garbled: {line}")
            if line["table"] not in TABLES:
                raise AccuracyError(f"{where}: unknown table {line['table']!r}")
            try:
                own, kit = float(line["own_ps"]), float(line["kit_ps"])
            except ValueError:
                raise AccuracyError(f"{where}: own_ps {line['own_ps']!r} or kit_ps {line['kit_ps']!r} is not a number")
            arc_class, edge = TABLES[line["table"]]
            rows.append({"source": "kit", "corner": corner, "cell": line["cell"], "arc": line["arc"],
                         "arc_class": arc_class, "edge": edge,
                         "error_pct": signed_error(own, kit, where),
                         "name": f"{line['cell']}/{line['arc']}/{line['table']} at {line['index']}", "point": "grid",
                         "spread": False})
    if not rows:
        raise AccuracyError(f"{path} holds no rows")
    return rows


def reference_files(report, models, where="report.json"):
    """The kit comparison's CSV of each corner that the reference check compared; a missing one raises."""
    check = report.get("checks", {}).get("reference")
    if not check:
        return []
    corners = sorted({str(item.get("name", "")).split("/")[0] for item in check.get("items", [])})
    paths = [Path(models) / f"reference.{corner}.csv" for corner in corners]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise AccuracyError(f"{where} compared with the kit, and {', '.join(missing)} is missing")
    return paths


def check_kit_median(report, rows, where="report.json"):
    """Raises unless the median error magnitude of the kit's delay and slew rows of each compared corner is
    signoff's figure of that corner, and that of its constraint rows signoff's constraints figure; constraint
    rows without that figure, or the figure without rows, raise too."""
    check = report.get("checks", {}).get("reference", {})
    figures = check.get("figures", {})
    for item in check.get("items", []):
        corner, _, form = str(item.get("name", "")).partition("/")
        kit = [row for row in rows if row["source"] == "kit" and row["corner"] == corner]
        timing = [row for row in kit if row["arc_class"] != "constraint"]
        constraints = [row for row in kit if row["arc_class"] == "constraint"]
        _same_median(figures, f"kit_median_error_{corner}_{form}_pct", timing, corner, where)
        key = f"kit_median_error_{corner}_constraints_pct"
        if constraints or key in figures:
            _same_median(figures, key, constraints, corner, where)


def _same_median(figures, key, rows, corner, where):
    figure = figures.get(key)
    if figure is None:
        raise AccuracyError(f"{where} gives no figure {key}")
    value = figure["value"] if isinstance(figure, dict) else figure
    if not rows:
        raise AccuracyError(f"no kit rows at {corner} for {key}, which {where} gives")
    mine = statistics.median(abs(row["error_pct"]) for row in rows)
    if abs(mine - value) > MEDIAN_AGREEMENT_PCT:
        raise AccuracyError(f"the kit rows at {corner} give {key} as {mine:.4f}%, and {where} gives {value:.4f}%")


# chain stages

def stage_rows(stages):
    """Rows of the chain's stage errors, each a dict {corner, edge, view, stage, error_pct}."""
    rows = []
    for number, stage in enumerate(stages):
        if not isinstance(stage, dict) or any(key not in stage for key in STAGE_KEYS):
            raise AccuracyError(f"stage error {number} is not a dict with {', '.join(STAGE_KEYS)}: {stage!r}")
        if stage["edge"] not in EDGES:
            raise AccuracyError(f"stage error {number} has edge {stage['edge']!r}, not rise or fall")
        error = stage["error_pct"]
        if isinstance(error, bool) or not isinstance(error, (int, float)) or not math.isfinite(error):
            raise AccuracyError(f"stage error {number} has error_pct {error!r}, not a finite number")
        source = stage.get("source") or f"chain, {stage['view']} view"
        rows.append({"source": source, "corner": stage["corner"], "cell": None, "arc": None,
                     "arc_class": "stage", "edge": stage["edge"], "error_pct": float(error),
                     "name": f"stage {stage['stage']}", "point": None, "spread": False})
    return rows


def centre_rows(summary, where="summary.json", left_out=None):
    """Rows of the characteriser's between-point checks: every interval centre of the last round, table less
    direct run, for delay and transition. A table without its centres raises. The centres of a table whose cell
    the library leaves out are counted into left_out, {table: centres}, and not returned."""
    rows = []
    for corner, data in summary.get("corners", {}).items():
        for cell, result in data.get("cells", {}).items():
            short = cell.removeprefix(PREFIX)
            for key, table in result.get("tables", {}).items():
                arc, _, edge = key.rpartition("/")
                if edge not in EDGES or "centres" not in table:
                    raise AccuracyError(f"{where}: table {cell} {key} at {corner} has no centres or no edge")
                if result.get("failures"):
                    if left_out is not None:
                        left_out[f"{short} {key} at {corner}"] = len(table["centres"])
                    continue
                for centre in table["centres"]:
                    if len(centre) != 4:
                        raise AccuracyError(f"{where}: garbled centre {centre!r} of {cell} {key} at {corner}")
                    for arc_class, error in (("delay", centre[2]), ("transition", centre[3])):
                        if isinstance(error, bool) or not isinstance(error, (int, float)) or not math.isfinite(error):
                            raise AccuracyError(f"{where}: centre {centre!r} of {cell} {key} at {corner} has no error")
                        rows.append({"source": "between-point check", "corner": corner, "cell": cell, "arc": arc,
                                     "arc_class": arc_class, "edge": edge, "error_pct": float(error),
                                     "name": f"{cell}/{corner}/{arc_class}/{arc}/{edge}/centre", "point": "between",
                                     "spread": False})
    return rows


def unseen_rows(summary, where="summary.json"):
    """Rows of a fitted run's unseen points: the filled value less a direct run, for delay and transition, at
    every point that a listed table's fit never saw. A garbled error raises."""
    rows = []
    for corner, data in summary.get("corners", {}).items():
        for cell, result in data.get("cells", {}).items():
            if result.get("failures"):
                continue
            for key, table in result.get("tables", {}).items():
                unseen = (table.get("fit") or {}).get("unseen")
                if not unseen:
                    continue
                arc, _, edge = key.rpartition("/")
                for point in unseen.get("errors", ()):
                    if len(point) != 4:
                        raise AccuracyError(f"{where}: garbled unseen point {point!r} of {cell} {key} at {corner}")
                    for arc_class, error in (("delay", point[2]), ("transition", point[3])):
                        if isinstance(error, bool) or not isinstance(error, (int, float)) or not math.isfinite(error):
                            raise AccuracyError(f"{where}: unseen point {point!r} of {cell} {key} at {corner} "
                                                "has no error")
                        rows.append({"source": "unseen point of a fit", "corner": corner, "cell": cell, "arc": arc,
                                     "arc_class": arc_class, "edge": edge, "error_pct": float(error),
                                     "name": f"{cell}/{corner}/{arc_class}/{arc}/{edge}/unseen", "point": "unseen",
                                     "spread": False})
    return rows


def fit_read_centres(summary):
    """{table: interval count} of the filled tables, whose centres were read from their fit and not run."""
    found = {}
    for corner, data in summary.get("corners", {}).items():
        for cell, result in data.get("cells", {}).items():
            for key, table in result.get("tables", {}).items():
                record = table.get("fit") or {}
                if record.get("filled"):
                    intervals = (len(table["slews"]) - 1) * (len(table["loads"]) - 1)
                    found[f"{cell.removeprefix(PREFIX)} {key} at {corner}"] = intervals
    return found


def constraint_centres(summary, where="summary.json"):
    """{table: centres} of the latch constraint tables. Their centres are bands of the error over the bound,
    decided by runs about the reading, so they give no number to bin. A table without centres, or a garbled
    centre, raises."""
    found = {}
    for corner, data in summary.get("corners", {}).items():
        for cell, result in data.get("cells", {}).items():
            for key, table in result.get("constraints", {}).items():
                if "centres" not in table or not isinstance(table["centres"], list):
                    raise AccuracyError(f"{where}: constraint {cell} {key} at {corner} has no centres")
                for centre in table["centres"]:
                    if not isinstance(centre, list) or len(centre) != 6:
                        raise AccuracyError(f"{where}: garbled centre {centre!r} of {cell} {key} at {corner}")
                found[f"{cell.removeprefix(PREFIX)} {key} at {corner}"] = len(table["centres"])
    return found


# histograms

def histogram(errors, edges=EDGES_PCT):
    """[(low, high, count)] over the edges with open end bins; a value on an edge counts in the bin above it."""
    edges = [float(edge) for edge in edges]
    if not edges or any(high <= low for low, high in zip(edges, edges[1:])):
        raise AccuracyError(f"bin edges {edges} do not rise strictly")
    values = np.array([float(error) for error in errors], dtype=float)
    if not np.all(np.isfinite(values)):
        raise AccuracyError("an error to bin is not a finite number")
    counts = np.bincount(np.searchsorted(edges, values, side="right"), minlength=len(edges) + 1)
    bounds = [-math.inf] + edges + [math.inf]
    return [(low, high, int(count)) for low, high, count in zip(bounds, bounds[1:], counts)]


def bin_label(low, high):
    if low == -math.inf:
        return f"< {high:g}"
    if high == math.inf:
        return f">= {low:g}"
    return f"[{low:g}, {high:g})"


def groups(rows):
    """{(source, arc class, edge, corner): rows}, in report order."""
    found = {}
    for row in rows:
        found.setdefault((row["source"], row["arc_class"], row["edge"], row["corner"]), []).append(row)
    return dict(sorted(found.items(), key=lambda item: _order(*item[0])))


def _order(source, arc_class, edge, corner):
    rank = lambda value, order: (order.index(value) if value in order else len(order), value)
    return rank(source, SOURCE_ORDER), rank(arc_class, CLASS_ORDER), rank(edge, EDGES), corner


def _short(name):
    return name.replace(PREFIX, "")


def text_histogram(errors, edges=EDGES_PCT):
    bins = histogram(errors, edges)
    largest = max(count for _, _, count in bins)
    per_mark = max(1, math.ceil(largest / BAR))
    labels = [bin_label(low, high) for low, high, _ in bins]
    width = max(len(label) for label in labels + ["bin (%)"])
    lines = [f"{'bin (%)':<{width}}  points" + (f"  (# = {per_mark} points)" if per_mark > 1 else "")]
    for label, (_, _, count) in zip(labels, bins):
        lines.append(f"{label:<{width}}  {count:6d}  {'#' * math.ceil(count / per_mark)}".rstrip())
    return lines


def markdown(rows, run_id, files, left_out=(), edges=EDGES_PCT, image=None):
    """reports/accuracy.md: a summary table and a text histogram per source, arc class, edge and corner.

    left_out is [(what, points or None, reason)] of compared figures that the histograms leave out.
    """
    if not rows:
        raise AccuracyError("no errors to report")
    by_group = groups(rows)
    spread = sum(row["spread"] for row in rows)
    lines = [f"# Accuracy of run {run_id}", "",
             f"Generated from {', '.join(f'`{file}`' for file in files)}. Every error is signed, "
             "(table - reference) / |reference| in percent, so a positive error is a table entry above its "
             "reference. Signoff's rows take ngspice at the same table point as the reference, at grid points, "
             "between points and bends alike. The kit's rows take the kit's own table entry at the same index.", "",
             "In every histogram the end bins are open, and a value that lies exactly on a bin edge is counted in "
             "the bin above it."]
    if spread:
        lines[-1] += (f" For {spread} signoff points ngspice gave a range over side states, and the error is taken "
                      "against the end farther from the table.")

    # summary
    lines += ["", "| source | class | edge | corner | points | median | worst | worst point |",
              "|---|---|---|---|---|---|---|---|"]
    for (source, arc_class, edge, corner), mine in by_group.items():
        errors = [row["error_pct"] for row in mine]
        worst = max(mine, key=lambda row: abs(row["error_pct"]))
        lines.append(f"| {source} | {arc_class} | {edge} | {corner} | {len(mine)} | "
                     f"{statistics.median(errors):+.2f}% | {worst['error_pct']:+.2f}% | {_short(worst['name'])} |")
    if image:
        lines += ["", f"![Signed error histograms of run {run_id}]({image})"]

    # histograms
    lines += ["", "## Histograms"]
    for (source, arc_class, edge, corner), mine in by_group.items():
        errors = [row["error_pct"] for row in mine]
        worst = max(errors, key=abs)
        lines += ["", f"### {arc_class}, {edge}, {corner} ({source})", "",
                  f"{len(errors)} points, median {statistics.median(errors):+.2f}%, worst {worst:+.2f}%.", "",
                  "```text"] + text_histogram(errors, edges) + ["```"]

    # what the histograms leave out
    if left_out:
        lines += ["", "## Not in the histograms", "", "| figures | points | reason |", "|---|---|---|"]
        for what, count, reason in left_out:
            lines.append(f"| {what} | {'not kept' if count is None else count} | {reason} |")
    return "\n".join(lines) + "\n"


def plot(rows, path, run_id, edges=EDGES_PCT):
    """PNG with one panel per arc class and corner; each source and edge is a bar series of shares of its points."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    if not rows:
        raise AccuracyError("no errors to plot")
    by_group = groups(rows)
    classes = sorted({key[1] for key in by_group}, key=lambda name: _order("", name, "", "")[1])
    corners = sorted({key[3] for key in by_group})
    figure = Figure(figsize=(4.8 * len(corners), 3.6 * len(classes)))
    FigureCanvasAgg(figure)
    positions = np.arange(len(edges) + 1)
    labels = [bin_label(low, high) for low, high, _ in histogram([], edges)]

    for row_number, arc_class in enumerate(classes):
        for column, corner in enumerate(corners):
            axes = figure.add_subplot(len(classes), len(corners), row_number * len(corners) + column + 1)
            series = [(key, mine) for key, mine in by_group.items() if key[1] == arc_class and key[3] == corner]
            width = 0.8 / max(len(series), 1)
            for number, ((source, _, edge, _), mine) in enumerate(series):
                counts = np.array([count for _, _, count in histogram([row["error_pct"] for row in mine], edges)])
                axes.bar(positions - 0.4 + width * (number + 0.5), 100 * counts / len(mine), width,
                         label=f"{edge}, {AGAINST.get(source, source)} ({len(mine)})")
            if series:
                axes.legend(fontsize=7)
            else:
                axes.text(0.5, 0.5, "nothing compared", ha="center", va="center", transform=axes.transAxes)
            axes.set_xticks(positions)
            axes.set_xticklabels(labels, rotation=60, fontsize=7)
            axes.set_xlabel("signed error (%)")
            axes.set_ylabel("share of points (%)")
            axes.set_title(f"{arc_class}, {corner}", fontsize=10)

    figure.suptitle(f"Signed error per arc class and corner, run {run_id}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    return path


# the whole report

def main_markdown(root=".", stages=None, folder=None, stage_source=None):
    """Writes accuracy.md and accuracy.png of the last run into folder (default reports/); returns the Markdown.

    stages is the chain's list of stage errors, if any.
    """
    root = Path(root)
    folder = root / "reports" if folder is None else Path(folder)
    summary = load_json(root / SUMMARY)
    if "run" not in summary or "corners" not in summary:
        raise AccuracyError(f"{root / SUMMARY} lacks its run or corners")
    run_id = summary["run"]

    # signoff against ngspice, on this run's libraries
    report = load_json(root / SIGNOFF)
    same_libraries(report, summary, root, str(SIGNOFF))
    rows, text_only = signoff_rows(report, str(SIGNOFF))
    files = [str(SUMMARY), str(SIGNOFF)]

    # our tables against the kit's
    for path in reference_files(report, root / MODELS, str(SIGNOFF)):
        rows += read_reference(path)
        files.append(str(path.relative_to(root)))
    check_kit_median(report, rows, str(SIGNOFF))

    if stages:
        rows += stage_rows(stages)
        if stage_source:
            files.append(stage_source)

    left_out = [(f"signoff {kind}", count, "signoff states these in words only, with no table_ps or ngspice_ps")
                for kind, count in sorted(text_only.items())]
    dropped = {}
    rows += centre_rows(summary, str(SUMMARY), dropped)
    left_out += [(f"between-point checks of {table}", count,
                  "its cell is left out of the library (reports/grids.md, reports/latch.md)")
                 for table, count in sorted(dropped.items())]
    left_out += [(f"between-point checks of {table}", count, "each centre is a band of the error over the "
                  "constraint's bound, decided by runs about the reading, not a number (reports/latch.md)")
                 for table, count in sorted(constraint_centres(summary, str(SUMMARY)).items())]
    rows += unseen_rows(summary, str(SUMMARY))
    read = fit_read_centres(summary)
    if read:
        left_out.append((f"between-point checks of the {len(read)} filled tables", sum(read.values()),
                         "their centres were read from the fit, not run (reports/fit.md); signoff's arcs check "
                         "runs its own between points"))
    left_out += [("second simulation", None,
                  "its rows are not kept; reports/second.md gives the worst of each corner and figure")]

    folder.mkdir(parents=True, exist_ok=True)
    plot(rows, folder / "accuracy.png", run_id)
    text = markdown(rows, run_id, files, left_out)
    drawn = os.path.relpath(folder / "accuracy.png", root)
    text = text.rstrip("\n") + f"\n\nThe same histograms are drawn in `{drawn}`, which is not committed.\n"
    (folder / "accuracy.md").write_text(text)
    return text
