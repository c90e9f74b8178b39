"""What brinkliberty reads from the sky130_fd_sc_hd kit: models, netlists, functions, LEF and the Liberty header."""
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_NAME = "sky130hd"
LIBRARY = "sky130_fd_sc_hd"
PRIMITIVES = {"and", "or", "nand", "nor", "xor", "xnor", "not", "buf"}
SUPPLY_NAMES = ("VPWR", "KAPWR", "VGND", "VPB", "VNB")


class KitError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list            # netlist port order
    netlist: str           # the .subckt text, as the kit has it
    transistors: int
    inputs: list
    outputs: list
    functions: dict        # output: Liberty expression
    area: float
    power_pins: list
    ground_pins: list
    supplies: dict = field(default_factory=dict)   # pin: "power" or "ground" (LEF USE)

    @property
    def signals(self):
        return self.inputs + self.outputs


class Kit:
    def __init__(self, name=KIT_NAME, root=None):
        if name != KIT_NAME:
            raise KitError(f"unknown kit {name!r}: brinkliberty characterises {KIT_NAME} only")
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.pdk = Path(root) / "sky130A"
        self.ref = self.pdk / "libs.ref" / LIBRARY
        self.combined = self.pdk / "libs.tech" / "combined"
        self.spice = self.ref / "spice" / f"{LIBRARY}.spice"
        self.verilog = self.ref / "verilog" / f"{LIBRARY}.v"
        self.lef = self.ref / "lef" / f"{LIBRARY}.lef"
        self.techlef = self.ref / "techlef" / f"{LIBRARY}__nom.tlef"
        self.typical_lib = self.ref / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"
        for path in (self.spice, self.verilog, self.lef, self.typical_lib, self.combined / "sky130.lib.spice"):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")
        self._texts = {}

    def _text(self, path):
        if path not in self._texts:
            self._texts[path] = Path(path).read_text(errors="replace")
        return self._texts[path]

    def files(self):
        return {"spice": str(self.spice), "verilog": str(self.verilog), "lef": str(self.lef),
                "liberty_header": str(self.typical_lib), "models": str(self.combined / "sky130.lib.spice")}

    # device models

    def model_lines(self, section):
        """The .param and .include lines of a section of sky130.lib.spice, with absolute paths."""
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
        ports, netlist, count = self._netlist(name)
        inputs, outputs, functions = self._function(name)
        area, supplies = self._lef(name)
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
                    ground_pins=[p for p, use in supplies.items() if use == "ground"], supplies=supplies)

    def _netlist(self, name):
        text = self._text(self.spice)
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise KitError(f"no cell {name} in {self.spice}")
        ports = match.group(1).split()
        body = [line for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
        count = 0
        for line in body:
            fields = line.split()
            if not fields[0].upper().startswith("X") or len(fields) < 6:
                raise KitError(f"{name}: garbled netlist line {line!r}")
            if not fields[5].startswith("sky130_fd_pr__") or not all("=" in f for f in fields[6:]):
                raise KitError(f"{name}: garbled netlist line {line!r}")
            count += 1
        if not count or not ports:
            raise KitError(f"{name}: the netlist holds no transistor")
        netlist = f".subckt {name} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n"
        return ports, netlist, count

    def _function(self, name):
        """Pins and Liberty functions from the kit's functional Verilog without power pins."""
        text = self._text(self.verilog)
        found = None
        for match in re.finditer(rf"^module\s+{re.escape(name)}\s*\((.*?)\);(.*?)^endmodule", text, re.M | re.S):
            if "VPWR" not in match.group(1) and "KAPWR" not in match.group(1):
                found = match
                break
        if not found:
            raise KitError(f"no functional model of {name} in {self.verilog}")
        body = re.sub(r"//[^\n]*", "", found.group(2))
        inputs = re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M)
        outputs = re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M)
        gates = {}
        for kind, args in re.findall(r"^\s*(\w+)\s+\w+\s*\(([^;]*)\)\s*;", body, re.M):
            if kind in ("input", "output", "wire", "reg", "supply0", "supply1"):
                continue
            if kind not in PRIMITIVES:
                raise KitError(f"{name}: Verilog primitive {kind} is not supported yet")
            nets = [net.strip() for net in args.split(",")]
            gates[nets[0]] = (kind, nets[1:])

        def expression(net, depth=0):
            if net in inputs:
                return net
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

        if not inputs or not outputs:
            raise KitError(f"{name}: the Verilog model has no input or no output")
        return inputs, outputs, {out: expression(out) for out in outputs}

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
        found["voltage_names"] = voltage_names
        found["index_count"] = int(template.group(2))
        found["violation_delay_degrade_pct"] = 10.0
        return found


def _atom(expression):
    return expression if re.fullmatch(r"!?\w+|!?\(.*\)", expression) else f"({expression})"
