"""A cell's nominal run: delay and transition tables, capacitances and constraint tables, in one pool."""
from __future__ import annotations

import dataclasses
from pathlib import Path

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import constraints, nldm


def characterise_cells(kit: kitmod.Kit, corner: nldm.Corner, cells: list[tuple[celldefs.Cell, Path]],
                       jobs: int | None = None, build: Path = Path("build"),
                       with_constraints: bool = True) -> list[nldm.CellTables]:
    """Without the constraints, the delay, transition and capacitance tables alone."""
    plans = [(nldm.plan(kit, corner, cell, netlist),
              constraints.plan(kit, corner, cell if with_constraints else _without_constraints(cell), netlist))
             for cell, netlist in cells]
    decks = [deck for delays, checks in plans for deck in delays.decks + checks.decks]
    results = sim.run_all(decks, jobs=jobs, build=build, label="cells")
    found = []
    for delays, checks in plans:
        count, more = len(delays.decks), len(checks.decks)
        tables = nldm.cell_tables(kit, corner, delays, results[:count])
        tables.constraints = constraints.plan_tables(checks, results[count:count + more])
        tables.decks += more
        tables.simulated += sum(result.simulated for result in results[count:count + more])
        found.append(tables)
        results = results[count + more:]
    return found


def _without_constraints(cell: celldefs.Cell) -> celldefs.Cell:
    return dataclasses.replace(cell, constraints=())


def characterise(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, netlist: Path,
                 jobs: int | None = None, build: Path = Path("build")) -> nldm.CellTables:
    return characterise_cells(kit, corner, [(cell, netlist)], jobs, build)[0]
