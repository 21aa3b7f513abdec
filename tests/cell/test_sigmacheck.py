
import numpy as np
import pytest
from sigmabuild import ARC, CELL, COUNT, NFET, PS, STATES, exact, synthetic

from zoma.cell import sigmacheck, sources
from zoma.cell.checkpoints import CheckPoint, SigmaError
from zoma.cell.mccheck import McSamples
from zoma.cell.sigmacheck import EdgeCheck, SigmaCheck
from zoma.cell.sources import TransistorSigma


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


# central differences

@pytest.mark.parametrize("design, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_central_bound_inside_and_past(design, passed):
    assert sigmacheck.central_agrees(design * 10 * PS, 10 * PS) is passed
