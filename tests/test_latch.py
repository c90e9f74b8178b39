from types import SimpleNamespace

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


# a search about a prediction, from a narrow bracket

WIDE = (-8e-6, 8e-6)
RESOLUTION = 16e-6 / 2 ** limits.CONSTRAINT_STEPS


def search_about(threshold, prediction, half_width, anchored=False):
    """Runs a bisection about a prediction against a response that passes at and above threshold; returns it and
    every offset it ran, in order."""
    bisection = latch.Bisection(*WIDE, prediction=prediction, half_width=half_width, anchored=anchored)
    offsets = []
    while not bisection.finished:
        offsets += bisection.wanted()
        bisection.record({offset: offset >= threshold for offset in bisection.wanted()})
    return bisection, offsets


def lands(bisection, threshold):
    """The value lies within the wide search's resolution above the threshold, from a bracket no wider."""
    assert bisection.high - bisection.low <= RESOLUTION
    assert threshold <= bisection.value < threshold + RESOLUTION


# 0.4 us halved to the resolution of 3.9 ns takes 7 steps, against 12 from the wide bracket; at 7.9 us the
# bracket is cut to (7.8, 8) us by the wide high end and takes 6
@pytest.mark.parametrize("threshold, steps", [(-3.3e-6, 7), (0.0, 7), (1.234e-6, 7), (7.9e-6, 6)])
def test_a_search_about_a_good_prediction_lands_as_the_wide_search_does_in_fewer_runs(threshold, steps):
    found, offsets = search_about(threshold, threshold + 0.1e-6, 0.2e-6)
    lands(found, threshold)
    assert found.grown == 0
    assert len(offsets) == 2 + steps and found.done == steps
    assert abs(found.value - search(threshold, *WIDE).value) <= RESOLUTION


@pytest.mark.parametrize("share, grown", [(0.99, 0), (1.01, 1), (-0.99, 0), (-1.01, 1)])
def test_a_prediction_just_inside_and_just_outside_its_bracket(share, grown):
    # the threshold lies share of the half width above the prediction
    prediction, half_width = 1e-6, 0.2e-6
    threshold = prediction + share * half_width
    found, offsets = search_about(threshold, prediction, half_width)
    lands(found, threshold)
    assert found.grown == grown
    assert all(WIDE[0] <= offset <= WIDE[1] for offset in offsets)


def test_a_bracket_grows_by_doubling_and_keeps_its_decided_end():
    # from (0.8, 1.2) us: the high end fails, so (1.2, 2.0) us, then (2.0, 3.6) us
    found, offsets = search_about(3e-6, 1e-6, 0.2e-6)
    assert offsets[:4] == pytest.approx([0.8e-6, 1.2e-6, 2.0e-6, 3.6e-6])
    assert found.grown == 2
    lands(found, 3e-6)


@pytest.mark.parametrize("prediction, threshold", [(20e-6, 7.5e-6), (20e-6, -7.5e-6), (-20e-6, -7.5e-6),
                                                   (-20e-6, 7.5e-6), (8e-6, 7.999e-6), (-8e-6, -7.999e-6)])
def test_a_prediction_past_the_wide_bracket_searches_inside_it(prediction, threshold):
    found, offsets = search_about(threshold, prediction, 0.2e-6)
    lands(found, threshold)
    assert all(WIDE[0] <= offset <= WIDE[1] for offset in offsets)


@pytest.mark.parametrize("threshold, wanted", [(8.5e-6, "high end"), (-8.5e-6, "passes already")])
def test_a_bracket_that_grows_to_a_wide_end_without_bracketing_fails(threshold, wanted):
    found, offsets = search_about(threshold, 0.0, 0.2e-6)
    assert found.failed and wanted in found.failed
    assert max(offsets) <= WIDE[1] and min(offsets) >= WIDE[0]
    with pytest.raises(latch.SearchError):
        found.value


def test_a_narrow_low_end_that_passes_where_the_high_end_fails_fails_the_search():
    bisection = latch.Bisection(*WIDE, prediction=0.0, half_width=0.2e-6)
    bisection.record({-0.2e-6: True, 0.2e-6: False})
    assert bisection.failed and "passes" in bisection.failed


@pytest.mark.parametrize("undecided", ["ends", "growth", "middle", "anchor"])
def test_an_undecided_run_fails_a_search_about_a_prediction(undecided):
    bisection = latch.Bisection(*WIDE, prediction=1e-6, half_width=0.2e-6, anchored=undecided == "anchor")
    threshold = 1.5e-6 if undecided == "growth" else 1e-6
    stage = {"ends": 0, "anchor": 0, "growth": 1, "middle": 1}[undecided]
    for _ in range(stage):
        bisection.record({offset: offset >= threshold for offset in bisection.wanted()})
    assert bisection.grown == (1 if undecided == "growth" else 0)
    bisection.record({offset: None for offset in bisection.wanted()})
    assert bisection.failed and "no decision" in bisection.failed
    with pytest.raises(latch.SearchError):
        bisection.value


def test_an_anchored_search_runs_the_wide_high_end_alone_first():
    bisection = latch.Bisection(*WIDE, prediction=1e-6, half_width=0.2e-6, anchored=True)
    assert bisection.wanted() == [WIDE[1]]
    bisection.record({WIDE[1]: True})
    assert bisection.wanted() == pytest.approx([0.8e-6, 1.2e-6])
    found, offsets = search_about(1.1e-6, 1e-6, 0.2e-6, anchored=True)
    assert offsets[0] == WIDE[1] and WIDE[1] not in offsets[1:]
    lands(found, 1.1e-6)


def test_an_anchored_search_whose_wide_high_end_fails_fails():
    bisection = latch.Bisection(*WIDE, prediction=1e-6, half_width=0.2e-6, anchored=True)
    bisection.record({WIDE[1]: False})
    assert bisection.failed and "high end" in bisection.failed


def test_an_anchored_search_at_the_wide_high_end_runs_it_once():
    found, offsets = search_about(7.9e-6, 7.95e-6, 0.2e-6, anchored=True)
    assert offsets.count(WIDE[1]) == 1
    lands(found, 7.9e-6)


def test_a_half_width_under_the_resolution_brackets_at_the_resolution():
    found, offsets = search_about(1e-6, 1e-6, 1e-15)
    lands(found, 1e-6)
    assert found.done <= 1 and len(offsets) <= 3


@pytest.mark.parametrize("prediction, half_width", [(float("-inf"), 1e-6), (float("nan"), 1e-6), (True, 1e-6),
                                                    (0.0, None), (0.0, float("inf")), (0.0, 0.0), (0.0, -1e-6)])
def test_a_garbled_prediction_or_half_width_raises(prediction, half_width):
    with pytest.raises(latch.SearchError):
        latch.Bisection(*WIDE, prediction=prediction, half_width=half_width)


# a setup search about a prediction, stepped through Constraints.run

def degrading(store_at, degrade_at):
    """A Constraints whose setup runs store from store_at and come within the degrade from degrade_at: below it
    the delay from the data grows by 20%. Keeps every batch's (search key, offset) pairs."""
    work = latch.Constraints.__new__(latch.Constraints)
    work.corner = SimpleNamespace(vdd=1.0)
    work.batches = []

    def batch(runner, wanted, name):
        work.batches.append([(search.key, offset) for search, offset in wanted])
        found = []
        for search, offset in wanted:
            search.runs += 1
            delay = 1e-6 if offset >= degrade_at else 1.2e-6
            result = {"v_end": 1.0 if offset >= store_at else 0.0, "t_data": 0.0, "t_output": delay}
            found.append((search, offset, "k", SimpleNamespace(status="done", name=name, errors=[],
                                                                results={"k": result})))
        return found
    work._batch = batch
    return work


def setup_search(prediction=None, half_width=None):
    return latch.Search("setup_rise_09", "setup", "rise", 1e-6, 1e-6, 1e-15, 1e-5,
                        latch.Bisection(*WIDE, prediction=prediction, half_width=half_width, anchored=True))


def test_a_search_about_a_prediction_is_judged_against_the_wide_high_ends_delay():
    # the output stores from 0.5 us, but is degraded past the definition below 1 us
    work = degrading(0.5e-6, 1e-6)
    found = setup_search(prediction=0.9e-6, half_width=0.2e-6)
    work.run(None, [found], "search")
    assert work.batches[0] == [("setup_rise_09", WIDE[1])]
    assert found.reference == pytest.approx(1e-6)
    assert 1e-6 <= found.bisection.value < 1e-6 + RESOLUTION
    # every run is counted: the wide high end, the two ends, then the halvings
    assert found.runs == sum(len(runs) for runs in work.batches) == 3 + found.bisection.done


def test_a_search_without_a_prediction_runs_as_the_wide_search():
    work = degrading(0.5e-6, 1e-6)
    found = setup_search()
    work.run(None, [found], "search")
    assert work.batches[0] == [("setup_rise_09", WIDE[0]), ("setup_rise_09", WIDE[1])]
    assert found.runs == 2 + limits.CONSTRAINT_STEPS
    assert 1e-6 <= found.bisection.value < 1e-6 + RESOLUTION


def test_a_job_that_fails_during_growth_fails_its_search():
    work = degrading(0.5e-6, 1e-6)
    ran = work._batch

    def batch(runner, wanted, name):
        found = ran(runner, wanted, name)
        if len(work.batches) == 3:
            found = [(search, offset, key, SimpleNamespace(status="failed", name=name, errors=["timestep too small"],
                                                           results={})) for search, offset, key, _ in found]
        return found
    work._batch = batch
    # the bracket (2, 2.4) us passes at both ends, so the third batch is its first growth downwards
    found = setup_search(prediction=2.2e-6, half_width=0.2e-6)
    work.run(None, [found], "search")
    assert found.bisection.failed and "timestep" in found.bisection.failed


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


# runs about a reading against a search of the real latch at 0.40 V

@pytest.mark.sim
@pytest.mark.parametrize("error, wanted", [(0.7, (0.5, 1.0)), (-0.7, (-1.0, -0.5))])
def test_runs_about_a_reading_agree_with_a_search(tmp_path, error, wanted):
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
    enable_slew, data_slew = 20e-6, 5e-6
    drivers = simulation.driver_waveforms(corner, [data_slew, enable_slew])
    work = latch.Constraints(kit, cell, corner, config.gmin, drivers)
    lengths = latch.edge_length(drivers["fall"], enable_slew) + latch.edge_length(drivers["rise"], data_slew)

    def setup():
        return latch.Search("setup_rise", "setup", "rise", enable_slew, data_slew, 1.2e-15, 200e-6,
                            latch.Bisection(-lengths, lengths + 200e-6))
    runner = Runner(tmp_path, "setup", 2, {})
    search = setup()
    work.run(runner, [search], "search")
    value, bound = search.bisection.value, 2e-6
    # the search's value lies within a 4096th of its bracket above the cell's, far inside a tenth of the bound
    assert (search.bisection.high - search.bisection.low) < 0.05 * bound

    # a reading off by 0.7 of the bound lands in the band past half the bound on its own side
    verdicts = work.straddle(runner, {"c": ([setup()], value + error * bound, bound)}, MULTIPLES, "centre")
    assert latch.band(verdicts["c"]) == wanted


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


# constraint tables between grid points

BOUNDS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}


def test_a_constraint_bound_is_the_larger_of_its_own_share_and_the_guarded_delays_arc_bound():
    # 10% of 100 us beats 5% of 40 us; 5% of 400 us beats 10% of 10 us
    assert latch.tolerance(BOUNDS, -100e-6, [40e-6]) == pytest.approx(10e-6)
    assert latch.tolerance(BOUNDS, 10e-6, [400e-6]) == pytest.approx(20e-6)
    # at 1.80 V the delay's 2 ps floor can decide
    assert latch.tolerance(BOUNDS, 1e-12, [10e-12]) == pytest.approx(2e-12)


@pytest.mark.parametrize("guarded", [[40e-6, 80e-6], [80e-6, 40e-6]])
def test_a_constraint_bound_takes_the_least_guarded_delay_in_either_order(guarded):
    assert latch.tolerance(BOUNDS, 1e-6, guarded) == pytest.approx(2e-6)


@pytest.mark.parametrize("value, guarded", [(None, [1e-6]), (float("nan"), [1e-6]), (1e-6, []), (1e-6, [None]),
                                            (1e-6, [0.0]), (1e-6, [-1e-6]), (1e-6, [float("inf")])])
def test_a_constraint_bound_from_garbled_figures_raises(value, guarded):
    with pytest.raises(latch.SearchError):
        latch.tolerance(BOUNDS, value, guarded)


# the band of a centre's error from runs about the reading

MULTIPLES = (-1.0, -0.5, 0.5, 1.0)


def runs_about(reading, bound, true, multiples=MULTIPLES):
    """Pass or fail of runs at the reading plus each multiple of the bound, for a cell whose value is true."""
    return {k: reading + k * bound >= true for k in multiples}


def runs_for(low, high):
    """Runs at the four multiples that place an error in the band [low, high)."""
    error = low if np.isfinite(low) else high - 1.0
    return {k: error >= -k for k in MULTIPLES}


@pytest.mark.parametrize("error, wanted", [
    (0.0, (-0.5, 0.5)), (0.49, (-0.5, 0.5)), (-0.49, (-0.5, 0.5)),
    (0.51, (0.5, 1.0)), (-0.51, (-1.0, -0.5)),
    (1.01, (1.0, np.inf)), (-1.01, (-np.inf, -1.0)),
])
def test_the_band_holds_the_reading_error_just_either_side_of_each_limit(error, wanted):
    # the table reads `error` bounds above the cell's value
    band = latch.band(runs_about(10.0 + error * 2.0, 2.0, 10.0))
    assert band == wanted
    assert band[0] <= error < band[1]


def test_runs_at_half_the_bound_alone_tell_a_miss_past_half():
    assert latch.band(runs_about(10.6, 1.0, 10.0, (-0.5, 0.5))) == (0.5, np.inf)
    assert latch.band(runs_about(10.4, 1.0, 10.0, (-0.5, 0.5))) == (-0.5, 0.5)


def test_the_least_miss_of_a_band():
    assert latch.miss(-0.5, 0.5) == 0.0
    assert latch.miss(0.5, 1.0) == 0.5 and latch.miss(-1.0, -0.5) == 0.5
    assert latch.miss(1.0, np.inf) == 1.0 and latch.miss(-np.inf, -1.0) == 1.0


@pytest.mark.parametrize("passes", [
    {-1.0: True, -0.5: False, 0.5: True, 1.0: True},     # passes below a failing run
    {-1.0: False, -0.5: False, 0.5: None, 1.0: True},    # undecided
    {0.5: True},                                         # one run decides nothing
])
def test_runs_out_of_order_or_undecided_give_no_band(passes):
    with pytest.raises(latch.SearchError):
        latch.band(passes)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.5])
def test_a_share_outside_zero_to_one_refines_nothing(share):
    with pytest.raises(latch.SearchError):
        latch.refine([], None, None, rounds=1, cap=7, share=share)


def corner_table():
    """A 3 by 3 table whose four corners (and every entry) differ."""
    grid = latch.Grid("setup", "rise", [1.0, 2.0, 4.0], [10.0, 20.0, 40.0])
    for i, enable in enumerate(grid.enable_slews):
        for j, data in enumerate(grid.data_slews):
            grid.values[(enable, data)] = 1.0 + i + 10.0 * j + 3.0 * i * j
    return grid


@pytest.mark.parametrize("point, wanted", [
    # off the grid in both axes, in the first intervals: fractional indexes 0.25 and 0.5
    ((1.25, 15.0), 0.375 * 1.0 + 0.125 * 2.0 + 0.375 * 11.0 + 0.125 * 15.0),
    # in the last interval of both axes: halfway from 2 to 4, three quarters from 20 to 40
    ((3.0, 35.0), 0.125 * 15.0 + 0.125 * 19.0 + 0.375 * 28.0 + 0.375 * 35.0),
])
def test_a_constraint_table_reads_bilinearly_off_the_grid(point, wanted):
    assert corner_table().read(point) == pytest.approx(wanted)


def test_a_pulse_table_reads_linearly_in_its_last_interval():
    grid = latch.Grid("pulse", "rise", [1.0, 2.0, 4.0])
    grid.values.update({(1.0, None): 5.0, (2.0, None): 7.0, (4.0, None): 13.0})
    assert grid.read((3.5, None)) == pytest.approx(7.0 + 0.75 * 6.0)
    assert grid.all_centres() == [(1.5, None), (3.0, None)]


def test_a_table_with_a_missing_point_has_no_reading():
    grid = corner_table()
    del grid.values[(4.0, 40.0)]
    with pytest.raises(latch.SearchError):
        grid.read((1.5, 15.0))


@pytest.mark.parametrize("index", [[1.0], [1.0, 1.0, 2.0], [2.0, 1.0]])
def test_a_garbled_index_raises(index):
    with pytest.raises(latch.SearchError):
        latch.Grid("hold", "fall", index, [1.0, 2.0])


def test_a_table_predicts_added_points_from_its_reading_before_it_grew():
    grid = corner_table()
    assert grid.prediction((1.5, 15.0)) is None
    before = corner_table()
    grid.check((1.5, 15.0), 1.0, runs_for(0.5, 1.0))
    assert grid.refine(0.5, 7)
    for point in [(1.5, 15.0), (1.5, 40.0), (4.0, 15.0)]:
        assert grid.prediction(point) == pytest.approx(before.read(point))
    # another level's values on the table before it grew, twice these
    level = {point: 2 * value for point, value in before.values.items()}
    assert grid.prediction((1.5, 15.0), level) == pytest.approx(2 * before.read((1.5, 15.0)))
    del level[(4.0, 40.0)]
    with pytest.raises(latch.SearchError):
        grid.prediction((1.5, 15.0), level)


def test_a_centre_past_half_its_bound_refines_and_one_inside_does_not():
    grid = corner_table()
    centre = (1.5, 15.0)
    assert grid.check(centre, 1.0, runs_for(0.5, 1.0)) == 0.5
    assert grid.refine(0.5, 7)
    assert grid.enable_slews == [1.0, 1.5, 2.0, 4.0] and grid.data_slews == [10.0, 15.0, 20.0, 40.0]
    assert grid.checked == {}
    grid = corner_table()
    assert grid.check(centre, 1.0, runs_for(-0.5, 0.5)) == 0.0
    assert not grid.refine(0.5, 7)
    assert grid.enable_slews == [1.0, 2.0, 4.0]


def test_later_runs_at_a_centre_narrow_its_band():
    grid = corner_table()
    centre = (1.5, 15.0)
    assert grid.check(centre, 2.0, {-0.5: True, 0.5: True}) == 0.5
    assert grid.check(centre, 2.0, {-1.0: True, 1.0: True}) == 1.0
    assert grid.checked[centre][2:4] == (1.0, np.inf)
    with pytest.raises(latch.SearchError):
        grid.check(centre, 3.0, {-1.0: False, 1.0: True})


@pytest.mark.parametrize("order", [0, 1])
def test_refinement_at_the_cap_takes_the_worst_centre_first_in_either_order(order):
    grid = corner_table()
    worse, milder = ((3.0, 30.0), (-np.inf, -1.0)), ((1.5, 15.0), (0.5, 1.0))
    for centre, band in ([worse, milder] if order else [milder, worse]):
        grid.check(centre, 1.0, runs_for(*band))
    assert grid.refine(0.5, 4)
    assert grid.enable_slews == [1.0, 2.0, 3.0, 4.0] and grid.data_slews == [10.0, 20.0, 30.0, 40.0]


def test_no_point_is_added_past_the_cap():
    grid = corner_table()
    for centre in grid.all_centres():
        grid.check(centre, 1.0, runs_for(1.0, np.inf))
    assert grid.refine(0.5, 4)
    assert len(grid.enable_slews) == 4 and len(grid.data_slews) == 4
    for point in grid.missing():
        grid.values[point] = 0.0
    for centre in grid.all_centres():
        grid.check(centre, 1.0, runs_for(1.0, np.inf))
    assert not grid.refine(0.5, 4)


@pytest.mark.parametrize("bound, passes", [(None, {-0.5: False, 0.5: True}), (float("nan"), {-0.5: False, 0.5: True}),
                                           (0.0, {-0.5: False, 0.5: True}), (1.0, None), (1.0, {0.5: True}),
                                           (1.0, {-0.5: True, 0.5: False})])
def test_a_centre_without_a_bound_or_decided_runs_raises(bound, passes):
    with pytest.raises(latch.SearchError):
        corner_table().check((1.5, 15.0), bound, passes)


def test_a_point_that_is_not_a_centre_cannot_be_checked():
    with pytest.raises(latch.SearchError):
        corner_table().check((1.0, 15.0), 1.0, runs_for(-0.5, 0.5))


@pytest.mark.parametrize("first, second", [((1.0, np.inf), (-1.0, -0.5)), ((-1.0, -0.5), (1.0, np.inf))])
def test_the_worst_centre_is_found_in_either_order(first, second):
    grid = corner_table()
    a, b = grid.all_centres()[:2]
    grid.check(a, 1.0, runs_for(*first))
    grid.check(b, 1.0, runs_for(*second))
    centre, worst = grid.worst()
    assert worst == 1.0 and centre == (a if first[0] == 1.0 else b)


def test_the_record_gives_open_band_ends_as_none():
    grid = corner_table()
    grid.check((1.5, 15.0), 2.0, runs_for(1.0, np.inf))
    reading = grid.read((1.5, 15.0))
    assert grid.record() == [[1.5, 15.0, reading, 2.0, 1.0, None]]


def synthetic(response, bound=1.0, fail_at=None, drop=None):
    """measure_points and check_points over a known response: a point at fail_at fails its search, and one at
    drop is not returned. Checks are decided as runs about the reading would decide them."""
    calls = []

    def measure_points(wanted):
        calls.append(("points", len(wanted)))
        found = {}
        for grid, point in wanted:
            if point == fail_at:
                found[(id(grid), point)] = latch.SearchError("the low end passes already")
            elif point != drop:
                found[(id(grid), point)] = response(*point)
        return found

    def check_points(wanted, multiples):
        calls.append(("checks" if multiples == (-0.5, 0.5) else "whole", len(wanted)))
        found = {}
        for grid, point, reading in wanted:
            if point == fail_at:
                found[(id(grid), point)] = latch.SearchError("the reference run does not store D")
            elif point != drop:
                found[(id(grid), point)] = (bound, runs_about(reading, bound, response(*point), multiples))
        return found
    return measure_points, check_points, calls


def test_a_plane_needs_no_added_points():
    measure_points, check_points, calls = synthetic(lambda enable, data: 2.0 * enable - 3.0 * data + 1.0)
    grid = latch.Grid("setup", "fall", [1.0, 2.0, 4.0], [1.0, 2.0, 4.0])
    latch.refine([grid], measure_points, check_points, rounds=5, cap=7)
    assert calls == [("points", 9), ("checks", 4)]
    assert grid.worst()[1] == 0.0


def test_a_bend_gains_points_along_its_own_axis_until_the_cap_and_keeps_its_last_miss():
    # the value bends in the enable slew only, so a centre misses by a quarter of its interval squared: 4 on
    # intervals of 4, 1 on intervals of 2 and 0.25 on intervals of 1, against a bound of 1 (refined past 0.5)
    measure_points, check_points, calls = synthetic(lambda enable, data: enable ** 2 + data)
    grid = latch.Grid("hold", "rise", [0.0, 4.0, 8.0], [0.0, 4.0, 8.0])
    latch.refine([grid], measure_points, check_points, rounds=5, cap=7)
    # the sides along the data axis read exactly, so only enable slews are added; at the cap of 7 the first two
    # of four equal misses fit
    assert grid.enable_slews == [0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0]
    assert grid.data_slews == [0.0, 4.0, 8.0]
    centre, worst = grid.worst()
    # a miss of exactly 1 lies in the band [1, inf): the run at the reading less the bound passes
    assert worst == 1.0 and centre[0] in (5.0, 7.0) and not grid.missing()
    # each round: points, centres, then the sides of the missed centres' cells; at the end the missed centres
    # at the whole bound
    assert [kind for kind, _ in calls] == ["points", "checks", "checks"] * 3 + ["whole"]
    assert calls[-1] == ("whole", 4)


def test_searches_at_added_points_are_offered_the_reading_before_the_table_grew():
    measure_points, check_points, _ = synthetic(lambda enable, data: enable ** 2 + data)
    offered = []

    def predicting(wanted):
        offered.append([grid.prediction(point) for grid, point in wanted])
        return measure_points(wanted)
    grid = latch.Grid("hold", "rise", [0.0, 4.0, 8.0], [0.0, 4.0, 8.0])
    latch.refine([grid], predicting, check_points, rounds=1, cap=7)
    assert offered[0] == [None] * 9
    # enable slews 2 and 6 added at data slews 0, 4 and 8: the first table read them at 8 and 40 above the data
    assert sorted(offered[1]) == [8.0, 12.0, 16.0, 40.0, 44.0, 48.0]


def test_a_bend_in_the_data_slew_adds_data_slews_only():
    measure_points, check_points, _ = synthetic(lambda enable, data: 3.0 * enable + data ** 2 / 4)
    grid = latch.Grid("setup", "rise", [0.0, 4.0, 8.0], [0.0, 4.0, 8.0])
    latch.refine([grid], measure_points, check_points, rounds=5, cap=7)
    assert grid.enable_slews == [0.0, 4.0, 8.0] and grid.data_slews == [0.0, 2.0, 4.0, 6.0, 8.0]
    assert grid.worst()[1] == 0.0


def test_a_centre_whose_sides_all_read_within_half_adds_both_slews():
    # each axis bends by 0.4 of the bound at the sides, and the centre misses by their sum, 0.8
    measure_points, check_points, _ = synthetic(lambda enable, data: 0.1 * (enable ** 2 + data ** 2))
    grid = latch.Grid("hold", "fall", [0.0, 4.0], [0.0, 4.0])
    latch.refine([grid], measure_points, check_points, rounds=1, cap=3)
    assert grid.enable_slews == [0.0, 2.0, 4.0] and grid.data_slews == [0.0, 2.0, 4.0]


def test_a_side_that_is_not_of_a_checked_cell_cannot_be_checked():
    grid = corner_table()
    with pytest.raises(latch.SearchError):
        grid.check_side((1.5, 10.0), 1.0, runs_for(-0.5, 0.5))
    grid.check((1.5, 15.0), 1.0, runs_for(1.0, np.inf))
    assert grid.check_side((1.5, 10.0), 1.0, runs_for(0.5, 1.0)) == 0.5
    assert grid.unchecked_sides(0.5) == [(1.0, 15.0), (1.5, 20.0), (2.0, 15.0)]


def test_the_last_round_keeps_its_centres_and_adds_no_points():
    measure_points, check_points, calls = synthetic(lambda enable, data: enable ** 2)
    grid = latch.Grid("pulse", "rise", [0.0, 4.0, 8.0])
    latch.refine([grid], measure_points, check_points, rounds=0, cap=7)
    assert grid.enable_slews == [0.0, 4.0, 8.0] and grid.worst()[1] == 1.0
    assert [row[4:] for row in grid.record()] == [[1.0, None], [1.0, None]]


def test_a_failed_search_at_a_point_fails_its_table_and_not_the_others():
    measure_points, check_points, _ = synthetic(lambda enable, data: enable, fail_at=(4.0, 4.0))
    broken = latch.Grid("setup", "rise", [0.0, 4.0, 8.0], [0.0, 4.0, 8.0])
    pulse = latch.Grid("pulse", "rise", [0.0, 4.0, 8.0])
    latch.refine([broken, pulse], measure_points, check_points, rounds=2, cap=7)
    assert broken.failed and "low end" in broken.failed
    assert not pulse.failed and len(pulse.checked) == 2


def test_a_failed_check_at_a_centre_fails_its_table():
    measure_points, check_points, _ = synthetic(lambda enable, data: enable, fail_at=(2.0, 2.0))
    grid = latch.Grid("setup", "rise", [0.0, 4.0, 8.0], [0.0, 4.0, 8.0])
    latch.refine([grid], measure_points, check_points, rounds=2, cap=7)
    assert grid.failed and "reference" in grid.failed


@pytest.mark.parametrize("drop", [(2.0, 2.0), (8.0, 0.0)])
def test_a_value_or_centre_that_is_not_returned_fails_its_table(drop):
    measure_points, check_points, _ = synthetic(lambda enable, data: enable, drop=drop)
    grid = latch.Grid("hold", "fall", [0.0, 4.0, 8.0], [0.0, 4.0, 8.0])
    latch.refine([grid], measure_points, check_points, rounds=2, cap=7)
    assert grid.failed and "no value" in grid.failed


# runs about a reading, through the deck-building side with a fake runner

def straddling(threshold, reference_passes=True):
    """A Constraints whose runs pass at and above threshold; its reference runs pass unless told otherwise."""
    work = latch.Constraints.__new__(latch.Constraints)

    def batch(runner, wanted, name):
        jobs = []
        for search, offset in wanted:
            passed = reference_passes if name.endswith("reference") else offset >= threshold
            job = SimpleNamespace(status="done", name=name, errors=[], results={"k": {"passed": passed}})
            jobs.append((search, offset, "k", job))
        return jobs
    work._batch = batch
    work.judge = lambda search, result, where: result["passed"]
    return work


def straddle_search(kind="hold"):
    return latch.Search(f"{kind}_rise_07", kind, "rise", 1e-6, 1e-6, 1e-15, 1e-5, latch.Bisection(-1e-3, 1e-3))


def test_runs_about_a_reading_pass_where_the_cell_does():
    # the cell's value is 10 us, the reading 11.2 us, the bound 2 us: an error of 0.6 of the bound
    verdicts = straddling(10e-6).straddle(None, {"c": ([straddle_search()], 11.2e-6, 2e-6)}, MULTIPLES, "centres")
    assert verdicts == {"c": {-1.0: False, -0.5: True, 0.5: True, 1.0: True}}
    assert latch.band(verdicts["c"]) == (0.5, 1.0)


def test_a_pulse_passes_only_where_both_levels_pass():
    work = straddling(10e-6)
    searches = [straddle_search("hold"), straddle_search("hold")]
    judge = {id(searches[0]): 10e-6, id(searches[1]): 12.5e-6}

    def batch(runner, wanted, name):
        return [(search, offset, "k", SimpleNamespace(status="done", name=name, errors=[],
                                                      results={"k": {"passed": offset >= judge[id(search)]}}))
                for search, offset in wanted]
    work._batch = batch
    # the worse level, 12.5 us, against a reading of 11.2 us and a bound of 2 us: an error of -0.65
    verdicts = work.straddle(None, {"c": (searches, 11.2e-6, 2e-6)}, MULTIPLES, "centres")
    assert latch.band(verdicts["c"]) == (-1.0, -0.5)


def test_a_reference_run_that_does_not_meet_the_definition_fails_the_centre():
    work = straddling(10e-6, reference_passes=False)
    verdicts = work.straddle(None, {"c": ([straddle_search("setup")], 11.2e-6, 2e-6)}, MULTIPLES, "centres")
    assert isinstance(verdicts["c"], latch.SearchError) and "reference" in str(verdicts["c"])
