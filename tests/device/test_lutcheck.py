from pathlib import Path

import numpy as np
import pytest
from lutbuild import small_grid, synthetic_table

from zoma import sim
from zoma.device import lut, lutcheck


def test_check_bound_edges():
    assert lutcheck.Check("d", "GM", 1.0999, 1.0, 0.10, "m").passed
    assert not lutcheck.Check("d", "GM", 1.1001, 1.0, 0.10, "m").passed
    assert not lutcheck.Check("d", "GM", 0.8999, 1.0, 0.10, "m").passed
    assert not lutcheck.Check("d", "GM", 1.0, 0.0, 0.10, "m").passed


# checks deck results

def check_result(grid, **changes):
    values = {"current": 1e-4, "gm_terminal": 2e-4, "gds_terminal": 1e-6, "gmb_terminal": 4e-5,
              "cgg_ac": 5e-14, "cgs_ac": 4e-14, "cgd_ac": 1e-15, "drain_copy": 0.9}
    values.update(changes)
    values = {key: value for key, value in values.items() if value is not None}
    frequency = lut.noise_frequencies()
    impedance = lutcheck.CHECK_LOAD / (1 + lutcheck.CHECK_LOAD * 1e-6)
    flicker = 1e-18 / frequency ** 0.84
    noise = np.column_stack([frequency, (4e-24 + flicker) * impedance ** 2, flicker * impedance ** 2])
    return sim.Result("fake", values, {"noise.txt": noise}, Path("."), True)


def test_checks_read_the_deck(tmp_path):
    grid = small_grid()
    table, _ = synthetic_table(tmp_path, grid)
    checks = lutcheck.checks(grid, table, check_result(grid))
    assert [check.quantity for check in checks] == ["ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "STH", "SFL", "STH"]
    sth = [check for check in checks if check.method.startswith("common-source")][0]
    assert sth.reference == pytest.approx(4e-24, rel=1e-9)
    assert [check.gating for check in checks].count(False) == 1


@pytest.mark.parametrize("changes, error", [
    ({"gm_terminal": None}, sim.SimError),
    ({"drain_copy": 0.9012}, lut.LutError),
])
def test_checks_refuse_a_broken_deck(tmp_path, changes, error):
    grid = small_grid()
    table, _ = synthetic_table(tmp_path, grid)
    with pytest.raises(error):
        lutcheck.checks(grid, table, check_result(grid, **changes))


def test_checks_refuse_short_noise(tmp_path):
    grid = small_grid()
    table, _ = synthetic_table(tmp_path, grid)
    result = check_result(grid)
    result.tables["noise.txt"] = result.tables["noise.txt"][:-1]
    with pytest.raises(sim.SimError, match="noise.txt"):
        lutcheck.checks(grid, table, result)
