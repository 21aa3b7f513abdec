from __future__ import annotations

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import sources
from zoma.device import mcrun, sweeps
from zoma.device.sweeps import Device, Geometry
from zoma.errors import ZomaError

SHIFT = 0.01            # V, delvto moved each way from its nominal value
SHIFT_TOLERANCE = 1e-7  # V, on the move that the deck prints back
EXTRACTORS = mcrun.EXTRACTORS
TABLE = sources.GAIN_TABLE
HEADER = sources.GAIN_HEADER

SAMPLE_DEVICE = mcrun.STEP_DEVICE

# step check
STEP_BOUND = 0.02
SLOPE_BOUND = 0.03
SAME_BOUND = 1e-6       # relative, the geometry table prints sigma to seven digits


class GainError(ZomaError, RuntimeError):
    pass


# decks

@dataclass
class GainDeck:
    device: Device
    deck: sim.Deck
    instances: list[tuple[Geometry, int]]     # geometry and the sign of its delvto move


def sizes(kit: kitmod.Kit, device: Device, used: set[tuple[float, float]]) -> list[Geometry]:
    """The target family of a device, which holds every size the five cells use."""
    return [geometry for geometry in sweeps.geometries(kit, device, used) if geometry.family == "target"]


def gain_deck(kit: kitmod.Kit, device: Device, grid: list[Geometry], name: str) -> GainDeck:
    if not grid:
        raise GainError(f"{device.name}: no size to measure a gain at")
    instances = [(geometry, sign) for geometry in grid for sign in (1, -1)]
    if len(instances) > sweeps.MAX_INSTANCES:
        raise GainError(f"{device.name}: {len(instances)} instances, a deck holds at most {sweeps.MAX_INSTANCES}")
    sign = device.polarity

    # the conditions of the device Monte Carlo, in the plain section of its twin
    text = sim.render(
        "idvg_gain.sp", device=device.name, library=kit.model_library, section=sweeps.SECTION,
        temperature=f"{sweeps.TEMPERATURE:g}", shift=f"{SHIFT:g}", drain=f"{sign * sweeps.LINEAR_VDS:g}", body="0",
        instances=[{"width": f"{geometry.width:g}", "length": f"{geometry.length:g}",
                    "shift": f"{move * SHIFT:+g}"} for geometry, move in instances],
        stop=f"{sign * device.vdd:g}", step=f"{sign * sweeps.STEP:g}",
    )
    reads = tuple(kitmod.section_files(kit.model_library, sweeps.SECTION))
    return GainDeck(device, sim.Deck(name, text, reads, ("idvg.txt",)), instances)


# extraction

@dataclass(frozen=True)
class Gain:
    device: Device
    geometry: Geometry
    extractor: str
    vt_plus: float        # V, magnitude, delvto moved up
    vt_minus: float

    @property
    def gain(self) -> float:
        """dVT/d(delvto) in magnitudes: a positive delvto lowers the magnitude of a PMOS threshold."""
        return self.device.polarity * (self.vt_plus - self.vt_minus) / (2 * SHIFT)

    def key(self) -> tuple[str, float, float]:
        return (self.device.name, self.geometry.width, self.geometry.length)


def read_gains(job: GainDeck, result: sim.Result) -> list[Gain]:
    device = job.device
    for index, (geometry, move) in enumerate(job.instances):
        name = f"moved{index}"
        if name not in result.values:
            raise sim.SimError(f"{result.name}.sp printed no {name}", result.run_dir)
        if abs(result.values[name] - move * SHIFT) > SHIFT_TOLERANCE:
            raise GainError(f"{device.name} {geometry.label}: delvto moved by {result.values[name]:g} V, "
                            f"not {move * SHIFT:+g} V")

    table = result.tables["idvg.txt"]
    points = int(round(device.vdd / sweeps.STEP)) + 1
    if table.shape != (points, 1 + len(job.instances)):
        raise sim.SimError(f"idvg.txt has shape {table.shape}, expected {(points, 1 + len(job.instances))}",
                           result.run_dir)
    vgs = np.round(np.arange(points) * sweeps.STEP, 9)
    if not np.allclose(device.polarity * table[:, 0], vgs, atol=1e-6):
        raise sim.SimError("idvg.txt gate voltages are not the sweep", result.run_dir)

    gains = []
    for index in range(0, len(job.instances), 2):
        geometry = job.instances[index][0]
        currents = np.abs(table[:, 1 + index:3 + index]).T
        values, failures = mcrun.extract_samples(vgs, currents, geometry)
        if failures:
            failure = failures[0]
            raise GainError(f"{device.name} {geometry.label}: {failure.extractor} VT of the "
                            f"{'plus' if failure.index == 0 else 'minus'} sweep failed: {failure.reason}")
        for extractor in EXTRACTORS:
            found = Gain(device, geometry, extractor, float(values[extractor][0]), float(values[extractor][1]))
            if not (math.isfinite(found.gain) and found.gain > 0):
                raise GainError(f"{device.name} {geometry.label}: {extractor} gain {found.gain:g} is not positive")
            gains.append(found)
    return gains


@dataclass
class Outcome:
    gains: list[Gain]
    decks: int
    simulated: int
    cpu: float

    def by_extractor(self, extractor: str) -> dict[tuple[str, float, float], float]:
        return {gain.key(): gain.gain for gain in self.gains if gain.extractor == extractor}


def run_gains(kit: kitmod.Kit, names: list[str], jobs: int | None, build: Path) -> Outcome:
    with tempfile.TemporaryDirectory() as folder:
        used = sweeps.cell_sizes(kit, Path(folder))
    planned = []
    for name in names:
        if name not in sweeps.DEVICES:
            raise GainError(f"no study device {name}; known: {', '.join(sweeps.DEVICES)}")
        device = sweeps.DEVICES[name]
        planned.append(gain_deck(kit, device, sizes(kit, device, used.get(name, set())), f"gain_{device.short}"))
    results = sim.run_all([job.deck for job in planned], jobs=jobs, build=build, label="gain")
    gains = [gain for job, result in zip(planned, results) for gain in read_gains(job, result)]
    return Outcome(gains, len(results), sum(result.simulated for result in results),
                   sum(result.cpu for result in results))


# table file

def table_text(gains: list[Gain], command: str, commit: str) -> str:
    lines = [f"# generated by '{command}' at commit {commit} from its own ngspice runs; do not edit", ",".join(HEADER)]
    for gain in gains:
        lines.append(",".join([gain.device.name, f"{gain.geometry.width:g}", f"{gain.geometry.length:g}", "0",
                               gain.extractor, f"{gain.vt_plus:.6f}", f"{gain.vt_minus:.6f}", f"{gain.gain:.5f}"]))
    return "\n".join(lines) + "\n"


def compare_rows(fresh: str, committed: Path = TABLE) -> list[str]:
    return mcrun.compare_table(fresh, committed, HEADER, 5, "gain", GainError)


# step check

@dataclass(frozen=True)
class StepCheck:
    device: str
    width: float
    length: float
    samples: int
    sigma: float          # V, peak-gm sigma(VT) of these samples
    recorded: float       # V, the measured sigma(VT) that the propagation reads at this size
    gain: float
    step: float           # V, the propagation's delvto step at this size from the measured sizes
    spread: float         # V, sample sigma of the printed delvto
    slope: float          # extracted VT on delvto, magnitudes

    @property
    def same_samples(self) -> bool:
        return math.isclose(self.sigma, self.recorded, rel_tol=SAME_BOUND)

    @property
    def step_error(self) -> float:
        return self.step / self.spread - 1

    @property
    def slope_error(self) -> float:
        return self.slope / self.gain - 1

    @property
    def step_passed(self) -> bool:
        return abs(self.step_error) <= STEP_BOUND

    @property
    def slope_passed(self) -> bool:
        return abs(self.slope_error) <= SLOPE_BOUND

    @property
    def passed(self) -> bool:
        return self.same_samples and self.step_passed and self.slope_passed


def judge_step(run: mcrun.GeometryRun, transistor: sources.TransistorSigma) -> StepCheck:
    """The propagation's step at one size against the delvto that the kit drew for the samples of its sigma."""
    where = f"{run.device.name} {run.geometry.label} VSB {run.vsb:g}"
    if run.shifts is None:
        raise GainError(f"{where}: the samples' delvto was not printed")
    values = np.asarray(run.vt[sources.EXTRACTOR], dtype=float)
    shifts = np.asarray(run.shifts, dtype=float)
    if shifts.shape != values.shape:
        raise GainError(f"{where}: {shifts.size} delvto values for {values.size} samples")
    if not np.all(np.isfinite(shifts)):
        raise GainError(f"{where}: a printed delvto is not finite")
    found = np.isfinite(values)
    if found.sum() < 3:
        raise GainError(f"{where}: {int(found.sum())} samples with a peak-gm VT, at least 3 needed")
    values, shifts = values[found], shifts[found]
    if not np.ptp(shifts) > 0:
        raise GainError(f"{where}: the printed delvto does not vary")

    moved = run.device.polarity * shifts
    slope = float(np.polyfit(moved, values, 1)[0])
    return StepCheck(run.device.name, run.geometry.width, run.geometry.length, int(values.size),
                     float(np.std(values, ddof=1)), transistor.sigmas["measured"], transistor.gain,
                     transistor.step("measured"), float(np.std(shifts, ddof=1)), slope)


@dataclass
class StepRun:
    check: StepCheck
    seeds: list[int]
    decks: int
    simulated: int
    cpu: float
    gain_from: str = "this run"


def run_step_check(kit: kitmod.Kit, gains: dict[tuple[str, float, float], float],
                   measured: dict[tuple[str, float, float], float], jobs: int | None, build: Path) -> StepRun:
    """The device Monte Carlo's own decks at the step size, first batch and rest, each sample printing its delvto."""
    twin = kitmod.mismatch_twins(kit.model_library)[sweeps.SECTION]
    device = sweeps.DEVICES[mcrun.STEP_DEVICE]
    width, length = mcrun.STEP_SIZE
    geometry = Geometry("target", width, length)
    first = mcrun.batch_deck(kit, twin, device, geometry, 0.0, 0, mcrun.FIRST_BATCH, True)
    results = sim.run_all([first.deck], jobs=jobs, build=build, label="gain step")
    pairs = [(first, results[0])]
    rest = mcrun.rest_batch(kit, twin, first, results[0])
    if rest is not None:
        more = sim.run_all([rest.deck], jobs=jobs, build=build, label="gain step")
        pairs.append((rest, more[0]))
    run = mcrun.merge(pairs)

    transistor = sources.transistor_sigmas([kitmod.Transistor("step", "d", "g", "s", "b", device.name, width, length)],
                                           {}, measured, gains)[0]
    results = [result for _, result in pairs]
    return StepRun(judge_step(run, transistor), run.seeds, len(results), sum(result.simulated for result in results),
                   sum(result.cpu for result in results))
