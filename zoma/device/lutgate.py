from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.device import lookup, lut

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


def gate_lengths(grid: lut.Grid) -> np.ndarray:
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


def _middle(axis: np.ndarray, value: float) -> float:
    """middle of the grid interval that holds value"""
    k = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    return round(float(axis[k] + axis[k + 1]) / 2, 9)


def gate_biases(grid: lut.Grid) -> list[lut.Bias]:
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
        biases += [lut.Bias(vgs, vds, span) for vds, span in sorted(drains.items())]
    return biases


def _covered(grid: lut.Grid, length: float) -> bool:
    """length lies between two grid points of its own model bin"""
    for lower, upper in grid.bins:
        if lower <= length < upper:
            points = grid.lengths[(grid.lengths >= lower) & (grid.lengths < upper)]
            return points.size > 1 and points[0] <= length <= points[-1]
    return False


def knee_cases(grid: lut.Grid) -> list[tuple[float, float, float, float]]:
    return [case for case in KNEE_CASES.get(grid.device.name, ()) if case[3] in grid.vsb and _covered(grid, case[0])]


def gate_deck(kit: kitmod.Kit, grid: lut.Grid) -> tuple[lut.SweepDeck, list[lut.Bias], list[tuple[int, int]]]:
    """the deck, its biases and the (instance, bias) pairs that the gate reads: every off-grid length at
    every off-grid bias, and each knee case's instance at its own bias"""
    lengths = gate_lengths(grid)
    instances = [(float(length), body) for body in range(len(grid.vsb)) for length in lengths]
    biases = gate_biases(grid)
    pairs = [(k, p) for k in range(len(instances)) for p in range(len(biases))]
    for length, vgs, vds, vsb in knee_cases(grid):
        pairs.append((len(instances), len(biases)))
        instances.append((length, grid.vsb.index(vsb)))
        biases.append(lut.Bias(vgs, vds, "case"))
    name = f"lut{'_sample' if grid.sample else ''}_gate_{grid.device.short}"
    return lut.point_deck(kit, grid.device, instances, grid.vsb, biases, name), biases, pairs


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


def gate(grid: lut.Grid, table: lookup.Table, sweep: lut.SweepDeck, biases: list[lut.Bias], result: sim.Result,
         pairs: list[tuple[int, int]]) -> list[GatePoint]:
    values, noise = lut.read_points(sweep, result, len(biases))
    values["STH"], values["SFL"] = noise.sth, noise.sfl
    points = []
    for k, p in pairs:
        length, body = sweep.instances[k]
        vgs, vds, span = biases[p]
        vsb = grid.vsb[body]
        top = plateau(table, length, vds, vsb)
        current = values["ID"][k, p]
        gm_id = values["GM"][k, p] / current if current > 0 else float("nan")
        for name in lut.QUANTITIES:
            direct = float(values[name][k, p])
            note = ""
            if current < ID_FLOOR * lut.WIDTH:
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
        raise lut.LutError("pygmid is needed for the peer-reader check; install zoma with its test extra") from err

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
            raise lut.LutError(f"pygmid gave {values.shape} values for {gates.size} gate voltages of {quantity}")
        for point, value in zip(chosen, values):
            good = math.isfinite(value) and point.direct != 0
            point.pygmid = abs(value / point.direct - 1) if good else float("inf")
