"""The Liberty writer, read back with liberty-parser."""
import re
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from brinkliberty import arcs, characterise, liberty, limits, simulation
from brinkliberty.grid import Table
from brinkliberty.config import load_config

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_025C_0v30", "tt_025C_0v40", "tt_025C_1v80"]


def fake_result(kit, caps, left_out_power=(), table_slews=None):
    """A library of clkinvkapwr_8 whose slew index ends at its max_transition of 20 us; with table_slews, pin A's
    tables stop at the last of them, which is its own max_transition."""
    config = load_config(ROOT / "config" / "ci.toml", ROOT)
    corner = config.corners[1]
    cell = kit.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8")
    result = characterise.CellResult(cell=cell, corner=corner, max_capacitance={"Y": 1.42457e-12})
    result.leakage = {"A": 2e-14, "!A": 4e-14}
    result.capacitance = {"A": caps}
    result.arcs = arcs.combinational_arcs(cell)
    slews, loads = [1e-6, 4e-6, 20e-6], [1e-15, 3e-15]
    if table_slews:
        result.pin_limits = {"A": (table_slews[-1], "made up")}
    rows = table_slews or slews
    grid = np.arange(2.0 * len(rows)).reshape(len(rows), 2)
    for edge in ("rise", "fall"):
        result.tables[("A_Y", edge)] = Table(rows, loads, 1e-6 * (grid + 1), 2e-6 * (grid + 1), 1e-16 * (grid + 1))
    result.left_out_power = {key: "missed" for key in left_out_power}
    drivers = simulation.driver_waveforms(corner, slews)
    writer = liberty.Writer(kit.header(), corner, slews, 20e-6, drivers, ["test library"])
    return parse_liberty(writer.write([result])), writer


@pytest.mark.parametrize("rise, fall", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_capacitance_is_the_larger_edge(kit, rise, fall):
    lib, _ = fake_result(kit, {"rise": rise, "fall": fall})
    pin = lib.get_groups("cell")[0].get_groups("pin")[0]
    assert float(pin["capacitance"]) == pytest.approx(3e-3)
    assert float(pin["rise_capacitance"]) == pytest.approx(rise * 1e12)
    assert float(pin["fall_capacitance"]) == pytest.approx(fall * 1e12)


def test_kapwr_cell_groups(kit):
    lib, _ = fake_result(kit, {"rise": 2e-15, "fall": 2e-15})
    cell = lib.get_groups("cell")[0]
    assert cell["always_on"] == "true" or str(cell["always_on"]).strip('"') == "true"
    pg = {str(group.args[0]).strip('"'): str(group["pg_type"]).strip('"') for group in cell.get_groups("pg_pin")}
    assert pg["KAPWR"] == "backup_power" and pg["VGND"] == "primary_ground" and pg["VPB"] == "nwell"
    out = [pin for pin in cell.get_groups("pin") if str(pin["direction"]).strip('"') == "output"][0]
    assert str(out["related_power_pin"]).strip('"') == "KAPWR"
    assert str(out["function"]).strip('"') == "(!A)"
    timing = out.get_groups("timing")[0]
    assert str(timing["timing_sense"]).strip('"') == "negative_unate"
    assert float(cell["cell_leakage_power"]) == pytest.approx(3e-5)


def test_tables_carry_values_and_units(kit):
    lib, _ = fake_result(kit, {"rise": 2e-15, "fall": 2e-15})
    timing = lib.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    rise = timing.get_groups("cell_rise")[0]
    assert str(rise.args[0]).strip('"') == "del_1_3_2"
    assert rise.get_array("index_1")[0][0] == pytest.approx(1000.0)
    assert rise.get_array("index_2")[0][1] == pytest.approx(0.003)
    assert rise.get_array("values")[2][1] == pytest.approx(6000.0)


def template_sizes(lib):
    """{name: index sizes}; a pulse-width template has index_1 alone."""
    return {str(group.args[0]).strip('"'): tuple(len(group.get_array(f"index_{k}")[0]) for k in (1, 2)
                                                 if group[f"index_{k}"] is not None)
            for kind in ("lu_table_template", "power_lut_template") for group in lib.get_groups(kind)}


def check_templates(lib):
    sizes = template_sizes(lib)
    seen = 0
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                for table in group.groups:
                    name = str(table.args[0]).strip('"')
                    values = table.get_array("values")
                    if name.startswith("pulse_"):
                        assert sizes[name] == (values.size,) and values.shape[0] == 1
                        assert name == f"pulse_{values.size}"
                    else:
                        assert sizes[name] == values.shape, f"{table.group_name} names {name} but holds {values.shape}"
                        assert re.fullmatch(rf"(del_1|power|vio)_{values.shape[0]}_{values.shape[1]}", name)
                    seen += 1
    return seen


def test_each_table_names_a_template_of_its_own_size(kit):
    lib, _ = fake_result(kit, {"rise": 2e-15, "fall": 2e-15})
    assert check_templates(lib) == 6


def test_tables_stopped_at_a_pin_limit_name_templates_of_their_own_size(kit):
    lib, writer = fake_result(kit, {"rise": 2e-15, "fall": 2e-15}, table_slews=[1e-6, 4e-6])
    assert check_templates(lib) == 6
    assert set(writer.templates) == {"del_1_2_2", "power_2_2"}
    pins = {str(pin.args[0]).strip('"'): pin for pin in lib.get_groups("cell")[0].get_groups("pin")}
    assert float(pins["A"]["max_transition"]) == pytest.approx(4000.0)
    assert float(pins["Y"]["max_transition"]) == pytest.approx(20000.0)
    assert float(lib["default_max_transition"]) == pytest.approx(20000.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_written_library_reads_back(corner):
    path = ROOT / "build" / "lib" / corner / f"brinkliberty_sky130_fd_sc_hd__{corner}.lib"
    assert path.is_file(), f"{path} is missing: run brinkliberty characterise config/ci.toml first"
    lib = parse_liberty(path.read_text())
    assert check_templates(lib) > 0
    waves = {str(group["driver_waveform_name"]).strip('"'): group for group in lib.get_groups("normalized_driver_waveform")}
    assert set(waves) == {"brink_fall", "brink_rise"}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') == "input":
                assert str(pin["driver_waveform_rise"]).strip('"') == "brink_rise"
                assert str(pin["driver_waveform_fall"]).strip('"') == "brink_fall"


@pytest.mark.parametrize("corner", CORNERS)
def test_written_library_banner_gives_its_thresholds_and_vshape(corner):
    import dataclasses
    import json

    from brinkliberty import cli

    path = ROOT / "build" / "lib" / corner / f"brinkliberty_sky130_fd_sc_hd__{corner}.lib"
    # the configuration as the run named it
    named = json.loads((ROOT / "build" / "lib" / "summary.json").read_text())["config"]
    config = dataclasses.replace(load_config(ROOT / named, ROOT), path=named)
    head = path.read_text().split("library (", 1)[0]
    assert f"/* {cli.settings_line(config, [c for c in config.corners if c.name == corner][0])} */" in head
    assert "not yet fitted" not in head


@pytest.mark.parametrize("corner", CORNERS)
def test_driver_table_slews_equal_their_index(corner):
    # the slew between the library's own thresholds, read back from its table, equals each row's index
    path = ROOT / "build" / "lib" / corner / f"brinkliberty_sky130_fd_sc_hd__{corner}.lib"
    lib = parse_liberty(path.read_text())
    for group in lib.get_groups("normalized_driver_waveform"):
        edge = str(group["driver_waveform_name"]).strip('"').split("_")[1]
        lower = float(lib[f"slew_lower_threshold_pct_{edge}"]) / 100
        upper = float(lib[f"slew_upper_threshold_pct_{edge}"]) / 100
        marks = (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)
        slews, shares = group.get_array("index_1")[0], group.get_array("index_2")[0]
        for slew, times in zip(slews, group.get_array("values")):
            first, second = np.interp(marks, shares, times)
            assert second - first == pytest.approx(slew, rel=2e-5)


@pytest.mark.parametrize("left_out, kept", [((), ["fall_power", "rise_power"]), ((("A_Y", "rise"),), ["fall_power"]),
                                            ((("A_Y", "fall"),), ["rise_power"]),
                                            ((("A_Y", "rise"), ("A_Y", "fall")), [])])
def test_a_power_table_left_out_is_not_written(kit, left_out, kept):
    lib, _ = fake_result(kit, {"rise": 2e-15, "fall": 2e-15}, left_out)
    out = [pin for pin in lib.get_groups("cell")[0].get_groups("pin") if str(pin["direction"]).strip('"') == "output"][0]
    tables = [table.group_name for group in out.get_groups("internal_power") for table in group.groups]
    assert sorted(tables) == kept
    assert len(out.get_groups("timing")[0].groups) == 4


def test_max_capacitance_is_the_kits(kit):
    lib, _ = fake_result(kit, {"rise": 2e-15, "fall": 2e-15})
    out = [pin for pin in lib.get_groups("cell")[0].get_groups("pin") if str(pin["direction"]).strip('"') == "output"][0]
    assert float(out["max_capacitance"]) == pytest.approx(1.42457)


def closure_case(kit, top, where="last"):
    """The fake library whose transition tables hold `top` of max_transition at their first or last entry."""
    _, writer = fake_result(kit, {"rise": 2e-15, "fall": 2e-15})
    text = "\n".join(writer.lines) + "\n"
    # the fake's transition tables hold 2000 to 12000 ns under a max_transition of 20000 ns
    assert "default_max_transition : 20000;" in text
    return re.sub(r"(fall|rise)_transition \(\"del_1_3_2\"\) \{(.*?)\}",
                  lambda m: m.group(0).replace(*(("12000", f"{20000 * top:.8g}") if where == "last"
                                                 else ('"2000,', f'"{20000 * top:.8g},'))), text, flags=re.S)


@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("top, misses", [(1.0, 0), (1.00099, 0), (1.00101, 2)])
def test_closure_holds_within_its_tolerance(kit, top, misses, where):
    found = liberty.closure_misses(closure_case(kit, top, where), limits.SLEW_CLOSURE_TOLERANCE)
    assert len(found) == misses
    assert all(worst == pytest.approx(20000 * top, rel=1e-9) for _, _, worst, _ in found)


def pin_closure_case(kit, own, slowest):
    """The fake library with pin A's tables stopped at 12 us, its max_transition written as `own` times that, and
    the slowest output slew at `slowest` times it."""
    _, writer = fake_result(kit, {"rise": 2e-15, "fall": 2e-15}, table_slews=[1e-6, 4e-6, 12e-6])
    text = "\n".join(writer.lines) + "\n"
    # pin A's limit, and the last row of both transition tables, which hold 2000 to 12000 ns
    assert text.count("max_transition : 12000;") == 1 and text.count('"10000, 12000");') == 2
    text = text.replace("max_transition : 12000;", f"max_transition : {12000 * own:.8g};")
    return re.sub(r"(fall|rise)_transition \(\"del_1_3_2\"\) \{(.*?)\}",
                  lambda m: m.group(0).replace('"10000, 12000");', f'"10000, {12000 * slowest:.8g}");'), text, flags=re.S)


@pytest.mark.parametrize("own, slowest, misses", [
    (1.0, 1.0, 0),
    # the pin allows a slew just past the end of its index and the tolerance, and an output gives one
    (1.00101, 1.00101, 1),
    (1.00101, 1.00099, 0),
    # a slew past the pin's own limit is a violation that STA reports, so the pin's index need not hold it
    (1.0, 1.00101, 0),
])
def test_closure_holds_each_pin_to_its_own_limit(kit, own, slowest, misses):
    found = liberty.closure_misses(pin_closure_case(kit, own, slowest), limits.SLEW_CLOSURE_TOLERANCE)
    assert len(found) == misses
    assert all(where == "A index" and worst == pytest.approx(12000 * slowest) and top == pytest.approx(12000)
               for _, where, worst, top in found)


@pytest.mark.parametrize("old, new", [("max_transition : 12000;", "max_transition : 0;"),
                                      ("max_transition : 12000;", "max_transition : -5;"),
                                      ('related_pin : "A";', 'related_pin : "B";')])
def test_closure_of_a_garbled_pin_limit_or_a_pin_without_tables_fails(kit, old, new):
    text = pin_closure_case(kit, 1.0, 1.0).replace(old, new)
    with pytest.raises(ValueError):
        liberty.closure_misses(text, limits.SLEW_CLOSURE_TOLERANCE)


@pytest.mark.parametrize("text", ["library (x) {\n default_max_transition : 1;\n}\n", "not liberty at all {"])
def test_closure_of_a_library_without_tables_or_garbled_fails(text):
    with pytest.raises(Exception):
        liberty.closure_misses(text, limits.SLEW_CLOSURE_TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_written_library_output_slews_lie_inside_every_slew_index(corner):
    path = ROOT / "build" / "lib" / corner / f"brinkliberty_sky130_fd_sc_hd__{corner}.lib"
    assert path.is_file(), f"{path} is missing: run brinkliberty characterise config/ci.toml first"
    assert liberty.closure_misses(path.read_text(), limits.SLEW_CLOSURE_TOLERANCE) == []


def test_footprint_drops_the_drive_strength():
    assert liberty.footprint("sky130_fd_sc_hd__lpflow_clkinvkapwr_8") == "sky130_fd_sc_hd__clkinvkapwr"
    assert liberty.footprint("sky130_fd_sc_hd__inv_12") == "sky130_fd_sc_hd__inv"


def test_isolation_pins(kit):
    assert liberty.isolation_enable(kit.cell("sky130_fd_sc_hd__lpflow_inputiso1n_1")) == "SLEEP_B"
    assert liberty.isolation_enable(kit.cell("sky130_fd_sc_hd__lpflow_isobufsrc_4")) == "SLEEP"
    assert liberty.isolation_enable(kit.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_8")) is None
    odd = SimpleNamespace(name="sky130_fd_sc_hd__lpflow_inputiso0p_1", inputs=["A", "B", "SLEEP"])
    with pytest.raises(ValueError):
        liberty.isolation_enable(odd)


@pytest.mark.parametrize("corner", CORNERS)
def test_written_latch_carries_its_groups(corner):
    import json

    path = ROOT / "build" / "lib" / corner / f"brinkliberty_sky130_fd_sc_hd__{corner}.lib"
    summary = json.loads((ROOT / "build" / "lib" / "summary.json").read_text())
    name = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    left_out = summary["corners"][corner]["cells"][name].get("left_out_constraints", {})
    cell = [c for c in parse_liberty(path.read_text()).get_groups("cell") if str(c.args[0]).strip('"') == name][0]
    group = cell.get_groups("latch")[0]
    assert [str(arg).strip('"') for arg in group.args] == ["IQ", "IQ_N"]
    assert str(group["data_in"]).strip('"') == "D" and str(group["enable"]).strip('"') == "SLEEP_B"
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    kinds = {pin: sorted(str(t["timing_type"]).strip('"') for t in group.get_groups("timing")) for pin, group in pins.items()}
    assert kinds["Q"] == ["combinational", "rising_edge"]
    assert kinds["D"] == sorted(f"{kind}_falling" for kind in ("hold", "setup") if kind not in left_out)
    assert kinds["SLEEP_B"] == ([] if "pulse" in left_out else ["min_pulse_width"])
    assert str(pins["SLEEP_B"]["clock"]).strip('"') == "true" and str(pins["D"]["clock"]).strip('"') == "false"
    for timing in pins["D"].get_groups("timing"):
        kind = str(timing["timing_type"]).strip('"').removesuffix("_falling")
        for edge in ("rise", "fall"):
            group = timing.get_groups(f"{edge}_constraint")[0]
            values = np.array(group.get_array("values"), dtype=float)
            table = summary["corners"][corner]["cells"][name]["constraints"][f"{kind}/{edge}"]
            # the kit's 3 by 3 shape or more, refined between points, under a template of its own size
            shape = (len(table["enable_slews"]), len(table["data_slews"]))
            assert values.shape == shape and min(shape) >= 3 and np.all(np.isfinite(values))
            assert str(group.args[0]).strip('"') == f"vio_{shape[0]}_{shape[1]}"
            assert table["worst_centre"] <= 1.0
