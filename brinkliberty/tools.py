"""Runs OpenSTA and Yosys on a Liberty library: does it read cleanly, and does a design map onto it."""
import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "read_liberty.tcl"
MAP_SCRIPT = ROOT / "synth" / "map.tcl"
SMALL_DESIGN = ROOT / "designs" / "small_inverters.v"
SMALL_TOP = "small_inverters"
PATH_ENDS_SCRIPT = ROOT / "sta" / "path_ends.tcl"
PATH_ENDS_DONE = "path ends done"
STA_TIMEOUT = 120
YOSYS_TIMEOUT = 600
STA_DONE = "read_liberty done"
SHOWN_LINES = 40


class ToolError(Exception):
    """A tool check that could not run or whose result could not be read."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ToolError(f"{name} not found on PATH")
    return path


def needed(path, what):
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"no {what} {path}")
    return path.resolve()


def run(command, timeout, **options):
    name = Path(command[0]).name
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   stdin=subprocess.DEVNULL, start_new_session=True, **options)
    except OSError as error:
        raise ToolError(f"{name} could not be started: {error}") from error

    # a tool's own children (yosys-abc) hold its pipes open, so a time-out ends the whole group
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ToolError(f"{name} timed out after {timeout} s") from None

    result = subprocess.CompletedProcess(command, process.returncode, stdout, stderr)
    if result.returncode < 0:
        raise ToolError(f"{name} was killed by signal {-result.returncode}\n{shown(result)}")
    return result


def shown(result):
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    return "\n".join(lines[-SHOWN_LINES:])


def sta_messages(liberty, timeout=STA_TIMEOUT):
    """OpenSTA's warnings and errors on reading one Liberty file, in order; [] is a clean read."""
    liberty = needed(liberty, "Liberty file")
    script = needed(STA_SCRIPT, "OpenSTA script")
    sta = tool("sta")

    environment = dict(os.environ, LIBERTY_FILE=str(liberty))
    result = run([sta, "-no_init", "-no_splash", "-exit", str(script)], timeout, env=environment)

    messages, cells, done = [], [], False
    for line in (result.stdout + result.stderr).splitlines():
        line = line.strip()
        if not line or line.startswith("library "):
            continue
        if line.startswith(("Warning", "Error")):
            messages.append(line)
        elif line.startswith("cell "):
            cells.append(line.split(None, 1)[1])
        elif line == STA_DONE:
            done = True
        else:
            raise ToolError(f"unparsed OpenSTA output reading {liberty}: {line!r}")

    errors = [message for message in messages if message.startswith("Error")]
    if result.returncode != 0 and not errors:
        raise ToolError(f"OpenSTA exited with status {result.returncode} reading {liberty} and gave no error\n"
                        f"{shown(result)}")
    if result.returncode == 0 and not (done and cells):
        raise ToolError(f"OpenSTA did not finish reading {liberty}\n{shown(result)}")
    return messages


def mapped_cells(liberty, design=SMALL_DESIGN, top=SMALL_TOP, output=None, timeout=YOSYS_TIMEOUT):
    """The cell types of the netlist that Yosys maps a design onto a Liberty library with.

    The netlist, its JSON form, the statistics and the Yosys log go to output; without one they are not kept.
    """
    if output is None:
        with tempfile.TemporaryDirectory(prefix="brinkliberty-map-") as folder:
            return mapped_cells(liberty, design, top, folder, timeout)
    liberty = needed(liberty, "Liberty file")
    design = needed(design, "design")
    script = needed(MAP_SCRIPT, "Yosys script")
    yosys = tool("yosys")
    output = Path(output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    for name in ("mapped.json", "mapped.v", "stat.txt"):
        (output / name).unlink(missing_ok=True)

    # ABC hangs under a long TMPDIR, and keeps its Liberty-to-SCL cache there, reusing it for a
    # library rewritten at the same path unless the file is newer; a fresh short TMPDIR each run avoids both.
    scratch = tempfile.mkdtemp(prefix="yosys", dir="/tmp")
    try:
        command = [yosys, "-q", "-l", str(output / "yosys.log"), "-c", str(script), "--",
                   str(design), top, str(liberty), str(output)]
        result = run(command, timeout, env=dict(os.environ, TMPDIR=scratch), cwd=output)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if result.returncode != 0:
        raise ToolError(f"Yosys exited with status {result.returncode} mapping {design.name} onto {liberty}\n"
                        f"{shown(result)}")

    return netlist_cells(output / "mapped.json", top)


def path_ends(liberty, netlist, top, timeout=STA_TIMEOUT):
    """[(endpoint, is a port of top)] of every unconstrained path that OpenSTA finds in a mapped netlist."""
    liberty = needed(liberty, "Liberty file")
    netlist = needed(netlist, "netlist")
    script = needed(PATH_ENDS_SCRIPT, "OpenSTA script")
    sta = tool("sta")

    environment = dict(os.environ, LIBERTY_FILE=str(liberty), VERILOG_FILE=str(netlist), TOP_MODULE=top)
    result = run([sta, "-no_init", "-no_splash", "-exit", str(script)], timeout, env=environment)
    text = result.stdout + result.stderr
    errors = [line.strip() for line in text.splitlines() if line.strip().startswith("Error")]
    if result.returncode != 0 or errors:
        raise ToolError(f"OpenSTA exited with status {result.returncode} timing {netlist} on {liberty}\n{shown(result)}")

    ends, done = [], False
    for line in text.splitlines():
        fields = line.split()
        if line.strip() == PATH_ENDS_DONE:
            done = True
        elif fields and fields[0] == "end":
            if len(fields) != 3 or fields[2] not in ("port", "pin"):
                raise ToolError(f"unparsed path end from OpenSTA timing {netlist}: {line!r}")
            ends.append((fields[1], fields[2] == "port"))
    if not (done and ends):
        raise ToolError(f"OpenSTA did not list the path ends of {netlist}\n{shown(result)}")
    return ends


def netlist_cells(path, top):
    """Cell types instantiated in the non-blackbox modules of a Yosys JSON netlist that holds top."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ToolError(f"cannot read the mapped netlist {path}: {error}") from error
    if top not in modules:
        raise ToolError(f"mapped netlist {path} has no module {top}")

    types = set()
    for name, module in modules.items():
        if str(module.get("attributes", {}).get("blackbox", "0")).strip("0"):
            continue
        for instance, cell in module.get("cells", {}).items():
            if "type" not in cell:
                raise ToolError(f"mapped netlist {path}: cell {instance} of {name} has no type")
            types.add(cell["type"])
    return types


def output_bits(path, top):
    """The output ports of top in a Yosys JSON netlist, a bus bit by bit as OpenSTA names it ("sum[3]")."""
    try:
        ports = json.loads(Path(path).read_text())["modules"][top]["ports"]
        bits = {}
        for name, port in ports.items():
            if port["direction"] == "output":
                bits[name] = len(port["bits"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ToolError(f"cannot read the ports of {top} in {path}: {error!r}") from error
    if not bits:
        raise ToolError(f"{top} in {path} has no output port")
    return {name if width == 1 else f"{name}[{bit}]" for name, width in bits.items() for bit in range(width)}


def liberty_cell_names(liberty):
    """The names of the cells a Liberty file declares."""
    liberty = needed(liberty, "Liberty file")
    names = set(re.findall(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', liberty.read_text(), re.M))
    if not names:
        raise ToolError(f"no cells declared in {liberty}")
    return names
