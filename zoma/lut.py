from __future__ import annotations

import math
import subprocess
from dataclasses import dataclass, field
from typing import NamedTuple
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import lookup, sim, sweeps
from zoma.errors import ZomaError
from zoma.sweeps import Device


# the five study devices; special_nfet_01v8 is measured at its bins only
DEVICES = {name: device for name, device in sweeps.DEVICES.items() if name != "sky130_fd_pr__special_nfet_01v8"}

SECTION = "tt"
TEMPERATURE = 25.0
WIDTH = 5.0
VSB = (0.0, 0.5)
VGS_STEP = 0.025

# VDS steps of 3.125, 6.25, 12.5, 25 and 50 mV up to 12.5 mV, 50 mV, 0.1 V, 0.4 V and VDD: below a
# few kT/q every quantity bends on the scale of kT/q, and a uniform 50 mV grid missed ID, GDS and
# the capacitances by 10 to 190% there, while 25 mV steps still missed CGS and CGD by 3 to 6%
VDS_SEGMENTS = ((0.0125, 0.003125), (0.05, 0.00625), (0.1, 0.0125), (0.4, 0.025), (None, 0.05))

# L grid inside each bin: steps of a 24-step geometric ladder, dense at the lower edge where
# the short-channel terms move fastest; the top point sits just under the exclusive upper edge, by a
# margin that ngspice's own edge tolerance (about 1e-7 relative) cannot swallow
LADDER_STEPS = (0, 1, 2, 3, 5, 7, 10, 14, 19, 24)
LADDER_DIVISIONS = 24
EDGE_GAP = 1e-5

INSTANCES_PER_DECK = 20

NOISE_START = 1.0
NOISE_STOP = 1e11
FLICKER_LIMIT = 1.0
RESOLUTION = 1e-6

OP_PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
QUANTITIES = lookup.QUANTITIES

BOLTZMANN = 1.380649e-23


class LutError(ZomaError, RuntimeError):
    pass


# grids

def length_grid(edges: list[float]) -> tuple[np.ndarray, np.ndarray]:
    lengths = []
    bins = []
    for lower, upper in zip(edges[:-1], edges[1:]):
        top = upper * (1 - EDGE_GAP)
        ratio = top / lower
        for step in LADDER_STEPS:
            lengths.append(round(lower * ratio ** (step / LADDER_DIVISIONS), 6))
        bins.append((lower, upper))
    lengths = np.array(lengths)
    if np.any(np.diff(lengths) <= 0):
        raise LutError(f"L grid is not increasing: {lengths}")
    return lengths, np.array(bins)


def voltage_axis(vdd: float, step: float) -> np.ndarray:
    count = int(round(vdd / step)) + 1
    if not math.isclose((count - 1) * step, vdd, rel_tol=1e-9):
        raise LutError(f"{vdd} V is not a whole number of {step} V steps")
    return np.round(np.arange(count) * step, 9)


def drain_segments(vdd: float, segments=VDS_SEGMENTS) -> list[tuple[float, float, float]]:
    """(first, last, step) of each uniform run of the VDS axis; runs after the first start one step in"""
    runs = []
    start = 0.0
    for stop, step in segments:
        stop = vdd if stop is None or stop > vdd else stop
        count = int(round((stop - start) / step))
        if count < 1 or not math.isclose(start + count * step, stop, rel_tol=1e-9, abs_tol=1e-12):
            raise LutError(f"{start:g} to {stop:g} V is not a whole number of {step:g} V steps")
        first = start if not runs else start + step
        runs.append((round(first, 9), round(stop, 9), step))
        start = stop
        if stop >= vdd:
            return runs
    raise LutError(f"the VDS steps end at {start:g} V, short of {vdd:g} V")


def drain_axis(vdd: float, segments=VDS_SEGMENTS) -> np.ndarray:
    values = []
    for first, last, step in drain_segments(vdd, segments):
        values += list(first + step * np.arange(int(round((last - first) / step)) + 1))
    return np.round(np.array(values), 9)


@dataclass
class Grid:
    device: Device
    lengths: np.ndarray
    bins: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    vsb: tuple[float, ...]
    sample: bool = False


def device_grid(kit: kitmod.Kit, device: Device, sample: bool = False, vsb: tuple[float, ...] = VSB) -> Grid:
    bins = kitmod.read_bins(kit, device.name, SECTION)
    lengths, lbins = length_grid(kitmod.length_edges(bins, WIDTH))
    for length in lengths:
        kitmod.check_size(device.name, bins, WIDTH, float(length))

    if sample:
        # first three intervals and the last, with the points a cubic stencil needs
        last_bin = lbins[-1]
        in_last = lengths[(lengths >= last_bin[0]) & (lengths < last_bin[1])]
        keep = np.concatenate([lengths[:4], in_last[-4:]])
        lengths = np.unique(keep)
        lbins = np.array([b for b in lbins if np.any((lengths >= b[0]) & (lengths < b[1]))])
    return Grid(device, lengths, lbins, voltage_axis(device.vdd, VGS_STEP), drain_axis(device.vdd),
                tuple(vsb), sample)


# decks

def _op_vectors(device: Device, count: int) -> str:
    return " ".join(f"@m.x{k}.m{device.name}[{name}]" for k in range(count) for name in OP_PARAMETERS)


def _noise_vectors(device: Device, count: int) -> str:
    return " ".join(f"onoise.m.x{k}.m{device.name} onoise.m.x{k}.m{device.name}.1overf" for k in range(count))


def _body_voltage(device: Device, vsb: float) -> str:
    # reverse bias relative to the grounded source
    return f"{-device.polarity * vsb + 0.0:g}"


@dataclass
class SweepDeck:
    deck: sim.Deck
    instances: list[tuple[float, int]]


def _render(kit: kitmod.Kit, device: Device, instances: list[tuple[float, int]], vsb: tuple[float, ...],
            **mode) -> str:
    return sim.render(
        "lut_sweep.sp",
        device=device.name, width=f"{WIDTH:g}", library=kit.model_library, section=SECTION,
        temperature=f"{TEMPERATURE:g}",
        bodies=[_body_voltage(device, value) for value in vsb],
        instances=[{"body": body, "length": f"{length:.6f}"} for length, body in instances],
        op_vectors=_op_vectors(device, len(instances)),
        noise_vectors=_noise_vectors(device, len(instances)),
        noise_start=f"{NOISE_START:g}", noise_stop=f"{NOISE_STOP:g}",
        **mode,
    )


def sweep_decks(kit: kitmod.Kit, grid: Grid) -> list[SweepDeck]:
    device = grid.device
    instances = [(float(length), body) for body in range(len(grid.vsb)) for length in grid.lengths]
    reads = tuple(kitmod.section_files(kit.model_library, SECTION))
    sign = device.polarity
    decks = []
    segments = [{"first": f"{sign * first + 0.0:.9g}", "last": f"{sign * last:.9g}", "step": f"{sign * step:.9g}",
                 "count": int(round((last - first) / step)) + 1}
                for first, last, step in drain_segments(device.vdd)]
    for start in range(0, len(instances), INSTANCES_PER_DECK):
        chunk = instances[start:start + INSTANCES_PER_DECK]
        text = _render(
            kit, device, chunk, grid.vsb, points=None, segments=segments,
            vgs_count=len(grid.vgs), vgs_step=f"{sign * VGS_STEP:g}", vgs_stop=f"{sign * grid.vgs[-1]:g}",
        )
        name = f"lut{'_sample' if grid.sample else ''}_{device.short}_{start // INSTANCES_PER_DECK}"
        decks.append(SweepDeck(sim.Deck(name, text, reads, ("noise.txt", "dc.txt")), chunk))
    return decks


def point_deck(kit: kitmod.Kit, device: Device, instances: list[tuple[float, int]], vsb: tuple[float, ...],
               biases: list[Bias], name: str) -> SweepDeck:
    sign = device.polarity
    points = [{"vg": f"{sign * vgs:.9g}", "vd": f"{sign * vds:.9g}"} for vgs, vds, *_ in biases]
    text = _render(kit, device, instances, vsb, points=points)
    reads = tuple(kitmod.section_files(kit.model_library, SECTION))
    return SweepDeck(sim.Deck(name, text, reads, ("op.txt", "noise.txt")), instances)


# results

def noise_frequencies() -> np.ndarray:
    decades = int(round(math.log10(NOISE_STOP / NOISE_START)))
    return NOISE_START * 10.0 ** np.arange(decades + 1)


@dataclass
class Noise:
    sth: np.ndarray
    sfl: np.ndarray
    frequency: np.ndarray
    reason: np.ndarray


def split_noise(frequency: np.ndarray, total: np.ndarray, flicker: np.ndarray) -> Noise:
    """total and flicker generator (..., frequency) in A^2/Hz; frequency[0] must be 1 Hz"""
    frequency = np.asarray(frequency, dtype=float)
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if total.shape != flicker.shape or total.shape[-1] != frequency.size:
        raise LutError(f"noise arrays disagree: {total.shape}, {flicker.shape}, {frequency.size} frequencies")
    if frequency.size < 2 or frequency[0] != 1.0 or np.any(np.diff(frequency) <= 0):
        raise LutError(f"noise frequencies must start at 1 Hz and rise: {frequency}")

    # lowest frequency above 1 Hz where the flicker generator is no larger than the rest, so that
    # taking it off costs no digits; higher up, body-resistance noise couples in through the junctions
    with np.errstate(invalid="ignore"):
        rest = total[..., 1:] - flicker[..., 1:]
        quiet = np.isfinite(rest) & (flicker[..., 1:] <= FLICKER_LIMIT * np.abs(rest))
    found = quiet.any(axis=-1)
    first = np.argmax(quiet, axis=-1)

    sth = np.take_along_axis(rest, first[..., None], axis=-1)[..., 0]
    chosen = frequency[1:][first]
    sfl = total[..., 0] - sth

    # a difference inside the printed digits is a zero, not a negative flicker noise
    with np.errstate(invalid="ignore"):
        sfl = np.where((sfl < 0) & (sfl >= -RESOLUTION * np.abs(total[..., 0])), 0.0, sfl)

    reason = np.full(total.shape[:-1], "", dtype=object)
    reason[~found] = f"flicker above the thermal noise at every frequency up to {frequency[-1]:g} Hz"
    bad_thermal = found & ~(np.isfinite(sth) & (sth > 0))
    reason[bad_thermal] = "thermal noise negative or NaN"
    bad_flicker = found & ~bad_thermal & ~(np.isfinite(sfl) & (sfl >= 0))
    reason[bad_flicker] = "flicker difference negative or NaN"

    sth = np.where(reason == "", sth, np.nan)
    sfl = np.where(reason == "", sfl, np.nan)
    chosen = np.where(found, chosen, np.nan)
    return Noise(sth, sfl, chosen, reason)


def quantities(params: np.ndarray) -> dict[str, np.ndarray]:
    """params (..., len(OP_PARAMETERS)) from the operating point, in the device's own signs"""
    value = {name: params[..., k] for k, name in enumerate(OP_PARAMETERS)}
    return {
        "ID": np.abs(value["id"]),
        "GM": np.abs(value["gm"]),
        "GDS": np.abs(value["gds"]),
        "GMB": np.abs(value["gmbs"]),
        # intrinsic terms from the operating point plus the overlap terms
        "CGG": value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"],
        "CGS": -value["cgs"] + value["cgso"],
        "CGD": -value["cgd"] + value["cgdo"],
    }


def _columns(table: np.ndarray, width: int, what: str, run_dir: Path) -> np.ndarray:
    if table.shape[1] != width:
        raise sim.SimError(f"{what} has {table.shape[1]} columns, expected {width}", run_dir)
    return table


def read_sweep(grid: Grid, sweep: SweepDeck, result: sim.Result) -> tuple[dict[str, np.ndarray], Noise]:
    """arrays (instance, VGS, VDS)"""
    count = len(sweep.instances)
    nvgs, nvds = len(grid.vgs), len(grid.vds)
    sign = grid.device.polarity

    # gate voltage, drain voltage, then the operating point of every instance
    dc = _columns(result.tables["dc.txt"], 2 + count * len(OP_PARAMETERS), "dc.txt", result.run_dir)
    if dc.shape[0] != nvgs * nvds:
        raise sim.SimError(f"dc.txt has {dc.shape[0]} rows, expected {nvgs * nvds}", result.run_dir)
    swept = dc[:, 0].reshape(nvds, nvgs)
    if not np.allclose(swept, sign * grid.vgs[None, :], atol=1e-6):
        raise sim.SimError("dc.txt gate voltages are not the VGS axis", result.run_dir)
    drains = dc[:, 1].reshape(nvds, nvgs)
    if not np.allclose(drains, sign * grid.vds[:, None], atol=1e-6):
        raise sim.SimError("dc.txt drain voltages are not the VDS axis", result.run_dir)
    params = dc[:, 2:].reshape(nvds, nvgs, count, len(OP_PARAMETERS)).transpose(2, 1, 0, 3)

    frequency = noise_frequencies()
    noise = _columns(result.tables["noise.txt"], 1 + 2 * count, "noise.txt", result.run_dir)
    if noise.shape[0] != nvgs * nvds * frequency.size:
        raise sim.SimError(f"noise.txt has {noise.shape[0]} rows, expected {nvgs * nvds * frequency.size}",
                           result.run_dir)
    noise = noise.reshape(nvds, nvgs, frequency.size, 1 + 2 * count)
    if not np.allclose(noise[..., 0], frequency, rtol=1e-6):
        raise sim.SimError("noise.txt frequencies are not the expected decades", result.run_dir)
    total = noise[..., 1::2].transpose(3, 1, 0, 2)
    flicker = noise[..., 2::2].transpose(3, 1, 0, 2)
    return quantities(params), split_noise(frequency, total, flicker)


def read_points(sweep: SweepDeck, result: sim.Result, count_points: int) -> tuple[dict[str, np.ndarray], Noise]:
    """arrays (instance, point)"""
    count = len(sweep.instances)
    op = _columns(result.tables["op.txt"], 1 + count * len(OP_PARAMETERS), "op.txt", result.run_dir)
    if op.shape[0] != count_points:
        raise sim.SimError(f"op.txt has {op.shape[0]} rows, expected {count_points}", result.run_dir)
    params = op[:, 1:].reshape(count_points, count, len(OP_PARAMETERS)).transpose(1, 0, 2)

    frequency = noise_frequencies()
    noise = _columns(result.tables["noise.txt"], 1 + 2 * count, "noise.txt", result.run_dir)
    if noise.shape[0] != count_points * frequency.size:
        raise sim.SimError(f"noise.txt has {noise.shape[0]} rows, expected {count_points * frequency.size}",
                           result.run_dir)
    noise = noise.reshape(count_points, frequency.size, 1 + 2 * count)
    if not np.allclose(noise[..., 0], frequency, rtol=1e-6):
        raise sim.SimError("noise.txt frequencies are not the expected decades", result.run_dir)
    total = noise[..., 1::2].transpose(2, 0, 1)
    flicker = noise[..., 2::2].transpose(2, 0, 1)
    return quantities(params), split_noise(frequency, total, flicker)


# table build

@dataclass
class Unwritten:
    length: float
    vgs: float
    vds: float
    vsb: float
    current: float
    reason: str


@dataclass
class Build:
    grid: Grid
    path: Path
    decks: int
    simulated: int
    points_per_load: int
    unwritten: list[Unwritten] = field(default_factory=list)
    frequencies: np.ndarray = field(default_factory=lambda: np.zeros(0))


def commit() -> str:
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=Path(__file__).parent)
    except FileNotFoundError:
        return "unknown"
    # the generated reports and Liberty files change during a study run and do not make the code dirty
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports",
                            ":(exclude)lib"], capture_output=True, text=True, cwd=Path(__file__).parent.parent).stdout.strip()
    commit = done.stdout.strip() if done.returncode == 0 else "unknown"
    return commit + ("+changes" if dirty else "")


def build_table(kit: kitmod.Kit, grid: Grid, results: list[tuple[SweepDeck, sim.Result]], path: Path,
                command: str) -> Build:
    shape = (len(grid.lengths), len(grid.vgs), len(grid.vds), len(grid.vsb))
    arrays = {name: np.full(shape, np.nan) for name in QUANTITIES}
    chosen = np.full(shape, np.nan)
    reasons = np.full(shape, "", dtype=object)
    filled = np.zeros(shape, dtype=bool)

    index = {float(length): k for k, length in enumerate(grid.lengths)}
    for sweep, result in results:
        values, noise = read_sweep(grid, sweep, result)
        for k, (length, body) in enumerate(sweep.instances):
            where = (index[length], slice(None), slice(None), body)
            for name, array in values.items():
                arrays[name][where] = array[k]
            arrays["STH"][where] = noise.sth[k]
            arrays["SFL"][where] = noise.sfl[k]
            chosen[where] = noise.frequency[k]
            reasons[where] = noise.reason[k]
            filled[where] = True

    if not filled.all():
        raise LutError(f"{grid.device.name}: {int((~filled).sum())} table points were not simulated")
    for name in QUANTITIES[:7]:
        if not np.isfinite(arrays[name]).all():
            raise LutError(f"{grid.device.name}: {name} holds a non-finite value")

    unwritten = [Unwritten(float(grid.lengths[i]), float(grid.vgs[j]), float(grid.vds[m]), float(grid.vsb[n]),
                           float(arrays["ID"][i, j, m, n]), str(reasons[i, j, m, n]))
                 for i, j, m, n in zip(*np.nonzero(reasons != ""))]

    info = (f"{grid.device.name} at W {WIDTH:g} um, kit section {SECTION}, {TEMPERATURE:g} C, "
            f"ngspice operating point and .noise; PMOS values are magnitudes; "
            f"made by '{command}' at commit {commit()}")
    axes = {"L": grid.lengths, "W": WIDTH, "VGS": grid.vgs, "VDS": grid.vds, "VSB": np.array(grid.vsb),
            "LBINS": grid.bins}
    path.parent.mkdir(parents=True, exist_ok=True)
    lookup.write_table(path, {**axes, **arrays}, {"INFO": info, "CORNER": SECTION, "TEMP": TEMPERATURE})
    simulated = sum(result.simulated for _, result in results)
    per_load = max(len(sweep.instances) for sweep, _ in results) * len(grid.vgs) * len(grid.vds)
    return Build(grid, path, len(results), simulated, per_load, unwritten, chosen)


# accuracy gate

GATE_BOUND = 0.02
ID_FLOOR = 1e-10

# regions by gm/ID over the device's own weak-inversion plateau: inversion coefficients of
# 0.1 and 10 in the EKV interpolation give 0.92 and 0.27 of the plateau
WEAK_SHARE = 0.9
STRONG_SHARE = 0.27

# weak, moderate and strong inversion at L near 1 um, then the last VGS interval; all between grid points
GATE_VGS = {
    "sky130_fd_pr__nfet_01v8": (0.4375, 0.6125, 1.0125, 1.7875),
    "sky130_fd_pr__pfet_01v8": (0.8875, 1.0625, 1.4625, 1.7875),
    "sky130_fd_pr__nfet_01v8_lvt": (0.3375, 0.5125, 0.9125, 1.7875),
    "sky130_fd_pr__pfet_01v8_hvt": (0.9625, 1.1375, 1.5375, 1.7875),
    "sky130_fd_pr__nfet_g5v0d10v5": (0.6625, 0.8375, 2.0125, 4.9875),
}


def gate_lengths(grid: Grid) -> np.ndarray:
    """geometric midpoints: the first three intervals, one interval in every inner bin, the last two"""
    picks = []
    for number, (lower, upper) in enumerate(grid.bins):
        points = grid.lengths[(grid.lengths >= lower) & (grid.lengths < upper)]
        intervals = len(points) - 1
        if intervals < 1:
            continue
        if number == 0:
            chosen = range(min(3, intervals))
        elif number == len(grid.bins) - 1:
            chosen = sorted({intervals // 2, intervals - 1})
        else:
            chosen = [(3 * number) % intervals]
        picks += [math.sqrt(points[i] * points[i + 1]) for i in chosen]
    if grid.sample:
        picks = [length for length in picks if length < grid.lengths[3] or length > grid.lengths[-2]]
    return np.round(np.array(sorted(picks)), 6)


# peak-gm VT at 5/5 um and VSB 0 (reports/vt_table.csv), for placing the knee points in VDS
GATE_VT = {
    "sky130_fd_pr__nfet_01v8": 0.555,
    "sky130_fd_pr__pfet_01v8": 1.044,
    "sky130_fd_pr__nfet_01v8_lvt": 0.452,
    "sky130_fd_pr__pfet_01v8_hvt": 1.100,
    "sky130_fd_pr__nfet_g5v0d10v5": 0.819,
}
KNEE = (0.5, 1.0, 1.5)
KNEE_FLOOR = 0.1

# written cases at the VDS knee, on the L grid: the design review's probe, whose VDS the present
# grid holds, and the same point in the middle of the next VDS interval; (L, VGS, VDS, VSB)
KNEE_CASES = {
    "sky130_fd_pr__pfet_01v8_hvt": ((1.334834, 1.1375, 0.125, 0.0), (1.334834, 1.1375, 0.1375, 0.0)),
}


class Bias(NamedTuple):
    vgs: float
    vds: float
    span: str


def _middle(axis: np.ndarray, value: float) -> float:
    """middle of the grid interval that holds value"""
    k = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    return round(float(axis[k] + axis[k + 1]) / 2, 9)


def gate_biases(grid: Grid) -> list[Bias]:
    """every gate VGS at the middle of the first, the VDD/2 and the last VDS interval, and of the intervals
    holding 0.5, 1 and 1.5 times VGS - VT, or times 0.1 V where VGS - VT is less"""
    vdd = grid.device.vdd
    biases = []
    for vgs in GATE_VGS[grid.device.name]:
        drains = {_middle(grid.vds, 0.0): "first", _middle(grid.vds, vdd / 2): "middle",
                  _middle(grid.vds, vdd): "last"}
        overdrive = max(vgs - GATE_VT[grid.device.name], KNEE_FLOOR)
        for factor in KNEE:
            if factor * overdrive < grid.vds[-1]:
                drains.setdefault(_middle(grid.vds, factor * overdrive), "knee")
        biases += [Bias(vgs, vds, span) for vds, span in sorted(drains.items())]
    return biases


def _covered(grid: Grid, length: float) -> bool:
    """length lies between two grid points of its own model bin"""
    for lower, upper in grid.bins:
        if lower <= length < upper:
            points = grid.lengths[(grid.lengths >= lower) & (grid.lengths < upper)]
            return points.size > 1 and points[0] <= length <= points[-1]
    return False


def knee_cases(grid: Grid) -> list[tuple[float, float, float, float]]:
    return [case for case in KNEE_CASES.get(grid.device.name, ()) if case[3] in grid.vsb and _covered(grid, case[0])]


def gate_deck(kit: kitmod.Kit, grid: Grid) -> tuple[SweepDeck, list[Bias], list[tuple[int, int]]]:
    """the deck, its biases and the (instance, bias) pairs that the gate reads: every off-grid length at
    every off-grid bias, and each knee case's instance at its own bias"""
    lengths = gate_lengths(grid)
    instances = [(float(length), body) for body in range(len(grid.vsb)) for length in lengths]
    biases = gate_biases(grid)
    pairs = [(k, p) for k in range(len(instances)) for p in range(len(biases))]
    for length, vgs, vds, vsb in knee_cases(grid):
        pairs.append((len(instances), len(biases)))
        instances.append((length, grid.vsb.index(vsb)))
        biases.append(Bias(vgs, vds, "case"))
    name = f"lut{'_sample' if grid.sample else ''}_gate_{grid.device.short}"
    return point_deck(kit, grid.device, instances, grid.vsb, biases, name), biases, pairs


@dataclass
class GatePoint:
    device: str
    length: float
    vgs: float
    vds: float
    vsb: float
    quantity: str
    direct: float
    table: float
    error: float
    gm_id: float
    plateau: float
    note: str = ""
    span: str = ""
    pygmid: float = float("nan")

    @property
    def in_domain(self) -> bool:
        return not self.note.startswith("outside")

    @property
    def passed(self) -> bool:
        return self.in_domain and self.error <= GATE_BOUND

    @property
    def region(self) -> str:
        share = self.gm_id / self.plateau
        if share >= WEAK_SHARE:
            return "weak"
        if share > STRONG_SHARE:
            return "moderate"
        return "strong"


def plateau(table: lookup.Table, length: float, vds: float, vsb: float) -> float:
    """largest gm/ID over VGS at the nearest grid L and VDS, above the current floor"""
    i = int(np.argmin(np.abs(np.log(table["L"] / length))))
    m = int(np.argmin(np.abs(table["VDS"] - vds)))
    n = int(np.argmin(np.abs(table["VSB"] - vsb)))
    current = table["ID"][i, :, m, n]
    above = current >= ID_FLOOR * table.width
    if not above.any():
        return float("nan")
    return float(np.max(table["GM"][i, above, m, n] / current[above]))


def gate(grid: Grid, table: lookup.Table, sweep: SweepDeck, biases: list[Bias], result: sim.Result,
         pairs: list[tuple[int, int]]) -> list[GatePoint]:
    values, noise = read_points(sweep, result, len(biases))
    values["STH"], values["SFL"] = noise.sth, noise.sfl
    points = []
    for k, p in pairs:
        length, body = sweep.instances[k]
        vgs, vds, span = biases[p]
        vsb = grid.vsb[body]
        top = plateau(table, length, vds, vsb)
        current = values["ID"][k, p]
        gm_id = values["GM"][k, p] / current if current > 0 else float("nan")
        for name in QUANTITIES:
            direct = float(values[name][k, p])
            note = ""
            if current < ID_FLOOR * WIDTH:
                note = f"outside: ID {current:.3g} A under the floor"
            elif name in ("STH", "SFL") and noise.reason[k, p]:
                note = f"outside: direct run {noise.reason[k, p]}"
            try:
                interpolated = float(table(name, length, vgs, vds, vsb))
            except lookup.TableError as err:
                interpolated = float("nan")
                note = note or f"table refused: {err}"
            if math.isfinite(interpolated) and direct != 0:
                error = abs(interpolated / direct - 1)
            else:
                error = float("inf")
            points.append(GatePoint(grid.device.name, length, vgs, vds, vsb, name, direct, interpolated,
                                    error, gm_id, top, note, span))
    return points


def gate_misses(points: list[GatePoint]) -> list[GatePoint]:
    return [point for point in points if point.in_domain and not point.passed]


# second simulations and the hand check

CHECK_LENGTH = 4.0
CHECK_STEP = 0.005
CHECK_FREQUENCY = 1e6
CHECK_LOAD = 1000.0
CHECK_BOUND = 0.10
THERMAL_BOUND = 0.30


@dataclass
class Check:
    device: str
    quantity: str
    table: float
    reference: float
    bound: float
    method: str
    gating: bool = True

    @property
    def error(self) -> float:
        return abs(self.table / self.reference - 1) if self.reference else float("inf")

    @property
    def passed(self) -> bool:
        return math.isfinite(self.error) and self.error <= self.bound


def check_bias(grid: Grid) -> tuple[float, float, float, float]:
    length = float(grid.lengths[np.argmin(np.abs(np.log(grid.lengths / CHECK_LENGTH)))])
    strong = GATE_VGS[grid.device.name][2]
    vgs = float(grid.vgs[np.argmin(np.abs(grid.vgs - strong))])
    vds = float(grid.vds[np.argmin(np.abs(grid.vds - grid.device.vdd / 2))])
    return length, vgs, vds, grid.vsb[0]


def check_deck(kit: kitmod.Kit, grid: Grid) -> sim.Deck:
    device = grid.device
    sign = device.polarity
    length, vgs, vds, vsb = check_bias(grid)
    vb = -sign * vsb

    def volts(value: float) -> str:
        return f"{value:.6g}"

    text = sim.render(
        "lut_check.sp",
        device=device.name, width=f"{WIDTH:g}", length=f"{length:.6f}", library=kit.model_library,
        section=SECTION, temperature=f"{TEMPERATURE:g}", vgs=vgs, vds=vds, vsb=vsb,
        vg=volts(sign * vgs), vd=volts(sign * vds), vb=volts(vb),
        vg_up=volts(sign * (vgs + CHECK_STEP)), vg_down=volts(sign * (vgs - CHECK_STEP)),
        vd_up=volts(sign * (vds + CHECK_STEP)), vd_down=volts(sign * (vds - CHECK_STEP)),
        vb_up=volts(vb + sign * CHECK_STEP), vb_down=volts(vb - sign * CHECK_STEP),
        step=CHECK_STEP, polarity=sign, load=f"{CHECK_LOAD:g}", frequency=f"{CHECK_FREQUENCY:g}",
        noise_start=f"{NOISE_START:g}", noise_stop=f"{NOISE_STOP:g}",
    )
    reads = tuple(kitmod.section_files(kit.model_library, SECTION))
    name = f"lut{'_sample' if grid.sample else ''}_check_{device.short}"
    return sim.Deck(name, text, reads, ("noise.txt",))


def _value(result: sim.Result, key: str) -> float:
    if key not in result.values:
        raise sim.SimError(f"{result.name}.sp printed no {key}", result.run_dir)
    return result.values[key]


def checks(grid: Grid, table: lookup.Table, result: sim.Result) -> list[Check]:
    device = grid.device
    length, vgs, vds, vsb = check_bias(grid)

    def stored(name: str) -> float:
        return float(table(name, length, vgs, vds, vsb))

    drain = _value(result, "drain_copy")
    if abs(abs(drain) - vds) > 1e-3:
        raise LutError(f"{device.name}: load copy sits at {drain:.4f} V, not {vds} V")

    gds = abs(_value(result, "gds_terminal"))
    impedance = CHECK_LOAD / (1 + CHECK_LOAD * gds)
    noise = result.tables["noise.txt"]
    frequency = noise_frequencies()
    if noise.shape != (frequency.size, 3) or not np.allclose(noise[:, 0], frequency, rtol=1e-6):
        raise sim.SimError(f"noise.txt of {result.name} has shape {noise.shape}", result.run_dir)
    split = split_noise(frequency, noise[:, 1] / impedance ** 2, noise[:, 2] / impedance ** 2)
    if split.reason[()]:
        raise LutError(f"{device.name}: load copy noise: {split.reason[()]}")

    kt = BOLTZMANN * (TEMPERATURE + 273.15)
    cs = "common-source copy with a noiseless load"
    return [
        Check(device.name, "ID", stored("ID"), abs(_value(result, "current")), CHECK_BOUND, "terminal current"),
        Check(device.name, "GM", stored("GM"), abs(_value(result, "gm_terminal")), CHECK_BOUND,
              f"terminal current, VGS +-{CHECK_STEP * 1e3:g} mV"),
        Check(device.name, "GDS", stored("GDS"), gds, CHECK_BOUND, f"terminal current, VDS +-{CHECK_STEP * 1e3:g} mV"),
        Check(device.name, "GMB", stored("GMB"), abs(_value(result, "gmb_terminal")), CHECK_BOUND,
              f"terminal current, VBS +-{CHECK_STEP * 1e3:g} mV"),
        Check(device.name, "CGG", stored("CGG"), _value(result, "cgg_ac"), CHECK_BOUND,
              f"gate current at {CHECK_FREQUENCY:g} Hz, ac on the gate"),
        Check(device.name, "CGS", stored("CGS"), _value(result, "cgs_ac"), CHECK_BOUND,
              f"gate current at {CHECK_FREQUENCY:g} Hz, ac on the source"),
        Check(device.name, "CGD", stored("CGD"), _value(result, "cgd_ac"), CHECK_BOUND,
              f"gate current at {CHECK_FREQUENCY:g} Hz, ac on the drain"),
        Check(device.name, "STH", stored("STH"), float(split.sth), CHECK_BOUND, cs),
        Check(device.name, "SFL", stored("SFL"), float(split.sfl), CHECK_BOUND, cs),
        # the kit's holistic thermal noise model (tnoimod 1) sits near three times this at long channel,
        # so a miss here is listed in signoff/pending rather than failing the run
        Check(device.name, "STH", stored("STH"), 4 * kt * 2 / 3 * stored("GM"), THERMAL_BOUND,
              "hand: 4kT(2/3)gm", gating=False),
    ]


# pygmid as a peer reader

PEER_TOLERANCE = 1e-9


@dataclass
class Peer:
    path: Path
    compared: int
    worst: float

    @property
    def passed(self) -> bool:
        return self.compared > 0 and self.worst <= PEER_TOLERANCE


def pygmid_peer(table: lookup.Table, points: list[GatePoint], path: Path) -> Peer:
    """pygmid reads the exported table; both readers interpolate linearly at the gate points"""
    try:
        from pygmid import Lookup
    except ImportError as err:
        raise LutError("pygmid is needed for the peer-reader check; install zoma with its test extra") from err

    lookup.export_pygmid(table, path)
    theirs = Lookup(str(path))
    worst = 0.0
    compared = 0
    groups: dict[tuple, list[float]] = {}
    for point in points:
        groups.setdefault((point.quantity, point.length, point.vds, point.vsb), []).append(point.vgs)
    for (quantity, length, vds, vsb), gates in groups.items():
        gates = np.array(sorted(set(gates)))
        try:
            ours = np.atleast_1d(table(quantity, length, gates, vds, vsb, linear=True))
        except lookup.TableError:
            continue
        other = np.atleast_1d(theirs.look_up(quantity, L=length, VGS=gates, VDS=vds, VSB=vsb))
        with np.errstate(invalid="ignore", divide="ignore"):
            difference = np.abs(other / ours - 1)
        if not np.isfinite(difference).all():
            return Peer(path, compared, float("inf"))
        worst = max(worst, float(difference.max()))
        compared += gates.size
    return Peer(path, compared, worst)


def pygmid_errors(path: Path, points: list[GatePoint]) -> None:
    """pygmid's own reading of the exported table against the direct run, into each point's pygmid"""
    from pygmid import Lookup

    theirs = Lookup(str(path))
    groups: dict[tuple, list[GatePoint]] = {}
    for point in points:
        if point.in_domain:
            groups.setdefault((point.quantity, point.length, point.vds, point.vsb), []).append(point)
    for (quantity, length, vds, vsb), chosen in groups.items():
        gates = np.array([point.vgs for point in chosen])
        values = np.atleast_1d(theirs.look_up(quantity, L=length, VGS=gates, VDS=vds, VSB=vsb))
        if values.shape != gates.shape:
            raise LutError(f"pygmid gave {values.shape} values for {gates.size} gate voltages of {quantity}")
        for point, value in zip(chosen, values):
            good = math.isfinite(value) and point.direct != 0
            point.pygmid = abs(value / point.direct - 1) if good else float("inf")


# whole run

@dataclass
class DeviceOutcome:
    build: Build
    gate: list[GatePoint]
    checks: list[Check]
    peer: Peer

    @property
    def misses(self) -> list[GatePoint]:
        return gate_misses(self.gate)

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
        if name not in DEVICES:
            raise LutError(f"no study device {name}; known: {', '.join(DEVICES)}")
        grid = device_grid(kit, DEVICES[name], sample=sample, vsb=(VSB[0],) if sample else VSB)
        sweeps = sweep_decks(kit, grid)
        gated, biases, pairs = gate_deck(kit, grid)
        checked = check_deck(kit, grid)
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
        made = build_table(kit, grid, [(sweep, results[sweep.deck.name]) for sweep in sweeps], path, command)
        made.simulated += results[gated.deck.name].simulated + results[checked.name].simulated
        made.decks += 2
        table = lookup.Table.load(path)
        points = gate(grid, table, gated, biases, results[gated.deck.name], pairs)
        peer = pygmid_peer(table, points, path.with_suffix(".pkl"))
        pygmid_errors(peer.path, points)
        outcomes.append(DeviceOutcome(made, points, checks(grid, table, results[checked.name]), peer))
    return outcomes
