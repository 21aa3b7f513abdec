from __future__ import annotations

import math
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import joblib
import numpy as np

from zoma import kit as kitmod
from zoma import propagation, sim
from zoma.device import mcrun, montecarlo, sweeps, variance, vt, vtable
from zoma.device.sweeps import Device, Geometry
from zoma.errors import ZomaError

DEVICES_ON_DIE = 20
FIRST_DIES = 50
STUDY_SEED = mcrun.STUDY_SEED
EXTRACTORS = vtable.EXTRACTORS
GATE_STOP = 1.8

SAMPLE_DEVICE = "sky130_fd_pr__nfet_01v8"
SAMPLE_DIES = 50


class NestedError(ZomaError, RuntimeError):
    pass


@dataclass(frozen=True)
class Slot:
    device: Device
    geometry: Geometry

    @property
    def group(self) -> str:
        return f"{'n' if self.device.polarity > 0 else 'p'}{int(round(self.device.vdd * 10))}"


def layout(kit: kitmod.Kit, names: list[str], used: dict) -> list[Slot]:
    """the smallest target and the largest square of each device"""
    slots = []
    for name in names:
        device = sweeps.DEVICES[name]
        grid = sweeps.geometries(kit, device, used.get(name, set()))
        targets = [g for g in grid if g.family == "target"]
        squares = [g for g in grid if g.family == "square"]
        if not targets or not squares:
            raise NestedError(f"{name} has no target or no square geometry")
        slots.append(Slot(device, min(targets, key=lambda g: g.area)))
        slots.append(Slot(device, max(squares, key=lambda g: g.area)))
    return slots


@dataclass
class Draw:
    name: str
    value: float
    kind: str = "param"     # func: in place of the kit's own draw


def project_draws(statistics, die: int, tag: str) -> list[Draw]:
    """one draw a statistic a die; the kit's statistics become functions, the plain ones .param lines"""
    rng = np.random.default_rng(montecarlo.seed(STUDY_SEED, f"draws {tag}", (1.0, 1.0), 0.0, die))
    draws = []
    for statistic in sorted(statistics, key=lambda item: item.name):
        kind = "func" if statistic.source == "kit" else "param"
        draws.append(Draw(statistic.name, statistic.value(rng.standard_normal()), kind))
    return draws


def die_statistics(statistics, names: list[str]) -> list:
    """the kit's live statistics and the plain ones of the devices on the die"""
    return [s for s in statistics if s.source == "kit" and s.live] + kitmod.project_draws(statistics, names)


def die_deck(kit: kitmod.Kit, section: str, slots: list[Slot], die: int, draws: list[Draw],
             printed: list[str], name: str, seed: int, draws_global: bool = True) -> sim.Deck:
    groups = {}
    for slot in slots:
        device = slot.device
        groups[slot.group] = {"name": slot.group, "gain": f"{device.polarity * device.vdd / GATE_STOP:.9g}",
                              "linear": f"{device.polarity * sweeps.LINEAR_VDS:g}"}
    instances = [{"group": slot.group, "device": slot.device.name, "width": f"{slot.geometry.width:g}",
                  "length": f"{slot.geometry.length:g}"} for slot in slots for _ in range(DEVICES_ON_DIE)]
    text = sim.render(
        "mc_die.sp", die=die, instances=instances, seed=seed, library=kit.model_library, twin=section,
        functions=[{"name": draw.name, "value": f"{draw.value:.9g}"} for draw in draws if draw.kind == "func"],
        draws=[{"name": draw.name, "value": f"{draw.value:.9g}"} for draw in draws if draw.kind == "param"],
        temperature=f"{sweeps.TEMPERATURE:g}", groups=list(groups.values()), printed=printed,
        draws_global=draws_global,
        stop=f"{GATE_STOP:g}", step=f"{sweeps.STEP:g}",
    )
    reads = tuple(kitmod.section_files(kit.model_library, section))
    return sim.Deck(name, text, reads, ("idvg.txt", "idvdd.txt"))


@dataclass
class Die:
    index: int
    vt: dict[str, np.ndarray]          # extractor -> (slot, device on die)
    current: np.ndarray                # (slot, device on die, supply point), magnitudes
    printed: dict[str, float]
    failures: list[tuple[int, int, str, str]] = field(default_factory=list)


def supply_axis(slot: Slot) -> np.ndarray:
    points = int(round(GATE_STOP / sweeps.STEP)) + 1
    return np.arange(points) * sweeps.STEP * slot.device.vdd / GATE_STOP


def read_die(index: int, slots: list[Slot], result: sim.Result, printed: list[str]) -> Die:
    points = int(round(GATE_STOP / sweeps.STEP)) + 1
    count = len(slots) * DEVICES_ON_DIE
    tables = {}
    for output in ("idvg.txt", "idvdd.txt"):
        table = result.tables[output]
        if table.shape != (points, 1 + count):
            raise sim.SimError(f"{output} has shape {table.shape}, expected {(points, 1 + count)}", result.run_dir)
        tables[output] = np.abs(table[:, 1:]).T.reshape(len(slots), DEVICES_ON_DIE, points)
    missing = [name for name in printed if name not in result.values]
    if missing:
        raise sim.SimError(f"{result.name}.sp printed no {missing[0]}", result.run_dir)

    values = {name: np.full((len(slots), DEVICES_ON_DIE), np.nan) for name in EXTRACTORS}
    failures = []
    for s, slot in enumerate(slots):
        vgs = supply_axis(slot)
        found, lost = mcrun.extract_samples(vgs, tables["idvg.txt"][s], slot.geometry)
        for name in EXTRACTORS:
            values[name][s] = found[name]
        failures += [(s, failure.index, failure.extractor, failure.reason) for failure in lost]
    return Die(index, values, tables["idvdd.txt"], {name: result.values[name] for name in printed}, failures)


def check_statistics(die: Die, statistics, draws: list[Draw]) -> None:
    """live statistics off nominal, each at the die's own draw as printed (12 digits of 9 written)"""
    drawn = {draw.name: draw.value for draw in draws if draw.kind == "func"}
    for statistic in statistics:
        if statistic.source != "kit" or statistic.name not in die.printed:
            continue
        printed = die.printed[statistic.name]
        if statistic.live and printed == statistic.nominal:
            raise NestedError(f"die {die.index}: the kit left {statistic.name} at its nominal {statistic.nominal:g}")
        if statistic.live and statistic.name not in drawn:
            raise NestedError(f"die {die.index}: {statistic.name} is live but the die holds no draw of it")
        if statistic.name in drawn and not math.isclose(printed, drawn[statistic.name], rel_tol=1e-8, abs_tol=0.0):
            raise NestedError(f"die {die.index}: {statistic.name} printed {printed:.12g}, "
                              f"not the die's draw {drawn[statistic.name]:.12g}")


@dataclass
class Nested:
    slots: list[Slot]
    dies: list[Die]
    statistics: tuple
    draws: dict[int, list[Draw]]
    nominal: np.ndarray
    decks: int = 0
    simulated: int = 0

    def vt(self, slot: int, extractor: str) -> np.ndarray:
        return np.array([die.vt[extractor][slot] for die in self.dies])

    def current(self, slot: int) -> np.ndarray:
        return np.array([die.current[slot] for die in self.dies])


def run_nested(kit: kitmod.Kit, names: list[str], dies: int | None, jobs: int | None, build: Path) -> Nested:
    section = sweeps.SECTION
    twin = kitmod.mismatch_twins(kit.model_library)[section]
    with tempfile.TemporaryDirectory() as folder:
        used = sweeps.cell_sizes(kit, Path(folder))
    slots = layout(kit, names, used)
    if names == [SAMPLE_DEVICE] and dies is not None:
        slots = slots[:1]

    statistics = kitmod.global_statistics(kit, section)
    drawn = die_statistics(statistics, names)
    printed = sorted(statistic.name for statistic in statistics if statistic.source == "kit")
    tag = "sample" if dies is not None else "study"

    def deck(index: int) -> tuple[sim.Deck, list[Draw]]:
        draws = project_draws(drawn, index, tag)
        seed = montecarlo.seed(STUDY_SEED, f"die {tag}", (1.0, 1.0), 0.0, index)
        return die_deck(kit, twin, slots, index, draws, printed, f"die_{tag}_{index}", seed), draws

    # nominal die: the plain section, every device at its drawn size
    nominal_deck = die_deck(kit, section, slots, -1, [], [], f"die_{tag}_nominal", 1, draws_global=False)
    pool = joblib.Parallel(n_jobs=jobs or os.cpu_count(), backend="loky")

    def run(indices: list[int], extra: tuple = ()) -> tuple[list, list[Die], list[sim.Result]]:
        """die decks of indices, and any extra decks in the same pool; each die read once"""
        made = [(index, *deck(index)) for index in indices]
        results = sim.run_all([*extra, *(item[1] for item in made)], jobs=jobs, build=build, label="variance")
        dies_run = [(index, draws, result) for (index, _, draws), result in zip(made, results[len(extra):])]
        read = pool(joblib.delayed(read_die)(index, slots, result, printed) for index, _, result in dies_run)
        return dies_run, read, results[:len(extra)]

    first, early, (nominal_result,) = run(list(range(FIRST_DIES if dies is None else dies)), (nominal_deck,))
    nominal = read_die(-1, slots, nominal_result, [])
    count = len(first)
    if dies is None:
        # dies from the spread of the die means of the constant-current VT, the widest slot deciding
        spread = max(float(np.std(np.nanmean(np.array([die.vt["constant_current"][s] for die in early]), axis=1),
                                  ddof=1)) for s in range(len(slots)))
        count = montecarlo.replicates(spread)
    rest, late, _ = run(list(range(len(first), count))) if count > len(first) else ([], [], [])

    runs = first + rest
    read = early + late
    draws = {index: made for index, made, _ in runs}
    for die in read:
        check_statistics(die, statistics, draws[die.index])
    simulated = sum(result.simulated for _, _, result in runs) + nominal_result.simulated
    return Nested(slots, read, statistics, draws, nominal.current[:, 0],
                  len(runs) + 1, simulated)


# components


@dataclass
class SlotComponents:
    slot: Slot
    extractor: str
    components: variance.Components
    pairs: variance.PairLocal
    mismatch: tuple[float, int]


def mismatch_sigmas(path: Path) -> dict[tuple, tuple[float, int]]:
    """per-geometry sigma and count at VSB 0 from reports/mismatch_geometries.csv"""
    rows = mcrun.read_geometry_rows(path)
    found = {}
    for fields in (line.split(",") for line in rows.values()):
        if fields[1] == "0":
            found[(fields[0], fields[2], float(fields[3]), float(fields[4]))] = (float(fields[7]), int(fields[5]))
    return found


def analyse(run: Nested, mismatch: dict) -> tuple[list[SlotComponents], variance.FamilyGate]:
    results = []
    ratios = []
    for s, slot in enumerate(run.slots):
        for extractor in EXTRACTORS:
            values = run.vt(s, extractor)
            parts = variance.components(values)
            pairs = variance.pair_local(values)
            key = (slot.device.name, extractor, slot.geometry.width, slot.geometry.length)
            reference = mismatch.get(key)
            if reference is None:
                raise NestedError(f"no mismatch-run sigma for {slot.device.short} {slot.geometry.label} {extractor} "
                                  "at VSB 0 in reports/mismatch_geometries.csv")
            results.append(SlotComponents(slot, extractor, parts, pairs, reference))

            label = f"{slot.device.short} {slot.geometry.label} {extractor}"
            ratios.append(variance.Ratio(f"pairs/local {label}", pairs.sigma / parts.sigma_local,
                                         dof=(pairs.pairs, parts.df_within)))
            ratios.append(variance.Ratio(f"local/mismatch {label}", parts.sigma_local / reference[0],
                                         dof=(parts.df_within, reference[1] - 1)))
    return results, variance.family_gate(ratios)


@dataclass
class AlphaPower:
    slot: Slot
    alpha: float
    beta: float
    vt: float
    propagation: propagation.Propagation
    monte_carlo: tuple[float, ...]
    vdd: tuple[float, ...]
    die: propagation.Propagation        # die means: the global draws alone move beta on their own


def alpha_power(run: Nested, supplies: int = 8) -> list[AlphaPower]:
    found = []
    for s, slot in enumerate(run.slots):
        if slot.geometry.family != "target":
            continue
        supply = supply_axis(slot)
        nominal = run.nominal[s]
        start = vtable_start(supply, nominal, slot)
        window = supply >= start
        alpha, beta, vt_nominal = propagation.fit_alpha_power(supply[window], nominal[window])
        currents = run.current(s).reshape(-1, supply.size)
        betas, vts = [], []
        for current in currents:
            fitted = propagation.fit_beta_vt(supply[window], current[window], alpha)
            betas.append(fitted[0])
            vts.append(fitted[1])
        vdds = tuple(float(value) for value in np.linspace(start, slot.device.vdd, supplies))
        spread = propagation.propagate(np.array(betas), np.array(vts), alpha, vdds)
        means = [np.array(values).reshape(len(run.dies), DEVICES_ON_DIE).mean(axis=1) for values in (betas, vts)]
        die = propagation.propagate(*means, alpha, vdds)
        indices = [int(np.argmin(np.abs(supply - value))) for value in vdds]
        monte_carlo = tuple(float(np.std(currents[:, i], ddof=1) / np.mean(currents[:, i])) for i in indices)
        found.append(AlphaPower(slot, alpha, beta, vt_nominal, spread, monte_carlo,
                                tuple(float(supply[i]) for i in indices), die))
    return found


def vtable_start(supply: np.ndarray, current: np.ndarray, slot: Slot) -> float:
    """VT + 0.2 V from the constant-current VT of the nominal supply sweep"""
    threshold = vt.constant_current(supply, current, slot.geometry.width, slot.geometry.length, vtable.ICRIT)
    return threshold + 0.2


# files

VARIANCE_HEADER = ["device", "W_um", "L_um", "extractor", "sigma_global_V", "global_low_V", "global_high_V",
                   "sigma_local_V", "local_low_V", "local_high_V", "sigma_total_V", "total_low_V", "total_high_V",
                   "D", "M"]


def variance_text(results: list[SlotComponents], command: str, commit: str) -> str:
    lines = [f"# generated by '{command}' at commit {commit} from its own ngspice runs; do not edit",
             ",".join(VARIANCE_HEADER)]
    for result in results:
        parts = result.components
        g = result.slot.geometry
        numbers = [parts.sigma_global, parts.global_low, parts.global_high, parts.sigma_local, parts.local_low,
                   parts.local_high, parts.sigma_total, parts.total_low, parts.total_high]
        lines.append(",".join([result.slot.device.name, f"{g.width:g}", f"{g.length:g}", result.extractor]
                              + [f"{value:.6e}" for value in numbers] + [str(parts.dies), f"{parts.per_die:g}"]))
    return "\n".join(lines) + "\n"


def compare_text(fresh: str, committed: Path) -> list[str]:
    """rows that differ from the committed sample table, to the last printed digit"""
    return mcrun.compare_table(fresh, committed, VARIANCE_HEADER, 4, "variance", NestedError)
