import math
from pathlib import Path

import numpy as np
import pytest
from lutbuild import NFET, small_grid, synthetic_table

from zoma import sim
from zoma.device import lookup, lut, lutgate


def test_gate_points_lie_off_the_grid():
    grid = small_grid()
    lengths = lutgate.gate_lengths(grid)
    assert not np.isin(lengths, grid.lengths).any()
    assert lengths[0] < grid.lengths[1] and grid.lengths[-2] < lengths[-1] < grid.lengths[-1]
    biases = lutgate.gate_biases(grid)
    for vgs, vds, _ in biases:
        assert abs(vgs / lut.VGS_STEP - round(vgs / lut.VGS_STEP)) > 0.1
        assert np.min(np.abs(grid.vds - vds)) > 1e-3
    assert (1.7875, 1.775, "last") in biases and (0.4375, 0.0015625, "first") in biases
    assert {vgs for vgs, _, _ in biases} == set(lutgate.GATE_VGS[NFET.name])
    for vgs in lutgate.GATE_VGS[NFET.name]:
        assert {span for gate, _, span in biases if gate == vgs} == {"first", "knee", "middle", "last"}

    sample = lut.Grid(NFET, np.concatenate([grid.lengths[:4], grid.lengths[-4:]]), grid.bins[[0, -1]],
                      grid.vgs, grid.vds, (0.0,), sample=True)
    picked = lutgate.gate_lengths(sample)
    assert len(picked) == 4 and picked[2] < grid.lengths[3] and picked[3] > grid.lengths[-2]


@pytest.mark.parametrize("vgs, knee", [
    # nfet_01v8 VT 0.555 V: 0.4575 V of overdrive, and 0.1 V where the overdrive is less
    (1.0125, (0.2375, 0.475, 0.675)),
    (0.6125, (0.05625, 0.1125, 0.1625)),
    (0.4375, (0.05625, 0.1125, 0.1625)),
])
def test_gate_knee_follows_the_overdrive(vgs, knee, monkeypatch):
    monkeypatch.setitem(lutgate.GATE_VGS, NFET.name, (vgs,))
    assert tuple(vds for _, vds, span in lutgate.gate_biases(small_grid()) if span == "knee") == knee


def test_gate_knee_stays_inside_the_axis(monkeypatch):
    # 1.5 times 1.2325 V lies past VDD, so that knee point is dropped, not moved to the last interval
    monkeypatch.setitem(lutgate.GATE_VGS, NFET.name, (1.7875,))
    spans = [(vds, span) for _, vds, span in lutgate.gate_biases(small_grid())]
    assert spans == [(0.0015625, "first"), (0.625, "knee"), (0.925, "middle"), (1.225, "knee"), (1.775, "last")]


def test_gate_deck_holds_the_knee_cases(kit):
    device = lut.DEVICES["sky130_fd_pr__pfet_01v8_hvt"]
    grid = lut.device_grid(kit, device)
    sweep, biases, pairs = lutgate.gate_deck(kit, grid)
    cases = [(sweep.instances[k][0], biases[p].vgs, biases[p].vds, grid.vsb[sweep.instances[k][1]])
             for k, p in pairs if biases[p].span == "case"]
    assert cases == list(lutgate.KNEE_CASES[device.name])
    assert sum(1 for _, p in pairs if biases[p].span != "case") == (len(sweep.instances) - 2) * (len(biases) - 2)

    # the sample grid has no L points around 1.33 um, so it leaves the cases out
    sample = lut.device_grid(kit, device, sample=True, vsb=(0.0,))
    assert lutgate.knee_cases(sample) == []


def test_knee_case_reproduces(kit, tmp_path):
    import tomllib
    from cases.lut_knee_case import DEVICE, QUANTITIES, direct

    case = tomllib.loads((Path(__file__).parents[1] / "cases" / "lut_knee_pfet_01v8_hvt.toml").read_text())
    assert case["device"] == DEVICE
    points = case["point"]
    assert [(p["length_um"], p["vgs_v"], p["vds_v"], p["vsb_v"]) for p in points] == list(lutgate.KNEE_CASES[DEVICE])
    for got, want in zip(direct(kit, tmp_path), points):
        for name in QUANTITIES:
            assert got[name] == pytest.approx(want[name], rel=1e-6), name


# gate and checks

def gate_point(error, note=""):
    return lutgate.GatePoint("d", 1.0, 0.5, 0.9, 0.0, "ID", 1.0, 1.0 + error, error, 12.0, 25.0, note)


def test_gate_bound_edges():
    assert gate_point(0.02).passed
    assert not gate_point(0.0201).passed
    assert lutgate.gate_misses([gate_point(0.0201), gate_point(0.001)]) == [gate_point(0.0201)]
    assert lutgate.gate_misses([gate_point(0.5, "outside: ID under the floor")]) == []
    assert gate_point(0.0, "table refused: stencil").in_domain


@pytest.mark.parametrize("gm_id, region", [(22.5, "weak"), (22.49, "moderate"), (6.76, "moderate"), (6.75, "strong")])
def test_gate_regions(gm_id, region):
    point = gate_point(0.0)
    point.gm_id = gm_id
    assert point.region == region


@pytest.mark.parametrize("peak", [5, 60])
def test_plateau_takes_the_largest_ratio(tmp_path, peak):
    grid = small_grid()
    shape = (len(grid.lengths), len(grid.vgs), len(grid.vds), len(grid.vsb))
    arrays = {name: np.full(shape, 1e-6) for name in lut.QUANTITIES}
    ratio = np.full(len(grid.vgs), 10.0)
    ratio[peak] = 25.0
    ratio[30] = 24.0
    arrays["GM"] = arrays["ID"] * ratio[None, :, None, None]
    arrays["ID"][:, 0, :, :] = 1e-12
    arrays["GM"][:, 0, :, :] = 1e-12 * 40
    axes = {"L": grid.lengths, "W": 5.0, "VGS": grid.vgs, "VDS": grid.vds, "VSB": np.array(grid.vsb),
            "LBINS": grid.bins}
    table = lookup.write_table(tmp_path / "t.npz", {**axes, **arrays}, {"INFO": "p", "CORNER": "tt", "TEMP": 25.0})

    # the point under the current floor does not count
    assert lutgate.plateau(table, 0.5, 0.9, 0.0) == pytest.approx(25.0)


def test_gate_against_a_known_table(tmp_path):
    grid = small_grid()
    table, _ = synthetic_table(tmp_path, grid)
    lengths = lutgate.gate_lengths(grid)[:2]
    instances = [(float(length), 0) for length in lengths]
    biases = [lut.Bias(0.6125, 0.9, "middle"), lut.Bias(1.0125, 1.775, "last")]
    pairs = [(k, p) for k in range(len(instances)) for p in range(len(biases))]
    sweep = lut.SweepDeck(sim.Deck("fake", "", (), ("op.txt", "noise.txt")), instances)

    # op rows carry id (and gm) from the generating function; every other parameter is set so that
    # the derived quantity equals (index + 1) times the current, as in the table
    op = np.zeros((len(biases), 1 + len(instances) * len(lut.OP_PARAMETERS)))
    frequency = lut.noise_frequencies()
    noise = np.zeros((len(biases) * frequency.size, 1 + 2 * len(instances)))
    for p, (vgs, vds, _) in enumerate(biases):
        noise[p * frequency.size:(p + 1) * frequency.size, 0] = frequency
        for k, length in enumerate(lengths):
            current = 1e-4 * np.exp(-np.log(length) + 2 * vgs - 0.2 * vgs ** 2 + 0.3 * vds)
            columns = 1 + k * len(lut.OP_PARAMETERS)
            op[p, columns:columns + 10] = [current, 2 * current, 3 * current, 4 * current, 5 * current,
                                           -6 * current, -7 * current, 0, 0, 0]
            flicker = 9 * current / frequency ** 0.84
            noise[p * frequency.size:(p + 1) * frequency.size, 1 + 2 * k] = 8 * current + flicker
            noise[p * frequency.size:(p + 1) * frequency.size, 2 + 2 * k] = flicker
    result = sim.Result("fake", {}, {"op.txt": op, "noise.txt": noise}, Path("."), True)

    points = lutgate.gate(grid, table, sweep, biases, result, pairs)
    assert len(points) == len(instances) * len(biases) * len(lut.QUANTITIES)
    assert max(point.error for point in points) < 1e-3
    assert lutgate.gate_misses(points) == []

    # a direct current 2.1% away is a miss
    op[0, 1] *= 1.021
    points = lutgate.gate(grid, table, sweep, biases, result, pairs)
    misses = lutgate.gate_misses(points)
    assert [(miss.quantity, miss.length, miss.vgs) for miss in misses] == [("ID", lengths[0], 0.6125)]


def test_gate_floor_edges(tmp_path):
    grid = small_grid()
    table, _ = synthetic_table(tmp_path, grid)
    length = float(lutgate.gate_lengths(grid)[0])
    sweep = lut.SweepDeck(sim.Deck("fake", "", (), ("op.txt", "noise.txt")), [(length, 0)])
    frequency = lut.noise_frequencies()
    floor = lutgate.ID_FLOOR * lut.WIDTH
    notes = []
    for current in (floor * 1.001, floor * 0.999):
        op = np.zeros((1, 1 + len(lut.OP_PARAMETERS)))
        op[0, 1:11] = [current, current, current, current, current, -current, -current, 0, 0, 0]
        noise = np.zeros((frequency.size, 3))
        noise[:, 0] = frequency
        noise[:, 1] = current
        result = sim.Result("fake", {}, {"op.txt": op, "noise.txt": noise}, Path("."), True)
        points = lutgate.gate(grid, table, sweep, [lut.Bias(0.6125, 0.9, "middle")], result, [(0, 0)])
        notes.append({point.in_domain for point in points if point.quantity == "ID"})
    assert notes == [{True}, {False}]


# pygmid peer

def test_pygmid_peer_reads_the_table(tmp_path):
    grid = small_grid()
    table, _ = synthetic_table(tmp_path, grid)
    points = [gate_point(0.0)]
    points[0].length, points[0].vgs = float(lutgate.gate_lengths(grid)[0]), 0.6125
    peer = lutgate.pygmid_peer(table, points, tmp_path / "table.pkl")
    assert peer.compared == 1 and peer.worst < 1e-12 and peer.passed


@pytest.mark.parametrize("compared, worst, passed", [(1, lutgate.PEER_TOLERANCE, True),
                                                     (1, lutgate.PEER_TOLERANCE * 1.01, False), (0, 0.0, False)])
def test_pygmid_peer_limits(compared, worst, passed):
    assert lutgate.Peer(Path("x.pkl"), compared, worst).passed is passed


def test_pygmid_error_against_hand_values(tmp_path):
    # a table linear in every axis, which pygmid's multilinear reading returns exactly
    grid = small_grid()
    length, vgs, vds, vsb = np.meshgrid(grid.lengths, grid.vgs, grid.vds, grid.vsb, indexing="ij")
    value = 1e-6 * (1 + 0.1 * length + 2 * vgs + 0.5 * vds + 0.3 * vsb)
    axes = {"L": grid.lengths, "W": 5.0, "VGS": grid.vgs, "VDS": grid.vds, "VSB": np.array(grid.vsb),
            "LBINS": grid.bins}
    path = tmp_path / "linear.npz"
    lookup.write_table(path, {**axes, **{name: value for name in lut.QUANTITIES}},
                       {"INFO": "linear", "CORNER": "tt", "TEMP": 25.0})
    exported = lookup.export_pygmid(lookup.Table.load(path), tmp_path / "linear.pkl")

    exact = 1e-6 * (1 + 0.1 * 0.3 + 2 * 0.6125 + 0.5 * 0.1125 + 0.3 * 0.5)
    points = [gate_point(0.0), gate_point(0.0), gate_point(0.0, note="outside: ID under the floor")]
    for point, direct in zip(points, (exact, exact / 1.25, exact)):
        point.length, point.vgs, point.vds, point.vsb, point.direct = 0.3, 0.6125, 0.1125, 0.5, direct
    lutgate.pygmid_errors(exported, points)
    assert points[0].pygmid == pytest.approx(0.0, abs=1e-12)
    assert points[1].pygmid == pytest.approx(0.25, rel=1e-9)
    assert math.isnan(points[2].pygmid)
