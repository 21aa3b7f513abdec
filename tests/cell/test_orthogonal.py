import numpy as np
import pytest

from zoma.cell import orthogonal
from zoma.cell.orthogonal import DesignError
from zoma.propagation import PropagationError, cell_sigma

BUILT = (1, 2, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 56, 64)


@pytest.mark.parametrize("order", BUILT)
def test_hadamard_rows_are_orthogonal_and_normalised(order):
    matrix = orthogonal.hadamard(order)
    assert matrix.shape == (order, order)
    assert np.array_equal(matrix @ matrix.T, order * np.eye(order))
    assert np.all(matrix[0] == 1) and np.all(matrix[:, 0] == 1)


@pytest.mark.parametrize("order", [3, 6, 52, 0, 257])
def test_hadamard_order_not_built_fails(order):
    with pytest.raises(DesignError):
        orthogonal.hadamard(order)


@pytest.mark.parametrize("bad", [2.5, "32", None])
def test_hadamard_order_garbled_fails(bad):
    with pytest.raises(DesignError):
        orthogonal.hadamard(bad)


# the transistor counts of the five cells, and the edges just below and at an order
@pytest.mark.parametrize("factors, order", [(30, 32), (32, 36), (34, 36), (18, 20), (40, 44), (31, 32), (3, 4),
                                            (4, 8), (1, 2)])
def test_order_is_the_smallest_above_the_factor_count(factors, order):
    assert orthogonal.order_for(factors) == order
    assert orthogonal.two_level(factors).shape == (order, factors)


def test_order_of_no_factors_fails():
    with pytest.raises(DesignError):
        orthogonal.order_for(0)


def test_design_returns_exact_slopes_of_a_linear_delay():
    generator = np.random.default_rng(15)
    factors = 30
    slopes = generator.normal(0, 1e-10, factors)          # s/V, mixed signs
    steps = generator.uniform(0.01, 0.06, factors)         # V
    levels = orthogonal.two_level(factors)
    delays = 2.2e-10 + (levels * steps) @ slopes
    found = orthogonal.main_effects(levels, delays, steps)
    assert np.allclose(found, slopes, rtol=1e-9, atol=1e-22)


def test_central_differences_return_exact_slopes_of_a_linear_delay():
    slopes = np.array([1.2e-10, -3.0e-11, 4.0e-12])
    steps = np.array([0.053, 0.018, 0.021])
    plus = 1e-9 + slopes * steps
    minus = 1e-9 - slopes * steps
    assert np.allclose(orthogonal.central_differences(plus, minus, steps), slopes, rtol=1e-9)


def test_design_and_central_differences_agree_on_a_linear_delay():
    slopes = np.array([2e-10, -1e-10, 5e-11, 0.0, 3e-11])
    steps = np.array([0.05, 0.03, 0.02, 0.01, 0.04])
    levels = orthogonal.two_level(slopes.size)
    design = orthogonal.main_effects(levels, 1e-9 + (levels * steps) @ slopes, steps)
    central = orthogonal.central_differences(1e-9 + slopes * steps, 1e-9 - slopes * steps, steps)
    assert np.allclose(design, central, rtol=1e-9, atol=1e-20)


def test_unbalanced_levels_fail():
    levels = orthogonal.two_level(3).copy()
    levels[0, 0] = -levels[0, 0]
    with pytest.raises(DesignError):
        orthogonal.main_effects(levels, np.zeros(4), np.ones(3))


@pytest.mark.parametrize("responses", [np.zeros(3), np.array([0.0, 1.0, np.nan, 0.0])])
def test_short_or_garbled_responses_fail(responses):
    with pytest.raises(DesignError):
        orthogonal.main_effects(orthogonal.two_level(3), responses, np.ones(3))


@pytest.mark.parametrize("steps", [np.array([1.0, 0.0, 1.0]), np.array([1.0, -1.0, 1.0]), np.ones(2)])
def test_zero_negative_or_missing_steps_fail(steps):
    with pytest.raises(DesignError):
        orthogonal.main_effects(orthogonal.two_level(3), np.zeros(4), steps)


# the sum of variances

def test_cell_sigma_of_equal_parts_sums_variances():
    # 0.1 ps/mV times 141.4 mV twice: 14.14 ps and 14.14 ps give 20.0 ps
    found = cell_sigma([1e-10, 1e-10], [0.1414214, 0.1414214])
    assert found == pytest.approx(20.0e-12, rel=1e-6)


def test_cell_sigma_by_hand():
    # (0.2 ps/mV * 30 mV)^2 + (-0.1 ps/mV * 80 mV)^2 = 36 + 64 ps^2, so 10 ps
    assert cell_sigma([2e-10, -1e-10], [0.030, 0.080]) == pytest.approx(10e-12, rel=1e-12)


@pytest.mark.parametrize("sensitivities, sigmas", [([1e-10], [0.01, 0.02]), ([np.nan], [0.01]), ([1e-10], [-0.01]),
                                                   ([], [])])
def test_cell_sigma_refuses_garbled_input(sensitivities, sigmas):
    with pytest.raises(PropagationError):
        cell_sigma(sensitivities, sigmas)
