import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from zoma.device import mismatch
from zoma.device.mismatch import FitError, GeometryVariance, PairError

from planted import apply_patch, copy_tree, own_module, run_tests

FAULTS = Path(__file__).parents[1] / "faults"
THREE_TERM_TEST = "tests/device/test_mismatch_fits.py::test_three_term_synthetic_coefficients"
POOLED_TEST = "tests/device/test_mismatch_fits.py::test_pooled_ratio_ten_thousand_pairs"

# synthetic set: coefficients in V^2 um^2, V^2 um^3 and V^2 um, shrinks and sizes in um
C1, C2, C3 = 2.5e-5, 2e-7, 4e-6
DL, DW = 0.02, 0.05
COUNT = 10**6
SIZES = ((10.0, 10.0), (10.0, 0.15), (0.42, 10.0), (0.42, 0.15), (1.0, 1.0), (2.0, 0.5),
         (0.5, 2.0), (5.0, 0.15), (0.42, 1.0), (1.0, 0.15), (3.0, 3.0), (0.7, 0.25))

# neighbouring pairs, VT in V
HAND_VT = np.array([1.0, 3.0, 2.0, 2.0, 5.0, 1.0]) * 1e-3


def synthetic(c1=C1, c2=C2, c3=C3, dl=DL, dw=DW, count=COUNT):
    geometries = []
    for width, length in SIZES:
        le, we = length - dl, width - dw
        variance = c1 / (le * we) + c2 / le**3 + c3 / we
        geometries.append(GeometryVariance(width, length, le, we, variance, count))
    return geometries


# three-term fits

def test_three_term_synthetic_coefficients():
    fit = mismatch.compare(synthetic()).fit("C1+C2+C3")
    found = [fit.coefficient(name) for name in mismatch.TERMS]
    message = (f"three-term C1 {found[0]:.4g} C2 {found[1]:.4g} C3 {found[2]:.4g} "
               f"against {C1:.4g} {C2:.4g} {C3:.4g}")
    assert all(value == pytest.approx(expected, rel=0.01) for value, expected in zip(found, (C1, C2, C3))), message


def test_three_term_synthetic_winner():
    comparison = mismatch.compare(synthetic())
    winner = comparison.winner
    assert winner.subset == "C1+C2+C3"
    assert winner.k == 3
    assert winner.delta_aic == pytest.approx(0.0, abs=1e-6)
    assert comparison.pelgrom_delta > 0
    assert [fit.winner for fit in comparison.fits].count(True) == 1
    assert all(fit.delta_aic >= 0 for fit in comparison.fits)
    assert {term.unit for term in winner.coefficients} == {"V^2 um^2", "V^2 um^3", "V^2 um"}


def test_area_term_alone_picks_c1():
    comparison = mismatch.compare(synthetic(c2=0.0, c3=0.0))
    winner = comparison.winner
    assert winner.subset == "C1"
    assert winner.coefficient("C1") == pytest.approx(C1, rel=1e-6)

    # a subset that keeps C1 drops its other terms and scores as C1 alone
    for subset in ("C1+C2", "C1+C3", "C1+C2+C3"):
        fit = comparison.fit(subset)
        assert fit.reduces_to == "C1"
        assert fit.k == 1
        assert fit.aic == pytest.approx(winner.aic, abs=1e-6)
        assert not fit.winner


def test_pelgrom_matches_c1_on_drawn_sizes():
    comparison = mismatch.compare(synthetic(c2=0.0, c3=0.0, dl=0.0, dw=0.0))
    pelgrom = comparison.pelgrom
    assert pelgrom.coefficient("AVT") == pytest.approx(math.sqrt(C1), rel=1e-6)
    assert pelgrom.k == 1
    assert pelgrom.aic == pytest.approx(comparison.fit("C1").aic, abs=1e-6)
    assert comparison.winner.subset == "C1"


def test_bound_coefficient_is_zero():
    # C2 below zero: the best unbounded fit would return it negative
    comparison = mismatch.compare(synthetic(c2=-2e-8))
    for fit in comparison.fits:
        assert all(term.value >= 0 for term in fit.coefficients), fit
    full = comparison.fit("C1+C2+C3")
    assert full.coefficient("C2") == 0.0
    assert full.reduces_to == "C1+C3"
    assert full.k == 2
    assert comparison.winner.subset == "C1+C3"


def test_noisy_fits_stay_non_negative():
    generator = np.random.default_rng(7)
    for _ in range(20):
        geometries = [replace(item, count=50, variance=item.variance * generator.chisquare(49) / 49)
                      for item in synthetic()]
        comparison = mismatch.compare(geometries)
        for fit in comparison.fits:
            assert all(term.value >= 0 for term in fit.coefficients), fit
            assert fit.k == len(fit.reduces_to.split("+"))
        assert comparison.winner.reduces_to == comparison.winner.subset


def test_log_likelihood_is_density_of_variance():
    geometries = synthetic()[:4]
    geometries = [replace(item, count=count, variance=item.variance * scale)
                  for item, count, scale in zip(geometries, (5, 30, 200, 2), (0.7, 1.2, 1.0, 2.5))]
    model = np.array([item.variance for item in synthetic()[:4]])
    dof = np.array([item.count - 1 for item in geometries])
    variance = np.array([item.variance for item in geometries])

    # s^2 is gamma distributed with shape (n - 1) / 2 and scale 2 sigma^2 / (n - 1)
    expected = np.sum(stats.gamma.logpdf(variance, dof / 2, scale=2 * model / dof))
    assert mismatch.log_likelihood(geometries, model) == pytest.approx(expected, rel=1e-12)


def test_fit_sigma():
    comparison = mismatch.compare(synthetic())
    width, length = 0.42, 0.15
    le, we = length - DL, width - DW
    pelgrom = comparison.pelgrom
    assert pelgrom.sigma(width, length) == pytest.approx(pelgrom.coefficient("AVT") / math.sqrt(width * length))

    full = comparison.fit("C1+C2+C3")
    expected = math.sqrt(C1 / (le * we) + C2 / le**3 + C3 / we)
    assert full.sigma(width, length, le, we) == pytest.approx(expected, rel=1e-6)
    assert full.sigma(np.array([width, 1.0]), np.array([length, 1.0]),
                      np.array([le, 1 - DL]), np.array([we, 1 - DW])).shape == (2,)
    with pytest.raises(FitError, match="needs Le and We"):
        full.sigma(width, length)


@pytest.mark.parametrize("change, message", [
    (dict(count=1), "at least 2 samples"),
    (dict(variance=math.nan), "variance must be positive"),
    (dict(variance=-1e-6), "variance must be positive"),
    (dict(le=0.0), "Le must be positive"),
    (dict(le=-0.1), "Le must be positive"),
    (dict(we=0.0), "We must be positive"),
])
def test_fit_inputs_refused(change, message):
    geometries = synthetic()
    geometries[3] = replace(geometries[3], **change)
    for fit in (mismatch.compare, mismatch.fit_pelgrom, lambda items: mismatch.fit_three_term(items, "C1")):
        with pytest.raises(FitError, match=f"geometry 3 .*{message}"):
            fit(geometries)


def test_empty_set_refused():
    with pytest.raises(FitError, match="empty"):
        mismatch.compare([])
    with pytest.raises(FitError, match="not one of"):
        mismatch.fit_three_term(synthetic(), "C1+C4")


# pair ratio

def test_pair_ratio_by_hand():
    # pairs (1, 3), (2, 2) and (5, 1) mV: dVT rms sqrt(20/3) mV against sigma(VT) sqrt(11.33/5) mV
    result = mismatch.pair_ratio(HAND_VT)
    assert result.pairs == 3
    assert result.dropped == 0
    assert result.sigma_vt == pytest.approx(math.sqrt(34 / 3 / 5) * 1e-3)
    assert result.sigma_pair == pytest.approx(math.sqrt(10 / 3) * 1e-3)
    assert result.ratio == pytest.approx(1.21268, rel=1e-5)
    assert result.low < result.ratio < result.high <= math.sqrt(2)


def test_pair_ratio_odd_sample():
    even = mismatch.pair_ratio(HAND_VT)
    odd = mismatch.pair_ratio(np.append(HAND_VT, 9e-3))
    assert odd.dropped == 1
    assert odd.pairs == 3
    assert (odd.sigma_vt, odd.ratio, odd.low, odd.high) == (even.sigma_vt, even.ratio, even.low, even.high)


@pytest.mark.parametrize("correlation", [0.0, 0.5])
def test_pair_interval_covers(correlation):
    generator = np.random.default_rng(11)
    truth = math.sqrt(1 - correlation)
    trials = 2000
    covered = 0
    for _ in range(trials):
        first, other = generator.normal(size=(2, 25))
        second = correlation * first + math.sqrt(1 - correlation**2) * other
        result = mismatch.pair_ratio(0.4 + 0.01 * np.column_stack([first, second]).ravel())
        covered += result.low <= truth <= result.high
    assert 0.935 <= covered / trials <= 0.965


@pytest.mark.parametrize("samples, message", [
    (HAND_VT[:2], "at least 2 pairs are needed, found 1"),
    (HAND_VT[:3], "at least 2 pairs are needed, found 1"),
    (HAND_VT[:1], "at least 2 pairs are needed, found 0"),
    (np.array([0.4, 0.4, 0.4, 0.4]), "no spread"),
    (np.append(HAND_VT[:5], math.nan), "is nan"),
])
def test_pair_inputs_refused(samples, message):
    with pytest.raises(PairError, match=message):
        mismatch.pair_ratio(samples)
    with pytest.raises(PairError, match=message):
        mismatch.pooled_ratio([HAND_VT, samples])


def test_pooled_ratio_ten_thousand_pairs():
    generator = np.random.default_rng(130)
    geometries = [generator.normal(0.4 + 0.02 * k, 0.002 * (k + 1), 2500) for k in range(7)]
    geometries.append(generator.normal(0.6, 0.03, 2501))
    result = mismatch.pooled_ratio(geometries)
    assert result.pairs == 10000
    message = f"pooled ratio {result.ratio:.4f} over {result.pairs} pairs against 1 within 2%"
    assert abs(result.ratio - 1) < 0.02, message
    assert result.low < 1 < result.high
    assert result.dropped == 1
    assert abs(result.ratio - 1) < mismatch.POOLED_BOUND


def test_pooled_ratio_correlated_pairs():
    generator = np.random.default_rng(5)
    geometries = []
    for k in range(6):
        first, other = generator.normal(size=(2, 400))
        second = 0.5 * first + math.sqrt(0.75) * other
        geometries.append((k + 1) * 1e-3 * np.column_stack([first, second]).ravel())
    result = mismatch.pooled_ratio(geometries)
    assert result.low < math.sqrt(0.5) < result.high
    assert result.high < 1 - mismatch.POOLED_BOUND
    assert result.geometries == 6


def test_pooled_interval_repeats():
    geometries = [HAND_VT, HAND_VT[::-1] * 2]
    assert mismatch.pooled_ratio(geometries) == mismatch.pooled_ratio(geometries)
    with pytest.raises(PairError, match="no geometries"):
        mismatch.pooled_ratio([])


def test_pooled_bound():
    assert mismatch.POOLED_BOUND == 0.15


# planted faults

@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    copy_tree(folder)
    found, error = own_module(folder, "zoma.device.mismatch")
    assert found, error
    passed = run_tests(folder, THREE_TERM_TEST, POOLED_TEST)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    return folder


def faulty_copy(folder, patch):
    copy_tree(folder)
    done = apply_patch(folder, FAULTS / patch)
    assert done.returncode == 0, done.stdout + done.stderr
    found, error = own_module(folder, "zoma.device.mismatch")
    assert found, error


def test_le_we_exchanged_fault_is_caught(clean, tmp_path):
    faulty_copy(tmp_path, "le_we_exchanged.patch")
    failed = run_tests(tmp_path, THREE_TERM_TEST)
    assert failed.returncode == 1, failed.stdout + failed.stderr
    assert "three-term C1" in failed.stdout
    assert f"against {C1:.4g} {C2:.4g} {C3:.4g}" in failed.stdout


def test_missing_sqrt2_fault_is_caught(clean, tmp_path):
    faulty_copy(tmp_path, "missing_sqrt2.patch")
    failed = run_tests(tmp_path, POOLED_TEST)
    assert failed.returncode == 1, failed.stdout + failed.stderr
    assert "pooled ratio 1.4" in failed.stdout
