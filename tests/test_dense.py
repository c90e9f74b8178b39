"""Time points laid around an output edge that the print step would not resolve."""
import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from brinkliberty import arcs, characterise, decks, limits, measure, simulation, waveform
from brinkliberty.grid import output_edge, predicted_edge
from brinkliberty.jobs import Runner
from brinkliberty.config import load_config

STEP = 1e-6
STOP = STEP * decks.PRINT_STEPS


def result(first, second, middle=None):
    return {"t_output": first if middle is None else middle, "t_slew_start": first, "t_slew_end": second}


def point(**changes):
    return SimpleNamespace(**{"stop": STOP, "dense": None, **changes})


@pytest.mark.parametrize("width, resolved", [(30 * STEP, True), (29.9 * STEP, False), (200 * STEP, True)])
def test_an_edge_needs_thirty_print_steps(width, resolved):
    region = simulation.dense_region(result(1e-3, 1e-3 + width), point())
    assert (region is None) is resolved
    if not resolved:
        assert region == (pytest.approx(1e-3 - 5 * width), pytest.approx(1e-3 + 2 * width), limits.DENSE_POINTS)


@pytest.mark.parametrize("order", [0, 1])
def test_the_region_spans_every_crossing_whatever_their_order(order):
    # a rising output: 50% lies between its 40% and 80% thresholds
    crossings = (2e-3, 2.01e-3) if order == 0 else (2.01e-3, 2e-3)
    region = simulation.dense_region({"t_output": 2.004e-3, "t_slew_start": crossings[0], "t_slew_end": crossings[1]}, point())
    assert region[0] == pytest.approx(2e-3 - 5 * 1e-5) and region[1] == pytest.approx(2.01e-3 + 1e-5)


def test_laid_points_that_cover_the_edge_resolve_it():
    width = 10 * STEP
    laid = (1e-3 - 5 * width, 1e-3 + 2 * width, limits.DENSE_POINTS)
    assert simulation.dense_region(result(1e-3, 1e-3 + width), point(dense=laid)) is None
    # points laid at the wrong place do not count
    elsewhere = (3e-3, 3e-3 + 7 * width, limits.DENSE_POINTS)
    assert simulation.dense_region(result(1e-3, 1e-3 + width), point(dense=elsewhere)) is not None


def test_a_region_never_starts_before_time_zero():
    assert simulation.dense_region(result(1e-5, 2e-5), point())[0] == 0.0


def test_a_region_clamped_at_time_zero_still_resolves_its_edge():
    # clkinvkapwr_8 at 1.42 pF and 1.80 V: its edge starts sooner after time zero than one edge width
    crossed = result(0.377e-9, 1.59e-9)
    laid = simulation.dense_region(crossed, point(stop=57e-9))
    assert laid[0] == 0.0
    assert simulation.dense_region(crossed, point(stop=57e-9, dense=laid)) is None


def test_added_points_lie_on_the_edge():
    times, shares = [0.0, 1.0, 3.0, 4.0], [0.0, 0.2, 0.9, 1.0]
    merged, made = waveform.with_time_points(times, shares, [-1.0, 0.5, 2.0, 3.0, 6.0])
    assert merged == [0.0, 0.5, 1.0, 2.0, 3.0, 4.0, 6.0]
    assert made == pytest.approx([0.0, 0.1, 0.2, 0.55, 0.9, 1.0, 1.0])


def test_added_points_need_rising_edge_times():
    with pytest.raises(waveform.WaveformError):
        waveform.with_time_points([0.0, 2.0, 1.0], [0.0, 0.5, 1.0], [0.5])


def bare_point(root, kit, stop):
    """(corner, cell, point) of clkbufkapwr_2 at the CI's first corner: a 100 us rising input, 1 fF, no laid points."""
    corner = load_config(root / "config" / "ci.toml", root).corners[0]
    drivers = simulation.driver_waveforms(corner, [1e-4])
    cell = kit.cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2")
    return corner, cell, simulation.make_point("p0", corner, drivers, "rise", "rise", 1e-4, 1e-15, stop)


def test_the_deck_carries_the_laid_points(root, kit):
    corner, cell, bare = bare_point(root, kit, 1e-3)
    laid = dataclasses.replace(bare, dense=(2e-4, 3e-4, 101))
    count = [decks.point_block(cell, corner, "A", "X", p).split("alter @vin[pwl] = [")[1].split("]")[0].split()
             for p in (bare, laid)]
    assert len(count[1]) - len(count[0]) == 2 * 101
    assert len(count[1]) < 1000


class FakeRunner:
    """Answers with an output edge `width` wide, and `shrink` times narrower at each run with laid points."""

    def __init__(self, width, shrink, unset_on=()):
        self.width, self.shrink, self.calls, self.unset_on = width, shrink, 0, unset_on
        self.decks = []

    def run(self, jobs):
        self.calls += 1
        for job in jobs:
            job.status = "done"
            job.results = {}
            for key in job.points:
                width = self.width / self.shrink ** (self.calls - 1) if "laid" in job.deck else self.width
                job.results[key] = {"t_input": 1e-4, "t_output": 2e-3, "t_slew_start": 2e-3, "t_slew_end": 2e-3 + width, "q_input": -1e-16}
                if "energy" in job.deck:
                    job.results[key].update({"t_output_energy": 2e-3, "m0_vpwr": 0.0, "m1_vpwr": -1.0 * self.calls,
                                             "m0_vpb": 0.0, "m1_vpb": -0.1, "m0_kapwr": 0.0, "m1_kapwr": -0.2})
                if self.calls in self.unset_on:
                    job.results[key]["t_slew_end"] = None
            self.decks.append(job.deck)
        return jobs


def fake_sets(monkeypatch, kit, root, width, shrink, energy_stop=None, unset_on=(), predicted=None):
    config = load_config(root / "config" / "ci.toml", root)
    corner = config.corners[0]
    cell = kit.cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2")
    drivers = simulation.driver_waveforms(corner, [1e-4])
    made = simulation.make_point("p0", corner, drivers, "rise", "rise", 1e-4, 1e-15, STOP, energy_stop=energy_stop)
    made.predicted = predicted
    point_set = simulation.PointSet("unit", "arc", cell, corner, arcs.combinational_arcs(cell)[0], {}, [made])

    def deck(*args):
        chunk = next(arg for arg in args if isinstance(arg, list))
        return ("laid" if chunk[0].dense else "bare") + (" energy" if "energy" in decks.point_block(
            cell, corner, "A", "X", chunk[0]) else "")
    monkeypatch.setattr(decks, "arc_deck", deck)
    runner = FakeRunner(width, shrink, unset_on)
    simulation.run_sets(runner, kit, config, [point_set])
    return point_set, made, runner


def test_run_sets_lays_points_once_and_keeps_the_resolved_result(monkeypatch, kit, root):
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 5 * STEP, 1.0)
    assert point_set.failed is None
    assert made.dense_passes == 1 and runner.calls == 2
    assert point_set.results["p0"]["t_slew_end"] == pytest.approx(2e-3 + 5 * STEP)


def test_a_point_run_again_for_its_timing_keeps_its_first_energy(monkeypatch, kit, root):
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 5 * STEP, 1.0, energy_stop=0.1)
    assert point_set.failed is None and runner.calls == 2
    kept = point_set.results["p0"]
    # the first run's meter, and the second run's edge, which carried no energy run
    assert kept["m1_vpwr"] == -1.0 and kept["t_slew_end"] == pytest.approx(2e-3 + 5 * STEP)
    assert made.kept["m1_vpwr"] == -1.0


def test_a_kept_energy_is_dropped_when_the_window_doubles(monkeypatch, kit, root):
    # the second run, with laid points and no energy run, leaves its edge unset, so the window doubles; the energy
    # kept from the first run belongs to the old window and must be measured again
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 5 * STEP, 1.0, energy_stop=0.1, unset_on=(2,))
    assert point_set.failed is None and made.doublings == 1
    assert runner.decks == ["bare energy", "laid", "laid energy"]
    assert point_set.results["p0"]["m1_vpwr"] == -3.0
    assert made.energy_stop == pytest.approx(max(0.1, 100 * 2 * STOP))


def test_run_sets_fails_an_edge_that_is_never_resolved(monkeypatch, kit, root):
    # each run with laid points finds the edge a thousand times narrower than the run before
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 5 * STEP, 1000.0)
    assert point_set.failed and "fewer than 30" in point_set.failed
    assert made.dense_passes == limits.DENSE_PASSES and point_set.results == {}


def slow_sleep_edge(tmp_path, root, kit, monkeypatch, name, print_steps, divisor=1):
    """(point, (delay, slew)) of inputiso0p_1 SLEEP to X at 0.30 V with a 3.37 ms rising input and 1.2 fF, run
    at a window over print_steps and a step divisor. doc/probes/steps_and_gmin.py took its figures at the
    reference's thresholds and Vshape, so the corner is pinned to them."""
    config = load_config(root / "config" / "ci.toml", root)
    corner = dataclasses.replace(config.corners[0], thresholds={"fall": (10, 50), "rise": (40, 80)},
                                 vshape={"fall": 0.026, "rise": 0.054})
    cell = kit.cell("sky130_fd_sc_hd__lpflow_inputiso0p_1")
    arc = [arc for arc in arcs.combinational_arcs(cell) if arc.related == "SLEEP"][0]
    drivers = simulation.driver_waveforms(corner, [3.36708e-3])
    monkeypatch.setattr(decks, "PRINT_STEPS", print_steps)
    made = simulation.make_point("p0", corner, drivers, "rise", "fall", 3.36708e-3, 1.20453e-15, 1.47964e-2,
                                 arc.sides[0])
    made.step_divisor = divisor
    point_set = simulation.PointSet(name, "arc", cell, corner, arc, arc.sides[0], [made])
    simulation.run_sets(Runner(tmp_path, name, 1, {}), kit, config, [point_set])
    assert point_set.failed is None
    return made, measure.timing(point_set.results["p0"], made, 1.0, name)


@pytest.mark.sim
def test_laid_points_match_a_fine_step_run(tmp_path, root, kit, monkeypatch):
    # at the plain print step the fall transition read about 8% high (50.53 against 46.82 us at a sixty-fourth
    # of the step, doc/probes/steps_and_gmin.py)
    laid, (delay, slew) = slow_sleep_edge(tmp_path, root, kit, monkeypatch, "laid", 600)
    fine, (fine_delay, fine_slew) = slow_sleep_edge(tmp_path, root, kit, monkeypatch, "fine", 600 * 32)
    assert laid.dense_passes == 1 and fine.dense is None
    assert slew == pytest.approx(fine_slew, rel=0.005)
    assert delay == pytest.approx(fine_delay, rel=0.001)
    assert np.isclose(slew, 46.82e-6, rtol=0.01)


@pytest.mark.parametrize("stop, energy_stop", [(3e-10, 1e-3), (1e-3, 0.1), (2e-2, 0.1)])
def test_energy_marks_are_fine_over_the_timing_window_and_fit_in_an_alter(stop, energy_stop):
    marks = decks.energy_marks(stop, energy_stop)
    times = np.array([t for t, _ in marks])
    assert len(marks) <= decks.ALTER_POINTS
    assert times[0] == 0.0 and times[-1] == energy_stop and np.all(np.diff(times) > 0)
    assert times[decks.ENERGY_UNIFORM] == pytest.approx(stop)
    assert np.diff(times[:decks.ENERGY_UNIFORM + 1]) == pytest.approx(stop / decks.ENERGY_UNIFORM)
    grown = times[decks.ENERGY_UNIFORM + 1:-1] / times[decks.ENERGY_UNIFORM:-2]
    assert grown == pytest.approx(decks.ENERGY_RATIO)


@pytest.mark.parametrize("stop, energy_stop", [(1e-3, 1e-3), (2e-3, 1e-3), (0.0, 1e-3)])
def test_energy_marks_need_a_window_longer_than_the_timing_one(stop, energy_stop):
    with pytest.raises(ValueError):
        decks.energy_marks(stop, energy_stop)


def test_a_pwl_longer_than_alter_takes_fails():
    assert decks.pwl_text([(k * 1e-9, 0.0) for k in range(decks.ALTER_POINTS)])
    with pytest.raises(ValueError):
        decks.pwl_text([(k * 1e-9, 0.0) for k in range(decks.ALTER_POINTS + 1)])


@pytest.mark.sim
def test_table_energy_with_its_floor_matches_the_second_simulation(tmp_path, root, kit):
    # isobufsrc_4, SLEEP rising and X falling at 1.80 V: node a_27_297 floats and settles over about 0.5 ms, so a
    # window of 300 responses (about 8 ns) read this energy some 30% low
    from brinkliberty import second

    config = load_config(root / "config" / "ci.toml", root)
    corner = [corner for corner in config.corners if corner.name == "tt_025C_1v80"][0]
    cell = kit.cell("sky130_fd_sc_hd__lpflow_isobufsrc_4")
    arc = [arc for arc in arcs.combinational_arcs(cell) if arc.related == "SLEEP"][0]
    drivers = simulation.driver_waveforms(corner, [4.795e-12])
    runner = Runner(tmp_path, "energy", 2, {})
    work = characterise.Characteriser(config, runner, root)
    result = characterise.CellResult(cell=cell, corner=corner)
    work.dc([result])
    assert result.failures == []
    before, after = arcs.edge_states(cell.inputs, "SLEEP", "rise", arc.sides[0])

    made = simulation.make_point("p0", corner, drivers, "rise", "fall", 4.795e-12, 1.04662e-15, 0.3e-9, arc.sides[0],
                                   corner.energy_floor)
    point_set = simulation.PointSet("table", "arc", cell, corner, arc, arc.sides[0], [made])
    simulation.run_sets(runner, kit, config, [point_set])
    assert point_set.failed is None
    table = measure.energy(point_set.results["p0"], made, cell, corner.vdd, result.leakage[before],
                           result.leakage[after], "table")

    delay, slew = measure.timing(point_set.results["p0"], made, 1.0, "table")
    stated = {"leakage": result.leakage, "arcs": {("SLEEP", "X", "fall"): {"slew": 4.795e-12, "load": 1.04662e-15,
                                                                            "delay": delay, "transition": slew,
                                                                            "energy": table}}}
    point = [p for p in second.points(cell, corner, drivers, {**stated, "arcs": {
        **stated["arcs"], ("SLEEP", "X", "rise"): stated["arcs"][("SLEEP", "X", "fall")],
        ("A", "X", "rise"): stated["arcs"][("SLEEP", "X", "fall")],
        ("A", "X", "fall"): stated["arcs"][("SLEEP", "X", "fall")]}}) if p.key == "SLEEP_rise"][0]
    job = runner.run([second.Job("second", "second", cell.name, corner.name,
                                 second.deck(kit, cell, corner, config.gmin, point), [point.key])])[0]
    assert job.status == "done", job.errors
    _, again, _ = second.figures(job.results[point.key], point, cell, corner.vdd, stated)

    assert again == pytest.approx(table, rel=0.02)
    # the settled figure of this edge from long runs with log-spaced steps, about 5.69 fJ
    assert 5.4e-15 < table < 6.0e-15


# time points laid on the first run from a predicted output edge

def predicted(earliest, latest, narrowest, **changes):
    return SimpleNamespace(**{"key": "p0", "stop": STOP, "times": [0.0] * 30, "start": 0.0,
                              "predicted": (earliest, latest, narrowest), **changes})


@pytest.mark.parametrize("width, laid", [(30 * STEP, False), (29.9 * STEP, True), (5 * STEP, True)])
def test_a_predicted_edge_needs_thirty_print_steps(width, laid):
    region = simulation.predicted_region(predicted(1e-3, 1e-3 + width, width))
    assert (region is not None) is laid
    if laid:
        start, end, count = region
        assert start == pytest.approx(1e-3 - 5 * width) and end == pytest.approx(1e-3 + 2 * width)
        # the narrowest width over one plus the margin still spans thirty laid points, and not many more
        spacing = (end - start) / (count - 1)
        assert spacing <= width / (limits.DENSE_MIN_STEPS * (1 + limits.DENSE_PREDICTION_MARGIN))
        assert spacing > width / (limits.DENSE_MIN_STEPS * (1 + limits.DENSE_PREDICTION_MARGIN)) * 0.99


def test_a_predicted_region_takes_its_widths_from_the_narrowest():
    # the union of neighbours spans four narrowest widths
    width = 4 * STEP
    start, end, count = simulation.predicted_region(predicted(1e-3, 1e-3 + 4 * width, width))
    assert start == pytest.approx(1e-3 - 5 * width) and end == pytest.approx(1e-3 + 5 * width)
    assert (end - start) / (count - 1) <= width / (limits.DENSE_MIN_STEPS * (1 + limits.DENSE_PREDICTION_MARGIN))


@pytest.mark.parametrize("start", [0.0, 1e-4])
def test_a_wide_predicted_union_stays_within_the_alter(root, kit, start):
    config = load_config(root / "config" / "ci.toml", root)
    corner = config.corners[0]
    drivers = simulation.driver_waveforms(corner, [1e-4])
    cell = kit.cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2")
    made = simulation.make_point("p0", corner, drivers, "rise", "rise", 1e-4, 1e-15, STOP, energy_stop=0.1)
    made.start = start
    made.predicted = (1e-4, 1e-4 + 100 * STEP, STEP)
    made.dense = simulation.predicted_region(made)
    assert made.dense[2] == decks.ALTER_POINTS - len(made.times) - (1 if start else 0)
    text = decks.point_block(cell, corner, "A", "X", made)
    assert len(text.split("alter @vin[pwl] = [")[1].split("]")[0].split()) <= 2 * decks.ALTER_POINTS


@pytest.mark.parametrize("prediction", [
    (float("nan"), 2e-3, STEP), (1e-3, float("inf"), STEP), (1e-3, 2e-3, float("nan")),
    (2e-3, 1e-3, STEP), (1e-3, 2e-3, 0.0), (1e-3, 2e-3, -STEP), (1e-3, 2e-3), (1e-3, None, STEP), "edge"])
def test_a_garbled_prediction_raises(prediction):
    with pytest.raises(ValueError):
        simulation.predicted_region(predicted(0, 0, 0, predicted=prediction))


def test_run_sets_refuses_a_garbled_prediction_before_any_run(monkeypatch, kit, root):
    with pytest.raises(ValueError):
        fake_sets(monkeypatch, kit, root, 5 * STEP, 1.0, predicted=(2e-3, 1e-3, STEP))


def test_a_point_without_a_prediction_runs_bare_first(monkeypatch, kit, root):
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 5 * STEP, 1.0, energy_stop=0.1)
    assert made.predicted is None
    assert runner.decks == ["bare energy", "laid"] and made.dense_passes == 1


def test_a_prediction_wide_enough_lays_nothing(monkeypatch, kit, root):
    # the output edge is resolved at the print step, and so predicted
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 40 * STEP, 1.0, energy_stop=0.1,
                                        predicted=(2e-3, 2e-3 + 40 * STEP, 40 * STEP))
    assert runner.decks == ["bare energy"] and made.dense is None and point_set.failed is None


def test_a_predicted_edge_that_hits_runs_once(monkeypatch, kit, root):
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 5 * STEP, 1.0, energy_stop=0.1,
                                        predicted=(2e-3, 2e-3 + 5 * STEP, 5 * STEP))
    assert point_set.failed is None
    assert runner.decks == ["laid energy"] and made.dense_passes == 0 and made.kept is None
    assert point_set.results["p0"]["m1_vpwr"] == -1.0


@pytest.mark.parametrize("prediction", [
    (4e-3, 4e-3 + 5 * STEP, 5 * STEP),       # in the wrong place
    (2e-3, 2e-3 + 20 * STEP, 20 * STEP),     # four times too wide, so its points lie too far apart
])
def test_a_predicted_edge_that_misses_runs_again_as_before(monkeypatch, kit, root, prediction):
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 5 * STEP, 1.0, energy_stop=0.1, predicted=prediction)
    assert point_set.failed is None
    assert runner.decks == ["laid energy", "laid"] and made.dense_passes == 1
    # the laid points of the run again come from the edge it found
    assert made.dense == (pytest.approx(2e-3 - 25 * STEP), pytest.approx(2e-3 + 10 * STEP), limits.DENSE_POINTS)
    assert made.kept["m1_vpwr"] == -1.0 and point_set.results["p0"]["m1_vpwr"] == -1.0
    assert point_set.results["p0"]["t_slew_end"] == pytest.approx(2e-3 + 5 * STEP)


def test_a_predicted_region_uses_no_pass(monkeypatch, kit, root):
    # each run again finds the edge a thousand times narrower, so the point fails after every pass it has
    point_set, made, runner = fake_sets(monkeypatch, kit, root, 5 * STEP, 1000.0,
                                        predicted=(4e-3, 4e-3 + 5 * STEP, 5 * STEP))
    assert point_set.failed and "fewer than 30" in point_set.failed
    assert made.dense_passes == limits.DENSE_PASSES and runner.calls == limits.DENSE_PASSES + 1


def test_the_energy_window_runs_on_the_plain_edge(root, kit):
    config = load_config(root / "config" / "ci.toml", root)
    corner = config.corners[0]
    drivers = simulation.driver_waveforms(corner, [1e-4])
    cell = kit.cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_2")
    bare = simulation.make_point("p0", corner, drivers, "rise", "rise", 1e-4, 1e-15, 1e-3, energy_stop=0.1)
    laid = dataclasses.replace(bare, dense=(2e-4, 3e-4, 101))
    plain = decks.point_block(cell, corner, "A", "X", bare)
    text = decks.point_block(cell, corner, "A", "X", laid)
    alters = [line for line in text.splitlines() if line.startswith("alter @vin[pwl]")]
    timing, energy = text.split("* the same edge over")
    assert len(alters) == 2 and alters[0] in timing and alters[1] in energy
    assert alters[0] != alters[1] and alters[1] == plain.splitlines()[1]
    assert energy.index("alter @vin[pwl]") < energy.index("tran ")


# a table point's edge from its simulated neighbours

def neighbours(order):
    # four corners about (2e-5 s, 2e-15 F): crossings after the input's, and their widths
    edges = [((1e-5, 1e-15), (10.0, 11.0, 1.0)), ((4e-5, 1e-15), (10.5, 11.5, 1.0)),
             ((1e-5, 4e-15), (10.2, 11.0, 0.8)), ((4e-5, 4e-15), (10.6, 11.6, 1.0)),
             # far off in slew, and so left out
             ((1e-3, 1e-15), (10.0, 10.1, 0.1))]
    return dict(edges if order == 0 else reversed(edges))


@pytest.mark.parametrize("order", [0, 1])
def test_a_new_point_takes_the_union_of_its_four_nearest(order):
    earliest, latest, narrowest = predicted_edge(neighbours(order), 2e-5, 2e-15, 100.0)
    assert narrowest == pytest.approx(0.8)
    assert earliest == pytest.approx(110.0) and latest == pytest.approx(111.6)


@pytest.mark.parametrize("order", [0, 1])
def test_a_wide_union_is_clipped_about_the_weighted_edge(order):
    # one neighbour close by, three farther in load whose edges lie many widths later
    edges = [((2e-5, 2.1e-15), (10.0, 11.0, 1.0)), ((2e-5, 8e-15), (40.0, 41.0, 1.0)),
             ((2e-5, 9e-15), (42.0, 43.0, 1.0)), ((2e-5, 1e-14), (44.0, 45.0, 1.0))]
    earliest, latest, narrowest = predicted_edge(dict(edges if order == 0 else reversed(edges)),
                                                              2e-5, 2e-15, 0.0)
    weights = np.array([1 / abs(np.log(load / 2e-15)) for (_, load), _ in edges])
    first = weights @ [edge[0] for _, edge in edges] / weights.sum()
    last = weights @ [edge[1] for _, edge in edges] / weights.sum()
    assert narrowest == 1.0
    assert earliest == pytest.approx(first - 1.0) and latest == pytest.approx(last + 1.0)
    assert 10.0 < earliest < latest < 45.0 and latest - earliest < 5.0


def test_a_grid_without_simulated_points_predicts_nothing():
    assert predicted_edge({}, 2e-5, 2e-15, 0.0) is None


@pytest.mark.parametrize("crossings, edge", [((5.0, 4.0, 7.0), (2.0, 5.0, 3.0)), ((5.0, 7.0, 4.0), (2.0, 5.0, 3.0))])
def test_a_simulated_edge_is_kept_relative_to_its_input(crossings, edge):
    found = {"t_input": 2.0, **dict(zip(("t_output", "t_slew_start", "t_slew_end"), crossings))}
    assert output_edge(found) == pytest.approx(edge)


# a traversal stage's edge from the transistor-level chain

def ramps(vdd):
    # the input rises through half of vdd at 2 us, the output falls from 5 to 9 us
    times = np.linspace(0.0, 12e-6, 1201)
    rising = np.clip((times - 1e-6) / 2e-6, 0, 1) * vdd
    falling = (1 - np.clip((times - 5e-6) / 4e-6, 0, 1)) * vdd
    return times, rising, falling


def test_a_traversal_point_takes_the_stage_edge_at_its_own_thresholds(root):
    from brinkliberty import chain

    config = load_config(root / "config" / "ci.toml", root)
    corner = config.corners[0]
    times, rising, falling = ramps(corner.vdd)
    transient = chain.Transient(corner=corner.name, edge="rise", vdd=corner.vdd, slew=1e-6, times=times,
                                volts={"a": rising, "y": falling}, edges={"a": "rise", "y": "fall"}, stop=12e-6)
    stage = SimpleNamespace(in_net="a", out_net="y")
    drivers = simulation.driver_waveforms(corner, [1e-6])
    made = simulation.make_point("p0", corner, drivers, "rise", "fall", 1e-6, 1e-15, 1e-4)
    shift = simulation.input_crossing(made) - 2e-6
    earliest, latest, narrowest = chain.predicted_edge(transient, stage, made)

    # a falling output crosses its upper threshold first and its lower one last
    lower, upper = corner.thresholds["fall"]
    assert earliest == pytest.approx(5e-6 + 4e-6 * min(1 - upper / 100, 0.5) + shift, rel=1e-6)
    assert latest == pytest.approx(5e-6 + 4e-6 * max(1 - lower / 100, 0.5) + shift, rel=1e-6)
    width = 4e-6 * (max(1 - lower / 100, 0.5) - min(1 - upper / 100, 0.5))
    assert narrowest == pytest.approx(chain.PREDICTED_WIDTH_SHARE * width, rel=1e-6)


def test_a_finer_point_divides_its_print_step_and_caps_its_step_at_the_finer_of_the_two(root, kit):
    corner, cell, bare = bare_point(root, kit, 6e-3)
    assert decks.point_steps(bare) == ("1.000000e-05", "")
    assert "tran 1.000000e-05 6.000000e-03\n" in decks.point_block(cell, corner, "A", "X", bare)
    # by hand: a 6 ms window's print step is 10 us; a quarter is 2.5 us, and the cap is the same
    fine = dataclasses.replace(bare, step_divisor=4)
    assert decks.point_steps(fine) == ("2.500000e-06", " 0 2.500000e-06")
    assert "tran 2.500000e-06 6.000000e-03 0 2.500000e-06\n" in decks.point_block(cell, corner, "A", "X", fine)
    # laid points 1 us apart (101 over 100 us) are finer than the print step: the cap is a quarter of them
    laid = dataclasses.replace(fine, dense=(2e-4, 3e-4, 101))
    assert decks.point_steps(laid) == ("2.500000e-06", " 0 2.500000e-07")
    # laid points coarser than the print step leave the cap at the print step's quarter
    assert decks.point_steps(dataclasses.replace(fine, dense=(0.0, 6e-3, 11))) == ("2.500000e-06", " 0 2.500000e-06")


@pytest.mark.parametrize("divisor", [0, -4, 2.5, True, None, "4"])
def test_a_garbled_step_divisor_raises(divisor):
    with pytest.raises(ValueError):
        decks.point_steps(SimpleNamespace(key="p0", stop=1e-3, dense=None, step_divisor=divisor))


@pytest.mark.sim
def test_a_point_run_at_a_finer_step_matches_a_run_at_a_much_finer_one(tmp_path, root, kit, monkeypatch):
    # the edge of slow_sleep_edge, run with the step divisor that the falling tables use, against a run at a
    # sixty-fourth of the print step with no laid points
    _, (delay, slew) = slow_sleep_edge(tmp_path, root, kit, monkeypatch, "finer", 600, limits.FINE_STEP_DIVISOR)
    _, (fine_delay, fine_slew) = slow_sleep_edge(tmp_path, root, kit, monkeypatch, "fine", 600 * 64)
    assert slew == pytest.approx(fine_slew, rel=0.005)
    assert delay == pytest.approx(fine_delay, rel=0.001)
    assert np.isclose(slew, 46.82e-6, rtol=0.01)
