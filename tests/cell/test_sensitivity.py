import re
from pathlib import Path

import pytest
from sigmabuild import ARC, CELL, KNOBS, NETLIST, STATES

from zoma import sim
from zoma.cell import orthogonal, sensitivity
from zoma.cell.checkpoints import CheckPoint, SigmaError


def test_window_ends_a_margin_after_the_last_crossing():
    nominal = sensitivity.Nominal(1.4e-9, 1.7e-9, 9.5e-9, 8e-9)
    assert sensitivity.window(nominal) == pytest.approx(9.5e-9 + 0.25 * 1.5e-9 + 0.2e-9)
    early = sensitivity.Nominal(1.4e-9, 1.7e-9, 5.0e-9, 3.5e-9)
    assert sensitivity.window(early) == pytest.approx(5.0e-9 + 0.25 * 1.5e-9 + 0.2e-9)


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
