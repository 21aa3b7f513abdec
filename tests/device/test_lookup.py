import re
import time

import numpy as np
import pytest
from numpy.polynomial.polynomial import polyval3d

from zoma.device.lookup import QUANTITIES, Table, TableError, write_table

from ekv import ekv

# unequal spacings, five lengths in the first bin and two in the second
L = np.array([0.15, 0.18, 0.25, 0.32, 0.45, 0.5, 1.2])
LBINS = np.array([[0.15, 0.48], [0.5, 2.0]])
VGS = np.array([0.0, 0.2, 0.45, 0.7, 1.0, 1.4, 1.8])
VDS = np.array([0.05, 0.2, 0.5, 0.9, 1.3, 1.8])
VSB = np.array([0.0, 0.5])
INFO = {"INFO": "generated", "CORNER": "tt", "TEMP": 27.0}

# (L, VGS, VDS, VSB) inside the table, none on the grid
INSIDE = [(0.16, 0.1, 0.1, 0.1), (0.21, 0.33, 0.7, 0.4), (0.4, 0.9, 1.1, 0.25), (0.44, 1.6, 1.5, 0.45),
          (0.7, 0.55, 0.3, 0.2), (1.1, 1.75, 1.7, 0.05)]
LAST_INTERVALS = [(0.4, 1.6, 1.5, 0.3), (0.9, 1.6, 1.5, 0.3), (0.45, 1.8, 1.8, 0.5), (1.2, 1.8, 1.8, 0.5)]


def polynomial(seed):
    """Cubic in log L, VGS and VDS and linear in VSB; linear in log L in the second bin, so it jumps at the edge."""
    rng = np.random.default_rng(seed)
    order = np.arange(4)
    coefficients = 3 * rng.uniform(-1, 1, (2, 4, 4, 4)) / (1 + np.add.outer(np.add.outer(order, order), order)) ** 2
    coefficients[1, 2:] = 0
    body = rng.uniform(-0.5, 0.5, 2)

    def value(L, VGS, VDS, VSB):
        L, VGS, VDS, VSB = np.broadcast_arrays(L, VGS, VDS, VSB)
        u = np.log(L)
        first = polyval3d(u, VGS, VDS, coefficients[0])
        second = polyval3d(u, VGS, VDS, coefficients[1])
        return np.where(L < LBINS[1, 0], first, second) + VSB * (body[0] + body[1] * VGS)

    return value


def exponential(seed):
    exponent = polynomial(seed)
    return lambda *point: np.exp(exponent(*point))


def negative(seed):
    value = polynomial(seed)
    return lambda *point: value(*point) - 10.0


# CGD below zero everywhere, so every stencil of it takes the raw path
FUNCTIONS = {name: exponential(seed) for seed, name in enumerate(QUANTITIES)}
FUNCTIONS["CGD"] = negative(99)


def arrays(functions=FUNCTIONS, **axes):
    axes = {"L": L, "VGS": VGS, "VDS": VDS, "VSB": VSB, **axes}
    grid = np.meshgrid(*axes.values(), indexing="ij")
    return {**axes, "W": 1.0, "LBINS": LBINS, **{name: functions[name](*grid) for name in QUANTITIES}}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    path = tmp_path_factory.mktemp("table") / "nfet.npz"
    write_table(path, arrays(), INFO)
    return Table.load(path)


def relative(got, want):
    return np.max(np.abs(got / want - 1))


# round trip

def test_archive_round_trip(table):
    data = arrays()
    for key in ("L", "VGS", "VDS", "VSB", "LBINS") + QUANTITIES:
        np.testing.assert_array_equal(table[key], data[key])
    assert (table.width, table.info, table.corner, table.temp, table.nfing) == (1.0, "generated", "tt", 27.0, 1)


# interpolation

@pytest.mark.parametrize("name", QUANTITIES)
def test_grid_points_come_back(table, name):
    grid = np.meshgrid(L, VGS, VDS, VSB, indexing="ij")
    np.testing.assert_allclose(table(name, *grid), table[name], rtol=1e-14)
    np.testing.assert_allclose(table(name, *grid, linear=True), table[name], rtol=1e-14)


@pytest.mark.parametrize("name", ["ID", "GM", "STH", "CGD"])
@pytest.mark.parametrize("point", INSIDE + LAST_INTERVALS)
def test_cubic_reproduces_polynomial(table, name, point):
    assert relative(table(name, *point), FUNCTIONS[name](*point)) < 1e-10


def test_log_L_and_VGS_off_grid_together(table):
    L_off = np.array([0.16, 0.2, 0.29, 0.4, 0.6, 1.0])[:, None]
    VGS_off = np.array([0.05, 0.3, 0.6, 0.85, 1.2, 1.7])
    got = table("GDS", L_off, VGS_off, 0.65, 0.2)
    assert got.shape == (6, 6)
    assert relative(got, FUNCTIONS["GDS"](L_off, VGS_off, 0.65, 0.2)) < 1e-10


def test_negative_quantity_takes_raw_path(table):
    assert np.all(table["CGD"] < 0)
    points = np.array(INSIDE + LAST_INTERVALS).T
    assert relative(table("CGD", *points), FUNCTIONS["CGD"](*points)) < 1e-10


def lagrange(nodes, values, at):
    return float(np.polyval(np.polyfit(nodes, values, len(nodes) - 1), at))


def test_one_negative_value_switches_its_vds_node_to_raw():
    data = arrays()
    data["GMB"][0, 0, 0, 0] = -1.0
    table = Table({**data, **INFO, "NFING": 1})

    # the weights sum to one, so a table shifted wholly negative gives the raw result plus the shift
    shift = data["GMB"].max() + 1
    negative = Table({**dict(data, GMB=data["GMB"] - shift), **INFO, "NFING": 1})

    # the node that holds the negative value is read raw, the other three in logarithms
    near, far = (0.16, 0.1, 0.1, 0.25), (0.16, 1.2, 0.1, 0.25)
    node = table("GMB", 0.16, 0.1, VDS[0], 0.25)
    assert node == pytest.approx(negative("GMB", 0.16, 0.1, VDS[0], 0.25) + shift, rel=1e-10)
    for vds in VDS[1:4]:
        assert relative(table("GMB", 0.16, 0.1, vds, 0.25), FUNCTIONS["GMB"](0.16, 0.1, vds, 0.25)) < 1e-10

    # the raw node comes out negative, so the step across VDS is on the values themselves
    values = [table("GMB", 0.16, 0.1, vds, 0.25) for vds in VDS[:4]]
    assert values[0] < 0 < min(values[1:])
    want = lagrange(VDS[:4], values, 0.1)
    got = table("GMB", *np.transpose([near, far]))
    assert got[0] == pytest.approx(want, rel=1e-10)
    assert relative(got[1], FUNCTIONS["GMB"](*far)) < 1e-10


def test_zero_vds_slice_keeps_logarithms_in_the_other_axes():
    # a current that is 0 at VDS = 0 and exponential in VGS, as in weak inversion
    drains = np.array([0.0, 0.003125, 0.00625, 0.009375, 0.0125, 0.01875, 0.025])

    def current(L, VGS, VDS, VSB):
        return FUNCTIONS["ID"](L, VGS, 0.5, VSB) * (1 - np.exp(-VDS / 0.026))

    table = Table({**arrays(dict(FUNCTIONS, ID=current), VDS=drains), **INFO, "NFING": 1})
    points = np.array([(0.16, 0.1, 0.0015625, 0.1), (0.4, 0.33, 0.0046875, 0.4), (1.1, 1.75, 0.0015625, 0.05)]).T
    want = current(*points)
    assert relative(table("ID", *points), want) < 3e-4

    # read raw on every axis, as a stencil through a zero used to be, the same points miss by far more
    raw = Table({**arrays(dict(FUNCTIONS, ID=lambda *x: current(*x) - 1.0), VDS=drains), **INFO, "NFING": 1})
    assert relative(raw("ID", *points) + 1.0, want) > 30 * relative(table("ID", *points), want)


def test_stencil_takes_two_nodes_each_side():
    data = arrays()
    data["SFL"] = np.ones_like(data["SFL"])
    data["SFL"][:, 5] = 2.0
    table = Table({**data, **INFO, "NFING": 1})
    assert table("SFL", 0.2, [0.5, 0.65], 0.6, 0.1) == pytest.approx([1.0, 1.0], abs=1e-15)
    assert np.all(table("SFL", 0.2, [0.75, 0.95], 0.6, 0.1) != 1.0)


def test_cubic_beats_linear_on_ekv():
    # 50 mV steps as in a real sweep. VSB stays on its grid: two points cannot follow the body
    # effect, whose curvature alone costs up to 10% in weak inversion.
    fine = {"VGS": np.linspace(0, 1.8, 37), "VDS": np.linspace(0.05, 1.8, 36)}
    table = Table({**arrays(dict(FUNCTIONS, ID=ekv), **fine), **INFO, "NFING": 1})
    rng = np.random.default_rng(7)
    points = (rng.uniform(0.15, 0.45, 4000), rng.uniform(0, 1.8, 4000), rng.uniform(0.05, 1.8, 4000),
              rng.choice(VSB, 4000))
    want = ekv(*points)

    cubic = np.abs(table("ID", *points) / want - 1)
    linear = np.abs(table("ID", *points, linear=True) / want - 1)
    assert cubic.max() < 0.03
    assert np.median(cubic) < 5e-4
    assert np.median(linear) > 20 * np.median(cubic)


def test_nan_fails_only_inside_stencil():
    data = arrays()
    data["STH"][0, 0, 0, 0] = np.nan
    table = Table({**data, **INFO, "NFING": 1})

    with pytest.raises(TableError, match=r"STH is not written \(NaN\) .* L = 0.16 um, VGS = 0.1 V"):
        table("STH", 0.16, 0.1, 0.1, 0.25)
    assert relative(table("STH", 0.16, 1.2, 0.1, 0.25), FUNCTIONS["STH"](0.16, 1.2, 0.1, 0.25)) < 1e-10
    assert table("STH", 0.18, 0.0, 0.05, 0.0) == pytest.approx(data["STH"][1, 0, 0, 0], rel=1e-14)


def test_ten_thousand_points_in_well_under_a_second(table):
    rng = np.random.default_rng(3)
    points = (rng.uniform(0.15, 0.45, 10000), rng.uniform(0, 1.8, 10000), rng.uniform(0.05, 1.8, 10000),
              rng.uniform(0, 0.5, 10000))
    start = time.perf_counter()
    table("ID", *points)
    assert time.perf_counter() - start < 0.5


# refusals

CENTRE = {"L": 0.25, "VGS": 0.9, "VDS": 0.9, "VSB": 0.25}
EDGES = {"L": L, "VGS": VGS, "VDS": VDS, "VSB": VSB}
REFUSALS = [(axis, float(np.nextafter(grid[0], -np.inf))) for axis, grid in EDGES.items()]
REFUSALS += [(axis, float(np.nextafter(grid[-1], np.inf))) for axis, grid in EDGES.items()]
REFUSALS += [("L", 0.46), ("L", 0.49), ("L", 1.3)]


@pytest.mark.parametrize("axis, value", REFUSALS)
def test_refuses_outside(table, axis, value):
    with pytest.raises(TableError, match=re.escape(f"{axis} = {value!r}")):
        table("ID", **dict(CENTRE, **{axis: value}))


@pytest.mark.parametrize("axis", CENTRE)
def test_refuses_nan_request(table, axis):
    with pytest.raises(TableError, match=f"{axis} is NaN"):
        table("ID", **dict(CENTRE, **{axis: [0.3, np.nan]}))


def test_refuses_unknown_quantity(table):
    with pytest.raises(TableError, match="no quantity 'VT'"):
        table("VT", **CENTRE)


# archive failures

def saved(path, **change):
    data = {**arrays(), **INFO, "NFING": 1, **change}
    np.savez(path, **{key: value for key, value in data.items() if value is not None})
    return path


def truncated(path):
    blob = saved(path).read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    return path


def empty(path):
    path.write_bytes(b"")
    return path


def garbage(path):
    path.write_bytes(np.random.default_rng(5).bytes(4000))
    return path


def shuffled(values):
    return values[[1, 0] + list(range(2, len(values)))]


DAMAGE = {
    "missing file": (lambda path: path, "no such file"),
    "truncated": (truncated, "unreadable archive"),
    "garbage": (garbage, "not an .npz archive"),
    "empty": (empty, "not an .npz archive"),
    "missing key": (lambda path: saved(path, GDS=None), "missing key GDS"),
    "wrong shape": (lambda path: saved(path, GM=arrays()["GM"][:, :, :-1]), "GM has shape"),
    "wrong dtype": (lambda path: saved(path, ID=arrays()["ID"].astype(np.float32)), "ID has dtype float32"),
    "non-increasing axis": (lambda path: saved(path, VDS=shuffled(VDS)), "VDS is not strictly increasing"),
    "non-finite axis": (lambda path: saved(path, VGS=np.append(VGS[:-1], np.inf)), "VGS holds a non-finite"),
    "infinite value": (lambda path: saved(path, CGG=np.where(arrays()["CGG"] > 1, np.inf, 1.0)), "CGG is infinite"),
    "object array": (lambda path: saved(path, INFO=np.array([{"a": 1}], dtype=object)), "unreadable archive"),
    "bins overlap": (lambda path: saved(path, LBINS=np.array([[0.15, 0.5], [0.48, 2.0]])), "overlap"),
    "bin without points": (lambda path: saved(path, LBINS=np.array([[0.15, 0.48], [0.5, 2.0], [2.0, 3.0]])),
                           "holds no L grid point"),
    "point without bin": (lambda path: saved(path, LBINS=np.array([[0.15, 0.45], [0.5, 2.0]])), "in no bin"),
    "bins of wrong shape": (lambda path: saved(path, LBINS=LBINS.ravel()), "shape \\(n, 2\\)"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_archive(tmp_path, damage):
    make, reason = DAMAGE[damage]
    path = make(tmp_path / "nfet.npz")
    with pytest.raises(TableError, match=f"nfet.npz: .*{reason}"):
        Table.load(path)


def test_write_refuses_bad_arrays(tmp_path):
    with pytest.raises(TableError, match="unknown key VT"):
        write_table(tmp_path / "nfet.npz", dict(arrays(), VT=VGS), INFO)
    with pytest.raises(TableError, match="VSB is not strictly increasing"):
        write_table(tmp_path / "nfet.npz", dict(arrays(), VSB=VSB[::-1]), INFO)
    assert list(tmp_path.iterdir()) == []


def test_capacitance_read_raw_near_zero(tmp_path):
    lengths = np.array([0.15, 0.151144, 0.152296, 0.153458, 0.155807])
    gates = np.array([0.0, 0.5, 1.0, 1.5])
    drains = np.array([0.0, 0.9, 1.8])
    grid = np.meshgrid(lengths, gates, drains, [0.0, 0.5], indexing="ij")
    slope = 1e-14 * (1 + 0.1 * grid[1] + 0.05 * grid[2] + 0.2 * grid[3])
    arrays = {"L": lengths, "VGS": gates, "VDS": drains, "VSB": np.array([0.0, 0.5]), "W": 5.0,
              "LBINS": np.array([[0.15, 0.18]])}
    for name in QUANTITIES:
        arrays[name] = slope * (grid[0] - 0.1495)
    table = write_table(tmp_path / "pfet.npz", arrays, {"INFO": "cgd", "CORNER": "tt", "TEMP": 25.0})
    expected = 1e-14 * (1 + 0.05 + 0.05 * 0.9) * (0.150571 - 0.1495)
    assert table("CGD", 0.150571, 0.5, 0.9, 0.0) == pytest.approx(expected, rel=1e-4)

    # the same numbers read as a current go through the logarithm and bend
    assert abs(table("ID", 0.150571, 0.5, 0.9, 0.0) / expected - 1) > 1e-3


def test_capacitance_read_raw_even_where_positive():
    # every CGS value is positive, yet no axis, VDS included, is read in logarithms
    data = arrays(dict(FUNCTIONS, CGS=exponential(5)))
    table = Table({**data, **INFO, "NFING": 1})
    shift = data["CGS"].max() + 1
    negative = Table({**dict(data, CGS=data["CGS"] - shift), **INFO, "NFING": 1})
    points = np.array(INSIDE + LAST_INTERVALS).T
    assert np.all(data["CGS"] > 0)
    assert np.allclose(table("CGS", *points), negative("CGS", *points) + shift, rtol=1e-10)
