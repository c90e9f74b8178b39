"""Run control: libraries set aside and moved into place, partial runs on stored ranges, the exit status."""
import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from brinkliberty import characterise, cli
from brinkliberty.config import load_config

ROOT = Path(__file__).resolve().parent.parent
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"


@pytest.fixture
def project(tmp_path, kit):
    """A project folder with the configuration, the limits, the open items and the extracted netlists."""
    for name in ("config/ci.toml", "signoff/brinkliberty.limits.toml", "signoff/pending"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(kit.extracted, tmp_path / "build" / "extracted")
    return tmp_path


def old_library(project):
    path = project / "build" / "lib" / "tt_025C_0v30" / "old.lib"
    path.parent.mkdir(parents=True)
    path.write_text("library (old) {\n}\n")
    (project / "build" / "lib" / "summary.json").write_text("{}")
    return path


def test_an_interrupted_run_leaves_no_library_in_build_lib(project, monkeypatch):
    old = old_library(project)

    def interrupted(self, stored=None):
        raise KeyboardInterrupt

    monkeypatch.setattr(characterise.Characteriser, "run", interrupted)
    with pytest.raises(KeyboardInterrupt):
        cli.main(["characterise", str(project / "config" / "ci.toml"), "--root", str(project)])
    assert not old.exists() and not list((project / "build").glob("lib/**/*.lib"))
    assert not (project / "build" / "lib" / "summary.json").exists()
    assert (project / "build" / "lib.previous" / "tt_025C_0v30" / "old.lib").is_file()


def test_a_partial_run_without_stored_ranges_refuses_and_writes_nothing(project, capsys):
    status = cli.main(["characterise", str(project / "config" / "ci.toml"), "--root", str(project), "--cell", BUFFER])
    message = capsys.readouterr().err.strip().splitlines()
    assert status == 2
    assert len(message) == 1 and "in full first" in message[0] and "Traceback" not in message[0]
    assert sorted(path.name for path in (project / "build").iterdir()) == ["extracted"]


@pytest.mark.parametrize("option, name", [("--cell", "sky130_fd_sc_hd__nocell_1"), ("--corner", "tt_025C_0v55")])
def test_a_partial_run_of_an_unknown_cell_or_corner_refuses(project, capsys, option, name):
    status = cli.main(["characterise", str(project / "config" / "ci.toml"), "--root", str(project), option, name])
    assert status == 2 and name in capsys.readouterr().err
    assert sorted(path.name for path in (project / "build").iterdir()) == ["extracted"]


def stored(project, run="ci-full", data=None):
    ranges = {"slews_s": [1e-6, 2e-6, 4e-6], "max_transition_s": 4e-6, "loads_f": {BUFFER: {"X": [1e-15, 5e-15]}},
              "smallest_capacitance_f": 1e-15, "fastest_slew_s": 1e-6, "rounds_s": [[3.9e-6, 3.95e-6]],
              "tolerance": 0.001}
    path = project / "build" / "ranges" / "ci.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"run": run, "corners": {"tt_025C_0v40": data or ranges}}))
    return ranges


def test_stored_ranges_of_a_missing_corner_or_garbled_refuse(project):
    config = load_config(project / "config" / "ci.toml", project)
    stored(project)
    with pytest.raises(cli.RunError, match="tt_025C_0v30"):
        cli.stored_ranges(project, config, ["tt_025C_0v30"])
    stored(project, data={"slews_s": [1e-6]})
    with pytest.raises(cli.RunError, match="garbled"):
        cli.stored_ranges(project, config, ["tt_025C_0v40"])


def test_a_partial_run_takes_the_full_run_slew_index(project, monkeypatch):
    config = load_config(project / "config" / "ci.toml", project)
    ranges = stored(project)
    run, found = cli.stored_ranges(project, config, ["tt_025C_0v40"])
    assert run == "ci-full"

    def never(*args):
        raise AssertionError("a partial run must not find its own ranges")

    monkeypatch.setattr(characterise.Characteriser, "dc", lambda self, results: None)
    monkeypatch.setattr(characterise.Characteriser, "probe", lambda self, results: None)
    monkeypatch.setattr(characterise.Characteriser, "tables", lambda self, corner, results, slews: None)
    monkeypatch.setattr(characterise.Characteriser, "ranges", never)
    partial = load_config(project / "config" / "ci.toml", project)
    partial.cells, partial.corners = [BUFFER], [c for c in partial.corners if c.name == "tt_025C_0v40"]
    work = characterise.Characteriser(partial, None, project)
    libraries = work.run(found)
    assert libraries["tt_025C_0v40"]["slews"] == ranges["slews_s"]
    assert libraries["tt_025C_0v40"]["max_transition"] == ranges["max_transition_s"]
    assert libraries["tt_025C_0v40"]["results"][0].loads == {"X": [1e-15, 5e-15]}


def left_out_summary(failures):
    return {"run": "r", "corners": {"tt_025C_0v30": {"cells": {BUFFER: {
        "failures": failures, "left_out_power": {}}}}}}


def test_a_left_out_cell_fails_the_run_unless_it_has_a_row(project, capsys):
    assert cli.left_out_verdict(project, left_out_summary([])) == 0
    assert cli.left_out_verdict(project, left_out_summary(["probe: never crossed"])) == 1
    assert "[no row in signoff/pending]" in capsys.readouterr().err
    key = f"brinkliberty:liberty:{BUFFER}/tt_025C_0v30/present"
    with open(project / "signoff" / "pending", "a") as rows:
        rows.write(f"{key}   left out here while its probe never crosses\n")
    assert cli.left_out_verdict(project, left_out_summary(["probe: never crossed"])) == 0
    assert f"left out {key}: probe: never crossed" in capsys.readouterr().err


@pytest.mark.parametrize("file, old, new, named", [
    ("config/ci.toml", "grid = 7", "gird = 7", "gird"),
    ("config/ci.toml", "grid = 7", "grid = = 7", "line"),
    ("config/ci.toml", "energy_floor_ns = 1e6\n", "", "energy_floor_ns"),
    ("signoff/brinkliberty.limits.toml", "vdd = 0.30", "vdd = 0", "vdd"),
    ("signoff/brinkliberty.limits.toml", "vdd = 0.40", "vdd = -0.4", "vdd"),
])
def test_a_configuration_mistake_stops_with_one_line_and_writes_nothing(project, capsys, file, old, new, named):
    path = project / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    status = cli.main(["characterise", str(project / "config" / "ci.toml"), "--root", str(project)])
    message = capsys.readouterr().err.strip().splitlines()
    assert status == 2 and len(message) == 1 and "Traceback" not in message[0]
    assert named in message[0]
    assert sorted(item.name for item in (project / "build").iterdir()) == ["extracted"]


@pytest.mark.parametrize("corner, wanted", [
    ("tt_025C_0v30", "Slew thresholds 10 to 80% falling and 30 to 80% rising come from the committed "
                     "extraction-point sweep of the chain, and the driver's Vshape of 24 mV falling and 110.8 mV "
                     "rising from its committed Vshape fit (config/ci.toml)."),
    ("tt_025C_1v80", "Slew thresholds 20 to 80% falling and 20 to 80% rising are the kit's, and the driver's "
                     "Vshape of 330 mV falling and 438.4 mV rising comes from the committed Vshape fit of the chain "
                     "(config/ci.toml)."),
])
def test_the_banner_gives_the_corners_thresholds_and_vshape(corner, wanted):
    # the configuration as a run names it, from the project's root
    config = dataclasses.replace(load_config(ROOT / "config" / "ci.toml", ROOT), path="config/ci.toml")
    assert cli.settings_line(config, [c for c in config.corners if c.name == corner][0]) == wanted


def test_the_banner_of_a_configuration_without_a_chain_claims_no_fit():
    config = dataclasses.replace(load_config(ROOT / "config" / "ci.toml", ROOT), chain=None)
    line = cli.settings_line(config, config.corners[1])
    assert "10 to 80% falling and 50 to 80% rising" in line and "39.1 mV falling and 165.2 mV rising" in line
    assert "no chain fit or sweep" in line and "committed" not in line


def test_the_run_names_pins_with_their_own_limit_and_tables_at_the_cap():
    tables = {"A_X/fall": {"capped": ["slews"], "worst_centre": 0.73}, "A_X/rise": {"capped": [], "worst_centre": 0.2}}
    summary = {"corners": {"tt_025C_0v30": {"cells": {BUFFER: {
        "pin_limits": {"A": {"max_transition_s": 4.342e-4, "reason": "A_X/fall: delay -1e-05 s"}}, "tables": tables}}}}}
    assert cli.grid_notes(summary) == [
        f"max_transition of {BUFFER}/tt_025C_0v30/A stops at 0.0004342 s: A_X/fall: delay -1e-05 s",
        f"at the cap on its slews: {BUFFER}/tt_025C_0v30/A_X/fall, worst centre 0.73 of the arc bound"]
