import numpy as np
import pytest
from pygmid import Lookup

from zoma.device.lookup import QUANTITIES, Table, TableError, export_pygmid, write_table

from ekv import ekv

L = np.array([0.15, 0.18, 0.25, 0.32, 0.45, 0.5, 1.2])
LBINS = np.array([[0.15, 0.48], [0.5, 2.0]])
VGS = np.array([0.0, 0.2, 0.45, 0.7, 1.0, 1.4, 1.8])
VDS = np.array([0.05, 0.2, 0.5, 0.9, 1.3, 1.8])
VSB = np.array([0.0, 0.5])

# off the grid, each L between two grid points of one bin
POINTS = [(0.2, 0.5), (0.3, 0.25), (0.4, 0.1), (0.8, 0.4)]
VGS_OFF = np.array([0.1, 0.33, 0.6, 0.9, 1.25, 1.7])
VDS_OFF = np.array([0.1, 0.35, 0.8, 1.5])


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pygmid")
    grid = np.meshgrid(L, VGS, VDS, VSB, indexing="ij")
    current = ekv(*grid)
    arrays = {"L": L, "VGS": VGS, "VDS": VDS, "VSB": VSB, "W": 1.0, "LBINS": LBINS}
    arrays.update({name: current * (1 + k + 0.3 * k * grid[1] - 0.1 * grid[2]) for k, name in enumerate(QUANTITIES)})
    table = write_table(folder / "nfet.npz", arrays, {"INFO": "ekv", "CORNER": "tt", "TEMP": 27.0})
    return table, Lookup(str(export_pygmid(table, folder / "nfet.pkl")))


def test_layout(tables):
    table, lookup = tables
    for key in ("INFO", "CORNER", "TEMP", "NFING", "L", "W", "VGS", "VDS", "VSB") + QUANTITIES:
        assert key in lookup
    assert lookup["TEMP"] == pytest.approx(300.15)
    assert lookup["NFING"] == 1
    np.testing.assert_array_equal(lookup["GM"], table["GM"])


@pytest.mark.parametrize("name", ["ID", "GM", "GDS", "CGG", "STH"])
@pytest.mark.parametrize("length, bias", POINTS)
def test_linear_mode_matches_pygmid(tables, name, length, bias):
    table, lookup = tables
    theirs = lookup.look_up(name, L=length, VGS=VGS_OFF, VDS=VDS_OFF, VSB=bias)
    ours = table(name, length, VGS_OFF[:, None], VDS_OFF, bias, linear=True)
    assert theirs.shape == ours.shape == (6, 4)
    np.testing.assert_allclose(ours, theirs, rtol=1e-9)


def test_cubic_mode_differs_from_pygmid(tables):
    table, lookup = tables
    theirs = lookup.look_up("ID", L=0.3, VGS=VGS_OFF, VDS=VDS_OFF, VSB=0.25)
    ours = table("ID", 0.3, VGS_OFF[:, None], VDS_OFF, 0.25)
    want = ekv(0.3, VGS_OFF[:, None], VDS_OFF, 0.25)
    assert np.max(np.abs(ours / theirs - 1)) > 0.1
    assert np.median(np.abs(ours / want - 1)) < np.median(np.abs(theirs / want - 1))


def test_pygmid_extrapolates_where_zoma_refuses(tables):
    table, lookup = tables
    assert np.isfinite(lookup.look_up("ID", L=0.47, VGS=1.0, VDS=2.0, VSB=0.0))
    with pytest.raises(TableError):
        table("ID", 0.47, 1.0, 2.0, 0.0)


def test_export_wants_pkl(tables, tmp_path):
    with pytest.raises(ValueError, match="only .pkl"):
        export_pygmid(tables[0], tmp_path / "nfet.pickle")
