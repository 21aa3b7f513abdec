
import pytest
from sigmabuild import DFRTP, PS, committed_rows, synthetic

from zoma.cell import pendingrows
from zoma.cell.checkpoints import SigmaError


def test_pending_row_stands_exactly_while_the_fit_misses():
    key = pendingrows.pending_key(DFRTP)
    missing = synthetic(10 * PS, 12 * PS, 6 * PS, 12 * PS)
    assert pendingrows.row_problems(missing, {key}) == []
    assert "has no row" in pendingrows.row_problems(missing, set())[0]
    passing = synthetic(10 * PS, 12 * PS, 10 * PS, 12 * PS)
    assert pendingrows.row_problems(passing, set()) == []
    assert "still holds" in pendingrows.row_problems(passing, {key})[0]


class Tt:
    name = "tt"


@pytest.mark.parametrize("fit, study, row, problems, says", [
    (10.0, "miss", True, 0, ""),                                  # passes at ci, misses at the study's middle point
    (10.0, "miss", False, 1, "CLK>Q rise middle delay 0.62 (study)"),
    (10.0, "pass", True, 1, "every point run (ci and the study's other points)"),
    (10.0, "pass", False, 0, ""),
    (6.0, "pass", True, 0, ""),                                   # misses at ci itself
    (6.0, "pass", False, 1, "has no row"),
])
def test_the_pending_row_of_a_sample_weighs_the_study_points_it_did_not_run(fit, study, row, problems, says):
    check = synthetic(10 * PS, 12 * PS, fit * PS, 12 * PS)
    check.corner = Tt()
    keys = {pendingrows.pending_key(DFRTP)} if row else set()
    committed = committed_rows(point="middle", ratio="0.62", verdict=study) + committed_rows(ratio="0.5")
    found = pendingrows.row_problems(check, keys, committed)
    assert len(found) == problems and says in "".join(found)


def test_a_study_miss_at_a_point_that_ran_is_left_to_the_fresh_verdict():
    # the committed ci rows say miss, the fresh check passes there
    ran = {("CLK>Q", "rise", "ci"), ("CLK>Q", "fall", "ci")}
    assert pendingrows.study_misses(committed_rows(), DFRTP, "tt", ran) == []
    assert len(pendingrows.study_misses(committed_rows(), DFRTP, "tt", {("CLK>Q", "rise", "ci")})) == 2


def test_a_garbled_study_ratio_fails():
    with pytest.raises(SigmaError, match="cannot read the ratio"):
        pendingrows.study_misses(committed_rows(point="far", ratio="0.6x"), DFRTP, "tt", set())


@pytest.mark.parametrize("misses, row, problems", [([], False, 0), ([], True, 1), (["rise"], True, 0), (["rise"], False, 1)])
def test_pending_problems_in_both_directions(misses, row, problems):
    keys = {pendingrows.pending_key(DFRTP)} if row else set()
    assert len(pendingrows.pending_problems(DFRTP, misses, "ci", keys)) == problems
