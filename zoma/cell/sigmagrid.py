from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import checkpoints, liberty, mccheck, nldm, sensitivity, sigmacheck
from zoma.cell.checkpoints import NS, QUANTITIES, CheckPoint, SigmaError


@dataclass
class GridEdge:
    arc: celldefs.Arc
    edge: str
    state: celldefs.SideState
    state_index: int
    points: list[CheckPoint]
    sensitivities: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)     # s/V


@dataclass
class Grid:
    indexes: dict[tuple[str, str], tuple[tuple[float, ...], tuple[float, ...]]]     # slews and loads by arc
    edges: list[GridEdge]
    decks: int
    simulated: int
    cpu: float = 0.0       # ngspice CPU-s

    def tables(self, sigmas: np.ndarray) -> dict[tuple[str, str], dict[str, np.ndarray]]:
        """Propagated sigma in ns by arc and table, each entry from the slowest state at its point."""
        found: dict[tuple[str, str], dict[str, np.ndarray]] = {}
        for grid_edge in self.edges:
            pins = (grid_edge.arc.related, grid_edge.arc.output)
            if pins not in self.indexes:
                raise SigmaError(f"{pins[0]} to {pins[1]}: the grid has no index for the arc")
            slews, loads = self.indexes[pins]
            arc_tables = found.setdefault(pins, {})
            for quantity in QUANTITIES:
                name = checkpoints.table_name(grid_edge.edge, quantity)
                table = arc_tables.setdefault(name, np.full((len(slews), len(loads)), np.nan))
                for point in grid_edge.points:
                    table[point.slew_index, point.load_index] = sigmacheck.propagated(
                        grid_edge.sensitivities[point.key][quantity], sigmas) / NS
        for (related, output), arc_tables in found.items():
            for name, table in arc_tables.items():
                if not np.all(np.isfinite(table) & (table > 0)):
                    raise SigmaError(f"{related} to {output} {name}: the grid left entries without a sigma")
        return found


def run_grid(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, netlist: Path, transistors,
             jobs: int | None, build: Path, sample: bool = False) -> Grid:
    """Orthogonal-design sensitivities of both edges of every clocked arc at every point of its own index, one
    deck a slew row; with sample, at each arc's CI point alone."""
    knob_list = sensitivity.knobs(transistors)
    edges, indexes = [], {}
    for arc, slews, loads in checkpoints.sigma_indexes(kit, corner, cell):
        indexes[(arc.related, arc.output)] = (tuple(slews), tuple(loads))
        if sample:
            points = checkpoints.check_points(slews, loads, sample=True)
        else:
            points = checkpoints.grid_points(slews, loads)
        for edge, groups in checkpoints.edge_states(kit, corner, cell, arc, netlist, points, jobs, build).items():
            for state, index, group in groups:
                edges.append(GridEdge(arc, edge, state, index, group))

    planned = []
    for grid_edge in edges:
        rows: dict[int, list[CheckPoint]] = {}
        for point in grid_edge.points:
            rows.setdefault(point.slew_index, []).append(point)
        for row, row_points in sorted(rows.items()):
            job = sensitivity.sens_deck(kit, corner, cell, grid_edge.arc, grid_edge.state, netlist, row_points,
                                        knob_list, tag=f"grid.s{grid_edge.state_index}.{row}")
            planned.append((grid_edge, job))
    results = sim.run_all([job.deck for _, job in planned], jobs=jobs, build=build, label="sigma grid")
    for (grid_edge, job), result in zip(planned, results):
        for key, (_, responses) in sensitivity.read_sens(job, result, grid_edge.edge, corner.vdd).items():
            grid_edge.sensitivities[key], _ = sensitivity.effects(job, key, responses, knob_list)
    return Grid(indexes, edges, len(results), sum(result.simulated for result in results),
                sum(result.cpu for result in results))


# read back from the written file

def read_back(check: sigmacheck.SigmaCheck, path: Path,
              source: str) -> list[tuple[sigmacheck.EdgeCheck, CheckPoint, str, str, mccheck.Verdict]]:
    """The sigma written in a Liberty file, by slew, load, edge and sigma type, judged against the check's
    Monte Carlo at every point it ran."""
    named = liberty.sigma_source(path, check.cell.name)
    if named != source:
        raise SigmaError(f"{path}: the sigma tables name the source {named}, not {source}")
    found = []
    for edge in check.edges:
        tables = liberty.read_sigma(path, check.cell.name, edge.arc.related, edge.arc.output)
        for point in edge.points:
            for quantity in QUANTITIES:
                values = getattr(edge.samples, quantity)[point.key]
                for kind in liberty.SIGMA_TYPES:
                    sigma = tables[checkpoints.table_name(edge.edge, quantity)][kind].at(point.slew, point.load) * NS
                    found.append((edge, point, quantity, kind, mccheck.judge(sigma, values)))
    return found
