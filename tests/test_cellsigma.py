import re
from pathlib import Path

import numpy as np
import pytest

from zoma import sim
from zoma.cell import (checkpoints, mccheck, nldm, orthogonal, pendingrows, sensitivity, sigmacheck, sigmafiles,
                       sigmagrid, sources)
from zoma.cell.cells import load_cells, toggling_states
from zoma.cell.checkpoints import CheckPoint, SigmaError
from zoma.cell.mccheck import McSamples
from zoma.cell.sigmacheck import EdgeCheck, SigmaCheck
from zoma.cell.sources import TransistorSigma
from zoma.device import montecarlo

ROOT = Path(__file__).resolve().parent.parent
DFRTP = "sky130_fd_sc_hd__dfrtp_2"
CELL = load_cells()[DFRTP]
ARC = CELL.arcs[0]
STATES = {state.output_edge: state for state in toggling_states(CELL, ARC)}
NFET = "sky130_fd_pr__nfet_01v8"
PS = 1e-12
COUNT = 200

# the shipped dfrtp_2 CLK to Q index at tt
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS = (0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276)


def exact(sigma, count=COUNT, seed=3):
    """count values whose sample sigma is exactly sigma"""
    values = np.random.default_rng(seed).normal(size=count)
    values = (values - values.mean()) / values.std(ddof=1)
    return 1e-9 + sigma * values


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


# a synthetic check with one transistor

def synthetic(rise_mc, fall_mc, rise_propagated, fall_propagated, measured_scale=1.0, count=COUNT):
    """MC sigmas and propagated sigmas (winning fit) in s; the measured source is measured_scale times the fit"""
    step = 0.030
    transistors = [TransistorSigma("X1", NFET, 0.42, 0.15, {"winning_fit": step, "other_fit": step,
                                                            "measured": step * measured_scale}, True, 1.0)]
    point = CheckPoint("ci", 0, 6, 0.01, 0.322276, 1.0)
    edges = []
    for edge, mc, propagated in (("rise", rise_mc, rise_propagated), ("fall", fall_mc, fall_propagated)):
        slope = np.array([propagated / step])
        samples = McSamples({"ci": exact(mc, count)}, {"ci": exact(mc, count, seed=4)},
                            np.zeros((count, 1)), [1], 20, 20)
        edges.append(EdgeCheck(ARC, edge, STATES[edge], [point], sensitivities={
            "ci": {"delay": slope, "transition": slope}}, samples=samples))
    return SigmaCheck(CELL, None, "tt_mm", transistors, {}, edges, True)


def verdict_map(check):
    return {(edge.edge, quantity, source): verdict.passed
            for edge, point, quantity, source, verdict in check.verdicts()}


@pytest.mark.parametrize("rise, fall", [(10 * PS, 15 * PS), (15 * PS, 10 * PS)])
def test_unequal_edges_pass_in_place_and_fail_swapped(rise, fall):
    assert all(verdict_map(synthetic(rise, fall, rise, fall)).values())
    swapped = verdict_map(synthetic(rise, fall, fall, rise))
    assert not any(passed for (edge, quantity, source), passed in swapped.items() if source == "winning_fit")


def test_the_first_source_that_passes_is_chosen_in_both_orders():
    assert synthetic(10 * PS, 12 * PS, 10 * PS, 12 * PS).chosen() == "winning_fit"
    # the fit 0.6 of Monte Carlo, the measured sizes 0.6 * 1.6 = 0.96 of it
    assert synthetic(10 * PS, 12 * PS, 6 * PS, 7.2 * PS, measured_scale=1.6).chosen() == "measured"
    # the fit passes and the measured sizes miss: the fit is still first
    assert synthetic(10 * PS, 12 * PS, 10 * PS, 12 * PS, measured_scale=1.6).chosen() == "winning_fit"
    assert synthetic(10 * PS, 12 * PS, 5 * PS, 6 * PS, measured_scale=1.1).chosen() is None


@pytest.mark.parametrize("gains, expected", [((0.8, 0.5), 5.0), ((0.5, 0.8), 6.44)])
def test_propagation_over_unequal_gains_by_hand(gains, expected):
    # S = 0.2 and 0.1 ps/mV, sigma(VT) = 16 and 24 mV: sqrt((0.2 * 16 / g1)^2 + (0.1 * 24 / g2)^2) is
    # sqrt(4^2 + 4.8^2) = 6.25 ps at gains 0.8 and 0.5, and sqrt(6.4^2 + 3^2) = 7.07 ps at 0.5 and 0.8
    hand = {(0.8, 0.5): (4.0**2 + 4.8**2) ** 0.5, (0.5, 0.8): (6.4**2 + 3.0**2) ** 0.5}[gains]
    transistors = [TransistorSigma(name, NFET, 0.42, 0.15, {source: sigma for source in sources.SOURCES}, True, g)
                   for name, sigma, g in (("X1", 16e-3, gains[0]), ("X2", 24e-3, gains[1]))]
    point = CheckPoint("ci", 0, 6, 0.01, 0.322276, 1.0)
    slope = np.array([0.2e-9, 0.1e-9])
    edge = EdgeCheck(ARC, "rise", STATES["rise"], [point], sensitivities={"ci": {"delay": slope, "transition": slope}},
                     samples=McSamples({"ci": exact(expected * PS)}, {"ci": exact(expected * PS)},
                                       np.zeros((COUNT, 2)), [1], 20, 20))
    check = SigmaCheck(CELL, None, "tt_mm", transistors, {}, [edge], True)
    with_gain = check.verdicts()[0][4]
    without = check.verdicts(gain=False)[0][4]
    assert with_gain.propagated == pytest.approx(hand * PS, rel=1e-12)
    assert without.propagated == pytest.approx((3.2**2 + 2.4**2) ** 0.5 * PS, rel=1e-12)
    assert with_gain.ratio == pytest.approx(hand / expected, rel=1e-9)
    assert check.sigmas("measured") == pytest.approx([16e-3 / gains[0], 24e-3 / gains[1]])


def test_one_missed_edge_rules_a_source_out():
    check = synthetic(10 * PS, 12 * PS, 10 * PS, 6 * PS)
    assert not check.source_passes("winning_fit") and check.chosen() is None


def test_choice_without_a_verdict_fails():
    with pytest.raises(SigmaError):
        sigmacheck.choose({"winning_fit": False})


@pytest.mark.parametrize("first, second, expected", [(1.2, 1.1, 0), (1.1, 1.2, 1), (1.1, 1.1, 0)])
def test_slowest_state_in_both_orders(first, second, expected):
    states = list(STATES.values())
    assert checkpoints.slowest_state([(states[0], first), (states[1], second)]) is states[expected]


@pytest.mark.parametrize("delays", [[], [0.0], [float("nan")]])
def test_slowest_state_refuses_no_or_bad_delays(delays):
    with pytest.raises(SigmaError):
        checkpoints.slowest_state([(STATES["rise"], delay) for delay in delays])


# central differences

@pytest.mark.parametrize("design, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_central_bound_inside_and_past(design, passed):
    assert sigmacheck.central_agrees(design * 10 * PS, 10 * PS) is passed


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


# points and windows

def test_check_points_and_the_ci_point():
    points = checkpoints.check_points(SLEWS, LOADS)
    assert [(point.key, point.slew_index, point.load_index) for point in points] == [
        ("ci", 0, 6), ("middle", 3, 3), ("far", 6, 0)]
    assert points[0].slew == min(SLEWS) and points[0].load == max(LOADS)
    assert points[2].slew == max(SLEWS) and points[2].load == min(LOADS)
    assert [point.key for point in checkpoints.check_points(SLEWS, LOADS, sample=True)] == ["ci"]


def test_window_ends_a_margin_after_the_last_crossing():
    nominal = sensitivity.Nominal(1.4e-9, 1.7e-9, 9.5e-9, 8e-9)
    assert sensitivity.window(nominal) == pytest.approx(9.5e-9 + 0.25 * 1.5e-9 + 0.2e-9)
    early = sensitivity.Nominal(1.4e-9, 1.7e-9, 5.0e-9, 3.5e-9)
    assert sensitivity.window(early) == pytest.approx(5.0e-9 + 0.25 * 1.5e-9 + 0.2e-9)


def test_edge_comes_early_at_small_loads():
    points = checkpoints.grid_points(SLEWS, LOADS)
    edges = [point.edge_time for point in points if point.slew_index == 0]
    assert edges == sorted(edges) and edges[0] < edges[-1]
    assert edges[-1] == pytest.approx((nldm.TABLE_EDGE + nldm.TABLE_EDGE_SPAN) * 1e-9)
    assert edges[0] == pytest.approx((nldm.TABLE_EDGE + nldm.TABLE_EDGE_SPAN * LOADS[0] / LOADS[-1]) * 1e-9)
    window = points[6].window(1 / 0.6)
    assert window == {"edge": "7n", "settled": "6n", "tstop": f"{7 + 0.01 / 0.6 + 6:g}n"}


# decks

@pytest.fixture(scope="module")
def corner(kit):
    return nldm.open_corner(kit, "tt")


KNOBS = [sensitivity.Knob("x12", "x12.msky130_fd_pr__nfet_01v8", 0.05313),
         sensitivity.Knob("x23", "x23.msky130_fd_pr__pfet_01v8_hvt", 0.01801),
         sensitivity.Knob("x8", "x8.msky130_fd_pr__special_nfet_01v8", 0.02148)]
NETLIST = Path("build/netlists") / f"{DFRTP}.spice"
POINT = CheckPoint("ci", 0, 6, 0.01, 0.322276, 1.0)


def test_design_deck_steps_every_transistor_by_its_level(kit, corner):
    job = sensitivity.sens_deck(kit, corner, CELL, ARC, STATES["rise"], NETLIST, [POINT], KNOBS)
    text = job.deck.text
    levels = orthogonal.two_level(3)
    assert job.design == ["r0", "r1", "r2", "r3"] and job.central == {}
    assert text.count("tran 10p $window") == 4
    assert "alterparam tedge=7n\nreset" in text and ".param vdd=1.8 slew=0.01n cload=0.322276p tedge=7n" in text
    assert "let nominal_x23 = @m.xdut.x23.msky130_fd_pr__pfet_01v8_hvt[delvto]" in text
    alters = re.findall(r"^alter @m\.xdut\.(x\w+)\.\S+ = nominal_\1([+-][0-9.e+-]+)$", text, re.M)
    assert len(alters) == 12
    for run, signs in enumerate(levels):
        for knob, sign, (key, step) in zip(KNOBS, signs, alters[3 * run:3 * run + 3]):
            assert key == knob.key and float(step) == pytest.approx(sign * knob.step, rel=1e-6)
    assert re.search(r"^\.lib \".*\" tt$", text, re.M)
    assert "alterparam slew=0.01n\nalterparam cload=0.322276p\nalterparam tedge=7n\nreset" in text
    assert text.count("td=7n") == 2 + 2 + 1 + 4 * 4 and "meas tran settled_ci_r3 find v(q) at=6n" in text


def test_central_runs_follow_the_design_and_move_one_transistor_a_run(kit, corner):
    job = sensitivity.sens_deck(kit, corner, CELL, ARC, STATES["fall"], NETLIST, [POINT], KNOBS, {"ci"})
    assert job.central == {"ci": ["p0", "m0", "p1", "m1", "p2", "m2"]} and job.runs("ci")[:4] == job.design
    assert job.deck.text.count("let nominal_x12 =") == 1
    blocks = job.deck.text.split("tran 10p $window")[len(job.design):-1]
    assert len(blocks) == 6
    for index, block in enumerate(blocks):
        moved = re.findall(r"= nominal_(x\w+)([+-][0-9.e+-]+)$", block, re.M)
        assert moved == [(KNOBS[index // 2].key, f"{(1 if index % 2 == 0 else -1) * KNOBS[index // 2].step:+.6e}")]


ROW = [CheckPoint("0_2", 0, 2, 0.01, 0.00431906, 0.00431906 / 0.322276), CheckPoint("0_6", 0, 6, 0.01, 0.322276, 1.0)]


def test_a_row_deck_resets_before_each_point_and_reads_delvto_again(kit, corner):
    job = sensitivity.sens_deck(kit, corner, CELL, ARC, STATES["rise"], NETLIST, ROW, KNOBS, tag="grid.s0.0")
    text = job.deck.text
    assert job.deck.name.endswith(".rise.grid.s0.0") and job.central == {}
    assert text.count("reset\n") == 2 and text.count("tran 10p $window") == 8
    assert text.count("let nominal_x8 = @m.xdut.x8.msky130_fd_pr__special_nfet_01v8[delvto]") == 2
    first, second = text[:text.index("alterparam cload=0.322276p")], text[text.index("alterparam cload=0.322276p"):]
    assert "meas tran delay_0_6_r3 " in second and "delay_0_2_" not in second
    assert "tran 10p 13.0167n" in second and "at=6n" in second
    share = 0.00431906 / 0.322276
    assert f"tran 10p {3.5 + 3.5 * share + 0.01 / 0.6 + 1.5 + 4.5 * share:g}n" in first
    assert f"td={3.5 + 3.5 * share:g}n" in first


@pytest.mark.parametrize("points, central", [([], set()), (ROW + ROW[:1], set()), (ROW, {"ci"})])
def test_a_sensitivity_deck_refuses_bad_points(kit, corner, points, central):
    with pytest.raises(SigmaError):
        sensitivity.sens_deck(kit, corner, CELL, ARC, STATES["rise"], NETLIST, points, KNOBS, central)


def sens_log(job, skip=None):
    lines = []
    for point in job.points:
        lines += [f"delay_{point.key}_nominal = 3.1e-10", f"slew_{point.key}_nominal = 2.0e-10",
                  f"last_{point.key}_nominal = 8.5e-09", f"start_{point.key}_nominal = 1.0e-03",
                  f"settled_{point.key}_nominal = 1.5e-03"]
        for index, run in enumerate(job.runs(point.key)):
            lines += [f"delay_{point.key}_{run} = {3.1e-10 + 1e-13 * index:.6e}",
                      f"slew_{point.key}_{run} = {2.0e-10 - 1e-13 * index:.6e}", f"start_{point.key}_{run} = 2.0e-03",
                      f"settled_{point.key}_{run} = 2.5e-03"]
    return "\n".join(line for line in lines if not (skip and line.startswith(skip)))


def read_sens_log(job, log, edge="rise"):
    values = sim._parse_log(log, job.deck.name, Path("."))
    return sensitivity.read_sens(job, sim.Result(job.deck.name, values, {}, Path("."), True), edge, 1.8)


def test_a_row_deck_is_read_point_by_point(kit, corner):
    job = sensitivity.sens_deck(kit, corner, CELL, ARC, STATES["rise"], NETLIST, ROW, KNOBS)
    found = read_sens_log(job, sens_log(job))
    assert list(found) == ["0_2", "0_6"]
    nominal, responses = found["0_6"]
    assert nominal.last == 8.5e-9 and responses["delay"][3] == pytest.approx(3.103e-10)
    with pytest.raises(SigmaError, match="delay_0_6_r2 was not printed"):
        read_sens_log(job, sens_log(job, skip="delay_0_6_r2"))
    with pytest.raises(SigmaError, match="at the edge"):
        read_sens_log(job, sens_log(job), edge="fall")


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


# committed table and pending row

def test_table_round_trip(tmp_path):
    check = synthetic(10 * PS, 12 * PS, 6 * PS, 7.2 * PS, measured_scale=1.6)
    check.corner = nldm.Corner("tt", "tt", None)
    text = sigmafiles.table_text(check, "zoma sigma", "abc1234")
    path = tmp_path / "cell_sigma.csv"
    path.write_text(text)
    rows = sigmafiles.read_table(path)
    assert len(rows) == 2 * 2 * 3
    assert sigmafiles.committed_choice(rows, DFRTP, "tt") == ("measured", {"rise": COUNT, "fall": COUNT})
    assert sigmafiles.compare_rows(text, rows) == []
    changed = text.replace(",0.6000,", ",0.6001,", 1)
    assert len(sigmafiles.compare_rows(changed, rows)) == 1


@pytest.mark.parametrize("old, new, message", [
    (",winning_fit,", ",nokit_fit,", "cannot read"), (",200,", ",20,", "outside"), (",200,", ",2x0,", "whole"),
    ("cell,corner", "cell;corner", "header")])
def test_garbled_table_fails(tmp_path, old, new, message):
    check = synthetic(10 * PS, 12 * PS, 10 * PS, 12 * PS)
    check.corner = nldm.Corner("tt", "tt", None)
    path = tmp_path / "cell_sigma.csv"
    path.write_text(sigmafiles.table_text(check, "zoma sigma", "abc1234").replace(old, new, 1))
    with pytest.raises(SigmaError, match=message):
        sigmafiles.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SigmaError, match="not found"):
        sigmafiles.read_table(tmp_path / "cell_sigma.csv")


def test_pending_row_stands_exactly_while_the_fit_misses():
    key = pendingrows.pending_key(DFRTP)
    missing = synthetic(10 * PS, 12 * PS, 6 * PS, 12 * PS)
    assert pendingrows.row_problems(missing, {key}) == []
    assert "has no row" in pendingrows.row_problems(missing, set())[0]
    passing = synthetic(10 * PS, 12 * PS, 10 * PS, 12 * PS)
    assert pendingrows.row_problems(passing, set()) == []
    assert "still holds" in pendingrows.row_problems(passing, {key})[0]


def test_committed_table_names_a_source_and_a_count():
    rows = sigmafiles.read_table(ROOT / "reports" / "cell_sigma.csv")
    chosen, counts = sigmafiles.committed_choice(rows, DFRTP, "tt")
    assert chosen in (None, *sources.SOURCES)
    assert set(counts) == {"rise", "fall"}


def test_points_follow_their_slowest_state_in_both_orders():
    states = toggling_states(load_cells()["sky130_fd_sc_hd__sdfxtp_1"], load_cells()["sky130_fd_sc_hd__sdfxtp_1"].arcs[0])
    rises = [state for state in states if state.output_edge == "rise"][:2]
    points = checkpoints.check_points(SLEWS, LOADS)
    delays = [{"ci": 1.40e-9, "middle": 3.1e-10, "far": 6.0e-10}, {"ci": 1.39e-9, "middle": 3.2e-10, "far": 5.9e-10}]
    grouped = checkpoints.group_points(rises, delays, points)
    assert [(index, [point.key for point in group]) for index, group in grouped] == [(0, ["ci", "far"]), (1, ["middle"])]
    grouped = checkpoints.group_points(rises[::-1], delays[::-1], points)
    assert [(index, [point.key for point in group]) for index, group in grouped] == [(0, ["middle"]), (1, ["ci", "far"])]
    with pytest.raises(SigmaError):
        checkpoints.group_points(rises, delays[:1], points)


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


# full-grid tables, read back from a written file

GRID_SLEWS = SLEWS
GRID_LOADS = LOADS
SENSITIVITY = {("rise", "delay"): 1.0, ("rise", "transition"): 0.55, ("fall", "delay"): 0.7, ("fall", "transition"): 0.4}


def grid_sigma(edge, quantity, i, j):
    """ps: entries that all differ, rising with slew and load, with the ci point far from the far point"""
    return SENSITIVITY[(edge, quantity)] * (12 + 9 * i + 2.5 * j + 0.3 * i * j)


def grid_edges(states=None):
    """One transistor of unit sigma, so the propagated sigma is the sensitivity itself"""
    edges = []
    for edge in ("rise", "fall"):
        grid_edge = sigmagrid.GridEdge(ARC, edge, STATES[edge], 0, checkpoints.grid_points(GRID_SLEWS, GRID_LOADS))
        for point in grid_edge.points:
            grid_edge.sensitivities[point.key] = {
                quantity: np.array([grid_sigma(edge, quantity, point.slew_index, point.load_index) * PS])
                for quantity in checkpoints.QUANTITIES}
        edges.append(grid_edge)
    return sigmagrid.Grid({("CLK", "Q"): (GRID_SLEWS, GRID_LOADS)}, edges, 14, 14)


def test_grid_tables_follow_slew_load_and_edge():
    tables = grid_edges().tables(np.array([1.0]))[("CLK", "Q")]
    assert sorted(tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert tables["cell_rise"].shape == (7, 7)
    assert tables["cell_rise"][0, 6] == pytest.approx(grid_sigma("rise", "delay", 0, 6) * 1e-3)
    assert tables["fall_transition"][6, 0] == pytest.approx(grid_sigma("fall", "transition", 6, 0) * 1e-3)


DFBBP = load_cells()["sky130_fd_sc_hd__dfbbp_1"]
Q_LOADS = (0.0005, 0.0012, 0.0035, 0.0101, 0.0291, 0.0839, 0.2420)
QN_LOADS = (0.0005, 0.0011, 0.0026, 0.0061, 0.0145, 0.0344, 0.0816)


def two_output_grid(slews=GRID_SLEWS, q_loads=Q_LOADS, qn_loads=QN_LOADS):
    """Q and Q_N on load axes of their own, each sensitivity a function of its own arc's point"""
    edges, indexes = [], {}
    for arc, loads, scale in ((DFBBP.arcs[0], q_loads, 1.0), (DFBBP.arcs[1], qn_loads, 3.0)):
        indexes[(arc.related, arc.output)] = (slews, loads)
        for edge in ("rise", "fall"):
            grid_edge = sigmagrid.GridEdge(arc, edge, None, 0, checkpoints.grid_points(slews, loads))
            for point in grid_edge.points:
                grid_edge.sensitivities[point.key] = {
                    quantity: np.array([scale * grid_sigma(edge, quantity, point.slew_index, point.load_index) * PS])
                    for quantity in checkpoints.QUANTITIES}
            edges.append(grid_edge)
    return sigmagrid.Grid(indexes, edges, 28, 28)


def test_each_output_keeps_its_own_grid():
    arcs = [(arc.related, arc.output) for arc in DFBBP.arcs[:2]]
    assert arcs == [("CLK", "Q"), ("CLK", "Q_N")]
    tables = two_output_grid(q_loads=Q_LOADS[:6]).tables(np.array([1.0]))
    assert tables[arcs[0]]["cell_rise"].shape == (7, 6) and tables[arcs[1]]["cell_rise"].shape == (7, 7)
    assert tables[arcs[1]]["cell_fall"][6, 5] == pytest.approx(3 * grid_sigma("fall", "delay", 6, 5) * 1e-3)
    assert tables[arcs[0]]["cell_fall"][6, 5] == pytest.approx(grid_sigma("fall", "delay", 6, 5) * 1e-3)


def test_a_grid_arc_without_its_index_fails():
    grid = two_output_grid()
    del grid.indexes[("CLK", "Q_N")]
    with pytest.raises(SigmaError, match="Q_N: the grid has no index"):
        grid.tables(np.array([1.0]))


def test_sigma_indexes_from_the_kit(kit, corner):
    assert checkpoints.sigma_indexes(kit, corner, CELL) == [(ARC, SLEWS, LOADS)]
    (q, q_slews, q_loads), (qn, qn_slews, qn_loads) = checkpoints.sigma_indexes(kit, corner, DFBBP)
    assert (q.output, qn.output) == ("Q", "Q_N")
    assert q_slews == qn_slews and q_loads != qn_loads


def test_grid_tables_with_a_point_left_out_fail():
    grid = grid_edges()
    grid.edges[1].points = grid.edges[1].points[:-1]
    with pytest.raises(SigmaError, match="cell_fall"):
        grid.tables(np.array([1.0]))


@pytest.mark.parametrize("edge, quantity, name", [("rise", "delay", "cell_rise"), ("fall", "transition", "fall_transition")])
def test_table_names(edge, quantity, name):
    assert checkpoints.table_name(edge, quantity) == name


@pytest.mark.parametrize("edge, quantity", [("high", "delay"), ("rise", "slew")])
def test_table_name_refuses_unknown_words(edge, quantity):
    with pytest.raises(SigmaError):
        checkpoints.table_name(edge, quantity)


def sigma_check():
    """Monte Carlo samples whose sigma equals the grid's at the three check points"""
    points = checkpoints.check_points(GRID_SLEWS, GRID_LOADS)
    edges = []
    for seed, edge in enumerate(("rise", "fall")):
        found = EdgeCheck(ARC, edge, STATES[edge], points)
        found.samples = McSamples(
            {point.key: exact(grid_sigma(edge, "delay", point.slew_index, point.load_index) * PS, seed=seed)
             for point in points},
            {point.key: exact(grid_sigma(edge, "transition", point.slew_index, point.load_index) * PS, seed=seed + 5)
             for point in points},
            np.zeros((COUNT, 1)), [1], 20, 20)
        edges.append(found)
    return SigmaCheck(CELL, None, "tt_mm", [], {}, edges, False)


def written_file(tmp_path, kit, change=None, source="measured"):
    from zoma.cell import liberty
    corner = nldm.open_corner(kit, "tt")
    nominal = {name: np.full((7, 7), 0.3) + 0.01 * index for index, name in enumerate(liberty.TABLES)}
    arc_tables = nldm.ArcTables(ARC, GRID_SLEWS, GRID_LOADS, nominal, {"rise": ["D&RESET_B"], "fall": ["!D&RESET_B"]})
    tables = nldm.CellTables(CELL, corner, 26.28, {pin: {"rise": 0.002, "fall": 0.0021} for pin in CELL.inputs},
                             [arc_tables], 2, 0, 49)
    sigma = grid_edges().tables(np.array([1.0]))
    if change:
        sigma = {key: change(dict(value)) for key, value in sigma.items()}
    path = tmp_path / f"{DFRTP}.lib"
    liberty.write(tables, path, "test", liberty.SigmaTables(source, "test tables", sigma))
    return path


def test_tables_read_back_pass_at_every_check_point(tmp_path, kit):
    found = sigmagrid.read_back(sigma_check(), written_file(tmp_path, kit), "measured")
    assert len(found) == 2 * 3 * 2 * 2
    assert all(verdict.passed and verdict.ratio == pytest.approx(1.0) for *_, verdict in found)


def test_tables_with_slew_and_load_exchanged_fail(tmp_path, kit):
    transposed = written_file(tmp_path, kit, lambda tables: {name: table.T.copy() for name, table in tables.items()})
    found = sigmagrid.read_back(sigma_check(), transposed, "measured")
    missed = {(edge.edge, point.key) for edge, point, *_, verdict in found if not verdict.passed}
    assert {("rise", "ci"), ("rise", "far"), ("fall", "ci"), ("fall", "far")} <= missed


def test_tables_with_rise_and_fall_exchanged_fail(tmp_path, kit):
    def exchange(tables):
        return {"cell_rise": tables["cell_fall"], "cell_fall": tables["cell_rise"],
                "rise_transition": tables["fall_transition"], "fall_transition": tables["rise_transition"]}
    found = sigmagrid.read_back(sigma_check(), written_file(tmp_path, kit, exchange), "measured")
    assert all(not verdict.passed for *_, verdict in found)


def test_tables_twice_too_large_fail(tmp_path, kit):
    doubled = written_file(tmp_path, kit, lambda tables: {name: 2 * table for name, table in tables.items()})
    assert not any(verdict.passed for *_, verdict in sigmagrid.read_back(sigma_check(), doubled, "measured"))


def test_a_garbled_or_missing_sigma_group_fails(tmp_path, kit):
    from zoma.cell import liberty
    path = written_file(tmp_path, kit)
    text = path.read_text()
    garbled = text.replace('sigma_type : "late";', 'sigma_type : "latest";', 1)
    path.write_text(garbled)
    with pytest.raises(liberty.LibertyError):
        sigmagrid.read_back(sigma_check(), path, "measured")
    start = text.index("ocv_sigma_fall_transition")
    path.write_text(text[:start] + text[text.index("}", start) + 1:])
    with pytest.raises(liberty.LibertyError):
        sigmagrid.read_back(sigma_check(), path, "measured")
    with pytest.raises(liberty.LibertyError):
        sigmagrid.read_back(sigma_check(), tmp_path / "absent.lib", "measured")


def test_tables_of_another_source_fail(tmp_path, kit):
    with pytest.raises(SigmaError, match="winning_fit"):
        sigmagrid.read_back(sigma_check(), written_file(tmp_path, kit, source="winning_fit"), "measured")


def ci_fresh(factor_rise=1.0, factor_fall=1.0):
    point = checkpoints.check_points(GRID_SLEWS, GRID_LOADS, sample=True)[0]
    return [(ARC, edge, point, {quantity: np.array([grid_sigma(edge, quantity, 0, 6) * PS * factor])
                                for quantity in checkpoints.QUANTITIES})
            for edge, factor in (("rise", factor_rise), ("fall", factor_fall))]


@pytest.mark.parametrize("factor, passed", [(1 / 1.0099, True), (1 / 1.0101, False), (1 / 0.9901, True),
                                            (1 / 0.9899, False)])
def test_committed_file_within_one_percent_of_a_fresh_propagation(tmp_path, kit, factor, passed):
    path = written_file(tmp_path, kit)
    for moved in ("rise", "fall"):
        fresh = ci_fresh(**{f"factor_{moved}": factor})
        found = sigmafiles.compare_file(path, DFRTP, fresh, np.array([1.0]))
        assert len(found) == 2 * 2 * 2
        assert {item.passed for item in found if item.edge == moved} == {passed}
        assert all(item.passed and item.error == pytest.approx(0, abs=1e-6) for item in found if item.edge != moved)


def test_committed_file_at_another_ci_point_fails(tmp_path, kit):
    fresh = ci_fresh()
    other = [(arc, edge, CheckPoint("ci", 0, 5, GRID_SLEWS[0], GRID_LOADS[5], GRID_LOADS[5] / GRID_LOADS[-1]), sensitivity)
             for arc, edge, _, sensitivity in fresh]
    with pytest.raises(SigmaError, match="CI point"):
        sigmafiles.compare_file(written_file(tmp_path, kit), DFRTP, other, np.array([1.0]))


# committed files in CI

class Jobs:
    jobs = 1


@pytest.fixture
def no_decks(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a deck was run")

    monkeypatch.setattr(sim, "run_all", refuse)


def sample_check(kit, build, factor):
    """dfrtp_2's check at the ci point, whose sensitivities give the written values times factor"""
    from zoma import kit as kitmod
    from zoma import cli
    transistors = sources.transistor_sigmas(kitmod.read_transistors(cli._netlist(kit, build, DFRTP, False), DFRTP),
                                            sources.device_fits(sources.read_fits(), sources.read_shrinks()),
                                            sources.read_measured(), sources.read_gains())
    sigmas = np.array([transistor.step("measured") for transistor in transistors])
    point = checkpoints.check_points(GRID_SLEWS, GRID_LOADS, sample=True)[0]
    edges = []
    for edge in ("rise", "fall"):
        found = EdgeCheck(ARC, edge, STATES[edge], [point])
        found.sensitivities[point.key] = {}
        for quantity in checkpoints.QUANTITIES:
            sensitivity = np.zeros(len(transistors))
            sensitivity[0] = factor * grid_sigma(edge, quantity, 0, 6) * PS / sigmas[0]
            found.sensitivities[point.key][quantity] = sensitivity
        edges.append(found)
    return SigmaCheck(CELL, nldm.open_corner(kit, "tt"), "tt_mm", transistors, {}, edges, True)


def committed_run(kit, tmp_path, factor, capsys, pending=pendingrows.PENDING):
    from zoma import cli
    fits = sources.device_fits(sources.read_fits(), sources.read_shrinks())
    check = sample_check(kit, tmp_path / "build", factor)
    status = cli._committed_files(kit, check, fits, sources.read_measured(), sources.read_gains(), Jobs,
                                  tmp_path / "build", tmp_path / "lib", pending)
    return status, capsys.readouterr().out


def unstudied_file(kit, folder, tables: bool):
    """a latch file, with or without sigma tables, of a cell that has no rows in the committed table"""
    path = written_file(folder, kit)
    latch = "sky130_fd_sc_hd__dlxtp_1"
    text = path.read_text().replace(DFRTP, latch)
    if not tables:
        text = text[:text.index("        /* sigma source")] + text[text.index("      }\n    }\n  }"):]
    moved = path.with_name(f"{latch}.lib")
    moved.write_text(text)
    path.unlink()
    return moved


@pytest.mark.parametrize("row, tables, status, says", [
    (True, False, 0, "is not studied yet (study:sigma:sky130_fd_sc_hd__dlxtp_1 stands)"),
    (False, False, 1, "signoff/pending has no row study:sigma:sky130_fd_sc_hd__dlxtp_1"),
    (True, True, 1, "though reports/cell_sigma.csv has no rows of sky130_fd_sc_hd__dlxtp_1"),
])
def test_committed_file_of_an_unstudied_cell(kit, tmp_path, capsys, monkeypatch, no_decks, row, tables, status,
                                            says):
    # the committed table without the latch's rows
    table = tmp_path / "cell_sigma.csv"
    table.write_text("".join(line for line in sigmafiles.TABLE.read_text().splitlines(keepends=True)
                             if "sky130_fd_sc_hd__dlxtp_1," not in line))
    read_table = sigmafiles.read_table
    monkeypatch.setattr(sigmafiles, "read_table", lambda: read_table(table))
    unstudied_file(kit, tmp_path / "lib" / "tt", tables)
    pending = tmp_path / "pending"
    pending.write_text("study:sigma:sky130_fd_sc_hd__dlxtp_1   not built\n" if row else "study:paths   not built\n")
    found, out = committed_run(kit, tmp_path, 1.0, capsys, pending)
    assert found == status and says in out


@pytest.fixture
def measured_chosen(tmp_path, monkeypatch):
    """the committed table with dfrtp_2's measured sizes as its chosen source, whatever the study chose"""
    lines = []
    for line in sigmafiles.TABLE.read_text().splitlines(keepends=True):
        if line.startswith(f"{DFRTP},"):
            fields = line.rstrip("\n").split(",")
            fields[-1] = "yes" if fields[sigmafiles.HEADER.index("source")] == "measured" else "no"
            line = ",".join(fields) + "\n"
        lines.append(line)
    table = tmp_path / "cell_sigma.csv"
    table.write_text("".join(lines))
    read_table = sigmafiles.read_table
    monkeypatch.setattr(sigmafiles, "read_table", lambda: read_table(table))


@pytest.mark.parametrize("factor, status", [(1.0, 0), (1.0099, 0), (1.0102, 1), (0.9899, 1)])
def test_committed_file_against_the_sample_check(kit, tmp_path, capsys, no_decks, measured_chosen, factor, status):
    written_file(tmp_path / "lib" / "tt", kit)
    found, out = committed_run(kit, tmp_path, factor, capsys)
    assert found == status
    assert out.count("at the CI point") == 8


def test_committed_file_without_the_chosen_sources_tables_fails(kit, tmp_path, capsys, no_decks, measured_chosen):
    path = written_file(tmp_path / "lib" / "tt", kit)
    text = path.read_text()
    path.write_text(text[:text.index("        /* sigma source")] + text[text.index("      }\n    }\n  }"):])
    found, out = committed_run(kit, tmp_path, 1.0, capsys)
    assert found == 1 and "name the source None" in out


def test_no_committed_file_fails(kit, tmp_path, capsys, no_decks):
    status, out = committed_run(kit, tmp_path, 1.0, capsys)
    assert status == 1 and out.endswith(f"no committed Liberty file under {tmp_path / 'lib'}\n")


class Stop(Exception):
    pass


def test_state_decks_of_both_edges_carry_the_nominal_names(kit, corner, monkeypatch):
    cell = load_cells()["sky130_fd_sc_hd__sdfxtp_1"]
    seen = []

    def record(decks, **kwargs):
        seen.extend(deck.name for deck in decks)
        raise Stop

    monkeypatch.setattr(sim, "run_all", record)
    with pytest.raises(Stop):
        checkpoints.edge_states(kit, corner, cell, cell.arcs[0], NETLIST, checkpoints.check_points(SLEWS, LOADS), 1, Path("."))
    nominal = [job.deck.name for job in nldm._plan(kit, corner, cell, NETLIST).arc_jobs]
    assert len(seen) == len(set(seen)) == 8 and seen == nominal


# a committed file without sigma tables, against the committed Monte Carlo

CI_POINT = CheckPoint("ci", 0, 6, 0.01, 0.322276, 1.0)


def committed_rows(mc_ps=20.0, sigma_ps=16.0, count="200", slew="0.01", point="ci", ratio="0.8", verdict="miss"):
    rows = []
    for edge in ("rise", "fall"):
        for quantity in checkpoints.QUANTITIES:
            values = [DFRTP, "tt", "CLK>Q", edge, point, slew, "0.322276", quantity, "winning_fit", f"{sigma_ps:g}",
                      f"{mc_ps:g}", count, ratio, "0.811", "1.209", verdict, "0.7", "no"]
            rows.append(sigmafiles.CommittedRow(dict(zip(sigmafiles.HEADER, values)), ",".join(values)))
    return rows


class Tt:
    name = "tt"


@pytest.mark.parametrize("fit, study, row, problems, says", [
    (10.0, "miss", True, 0, ""),                                  # passes at ci, misses at the study's middle point
    (10.0, "miss", False, 1, "CLK>Q rise middle delay 0.62 (study)"),
    (10.0, "pass", True, 1, "every point run (ci and the study's other points)"),
    (10.0, "pass", False, 0, ""),
    (6.0, "pass", True, 0, ""),                                   # misses at ci itself
    (6.0, "pass", False, 1, "has no row"),
])
def test_the_pending_row_of_a_sample_weighs_the_study_points_it_did_not_run(fit, study, row, problems, says):
    check = synthetic(10 * PS, 12 * PS, fit * PS, 12 * PS)
    check.corner = Tt()
    keys = {pendingrows.pending_key(DFRTP)} if row else set()
    committed = committed_rows(point="middle", ratio="0.62", verdict=study) + committed_rows(ratio="0.5")
    found = pendingrows.row_problems(check, keys, committed)
    assert len(found) == problems and says in "".join(found)


def test_a_study_miss_at_a_point_that_ran_is_left_to_the_fresh_verdict():
    # the committed ci rows say miss, the fresh check passes there
    assert pendingrows.study_misses(committed_rows(), DFRTP, "tt", {("CLK>Q", "rise", "ci"), ("CLK>Q", "fall", "ci")}) == []
    assert len(pendingrows.study_misses(committed_rows(), DFRTP, "tt", {("CLK>Q", "rise", "ci")})) == 2


def test_a_garbled_study_ratio_fails():
    with pytest.raises(SigmaError, match="cannot read the ratio"):
        pendingrows.study_misses(committed_rows(point="far", ratio="0.6x"), DFRTP, "tt", set())


def fresh_at_ci(sigma_ps):
    """one transistor of unit sigma, so the propagated sigma is the sensitivity"""
    return [(ARC, edge, CI_POINT, {quantity: np.array([sigma_ps * PS]) for quantity in checkpoints.QUANTITIES})
            for edge in ("rise", "fall")]


@pytest.mark.parametrize("fresh, agrees", [(16.0, True), (16.159, True), (16.17, False), (15.83, False)])
def test_a_recomputed_winning_fit_within_one_percent_of_the_table(fresh, agrees):
    found = sigmafiles.committed_verdicts(committed_rows(), DFRTP, "tt", fresh_at_ci(fresh), np.array([1.0]))
    assert len(found) == 4 and all(item.agrees == agrees for item in found)


@pytest.mark.parametrize("mc, passed", [(16.0 / 0.8115, True), (16.0 / 0.8105, False), (16.0 / 1.2085, True),
                                        (16.0 / 1.2095, False)])
def test_a_recomputed_winning_fit_against_the_committed_band(mc, passed):
    found = sigmafiles.committed_verdicts(committed_rows(mc_ps=mc), DFRTP, "tt", fresh_at_ci(16.0), np.array([1.0]))
    assert all(item.verdict.passed == passed for item in found)


@pytest.mark.parametrize("rows, message", [
    (committed_rows()[:3], "no winning_fit row"),
    (committed_rows(count="many"), "cannot read"),
    (committed_rows(slew="10ps"), "cannot read"),
    (committed_rows(slew="0.0230506"), "was checked at"),
    (committed_rows(mc_ps=0.0), "not positive"),
])
def test_a_missing_garbled_or_moved_committed_row_fails(rows, message):
    with pytest.raises(SigmaError, match=message):
        sigmafiles.committed_verdicts(rows, DFRTP, "tt", fresh_at_ci(16.0), np.array([1.0]))


@pytest.mark.parametrize("misses, row, problems", [([], False, 0), ([], True, 1), (["rise"], True, 0), (["rise"], False, 1)])
def test_pending_problems_in_both_directions(misses, row, problems):
    keys = {pendingrows.pending_key(DFRTP)} if row else set()
    assert len(pendingrows.pending_problems(DFRTP, misses, "ci", keys)) == problems


# the study's rows of a fit that passes at the CI points, 0.95 of 20 ps, and misses at the far point
STUDY = committed_rows(sigma_ps=19.0) + committed_rows(point="far", ratio="0.6")


@pytest.mark.parametrize("fresh, row, rows, status, says", [
    (16.0, True, committed_rows(), 0, "ratio 0.800"),                       # misses, its row stands
    (16.0, False, committed_rows(), 1, "signoff/pending has no row"),
    (19.0, True, committed_rows(), 1, "still holds"),                       # 0.95 passes while the row stands
    (16.2, True, committed_rows(), 1, "differs by over 1%"),
    (19.0, True, STUDY, 0, "ratio 0.950"),
    (19.0, False, STUDY, 1, "CLK>Q fall far delay 0.60 (study)"),
])
def test_committed_ratios_of_a_file_without_tables(kit, corner, monkeypatch, capsys, fresh, row, rows, status, says):
    from zoma import cli
    grid_edges = []
    for arc, edge, point, sensitivities in fresh_at_ci(fresh):
        grid_edge = sigmagrid.GridEdge(arc, edge, STATES[edge], 0, [point])
        grid_edge.sensitivities[point.key] = sensitivities
        grid_edges.append(grid_edge)
    monkeypatch.setattr(sigmagrid, "run_grid", lambda *args, **kwargs: sigmagrid.Grid({}, grid_edges, 2, 2))
    transistors = [TransistorSigma("X1", NFET, 0.42, 0.15, {"winning_fit": 1.0, "other_fit": 1.0, "measured": 1.0}, True, 1.0)]
    keys = {pendingrows.pending_key(DFRTP)} if row else set()
    found = cli._committed_ratios(kit, corner, CELL, NETLIST, transistors, rows, Path("x.lib"), Jobs, Path("."),
                                  keys)
    out = capsys.readouterr().out
    assert found == status and says in out
    assert out.count("no sigma tables; winning fit CLK>Q") == 4
