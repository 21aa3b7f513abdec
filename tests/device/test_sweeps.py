import re
from pathlib import Path

import numpy as np
import pytest

from zoma import kit as kitmod
from zoma import sim
from zoma.device import sweeps

NFET = sweeps.DEVICES["sky130_fd_pr__nfet_01v8"]
PFET = sweeps.DEVICES["sky130_fd_pr__pfet_01v8_hvt"]
SPECIAL = sweeps.DEVICES["sky130_fd_pr__special_nfet_01v8"]


@pytest.fixture(scope="module")
def used(kit, tmp_path_factory):
    return sweeps.cell_sizes(kit, tmp_path_factory.mktemp("cells"))


def test_cells_use_three_devices(used):
    assert set(used) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"}
    assert (0.42, 0.15) in used["sky130_fd_pr__nfet_01v8"]
    assert used["sky130_fd_pr__special_nfet_01v8"] == {(0.36, 0.15)}


@pytest.mark.parametrize("name", sorted(sweeps.DEVICES))
def test_grid_is_legal_and_spread(kit, used, name):
    device = sweeps.DEVICES[name]
    grid = sweeps.geometries(kit, device, used.get(name, set()))
    bins = kitmod.read_bins(kit, name)
    assert all(kitmod.is_legal(bins, geometry.width, geometry.length) for geometry in grid)
    assert len(grid) >= 12
    assert len({(geometry.width, geometry.length) for geometry in grid}) == len(grid)

    families = {family: [g for g in grid if g.family == family] for family in sweeps.FAMILIES}
    areas = [geometry.area for geometry in grid]
    if device is SPECIAL:
        # inside two bins no square exists and the areas cannot spread
        assert families["square"] == []
        assert max(areas) / min(areas) < 1.5
        assert all(0.36 <= g.width < 0.42 and 0.15 <= g.length < 0.18 for g in grid)
    else:
        assert max(areas) / min(areas) > 100
        assert all(len(members) >= 3 for members in families.values())
        assert all(g.width == g.length for g in families["square"])
        assert len({g.width for g in families["narrow"]}) == 1
        assert len({g.length for g in families["short"]}) == 1

    targets = {(g.width, g.length) for g in families["target"]}
    assert used.get(name, set()) <= targets


def test_deck_biases_relative_to_source(kit, used):
    for device, sign in ((NFET, 1), (PFET, -1)):
        grid = sweeps.geometries(kit, device, used[device.name])[:2]
        text = sweeps.sweep_deck(kit, device, grid, "probe").deck.text
        assert re.search(rf"^vb1 b1 0 {-sign * 0.5:g}$", text, re.M)
        assert re.search(r"^vb0 b0 0 0$", text, re.M)
        assert re.search(rf"^vd0 d0 0 {sign * 0.05:g}$", text, re.M)
        assert re.search(rf"^vd1 d1 0 {sign * 1.8:g}$", text, re.M)
        assert re.search(rf"^dc vg 0 {sign * 1.8:g} {sign * 0.005:g}$", text, re.M)
        assert text.count(f" {device.name} w=") == 2 * 2 * len(grid)


def test_deck_refuses_too_many_instances(kit):
    grid = [sweeps.Geometry("square", 1.0 + k * 0.01, 1.0) for k in range(51)]
    with pytest.raises(sweeps.SweepError, match="at most 200"):
        sweeps.sweep_deck(kit, NFET, grid, "probe")


def fake_sweep(kit, count_points=None, shift=0.0):
    grid = [sweeps.Geometry("square", 1.0, 1.0), sweeps.Geometry("target", 0.42, 0.15)]
    sweep = sweeps.sweep_deck(kit, PFET, grid, "probe")
    count = int(round(PFET.vdd / sweeps.STEP)) + 1 if count_points is None else count_points
    table = np.zeros((count, 1 + len(sweep.instances)))
    table[:, 0] = -(np.arange(count) * sweeps.STEP + shift)
    for k in range(len(sweep.instances)):
        table[:, 1 + k] = -(k + 1) * 1e-6
    return sweep, sim.Result("probe", {}, {"idvg.txt": table}, Path("."), True)


def test_read_curves_maps_instances(kit):
    sweep, result = fake_sweep(kit)
    curves = sweeps.read_curves(sweep, result)
    assert len(curves) == 8
    assert curves[5].current[0] == pytest.approx(6e-6)
    assert (curves[5].geometry, curves[5].vds, curves[5].vsb) == sweep.instances[5]
    assert curves[0].vgs[-1] == pytest.approx(1.8)


@pytest.mark.parametrize("count, shift", [(300, 0.0), (None, 0.002)])
def test_read_curves_refuses_garbled_output(kit, count, shift):
    sweep, result = fake_sweep(kit, count, shift)
    with pytest.raises(sim.SimError):
        sweeps.read_curves(sweep, result)
