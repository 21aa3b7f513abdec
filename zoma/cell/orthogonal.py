from __future__ import annotations

import math
import operator

import numpy as np

from zoma.errors import ZomaError

LARGEST_ORDER = 256


class DesignError(ZomaError, ValueError):
    pass


def _prime(number: int) -> bool:
    return number >= 2 and all(number % factor for factor in range(2, math.isqrt(number) + 1))


def _jacobsthal(prime: int) -> np.ndarray:
    """Q[i, j] = chi(j - i), chi the quadratic character modulo prime."""
    squares = {(value * value) % prime for value in range(1, prime)}
    character = np.array([0] + [1 if value in squares else -1 for value in range(1, prime)])
    offsets = (np.arange(prime)[None, :] - np.arange(prime)[:, None]) % prime
    return character[offsets]


def _paley_one(prime: int) -> np.ndarray:
    """order prime + 1, prime = 3 mod 4"""
    size = prime + 1
    skew = np.zeros((size, size), dtype=int)
    skew[0, 1:] = 1
    skew[1:, 0] = -1
    skew[1:, 1:] = _jacobsthal(prime)
    return skew + np.eye(size, dtype=int)


def _paley_two(prime: int) -> np.ndarray:
    """order 2 (prime + 1), prime = 1 mod 4"""
    size = prime + 1
    core = np.zeros((size, size), dtype=int)
    core[0, 1:] = 1
    core[1:, 0] = 1
    core[1:, 1:] = _jacobsthal(prime)
    zero = np.array([[1, -1], [-1, -1]])
    unit = np.array([[1, 1], [1, -1]])
    blocks = [[zero if value == 0 else value * unit for value in row] for row in core]
    return np.block(blocks)


def _build(order: int) -> np.ndarray | None:
    if order == 1:
        return np.ones((1, 1), dtype=int)
    if order == 2:
        return np.array([[1, 1], [1, -1]])
    if order % 4:
        return None
    if _prime(order - 1) and (order - 1) % 4 == 3:
        return _paley_one(order - 1)
    if order % 8 == 4 and _prime(order // 2 - 1) and (order // 2 - 1) % 4 == 1:
        return _paley_two(order // 2 - 1)
    half = _build(order // 2) if order % 8 == 0 else None
    if half is not None:
        return np.block([[half, half], [half, -half]])
    return None


def hadamard(order: int) -> np.ndarray:
    """Normalised Hadamard matrix, first row and column all +1, by Sylvester doubling or Paley's constructions."""
    try:
        order = operator.index(order)
    except TypeError:
        raise DesignError(f"a Hadamard order must be a whole number, found {order!r}") from None
    if not 1 <= order <= LARGEST_ORDER:
        raise DesignError(f"Hadamard order {order} is outside 1 to {LARGEST_ORDER}")
    matrix = _build(order)
    if matrix is None:
        raise DesignError(f"no Hadamard matrix of order {order} is built here")

    # normalise
    matrix = matrix * matrix[0][None, :]
    matrix = matrix * matrix[:, 0][:, None]
    if not np.array_equal(matrix @ matrix.T, order * np.eye(order, dtype=int)):
        raise DesignError(f"the matrix of order {order} is not a Hadamard matrix")
    return matrix


def order_for(factors: int) -> int:
    """Smallest Hadamard order above the factor count, which leaves a column for every factor."""
    try:
        factors = operator.index(factors)
    except TypeError:
        raise DesignError(f"a factor count must be a whole number, found {factors!r}") from None
    if factors < 1:
        raise DesignError(f"a design needs at least one factor, found {factors}")
    for order in range(factors + 1, LARGEST_ORDER + 1):
        if _build(order) is not None:
            return order
    raise DesignError(f"no Hadamard order up to {LARGEST_ORDER} holds {factors} factors")


def two_level(factors: int) -> np.ndarray:
    """Runs by factors, each +1 or -1: the columns after the first of the Hadamard matrix of order_for(factors)."""
    order = order_for(factors)
    return hadamard(order)[:, 1:factors + 1]


def _steps(steps, factors: int) -> np.ndarray:
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (factors,):
        raise DesignError(f"the design has {factors} factors, found {steps.size} steps")
    if not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise DesignError(f"every step must be positive and finite, found {steps.min():g}")
    return steps


def _responses(responses, runs: int, what: str) -> np.ndarray:
    responses = np.asarray(responses, dtype=float)
    if responses.shape != (runs,):
        raise DesignError(f"{what}: {runs} responses are needed, found shape {responses.shape}")
    if not np.all(np.isfinite(responses)):
        raise DesignError(f"{what}: a response is not finite")
    return responses


def main_effects(levels, responses, steps) -> np.ndarray:
    """Response per unit of each factor, from runs at levels (+1 or -1) times steps.

    Each column of levels sums to zero and is orthogonal to the others, so a response linear in the
    factors gives back its own slopes: S_i = sum_r x_ri y_r / (N h_i).
    """
    levels = np.asarray(levels)
    if levels.ndim != 2 or not np.all(np.isin(levels, (-1, 1))):
        raise DesignError("levels must be a runs by factors table of +1 and -1")
    runs, factors = levels.shape
    if np.any(levels.sum(axis=0)) or not np.array_equal(levels.T @ levels, runs * np.eye(factors, dtype=int)):
        raise DesignError("the levels are not balanced and orthogonal")
    steps = _steps(steps, factors)
    responses = _responses(responses, runs, "main effects")
    return levels.T @ responses / (runs * steps)


def central_differences(plus, minus, steps) -> np.ndarray:
    """Response per unit of each factor from one run at +h_i and one at -h_i, the others nominal."""
    steps = np.asarray(steps, dtype=float)
    factors = steps.size
    steps = _steps(steps, factors)
    plus = _responses(plus, factors, "central differences, plus")
    minus = _responses(minus, factors, "central differences, minus")
    return (plus - minus) / (2 * steps)
