from pathlib import Path

import pytest

from brinkliberty import netlist, wires
from brinkliberty.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "chain"
INVERTER = {"sky130_fd_sc_hd__lpflow_clkinvkapwr_8": (["A"], ["Y"])}


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def chain(kit):
    cells = {instance.cell for instance in netlist.read(ROOT / "designs" / "chain.v").instances}
    return netlist.read(ROOT / "designs" / "chain.v", {cell: kit.pin_directions(cell) for cell in cells})


def test_chain_path_runs_through_the_five_stages_in_order(chain):
    stages = chain.path()
    assert [instance.name for instance, *_ in stages] == ["s1", "s2", "s3", "s4", "s5"]
    assert [net for *_, net in stages] == ["n1", "n2", "n3", "n4", "out"]


def test_every_stage_output_carries_two_side_loads_and_the_last_four(chain):
    counts = {net: len(chain.loads(net)) for net in ("n1", "n2", "n3", "n4", "out")}
    assert counts == {"n1": 3, "n2": 3, "n3": 3, "n4": 3, "out": 4}


def test_ties_and_open_outputs_are_read(chain):
    assert chain.ties(chain.instance("s1")) == {"SLEEP_B": 1}
    assert chain.ties(chain.instance("s2")) == {"SLEEP": 0}
    assert chain.instance("l1a").pins["X"] is None


@pytest.mark.parametrize("case", ["garbled_statement.v", "undeclared_net.v", "ports_differ.v"])
def test_a_netlist_it_cannot_read_raises(case):
    with pytest.raises(netlist.NetlistError):
        netlist.read(CASES / case, INVERTER)


def test_a_net_that_leads_on_through_two_cells_has_no_path():
    design = netlist.read(CASES / "two_paths.v", INVERTER)
    with pytest.raises(netlist.NetlistError):
        design.path()


def test_a_missing_netlist_raises(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path / "none.v")


def test_unknown_pin_directions_raise():
    design = netlist.read(CASES / "two_paths.v", {})
    with pytest.raises(netlist.NetlistError):
        design.loads("n1")


def test_met1_at_its_minimum_width_matches_the_hand_figures(kit):
    # (25.7784e-6 pF/um2 * 0.14 um + 2 * 40.567e-6 pF/um) = 0.0847 fF/um; 0.125 ohm/sq / 0.14 um = 0.893 ohm/um
    layer = wires.read_layer(kit.tech_lef, "met1")
    assert layer.capacitance_per_um() == pytest.approx(0.0847430e-15, rel=1e-5)
    assert layer.resistance_per_um() == pytest.approx(0.892857, rel=1e-5)
    assert layer.capacitance_per_um(0.28) == pytest.approx((25.7784e-6 * 0.28 + 2 * 40.567e-6) * 1e-12, rel=1e-9)


def test_met2_differs_from_met1(kit):
    assert wires.read_layer(kit.tech_lef, "met2").capacitance_per_um() < wires.read_layer(kit.tech_lef, "met1").capacitance_per_um()


@pytest.mark.parametrize("case, layer", [("missing_met1.tlef", "met1"), ("zero_edge.tlef", "met1"), ("none.tlef", "met1")])
def test_a_layer_it_cannot_read_raises(case, layer):
    with pytest.raises(wires.WireError):
        wires.read_layer(CASES / case, layer)


def test_a_width_that_is_not_positive_raises(kit):
    layer = wires.read_layer(kit.tech_lef, "met1")
    with pytest.raises(wires.WireError):
        layer.capacitance_per_um(0.0)
