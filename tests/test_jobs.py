import dataclasses
import json
import os
import re

import pytest

from brinkliberty import arcs, characterise, decks, limits, measure, simulation
from brinkliberty.jobs import Job, JobError, Runner, parse, run_one
from brinkliberty.config import load_config

BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
CORNER = "tt_025C_0v30"


def test_parse_reads_values_and_unset_measures():
    text = "noise\n@ p0 t_output = 1.5e-09\n@ p0 t_slew_start = \n@ p1 q_input = -2.8E-16\n"

    assert parse(text, ["p0", "p1"]) == {"p0": {"t_output": 1.5e-9, "t_slew_start": None}, "p1": {"q_input": -2.8e-16}}


def test_parse_raises_on_an_unknown_point():
    with pytest.raises(JobError):
        parse("@ p9 t_output = 1e-9\n", ["p0"])


def test_parse_reads_a_result_closed_up_by_echo():
    assert parse("@ s0 i_vgnd=6.69933E-15\n", ["s0"]) == {"s0": {"i_vgnd": 6.69933e-15}}


@pytest.mark.parametrize("line", ["@ p0 t_output = 1.2e-0x", "@ p0 t_output 1e-9", "@ p0 = 1e-9", "@ p0 t_output = 1e-9 2e-9",
                                  "@ p0 t_output = nan", "@ p0 t_output = inf"])
def test_parse_raises_on_a_garbled_result_line(line):
    with pytest.raises(JobError, match="result line"):
        parse(f"@ p0 t_input = 1e-9\n{line}\n", ["p0"])


# fake ngspice: its first `failures` runs end with `failure`, later runs print a result
FAKE = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : fake"; exit 0; fi
echo run >> {calls}
if [ "$(wc -l < {calls})" -le {failures} ]; then
{failure}
fi
echo "{result}"
"""
KILLED = "kill -9 $$"
EXITED = "echo 'cannot allocate memory' >&2; exit 1"
DECK_ERROR = "echo 'Error: unknown model unit_nfet'; exit 1"


def fake_ngspice(tmp_path, monkeypatch, failures, failure, result="@ p0 t_input = 1e-09"):
    tools = tmp_path / "tools"
    tools.mkdir()
    calls = tmp_path / "calls"
    script = tools / "ngspice"
    script.write_text(FAKE.format(calls=calls, failures=failures, failure=failure, result=result))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return calls


def run_fake(tmp_path):
    runner = Runner(tmp_path, "fake", 1, {})
    job = Job("unit", "arc", BUFFER, CORNER, "* unit\n.end\n", ["p0"])
    runner.run([job])
    return runner, job


def call_count(calls):
    return len(calls.read_text().splitlines())


@pytest.mark.parametrize("failure, first", [(KILLED, "ngspice was killed by signal 9"),
                                            (EXITED, "ngspice exited with 1")])
def test_a_process_failure_is_retried_once(tmp_path, monkeypatch, capsys, failure, first):
    calls = fake_ngspice(tmp_path, monkeypatch, 1, failure)

    runner, job = run_fake(tmp_path)
    manifest = runner.manifest()

    assert job.status == "done", job.errors
    assert job.results == {"p0": {"t_input": 1e-9}}
    assert job.retried and job.history == [first]
    assert call_count(calls) == 2
    assert (runner.folder / "unit" / "ngspice.log").exists() and (runner.folder / "unit.retry" / "ngspice.log").exists()
    assert "retried" in capsys.readouterr().err
    entry = json.loads((runner.folder / "manifest.json").read_text())["jobs"][0]
    assert entry == manifest["jobs"][0]
    assert entry["retried"] is True and entry["history"] == [first]


def test_a_second_process_failure_fails_the_job_with_both(tmp_path, monkeypatch):
    calls = fake_ngspice(tmp_path, monkeypatch, 2, KILLED)

    runner, job = run_fake(tmp_path)

    assert job.status == "failed"
    assert job.errors == ["ngspice was killed by signal 9", "retry: ngspice was killed by signal 9"]
    assert job.retried and job.history == ["ngspice was killed by signal 9"]
    assert job.results == {}
    assert call_count(calls) == 2


def test_an_error_from_the_deck_is_not_retried(tmp_path, monkeypatch, capsys):
    calls = fake_ngspice(tmp_path, monkeypatch, 2, DECK_ERROR)

    runner, job = run_fake(tmp_path)

    assert job.status == "failed"
    assert job.errors == ["ngspice exited with 1", "Error: unknown model unit_nfet"]
    assert not job.retried and job.history == []
    assert call_count(calls) == 1
    assert not (runner.folder / "unit.retry").exists()
    assert "retried" not in capsys.readouterr().err
    assert runner.manifest()["jobs"][0]["retried"] is False


def test_a_garbled_result_fails_the_job_without_a_retry(tmp_path, monkeypatch):
    calls = fake_ngspice(tmp_path, monkeypatch, 0, ":", result="@ p0 t_input = 5.97022e-0x")

    runner, job = run_fake(tmp_path)

    assert job.status == "failed"
    assert "5.97022e-0x" in job.errors[0]
    assert not job.retried
    assert call_count(calls) == 1


def test_a_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "none"))

    with pytest.raises(JobError, match="not on PATH"):
        run_fake(tmp_path)


@pytest.fixture(scope="module")
def corner(root):
    config = load_config(root / "config" / "ci.toml", root)
    return next(corner for corner in config.corners if corner.name == CORNER)


@pytest.fixture(scope="module")
def buffer(kit):
    return kit.cell(BUFFER)


def dc_states(cell):
    return [(arcs.state_key(state), state) for state in arcs.states(cell.inputs)]


def short_point(corner, stop):
    drivers = simulation.driver_waveforms(corner, [corner.probe_slew])
    return simulation.make_point("p0", corner, drivers, "rise", "rise", corner.probe_slew, 1e-15, stop, {})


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
    assert job.results["p0"]["t_input"] is not None
    assert job.results["p0"]["q_input"] is not None
    assert [job.results["p0"][name] for name in ("t_output", "t_slew_start", "t_slew_end")] == [None, None, None]


@pytest.mark.sim
def test_run_sets_fails_a_point_set_that_never_crosses(tmp_path, root, kit, buffer, corner):
    config = load_config(root / "config" / "ci.toml", root)
    arc = arcs.combinational_arcs(buffer)[0]
    point = short_point(corner, 1e-12)
    point_set = simulation.PointSet("unit", "arc", buffer, corner, arc, {}, [point])
    runner = Runner(tmp_path, "test", 2, {})

    simulation.run_sets(runner, kit, config, [point_set])

    assert point_set.failed and "never crossed" in point_set.failed
    assert point_set.results == {}
    assert point.doublings == limits.WINDOW_DOUBLINGS
    assert point.stop == pytest.approx(1e-12 * 2 ** limits.WINDOW_DOUBLINGS)
    assert len(runner.done) == limits.WINDOW_DOUBLINGS + 1
    assert all(job.status == "done" for job in runner.done)


@pytest.mark.sim
def test_a_probe_that_never_crosses_fails_its_cell(tmp_path, root, corner):
    # windows of 48 ps to 840 ps, 16 times that after the doublings; the output takes microseconds
    config = load_config(root / "config" / "ci.toml", root)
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
    # (doc/probes/steps_and_gmin.py)
    used = cell_leakage(tmp_path, kit, buffer, corner, limits.GMIN)
    lower = cell_leakage(tmp_path, kit, buffer, corner, limits.GMIN / 1000)
    default = cell_leakage(tmp_path, kit, buffer, corner, 1e-12)
    print(f"{BUFFER} at {CORNER}: {used:.4g} W at gmin {limits.GMIN:g}, {lower:.4g} W at a thousandth, "
          f"{default:.4g} W at 1e-12")

    assert abs(used / lower - 1) * 100 <= limits.LEAKAGE_GMIN_PCT
    assert abs(default / used - 1) * 100 > 10 * limits.LEAKAGE_GMIN_PCT


def test_progress_counts_each_job_of_its_batch(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, 0, ":")
    runner = Runner(tmp_path, "fake", 2, {})
    runner.run([Job(f"unit{number}", "arc", BUFFER, CORNER, "* unit\n.end\n", ["p0"]) for number in range(3)])
    lines = [line for line in capsys.readouterr().err.splitlines() if line.startswith("[fake ")]
    assert [re.match(r"\[fake (\d+)/3, \d+ s\] done", line).group(1) for line in lines] == ["1", "2", "3"]


def test_the_decks_with_most_points_start_first(tmp_path, monkeypatch):
    started = []

    def run(job):
        started.append(job.name)
        job.status = "done"
        return job

    runner = Runner(tmp_path, "order", 1, {})
    monkeypatch.setattr(runner, "run_with_retry", run)
    sizes = {"a": 2, "b": 5, "c": 2, "d": 9, "e": 1}
    jobs = [Job(name, "arc", BUFFER, CORNER, "* unit\n.end\n", [f"p{k}" for k in range(size)])
            for name, size in sizes.items()]
    assert runner.run(jobs) == jobs
    assert started == ["d", "b", "a", "c", "e"]
