import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from zoma.device import variance
from zoma.device.variance import Ratio, VarianceError

from planted import apply_patch, copy_tree, own_module, run_tests

FAULTS = Path(__file__).parents[1] / "faults"
TOTAL_TEST = "tests/device/test_variance.py::test_total_sigma_of_equal_parts"

# nested sample, VT in V
DIES, DEVICES = 2000, 20
MEAN_VT = 0.45
HAND = np.array([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]) * 1e-3


def nested(global_sigma, local_sigma, seed, dies=DIES, devices=DEVICES):
    generator = np.random.default_rng(seed)
    return (MEAN_VT + generator.normal(0, global_sigma, (dies, 1))
            + generator.normal(0, local_sigma, (dies, devices)))


def errors(global_sigma, local_sigma, dies=DIES, devices=DEVICES):
    """Large-sample standard errors of the two sigmas at the true components."""
    between = local_sigma**2 + devices * global_sigma**2
    local = local_sigma / math.sqrt(2 * dies * (devices - 1))
    global_variance = math.sqrt(2 * (between**2 / (dies - 1) + local_sigma**4 / (dies * (devices - 1)))) / devices
    return global_variance / (2 * global_sigma), local


# total of the parts

def test_total_sigma_of_equal_parts():
    found = variance.total_sigma(14.14e-3, 14.14e-3)
    message = f"total sigma {found * 1e3:.2f} mV against 20.00 mV"
    assert abs(found - 20.0e-3) < 0.01e-3, message


@pytest.mark.parametrize("parts", [(-1e-3, 1e-3), (1e-3, math.nan), (math.inf, 0.0)])
def test_total_sigma_refused(parts):
    with pytest.raises(VarianceError, match="must be finite and not negative"):
        variance.total_sigma(*parts)


# components

def test_components_by_hand():
    # die means 2, 5 and 8 mV: MS_within 6/6 and MS_between 3 (9 + 0 + 9) / 2 in mV^2
    result = variance.components(HAND)
    assert result.ms_within == pytest.approx(1e-6)
    assert result.ms_between == pytest.approx(27e-6)
    assert (result.df_within, result.df_between, result.per_die) == (6, 2, 3.0)
    assert result.sigma_local == pytest.approx(1e-3)
    assert result.sigma_global == pytest.approx(math.sqrt(26 / 3) * 1e-3)
    assert result.sigma_total == pytest.approx(math.sqrt(29 / 3) * 1e-3)
    assert result.balanced and not result.global_zero and result.notes == ()

    low, high = (math.sqrt(6e-6 / stats.chi2.ppf(q, 6)) for q in (0.975, 0.025))
    assert (result.local_low, result.local_high) == (pytest.approx(low), pytest.approx(high))
    for name in ("local", "global", "total"):
        assert getattr(result, f"{name}_low") <= getattr(result, f"sigma_{name}") <= getattr(result, f"{name}_high")


def test_components_unequal_counts():
    values = np.array([[1.0, 2.0, 3.0, np.nan], [4.0, 6.0, np.nan, np.nan], [7.0, 8.0, 9.0, 10.0]]) * 1e-3
    result = variance.components(values)

    # n0 = (9 - (9 + 4 + 16) / 9) / 2
    assert result.per_die == pytest.approx(26 / 9)
    assert not result.balanced
    assert (result.samples, result.lost, result.df_within, result.df_between) == (9, 3, 6, 2)
    assert result.ms_within == pytest.approx((2 + 2 + 5) / 6 * 1e-6)
    assert any("n0 = 2.889" in note and "approximate" in note for note in result.notes)


@pytest.mark.parametrize("global_sigma, local_sigma", [(20e-3, 8e-3), (8e-3, 20e-3)])
def test_nested_sample_returns_components(global_sigma, local_sigma):
    result = variance.components(nested(global_sigma, local_sigma, seed=130))
    global_error, local_error = errors(global_sigma, local_sigma)
    found = (f"sigma_global {result.sigma_global * 1e3:.3f} mV, sigma_local {result.sigma_local * 1e3:.3f} mV "
             f"against {global_sigma * 1e3:.3f} and {local_sigma * 1e3:.3f} mV")
    assert abs(result.sigma_global - global_sigma) < 5 * global_error, found
    assert abs(result.sigma_local - local_sigma) < 5 * local_error, found
    assert result.sigma_total == pytest.approx(math.hypot(global_sigma, local_sigma), rel=0.05)
    assert result.global_low < global_sigma < result.global_high
    assert result.local_low < local_sigma < result.local_high
    assert not result.global_zero


def test_nested_sample_with_lost_samples():
    values = nested(8e-3, 20e-3, seed=7)
    generator = np.random.default_rng(8)
    values[generator.integers(0, DIES, 300), generator.integers(0, DEVICES, 300)] = np.nan
    result = variance.components(values)
    global_error, local_error = errors(8e-3, 20e-3)
    assert not result.balanced
    assert DEVICES - 1 < result.per_die < DEVICES
    assert abs(result.sigma_global - 8e-3) < 5 * global_error
    assert abs(result.sigma_local - 20e-3) < 5 * local_error


def test_between_below_within_sets_global_zero():
    # every die mean is 2 mV, so MS_between is 0
    values = np.array([[1.0, 3.0], [3.0, 1.0], [0.0, 4.0]]) * 1e-3
    result = variance.components(values)
    assert result.global_zero
    assert result.sigma_global == 0.0
    assert result.global_low == 0.0
    assert result.sigma_total == result.sigma_local
    assert any("below MS_within" in note and "set to 0" in note for note in result.notes)


@pytest.mark.parametrize("values, message", [
    (np.empty((0, DEVICES)), "empty"),
    (np.empty((DIES, 0)), "empty"),
    (HAND[0], "2-D array of dies by devices"),
    (HAND[:1], "found 1 die, at least 2"),
    (HAND[:, :1], "die 0 has 1 device left"),
    (np.array([[1.0, 2.0], [3.0, np.nan], [4.0, 5.0]]), "die 1 has 1 device left"),
    (np.array([[1.0, 2.0], [np.nan, np.nan], [4.0, 5.0]]), "die 1 holds no VT"),
    (np.array([[1.0, 2.0], [3.0, np.inf]]), "die 1 device 1 holds inf"),
    (np.array([[1.0, -np.inf], [3.0, 4.0]]), "die 0 device 1 holds -inf"),
])
def test_components_refused(values, message):
    with pytest.raises(VarianceError, match=message):
        variance.components(values)


def test_level_refused():
    with pytest.raises(VarianceError, match="level must lie between 0 and 1"):
        variance.components(HAND, level=95)


# neighbouring pairs

def test_pair_local_recovers_local_part():
    result = variance.pair_local(nested(20e-3, 8e-3, seed=21))
    error = 8e-3 / math.sqrt(2 * result.pairs)
    message = f"pair sigma {result.sigma * 1e3:.3f} mV against 8.000 mV"
    assert result.pairs == DIES * DEVICES // 2
    assert abs(result.sigma - 8e-3) < 5 * error, message
    assert result.low < 8e-3 < result.high


def test_pair_local_by_hand():
    # pairs (1, 3), (2, 2) and (5, 1) mV on two dies; the odd last device and the pair with a lost one are left out
    values = np.array([[1.0, 3.0, 2.0, 2.0, 9.0], [5.0, 1.0, np.nan, 4.0, 9.0]]) * 1e-3
    result = variance.pair_local(values)
    assert (result.pairs, result.dropped) == (3, 1)
    assert result.sigma == pytest.approx(math.sqrt(20 / 6) * 1e-3)

    with pytest.raises(VarianceError, match="at least 2 complete pairs"):
        variance.pair_local(values[:, 2:4])


# family-wise gate

def test_bonferroni():
    assert variance.bonferroni(0.95, 1) == pytest.approx(0.95)
    assert variance.bonferroni(0.95, 60) == pytest.approx(1 - 0.05 / 60)
    for count in (0, 2.0, True):
        with pytest.raises(VarianceError, match="whole number"):
            variance.bonferroni(0.95, count)


def test_family_gate_bounds():
    ratios = [Ratio("normal", 1.0, error=0.02), Ratio("sigma", 1.0, dof=50), Ratio("two sigmas", 1.0, dof=(40, 60))]
    gate = variance.family_gate(ratios)
    tail = 0.05 / 6
    assert gate.ratio_level == pytest.approx(1 - 0.05 / 3)
    normal, sigma, both = gate.bounds
    assert normal.high - 1 == pytest.approx(stats.norm.isf(tail) * 0.02)
    assert sigma.low == pytest.approx(math.sqrt(stats.chi2.ppf(tail, 50) / 50))
    assert both.high == pytest.approx(math.sqrt(stats.f.isf(tail, 40, 60)))
    assert gate.passed


def test_family_gate_names_the_ratio_outside():
    gate = variance.family_gate([Ratio("nfet_01v8", 1.01, error=0.02), Ratio("pfet_01v8", 1.3, error=0.02)])
    assert gate.outside == ("pfet_01v8",)
    assert not gate.passed


def test_family_gate_holds_level_over_sixty_ratios():
    # sixty correct ratios a run: each gated alone at 95% a run fails nearly always, gated together about 5%
    count, runs = 60, 4000
    gate = variance.family_gate([Ratio(f"ratio {k}", 1.0, dof=30) for k in range(count)])
    low, high = gate.bounds[0].low, gate.bounds[0].high
    generator = np.random.default_rng(15)
    ratios = np.sqrt(generator.chisquare(30, (runs, count)) / 30)
    failed = np.mean(np.any((ratios < low) | (ratios > high), axis=1))
    alone = np.sqrt(stats.chi2.ppf([0.025, 0.975], 30) / 30)
    failed_alone = np.mean(np.any((ratios < alone[0]) | (ratios > alone[1]), axis=1))
    assert 0.035 < failed < 0.065
    assert failed_alone > 0.9


@pytest.mark.parametrize("ratios, message", [
    ([], "no ratios"),
    ([Ratio("a", 1.0)], "either a standard error or degrees of freedom"),
    ([Ratio("a", 1.0, error=0.1, dof=10)], "either a standard error or degrees of freedom"),
    ([Ratio("a", 1.0, error=0.0)], "standard error must be positive"),
    ([Ratio("a", 1.0, dof=0)], "degrees of freedom"),
    ([Ratio("a", 1.0, dof=(10, 20, 30))], "degrees of freedom"),
    ([Ratio("a", math.nan, error=0.1)], "estimate is nan"),
])
def test_family_gate_refused(ratios, message):
    with pytest.raises(VarianceError, match=message):
        variance.family_gate(ratios)


# planted fault

def test_sigmas_summed_fault_is_caught(tmp_path):
    clean, faulty = tmp_path / "clean", tmp_path / "faulty"
    for folder in (clean, faulty):
        copy_tree(folder)

    done = apply_patch(faulty, FAULTS / "sigmas_summed.patch")
    assert done.returncode == 0, done.stdout + done.stderr

    for folder in (clean, faulty):
        found, error = own_module(folder, "zoma.device.variance")
        assert found, error

    passed = run_tests(clean, TOTAL_TEST)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    failed = run_tests(faulty, TOTAL_TEST)
    assert failed.returncode == 1, failed.stdout + failed.stderr
    assert "total sigma 28.28 mV against 20.00 mV" in failed.stdout
