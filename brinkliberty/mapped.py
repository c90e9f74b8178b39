"""The worst paths of a design that Yosys maps onto our libraries, timed in OpenSTA and simulated at transistor level.

Each corner's library gets its own mapping. OpenSTA gives the worst paths, one an endpoint, from a rising and from a
falling input port, with every input driven at the middle of the slew index and every output port at a fixed load.
Each path then runs as one ngspice transient of the whole netlist on the extracted cells, its launching input driven
by the library's driver waveform and the other inputs held at levels, found from the cells' logic, for which the
path propagates.
"""
import dataclasses
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, fanout, limits, netlist, simulation, timedpath, tools, waveform
from .chain import Chain, ChainError, Stage, View, read_transient, stage_window
from .jobs import Job
from .kit import KitError
from .shape import ShapeError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "mapped.tcl"
DONE = "mapped paths done"
HEADINGS = ("Startpoint:", "Endpoint:", "Path Group:", "Path Type:")
NS, PF = 1e-9, 1e-12
NUMBER = timedpath.NUMBER
POINT = re.compile(rf"((?:{NUMBER}\s+){{3,4}})([\^v])\s+(\S+) \((\S+)\)")
EXTERNAL = re.compile(rf"{NUMBER}\s+{NUMBER}\s+[\^v]\s+input external delay")


class MappedError(Exception):
    pass


@dataclass
class MappedPath:
    edge: str               # at the launching input port
    start: str              # input port, as OpenSTA names it
    end: str                # output port
    stages: list            # timedpath.Stage, one a cell
    delay: float            # s, OpenSTA's arrival at the endpoint
    cells: list             # cell type of each stage
    corner: str = ""
    slew: float = 0.0       # s, at the launching input
    vector: dict = None     # {input port: level} of the held inputs; None for a false path
    steady: bool = False    # every other input of the path's cells holds its level
    timed: View = None
    reference: View = None
    error: dict = None
    doublings: int = 0
    job: str = ""

    @property
    def name(self):
        return f"{self.start} to {self.end}"


@dataclass
class Study:
    run: str
    design: str
    load: float
    count: int
    paths: list = field(default_factory=list)
    cells: dict = field(default_factory=dict)       # corner: cell types of its mapping
    counts: dict = field(default_factory=dict)


# the mapped netlist

def net_name(bit):
    """A deck node for a bit: ngspice reads brackets in a vector name as an index, so a[3] becomes a_3."""
    return re.sub(r"\[(\d+)\]$", r"_\1", bit)


def read_mapped(path, kit):
    """(design, {port as OpenSTA names it: net}) of the structural Verilog that Yosys writes, one net a bit."""
    path = Path(path)
    if not path.is_file():
        raise MappedError(f"the mapped netlist {path} is missing")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.sub(r"//[^\n]*", "", text), re.S)
    if len(modules) != 1:
        raise MappedError(f"{path}: expected one module, found {len(modules)}")
    top, header, body = modules[0]

    # declarations, a bus bit by bit
    declared, instances = {"input": {}, "output": {}, "wire": {}}, []
    for statement in filter(None, (part.strip() for part in body.split(";"))):
        declaration = re.fullmatch(r"(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s*)?([A-Za-z_]\w*)", statement)
        if declaration:
            kind, high, low, name = declaration.groups()
            if high is None:
                bits = [name]
            else:
                step = -1 if int(high) >= int(low) else 1
                bits = [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]
            declared[kind][name] = bits
            continue
        instance = re.fullmatch(r"([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)", statement, re.S)
        if not instance:
            raise MappedError(f"{path}: unread statement {statement!r}")
        instances.append(instance.groups())
    ports = [port.strip() for port in header.split(",") if port.strip()]
    if sorted(ports) != sorted([*declared["input"], *declared["output"]]):
        raise MappedError(f"{path}: the port list and the input and output declarations differ")

    # one net a bit, the ports' own wire declarations left out
    kinds = {kind: [bit for name, bits in declared[kind].items() for bit in bits] for kind in ("input", "output")}
    kinds["wire"] = [bit for name, bits in declared["wire"].items() if name not in ports for bit in bits]
    bits = [bit for kind in ("input", "output", "wire") for bit in kinds[kind]]
    nets = {bit: net_name(bit) for bit in bits}
    if len(set(nets.values())) != len(nets):
        raise MappedError(f"{path}: two bits share a deck node name")

    design = netlist.Design(name=top, inputs=[nets[bit] for bit in kinds["input"]],
                            outputs=[nets[bit] for bit in kinds["output"]], wires=[nets[bit] for bit in kinds["wire"]],
                            instances=[], source=str(path))
    for cell, name, connections in instances:
        found = re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections)
        if not found or len(found) != connections.count("."):
            raise MappedError(f"{path}: unread connections of {name}")
        pins = {}
        for pin, bit in found:
            constant = re.fullmatch(r"1'[bh]([01])", bit)
            if constant:
                pins[pin] = int(constant.group(1))
            elif bit in nets:
                pins[pin] = nets[bit]
            else:
                raise MappedError(f"{path}: {name}.{pin} is on {bit!r}, which is no declared bit")
        design.instances.append(netlist.Instance(name=name, cell=cell, pins=pins))
    try:
        design.directions = {cell: kit.pin_directions(cell) for cell in {instance.cell for instance in design.instances}}
    except KitError as error:
        raise MappedError(f"{path}: {error}") from error
    return design, {bit: nets[bit] for bit in kinds["input"] + kinds["output"]}


# OpenSTA

def timed_paths(liberty, verilog, top, design, ports, slew, load, count, folder):
    """The worst paths, one an endpoint, from a rising and from a falling input port, in that order of edges."""
    environment = timedpath._files(liberty, verilog, top)
    environment.update(INPUT_SLEW_NS=repr(slew / NS), OUTPUT_LOAD_PF=repr(load / PF), PATH_COUNT=str(count))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output = timedpath._session(SCRIPT, environment, [DONE], ["units", *waveform.EDGES], log=folder / "sta.log")
    except timedpath.TimedPathError as error:
        raise MappedError(str(error)) from error

    found = []
    for edge in waveform.EDGES:
        where = f"OpenSTA on {verilog}, {edge} input"
        paths = read_paths(output.sections[edge], design, ports, edge, where)
        ends = [path.end for path in paths]
        wanted = min(count, len(design.outputs))
        if len(paths) != wanted or len(set(ends)) != len(ends):
            raise MappedError(f"{where}: {len(paths)} paths to {ends}, not {wanted} to distinct endpoints")
        found += paths
    return found


def read_paths(lines, design, ports, edge, where):
    """The paths of one report_checks section, a block from each Startpoint line."""
    blocks = []
    for raw in lines:
        line = raw.strip()
        if line.startswith("Startpoint:"):
            blocks.append([])
        if not line:
            continue
        if line == "No paths found.":
            raise MappedError(f"{where}: OpenSTA found no path")
        if not blocks:
            raise MappedError(f"{where}: {line!r} before any Startpoint")
        blocks[-1].append(line)
    if not blocks:
        raise MappedError(f"{where}: the report holds no path")
    return [read_path(block, design, ports, edge, where) for block in blocks]


def read_path(lines, design, ports, edge, where):
    """One path of a report, checked against the design: from an input port through cells to an output port."""
    heading, points, arrival, header = {}, [], None, False
    for line in lines:
        words = line.split()
        label = next((key for key in HEADINGS if line.startswith(key)), None)
        point = POINT.fullmatch(line)
        if label and label not in heading:
            heading[label] = line[len(label):].strip()
        elif line == "(Path is unconstrained)" or re.fullmatch(r"-+", line) or EXTERNAL.fullmatch(line):
            continue
        elif words == ["Cap", "Slew", "Delay", "Time", "Description"] and not header:
            header = True
        elif point:
            values = [float(value) for value in point.group(1).split()]
            capacitance = values[0] * PF if len(values) == 4 else None
            slew, delay, time = (value * NS for value in values[-3:])
            points.append((point.group(3), point.group(4), timedpath.MARKS[point.group(2)], capacitance, slew, delay,
                           time))
        elif len(words) == 4 and words[1:] == ["data", "arrival", "time"] and re.fullmatch(NUMBER, words[0]) \
                and arrival is None:
            arrival = float(words[0]) * NS
        else:
            raise MappedError(f"{where}: unparsed line of the path report: {line!r}")
    if set(heading) != set(HEADINGS) or not header or arrival is None:
        raise MappedError(f"{where}: a path report lacks its headings, its column header or its arrival time")

    # headings and ends
    start, end = heading["Startpoint:"].removesuffix(" (input port)"), heading["Endpoint:"].removesuffix(" (output port)")
    if start == heading["Startpoint:"] or end == heading["Endpoint:"] or start not in ports or end not in ports:
        raise MappedError(f"{where}: the path from {heading['Startpoint:']} to {heading['Endpoint:']} does not run "
                          "from an input port to an output port of the design")
    if heading["Path Group:"] != "unconstrained" or heading["Path Type:"] != "max":
        raise MappedError(f"{where}: a path of group {heading['Path Group:']} and type {heading['Path Type:']}")
    if len(points) < 4 or len(points) % 2 or points[0][:2] != (start, "in") or points[-1][:2] != (end, "out"):
        raise MappedError(f"{where}: the path to {end} does not run from port {start} through cells to port {end}")
    if points[0][2] != edge or points[-1][6] != arrival:
        raise MappedError(f"{where}: the path to {end} starts with a {points[0][2]}, or ends off its arrival time")

    # a stage a cell, each on the net the last one drives
    stages, cells, net = [], [], ports[start]
    for at_input, at_output in zip(points[1:-1:2], points[2:-1:2]):
        (instance_name, pin_in), (other, pin_out) = at_input[0].split("/", 1), at_output[0].split("/", 1)
        try:
            instance = design.instance(instance_name)
        except netlist.NetlistError as error:
            raise MappedError(f"{where}: {error}") from error
        inputs, outputs = design.directions[instance.cell]
        if other != instance_name or at_input[1] != instance.cell or pin_in not in inputs or pin_out not in outputs \
                or instance.pins.get(pin_in) != net or at_output[3] is None:
            raise MappedError(f"{where}: the stage {at_input[0]} to {at_output[0]} is no arc of the design from net "
                              f"{net}")
        net = instance.pins[pin_out]
        cells.append(instance.cell)
        stages.append(timedpath.Stage(instance=instance_name, input_pin=pin_in, output_pin=pin_out, net=net,
                                      delay=at_output[6] - at_input[6], cell_delay=at_output[5], slew=at_output[4],
                                      edge=at_output[2], capacitance=at_output[3]))
    if net != ports[end]:
        raise MappedError(f"{where}: the path's last cell drives {net}, not the port {end}")
    return MappedPath(edge=edge, start=start, end=end, stages=stages, delay=arrival - points[0][6], cells=cells)


# sensitisation

def settle(design, cells, levels):
    """{net: 0 or 1} of every net, from the levels of the input ports, by the cells' functions."""
    values, left = dict(levels), list(design.instances)
    while left:
        waiting = []
        for instance in left:
            cell = cells[instance.cell]
            if cell.latch:
                raise MappedError(f"{instance.name}: {cell.name} is a latch, and a mapped design must be combinational")
            state = {}
            for pin in cell.inputs:
                net = instance.pins.get(pin)
                if net is None:
                    raise MappedError(f"{instance.name}.{pin} is not connected")
                state[pin] = net if net in (0, 1) else values.get(net)
            if None in state.values():
                waiting.append(instance)
                continue
            for out in cell.outputs:
                if isinstance(instance.pins.get(out), str):
                    try:
                        values[instance.pins[out]] = arcs.evaluate(cell.functions[out], state)
                    except arcs.FunctionError as error:
                        raise MappedError(f"{instance.name}: {error}") from error
        if len(waiting) == len(left):
            raise MappedError(f"{design.source}: the inputs of {', '.join(i.name for i in waiting)} are undriven or "
                              "in a loop")
        left = waiting
    return values


def sensitise(design, cells, path, ports):
    """(held levels {input port: level}, side inputs steady) of the first vector that makes the path propagate, or
    (None, False) where none does: a false path.

    With only the launching input toggling, every net of the path must toggle in the path's sense. A vector that
    also holds every other input of the path's cells steady is preferred, because then no other route can set the
    path's edges.
    """
    start = ports[path.start]
    held = [net for net in design.inputs if net != start]
    names = {net: port for port, net in ports.items()}
    nets = [start] + [stage.net for stage in path.stages]
    first = [0 if edge == "rise" else 1 for edge in [path.edge] + [stage.edge for stage in path.stages]]
    toggling = None
    for levels in itertools.product((0, 1), repeat=len(held)):
        vector = dict(zip(held, levels))
        before = settle(design, cells, {**vector, start: first[0]})
        after = settle(design, cells, {**vector, start: 1 - first[0]})
        if any(before[net] != level or after[net] != 1 - level for net, level in zip(nets, first)):
            continue
        found = {names[net]: level for net, level in vector.items()}
        if steady(design, cells, path, before, after):
            return found, True
        toggling = toggling or found
    return toggling, False


def steady(design, cells, path, before, after):
    for stage in path.stages:
        instance = design.instance(stage.instance)
        for pin in cells[instance.cell].inputs:
            net = instance.pins[pin]
            if pin != stage.input_pin and isinstance(net, str) and before[net] != after[net]:
                return False
    return True


# transistor level

class PathDeck(Chain):
    """The mapped netlist with its held inputs tied to the rails, seen as a chain along one path.

    The chain's deck, window check and view read only what is set here, so the whole netlist runs in the chain's
    deck, the launching input as its input and the fixed load as a capacitor on every output port.
    """

    def __init__(self, kit, cells, design, path, ports, load):
        self.kit, self.cells, self.label = kit, cells, ""
        tied = {ports[port]: level for port, level in path.vector.items()}
        self.design = dataclasses.replace(design, instances=[
            netlist.Instance(instance.name, instance.cell, {pin: tied.get(net, net) for pin, net in instance.pins.items()})
            for instance in design.instances])
        self.wire = {net: load for net in design.outputs}
        self.nets = [ports[path.start]] + [stage.net for stage in path.stages]
        edges = [path.edge] + [stage.edge for stage in path.stages]
        self.stages = []
        for number, stage in enumerate(path.stages, 1):
            sense = "positive_unate" if edges[number] == edges[number - 1] else "negative_unate"
            self.stages.append(Stage(number, stage.instance, design.instance(stage.instance).cell, stage.input_pin,
                                     stage.output_pin, self.nets[number - 1], stage.net, sense, {}))


def transistor_level(runner, gmin, tasks):
    """{key: Transient} for tasks of (key, PathDeck, corner, edge, slew, stop, drivers), all in one batch.

    A window in which a path net has not made its last share doubles, at most WINDOW_DOUBLINGS times; a failed run
    fails the study.
    """
    found, pending = {}, {task[0]: list(task[1:]) for task in tasks}
    for attempt in range(limits.WINDOW_DOUBLINGS + 1):
        jobs = []
        for key, (deck, corner, edge, slew, stop, drivers) in pending.items():
            text = deck.transistor_deck(corner, gmin, edge, slew, stop, drivers=drivers)
            jobs.append((key, Job(f"mapped-{key}.try{attempt}", "mapped", "mapped", corner.name, text, ["chain"])))
        runner.run([job for _, job in jobs])
        for key, job in jobs:
            deck, corner, edge, slew, stop, drivers = pending[key]
            if job.status != "done":
                raise MappedError(f"{job.name}: {'; '.join(job.errors[:2]) or job.status}")
            folder = runner.folder / (job.name + (".retry" if job.retried else ""))
            try:
                transient = read_transient(folder / "chain.dat", deck.nets, corner, edge, slew, stop)
                transient.edges, transient.doublings, transient.job = deck.edges(edge), attempt, job.name
                complete = deck.complete(transient)
            except ChainError as error:
                raise MappedError(f"{job.name}: {error}") from error
            if complete:
                transient.drivers = drivers
                found[key] = transient
                del pending[key]
            else:
                pending[key][4] = 2 * stop
        if not pending:
            return found
    raise MappedError(f"mapped: path nets never settled in {sorted(pending)} after {limits.WINDOW_DOUBLINGS} "
                      "doublings of the window")


def measured(deck, transient, corner):
    """The transistor-level view: each stage's delay between 50% crossings and its output slew."""
    try:
        return deck.transistor_view(transient, corner.thresholds, corner.derate)
    except (ShapeError, ChainError) as error:
        raise MappedError(f"{transient.job}: {error}") from error


# the study

def run_study(config, kit, runner, libraries, root="."):
    """The configuration's worst paths at each corner of libraries, in OpenSTA and at transistor level."""
    spec = config.mapped
    if spec is None:
        raise MappedError(f"{config.path} has no [mapped] table")
    study = Study(run=runner.run_id, design=spec.design, load=spec.load, count=spec.paths)
    corners = {corner.name: corner for corner in config.corners if corner.name in libraries}
    tasks, decks = [], {}
    for name, corner in corners.items():
        folder = runner.folder / "mapped" / name
        try:
            types = tools.mapped_cells(libraries[name], Path(root) / spec.design, spec.top, folder)
            cells = {cell: kit.cell(cell) for cell in sorted(types)}
        except (tools.ToolError, KitError) as error:
            raise MappedError(f"mapping {spec.design} at {name}: {error}") from error
        study.cells[name] = sorted(types)
        design, ports = read_mapped(folder / "mapped.v", kit)
        slew = fanout.middle_slew(libraries[name])
        drivers = simulation.driver_waveforms(corner, [slew])

        for number, path in enumerate(timed_paths(libraries[name], folder / "mapped.v", spec.top, design, ports,
                                                  slew, spec.load, spec.paths, folder), 1):
            path.corner, path.slew = name, slew
            path.timed = View("timed path", name, path.edge, [stage.delay for stage in path.stages],
                              [stage.slew for stage in path.stages])
            path.vector, path.steady = sensitise(design, cells, path, ports)
            study.paths.append(path)
            if path.vector is None:
                continue
            key = f"{name}-p{number}"
            decks[key] = (path, PathDeck(kit, cells, design, path, ports, spec.load), corner)
            tasks.append((key, decks[key][1], corner, path.edge, slew, stage_window(path, slew, drivers, path.edge),
                          drivers))

    transients = transistor_level(runner, config.gmin, tasks)
    for key, (path, deck, corner) in decks.items():
        transient = transients[key]
        path.reference = measured(deck, transient, corner)
        try:
            path.error = fanout.errors(path.timed, path.reference)
        except ShapeError as error:
            raise MappedError(f"{transient.job}: {error}") from error
        path.doublings, path.job = transient.doublings, transient.job
    study.counts = {"mapped_paths": sum(1 for job in runner.done if job.kind == "mapped")}
    return study


def worst_path(paths):
    """The simulated path whose path error is of largest magnitude; of two equal magnitudes, the positive."""
    simulated = [path for path in paths if path.error is not None]
    if not simulated:
        raise MappedError("no path was simulated, so none has an error")
    value = fanout.worst(path.error["path"] for path in simulated)
    return next(path for path in simulated if path.error["path"] == value)


def worst_by(paths):
    """{(corner, edge): worst path} of the simulated paths."""
    groups = {}
    for path in paths:
        if path.error is not None:
            groups.setdefault((path.corner, path.edge), []).append(path)
    return {key: worst_path(group) for key, group in sorted(groups.items())}


def problems(study):
    """The simulated paths over the whole-path bound."""
    return [f"mapped at {path.corner}, {path.edge} input: {path.name} is {path.error['path']:+.2f}% off, over the "
            f"path bound of {limits.PATH_BOUND_PCT:g}%" for path in study.paths
            if path.error is not None and abs(path.error["path"]) > limits.PATH_BOUND_PCT]


# reports

def _short(cell):
    return cell.removeprefix(fanout.PREFIX)


def _vector(path):
    if path.vector is None:
        return "none"
    return " ".join(f"{port}={level}" for port, level in path.vector.items())


def markdown(study, corners, sources):
    time = fanout._time
    bound = limits.PATH_BOUND_PCT
    lines = [f"# Worst paths of a mapped design (run {study.run})", "",
             f"Generated by `brinkliberty mapped`. Yosys maps `{study.design}` onto each corner's library, and OpenSTA "
             f"gives its {study.count} worst paths, one an endpoint, from a rising and from a falling input port, "
             "every input driven at the middle of the slew index and every output port loaded with "
             f"{study.load * 1e15:g} fF, with no wires. Each path is then one ngspice transient of the whole mapped "
             "netlist on the extracted cells, its launching input driven by the library's driver waveform at the same "
             "slew and the other inputs held at the first levels (in port order) for which every net of the path "
             "toggles in the path's sense. Levels that also hold the other inputs of the path's cells steady are "
             "preferred. Delays are taken between 50% crossings, and errors are signed, against the transistor "
             f"level. The whole-path bound is {bound:g}%. These paths took no part in the choice of the pin "
             "capacitances or the slew thresholds.", "",
             "Files read: " + ", ".join(f"`{source}`" for source in sources) + ".", "",
             "| corner | cells of the mapping |", "|---|---|"]
    lines += [f"| {name} | {', '.join(_short(cell) for cell in cells)} |" for name, cells in study.cells.items()]
    lines += ["", "| corner | input edge | paths | false paths | worst path error | worst path | worst stage delay "
              "error | worst stage slew error |", "|---|---|---|---|---|---|---|---|"]
    worst = worst_by(study.paths)
    for name in study.cells:
        for edge in waveform.EDGES:
            mine = [path for path in study.paths if (path.corner, path.edge) == (name, edge)]
            false = sum(1 for path in mine if path.vector is None)
            if (name, edge) not in worst:
                lines.append(f"| {name} | {edge} | {len(mine)} | {false} | - | - | - | - |")
                continue
            path = worst[(name, edge)]
            simulated = [entry for entry in mine if entry.error is not None]
            delay = fanout.worst(error for entry in simulated for error in entry.error["delays"])
            slew = fanout.worst(error for entry in simulated for error in entry.error["slews"])
            lines.append(f"| {name} | {edge} | {len(mine)} | {false} | {path.error['path']:+.2f}% | {path.name} | "
                         f"{delay:+.2f}% | {slew:+.2f}% |")
    if worst:
        path = worst_path(study.paths)
        lines += ["", f"The worst path error is {path.error['path']:+.2f}%, on {path.name} at {path.corner} with a "
                  f"{path.edge} input."]

    lines += ["", "## Paths", "", "| corner | edge | path | cells | held inputs | side inputs | transistor level | "
              "timed path | path error | window doublings |", "|---|---|---|---|---|---|---|---|---|---|"]
    for path in study.paths:
        vdd = corners[path.corner].vdd
        row = [path.corner, path.edge, path.name, str(len(path.stages)), _vector(path)]
        if path.vector is None:
            row += ["false path, no vector sensitises it", "-", time(path.delay, vdd), "-", "-"]
        else:
            row += ["steady" if path.steady else "some toggle", time(path.reference.path, vdd),
                    time(path.timed.path, vdd), f"{path.error['path']:+.2f}%", str(path.doublings)]
        lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## Stages", "", "| corner | edge | path | stage | cell | transistor level delay, slew | "
              "timed path delay, slew | delay error | slew error |", "|---|---|---|---|---|---|---|---|---|"]
    for path in study.paths:
        if path.error is None:
            continue
        vdd = corners[path.corner].vdd
        for number, stage in enumerate(path.stages):
            lines.append(f"| {path.corner} | {path.edge} | {path.name} | {stage.instance} ({stage.input_pin} to "
                         f"{stage.output_pin}, {stage.edge}) | {_short(path.cells[number])} | "
                         f"{time(path.reference.delays[number], vdd)}, {time(path.reference.slews[number], vdd)} | "
                         f"{time(path.timed.delays[number], vdd)}, {time(path.timed.slews[number], vdd)} | "
                         f"{path.error['delays'][number]:+.2f}% | {path.error['slews'][number]:+.2f}% |")
    lines += ["", f"Runs: {study.counts.get('mapped_paths', 0)} transistor-level transients.", ""]
    return "\n".join(lines)


def summary(study):
    return {"run": study.run, "design": study.design, "load_f": study.load, "count": study.count,
            "cells": study.cells, "counts": study.counts,
            "paths": [{"corner": path.corner, "edge": path.edge, "start": path.start, "end": path.end,
                       "slew_s": path.slew, "held": path.vector, "steady": path.steady, "doublings": path.doublings,
                       "job": path.job, "timed_path_s": path.delay,
                       "stages": [{"instance": stage.instance, "cell": cell, "input_pin": stage.input_pin,
                                   "output_pin": stage.output_pin, "net": stage.net, "edge": stage.edge,
                                   "capacitance_f": stage.capacitance, "timed_delay_s": stage.delay,
                                   "timed_slew_s": stage.slew}
                                  for stage, cell in zip(path.stages, path.cells)],
                       **({} if path.error is None else {
                           "reference_s": list(map(float, path.reference.delays)),
                           "reference_slews_s": list(map(float, path.reference.slews)),
                           "path_pct": path.error["path"], "delays_pct": path.error["delays"],
                           "slews_pct": path.error["slews"]})}
                      for path in study.paths]}
