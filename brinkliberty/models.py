"""A kit's model section cut down to the statements that a set of cell netlists reaches.

ngspice reads every statement of every file that a section of sky130.lib.spice includes, about 2.5 MB for the
typical section, and spends most of half a second of each run doing so, while a cell of the sky130_fd_sc_hd kit
uses two or three devices of it. The cut keeps, in their order, every .option and every statement it cannot
classify, and of the .param, .subckt and .model statements those that a name in the netlists reaches, directly
or through the statements kept. Inside a kept device subcircuit whose transistor takes its length and width
straight from the subcircuit's parameters, it keeps the binned models whose length and width ranges hold some
instance of that device in the netlists, each range widened by BIN_MARGIN either way, so that the bin ngspice
picks is always kept; a device with no such bin fails. What is dropped cannot be read by the run: ngspice
fails on a name that is not defined, and a name defined twice keeps all its definitions. tests/test_models.py
runs decks on the whole section and on the cut and compares their printed figures.
"""
import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path


class ModelError(Exception):
    pass


# a bin's length and width range, widened by this share at each end, must hold the instance's
BIN_MARGIN = 1e-6
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
INSTANCE = re.compile(r"^x\S*\s.*?\s(sky130_fd_pr__\S+)\s(.*)$", re.I)
BIN = re.compile(r"^(\S+)\.(\d+)$")


@dataclass
class Statement:
    kind: str                   # "param", "subckt", "model", "option" or "other"
    names: list                 # names it defines, lower case
    lines: list                 # its text as read, with its continuation lines
    body: list = field(default_factory=list)   # a subckt's statements between its header and .ends
    source: str = ""

    def text(self):
        return "\n".join(self.lines)


def _logical(path):
    """[[a statement's first line and its continuation lines]] of a file, comment lines left out."""
    found = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise ModelError(f"{path}: a continuation line opens the file")
            found[-1].append(line)
        else:
            found.append([line])
    return found


def _param_names(text):
    # the names a .param line assigns: expressions in braces or quotes are set aside first
    bare = re.sub(r"\{[^}]*\}|'[^']*'", " ", text)
    names = re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=", bare.split(None, 1)[1] if len(bare.split(None, 1)) > 1 else "")
    if not names:
        raise ModelError(f"a .param statement assigns nothing: {text[:80]!r}")
    return [name.lower() for name in names]


def read(path, depth=0):
    """Every statement of a model file, with the files it includes read in their place."""
    if depth > 20:
        raise ModelError(f"{path}: includes nest more than 20 deep")
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"model file {path} is missing")
    statements, open_subckt = [], None
    for lines in _logical(path):
        text = " ".join(line.strip().lstrip("+") for line in lines)
        word = text.split()[0].lower()
        if word == ".include":
            name = text.split(None, 1)[1].strip().strip("'\"")
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            included = read(target, depth + 1)
            (open_subckt.body if open_subckt else statements).extend(included)
            continue
        if word == ".lib":
            raise ModelError(f"{path}: a .lib statement is not read by the cut: {text[:80]!r}")
        if word == ".subckt":
            if open_subckt:
                raise ModelError(f"{path}: a .subckt inside .subckt {open_subckt.names[0]}")
            open_subckt = Statement("subckt", [text.split()[1].lower()], lines, source=str(path))
            statements.append(open_subckt)
            continue
        if word == ".ends":
            if not open_subckt:
                raise ModelError(f"{path}: .ends with no .subckt open")
            open_subckt.body.append(Statement("ends", [], lines, source=str(path)))
            open_subckt = None
            continue
        if word == ".model":
            made = Statement("model", [text.split()[1].lower()], lines, source=str(path))
        elif word == ".param":
            made = Statement("param", _param_names(text), lines, source=str(path))
        elif word in (".option", ".options"):
            made = Statement("option", [], lines, source=str(path))
        else:
            made = Statement("other", [], lines, source=str(path))
        (open_subckt.body if open_subckt else statements).append(made)
    if open_subckt:
        raise ModelError(f"{path}: .subckt {open_subckt.names[0]} has no .ends")
    return statements


def instances(netlists):
    """{device: {(w, l, nf)}} of the sky130_fd_pr devices that the netlists' instance lines use, in microns."""
    found = {}
    for netlist in netlists:
        for line in netlist.splitlines():
            match = INSTANCE.match(line.strip())
            if not match:
                continue
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match.group(2)))
            try:
                size = (float(values["w"]), float(values["l"]), float(values.get("nf", 1)))
            except (KeyError, ValueError):
                size = None
            found.setdefault(match.group(1).lower(), set()).add(size)
    if not found:
        raise ModelError("the netlists instantiate no sky130_fd_pr device")
    return found


def _tokens(text):
    return {token.lower() for token in NAME.findall(text)}


def _model_base(name):
    match = BIN.match(name)
    return match.group(1) if match else name


def _bin_range(statement):
    text = statement.text().lower()
    found = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        match = re.search(rf"\b{key}\s*=\s*([-+0-9.e]+)", text)
        if not match:
            return None
        found[key] = float(match.group(1))
    return found


def _holds(limits, width, length):
    low, high = 1 - BIN_MARGIN, 1 + BIN_MARGIN
    return (limits["lmin"] * low <= length <= limits["lmax"] * high and
            limits["wmin"] * low <= width <= limits["wmax"] * high)


def _pruned_body(subckt, sizes, scale):
    """The subckt's body with the binned models that no instance size falls in left out, or the whole body when
    its transistor does not take l and w straight from the subckt's parameters or a size is unknown."""
    body = subckt.body
    straight = any(re.search(r"\bl\s*=\s*\{l\}", s.text(), re.I) and re.search(r"\bw\s*=\s*\{w\}", s.text(), re.I)
                   for s in body if s.kind == "other" and s.text().lower().startswith("m"))
    if not straight or scale is None or None in sizes:
        return body
    kept, bins = [], 0
    for statement in body:
        limits = _bin_range(statement) if statement.kind == "model" and BIN.match(statement.names[0]) else None
        if limits is None:
            kept.append(statement)
            continue
        if any(_holds(limits, width * scale / divisor, length * scale)
               for width, length, nf in sizes for divisor in {1.0, nf}):
            kept.append(statement)
            bins += 1
    if not bins:
        raise ModelError(f"no bin of {subckt.names[0]} holds its instances {sorted(sizes)}")
    return kept


def _scale(statements):
    """The .option scale of the section, in metres a unit, or None when it sets none."""
    scale = None
    for statement in statements:
        if statement.kind == "option":
            match = re.search(r"\bscale\s*=\s*([0-9.]+)\s*(u|n|m)?\b", statement.text(), re.I)
            if match:
                value = float(match.group(1)) * {"u": 1e-6, "n": 1e-9, "m": 1e-3, None: 1.0}[
                    match.group(2) and match.group(2).lower()]
                if scale is not None and value != scale:
                    raise ModelError(f"the section sets two scales, {scale} and {value}")
                scale = value
    return scale


def cut(statements, netlists):
    """The statements that the netlists reach, in their order, with the bins of their devices pruned."""
    used = instances(netlists)
    wanted = set(used)
    for netlist in netlists:
        wanted |= _tokens(netlist)
    keep = [statement.kind in ("option", "other") for statement in statements]
    for number, statement in enumerate(statements):
        if keep[number]:
            wanted |= _tokens(statement.text())
    changed = True
    while changed:
        changed = False
        for number, statement in enumerate(statements):
            if keep[number]:
                continue
            names = statement.names
            if statement.kind == "model":
                names = names + [_model_base(names[0])]
            if any(name in wanted for name in names):
                keep[number] = True
                wanted |= _tokens(statement.text())
                for inner in statement.body:
                    wanted |= _tokens(inner.text())
                changed = True
    missing = sorted(device for device in used
                     if not any(keep[n] and s.kind == "subckt" and device in s.names for n, s in enumerate(statements)))
    if missing:
        raise ModelError(f"the section defines no subcircuit for {', '.join(missing)}")
    scale = _scale(statements)
    kept = []
    for number, statement in enumerate(statements):
        if not keep[number]:
            continue
        if statement.kind == "subckt" and statement.names[0] in used:
            statement = Statement("subckt", statement.names, statement.lines,
                                  _pruned_body(statement, used[statement.names[0]], scale), statement.source)
        kept.append(statement)
    return kept


def write(head, statements, path, sources):
    """Writes the cut as one file: the section's own .param lines, then the kept statements."""
    lines = ["* Generated by brinkliberty.models from " + ", ".join(sources) + ": the statements that the cells'",
             "* netlists reach, with the bins their instances fall in; do not edit"]
    lines += head
    for statement in statements:
        lines += statement.lines
        for inner in statement.body:
            lines += inner.lines
    text = "\n".join(lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        temporary = path.with_suffix(".tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return path


def digest(section, netlists):
    return hashlib.sha256("\n".join([section] + sorted(netlists)).encode()).hexdigest()[:16]
