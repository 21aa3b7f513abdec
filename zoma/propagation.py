from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable

import numpy as np
from scipy.optimize import minimize_scalar

from zoma.errors import ZomaError

# least points and devices: a fit keeps one point over its parameters
FULL_POINTS = 4
HELD_POINTS = 3
LEAST_DEVICES = 3

# profile search over the gap from VT to the lowest sweep voltage, in V
GAP_RANGE = (1e-3, 5.0)
GAP_GRID = 400


class PropagationError(ZomaError, ValueError):
    pass


@dataclass(frozen=True)
class Propagation:
    """Spread of beta and VT over a nested run and sigma_I/I propagated from it at each VDD.

    covariance is cov(beta, VT) / mean(beta) in V. vdd_min takes beta and VT as uncorrelated, so read it
    with correlation; it is None where the mean VT is not positive.
    """
    alpha: float
    samples: int
    beta: float
    vt: float
    sigma_beta_rel: float
    sigma_vt: float
    covariance: float
    correlation: float
    vdd: tuple[float, ...]
    sigma_rel: tuple[float, ...]
    vdd_min: float | None


# input checks

def _number(name: str, value, positive: bool = False) -> float:
    number = float(value)
    if not math.isfinite(number):
        raise PropagationError(f"{name} is {number}")
    if positive and number <= 0:
        raise PropagationError(f"{name} must be positive, found {number:g}")
    return number


def _not_negative(name: str, value) -> float:
    number = _number(name, value)
    if number < 0:
        raise PropagationError(f"{name} must not be negative, found {number:g}")
    return number


def _sweep(vdd, current, least: int) -> tuple[np.ndarray, np.ndarray]:
    vdd = np.asarray(vdd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vdd.ndim != 1 or vdd.shape != current.shape:
        raise PropagationError(f"vdd and current must be 1-D and of one length, found {vdd.shape} and {current.shape}")
    if vdd.size < least:
        raise PropagationError(f"the sweep has {vdd.size} points, at least {least} are needed")
    for name, array in (("vdd", vdd), ("current", current)):
        bad = np.nonzero(~np.isfinite(array))[0]
        if bad.size:
            raise PropagationError(f"{name} holds {array[bad[0]]} at point {bad[0]}")
    low = np.nonzero(current <= 0)[0]
    if low.size:
        raise PropagationError(f"current must be a positive magnitude, found {current[low[0]]:g} A "
                               f"at {vdd[low[0]]:g} V")
    if np.unique(vdd).size != vdd.size:
        raise PropagationError("vdd repeats a point")
    return vdd, current


def _paired(beta, vt) -> tuple[np.ndarray, np.ndarray]:
    """Flat beta and VT with the devices that lost either left out."""
    beta = np.asarray(beta, dtype=float)
    vt = np.asarray(vt, dtype=float)
    if beta.shape != vt.shape:
        raise PropagationError(f"beta and VT differ in shape: {beta.shape} and {vt.shape}")
    beta, vt = beta.ravel(), vt.ravel()
    for name, array in (("beta", beta), ("VT", vt)):
        bad = np.nonzero(np.isinf(array))[0]
        if bad.size:
            raise PropagationError(f"{name} holds {array[bad[0]]} at device {bad[0]}; only nan may mark a lost sample")

    kept = ~(np.isnan(beta) | np.isnan(vt))
    beta, vt = beta[kept], vt[kept]
    if beta.size < LEAST_DEVICES:
        raise PropagationError(f"{beta.size} devices with both beta and VT, at least {LEAST_DEVICES} are needed")
    if np.ptp(beta) == 0 or np.ptp(vt) == 0:
        raise PropagationError("beta or VT has no spread")
    return beta, vt


# alpha-power propagation

def relative_sigma(alpha: float, vdd: float, vt: float, sigma_vt: float, sigma_beta_rel: float,
                   covariance: float = 0.0) -> float:
    """sigma_I / I of I = beta (VDD - VT)^alpha to first order, with VT and sigma_vt in V.

        (sigma_I/I)^2 = (sigma_beta/beta)^2 + (alpha VT / (VDD - VT))^2 (sigma_VT/VT)^2
                        - 2 alpha cov(beta, VT) / (beta (VDD - VT))

    the propagation of variance of "Cell Current Characterization of a Low Leakage 6T SRAM", section 4,
    with the covariance term kept. covariance is cov(beta, VT) / beta in V, the covariance of the relative
    beta with VT. Its term is subtracted: d ln I = d beta / beta - alpha dVT / (VDD - VT), so I rises with
    beta and falls with VT, and a beta that rises with VT cancels part of the spread.
    """
    alpha = _number("alpha", alpha, positive=True)
    vdd = _number("vdd", vdd)
    vt = _number("vt", vt)
    sigma_vt = _not_negative("sigma_vt", sigma_vt)
    sigma_beta_rel = _not_negative("sigma_beta_rel", sigma_beta_rel)
    covariance = _number("covariance", covariance)
    if vdd <= vt:
        raise PropagationError(f"VDD {vdd:g} V must lie above VT {vt:g} V")

    overdrive = vdd - vt
    square = sigma_beta_rel ** 2 + (alpha * sigma_vt / overdrive) ** 2 - 2 * alpha * covariance / overdrive
    if square < 0:
        raise PropagationError(f"the covariance {covariance:g} V is larger than sigma_beta/beta {sigma_beta_rel:g} "
                               f"and sigma_VT {sigma_vt:g} V allow: (sigma_I/I)^2 is {square:g}")
    return math.sqrt(square)


def vdd_min(alpha: float, vt: float, sigma_vt_rel: float, sigma_beta_rel: float) -> float:
    """VDDmin = VT (1 + alpha (sigma_VT/VT) / (sigma_beta/beta)), the supply above which beta dominates.

    Below it the VT term of relative_sigma is the larger; "Cell Current Characterization of a Low Leakage
    6T SRAM", section 4 and its Table III. It holds for beta and VT without correlation.
    """
    alpha = _number("alpha", alpha, positive=True)
    vt = _number("vt", vt, positive=True)
    sigma_vt_rel = _not_negative("sigma_vt_rel", sigma_vt_rel)
    sigma_beta_rel = _number("sigma_beta_rel", sigma_beta_rel, positive=True)
    return vt * (1 + alpha * sigma_vt_rel / sigma_beta_rel)


# alpha-power fits

def _line(x: np.ndarray, y: np.ndarray) -> tuple[float, float, float]:
    """Slope, intercept and residual sum of squares of y = intercept + slope x."""
    design = np.column_stack([x, np.ones_like(x)])
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - design @ solution
    return float(solution[0]), float(solution[1]), float(residual @ residual)


def _profile(vdd: np.ndarray, cost) -> float:
    """VT of least cost(VT), searched on the gap from VT to the lowest sweep voltage."""
    floor = float(vdd.min())
    gaps = np.geomspace(*GAP_RANGE, GAP_GRID)
    costs = np.array([cost(floor - gap) for gap in gaps])
    best = int(np.argmin(costs))
    if best in (0, GAP_GRID - 1):
        raise PropagationError(f"the fit finds no VT between {floor - GAP_RANGE[1]:g} and {floor - GAP_RANGE[0]:g} V; "
                               f"the sweep does not follow a power of (V - VT)")

    # the grid brackets the minimum; refine in log gap between its neighbours
    found = minimize_scalar(lambda log_gap: cost(floor - math.exp(log_gap)), method="bounded",
                            bounds=(math.log(gaps[best - 1]), math.log(gaps[best + 1])),
                            options={"xatol": 1e-12})
    return floor - math.exp(found.x)


def fit_alpha_power(vdd, current) -> tuple[float, float, float]:
    """alpha, beta and VT of I = beta (V - VT)^alpha by least squares in ln I.

    vdd and current are a sweep with gate and drain tied, V from about VT + 0.2 V to the device's VDD.
    For a fixed VT the model is a line in ln(V - VT), so alpha and ln beta are solved directly and VT is
    the one-dimensional minimum of the residual. beta is in A/V^alpha.
    """
    vdd, current = _sweep(vdd, current, FULL_POINTS)
    logs = np.log(current)
    vt = _profile(vdd, lambda vt: _line(np.log(vdd - vt), logs)[2])
    alpha, intercept, _ = _line(np.log(vdd - vt), logs)
    if alpha <= 0:
        raise PropagationError(f"the fit gives alpha {alpha:g}; the current does not rise with V")
    return alpha, math.exp(intercept), vt


def fit_beta_vt(vdd, current, alpha: float) -> tuple[float, float]:
    """beta and VT of I = beta (V - VT)^alpha with alpha held, by least squares in ln I."""
    alpha = _number("alpha", alpha, positive=True)
    vdd, current = _sweep(vdd, current, HELD_POINTS)
    logs = np.log(current)

    def cost(vt: float) -> float:
        residual = logs - alpha * np.log(vdd - vt)
        return float(np.sum((residual - residual.mean()) ** 2))

    vt = _profile(vdd, cost)
    return float(np.exp(np.mean(logs - alpha * np.log(vdd - vt)))), vt


# nested runs

def correlation(beta, vt) -> float:
    """Pearson correlation of beta and VT over the devices that kept both."""
    beta, vt = _paired(beta, vt)
    return float(np.corrcoef(beta, vt)[0, 1])


def propagate(beta, vt, alpha: float, vdds: Iterable[float]) -> Propagation:
    """sigma_I / I of every VDD in vdds from the per-device beta and VT of a nested run.

    beta and VT come over all dies and devices, so the spread holds the global and the local part, as
    the Monte Carlo sigma(ID)/ID of the same run does. sigma_beta/beta and cov(beta, VT)/beta are taken
    relative to the mean beta, and the mean VT is the VT of relative_sigma. The result is first order;
    the Monte Carlo also holds the curvature of (VDD - VT)^alpha, which grows as VDD nears VT.
    """
    alpha = _number("alpha", alpha, positive=True)
    beta, vt = _paired(beta, vt)
    vdds = tuple(_number("vdd", value) for value in vdds)
    if not vdds:
        raise PropagationError("no VDD values to propagate to")

    # spreads
    beta_mean = float(beta.mean())
    if beta_mean <= 0:
        raise PropagationError(f"mean beta must be positive, found {beta_mean:g}")
    vt_mean = float(vt.mean())
    sigma_beta_rel = float(np.std(beta, ddof=1)) / beta_mean
    sigma_vt = float(np.std(vt, ddof=1))
    covariance = float(np.cov(beta, vt, ddof=1)[0, 1]) / beta_mean

    sigma_rel = tuple(relative_sigma(alpha, value, vt_mean, sigma_vt, sigma_beta_rel, covariance) for value in vdds)
    minimum = vdd_min(alpha, vt_mean, sigma_vt / vt_mean, sigma_beta_rel) if vt_mean > 0 else None
    return Propagation(alpha, int(beta.size), beta_mean, vt_mean, sigma_beta_rel, sigma_vt, covariance,
                       float(np.corrcoef(beta, vt)[0, 1]), vdds, sigma_rel, minimum)


# cell delay sigma

def cell_sigma(sensitivities, sigmas) -> float:
    """sigma^2 = sum of (S_i sigma_i)^2 over the transistors: variances add, never sigmas."""
    sensitivities = np.asarray(sensitivities, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if sensitivities.ndim != 1 or sensitivities.shape != sigmas.shape or not sensitivities.size:
        raise PropagationError(f"{sensitivities.size} sensitivities for {sigmas.size} sigmas")
    if not (np.all(np.isfinite(sensitivities)) and np.all(np.isfinite(sigmas))):
        raise PropagationError("a sensitivity or sigma is not finite")
    if np.any(sigmas < 0):
        raise PropagationError(f"a sigma is negative: {sigmas.min():g}")
    return float(np.sqrt(np.sum((sensitivities * sigmas) ** 2)))
