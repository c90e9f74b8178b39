import numpy as np
import pytest

from brinkliberty import latch, limits


def search(threshold, low, high, steps=limits.CONSTRAINT_STEPS):
    """Runs a bisection against a response that passes at and above threshold."""
    bisection = latch.Bisection(low, high, steps)
    while not bisection.finished:
        bisection.record({offset: offset >= threshold for offset in bisection.wanted()})
    return bisection


@pytest.mark.parametrize("threshold", [-3.3e-6, 0.0, 1.234e-6, 7.9e-6])
def test_bisection_lands_on_a_known_threshold(threshold):
    found = search(threshold, -8e-6, 8e-6)
    width = 16e-6 / 2 ** limits.CONSTRAINT_STEPS
    assert threshold <= found.value < threshold + width


def test_bisection_takes_exactly_its_step_count():
    found = search(1e-6, -8e-6, 8e-6, steps=5)
    assert found.done == 5 and found.finished
    assert found.high - found.low == pytest.approx(16e-6 / 2 ** 5)


def test_a_bisection_stopped_one_step_short_has_no_value():
    bisection = latch.Bisection(-8e-6, 8e-6, steps=5)
    bisection.record({-8e-6: False, 8e-6: True})
    for _ in range(4):
        bisection.record({offset: offset >= 0 for offset in bisection.wanted()})
    assert not bisection.finished
    with pytest.raises(latch.SearchError):
        bisection.value


@pytest.mark.parametrize("low_passes, high_passes", [(True, True), (False, False), (True, False)])
def test_a_bracket_that_does_not_bracket_fails(low_passes, high_passes):
    bisection = latch.Bisection(-1e-6, 1e-6)
    bisection.record({-1e-6: low_passes, 1e-6: high_passes})
    assert bisection.failed
    with pytest.raises(latch.SearchError):
        bisection.value


def test_an_undecided_run_fails_the_search():
    bisection = latch.Bisection(-1e-6, 1e-6)
    bisection.record({-1e-6: False, 1e-6: True})
    bisection.record({0.0: None})
    assert bisection.failed


@pytest.mark.parametrize("low, high, steps", [(1e-6, 1e-6, 3), (2e-6, 1e-6, 3), (0.0, 1e-6, 0)])
def test_a_garbled_bisection_raises(low, high, steps):
    with pytest.raises(latch.SearchError):
        latch.Bisection(low, high, steps)


@pytest.mark.parametrize("values, wanted", [([3e-6, 5e-6], 5e-6), ([5e-6, 3e-6], 5e-6)])
def test_worse_of_two_levels_in_both_orders(values, wanted):
    assert latch.worse(values) == wanted


@pytest.mark.parametrize("values", [[], [1e-6, None], [float("nan"), 1e-6]])
def test_worse_of_nothing_or_an_unset_value_raises(values):
    with pytest.raises(latch.SearchError):
        latch.worse(values)


def test_delay_push_out_just_past_the_degrade_fails():
    reference = 10e-6
    assert latch.within_degrade(reference * 1.0999, reference)
    assert not latch.within_degrade(reference * 1.1001, reference)
    assert not latch.within_degrade(None, reference)


@pytest.mark.parametrize("v_end, level, wanted", [(0.3 * 0.899, 1, False), (0.3 * 0.901, 1, True),
                                                  (0.3 * 0.101, 0, False), (0.3 * 0.099, 0, True)])
def test_stored_level_just_past_its_share(v_end, level, wanted):
    assert latch.stored({"v_end": v_end}, level, 0.3, "case") is wanted


def test_held_level_fails_on_a_glitch_just_past_its_share():
    assert latch.held({"v_high": 0.3 * 0.099, "v_low": 0.0}, 0, 0.3, "case")
    assert not latch.held({"v_high": 0.3 * 0.101, "v_low": 0.0}, 0, 0.3, "case")
    assert not latch.held({"v_high": 0.3, "v_low": 0.3 * 0.899}, 1, 0.3, "case")


@pytest.mark.parametrize("result", [{}, {"v_end": None}, {"v_high": 0.1}, {"v_low": 0.0, "v_high": None}])
def test_an_unset_measure_raises(result):
    with pytest.raises(latch.SearchError):
        if "v_end" in result or not result:
            latch.stored(result, 1, 0.3, "case")
        else:
            latch.held(result, 0, 0.3, "case")


def test_a_delay_without_its_start_raises_and_without_an_output_is_none():
    with pytest.raises(latch.SearchError):
        latch.delay({"t_output": 1e-6}, "t_data", "case")
    assert latch.delay({"t_data": 1e-6, "t_output": None}, "t_data", "case") is None
    assert latch.delay({"t_data": 1e-6, "t_output": 4e-6}, "t_data", "case") == pytest.approx(3e-6)


# the pulse width of the real latch at 0.40 V, against direct runs at its value and at half of it

@pytest.mark.sim
def test_pulse_width_writes_at_its_value_and_not_at_half(tmp_path):
    from brinkliberty import simulation
    from brinkliberty.config import load_config
    from brinkliberty.jobs import Runner
    from brinkliberty.kit import EXTRACTED, Kit
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    config = load_config(root / "config" / "ci.toml", root)
    corner = next(corner for corner in config.corners if corner.name == "tt_025C_0v40")
    kit = Kit(extracted=root / EXTRACTED)
    cell = kit.cell("sky130_fd_sc_hd__lpflow_inputisolatch_1")
    slew = 20e-6
    drivers = simulation.driver_waveforms(corner, [slew])
    work = latch.Constraints(kit, cell, corner, config.gmin, drivers)
    high = 2 * latch.edge_length(drivers["rise"], slew) + 200e-6
    search = latch.Search("pulse", "pulse", "rise", slew, slew, 1.2e-15, 200e-6, latch.Bisection(0.0, high))
    runner = Runner(tmp_path, "pulse", 2, {})
    work.run(runner, [search], "search")
    width = search.bisection.value
    assert 10e-6 < width < 200e-6

    found = work.runs(runner, [(search, width), (search, width / 2), (search, 2 * width)], "direct")
    assert found[("pulse", width)] and found[("pulse", 2 * width)]
    assert not found[("pulse", width / 2)]


# a latch that does not hold its level fails its cell

def test_a_held_state_that_drifts_off_its_level_fails_the_cell():
    from types import SimpleNamespace
    from brinkliberty import characterise

    cell = SimpleNamespace(name="latchA", inputs=["D", "SLEEP_B"], outputs=["Q"], functions={"Q": "IQ"},
                           latch={"data_in": "D", "enable": "SLEEP_B", "state": "IQ", "state_inverted": "IQ_N"},
                           supplies={"VPWR": "power", "VGND": "ground"})
    result = characterise.CellResult(cell=cell, corner=SimpleNamespace(name="c", vdd=0.3))
    work = characterise.Characteriser.__new__(characterise.Characteriser)
    # closed with D = 1 and stored 0: the output has drifted to 40% of vdd
    found = {"s01": {"v_q": 0.12, "v_state": 0.2, "i_vpwr": -1e-12, "i_vgnd": 1e-12, "i_d": 0.0, "i_sleep_b": 0.0}}
    with pytest.raises(characterise.CellFailure, match="does not hold"):
        work._dc_figures(result, [("s01", {"D": 1, "SLEEP_B": 0})], found, stored=0)


# the own check: a direct run at the value must meet the definition, and one 10% short must not

def fake_constraints(threshold):
    work = latch.Constraints.__new__(latch.Constraints)
    work.runs = lambda runner, wanted, name: {(search.key, offset): offset >= threshold for search, offset in wanted}
    return work


def finished_search(value, kind="setup"):
    search = latch.Search(f"{kind}_rise_00", kind, "rise", 1e-6, 1e-6, 1e-15, 1e-5, latch.Bisection(-1.0, 1.0, 1))
    search.bisection.bracketed, search.bisection.done, search.bisection.high = True, 1, value
    return search


@pytest.mark.parametrize("value", [20e-6, -20e-6])
def test_a_value_that_meets_its_definition_and_fails_ten_percent_short_passes(value):
    # the definition's true threshold lies just below the value, so 10% short falls past it
    threshold = value - 0.099 * abs(value)
    assert fake_constraints(threshold).verify(None, [finished_search(value)], "check") == {"setup_rise_00": None}


@pytest.mark.parametrize("value", [20e-6, -20e-6])
def test_a_value_that_still_meets_its_definition_ten_percent_short_fails_its_check(value):
    threshold = value - 0.101 * abs(value)
    verdict = fake_constraints(threshold).verify(None, [finished_search(value)], "check")["setup_rise_00"]
    assert verdict and "short" in verdict


def test_a_value_whose_direct_run_fails_its_definition_fails_its_check():
    verdict = fake_constraints(21e-6).verify(None, [finished_search(20e-6)], "check")["setup_rise_00"]
    assert verdict and "does not meet" in verdict


def test_an_unfinished_search_has_no_check():
    search = latch.Search("hold_rise_00", "hold", "rise", 1e-6, 1e-6, 1e-15, 1e-5, latch.Bisection(-1.0, 1.0))
    with pytest.raises(latch.SearchError):
        fake_constraints(0.0).verify(None, [search], "check")
