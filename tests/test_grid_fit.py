"""The table grid with [fit] on made-up figures: which points run, what is filled, the centres read from the fit,
and the unseen points compared. No ngspice: a stand-in for the runs fills each asked point from a formula."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from brinkliberty import arcs, characterise, config as config_mod
from brinkliberty.grid import _fitted, _grid_points

ROOT = Path(__file__).resolve().parent.parent
SLEWS = [float(v) for v in np.geomspace(1e-7, 1e-4, 7)]
LOADS = [float(v) for v in np.geomspace(1e-15, 1e-13, 7)]
FIT = config_mod.Fit(first_share=0.2, limit_share=0.7, batch=4, restarts=1, seed=0, unseen="all")


def smooth(slew, load):
    return (2e-6 * (slew / 1e-7) ** 0.67 * (1 + load / 2e-15) ** 0.8,
            3e-6 * (slew / 1e-7) ** 0.5 * (1 + load / 1e-15) ** 0.9,
            1e-15 * (1 + load / 1e-14))


def falling(slew, load):
    """smooth, but the slowest row's transition falls by 3% from the first load to the last."""
    delay, transition, joules = smooth(slew, load)
    if slew == SLEWS[-1]:
        transition = smooth(slew, LOADS[0])[1] * (1 - 0.03 * (load / LOADS[-1]))
    return delay, transition, joules


@pytest.fixture
def work(monkeypatch):
    config = config_mod.load_config(ROOT / "config" / "ci.toml", ROOT)
    phase = characterise.Characteriser(dataclasses.replace(config, fit=FIT), None, ROOT)
    phase.runs = []
    return phase


def stand_in(work, truth, fails=None, finer=None):
    """Replaces the runs: each wanted point's figures come from truth, or from finer for a run at a finer time
    step; a point in `fails` fails its grid."""
    def simulate(corner, grids, wanted, energy=True, tag="", divisor=1, into="done"):
        for grid in grids:
            if grid.get("failed"):
                continue
            points = [point for point in wanted(grid)]
            work.runs.append((tag, len(points)))
            for slew, load in points:
                if fails and (slew, load) in fails:
                    grid["failed"] = f"{grid['arc'].name}/{grid['out']}: a run failed"
                    break
                delay, transition, joules = (finer or truth)(slew, load) if divisor > 1 else truth(slew, load)
                for number, _ in grid["arc"].sides_for(grid["out"]):
                    grid.setdefault(into, {})[(slew, load, number)] = (delay, transition, joules if energy else None)
    work._simulate = simulate


def new_grid():
    return {"arc": arcs.Arc("A", "Y", "positive_unate", [{}]), "out": "rise", "slews": list(SLEWS),
            "loads": list(LOADS), "done": {}, "edges": {}, "checked": {}}


def test_a_smooth_grid_is_filled_from_a_subset_and_its_centres_are_read_from_the_fit(work):
    stand_in(work, smooth)
    grid = new_grid()
    work._fill(None, [grid])
    assert _fitted(grid) and grid["filled"]
    simulated = {(slew, load) for slew, load, _ in grid["done"]}
    assert simulated.isdisjoint(grid["filled"]) and len(simulated) + len(grid["filled"]) == 49
    assert len(simulated) < 49 / 2
    # a filled point against the formula, tight enough to catch a factor of 2 or swapped figures
    point = next(iter(grid["filled"]))
    assert work._figure(grid, *point) == pytest.approx(smooth(*point), rel=0.02)
    runs = len(work.runs)
    work._refine(grid, last=True)
    assert len(work.runs) == runs and grid["checked"]
    table = work._table(grid)
    assert table.fit["filled"] and table.fit["simulated"] == len(simulated) and table.centres == []


def test_the_unseen_points_run_and_the_library_keeps_the_filled_values(work):
    stand_in(work, smooth)
    grid = new_grid()
    work._fill(None, [grid])
    filled = dict(grid["filled"])
    # a truth a little off the fitted one on the unseen points: 2% on delay is 0.4 of the 5% bound
    stand_in(work, lambda slew, load: (smooth(slew, load)[0] * 1.02, *smooth(slew, load)[1:]))
    work._unseen(None, [grid])
    assert work.runs[-1] == (".unseen", len(filled))
    assert grid["unseen"]["points"] == len(filled)
    assert grid["unseen"]["worst"] == pytest.approx(0.4, abs=0.06)
    assert all(work._figure(grid, *point) == figures for point, figures in filled.items())
    table = work._table(grid)
    assert table.fit["unseen"]["worst"] == grid["unseen"]["worst"]


def test_a_grid_with_a_step_is_not_filled_and_runs_every_point(work):
    def step(slew, load):
        delay, transition, joules = smooth(slew, load)
        return (delay * (1.5 if slew > 3e-6 and load > 5e-15 else 1.0), transition, joules)
    stand_in(work, step)
    grid = new_grid()
    work._fill(None, [grid])
    assert not _fitted(grid) and "count limit" in grid["direct"]
    assert {(slew, load) for slew, load, _ in grid["done"]} == set(_grid_points(grid))


def test_a_point_the_fit_asked_for_that_fails_fails_its_table(work):
    grid = new_grid()
    stand_in(work, smooth, fails={(SLEWS[0], LOADS[0])})
    work._fill(None, [grid])
    assert "a run failed" in grid["failed"] and not _fitted(grid)


def test_a_grown_grid_is_fitted_again_from_its_simulated_points(work):
    stand_in(work, smooth)
    grid = new_grid()
    work._fill(None, [grid])
    before = {(slew, load) for slew, load, _ in grid["done"]}
    grid["slews"] = sorted(grid["slews"] + [(SLEWS[5] + SLEWS[6]) / 2])
    work._fill(None, [grid])
    assert before <= {(slew, load) for slew, load, _ in grid["done"]}
    assert set(grid.get("filled", {})) | {(s, c) for s, c, _ in grid["done"]} >= set(_grid_points(grid))
    table = work._table(grid)
    assert table.delay.shape == (8, 7)


def test_a_start_grid_run_whole_reads_its_centres_from_the_fit_and_fills_the_points_refinement_adds(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    stand_in(work, smooth)
    grid = new_grid()
    work._fill(None, [grid])
    assert _fitted(grid) and grid["filled"] == {} and grid["fit"].reason == "every grid point simulated"
    assert {(slew, load) for slew, load, _ in grid["done"]} == set(_grid_points(grid))
    runs = len(work.runs)
    # bilinear reading between geometric points of this formula misses by more than half the bound somewhere
    assert work._refine(grid, last=False) is True
    assert len(work.runs) == runs
    size = len(grid["slews"]) * len(grid["loads"])
    assert size > 49
    # the grown grid: its new points are filled where the fit is sure of them
    work._fill(None, [grid])
    assert _fitted(grid)
    simulated = {(slew, load) for slew, load, _ in grid["done"]}
    assert len(simulated) + len(grid["filled"]) == size and len(simulated) < size


def test_a_table_whose_simulated_points_fall_with_load_is_run_whole_and_not_filled(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    stand_in(work, falling)
    grid = new_grid()
    work._fill(None, [grid])
    assert _fitted(grid)
    work._monotone(None, [grid])
    assert not _fitted(grid) and grid["direct"].startswith(
        "its simulated points fall with load, and still fall with every time step 4 times finer: transition by 1.63% "
        "(1.63% at the committed step) from 4.642e-14 F to 1e-13 F at slew 0.0001 s")
    # every interval of the slowest row falls: its seven points run again
    assert (".fine", 7) in work.runs
    assert {(slew, load) for slew, load, _ in grid["done"]} >= set(_grid_points(grid))
    assert grid["checked"]
    table = work._table(grid)
    assert not table.fit["filled"] and "fall with load" in table.fit["reason"]


def test_a_fill_that_falls_where_its_simulated_points_do_not_gets_those_points_run(work):
    stand_in(work, smooth)
    grid = new_grid()
    work._fill(None, [grid])
    assert _fitted(grid) and grid["filled"]
    # a filled point made to fall below its neighbour at the lower load
    (slew, load), figures = next((point, figures) for point, figures in grid["filled"].items() if point[1] != LOADS[0])
    lower = LOADS[LOADS.index(load) - 1]
    grid["filled"][(slew, load)] = (work._figure(grid, slew, lower)[0] * 0.9, *figures[1:])
    work._monotone(None, [grid])
    assert (slew, load, 0) in grid["done"] and _fitted(grid)
    assert work._load_drops(grid) == []


def test_the_list_holds_the_first_filled_table_of_each_cell_and_every_one_that_turns_in_slew(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, unseen="list"))
    cell_a, cell_b = object(), object()
    grids = []
    for result, turning in ((cell_a, False), (cell_a, False), (cell_a, True), (cell_b, False)):
        grid = {"result": result, "filled": {(1.0, 1.0): (1.0, 1.0, 1.0)}, "fit": fit_stub(turning)}
        grids.append(grid)
    assert [grids.index(grid) for grid in work._listed(grids)] == [0, 2, 3]
    work.config = dataclasses.replace(work.config, fit=FIT)
    assert len(work._listed(grids)) == 4


def fit_stub(turning):
    rise = (1.0, 1.2, 1.1) if turning else (1.0, 1.1, 1.2)
    return type("Stub", (), {"known": {(slew, 1e-15): (delay, 1.0, 1.0)
                                       for slew, delay in zip((1e-9, 2e-9, 3e-9), rise)}})()


def test_a_start_grid_that_falls_with_load_runs_whole_before_refinement(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    stand_in(work, falling)
    grid = new_grid()
    work._fill(None, [grid])
    assert _fitted(grid) and work._finer(None, [grid]) == [grid] and not _fitted(grid)
    assert grid["direct"].startswith("its simulated points fall with load, and still fall with every time step")
    work._fill(None, [grid])
    assert grid.get("direct") and {(s, c) for s, c, _ in grid["done"]} >= set(_grid_points(grid))
    # refinement then runs its centres, as for any table run whole
    work._simulate(None, [grid], work._centres, energy=False)
    work._refine(grid, last=True)
    assert grid["checked"] and all((*centre, 0) in grid["done"] for centre in grid["checked"])


def test_a_refit_that_goes_to_direct_runs_has_its_centres_run_not_read(work):
    def step(slew, load):
        delay, transition, joules = smooth(slew, load)
        return (delay * (1.5 if slew > 3e-6 and load > 5e-15 else 1.0), transition, joules)
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    stand_in(work, step)
    grid = new_grid()
    work._fill(None, [grid])
    work._refine(grid, last=True)
    assert _fitted(grid) and grid["checked"]
    # a refit whose residuals miss at the step, with its count limit already reached, runs the rest of the grid
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0, limit_share=0.01))
    grid["slews"] = sorted(grid["slews"] + [(SLEWS[2] + SLEWS[3]) / 2])
    work._fill(None, [grid])
    assert grid.get("direct") and grid["checked"] == {} and grid["signed"] == {}
    work._monotone(None, [grid])
    assert grid["checked"] and all((*centre, 0) in grid["done"] for centre in grid["checked"])


def test_only_the_ends_of_each_drop_run_again_at_the_finer_step(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    # the slowest row falls from the second load to the third and from the fifth to the sixth, and rises between
    def truth(slew, load):
        delay, transition, joules = smooth(slew, load)
        if slew == SLEWS[-1]:
            transition = smooth(slew, LOADS[0])[1] * {2: 0.98, 3: 1.01, 4: 1.02, 5: 0.99, 6: 1.0}.get(
                LOADS.index(load), 1.0)
        return delay, transition, joules
    stand_in(work, truth)
    grid = new_grid()
    work._fill(None, [grid])
    work._finer(None, [grid])
    ends = {LOADS[k] for k in (1, 2, 4, 5)}
    assert work.runs[-1] == (".fine", 4)
    assert {(slew, load) for slew, load, _ in grid["fine"]} == {(SLEWS[-1], load) for load in ends}
    assert grid["finer"]["points"] == 4 and grid["finer"]["committed"][:4] == ["transition", SLEWS[-1], LOADS[4],
                                                                                 LOADS[5]]
    # the drop from the fifth load to the sixth is the larger: 2.94% against 2%
    assert grid["direct"].endswith(f"transition by 2.94% (2.94% at the committed step) from {LOADS[4]:.4g} F to "
                                   f"{LOADS[5]:.4g} F at slew {SLEWS[-1]:.4g} s")


def test_a_drop_that_goes_at_the_finer_step_takes_the_finer_figures_and_is_fitted_again(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    # at the finer step the slowest row is flat in transition: no drop, and the figures differ from the first run's
    stand_in(work, falling, finer=lambda slew, load: (smooth(slew, load)[0], smooth(slew, LOADS[0])[1], None))
    grid = new_grid()
    work._fill(None, [grid])
    energy = grid["done"][(SLEWS[-1], LOADS[-1], 0)][2]
    changed = work._finer(None, [grid])
    assert changed == [grid] and not grid.get("direct") and grid["finer"]["drops"] == []
    assert grid["done"][(SLEWS[-1], LOADS[-1], 0)] == (smooth(SLEWS[-1], LOADS[-1])[0],
                                                       smooth(SLEWS[-1], LOADS[0])[1], energy)
    work._fill(None, changed)
    assert _fitted(grid) and [drop for drop in work._load_drops(grid) if drop[4]] == []


def test_a_drop_just_past_zero_at_the_finer_step_holds_and_one_just_inside_does_not(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    top = smooth(SLEWS[-1], LOADS[0])[1]

    def finer(by):
        # the slowest row is flat at the finer step, but for its last point, `by` below the one before it
        def figures(slew, load):
            delay, transition, _ = smooth(slew, load)
            if slew == SLEWS[-1]:
                transition = top * (1 - by if load == LOADS[-1] else 1)
            return delay, transition, None
        return figures
    for by, holds in ((1e-9, True), (0.0, False), (-1e-9, False)):
        stand_in(work, falling, finer=finer(by))
        grid = new_grid()
        work._fill(None, [grid])
        work._finer(None, [grid])
        assert bool(grid.get("direct")) is holds, by
        if holds:
            assert grid["finer"]["drops"][0][:4] == ["transition", SLEWS[-1], LOADS[-2], LOADS[-1]]


def test_the_worst_drop_names_the_table_whichever_row_comes_first(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    for bigger, smaller in ((SLEWS[-1], SLEWS[-2]), (SLEWS[-2], SLEWS[-1])):
        def truth(slew, load):
            delay, transition, joules = smooth(slew, load)
            if slew in (bigger, smaller):
                transition = smooth(slew, LOADS[0])[1] * (1 - (0.04 if slew == bigger else 0.02) * load / LOADS[-1])
            return delay, transition, joules
        stand_in(work, truth)
        grid = new_grid()
        work._fill(None, [grid])
        work._finer(None, [grid])
        assert f"at slew {bigger:.4g} s" in grid["direct"] and grid["finer"]["committed"][1] == bigger


def test_a_finer_run_that_fails_fails_its_table(work):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    stand_in(work, falling)
    grid = new_grid()
    work._fill(None, [grid])
    stand_in(work, falling, fails={(SLEWS[-1], LOADS[3])})
    assert work._finer(None, [grid]) == [] and "a run failed" in grid["failed"]


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_a_finer_figure_missing_or_garbled_fails_its_table(work, garble):
    work.config = dataclasses.replace(work.config, fit=dataclasses.replace(FIT, first_share=1.0))
    stand_in(work, falling)
    grid = new_grid()
    work._fill(None, [grid])
    if garble == "missing":
        # a stand-in that records nothing at all
        work._simulate = lambda *args, **kwargs: None
        grid["fine"] = {}
    else:
        stand_in(work, falling, finer=lambda slew, load: (float("nan"), *smooth(slew, load)[1:]))
    assert work._finer(None, [grid]) == [] and "the run at a finer time step" in grid["failed"]


def turning(slew, load):
    """smooth, but the delay passes through zero in the last interval of the slew index."""
    delay, transition, joules = smooth(slew, load)
    return delay * (1 - 1.5 * max(0.0, slew - 2e-5) / 8e-5), transition, joules


def test_a_fitted_table_whose_pin_stops_at_a_limit_runs_its_filled_points_before_the_limit_is_read(work):
    from types import SimpleNamespace

    stand_in(work, smooth)
    grid = new_grid()
    work._fill(None, [grid])
    assert _fitted(grid) and grid["filled"]
    # the runs turn the delay past zero at the top slew, where the fill of the smooth figures did not
    stand_in(work, turning)
    for slew, load, number in list(grid["done"]):
        grid["done"][(slew, load, number)] = turning(slew, load)
    grid["result"] = SimpleNamespace(pin_limits={}, failures=[])
    work._limit_pins(None, [grid])
    assert not _fitted(grid) and "max_transition" in grid["direct"]
    # every point the limited table keeps was run, none filled
    assert all((slew, load, 0) in grid["done"] for slew, load in _grid_points(grid))
    limit, _ = grid["result"].pin_limits["A"]
    assert limit == max(grid["slews"]) and limit < SLEWS[-1]
    assert all(turning(slew, LOADS[0])[0] > 0 for slew in grid["slews"])
