from pathlib import Path

import pytest

from brinkliberty.kit import Kit, KitError

BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
PORTS = ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR"]


def test_buffer_ports_and_function(kit):
    cell = kit.cell(BUFFER)

    assert cell.ports == PORTS + ["X"]
    assert (cell.inputs, cell.outputs) == (["A"], ["X"])
    assert cell.functions == {"X": "A"}
    assert cell.transistors == 6


def test_inverter_ports_and_function(kit):
    cell = kit.cell(INVERTER)

    assert cell.ports == PORTS + ["Y"]
    assert (cell.inputs, cell.outputs) == (["A"], ["Y"])
    assert cell.functions == {"Y": "!A"}


@pytest.mark.parametrize("name", [BUFFER, INVERTER])
def test_supplies_come_from_the_lef(kit, name):
    cell = kit.cell(name)

    assert "KAPWR" in cell.power_pins
    assert sorted(cell.power_pins) == ["KAPWR", "VPB", "VPWR"]
    assert sorted(cell.ground_pins) == ["VGND", "VNB"]


def test_area_comes_from_the_lef(kit):
    # SIZE 5.980 BY 2.720
    assert kit.cell(INVERTER).area == pytest.approx(5.98 * 2.72, rel=1e-9)
    assert kit.cell(INVERTER).area == pytest.approx(16.2656, rel=1e-9)


def test_typical_models_are_absolute_includes_that_exist(kit):
    lines = kit.model_lines("tt")
    includes = [line for line in lines if line.startswith(".include")]

    assert includes
    for line in includes:
        path = Path(line.split(None, 1)[1].strip('"'))
        assert path.is_absolute() and path.is_file()
    assert all(line.startswith((".include", ".param")) for line in lines)


def test_an_unknown_kit_raises():
    with pytest.raises(KitError):
        Kit("nokit")


def test_an_unknown_cell_raises(kit):
    with pytest.raises(KitError):
        kit.cell("sky130_fd_sc_hd__nocell_1")


def test_the_extracted_netlist_is_read_with_its_capacitors(kit):
    cell = kit.cell(BUFFER)

    assert cell.source.endswith(f"build/extracted/{BUFFER}.spice")
    assert cell.capacitors > 0
    assert "Cw0 A KAPWR" in cell.netlist


@pytest.mark.parametrize("name, farads", [(BUFFER, 0.281992e-12), (INVERTER, 1.42457e-12),
                                          ("sky130_fd_sc_hd__lpflow_isobufsrc_4", 0.254527e-12)])
def test_max_capacitance_is_the_kits(kit, name, farads):
    pins = kit.max_capacitance(name)

    assert list(pins.values()) == [pytest.approx(farads, rel=1e-6)]


def test_max_capacitance_of_an_unknown_cell_raises(kit):
    with pytest.raises(KitError):
        kit.max_capacitance("sky130_fd_sc_hd__nocell_1")


def test_an_unknown_model_section_raises(kit):
    with pytest.raises(KitError):
        kit.model_lines("nosection")


def test_a_kit_tree_without_its_files_raises(tmp_path):
    with pytest.raises(KitError):
        Kit(root=tmp_path)
    assert list(tmp_path.iterdir()) == []


# a made-up inverter in a minimal kit tree, extracted as signoff writes it
SPICE = """\
* sky130_fd_sc_hd__unit_inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__unit_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
Cw0 A VGND 4.505e-17
Cw1 A Y 1.266e-17
.ends sky130_fd_sc_hd__unit_inv_1
"""
VERILOG = """\
module sky130_fd_sc_hd__unit_inv_1 (
    Y,
    A
);
    output Y;
    input  A;
    not not0 (Y, A);
endmodule
"""
LEF = """\
MACRO sky130_fd_sc_hd__unit_inv_1
  SIZE 1.380 BY 2.720 ;
  PIN A
    USE SIGNAL ;
  END A
  PIN VGND
    USE GROUND ;
  END VGND
  PIN VNB
    USE GROUND ;
  END VNB
  PIN VPB
    USE POWER ;
  END VPB
  PIN VPWR
    USE POWER ;
  END VPWR
  PIN Y
    USE SIGNAL ;
  END Y
END sky130_fd_sc_hd__unit_inv_1
"""
MODELS = """\
.lib tt
.param mismatch_factor=1
.include "unit_models.spice"
.endl tt

.lib unit_missing
.include "unit_missing.spice"
.endl unit_missing

.lib unit_garbled
.include "unit_models.spice"
.model unit_nfet nmos
.endl unit_garbled
"""


def fake_tree(root, spice=SPICE):
    library = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    combined = root / "sky130A" / "libs.tech" / "combined"
    files = {
        root / "extracted" / "sky130_fd_sc_hd__unit_inv_1.spice": spice,
        library / "verilog" / "sky130_fd_sc_hd.v": VERILOG,
        library / "lef" / "sky130_fd_sc_hd.lef": LEF,
        library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib": "library (unit) {\n}\n",
        combined / "sky130.lib.spice": MODELS,
        combined / "unit_models.spice": "* models\n",
    }
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def snapshot(root):
    return {path: path.read_bytes() for path in root.rglob("*") if path.is_file()}


def fake_kit(root, spice=SPICE):
    return Kit(root=fake_tree(root, spice), extracted=root / "extracted")


def test_fake_tree_reads_its_inverter(tmp_path):
    cell = fake_kit(tmp_path).cell("sky130_fd_sc_hd__unit_inv_1")

    assert cell.functions == {"Y": "!A"}
    assert (cell.transistors, cell.capacitors) == (2, 2)
    assert cell.area == pytest.approx(1.38 * 2.72, rel=1e-9)
    assert Kit(root=tmp_path).model_lines("tt")[-1] == \
        f'.include "{tmp_path / "sky130A" / "libs.tech" / "combined" / "unit_models.spice"}"'


@pytest.mark.parametrize("bad_line", [
    "X1 Y A VPWR VPB",
    "R1 Y A 1k",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w0.63 l=0.15",
    "X1 Y A VPWR VPB pfet w=0.63 l=0.15",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15\nCw2 A VPB",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15\nCw2 A VPB 1.2e-1x7",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15\nCw2 A VPB -1e-17",
    "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15\nCw2 A VPB 1e-17 2e-17",
])
def test_a_garbled_netlist_raises_and_writes_nothing(tmp_path, bad_line):
    spice = SPICE.replace("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15", bad_line)
    kit = fake_kit(tmp_path, spice)
    before = snapshot(tmp_path)

    with pytest.raises(KitError, match="garbled"):
        kit.cell("sky130_fd_sc_hd__unit_inv_1")
    assert snapshot(tmp_path) == before


def test_a_missing_extracted_netlist_raises_and_never_falls_back(tmp_path):
    kit = fake_kit(tmp_path)
    (tmp_path / "extracted" / "sky130_fd_sc_hd__unit_inv_1.spice").unlink()
    plain = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    plain.parent.mkdir(parents=True)
    plain.write_text(SPICE)

    with pytest.raises(KitError, match="signoff extract"):
        kit.cell("sky130_fd_sc_hd__unit_inv_1")


@pytest.mark.parametrize("section", ["unit_missing", "unit_garbled"])
def test_a_garbled_model_section_raises_and_writes_nothing(tmp_path, section):
    kit = fake_kit(tmp_path)
    before = snapshot(tmp_path)

    with pytest.raises(KitError):
        kit.model_lines(section)
    assert snapshot(tmp_path) == before


@pytest.mark.parametrize("value, fails", [("0.0", True), ("-0.1", True), (None, True), ("0.0845", False)])
def test_max_capacitance_that_is_missing_or_not_positive_raises(tmp_path, monkeypatch, value, fails):
    kit = fake_kit(tmp_path)
    limit = f"            max_capacitance : {value};\n" if value else ""
    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(
        'library (unit) {\n    cell ("sky130_fd_sc_hd__unit_inv_1") {\n        pin ("Y") {\n'
        f'{limit}            direction : "output";\n        }}\n    }}\n}}\n')
    monkeypatch.setattr(kit, "header", lambda: {"capacitive_load_unit": (1.0, "pf")})
    if fails:
        with pytest.raises(KitError, match="max_capacitance"):
            kit.max_capacitance("sky130_fd_sc_hd__unit_inv_1")
    else:
        assert kit.max_capacitance("sky130_fd_sc_hd__unit_inv_1") == {"Y": pytest.approx(0.0845e-12)}


# the isolation latch
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
LATCH_GROUP = {"state": "IQ", "state_inverted": "IQ_N", "data_in": "D", "enable": "SLEEP_B"}
CASES = Path(__file__).resolve().parent / "cases" / "latch"


def test_latch_reads_with_its_latch_group(kit):
    cell = kit.cell(LATCH)

    assert cell.latch == LATCH_GROUP
    assert (cell.inputs, cell.outputs) == (["D", "SLEEP_B"], ["Q"])
    assert cell.functions == {"Q": "IQ"}
    assert kit.pin_directions(LATCH) == (["D", "SLEEP_B"], ["Q"])
    assert sorted(cell.power_pins) == ["VPB", "VPWR"]


@pytest.mark.parametrize("name, inputs, outputs, functions", [
    (BUFFER, ["A"], ["X"], {"X": "A"}),
    (INVERTER, ["A"], ["Y"], {"Y": "!A"}),
    ("sky130_fd_sc_hd__lpflow_inputiso0p_1", ["A", "SLEEP"], ["X"], {"X": "(A&!SLEEP)"}),
    ("sky130_fd_sc_hd__lpflow_inputiso1n_1", ["A", "SLEEP_B"], ["X"], {"X": "(A|!SLEEP_B)"}),
    ("sky130_fd_sc_hd__lpflow_isobufsrc_4", ["SLEEP", "A"], ["X"], {"X": "(!SLEEP&A)"}),
])
def test_combinational_cells_read_as_before(kit, name, inputs, outputs, functions):
    cell = kit.cell(name)

    assert (cell.inputs, cell.outputs, cell.functions, cell.latch) == (inputs, outputs, functions, None)


@pytest.mark.parametrize("case, functions", [
    ("powered.v", {"Q": "IQ"}),
    ("powered_notifier.v", {"Q": "IQ"}),
    ("inverted_output.v", {"Q": "IQ_N"}),
])
def test_latch_variants_read(kit, monkeypatch, case, functions):
    monkeypatch.setattr(kit, "verilog", CASES / case)
    cell = kit.cell(LATCH)

    assert (cell.inputs, cell.outputs, cell.functions, cell.latch) == (["D", "SLEEP_B"], ["Q"], functions, LATCH_GROUP)


@pytest.mark.parametrize("case, message", [
    ("missing_net.v", "garbled"),
    ("garbled_net.v", "garbled"),
    ("unclosed_instance.v", "unreadable"),
    ("unknown_udp.v", r"udp_dff\$P is not supported"),
    ("missing_buffer.v", "Q is not a buf or not"),
    ("direct_output.v", "drives output Q directly"),
    ("two_latches.v", "2 storage elements"),
    ("inverted_enable.v", "enable is '!SLEEP_B'"),
    ("notifier_wire.v", "notifier"),
])
def test_a_latch_model_brinkliberty_cannot_read_raises(kit, monkeypatch, case, message):
    monkeypatch.setattr(kit, "verilog", CASES / case)

    with pytest.raises(KitError, match=message):
        kit.cell(LATCH)


def test_state_node_is_the_gate_of_the_output_inverter(kit):
    node, inverted = kit.state_node(kit.cell(LATCH))

    assert (node, inverted) == ("a_476_47", True)


@pytest.mark.parametrize("case", ["two_gates.spice", "pass_gate.spice"])
def test_an_output_not_driven_by_one_inverter_raises(kit, monkeypatch, case):
    monkeypatch.setattr(kit, "netlist_path", lambda name: CASES / case)
    cell = kit.cell(LATCH)

    with pytest.raises(KitError, match="inverter"):
        kit.state_node(cell)


def test_state_node_of_a_combinational_cell_raises(kit):
    with pytest.raises(KitError, match="no latch"):
        kit.state_node(kit.cell(INVERTER))
