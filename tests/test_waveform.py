import numpy as np
import pytest

from brinkliberty import waveform
from brinkliberty.waveform import DriverWaveform, WaveformError

VDD = 0.30
VS_FALL = 0.026
VS_RISE = 0.054

# fall at 0.30 V, Vs 26 mV, 1 us between 50% and 10%:
#   x = Vdd/Vs = 0.30/0.026 = 11.5385
#   ln(expm1(0.5 x)) = ln(e^5.7692 - 1) = 5.7661
#   ln(expm1(0.1 x)) = ln(e^1.1538 - 1) = ln(2.1703) = 0.7749
#   tau = 1 us / (5.7661 - 0.7749) = 1 us / 4.9912 = 200.35 ns
# and the 50% point of that edge:
#   ln(expm1(x)) = 11.5385 + ln(1 - e^-11.5385) = 11.5385
#   t(0.5) = 200.35 ns * (11.5385 - 5.7661) = 200.35 ns * 5.7724 = 1156.5 ns
HAND_TAU = 200.35e-9
HAND_T50 = 1156.5e-9


def test_tau_of_a_fall_matches_the_hand_figure():
    tau = waveform.tau_for_slew(1e-6, "fall", VDD, VS_FALL, 10, 50)

    assert tau == pytest.approx(HAND_TAU, rel=0.005)


def test_rise_thresholds_or_a_swapped_edge_give_another_tau():
    # 1 us / (ln(expm1(0.8 x)) - ln(expm1(0.4 x))) = 1 us / (9.2307 - 4.6054) = 216.2 ns
    rise_thresholds = waveform.tau_for_slew(1e-6, "fall", VDD, VS_FALL, 40, 80)
    # 1 us / (ln(expm1(0.9 x)) - ln(expm1(0.5 x))) = 1 us / (10.3846 - 5.7661) = 216.5 ns
    swapped_edge = waveform.tau_for_slew(1e-6, "rise", VDD, VS_FALL, 10, 50)

    assert abs(rise_thresholds / HAND_TAU - 1) > 0.05
    assert abs(swapped_edge / HAND_TAU - 1) > 0.05


def test_driver_table_matches_the_hand_figure_at_half_swing():
    driver = DriverWaveform("brink_fall", "fall", VDD, VS_FALL, 10, 50, [1e-6])
    tau = waveform.tau_for_slew(1e-6, "fall", VDD, VS_FALL, 10, 50)

    assert driver.time_at(1e-6, 0.5) == pytest.approx(HAND_T50, rel=0.005)
    assert float(waveform.fall_volts(HAND_T50, VDD, VS_FALL, tau)) == pytest.approx(VDD / 2, rel=0.005)


@pytest.mark.parametrize("edge, vs, lower, upper", [("fall", VS_FALL, 10, 50), ("rise", VS_RISE, 40, 80)])
def test_each_row_reads_back_its_index_slew(edge, vs, lower, upper):
    slews = [1e-8, 1e-7, 1e-6, 1.5e-5]
    driver = DriverWaveform(f"brink_{edge}", edge, VDD, vs, lower, upper, slews)

    for row, slew in enumerate(slews):
        assert driver.measured_slew(row) == pytest.approx(slew, rel=1e-5)


def test_edges_start_at_their_rail_and_the_printed_equation_does_not():
    tau = 1e-7

    assert float(waveform.fall_volts(0.0, VDD, VS_FALL, tau)) == pytest.approx(VDD, rel=1e-12)
    assert float(waveform.rise_volts(0.0, VDD, VS_RISE, tau)) == pytest.approx(0.0, abs=1e-12)
    assert float(waveform.printed_eq4(0.0, VDD, VS_FALL, tau)) == pytest.approx(2 * VDD, rel=1e-9)


def test_edges_settle_to_the_other_rail():
    tau = 1e-7
    late = 60 * tau

    assert float(waveform.fall_volts(late, VDD, VS_FALL, tau)) == pytest.approx(0.0, abs=1e-6)
    assert float(waveform.rise_volts(late, VDD, VS_RISE, tau)) == pytest.approx(VDD, abs=1e-6)


@pytest.mark.parametrize("slew", [0.0, -1e-9])
def test_a_slew_that_is_not_positive_raises(slew):
    with pytest.raises(WaveformError):
        waveform.tau_for_slew(slew, "fall", VDD, VS_FALL, 10, 50)
    with pytest.raises(WaveformError):
        DriverWaveform("brink_fall", "fall", VDD, VS_FALL, 10, 50, [slew, 1e-6])


@pytest.mark.parametrize("lower, upper", [(50, 10), (50, 50), (0, 50), (10, 100)])
def test_thresholds_out_of_order_raise(lower, upper):
    with pytest.raises(WaveformError):
        waveform.tau_for_slew(1e-6, "fall", VDD, VS_FALL, lower, upper)
    with pytest.raises(WaveformError):
        DriverWaveform("brink_fall", "fall", VDD, VS_FALL, lower, upper, [1e-6])


def test_an_unknown_edge_raises():
    with pytest.raises(WaveformError):
        waveform.tau_for_slew(1e-6, "falling", VDD, VS_FALL, 10, 50)
    with pytest.raises(WaveformError):
        DriverWaveform("brink_fall", "falling", VDD, VS_FALL, 10, 50, [1e-6])


@pytest.mark.parametrize("slews", [[1e-6, 1e-7], [1e-7, 1e-7, 1e-6]])
def test_a_slew_index_that_does_not_rise_raises(slews):
    with pytest.raises(WaveformError):
        DriverWaveform("brink_fall", "fall", VDD, VS_FALL, 10, 50, slews)


def test_edges_stay_at_the_other_rail_long_after_the_edge():
    # at 1000 tau the exponent of the old form was clipped and gave -8.7 V
    times = np.array([711.0, 1000.0, 1e5]) * 1e-6
    fall = waveform.fall_volts(times, 0.3, 0.03, 1e-6)
    rise = waveform.rise_volts(times, 0.3, 0.03, 1e-6)
    assert np.all(np.abs(fall) < 1e-12)
    assert np.all(np.abs(rise - 0.3) < 1e-12)
    assert waveform.fall_volts(0.0, 0.3, 0.03, 1e-6) == pytest.approx(0.3, rel=1e-12)
