"""Error histograms: binning, the signed error and the readers, on hand-made figures."""
import copy
import hashlib
import json
import math
from pathlib import Path

import pytest

from brinkliberty import accuracy

CASE = Path(__file__).resolve().parent / "cases" / "accuracy_report.json"


def counts(values, edges):
    return [count for _, _, count in accuracy.histogram(values, edges)]


def write_json(tmp_path, data, name="report.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# binning

@pytest.mark.parametrize("order", [1, -1])
def test_histogram_by_hand(order):
    # bins: below -1, [-1, 0), [0, 1), 1 and above
    values = [-5.0, -1.0, -0.5, 0.0, 0.5, 1.0, 7.0][::order]
    assert counts(values, (-1, 0, 1)) == [1, 2, 2, 2]


@pytest.mark.parametrize("order", [1, -1])
def test_values_on_edges_go_to_the_bin_above(order):
    edges = accuracy.EDGES_PCT
    found = counts(list(edges)[::order], edges)
    assert found == [0] + [1] * len(edges)


@pytest.mark.parametrize("order", [1, -1])
def test_values_beyond_the_end_bins_are_counted(order):
    edges = accuracy.EDGES_PCT
    values = [-1e6, -10.001, 10.001, 1e6, -0.25][::order]
    found = counts(values, edges)
    assert found[0] == 2 and found[-1] == 2 and sum(found) == len(values)
    assert accuracy.histogram([], edges)[0][:2] == (-math.inf, edges[0])
    assert accuracy.histogram([], edges)[-1][:2] == (edges[-1], math.inf)


@pytest.mark.parametrize("values, edges", [([float("nan")], (0, 1)), ([1.0], (1, 0)), ([1.0], (0, 0)), ([1.0], ())])
def test_histogram_refuses_bad_input(values, edges):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.histogram(values, edges)


# signed error

def test_signed_error_by_hand():
    # table 110 ps against ngspice 100 ps is 10% slow, relative to ngspice
    assert accuracy.signed_error(110.0, 100.0, "point") == pytest.approx(10.0, abs=1e-12)
    assert accuracy.signed_error(95.0, 100.0, "point") == pytest.approx(-5.0, abs=1e-12)


@pytest.mark.parametrize("reference", [0.0, float("nan"), None, "100"])
def test_signed_error_needs_a_reference(reference):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.signed_error(110.0, reference, "point")


# signoff's report

def test_reader_on_the_hand_written_report():
    rows, left_out = accuracy.read_signoff(CASE)
    by_class = {row["arc_class"]: row for row in rows}
    assert sorted(by_class) == ["delay", "transition"]
    delay, transition = by_class["delay"], by_class["transition"]
    assert (delay["source"], delay["corner"], delay["cell"], delay["edge"], delay["point"]) == \
        ("signoff", "tt_025C_0v30", "cellA", "rise", "grid")
    assert delay["error_pct"] == pytest.approx(10.0, abs=1e-12)
    assert (transition["edge"], transition["point"]) == ("fall", "between")
    assert transition["error_pct"] == pytest.approx(-5.0, abs=1e-12)
    assert left_out == {"capacitance": 1}


def test_an_ngspice_range_takes_the_farther_end():
    report = json.loads(CASE.read_text())
    report["checks"]["arcs"]["items"][1]["ngspice_ps"] = [100.0, 120.0]
    rows, _ = accuracy.signoff_rows(report)
    delay = next(row for row in rows if row["arc_class"] == "delay")
    assert delay["error_pct"] == pytest.approx(10.0) and delay["spread"]


@pytest.mark.parametrize("name, expected", [
    ("c/k/delay/A-X/rise", ("c", "k", "delay", "A-X", "rise", "grid")),
    ("c/k/slew/A-X~pos/fall/between", ("c", "k", "slew", "A-X~pos", "fall", "between")),
    ("c/k/delay/A-X/rise/bend2", ("c", "k", "delay", "A-X", "rise", "bend")),
])
def test_item_names(name, expected):
    assert accuracy.split_name(name) == expected


def broken(change):
    report = json.loads(CASE.read_text())
    change(report)
    return report


@pytest.mark.parametrize("change", [
    lambda report: report["checks"].pop("arcs"),
    lambda report: report["checks"]["arcs"]["items"][1].pop("table_ps"),
    lambda report: report["checks"]["arcs"]["items"][2].pop("ngspice_ps"),
    lambda report: report["checks"]["arcs"]["items"][1].update(ngspice_ps=[]),
    lambda report: report["checks"]["arcs"]["items"][1].update(ngspice_ps=[0.0, 0.0]),
    lambda report: report["checks"]["arcs"]["items"][1].update(name="cellA/tt_025C_0v30/glitch/A-X/rise"),
    lambda report: report["checks"]["arcs"]["items"][1].update(name="cellA/tt_025C_0v30/delay/A-X"),
    lambda report: report["checks"]["arcs"].update(items=report["checks"]["arcs"]["items"][:1]),
], ids=["no arcs check", "no table_ps", "no ngspice_ps", "empty ngspice_ps", "zero ngspice", "unknown kind",
        "no edge", "no delay or slew"])
def test_a_broken_report_raises(tmp_path, change):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_signoff(write_json(tmp_path, broken(change)))


def test_garbled_json_raises(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_signoff(path)


def test_missing_report_raises(tmp_path):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_signoff(tmp_path / "report.json")


def test_libraries_are_matched_by_hash(tmp_path):
    library = tmp_path / "build" / "lib" / "x.lib"
    library.parent.mkdir(parents=True)
    library.write_text("library (x) { }\n")
    summary = {"run": "r1", "corners": {"tt": {"library": "build/lib/x.lib"}}}
    report = {"inputs": {"build/lib/x.lib": hashlib.sha256(library.read_bytes()).hexdigest()}}
    accuracy.same_libraries(report, summary, tmp_path)
    other = copy.deepcopy(report)
    other["inputs"]["build/lib/x.lib"] = "0" * 64
    for wrong in (other, {"inputs": {}}, {}):
        with pytest.raises(accuracy.AccuracyError):
            accuracy.same_libraries(wrong, summary, tmp_path)


# the kit comparison

REFERENCE = """cell,arc,timing_type,table,index,own_ps,kit_ps
cellA,A-X,combinational,cell_rise,0 0,110,100
cellA,A-X,combinational,fall_transition,1 2,90,100
"""


def test_reference_reader(tmp_path):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(REFERENCE)
    rows = accuracy.read_reference(path)
    assert [(row["source"], row["corner"], row["arc_class"], row["edge"]) for row in rows] == \
        [("kit", "tt_025C_1v80", "delay", "rise"), ("kit", "tt_025C_1v80", "transition", "fall")]
    assert [row["error_pct"] for row in rows] == [pytest.approx(10.0), pytest.approx(-10.0)]


@pytest.mark.parametrize("text", [
    REFERENCE.replace("cell_rise", "cell_sideways"),
    REFERENCE.replace("110", "eleven"),
    REFERENCE.replace(",100\n", ",0\n", 1),
    REFERENCE.replace(",kit_ps", ""),
    REFERENCE.splitlines()[0] + "\n",
    REFERENCE + "cellA,A-X\n",
])
def test_a_broken_reference_raises(tmp_path, text):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    path.write_text(text)
    with pytest.raises(accuracy.AccuracyError):
        accuracy.read_reference(path)


# chain stages

def test_stage_rows():
    rows = accuracy.stage_rows([{"corner": "tt_025C_0v30", "edge": "rise", "view": "sta", "stage": 2, "error_pct": -3.5}])
    assert rows[0]["error_pct"] == -3.5 and rows[0]["arc_class"] == "stage" and rows[0]["edge"] == "rise"
    assert rows[0]["source"] == "chain, sta view"
    named = accuracy.stage_rows([{"corner": "c", "edge": "fall", "view": "fanout", "stage": "path", "error_pct": 2.0,
                                  "source": "fanout, two-stage path"}])
    assert named[0]["source"] == "fanout, two-stage path"


@pytest.mark.parametrize("stage", [
    {"corner": "tt_025C_0v30", "edge": "up", "view": "sta", "stage": 2, "error_pct": 1.0},
    {"corner": "tt_025C_0v30", "edge": "rise", "view": "sta", "stage": 2},
    {"corner": "tt_025C_0v30", "edge": "rise", "view": "sta", "stage": 2, "error_pct": float("inf")},
])
def test_a_broken_stage_raises(stage):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.stage_rows([stage])


# the report and its figure

def test_markdown_counts_every_row():
    rows, left_out = accuracy.read_signoff(CASE)
    rows += accuracy.stage_rows([{"corner": "tt_025C_0v30", "edge": "fall", "view": "sta", "stage": 1, "error_pct": 0.0}])
    text = accuracy.markdown(rows, "run-1", ["a/report.json"], [("signoff capacitance", 1, "words only")])
    assert text.startswith("# Accuracy of run run-1\n") and "`a/report.json`" in text
    assert "### delay, rise, tt_025C_0v30 (signoff)" in text
    assert "[10, inf)" not in text and ">= 10            1  #" in text
    assert "[0, 0.5)         1  #" in text
    assert "| signoff capacitance | 1 | words only |" in text


def test_markdown_refuses_no_rows():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.markdown([], "run-1", ["a/report.json"])


def test_plot_writes_a_png(tmp_path):
    rows, _ = accuracy.read_signoff(CASE)
    path = accuracy.plot(rows, tmp_path / "accuracy.png", "run-1")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def centre_summary(centres):
    return {"run": "x", "corners": {"tt_025C_0v40": {"cells": {"cellA": {"tables": {
        "A_X/rise": {"slews": [1, 2], "loads": [1, 2], "centres": centres}}}}}}}


def test_centre_rows_keep_the_sign_and_the_output_edge():
    rows = accuracy.centre_rows(centre_summary([[1.5e-6, 2e-15, 1.25, -0.5]]))
    by_class = {row["arc_class"]: row for row in rows}
    assert by_class["delay"]["error_pct"] == 1.25 and by_class["transition"]["error_pct"] == -0.5
    assert {row["edge"] for row in rows} == {"rise"} and {row["arc"] for row in rows} == {"A_X"}
    assert {row["source"] for row in rows} == {"between-point check"}


@pytest.mark.parametrize("centres", [[[1.5e-6, 2e-15, 1.25]], [[1.5e-6, 2e-15, None, 0.1]],
                                     [[1.5e-6, 2e-15, float("nan"), 0.1]]])
def test_garbled_centres_raise(centres):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.centre_rows(centre_summary(centres))


def test_a_table_without_centres_raises():
    summary = centre_summary([])
    del summary["corners"]["tt_025C_0v40"]["cells"]["cellA"]["tables"]["A_X/rise"]["centres"]
    with pytest.raises(accuracy.AccuracyError):
        accuracy.centre_rows(summary)


def test_centres_of_a_left_out_cell_are_counted_apart():
    summary = centre_summary([[1.5e-6, 2e-15, -142.0, 0.5], [2.5e-6, 3e-15, 1.0, 0.5]])
    summary["corners"]["tt_025C_0v40"]["cells"]["cellA"]["failures"] = ["A: worst centre 28 times the bound"]
    dropped = {}
    assert accuracy.centre_rows(summary, left_out=dropped) == []
    assert dropped == {"cellA A_X/rise at tt_025C_0v40": 2}


def constraint_summary(centres):
    return {"run": "x", "corners": {"tt_025C_0v30": {"cells": {"cellL": {"constraints": {"setup/fall": {
        "enable_slews": [1, 2], "data_slews": [1, 2], "values": [[1, 2], [3, 4]], "centres": centres}}}}}}}


def test_constraint_centres_are_counted_and_give_no_rows():
    summary = constraint_summary([[1.5e-6, 1.5e-6, 9e-6, 1e-6, -0.5, 0.5], [1.5e-6, 2.5e-6, 11e-6, 1e-6, 1.0, None]])
    assert accuracy.centre_rows(summary) == []
    assert accuracy.constraint_centres(summary) == {"cellL setup/fall at tt_025C_0v30": 2}


@pytest.mark.parametrize("centres", [[[1.5e-6, 1.5e-6, 9e-6, 1e-6, -0.5]], "none", [None]])
def test_garbled_constraint_centres_raise(centres):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.constraint_centres(constraint_summary(centres))


def test_a_constraint_table_without_centres_raises():
    summary = constraint_summary([])
    del summary["corners"]["tt_025C_0v30"]["cells"]["cellL"]["constraints"]["setup/fall"]["centres"]
    with pytest.raises(accuracy.AccuracyError):
        accuracy.constraint_centres(summary)


# the kit median against signoff's own figures

def kit_row(arc_class, error):
    return {"source": "kit", "corner": "tt_025C_1v80", "arc_class": arc_class, "error_pct": error}


def median_report(timing=5.0, constraints=50.0):
    figures = {"kit_median_error_tt_025C_1v80_extracted_pct": {"value": timing}}
    if constraints is not None:
        figures["kit_median_error_tt_025C_1v80_constraints_pct"] = {"value": constraints}
    return {"checks": {"reference": {"items": [{"name": "tt_025C_1v80/extracted"}], "figures": figures}}}


KIT_ROWS = [kit_row("delay", 4.0), kit_row("transition", -5.0), kit_row("delay", 6.0),
            kit_row("constraint", -50.0), kit_row("constraint", 90.0), kit_row("constraint", 10.0)]


def test_the_kit_median_of_delays_and_slews_leaves_constraints_to_their_own_figure():
    accuracy.check_kit_median(median_report(), KIT_ROWS)


@pytest.mark.parametrize("timing, constraints", [(5.011, 50.0), (4.989, 50.0), (5.0, 50.011), (5.0, 49.989)])
def test_a_kit_median_just_past_the_agreement_fails(timing, constraints):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.check_kit_median(median_report(timing, constraints), KIT_ROWS)


def test_a_kit_median_just_inside_the_agreement_passes():
    accuracy.check_kit_median(median_report(5.009, 49.991), KIT_ROWS)


def test_constraint_rows_without_their_figure_or_a_figure_without_rows_fail():
    with pytest.raises(accuracy.AccuracyError):
        accuracy.check_kit_median(median_report(constraints=None), KIT_ROWS)
    with pytest.raises(accuracy.AccuracyError):
        accuracy.check_kit_median(median_report(), [row for row in KIT_ROWS if row["arc_class"] != "constraint"])


def test_a_missing_timing_figure_fails():
    report = median_report()
    del report["checks"]["reference"]["figures"]["kit_median_error_tt_025C_1v80_extracted_pct"]
    with pytest.raises(accuracy.AccuracyError):
        accuracy.check_kit_median(report, KIT_ROWS)


def unseen_summary(errors, filled=True):
    summary = centre_summary([])
    summary["corners"]["tt_025C_0v40"]["cells"]["cellA"]["tables"]["A_X/rise"]["fit"] = {
        "filled": filled, "unseen": {"points": len(errors), "worst": 0.1, "errors": errors} if filled else None}
    return summary


def test_unseen_rows_keep_the_sign_of_the_filled_value_against_the_direct_run():
    rows = accuracy.unseen_rows(unseen_summary([[1.5e-6, 2e-15, 1.25, -0.5]]))
    by_class = {row["arc_class"]: row for row in rows}
    assert by_class["delay"]["error_pct"] == 1.25 and by_class["transition"]["error_pct"] == -0.5
    assert {row["source"] for row in rows} == {"unseen point of a fit"} and {row["edge"] for row in rows} == {"rise"}
    assert accuracy.fit_read_centres(unseen_summary([])) == {"cellA A_X/rise at tt_025C_0v40": 1}
    assert accuracy.unseen_rows(unseen_summary([], filled=False)) == []
    assert accuracy.fit_read_centres(unseen_summary([], filled=False)) == {}


@pytest.mark.parametrize("errors", [[[1.5e-6, 2e-15, 1.25]], [[1.5e-6, 2e-15, None, 0.1]],
                                    [[1.5e-6, 2e-15, float("inf"), 0.1]]])
def test_garbled_unseen_points_raise(errors):
    with pytest.raises(accuracy.AccuracyError):
        accuracy.unseen_rows(unseen_summary(errors))
