from __future__ import annotations

import math
from dataclasses import dataclass

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import nldm
from zoma.errors import ZomaError

PS = 1e-12
NS = 1e-9

QUANTITIES = ("delay", "transition")


class SigmaError(ZomaError, RuntimeError):
    pass


# points and states

@dataclass(frozen=True)
class CheckPoint:
    key: str
    slew_index: int
    load_index: int
    slew: float          # ns
    load: float          # pF
    share: float         # of the index's largest load

    @property
    def label(self) -> str:
        return f"{self.key} ({self.slew * 1e3:g} ps, {self.load * 1e3:g} fF)"

    @property
    def edge_time(self) -> float:
        """Start of the measured edge, s."""
        return nldm.table_window(0.0, self.share)[0] * NS

    def window(self, per_slew: float) -> dict[str, str]:
        """Edge, the moment the output must have settled by, and the end of the nominal run, as deck times."""
        edge, stop = nldm.table_window(self.slew * per_slew, self.share)
        return {"edge": f"{edge:g}n", "settled": f"{edge - nldm.SETTLED_OVER:g}n", "tstop": f"{stop:g}n"}


def check_points(slews, loads, sample: bool = False) -> list[CheckPoint]:
    """Smallest slew with the largest load, the middle point, largest slew with the smallest load."""
    if len(slews) < 2 or len(loads) < 2:
        raise SigmaError(f"the index needs at least 2 slews and 2 loads, found {len(slews)} and {len(loads)}")
    last_slew, last_load = len(slews) - 1, len(loads) - 1
    picks = [("ci", 0, last_load), ("middle", last_slew // 2, last_load // 2), ("far", last_slew, 0)]
    if sample:
        picks = picks[:1]
    return [CheckPoint(key, i, j, float(slews[i]), float(loads[j]), loads[j] / max(loads)) for key, i, j in picks]


def slowest_state(delays: list[tuple[celldefs.SideState, float]]) -> celldefs.SideState:
    """The state of the largest delay; the first one listed wins a tie."""
    if not delays:
        raise SigmaError("no toggling state to choose from")
    for state, delay in delays:
        if not (math.isfinite(delay) and delay > 0):
            raise SigmaError(f"state {state.when or '-'} has delay {delay}")
    best = max(delay for _, delay in delays)
    return next(state for state, delay in delays if delay == best)


def timed_arcs(cell: celldefs.Cell) -> list[celldefs.Arc]:
    """The clocked arcs; the combinational and asynchronous arcs have no sigma tables."""
    arcs = [arc for arc in cell.arcs if arc.timing_type in ("rising_edge", "falling_edge")]
    if not arcs:
        raise SigmaError(f"{cell.name} has no clocked arc")
    return arcs


def sigma_indexes(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell) -> list[tuple[celldefs.Arc, tuple, tuple]]:
    """Each clocked arc with its own index from the shipped file."""
    return [(arc, *nldm.arc_index(kit, corner, cell, arc)) for arc in timed_arcs(cell)]


# toggling states

def group_points(states: list[celldefs.SideState], delays: list[dict[str, float]],
                 points: list[CheckPoint]) -> list[tuple[int, list[CheckPoint]]]:
    """The slowest state at each point, with the points that share it; delays[n] holds state n's by point."""
    if len(delays) != len(states):
        raise SigmaError(f"{len(delays)} delay sets for {len(states)} states")
    chosen: dict[int, list[CheckPoint]] = {}
    for point in points:
        state = slowest_state([(state, delays[index][point.key]) for index, state in enumerate(states)])
        chosen.setdefault(states.index(state), []).append(point)
    return sorted(chosen.items())


def edge_states(kit, corner, cell, arc, netlist, points, jobs, build) -> dict[str, list]:
    """For each output edge, the slowest toggling state at each check point, grouped by state."""
    every = celldefs.toggling_states(cell, arc)
    by_edge: dict[str, list[celldefs.SideState]] = {}
    for state in every:
        by_edge.setdefault(state.output_edge, []).append(state)

    # nominal runs at the check points only where an edge has a choice
    several = [(edge, index, state) for edge, states in by_edge.items() if len(states) > 1
               for index, state in enumerate(states)]
    delays: dict[tuple[str, int], dict[str, float]] = {}
    if several:
        slews = sorted({point.slew for point in points})
        loads = sorted({point.load for point in points})
        # named as the nominal tables' decks, by the state's place among all of the arc
        planned = [nldm.arc_deck(kit, corner, cell, arc, state, netlist, slews, loads, every.index(state))
                   for _, _, state in several]
        results = sim.run_all([job.deck for job in planned], jobs=jobs, build=build, label="sigma states")
        for (edge, index, _), job, result in zip(several, planned, results):
            table, _ = nldm.arc_tables(job, result, corner.vdd, slews, loads)
            delays[(edge, index)] = {point.key: float(table[slews.index(point.slew), loads.index(point.load)])
                                     for point in points}

    grouped = {}
    for edge, states in by_edge.items():
        if len(states) == 1:
            grouped[edge] = [(0, list(points))]
        else:
            grouped[edge] = group_points(states, [delays[(edge, index)] for index in range(len(states))], points)
    return {edge: [(by_edge[edge][index], index, group) for index, group in groups] for edge, groups in grouped.items()}


# grid points

def grid_points(slews, loads) -> list[CheckPoint]:
    return [CheckPoint(f"{i}_{j}", i, j, float(slew), float(load), load / max(loads))
            for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def table_name(edge: str, quantity: str) -> str:
    if edge not in ("rise", "fall") or quantity not in QUANTITIES:
        raise SigmaError(f"no table for edge {edge!r} and quantity {quantity!r}")
    return f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"
