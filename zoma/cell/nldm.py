from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import corners
from zoma.errors import ZomaError

NS = 1e-9
PF = 1e-12

# stimulus timing, ns
SETUP_SLEW = 0.05
LOAD_EDGE = 0.5
LOAD_RELEASE = 1.5
SIDE_MOVE = 2.0

# the measured edge and the end of each transient move with the point's share of the largest load
TABLE_EDGE = 3.5
TABLE_EDGE_SPAN = 3.5
TABLE_SETTLE = 1.5
TABLE_SETTLE_SPAN = 4.5
# the same window stretched at a corner whose largest load switches slowly: ss drives 686 fF at 1.6 V
WINDOW_SCALE = {"ss": 3.0}
SETTLED_WITHIN = 0.01
SETTLED_OVER = 1.0
FINAL_BEFORE_END = 0.1

# a 10 ps step put the 20 to 80% time of a 14 ps output edge 13% high (dfbbp_1 at 0.9 fF); 2 ps is within 0.4%
TABLE_STEP = "2p"
CAP_SLEW = 0.05
CAP_WINDOW = 1.5

RAIL_TOLERANCE = 0.1


class CharacterisationError(ZomaError, RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    header: kitmod.Header
    window: float = 1.0

    @property
    def vdd(self) -> float:
        return self.header.operating_conditions["voltage"]

    @property
    def temp(self) -> float:
        return self.header.operating_conditions["temperature"]


def open_corner(kit: kitmod.Kit, name: str, limits: Path = corners.LIMITS) -> Corner:
    """A corner row of the locked limits, its process's kit section and the header of the shipped file."""
    row = corners.corner_row(name, limits)
    header = kitmod.read_header(kit.liberty(name))
    conditions = header.operating_conditions
    corners.check_header(row, conditions["voltage"], conditions["temperature"], str(header.source))
    kitmod.section_files(kit.model_library, row.process)
    return Corner(name=name, section=row.process, header=header, window=WINDOW_SCALE.get(name, 1.0))


def arc_index(kit: kitmod.Kit, corner: Corner, cell: celldefs.Cell, arc: celldefs.Arc):
    """Slew and load axes, ns and pF, of the arc's tables in the shipped file of the corner."""
    return kitmod.arc_index(kit.liberty(corner.name), cell.name, arc.related, arc.output)


def check_index(kit: kitmod.Kit, corner: Corner, cell: celldefs.Cell, tables: list[ArcTables]) -> None:
    """Each arc's tables on the index of the corner's own shipped file. An index that ends past the pin's
    max_capacitance fails, except where the shipped file's own index does so too (ss), where the index must
    still be the cell's own."""
    path = kit.liberty(corner.name)
    for arc_tables in tables:
        arc = arc_tables.arc
        slews, loads = arc_index(kit, corner, cell, arc)
        limit = kitmod.pin_max_capacitance(path, cell.name, arc.output)
        if arc_tables.loads[-1] > limit * (1 + 1e-6) and not loads[-1] > limit * (1 + 1e-6):
            raise CharacterisationError(f"{cell.name} {arc.related} to {arc.output}: the index ends at "
                                        f"{arc_tables.loads[-1]:g} pF, past the pin's max_capacitance {limit:g} pF "
                                        f"at {corner.name}")
        for axis, own, shipped in (("slew", arc_tables.slews, slews), ("load", arc_tables.loads, loads)):
            if len(own) != len(shipped) or any(abs(a - b) > 1e-9 * max(1.0, abs(b)) for a, b in zip(own, shipped)):
                raise CharacterisationError(f"{cell.name} {arc_tables.arc.related} to {arc_tables.arc.output}: the "
                                            f"{axis} axis is not the index of {corner.name}")


def ramp_per_slew(header: kitmod.Header) -> float:
    """Full-swing ramp time per unit of table slew, from the driver waveform."""
    wave = header.driver_waveform
    if header.slew_derate_from_library != 1.0:
        raise CharacterisationError(
            f"{header.source}: slew_derate_from_library {header.slew_derate_from_library} is not supported")
    times = np.asarray(wave.times, dtype=float)
    levels = np.asarray(wave.levels, dtype=float)
    slews = np.asarray(wave.slews, dtype=float)

    # the waveform must be a straight ramp whose length scales with the slew
    full = times[:, -1]
    if not np.allclose(times, np.outer(full, levels / levels[-1]), rtol=1e-3, atol=1e-9):
        raise CharacterisationError(f"{header.source}: driver waveform {wave.name} is not a straight ramp")
    ratio = full / slews
    if not np.allclose(ratio, ratio[0], rtol=1e-3):
        raise CharacterisationError(f"{header.source}: driver waveform {wave.name} does not scale with slew")

    thresholds = header.thresholds
    for edge in ("rise", "fall"):
        span = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
        if abs(ratio[0] * span - 1) > 1e-3:
            raise CharacterisationError(
                f"{header.source}: driver waveform {wave.name} disagrees with the {edge} slew thresholds")
    return float(ratio[0])


class Waves:
    """Piecewise-linear input sources built edge by edge, times in ns."""

    def __init__(self, start: dict[str, int], vdd: float):
        self.vdd = vdd
        self.level = dict(start)
        self.points = {pin: [("0", self._volts(level))] for pin, level in start.items()}

    def _volts(self, level: int) -> str:
        return f"{level * self.vdd:g}"

    def move(self, pin: str, level: int, time: float, ramp: float = SETUP_SLEW / 0.6) -> None:
        if self.level[pin] == level:
            return
        self.points[pin].append((f"{time:g}n", self._volts(self.level[pin])))
        self.points[pin].append((f"{time + ramp:g}n", self._volts(level)))
        self.level[pin] = level

    def edge(self, pin: str, level: int, time: float | str) -> None:
        """Measured edge, its length set by the deck parameter ramp; a str time names a deck parameter."""
        if self.level[pin] == level:
            raise CharacterisationError(f"edge on {pin} does not move it")
        start = time if isinstance(time, str) else f"{time:g}n"
        self.points[pin].append((f"'{start}'" if isinstance(time, str) else start, self._volts(self.level[pin])))
        self.points[pin].append((f"'{start}+ramp'", self._volts(level)))
        self.level[pin] = level

    def pwl(self, pin: str) -> str:
        return " ".join(f"{t} {v}" for t, v in self.points[pin])


def _stores(cell: celldefs.Cell, vector: dict[str, int], prior: int) -> bool:
    """True if these inputs store prior whatever the state held before."""
    storage = cell.storage
    attributes = storage.attributes
    for present in (0, 1):
        values = dict(vector, **{storage.states[0]: present, storage.states[1]: 1 - present})
        if storage.kind == "latch":
            if not celldefs.evaluate(attributes["enable"], values):
                return False
            if celldefs.evaluate(attributes["data_in"], values) != prior:
                return False
            continue
        if celldefs.evaluate(attributes["clocked_on"], values):
            return False
        if any(celldefs.evaluate(attributes[key], values) for key in ("clear", "preset") if key in attributes):
            return False
        if celldefs.evaluate(attributes["next_state"], values) != prior:
            return False
    return True


def _load_vector(cell: celldefs.Cell, state: celldefs.SideState) -> dict[str, int]:
    """Inputs that store the prior state, on a clock edge or through an open latch, nearest to the side state."""
    prior = state.prior[cell.storage.states[0]]
    candidates = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, values))
        if _stores(cell, vector, prior):
            candidates.append(vector)
    if not candidates:
        raise CharacterisationError(f"{cell.name}: no input vector stores {prior}")

    def distance(vector):
        return (sum(vector[pin] != state.side.get(pin, vector[pin]) for pin in cell.inputs),
                tuple(vector[pin] for pin in cell.inputs))

    return min(candidates, key=distance)


def arc_waves(cell: celldefs.Cell, arc: celldefs.Arc, state: celldefs.SideState, vdd: float,
              edge: float | str) -> Waves:
    """Inputs that load the prior state, set the side inputs and then move the related pin."""
    final = 1 if state.input_edge == "rise" else 0
    if arc.timing_type == "combinational":
        start = dict(state.side, **{arc.related: 1 - final})
        waves = Waves(start, vdd)
    else:
        storage = cell.storage
        load = _load_vector(cell, state)
        if storage.kind == "latch":
            enable = storage.attributes["enable"]
            waves = Waves(load, vdd)
            waves.move(enable, 0, LOAD_RELEASE)
        else:
            clock = storage.attributes["clocked_on"]
            waves = Waves(load, vdd)
            waves.move(clock, 1, LOAD_EDGE)
            waves.move(clock, 0, LOAD_RELEASE)
        for pin, level in state.side.items():
            waves.move(pin, level, SIDE_MOVE)
        if waves.level[arc.related] == final:
            raise CharacterisationError(f"{cell.name}: {arc.related} is already at its final level")
    waves.edge(arc.related, final, edge)
    return waves


@dataclass
class ArcJob:
    cell: str
    arc: celldefs.Arc
    state: celldefs.SideState
    deck: sim.Deck
    keys: dict[tuple[int, int], str] = field(default_factory=dict)


def _instance_ports(kit: kitmod.Kit, cell: celldefs.Cell) -> str:
    """Subckt ports in the kit's order, wells tied to their rails."""
    nodes = []
    for port in kitmod.cell_ports(kit, cell.name):
        if port in cell.power:
            nodes.append("vpwr")
        elif port in cell.ground:
            nodes.append("vgnd")
        else:
            nodes.append(port.lower())
    return " ".join(nodes)


def _threshold(header: kitmod.Header, kind: str, edge: str) -> float:
    return header.thresholds[f"{kind}_threshold_pct_{edge}"] / 100


def _state_label(state: celldefs.SideState) -> str:
    side = " ".join(f"{pin}={level}" for pin, level in sorted(state.side.items()))
    return f"{state.input_edge} to {state.output_edge}, {side or 'no side inputs'}"


def check_file_index(kit: kitmod.Kit, corner: Corner, cell: celldefs.Cell, path: Path) -> list[celldefs.Arc]:
    """A written Liberty file's arcs on the index of its corner's shipped file, as check_index asks of fresh tables;
    returns the arcs of the description that the file does not hold."""
    held = [arc for arc in cell.arcs if kitmod.timing_count(path, cell.name, arc.output, arc.related)]
    tables = [ArcTables(arc, *kitmod.arc_index(path, cell.name, arc.related, arc.output), {}, {}) for arc in held]
    check_index(kit, corner, cell, tables)
    return [arc for arc in cell.arcs if arc not in held]


def table_window(ramp: float, share: float, scale: float = 1.0) -> tuple[float, float]:
    """Edge time and end of a transient, ns, from the full ramp and the load's share of the largest.

    The output settles after the loading clock edge as slowly as it switches at that load, so a small load
    lets the edge come early.
    """
    if not 0 < share <= 1:
        raise CharacterisationError(f"load share {share} is outside (0, 1]")
    edge = (TABLE_EDGE + TABLE_EDGE_SPAN * share) * scale
    return edge, edge + ramp + (TABLE_SETTLE + TABLE_SETTLE_SPAN * share) * scale


def settled(result: sim.Result, start: str, before: str, vdd: float) -> float:
    """How far the output moved in the SETTLED_OVER ns before the edge, V; more than SETTLED_WITHIN fails."""
    moved = abs(_value(result, start) - _value(result, before))
    if moved > SETTLED_WITHIN * vdd:
        raise CharacterisationError(
            f"{result.name}: output still moved {1e3 * moved:.1f} mV in the {SETTLED_OVER:g} ns before the edge "
            f"({start}); see {result.run_dir}")
    return moved


def arc_deck(kit: kitmod.Kit, corner: Corner, cell: celldefs.Cell, arc: celldefs.Arc,
             state: celldefs.SideState, netlist: Path, slews, loads, index: int) -> ArcJob:
    header = corner.header
    vdd = corner.vdd
    waves = arc_waves(cell, arc, state, vdd, edge="tedge")
    per_slew = ramp_per_slew(header)

    points = []
    keys = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            key = f"{i}_{j}"
            keys[(i, j)] = key
            edge, tstop = table_window(slew * per_slew, load / max(loads), corner.window)
            points.append({"key": key, "slew": f"{slew:g}n", "load": f"{load:g}p",
                           "edge": f"{edge:g}n", "settled": f"{edge - SETTLED_OVER:g}n",
                           "tstop": f"{tstop:g}n", "final": f"{tstop - FINAL_BEFORE_END:g}n"})

    output_edge = state.output_edge
    if output_edge == "rise":
        slew_from, slew_to = (_threshold(header, "slew_lower", "rise"), _threshold(header, "slew_upper", "rise"))
    else:
        slew_from, slew_to = (_threshold(header, "slew_upper", "fall"), _threshold(header, "slew_lower", "fall"))

    ports = _instance_ports(kit, cell)
    text = sim.render(
        "cell_arc.sp",
        cell=cell.name, related=arc.related, output=arc.output, label=_state_label(state),
        library=kit.model_library, section=corner.section, netlist=netlist.resolve(),
        temp=f"{corner.temp:g}", vdd=f"{vdd:g}", ramp_per_slew=f"{per_slew:.9g}",
        sources=[{"pin": pin, "pwl": waves.pwl(pin)} for pin in cell.inputs],
        ports=ports, points=points, step=TABLE_STEP,
        input_edge=state.input_edge, output_edge=output_edge,
        delay_in=f"{vdd * _threshold(header, 'input', state.input_edge):g}",
        delay_out=f"{vdd * _threshold(header, 'output', output_edge):g}",
        slew_from=f"{vdd * slew_from:g}", slew_to=f"{vdd * slew_to:g}",
    )
    reads = tuple(kitmod.section_files(kit.model_library, corner.section)) + (netlist.resolve(),)
    name = f"{cell.name}.{corner.name}.{arc.related}.{arc.output}.{index}"
    return ArcJob(cell=cell.name, arc=arc, state=state, deck=sim.Deck(name=name, text=text, reads=reads), keys=keys)


@dataclass
class ArcTables:
    arc: celldefs.Arc
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    tables: dict[str, np.ndarray]          # cell_rise, rise_transition, ..., in ns
    states: dict[str, list[str]]           # the side states that were simulated, by output edge


def slowest(tables: list[np.ndarray]) -> np.ndarray:
    """Entry by entry, the largest of the side states' tables."""
    if not tables:
        raise CharacterisationError("no table to merge")
    shapes = {np.shape(table) for table in tables}
    if len(shapes) != 1:
        raise CharacterisationError(f"tables of different shapes: {sorted(shapes)}")
    return np.max(np.stack(tables), axis=0)


def _value(result: sim.Result, key: str) -> float:
    if key not in result.values:
        raise CharacterisationError(f"{result.name}: {key} was not printed; see {result.run_dir}")
    return result.values[key]


def arc_tables(job: ArcJob, result: sim.Result, vdd: float, slews, loads):
    delay = np.empty((len(slews), len(loads)))
    transition = np.empty_like(delay)
    target = 1.0 if job.state.output_edge == "rise" else 0.0
    for (i, j), key in job.keys.items():

        # output settled on the prior rail before the edge and on the other after it
        for moment, rail in (("start", 1.0 - target), ("final", target)):
            level = _value(result, f"{moment}_{key}")
            if abs(level / vdd - rail) > RAIL_TOLERANCE:
                raise CharacterisationError(
                    f"{job.deck.name}: output is at {level:.3f} V at the {moment} of point {key}; see {result.run_dir}")
        settled(result, f"start_{key}", f"settled_{key}", vdd)

        delay[i, j] = _value(result, f"delay_{key}") / NS
        transition[i, j] = _value(result, f"slew_{key}") / NS
    if np.any(delay <= 0) or np.any(transition <= 0):
        raise CharacterisationError(f"{job.deck.name}: a delay or transition is not positive; see {result.run_dir}")
    return delay, transition


def cap_deck(kit: kitmod.Kit, corner: Corner, cell: celldefs.Cell, netlist: Path) -> tuple[sim.Deck, list[dict]]:
    """One transient that moves each input up and down in a state that holds every output."""
    vdd = corner.vdd
    ramp = CAP_SLEW * ramp_per_slew(corner.header)
    windows = []
    start = {pin: 0 for pin in cell.inputs}
    waves = Waves(start, vdd)
    time = 0.5
    for pin in cell.inputs:
        quiet, stored = _quiet_state(cell, pin)

        # store the quiet state first
        prior = {cell.storage.states[0]: stored, cell.storage.states[1]: 1 - stored}
        state = celldefs.SideState(input_edge="rise", output_edge="rise", side=quiet, prior=prior, when="")
        for other, level in _load_vector(cell, state).items():
            waves.move(other, level, time)
        time += 1.0
        if cell.storage.kind == "latch":
            waves.move(cell.storage.attributes["enable"], 0, time)
        else:
            clock = cell.storage.attributes["clocked_on"]
            waves.move(clock, 1, time)
            waves.move(clock, 0, time + 1.0)
            time += 1.0
        time += 1.0

        for other, level in quiet.items():
            waves.move(other, level, time)
        waves.move(pin, 0, time)
        time += 1.0
        for edge, level in (("rise", 1), ("fall", 0)):
            windows.append({"pin": pin, "edge": edge, "key": f"{pin.lower()}_{edge}",
                            "start": f"{time:g}n", "stop": f"{time + CAP_WINDOW:g}n"})
            waves.move(pin, level, time, ramp)
            time += CAP_WINDOW + 0.5
    text = sim.render(
        "cell_cap.sp",
        cell=cell.name, library=kit.model_library, section=corner.section, netlist=netlist.resolve(),
        temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        sources=[{"pin": pin, "pwl": waves.pwl(pin)} for pin in cell.inputs],
        outputs=[pin.lower() for pin in cell.outputs],
        ports=_instance_ports(kit, cell),
        tstop=f"{time:g}n", windows=windows,
    )
    reads = tuple(kitmod.section_files(kit.model_library, corner.section)) + (netlist.resolve(),)
    return sim.Deck(name=f"{cell.name}.{corner.name}.capacitance", text=text, reads=reads), windows


def _quiet_state(cell: celldefs.Cell, pin: str) -> tuple[dict[str, int], int]:
    """Other inputs and stored value in which moving pin leaves every output where it is.

    States with clear or preset asserted come last, so the pins are measured in normal operation where possible.
    """
    others = [name for name in cell.inputs if name != pin]
    candidates = []
    for stored in (0, 1):
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            forced = _holds(cell, pin, side, stored)
            if forced is not None:
                candidates.append((forced, stored, values, side))
    if not candidates:
        raise CharacterisationError(f"{cell.name}: no state holds the outputs while {pin} moves")
    forced, stored, values, side = min(candidates, key=lambda item: item[:3])
    return side, stored


def _holds(cell: celldefs.Cell, pin: str, side: dict[str, int], stored: int) -> int | None:
    """Number of levels of pin at which clear or preset is asserted, or None if the state moves."""
    storage = cell.storage
    attributes = storage.attributes
    forced_levels = 0
    for level in (0, 1):
        values = dict(side, **{pin: level, storage.states[0]: stored, storage.states[1]: 1 - stored})
        if storage.kind == "latch":
            gate = attributes["enable"]
            if pin != gate and celldefs.evaluate(gate, values):
                return None
            if celldefs.evaluate(gate, values) and celldefs.evaluate(attributes["data_in"], values) != stored:
                return None
            continue

        clock = attributes["clocked_on"]
        if pin != clock and celldefs.evaluate(clock, values):
            return None
        forced = [value for key, value in (("clear", 0), ("preset", 1))
                  if key in attributes and celldefs.evaluate(attributes[key], values)]
        if forced:
            if len(forced) > 1 or forced[0] != stored:
                return None
            forced_levels += 1
        elif pin == clock and level == 1 and celldefs.evaluate(attributes["next_state"], values) != stored:
            return None
    return forced_levels


def capacitances(result: sim.Result, windows: list[dict], vdd: float) -> dict[str, dict[str, float]]:
    caps: dict[str, dict[str, float]] = {}
    for window in windows:
        charge = _value(result, f"charge_{window['key']}")
        caps.setdefault(window["pin"], {})[window["edge"]] = abs(charge) / vdd / PF
    for pin, values in caps.items():
        if min(values.values()) <= 0:
            raise CharacterisationError(f"capacitance of {pin} is not positive; see {result.run_dir}")
    return caps


@dataclass
class CellTables:
    cell: celldefs.Cell
    corner: Corner
    area: float
    capacitance: dict[str, dict[str, float]]
    arcs: list[ArcTables]
    decks: int
    simulated: int
    points: int
    max_capacitance: dict[str, float] = field(default_factory=dict)     # pF by output pin, the shipped file's
    constraints: list = field(default_factory=list)                     # constraints.ConstraintTables


@dataclass
class Plan:
    cell: celldefs.Cell
    indexes: dict
    arc_jobs: list[ArcJob]
    cap: sim.Deck
    windows: list[dict]

    @property
    def decks(self) -> list[sim.Deck]:
        return [job.deck for job in self.arc_jobs] + [self.cap]


def plan(kit: kitmod.Kit, corner: Corner, cell: celldefs.Cell, netlist: Path) -> Plan:
    indexes = {arc: arc_index(kit, corner, cell, arc) for arc in cell.arcs}
    arc_jobs = []
    for arc in cell.arcs:
        for index, state in enumerate(celldefs.toggling_states(cell, arc)):
            arc_jobs.append(arc_deck(kit, corner, cell, arc, state, netlist, *indexes[arc], index))
    cap, windows = cap_deck(kit, corner, cell, netlist)
    return Plan(cell, indexes, arc_jobs, cap, windows)


def cell_tables(kit: kitmod.Kit, corner: Corner, plan: Plan, results: list[sim.Result]) -> CellTables:
    cell = plan.cell

    # slowest toggling state per entry
    arcs = []
    for arc in cell.arcs:
        merged: dict[str, np.ndarray] = {}
        states: dict[str, list[str]] = {"rise": [], "fall": []}
        slews, loads = plan.indexes[arc]
        for job, result in zip(plan.arc_jobs, results):
            if job.arc != arc:
                continue
            delay, transition = arc_tables(job, result, corner.vdd, slews, loads)
            edge = job.state.output_edge
            for name, table in ((f"cell_{edge}", delay), (f"{edge}_transition", transition)):
                merged[name] = table if name not in merged else slowest([merged[name], table])
            states[edge].append(job.state.when or "-")
        missing = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} - set(merged)
        if missing and arc.timing_sense == "non_unate":
            raise CharacterisationError(f"{cell.name} {arc.related} to {arc.output}: no state gives {sorted(missing)}")
        arcs.append(ArcTables(arc=arc, slews=tuple(slews), loads=tuple(loads), tables=merged, states=states))
    check_index(kit, corner, cell, arcs)

    return CellTables(
        cell=cell, corner=corner, area=kitmod.cell_area(kit, cell.name),
        capacitance=capacitances(results[-1], plan.windows, corner.vdd), arcs=arcs,
        decks=len(results), simulated=sum(result.simulated for result in results),
        points=sum(len(job.keys) for job in plan.arc_jobs),
        max_capacitance={pin: kitmod.pin_max_capacitance(kit.liberty(corner.name), cell.name, pin)
                         for pin in cell.outputs},
    )
