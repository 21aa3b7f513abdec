from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import NamedTuple
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.device import lookup, sweeps
from zoma.device.sweeps import Device
from zoma.errors import ZomaError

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


class Bias(NamedTuple):
    vgs: float
    vds: float
    span: str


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
            f"made by '{command}' at commit {sim.commit()}")
    axes = {"L": grid.lengths, "W": WIDTH, "VGS": grid.vgs, "VDS": grid.vds, "VSB": np.array(grid.vsb),
            "LBINS": grid.bins}
    path.parent.mkdir(parents=True, exist_ok=True)
    lookup.write_table(path, {**axes, **arrays}, {"INFO": info, "CORNER": SECTION, "TEMP": TEMPERATURE})
    simulated = sum(result.simulated for _, result in results)
    per_load = max(len(sweep.instances) for sweep, _ in results) * len(grid.vgs) * len(grid.vds)
    return Build(grid, path, len(results), simulated, per_load, unwritten, chosen)
