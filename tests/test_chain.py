import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from brinkliberty import chain, config, simulation
from brinkliberty.jobs import Runner
from brinkliberty.kit import EXTRACTED, Kit
from brinkliberty.second import read_library

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_0v40"


@pytest.fixture(scope="module")
def setup():
    settings = config.load_config(ROOT / "config" / "ci.toml", ROOT)
    kit = Kit(extracted=ROOT / EXTRACTED)
    return settings, kit, chain.Chain(kit, settings.chain, ROOT)


def corner_of(settings, name=CORNER):
    return next(corner for corner in settings.corners if corner.name == name)


def library_path(name=CORNER):
    found = sorted((ROOT / "build" / "lib" / name).glob("*.lib"))
    assert len(found) == 1, f"no built library at {name}: run brinkliberty characterise first"
    return found[0]


# one wire figure a net in all three views

def test_each_net_has_one_wire_capacitance_in_all_three_views(setup, tmp_path):
    from brinkliberty import timedpath

    settings, kit, study = setup
    corner = corner_of(settings)
    deck = study.transistor_deck(corner, settings.gmin, "rise", 20e-6, 1e-3)
    in_deck = {name: float(value) for name, value in re.findall(r"^cw_(\w+) \w+ 0 (\S+)$", deck, re.M)}

    spef = tmp_path / "chain.spef"
    timedpath.write_spef(study.design, study.wire, spef)
    in_spef = {net: float(value) * 1e-15 for net, value in re.findall(r"^\*D_NET (\w+) (\S+)$", spef.read_text(), re.M)}

    library = read_library(library_path())
    for edge in ("rise", "fall"):
        lumped = study.lumped(library, edge)
        edges = study.edges(edge)
        for net, farads in lumped.items():
            pins = study.pin_capacitance(library, net, edges[net])
            assert pins > 0
            assert farads - pins == pytest.approx(study.wire[net], rel=1e-9)

    assert set(in_deck) == set(in_spef) == set(study.wire)
    for net, farads in study.wire.items():
        assert farads > 0
        assert in_deck[net] == pytest.approx(farads, rel=1e-6)
        assert in_spef[net] == pytest.approx(farads, rel=1e-9)


def test_a_net_without_a_wire_length_raises(setup):
    settings, kit, _ = setup
    lengths = dict(settings.chain.length_um)
    del lengths["n3"]
    with pytest.raises(chain.ChainError):
        chain.Chain(kit, dataclasses.replace(settings.chain, length_um=lengths), ROOT)


def test_a_wire_length_on_an_unknown_net_raises(setup):
    settings, kit, _ = setup
    lengths = {**settings.chain.length_um, "n9": 10.0}
    with pytest.raises(chain.ChainError):
        chain.Chain(kit, dataclasses.replace(settings.chain, length_um=lengths), ROOT)


def test_net_edges_follow_the_senses(setup):
    _, _, study = setup
    assert list(study.edges("rise").values()) == ["rise"] * 5 + ["fall"]
    assert list(study.edges("fall").values()) == ["fall"] * 5 + ["rise"]


# transient data

def write_data(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_a_transient_with_other_columns_raises(setup, tmp_path):
    settings, _, study = setup
    path = tmp_path / "chain.dat"
    write_data(path, ["time", "v(in)"], [[t, 0.0] for t in range(20)])
    with pytest.raises(chain.ChainError):
        chain.read_transient(path, study.nets, corner_of(settings), "rise", 1e-6, 1e-3)


def test_a_transient_with_a_garbled_value_raises(setup, tmp_path):
    settings, _, study = setup
    header = ["time"] + [f"v({net})" for net in study.nets]
    path = tmp_path / "chain.dat"
    write_data(path, header, [[t] + [0.0] * len(study.nets) for t in range(20)])
    path.write_text(path.read_text().replace("0.000000e+00", "nan", 1))
    with pytest.raises(chain.ChainError):
        chain.read_transient(path, study.nets, corner_of(settings), "rise", 1e-6, 1e-3)


def test_a_missing_transient_raises(setup, tmp_path):
    settings, _, study = setup
    with pytest.raises(chain.ChainError):
        chain.read_transient(tmp_path / "none.dat", study.nets, corner_of(settings), "rise", 1e-6, 1e-3)


def synthetic(study, corner, edge, start_share=None, reach=1.0):
    """A transient whose nets make their edges one after the other."""
    times = np.linspace(0, 1e-3, 1001)
    edges = study.edges(edge)
    volts = {}
    for number, net in enumerate(study.nets):
        made = np.clip((times - number * 1e-4) / 1e-4, 0, reach)
        volts[net] = corner.vdd * (made if edges[net] == "rise" else 1 - made)
    if start_share is not None:
        net = study.nets[2]
        volts[net] = volts[net].copy()
        volts[net][0] = corner.vdd * start_share
    transient = chain.Transient(corner=corner.name, edge=edge, vdd=corner.vdd, slew=1e-5, times=times, volts=volts,
                                edges=edges, stop=1e-3)
    return transient


def test_a_transient_whose_nets_all_switch_is_complete(setup):
    settings, _, study = setup
    assert study.complete(synthetic(study, corner_of(settings), "rise"))


def test_a_net_short_of_its_last_share_asks_for_a_longer_window(setup):
    settings, _, study = setup
    assert not study.complete(synthetic(study, corner_of(settings), "rise", reach=0.94))


def test_a_net_that_starts_away_from_its_rail_raises(setup):
    settings, _, study = setup
    with pytest.raises(chain.ChainError):
        study.complete(synthetic(study, corner_of(settings), "fall", start_share=0.5))


def test_transistor_view_reads_delays_at_half_swing_and_slews_at_the_thresholds(setup):
    settings, _, study = setup
    corner = corner_of(settings)
    view = study.transistor_view(synthetic(study, corner, "rise"), {"rise": (40, 80), "fall": (10, 50)})
    # every net ramps over 100 us, 100 us after the one before
    assert view.delays == pytest.approx([1e-4] * 5, rel=1e-6)
    assert view.slews == pytest.approx([4e-5] * 5, rel=1e-6)
    assert view.path == pytest.approx(5e-4, rel=1e-6)


# the traversal's first stage against a deck written here

DIRECT = """* direct run of the chain's first stage
{models}
{netlist}
.option gmin={gmin} method=gear
.temp {temp}
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
vsleep_b sleep_b 0 {vdd}
va a 0 pwl({pwl})
xs1 {ports} sky130_fd_sc_hd__lpflow_inputiso1n_1
cl x 0 {load}
.control
set num_threads=1
tran {step} {stop}
meas tran tin when v(a)={half} rise=1
meas tran tout when v(x)={half} rise=1
let delay = tout - tin
echo "delay = $&delay"
.endc
.end
"""


def test_traversal_points_carry_the_transistor_level_edge(setup):
    settings, kit, study = setup
    corner = corner_of(settings)
    slew = 20e-6
    drivers = simulation.driver_waveforms(corner, [slew])
    times = np.linspace(0.0, 1e-3, 1001)
    edges = study.edges("rise")
    volts = {net: corner.vdd * (np.clip((times - 1e-4 * number) / 1e-4, 0, 1) if edges[net] == "rise" else
                                1 - np.clip((times - 1e-4 * number) / 1e-4, 0, 1))
             for number, net in enumerate(study.nets, 1)}
    reference = chain.View("transistor level", corner.name, "rise", [60e-6] * 5, [40e-6] * 5)
    found = {}
    for held in (volts, {}):
        transient = chain.Transient(corner=corner.name, edge="rise", vdd=corner.vdd, slew=slew, times=times,
                                    volts=held, edges=edges, stop=1e-3, drivers=drivers)
        point_set = study.traversal_sets(corner, "rise", 2, {"committed": corner}, None, transient, reference,
                                         {"committed": slew}, loads={study.stages[1].out_net: 10e-15})
        found[bool(held)] = point_set.points["committed"]

    # the second stage's output ramp starts 0.1 ms after its input's, which crosses half of vdd halfway
    point = found[True]
    out_edge = edges[study.stages[1].out_net]
    lower, upper = corner.thresholds[out_edge]
    shares = sorted([chain.made(out_edge, lower), chain.made(out_edge, upper), 0.5])
    earliest, latest, narrowest = point.predicted
    assert earliest - simulation.input_crossing(point) == pytest.approx(1e-4 * (shares[0] + 0.5), rel=1e-6)
    assert latest - simulation.input_crossing(point) == pytest.approx(1e-4 * (shares[-1] + 0.5), rel=1e-6)
    assert narrowest == pytest.approx(chain.PREDICTED_WIDTH_SHARE * 1e-4 * (shares[-1] - shares[0]), rel=1e-6)
    assert found[False].predicted is None


def test_traversal_first_stage_matches_a_direct_run(setup, tmp_path):
    settings, kit, study = setup
    corner = corner_of(settings)
    slew, load = 20e-6, 10e-15
    drivers = simulation.driver_waveforms(corner, [slew])
    transient = chain.Transient(corner=corner.name, edge="rise", vdd=corner.vdd, slew=slew, times=np.array([0.0]),
                                volts={}, edges=study.edges("rise"), stop=1e-3, drivers=drivers)
    reference = chain.View("transistor level", corner.name, "rise", [60e-6] * 5, [40e-6] * 5)
    point_set = study.traversal_sets(corner, "rise", 1, {"committed": corner}, None, transient, reference, {},
                                     loads={"n1": load})
    runner = Runner(tmp_path, "test", 1, {})
    simulation.run_sets(runner, kit, settings, [point_set])
    assert not point_set.failed
    point = point_set.points["committed"]
    traversed = point_set.results["committed"]["t_output"] - point_set.results["committed"]["t_input"]

    cell = kit.cell("sky130_fd_sc_hd__lpflow_inputiso1n_1")
    times, shares = drivers["rise"].pwl(slew)
    pwl = " ".join(f"{t:.9e} {corner.vdd * s:.9g}" for t, s in zip(times, shares))
    deck = DIRECT.format(models="\n".join(kit.model_lines(corner.section)), netlist=cell.netlist, gmin=settings.gmin,
                         temp=corner.temp, vdd=corner.vdd, pwl=pwl, ports=" ".join(port.lower() for port in cell.ports),
                         load=load, step=point.stop / 4000, stop=point.stop, half=corner.vdd / 2)
    (tmp_path / "direct.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^delay = (\S+)$", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    direct = float(found.group(1))
    assert 20e-6 < direct < 500e-6
    assert traversed == pytest.approx(direct, rel=5e-3)


# the bench under signoff

def bench_environment(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    cells = [f"sky130_fd_sc_hd__lpflow_{name}" for name in
             ("inputiso1n_1", "inputiso0p_1", "isobufsrc_4", "clkbufkapwr_2", "clkinvkapwr_8")]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / EXTRACTED / f"{cell}.spice").read_text() for cell in cells))
    folder = tmp_path / "bench"
    folder.mkdir()
    return dict(os.environ, SIGNOFF_CORNER=CORNER, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                SIGNOFF_DIR=str(folder))


def test_the_bench_fails_when_its_chain_run_fails(tmp_path):
    # a model header whose include is missing makes every ngspice run fail
    environment = bench_environment(tmp_path, '* broken header\n.include "/nonexistent/models.spice"\n')
    done = subprocess.run([sys.executable, "-m", "brinkliberty.cli", "chain-bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode != 0
    assert "_pct =" not in done.stdout


def test_the_bench_refuses_to_run_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "brinkliberty.cli", "chain-bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER" in done.stderr


# cost of a chain run

def chain_manifest(*jobs):
    return {"run": "chain-x", "wall_seconds": 10.0, "workers": 2,
            "jobs": [{"name": name, "kind": kind, "points": points, "seconds": seconds}
                     for name, kind, points, seconds in jobs]}


def test_chain_cost_splits_whole_chains_from_stage_points():
    from brinkliberty import report

    parts = report.chain_parts(chain_manifest(("chain-tt_025C_0v40-rise.try0", "chain", 1, 12.0),
                                              ("trav-tt_025C_0v40-rise-s1.0.try0", "chain", 24, 3.0),
                                              ("chain-start2-tt_025C_0v40-fall.try0", "chain", 1, 13.0),
                                              ("fanout-a-tt_025C_0v40-fall.try0", "fanout", 1, 2.0)))
    assert parts == {"chain_runs": (2, 25.0), "chain_points": (24, 3.0), "chain_fanout_runs": (1, 2.0)}


def test_a_chain_run_holding_another_kind_of_job_raises():
    from brinkliberty import report

    with pytest.raises(report.CostError):
        report.chain_parts(chain_manifest(("x.tt_025C_0v40.A_X.rise", "arc", 24, 3.0)))


# the committed pair and Vshape against the sweep and the fit

class Fit:
    def __init__(self, vshape):
        self.vshape = vshape


def committed_corner():
    from brinkliberty.config import Corner
    return Corner(name="c", section="tt", vdd=0.4, temp=25, thresholds={"fall": (10, 70), "rise": (40, 80)},
                  vshape={"fall": 0.046, "rise": 0.1852}, probe_slew=1e-11, probe_window=1e-6, energy_floor=0.1)


START = {"fall": (30, 70), "rise": (30, 70)}


def test_the_committed_pair_and_vshape_raise_no_problem():
    corners = {"c": committed_corner()}
    choices = {("", "c", "rise"): (40, 80), ("start2", "c", "rise"): (40, 80)}
    fits = {("c", "rise"): Fit(0.1852 * 1.0199), ("c", "fall"): Fit(0.046 * 0.9801)}
    assert chain.committed_problems(choices, fits, corners, START) == []


def test_a_vshape_just_past_its_share_is_a_problem_either_side():
    corners = {"c": committed_corner()}
    assert len(chain.committed_problems({}, {("c", "rise"): Fit(0.1852 * 1.0201)}, corners, START)) == 1
    assert len(chain.committed_problems({}, {("c", "fall"): Fit(0.046 * 0.9799)}, corners, START)) == 1


def test_another_pair_from_either_start_is_a_problem():
    corners = {"c": committed_corner()}
    moved = {("", "c", "rise"): (50, 80), ("start2", "c", "rise"): (50, 80)}
    assert len(chain.committed_problems(moved, {}, corners, START)) == 1
    split = {("", "c", "rise"): (40, 80), ("start2", "c", "rise"): (50, 80)}
    assert len(chain.committed_problems(split, {}, corners, START)) == 1
    split = {("", "c", "rise"): (50, 80), ("start2", "c", "rise"): (40, 80)}
    assert len(chain.committed_problems(split, {}, corners, START)) == 2


def test_a_split_between_the_starts_may_stand_as_an_open_item_and_nothing_else_may():
    split = ("tt_025C_0v40 rise: the sweep chose (50, 70) from the committed start and (50, 60) from the second "
             "starting pair (30, 70)")
    moved = "tt_025C_0v40 rise: the sweep chose (50, 60), not the committed (50.0, 70.0)"
    rows = [("sweep:tt_025C_0v40/rise/second_start", "the starts disagree by a hair")]
    assert chain.problem_key(split) == "sweep:tt_025C_0v40/rise/second_start"
    assert chain.problem_key(moved) is None
    failing, held, stale = chain.held_problems([split, moved], rows)
    assert failing == [moved] and held == [(rows[0][0], split)] and stale == []
    # unlisted, the split fails; listed with no split, the row is stale
    assert chain.held_problems([split], [])[0] == [split]
    assert chain.held_problems([], rows)[2] == ["sweep:tt_025C_0v40/rise/second_start"]
    # a row for the other edge holds nothing
    other = [("sweep:tt_025C_0v40/fall/second_start", "the starts disagree by a hair")]
    assert chain.held_problems([split], other)[0] == [split]


# a path that starts inside its design

def test_a_path_counts_its_delay_from_its_start_net(setup):
    settings, kit, _ = setup
    path = chain.Chain(kit, settings.paths[0], ROOT)
    assert path.nets[path.first] == "start" and path.first == 2
    reference = chain.View("transistor level", CORNER, "rise", [5.0, 7.0, 10.0, 20.0], [1.0] * 4, first=2)
    timed = chain.View("timed path", CORNER, "rise", [50.0, 70.0, 11.0, 22.0], [1.0] * 4, first=2)
    assert reference.path == 30.0 and timed.path == 33.0
    # the stages before the start, however far off, leave the path error alone
    error, stages = chain.errors(timed, reference)
    assert error == pytest.approx(10.0)
    assert list(stages) == pytest.approx([900.0, 900.0, 10.0, 10.0])


def test_a_start_that_is_not_on_the_path_raises(setup):
    settings, kit, _ = setup
    for start in ("l1a_out", "out", "nowhere"):
        with pytest.raises(chain.ChainError):
            chain.Chain(kit, dataclasses.replace(settings.paths[0], start=start), ROOT)


def views_at(error_pct, view="timed path"):
    reference = chain.View("transistor level", CORNER, "rise", [1.0, 100.0], [1.0, 1.0], first=1)
    other = chain.View(view, CORNER, "rise", [1.0, 100.0 + error_pct], [1.0, 1.0], first=1)
    same = chain.View("traversal" if view == "timed path" else "timed path", CORNER, "rise", [1.0, 100.0],
                      [1.0, 1.0], first=1)
    return {("p", CORNER, "rise"): {"transistor level": reference, view: other, same.name: same}}


@pytest.mark.parametrize("view", ["timed path", "traversal"])
def test_a_path_just_past_its_bound_either_way_is_a_problem(view):
    for error in (10.01, -10.01):
        problems = chain.path_problems(views_at(error, view))
        assert len(problems) == 1 and view in problems[0] and f"{error:+.2f}%" in problems[0]
    for error in (9.99, -9.99, 0.0):
        assert chain.path_problems(views_at(error, view)) == []


class FixedScores:
    def __init__(self, found):
        self.found = found

    def scores(self, fits, wanted):
        return self.found


def test_scorers_take_the_worst_pair_score_in_either_order():
    key = ("", CORNER, "rise")
    first = FixedScores({key: {(10, 30): 4.0, (20, 40): -1.0}})
    second = FixedScores({key: {(10, 30): -6.0, (20, 40): 0.5}, ("", CORNER, "fall"): {(10, 30): 2.0}})
    for scorers in ([first, second], [second, first]):
        found = chain.Scorers(scorers).scores({}, {})
        assert found[key] == {(10, 30): -6.0, (20, 40): -1.0}
        assert found[("", CORNER, "fall")] == {(10, 30): 2.0}


class FakePath:
    """Stands in for a [[path]] chain: a reference view per input edge, two stages, the second one counted."""
    first = 1

    def __init__(self, name):
        self.spec = dataclasses.make_dataclass("Spec", ["name"])(name)

    def transistor_view(self, transient, thresholds, derate):
        return chain.View("transistor level", transient.corner, transient.edge, [1.0, 100.0], [1.0, 1.0], first=1)


def test_path_scores_take_the_worse_input_edge_of_every_path_in_either_order(monkeypatch):
    from types import SimpleNamespace

    settings = config.load_config(ROOT / "config" / "ci.toml", ROOT)
    corner = corner_of(settings)
    fits = {("", CORNER, "rise"): {(30, 70): SimpleNamespace(vshape=0.1)}}
    wanted = {("", CORNER, "rise"): [(30, 70)]}
    transients = {(name, "", CORNER, edge): SimpleNamespace(corner=CORNER, edge=edge)
                  for name in ("p", "q") for edge in ("rise", "fall")}
    for errors in ({("p", "rise"): 4.0, ("p", "fall"): -6.0, ("q", "rise"): 1.0, ("q", "fall"): 2.0},
                   {("p", "rise"): -6.0, ("p", "fall"): 4.0, ("q", "rise"): 2.0, ("q", "fall"): 1.0},
                   {("p", "rise"): 1.0, ("p", "fall"): 2.0, ("q", "rise"): 4.0, ("q", "fall"): -6.0}):
        def traverse(runner, config_, work):
            return [{(job[0].name, job[1]): {key: chain.View("traversal", CORNER, job[1],
                                                             [50.0, 100.0 + errors[(path.spec.name, job[1])]],
                                                             [1.0, 1.0], first=1) for key in job[2]}
                     for job in jobs} for path, jobs in work]
        monkeypatch.setattr(chain, "traverse_all", traverse)
        monkeypatch.setattr(chain, "read_library", lambda path: {})
        scores = chain.PathScores(settings, None, [FakePath("p"), FakePath("q")], {("", CORNER): corner},
                                  transients, {CORNER: "lib"})
        # the stage before the start is 50 times off and counts for nothing
        assert scores.scores(fits, wanted) == {("", CORNER, "rise"): {(30, 70): pytest.approx(-6.0)}}


# the [[path]] bench as signoff runs it

def run_path_bench(tmp_path, name):
    environment = bench_environment(tmp_path, '* broken header\n.include "/nonexistent/models.spice"\n')
    return subprocess.run([sys.executable, "-m", "brinkliberty.cli", "path-bench", name], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_the_path_bench_fails_when_its_run_fails(tmp_path):
    done = run_path_bench(tmp_path, "weak_into_inverters")
    assert done.returncode != 0
    assert "_pct =" not in done.stdout


def test_the_path_bench_refuses_an_unknown_path(tmp_path):
    done = run_path_bench(tmp_path, "nopath")
    assert done.returncode != 0
    assert "_pct =" not in done.stdout and "no [[path]] named nopath" in done.stderr


def test_the_path_bench_refuses_to_run_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "brinkliberty.cli", "path-bench", "weak_into_inverters"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER" in done.stderr
