from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import nldm, sensitivity, sigmadeck
from zoma.cell.checkpoints import NS, CheckPoint, SigmaError
from zoma.device import mcrun, montecarlo

# Monte Carlo check
TOLERANCE = 0.25e-12
BAND = 0.10
LEVEL = 0.95
FIRST_BATCH = 50
LEAST_SAMPLES = 50
MOST_SAMPLES = 200
MAX_COPIES = 10
STUDY_SEED = mcrun.STUDY_SEED


@dataclass
class McJob:
    index: int
    copies: int
    seed: int
    points: list[CheckPoint]
    deck: sim.Deck


def mc_seed(cell: str, corner: str, arc: celldefs.Arc, edge: str, index: int, state_index: int = 0) -> int:
    """Seed of one deck; the first toggling state of an edge keeps the tag without a state number."""
    tag = f"cell {cell} {corner} {arc.related} {arc.output} {edge}" + (f" state {state_index}" if state_index else "")
    return montecarlo.seed(STUDY_SEED, tag, (1.0, 1.0), 0.0, index)


def mc_deck(kit: kitmod.Kit, corner: nldm.Corner, twin: str, cell: celldefs.Cell, arc: celldefs.Arc,
            state: celldefs.SideState, netlist: Path, points: list[CheckPoint], windows: dict[str, float],
            knob_list: list[sensitivity.Knob], copies: int, index: int, state_index: int = 0) -> McJob:
    if not 1 <= copies <= MAX_COPIES:
        raise SigmaError(f"{copies} cell copies in a deck; 1 to {MAX_COPIES} are allowed")
    ports = nldm._instance_ports(kit, cell).split()
    outputs = {pin.lower() for pin in cell.outputs}
    copy_ports = [" ".join(f"{node}{copy}" if node in outputs else node for node in ports) for copy in range(copies)]
    seed = mc_seed(cell.name, corner.name, arc, state.output_edge, index, state_index)
    text = sim.render(
        "cell_mc.sp", **sigmadeck.deck_context(kit, corner, cell, arc, state),
        twin=twin, netlist=netlist.resolve(), seed=seed, copies=copies, index=index, ports=copy_ports,
        points=[{"key": point.key, "slew": f"{point.slew:g}n", "load": f"{point.load:g}p",
                 **point.window(nldm.ramp_per_slew(corner.header)),
                 "window": f"{windows[point.key] / NS:.6g}n"} for point in points],
        transistors=[{"key": knob.key, "inner": knob.inner} for knob in knob_list],
    )
    reads = tuple(kitmod.section_files(kit.model_library, twin)) + (netlist.resolve(),)
    name = f"sigma_mc_{cell.name}.{corner.name}.{arc.related}.{arc.output}.{state.output_edge}.s{state_index}.{index}"
    return McJob(index, copies, seed, points, sim.Deck(name, text, reads))


@dataclass
class McSamples:
    delay: dict[str, np.ndarray]            # by point, s
    transition: dict[str, np.ndarray]
    delvto: np.ndarray                      # samples by transistor, V
    seeds: list[int]
    decks: int
    simulated: int

    @property
    def count(self) -> int:
        return self.delvto.shape[0]


def read_mc(job: McJob, result: sim.Result, knob_list: list[sensitivity.Knob], edge: str, vdd: float):
    delay = {point.key: [] for point in job.points}
    transition = {point.key: [] for point in job.points}
    for point in job.points:
        for copy in range(job.copies):
            sigmadeck.start_level(result, f"start_{point.key}_{copy}", edge, vdd)
            sigmadeck.settled(result, f"start_{point.key}_{copy}", f"settled_{point.key}_{copy}", vdd)
            delay[point.key].append(sigmadeck.positive(result, f"delay_{point.key}_{copy}"))
            transition[point.key].append(sigmadeck.positive(result, f"slew_{point.key}_{copy}"))
    delvto = np.array([[sigmadeck.read_value(result, f"delvto_{copy}_{knob.key}") for knob in knob_list]
                       for copy in range(job.copies)])
    return delay, transition, delvto


def merge_mc(parts: list[tuple[McJob, sim.Result, tuple]]) -> McSamples:
    if not parts:
        raise SigmaError("no Monte Carlo decks to merge")
    points = [point.key for point in parts[0][0].points]
    delay = {key: np.concatenate([part[2][0][key] for part in parts]) for key in points}
    transition = {key: np.concatenate([part[2][1][key] for part in parts]) for key in points}
    delvto = np.vstack([part[2][2] for part in parts])
    return McSamples(delay, transition, delvto, [part[0].seed for part in parts], len(parts),
                     sum(part[1].simulated for part in parts))


# statistics

@dataclass(frozen=True)
class Verdict:
    propagated: float
    measured: float
    samples: int
    low: float
    high: float

    @property
    def ratio(self) -> float:
        return self.propagated / self.measured

    @property
    def passed(self) -> bool:
        return self.low <= self.ratio <= self.high


def band(samples: int, level: float = LEVEL, margin: float = BAND) -> tuple[float, float]:
    """Bounds of propagated over Monte Carlo sigma: 1 - margin - a to 1 + margin + b, where (1 - a, 1 + b)
    is the chi-square interval of the true sigma over the sample sigma at this level."""
    if not isinstance(samples, (int, np.integer)) or samples < 3:
        raise SigmaError(f"a sigma band needs at least 3 samples, found {samples!r}")
    if not 0 < level < 1:
        raise SigmaError(f"level must lie between 0 and 1, found {level}")
    dof = samples - 1
    below = math.sqrt(dof / stats.chi2.ppf((1 + level) / 2, dof))
    above = math.sqrt(dof / stats.chi2.ppf((1 - level) / 2, dof))
    return below - margin, above + margin


def sample_sigma(values) -> float:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise SigmaError(f"a sample sigma needs at least 3 values, found shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SigmaError("a Monte Carlo value is not finite")
    sigma = float(np.std(values, ddof=1))
    if not sigma > 1e-9 * float(np.abs(values).max()):
        raise SigmaError("the Monte Carlo values have no spread")
    return sigma


def judge(propagated: float, values) -> Verdict:
    if not (math.isfinite(propagated) and propagated > 0):
        raise SigmaError(f"a propagated sigma of {propagated} cannot be judged")
    values = np.asarray(values, dtype=float)
    low, high = band(int(values.size))
    return Verdict(propagated, sample_sigma(values), int(values.size), low, high)


@dataclass(frozen=True)
class Regression:
    slopes: np.ndarray        # V^-1 times the response unit, NaN where delvto did not vary
    errors: np.ndarray
    r_squared: float
    varied: np.ndarray        # bool by transistor


def regression(delvto, responses) -> Regression:
    """Least squares of the sample responses on each transistor's delvto, with an intercept."""
    delvto = np.asarray(delvto, dtype=float)
    responses = np.asarray(responses, dtype=float)
    if delvto.ndim != 2 or responses.shape != (delvto.shape[0],):
        raise SigmaError(f"regression needs samples by transistors and one response a sample, found "
                         f"{delvto.shape} and {responses.shape}")
    if not (np.all(np.isfinite(delvto)) and np.all(np.isfinite(responses))):
        raise SigmaError("a regression value is not finite")
    spread = delvto.std(axis=0)
    varied = spread > 1e-9 * max(1.0, float(np.abs(delvto).max()))
    columns = delvto[:, varied] - delvto[:, varied].mean(axis=0)
    count, terms = columns.shape
    if not terms:
        raise SigmaError("no transistor's delvto varies over the samples")
    if count <= terms + 1:
        raise SigmaError(f"{count} samples cannot fit {terms} slopes")
    centred = responses - responses.mean()
    solution, _, rank, _ = np.linalg.lstsq(columns, centred, rcond=None)
    if rank < terms:
        raise SigmaError("the sampled delvto values are linearly dependent")
    residual = centred - columns @ solution
    variance = float(residual @ residual) / (count - terms - 1)
    errors = np.sqrt(variance * np.diag(np.linalg.inv(columns.T @ columns)))
    slopes = np.full(delvto.shape[1], np.nan)
    spreads = np.full(delvto.shape[1], np.nan)
    slopes[varied] = solution
    spreads[varied] = errors
    total = float(centred @ centred)
    return Regression(slopes, spreads, 1 - float(residual @ residual) / total if total > 0 else float("nan"), varied)


def sample_count(early: McSamples, points: list[CheckPoint]) -> int:
    """N from the replicate formula on the first batch's delay sigma, the largest over the points of a deck."""
    return max(montecarlo.replicates(sample_sigma(early.delay[point.key]), TOLERANCE, 2.0, LEAST_SAMPLES,
                                     MOST_SAMPLES) for point in points)
