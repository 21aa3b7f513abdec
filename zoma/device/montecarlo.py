from __future__ import annotations

import hashlib
import json
import math
import operator

# ngspice skips a seed of 0, below 0 or from 2^31 up with only a warning and runs its default seed,
# so seeds stay in 1 to 2^31 - 1
SEED_LIMIT = 2**31 - 1


def _positive(name: str, value) -> float:
    number = float(value)
    if not (math.isfinite(number) and number > 0):
        raise ValueError(f"{name} must be positive and finite, found {number:g}")
    return number


def _whole(name: str, value) -> int:
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a whole number, found {value!r}") from None


# replicate count

def replicate_count(sigma: float, tol: float, z: float) -> int:
    """Replicates n = (z sigma / tol)^2, rounded up, that put the sample mean within tol at z sigma.

    From "Local variation, matched pairs and sample size", on the sample size of replicate devices.
    """
    count = (_positive("z", z) * _positive("sigma", sigma) / _positive("tol", tol)) ** 2

    # a count that is whole on paper, such as 16 for 28 mV at 14 mV, can come out a few ulps above
    # the integer; take that integer rather than one more replicate
    nearest = round(count)
    if math.isclose(count, nearest, rel_tol=1e-9):
        return int(nearest)
    return math.ceil(count)


def replicates(sigma: float, tol: float = 1e-3, z: float = 2.0, low: int = 50, high: int = 200) -> int:
    """Replicate count for sigma and tol in volts, held to low..high samples."""
    low, high = _whole("low", low), _whole("high", high)
    if not 1 <= low <= high:
        raise ValueError(f"the replicate range must run upwards from 1, found {low} to {high}")
    return min(max(replicate_count(sigma, tol, z), low), high)


# seeds

def _number(name: str, value) -> float:
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, found {number}")
    # adding 0.0 turns -0.0 into 0.0, so VSB written either way gives one seed
    return number + 0.0


def seed(study: int, device: str, geometry: tuple[float, float], bias: float, batch: int) -> int:
    """ngspice seed of one batch, from a sha256 of its inputs, so it is the same in every Python run."""
    study = _whole("study", study)
    batch = _whole("batch", batch)
    if batch < 0:
        raise ValueError(f"batch must not be negative, found {batch}")
    if not isinstance(device, str) or not device:
        raise ValueError(f"device must be a non-empty name, found {device!r}")
    width, length = geometry
    width = _positive("width", width)
    length = _positive("length", length)

    text = json.dumps([study, device, width, length, _number("bias", bias), batch])
    digest = hashlib.sha256(text.encode()).digest()
    return int.from_bytes(digest[:8], "big") % SEED_LIMIT + 1
