import os
from pathlib import Path

import pytest

from zoma.cell.cells import CellError, evaluate, load_cells, toggling_states

CASES = Path(__file__).parents[1] / "cases"
CELL_NAMES = {
    "sky130_fd_sc_hd__dfrtp_2",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__dlxtp_1",
    "sky130_fd_sc_hd__dfbbp_1",
}

ZERO = {"IQ": 0, "IQ_N": 1}
ONE = {"IQ": 1, "IQ_N": 0}


@pytest.fixture(scope="module")
def cells():
    return load_cells()


def toggles(cell):
    return {
        (arc.related, arc.output, arc.timing_type): [
            (state.input_edge, state.output_edge, state.side, state.prior)
            for state in toggling_states(cell, arc)
        ]
        for arc in cell.arcs
    }


def kit_ports(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    netlist = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return tuple(fields[2:])
    pytest.fail(f"{netlist} has no subckt {name}")


# toggling states per cell

def test_dfrtp_2(cells):
    assert toggles(cells["sky130_fd_sc_hd__dfrtp_2"]) == {
        ("CLK", "Q", "rising_edge"): [
            ("rise", "rise", {"D": 1, "RESET_B": 1}, ZERO),
            ("rise", "fall", {"D": 0, "RESET_B": 1}, ONE),
        ],
        # the clear arc with the clock held low
        ("RESET_B", "Q", "clear"): [
            ("fall", "fall", {"CLK": 0, "D": 0}, ONE),
            ("fall", "fall", {"CLK": 0, "D": 1}, ONE),
        ],
    }


def test_sdfxtp_1(cells):
    assert toggles(cells["sky130_fd_sc_hd__sdfxtp_1"]) == {
        ("CLK", "Q", "rising_edge"): [
            ("rise", "rise", {"D": 0, "SCD": 1, "SCE": 1}, ZERO),
            ("rise", "rise", {"D": 1, "SCD": 0, "SCE": 0}, ZERO),
            ("rise", "rise", {"D": 1, "SCD": 1, "SCE": 0}, ZERO),
            ("rise", "rise", {"D": 1, "SCD": 1, "SCE": 1}, ZERO),
            ("rise", "fall", {"D": 0, "SCD": 0, "SCE": 0}, ONE),
            ("rise", "fall", {"D": 0, "SCD": 0, "SCE": 1}, ONE),
            ("rise", "fall", {"D": 0, "SCD": 1, "SCE": 0}, ONE),
            ("rise", "fall", {"D": 1, "SCD": 0, "SCE": 1}, ONE),
        ],
    }


def test_edfxtp_1(cells):
    assert toggles(cells["sky130_fd_sc_hd__edfxtp_1"]) == {
        ("CLK", "Q", "rising_edge"): [
            ("rise", "rise", {"D": 1, "DE": 1}, ZERO),
            ("rise", "fall", {"D": 0, "DE": 1}, ONE),
        ],
    }


def test_dlxtp_1(cells):
    assert toggles(cells["sky130_fd_sc_hd__dlxtp_1"]) == {
        ("GATE", "Q", "rising_edge"): [
            ("rise", "rise", {"D": 1}, ZERO),
            ("rise", "fall", {"D": 0}, ONE),
        ],
        ("D", "Q", "combinational"): [
            ("rise", "rise", {"GATE": 1}, ZERO),
            ("fall", "fall", {"GATE": 1}, ONE),
        ],
    }


def test_dfbbp_1(cells):
    assert toggles(cells["sky130_fd_sc_hd__dfbbp_1"]) == {
        ("CLK", "Q", "rising_edge"): [
            ("rise", "rise", {"D": 1, "RESET_B": 1, "SET_B": 1}, ZERO),
            ("rise", "fall", {"D": 0, "RESET_B": 1, "SET_B": 1}, ONE),
        ],
        ("CLK", "Q_N", "rising_edge"): [
            ("rise", "rise", {"D": 0, "RESET_B": 1, "SET_B": 1}, ONE),
            ("rise", "fall", {"D": 1, "RESET_B": 1, "SET_B": 1}, ZERO),
        ],
    }


def test_when_strings(cells):
    cell = cells["sky130_fd_sc_hd__dfrtp_2"]
    assert [state.when for state in toggling_states(cell, cell.arcs[0])] == ["D&RESET_B", "!D&RESET_B"]

    cell = cells["sky130_fd_sc_hd__dlxtp_1"]
    assert [state.when for state in toggling_states(cell, cell.arcs[1])] == ["GATE", "GATE"]


def test_arc_that_never_toggles_fails():
    cell = load_cells(CASES / "arc_never_toggles.toml")["sky130_fd_sc_hd__dfrtp_2"]
    with pytest.raises(CellError, match="sky130_fd_sc_hd__dfrtp_2: D to Q"):
        toggling_states(cell, cell.arcs[0])


# boolean expressions

@pytest.mark.parametrize(
    "expression, values, expected",
    [
        ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 0}, 1),
        ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCD": 0, "SCE": 1}, 0),
        ("!A&B", {"A": 1, "B": 0}, 0),
        ("!(A&B)", {"A": 1, "B": 0}, 1),
        ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
        ("A^B&C", {"A": 1, "B": 0, "C": 0}, 0),
        ("A^B|C", {"A": 1, "B": 1, "C": 1}, 1),
        ("A' B", {"A": 0, "B": 1}, 1),
        ("A*B + 0", {"A": 1, "B": 0}, 0),
        ("!!1", {}, 1),
    ],
)
def test_evaluate(expression, values, expected):
    assert evaluate(expression, values) == expected


@pytest.mark.parametrize(
    "expression, values, message",
    [
        ("D&DE", {"D": 1}, "'DE', which has no value"),
        ("(D&DE", {"D": 1, "DE": 1}, "does not parse"),
        ("D&", {"D": 1}, "does not parse"),
        ("D=1", {"D": 1}, "does not parse"),
        ("D", {"D": 2}, "not a logic level"),
    ],
)
def test_evaluate_fails(expression, values, message):
    with pytest.raises(CellError, match=message):
        evaluate(expression, values)


# garbled description files

@pytest.mark.parametrize(
    "case, message",
    [
        ("next_state_unknown_pin", "sky130_fd_sc_hd__dfrtp_2: ff.next_state: names SCD, which the cell lacks"),
        ("function_does_not_parse", r"sky130_fd_sc_hd__dlxtp_1: functions.Q: expression '\(IQ&' does not parse"),
        ("outputs_missing", "sky130_fd_sc_hd__edfxtp_1: outputs: missing"),
        ("clear_preset_var_unknown_key", "sky130_fd_sc_hd__dfbbp_1: ff.clear_preset_var: unknown key"),
    ],
)
def test_garbled_description_fails(case, message):
    with pytest.raises(CellError, match=message):
        load_cells(CASES / f"{case}.toml")


def test_missing_description_fails():
    with pytest.raises(CellError, match="no such cell description file"):
        load_cells(CASES / "absent.toml")


# ports against the kit

def test_ports_match_kit_netlist(cells):
    assert set(cells) == CELL_NAMES
    for name, cell in cells.items():
        assert cell.ports == kit_ports(name), name


# constraints and asynchronous arcs in the description

REAL = Path(__file__).parents[2] / "zoma" / "cells.toml"
SETUP = '{ pin = "D", related = "CLK", timing_type = "setup_rising" },'
CLEAR = '{ related = "RESET_B", output = "Q", timing_type = "clear", timing_sense = "positive_unate" },'


@pytest.mark.parametrize("old, new, message", [
    (SETUP, SETUP.replace("setup_rising", "setup_early"), "'setup_early' is not one of"),
    (SETUP, SETUP.replace('related = "CLK"', 'related = "RESET_B"'), "relates a data pin to the clock CLK"),
    (SETUP, SETUP.replace("setup_rising", "recovery_rising"), "recovery_rising of D, which is not a clear or preset"),
    (SETUP, SETUP.replace('pin = "D"', 'pin = "RESET_B"'), "setup_rising of RESET_B, which is a clear or preset"),
    (SETUP, SETUP.replace("setup_rising", "min_pulse_width"), "a pulse width is related to its own pin"),
    (SETUP, '{ pin = "D", related = "D", timing_type = "min_pulse_width" },', "D is neither the clock nor a clear"),
    (SETUP, SETUP + "\n  " + SETUP, "repeats an earlier constraint"),
    (SETUP, SETUP.replace('pin = "D"', 'pin = "Q"'), "'Q' is not an input"),
    (SETUP, SETUP.replace('timing_type', 'kind'), "unknown key"),
    (CLEAR, CLEAR.replace("positive_unate", "non_unate"), "a clear arc is unate"),
])
def test_garbled_constraint_or_asynchronous_arc_fails(tmp_path, old, new, message):
    text = REAL.read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(CellError, match=message):
        load_cells(path)


def test_an_arc_typed_by_its_pin_rather_than_its_level_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(REAL.read_text().replace(CLEAR, CLEAR.replace('"clear"', '"preset"'), 1))
    cell = load_cells(path)["sky130_fd_sc_hd__dfrtp_2"]
    with pytest.raises(CellError, match="the output goes fall, which is not a preset arc"):
        toggling_states(cell, cell.arcs[1])


def test_latch_constraints_are_not_built(tmp_path):
    text = REAL.read_text().replace(
        'functions = { Q = "IQ" }\narcs = [\n  { related = "GATE"',
        'functions = { Q = "IQ" }\nconstraints = [{ pin = "D", related = "GATE", timing_type = "setup_falling" }]\n'
        'arcs = [\n  { related = "GATE"', 1)
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(CellError, match="constraints of a latch are not built"):
        load_cells(path)


def test_the_clear_arc_holds_the_clock_low(cells):
    cell = cells["sky130_fd_sc_hd__dfrtp_2"]
    assert all(state.side["CLK"] == 0 for state in toggling_states(cell, cell.arcs[1]))
