"""The open-items check and the CI run counts."""
import json

import pytest

from brinkliberty import pending, report

CLEAN = """# a comment
part:cell:sky130_fd_sc_hd__lpflow_inputiso0p_1   not characterised yet, first issue
part:chain:views   the chain and its views are not built yet
"""


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_clean_list_names_no_gate(tmp_path):
    rows = pending.read(write(tmp_path, CLEAN))
    assert len(rows) == 2
    assert pending.gates_named(rows) == []


@pytest.mark.parametrize("row, gate", [
    ("part:x   the kit median at 1.80 V is 30% and stays open", "kit median"),
    ("brinkliberty:reference:tt_025C_1v80/plain   over the bound for now", "kit median"),
    ("part:fit:unseen_points   worst error over the bound for now", "unseen points"),
    ("part:chain:x   the timed path misses by 12% for now", "timed paths"),
    ("part:variation:x   chain Monte Carlo sigma is 20% off for now", "chain Monte Carlo"),
    ("part:chain_mc   sigma is 20% off for now", "chain Monte Carlo"),
])
def test_a_row_naming_a_gate_is_found(tmp_path, row, gate):
    rows = pending.read(write(tmp_path, CLEAN + row + "\n"))
    assert pending.gates_named(rows) == [(row.split()[0], gate)]


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "pending")


@pytest.mark.parametrize("line", ["part:cell:x", "part:cell:x two words", "no_colon_key has a reason here"])
def test_garbled_row_fails(tmp_path, line):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, CLEAN + line + "\n"))


def summary(failures=()):
    return {"corners": {"tt_025C_0v30": {"cells": {"cellA": {"failures": list(failures)}}}}}


def test_a_left_out_cell_needs_a_row():
    needed = pending.left_out_items(summary(["A: no slew of its index leaves every table of the pin positive"]))
    assert [key for key, _ in needed] == ["brinkliberty:liberty:cellA/tt_025C_0v30/present"]
    assert pending.unlisted(needed, []) == needed
    rows = [("brinkliberty:liberty:cellA/tt_025C_0v30/present", "left out, its arc misses")]
    assert pending.unlisted(needed, rows) == []
    assert pending.left_out_items(summary()) == []


def test_a_row_for_a_single_arc_is_stale():
    # a run never leaves one arc out now: its cell goes, or its pin stops at a max_transition of its own
    assert pending.stale(pending.left_out_items(summary()), [("arc:cellA/tt_025C_0v30/A_Y/fall", "left out")]) == \
        ["arc:cellA/tt_025C_0v30/A_Y/fall"]


def test_a_failed_corner_and_a_left_out_power_table_need_rows():
    data = summary()
    data["corners"]["tt_025C_0v30"]["cells"]["cellA"]["left_out_power"] = {"A_Y/rise": "5.1% from the second simulation"}
    data["corners"]["tt_025C_0v40"] = {"failed": "the ranges need every cell"}
    needed = [key for key, _ in pending.left_out_items(data)]
    assert needed == ["second:tt_025C_0v30/cellA/A_Y/rise_power", "brinkliberty:liberty:tt_025C_0v40/present"]


def test_a_table_a_fitted_run_could_not_fill_needs_a_row_and_a_filled_one_none():
    data = summary()
    data["corners"]["tt_025C_0v30"]["cells"]["cellA"]["tables"] = {
        "A_Y/rise": {"fit": {"filled": False, "reason": "its simulated points fall with load: transition by 2%"}},
        "A_Y/fall": {"fit": {"filled": True, "reason": "filled"}}, "B_Y/fall": {"fit": {}}}
    assert pending.left_out_items(data) == [("fit:cellA/tt_025C_0v30/A_Y/rise",
                                             "not filled: its simulated points fall with load: transition by 2%")]
    assert pending.stale([], [("fit:cellA/tt_025C_0v30/A_Y/rise", "not filled")]) == ["fit:cellA/tt_025C_0v30/A_Y/rise"]


def test_a_row_for_a_part_the_run_wrote_is_stale():
    needed = [("arc:cellA/k/A_Y/fall", "why")]
    rows = [("arc:cellA/k/A_Y/fall", "kept"), ("second:k/cellA/A_Y/rise_power", "mended since"),
            ("part:chain:views", "not built"), ("brinkliberty:liberty:k/present", "signoff's own")]
    assert pending.stale(needed, rows) == ["second:k/cellA/A_Y/rise_power"]


def manifest(jobs):
    return {"run": "r1", "workers": 2, "wall_seconds": 3.0, "tools": {"ngspice": "45"}, "jobs": jobs}


def job(kind, points, seconds=1.0, cell="c", corner="k"):
    return {"name": f"{kind}{points}", "kind": kind, "points": points, "seconds": seconds, "cell": cell, "corner": corner}


def test_runs_per_part_and_counts():
    unseen = {**job("arc", 7), "name": "c.k.A_Y.rise.s0.n40.unseen"}
    counts = report.runs_per_part(manifest([job("dc", 2), job("probe", 6), job("arc", 24), job("arc", 10),
                                            job("constraint", 12), job("capacitance", 3), unseen]))
    assert counts == {"dc_states": 2, "probe_points": 6, "range_points": 0, "table_points": 34, "second_points": 0,
                      "constraint_points": 12, "capacitance_points": 3, "unseen_points": 7}
    budget = {"dc_states": 2, "probe_points": 6, "range_points": 0, "table_points": 34, "second_points": 0,
              "constraint_points": 12, "capacitance_points": 3, "unseen_points": 7}
    assert report.over_budget(counts, budget) == []
    assert report.over_budget(counts, {**budget, "table_points": 33}) == [("table_points", 34, 33)]


def test_count_missing_for_a_part_fails():
    counts = {"dc_states": 1, "probe_points": 1, "range_points": 1, "table_points": 1, "second_points": 1}
    with pytest.raises(report.CostError):
        report.over_budget(counts, {"dc_states": 1, "probe_points": 1, "table_points": 1})


def test_unknown_job_kind_fails():
    with pytest.raises(report.CostError):
        report.runs_per_part(manifest([job("mystery", 3)]))


def test_missing_or_garbled_manifest_fails(tmp_path):
    with pytest.raises(report.CostError):
        report.manifest(tmp_path, "nothing")
    folder = tmp_path / "build" / "runs" / "r1"
    folder.mkdir(parents=True)
    (folder / "manifest.json").write_text(json.dumps({"run": "r1"}))
    with pytest.raises(report.CostError):
        report.manifest(tmp_path, "r1")


def test_seconds_per_point_by_hand():
    # 3 s over 24 points and 1 s over 10 points of one cell and corner: 4 s over 34 points
    data = manifest([job("arc", 24, 3.0), job("arc", 10, 1.0), job("probe", 6, 9.0), job("arc", 5, 2.0, cell="d")])
    found = report.seconds_per_point(data)
    assert found[("c", "k")] == (4.0, 34)
    assert found[("d", "k")] == (2.0, 5)
    text = report.cost_markdown(data, {"dc_states": 0, "probe_points": 6, "range_points": 0, "table_points": 39,
                                       "second_points": 0}, 0.5, 0.02)
    assert "| nominal point, c, k | 0.118 core-s |" in text
    assert "| table_points | 39 | 39 | 0.10 |" in text


def run_pair():
    """A fitted run of 60 table points (40 s), 20 of them unseen (20 s), and a direct one of 120 (90 s)."""
    unseen = {**job("arc", 20, 20.0), "name": "c.k.A_Y.rise.s0.n40.unseen"}
    fitted = {**manifest([job("arc", 40, 40.0), unseen, job("probe", 6, 6.0)]), "run": "fitted", "wall_seconds": 60.0,
              "configuration": {"name": "ci", "cells": ["c"], "fit": {"first_pct": 100}}}
    direct = {**manifest([job("arc", 120, 90.0), job("probe", 6, 6.0)]), "run": "direct", "wall_seconds": 120.0,
              "configuration": {"name": "ci", "cells": ["c"], "fit": None}}
    return fitted, direct


def test_the_fitted_run_against_the_direct_one_by_hand():
    fitted, direct = run_pair()
    text = "\n".join(report.fit_against_direct(fitted, direct))
    # 60 against 120 runs is -60 (-50%); 1.00 against 1.50 core-minutes of tables; 1.10 against 1.60 in all;
    # one wall minute against two
    assert "| table point runs, with the points that check the fill | 60 | 120 | -60 (-50%) |" in text
    assert "| their core-minutes | 1.00 | 1.50 | -0.50 (-33%) |" in text
    assert "| core-minutes of every ngspice job of the characterisation | 1.10 | 1.60 | -0.50 (-31%) |" in text
    assert "| wall minutes of the characterisation | 1.00 | 2.00 | -1.00 (-50%) |" in text
    assert "## Fitted tables against direct runs" in report.cost_markdown(fitted, {}, 0.1, 0.002, direct=direct)


def test_a_direct_run_that_is_fitted_or_of_another_configuration_is_refused():
    fitted, direct = run_pair()
    # the two in the wrong order: each is refused for what it is
    with pytest.raises(report.CostError, match="is not a fitted run"):
        report.fit_against_direct(direct, fitted)
    with pytest.raises(report.CostError, match="differ in more than"):
        report.fit_against_direct(fitted, {**direct, "configuration": {"name": "ci", "cells": ["d"], "fit": None}})
    with pytest.raises(report.CostError, match="workers"):
        report.fit_against_direct(fitted, {**direct, "workers": 6})
    with pytest.raises(report.CostError, match="names no configuration"):
        report.fit_against_direct(fitted, {key: value for key, value in direct.items() if key != "configuration"})


def signoff_item(name, table, ngspice, gate=True):
    return {"name": name, "gate": gate, "table_ps": table, "ngspice_ps": ngspice}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_error_by_hand(order):
    # 104 against 100 is 4%, 97 against 100 is 3%; 150 against 100 is not a gate item and is left out
    items = [signoff_item("c/k1/delay/A-Y/fall", 104.0, [100.0, 101.0]), signoff_item("c/k1/slew/A-Y/fall", 97.0, [100.0, 100.0])]
    items = items if order == 0 else items[::-1]
    items.append(signoff_item("c/k1/energy/Y", 150.0, [100.0], gate=False))
    worst = report.arc_errors({"checks": {"arcs": {"items": items}}})
    assert worst["k1"][0] == pytest.approx(0.04) and worst["k1"][1] == "c/k1/delay/A-Y/fall"


def test_signoff_report_without_arcs_fails():
    with pytest.raises(report.CostError):
        report.arc_errors({"checks": {}})
    with pytest.raises(report.CostError):
        report.arc_errors({"checks": {"arcs": {"items": [signoff_item("c/k/delay/A-Y/rise", 1.0, [])]}}})


def grid_summary():
    table = {"slews": [1e-6] * 13, "loads": [1e-15, 2e-15], "worst_centre": 0.8, "worst_centre_text": "",
             "capped": ["slews"]}
    # at the cap's size, but it wanted no more points
    small = {"slews": [1e-6] * 13, "loads": [1e-15] * 7, "worst_centre": 0.2, "worst_centre_text": "", "capped": []}
    cell = {"capacitance_f": {"A": {"rise": 1e-15, "fall": 2e-15}}, "max_capacitance_f": {"Y": 1e-13},
            "tables": {"A_Y/rise": table, "A_Y/fall": small}, "pin_limits": {}}
    return {"run": "r1", "config": "config/ci.toml", "corners": {
        "tt_025C_0v30": {"slews_s": [1e-6, 5e-3], "max_transition_s": 5e-3, "ranges": {"rounds_s": [[4.9e-3, 4.95e-3]]},
                         "cells": {"sky130_fd_sc_hd__inv_1": cell}},
        "tt_025C_0v40": {"failed": "the ranges need every cell"}}}


def test_grid_report_lists_tables_stopped_at_the_cap_and_failed_corners():
    text = report.grids_markdown(grid_summary(), 13)
    capped = text.split("than the cap of 13")[1]
    assert "| tt_025C_0v30 | inv_1 | A_Y/rise | 13 by 2 | slews | 0.80 |" in capped
    assert "A_Y/fall" not in capped
    assert "| tt_025C_0v40 | no library: the ranges need every cell |" in text
    assert "0.0049 to 0.00495" in text
    data = grid_summary()
    data["corners"]["tt_025C_0v30"]["cells"]["sky130_fd_sc_hd__inv_1"]["tables"]["A_Y/rise"]["capped"] = []
    assert "None." in report.grids_markdown(data, 13)


def test_grid_report_lists_pins_with_a_limit_of_their_own():
    data = grid_summary()
    assert "above it:\n\nNone." in report.grids_markdown(data, 13)
    data["corners"]["tt_025C_0v30"]["cells"]["sky130_fd_sc_hd__inv_1"]["pin_limits"] = {
        "A": {"max_transition_s": 4.342e-4, "reason": "A_Y/fall: delay -1.03e-3 s at slew 1.68e-3 s"}}
    text = report.grids_markdown(data, 13)
    assert "| tt_025C_0v30 | inv_1 | A | 0.0004342 | A_Y/fall: delay -1.03e-3 s at slew 1.68e-3 s |" in text


def test_grid_report_refuses_a_cell_without_its_pin_limits():
    data = grid_summary()
    del data["corners"]["tt_025C_0v30"]["cells"]["sky130_fd_sc_hd__inv_1"]["pin_limits"]
    with pytest.raises(report.CostError):
        report.grids_markdown(data, 13)


@pytest.mark.parametrize("capped", [None, "slews"])
def test_grid_report_refuses_a_table_without_its_cap_record(capped):
    data = grid_summary()
    table = data["corners"]["tt_025C_0v30"]["cells"]["sky130_fd_sc_hd__inv_1"]["tables"]["A_Y/rise"]
    if capped is None:
        del table["capped"]
    else:
        table["capped"] = capped
    with pytest.raises(report.CostError):
        report.grids_markdown(data, 13)


def test_a_left_out_latch_constraint_needs_a_row_and_goes_stale_once_written():
    data = summary()
    data["corners"]["tt_025C_0v30"]["cells"]["cellA"]["left_out_constraints"] = {"hold": "hold_fall_00: no bracket"}
    needed = pending.left_out_items(data)
    assert [key for key, _ in needed] == ["constraint:cellA/tt_025C_0v30/hold"]
    assert pending.stale([], [("constraint:cellA/tt_025C_0v30/hold", "mended since")]) == \
        ["constraint:cellA/tt_025C_0v30/hold"]


# the latch report's constraint tables and their centres

def latch_summary(worst, text="setup/fall: worst between-point error 0.5 to 1 of the bound (1 ns) at SLEEP_B "
                               "slew 1e-06 s, D slew 1e-06 s, where the table reads 10 ns", centres=True):
    table = {"enable_slews": [1e-6, 2e-6], "data_slews": [1e-6, 2e-6], "values": [[1e-8, 2e-8], [3e-8, 4e-8]],
             "worst_centre": worst, "worst_centre_text": text}
    if centres:
        table["centres"] = [[1.5e-6, 1.5e-6, 2.5e-8, 1e-9, 0.5 if worst else -0.5, 1.0 if worst else 0.5]]
    return {"run": "r", "corners": {"tt_025C_0v40": {"cells": {"sky130_fd_sc_hd__lpflow_inputisolatch_1": {
        "state_levels_v": {}, "constraints": {"setup/fall": table}}}}}}


def test_the_latch_report_gives_each_tables_worst_centre():
    text = report.latch_markdown(latch_summary(0.5))
    assert "1 centres checked, worst between-point error 0.5 to 1 of the bound (1 ns) at SLEEP_B slew" in text
    text = report.latch_markdown(latch_summary(0.0))
    assert "1 centres checked, every one within half the bound." in text


def test_the_latch_report_refuses_a_table_without_centres():
    with pytest.raises(report.CostError):
        report.latch_markdown(latch_summary(0.0, centres=False))
