import pytest

from zoma.report import histogram
from zoma.report.histogram import HistogramError


def test_counts_by_hand_with_values_on_an_edge_and_beyond_each_end():
    found = histogram.count([-0.5, 0.0, 0.5, 1.0, 2.999, 3.0, 4.0], (0.0, 1.0, 2.0, 3.0))
    assert (found.below, found.bins, found.above) == (1, (2, 1, 1), 2)
    assert found.total == 7


@pytest.mark.parametrize("series, says", [
    ({}, "threshold voltages: the comparison has no data"),
    ({"nfet_01v8": []}, r"threshold voltages: the comparison has no data \(nfet_01v8\)"),
    ({"nfet_01v8": [0.1, float("nan")]}, r"threshold voltages: the comparison holds a NaN .*\(nfet_01v8\)"),
])
def test_an_empty_set_or_a_nan_fails_with_the_comparisons_name(series, says):
    with pytest.raises(HistogramError, match=says):
        histogram.histogram("vt_meas", series, "threshold voltages")


def test_an_unknown_kind_fails():
    with pytest.raises(HistogramError, match="no histogram kind 'nokind'"):
        histogram.histogram("nokind", {"a": [1.0]}, "x")


def test_every_kind_has_rising_fixed_edges():
    for kind in histogram.KINDS.values():
        assert len(kind.edges) >= 3 and all(b > a for a, b in zip(kind.edges, kind.edges[1:])), kind.name


def test_the_bin_table_equals_the_drawn_figure(tmp_path):
    values = {"Pelgrom": [-12.0, -3.0, 0.0, 4.9, 5.0, 41.0, -45.0], "three-term": [1.0, 2.0, -1.0]}
    found = histogram.histogram("fit_error", values, "fits")
    drawn = histogram.draw(found, tmp_path / "fit.png", "zoma mc at abc1234")
    rows = histogram.table(found)
    counts = {label: [] for label in values}
    for row in rows[2:-1]:
        numbers = row.split()[-2:]
        for label, number in zip(values, numbers):
            counts[label].append(int(number))
    assert counts == drawn
    assert (tmp_path / "fit.png").stat().st_size > 1000
    assert rows[1].split()[-2:] == ["1", "0"] and rows[-1].split()[-2:] == ["1", "0"]


def test_a_section_names_its_figure(tmp_path):
    lines = histogram.section("paths", {"path": [1.0, -2.0]}, "path delays", tmp_path / "paths.png", "zoma paths")
    assert lines[0] == ("Histogram of path delays (OpenSTA / ngspice path delay - 1 (%)): report/paths.png in the build "
                        "folder")
    assert (tmp_path / "paths.png").is_file()
