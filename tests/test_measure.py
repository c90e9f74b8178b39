from types import SimpleNamespace

import numpy as np
import pytest

from brinkliberty import measure
from brinkliberty.measure import MeasureError

# f(x, y) = x^2 y + 3 sqrt(y), which is not bilinear, on x in (1, 2, 4) and y in (1, 4, 9)
#   y:        1    4    9
#   x = 1:    4   10   18
#   x = 2:    7   22   45
#   x = 4:   19   70  153
XS = [1.0, 2.0, 4.0]
YS = [1.0, 4.0, 9.0]
VALUES = [[x * x * y + 3 * y ** 0.5 for y in YS] for x in XS]


def test_table_holds_the_hand_values():
    assert np.array(VALUES) == pytest.approx(np.array([[4, 10, 18], [7, 22, 45], [19, 70, 153]]))


def test_interpolate_inside_the_first_cell():
    # x = 1.25: u = 0.25; y = 3: v = 2/3
    # 0.75 (1/3) 4 + 0.25 (1/3) 7 + 0.75 (2/3) 10 + 0.25 (2/3) 22 = 1 + 0.5833 + 5 + 3.6667 = 10.25
    assert measure.interpolate(XS, YS, VALUES, 1.25, 3.0) == pytest.approx(10.25, rel=1e-12)


def test_interpolate_inside_the_last_cell():
    # x = 3: u = 0.5 between 2 and 4; y = 5: v = 0.2 between 4 and 9
    # 0.5 0.8 22 + 0.5 0.8 70 + 0.5 0.2 45 + 0.5 0.2 153 = 8.8 + 28 + 4.5 + 15.3 = 56.6
    assert measure.interpolate(XS, YS, VALUES, 3.0, 5.0) == pytest.approx(56.6, rel=1e-12)


def test_interpolate_on_a_grid_point():
    assert measure.interpolate(XS, YS, VALUES, 2.0, 9.0) == pytest.approx(45.0, rel=1e-12)


def test_extrapolate_past_the_last_point():
    # x = 5: u = 1.5 from the last cell; y = 11: v = 1.4
    # (-0.5)(-0.4) 22 + 1.5 (-0.4) 70 + (-0.5) 1.4 45 + 1.5 1.4 153 = 4.4 - 42 - 31.5 + 321.3 = 252.2
    assert measure.interpolate(XS, YS, VALUES, 5.0, 11.0) == pytest.approx(252.2, rel=1e-12)


def test_extrapolate_before_the_first_point():
    # x = 0: u = -1 from the first cell; y = 0: v = -1/3
    # 2 (4/3) 4 + (-1)(4/3) 7 + 2 (-1/3) 10 + (-1)(-1/3) 22 = (32 - 28 - 20 + 22) / 3 = 2
    assert measure.interpolate(XS, YS, VALUES, 0.0, 0.0) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("values", [VALUES[:2], [row[:2] for row in VALUES], [VALUES[0]], 4.0])
def test_a_table_that_does_not_fit_its_indexes_raises(values):
    with pytest.raises(MeasureError):
        measure.interpolate(XS, YS, values, 1.5, 2.0)


@pytest.mark.parametrize("xs, ys", [([1.0, 4.0, 2.0], YS), (XS, [1.0, 1.0, 9.0]), (XS, [9.0, 4.0, 1.0])])
def test_an_index_that_does_not_rise_raises(xs, ys):
    with pytest.raises(MeasureError):
        measure.interpolate(xs, ys, VALUES, 1.5, 2.0)


@pytest.mark.parametrize("volts, level", [(0.0299, 0), (0.0301, None), (0.2699, None), (0.2701, 1)])
def test_logic_level_at_a_tenth_of_each_rail(volts, level):
    assert measure.logic_level(volts, 0.30) == level


def timing_result(**changes):
    result = {"t_input": 1e-6, "t_output": 3e-6, "t_slew_start": 2.5e-6, "t_slew_end": 3.5e-6}
    result.update(changes)
    return result


# input edge (0, 2 us], window 20 us
def timing_point(**changes):
    return SimpleNamespace(**{"times": [0.0, 0.5e-6, 1.5e-6, 2e-6], "stop": 20e-6, "start": 0.0, **changes})


def test_timing_gives_delay_and_derated_slew():
    delay, slew = measure.timing(timing_result(), timing_point(), 0.6, "unit")

    assert delay == pytest.approx(2e-6, rel=1e-12)
    assert slew == pytest.approx(0.6e-6, rel=1e-12)


@pytest.mark.parametrize("name", ["t_input", "t_output", "t_slew_start", "t_slew_end"])
def test_timing_with_an_unset_measure_raises(name):
    with pytest.raises(MeasureError, match=name):
        measure.timing(timing_result(**{name: None}), timing_point(), 1.0, "unit")


@pytest.mark.parametrize("second", [2.5e-6, 2.0e-6])
def test_timing_with_crossings_out_of_order_raises(second):
    with pytest.raises(MeasureError, match="out of order"):
        measure.timing(timing_result(t_slew_end=second), timing_point(), 1.0, "unit")


def test_timing_with_a_dropped_exponent_raises():
    # t_input = 5.97022 where ngspice gave 5.97022e-06
    with pytest.raises(MeasureError, match="unit p0: t_input 5.97022 s lies outside the input edge"):
        measure.timing(timing_result(t_input=5.97022), timing_point(), 1.0, "unit p0")


@pytest.mark.parametrize("name", ["t_output", "t_slew_start", "t_slew_end"])
def test_timing_with_a_dropped_output_exponent_raises(name):
    with pytest.raises(MeasureError, match=f"unit p0: {name} "):
        measure.timing(timing_result(**{name: 3.5}), timing_point(), 1.0, "unit p0")


def test_timing_accepts_a_negative_delay_inside_the_input_edge():
    # the output crosses 50% 0.1 us before the input does, 1.4 us into the input edge
    result = timing_result(t_input=1.5e-6, t_output=1.4e-6, t_slew_start=1.2e-6, t_slew_end=1.6e-6)

    delay, slew = measure.timing(result, timing_point(), 1.0, "unit")

    assert delay == pytest.approx(-0.1e-6, rel=1e-9)
    assert slew == pytest.approx(0.4e-6, rel=1e-9)


def test_timing_with_an_output_crossing_before_the_input_edge_starts_raises():
    # input edge (5 us, 7 us]: the output crosses at 4 us, 2 us before the input does
    point = timing_point(start=5e-6)
    result = timing_result(t_input=6e-6, t_output=4e-6, t_slew_start=4.5e-6, t_slew_end=5.5e-6)

    with pytest.raises(MeasureError, match="unit p0: t_output 4e-06 s lies outside"):
        measure.timing(result, point, 1.0, "unit p0")


@pytest.mark.parametrize("changes, passes", [
    ({"t_input": 2e-6}, True),
    ({"t_input": 2e-6 * (1 + 1e-9)}, False),
    ({"t_input": 1e-15}, True),
    ({"t_input": 0.0}, False),
    ({"t_output": 20e-6 * (1 - 1e-9)}, True),
    ({"t_output": 20e-6}, False),
    ({"t_slew_end": 20e-6 * (1 - 1e-9)}, True),
    ({"t_slew_end": 20e-6}, False),
    ({"t_output": 1e-15}, True),
    ({"t_output": 0.0}, False),
    ({"t_slew_start": 1e-15}, True),
    ({"t_slew_start": 0.0}, False),
    ({"t_slew_start": -1e-7}, False),
])
def test_timing_at_each_crossing_limit(changes, passes):
    result = timing_result(**changes)

    if passes:
        measure.timing(result, timing_point(), 1.0, "unit")
    else:
        with pytest.raises(MeasureError, match="lies outside"):
            measure.timing(result, timing_point(), 1.0, "unit")


@pytest.mark.parametrize("share, passes", [(1 - 1e-9, True), (1.0, False)])
def test_timing_with_a_slew_as_long_as_the_window_raises(share, passes):
    # crossings inside the window give a slew inside it, so only a derate above 1 reaches the limit
    result = timing_result(t_slew_start=2e-6, t_slew_end=8e-6)
    derate = 4.0
    point = timing_point(stop=(8e-6 - 2e-6) * derate / share)

    if passes:
        measure.timing(result, point, derate, "unit")
    else:
        with pytest.raises(MeasureError, match="slew .* is not below the window"):
            measure.timing(result, point, derate, "unit")


@pytest.mark.parametrize("point", [{}, {"stop": 20e-6}, {"times": [0.0, 2e-6]}, {"times": [], "stop": 20e-6},
                                   {"times": [0.0, 2e-6], "stop": None}, {"times": [0.0, 2e-6], "stop": 0.0},
                                   {"times": [2e-6, 0.0], "stop": 20e-6}, {"times": "garbled", "stop": 20e-6}])
def test_timing_with_a_garbled_point_raises(point):
    with pytest.raises(MeasureError, match="unit"):
        measure.timing(timing_result(), SimpleNamespace(start=0.0, **point), 1.0, "unit")


@pytest.mark.parametrize("name", ["t_input", "t_output"])
def test_timing_with_a_crossing_that_is_not_a_number_raises(name):
    with pytest.raises(MeasureError):
        measure.timing(timing_result(**{name: float("nan")}), timing_point(), 1.0, "unit")


SUPPLIES = {"KAPWR": "power", "VGND": "ground", "VNB": "ground", "VPB": "power", "VPWR": "power"}
CELL = SimpleNamespace(name="unit_cell", supplies=SUPPLIES, inputs=["A"])


def energy_result():
    # supplies deliver current, so the charge meters (in fC) fall: 2 fC from KAPWR, 1 fC from VPWR
    return {"m0_kapwr": 0.5, "m1_kapwr": -1.5, "m0_vpb": 0.25, "m1_vpb": 0.25, "m0_vpwr": 0.0, "m1_vpwr": -1.0,
            "t_output_energy": 2e-6}


def energy_point(out_edge):
    return SimpleNamespace(load=1e-15, energy_stop=10e-6, out_edge=out_edge)


def test_energy_of_an_output_rise():
    # drawn 0.30 V (2 + 0 + 1) fC = 900 aJ
    # load C V^2 = 1 fF 0.09 V^2 = 90 aJ
    # leakage 1 pW 2 us + 3 pW 8 us = 2 aJ + 24 aJ = 26 aJ
    # 900 - 90 - 26 = 784 aJ
    joules = measure.energy(energy_result(), energy_point("rise"), CELL, 0.30, 1e-12, 3e-12, "unit")

    assert joules == pytest.approx(784e-18, rel=1e-6)


def test_energy_of_an_output_fall():
    # no load charge: 900 - 26 = 874 aJ
    joules = measure.energy(energy_result(), energy_point("fall"), CELL, 0.30, 1e-12, 3e-12, "unit")

    assert joules == pytest.approx(874e-18, rel=1e-6)


def test_energy_with_an_unset_supply_charge_raises():
    result = energy_result()
    result["m1_kapwr"] = None

    with pytest.raises(MeasureError):
        measure.energy(result, energy_point("rise"), CELL, 0.30, 1e-12, 3e-12, "unit")


@pytest.mark.parametrize("t_output_energy, passes", [(10e-6 * (1 - 1e-9), True), (10e-6, False), (2.0, False),
                                           (1e-15, True), (0.0, False), (float("nan"), False)])
def test_energy_at_the_limits_of_its_window(t_output_energy, passes):
    result = energy_result()
    result["t_output_energy"] = t_output_energy

    if passes:
        measure.energy(result, energy_point("rise"), CELL, 0.30, 1e-12, 3e-12, "unit")
    else:
        with pytest.raises(MeasureError, match="unit: t_output_energy .* lies outside the energy window"):
            measure.energy(result, energy_point("rise"), CELL, 0.30, 1e-12, 3e-12, "unit")


@pytest.mark.parametrize("stop", [None, 0.0, "10e-6"])
def test_energy_without_a_window_raises(stop):
    point = energy_point("rise")
    point.energy_stop = stop

    with pytest.raises(MeasureError, match="no energy window"):
        measure.energy(energy_result(), point, CELL, 0.30, 1e-12, 3e-12, "unit")


def leakage_result():
    return {"i_kapwr": -2e-9, "i_vgnd": 3.4e-9, "i_vnb": 0.1e-9, "i_vpb": -0.4e-9, "i_vpwr": -1e-9, "i_a": -0.5e-9}


def test_leakage_with_the_input_high():
    # 0.30 V (2 + 0.4 + 1 + 0.5) nA = 1.17 nW; grounds add nothing
    watts = measure.leakage(leakage_result(), CELL, 0.30, {"A": 1}, "unit")

    assert watts == pytest.approx(1.17e-9, rel=1e-9)


def test_leakage_with_the_input_low():
    # 0.30 V (2 + 0.4 + 1) nA = 1.02 nW
    watts = measure.leakage(leakage_result(), CELL, 0.30, {"A": 0}, "unit")

    assert watts == pytest.approx(1.02e-9, rel=1e-9)


@pytest.mark.parametrize("name", ["i_kapwr", "i_vgnd", "i_a"])
def test_leakage_with_a_missing_current_raises(name):
    result = leakage_result()
    del result[name]

    with pytest.raises(MeasureError):
        measure.leakage(result, CELL, 0.30, {"A": 1}, "unit")


def test_geometric_ends_and_count():
    index = measure.geometric(1e-11, 1.5e-9, 7)
    ratios = np.array(index[1:]) / np.array(index[:-1])

    assert len(index) == 7
    assert index[0] == pytest.approx(1e-11, rel=1e-12)
    assert index[-1] == pytest.approx(1.5e-9, rel=1e-12)
    assert ratios == pytest.approx(np.full(6, 150 ** (1 / 6)), rel=1e-9)


@pytest.mark.parametrize("first, last, count", [(1e-9, 1e-9, 5), (2e-9, 1e-9, 5), (0.0, 1e-9, 5), (1e-11, 1e-9, 1)])
def test_geometric_without_a_span_raises(first, last, count):
    with pytest.raises(MeasureError):
        measure.geometric(first, last, count)
