import re
from pathlib import Path

import numpy as np
import pytest

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import sources
from zoma.cell.sources import TransistorSigma
from zoma.device import gain, mcrun, sweeps
from zoma.device.gain import GainError, StepCheck
from zoma.device.sweeps import Geometry

from ekv import ekv

NFET = sweeps.DEVICES["sky130_fd_pr__nfet_01v8"]
HVT = sweeps.DEVICES["sky130_fd_pr__pfet_01v8_hvt"]
TARGET = Geometry("target", 0.42, 0.15)
STEP_GEOMETRY = Geometry("target", *mcrun.STEP_SIZE)


# synthetic gain decks

def fake_result(job, slope, moved=None):
    """the deck's output for a device whose VT moves by slope times its delvto move"""
    device = job.device
    points = int(round(device.vdd / sweeps.STEP)) + 1
    vgs = np.arange(points) * sweeps.STEP
    columns = [device.polarity * vgs]
    for geometry, move in job.instances:
        # a PMOS threshold falls in magnitude as delvto rises
        shift = device.polarity * slope * move * gain.SHIFT
        columns.append(device.polarity * ekv(geometry.length, vgs - shift, sweeps.LINEAR_VDS, 0.0))
    values = {f"moved{index}": move * gain.SHIFT for index, (_, move) in enumerate(job.instances)}
    values.update(moved or {})
    return sim.Result(job.deck.name, values, {"idvg.txt": np.column_stack(columns)}, Path("run"), True)


@pytest.fixture(scope="module")
def nfet_job(kit):
    return gain.gain_deck(kit, NFET, [TARGET, Geometry("target", 0.64, 0.15)], "gain_test")


# the intrinsic loop's fit window gains or loses whole sweep points, which moves its VT by up to about 0.1 mV
BOUND = {"constant_current": 1e-3, "peak_gm": 1e-3, "intrinsic": 0.02}


@pytest.mark.parametrize("slope", [1.0, 0.5, 0.855])
def test_a_synthetic_device_returns_its_gain(nfet_job, slope):
    found = gain.read_gains(nfet_job, fake_result(nfet_job, slope))
    assert len(found) == 2 * len(gain.EXTRACTORS)
    for row in found:
        assert row.gain == pytest.approx(slope, rel=BOUND[row.extractor]), row.extractor


def test_gains_of_one_and_a_half_are_told_apart(nfet_job):
    whole = gain.read_gains(nfet_job, fake_result(nfet_job, 1.0))
    half = gain.read_gains(nfet_job, fake_result(nfet_job, 0.5))
    for one, other in zip(whole, half):
        assert one.gain / other.gain == pytest.approx(2.0, rel=0.02)


def test_a_pmos_gain_is_a_positive_magnitude(kit):
    job = gain.gain_deck(kit, HVT, [STEP_GEOMETRY], "gain_test")
    found = gain.read_gains(job, fake_result(job, 0.855))
    assert all(row.gain == pytest.approx(0.855, rel=BOUND[row.extractor]) for row in found)
    assert all(row.vt_plus < row.vt_minus for row in found)


def test_swapped_sweeps_give_no_gain(nfet_job):
    with pytest.raises(GainError, match="is not positive"):
        gain.read_gains(nfet_job, fake_result(nfet_job, -0.9))


@pytest.mark.parametrize("moved, message", [
    ({"moved1": -0.0099}, r"delvto moved by -0.0099 V, not -0.01 V"),
    ({"moved2": 0.0}, r"0.64/0.15: delvto moved by 0 V, not \+0.01 V"),
])
def test_a_move_other_than_the_step_fails(nfet_job, moved, message):
    with pytest.raises(GainError, match=message):
        gain.read_gains(nfet_job, fake_result(nfet_job, 1.0, moved))


def test_a_move_not_printed_or_a_short_table_fails(nfet_job):
    result = fake_result(nfet_job, 1.0)
    del result.values["moved3"]
    with pytest.raises(sim.SimError, match="printed no moved3"):
        gain.read_gains(nfet_job, result)
    result = fake_result(nfet_job, 1.0)
    result.tables["idvg.txt"] = result.tables["idvg.txt"][:-1]
    with pytest.raises(sim.SimError, match="has shape"):
        gain.read_gains(nfet_job, result)


def test_a_failed_extraction_names_the_size(nfet_job):
    result = fake_result(nfet_job, 1.0)
    result.tables["idvg.txt"][:, 1] = 1e-15
    with pytest.raises(GainError, match=r"0.42/0.15: constant_current VT of the plus sweep failed"):
        gain.read_gains(nfet_job, result)


# decks

def deck_conditions(text):
    return {"section": re.search(r'^\.lib "[^"]+" (\S+)$', text, re.M).group(1),
            "temp": re.search(r"^\.temp (\S+)$", text, re.M).group(1),
            "drain": re.search(r"^vd d 0 (\S+)$", text, re.M).group(1),
            "body": re.search(r"^vb b 0 (\S+)$", text, re.M).group(1)}


def test_the_gain_deck_runs_under_the_monte_carlo_conditions(kit):
    twin = kitmod.mismatch_twins(kit.model_library)[sweeps.SECTION]
    batch = mcrun.batch_deck(kit, twin, HVT, STEP_GEOMETRY, 0.0, 0, mcrun.FIRST_BATCH, True)
    job = gain.gain_deck(kit, HVT, [STEP_GEOMETRY], "gain_test")
    ours, theirs = deck_conditions(job.deck.text), deck_conditions(batch.deck.text)
    assert kitmod.mismatch_twins(kit.model_library)[ours.pop("section")] == theirs.pop("section")
    assert ours == theirs == {"temp": "25", "drain": "0.05" if HVT.polarity > 0 else "-0.05", "body": "0"}


def test_the_gain_deck_moves_each_instance_from_its_own_nominal(kit):
    text = gain.gain_deck(kit, HVT, [STEP_GEOMETRY, TARGET], "gain_test").deck.text
    assert "alter @m.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = nominal0+0.01" in text
    assert "alter @m.x1.msky130_fd_pr__pfet_01v8_hvt[delvto] = nominal1-0.01" in text
    assert "x3 n3 g s b sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" in text


def test_the_step_size_prints_its_delvto_in_the_device_monte_carlo(kit):
    assert mcrun.printed(HVT, STEP_GEOMETRY, 0.0)
    assert not mcrun.printed(HVT, STEP_GEOMETRY, 0.5)
    assert not mcrun.printed(HVT, TARGET, 0.0)
    assert not mcrun.printed(NFET, STEP_GEOMETRY, 0.0)


# step check

G = 0.855


def step_run(count=200, device=HVT, slope=G, shifts=True, seed=5):
    """samples whose extracted VT moves by slope times the drawn delvto, in magnitudes"""
    rng = np.random.default_rng(seed)
    drawn = -0.0148 + 0.0139 * rng.standard_normal(count)
    values = 0.86 + slope * device.polarity * drawn + 2e-5 * rng.standard_normal(count)
    vt = {name: values.copy() for name in mcrun.EXTRACTORS}
    return mcrun.GeometryRun(device, STEP_GEOMETRY, 0.0, [1, 2], vt, [], drawn if shifts else None)


def transistor(run, gain_value, recorded=None):
    sigma = float(np.std(run.vt["peak_gm"], ddof=1)) if recorded is None else recorded
    return TransistorSigma("step", run.device.name, *mcrun.STEP_SIZE,
                           {source: sigma for source in sources.SOURCES}, False, gain_value)


def test_the_step_with_its_gain_equals_the_drawn_spread():
    run = step_run()
    check = gain.judge_step(run, transistor(run, G))
    assert check.same_samples and check.passed
    assert check.step_error == pytest.approx(0, abs=2e-3)
    assert check.slope == pytest.approx(G, rel=2e-3)


def test_a_missing_or_doubled_gain_fails_the_step():
    run = step_run()
    left_out = gain.judge_step(run, transistor(run, 1.0))
    doubled = gain.judge_step(run, transistor(run, G * G))
    assert left_out.step_error == pytest.approx(G - 1, abs=3e-3)          # -14.5%
    assert doubled.step_error == pytest.approx(1 / G - 1, abs=3e-3)       # +17.0%
    assert not left_out.passed and not doubled.passed


def test_the_nmos_step_reads_delvto_with_its_own_sign():
    run = step_run(device=NFET, slope=0.99)
    check = gain.judge_step(run, transistor(run, 0.99))
    assert check.slope == pytest.approx(0.99, rel=2e-3) and check.passed


def test_a_signed_pmos_slope_fails_against_its_magnitude():
    run = step_run(slope=-G)
    check = gain.judge_step(run, transistor(run, G))
    assert check.slope == pytest.approx(-G, rel=2e-3)
    assert not check.slope_passed and not check.passed


def made(step=1.0, spread=1.0, slope=G, gain_value=G, sigma=0.0119, recorded=0.0119):
    return StepCheck(HVT.name, 1.0, 0.15, 200, sigma, recorded, gain_value, step, spread, slope)


@pytest.mark.parametrize("factor, passed", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_step_bound_just_inside_and_past(factor, passed):
    check = made(step=0.0139 * factor, spread=0.0139)
    assert check.step_passed is passed and check.passed is passed


@pytest.mark.parametrize("factor, passed", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_slope_bound_just_inside_and_past(factor, passed):
    check = made(slope=G * factor)
    assert check.slope_passed is passed and check.passed is passed


def test_a_step_from_other_samples_fails():
    assert made(sigma=0.0119, recorded=0.0119 * (1 + 0.9e-6)).passed
    assert not made(sigma=0.0119, recorded=0.0119 * (1 + 1.1e-6)).passed


def test_samples_whose_delvto_was_not_printed_fail():
    run = step_run(shifts=False)
    with pytest.raises(GainError, match="delvto was not printed"):
        gain.judge_step(run, transistor(run, G))


def test_garbled_or_flat_samples_fail():
    run = step_run()
    run.shifts = run.shifts[:-1]
    with pytest.raises(GainError, match="199 delvto values for 200 samples"):
        gain.judge_step(run, transistor(step_run(), G))
    run = step_run()
    run.shifts[4] = np.nan
    with pytest.raises(GainError, match="not finite"):
        gain.judge_step(run, transistor(step_run(), G))
    run = step_run()
    run.shifts[:] = 0.01
    with pytest.raises(GainError, match="does not vary"):
        gain.judge_step(run, transistor(step_run(), G))
    run = step_run(count=4)
    run.vt["peak_gm"][:2] = np.nan
    with pytest.raises(GainError, match="2 samples with a peak-gm VT"):
        gain.judge_step(run, transistor(step_run(), G))


# table

def test_table_round_trip_through_the_reader(tmp_path, nfet_job):
    rows = gain.read_gains(nfet_job, fake_result(nfet_job, 0.9))
    path = tmp_path / "vt_gain.csv"
    path.write_text(gain.table_text(rows, "zoma gain", "abc1234"))
    for extractor in gain.EXTRACTORS:
        found = sources.read_gains(path, extractor)
        assert set(found) == {(NFET.name, 0.42, 0.15), (NFET.name, 0.64, 0.15)}
        assert all(value == pytest.approx(0.9, rel=0.01) for value in found.values())
    assert gain.compare_rows(path.read_text(), path) == []


def test_a_fresh_row_that_differs_is_listed(tmp_path, nfet_job):
    text = gain.table_text(gain.read_gains(nfet_job, fake_result(nfet_job, 0.9)), "zoma gain", "abc1234")
    path = tmp_path / "vt_gain.csv"
    path.write_text(text)
    fresh = gain.table_text(gain.read_gains(nfet_job, fake_result(nfet_job, 0.95)), "zoma gain", "abc1234")
    assert len(gain.compare_rows(fresh, path)) == 2 * len(gain.EXTRACTORS)
    with pytest.raises(GainError, match="not found"):
        gain.compare_rows(fresh, tmp_path / "absent.csv")
