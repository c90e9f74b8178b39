import numpy as np
import pytest

from brinkliberty import shape, waveform
from brinkliberty.shape import ShapeError

TAUS = [3e-8, 1.1e-7, 4e-7, 2.5e-6, 9e-6]
OFFSETS = [0.0, 2e-7, 5e-8, 3e-6, 1e-5]


def synthetic(edge, vdd, vs, tau, offset, onset=None, points=4000):
    """(times, volts) of the analytic edge after a flat rail, optionally with its start replaced by a ramp.

    onset = (share, length in tau): the edge runs straight from its rail to the point where the analytic
    edge has made that share, over that length, after a small overshoot of the rail.
    """
    times = np.linspace(0.0, offset + 16 * tau, points)
    local = np.maximum(times - offset, 0.0)
    volts = waveform.fall_volts(local, vdd, vs, tau) if edge == "fall" else waveform.rise_volts(local, vdd, vs, tau)
    if onset is not None:
        share, length = onset
        joined = float(waveform.unit_time(share, vdd, vs)) * tau
        level = vdd * (1 - share) if edge == "fall" else vdd * share
        rail = vdd if edge == "fall" else 0.0
        start = offset + joined - length * tau
        ramp = rail + (level - rail) * np.clip((times - start) / (length * tau), 0.0, 1.0)
        volts = np.where(times - offset < joined, ramp, volts)
        bump = (times >= start - 0.5 * tau) & (times < start)
        volts = np.where(bump, rail - 0.02 * (level - rail) * np.sin(np.pi * (start - times) / (0.5 * tau)), volts)
    return times, volts


def edges(edge, vdd, vs, onset=None):
    return [synthetic(edge, vdd, vs, tau, offset, onset) for tau, offset in zip(TAUS, OFFSETS)]


@pytest.mark.parametrize("edge, vdd, vs, lower, upper", [("fall", 0.3, 0.031, 10, 50), ("rise", 0.4, 0.048, 40, 80)])
def test_fit_recovers_a_known_vshape(edge, vdd, vs, lower, upper):
    fit = shape.fit_vshape(edges(edge, vdd, vs), edge, vdd, lower, upper)

    assert fit.vshape == pytest.approx(vs, abs=1e-4)
    assert fit.edges == 5 and len(fit.edge_rms) == 5


@pytest.mark.parametrize("edge, vdd, vs, lower, upper, onset",
                         [("fall", 0.3, 0.031, 10, 50, (0.3, 2.0)), ("rise", 0.4, 0.048, 40, 80, (0.25, 0.5))])
def test_fit_ignores_a_ramp_before_the_first_extraction_point(edge, vdd, vs, lower, upper, onset):
    fit = shape.fit_vshape(edges(edge, vdd, vs, onset), edge, vdd, lower, upper)

    assert fit.vshape == pytest.approx(vs, abs=1e-4)


def test_fit_starting_before_the_ramp_would_see_it():
    # the same fall with the span taken from a 70-90 % pair, whose first point lies inside the ramp
    fit = shape.fit_vshape(edges("fall", 0.3, 0.031, (0.3, 2.0)), "fall", 0.3, 70, 90)

    assert abs(fit.vshape - 0.031) > 1e-3


@pytest.mark.parametrize("garble", ["nan", "never", "lengths", "time"])
def test_garbled_waveform_raises(garble):
    waveforms = edges("fall", 0.3, 0.031)
    times, volts = waveforms[2]
    if garble == "nan":
        volts = volts.copy()
        volts[1000] = np.nan
    elif garble == "never":
        volts = np.maximum(volts, 0.3 * 0.2)
    elif garble == "lengths":
        volts = volts[:-1]
    else:
        times = times.copy()
        times[500] = times[499]
    waveforms[2] = (times, volts)

    with pytest.raises(ShapeError):
        shape.fit_vshape(waveforms, "fall", 0.3, 10, 50)


@pytest.mark.parametrize("bounds", [(0.0315, 0.6), (0.002, 0.0305)])
def test_true_vshape_just_past_a_bound_raises(bounds):
    with pytest.raises(ShapeError, match="bound"):
        shape.fit_vshape(edges("fall", 0.3, 0.031), "fall", 0.3, 10, 50, bounds=bounds)


def test_true_vshape_just_inside_the_bounds_is_found():
    fit = shape.fit_vshape(edges("fall", 0.3, 0.031), "fall", 0.3, 10, 50, bounds=(0.030, 0.032))

    assert fit.vshape == pytest.approx(0.031, abs=1e-4)


def test_end_share_at_the_second_point_raises():
    # fall 10-50 % makes 0.9 of its swing at its second point
    with pytest.raises(ShapeError):
        shape.fit_vshape(edges("fall", 0.3, 0.031), "fall", 0.3, 10, 50, end_share=0.9)


def test_crossings_of_a_hand_made_fall_and_rise():
    # 0.3 V at 0 and 1 ns, 0.2 V at 3 ns, 0 V at 5 ns: 0.6 of the swing made at 0.12 V,
    # inside 3 to 5 ns at (0.2 - 0.12) / 0.2 = 0.4 of the way, so 3.8 ns
    times = [0.0, 1e-9, 3e-9, 5e-9]
    fall = [0.3, 0.3, 0.2, 0.0]
    rise = [0.3 - volts for volts in fall]

    assert shape.edge_crossings(times, fall, 0.3, "fall", [0.6])[0] == pytest.approx(3.8e-9, rel=1e-12)
    assert shape.edge_crossings(times, rise, 0.3, "rise", [0.6])[0] == pytest.approx(3.8e-9, rel=1e-12)


def test_crossing_uses_the_first_of_several():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    volts = [0.0, 0.2, 0.1, 0.3, 0.3]

    assert shape.edge_crossings(times, volts, 0.3, "rise", [0.5])[0] == pytest.approx(0.75)


def test_edge_already_past_a_share_raises():
    # a fall handed in as a rise has made all of its swing at the first sample
    with pytest.raises(ShapeError):
        shape.edge_crossings([0.0, 1.0], [0.3, 0.0], 0.3, "rise", [0.5])


def test_choice_follows_the_lower_score():
    first = {(10, 50): (1.0, 0.5), (40, 80): (2.0, 0.5)}
    second = {(10, 50): (2.0, 0.5), (40, 80): (1.0, 0.5)}

    assert shape.choose_pair(first) == (10, 50)
    assert shape.choose_pair(second) == (40, 80)


def test_larger_of_path_error_and_spread_decides():
    # (10, 50) has the smaller path error but its spread makes its larger value 3
    scores = {(10, 50): (0.5, 3.0), (40, 80): (-2.0, 1.0)}

    assert shape.choose_pair(scores) == (40, 80)


def test_tie_within_tolerance_goes_to_the_smaller_sum():
    tied = {(10, 50): (2.0, 2.0), (40, 80): (2.0 + 0.999 * shape.TIE, 0.5)}
    apart = {(10, 50): (2.0, 2.0), (40, 80): (2.0 + 1.001 * shape.TIE, 0.5)}

    assert shape.choose_pair(tied) == (40, 80)
    assert shape.choose_pair(apart) == (10, 50)


def test_a_tie_goes_to_the_smaller_sum_even_within_the_tolerance():
    # (20, 40) and (20, 30) tie on the larger value; their sums differ by less than TIE, and the smaller decides
    scores = {(20, 40): (-2.36, 2.36), (20, 30): (-2.37, 2.39)}
    assert shape.choose_pair(scores) == (20, 40)
    assert shape.choose_pair(dict(reversed(list(scores.items())))) == (20, 40)


def test_full_tie_goes_to_the_smaller_pair_whatever_the_order():
    pairs = [(40, 80), (10, 50), (20, 60)]
    forward = {pair: (1.0, 1.0) for pair in pairs}
    backward = {pair: (1.0, 1.0) for pair in reversed(pairs)}

    assert shape.choose_pair(forward) == shape.choose_pair(backward) == (10, 50)


def test_the_committed_pair_stays_while_it_ties_with_the_best():
    # chain run ci-chain-20261221T172807Z at 0.40 V rising: both 6.17 on the larger value, (60, 70) the smaller sum
    scores = {(60, 70): (6.1733, 5.64), (50, 80): (5.70, 6.1718), (40, 80): (6.18 + shape.TIE, 5.78)}
    assert shape.choose_pair(scores) == (60, 70)
    assert shape.choose_pair(scores, keep=(50.0, 80.0)) == (50, 80)
    assert shape.choose_pair(dict(reversed(list(scores.items()))), keep=(50, 80)) == (50, 80)
    # the other way round, the committed pair is the one with the smaller sum
    assert shape.choose_pair(scores, keep=(60, 70)) == (60, 70)


def test_a_committed_pair_just_past_the_tie_gives_way():
    for best, kept in (((10, 50), (40, 80)), ((40, 80), (10, 50))):
        scores = {best: (2.0, 1.0), kept: (2.0 + 1.001 * shape.TIE, 1.0)}
        assert shape.choose_pair(scores, keep=kept) == best
        scores[kept] = (2.0 + 0.999 * shape.TIE, 1.0)
        assert shape.choose_pair(scores, keep=kept) == kept
    # a committed pair that was not scored leaves the choice to the other rules
    assert shape.choose_pair({(10, 50): (1.0, 1.0), (40, 80): (1.0, 0.5)}, keep=(20, 60)) == (40, 80)


@pytest.mark.parametrize("scores", [{}, {(10, 50): (float("nan"), 1.0)}, {(10, 50): (1.0, float("inf"))}])
def test_choice_from_empty_or_non_finite_scores_raises(scores):
    with pytest.raises(ShapeError):
        shape.choose_pair(scores)


def test_spread_of_a_hand_example():
    # mean 5, squared deviations 9 1 1 9, population variance 20 / 4 = 5
    assert shape.spread([2.0, 4.0, 6.0, 8.0]) == pytest.approx(5 ** 0.5)


def test_spread_of_one_stage_raises():
    with pytest.raises(ShapeError):
        shape.spread([3.0])


def test_stage_and_path_errors_are_signed_percent():
    traversal, reference = [110.0, 45.0], [100.0, 50.0]

    assert list(shape.stage_errors(traversal, reference)) == pytest.approx([10.0, -10.0])
    assert shape.path_error(traversal, reference) == pytest.approx(100 * (155 - 150) / 150)


def test_pair_grid_has_36_rising_pairs():
    pairs = shape.pair_grid()

    assert len(pairs) == len(set(pairs)) == 36
    assert all(10 <= lower < upper <= 90 for lower, upper in pairs)


def test_plot_and_table_of_a_small_sweep(tmp_path):
    fall = shape.fit_vshape(edges("fall", 0.3, 0.031), "fall", 0.3, 10, 50)
    rise = shape.fit_vshape(edges("rise", 0.3, 0.048), "rise", 0.3, 40, 80)
    picture = shape.plot_fit(tmp_path / "fit.png", {("tt", "fall"): fall, ("tt", "rise"): rise})
    sweep = {("tt", "fall"): {(10, 50): (fall, 1.0, 2.0), (20, 60): (fall, 0.5, 0.4), (30, 90): (None, None, None)}}
    table = shape.sweep_markdown("r7", sweep)

    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "| 20-60 | 31.0 | 0.00 | +0.50 | 0.40 | yes |" in table and "run r7" in table
