from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, replace
from typing import Iterable, Sequence

import numpy as np
from scipy import stats
from scipy.optimize import brentq, nnls

from zoma.errors import ZomaError

TERMS = ("C1", "C2", "C3")
SUBSETS = tuple("+".join(group) for size in (1, 2, 3) for group in itertools.combinations(TERMS, size))
UNITS = {"AVT": "V um", "C1": "V^2 um^2", "C2": "V^2 um^3", "C3": "V^2 um"}

# scoring steps, ln L gain in nats
STEPS = 200
HALVINGS = 40
TOLERANCE = 1e-9
ROUNDING = 1e-12

# pair ratio gate and interval
POOLED_BOUND = 0.15
LEVEL = 0.95
DRAWS = 20000
DRAW_SEED = 2005
LOG_SPAN = 30.0


class FitError(ZomaError, ValueError):
    pass


class PairError(ZomaError, ValueError):
    pass


@dataclass(frozen=True)
class GeometryVariance:
    """Sample variance of VT (V^2) over count samples of one geometry; sizes in um."""
    width: float
    length: float
    le: float
    we: float
    variance: float
    count: int


@dataclass(frozen=True)
class Coefficient:
    name: str
    value: float
    unit: str


@dataclass(frozen=True)
class Fit:
    name: str
    subset: str
    coefficients: tuple[Coefficient, ...]
    k: int
    log_likelihood: float
    aic: float
    delta_aic: float = 0.0
    winner: bool = False

    @property
    def reduces_to(self) -> str:
        """The subset of the coefficients left above zero, equal to subset unless one sits at its bound."""
        return "+".join(term.name for term in self.coefficients if term.value > 0)

    def coefficient(self, name: str) -> float:
        for term in self.coefficients:
            if term.name == name:
                return term.value
        raise KeyError(f"the {self.name} fit {self.subset} has no coefficient {name}")

    def sigma(self, width, length, le=None, we=None):
        """sigma(VT) in V: Pelgrom reads the drawn width and length, the three-term fits Le and We (um)."""
        if self.name == "pelgrom":
            area = np.asarray(width, dtype=float) * np.asarray(length, dtype=float)
            value = self.coefficient("AVT") / np.sqrt(area)
        else:
            if le is None or we is None:
                raise FitError(f"the three-term fit {self.subset} needs Le and We")
            terms = _terms(np.asarray(le, dtype=float), np.asarray(we, dtype=float))
            value = np.sqrt(sum(term.value * terms[term.name] for term in self.coefficients))
        return float(value) if np.ndim(value) == 0 else value


@dataclass(frozen=True)
class Comparison:
    fits: tuple[Fit, ...]

    @property
    def pelgrom(self) -> Fit:
        return self.fits[0]

    @property
    def winner(self) -> Fit:
        return next(fit for fit in self.fits if fit.winner)

    @property
    def pelgrom_delta(self) -> float:
        """AIC of Pelgrom less that of the winning three-term subset; positive when the subset is better."""
        return self.pelgrom.aic - self.winner.aic

    def fit(self, subset: str) -> Fit:
        for fit in self.fits:
            if fit.subset == subset:
                return fit
        raise KeyError(f"no fit {subset}")


# input checks

def _checked(geometries: Iterable[GeometryVariance]) -> dict[str, np.ndarray]:
    geometries = list(geometries)
    if not geometries:
        raise FitError("the geometry set is empty")

    for index, item in enumerate(geometries):
        where = f"geometry {index} (W {item.width:g} um, L {item.length:g} um)"
        for name in ("width", "length", "le", "we"):
            size = float(getattr(item, name))
            if not (math.isfinite(size) and size > 0):
                label = {"le": "Le", "we": "We"}.get(name, name)
                raise FitError(f"{where}: {label} must be positive, found {size:g} um")
        if not isinstance(item.count, (int, np.integer)) or item.count < 2:
            raise FitError(f"{where}: a variance needs at least 2 samples, found {item.count}")
        if not (math.isfinite(item.variance) and item.variance > 0):
            raise FitError(f"{where}: variance must be positive and finite, found {item.variance:g} V^2")

    return {name: np.array([float(getattr(item, name)) for item in geometries])
            for name in ("width", "length", "le", "we", "variance", "count")}


# likelihood

def _log_likelihood(variance: np.ndarray, dof: np.ndarray, model: np.ndarray) -> float:
    scaled = dof * variance / model
    return float(np.sum(stats.chi2.logpdf(scaled, dof) + np.log(dof / model)))


def log_likelihood(geometries: Iterable[GeometryVariance], model) -> float:
    """ln L of model variances sigma^2 (V^2, one a geometry) given the sample variances s^2.

    ln L = sum over geometries of ln f(x; n - 1) + ln((n - 1) / sigma^2), with x = (n - 1) s^2 / sigma^2 and
    f the chi-square density. The second term is the Jacobian that makes each term the density of s^2
    itself, so ln L of every model is a density of the same data and AIC values compare.
    """
    data = _checked(geometries)
    model = np.asarray(model, dtype=float)
    if model.shape != data["variance"].shape or not np.all(model > 0):
        raise FitError(f"the model needs one positive variance a geometry, found {model}")
    return _log_likelihood(data["variance"], data["count"] - 1, model)


def _aic(k: int, value: float) -> float:
    return 2 * k - 2 * value


# pelgrom

def fit_pelgrom(geometries: Iterable[GeometryVariance]) -> Fit:
    """sigma^2 = AVT^2 / (W L) on drawn sizes, AVT in V um."""
    data = _checked(geometries)
    dof = data["count"] - 1
    area = data["width"] * data["length"]

    # closed-form maximum likelihood
    square = float(np.sum(dof * data["variance"] * area) / np.sum(dof))
    value = _log_likelihood(data["variance"], dof, square / area)
    return Fit("pelgrom", "AVT", (Coefficient("AVT", math.sqrt(square), UNITS["AVT"]),), 1, value, _aic(1, value))


# three-term

def _terms(le, we) -> dict[str, np.ndarray]:
    return {"C1": 1 / (le * we), "C2": le ** -3.0, "C3": 1 / we}


def _weighted_nnls(design: np.ndarray, target: np.ndarray, weights: np.ndarray) -> np.ndarray:
    root = np.sqrt(weights / weights.max())
    solution, _ = nnls(design * root[:, None], target * root)
    return solution


def _maximise(design: np.ndarray, variance: np.ndarray, dof: np.ndarray, subset: str) -> np.ndarray:
    """Coefficients >= 0 of variance = design @ coefficients at the largest ln L.

    Fisher scoring, which for this likelihood is least squares weighted by (n - 1) / sigma^4; each
    step is a non-negative least-squares solve, so a coefficient that wants to go below zero stays
    at exactly 0.
    """
    # start from relative least squares
    scale = design.max(axis=0)
    design = design / scale
    coefficients = _weighted_nnls(design, variance, dof / variance ** 2)
    best = _log_likelihood(variance, dof, design @ coefficients)

    # scoring steps
    for _ in range(STEPS):
        step = _weighted_nnls(design, variance, dof / (design @ coefficients) ** 2) - coefficients

        # a full step can overshoot where the model is far from the data; halve it until ln L rises
        for _ in range(HALVINGS):
            trial = coefficients + step
            value = _log_likelihood(variance, dof, design @ trial)
            if value >= best:
                break
            step = step / 2
        else:
            return coefficients / scale

        coefficients, gain, best = trial, value - best, value
        if gain < TOLERANCE:
            return coefficients / scale

    raise FitError(f"the three-term fit {subset} did not converge in {STEPS} steps")


def fit_three_term(geometries: Iterable[GeometryVariance], subset: str) -> Fit:
    """sigma^2 = C1 / (Le We) + C2 / Le^3 + C3 / We over the terms of subset, every coefficient >= 0.

    The model is the area, 1/Le^3 and 1/We model of "Measurements and Modeling of Intrinsic Fluctuations
    in MOSFET Threshold Voltage", section 3. k counts the coefficients left above zero: a fit whose
    coefficient sits at its bound has the same model and ln L as the smaller subset.
    """
    if subset not in SUBSETS:
        raise FitError(f"subset {subset!r} is not one of {', '.join(SUBSETS)}")
    data = _checked(geometries)
    dof = data["count"] - 1
    names = subset.split("+")
    terms = _terms(data["le"], data["we"])

    # fit over the subset
    design = np.column_stack([terms[name] for name in names])
    values = _maximise(design, data["variance"], dof, subset)

    # a term under ROUNDING of the model variance at every geometry is solver rounding; set it to 0
    # so that the fit counts as the smaller subset it is
    share = design * values / (design @ values)[:, None]
    values[np.all(share < ROUNDING, axis=0)] = 0.0
    value = _log_likelihood(data["variance"], dof, design @ values)
    k = int(np.count_nonzero(values > 0))
    coefficients = tuple(Coefficient(name, float(number), UNITS[name]) for name, number in zip(names, values))
    return Fit("three-term", subset, coefficients, k, value, _aic(k, value))


# comparison

def compare(geometries: Iterable[GeometryVariance]) -> Comparison:
    """Pelgrom and the seven three-term subsets of one device, body bias and extractor.

    The winner is the three-term subset of least AIC among those whose coefficients are all above
    zero; every fit at a bound has such a smaller subset with the same ln L and k. delta_aic is taken
    against the least AIC of all eight fits, Pelgrom included.
    """
    geometries = list(geometries)
    fits = [fit_pelgrom(geometries)] + [fit_three_term(geometries, subset) for subset in SUBSETS]

    # winner among whole subsets
    whole = [fit for fit in fits[1:] if fit.reduces_to == fit.subset]
    winner = min(whole, key=lambda fit: fit.aic)
    best = min(fit.aic for fit in fits)
    return Comparison(tuple(replace(fit, delta_aic=fit.aic - best, winner=fit is winner) for fit in fits))


# pair ratio

@dataclass(frozen=True)
class PairRatio:
    """Pair ratio of one geometry; dropped is 1 when an odd last sample was left out."""
    sigma_vt: float
    sigma_pair: float
    ratio: float
    low: float
    high: float
    pairs: int
    dropped: int


@dataclass(frozen=True)
class PooledRatio:
    ratio: float
    low: float
    high: float
    pairs: int
    geometries: int
    dropped: int


@dataclass(frozen=True)
class _Pairs:
    vt: np.ndarray
    differences: np.ndarray
    dropped: int

    @property
    def count(self) -> int:
        return self.differences.size

    @property
    def within(self) -> float:
        """Half the sum of squared pair differences, with count degrees of freedom."""
        return float(np.sum(self.differences ** 2) / 2)

    @property
    def between(self) -> float:
        """Half the sum of squared deviations of the pair sums, with count - 1 degrees of freedom."""
        sums = self.vt[0::2] + self.vt[1::2]
        return float(np.sum((sums - sums.mean()) ** 2) / 2)

    @property
    def sigma_vt(self) -> float:
        return float(np.std(self.vt, ddof=1))


def _pairs(samples, label: str) -> _Pairs:
    vt = np.asarray(samples, dtype=float)
    if vt.ndim != 1:
        raise PairError(f"{label}: VT samples must be one-dimensional, found shape {vt.shape}")
    bad = np.nonzero(~np.isfinite(vt))[0]
    if bad.size:
        raise PairError(f"{label}: VT sample {bad[0]} is {vt[bad[0]]}")

    # the odd last sample is left out of sigma(VT) too, so that both sigmas and the interval come
    # from the same 2m samples
    dropped = vt.size % 2
    vt = vt[:vt.size - dropped]
    if vt.size < 4:
        raise PairError(f"{label}: at least 2 pairs are needed, found {vt.size // 2}")

    pairs = _Pairs(vt, vt[0::2] - vt[1::2], dropped)
    if pairs.within == 0 or pairs.sigma_vt == 0:
        raise PairError(f"{label}: the samples have no spread")
    return pairs


def pair_sigma(differences) -> float:
    """Single-device sigma from neighbouring pair differences: sigma(dVT) / sqrt(2).

    dVT of identically drawn neighbours has zero mean, so sigma(dVT) is the root mean square.
    """
    return float(np.sqrt(np.mean(np.square(differences)))) / math.sqrt(2)


def _bounds(level: float) -> tuple[float, float]:
    level = float(level)
    if not 0 < level < 1:
        raise PairError(f"level must lie between 0 and 1, found {level:g}")
    return (1 - level) / 2, (1 + level) / 2


def _ratio(spread: float) -> float:
    """Ratio from spread = (1 + c) / (1 - c), c the correlation of the two devices of a pair."""
    return math.sqrt(2 / (1 + spread))


def pair_ratio(samples, level: float = LEVEL) -> PairRatio:
    """sigma(dVT)/sqrt(2) over sigma(VT) of one geometry, samples 2k and 2k + 1 forming a pair.

    The comparison of "Measurements and Modeling of Intrinsic Fluctuations in MOSFET Threshold Voltage",
    section 3, with the sqrt(2) of "Local variation, matched pairs and sample size", on matched pairs.

    The interval is exact for normal pairs whose two devices have one sigma and a correlation c, the
    ratio being sqrt(1 - c). The pair differences and pair sums are independent, and with m pairs
    (between / within) m / ((m - 1) q) follows F(m - 1, m), q = (1 + c) / (1 - c); the F quantiles
    bound q and so the ratio. Both sigmas come from the same samples, so treating them as independent
    estimates would widen the interval.
    """
    lower, upper = _bounds(level)
    pairs = _pairs(samples, "geometry")
    m = pairs.count
    sigma_pair = pair_sigma(pairs.differences)

    observed = pairs.between / pairs.within * m / (m - 1)
    f_low, f_high = stats.f.ppf([lower, upper], m - 1, m)
    return PairRatio(pairs.sigma_vt, sigma_pair, sigma_pair / pairs.sigma_vt,
                     _ratio(observed / f_low), _ratio(observed / f_high), m, pairs.dropped)


def _pooled_interval(parts: Sequence[_Pairs], level: float) -> tuple[float, float]:
    """Bounds of a ratio common to every geometry, by inverting the exact law of the pooled statistic.

    The pooled ratio squared is T = sum (2m - 1) D / (D + S) / M over the geometries, D and S being the
    within and between sums of one geometry and M the pairs of all. At spread q, D / (D + S) is
    distributed as A / (A + q C), A and C chi-square with m and m - 1 degrees of freedom. The quantiles
    of T at q come from seeded draws of A and C, so the bounds repeat from run to run.
    """
    lower, upper = _bounds(level)

    # observed statistic
    total = sum(part.count for part in parts)
    weights = np.array([2 * part.count - 1 for part in parts], dtype=float)[:, None]
    observed = sum((2 * part.count - 1) * part.within / (part.within + part.between) for part in parts) / total

    # seeded draws
    generator = np.random.default_rng(DRAW_SEED)
    within = np.array([generator.chisquare(part.count, DRAWS) for part in parts])
    between = np.array([generator.chisquare(part.count - 1, DRAWS) for part in parts])

    def quantile(log_spread: float, probability: float) -> float:
        pooled = np.sum(weights * within / (within + math.exp(log_spread) * between), axis=0) / total
        return float(np.quantile(pooled, probability)) - observed

    # T falls as q rises, so a quantile already at or below T at q = 0 never meets it; that bound is
    # pinned at q = 0, a ratio of sqrt(2)
    spreads = []
    for probability in (lower, upper):
        if quantile(-LOG_SPAN, probability) <= 0:
            spreads.append(0.0)
        else:
            spreads.append(math.exp(brentq(quantile, -LOG_SPAN, LOG_SPAN, args=(probability,), xtol=1e-10)))
    return _ratio(spreads[1]), _ratio(spreads[0])


def pooled_ratio(geometries: Iterable, level: float = LEVEL) -> PooledRatio:
    """Pair ratio pooled over a device: every pair's dVT over its geometry's sigma(VT), then sigma / sqrt(2).

    geometries holds one array of VT samples a geometry. The caller's gate is |ratio - 1| <= POOLED_BOUND.
    """
    _bounds(level)
    parts = [_pairs(samples, f"geometry {index}") for index, samples in enumerate(geometries)]
    if not parts:
        raise PairError("no geometries to pool")

    normalised = np.concatenate([part.differences / part.sigma_vt for part in parts])
    low, high = _pooled_interval(parts, level)
    return PooledRatio(pair_sigma(normalised), low, high, normalised.size, len(parts),
                       sum(part.dropped for part in parts))
