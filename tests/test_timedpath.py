"""The five-stage chain timed in OpenSTA on the built libraries."""
import numpy as np
import pytest
from liberty.parser import parse_liberty

from brinkliberty import timedpath
from brinkliberty.timedpath import TimedPathError

CORNER = "tt_025C_0v40"
SLEW = 20e-6
WIRE = 2e-15
STAGES = ["s1", "s2", "s3", "s4", "s5"]
# s1..s4 are positive unate, s5 negative unate
SENSES = {"rise": ["rise"] * 4 + ["fall"], "fall": ["fall"] * 4 + ["rise"]}
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1n_1"


def written(root, corner=CORNER):
    path = root / "build" / "lib" / corner / f"brinkliberty_sky130_fd_sc_hd__{corner}.lib"
    assert path.is_file(), f"{path} was not written"
    return path


def text(value):
    return str(value).strip('"')


@pytest.fixture(scope="module")
def verilog(root):
    return root / "designs" / "chain.v"


@pytest.fixture(scope="module")
def design(verilog):
    return timedpath.read_design(verilog)


@pytest.fixture(scope="module")
def wires(design):
    return {net: WIRE for net in design.wires + design.outputs}


@pytest.fixture(scope="module")
def spef(design, wires, tmp_path_factory):
    return timedpath.write_spef(design, wires, tmp_path_factory.mktemp("spef") / "chain.spef")


@pytest.fixture(scope="module")
def library(root):
    return parse_liberty(written(root).read_text())


@pytest.fixture(scope="module")
def paths(root, verilog, spef, tmp_path_factory):
    """The timed path for an input edge, run once a module."""
    found = {}

    def timed(edge):
        if edge not in found:
            folder = tmp_path_factory.mktemp(f"timed_{edge}")
            found[edge] = timedpath.timed_path(written(root), verilog, spef, SLEW, edge, folder)
        return found[edge]
    return timed


def pin_capacitance(library, cell, pin, kind):
    return float(library.get_group("cell", cell).get_group("pin", pin)[kind])


# SPEF

def test_spef_lumps_the_wire_on_each_net(spef, wires):
    body = spef.read_text()

    assert body.count("*D_NET ") == len(wires)
    assert "*D_NET n1 2\n" in body and "\n1 s1:X 2\n" in body


@pytest.mark.sim
def test_net_capacitance_is_load_pins_plus_wire(root, verilog, design, spef, library):
    # OpenSTA takes the larger of the rise and fall sums
    loads = design.loads("n1")
    rise = sum(pin_capacitance(library, instance.cell, pin, "rise_capacitance") for instance, pin in loads) * 1e-12
    fall = sum(pin_capacitance(library, instance.cell, pin, "fall_capacitance") for instance, pin in loads) * 1e-12
    found = timedpath.net_capacitance(written(root), verilog, spef, "n1")

    assert abs(rise - fall) > 1e-4 * max(rise, fall)
    assert found.wire == pytest.approx(WIRE, rel=1e-6)
    assert found.total == pytest.approx(max(rise, fall) + WIRE, rel=1e-4)


def test_spef_missing_net_raises(design, wires, tmp_path):
    wires = {net: farads for net, farads in wires.items() if net != "n3"}

    with pytest.raises(TimedPathError, match="n3"):
        timedpath.write_spef(design, wires, tmp_path / "chain.spef")


def test_spef_unknown_net_raises(design, wires, tmp_path):
    with pytest.raises(TimedPathError, match="n9"):
        timedpath.write_spef(design, dict(wires, n9=WIRE), tmp_path / "chain.spef")


# path

@pytest.mark.sim
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_path_delay_is_the_sum_of_stage_delays(paths, edge):
    timed = paths(edge)

    assert [stage.instance for stage in timed.stages] == STAGES
    assert [stage.edge for stage in timed.stages] == SENSES[timed.edge]
    assert timed.delay == pytest.approx(sum(stage.delay for stage in timed.stages), rel=1e-9)


@pytest.mark.sim
def test_first_stage_is_the_bilinear_table_value(paths, library):
    pin = library.get_group("cell", ISOLATION).get_group("pin", "X")
    timing = next(group for group in pin.get_groups("timing") if text(group["related_pin"]) == "A")
    table = timing.get_group("cell_rise")
    slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
    values = table.get_array("values")
    stage = paths("rise").stages[0]

    # in ns and pF, as the table is
    slew, load = SLEW * 1e9, stage.capacitance * 1e12
    i = np.searchsorted(slews, slew) - 1
    j = np.searchsorted(loads, load) - 1
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    expected = ((1 - x) * (1 - y) * values[i, j] + x * (1 - y) * values[i + 1, j]
                + (1 - x) * y * values[i, j + 1] + x * y * values[i + 1, j + 1])

    assert 0 < x < 1 and 0 < y < 1
    assert stage.edge == "rise"
    assert stage.delay == pytest.approx(expected * 1e-9, rel=1e-3)


# failures

@pytest.mark.sim
def test_missing_liberty_raises(root, verilog, spef, tmp_path):
    with pytest.raises(TimedPathError, match="no Liberty file"):
        timedpath.timed_path(tmp_path / "missing.lib", verilog, spef, SLEW, "rise", tmp_path)


@pytest.mark.sim
def test_garbled_spef_raises(root, verilog, spef, tmp_path):
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(spef.read_text().replace("*CONN", "*CONNECT", 1))

    with pytest.raises(TimedPathError, match="syntax error"):
        timedpath.timed_path(written(root), verilog, garbled, SLEW, "rise", tmp_path)


@pytest.mark.sim
def test_spef_file_without_a_net_raises(root, verilog, spef, tmp_path):
    # OpenSTA reads this without a word and times n3 with its pin caps alone
    head, rest = spef.read_text().split("*D_NET n3 ", 1)
    short = tmp_path / "short.spef"
    short.write_text(head + rest.split("*END\n", 1)[1])

    with pytest.raises(TimedPathError, match="n3"):
        timedpath.timed_path(written(root), verilog, short, SLEW, "rise", tmp_path)


@pytest.mark.sim
def test_spef_without_resistors_raises(root, verilog, spef, tmp_path):
    # without resistors OpenSTA drops each net's wire, again without a word
    lines = spef.read_text().splitlines()
    bare = tmp_path / "bare.spef"
    bare.write_text("\n".join(line for line in lines if not line.endswith(" 0") and line != "*RES") + "\n")

    with pytest.raises(TimedPathError, match="unreached"):
        timedpath.timed_path(written(root), verilog, bare, SLEW, "rise", tmp_path)


@pytest.mark.sim
def test_unknown_cell_raises(root, verilog, spef, tmp_path):
    unknown = tmp_path / "chain.v"
    unknown.write_text(verilog.read_text().replace("lpflow_clkinvkapwr_8 s5", "lpflow_nosuch_8 s5"))

    with pytest.raises(TimedPathError, match="sky130_fd_sc_hd__lpflow_nosuch_8"):
        timedpath.timed_path(written(root), unknown, spef, SLEW, "rise", tmp_path)


# SDF

@pytest.mark.sim
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sdf_reads_back_with_the_same_delays(root, verilog, paths, edge, tmp_path):
    timed = paths(edge)
    again = timedpath.read_sdf_back(written(root), verilog, timed.sdf, SLEW, timed.edge, tmp_path)

    assert [stage.cell_delay for stage in again.stages] == pytest.approx(
        [stage.cell_delay for stage in timed.stages], rel=1e-6)


@pytest.mark.sim
def test_garbled_sdf_raises(root, verilog, paths, tmp_path):
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(paths("rise").sdf.read_text().replace("(IOPATH", "(IOPATHS", 1))

    with pytest.raises(TimedPathError, match="syntax error"):
        timedpath.read_sdf_back(written(root), verilog, garbled, SLEW, "rise", tmp_path)


# the SDF read back: the report's Delay column is the difference of two single-float arrivals

def test_sdf_delays_agree_within_the_single_float_steps_of_their_arrival():
    arrival = 3.5e-3                    # 3.5e6 ns, where a single float steps by 0.25 ns
    step = 0.25e-9
    delay = 2.1e-4
    assert timedpath._close(delay, delay + 1.9 * step, arrival)
    assert timedpath._close(delay + 1.9 * step, delay, arrival)
    assert not timedpath._close(delay, delay + 2.2 * step + delay * timedpath.SDF_RELATIVE, arrival)
    assert not timedpath._close(delay + 2.2 * step + delay * timedpath.SDF_RELATIVE, delay, arrival)
    # near zero arrival the digits of the SDF alone decide
    assert not timedpath._close(1e-9, 1e-9 + 1e-14, 1e-9)
