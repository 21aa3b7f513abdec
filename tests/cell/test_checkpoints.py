from pathlib import Path

import pytest
from sigmabuild import ARC, CELL, DFBBP, LOADS, NETLIST, SLEWS, STATES

from zoma import sim
from zoma.cell import checkpoints, nldm
from zoma.cell.cells import load_cells, toggling_states
from zoma.cell.checkpoints import SigmaError


@pytest.mark.parametrize("first, second, expected", [(1.2, 1.1, 0), (1.1, 1.2, 1), (1.1, 1.1, 0)])
def test_slowest_state_in_both_orders(first, second, expected):
    states = list(STATES.values())
    assert checkpoints.slowest_state([(states[0], first), (states[1], second)]) is states[expected]


@pytest.mark.parametrize("delays", [[], [0.0], [float("nan")]])
def test_slowest_state_refuses_no_or_bad_delays(delays):
    with pytest.raises(SigmaError):
        checkpoints.slowest_state([(STATES["rise"], delay) for delay in delays])


# points and windows

def test_check_points_and_the_ci_point():
    points = checkpoints.check_points(SLEWS, LOADS)
    assert [(point.key, point.slew_index, point.load_index) for point in points] == [
        ("ci", 0, 6), ("middle", 3, 3), ("far", 6, 0)]
    assert points[0].slew == min(SLEWS) and points[0].load == max(LOADS)
    assert points[2].slew == max(SLEWS) and points[2].load == min(LOADS)
    assert [point.key for point in checkpoints.check_points(SLEWS, LOADS, sample=True)] == ["ci"]


def test_edge_comes_early_at_small_loads():
    points = checkpoints.grid_points(SLEWS, LOADS)
    edges = [point.edge_time for point in points if point.slew_index == 0]
    assert edges == sorted(edges) and edges[0] < edges[-1]
    assert edges[-1] == pytest.approx((nldm.TABLE_EDGE + nldm.TABLE_EDGE_SPAN) * 1e-9)
    assert edges[0] == pytest.approx((nldm.TABLE_EDGE + nldm.TABLE_EDGE_SPAN * LOADS[0] / LOADS[-1]) * 1e-9)
    window = points[6].window(1 / 0.6)
    assert window == {"edge": "7n", "settled": "6n", "tstop": f"{7 + 0.01 / 0.6 + 6:g}n"}


def test_points_follow_their_slowest_state_in_both_orders():
    states = toggling_states(load_cells()["sky130_fd_sc_hd__sdfxtp_1"], load_cells()["sky130_fd_sc_hd__sdfxtp_1"].arcs[0])
    rises = [state for state in states if state.output_edge == "rise"][:2]
    points = checkpoints.check_points(SLEWS, LOADS)
    delays = [{"ci": 1.40e-9, "middle": 3.1e-10, "far": 6.0e-10}, {"ci": 1.39e-9, "middle": 3.2e-10, "far": 5.9e-10}]
    grouped = checkpoints.group_points(rises, delays, points)
    assert [(index, [point.key for point in group]) for index, group in grouped] == [(0, ["ci", "far"]), (1, ["middle"])]
    grouped = checkpoints.group_points(rises[::-1], delays[::-1], points)
    assert [(index, [point.key for point in group]) for index, group in grouped] == [(0, ["middle"]), (1, ["ci", "far"])]
    with pytest.raises(SigmaError):
        checkpoints.group_points(rises, delays[:1], points)


def test_sigma_indexes_from_the_kit(kit, corner):
    assert checkpoints.sigma_indexes(kit, corner, CELL) == [(ARC, SLEWS, LOADS)]
    (q, q_slews, q_loads), (qn, qn_slews, qn_loads) = checkpoints.sigma_indexes(kit, corner, DFBBP)
    assert (q.output, qn.output) == ("Q", "Q_N")
    assert q_slews == qn_slews and q_loads != qn_loads


@pytest.mark.parametrize("edge, quantity, name", [("rise", "delay", "cell_rise"), ("fall", "transition", "fall_transition")])
def test_table_names(edge, quantity, name):
    assert checkpoints.table_name(edge, quantity) == name


@pytest.mark.parametrize("edge, quantity", [("high", "delay"), ("rise", "slew")])
def test_table_name_refuses_unknown_words(edge, quantity):
    with pytest.raises(SigmaError):
        checkpoints.table_name(edge, quantity)


class Stop(Exception):
    pass


def test_state_decks_of_both_edges_carry_the_nominal_names(kit, corner, monkeypatch):
    cell = load_cells()["sky130_fd_sc_hd__sdfxtp_1"]
    seen = []

    def record(decks, **kwargs):
        seen.extend(deck.name for deck in decks)
        raise Stop

    monkeypatch.setattr(sim, "run_all", record)
    with pytest.raises(Stop):
        points = checkpoints.check_points(SLEWS, LOADS)
        checkpoints.edge_states(kit, corner, cell, cell.arcs[0], NETLIST, points, 1, Path("."))
    nominal = [job.deck.name for job in nldm.plan(kit, corner, cell, NETLIST).arc_jobs]
    assert len(seen) == len(set(seen)) == 8 and seen == nominal
