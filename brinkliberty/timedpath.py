"""Times the path of a structural chain in OpenSTA with a lumped-capacitance SPEF, and writes and rereads its SDF.

Each OpenSTA session prints its reports between our own begin and end lines, and every line it prints is
either parsed or expected, so a warning, an error or an unknown line ends the run with TimedPathError.
"""
import math
import os
import re
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path
from time import strftime

import numpy as np

from brinkliberty import netlist, tools
from brinkliberty.kit import Kit, KitError
from brinkliberty.netlist import NetlistError
from brinkliberty.tools import ToolError

ROOT = Path(__file__).resolve().parent.parent
CHAIN_SCRIPT = ROOT / "sta" / "chain.tcl"
READ_SDF_SCRIPT = ROOT / "sta" / "read_sdf.tcl"
NET_SCRIPT = ROOT / "sta" / "net_capacitance.tcl"
EDGES = {"rise": "^", "fall": "v"}
MARKS = {mark: edge for edge, mark in EDGES.items()}
NS, PF, FF = 1e-9, 1e-12, 1e-15
NAME = re.compile(r"[A-Za-z_]\w*")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# SDF delays carry 6 decimals of a nanosecond; OpenSTA keeps delays as single floats
SDF_RELATIVE = 1e-6
SDF_ABSOLUTE = 1.5e-15
# the report's Delay column is the difference of two arrival times, each a single float in ns, so it moves by up to
# this many of their steps (0.25 ns at an arrival of 2 to 4 ms)
SDF_ARRIVAL_STEPS = 2


class TimedPathError(Exception):
    """An OpenSTA run on the chain that could not run, warned, failed or printed what we do not read."""


@dataclass
class Stage:
    instance: str
    input_pin: str
    output_pin: str
    net: str
    delay: float            # s, arrival at the output pin less arrival at the input pin
    cell_delay: float       # s, the report's Delay column for the cell arc
    slew: float             # s, at the output pin
    edge: str               # "rise" or "fall" at the output pin
    capacitance: float      # F, on the output net: pins and wire
    arrival: float = 0.0    # s, at the output pin


@dataclass
class TimedPath:
    edge: str               # at the input port
    input_slew: float       # s
    delay: float            # s, from port in to port out
    stages: list
    sdf: Path = None


@dataclass
class NetCapacitance:
    pins: float             # F
    wire: float             # F
    total: float            # F


# OpenSTA holds arrivals as single floats, so behind a slow first stage a fast stage's arrival difference
# keeps fewer digits than its cell_delay
_Point = namedtuple("_Point", "pin edge capacitance slew delay arrival")


@dataclass
class _Output:
    sections: dict = field(default_factory=dict)     # name: raw lines
    lines: list = field(default_factory=list)        # lines outside any section
    messages: list = field(default_factory=list)


# design and SPEF

def read_design(verilog, kit=None):
    """The structural Verilog with the pin directions of its cells from the kit."""
    try:
        design = netlist.read(verilog)
        kit = kit or Kit()
        cells = sorted({instance.cell for instance in design.instances})
        design.directions = {cell: kit.pin_directions(cell) for cell in cells}
    except (NetlistError, KitError) as error:
        raise TimedPathError(f"cannot read the design {verilog}: {error}") from error
    return design


def write_spef(design, wire_farads, path, design_name="chain"):
    """One D_NET a net, its wire capacitance lumped on the driver node.

    Every net driven by a cell must have a figure; an input port's net may have one.
    """
    nets = design.nets()
    unknown = sorted(set(wire_farads) - set(nets))
    if unknown:
        raise TimedPathError(f"{design.source}: wire capacitance given for nets the design does not have: {unknown}")
    try:
        driven = [net for net in nets if design.driver(net) is not None]
    except NetlistError as error:
        raise TimedPathError(str(error)) from error
    missing = [net for net in driven if net not in wire_farads]
    if missing:
        raise TimedPathError(f"{design.source}: no wire capacitance for nets {missing}")
    for net, farads in wire_farads.items():
        if not (isinstance(farads, (int, float)) and math.isfinite(farads) and farads >= 0):
            raise TimedPathError(f"wire capacitance of {net} is {farads!r}, not a finite figure of 0 F or more")
    names = set(nets) | {instance.name for instance in design.instances} | {design_name}
    odd = sorted(name for name in names if not NAME.fullmatch(name))
    if odd:
        raise TimedPathError(f"{design.source}: names that would need SPEF escapes: {odd}")

    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design_name}"', f'*DATE "{strftime("%a %b %d %H:%M:%S %Y")}"',
             '*VENDOR "brinkliberty"', '*PROGRAM "brinkliberty.timedpath"', '*VERSION "0.1.0"',
             '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{port} I" for port in design.inputs] + [f"{port} O" for port in design.outputs]

    for net in [net for net in nets if net in wire_farads]:
        driver = design.driver(net)
        if driver is None:
            source, connections = net, [f"*P {net} I"]
        else:
            source = f"{driver[0].name}:{driver[1]}"
            connections = [f"*I {source} O"]
        sinks = [f"{instance.name}:{pin}" for instance, pin in design.loads(net)]
        connections += [f"*I {sink} I" for sink in sinks]
        if net in design.outputs:
            sinks.append(net)
            connections.append(f"*P {net} O")

        # OpenSTA drops the parasitics of a net whose load nodes no resistor reaches, and then times it
        # with pin caps only, so each load hangs off the driver node on a zero-ohm resistor.
        capacitance = f"{wire_farads[net] / FF:.12g}"
        lines += ["", f"*D_NET {net} {capacitance}", "*CONN", *connections,
                  "*CAP", f"1 {source} {capacitance}", "*RES"]
        lines += [f"{number} {source} {sink} 0" for number, sink in enumerate(sinks, 1)]
        lines.append("*END")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# OpenSTA sessions

def timed_path(liberty, verilog, spef, input_slew_s, edge, folder, top="chain"):
    """The path from port in to port out for one input edge, and the chain's SDF written into folder.

    The SDF is read back in a fresh session, which must time the same cell delays.
    """
    slew_ns = _checked(edge, input_slew_s)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / f"{top}.sdf"
    sdf.unlink(missing_ok=True)
    environment = _files(liberty, verilog, top, SPEF_FILE=spef)
    environment.update(INPUT_EDGE=edge, INPUT_SLEW_NS=repr(slew_ns), SDF_FILE=str(sdf))

    output = _session(CHAIN_SCRIPT, environment, ["sdf written", "timed path done"], ["units", "annotation", "path"],
                      log=folder / f"{top}_timed_path.log")
    design = read_design(verilog)
    _check_annotation(output.sections["annotation"], design)
    path = _path(output, design, edge, input_slew_s)
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise TimedPathError(f"OpenSTA wrote no SDF {sdf}")
    path.sdf = sdf

    again = _read_back(liberty, verilog, sdf, input_slew_s, edge, folder, top, design)
    for first, second in zip(path.stages, again.stages):
        if first.edge != second.edge or not _close(first.cell_delay, second.cell_delay,
                                                   max(first.arrival, second.arrival)):
            raise TimedPathError(f"{sdf}: stage {first.instance} reads back as {second.edge} {second.cell_delay:.9e} s, "
                                 f"written as {first.edge} {first.cell_delay:.9e} s")
    return path


def read_sdf_back(liberty, verilog, sdf, input_slew_s, edge, folder, top="chain"):
    """The same path timed with the SDF's delays; every arc of the design must be annotated.

    No SPEF is read here, so the capacitances and slews are those of the pins alone.
    """
    return _read_back(liberty, verilog, sdf, input_slew_s, edge, Path(folder).resolve(), top, read_design(verilog))


def _read_back(liberty, verilog, sdf, input_slew_s, edge, folder, top, design):
    slew_ns = _checked(edge, input_slew_s)
    folder.mkdir(parents=True, exist_ok=True)
    environment = _files(liberty, verilog, top, SDF_FILE=sdf)
    environment.update(INPUT_EDGE=edge, INPUT_SLEW_NS=repr(slew_ns))

    output = _session(READ_SDF_SCRIPT, environment, ["sdf read done"], ["units", "annotated", "path"],
                      log=folder / f"{top}_read_sdf.log")
    _check_annotated(output.sections["annotated"], sdf)
    path = _path(output, design, edge, input_slew_s)
    path.sdf = Path(sdf).resolve()
    return path


def net_capacitance(liberty, verilog, spef, net, top="chain"):
    """OpenSTA's pin, wire and total capacitance of one net after reading the SPEF, the larger of rise and fall."""
    environment = _files(liberty, verilog, top, SPEF_FILE=spef)
    environment["NET_NAME"] = net
    pattern = rf"net (\S+) pins ({NUMBER}) wire ({NUMBER}) total ({NUMBER})"
    output = _session(NET_SCRIPT, environment, ["net capacitance done"], extra=pattern)
    found = [match for line in output.lines if (match := re.fullmatch(pattern, line))]
    if len(found) != 1 or found[0].group(1) != net:
        raise TimedPathError(f"OpenSTA gave no capacitance for net {net}")
    return NetCapacitance(*(float(found[0].group(index)) for index in (2, 3, 4)))


def _checked(edge, input_slew_s):
    if edge not in EDGES:
        raise TimedPathError(f"input edge {edge!r} is not rise or fall")
    if not (isinstance(input_slew_s, (int, float)) and math.isfinite(input_slew_s) and input_slew_s > 0):
        raise TimedPathError(f"input slew {input_slew_s!r} s is not a positive figure")
    return input_slew_s / NS


def _files(liberty, verilog, top, **others):
    environment = dict(os.environ, TOP_MODULE=top)
    named = {"LIBERTY_FILE": ("Liberty file", liberty), "VERILOG_FILE": ("Verilog netlist", verilog)}
    named.update({key: (key.split("_")[0] + " file", value) for key, value in others.items()})
    for key, (what, path) in named.items():
        try:
            environment[key] = str(tools.needed(path, what))
        except ToolError as error:
            raise TimedPathError(str(error)) from error
    return environment


def _session(script, environment, ends, sections=(), extra=None, log=None):
    """Runs one script and sorts its output into its sections and other lines.

    A message, a non-zero exit, a missing section or end line, or a line that is neither an end line nor
    matches extra raises.
    """
    try:
        script = tools.needed(script, "OpenSTA script")
        result = tools.run([tools.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], tools.STA_TIMEOUT,
                           env=environment)
    except ToolError as error:
        raise TimedPathError(str(error)) from error
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)

    output, section = _Output(), None
    for raw in (result.stdout + result.stderr).splitlines():
        line = raw.strip()
        if line.startswith(("Warning", "Error")):
            output.messages.append(line)
        elif section is not None and line == f"{section} end":
            section = None
        elif section is not None:
            output.sections[section].append(raw)
        elif line.endswith(" begin") and line[:-6] in sections and line[:-6] not in output.sections:
            section = line[:-6]
            output.sections[section] = []
        elif line:
            output.lines.append(line)

    where = f"OpenSTA {script.name} on {environment.get('VERILOG_FILE')}"
    if output.messages:
        raise TimedPathError(f"{where} gave:\n" + "\n".join(output.messages))
    if result.returncode != 0:
        raise TimedPathError(f"{where} exited with status {result.returncode}\n{tools.shown(result)}")
    if section is not None:
        raise TimedPathError(f"{where}: the {section} section has no end")
    for line in output.lines:
        if line not in ends and not (extra and re.fullmatch(extra, line)):
            raise TimedPathError(f"{where}: unparsed line {line!r}")
    for name in sections:
        if name not in output.sections:
            raise TimedPathError(f"{where} printed no {name} section\n{tools.shown(result)}")
    if output.lines[-len(ends):] != list(ends):
        raise TimedPathError(f"{where} did not end with {ends}\n{tools.shown(result)}")
    if "units" in sections:
        _check_units(output.sections["units"], where)
    return output


def _check_units(lines, where):
    """The scripts set OpenSTA's units to ns and pF; any other report means they did not take."""
    units = {}
    for line in filter(None, map(str.strip, lines)):
        match = re.fullmatch(r"(\w+) (\S+)", line)
        if not match:
            raise TimedPathError(f"{where}: unparsed unit line {line!r}")
        units[match.group(1)] = match.group(2)
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise TimedPathError(f"{where}: units are {units}, not 1ns and 1pF")


# reports

def _check_annotation(lines, design):
    """Every net a cell drives must reach all its loads through the SPEF."""
    unannotated, partial, kind, counts, current = [], {}, None, {}, None
    for raw in lines:
        line = raw.rstrip()
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if match:
            kind = match.group(2)
            counts[kind] = int(match.group(1))
        elif kind == "unannotated" and re.fullmatch(r" \S+", line):
            unannotated.append(line.strip())
        elif kind == "partially unannotated" and re.fullmatch(r" \S+", line):
            current = line.strip()
            partial[current] = []
        elif kind == "partially unannotated" and current and re.fullmatch(r"  \S+", line):
            partial[current].append(line.strip())
        elif line:
            raise TimedPathError(f"unparsed line in the parasitic annotation report: {line!r}")
    if counts.get("unannotated") != len(unannotated) or counts.get("partially unannotated") != len(partial):
        raise TimedPathError(f"the parasitic annotation report lists other counts than it states: {counts}")

    try:
        drivers = {net: design.driver(net) for net in design.nets()}
    except NetlistError as error:
        raise TimedPathError(str(error)) from error
    drivers = {f"{driver[0].name}/{driver[1]}": net for net, driver in drivers.items() if driver is not None}
    left = [f"{drivers[pin]} (driver {pin})" for pin in unannotated if pin in drivers]
    if left:
        raise TimedPathError(f"the SPEF has no parasitics for nets {left}")
    if partial:
        shown = "; ".join(f"{pin}: {', '.join(loads)}" for pin, loads in partial.items())
        raise TimedPathError(f"the SPEF leaves loads unreached, so OpenSTA would drop their nets' wires: {shown}")


def _check_annotated(lines, sdf):
    total = None
    for raw in lines:
        line = " ".join(raw.split())
        if line in ("", "Not", "Delay type Total Annotated Annotated") or re.fullmatch(r"-+", line):
            continue
        match = re.fullmatch(r"([a-z ]*?) ?(\d+) (\d+) (\d+)", line)
        if not match:
            raise TimedPathError(f"unparsed line in the annotated delay report: {line!r}")
        if not match.group(1):
            total = tuple(int(match.group(index)) for index in (2, 3, 4))
    if total is None:
        raise TimedPathError("the annotated delay report has no total")
    arcs, annotated, left = total
    if arcs == 0 or annotated != arcs or left != 0:
        raise TimedPathError(f"{sdf} annotates {annotated} of {arcs} delay arcs")


def _path(output, design, edge, input_slew_s):
    """The stages of the report_checks path, which must be the design's own path stage for stage."""
    lines = output.sections["path"]
    try:
        expected = design.path()
    except NetlistError as error:
        raise TimedPathError(str(error)) from error
    start, end = design.inputs[0], design.outputs[0]

    heading = {"Startpoint:": f"{start} (input port)", "Endpoint:": f"{end} (output port)",
               "Path Group:": "unconstrained", "Path Type:": "max"}
    seen, points, arrival = set(), [], None
    for raw in lines:
        line = raw.strip()
        words = line.split()
        label = next((key for key in heading if line.startswith(key)), None)
        point = re.fullmatch(rf"((?:{NUMBER}\s+){{2,4}})([\^v])\s+(.+)", line)
        if not line or line == "(Path is unconstrained)" or re.fullmatch(r"-+", line):
            continue
        if label:
            if line[len(label):].strip() != heading[label]:
                raise TimedPathError(f"the path report has {line!r}, not {label} {heading[label]}")
            seen.add(label)
        elif words == ["Cap", "Slew", "Delay", "Time", "Description"]:
            seen.add("header")
        elif point:
            values = [float(value) for value in point.group(1).split()]
            described = point.group(3)
            if described == "input external delay":
                continue
            match = re.fullmatch(r"(\S+) \((\S+)\)", described)
            if not match or len(values) < 3:
                raise TimedPathError(f"unparsed point of the path report: {line!r}")
            capacitance = values[0] * PF if len(values) == 4 else None
            slew, delay, time = values[-3:]
            points.append(_Point(match.group(1), MARKS[point.group(2)], capacitance, slew * NS, delay * NS, time * NS))
        elif len(words) == 4 and words[1:] == ["data", "arrival", "time"] and re.fullmatch(NUMBER, words[0]):
            arrival = float(words[0]) * NS
        elif line == "No paths found.":
            raise TimedPathError(f"OpenSTA found no path from {start} to {end}")
        else:
            raise TimedPathError(f"unparsed line of the path report: {line!r}")
    if seen != set(heading) | {"header"} or arrival is None:
        raise TimedPathError(f"the path report lacks {sorted(set(heading) | {'header'} - seen)} or its arrival time")

    # in, each stage's input and output pin, out
    names = [start] + [f"{instance.name}/{pin}" for instance, pin_in, pin_out, _ in expected
                       for pin in (pin_in, pin_out)] + [end]
    if [point.pin for point in points] != names:
        raise TimedPathError(f"the path report runs through {[point.pin for point in points]}, not {names}")
    if points[0].edge != edge:
        raise TimedPathError(f"the path report starts with a {points[0].edge} at {start}, not a {edge}")
    if points[-1].arrival != arrival:
        raise TimedPathError("the path report's arrival time is not that of its end point")

    stages = []
    for index, (instance, pin_in, pin_out, net) in enumerate(expected):
        at_input, at_output = points[1 + 2 * index], points[2 + 2 * index]
        if at_output.capacitance is None:
            raise TimedPathError(f"the path report gives no capacitance at {at_output.pin}")
        stages.append(Stage(instance=instance.name, input_pin=pin_in, output_pin=pin_out, net=net,
                            delay=at_output.arrival - at_input.arrival, cell_delay=at_output.delay,
                            slew=at_output.slew, edge=at_output.edge, capacitance=at_output.capacitance,
                            arrival=at_output.arrival))
    return TimedPath(edge=edge, input_slew=input_slew_s, delay=arrival - points[0].arrival, stages=stages)


def _close(first, second, arrival=0.0):
    """Two cell delays equal within the SDF's digits and the single-float steps of the arrival they end at."""
    step = float(np.spacing(np.float32(abs(arrival) / NS))) * NS
    return abs(first - second) <= SDF_RELATIVE * max(abs(first), abs(second)) + SDF_ABSOLUTE + SDF_ARRIVAL_STEPS * step
