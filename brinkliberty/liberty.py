"""Writes one Liberty library per corner in the kit's units and spellings."""
import re

import numpy as np

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9
BIAS = {"VPB": "nwell", "VNB": "pwell"}


def number(value):
    return f"{value:.6g}"


def row(values, scale):
    return ", ".join(number(v * scale) for v in values)


class Writer:
    def __init__(self, header, corner, slews, max_transition, drivers, banner):
        self.header, self.corner, self.slews = header, corner, slews
        self.max_transition, self.drivers, self.banner = max_transition, drivers, banner
        self.templates = {}
        self.lines = []

    def emit(self, depth, text):
        self.lines.append("    " * depth + text)

    def table(self, depth, kind, group, table_slews, table_loads, values, scale):
        # one template a table shape, named by its sizes, since Yosys's abc aborts on a size that differs
        prefix = "power" if kind == "power" else "del_1"
        name = f"{prefix}_{len(table_slews)}_{len(table_loads)}"
        self.templates[name] = (kind, len(table_slews), len(table_loads))
        self.emit(depth, f'{group} ("{name}") {{')
        self.emit(depth + 1, f'index_1("{row(table_slews, NS)}");')
        self.emit(depth + 1, f'index_2("{row(table_loads, PF)}");')
        body = ", \\\n".join("    " * (depth + 2) + f'"{row(line, scale)}"' for line in values)
        self.emit(depth + 1, "values(" + body.lstrip() + ");")
        self.emit(depth, "}")

    def cell(self, result):
        cell, corner = result.cell, self.corner
        supply = primary_supply(cell)
        ground = "VGND"
        depth = 1
        self.emit(depth, f'cell ("{cell.name}") {{')
        for when, watts in sorted(result.leakage.items()):
            self.emit(depth + 1, "leakage_power () {")
            self.emit(depth + 2, f"value : {number(watts * NW)};")
            self.emit(depth + 2, f'when : "{when}";')
            self.emit(depth + 1, "}")
        if supply == "KAPWR":
            self.emit(depth + 1, 'always_on : "true";')
        enable = isolation_enable(cell)
        if enable:
            self.emit(depth + 1, 'is_isolation_cell : "true";')
        self.emit(depth + 1, f"area : {number(cell.area)};")
        self.emit(depth + 1, f'cell_footprint : "{footprint(cell.name)}";')
        self.emit(depth + 1, f"cell_leakage_power : {number(np.mean(list(result.leakage.values())) * NW)};")
        for pin in sorted(cell.supplies):
            self.emit(depth + 1, f'pg_pin ("{pin}") {{')
            if pin in BIAS:
                self.emit(depth + 2, f'pg_type : "{BIAS[pin]}";')
                self.emit(depth + 2, 'physical_connection : "device_layer";')
            elif pin == "KAPWR":
                self.emit(depth + 2, 'pg_type : "backup_power";')
            elif cell.supplies[pin] == "power":
                self.emit(depth + 2, 'pg_type : "primary_power";')
                self.emit(depth + 2, 'related_bias_pin : "VPB";')
            else:
                self.emit(depth + 2, 'pg_type : "primary_ground";')
                self.emit(depth + 2, 'related_bias_pin : "VNB";')
            self.emit(depth + 2, f'voltage_name : "{pin}";')
            self.emit(depth + 1, "}")
        for pin in cell.inputs:
            caps = result.capacitance[pin]
            self.emit(depth + 1, f'pin ("{pin}") {{')
            self.emit(depth + 2, f"capacitance : {number(max(caps.values()) * PF)};")
            self.emit(depth + 2, 'direction : "input";')
            self.emit(depth + 2, f'driver_waveform_fall : "{self.drivers["fall"].name}";')
            self.emit(depth + 2, f'driver_waveform_rise : "{self.drivers["rise"].name}";')
            self.emit(depth + 2, f"fall_capacitance : {number(caps['fall'] * PF)};")
            if enable:
                self.emit(depth + 2, f'isolation_cell_{"enable" if pin == enable else "data"}_pin : "true";')
            self.emit(depth + 2, f"max_transition : {number(self.max_transition * NS)};")
            self.emit(depth + 2, f'related_ground_pin : "{ground}";')
            self.emit(depth + 2, f'related_power_pin : "{supply}";')
            self.emit(depth + 2, f"rise_capacitance : {number(caps['rise'] * PF)};")
            self.emit(depth + 1, "}")
        for pin in cell.outputs:
            arcs = [arc for arc in result.arcs if arc.pin == pin and not any(
                (arc.name, edge) in result.left_out for edge in ("rise", "fall"))]
            self.emit(depth + 1, f'pin ("{pin}") {{')
            self.emit(depth + 2, 'direction : "output";')
            self.emit(depth + 2, f'function : "{liberty_function(cell.functions[pin])}";')
            for arc in arcs:
                # a table whose second simulation missed is left out
                edges = [edge for edge in ("fall", "rise") if (arc.name, edge) not in result.left_out_power]
                if not edges:
                    continue
                self.emit(depth + 2, "internal_power () {")
                self.emit(depth + 3, f'related_pin : "{arc.related}";')
                for edge in edges:
                    t = result.tables[(arc.name, edge)]
                    self.table(depth + 3, "power", f"{edge}_power", t.slews, t.loads, t.energy, PJ)
                self.emit(depth + 2, "}")
            self.emit(depth + 2, f"max_capacitance : {number(result.max_capacitance[pin] * PF)};")
            self.emit(depth + 2, f"max_transition : {number(self.max_transition * NS)};")
            self.emit(depth + 2, f'power_down_function : "(!{supply}+{ground})";')
            self.emit(depth + 2, f'related_ground_pin : "{ground}";')
            self.emit(depth + 2, f'related_power_pin : "{supply}";')
            for arc in arcs:
                self.emit(depth + 2, "timing () {")
                for edge in ("fall", "rise"):
                    t = result.tables[(arc.name, edge)]
                    self.table(depth + 3, "delay", f"cell_{edge}", t.slews, t.loads, t.delay, NS)
                self.emit(depth + 3, f'related_pin : "{arc.related}";')
                for edge in ("fall", "rise"):
                    t = result.tables[(arc.name, edge)]
                    self.table(depth + 3, "delay", f"{edge}_transition", t.slews, t.loads, t.transition, NS)
                self.emit(depth + 3, f'timing_sense : "{arc.sense}";')
                self.emit(depth + 3, 'timing_type : "combinational";')
                self.emit(depth + 2, "}")
            self.emit(depth + 1, "}")
        self.emit(depth, "}")

    def write(self, results):
        body_start = len(self.lines)
        for result in results:
            self.cell(result)
        cells = self.lines[body_start:]
        self.lines = self.lines[:body_start]
        self.head()
        self.lines += cells
        self.lines.append("}")
        return "\n".join(self.lines) + "\n"

    def head(self):
        h, c = self.header, self.corner
        name = f"brinkliberty_sky130_fd_sc_hd__{c.name}"
        for line in self.banner:
            self.emit(0, f"/* {line} */")
        self.emit(0, f'library ("{name}") {{')
        self.emit(1, 'technology("cmos");')
        self.emit(1, f'delay_model : "{h["delay_model"]}";')
        self.emit(1, 'bus_naming_style : "%s[%d]";')
        for key in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"):
            self.emit(1, f'{key} : "{h[key]}";')
        value, unit = h["capacitive_load_unit"]
        self.emit(1, f'capacitive_load_unit({number(value)}, "{unit}");')
        for key, value in (("default_cell_leakage_power", 0), ("default_fanout_load", 1), ("default_inout_pin_cap", 0),
                           ("default_input_pin_cap", 0), ("default_output_pin_cap", 0)):
            self.emit(1, f"{key} : {value};")
        self.emit(1, f"default_max_transition : {number(self.max_transition * NS)};")
        self.emit(1, f'default_operating_conditions : "{c.name}";')
        self.emit(1, f'operating_conditions ("{c.name}") {{')
        self.emit(2, f"voltage : {number(c.vdd)};")
        self.emit(2, "process : 1;")
        self.emit(2, f"temperature : {number(c.temp)};")
        self.emit(2, 'tree_type : "balanced_tree";')
        self.emit(1, "}")
        self.emit(1, f"nom_process : 1;")
        self.emit(1, f"nom_temperature : {number(c.temp)};")
        self.emit(1, f"nom_voltage : {number(c.vdd)};")
        for pin in ("VPWR", "KAPWR", "VGND", "VPB", "VNB"):
            self.emit(1, f'voltage_map("{pin}", {number(0 if pin in ("VGND", "VNB") else c.vdd)});')
        for edge in ("fall", "rise"):
            self.emit(1, f"input_threshold_pct_{edge} : {number(c.input_pct)};")
            self.emit(1, f"output_threshold_pct_{edge} : {number(c.output_pct)};")
            self.emit(1, f"slew_lower_threshold_pct_{edge} : {number(c.thresholds[edge][0])};")
            self.emit(1, f"slew_upper_threshold_pct_{edge} : {number(c.thresholds[edge][1])};")
        self.emit(1, f"slew_derate_from_library : {number(c.derate)};")
        self.emit(1, f'in_place_swap_mode : "{h["in_place_swap_mode"]}";')
        for name, (kind, n1, n2) in sorted(self.templates.items()):
            self.template(name, kind, n1, n2)
        wave = self.drivers["fall"]
        name = f"driver_waveform_{len(wave.slews)}_{len(wave.shares)}"
        self.emit(1, f'lu_table_template ("{name}") {{')
        self.emit(2, 'variable_1 : "input_net_transition";')
        self.emit(2, 'variable_2 : "normalized_voltage";')
        self.emit(2, f'index_1("{", ".join(str(i + 1) for i in range(len(wave.slews)))}");')
        self.emit(2, f'index_2("{", ".join(str(i + 1) for i in range(len(wave.shares)))}");')
        self.emit(1, "}")
        for edge in ("fall", "rise"):
            wave = self.drivers[edge]
            # index_2 is the share of the swing made, rising from 0 to 1 for either edge
            self.emit(1, f'normalized_driver_waveform ("{name}") {{')
            self.emit(2, f'driver_waveform_name : "{wave.name}";')
            self.emit(2, f'index_1("{row(wave.slews, NS)}");')
            self.emit(2, f'index_2("{", ".join(number(s) for s in wave.shares)}");')
            body = ", \\\n".join("            " + f'"{row(times, NS)}"' for times in wave.rows)
            self.emit(2, "values(" + body.lstrip() + ");")
            self.emit(1, "}")

    def template(self, name, kind, n1, n2):
        group = "power_lut_template" if kind == "power" else "lu_table_template"
        first = "input_transition_time" if kind == "power" else "input_net_transition"
        self.emit(1, f'{group} ("{name}") {{')
        self.emit(2, f'variable_1 : "{first}";')
        self.emit(2, 'variable_2 : "total_output_net_capacitance";')
        self.emit(2, f'index_1("{", ".join(str(i + 1) for i in range(n1))}");')
        self.emit(2, f'index_2("{", ".join(str(i + 1) for i in range(n2))}");')
        self.emit(1, "}")


def closure_misses(text, tolerance):
    """[(cell, table, worst value, max_transition)] for every transition table of a Liberty text with a value past
    the library's default_max_transition times one plus the tolerance, so an output slew outside every slew index."""
    from liberty.parser import parse_liberty

    library = parse_liberty(text)
    limit = float(library["default_max_transition"])
    if not limit > 0:
        raise ValueError(f"default_max_transition {limit} is not positive")
    misses, tables = [], 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for edge in ("rise", "fall"):
                    for table in timing.get_groups(f"{edge}_transition"):
                        tables += 1
                        worst = float(np.max(table.get_array("values")))
                        if worst > limit * (1 + tolerance):
                            misses.append((str(cell.args[0]).strip('"'), f"{pin.args[0]}/{timing['related_pin']}/{edge}",
                                           worst, limit))
    if not tables:
        raise ValueError("the library holds no transition table")
    return misses


def footprint(name):
    """The kit's footprint: the cell's name less its drive strength and its lpflow_ family prefix."""
    return re.sub(r"_\d+$", "", name).replace("__lpflow_", "__")


def isolation_enable(cell):
    """The enable pin of an isolation cell (SLEEP or SLEEP_B), or None for any other cell."""
    if "iso" not in cell.name.split("__")[-1]:
        return None
    found = [pin for pin in cell.inputs if pin in ("SLEEP", "SLEEP_B")]
    if len(found) != 1 or len(cell.inputs) != 2:
        raise ValueError(f"{cell.name}: an isolation cell needs one data pin and one SLEEP or SLEEP_B pin")
    return found[0]


def primary_supply(cell):
    """The power pin that the cell's transistors draw from (KAPWR on the kapwr cells)."""
    drawn = set()
    for line in cell.netlist.splitlines()[1:-1]:
        fields = line.split()
        if len(fields) > 5 and "pfet" in fields[5]:
            drawn.update(f for f in (fields[1], fields[3]) if f in cell.supplies)
    for pin in ("KAPWR", "VPWR"):
        if pin in drawn:
            return pin
    raise ValueError(f"{cell.name}: no pfet draws from KAPWR or VPWR")


def liberty_function(expression):
    return expression if expression.startswith("(") else f"({expression})"


def template_names(text):
    """{template name: (rows, columns)} declared in a Liberty text."""
    found = {}
    for name, body in re.findall(r'(?:lu_table_template|power_lut_template)\s*\("?([\w]+)"?\)\s*\{(.*?)\}', text, re.S):
        sizes = [len(m.split(",")) for m in re.findall(r'index_\d\("([^"]*)"\)', body)]
        found[name] = tuple(sizes)
    return found
