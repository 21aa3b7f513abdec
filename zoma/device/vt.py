from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from zoma.errors import ZomaError

ICRIT_RANGE = (1e-9, 100e-9)
SWEEP_POINTS = 3

# fit window of the intrinsic loop in VGT = VGS - VT - VDS'/2: from 0.2 V, about six n kT/q, where
# the linear strong-inversion charge is within a few percent of the full one, up to 1 V, which keeps
# the higher mobility terms out of the Ri + slope/VGT fit; run to the top of its 5 V sweep,
# nfet_g5v0d10v5 (W 5 um, L 0.5 um, tt) alternated between VT 0.61 and 1.07 V and never converged
WINDOW = (0.2, 1.0)
WINDOW_POINTS = 5
FITS = 3
TOLERANCE = 1e-4
LIMIT = 50

# secant steps of this many plain steps or more are refused: 1 / (1 - c) for a contraction factor c of 0.99
SECANT_GAIN = 100.0


class VtError(ZomaError, ValueError):
    pass


class EdgePeak(VtError):
    pass


@dataclass(frozen=True)
class Intrinsic:
    vt: float
    ri: float
    slope: float
    iterations: int


# input checks

def _array(name: str, values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise VtError(f"{name} must be one-dimensional, found shape {array.shape}")
    if array.size == 0:
        raise VtError(f"{name} is empty")
    bad = np.nonzero(~np.isfinite(array))[0]
    if bad.size:
        raise VtError(f"{name} holds {array[bad[0]]} at point {bad[0]}")
    return array


def _positive(name: str, value) -> float:
    number = float(value)
    if not (math.isfinite(number) and number > 0):
        raise VtError(f"{name} must be positive and finite, found {number:g}")
    return number


def _sweep(vgs, current) -> tuple[np.ndarray, np.ndarray]:
    """VGS and ID checked and in ascending VGS."""
    vgs = _array("vgs", vgs)
    current = _array("current", current)
    if vgs.size != current.size:
        raise VtError(f"vgs has {vgs.size} points and current {current.size}")
    if vgs.size < SWEEP_POINTS:
        raise VtError(f"the sweep has {vgs.size} points, at least {SWEEP_POINTS} needed")

    steps = np.sign(np.diff(vgs))
    wrong = np.nonzero(steps != steps[0])[0] if steps[0] else np.array([0])
    if wrong.size:
        index = wrong[0]
        raise VtError(f"vgs is not strictly monotonic: {vgs[index]:g} V at point {index} "
                      f"is followed by {vgs[index + 1]:g} V")

    low = np.nonzero(current <= 0)[0]
    if low.size:
        index = low[0]
        raise VtError(f"current must be a positive magnitude, found {current[index]:g} A at VGS {vgs[index]:g} V")

    if steps[0] < 0:
        return vgs[::-1].copy(), current[::-1].copy()
    return vgs, current


# constant current

def constant_current(vgs, current, width: float, length: float, icrit: float = 100e-9) -> float:
    low, high = ICRIT_RANGE
    icrit = float(icrit)
    if not low <= icrit <= high:
        raise VtError(f"icrit {icrit:g} A lies outside {low:g} to {high:g} A")
    vgs, current = _sweep(vgs, current)
    target = icrit * _positive("width", width) / _positive("length", length)

    if current[0] > target:
        raise VtError(f"target {target:g} A lies below the current {current[0]:g} A at the lowest VGS {vgs[0]:g} V")
    above = np.nonzero(current >= target)[0]
    if not above.size:
        raise VtError(f"target {target:g} A lies above the largest swept current {current.max():g} A")

    # first crossing from the low-VGS end
    index = above[0]
    if index == 0:
        return float(vgs[0])
    below = index - 1
    fraction = math.log(target / current[below]) / math.log(current[index] / current[below])
    return float(vgs[below] + fraction * (vgs[index] - vgs[below]))


# peak gm

def peak_gm(vgs, current, vds: float) -> float:
    vgs, current = _sweep(vgs, current)
    vds = _positive("vds", vds)

    gm = np.gradient(current, vgs)
    index = int(np.argmax(gm))
    if index in (0, vgs.size - 1):
        raise EdgePeak(f"the gm maximum {gm[index]:g} S lies at the sweep edge, VGS {vgs[index]:g} V")
    if gm[index] <= 0:
        raise VtError(f"the current never rises with VGS, largest gm {gm[index]:g} S")

    return float(vgs[index] - current[index] / gm[index] - vds / 2)


# intrinsic loop

def overdrive(vgs, vt: float, channel) -> np.ndarray:
    """VGT = VGS - VT - VDS'/2, with VDS' the drain voltage left on the channel."""
    return np.asarray(vgs) - vt - np.asarray(channel) / 2


def fit_resistance(vgt, resistance) -> tuple[float, float]:
    """Ri and slope of resistance = Ri + slope / VGT, by least squares."""
    vgt = np.asarray(vgt, dtype=float)
    design = np.column_stack([np.ones_like(vgt), 1 / vgt])
    (ri, slope), *_ = np.linalg.lstsq(design, np.asarray(resistance, dtype=float), rcond=None)
    return float(ri), float(slope)


def resolve_vt(vgs, current, channel, slope: float) -> float:
    """Mean of VGS - VDS'/2 - slope ID / VDS', the least-squares VT in volts for fixed Ri and slope."""
    vgs, current, channel = (np.asarray(array, dtype=float) for array in (vgs, current, channel))
    return float(np.mean(vgs - channel / 2 - slope * current / channel))


def secant_step(point: float, residual: float, last_point: float, last_residual: float,
                gain: float = SECANT_GAIN) -> float | None:
    """Zero of the line through two residuals g(vt) - vt of the loop, or None where that line is too flat."""
    run = point - last_point
    change = residual - last_residual
    if run == 0 or abs(change) * gain <= abs(run):
        return None
    return point - residual * run / change


def _window(vgs, current, vds: float, vt: float, ri: float, window: tuple[float, float]):
    vgt = overdrive(vgs, vt, vds - ri * current)
    return vgt, (vgt >= window[0]) & (vgt <= window[1])


def intrinsic_pass(vgs, current, vds: float, vt: float, ri: float, window: tuple[float, float] = WINDOW,
                   iteration: int = 1) -> tuple[float, float, float]:
    """VT, Ri and slope after one pass from VT and the Ri of the pass before."""
    lowest, highest = window

    # the fit takes the total VDS/ID: with VDS'/ID the intercept would be only the part of Ri
    # that the last pass missed
    resistance = vds / current

    # Each fit takes VGT from the Ri of the fit before, so that a pass depends on VT alone, as the
    # secant step needs: on nfet_01v8 0.42/0.15 at VSB 0.5 V the VT of a pass moves about 0.5 mV an
    # ohm of Ri, and Ri settles by a factor of about 90 a fit.
    for _ in range(FITS):
        vgt, inside = _window(vgs, current, vds, vt, ri, window)
        count = int(inside.sum())
        if count < WINDOW_POINTS:
            raise VtError(f"{count} points with VGT from {lowest:g} to {highest:g} V at VT {vt:.4f} V "
                          f"in pass {iteration}, {WINDOW_POINTS} needed")
        ri, slope = fit_resistance(vgt[inside], resistance[inside])

    channel = vds - ri * current[inside]
    if slope <= 0 or np.any(channel <= 0):
        raise VtError(f"the fit gives Ri {ri:.4g} ohm and slope {slope:.4g} ohm V at VT {vt:.4f} V "
                      f"in pass {iteration}, which leave no channel to extract from")
    return resolve_vt(vgs[inside], current[inside], channel, slope), ri, slope


def intrinsic(vgs, current, vds: float, start: float, window: tuple[float, float] = WINDOW,
              tolerance: float = TOLERANCE, limit: int = LIMIT) -> Intrinsic:
    vgs, current = _sweep(vgs, current)
    vds = _positive("vds", vds)
    vt = float(start)
    if not math.isfinite(vt):
        raise VtError(f"start VT must be finite, found {vt}")
    lowest, highest = (float(edge) for edge in window)
    if not 0 < lowest < highest:
        raise VtError(f"window must run upwards from a positive VGT, found {lowest:g} to {highest:g} V")
    if limit < 1:
        raise VtError(f"limit must allow at least one pass, found {limit}")

    ri = 0.0
    last = None
    above = below = None
    confirming = False
    for iteration in range(1, limit + 1):
        moved, ri, slope = intrinsic_pass(vgs, current, vds, vt, ri, (lowest, highest), iteration)
        residual = moved - vt

        # a point entering or leaving the window shifts the residual by up to 0.2 mV, so the end
        # of a small step is returned only where one more pass from it also moves VT by less than
        # the tolerance
        if confirming and abs(residual) < tolerance:
            return Intrinsic(vt, ri, slope, iteration)

        # last VTs on either side of the sign change of the residual
        if residual > 0:
            above = vt
        elif residual < 0:
            below = vt

        # Step to the zero of the secant through the last two residuals g(vt) - vt, not to the VT of
        # the pass: at 0.5 V reverse bias a pass goes only about a tenth of the way to the fixed
        # point, so a plain step under 0.1 mV can still leave VT a millivolt short of it. Where
        # the window's jumps throw the secant out of the bracket of a sign change, the step halves
        # the bracket. Without either, a flat secant or one whose VT leaves too few points in the
        # window gives way to the plain step, and a plain step never ends the loop.
        following = None
        if last is not None:
            candidate = secant_step(vt, residual, *last)
            if candidate is not None:
                _, inside = _window(vgs, current, vds, candidate, ri, (lowest, highest))
                if inside.sum() >= WINDOW_POINTS:
                    following = candidate
        if above is not None and below is not None:
            if following is None or not min(above, below) < following < max(above, below):
                following = (above + below) / 2
        confirming = following is not None and abs(following - vt) < tolerance
        following = moved if following is None else following
        last = vt, residual
        step = following - vt
        vt = following

    passes = "pass" if limit == 1 else "passes"
    raise VtError(f"intrinsic VT did not converge in {limit} {passes}: the last moved {step * 1e3:+.2f} mV "
                  f"to {vt:.4f} V")


# effective sizes

def split_lengths(widths, lengths, ratios) -> tuple[float, float]:
    """dL and dW from Le/We = (L - dL)/(W - dW) of every geometry, in um."""
    widths = _array("widths", widths)
    lengths = _array("lengths", lengths)
    ratios = _array("ratios", ratios)
    if not widths.size == lengths.size == ratios.size:
        raise VtError(f"widths, lengths and ratios hold {widths.size}, {lengths.size} and {ratios.size} values")
    if widths.size < 2:
        raise VtError(f"dL and dW need at least two geometries, found {widths.size}")
    for name, array in (("widths", widths), ("lengths", lengths), ("ratios", ratios)):
        if np.any(array <= 0):
            raise VtError(f"{name} must be positive, found {array.min():g}")

    # start from the cross-multiplied form L - r W = dL - r dW, which is linear
    design = np.column_stack([np.ones_like(ratios), -ratios])
    start, _, rank, _ = np.linalg.lstsq(design, lengths - ratios * widths, rcond=None)
    if rank < 2:
        raise VtError("the ratios are all equal and cannot separate dL from dW")
    _check_shrink(start, widths, lengths)

    fit = least_squares(lambda shrink: (lengths - shrink[0]) / (widths - shrink[1]) - ratios, start, method="lm")
    if not fit.success:
        raise VtError(f"the Le/We fit failed: {fit.message}")
    _check_shrink(fit.x, widths, lengths)
    return float(fit.x[0]), float(fit.x[1])


def _check_shrink(shrink, widths, lengths) -> None:
    dl, dw = shrink
    if not (math.isfinite(dl) and math.isfinite(dw)):
        raise VtError(f"the Le/We fit gives dL {dl} and dW {dw}")
    if dl >= lengths.min() or dw >= widths.min():
        raise VtError(f"the Le/We fit gives dL {dl:.4g} um and dW {dw:.4g} um, at or above "
                      f"the smallest L {lengths.min():g} um or W {widths.min():g} um")


def mobility_cox(slope: float, ratio: float) -> float:
    """mu0 Cox in A/V^2 from the Rt slope (ohm V) and Le/We of the same device."""
    return _positive("ratio", ratio) / _positive("slope", slope)
