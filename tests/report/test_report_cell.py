from pathlib import Path

import numpy as np
import pytest

from zoma.cell.checkpoints import SigmaError
from zoma.cell.mccheck import McSamples
from zoma.report import cell as cellreport

COUNT = 400


def samples(first, second):
    """delays of two transistors' delvto with slopes first and second (s/V): orthogonal columns of equal
    spread, a third transistor held, and a residual orthogonal to both"""
    pattern = np.array([[1, 1, 0], [-1, 1, 0], [1, -1, 0], [-1, -1, 0]], dtype=float)
    delvto = 0.02 * np.tile(pattern, (COUNT // 4, 1))
    residual = 1e-15 * np.tile([1, -1, -1, 1], COUNT // 4)
    delays = 1e-10 + first * delvto[:, 0] + second * delvto[:, 1] + residual
    return McSamples({"ci": delays}, {"ci": delays}, delvto, [1], 40, 40), delays


@pytest.mark.parametrize("first, second, expected", [
    (3e-10, 1e-10, "x1 90%, x2 10%"),
    (1e-10, 3e-10, "x2 90%, x1 10%"),
])
def test_regression_terms_largest_first_in_both_orders(first, second, expected):
    # shares by hand: 9 and 1 parts of 10 at equal delvto spread
    found, delays = samples(first, second)
    assert cellreport.regression_terms(found, delays, ["x1", "x2", "x3"]) == expected


def test_regression_terms_leave_out_a_fixed_delvto():
    found, delays = samples(3e-10, 1e-10)
    assert "x3" not in cellreport.regression_terms(found, delays, ["x1", "x2", "x3"], count=3)


def test_regression_terms_refuse_garbled_samples():
    found, delays = samples(3e-10, 1e-10)
    delays = delays.copy()
    delays[4] = np.nan
    with pytest.raises(SigmaError, match="not finite"):
        cellreport.regression_terms(found, delays, ["x1", "x2", "x3"])


def test_summary_needs_a_check():
    with pytest.raises(ValueError, match="at least one"):
        cellreport.sigma_summary([], "zoma sigma --all", "abc1234")


def summary_check(fit_scale):
    """dfrtp_2 CLK to Q, two transistors; the measured sizes propagate the Monte Carlo sigma exactly, the
    winning fit fit_scale times it"""
    from zoma.cell.cells import load_cells, toggling_states
    from zoma.cell.checkpoints import CheckPoint
    from zoma.cell.sigmacheck import EdgeCheck, SigmaCheck
    from zoma.cell.sources import TransistorSigma

    cell = load_cells()["sky130_fd_sc_hd__dfrtp_2"]
    arc = cell.arcs[0]
    found, delays = samples(3e-10, 1e-10)
    found.delvto = found.delvto[:, :2]
    spread = found.delvto.std(axis=0, ddof=1)
    transistors = [TransistorSigma(name, "sky130_fd_pr__nfet_01v8", 0.42, 0.15,
                                   {"winning_fit": fit_scale * step, "other_fit": step, "measured": step}, True, 1.0)
                   for name, step in (("X1", spread[0]), ("X2", spread[1]))]
    point = CheckPoint("ci", 0, 6, 0.01, 0.322276, 1.0)
    edges = [EdgeCheck(arc, state.output_edge, state, [point],
                       sensitivities={"ci": {"delay": np.array([3e-10, 1e-10]), "transition": np.array([3e-10, 1e-10])}},
                       samples=found) for state in toggling_states(cell, arc)]
    return SigmaCheck(cell, None, "tt_mm", transistors, {}, edges, False)


@pytest.mark.parametrize("fit_scale, marks", [(1.0, 0), (0.6, 4)])
def test_summary_row_per_edge_and_point_with_misses_marked(fit_scale, marks):
    text = cellreport.sigma_summary([(summary_check(fit_scale), "measured")], "zoma sigma --all", "abc1234")
    rows = [line for line in text.splitlines() if line.startswith("dfrtp_2 ")]
    assert len(rows) == 2 and [row.split()[4] for row in rows] == ["rise", "fall"]
    assert all("sizes" in row and row.endswith("X1 90%, X2 10%") for row in rows)
    assert sum(row.count("*") for row in rows) == marks


def test_grid_sizes_name_each_arc():
    from zoma.cell.sigmagrid import Grid
    grid = Grid({("CLK", "Q"): ((0.01, 1.5), (0.0005, 0.01, 0.17)), ("CLK", "Q_N"): ((0.01,) * 4, (0.0005,) * 5)},
                [], 0, 0)
    assert cellreport.grid_sizes(grid) == "CLK to Q 2 by 3, CLK to Q_N 4 by 5"


def test_cell_section_with_tables_read_back(tmp_path):
    from types import SimpleNamespace
    from zoma.cell.mccheck import judge
    from zoma.cell.sigmagrid import Grid
    check = summary_check(1.0)
    check.corner = SimpleNamespace(name="tt")
    edge, point = check.edges[0], check.edges[0].points[0]
    read_back = [(edge, point, "delay", "early", judge(1e-12, edge.samples.delay["ci"]))]
    grid = Grid({("CLK", "Q"): ((0.01,) * 7, (0.0005,) * 7)}, [], 14, 14)
    text = cellreport.sigma_section(check, "zoma sigma --all", "abc1234", "measured", read_back, Path("lib/tt/x.lib"),
                                    grid, prefix=tmp_path / "sigma_dfrtp_2")
    assert text.startswith("Cell sigma of sky130_fd_sc_hd__dfrtp_2\n")
    assert "CLK to Q 7 by 7; 14 decks" in text
    for name in ("ratios", "read_back", "regression"):
        assert f"report/sigma_dfrtp_2_{name}.png in the build folder" in text
        assert (tmp_path / f"sigma_dfrtp_2_{name}.png").is_file()


def path_outcome(sigmas):
    from zoma.cell import paths
    comparisons = [paths.Comparison(port, cell, edge, clock, (0.25 + paths.launch(clock)) * 1e-9, 0.24e-9)
                   for port, cell, clock in paths.STAGES for edge in paths.EDGES]
    return paths.Outcome("tt", comparisons, {"q4 rise": True, "q4 fall": True}, [], sigmas, 3.0, simulated=1,
                         cpu=14.0)


def test_path_section_gives_every_output_both_delays_and_the_error(tmp_path):
    text = cellreport.paths_section(path_outcome({("q1", "rise"): None}), "zoma paths", "abc1234", tmp_path / "paths")
    rows = [line for line in text.splitlines() if line.startswith("q") and "sky130" in line]
    assert len(rows) == 10
    assert rows[6].split() == ["q4", "sky130_fd_sc_hd__dlxtp_1", "rise", "gate", "0.2500", "0.2400", "+4.17", "pass"]
    assert "No cell on the chain has sigma tables, so this figure was not made." in text


def test_path_section_names_the_sigmas_it_has_without_a_monte_carlo(tmp_path):
    text = cellreport.paths_section(path_outcome({("q1", "rise"): None, ("q2", "rise"): 4.7e-12}), "zoma paths",
                                    "abc1234", tmp_path / "paths")
    assert "q1 rise none, q2 rise 4.70 ps" in text
