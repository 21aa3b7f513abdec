from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from zoma import kit as kitmod
from zoma import sim
from zoma.device import lookup, lut, lutcheck, lutgate

# whole run

@dataclass
class DeviceOutcome:
    build: lut.Build
    gate: list[lutgate.GatePoint]
    checks: list[lutcheck.Check]
    peer: lutgate.Peer

    @property
    def misses(self) -> list[lutgate.GatePoint]:
        return lutgate.gate_misses(self.gate)

    def regions(self) -> dict[str, int]:
        counted = {"weak": 0, "moderate": 0, "strong": 0}
        for point in self.gate:
            if point.quantity == "ID" and point.in_domain:
                counted[point.region] += 1
        return counted

    @property
    def passed(self) -> bool:
        covered = all(count > 0 for count in self.regions().values())
        checked = all(check.passed for check in self.checks if check.gating)
        return covered and not self.misses and checked and self.peer.passed


def run_tables(kit: kitmod.Kit, names: list[str], sample: bool, jobs: int | None, build: Path,
               command: str) -> list[DeviceOutcome]:
    grids = []
    decks = []
    for name in names:
        if name not in lut.DEVICES:
            raise lut.LutError(f"no study device {name}; known: {', '.join(lut.DEVICES)}")
        grid = lut.device_grid(kit, lut.DEVICES[name], sample=sample, vsb=(lut.VSB[0],) if sample else lut.VSB)
        sweeps = lut.sweep_decks(kit, grid)
        gated, biases, pairs = lutgate.gate_deck(kit, grid)
        checked = lutcheck.check_deck(kit, grid)
        grids.append((grid, sweeps, gated, biases, pairs, checked))
        cost = len(grid.vgs) * len(grid.vds)
        decks += [(cost * len(sweep.instances), sweep.deck) for sweep in sweeps] + [(0, gated.deck), (0, checked)]

    # longest decks first, so the high-voltage device does not finish alone
    decks = [deck for _, deck in sorted(decks, key=lambda pair: -pair[0])]
    results = {result.name: result for result in sim.run_all(decks, jobs=jobs, build=build, label="lut")}

    outcomes = []
    folder = Path(build) / "lut" / ("sample" if sample else "")
    for grid, sweeps, gated, biases, pairs, checked in grids:
        path = folder / f"{grid.device.name}.npz"
        made = lut.build_table(kit, grid, [(sweep, results[sweep.deck.name]) for sweep in sweeps], path, command)
        made.simulated += results[gated.deck.name].simulated + results[checked.name].simulated
        made.decks += 2
        table = lookup.Table.load(path)
        points = lutgate.gate(grid, table, gated, biases, results[gated.deck.name], pairs)
        peer = lutgate.pygmid_peer(table, points, path.with_suffix(".pkl"))
        lutgate.pygmid_errors(peer.path, points)
        outcomes.append(DeviceOutcome(made, points, lutcheck.checks(grid, table, results[checked.name]), peer))
    return outcomes
