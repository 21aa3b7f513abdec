import re
from pathlib import Path

import numpy as np
import pytest
from sigmabuild import ARC, CELL, COUNT, DFRTP, KNOBS, LOADS, NETLIST, PS, SLEWS, STATES, exact

from zoma import sim
from zoma.cell import checkpoints, mccheck
from zoma.cell.checkpoints import SigmaError
from zoma.cell.mccheck import McSamples
from zoma.device import montecarlo

# band and verdicts

def test_band_at_200_samples_by_hand():
    # Wilson-Hilferty: chi2_p(k) = k (1 - 2/(9k) + z sqrt(2/(9k)))^3, z = 1.959964, k = 199
    k, z = 199, 1.959964
    quantile = [k * (1 - 2 / (9 * k) + sign * z * (2 / (9 * k)) ** 0.5) ** 3 for sign in (1, -1)]
    low, high = mccheck.band(200)
    assert low == pytest.approx((k / quantile[0]) ** 0.5 - 0.10, abs=2e-4)
    assert high == pytest.approx((k / quantile[1]) ** 0.5 + 0.10, abs=2e-4)
    assert (round(low, 2), round(high, 2)) == (0.81, 1.21)


def test_band_at_50_samples_is_wider():
    low, high = mccheck.band(50)
    assert low < mccheck.band(200)[0] and high > mccheck.band(200)[1]


@pytest.mark.parametrize("count", [2, 0, 200.0])
def test_band_refuses_sample_counts(count):
    with pytest.raises(SigmaError):
        mccheck.band(count)


@pytest.mark.parametrize("edge, factor, passed", [
    ("low", 1 + 1e-6, True), ("low", 1 - 1e-6, False), ("high", 1 - 1e-6, True), ("high", 1 + 1e-6, False)])
def test_band_edges_inside_and_past(edge, factor, passed):
    values = exact(8.27 * PS)
    low, high = mccheck.band(COUNT)
    ratio = (low if edge == "low" else high) * factor
    verdict = mccheck.judge(ratio * 8.27 * PS, values)
    assert verdict.ratio == pytest.approx(ratio, rel=1e-9)
    assert verdict.passed is passed


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_sigma_off_by_a_factor_of_two_fails(factor):
    assert not mccheck.judge(factor * 8.27 * PS, exact(8.27 * PS)).passed


@pytest.mark.parametrize("values", [np.full(COUNT, 1e-9), np.array([1e-9, np.nan, 2e-9, 1.5e-9]), np.ones(2)])
def test_flat_garbled_or_short_samples_fail(values):
    with pytest.raises(SigmaError):
        mccheck.judge(1e-12, values)


def test_non_positive_propagated_sigma_fails():
    with pytest.raises(SigmaError):
        mccheck.judge(0.0, exact(PS))


def test_replicate_count_at_a_quarter_picosecond():
    assert montecarlo.replicates(8.27 * PS, mccheck.TOLERANCE) == 200
    assert montecarlo.replicates(1.5 * PS, mccheck.TOLERANCE) == 144
    assert montecarlo.replicates(0.5 * PS, mccheck.TOLERANCE) == 50


# regression

def test_regression_returns_exact_slopes_and_leaves_out_a_fixed_delvto():
    generator = np.random.default_rng(9)
    delvto = generator.normal(0, 0.03, (COUNT, 4))
    delvto[:, 2] = 0.0
    slopes = np.array([1.2e-10, -4e-11, 7e-10, 2e-12])
    delays = 3e-10 + delvto @ slopes
    found = mccheck.regression(delvto, delays)
    assert np.allclose(found.slopes[[0, 1, 3]], slopes[[0, 1, 3]], rtol=1e-8)
    assert np.isnan(found.slopes[2]) and list(found.varied) == [True, True, False, True]
    assert found.r_squared == pytest.approx(1.0)


@pytest.mark.parametrize("delvto, delays", [(np.ones((3, 4)), np.ones(3)), (np.ones((10, 2)), np.ones(9)),
                                            (np.full((10, 1), np.nan), np.ones(10))])
def test_regression_refuses_short_or_garbled_samples(delvto, delays):
    with pytest.raises(SigmaError):
        mccheck.regression(delvto, delays)


def mc_job(kit, corner, copies=2):
    points = checkpoints.check_points(SLEWS, LOADS)
    windows = {point.key: 11e-9 for point in points}
    return mccheck.mc_deck(kit, corner, "tt_mm", CELL, ARC, STATES["rise"], NETLIST, points, windows, KNOBS,
                           copies, 3)


def test_mc_deck_in_the_twin_with_its_seed_and_copies(kit, corner):
    job = mc_job(kit, corner)
    text = job.deck.text
    assert re.search(r"^\.lib \".*\" tt_mm$", text, re.M) and f".options seed={job.seed}" in text
    assert re.search(r"^x1 clk d reset_b vgnd vgnd vpwr vpwr q1 sky130_fd_sc_hd__dfrtp_2$", text, re.M)
    assert text.count("reset\ntran 10p 11n") == 3 and text.count("alterparam tedge=") == 3
    assert "meas tran settled_ci_1 find v(q1) at=6n" in text
    assert "let delvto_1_x8 = @m.x1.x8.msky130_fd_pr__special_nfet_01v8[delvto]" in text
    other = mccheck.mc_deck(kit, corner, "tt_mm", CELL, ARC, STATES["fall"], NETLIST, job.points,
                              {point.key: 11e-9 for point in job.points}, KNOBS, 2, 3)
    assert other.seed != job.seed


@pytest.mark.parametrize("copies", [0, 11])
def test_mc_deck_refuses_copy_counts(kit, corner, copies):
    with pytest.raises(SigmaError):
        mc_job(kit, corner, copies)


def mc_log(job, skip=None, change=None):
    lines = []
    for point in job.points:
        for copy in range(job.copies):
            lines += [f"delay_{point.key}_{copy}            =  1.38{copy}e-09 targ=  9.39e-09 trig=  8.00e-09",
                      f"slew_{point.key}_{copy}             =  1.69{copy}e-09 targ=  1.03e-08 trig=  8.65e-09",
                      f"start_{point.key}_{copy}            =  4.6e-09",
                      f"settled_{point.key}_{copy}          =  4.7e-09"]
        for copy in range(job.copies):
            for index, knob in enumerate(KNOBS):
                value = 0.01 * (copy + 1) * (index + 1)
                if change == (point.key, copy, knob.key):
                    value += 1e-6
                lines.append(f"delvto_{copy}_{knob.key} = {value:.6e}")
    return "\n".join(line for line in lines if not (skip and line.startswith(skip)))


def read_log(job, log):
    values = sim._parse_log(log, job.deck.name, Path("."))
    return mccheck.read_mc(job, sim.Result(job.deck.name, values, {}, Path("."), True), KNOBS, "rise", 1.8)


def test_mc_output_is_read(kit, corner):
    job = mc_job(kit, corner)
    delay, transition, delvto = read_log(job, mc_log(job))
    assert list(delay["far"]) == [1.380e-09, 1.381e-09] and transition["ci"][1] == 1.691e-09
    assert delvto.shape == (2, 3) and delvto[1, 2] == pytest.approx(0.06)


def test_missing_mc_output_fails(kit, corner):
    job = mc_job(kit, corner)
    with pytest.raises(SigmaError, match="delay_middle_1 was not printed"):
        read_log(job, mc_log(job, skip="delay_middle_1"))
    with pytest.raises(SigmaError, match="delvto_0_x23 was not printed"):
        read_log(job, mc_log(job, skip="delvto_0_x23"))


def test_garbled_mc_output_fails(kit, corner):
    job = mc_job(kit, corner)
    with pytest.raises(sim.SimError, match="nan"):
        read_log(job, mc_log(job).replace("delay_ci_1            =  1.381e-09", "delay_ci_1 = nan"))
    with pytest.raises(SigmaError, match="not positive"):
        read_log(job, mc_log(job).replace("slew_far_0             =  1.690e-09", "slew_far_0 = -1.690e-09"))
    with pytest.raises(SigmaError, match="at the edge"):
        read_log(job, mc_log(job).replace("start_ci_0            =  4.6e-09", "start_ci_0 = 1.7"))


def test_a_draw_that_changes_after_a_reset_fails(kit, corner):
    job = mc_job(kit, corner)
    with pytest.raises(sim.SimError, match="printed twice"):
        read_log(job, mc_log(job, change=("middle", 1, "x12")))


@pytest.mark.parametrize("first, second", [(0.5 * PS, 1.5 * PS), (1.5 * PS, 0.5 * PS)])
def test_sample_count_is_the_largest_over_the_points_in_both_orders(first, second):
    points = checkpoints.check_points(SLEWS, LOADS)[:2]
    early = McSamples({"ci": exact(first, 50), "middle": exact(second, 50)}, {}, np.zeros((50, 1)), [1], 5, 5)
    assert mccheck.sample_count(early, points) == 144


def test_regression_error_matches_scipy_for_one_transistor():
    from scipy import stats as scipy_stats
    generator = np.random.default_rng(21)
    delvto = generator.normal(0, 0.05, (COUNT, 1))
    delays = 2e-10 + 1.3e-10 * delvto[:, 0] + generator.normal(0, 1e-12, COUNT)
    found = mccheck.regression(delvto, delays)
    line = scipy_stats.linregress(delvto[:, 0], delays)
    assert found.slopes[0] == pytest.approx(line.slope, rel=1e-10)
    assert found.errors[0] == pytest.approx(line.stderr, rel=1e-8)
    assert found.r_squared == pytest.approx(line.rvalue ** 2, rel=1e-10)


def test_two_states_of_one_edge_get_their_own_decks_and_seeds(kit, corner):
    points = checkpoints.check_points(SLEWS, LOADS)
    windows = {point.key: 11e-9 for point in points}
    first = mccheck.mc_deck(kit, corner, "tt_mm", CELL, ARC, STATES["rise"], NETLIST, points[:1], windows, KNOBS,
                            10, 0)
    second = mccheck.mc_deck(kit, corner, "tt_mm", CELL, ARC, STATES["rise"], NETLIST, points[1:], windows, KNOBS,
                             10, 0, state_index=1)
    assert first.deck.name != second.deck.name and first.seed != second.seed
    assert first.seed == mccheck.mc_seed(DFRTP, "tt", ARC, "rise", 0)
