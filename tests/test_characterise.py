"""Grid choice, the slowest side state and the between-point refinement, on made-up figures."""
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from brinkliberty import characterise

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def work():
    config = characterise.load_config(ROOT / "config" / "ci.toml", ROOT)
    return characterise.Characteriser(config, None, ROOT)


def arc(sides=1):
    return SimpleNamespace(name="A_Y", sides=[{}] * sides)


def grid(slews, loads, delay, step):
    """A work item whose grid points all lie on the plane `delay`, and whose one centre is off by `step`."""
    done = {(s, c, 0): (delay(s, c), 0.5 * delay(s, c), 1e-15) for s in slews for c in loads}
    centre = ((slews[0] + slews[1]) / 2, (loads[0] + loads[1]) / 2)
    on_plane = delay(*centre)
    done[(*centre, 0)] = (on_plane * (1 + step), 0.5 * on_plane, 1e-15)
    return {"arc": arc(), "slews": list(slews), "loads": list(loads), "done": done, "checked": {}}


def plane(s, c):
    return 1e-6 + 2 * s + 3e9 * c


@pytest.mark.parametrize("step, grows", [(0.027, True), (0.024, False), (-0.027, True)])
def test_refine_adds_points_just_past_half_the_bound(work, step, grows):
    # the bound is 5% of the direct figure, so half of it is reached at a step of 0.025 / (1 - 0.025) = 2.56%
    w = grid([1e-6, 3e-6], [1e-15, 5e-15], plane, step)
    assert work._refine(w, last=False) is grows
    if grows:
        assert w["slews"] == [1e-6, 2e-6, 3e-6] and w["loads"] == [1e-15, 3e-15, 5e-15]
    else:
        assert w["slews"] == [1e-6, 3e-6] and list(w["checked"].values())[0] < 0.5


def test_refine_on_the_last_round_records_and_adds_nothing(work):
    w = grid([1e-6, 3e-6], [1e-15, 5e-15], plane, 0.08)
    assert work._refine(w, last=True) is False
    assert list(w["checked"].values())[0] == pytest.approx(0.08 / 1.08 / 0.05, rel=1e-6)
    table = work._table(w)
    assert table.worst_centre > 1


@pytest.mark.parametrize("first, second", [(3e-6, 5e-6), (5e-6, 3e-6)])
def test_slowest_side_state_is_kept(work, first, second):
    w = {"arc": arc(2), "done": {(1e-6, 1e-15, 0): (first, 1.0, 1.0), (1e-6, 1e-15, 1): (second, 2.0, 2.0)}}
    assert work._figure(w, 1e-6, 1e-15)[0] == 5e-6


def estimate(slew_at_1f, slope):
    loads = characterise.PROBE_LOADS
    return characterise.Estimate(loads, [2 * slew_at_1f] * 3, [slew_at_1f + slope * (c - loads[0]) for c in loads])


def fake(caps, slew_at_1f, slope):
    return SimpleNamespace(failures=[], capacitance={"A": caps}, estimates={("A_Y", "rise"): estimate(slew_at_1f, slope)},
                           loads=[])


@pytest.mark.parametrize("order", [0, 1])
def test_grid_takes_smallest_pin_and_fastest_slew(work, order):
    corner = work.config.corners[0]
    a = fake({"rise": 2e-15, "fall": 3e-15}, 1e-6, 1e6)
    b = fake({"rise": 5e-15, "fall": 4e-15}, 4e-6, 2e6)
    results = [a, b] if order == 0 else [b, a]
    slews, top = work.grids(corner, results)
    # smallest pin 2 fF; a's slew there is 1 us + 1e6 s/F * 1 fF = 1.001 us, the fastest; top is 150 times it
    assert slews[0] == pytest.approx(1.001e-6, rel=1e-5)
    assert top == pytest.approx(150 * 1.001e-6, rel=1e-6)
    assert len(slews) == 7 and slews[-1] == pytest.approx(top, rel=1e-5)
    # a reaches the top slew at 1 fF + (150.15 us - 1 us) / 1e6 s/F
    assert a.loads[0] == pytest.approx(2e-15) and a.loads[-1] == pytest.approx(1e-15 + 149.15e-6 / 1e6, rel=1e-5)


def test_grid_at_the_kit_corner_keeps_the_kit_max_transition(work):
    corner = work.config.corners[2]
    slews, top = work.grids(corner, [fake({"rise": 2e-15, "fall": 2e-15}, 5e-12, 1e3)])
    assert top == pytest.approx(1.5e-9)


def test_estimate_extrapolates_linearly_and_rejects_a_falling_slew():
    est = estimate(1e-6, 1e9)
    assert est.load_for_slew(1e-6 + 1e9 * 199e-15) == pytest.approx(200e-15)
    assert est.slew(200e-15) == pytest.approx(1e-6 + 1e9 * 199e-15)
    falling = characterise.Estimate(characterise.PROBE_LOADS, [1, 1, 1], [3e-6, 2e-6, 1e-6])
    with pytest.raises(characterise.CellFailure):
        falling.load_for_slew(5e-6)


def test_no_surviving_cell_fails_the_corner(work):
    with pytest.raises(characterise.CellFailure):
        work.grids(work.config.corners[0], [SimpleNamespace(failures=["dc: bad"])])


def test_unknown_corner_in_a_configuration_fails(tmp_path):
    text = (ROOT / "config" / "ci.toml").read_text().replace("[corners.tt_025C_0v40]", "[corners.tt_025C_0v55]")
    (tmp_path / "bad.toml").write_text(text)
    with pytest.raises(ValueError):
        characterise.load_config(tmp_path / "bad.toml", ROOT)


def test_window_covers_the_input_edge_and_three_responses(work):
    corner = work.config.corners[1]
    drivers = characterise.driver_waveforms(corner, [1e-6])
    est = estimate(1e-6, 1e9)
    times, _ = drivers["fall"].pwl(1e-6)
    assert work.window(drivers, est, "fall", 1e-6, 1e-15) == pytest.approx(times[-1] + 3 * (2e-6 + 1e-6))
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("related, side, edge, wanted", [
    ("A", {"SLEEP": 0}, "rise", (1.0, 3.0)),
    ("SLEEP", {"A": 1}, "rise", (3.0, 4.0)),
    ("SLEEP", {"A": 1}, "fall", (4.0, 3.0)),
])
def test_leakage_pair_finds_states_whatever_the_side_order(work, related, side, edge, wanted):
    # the DC job keys states in the cell's input order; an arc builds them side first
    cell = SimpleNamespace(inputs=["A", "SLEEP"])
    result = SimpleNamespace(cell=cell, leakage={"!A&!SLEEP": 1.0, "!A&SLEEP": 2.0, "A&!SLEEP": 3.0, "A&SLEEP": 4.0})
    arc_ = SimpleNamespace(related=related)
    assert work._leakage_pair(result, arc_, edge, side) == wanted


@pytest.mark.parametrize("cell, kit", [("sky130_fd_sc_hd__nocell_1", "sky130hd"), ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "nokit")])
def test_bad_cell_or_kit_writes_nothing(tmp_path, cell, kit):
    from brinkliberty import cli
    from brinkliberty.kit import KitError

    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "brinkliberty.limits.toml").write_text((ROOT / "signoff" / "brinkliberty.limits.toml").read_text())
    text = (ROOT / "config" / "ci.toml").read_text()
    text = text.replace('kit = "sky130hd"', f'kit = "{kit}"').replace('"sky130_fd_sc_hd__lpflow_clkbufkapwr_2"', f'"{cell}"')
    (tmp_path / "bad.toml").write_text(text)
    with pytest.raises(KitError):
        cli.main(["characterise", str(tmp_path / "bad.toml"), "--root", str(tmp_path)])
    assert not (tmp_path / "build").exists()
