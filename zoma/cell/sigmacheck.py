from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import propagation, sim
from zoma.cell import cells as celldefs
from zoma.cell import checkpoints, mccheck, nldm, sensitivity, sources
from zoma.cell.checkpoints import QUANTITIES, CheckPoint, SigmaError

# second simulation
CENTRAL_BOUND = 0.05
CENTRAL_POINT = "ci"


# one edge

@dataclass
class EdgeCheck:
    arc: celldefs.Arc
    edge: str
    state: celldefs.SideState
    points: list[CheckPoint]
    state_index: int = 0                     # among the edge's toggling states
    nominal: dict[str, sensitivity.Nominal] = field(default_factory=dict)
    sensitivities: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)     # s/V
    central: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)
    samples: mccheck.McSamples | None = None

    @property
    def name(self) -> str:
        return f"{self.arc.related} to {self.arc.output} {self.edge}"


propagated = propagation.cell_sigma


@dataclass
class SigmaCheck:
    cell: celldefs.Cell
    corner: nldm.Corner
    twin: str
    transistors: list[sources.TransistorSigma]
    fits: dict[str, sources.DeviceFits]
    edges: list[EdgeCheck]
    sample: bool
    decks: int = 0
    simulated: int = 0
    extractors: dict[str, list[sources.TransistorSigma]] = field(default_factory=dict)
    cpu: dict[str, float] = field(default_factory=dict)     # ngspice CPU-s of the design runs and the Monte Carlo

    def sigmas(self, source: str, gain: bool = True) -> np.ndarray:
        """The delvto sigma of every transistor, sigma(VT) over its gain, or without the gain its sigma(VT)."""
        return np.array([transistor.step(source) if gain else transistor.sigmas[source]
                         for transistor in self.transistors])

    def verdicts(self, gain: bool = True) -> list[tuple[EdgeCheck, CheckPoint, str, str, mccheck.Verdict]]:
        found = []
        for edge in self.edges:
            for point in edge.points:
                for quantity in QUANTITIES:
                    values = getattr(edge.samples, quantity)[point.key]
                    for source in sources.SOURCES:
                        sigma = propagated(edge.sensitivities[point.key][quantity], self.sigmas(source, gain))
                        found.append((edge, point, quantity, source, mccheck.judge(sigma, values)))
        return found

    def source_passes(self, source: str) -> bool:
        return all(verdict.passed for _, _, _, name, verdict in self.verdicts() if name == source)

    def chosen(self) -> str | None:
        """The first of the winning fit and the measured sizes that passes everywhere it was run."""
        return choose({source: self.source_passes(source) for source in ("winning_fit", "measured")})

    def central_checks(self) -> list[tuple[EdgeCheck, CheckPoint, str, str, float, float]]:
        found = []
        for edge in self.edges:
            for point_key, central in edge.central.items():
                point = next(point for point in edge.points if point.key == point_key)
                for quantity in QUANTITIES:
                    for source in sources.SOURCES:
                        sigmas = self.sigmas(source)
                        found.append((edge, point, quantity, source,
                                      propagated(edge.sensitivities[point_key][quantity], sigmas),
                                      propagated(central[quantity], sigmas)))
        return found


def choose(passes: dict[str, bool]) -> str | None:
    for source in ("winning_fit", "measured"):
        if source not in passes:
            raise SigmaError(f"no verdict for the {sources.SOURCE_NAMES[source]}")
        if passes[source]:
            return source
    return None


def central_agrees(orthogonal_sigma: float, central_sigma: float, bound: float = CENTRAL_BOUND) -> bool:
    if not (math.isfinite(orthogonal_sigma) and math.isfinite(central_sigma) and central_sigma > 0):
        raise SigmaError(f"central-difference check of {orthogonal_sigma} against {central_sigma}")
    return abs(orthogonal_sigma / central_sigma - 1) <= bound


def run_check(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, netlist: Path, transistors,
              fits, sample: bool, jobs: int | None, build: Path, samples: dict[str, int] | None = None) -> SigmaCheck:
    """Design and central-difference runs, then the kit's Monte Carlo at the check points.

    samples gives N by output edge; without it N comes from the replicate formula on a first batch.
    """
    twin = kitmod.mismatch_twins(kit.model_library)[corner.section]
    knob_list = sensitivity.knobs(transistors)

    # each arc's check points on its own index
    edges = []
    for arc, slews, loads in checkpoints.sigma_indexes(kit, corner, cell):
        points = checkpoints.check_points(slews, loads, sample)
        for edge, groups in checkpoints.edge_states(kit, corner, cell, arc, netlist, points, jobs, build).items():
            for state, index, group in groups:
                edges.append(EdgeCheck(arc, edge, state, group, index))

    # design runs, and the central differences in the ci point's deck
    sens_jobs = [(edge, sensitivity.sens_deck(kit, corner, cell, edge.arc, edge.state, netlist, [point], knob_list,
                                  {point.key} if point.key == CENTRAL_POINT else set()))
                 for edge in edges for point in edge.points]
    results = sim.run_all([job.deck for _, job in sens_jobs], jobs=jobs, build=build, label="sigma")
    for (edge, job), result in zip(sens_jobs, results):
        for key, (nominal, responses) in sensitivity.read_sens(job, result, edge.edge, corner.vdd).items():
            edge.nominal[key] = nominal
            edge.sensitivities[key], central = sensitivity.effects(job, key, responses, knob_list)
            if central:
                edge.central[key] = central
    decks = len(results)
    simulated = sum(result.simulated for result in results)
    cpu = {"design": sum(result.cpu for result in results), "mc": 0.0}

    # Monte Carlo, a first batch and the rest
    def batch(edge: EdgeCheck, start: int, count: int) -> list[mccheck.McJob]:
        windows = {point.key: sensitivity.window(edge.nominal[point.key]) for point in edge.points}
        made = []
        for first in range(start, start + count, mccheck.MAX_COPIES):
            copies = min(mccheck.MAX_COPIES, start + count - first)
            made.append(mccheck.mc_deck(kit, corner, twin, cell, edge.arc, edge.state, netlist, edge.points, windows,
                                        knob_list, copies, first // mccheck.MAX_COPIES, edge.state_index))
        return made

    def run_batches(planned: list[tuple[EdgeCheck, mccheck.McJob]]) \
            -> list[tuple[EdgeCheck, mccheck.McJob, sim.Result, tuple]]:
        done = sim.run_all([job.deck for _, job in planned], jobs=jobs, build=build, label="sigma mc")
        return [(edge, job, result, mccheck.read_mc(job, result, knob_list, edge.edge, corner.vdd))
                for (edge, job), result in zip(planned, done)]

    if samples is None:
        first = run_batches([(edge, job) for edge in edges for job in batch(edge, 0, mccheck.FIRST_BATCH)])
        rest = []
        for edge in edges:
            parts = [(job, result, values) for owner, job, result, values in first if owner is edge]
            count = mccheck.sample_count(mccheck.merge_mc(parts), edge.points)
            if count > mccheck.FIRST_BATCH:
                rest += [(edge, job) for job in batch(edge, mccheck.FIRST_BATCH, count - mccheck.FIRST_BATCH)]
        finished = first + run_batches(rest)
    else:
        planned = []
        for edge in edges:
            if edge.edge not in samples:
                raise SigmaError(f"no sample count for the {edge.edge} edge of {cell.name}")
            planned += [(edge, job) for job in batch(edge, 0, samples[edge.edge])]
        finished = run_batches(planned)

    for edge in edges:
        parts = sorted([(job, result, values) for owner, job, result, values in finished if owner is edge],
                       key=lambda part: part[0].index)
        edge.samples = mccheck.merge_mc(parts)
        decks += edge.samples.decks
        simulated += edge.samples.simulated
    cpu["mc"] = sum(part[2].cpu for part in finished)

    return SigmaCheck(cell, corner, twin, transistors, fits, edges, sample, decks, simulated, cpu=cpu)
