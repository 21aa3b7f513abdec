import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from zoma.device import montecarlo

ROOT = Path(__file__).resolve().parents[2]
NFET = "sky130_fd_pr__nfet_01v8"
BASE = dict(study=130, device=NFET, geometry=(0.42, 0.15), bias=0.0, batch=0)


# replicate count

def test_nmos_case():
    assert montecarlo.replicate_count(28e-3, 14e-3, 2.0) == 16


def test_pmos_case():
    # 1.8 mV um over sqrt(0.15 um x 0.05 um) is 20.78 mV, and (2 x 20.78 / 14)^2 = 8.82 rounds up to 9
    sigma = 1.8e-3 / math.sqrt(0.15 * 0.05)
    assert sigma == pytest.approx(20.78e-3, abs=0.01e-3)
    assert montecarlo.replicate_count(sigma, 14e-3, 2.0) == 9


def test_count_rounds_up():
    assert montecarlo.replicate_count(1.01e-3, 1e-3, 1.0) == 2
    assert montecarlo.replicate_count(0.1e-3, 1e-3, 2.0) == 1


@pytest.mark.parametrize("sigma, unclamped, clamped", [
    (3.5e-3, 49, 50),
    (math.sqrt(201) / 2 * 1e-3, 201, 200),
    (math.sqrt(120) / 2 * 1e-3, 120, 120),
    (5e-3, 100, 100),
])
def test_replicates_clamped(sigma, unclamped, clamped):
    assert montecarlo.replicate_count(sigma, 1e-3, 2.0) == unclamped
    assert montecarlo.replicates(sigma) == clamped


@pytest.mark.parametrize("name", ["sigma", "tol", "z"])
@pytest.mark.parametrize("value", [0.0, -1e-3, math.nan, math.inf])
def test_replicate_inputs_refused(name, value):
    arguments = {"sigma": 20e-3, "tol": 14e-3, "z": 2.0, name: value}
    with pytest.raises(ValueError, match=f"{name} must be positive and finite"):
        montecarlo.replicate_count(**arguments)
    with pytest.raises(ValueError, match=f"{name} must be positive and finite"):
        montecarlo.replicates(**arguments)


def test_replicate_range_refused():
    with pytest.raises(ValueError, match="replicate range"):
        montecarlo.replicates(20e-3, low=300, high=200)


# seeds

def test_seed_repeats():
    first = montecarlo.seed(**BASE)
    assert montecarlo.seed(**BASE) == first
    assert 1 <= first <= 2**31 - 1


def test_seed_same_in_another_process():
    code = f"from zoma.device import montecarlo; print(montecarlo.seed(130, {NFET!r}, (0.42, 0.15), 0.0, 0))"
    for hash_seed in ("1", "2"):
        env = {**os.environ, "PYTHONHASHSEED": hash_seed, "PYTHONPATH": str(ROOT)}
        done = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        assert int(done.stdout) == montecarlo.seed(**BASE)


@pytest.mark.parametrize("name, value", [
    ("study", 131),
    ("device", "sky130_fd_pr__pfet_01v8"),
    ("geometry", (0.5, 0.15)),
    ("geometry", (0.42, 0.18)),
    ("bias", 0.5),
    ("batch", 1),
])
def test_seed_changes_with_each_input(name, value):
    assert montecarlo.seed(**{**BASE, name: value}) != montecarlo.seed(**BASE)


def test_seed_reads_numbers_not_spelling():
    assert montecarlo.seed(**{**BASE, "bias": -0.0}) == montecarlo.seed(**BASE)
    assert montecarlo.seed(**{**BASE, "geometry": (1, 1)}) == montecarlo.seed(**{**BASE, "geometry": (1.0, 1.0)})


def test_seeds_spread():
    seeds = {montecarlo.seed(**{**BASE, "batch": batch}) for batch in range(1000)}
    assert len(seeds) == 1000
    assert all(1 <= value <= 2**31 - 1 for value in seeds)


@pytest.mark.parametrize("name, value", [
    ("study", 1.5),
    ("batch", -1),
    ("device", ""),
    ("geometry", (0.0, 0.15)),
    ("geometry", (0.42, math.nan)),
    ("bias", math.inf),
])
def test_seed_inputs_refused(name, value):
    with pytest.raises(ValueError):
        montecarlo.seed(**{**BASE, name: value})
