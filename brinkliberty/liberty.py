"""Writes one Liberty library per corner in the kit's units and spellings."""
import re

import numpy as np

from . import limits, waveform

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9
BIAS = {"VPB": "nwell", "VNB": "pwell"}
GROUND = "VGND"


def number(value):
    return f"{value:.6g}"


def row(values, scale, digits=6):
    return ", ".join(f"{v * scale:.{digits}g}" for v in values)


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
        self.two_axes(depth, group, name, table_slews, table_loads, PF, values, scale)

    def two_axes(self, depth, group, name, first, second, second_scale, values, scale):
        self.emit(depth, f'{group} ("{name}") {{')
        self.emit(depth + 1, f'index_1("{row(first, NS)}");')
        self.emit(depth + 1, f'index_2("{row(second, second_scale)}");')
        body = ", \\\n".join("    " * (depth + 2) + f'"{row(line, scale)}"' for line in values)
        self.emit(depth + 1, "values(" + body.lstrip() + ");")
        self.emit(depth, "}")

    def cell(self, result):
        cell = result.cell
        self.emit(1, f'cell ("{cell.name}") {{')
        self.leakage(result)
        self.cell_attributes(result)
        for pin in sorted(cell.supplies):
            self.pg_pin(cell, pin)
        for pin in cell.inputs:
            self.input_pin(result, pin)
        for pin in cell.outputs:
            self.output_pin(result, pin)
        self.emit(1, "}")

    def leakage(self, result):
        for when, watts in sorted(result.leakage.items()):
            self.emit(2, "leakage_power () {")
            self.emit(3, f"value : {number(watts * NW)};")
            self.emit(3, f'when : "{when}";')
            self.emit(2, "}")

    def cell_attributes(self, result):
        cell = result.cell
        if primary_supply(cell) == "KAPWR":
            self.emit(2, 'always_on : "true";')
        if isolation_enable(cell):
            self.emit(2, 'is_isolation_cell : "true";')
        self.emit(2, f"area : {number(cell.area)};")
        self.emit(2, f'cell_footprint : "{footprint(cell.name)}";')
        self.emit(2, f"cell_leakage_power : {number(np.mean(list(result.leakage.values())) * NW)};")
        if cell.latch:
            self.emit(2, f'latch ("{cell.latch["state"]}","{cell.latch["state_inverted"]}") {{')
            self.emit(3, f'data_in : "{cell.latch["data_in"]}";')
            self.emit(3, f'enable : "{cell.latch["enable"]}";')
            self.emit(2, "}")

    def pg_pin(self, cell, pin):
        self.emit(2, f'pg_pin ("{pin}") {{')
        if pin in BIAS:
            self.emit(3, f'pg_type : "{BIAS[pin]}";')
            self.emit(3, 'physical_connection : "device_layer";')
        elif pin == "KAPWR":
            self.emit(3, 'pg_type : "backup_power";')
        elif cell.supplies[pin] == "power":
            self.emit(3, 'pg_type : "primary_power";')
            self.emit(3, 'related_bias_pin : "VPB";')
        else:
            self.emit(3, 'pg_type : "primary_ground";')
            self.emit(3, 'related_bias_pin : "VNB";')
        self.emit(3, f'voltage_name : "{pin}";')
        self.emit(2, "}")

    def input_pin(self, result, pin):
        cell, capacitance = result.cell, result.capacitance[pin]
        enable = isolation_enable(cell)
        self.emit(2, f'pin ("{pin}") {{')
        self.emit(3, f"capacitance : {number(max(capacitance.values()) * PF)};")
        if cell.latch:
            self.emit(3, f'clock : "{"true" if pin == cell.latch["enable"] else "false"}";')
        self.emit(3, 'direction : "input";')
        self.emit(3, f'driver_waveform_fall : "{self.drivers["fall"].name}";')
        self.emit(3, f'driver_waveform_rise : "{self.drivers["rise"].name}";')
        self.emit(3, f"fall_capacitance : {number(capacitance['fall'] * PF)};")
        if enable:
            self.emit(3, f'isolation_cell_{"enable" if pin == enable else "data"}_pin : "true";')
        # a pin whose tables stop short of the library's slew index has a limit of its own
        limit = result.pin_limits[pin][0] if pin in result.pin_limits else self.max_transition
        self.emit(3, f"max_transition : {number(limit * NS)};")
        self.emit(3, f'related_ground_pin : "{GROUND}";')
        self.emit(3, f'related_power_pin : "{primary_supply(cell)}";')
        self.emit(3, f"rise_capacitance : {number(capacitance['rise'] * PF)};")
        if cell.latch and pin == cell.latch["data_in"]:
            for kind in ("setup", "hold"):
                self.constraint(result, kind)
        if cell.latch and pin == cell.latch["enable"]:
            self.pulse_width(result)
        self.emit(2, "}")

    def constraint(self, result, kind):
        """setup_falling or hold_falling of the data on the enable, both data edges, unless the search failed."""
        cell = result.cell
        tables = {edge: result.constraints.get((kind, edge)) for edge in ("fall", "rise")}
        if kind in result.left_out_constraints or not all(tables.values()):
            return
        self.emit(3, "timing () {")
        for edge in ("fall", "rise"):
            found = tables[edge]
            self.constraint_table(4, f"{edge}_constraint", found.enable_slews, found.data_slews, found.values)
        self.emit(4, f'related_pin : "{cell.latch["enable"]}";')
        self.emit(4, f'timing_type : "{kind}_falling";')
        self.emit(4, f"violation_delay_degrade_pct : {number(limits.VIOLATION_DELAY_DEGRADE_PCT)};")
        self.emit(3, "}")

    def pulse_width(self, result):
        """min_pulse_width of the enable's high pulse, the worse of the two stored levels."""
        cell = result.cell
        found = result.constraints.get(("pulse", "rise"))
        if "pulse" in result.left_out_constraints or found is None:
            return
        self.emit(3, "timing () {")
        self.emit(4, f'related_output_pin : "{cell.outputs[0]}";')
        self.emit(4, f'related_pin : "{cell.latch["enable"]}";')
        self.constraint_table(4, "rise_constraint", found.enable_slews, None, found.values)
        self.emit(4, 'timing_type : "min_pulse_width";')
        self.emit(4, f"violation_delay_degrade_pct : {number(limits.VIOLATION_DELAY_DEGRADE_PCT)};")
        self.emit(3, "}")

    def constraint_table(self, depth, group, related, constrained, values):
        if constrained is None:
            name = f"pulse_{len(related)}"
            self.templates[name] = ("pulse", len(related), 0)
            self.emit(depth, f'{group} ("{name}") {{')
            self.emit(depth + 1, f'index_1("{row(related, NS)}");')
            self.emit(depth + 1, f'values("{row(values, NS)}");')
            self.emit(depth, "}")
            return
        name = f"vio_{len(related)}_{len(constrained)}"
        self.templates[name] = ("constraint", len(related), len(constrained))
        self.two_axes(depth, group, name, related, constrained, NS, values, NS)

    def output_pin(self, result, pin):
        cell, supply = result.cell, primary_supply(result.cell)
        arcs = [arc for arc in result.arcs if arc.pin == pin]
        self.emit(2, f'pin ("{pin}") {{')
        self.emit(3, 'direction : "output";')
        self.emit(3, f'function : "{liberty_function(cell.functions[pin])}";')
        for arc in arcs:
            self.internal_power(result, arc)
        self.emit(3, f"max_capacitance : {number(result.max_capacitance[pin] * PF)};")
        self.emit(3, f"max_transition : {number(self.max_transition * NS)};")
        self.emit(3, f'power_down_function : "(!{supply}+{GROUND})";')
        self.emit(3, f'related_ground_pin : "{GROUND}";')
        self.emit(3, f'related_power_pin : "{supply}";')
        for arc in arcs:
            self.timing(result, arc)
        self.emit(2, "}")

    def internal_power(self, result, arc):
        # a table whose second simulation missed is left out
        edges = [edge for edge in ("fall", "rise") if (arc.name, edge) not in result.left_out_power]
        if not edges:
            return
        self.emit(3, "internal_power () {")
        self.emit(4, f'related_pin : "{arc.related}";')
        for edge in edges:
            found = result.tables[(arc.name, edge)]
            self.table(4, "power", f"{edge}_power", found.slews, found.loads, found.energy, PJ)
        self.emit(3, "}")

    def timing(self, result, arc):
        self.emit(3, "timing () {")
        for edge in ("fall", "rise"):
            found = result.tables[(arc.name, edge)]
            self.table(4, "delay", f"cell_{edge}", found.slews, found.loads, found.delay, NS)
        self.emit(4, f'related_pin : "{arc.related}";')
        for edge in ("fall", "rise"):
            found = result.tables[(arc.name, edge)]
            self.table(4, "delay", f"{edge}_transition", found.slews, found.loads, found.transition, NS)
        self.emit(4, f'timing_sense : "{arc.sense}";')
        self.emit(4, f'timing_type : "{arc.timing_type}";')
        self.emit(3, "}")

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
        for line in self.banner:
            self.emit(0, f"/* {line} */")
        self.emit(0, f'library ("brinkliberty_sky130_fd_sc_hd__{self.corner.name}") {{')
        self.units()
        self.conditions()
        self.thresholds()
        for name, (kind, rows, columns) in sorted(self.templates.items()):
            self.template(name, kind, rows, columns)
        self.driver_waveforms()

    def units(self):
        header = self.header
        self.emit(1, 'technology("cmos");')
        self.emit(1, f'delay_model : "{header["delay_model"]}";')
        self.emit(1, 'bus_naming_style : "%s[%d]";')
        for key in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit"):
            self.emit(1, f'{key} : "{header[key]}";')
        value, unit = header["capacitive_load_unit"]
        self.emit(1, f'capacitive_load_unit({number(value)}, "{unit}");')
        for key, value in (("default_cell_leakage_power", 0), ("default_fanout_load", 1), ("default_inout_pin_cap", 0),
                           ("default_input_pin_cap", 0), ("default_output_pin_cap", 0)):
            self.emit(1, f"{key} : {value};")
        self.emit(1, f"default_max_transition : {number(self.max_transition * NS)};")

    def conditions(self):
        corner = self.corner
        self.emit(1, f'default_operating_conditions : "{corner.name}";')
        self.emit(1, f'operating_conditions ("{corner.name}") {{')
        self.emit(2, f"voltage : {number(corner.vdd)};")
        self.emit(2, "process : 1;")
        self.emit(2, f"temperature : {number(corner.temp)};")
        self.emit(2, 'tree_type : "balanced_tree";')
        self.emit(1, "}")
        self.emit(1, f"nom_process : 1;")
        self.emit(1, f"nom_temperature : {number(corner.temp)};")
        self.emit(1, f"nom_voltage : {number(corner.vdd)};")
        for pin in ("VPWR", "KAPWR", "VGND", "VPB", "VNB"):
            self.emit(1, f'voltage_map("{pin}", {number(0 if pin in ("VGND", "VNB") else corner.vdd)});')

    def thresholds(self):
        corner = self.corner
        for edge in ("fall", "rise"):
            self.emit(1, f"input_threshold_pct_{edge} : {number(corner.input_pct)};")
            self.emit(1, f"output_threshold_pct_{edge} : {number(corner.output_pct)};")
            self.emit(1, f"slew_lower_threshold_pct_{edge} : {number(corner.thresholds[edge][0])};")
            self.emit(1, f"slew_upper_threshold_pct_{edge} : {number(corner.thresholds[edge][1])};")
        self.emit(1, f"slew_derate_from_library : {number(corner.derate)};")
        self.emit(1, f'in_place_swap_mode : "{self.header["in_place_swap_mode"]}";')

    def driver_waveforms(self):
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
            self.emit(2, f'index_2("{", ".join(number(share) for share in wave.shares)}");')
            body = ", \\\n".join("            " + f'"{row(times, NS, waveform.TIME_DIGITS)}"' for times in wave.rows)
            self.emit(2, "values(" + body.lstrip() + ");")
            self.emit(1, "}")

    def template(self, name, kind, rows, columns):
        if kind in ("constraint", "pulse"):
            self.emit(1, f'lu_table_template ("{name}") {{')
            self.emit(2, 'variable_1 : "related_pin_transition";')
            if kind == "constraint":
                self.emit(2, 'variable_2 : "constrained_pin_transition";')
            self.emit(2, f'index_1("{", ".join(str(i + 1) for i in range(rows))}");')
            if kind == "constraint":
                self.emit(2, f'index_2("{", ".join(str(i + 1) for i in range(columns))}");')
            self.emit(1, "}")
            return
        group = "power_lut_template" if kind == "power" else "lu_table_template"
        first = "input_transition_time" if kind == "power" else "input_net_transition"
        self.emit(1, f'{group} ("{name}") {{')
        self.emit(2, f'variable_1 : "{first}";')
        self.emit(2, 'variable_2 : "total_output_net_capacitance";')
        self.emit(2, f'index_1("{", ".join(str(i + 1) for i in range(rows))}");')
        self.emit(2, f'index_2("{", ".join(str(i + 1) for i in range(columns))}");')
        self.emit(1, "}")


def closure_misses(text, tolerance):
    """[(cell, where, slew, limit)] for every output slew of a Liberty text that lies outside a slew index it may
    meet: past the library's default_max_transition times one plus the tolerance, or, while within an input
    pin's own max_transition, past the last index slew of that pin's tables times one plus the tolerance."""
    from liberty.parser import parse_liberty

    library = parse_liberty(text)
    limit = float(library["default_max_transition"])
    if not limit > 0:
        raise ValueError(f"default_max_transition {limit} is not positive")

    # every output slew, and each input pin's own limit and the end of its index
    misses, slews, ends = [], [], []
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        tops = {}
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                if group["related_pin"] is None:
                    continue
                related = str(group["related_pin"]).strip('"')
                for table in group.groups:
                    if table["index_1"] is not None:
                        tops[related] = min(tops.get(related, np.inf), float(np.max(table.get_array("index_1"))))
            for timing in pin.get_groups("timing"):
                for edge in ("rise", "fall"):
                    for table in timing.get_groups(f"{edge}_transition"):
                        values = np.asarray(table.get_array("values"), dtype=float)
                        slews.append(values.ravel())
                        worst = float(np.max(values))
                        if worst > limit * (1 + tolerance):
                            misses.append((name, f"{pin.args[0]}/{timing['related_pin']}/{edge}", worst, limit))
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "input":
                continue
            own = limit if pin["max_transition"] is None else float(pin["max_transition"])
            where = str(pin.args[0]).strip('"')
            if not own > 0:
                raise ValueError(f"{name} pin {where}: max_transition {own} is not positive")
            if where not in tops:
                raise ValueError(f"{name} pin {where}: no table is related to it")
            ends.append((name, where, own, tops[where]))
    if not slews:
        raise ValueError("the library holds no transition table")

    # an output slew that a pin allows must lie inside its index
    every = np.concatenate(slews)
    for name, where, own, top in ends:
        allowed = every[(every <= own) & (every > top * (1 + tolerance))]
        if allowed.size:
            misses.append((name, f"{where} index", float(np.max(allowed)), top))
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
