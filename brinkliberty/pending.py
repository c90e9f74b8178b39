"""The open-items list: no row may name an accuracy gate, and whatever a run left out must have a row."""
import re
from pathlib import Path

# an accuracy gate fails CI when missed, so it may never stand as an open item
GATES = {
    "kit median": (r"kit[\s_-]*median", r"median[\s_-]+(error[\s_-]+)?against[\s_-]+the[\s_-]+kit", r"^[^:\s]+:reference(:|$)"),
    "unseen points": (r"unseen[\s_-]*points?",),
    "timed paths": (r"timed[\s_-]*paths?",),
    "chain Monte Carlo": (r"chain[\s_-]*monte[\s_-]*carlo", r"chain[\s_-]*mc\b"),
}


class PendingError(Exception):
    pass


def read(path):
    """[(key, reason)] of a pending file; a row without a reason of three words or more is garbled."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"the open-items list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        reason = parts[1].strip() if len(parts) > 1 else ""
        if ":" not in parts[0] or len(reason.split()) < 3:
            raise PendingError(f"{path}:{number}: a row is KEY then its reason in three words or more: {line.strip()!r}")
        rows.append((parts[0], reason))
    return rows


def gates_named(rows):
    """[(key, gate)] for every row whose key or reason names an accuracy gate."""
    found = []
    for key, reason in rows:
        for gate, patterns in GATES.items():
            if any(re.search(pattern, key, re.I) or re.search(pattern, reason, re.I) for pattern in patterns):
                found.append((key, gate))
    return found


def left_out_items(summary, name="brinkliberty"):
    """The keys that a run's left-out cells and arcs need on the list."""
    needed = []
    for corner, data in summary["corners"].items():
        if "failed" in data:
            needed.append((f"{name}:liberty:{corner}/present", data["failed"]))
            continue
        for cell, found in data["cells"].items():
            if found["failures"]:
                needed.append((f"{name}:liberty:{cell}/{corner}/present", found["failures"][0]))
            for table, why in found.get("left_out_power", {}).items():
                needed.append((f"second:{corner}/{cell}/{table}_power", why))
            for kind, why in found.get("left_out_constraints", {}).items():
                needed.append((f"constraint:{cell}/{corner}/{kind}", why))
            # a table that a fitted run could not fill was run whole, and stands on the list by name
            for table, data_table in found.get("tables", {}).items():
                record = data_table.get("fit")
                if record and not record["filled"]:
                    needed.append((f"fit:{cell}/{corner}/{table}", f"not filled: {record['reason']}"))
    return needed


def unlisted(needed, rows):
    keys = {key for key, _ in rows}
    return [(key, why) for key, why in needed if key not in keys]


# rows of these kinds are written for what a run left out or could not fill, so a row that a run no longer needs
# must go; a run leaves out no single arc now, so any arc row is stale
RUN_KINDS = ("arc:", "second:", "constraint:", "fit:")


def stale(needed, rows):
    """Keys of rows for left-out arcs and second-simulation misses that the run did not leave out."""
    wanted = {key for key, _ in needed}
    return [key for key, _ in rows if key.startswith(RUN_KINDS) and key not in wanted]
