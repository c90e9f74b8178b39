"""The fit of use case 2 on plain numbers: recovery, stopping rule, batch choice, closed forms, monotone check."""
import math

import numpy as np
import pytest
from sklearn.gaussian_process import GaussianProcessRegressor

from brinkliberty import fit

BOUNDS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
SLEWS = [float(v) for v in np.geomspace(1e-9, 1e-6, 7)]
LOADS = [float(v) for v in np.geomspace(1e-15, 1e-13, 7)]


def smooth(slew, load):
    return (2e-8 * (slew / 1e-9) ** 0.67 * (1 + load / 2e-15) ** 0.8,
            3e-8 * (slew / 1e-9) ** 0.5 * (1 + load / 1e-15) ** 0.9,
            1e-15 * (1 + load / 1e-14) - 2e-16 * math.log(slew / 1e-9))


def run(loop, truth):
    answered = {}
    while True:
        asked = loop.ask(answered)
        if not asked:
            return loop
        answered = {point: truth(*point) for point in asked}


def test_a_smooth_table_is_filled_within_one_percent_from_a_subset():
    loop = run(fit.ActiveFit(SLEWS, LOADS, BOUNDS), smooth)
    assert loop.filled and len(loop.known) < len(loop.grid) / 2
    values = loop.values()
    worst = max(abs(values[point][k] / smooth(*point)[k] - 1) for point in loop.grid for k in (0, 1))
    assert worst < 0.01
    largest = max(abs(smooth(*point)[2]) for point in loop.grid)
    assert max(abs(values[point][2] - smooth(*point)[2]) for point in loop.grid) < 0.01 * largest


def test_a_table_with_a_step_is_not_filled_and_runs_every_point():
    def step(slew, load):
        delay, transition, energy = smooth(slew, load)
        return (delay * (1.5 if slew > 3e-8 and load > 5e-15 else 1.0), transition, energy)
    loop = run(fit.ActiveFit(SLEWS, LOADS, BOUNDS), step)
    assert not loop.filled and "count limit" in loop.reason
    assert set(loop.known) == set(loop.grid)
    assert loop.values() == {point: step(*point) for point in loop.grid}


def test_a_value_at_or_below_zero_leaves_the_table_to_direct_runs():
    def crossing(slew, load):
        delay, transition, energy = smooth(slew, load)
        return (delay - 2e-7, transition, energy)
    loop = run(fit.ActiveFit(SLEWS, LOADS, BOUNDS), crossing)
    assert not loop.filled and "at or below zero" in loop.reason and set(loop.known) == set(loop.grid)


@pytest.mark.parametrize("garbled", [None, (1e-9, 1e-9), (float("nan"), 1e-9, 1e-15), (1e-9, 1e-9, None)])
def test_a_missing_or_garbled_simulated_value_fails_the_table(garbled):
    loop = fit.ActiveFit(SLEWS, LOADS, BOUNDS)
    first = loop.ask({})
    answered = {point: smooth(*point) for point in first}
    answered[first[1]] = garbled
    with pytest.raises(fit.FitError):
        loop.ask(answered)


def test_a_point_off_the_grid_fails_the_table():
    loop = fit.ActiveFit(SLEWS, LOADS, BOUNDS)
    loop.ask({})
    with pytest.raises(fit.FitError, match="not on the table's grid"):
        loop.ask({(SLEWS[0] * 1.5, LOADS[0]): (1e-9, 1e-9, 1e-15)})


def test_a_table_that_is_not_filled_and_lacks_points_cannot_be_read():
    loop = fit.ActiveFit(SLEWS, LOADS, BOUNDS)
    loop.ask({})
    with pytest.raises(fit.FitError, match="never simulated"):
        loop.values()


def test_the_first_subset_holds_the_corners_and_a_fixed_seed_fifth():
    first = fit.first_subset(SLEWS, LOADS, 0.2, 0)
    assert first == fit.first_subset(SLEWS, LOADS, 0.2, 0)
    corners = {(SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]), (SLEWS[-1], LOADS[0]), (SLEWS[-1], LOADS[-1])}
    assert corners <= set(first) and len(first) == 4 + round(0.2 * 45)


@pytest.mark.parametrize("sigma, ratio, stopped", [(0.0099, 0.4, True), (0.0101, 0.4, False),
                                                  (0.005, 0.49, True), (0.005, 0.51, False)])
def test_the_stopping_rule_either_side_of_its_thresholds(sigma, ratio, stopped):
    settings = fit.Settings(sigma=0.01, loo_share=0.5)
    assert fit.stops(sigma, {(1, 1): 0.1, (2, 2): ratio}, settings) is stopped


def test_the_stopping_rule_fails_on_a_number_it_cannot_read():
    with pytest.raises(fit.FitError):
        fit.stops(float("nan"), {(1, 1): 0.1}, fit.Settings())


class Fixed:
    """A model whose sigma is fixed per point and falls to zero at a point once chosen."""
    def __init__(self, sigmas):
        self.sigmas = sigmas

    def sigma(self, points, extra=()):
        return np.array([0.0 if point in extra else self.sigmas[point] for point in points])


@pytest.mark.parametrize("order", [1, -1])
def test_the_batch_takes_the_largest_sigma_first_in_either_order(order):
    sigmas = {"a": 0.02, "b": 0.05, "c": 0.005}
    candidates = list(sigmas)[::order]
    assert fit.greedy_batch([Fixed(sigmas)], candidates, 1, 0.01) == ["b"]
    assert fit.greedy_batch([Fixed(sigmas)], candidates, 3, 0.01) == ["b", "a"]
    # over two figures a point counts by its larger sigma
    other = {"a": 0.08, "b": 0.0, "c": 0.0}
    assert fit.greedy_batch([Fixed(sigmas), Fixed(other)], candidates, 1, 0.01) == ["a"]


def fitted_model(share=0.4):
    axes = fit.Axes(SLEWS, LOADS)
    points = fit.first_subset(SLEWS, LOADS, share, 1)
    return fit.Model(axes, {point: smooth(*point)[0] for point in points}, fit.Settings())


def test_the_closed_form_leave_one_out_equals_a_refit_without_the_point():
    model = fitted_model()
    residuals = model.loo()
    point = model.points[5]
    rest = [k for k in range(len(model.points)) if k != 5]
    again = GaussianProcessRegressor(model.gp.kernel_, normalize_y=False, optimizer=None)
    # the closed form holds the training normalization; refit on the same normalized targets
    mean, scale = model.gp._y_train_mean, model.gp._y_train_std
    again.fit(model.x[rest], (model.y[rest] - mean) / scale)
    log_prediction = again.predict(model.x[5:6])[0] * scale + mean
    value = smooth(*point)[0]
    assert residuals[point] == pytest.approx(math.exp(log_prediction) - value, rel=1e-6)


def test_the_predictive_sigma_leaves_out_the_fitted_noise():
    # a sparse fit, whose sigmas lie far above the rounding of its kernel matrix
    model = fitted_model(0.05)
    target = [(SLEWS[2], LOADS[3]), (SLEWS[6], LOADS[1])]
    _, with_noise = model.gp.predict(model.axes(target), return_std=True)
    noise = model.gp.kernel_.k2.noise_level * model.scale ** 2
    assert model.sigma(target) ** 2 + noise == pytest.approx(with_noise ** 2, rel=1e-6)
    assert model.sigma(target)[0] > 1e-3
    # a simulated point's sigma, without noise, is about zero; and a point taken as simulated loses its sigma
    assert model.sigma([model.points[0]])[0] < 1e-3
    assert model.sigma(target, extra=[target[0]])[0] < 0.01 * model.sigma(target)[0]


@pytest.mark.parametrize("drop, found", [(0.0011, True), (0.0009, False)])
def test_the_load_check_finds_a_drop_just_past_its_tolerance(drop, found):
    table = np.array([[1.0, 2.0, 3.0], [2.0, 3.0, 3.0 * (1 - drop)]])
    drops = fit.load_drops(table, 0.001)
    assert bool(drops) is found
    if found:
        assert drops == [(1, 2, pytest.approx(drop))]


@pytest.mark.parametrize("table", [np.array([1.0, 2.0]), np.array([[1.0, float("nan")]])])
def test_the_load_check_fails_on_a_garbled_table(table):
    with pytest.raises(fit.FitError):
        fit.load_drops(table, 0.0)


def test_an_index_that_does_not_rise_fails():
    with pytest.raises(fit.FitError):
        fit.Axes([1e-9, 1e-9, 2e-9], LOADS)


def test_a_point_off_the_index_fails_and_one_between_points_is_scaled():
    axes = fit.Axes([1e-9, 1e-7], [1e-15, 1e-13])
    assert axes([(1e-8, 1e-13)]).tolist() == [[pytest.approx(0.5), pytest.approx(1.0)]]
    with pytest.raises(fit.FitError, match="off the index"):
        axes([(2e-7, 1e-14)])


def test_a_grown_grid_starts_from_the_points_simulated_before():
    loop = run(fit.ActiveFit(SLEWS, LOADS, BOUNDS), smooth)
    slews = sorted(SLEWS + [(SLEWS[5] + SLEWS[6]) / 2])
    grown = fit.ActiveFit(slews, LOADS, BOUNDS, known=loop.known)
    asked = grown.ask({})
    assert set(asked).isdisjoint(loop.known)
    run_on = run(grown, smooth) if asked else grown
    assert run_on.decided and len(run_on.values()) == len(slews) * len(LOADS)


def test_energy_passing_through_zero_has_a_bound_of_its_table():
    tolerance = fit.energy_tolerance([-2e-15, 1e-15, 4e-15])
    assert tolerance(0.0) == tolerance(4e-15) == pytest.approx(0.05 * 4e-15)
    with pytest.raises(fit.FitError):
        fit.energy_tolerance([0.0, 0.0])


def summary_with(*records):
    tables = {f"A_Y/{edge}": {"fit": record} for edge, record in zip(("rise", "fall", "rise2"), records)}
    return {"run": "r1", "corners": {"tt_025C_0v40": {"cells": {"sky130_fd_sc_hd__cell": {"tables": tables}}}}}


def record(worst, filled=True, points=49, simulated=20, compared=29, listed=True):
    return {"filled": filled, "points": points, "simulated": simulated, "reason": "filled", "seconds": 1.0,
            "listed": listed,
            "unseen": {"points": compared, "worst": worst, "worst_energy": 0.1, "where": "delay at ..."}
            if listed else None}


@pytest.mark.parametrize("worst, passes", [(1.0, True), (1.001, False)])
def test_the_unseen_check_fails_just_past_the_arc_bound(worst, passes):
    assert (fit.unseen_misses(summary_with(record(0.2), record(worst))) == []) is passes
    # the same in the other order
    assert (fit.unseen_misses(summary_with(record(worst), record(0.2))) == []) is passes


def test_the_unseen_check_fails_on_points_not_compared_or_a_garbled_record_or_no_fit():
    assert "1 of them compared" in fit.unseen_misses(summary_with(record(0.2, compared=1)))[0]
    assert "garbled" in fit.unseen_misses(summary_with({"filled": True}))[0]
    assert fit.unseen_misses({"run": "r1", "corners": {}}) != []
    # a table that was not filled was run whole and has no unseen points
    assert fit.unseen_misses(summary_with(record(None, filled=False, simulated=49, compared=0))) == []
    # a table off the list is not compared, but a cell with filled points needs one table on the list
    assert fit.unseen_misses(summary_with(record(0.2), record(None, listed=False))) == []
    assert "no table of the cell on the list" in fit.unseen_misses(summary_with(record(None, listed=False)))[0]


@pytest.mark.parametrize("delays, turns", [((1.0, 1.1, 1.2), False), ((1.0, 1.1, 1.0), True),
                                           ((1.2, 1.1, 1.0), False), ((1.0, 1.1, 1.0999), False),
                                           ((1.0, 1.1, 1.0988), True)])
def test_a_table_turns_in_slew_past_a_tenth_of_a_percent_either_way(delays, turns):
    known = {(slew, 1e-15): (delay, 1.0, 1.0) for slew, delay in zip((1e-9, 2e-9, 3e-9), delays)}
    known.update({(slew, 2e-15): (1.0 + slew * 1e8, 1.0, 1.0) for slew in (1e-9, 2e-9, 3e-9)})
    assert fit.turns_in_slew(known) is turns


def test_the_fit_report_gives_the_share_simulated_and_the_worst_unseen():
    text = fit.markdown(summary_with(record(0.3), record(0.7, points=50, simulated=30, compared=20)))
    assert "| tt_025C_0v40 | 2 | 2 | 0 | 0 | 51% | 0.70 |" in text
    text = fit.markdown(summary_with(record(0.3), record(None, points=49, simulated=49, listed=False),
                                     record(None, filled=False, simulated=49, listed=False)))
    assert "| tt_025C_0v40 | 3 | 1 | 1 | 1 | 80% | 0.30 |" in text
    assert "No table of this run had simulated points that fall with load." in text


def test_the_fit_report_gives_each_drop_at_both_steps():
    held = record(None, filled=False, simulated=49, listed=False)
    held["finer"] = {"points": 4, "committed": ["transition", 1e-3, 1e-15, 2e-15, 0.0299],
                     "drops": [["transition", 1e-3, 1e-15, 2e-15, 0.03, 0.0299], ["delay", 1e-3, 2e-15, 4e-15, 0.05, 0.04]]}
    gone = record(0.3)
    gone["finer"] = {"points": 2, "committed": ["delay", 2e-3, 1e-15, 2e-15, 0.01], "drops": []}
    text = fit.markdown(summary_with(held, gone))
    # the worst drop at the finer step is the delay's, 5% (4% at the committed step)
    assert ("| 4 | transition 2.99% from 1e-15 F to 2e-15 F at slew 0.001 s | yes | delay 5% from 2e-15 F to "
            "4e-15 F at slew 0.001 s (4%) |") in text
    assert "| 2 | delay 1% from 1e-15 F to 2e-15 F at slew 0.002 s | no | none |" in text
