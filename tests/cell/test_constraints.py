import dataclasses
from pathlib import Path

import numpy as np
import pytest

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import constraints, liberty, nldm
from zoma.cell.constraints import ConstraintError

CASES = Path(__file__).parents[1] / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_2"
CELLS = celldefs.load_cells()
PS = 1e-3       # ns


def setting_of(timing_type, pin, edge, stored=None):
    cell = CELLS[DFRTP]
    constraint = next(c for c in cell.constraints if c.timing_type == timing_type and c.pin == pin)
    states = constraints.settings(cell, constraint)[constraints.TABLES[edge]]
    return next(s for s in states if stored is None or s.stored == stored)


# states from the functions

def states_of(cell, constraint):
    return [(table, s.start, s.stored, s.verdict, s.target)
            for table, states in constraints.settings(cell, constraint).items() for s in states]


R, F = "rise_constraint", "fall_constraint"
DFRTP_STATES = {
    ("D", "setup_rising"): [(R, {"CLK": 0, "D": 0, "RESET_B": 1}, 0, "capture", 1),
                            (F, {"CLK": 0, "D": 1, "RESET_B": 1}, 1, "capture", 0)],
    ("D", "hold_rising"): [(R, {"CLK": 0, "D": 0, "RESET_B": 1}, 0, "keep", 0),
                           (R, {"CLK": 0, "D": 0, "RESET_B": 1}, 1, "capture", 0),
                           (F, {"CLK": 0, "D": 1, "RESET_B": 1}, 0, "capture", 1),
                           (F, {"CLK": 0, "D": 1, "RESET_B": 1}, 1, "keep", 1)],
    ("RESET_B", "recovery_rising"): [(R, {"CLK": 0, "D": 1, "RESET_B": 0}, 0, "capture", 1)],
    ("RESET_B", "removal_rising"): [(R, {"CLK": 0, "D": 1, "RESET_B": 0}, 0, "keep", 0)],
    ("CLK", "min_pulse_width"): [(R, {"CLK": 0, "D": 0, "RESET_B": 1}, 1, "switch", 0),
                                 (R, {"CLK": 0, "D": 1, "RESET_B": 1}, 0, "switch", 1),
                                 (F, {"CLK": 1, "D": 0, "RESET_B": 1}, 1, "switch", 0),
                                 (F, {"CLK": 1, "D": 1, "RESET_B": 1}, 0, "switch", 1)],
    ("RESET_B", "min_pulse_width"): [(F, {"CLK": clock, "D": d, "RESET_B": 1}, 1, "switch", 0)
                                     for clock in (0, 1) for d in (0, 1)],
}


@pytest.mark.parametrize("pin, timing_type", sorted(DFRTP_STATES))
def test_dfrtp_starting_states(pin, timing_type):
    cell = CELLS[DFRTP]
    constraint = next(c for c in cell.constraints if (c.pin, c.timing_type) == (pin, timing_type))
    assert states_of(cell, constraint) == DFRTP_STATES[(pin, timing_type)]


def test_dfrtp_tables_are_the_shipped_ones():
    cell = CELLS[DFRTP]
    tables = {(c.pin, c.timing_type): sorted(constraints.settings(cell, c)) for c in cell.constraints}
    assert tables == {
        ("D", "setup_rising"): ["fall_constraint", "rise_constraint"],
        ("D", "hold_rising"): ["fall_constraint", "rise_constraint"],
        ("RESET_B", "recovery_rising"): ["rise_constraint"],
        ("RESET_B", "removal_rising"): ["rise_constraint"],
        ("CLK", "min_pulse_width"): ["fall_constraint", "rise_constraint"],
        ("RESET_B", "min_pulse_width"): ["fall_constraint"],
    }


def test_every_constrained_pin_of_the_flip_flops():
    cells = celldefs.load_cells(CASES / "constraint_cells.toml")
    found = {}
    for name, cell in cells.items():
        for c in cell.constraints:
            try:
                found[(name, c.pin, c.timing_type)] = sorted(constraints.settings(cell, c))
            except ConstraintError as error:
                found[(name, c.pin, c.timing_type)] = str(error)
    assert found[("sdfxtp_1", "SCE", "setup_rising")] == ["fall_constraint", "rise_constraint"]
    assert found[("sdfxtp_1", "SCD", "hold_rising")] == ["fall_constraint", "rise_constraint"]
    assert found[("dfbbp_1", "SET_B", "recovery_rising")] == ["rise_constraint"]
    assert found[("dfbbp_1", "RESET_B", "min_pulse_width")] == ["fall_constraint"]
    # DE falling always leaves the stored value before the clock, so its setup has no state and the plan names it
    assert found[("edfxtp_1", "DE", "setup_rising")] == ["rise_constraint"]
    assert found[("edfxtp_1", "DE", "hold_rising")] == ["fall_constraint", "rise_constraint"]


def test_edfxtp_de_rise_stores_a_different_value():
    cells = celldefs.load_cells(CASES / "constraint_cells.toml")
    cell = cells["edfxtp_1"]
    constraint = next(c for c in cell.constraints if c.pin == "DE" and c.timing_type == "setup_rising")
    states = constraints.settings(cell, constraint)["rise_constraint"]
    assert states and all(s.start["D"] != s.stored and s.new != s.old for s in states)


def test_a_pin_with_no_state_is_named():
    text = (CASES / "constraint_cells.toml").read_text().replace('next_state = "(D&DE) | (IQ&!DE)"',
                                                                  'next_state = "IQ"')
    path = Path(pytest.importorskip("tempfile").mkdtemp()) / "cells.toml"
    path.write_text(text)
    cell = celldefs.load_cells(path)["edfxtp_1"]
    constraint = next(c for c in cell.constraints if c.pin == "D")
    with pytest.raises(ConstraintError, match="setup_rising of D to CLK"):
        constraints.settings(cell, constraint)


# synthetic waveforms through the deck's own verdict and bisection

SYNTHETIC_LOAD = 0.0005


def synthetic_dut(setting, vdd, knee=None, delay=0.1, fail=None, glitch=None):
    """An output source that answers the stimulus as a cell would: a capture delayed by the push-out below knee and
    lost below fail, or, for a hold, a glitch of the given share of VDD below knee; ns."""
    # the output leaves the level it starts at for the level a pass settles at
    old, new = (1 - setting.target) * vdd, setting.target * vdd
    offset = "(trel-tcon)" if setting.sign == 1 else "(tcon-trel)"
    lines = [f".param off_s='{offset}'"]
    if setting.verdict in (constraints.CAPTURE, constraints.SWITCH):
        lines += [f".param dq='{delay}n + max(0, {knee}n - off_s)'",
                  f".param took='off_s >= {fail if fail is not None else -1e3}n ? 1 : 0'",
                  f"vq_syn {setting.output.lower()} 0 pwl(0 {old:g} 'trel+dq-10p' {old:g} 'trel+dq+10p' "
                  f"'{old:g} + took*({new - old:g})')"]
    else:
        small, large = glitch
        rest, step = setting.target * vdd, (1 - 2 * setting.target) * vdd
        lines += [f".param share='off_s >= {knee}n ? {small} : {large}'",
                  f"vq_syn {setting.output.lower()} 0 pwl(0 {rest:g} 'trel+100p' {rest:g} 'trel+150p' "
                  f"'{rest:g} + share*{step:g}' 'trel+200p' {rest:g})"]
    return lines


def run_synthetic(corner, setting, points, mode, dut, tmp_path, name):
    text = constraints.render_deck(corner, CELLS[DFRTP], setting, points, mode, SYNTHETIC_LOAD, [], dut)
    return sim.run(sim.Deck(name=name, text=text), build=tmp_path)


def rerun_at(corner, setting, value, dut, tmp_path, name):
    index = ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    place, point = constraints.rerun_point(corner, CELLS[DFRTP], setting, index, value, 0)
    result = run_synthetic(corner, setting, [point], "rerun", dut, tmp_path, name)
    job = constraints.ConstraintJob(setting, sim.Deck(name=name, text=""), {place: point}, "rerun")
    return constraints.rerun_verdicts(job, result, value)


CAPTURES = [("setup_rising", "D", "rise"), ("setup_rising", "D", "fall"), ("recovery_rising", "RESET_B", "rise")]
KEEPS = [("hold_rising", "D", "rise", 0), ("hold_rising", "D", "fall", 1), ("removal_rising", "RESET_B", "rise", 0)]
HOLD_CAPTURES = [("hold_rising", "D", "rise", 1), ("hold_rising", "D", "fall", 0)]


@pytest.mark.parametrize("timing_type, pin, edge", CAPTURES)
def test_capture_just_inside_and_just_past_the_push_out(corner, tmp_path, timing_type, pin, edge):
    setting = setting_of(timing_type, pin, edge)
    # 0.1 ns at a long offset, 1 ps more for each ps below 0.2 ns: 10% at 0.19 ns, 109 ps at +1 ps and 111 at -1 ps
    dut = synthetic_dut(setting, corner.vdd, knee=0.2)
    found = rerun_at(corner, setting, 0.19, dut, tmp_path, f"push.{timing_type}.{edge}")
    assert (found.plus, found.minus) == (1, 0)


@pytest.mark.parametrize("timing_type, pin, edge", CAPTURES)
def test_a_capture_that_never_comes_fails(corner, tmp_path, timing_type, pin, edge):
    setting = setting_of(timing_type, pin, edge)
    dut = synthetic_dut(setting, corner.vdd, knee=-10.0, fail=0.19)
    found = rerun_at(corner, setting, 0.19, dut, tmp_path, f"lost.{timing_type}.{edge}")
    assert (found.plus, found.minus) == (1, 0)


@pytest.mark.parametrize("timing_type, pin, edge, stored", HOLD_CAPTURES)
def test_hold_that_takes_the_old_value_just_inside_and_just_past_the_push_out(corner, tmp_path, timing_type, pin,
                                                                              edge, stored):
    setting = setting_of(timing_type, pin, edge, stored)
    assert setting.verdict == constraints.CAPTURE and setting.target == setting.old
    dut = synthetic_dut(setting, corner.vdd, knee=0.2)
    found = rerun_at(corner, setting, 0.19, dut, tmp_path, f"holdpush.{edge}")
    assert (found.plus, found.minus) == (1, 0)


@pytest.mark.parametrize("timing_type, pin, edge, stored", KEEPS)
def test_hold_disturbance_just_under_and_just_over_a_tenth_of_vdd(corner, tmp_path, timing_type, pin, edge, stored):
    setting = setting_of(timing_type, pin, edge, stored)
    dut = synthetic_dut(setting, corner.vdd, knee=0.05, glitch=(0.099, 0.101))
    found = rerun_at(corner, setting, 0.05, dut, tmp_path, f"glitch.{timing_type}.{edge}")
    assert (found.plus, found.minus) == (1, 0)


@pytest.mark.parametrize("timing_type, pin, edge, stored", KEEPS)
def test_a_disturbance_in_the_other_sense_is_not_counted_as_a_move_away(corner, tmp_path, timing_type, pin, edge,
                                                                        stored):
    setting = setting_of(timing_type, pin, edge, stored)
    # a dip of 9.9% toward the rail's outside still lies within 10% of it
    dut = synthetic_dut(setting, corner.vdd, knee=0.05, glitch=(-0.099, 0.101))
    found = rerun_at(corner, setting, 0.05, dut, tmp_path, f"other.{timing_type}.{edge}")
    assert (found.plus, found.minus) == (1, 0)


def bisect(corner, setting, dut, tmp_path, name, index=((0.01,), (0.5,))):
    points = constraints.bisection_points(corner, setting, index)
    result = run_synthetic(corner, setting, list(points.values()), "bisect", dut, tmp_path, name)
    job = constraints.ConstraintJob(setting, sim.Deck(name=name, text=""), points, "bisect")
    return {place: constraints.found_point(job, result, place) for place in points}, job, result


@pytest.mark.parametrize("rise_knee, fall_knee", [(0.2, 0.12), (0.12, 0.2)])
def test_unequal_rise_and_fall_setup_found_by_their_own_edge(corner, tmp_path, rise_knee, fall_knee):
    values = {}
    for edge, knee in (("rise", rise_knee), ("fall", fall_knee)):
        setting = setting_of("setup_rising", "D", edge)
        found, _, _ = bisect(corner, setting, synthetic_dut(setting, corner.vdd, knee=knee), tmp_path,
                             f"unequal.{edge}.{knee}")
        values[edge] = found[(0, 0)].value
        assert found[(0, 0)].reference == pytest.approx(0.1, abs=0.5 * PS)
    assert values["rise"] == pytest.approx(rise_knee - 0.01, abs=0.5 * PS)
    assert values["fall"] == pytest.approx(fall_knee - 0.01, abs=0.5 * PS)


@pytest.mark.parametrize("edge, stored, knee", [("rise", 0, 0.06), ("fall", 1, -0.03)])
def test_hold_bisection_finds_the_glitch_edge(corner, tmp_path, edge, stored, knee):
    setting = setting_of("hold_rising", "D", edge, stored)
    found, _, _ = bisect(corner, setting, synthetic_dut(setting, corner.vdd, knee=knee, glitch=(0.0, 0.5)), tmp_path,
                         f"hold.{edge}")
    point = found[(0, 0)]
    assert point.lo < knee <= point.hi and point.hi - point.lo < 0.5 * PS


def test_a_bracket_whose_ends_agree_names_the_arc_and_point(corner, tmp_path):
    setting = setting_of("setup_rising", "D", "rise")
    # captured at every offset, with no push-out: both ends pass after four doublings
    dut = synthetic_dut(setting, corner.vdd, knee=-100.0)
    with pytest.raises(ConstraintError, match=r"setup_rising of D rise to CLK rise.*point p0_0 .*both pass after 4"):
        bisect(corner, setting, dut, tmp_path, "agree")


def test_a_pulse_that_passes_at_one_full_ramp_is_written_as_the_ramp(corner, tmp_path):
    setting = setting_of("min_pulse_width", "CLK", "rise")
    dut = synthetic_dut(setting, corner.vdd, knee=-100.0)
    found, _, _ = bisect(corner, setting, dut, tmp_path, "floor", index=((0.5,),))
    point = found[(0,)]
    assert point.floor and point.value == pytest.approx(0.5 / 0.6, rel=1e-5)


def test_a_pulse_shorter_than_its_switching_fails(corner, tmp_path):
    setting = setting_of("min_pulse_width", "RESET_B", "fall")
    dut = synthetic_dut(setting, corner.vdd, knee=-100.0, fail=0.15)
    found, _, _ = bisect(corner, setting, dut, tmp_path, "width", index=((0.01,),))
    point = found[(0,)]
    assert not point.floor and point.lo < 0.15 <= point.hi


# results read from the log

def fake(values):
    return sim.Result("deck", values, {}, Path("/nowhere"), simulated=True)


def fake_job(corner, setting, index=((0.01,), (0.5,))):
    return constraints.ConstraintJob(setting, sim.Deck(name="deck", text=""),
                                     constraints.bisection_points(corner, setting, index), "bisect")


GOOD = {"p0_0_lo": 0.1e-9, "p0_0_hi": 0.1004e-9, "p0_0_at_lo": 0.0, "p0_0_at_hi": 1.0, "p0_0_doubled": 0.0,
        "p0_0_runs": 15.0, "p0_0_ref": 0.2e-9}


def test_a_good_point_reads_back(corner):
    point = constraints.found_point(fake_job(corner, setting_of("setup_rising", "D", "rise")), fake(GOOD), (0, 0))
    assert point.value == pytest.approx(0.1004) and point.reference == pytest.approx(0.2)


@pytest.mark.parametrize("key", sorted(GOOD))
def test_a_missing_measurement_fails(corner, key):
    values = {k: v for k, v in GOOD.items() if k != key}
    with pytest.raises(ConstraintError, match=key):
        constraints.found_point(fake_job(corner, setting_of("setup_rising", "D", "rise")), fake(values), (0, 0))


@pytest.mark.parametrize("key, value, message", [
    ("p0_0_at_hi", 0.5, "not 0 or 1"),
    ("p0_0_at_lo", 1.0, "both pass"),
    ("p0_0_hi", 0.1006e-9, "wide"),
    ("p0_0_ref", -1e-9, "long offset"),
])
def test_a_garbled_measurement_fails(corner, key, value, message):
    with pytest.raises(ConstraintError, match=message):
        constraints.found_point(fake_job(corner, setting_of("setup_rising", "D", "rise")),
                                fake(dict(GOOD, **{key: value})), (0, 0))


def test_verdicts_the_wrong_way_round_fail(corner):
    values = dict(GOOD, p0_0_at_lo=1.0, p0_0_at_hi=0.0)
    with pytest.raises(ConstraintError, match="wrong way"):
        constraints.found_point(fake_job(corner, setting_of("setup_rising", "D", "rise")), fake(values), (0, 0))


@pytest.mark.parametrize("plus, minus, passed", [(1, 0, True), (0, 1, False), (1, 1, False), (0, 0, False)])
def test_a_rerun_passes_only_as_pass_then_fail(plus, minus, passed):
    rerun = constraints.Rerun(CELLS[DFRTP].constraints[0], "rise_constraint", (0, 2), 0.1, plus, minus)
    assert rerun.passed is passed


def test_the_rerun_point_is_off_the_diagonal():
    assert constraints.rerun_place(((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))) == (0, 2)
    assert constraints.rerun_place(((0.01, 0.5, 1.5),)) == (0,)


def test_a_pulse_written_at_one_full_ramp_cannot_be_rerun(corner):
    setting = setting_of("min_pulse_width", "CLK", "rise")
    with pytest.raises(ConstraintError, match="one full ramp"):
        constraints.rerun_point(corner, CELLS[DFRTP], setting, ((0.01, 0.5, 1.5),), 0.01 / 0.6, 0)


# the written file

def written_file(kit, corner, tmp_path, rise, fall):
    cell = CELLS[DFRTP]
    index = ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
    found = []
    for c in cell.constraints:
        tables = constraints.ConstraintTables(c, index if c.timing_type != "min_pulse_width" else index[:1], 0.0005)
        for name, states in constraints.settings(cell, c).items():
            source = rise if name == "rise_constraint" else fall
            tables.tables[name] = source if c.timing_type != "min_pulse_width" else source[0]
            tables.settings[name] = states
        found.append(tables)
    arcs = []
    for arc in cell.arcs:
        slews, loads = nldm.arc_index(kit, corner, cell, arc)
        shape = (len(slews), len(loads))
        edges = ("fall",) if arc.timing_type == "clear" else ("rise", "fall")
        arcs.append(nldm.ArcTables(arc, slews, loads, {name: np.full(shape, 0.2) for edge in edges
                                                       for name in (f"cell_{edge}", f"{edge}_transition")}, {}))
    tables = nldm.CellTables(cell, corner, 26.0, {pin: {"rise": 0.002, "fall": 0.002} for pin in cell.inputs}, arcs,
                             1, 1, 1, {"Q": 0.3}, found)
    return liberty.write(tables, tmp_path / "dfrtp_2.lib", "test")


RISE = np.array([[0.01, 0.02, 0.03], [0.04, 0.05, 0.06], [0.07, 0.08, 0.09]])
FALL = RISE + 0.5


@pytest.mark.parametrize("rise, fall", [(RISE, FALL), (FALL, RISE)])
def test_rise_and_fall_tables_read_back_under_their_own_names(kit, corner, tmp_path, rise, fall):
    path = written_file(kit, corner, tmp_path, rise, fall)
    for timing_type in ("setup_rising", "hold_rising"):
        for table, values in (("rise_constraint", rise), ("fall_constraint", fall)):
            found = liberty.read_constraint(path, DFRTP, "D", "CLK", timing_type, table)
            np.testing.assert_allclose(found.values, values, rtol=1e-6)
    width = liberty.read_constraint(path, DFRTP, "CLK", "CLK", "min_pulse_width", "fall_constraint")
    assert width.index == ((0.01, 0.5, 1.5),)
    np.testing.assert_allclose(width.values, fall[0], rtol=1e-6)


def test_a_table_that_is_not_written_fails(kit, corner, tmp_path):
    path = written_file(kit, corner, tmp_path, RISE, FALL)
    with pytest.raises(liberty.LibertyError, match="0 fall_constraint groups"):
        liberty.read_constraint(path, DFRTP, "RESET_B", "CLK", "recovery_rising", "fall_constraint")


def test_a_garbled_constraint_value_fails(kit, corner, tmp_path):
    path = written_file(kit, corner, tmp_path, RISE, FALL)
    path.write_text(path.read_text().replace("0.04, 0.05, 0.06", "0.04, x, 0.06", 1))
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.read_constraint(path, DFRTP, "D", "CLK", "setup_rising", "rise_constraint")


def test_the_shipped_constraint_index(kit):
    index = kitmod.constraint_index(kit.liberty("tt"), DFRTP, "RESET_B", "CLK", "removal_rising")
    assert index == {"rise_constraint": ((0.01, 0.5, 1.5), (0.01, 0.5, 1.5))}
    with pytest.raises(kitmod.KitError, match="0 timing groups"):
        kitmod.constraint_index(kit.liberty("tt"), DFRTP, "D", "CLK", "removal_rising")
