"""OpenSTA reads the written libraries cleanly and Yosys maps a small design onto them."""
import json
import os
import re
import shutil
import subprocess

import pytest

from brinkliberty import characterise, tools
from brinkliberty.tools import ToolError
from brinkliberty.config import load_config

CORNERS = ["tt_025C_0v30", "tt_025C_0v40", "tt_025C_1v80"]
# the small design, and an adder that ABC maps onto isobufsrc_4 too, through its SLEEP input
DESIGNS = [("small_inverters.v", "small_inverters"), ("adder4.v", "adder4")]
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"


@pytest.fixture(scope="session")
def cases(root):
    return root / "tests" / "cases"


def written(root, corner):
    path = root / "build" / "lib" / corner / f"brinkliberty_sky130_fd_sc_hd__{corner}.lib"
    assert path.is_file(), f"{path} was not written"
    return path


def tables(text, template):
    """(index_1 length, index_2 length, row count, row lengths) of each table naming template."""
    found = []
    pattern = rf'\w+\s*\("{template}"\)\s*\{{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\((.*?)\);'
    for index_1, index_2, values in re.findall(pattern, text, re.S):
        rows = re.findall(r'"([^"]*)"', values)
        found.append((len(index_1.split(",")), len(index_2.split(",")), len(rows),
                      {len(row.split(",")) for row in rows}))
    return found


# a child left in the background holds the pipes open after the shell is killed
HANGING = f"{shutil.which('sleep')} 60 & {shutil.which('sleep')} 60"


def fake_tool(folder, name, body):
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return path


# OpenSTA

@pytest.mark.sim
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_written_library_without_warning(root, corner):
    assert tools.sta_messages(written(root, corner)) == []


@pytest.mark.sim
def test_sta_warning_on_short_table_row_is_reported(cases):
    messages = tools.sta_messages(cases / "dr2_garbled_row.lib")
    assert any(message.startswith("Warning") and "line 28" in message and "row has 2 columns but axis has 3" in message
               for message in messages), messages


@pytest.mark.sim
def test_sta_syntax_error_is_reported(cases):
    messages = tools.sta_messages(cases / "dr2_garbled_syntax.lib")
    assert any(message.startswith("Error") and "syntax error" in message for message in messages), messages


@pytest.mark.sim
def test_sta_script_exits_non_zero_on_a_bad_library(root, cases, tmp_path):
    command = ["sta", "-no_init", "-no_splash", "-exit", str(root / "sta" / "read_liberty.tcl")]
    for liberty in (cases / "dr2_garbled_syntax.lib", tmp_path / "absent.lib"):
        result = subprocess.run(command, env=dict(os.environ, LIBERTY_FILE=str(liberty)),
                                capture_output=True, text=True, timeout=tools.STA_TIMEOUT, stdin=subprocess.DEVNULL)
        assert result.returncode != 0, (liberty, result.stdout)
        assert "Error" in result.stdout


def test_sta_on_missing_library_raises(tmp_path):
    with pytest.raises(ToolError, match="no Liberty file"):
        tools.sta_messages(tmp_path / "absent.lib")


# refined tables, each naming a template of its own size

@pytest.mark.sim
def test_abc_maps_onto_refined_8x7_tables(cases, tmp_path):
    liberty = cases / "dr2_refined_8x7.lib"
    text = liberty.read_text()
    assert tables(text, "del_1_8_7") == [(8, 7, 8, {7})] * 4
    assert tables(text, "power_7_8") == [(7, 8, 7, {8})] * 2
    assert tools.liberty_cell_names(liberty) == {INVERTER, BUFFER}

    cells = tools.mapped_cells(liberty, output=tmp_path)
    assert INVERTER in cells
    assert cells <= {INVERTER, BUFFER}, cells


@pytest.mark.sim
def test_abc_aborts_on_8x7_table_naming_7x7_template(cases, tmp_path):
    text = (cases / "dr2_refined_8x7.lib").read_text()
    assert text.count('cell_fall ("del_1_8_7")') == 1 and "del_1_7_7" in text
    liberty = tmp_path / "dr2_refined_8x7_on_7x7.lib"
    liberty.write_text(text.replace('cell_fall ("del_1_8_7")', 'cell_fall ("del_1_7_7")'))

    # ABC's Liberty reader asserts that a table's index matches its template's, and aborts
    with pytest.raises(ToolError) as caught:
        tools.mapped_cells(liberty, output=tmp_path / "mapped")
    message = str(caught.value)
    assert "Scl_LibertyScanTable" in message and "Assertion" in message, message
    assert "ABC failed with status 6" in message, message


@pytest.mark.sim
def test_abc_maps_onto_refined_8x7_tables_beside_a_third_cell_class(cases, tmp_path):
    liberty = cases / "dr2_refined_8x7_and2.lib"
    text = liberty.read_text()
    assert tables(text, "del_1_8_7") == [(8, 7, 8, {7})] * 4
    assert tables(text, "power_7_8") == [(7, 8, 7, {8})] * 2

    cells = tools.mapped_cells(liberty, output=tmp_path)
    assert INVERTER in cells and "sky130_fd_sc_hd__and2_1" in cells
    assert cells <= tools.liberty_cell_names(liberty), cells


# Yosys on the written libraries

@pytest.mark.sim
@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_onto_written_library(root, corner, tmp_path):
    liberty = written(root, corner)
    ours = tools.liberty_cell_names(liberty)
    # a cell that the run left out is absent; brinkliberty check holds it to its row in signoff/pending
    summary = json.loads((root / "build" / "lib" / "summary.json").read_text())
    left_out = {cell for cell, found in summary["corners"][corner]["cells"].items() if found["failures"]}
    assert ours == set(load_config(root / "config" / "ci.toml", root).cells) - left_out

    cells = tools.mapped_cells(liberty, output=tmp_path)
    assert INVERTER in cells
    assert cells <= ours, cells
    assert (tmp_path / "mapped.v").is_file() and "Chip area" in (tmp_path / "stat.txt").read_text()


# every path of a mapped design ends at an output port

def internal_ends(liberty, design, top, output):
    """(endpoints that are not ports, endpoint ports, the design's output bits) of a design mapped onto liberty."""
    tools.mapped_cells(liberty, design=design, top=top, output=output)
    ends = tools.path_ends(liberty, output / "mapped.v", top)
    return ([name for name, port in ends if not port], {name for name, port in ends if port},
            tools.output_bits(output / "mapped.json", top))


@pytest.mark.sim
@pytest.mark.parametrize("design, top", DESIGNS)
@pytest.mark.parametrize("corner", CORNERS)
def test_mapped_design_keeps_every_path(root, corner, design, top, tmp_path):
    internal, ports, outputs = internal_ends(written(root, corner), root / "designs" / design, top, tmp_path)
    assert internal == [], f"paths end at internal pins: {internal}"
    assert ports == outputs


@pytest.mark.sim
def test_a_missing_arc_ends_a_path_at_an_internal_pin(root, cases, tmp_path):
    # the AND2 of this case has no B-to-X arc, so the paths from enable through the AND2's B pin end there
    internal, ports, outputs = internal_ends(cases / "and2_without_b_arc.lib", root / "designs" / "small_inverters.v",
                                             "small_inverters", tmp_path)
    assert len(internal) == 4 and all(name.endswith("/B") for name in internal), internal
    assert ports == outputs


def test_path_ends_of_a_missing_netlist_raise(cases, tmp_path):
    with pytest.raises(ToolError, match="no netlist"):
        tools.path_ends(cases / "dr2_refined_8x7_and2.lib", tmp_path / "absent.v", "small_inverters")


@pytest.mark.parametrize("body", ["exit 0", "echo 'end x/B'; echo 'path ends done'", "echo 'path ends done'",
                                  "echo 'end out port'; echo 'Error: link failed'; exit 1"])
def test_path_ends_that_cannot_be_read_raise(cases, monkeypatch, tmp_path, body):
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module small_inverters; endmodule\n")
    fake_tool(tmp_path / "bin", "sta", body)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError):
        tools.path_ends(cases / "dr2_refined_8x7_and2.lib", netlist, "small_inverters")


@pytest.mark.parametrize("text", ["{ not json", '{"modules": {"other": {"ports": {}}}}',
                                  '{"modules": {"top": {"ports": {"a": {"direction": "input", "bits": [2]}}}}}'])
def test_output_bits_of_a_garbled_netlist_raise(tmp_path, text):
    (tmp_path / "mapped.json").write_text(text)
    with pytest.raises(ToolError):
        tools.output_bits(tmp_path / "mapped.json", "top")


def test_output_bits_name_each_bit_of_a_bus(tmp_path):
    ports = {"sum": {"direction": "output", "bits": [2, 3, 4, 5]}, "carry_out": {"direction": "output", "bits": [6]},
             "a": {"direction": "input", "bits": [7]}}
    (tmp_path / "mapped.json").write_text(json.dumps({"modules": {"top": {"ports": ports}}}))
    assert tools.output_bits(tmp_path / "mapped.json", "top") == {"sum[0]", "sum[1]", "sum[2]", "sum[3]", "carry_out"}


# a check that cannot run fails

def test_missing_sta_raises(cases, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ToolError, match="sta not found"):
        tools.sta_messages(cases / "dr2_refined_8x7.lib")


def test_missing_yosys_raises(cases, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ToolError, match="yosys not found"):
        tools.mapped_cells(cases / "dr2_refined_8x7_and2.lib", output=tmp_path)


def test_sta_time_out_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "sta", HANGING)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="timed out"):
        tools.sta_messages(cases / "dr2_refined_8x7.lib", timeout=1)


def test_sta_crash_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "sta", "kill -SEGV $$")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="signal"):
        tools.sta_messages(cases / "dr2_refined_8x7.lib")


def test_sta_unparsed_output_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "sta", "echo 'something unexpected'")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="unparsed"):
        tools.sta_messages(cases / "dr2_refined_8x7.lib")


def test_sta_failure_without_error_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "sta", "exit 1")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="status 1"):
        tools.sta_messages(cases / "dr2_refined_8x7.lib")


def test_sta_unfinished_read_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "sta", "exit 0")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="did not finish"):
        tools.sta_messages(cases / "dr2_refined_8x7.lib")


def test_yosys_time_out_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "yosys", HANGING)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="timed out"):
        tools.mapped_cells(cases / "dr2_refined_8x7_and2.lib", output=tmp_path / "mapped", timeout=1)


def test_yosys_crash_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "yosys", "kill -SEGV $$")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="signal"):
        tools.mapped_cells(cases / "dr2_refined_8x7_and2.lib", output=tmp_path / "mapped")


def test_yosys_without_netlist_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "yosys", "exit 0")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="cannot read the mapped netlist"):
        tools.mapped_cells(cases / "dr2_refined_8x7_and2.lib", output=tmp_path / "mapped")


def test_yosys_garbled_netlist_raises(cases, monkeypatch, tmp_path):
    fake_tool(tmp_path / "bin", "yosys", 'echo "{ not json" > mapped.json')
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="cannot read the mapped netlist"):
        tools.mapped_cells(cases / "dr2_refined_8x7_and2.lib", output=tmp_path / "mapped")
