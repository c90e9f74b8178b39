import dataclasses
import re

import pytest

from brinkliberty import arcs, characterise, decks, limits, measure
from brinkliberty.jobs import Job, JobError, Runner, parse, run_one

BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
CORNER = "tt_025C_0v30"


def test_parse_reads_values_and_unset_measures():
    text = "noise\n@ p0 tmid = 1.5e-09\n@ p0 tfirst = \n@ p1 qin = -2.8E-16\n"

    assert parse(text, ["p0", "p1"]) == {"p0": {"tmid": 1.5e-9, "tfirst": None}, "p1": {"qin": -2.8e-16}}


def test_parse_raises_on_an_unknown_point():
    with pytest.raises(JobError):
        parse("@ p9 tmid = 1e-9\n", ["p0"])


@pytest.fixture(scope="module")
def corner(root):
    config = characterise.load_config(root / "config" / "ci.toml", root)
    return next(corner for corner in config.corners if corner.name == CORNER)


@pytest.fixture(scope="module")
def buffer(kit):
    return kit.cell(BUFFER)


def dc_states(cell):
    return [(arcs.state_key(state), state) for state in arcs.states(cell.inputs)]


def short_point(corner, stop):
    drivers = characterise.driver_waveforms(corner, [corner.probe_slew])
    return characterise.make_point("p0", corner, drivers, "rise", "rise", corner.probe_slew, 1e-15, stop, {})


@pytest.mark.sim
def test_a_deck_with_a_missing_include_fails(tmp_path, kit, buffer, corner):
    deck = decks.dc_deck(kit, buffer, corner, limits.GMIN, dc_states(buffer))
    deck = re.sub(r'^\.include "[^"]+"', f'.include "{tmp_path / "unit_missing.spice"}"', deck, count=1, flags=re.M)
    job = Job("missing", "dc", buffer.name, corner.name, deck, ["s0", "s1"])

    run_one(job, tmp_path / "missing")

    assert job.status == "failed"
    assert any("unit_missing.spice" in error for error in job.errors)
    assert job.results == {}


@pytest.mark.sim
def test_a_deck_with_an_unknown_model_fails(tmp_path, kit, buffer, corner):
    deck = decks.dc_deck(kit, buffer, corner, limits.GMIN, dc_states(buffer))
    deck = deck.replace("sky130_fd_pr__nfet_01v8 ", "unit_unknown_nfet ")
    job = Job("unknown", "dc", buffer.name, corner.name, deck, ["s0", "s1"])

    run_one(job, tmp_path / "unknown")

    assert job.status == "failed"
    assert any("unit_unknown_nfet" in error or "modelname" in error for error in job.errors)
    assert job.results == {}


@pytest.mark.sim
def test_a_window_too_short_leaves_the_output_measures_unset(tmp_path, kit, buffer, corner):
    # 1 ns at 0.30 V: the input crosses, the output does not
    point = short_point(corner, 1e-9)
    deck = decks.arc_deck(kit, buffer, corner, limits.GMIN, "A", "X", {}, [point])
    job = Job("short", "arc", buffer.name, corner.name, deck, ["p0"])

    run_one(job, tmp_path / "short")

    assert job.status == "done", job.errors
    assert job.results["p0"]["tin"] is not None
    assert job.results["p0"]["qin"] is not None
    assert [job.results["p0"][name] for name in ("tmid", "tfirst", "tsecond")] == [None, None, None]


@pytest.mark.sim
def test_run_sets_fails_a_point_set_that_never_crosses(tmp_path, root, kit, buffer, corner):
    config = characterise.load_config(root / "config" / "ci.toml", root)
    arc = arcs.combinational_arcs(buffer)[0]
    point = short_point(corner, 1e-12)
    point_set = characterise.PointSet("unit", "arc", buffer, corner, arc, {}, [point])
    runner = Runner(tmp_path, "test", 2, {})

    characterise.run_sets(runner, kit, config, [point_set])

    assert point_set.failed and "never crossed" in point_set.failed
    assert point_set.results == {}
    assert point["doublings"] == limits.WINDOW_DOUBLINGS
    assert point["stop"] == pytest.approx(1e-12 * 2 ** limits.WINDOW_DOUBLINGS)
    assert len(runner.done) == limits.WINDOW_DOUBLINGS + 1
    assert all(job.status == "done" for job in runner.done)


@pytest.mark.sim
def test_a_probe_that_never_crosses_fails_its_cell(tmp_path, root, corner):
    # windows of 48 ps to 840 ps, 16 times that after the doublings; the output takes microseconds
    config = characterise.load_config(root / "config" / "ci.toml", root)
    short = dataclasses.replace(corner, probe_window=1e-11)
    config = dataclasses.replace(config, cells=[BUFFER], corners=[short])
    characteriser = characterise.Characteriser(config, Runner(tmp_path, "test", 2, {}), root)
    result = characterise.CellResult(cell=characteriser.cells[0], corner=short)

    characteriser.probe([result])

    assert len(result.failures) == 1
    assert "never crossed" in result.failures[0]
    assert result.estimates == {}


def cell_leakage(tmp_path, kit, cell, corner, gmin):
    states = dc_states(cell)
    deck = decks.dc_deck(kit, cell, corner, gmin, states)
    job = Job(f"dc_{gmin:g}", "dc", cell.name, corner.name, deck, [key for key, _ in states])
    run_one(job, tmp_path / job.name)
    assert job.status == "done", job.errors
    watts = [measure.leakage(job.results[key], cell, corner.vdd, state, key) for key, state in states]
    return sum(watts) / len(watts)


@pytest.mark.sim
def test_leakage_does_not_depend_on_gmin_below_the_default(tmp_path, kit, buffer, corner):
    # on the extracted netlist, 1e-15 S gave 2.794 fW against 2.523 fW at 1e-18 and below, 10.7% high
    used = cell_leakage(tmp_path, kit, buffer, corner, limits.GMIN)
    lower = cell_leakage(tmp_path, kit, buffer, corner, limits.GMIN / 1000)
    default = cell_leakage(tmp_path, kit, buffer, corner, 1e-12)
    print(f"{BUFFER} at {CORNER}: {used:.4g} W at gmin {limits.GMIN:g}, {lower:.4g} W at a thousandth, "
          f"{default:.4g} W at 1e-12")

    assert abs(used / lower - 1) * 100 <= limits.LEAKAGE_GMIN_PCT
    assert abs(default / used - 1) * 100 > 10 * limits.LEAKAGE_GMIN_PCT
