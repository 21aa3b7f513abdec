import dataclasses
import re
import shlex
from pathlib import Path

import numpy as np
import pytest

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import nldm
from zoma.cell.cells import evaluate, load_cells, toggling_states
from zoma.cell.nldm import CharacterisationError, SIDE_MOVE

CASES = Path(__file__).parents[1] / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_2"
VDD = 1.8
CLEAR_PRESET_LEVELS = {"L": 0, "H": 1}

SLEWS = (0.02, 0.3)
LOADS = (0.002, 0.04, 0.15)

CELLS = load_cells()

# a fixed edge time for the logic replay, ns
EDGE = 8.0


def short(name):
    return name.removeprefix("sky130_fd_sc_hd__")


STIMULI = [
    pytest.param(name, arc_index, state_index,
                 id=f"{short(name)}-{arc.related}-{arc.output}-{state.input_edge}-{state.output_edge}-{state.when}")
    for name, cell in CELLS.items()
    for arc_index, arc in enumerate(cell.arcs)
    for state_index, state in enumerate(toggling_states(cell, arc))
]

PINS = [pytest.param(name, pin, id=f"{short(name)}-{pin}") for name, cell in CELLS.items() for pin in cell.inputs]


@pytest.fixture(scope="module")
def typical(kit):
    return kitmod.read_header(kit.liberty("tt"))


@pytest.fixture(scope="module")
def corner(kit):
    return nldm.open_corner(kit, "tt")


@pytest.fixture(scope="module")
def netlists(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    return {name: kitmod.copy_cell_netlist(kit, name, folder) for name in CELLS}


@pytest.fixture(scope="module")
def dfrtp_jobs(kit, corner, netlists):
    cell = CELLS[DFRTP]
    arc = cell.arcs[0]
    return {
        state.output_edge: nldm.arc_deck(kit, corner, cell, arc, state, netlists[DFRTP], SLEWS, LOADS, index)
        for index, state in enumerate(toggling_states(cell, arc))
    }


# logic replay of piecewise-linear sources

TIME = re.compile(r"'?(?P<value>[0-9.e+-]+)(?P<unit>n?)(?P<ramp>\+ramp)?'?")


def nanoseconds(text):
    match = TIME.fullmatch(text)
    assert match, f"unreadable time {text!r}"
    assert match["unit"] == "n" or float(match["value"]) == 0, text
    return float(match["value"]), bool(match["ramp"])


def logic_level(volts):
    assert float(volts) in (0.0, VDD), f"{volts} V is not a rail"
    return int(float(volts) == VDD)


def source_moves(pin, points):
    """Level at time 0, then (start, pin, level, measured, end) for every ramp."""
    assert points[0][0] == "0"
    first = level = logic_level(points[0][1])
    assert len(points) % 2 == 1, f"{pin}: ramps come in point pairs"

    moves = []
    for (start, before), (end, after) in zip(points[1::2], points[2::2]):
        start_time, start_ramp = nanoseconds(start)
        end_time, measured = nanoseconds(end)
        assert not start_ramp
        assert logic_level(before) == level, f"{pin} jumps at {start}"
        assert logic_level(after) != level, f"{pin} ramps to where it is at {start}"
        assert measured or end_time > start_time
        level = logic_level(after)
        moves.append((start_time, pin, level, measured, end_time))
    return first, moves


def stimulus(points_by_pin):
    start = {}
    moves = []
    for pin, points in points_by_pin.items():
        start[pin], pin_moves = source_moves(pin, points)
        moves += pin_moves
    return start, sorted(moves)


def deck_sources(text, cell):
    names = {pin.lower(): pin for pin in cell.inputs}
    sources = {}
    for line in text.splitlines():
        match = re.fullmatch(r"v(\w+) (\w+) 0 pwl\((.*)\)", line)
        if match:
            assert match[1] == match[2] and match[1] in names, line
            words = match[3].split()
            sources[names[match[1]]] = list(zip(words[0::2], words[1::2]))
    return sources


def present(cell, stored):
    states = cell.storage.states
    return {states[0]: stored, states[1]: 1 - stored}


def step(cell, before, after, stored):
    storage = cell.storage
    attributes = storage.attributes
    clear = "clear" in attributes and evaluate(attributes["clear"], after)
    preset = "preset" in attributes and evaluate(attributes["preset"], after)
    if clear and preset:
        return CLEAR_PRESET_LEVELS[attributes["clear_preset_var1"]]
    if clear:
        return 0
    if preset:
        return 1

    if storage.kind == "ff":
        clock = attributes["clocked_on"]
        if not evaluate(clock, before) and evaluate(clock, after):
            return evaluate(attributes["next_state"], before | present(cell, stored))
        return stored
    if evaluate(attributes["enable"], after):
        return evaluate(attributes["data_in"], after | present(cell, stored))
    return stored


def replay(cell, start, moves, stored):
    """(time, inputs, stored) after each instant at which inputs move, pins named as in start."""
    inputs = dict(start)
    stored = step(cell, inputs, inputs, stored)
    history = [(0.0, dict(inputs), stored)]
    for time in sorted({move[0] for move in moves}):
        after = inputs | {move[1]: move[2] for move in moves if move[0] == time}
        stored = step(cell, inputs, after, stored)
        inputs = after
        history.append((time, dict(inputs), stored))
    return history


def outputs(cell, inputs, stored):
    return {pin: evaluate(function, inputs | present(cell, stored)) for pin, function in cell.functions.items()}


# ramp per slew

def waveform_variant(header, **changes):
    wave = header.driver_waveform
    arrays = {name: np.array(getattr(wave, name), dtype=float) for name in ("slews", "levels", "times")}
    arrays.update(changes)
    return dataclasses.replace(header, driver_waveform=dataclasses.replace(wave, **arrays))


def threshold_variant(header, **thresholds):
    return dataclasses.replace(header, thresholds=header.thresholds | thresholds)


def scaled_row(header, row, factor):
    times = np.array(header.driver_waveform.times, dtype=float)
    times[row] *= factor
    return waveform_variant(header, times=times)


def test_ramp_per_slew_of_typical_header(typical):
    assert nldm.ramp_per_slew(typical) == pytest.approx(1 / 0.6, abs=1e-4)


def test_ramp_per_slew_rejects_slew_derate(typical):
    with pytest.raises(CharacterisationError, match="slew_derate_from_library 0.5"):
        nldm.ramp_per_slew(dataclasses.replace(typical, slew_derate_from_library=0.5))


def test_ramp_per_slew_rejects_bent_waveform(typical):
    with pytest.raises(CharacterisationError, match="not a straight ramp"):
        nldm.ramp_per_slew(waveform_variant(typical, levels=np.array([0.0, 0.6, 1.0])))

    times = np.array(typical.driver_waveform.times, dtype=float)
    times[3, 1] *= 1.01
    with pytest.raises(CharacterisationError, match="not a straight ramp"):
        nldm.ramp_per_slew(waveform_variant(typical, times=times))


def test_ramp_per_slew_rejects_garbled_waveform(typical):
    times = np.array(typical.driver_waveform.times, dtype=float)
    times[2, 2] = np.nan
    with pytest.raises(CharacterisationError):
        nldm.ramp_per_slew(waveform_variant(typical, times=times))


@pytest.mark.parametrize("row", [0, -1])
@pytest.mark.parametrize("factor", [1.01, 1.002])
def test_ramp_per_slew_rejects_row_out_of_scale(typical, row, factor):
    with pytest.raises(CharacterisationError, match="does not scale with slew"):
        nldm.ramp_per_slew(scaled_row(typical, row, factor))


@pytest.mark.parametrize("row", [0, -1])
def test_ramp_per_slew_accepts_row_within_tolerance(typical, row):
    assert nldm.ramp_per_slew(scaled_row(typical, row, 1.0005)) == pytest.approx(1 / 0.6, rel=1e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_per_slew_rejects_ten_ninety_thresholds(typical, edge):
    header = threshold_variant(typical, **{f"slew_lower_threshold_pct_{edge}": 10.0,
                                           f"slew_upper_threshold_pct_{edge}": 90.0})
    with pytest.raises(CharacterisationError, match=f"{edge} slew thresholds"):
        nldm.ramp_per_slew(header)


def test_ramp_per_slew_follows_thresholds_with_matching_waveform(typical):
    times = np.array(typical.driver_waveform.times, dtype=float) * 0.6 / 0.8
    header = waveform_variant(typical, times=times)
    header = threshold_variant(header, slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                               slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    assert nldm.ramp_per_slew(header) == pytest.approx(1 / 0.8, abs=1e-4)


@pytest.mark.parametrize("upper, passes", [(80.1, False), (80.05, True)])
def test_ramp_per_slew_threshold_tolerance(typical, upper, passes):
    header = threshold_variant(typical, slew_upper_threshold_pct_fall=upper)
    if passes:
        assert nldm.ramp_per_slew(header) == pytest.approx(1 / 0.6, abs=1e-4)
    else:
        with pytest.raises(CharacterisationError, match="fall slew thresholds"):
            nldm.ramp_per_slew(header)


# arc stimulus

@pytest.mark.parametrize("name, arc_index, state_index", STIMULI)
def test_arc_stimulus_toggles_output(name, arc_index, state_index):
    cell = CELLS[name]
    arc = cell.arcs[arc_index]
    state = toggling_states(cell, arc)[state_index]
    final = int(state.input_edge == "rise")
    start, moves = stimulus(nldm.arc_waves(cell, arc, state, VDD, EDGE).points)
    assert set(start) == set(cell.inputs)

    # the measured edge
    late = [move[:4] for move in moves if move[1] == arc.related and move[0] >= SIDE_MOVE]
    assert late == [(EDGE, arc.related, final, True)]
    assert [move for move in moves if move[3]] == [move for move in moves if move[0] == EDGE]

    # unknown start state
    results = []
    for initial in (0, 1):
        history = replay(cell, start, moves, initial)
        before = [entry for entry in history if entry[0] < EDGE][-1]
        results.append((before, history[-1]))
    assert results[0] == results[1]
    (_, inputs, stored), (time, inputs_after, stored_after) = results[0]
    assert time == EDGE

    output_before = outputs(cell, inputs, stored)[arc.output]
    output_after = outputs(cell, inputs_after, stored_after)[arc.output]
    assert output_before == evaluate(cell.functions[arc.output], inputs | state.prior)
    assert (output_before, output_after) == ((0, 1) if state.output_edge == "rise" else (1, 0))

    assert inputs[arc.related] == 1 - final
    for pin, level in state.side.items():
        assert inputs[pin] == level, pin
        assert inputs_after[pin] == level, pin


# capacitance states

@pytest.mark.parametrize("name, pin", PINS)
def test_quiet_state_holds_outputs(name, pin):
    cell = CELLS[name]
    side, stored = nldm._quiet_state(cell, pin)
    assert set(side) == set(cell.inputs) - {pin}

    start = side | {pin: 0}
    history = replay(cell, start, [(1.0, pin, 1), (2.0, pin, 0)], stored)
    assert [entry[2] for entry in history] == [stored] * 3
    held = outputs(cell, start, stored)
    for _, inputs, value in history:
        assert outputs(cell, inputs, value) == held


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_quiet_state_of_dfrtp_leaves_clear_off(pin):
    side, _ = nldm._quiet_state(CELLS[DFRTP], pin)
    assert side["RESET_B"] == 1


def test_quiet_state_missing_fails():
    cell = load_cells(CASES / "latch_data_in_inverts_state.toml")["sky130_fd_sc_hd__dlxtp_1"]
    assert nldm._quiet_state(cell, "D")[0] == {"GATE": 0}
    with pytest.raises(CharacterisationError, match="no state holds the outputs while GATE moves"):
        nldm._quiet_state(cell, "GATE")


@pytest.mark.parametrize("name", list(CELLS))
def test_capacitance_deck_holds_outputs(kit, corner, netlists, name):
    cell = CELLS[name]
    deck, windows = nldm.cap_deck(kit, corner, cell, netlists[name])
    sources = deck_sources(deck.text, cell)
    assert set(sources) == set(cell.inputs)
    start, moves = stimulus(sources)

    histories = [replay(cell, start, moves, initial) for initial in (0, 1)]
    for window in windows:
        begin, stop = nanoseconds(window["start"])[0], nanoseconds(window["stop"])[0]
        inside = [move for move in moves if begin <= move[0] <= stop]
        level = int(window["edge"] == "rise")
        assert [move[1:3] for move in inside] == [(window["pin"], level)], window["key"]
        assert inside[0][0] == begin and inside[0][4] < stop

        # outputs from just before the window to its end, from either start state
        held = []
        for history in histories:
            held.append([outputs(cell, inputs, stored) for time, inputs, stored in history if time < begin][-1])
            held += [outputs(cell, inputs, stored) for time, inputs, stored in history if begin <= time <= stop]
        assert all(entry == held[0] for entry in held), window["key"]


def test_capacitance_deck_of_dfrtp(kit, corner, netlists):
    deck, windows = nldm.cap_deck(kit, corner, CELLS[DFRTP], netlists[DFRTP])
    assert [(window["pin"], window["edge"]) for window in windows] == [
        (pin, edge) for pin in ("CLK", "D", "RESET_B") for edge in ("rise", "fall")]

    measures = [line for line in deck.text.splitlines() if line.startswith("meas ")]
    assert measures == [
        f"meas tran charge_{window['key']} integ i(v{window['pin'].lower()}) "
        f"from={window['start']} to={window['stop']}"
        for window in windows
    ]
    for window in windows:
        assert nanoseconds(window["start"])[0] < nanoseconds(window["stop"])[0]


# slowest of the side states

def test_slowest_takes_larger_entries_in_both_orders():
    first = np.array([[0.11, 0.26, 0.32], [0.47, 0.15, 0.68]])
    second = np.array([[0.13, 0.24, 0.35], [0.41, 0.19, 0.62]])
    expected = np.array([[0.13, 0.26, 0.35], [0.47, 0.19, 0.68]])
    np.testing.assert_array_equal(nldm.slowest([first, second]), expected)
    np.testing.assert_array_equal(nldm.slowest([second, first]), expected)


def test_slowest_of_one_table():
    table = np.array([[0.11, 0.26], [0.47, 0.15]])
    np.testing.assert_array_equal(nldm.slowest([table]), table)


def test_slowest_rejects_different_shapes():
    with pytest.raises(CharacterisationError, match="different shapes"):
        nldm.slowest([np.zeros((2, 3)), np.zeros((3, 2))])


def test_slowest_rejects_empty_list():
    with pytest.raises(CharacterisationError, match="no table"):
        nldm.slowest([])


# tables from printed values

def printed(edge, final=None, start=None):
    values = {}
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            values[f"delay_{i}_{j}"] = (0.21 + 0.1 * i + 0.01 * j) * 1e-9
            values[f"slew_{i}_{j}"] = (0.043 + 0.1 * i + 0.01 * j) * 1e-9
            values[f"start_{i}_{j}"] = 0.0 if edge == "rise" else VDD
            values[f"settled_{i}_{j}"] = values[f"start_{i}_{j}"]
            values[f"final_{i}_{j}"] = VDD if edge == "rise" else 0.0
    if final is not None:
        values["final_1_1"] = final
    if start is not None:
        values["start_1_1"] = values["settled_1_1"] = start
    return values


def result(values):
    return sim.Result(name="hand", values=values, tables={}, run_dir=Path("hand"), simulated=True)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_arc_tables_in_ns_by_slew_and_load(dfrtp_jobs, edge):
    delay, transition = nldm.arc_tables(dfrtp_jobs[edge], result(printed(edge)), VDD, SLEWS, LOADS)

    assert delay.shape == transition.shape == (2, 3)
    for i in range(2):
        for j in range(3):
            assert delay[i, j] == pytest.approx(0.21 + 0.1 * i + 0.01 * j, rel=1e-12)
            assert transition[i, j] == pytest.approx(0.043 + 0.1 * i + 0.01 * j, rel=1e-12)


# rail fractions of the level just outside and inside the 10% band, on both sides
LEVELS = {
    ("final", "rise"): [(1 - 0.101, False), (1 - 0.099, True), (1 + 0.101, False)],
    ("final", "fall"): [(0.101, False), (0.099, True), (-0.101, False)],
    ("start", "rise"): [(0.101, False), (0.099, True), (-0.101, False)],
    ("start", "fall"): [(1 - 0.101, False), (1 - 0.099, True), (1 + 0.101, False)],
}


@pytest.mark.parametrize("moment, edge, fraction, passes", [
    (moment, edge, fraction, passes) for (moment, edge), cases in LEVELS.items() for fraction, passes in cases
])
def test_arc_tables_output_level(dfrtp_jobs, moment, edge, fraction, passes):
    values = printed(edge, **{moment: fraction * VDD})
    if passes:
        nldm.arc_tables(dfrtp_jobs[edge], result(values), VDD, SLEWS, LOADS)
    else:
        with pytest.raises(CharacterisationError, match=f"{moment} of point 1_1"):
            nldm.arc_tables(dfrtp_jobs[edge], result(values), VDD, SLEWS, LOADS)


@pytest.mark.parametrize("edge, moved, passes", [
    ("rise", 0.0099, True), ("rise", 0.0101, False), ("fall", -0.0099, True), ("fall", -0.0101, False)])
def test_arc_tables_output_settled_before_the_edge(dfrtp_jobs, edge, moved, passes):
    values = printed(edge)
    values["settled_1_2"] = values["start_1_2"] - moved * VDD
    if passes:
        nldm.arc_tables(dfrtp_jobs[edge], result(values), VDD, SLEWS, LOADS)
    else:
        with pytest.raises(CharacterisationError, match=r"still moved .* before the edge \(start_1_2\)"):
            nldm.arc_tables(dfrtp_jobs[edge], result(values), VDD, SLEWS, LOADS)


def test_table_window_follows_ramp_and_load_share():
    assert nldm.table_window(0.0, 1.0) == (nldm.TABLE_EDGE + nldm.TABLE_EDGE_SPAN,
                                          nldm.TABLE_EDGE + nldm.TABLE_EDGE_SPAN + nldm.TABLE_SETTLE
                                          + nldm.TABLE_SETTLE_SPAN)
    small, large = nldm.table_window(0.1, 0.01), nldm.table_window(0.1, 0.5)
    assert small[0] < large[0] and small[1] < large[1]
    assert nldm.table_window(2.5, 0.5)[1] - nldm.table_window(0.1, 0.5)[1] == pytest.approx(2.4)
    assert small[0] > nldm.SIDE_MOVE + nldm.SETTLED_OVER


@pytest.mark.parametrize("share", [0.0, -0.1, 1.0001])
def test_table_window_refuses_share_outside(share):
    with pytest.raises(CharacterisationError, match="load share"):
        nldm.table_window(0.1, share)


@pytest.mark.parametrize("key", ["delay_1_2", "slew_0_1", "start_0_2", "settled_1_1", "final_1_0"])
def test_arc_tables_missing_value(dfrtp_jobs, key):
    values = printed("rise")
    del values[key]
    with pytest.raises(CharacterisationError, match=key):
        nldm.arc_tables(dfrtp_jobs["rise"], result(values), VDD, SLEWS, LOADS)


@pytest.mark.parametrize("key, value", [("delay_0_2", 0.0), ("delay_0_2", -1e-12), ("slew_1_0", 0.0)])
def test_arc_tables_not_positive(dfrtp_jobs, key, value):
    values = printed("rise") | {key: value}
    with pytest.raises(CharacterisationError, match="not positive"):
        nldm.arc_tables(dfrtp_jobs["rise"], result(values), VDD, SLEWS, LOADS)


# input capacitance

WINDOWS = [{"pin": "D", "edge": "rise", "key": "d_rise"}, {"pin": "D", "edge": "fall", "key": "d_fall"}]


def test_capacitance_from_charge():
    caps = nldm.capacitances(result({"charge_d_rise": -2.7e-15, "charge_d_fall": 2.9e-15}), WINDOWS, VDD)
    assert caps["D"]["rise"] == pytest.approx(0.0015, rel=1e-9)
    assert caps["D"]["fall"] == pytest.approx(2.9e-15 / 1.8 / 1e-12, rel=1e-9)


def test_capacitance_of_tiny_charge_passes():
    caps = nldm.capacitances(result({"charge_d_rise": -1e-21, "charge_d_fall": 1e-21}), WINDOWS, VDD)
    assert caps["D"]["rise"] > 0


def test_capacitance_zero_charge_fails():
    with pytest.raises(CharacterisationError, match="capacitance of D is not positive"):
        nldm.capacitances(result({"charge_d_rise": -2.7e-15, "charge_d_fall": 0.0}), WINDOWS, VDD)


def test_capacitance_missing_window_fails():
    with pytest.raises(CharacterisationError, match="charge_d_fall"):
        nldm.capacitances(result({"charge_d_rise": -2.7e-15}), WINDOWS, VDD)


# rendered arc deck

MEASURE = re.compile(
    r"meas tran (?P<name>\w+) trig v\((?P<trig>\w+)\) val=(?P<trig_volts>\S+) td=(?P<trig_delay>\S+)"
    r" (?P<trig_edge>rise|fall)=1 targ v\((?P<targ>\w+)\) val=(?P<targ_volts>\S+) td=(?P<targ_delay>\S+)"
    r" (?P<targ_edge>rise|fall)=1")


@pytest.mark.parametrize("edge, slew_from, slew_to", [("rise", 0.36, 1.44), ("fall", 1.44, 0.36)])
def test_arc_deck_of_dfrtp(kit, netlists, dfrtp_jobs, edge, slew_from, slew_to):
    job = dfrtp_jobs[edge]
    lines = job.deck.text.splitlines()

    libraries = [shlex.split(line) for line in lines if line.startswith(".lib")]
    assert libraries == [[".lib", str(kit.model_library), "tt"]]
    includes = [shlex.split(line) for line in lines if line.startswith(".include")]
    assert includes == [[".include", str(netlists[DFRTP].resolve())]]
    assert not [line for line in lines if line.startswith(".tran")]

    # control block
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control.count("reset") == 6
    assert len([line for line in control if line.startswith("tran ")]) == 6
    assert control[-1] == "quit"

    # grid points in slew by load order
    blocks = [control[index:index + 10] for index in range(0, 60, 10)]
    points = [(i, j) for i in range(2) for j in range(3)]
    for (i, j), block in zip(points, blocks):

        # each transient has its own edge and end, from its ramp and its share of the largest load
        edge_time, tstop = nldm.table_window(SLEWS[i] / 0.6, LOADS[j] / LOADS[-1])
        assert block[:5] == [f"alterparam slew={SLEWS[i]:g}n", f"alterparam cload={LOADS[j]:g}p",
                             f"alterparam tedge={edge_time:g}n", "reset", f"tran 2p {tstop:g}n"]
        assert [line.split()[2] for line in block[5:]] == [
            f"delay_{i}_{j}", f"slew_{i}_{j}", f"settled_{i}_{j}", f"start_{i}_{j}", f"final_{i}_{j}"]
        assert block[7].endswith(f"at={edge_time - nldm.SETTLED_OVER:g}n")
        assert block[8].endswith(f"at={edge_time:g}n")
        assert block[9].endswith(f"at={tstop - nldm.FINAL_BEFORE_END:g}n")

        delay = MEASURE.fullmatch(block[5])
        assert (delay["trig"], delay["trig_edge"], delay["targ"], delay["targ_edge"]) == ("clk", "rise", "q", edge)
        assert float(delay["trig_volts"]) == float(delay["targ_volts"]) == 0.9
        assert delay["trig_delay"] == delay["targ_delay"] == f"{edge_time:g}n"

        slew = MEASURE.fullmatch(block[6])
        assert (slew["trig"], slew["trig_edge"], slew["targ"], slew["targ_edge"]) == ("q", edge, "q", edge)
        assert (float(slew["trig_volts"]), float(slew["targ_volts"])) == (slew_from, slew_to)

    # the measured clock edge is the deck parameter
    clock = [line for line in lines if line.startswith("vclk ")][0]
    assert clock.endswith("'tedge' 0 'tedge+ramp' 1.8)")

    # instance ports
    ports = kitmod.cell_ports(kit, DFRTP)
    instance = [line.split() for line in lines if line.startswith("xdut ")]
    assert len(instance) == 1
    nodes = instance[0][1:-1]
    assert instance[0][-1] == DFRTP
    assert len(nodes) == len(ports)
    wells = {"VNB": "vgnd", "VPB": "vpwr", "VGND": "vgnd", "VPWR": "vpwr"}
    assert nodes == [wells.get(port, port.lower()) for port in ports]
    assert nodes[ports.index("VNB")] == "vgnd" and nodes[ports.index("VPB")] == "vpwr"

    # measured clock edge
    ramp = [re.fullmatch(r"\.param ramp='slew\*([0-9.e+-]+)'", line) for line in lines]
    ramp = [match for match in ramp if match]
    assert len(ramp) == 1
    assert float(ramp[0][1]) == pytest.approx(1.6666667, abs=1e-7)
    sources = deck_sources(job.deck.text, CELLS[DFRTP])
    assert [pin for pin, points in sources.items() if any("ramp" in time for time, _ in points)] == ["CLK"]
    assert sources["CLK"][-2:] == [("'tedge'", "0"), ("'tedge+ramp'", "1.8")]


# planned decks of every cell

ZERO, ONE = 0, 1

# side levels and stored value in which the related edge leaves the output where it is
HOLDING = [
    ("sky130_fd_sc_hd__sdfxtp_1", 0, {"D": 0, "SCD": 1, "SCE": 1}, ONE),
    ("sky130_fd_sc_hd__sdfxtp_1", 0, {"D": 1, "SCD": 0, "SCE": 1}, ZERO),
    ("sky130_fd_sc_hd__edfxtp_1", 0, {"D": 1, "DE": 0}, ZERO),
    ("sky130_fd_sc_hd__edfxtp_1", 0, {"D": 0, "DE": 0}, ONE),
    ("sky130_fd_sc_hd__dlxtp_1", 0, {"D": 1}, ONE),
    ("sky130_fd_sc_hd__dlxtp_1", 1, {"GATE": 0}, ZERO),
    ("sky130_fd_sc_hd__dfbbp_1", 0, {"D": 0, "RESET_B": 1, "SET_B": 0}, ONE),
    ("sky130_fd_sc_hd__dfbbp_1", 1, {"D": 1, "RESET_B": 0, "SET_B": 1}, ZERO),
]


@pytest.fixture(scope="module")
def plans(kit, corner, netlists):
    return {name: nldm.plan(kit, corner, cell, netlists[name]) for name, cell in CELLS.items()}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_planned_decks_are_the_toggling_states(plans, name):
    cell = CELLS[name]
    plan = plans[name]
    for arc in cell.arcs:
        planned = [job.state for job in plan.arc_jobs if job.arc == arc]
        assert planned == toggling_states(cell, arc)
        slews, loads = plan.indexes[arc]
        assert all(len(job.keys) == len(slews) * len(loads) == 49 for job in plan.arc_jobs if job.arc == arc)
    assert plan.decks[-1] is plan.cap


@pytest.mark.parametrize("name, arc_index, side, stored", HOLDING,
                         ids=[f"{short(case[0])}-{case[1]}-{case[3]}" for case in HOLDING])
def test_holding_state_is_not_simulated(plans, name, arc_index, side, stored):
    cell = CELLS[name]
    arc = cell.arcs[arc_index]

    # the edge leaves the output alone
    final = 1
    start = side | {arc.related: 1 - final}
    history = replay(cell, start, [(EDGE, arc.related, final)], stored)
    before, after = history[0], history[-1]
    assert outputs(cell, before[1], before[2])[arc.output] == outputs(cell, after[1], after[2])[arc.output]

    simulated = [(job.state.side, job.state.prior[cell.storage.states[0]])
                 for job in plans[name].arc_jobs if job.arc == arc]
    assert simulated and (side, stored) not in simulated


def fake_values(job):
    edge = job.state.output_edge
    values = {}
    for key in job.keys.values():
        values[f"delay_{key}"] = 0.3e-9
        values[f"slew_{key}"] = 0.05e-9
        values[f"start_{key}"] = 0.0 if edge == "rise" else VDD
        values[f"settled_{key}"] = values[f"start_{key}"]
        values[f"final_{key}"] = VDD if edge == "rise" else 0.0
    return values


def fake_results(plan, change=None):
    found = []
    for number, job in enumerate(plan.arc_jobs):
        values = fake_values(job)
        if change is not None and number == change[0]:
            values = change[1](values)
        found.append(result(values))
    found.append(result({f"charge_{window['key']}": 2e-15 for window in plan.windows}))
    return found


def test_fake_results_make_tables(kit, corner, plans):
    tables = nldm.cell_tables(kit, corner, plans["sky130_fd_sc_hd__dfbbp_1"], fake_results(plans["sky130_fd_sc_hd__dfbbp_1"]))
    assert [(arc.arc.output, sorted(arc.tables)) for arc in tables.arcs] == [
        (output, ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]) for output in ("Q", "Q_N")]


@pytest.mark.parametrize("name, arc_index", [
    ("sky130_fd_sc_hd__sdfxtp_1", 0), ("sky130_fd_sc_hd__edfxtp_1", 0), ("sky130_fd_sc_hd__dlxtp_1", 0),
    ("sky130_fd_sc_hd__dlxtp_1", 1), ("sky130_fd_sc_hd__dfbbp_1", 0), ("sky130_fd_sc_hd__dfbbp_1", 1)])
def test_failed_measurement_in_a_toggling_state_fails(kit, corner, plans, name, arc_index):
    plan = plans[name]
    arc = CELLS[name].arcs[arc_index]
    numbers = [number for number, job in enumerate(plan.arc_jobs) if job.arc == arc]

    # the last toggling state of the arc loses one delay
    def drop(values):
        del values["delay_3_4"]
        return values

    with pytest.raises(CharacterisationError, match="delay_3_4 was not printed"):
        nldm.cell_tables(kit, corner, plan, fake_results(plan, (numbers[-1], drop)))
