
import numpy as np
import pytest
from sigmabuild import (ARC, CELL, COUNT, DFBBP, GRID_LOADS, GRID_SLEWS, PS, STATES, exact, grid_edges, grid_sigma,
                        written_file)

from zoma.cell import checkpoints, sigmagrid
from zoma.cell.checkpoints import SigmaError
from zoma.cell.mccheck import McSamples
from zoma.cell.sigmacheck import EdgeCheck, SigmaCheck


def test_grid_tables_follow_slew_load_and_edge():
    tables = grid_edges().tables(np.array([1.0]))[("CLK", "Q")]
    assert sorted(tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert tables["cell_rise"].shape == (7, 7)
    assert tables["cell_rise"][0, 6] == pytest.approx(grid_sigma("rise", "delay", 0, 6) * 1e-3)
    assert tables["fall_transition"][6, 0] == pytest.approx(grid_sigma("fall", "transition", 6, 0) * 1e-3)


Q_LOADS = (0.0005, 0.0012, 0.0035, 0.0101, 0.0291, 0.0839, 0.2420)
QN_LOADS = (0.0005, 0.0011, 0.0026, 0.0061, 0.0145, 0.0344, 0.0816)


def two_output_grid(slews=GRID_SLEWS, q_loads=Q_LOADS, qn_loads=QN_LOADS):
    """Q and Q_N on load axes of their own, each sensitivity a function of its own arc's point"""
    edges, indexes = [], {}
    for arc, loads, scale in ((DFBBP.arcs[0], q_loads, 1.0), (DFBBP.arcs[1], qn_loads, 3.0)):
        indexes[(arc.related, arc.output)] = (slews, loads)
        for edge in ("rise", "fall"):
            grid_edge = sigmagrid.GridEdge(arc, edge, None, 0, checkpoints.grid_points(slews, loads))
            for point in grid_edge.points:
                grid_edge.sensitivities[point.key] = {
                    quantity: np.array([scale * grid_sigma(edge, quantity, point.slew_index, point.load_index) * PS])
                    for quantity in checkpoints.QUANTITIES}
            edges.append(grid_edge)
    return sigmagrid.Grid(indexes, edges, 28, 28)


def test_each_output_keeps_its_own_grid():
    arcs = [(arc.related, arc.output) for arc in DFBBP.arcs[:2]]
    assert arcs == [("CLK", "Q"), ("CLK", "Q_N")]
    tables = two_output_grid(q_loads=Q_LOADS[:6]).tables(np.array([1.0]))
    assert tables[arcs[0]]["cell_rise"].shape == (7, 6) and tables[arcs[1]]["cell_rise"].shape == (7, 7)
    assert tables[arcs[1]]["cell_fall"][6, 5] == pytest.approx(3 * grid_sigma("fall", "delay", 6, 5) * 1e-3)
    assert tables[arcs[0]]["cell_fall"][6, 5] == pytest.approx(grid_sigma("fall", "delay", 6, 5) * 1e-3)


def test_a_grid_arc_without_its_index_fails():
    grid = two_output_grid()
    del grid.indexes[("CLK", "Q_N")]
    with pytest.raises(SigmaError, match="Q_N: the grid has no index"):
        grid.tables(np.array([1.0]))


def test_grid_tables_with_a_point_left_out_fail():
    grid = grid_edges()
    grid.edges[1].points = grid.edges[1].points[:-1]
    with pytest.raises(SigmaError, match="cell_fall"):
        grid.tables(np.array([1.0]))


def sigma_check():
    """Monte Carlo samples whose sigma equals the grid's at the three check points"""
    points = checkpoints.check_points(GRID_SLEWS, GRID_LOADS)
    edges = []
    for seed, edge in enumerate(("rise", "fall")):
        found = EdgeCheck(ARC, edge, STATES[edge], points)
        found.samples = McSamples(
            {point.key: exact(grid_sigma(edge, "delay", point.slew_index, point.load_index) * PS, seed=seed)
             for point in points},
            {point.key: exact(grid_sigma(edge, "transition", point.slew_index, point.load_index) * PS, seed=seed + 5)
             for point in points},
            np.zeros((COUNT, 1)), [1], 20, 20)
        edges.append(found)
    return SigmaCheck(CELL, None, "tt_mm", [], {}, edges, False)


def test_tables_read_back_pass_at_every_check_point(tmp_path, kit):
    found = sigmagrid.read_back(sigma_check(), written_file(tmp_path, kit), "measured")
    assert len(found) == 2 * 3 * 2 * 2
    assert all(verdict.passed and verdict.ratio == pytest.approx(1.0) for *_, verdict in found)


def test_tables_with_slew_and_load_exchanged_fail(tmp_path, kit):
    transposed = written_file(tmp_path, kit, lambda tables: {name: table.T.copy() for name, table in tables.items()})
    found = sigmagrid.read_back(sigma_check(), transposed, "measured")
    missed = {(edge.edge, point.key) for edge, point, *_, verdict in found if not verdict.passed}
    assert {("rise", "ci"), ("rise", "far"), ("fall", "ci"), ("fall", "far")} <= missed


def test_tables_with_rise_and_fall_exchanged_fail(tmp_path, kit):
    def exchange(tables):
        return {"cell_rise": tables["cell_fall"], "cell_fall": tables["cell_rise"],
                "rise_transition": tables["fall_transition"], "fall_transition": tables["rise_transition"]}
    found = sigmagrid.read_back(sigma_check(), written_file(tmp_path, kit, exchange), "measured")
    assert all(not verdict.passed for *_, verdict in found)


def test_tables_twice_too_large_fail(tmp_path, kit):
    doubled = written_file(tmp_path, kit, lambda tables: {name: 2 * table for name, table in tables.items()})
    assert not any(verdict.passed for *_, verdict in sigmagrid.read_back(sigma_check(), doubled, "measured"))


def test_a_garbled_or_missing_sigma_group_fails(tmp_path, kit):
    from zoma.cell import liberty
    path = written_file(tmp_path, kit)
    text = path.read_text()
    garbled = text.replace('sigma_type : "late";', 'sigma_type : "latest";', 1)
    path.write_text(garbled)
    with pytest.raises(liberty.LibertyError):
        sigmagrid.read_back(sigma_check(), path, "measured")
    start = text.index("ocv_sigma_fall_transition")
    path.write_text(text[:start] + text[text.index("}", start) + 1:])
    with pytest.raises(liberty.LibertyError):
        sigmagrid.read_back(sigma_check(), path, "measured")
    with pytest.raises(liberty.LibertyError):
        sigmagrid.read_back(sigma_check(), tmp_path / "absent.lib", "measured")


def test_tables_of_another_source_fail(tmp_path, kit):
    with pytest.raises(SigmaError, match="winning_fit"):
        sigmagrid.read_back(sigma_check(), written_file(tmp_path, kit, source="winning_fit"), "measured")
