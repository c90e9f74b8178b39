"""What brinkliberty reads from the sky130_fd_sc_hd kit: models, extracted netlists, functions, LEF and the Liberty header."""
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from . import models

KIT_NAME = "sky130hd"
LIBRARY = "sky130_fd_sc_hd"
PRIMITIVES = {"and", "or", "nand", "nor", "xor", "xnor", "not", "buf"}
POWER_PORTS = ("VPWR", "VGND", "VPB", "VNB", "KAPWR")
DECLARATIONS = ("input", "output", "wire", "reg", "supply0", "supply1")
# latch UDPs and their net counts; every one has an active-high gate
LATCHES = {
    "sky130_fd_sc_hd__udp_dlatch$lP": 3,
    "sky130_fd_sc_hd__udp_dlatch$P": 3,
    "sky130_fd_sc_hd__udp_dlatch$lP_pp$PG$N": 6,
    "sky130_fd_sc_hd__udp_dlatch$P_pp$PG$N": 6,
}
STATE, STATE_INVERTED = "IQ", "IQ_N"
EXTRACTED = Path("build") / "extracted"
EXTRACT_COMMAND = "signoff extract signoff/brinkliberty.toml"


class KitError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list            # netlist port order
    netlist: str           # the .subckt text, as extracted
    transistors: int
    inputs: list
    outputs: list
    functions: dict        # output: Liberty expression
    area: float
    power_pins: list
    ground_pins: list
    supplies: dict = field(default_factory=dict)   # pin: "power" or "ground" (LEF USE)
    capacitors: int = 0
    source: str = ""       # the netlist file read
    latch: dict = None     # Liberty latch group (state, state_inverted, data_in, enable); None when combinational


class StateNode(NamedTuple):
    node: str              # the latch's storage node in the extracted netlist
    inverted: bool         # the output is the node's complement


class Kit:
    """The kit under PDK_ROOT, and the C-extracted cell netlists that `signoff extract` writes into `extracted`."""

    def __init__(self, name=KIT_NAME, root=None, extracted=EXTRACTED):
        if name != KIT_NAME:
            raise KitError(f"unknown kit {name!r}: brinkliberty characterises {KIT_NAME} only")
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.pdk = Path(root) / "sky130A"
        self.ref = self.pdk / "libs.ref" / LIBRARY
        self.combined = self.pdk / "libs.tech" / "combined"
        self.extracted = Path(extracted)
        self.verilog = self.ref / "verilog" / f"{LIBRARY}.v"
        self.lef = self.ref / "lef" / f"{LIBRARY}.lef"
        self.typical_lib = self.ref / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"
        self.tech_lef = self.ref / "techlef" / f"{LIBRARY}__nom.tlef"
        for path in (self.verilog, self.lef, self.typical_lib, self.combined / "sky130.lib.spice"):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")
        self._texts = {}
        self._cuts = {}
        self._sections = {}     # section: its statements, as brinkliberty/models.py reads them

    def _text(self, path):
        if path not in self._texts:
            self._texts[path] = Path(path).read_text(errors="replace")
        return self._texts[path]

    # device models

    def model_lines(self, section, cells=None):
        """The .param and .include lines of a section of sky130.lib.spice, with absolute paths. Given cells, the
        section cut to what their netlists reach (brinkliberty/models.py), written once under build/models."""
        lines = self._section_lines(section)
        if cells is None:
            return lines
        netlists = sorted({cell.netlist for cell in cells})
        path = self.extracted.parent / "models" / f"{section}-{models.digest(section, netlists)}.spice"
        if path not in self._cuts:
            head = [line for line in lines if not line.startswith(".include")]
            try:
                # each section's files are read once a kit, whatever cells are cut from them
                if section not in self._sections:
                    sources = [line.split(None, 1)[1].strip('"') for line in lines if line.startswith(".include")]
                    self._sections[section] = [statement for source in sources for statement in models.read(source)]
                models.write(head, models.cut(self._sections[section], netlists), path,
                             [f"section {section} of sky130.lib.spice"])
            except models.ModelError as error:
                raise KitError(f"section {section} cut for {', '.join(cell.name for cell in cells)}: {error}")
            self._cuts[path] = True
        return [f'.include "{path.resolve()}"']

    def _section_lines(self, section):
        text = self._text(self.combined / "sky130.lib.spice")
        match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"no section {section!r} in {self.combined / 'sky130.lib.spice'}")
        lines = []
        for line in match.group(1).splitlines():
            line = line.strip()
            if line.lower().startswith(".param"):
                lines.append(line)
            elif line.lower().startswith(".include"):
                name = line.split(None, 1)[1].strip().strip("'\"")
                path = self.combined / name
                if not path.is_file():
                    raise KitError(f"section {section} includes {name}, which is missing")
                lines.append(f'.include "{path}"')
            elif line and not line.startswith("*"):
                raise KitError(f"section {section}: unexpected line {line!r}")
        if not any(line.startswith(".include") for line in lines):
            raise KitError(f"section {section} includes no model file")
        return lines

    # cells

    def cell(self, name):
        # the kit's own views first, so a cell that the kit lacks is named as such
        inputs, outputs, functions, latch = self._function(name)
        area, supplies = self._lef(name)
        ports, netlist, count, capacitors, path = self._netlist(name)
        for pin in inputs + outputs:
            if pin not in ports:
                raise KitError(f"{name}: Verilog pin {pin} is not a port of the netlist")
        for pin in supplies:
            if pin not in ports:
                raise KitError(f"{name}: LEF supply pin {pin} is not a port of the netlist")
        unknown = [port for port in ports if port not in inputs + outputs and port not in supplies]
        if unknown:
            raise KitError(f"{name}: netlist ports {unknown} are neither signal nor supply")
        return Cell(name=name, ports=ports, netlist=netlist, transistors=count, inputs=inputs, outputs=outputs,
                    functions=functions, area=area,
                    power_pins=[p for p, use in supplies.items() if use == "power"],
                    ground_pins=[p for p, use in supplies.items() if use == "ground"], supplies=supplies,
                    capacitors=capacitors, source=str(path), latch=latch)

    def pin_directions(self, name):
        """(inputs, outputs) of a cell, from the kit's functional Verilog."""
        inputs, outputs, _, _ = self._function(name)
        return inputs, outputs

    def netlist_path(self, name):
        return self.extracted / f"{name}.spice"

    def _netlist(self, name):
        """Ports, .subckt text, transistor and capacitor counts of a cell's C-extracted netlist.

        There is no fall-back to the kit's plain netlist, which lacks the wiring capacitance and the drain
        and source areas that signoff simulates.
        """
        path = self.netlist_path(name)
        if not path.is_file():
            raise KitError(f"no extracted netlist of {name} at {path}: run {EXTRACT_COMMAND} {name}")
        text = self._text(path)
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends\b", text, re.M | re.S | re.I)
        if not match:
            raise KitError(f"{path} holds no subcircuit {name}")
        ports = match.group(1).split()
        body = [line for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
        transistors = capacitors = 0
        for line in body:
            fields = line.split()
            kind = fields[0][0].upper()
            if kind == "X" and _transistor(fields):
                transistors += 1
            elif kind == "C" and _capacitor(fields):
                capacitors += 1
            else:
                raise KitError(f"{name}: garbled netlist line {line!r} in {path}")
        if not transistors or not ports:
            raise KitError(f"{name}: the netlist {path} holds no transistor")
        netlist = f".subckt {name} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n"
        return ports, netlist, transistors, capacitors, path

    def state_node(self, cell):
        """The storage node of a latch cell, found as the gate of the inverter that drives its output."""
        if cell.latch is None:
            raise KitError(f"{cell.name} has no latch")
        if len(cell.outputs) != 1:
            raise KitError(f"{cell.name}: a latch with outputs {cell.outputs}; brinkliberty reads one")
        out = cell.outputs[0]
        gates, pulls = set(), set()
        for line in cell.netlist.splitlines()[1:-1]:
            fields = line.split()
            if not fields[0].upper().startswith("X"):
                continue
            drain, gate, source, model = fields[1], fields[2], fields[3], fields[5]
            if out not in (drain, source):
                continue
            other = source if drain == out else drain
            if other in cell.power_pins and "pfet" in model:
                pulls.add("up")
            elif other in cell.ground_pins and "nfet" in model:
                pulls.add("down")
            else:
                raise KitError(f"{cell.name}: {fields[0]} joins {out} to {other}, so {out} is not driven by an inverter")
            gates.add(gate)
        if len(gates) != 1 or pulls != {"up", "down"}:
            raise KitError(f"{cell.name}: {out} is pulled {' and '.join(sorted(pulls)) or 'nowhere'} by transistors "
                           f"on gates {sorted(gates)}, not by exactly one inverter")
        node = gates.pop()
        if node in cell.ports:
            raise KitError(f"{cell.name}: the inverter that drives {out} takes the port {node}, not a storage node")
        return StateNode(node, True)

    def _function(self, name):
        """Pins, Liberty functions and latch group (None when combinational) from the kit's functional Verilog."""
        body = re.sub(r"/\*.*?\*/", " ", self._module(name), flags=re.S)
        statements = [statement.strip() for statement in re.sub(r"//[^\n]*", "", body).split(";")]
        if statements[-1]:
            raise KitError(f"{name}: unreadable Verilog {statements[-1]!r} after the last statement")

        # declarations and instances
        declared = {kind: [] for kind in DECLARATIONS}
        gates, latches, driven = {}, [], set()
        for statement in filter(None, statements[:-1]):
            declaration = re.fullmatch(rf"({'|'.join(DECLARATIONS)})\s+(\w+(?:\s*,\s*\w+)*)", statement)
            if declaration:
                declared[declaration.group(1)] += [net.strip() for net in declaration.group(2).split(",")]
                continue
            instance = re.fullmatch(r"([\w$]+)\s+\w+\s*\((.*)\)", statement, re.S)
            if not instance:
                raise KitError(f"{name}: unreadable Verilog statement {statement!r}")
            kind = instance.group(1)
            nets = [net.strip() for net in instance.group(2).split(",")]
            if kind not in LATCHES and kind not in PRIMITIVES:
                raise KitError(f"{name}: Verilog primitive {kind} is not supported yet")
            if not re.fullmatch(r"\w+", nets[0]) or not all(re.fullmatch(r"\w+|1'b[01]", net) for net in nets):
                raise KitError(f"{name}: garbled Verilog instance {statement!r}")
            if kind in LATCHES:
                if len(nets) != LATCHES[kind]:
                    raise KitError(f"{name}: garbled Verilog instance {statement!r}, as {kind} takes {LATCHES[kind]} nets")
                latches.append(nets)
            else:
                if (len(nets) != 2) if kind in ("buf", "not") else (len(nets) < 3):
                    raise KitError(f"{name}: garbled Verilog instance {statement!r}")
                gates[nets[0]] = (kind, nets[1:])
            if nets[0] in driven:
                raise KitError(f"{name}: net {nets[0]} has two drivers in the Verilog model")
            driven.add(nets[0])

        inputs = [pin for pin in declared["input"] if pin not in POWER_PORTS]
        outputs = declared["output"]
        if not inputs or not outputs:
            raise KitError(f"{name}: the Verilog model has no input or no output")
        if len(latches) > 1:
            raise KitError(f"{name}: the Verilog model holds {len(latches)} storage elements; brinkliberty reads one latch")
        stored = latches[0][0] if latches else None

        def expression(net, depth=0):
            if net in inputs:
                return net
            if net == stored:
                return STATE
            if net not in gates or depth > 50:
                raise KitError(f"{name}: net {net} has no driver in the Verilog model")
            kind, args = gates[net]
            parts = [expression(arg, depth + 1) for arg in args]
            if kind == "buf":
                return parts[0]
            if kind == "not":
                return f"!{_atom(parts[0])}"
            joined = {"and": "&", "nand": "&", "or": "|", "nor": "|", "xor": "^", "xnor": "^"}[kind].join(map(_atom, parts))
            return f"!({joined})" if kind in ("nand", "nor", "xnor") else f"({joined})"

        if not latches:
            return inputs, outputs, {out: expression(out) for out in outputs}, None

        # the latch and its output stage
        data, enable = expression(latches[0][1]), expression(latches[0][2])
        for role, pin in (("data", data), ("enable", enable)):
            if pin not in inputs:
                raise KitError(f"{name}: the latch {role} is {pin!r}, which is not a plain input")
        if len(latches[0]) == 6:
            notifier, power, ground = latches[0][3:]
            if notifier != "1'b0" and notifier not in declared["reg"]:
                raise KitError(f"{name}: latch notifier {notifier} is neither 1'b0 nor a reg")
            if power not in ("VPWR", "KAPWR") or ground != "VGND":
                raise KitError(f"{name}: latch supplies {power} and {ground} are not the cell's power and ground")
        functions = {}
        for out in outputs:
            if out == stored:
                raise KitError(f"{name}: the latch drives output {out} directly, without a buf or not")
            kind, args = gates.get(out, (None, None))
            if kind not in ("buf", "not") or args != [stored]:
                raise KitError(f"{name}: output {out} is not a buf or not of the latch output {stored}")
            functions[out] = STATE if kind == "buf" else STATE_INVERTED
        return inputs, outputs, functions, {"state": STATE, "state_inverted": STATE_INVERTED,
                                            "data_in": data, "enable": enable}

    def _module(self, name):
        """The body of the cell's module without power ports, else of its one powered module without a specify block.

        Power ports of a powered module are dropped from the inputs by `_function`.
        """
        text = self._text(self.verilog)
        modules = list(re.finditer(rf"^module\s+{re.escape(name)}\s*\((.*?)\);(.*?)^endmodule", text, re.M | re.S))
        if not modules:
            raise KitError(f"no cell {name} in the kit (no functional model in {self.verilog}); check its name")
        for module in modules:
            if "VPWR" not in module.group(1) and "KAPWR" not in module.group(1):
                return module.group(2)
        plain = [module for module in modules if not re.search(r"\bspecify\b", re.sub(r"//[^\n]*", "", module.group(2)))]
        if len(plain) != 1:
            raise KitError(f"{name}: {len(plain)} powered modules without a specify block in {self.verilog}; expected one")
        return plain[0].group(2)

    def _lef(self, name):
        text = self._text(self.lef)
        match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"no LEF macro {name} in {self.lef}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
        if not size:
            raise KitError(f"{name}: LEF macro has no SIZE")
        supplies = {}
        for pin, use in re.findall(r"^\s*PIN\s+(\w+)\s*$.*?USE\s+(\w+)", match.group(1), re.M | re.S):
            if use in ("POWER", "GROUND"):
                supplies[pin] = use.lower()
        return float(size.group(1)) * float(size.group(2)), supplies

    # the kit's limits

    def max_capacitance(self, name):
        """{output pin: farads} of a cell's max_capacitance in the kit's typical Liberty."""
        text = self._text(self.typical_lib)
        start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text, re.M)
        if not start:
            raise KitError(f"no cell {name} in {self.typical_lib}")
        end = re.search(r"^\s*cell\s*\(", text[start.end():], re.M)
        body = text[start.end():start.end() + end.start()] if end else text[start.end():]
        unit = self.header()["capacitive_load_unit"]
        scale = unit[0] * {"pf": 1e-12, "ff": 1e-15}[unit[1].lower()]
        found = {}
        pins = re.split(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)', body, flags=re.M)
        for pin, group in zip(pins[1::2], pins[2::2]):
            values = re.findall(r"^\s*max_capacitance\s*:\s*([-+\d.eE]+)\s*;", group, re.M)
            if values:
                farads = float(values[0]) * scale
                if not farads > 0:
                    raise KitError(f"{name}: pin {pin} has a max_capacitance of {values[0]} in {self.typical_lib}")
                found[pin] = farads
        if not found:
            raise KitError(f"{name}: no max_capacitance in {self.typical_lib}")
        return found

    # Liberty header conventions

    def header(self):
        """Library-level attributes of the kit's typical Liberty, up to its first cell."""
        text = self._text(self.typical_lib)
        end = re.search(r"^\s*cell\s*\(", text, re.M)
        if not end:
            raise KitError(f"{self.typical_lib} has no cell")
        head = text[:end.start()]
        attributes = dict(re.findall(r"^\s{4}(\w+)\s*:\s*([^;]+?)\s*;", head, re.M))
        load = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', head)
        voltage_names = re.findall(r'voltage_map\s*\(\s*"(\w+)"', head)
        template = re.search(r'lu_table_template\s*\(\s*"(del_1_(\d+)_(\d+))"', head)
        wanted = ["time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit",
                  "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                  "output_threshold_pct_rise", "slew_derate_from_library", "delay_model", "in_place_swap_mode"]
        missing = [key for key in wanted if key not in attributes]
        if missing or not load or not template or not voltage_names:
            raise KitError(f"{self.typical_lib}: header lacks {missing or 'capacitive_load_unit, templates or voltage_map'}")
        found = {key: attributes[key].strip('"') for key in wanted}
        found["capacitive_load_unit"] = (float(load.group(1)), load.group(2))
        return found


def _transistor(fields):
    return (len(fields) >= 6 and fields[5].startswith("sky130_fd_pr__") and len(fields) > 6
            and all(re.fullmatch(r"\w+=\S+", f) for f in fields[6:]))


def _capacitor(fields):
    if len(fields) != 4:
        return False
    try:
        return float(fields[3]) > 0
    except ValueError:
        return False


def _atom(expression):
    return expression if re.fullmatch(r"!?\w+|!?\(.*\)", expression) else f"({expression})"
