import json

import pytest

from zoma.report import signoff
from zoma.report.signoff import SignoffDataError

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def reference(folder, rows):
    path = folder / "models" / "reference.tt.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(rows)
    return path


def test_reference_errors_by_hand(tmp_path):
    path = reference(tmp_path, HEADER + "c,CLK-Q,rising_edge,cell_fall,0 0,300,400\nc,CLK-Q,rising_edge,cell_rise,0 1,"
                                        "440,400\n")
    assert signoff.reference_errors(path) == pytest.approx([-25.0, 10.0])


def test_constraint_rows_are_differences_and_stay_out_of_the_ratios(tmp_path):
    path = reference(tmp_path, HEADER + "c,CLK-Q,rising_edge,cell_fall,0 0,300,400\n"
                                        "c,CLK-D,hold_rising,fall_constraint,0 1,-223.8,-4.7\n"
                                        "c,CLK-D,setup_rising,rise_constraint,0 1,127.1,175.9\n")
    assert signoff.reference_errors(path) == pytest.approx([-25.0])
    assert signoff.reference_constraints(path) == pytest.approx([-219.1, -48.8])


@pytest.mark.parametrize("text, says", [
    ("cell,arc,timing_type,table,index,own_ps\nc,a,t,cell_fall,0 0,300\n", "no column kit_ps"),
    (HEADER + "c,a,rising_edge,cell_fall,0 0,3OO,400\n", "line 2: '3OO' is not a number"),
    (HEADER + "c,a,rising_edge,cell_fall,0 0,300,0\n", "kit_ps 0.0 is not positive"),
    (HEADER + "c,a,t,cell_fall,0 0,300,400\n", "timing_type 't' is neither"),
    (HEADER + "c,a,hold_rising,fall_constraint,0 0,-3,-4\n", "no delay or slew row"),
    (HEADER, "no column"),
])
def test_a_garbled_reference_fails(tmp_path, text, says):
    with pytest.raises(SignoffDataError, match=says):
        signoff.reference_errors(reference(tmp_path, text))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SignoffDataError, match="reference.tt.csv not found"):
        signoff.reference_errors(tmp_path / "models" / "reference.tt.csv")
    with pytest.raises(SignoffDataError, match="report.json not found"):
        signoff.report(tmp_path / "report.json")


def items(*entries):
    return {"checks": {"arcs": {"status": "pass", "items": list(entries)}}}


def test_arc_errors_by_hand():
    found = items({"name": "c/tt/capacitance/CLK", "status": "pass", "text": "x"},
                  {"name": "c/tt/delay/CLK-Q/fall", "table_ps": 210.0, "ngspice_ps": [200.0, 200.0]},
                  {"name": "c/tt/slew/CLK-Q/fall", "table_ps": 19.0, "ngspice_ps": [20.0]})
    assert signoff.arc_errors(found, "report.json", "tt") == pytest.approx([5.0, -5.0])
    found["checks"]["arcs"]["items"].append({"name": "c/ff/delay/CLK-Q/fall", "table_ps": 100.0, "ngspice_ps": [50.0]})
    assert signoff.arc_errors(found, "report.json", "ff") == pytest.approx([100.0])


@pytest.mark.parametrize("found, says", [
    ({"checks": {}}, "no arcs items"),
    (items({"name": "a/tt/x", "text": "x"}), "no arcs item at tt holds"),
    (items({"name": "a/tt/x", "table_ps": 10.0}), "a/tt/x has no ngspice_ps"),
    (items({"name": "a/tt/x", "table_ps": "ten", "ngspice_ps": [10.0]}), "a/tt/x table_ps: 'ten' is not a number"),
])
def test_garbled_arcs_fail(found, says):
    with pytest.raises(SignoffDataError, match=says):
        signoff.arc_errors(found, "report.json", "tt")


def test_a_garbled_constraint_row_fails(tmp_path):
    path = reference(tmp_path, HEADER + "c,a,rising_edge,cell_fall,0 0,300,400\nc,a,setup_rising,rise_constraint,0,x,4\n")
    with pytest.raises(SignoffDataError, match="line 3: 'x' is not a number"):
        signoff.reference_constraints(path)


def test_the_section_quotes_signoffs_figure_and_draws_both(tmp_path):
    reference(tmp_path, HEADER + "c,CLK-Q,rising_edge,cell_fall,0 0,300,400\n")
    found = items({"name": "c/tt/delay/CLK-Q/fall", "table_ps": 210.0, "ngspice_ps": [200.0]})
    found["figures"] = {"kit_median_error_tt_plain_pct": 25.0}
    (tmp_path / "report.json").write_text(json.dumps(found))
    text = signoff.section("tt", tmp_path / "signoff_tt", "zoma signoff-report", "abc1234", tmp_path)
    assert "kit_median_error_tt_plain_pct 25.00" in text
    assert (tmp_path / "signoff_tt_reference.png").is_file() and (tmp_path / "signoff_tt_arcs.png").is_file()


def test_the_section_draws_the_constraints_where_signoff_compared_some(tmp_path):
    reference(tmp_path, HEADER + "c,CLK-Q,rising_edge,cell_fall,0 0,300,400\nc,CLK-D,setup_rising,rise_constraint,0,"
                                 "127.1,175.9\n")
    found = items({"name": "c/tt/delay/CLK-Q/fall", "table_ps": 210.0, "ngspice_ps": [200.0]})
    found["figures"] = {"kit_median_error_tt_constraints_pct": 33.7, "kit_median_error_tt_plain_pct": 21.4}
    (tmp_path / "report.json").write_text(json.dumps(found))
    text = signoff.section("tt", tmp_path / "signoff_tt", "zoma signoff-report", "abc1234", tmp_path)
    assert "kit_median_error_tt_constraints_pct 33.70" in text and "1 points" in text
    assert (tmp_path / "signoff_tt_constraints.png").is_file()
