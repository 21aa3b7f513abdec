import math
import re
from pathlib import Path

import numpy as np
import pytest

from zoma import sim
from zoma.device import lookup, lut, lutcheck, lutgate

NFET = lut.DEVICES["sky130_fd_pr__nfet_01v8"]
PFET = lut.DEVICES["sky130_fd_pr__pfet_01v8"]
EDGES = [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2]


def small_grid(device=NFET, sample=False):
    lengths, bins = lut.length_grid(EDGES)
    return lut.Grid(device, lengths, bins, lut.voltage_axis(device.vdd, lut.VGS_STEP),
                    lut.drain_axis(device.vdd), lut.VSB, sample)


# grids

def test_length_grid_follows_bins():
    lengths, bins = lut.length_grid([0.15, 0.18, 0.25])
    assert len(lengths) == 2 * len(lut.LADDER_STEPS)
    assert bins.tolist() == [[0.15, 0.18], [0.18, 0.25]]
    assert lengths[0] == 0.15 and lengths[10] == 0.18
    assert lengths[9] == 0.179998 and lengths[-1] == 0.249998
    assert np.all(np.diff(lengths) > 0)

    # denser at the lower edge of a bin
    steps = np.diff(lengths[:10])
    assert steps[0] < steps[-1] / 3


def test_voltage_axes():
    vgs = lut.voltage_axis(1.8, 0.025)
    assert len(vgs) == 73 and vgs[0] == 0 and vgs[-1] == 1.8
    assert len(lut.voltage_axis(5.0, 0.05)) == 101
    with pytest.raises(lut.LutError, match="whole number"):
        lut.voltage_axis(1.81, 0.025)


def test_drain_axis_steps():
    vds = lut.drain_axis(1.8)
    assert len(vds) == 55 and vds[0] == 0 and vds[-1] == 1.8
    assert np.allclose(np.diff(vds)[[0, 3, 4, 9, 10, 13, 14, 25, 26, -1]],
                       [0.003125] * 2 + [0.00625] * 2 + [0.0125] * 2 + [0.025] * 2 + [0.05] * 2)
    assert np.all(np.diff(vds) > 0)
    assert vds.tolist().count(0.4) == 1 and 0.125 in vds.tolist()
    assert len(lut.drain_axis(5.0)) == 119

    # runs after the first start one step in, so no VDS is swept twice
    runs = lut.drain_segments(1.8)
    assert runs[0] == (0.0, 0.0125, 0.003125) and runs[1] == (0.01875, 0.05, 0.00625) and runs[-1][1] == 1.8


@pytest.mark.parametrize("segments, message", [
    (((0.0125, 0.003125), (0.05, 0.007), (None, 0.05)), "whole number"),
    (((0.0125, 0.003125), (0.0625, 0.025)), "short of"),
])
def test_drain_axis_refuses_bad_steps(segments, message):
    with pytest.raises(lut.LutError, match=message):
        lut.drain_axis(1.8, segments)


def test_device_grid_is_legal(kit):
    grid = lut.device_grid(kit, NFET)
    assert len(grid.lengths) == 80
    assert grid.bins[0].tolist() == [0.15, 0.18] and grid.bins[-1].tolist() == [8.0, 20.2]

    sample = lut.device_grid(kit, NFET, sample=True, vsb=(0.0,))
    assert sample.lengths.tolist() == grid.lengths[:4].tolist() + grid.lengths[-4:].tolist()
    assert sample.bins.tolist() == [[0.15, 0.18], [8.0, 20.2]]
    assert sample.vsb == (0.0,)


def test_device_grid_high_voltage(kit):
    grid = lut.device_grid(kit, lut.DEVICES["sky130_fd_pr__nfet_g5v0d10v5"])
    assert grid.lengths[0] == 0.5 and grid.vgs[-1] == 5.0 and len(grid.vds) == 119


# noise split

def spectrum(thermal, flicker_1hz, exponent=0.84, frequency=None):
    frequency = lut.noise_frequencies() if frequency is None else np.asarray(frequency, dtype=float)
    flicker = flicker_1hz / frequency ** exponent
    return frequency, thermal + flicker, flicker


def test_split_noise_against_hand_values():
    frequency, total, flicker = spectrum(4e-23, 1e-16)
    split = lut.split_noise(frequency, total, flicker)
    assert split.sth == pytest.approx(4e-23, rel=1e-12)
    assert split.sfl == pytest.approx(1e-16, rel=1e-9)

    # flicker equals thermal near 42 MHz, so the first quiet decade is 100 MHz
    assert split.frequency == 1e8
    assert split.reason[()] == ""


def test_split_noise_factor_of_two_shows():
    frequency, total, flicker = spectrum(4e-23, 1e-16)
    doubled = lut.split_noise(frequency, 2 * total, 2 * flicker)
    assert doubled.sth / 4e-23 == pytest.approx(2)


def test_split_noise_limit_edges():
    frequency = np.array([1.0, 10.0])
    rest = 1e-22
    at_limit = lut.split_noise(frequency, np.array([5e-20, rest + rest]), np.array([5e-20 - rest, rest]))
    assert at_limit.reason[()] == "" and at_limit.sth == pytest.approx(rest)

    past = lut.split_noise(frequency, np.array([5e-20, rest + rest * 1.000001]), np.array([5e-20, rest * 1.000001]))
    assert "flicker above" in past.reason[()] and math.isnan(past.sth)


def test_split_noise_picks_lowest_quiet_frequency():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    flicker = np.array([1.0, 0.5, 2.0, 0.1]) * 1e-22
    total = flicker + np.array([1.0, 1.0, 1.0, 1.1]) * 1e-22
    split = lut.split_noise(frequency, total, flicker)
    assert split.frequency == 10.0 and split.sth == pytest.approx(1e-22)

    # the same frequencies with the quiet one higher up
    flicker = np.array([1.0, 2.0, 0.5, 0.1]) * 1e-22
    total = flicker + np.array([1.2, 1.0, 1.2, 1.1]) * 1e-22
    split = lut.split_noise(frequency, total, flicker)
    assert split.frequency == 100.0 and split.sth == pytest.approx(1.2e-22)


def test_split_noise_negative_thermal_not_written():
    frequency, total, flicker = spectrum(-3e-23, 1e-20)
    split = lut.split_noise(frequency, total, flicker)
    assert split.reason[()] == "thermal noise negative or NaN"
    assert math.isnan(split.sth) and math.isnan(split.sfl)


def test_split_noise_nan_not_written():
    frequency, total, flicker = spectrum(4e-23, 1e-16)
    total = total.copy()
    total[1:] = np.nan
    split = lut.split_noise(frequency, total, flicker)
    assert split.reason[()] and math.isnan(split.sth)


def test_split_noise_zero_flicker_inside_resolution():
    frequency = lut.noise_frequencies()
    total = np.full(frequency.size, 2.0e-23)
    total[0] = 2.0e-23 * (1 - 0.5e-6)
    split = lut.split_noise(frequency, total, np.zeros(frequency.size))
    assert split.sfl == 0.0 and split.reason[()] == ""

    total[0] = 2.0e-23 * (1 - 2e-6)
    split = lut.split_noise(frequency, total, np.zeros(frequency.size))
    assert split.reason[()] == "flicker difference negative or NaN"


@pytest.mark.parametrize("frequency", [[10.0, 100.0], [1.0, 1.0], [1.0, 10.0, 5.0]])
def test_split_noise_bad_frequencies(frequency):
    frequency = np.array(frequency)
    with pytest.raises(lut.LutError):
        lut.split_noise(frequency, np.ones(frequency.size), np.zeros(frequency.size))


def test_split_noise_shapes_must_agree():
    with pytest.raises(lut.LutError, match="disagree"):
        lut.split_noise(np.array([1.0, 10.0]), np.ones((3, 2)), np.ones((2, 2)))


# quantities from the operating point

def test_quantities_signs_and_overlap():
    params = np.array([-2e-4, 1e-3, 2e-5, 3e-4, 4e-15, -3e-15, 2e-17, 1.2e-15, 1.1e-15, 1e-20])
    values = lut.quantities(params)
    assert values["ID"] == 2e-4 and values["GM"] == 1e-3 and values["GDS"] == 2e-5 and values["GMB"] == 3e-4
    assert values["CGG"] == pytest.approx(4e-15 + 1.2e-15 + 1.1e-15 + 1e-20)
    assert values["CGS"] == pytest.approx(3e-15 + 1.2e-15)
    assert values["CGD"] == pytest.approx(-2e-17 + 1.1e-15)


# reading deck outputs

def fake_sweep(grid, instances):
    deck = sim.Deck("fake", "", (), ("noise.txt", "dc.txt"))
    return lut.SweepDeck(deck, instances)


def sweep_tables(grid, count):
    nvgs, nvds = len(grid.vgs), len(grid.vds)
    frequency = lut.noise_frequencies()
    dc = np.zeros((nvds * nvgs, 2 + count * len(lut.OP_PARAMETERS)))
    dc[:, 0] = np.tile(grid.device.polarity * grid.vgs, nvds)
    dc[:, 1] = np.repeat(grid.device.polarity * grid.vds, nvgs)
    for k in range(count):
        for p in range(len(lut.OP_PARAMETERS)):
            # value tells instance, parameter, VGS and VDS apart
            column = 2 + k * len(lut.OP_PARAMETERS) + p
            dc[:, column] = (k + 1) * 1000 + p + np.repeat(np.arange(nvds), nvgs) * 1e-3 + np.tile(
                np.arange(nvgs), nvds) * 1e-6
    noise = np.zeros((nvds * nvgs * frequency.size, 1 + 2 * count))
    noise[:, 0] = np.tile(frequency, nvds * nvgs)
    for k in range(count):
        noise[:, 1 + 2 * k] = np.tile(4e-23 + 1e-16 / frequency ** 0.84, nvds * nvgs) * (k + 1)
        noise[:, 2 + 2 * k] = np.tile(1e-16 / frequency ** 0.84, nvds * nvgs) * (k + 1)
    return {"dc.txt": dc, "noise.txt": noise}


def test_read_sweep_orders_axes():
    grid = small_grid()
    sweep = fake_sweep(grid, [(0.15, 0), (0.18, 1)])
    result = sim.Result("fake", {}, sweep_tables(grid, 2), Path("."), True)
    values, noise = lut.read_sweep(grid, sweep, result)

    # ID is parameter 0, CGD takes cgd (6) and cgdo (8)
    assert values["ID"].shape == (2, len(grid.vgs), len(grid.vds))
    assert values["ID"][1, 5, 3] == pytest.approx(2000 + 3e-3 + 5e-6)
    assert values["CGD"][0, 2, 7] == pytest.approx(-(1006 + 7e-3 + 2e-6) + (1008 + 7e-3 + 2e-6))
    assert noise.sth[1, 0, 0] == pytest.approx(8e-23)
    assert noise.sfl[0, 4, 4] == pytest.approx(1e-16)


@pytest.mark.parametrize("broken", ["columns", "rows", "gate", "drain", "frequency"])
def test_read_sweep_refuses_garbled_output(broken):
    grid = small_grid()
    sweep = fake_sweep(grid, [(0.15, 0)])
    tables = sweep_tables(grid, 1)
    if broken == "columns":
        tables["dc.txt"] = tables["dc.txt"][:, :-1]
    elif broken == "rows":
        tables["noise.txt"] = tables["noise.txt"][:-12]
    elif broken == "gate":
        tables["dc.txt"][3, 0] += 0.01
    elif broken == "drain":
        tables["dc.txt"][-1, 1] -= 0.05
    else:
        tables["noise.txt"][5, 0] *= 2
    with pytest.raises(sim.SimError):
        lut.read_sweep(grid, sweep, sim.Result("fake", {}, tables, Path("."), True))


def test_read_points_refuses_short_op():
    sweep = lut.SweepDeck(sim.Deck("fake", "", (), ("op.txt", "noise.txt")), [(0.15, 0)])
    op = np.ones((2, 1 + len(lut.OP_PARAMETERS)))
    noise = np.ones((3 * 12, 3))
    with pytest.raises(sim.SimError, match="op.txt has 2 rows"):
        lut.read_points(sweep, sim.Result("fake", {}, {"op.txt": op, "noise.txt": noise}, Path("."), True), 3)


# decks

def test_deck_biases_relative_to_source(kit):
    for device, sign in ((NFET, 1), (PFET, -1)):
        grid = small_grid(device)
        text = lut.sweep_decks(kit, grid)[0].deck.text
        assert re.search(rf"^vb1 b1 0 {-sign * 0.5:g}$", text, re.M)
        assert re.search(r"^vb0 b0 0 0$", text, re.M)
        sweeps = re.findall(r"^dc vg 0 (\S+) (\S+) vd (\S+) (\S+) (\S+)$", text, re.M)
        assert sweeps[0] == (f"{sign * 1.8:g}", f"{sign * 0.025:g}", "0", f"{sign * 0.0125:g}", f"{sign * 0.003125:g}")
        assert sweeps[-1][2:] == (f"{sign * 0.45:g}", f"{sign * 1.8:g}", f"{sign * 0.05:g}")
        assert len(sweeps) == len(lut.VDS_SEGMENTS)
        assert re.findall(r"^while jd < (\d+)$", text, re.M) == ["5", "6", "4", "12", "28"]
        assert f"x0 d0 g s b0 {device.name} w=5 l=0.150000" in text


def test_sweep_decks_cover_every_instance_once(kit):
    grid = small_grid()
    decks = lut.sweep_decks(kit, grid)
    instances = [instance for deck in decks for instance in deck.instances]
    assert len(instances) == len(set(instances)) == 2 * len(grid.lengths)
    assert all(len(deck.instances) <= lut.INSTANCES_PER_DECK for deck in decks)
    assert len({deck.deck.name for deck in decks}) == len(decks)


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

    case = tomllib.loads((Path(__file__).parent / "cases" / "lut_knee_pfet_01v8_hvt.toml").read_text())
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


def test_check_bound_edges():
    assert lutcheck.Check("d", "GM", 1.0999, 1.0, 0.10, "m").passed
    assert not lutcheck.Check("d", "GM", 1.1001, 1.0, 0.10, "m").passed
    assert not lutcheck.Check("d", "GM", 0.8999, 1.0, 0.10, "m").passed
    assert not lutcheck.Check("d", "GM", 1.0, 0.0, 0.10, "m").passed


def synthetic_table(tmp_path, grid):
    shape = (len(grid.lengths), len(grid.vgs), len(grid.vds), len(grid.vsb))
    length, vgs, vds, vsb = np.meshgrid(grid.lengths, grid.vgs, grid.vds, grid.vsb, indexing="ij")
    current = 1e-4 * np.exp(-np.log(length) + 2 * vgs - 0.2 * vgs ** 2 + 0.3 * vds - 0.5 * vsb)
    arrays = {name: current * (k + 1) for k, name in enumerate(lut.QUANTITIES)}
    axes = {"L": grid.lengths, "W": 5.0, "VGS": grid.vgs, "VDS": grid.vds, "VSB": np.array(grid.vsb),
            "LBINS": grid.bins}
    path = tmp_path / "table.npz"
    lookup.write_table(path, {**axes, **arrays}, {"INFO": "synthetic", "CORNER": "tt", "TEMP": 25.0})
    return lookup.Table.load(path), current.shape == shape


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
