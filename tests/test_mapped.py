import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from brinkliberty import mapped, timedpath
from brinkliberty.chain import Transient, View
from brinkliberty.config import ConfigError, load_config

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "sky130_fd_sc_hd__lpflow_"

# out = n1 | !y[1] wants y[1] high; dead = x & !x never toggles; both = x & !n1 also has x on its A
SMALL = f"""/* a hand netlist in Yosys's style */
module small(x, y, out, dead, both);
  input x;
  wire x;
  input [1:0] y;
  wire [1:0] y;
  output out;
  output dead;
  output both;
  wire n1;
  {PREFIX}clkinvkapwr_8 u1 (
    .A(x),
    .Y(n1)
  );
  {PREFIX}inputiso1n_1 u2 (
    .A(n1),
    .SLEEP_B(y[1]),
    .X(out)
  );
  {PREFIX}inputiso0p_1 u3 (
    .A(x),
    .SLEEP(x),
    .X(dead)
  );
  {PREFIX}inputiso0p_1 u4 (
    .A(x),
    .SLEEP(n1),
    .X(both)
  );
endmodule
"""

# OpenSTA's report of x rising to out through u1 and u2, in its own layout
REPORT = f"""Startpoint: x (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

           Cap           Slew          Delay           Time   Description
---------------------------------------------------------------------------------------------------
                                 0.000000000    0.000000000 ^ input external delay
   0.013563101 10000.000000000    0.000000000    0.000000000 ^ x (in)
               10000.000000000    0.000000000    0.000000000 ^ u1/A ({PREFIX}clkinvkapwr_8)
   0.002040310 2582.093505859 21097.951171875 21097.951171875 v u1/Y ({PREFIX}clkinvkapwr_8)
               2582.093505859    0.000000000 21097.951171875 v u2/A ({PREFIX}inputiso1n_1)
   0.005000000 2720.868408203 28620.509765625 49718.460937500 v u2/X ({PREFIX}inputiso1n_1)
               2720.868408203    0.000000000 49718.460937500 v out (out)
                                              49718.460937500   data arrival time
---------------------------------------------------------------------------------------------------
(Path is unconstrained)

"""


@pytest.fixture
def small(tmp_path, kit):
    path = tmp_path / "small.v"
    path.write_text(SMALL)
    design, ports = mapped.read_mapped(path, kit)
    cells = {instance.cell: kit.cell(instance.cell) for instance in design.instances}
    return design, ports, cells


def stage(instance, pin_in, pin_out, net, edge, delay=1e-6, slew=1e-6):
    return timedpath.Stage(instance=instance, input_pin=pin_in, output_pin=pin_out, net=net, delay=delay,
                           cell_delay=delay, slew=slew, edge=edge, capacitance=1e-15)


def path_of(edge, end, stages):
    return mapped.MappedPath(edge=edge, start="x", end=end, stages=stages, delay=2e-6, cells=[""] * len(stages))


def through_u2(edge="rise"):
    other = "fall" if edge == "rise" else "rise"
    return path_of(edge, "out", [stage("u1", "A", "Y", "n1", other), stage("u2", "A", "X", "out", other)])


# the netlist and sensitisation

def test_the_netlist_reads_a_bus_bit_by_bit(small):
    design, ports, _ = small
    assert design.inputs == ["x", "y_1", "y_0"] and design.outputs == ["out", "dead", "both"]
    assert ports["y[1]"] == "y_1" and design.instance("u2").pins == {"A": "n1", "SLEEP_B": "y_1", "X": "out"}


def test_an_assign_or_an_unknown_bit_fails(tmp_path, kit):
    for old, new in (("  wire n1;", "  wire n1;\n  assign dead = x;"), (".SLEEP(x)", ".SLEEP(z)")):
        path = tmp_path / "bad.v"
        path.write_text(SMALL.replace(old, new))
        with pytest.raises(mapped.MappedError):
            mapped.read_mapped(path, kit)


def test_sensitisation_finds_the_known_vector(small):
    design, ports, cells = small
    for edge in ("rise", "fall"):
        assert mapped.sensitise(design, cells, through_u2(edge), ports) == ({"y[1]": 1, "y[0]": 0}, True)


def test_a_path_that_never_toggles_is_false(small):
    design, ports, cells = small
    path = path_of("rise", "dead", [stage("u3", "SLEEP", "X", "dead", "fall")])
    assert mapped.sensitise(design, cells, path, ports) == (None, False)
    # a path whose nets toggle against its sense is false too
    wrong = path_of("rise", "out", [stage("u1", "A", "Y", "n1", "fall"), stage("u2", "A", "X", "out", "rise")])
    assert mapped.sensitise(design, cells, wrong, ports) == (None, False)


def test_a_path_whose_side_input_toggles_is_marked(small):
    design, ports, cells = small
    path = path_of("rise", "both", [stage("u1", "A", "Y", "n1", "fall"), stage("u4", "SLEEP", "X", "both", "rise")])
    assert mapped.sensitise(design, cells, path, ports) == ({"y[1]": 0, "y[0]": 0}, False)


# the OpenSTA report

def read(text, small, edge="rise"):
    design, ports, _ = small
    return mapped.read_paths(text.splitlines(), design, ports, edge, "test")


def test_the_report_gives_each_stage(small):
    (path,) = read(REPORT, small)
    assert (path.start, path.end, path.edge) == ("x", "out", "rise")
    assert path.delay == pytest.approx(49718.4609375e-9)
    assert [(s.instance, s.input_pin, s.output_pin, s.net, s.edge) for s in path.stages] == \
        [("u1", "A", "Y", "n1", "fall"), ("u2", "A", "X", "out", "fall")]
    assert path.stages[1].delay == pytest.approx((49718.4609375 - 21097.951171875) * 1e-9)
    assert path.stages[1].slew == pytest.approx(2720.868408203e-9)
    assert path.stages[1].capacitance == pytest.approx(5e-15)
    assert len(read(REPORT + REPORT, small)) == 2


@pytest.mark.parametrize("old, new", [
    ("49718.460937500   data arrival time", ""),                                  # arrival time missing
    ("49718.460937500   data arrival time", "49718.46093x500   data arrival time"),  # garbled
    ("   0.002040310 2582.093505859 21097.951171875 21097.951171875 v u1/Y", "   0.002040310 2582.0935 v u1/Y"),
    ("               2582.093505859    0.000000000 21097.951171875 v u2/A (" + PREFIX + "inputiso1n_1)", ""),
    ("Endpoint: out (output port)", ""),
    ("Path Type: max", "Path Type: min"),
    ("(Path is unconstrained)", "(Path is unconstrained)\nsomething else"),
    ("^ x (in)", "v x (in)"),                                                     # the other edge
    ("v u2/A", "v u3/A"),                                                         # not on the net n1
])
def test_a_garbled_or_missing_path_line_fails(small, old, new):
    assert old in REPORT
    with pytest.raises(mapped.MappedError):
        read(REPORT.replace(old, new), small)


def test_no_path_fails(small):
    for text in ("", "No paths found.\n"):
        with pytest.raises(mapped.MappedError):
            read(text, small)


# transistor level

def corner(vdd=0.4):
    return SimpleNamespace(name="c", vdd=vdd, thresholds={"rise": (20, 80), "fall": (20, 80)}, derate=1.0)


def ramp(times, start, end, edge, vdd):
    made = np.clip((times - start) / (end - start), 0, 1)
    return vdd * (made if edge == "rise" else 1 - made)


def test_the_path_delay_against_a_hand_calculation(small, kit):
    design, ports, cells = small
    path = through_u2()
    path.vector = {"y[1]": 1, "y[0]": 0}
    deck = mapped.PathDeck(kit, cells, design, path, ports, 5e-15)
    times = np.linspace(0, 20e-6, 2001)
    # x crosses 50% at 2 us, n1 at 6 us, out at 12 us
    volts = {"x": ramp(times, 1e-6, 3e-6, "rise", 0.4), "n1": ramp(times, 4e-6, 8e-6, "fall", 0.4),
             "out": ramp(times, 10e-6, 14e-6, "fall", 0.4)}
    transient = Transient("c", "rise", 0.4, 1e-6, times, volts, deck.edges("rise"), 20e-6, job="synthetic")
    view = mapped.measured(deck, transient, corner())
    assert view.path == pytest.approx(10e-6, rel=1e-6)
    assert view.delays == pytest.approx([4e-6, 6e-6], rel=1e-6)
    # 20 to 80% of a 4 us ramp
    assert view.slews == pytest.approx([2.4e-6, 2.4e-6], rel=1e-6)


def test_the_deck_ties_the_held_inputs_and_loads_every_output(small, kit):
    design, ports, cells = small
    path = through_u2()
    path.vector = {"y[1]": 1, "y[0]": 0}
    deck = mapped.PathDeck(kit, cells, design, path, ports, 5e-15)
    assert deck.design.instance("u2").pins["SLEEP_B"] == 1 and deck.nets == ["x", "n1", "out"]
    assert deck.wire == {"out": 5e-15, "dead": 5e-15, "both": 5e-15}
    assert [stage.sense for stage in deck.stages] == ["negative_unate", "positive_unate"]


class Runner:
    """Runs no ngspice: each job fails, or writes the given waveforms as its data file."""

    def __init__(self, folder, volts=None):
        self.folder, self.volts, self.done, self.stops = Path(folder), volts, [], []

    def run(self, jobs):
        for job in jobs:
            self.done.append(job)
            if self.volts is None:
                job.status, job.errors = "failed", ["ngspice exited with 1"]
                continue
            job.status = "done"
            stop = float(re.search(r"^tran \S+ (\S+)", job.deck, re.M).group(1))
            self.stops.append(stop)
            times = np.linspace(0, stop, 200)
            folder = self.folder / job.name
            folder.mkdir(parents=True)
            columns = [times] + [volts(times) for volts in self.volts]
            lines = ["time " + " ".join(f"v({net})" for net in ("x", "n1", "out"))]
            lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns)]
            (folder / "chain.dat").write_text("\n".join(lines) + "\n")
        return jobs


def task(deck, stop=1e-6):
    at = SimpleNamespace(name="c", vdd=0.4, temp=25, section="tt", thresholds={"rise": (20, 80), "fall": (20, 80)})
    return ("c-p1", deck, at, "rise", 1e-7, stop, None)


class Deck(mapped.PathDeck):
    def transistor_deck(self, corner, gmin, edge, slew, stop, data="chain.dat", drivers=None):
        return f"* test deck\ntran {stop / 100:.6e} {stop:.6e}\n"


def test_a_failed_run_fails_the_study(tmp_path, small, kit):
    design, ports, cells = small
    path = through_u2()
    path.vector = {"y[1]": 1, "y[0]": 0}
    deck = Deck(kit, cells, design, path, ports, 5e-15)
    with pytest.raises(mapped.MappedError, match="ngspice exited with 1"):
        mapped.transistor_level(Runner(tmp_path), 1e-18, [task(deck)])


def test_a_window_doubles_and_then_fails(tmp_path, small, kit):
    design, ports, cells = small
    path = through_u2()
    path.vector = {"y[1]": 1, "y[0]": 0}
    deck = Deck(kit, cells, design, path, ports, 5e-15)
    # the endpoint never leaves its rail
    runner = Runner(tmp_path, [lambda t: ramp(t, 0, 1e-7, "rise", 0.4), lambda t: ramp(t, 1e-7, 2e-7, "fall", 0.4),
                               lambda t: 0.4 + 0 * t])
    with pytest.raises(mapped.MappedError, match="never settled"):
        mapped.transistor_level(runner, 1e-18, [task(deck)])
    assert runner.stops == pytest.approx([1e-6 * 2 ** n for n in range(5)])

    settled = Runner(tmp_path / "settled", runner.volts[:2] + [lambda t: ramp(t, 2e-7, 3e-7, "fall", 0.4)])
    found = mapped.transistor_level(settled, 1e-18, [task(deck)])
    assert found["c-p1"].doublings == 0 and settled.stops == [1e-6]


# figures

def simulated(corner_name, edge, error):
    path = through_u2(edge)
    path.corner, path.error = corner_name, {"path": error, "delays": [error], "slews": [0.0]}
    return path


def test_the_worst_path_error_in_either_order():
    paths = [simulated("a", "rise", 3.0), simulated("a", "rise", -7.5), simulated("b", "fall", 7.0)]
    assert mapped.worst_path(paths).error["path"] == -7.5
    assert mapped.worst_path(paths[::-1]).error["path"] == -7.5
    tie = [simulated("a", "rise", -8.0), simulated("a", "rise", 8.0)]
    assert mapped.worst_path(tie).error["path"] == 8.0 and mapped.worst_path(tie[::-1]).error["path"] == 8.0
    worst = mapped.worst_by(paths)
    assert worst[("a", "rise")].error["path"] == -7.5 and worst[("b", "fall")].error["path"] == 7.0


def test_a_false_path_has_no_error_and_no_path_at_all_fails():
    false = through_u2()
    assert mapped.worst_path([false, simulated("a", "rise", 2.0)]).error["path"] == 2.0
    with pytest.raises(mapped.MappedError):
        mapped.worst_path([false])


def test_a_path_just_past_the_bound_is_a_problem():
    study = mapped.Study(run="r", design="d", load=5e-15, count=3,
                         paths=[simulated("a", "rise", 10.0), simulated("a", "fall", -10.01), through_u2()])
    found = mapped.problems(study)
    assert len(found) == 1 and "-10.01%" in found[0]


# configuration

def test_the_mapped_table(tmp_path):
    (tmp_path / "config").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "brinkliberty.limits.toml").write_text(
        (ROOT / "signoff" / "brinkliberty.limits.toml").read_text())
    text = (ROOT / "config" / "ci.toml").read_text()
    path = tmp_path / "config" / "ci.toml"
    path.write_text(text)
    spec = load_config(path, tmp_path).mapped
    assert (spec.design, spec.top, spec.paths) == ("designs/adder4.v", "adder4", 3)
    assert spec.load == pytest.approx(5e-15)
    for old, new in (("paths = 3", "paths = 0"), ("load_ff = 5\n\n# tables", "load_ff = 0\n\n# tables"),
                     ('top = "adder4"\n', ""), ("paths = 3", "path = 3")):
        assert old in text
        path.write_text(text.replace(old, new))
        with pytest.raises(ConfigError, match="mapped"):
            load_config(path, tmp_path)
    path.write_text(text.replace("paths = 3", "paths = 1"))
    assert load_config(path, tmp_path).mapped.paths == 1
