from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Iterable

import numpy as np
from scipy import stats

from zoma.errors import ZomaError

LEVEL = 0.95


class VarianceError(ZomaError, ValueError):
    pass


@dataclass(frozen=True)
class Components:
    """Global and local VT variance of one device, geometry and extractor; sigmas in V, mean squares in V^2.

    per_die is the M of sigma_global^2 = (MS_between - MS_within) / M: the devices a die when every die
    kept the same count, else n0. Each low and high pair is the interval at level.
    """
    dies: int
    samples: int
    lost: int
    per_die: float
    balanced: bool
    ms_within: float
    ms_between: float
    df_within: int
    df_between: int
    sigma_local: float
    local_low: float
    local_high: float
    sigma_global: float
    global_low: float
    global_high: float
    sigma_total: float
    total_low: float
    total_high: float
    global_zero: bool
    level: float
    notes: tuple[str, ...]


@dataclass(frozen=True)
class PairLocal:
    """Local sigma (V) from neighbouring pairs; dropped counts the pairs left out for a lost sample."""
    sigma: float
    low: float
    high: float
    pairs: int
    dropped: int
    level: float


@dataclass(frozen=True)
class Ratio:
    """One ratio of a run whose value is 1 in a correct build.

    Give error for an estimate that is close to normal with that standard error; dof for the ratio of
    a sample sigma to the sigma it should have (an int, chi-square) or for the ratio of two independent
    sample sigmas (numerator and denominator degrees of freedom, F).
    """
    name: str
    estimate: float
    error: float | None = None
    dof: int | tuple[int, int] | None = None


@dataclass(frozen=True)
class Bound:
    name: str
    estimate: float
    low: float
    high: float

    @property
    def inside(self) -> bool:
        return self.low <= self.estimate <= self.high


@dataclass(frozen=True)
class FamilyGate:
    level: float
    ratio_level: float
    bounds: tuple[Bound, ...]

    @property
    def outside(self) -> tuple[str, ...]:
        return tuple(bound.name for bound in self.bounds if not bound.inside)

    @property
    def passed(self) -> bool:
        return not self.outside


# input checks

def _level(level: float) -> float:
    level = float(level)
    if not 0 < level < 1:
        raise VarianceError(f"level must lie between 0 and 1, found {level:g}")
    return level


def _matrix(values) -> np.ndarray:
    matrix = np.asarray(values, dtype=float)
    if matrix.ndim != 2:
        raise VarianceError(f"VT must be a 2-D array of dies by devices, found shape {matrix.shape}")
    if matrix.size == 0:
        raise VarianceError(f"the VT set is empty, shape {matrix.shape}")
    bad = np.argwhere(np.isinf(matrix))
    if bad.size:
        die, device = bad[0]
        raise VarianceError(f"die {die} device {device} holds {matrix[die, device]}; only nan may mark a lost sample")
    return matrix


def _dies(matrix: np.ndarray) -> list[np.ndarray]:
    if matrix.shape[0] < 2:
        raise VarianceError(f"found {matrix.shape[0]} die, at least 2 are needed")

    dies = []
    for index, row in enumerate(matrix):
        kept = row[~np.isnan(row)]
        if kept.size == 0:
            raise VarianceError(f"die {index} holds no VT, every sample is nan")
        if kept.size < 2:
            raise VarianceError(f"die {index} has {kept.size} device left, at least 2 are needed")
        dies.append(kept)
    return dies


# intervals

def _chi_square_interval(square_sum: float, dof: int, level: float) -> tuple[float, float]:
    """Bounds of sigma from square_sum / sigma^2, chi-square with dof degrees of freedom."""
    tail = (1 - level) / 2
    return (math.sqrt(square_sum / stats.chi2.isf(tail, dof)),
            math.sqrt(square_sum / stats.chi2.ppf(tail, dof)))


def _mls_difference(first: float, first_dof: int, second: float, second_dof: int,
                    level: float) -> tuple[float, float]:
    """Modified large-sample bounds of first - second for two independent mean squares.

    The interval of Ting, Burdick, Graybill, Jeyaratnam and Lu (1990) as given by Burdick and Graybill,
    "Confidence Intervals on Variance Components", for c1 theta1 - c2 theta2; it is exact in the limits
    where either expected mean square is zero and close to the level in between.
    """
    tail = (1 - level) / 2
    g1 = 1 - first_dof / stats.chi2.isf(tail, first_dof)
    h1 = first_dof / stats.chi2.ppf(tail, first_dof) - 1
    g2 = 1 - second_dof / stats.chi2.isf(tail, second_dof)
    h2 = second_dof / stats.chi2.ppf(tail, second_dof) - 1
    f_high = stats.f.isf(tail, first_dof, second_dof)
    f_low = stats.f.ppf(tail, first_dof, second_dof)
    g12 = ((f_high - 1) ** 2 - g1 ** 2 * f_high ** 2 - h2 ** 2) / f_high
    h12 = ((1 - f_low) ** 2 - h1 ** 2 * f_low ** 2 - g2 ** 2) / f_low

    lower = g1 ** 2 * first ** 2 + h2 ** 2 * second ** 2 + g12 * first * second
    upper = h1 ** 2 * first ** 2 + g2 ** 2 * second ** 2 + h12 * first * second
    estimate = first - second
    return estimate - math.sqrt(max(lower, 0.0)), estimate + math.sqrt(max(upper, 0.0))


def _mls_sum(terms: Iterable[tuple[float, int]], level: float) -> tuple[float, float]:
    """Graybill and Wang (1980) bounds of a sum of independent scaled mean squares, each (value, dof)."""
    tail = (1 - level) / 2
    estimate = lower = upper = 0.0
    for value, dof in terms:
        estimate += value
        lower += (value * (1 - dof / stats.chi2.isf(tail, dof))) ** 2
        upper += (value * (dof / stats.chi2.ppf(tail, dof) - 1)) ** 2
    return estimate - math.sqrt(lower), estimate + math.sqrt(upper)


# components

def components(values, level: float = LEVEL) -> Components:
    """Die-to-die and within-die parts of VT by a one-way random-effects analysis of variance.

    values holds VT in V, dies by devices, nan for a lost sample. The model is VT = mu + g_i + e_ij with
    g_i of variance sigma_global^2 shared by the devices of die i and e_ij of variance sigma_local^2, as
    in "Local variation, matched pairs and sample size", the section on variance components.

        MS_within  = sum_i sum_j (VT_ij - mean_i)^2 / (N - D)
        MS_between = sum_i n_i (mean_i - mean)^2 / (D - 1)
        sigma_local^2  = MS_within
        sigma_global^2 = max(0, (MS_between - MS_within) / M)
        sigma_total    = sqrt(sigma_global^2 + sigma_local^2)

    with D dies, n_i devices left on die i and N their sum. When lost samples leave unequal counts,
    M is n0 = (N - sum n_i^2 / N) / (D - 1), for which E[MS_between] = sigma_local^2 + n0 sigma_global^2
    still holds, and a note says so.

    Intervals: sigma_local from the chi-square law of (N - D) MS_within / sigma_local^2, exact. No exact
    interval exists for sigma_global^2 alone, because its law depends on sigma_local^2 too; it has the
    modified large-sample interval of (MS_between - MS_within) / M, whose bounds are clipped at 0. The
    total has the Graybill and Wang interval of MS_between / M + (1 - 1/M) MS_within, a sum of
    positive multiples of the two mean squares. With unequal counts MS_between is not an exact
    scaled chi-square, so both of these intervals are approximate.
    """
    level = _level(level)
    matrix = _matrix(values)
    dies = _dies(matrix)

    # sums of squares
    counts = np.array([die.size for die in dies])
    means = np.array([die.mean() for die in dies])
    count = int(counts.sum())
    grand = float(np.sum(counts * means) / count)
    within = float(sum(np.sum((die - mean) ** 2) for die, mean in zip(dies, means)))
    between = float(np.sum(counts * (means - grand) ** 2))
    df_within = count - len(dies)
    df_between = len(dies) - 1
    ms_within = within / df_within
    ms_between = between / df_between

    # devices a die
    balanced = bool(np.all(counts == counts[0]))
    per_die = float(counts[0]) if balanced else (count - float(np.sum(counts ** 2)) / count) / df_between

    notes = []
    lost = int(matrix.size - count)
    if not balanced:
        notes.append(f"unequal devices a die after {lost} lost samples ({counts.min()} to {counts.max()}): "
                     f"M is n0 = {per_die:.3f} and the global and total intervals are approximate")
    elif lost:
        notes.append(f"{lost} lost samples, every die kept {counts[0]} devices")

    # local part
    sigma_local = math.sqrt(ms_within)
    local_low, local_high = _chi_square_interval(within, df_within, level)

    # global part
    global_zero = ms_between < ms_within
    if global_zero:
        notes.append(f"MS_between {ms_between:.4g} V^2 is below MS_within {ms_within:.4g} V^2: "
                     f"no die-to-die part is seen and sigma_global is set to 0")
    global_variance = max(0.0, (ms_between - ms_within) / per_die)
    low, high = _mls_difference(ms_between, df_between, ms_within, df_within, level)
    global_low = math.sqrt(max(low, 0.0) / per_die)
    global_high = math.sqrt(max(high, 0.0) / per_die)

    # total
    low, high = _mls_sum([(ms_between / per_die, df_between), ((1 - 1 / per_die) * ms_within, df_within)], level)
    return Components(
        dies=len(dies), samples=count, lost=lost, per_die=per_die, balanced=balanced,
        ms_within=ms_within, ms_between=ms_between, df_within=df_within, df_between=df_between,
        sigma_local=sigma_local, local_low=local_low, local_high=local_high,
        sigma_global=math.sqrt(global_variance), global_low=global_low, global_high=global_high,
        sigma_total=total_sigma(math.sqrt(global_variance), sigma_local),
        total_low=math.sqrt(max(low, 0.0)), total_high=math.sqrt(max(high, 0.0)),
        global_zero=global_zero, level=level, notes=tuple(notes))


def total_sigma(global_sigma: float, local_sigma: float) -> float:
    """sqrt(sigma_global^2 + sigma_local^2): the two parts are independent, so variances add, not sigmas."""
    parts = (float(global_sigma), float(local_sigma))
    for name, value in zip(("global", "local"), parts):
        if not (math.isfinite(value) and value >= 0):
            raise VarianceError(f"the {name} sigma must be finite and not negative, found {value:g}")
    return math.hypot(*parts)


def pair_local(values, level: float = LEVEL) -> PairLocal:
    """sigma(dVT) / sqrt(2) of neighbouring devices 2k and 2k + 1 on each die, pooled over the dies.

    Both devices of a pair share their die's global part, so dVT holds the local part alone. With P pairs,
    sigma^2 = sum dVT^2 / (2 P), and sum dVT^2 / (2 sigma_local^2) is chi-square with P degrees of freedom,
    which gives the interval. A pair with a lost device is left out, as is the odd last device of a die.
    """
    level = _level(level)
    matrix = _matrix(values)

    even = matrix.shape[1] - matrix.shape[1] % 2
    differences = (matrix[:, 0:even:2] - matrix[:, 1:even:2]).ravel()
    kept = differences[~np.isnan(differences)]
    if kept.size < 2:
        raise VarianceError(f"at least 2 complete pairs are needed, found {kept.size}")

    square_sum = float(np.sum(kept ** 2)) / 2
    low, high = _chi_square_interval(square_sum, kept.size, level)
    return PairLocal(math.sqrt(square_sum / kept.size), low, high, int(kept.size),
                     int(differences.size - kept.size), level)


# family-wise gate

def bonferroni(level: float, count: int) -> float:
    """Level of each of count comparisons so that all of them hold together at level: 1 - (1 - level) / count."""
    level = _level(level)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise VarianceError(f"count must be a whole number of at least 1, found {count!r}")
    return 1 - (1 - level) / int(count)


def _ratio_bound(ratio: Ratio, tail: float) -> Bound:
    estimate = float(ratio.estimate)
    if not math.isfinite(estimate):
        raise VarianceError(f"ratio {ratio.name}: estimate is {estimate}")
    if (ratio.error is None) == (ratio.dof is None):
        raise VarianceError(f"ratio {ratio.name}: give either a standard error or degrees of freedom")

    if ratio.error is not None:
        error = float(ratio.error)
        if not (math.isfinite(error) and error > 0):
            raise VarianceError(f"ratio {ratio.name}: standard error must be positive, found {error:g}")
        half = stats.norm.isf(tail) * error
        return Bound(ratio.name, estimate, 1 - half, 1 + half)

    dof = np.atleast_1d(np.asarray(ratio.dof))
    if dof.size not in (1, 2) or not np.issubdtype(dof.dtype, np.integer) or np.any(dof < 1):
        raise VarianceError(f"ratio {ratio.name}: degrees of freedom must be one or two whole numbers "
                            f"of at least 1, found {ratio.dof!r}")
    if dof.size == 1:
        low, high = stats.chi2.ppf([tail, 1 - tail], dof[0]) / dof[0]
    else:
        low, high = stats.f.ppf([tail, 1 - tail], dof[0], dof[1])
    return Bound(ratio.name, estimate, math.sqrt(low), math.sqrt(high))


def family_gate(ratios: Iterable[Ratio], level: float = LEVEL) -> FamilyGate:
    """One gate for all the ratios of a run, each of which is 1 in a correct build.

    With m ratios, each gets the two-sided acceptance band of the hypothesis "ratio = 1" at the
    Bonferroni level 1 - (1 - level) / m:

        standard error s:        1 -/+ z s, z the normal quantile at 1 - (1 - level) / (2 m)
        sample sigma, nu dof:    sqrt(chi2(nu) quantiles / nu)
        two sample sigmas:       sqrt(F(nu1, nu2) quantiles)

    The run passes when every estimate lies in its band. By Boole's inequality a correct build fails
    with probability at most 1 - level, whatever the dependence between the ratios, so a run with many
    ratios does not fail by chance as it would if each ratio were gated at level.
    """
    level = _level(level)
    ratios = list(ratios)
    if not ratios:
        raise VarianceError("no ratios to gate")

    ratio_level = bonferroni(level, len(ratios))
    tail = (1 - ratio_level) / 2
    return FamilyGate(level, ratio_level, tuple(_ratio_bound(ratio, tail) for ratio in ratios))
