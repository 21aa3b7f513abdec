import math
import re
from pathlib import Path

import numpy as np
import pytest
from lutbuild import NFET, small_grid

from zoma import sim
from zoma.device import lut

PFET = lut.DEVICES["sky130_fd_pr__pfet_01v8"]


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
