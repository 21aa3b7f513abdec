"""Setup, hold, recovery, removal and minimum pulse width, each table found by bisection inside one deck."""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import liberty, nldm

NS = 1e-9
PS = 1e-12

# verdicts: capture the new value in time, keep the old one, or switch at all
CAPTURE, KEEP, SWITCH = "capture", "keep", "switch"
PUSH_OUT = 1.10             # a capture's clock-to-Q delay over that at a long offset
MOVED = 0.10                # share of VDD an output may stray from its rail

# bracket, ns: plus and minus (BRACKET plus the slower full ramp), doubled at most DOUBLINGS times
BRACKET = 1.0
DOUBLINGS = 4
RESOLUTION = 0.5 * PS       # halved until the bracket is narrower
RERUN = 1.0 * PS            # the second simulation's step either side of the written value

# stimulus, ns: both edges start after BASE, the output is watched from WATCH and settles within TAIL
BASE = 3.0
WATCH = 2.5
TAIL = 2.0

# a 10 ps step moved none of the 63 points of dfrtp_2's nine tables at tt (one starting state each) by more than
# 2.2 ps from a 2 ps step, at 305 CPU-s against 1,036
STEP = "10p"

TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}


class ConstraintError(nldm.CharacterisationError):
    pass


@dataclass(frozen=True)
class Setting:
    """One starting state of a constraint table: the constrained pin's edge and the levels around it."""
    constraint: celldefs.Constraint
    edge: str                   # constrained pin's edge; for a pulse, its leading edge
    related_edge: str
    start: dict[str, int]       # every input before the two edges
    stored: int                 # the stored value before them
    old: int                    # output level that the old input gives
    new: int                    # and the new one
    output: str
    verdict: str
    sign: int                   # 1: the constrained edge comes first

    @property
    def table(self) -> str:
        return TABLES[self.edge]

    @property
    def target(self) -> int:
        """The level a pass settles at: the new input's for setup, recovery and pulse width, the old one's for
        hold and removal."""
        return self.new if self.sign == 1 else self.old

    @property
    def label(self) -> str:
        c = self.constraint
        side = " ".join(f"{pin}={level}" for pin, level in sorted(self.start.items()))
        return f"{c.timing_type} of {c.pin} {self.edge} to {c.related} {self.related_edge}, {side}, stored {self.stored}"


def _kind(timing_type: str) -> tuple[str, int]:
    if timing_type == "min_pulse_width":
        return SWITCH, 1
    if timing_type.startswith(("setup", "recovery")):
        return CAPTURE, 1
    return KEEP, -1


def _state(cell: celldefs.Cell, level: int) -> dict[str, int]:
    states = cell.storage.states
    return {states[0]: level, states[1]: 1 - level}


def _forced(cell: celldefs.Cell, levels: dict[str, int]) -> int | None:
    forced = celldefs._forced(cell.storage, levels)
    return None if forced is None else forced[cell.storage.states[0]]


def _output(cell: celldefs.Cell) -> str:
    """The first output that shows the stored value."""
    for pin in cell.outputs:
        values = [celldefs.evaluate(cell.functions[pin], {**dict.fromkeys(cell.inputs, 0), **_state(cell, level)})
                  for level in (0, 1)]
        if values[0] != values[1]:
            return pin
    raise ConstraintError(f"{cell.name}: no output shows the stored value")


def _shown(cell: celldefs.Cell, output: str, stored: int, levels: dict[str, int]) -> int:
    return celldefs.evaluate(cell.functions[output], {**levels, **_state(cell, stored)})


def _clock_levels(cell: celldefs.Cell, edge: str) -> tuple[dict[str, int], dict[str, int]]:
    """Clock levels before and after its edge."""
    clock = cell.clock
    before = int(edge == "fall")
    return {clock: before}, {clock: 1 - before}


def _captured(cell: celldefs.Cell, levels: dict[str, int], stored: int, clock_edge: str) -> int | None:
    """Stored value after the clock edge with these other inputs, or None if the state cannot be held before it."""
    storage = cell.storage
    before, after = _clock_levels(cell, clock_edge)
    before, after = {**levels, **before}, {**levels, **after}
    if _state(cell, stored) not in celldefs._held_states(storage, before):
        return None
    return celldefs._updated(storage, before, after, _state(cell, stored))[storage.states[0]]


def _active_edge(cell: celldefs.Cell) -> str:
    """The clock edge on which the flip-flop stores."""
    trigger = cell.storage.attributes["clocked_on"]
    rest = {pin: 0 for pin in cell.inputs}
    return "rise" if celldefs.evaluate(trigger, {**rest, cell.clock: 1}) else "fall"


def _sides(cell: celldefs.Cell, fixed: tuple[str, ...]):
    others = [pin for pin in cell.inputs if pin not in fixed]
    for values in itertools.product((0, 1), repeat=len(others)):
        yield dict(zip(others, values))


def _timed_settings(cell: celldefs.Cell, constraint: celldefs.Constraint, edge: str, output: str) -> list[Setting]:
    """Setup, hold, recovery or removal: every state in which the old and the new input store different values.

    A setup or recovery starts from the old input's value and must take the new one; a hold or removal is run from
    both values, kept when it starts from the old one and taken against the new input when it starts from the new one.
    """
    verdict, sign = _kind(constraint.timing_type)
    related_edge = "rise" if constraint.timing_type.endswith("_rising") else "fall"
    if related_edge != _active_edge(cell):
        raise ConstraintError(f"{cell.name}: {constraint.timing_type} is not on the clock's storing edge")
    pin = constraint.pin
    old_level, new_level = int(edge == "fall"), int(edge == "rise")
    asynchronous = constraint.timing_type.startswith(("recovery", "removal"))
    found = []
    for side in _sides(cell, (pin, cell.clock)):
        old, new = {**side, pin: old_level}, {**side, pin: new_level}
        if asynchronous:
            # the edge must release a clear or preset, not assert one
            if _forced(cell, {**old, cell.clock: 0}) is None or _forced(cell, {**new, cell.clock: 0}) is not None:
                continue
        for stored in (0, 1):
            kept = _captured(cell, old, stored, related_edge)
            taken = _captured(cell, new, stored, related_edge)
            if kept is None or taken is None or kept == taken:
                continue
            start = {**old, **_clock_levels(cell, related_edge)[0]}
            shown_old, shown_new = _shown(cell, output, kept, start), _shown(cell, output, taken, start)
            shown_stored = _shown(cell, output, stored, start)
            if shown_old == shown_new:
                continue
            if sign == 1 and shown_stored == shown_new:
                continue
            kind = verdict if shown_stored == shown_old else CAPTURE
            found.append(Setting(constraint, edge, related_edge, start, stored, shown_old, shown_new, output, kind,
                                 sign))
    return found


def _pulse_settings(cell: celldefs.Cell, constraint: celldefs.Constraint, edge: str, output: str) -> list[Setting]:
    """Every state in which a pulse with leading edge edge changes the output: on the clock it stores a new value,
    on a clear or preset it forces one."""
    pin = constraint.pin
    rest, pulse = int(edge == "fall"), int(edge == "rise")
    active = _active_edge(cell)
    found = []
    for side in _sides(cell, (pin,)):
        for stored in (0, 1):
            start = {**side, pin: rest}
            if _forced(cell, start) is not None:
                continue
            if _state(cell, stored) not in celldefs._held_states(cell.storage, start):
                continue
            if pin == cell.clock:
                # the storing edge leads a high pulse and ends a low one
                taken = _captured(cell, side, stored, active)
            else:
                taken = _forced(cell, {**side, pin: pulse})
                # after the pulse the inputs must hold what it forced
                if taken is not None and _state(cell, taken) not in celldefs._held_states(cell.storage, start):
                    continue
            if taken is None or taken == stored:
                continue
            shown_old, shown_new = _shown(cell, output, stored, start), _shown(cell, output, taken, start)
            if shown_old == shown_new:
                continue
            found.append(Setting(constraint, edge, edge, start, stored, shown_old, shown_new, output, SWITCH, 1))
    return found


def settings(cell: celldefs.Cell, constraint: celldefs.Constraint) -> dict[str, list[Setting]]:
    """The tables of a constraint by the constrained edges that the cell's functions give a state for, each with
    every such starting state."""
    output = _output(cell)
    found = {}
    for edge in ("rise", "fall"):
        if constraint.timing_type == "min_pulse_width":
            if constraint.pin != cell.clock and _forced(cell, {**dict.fromkeys(cell.inputs, 1),
                                                              constraint.pin: int(edge == "rise")}) is None:
                continue
            states = _pulse_settings(cell, constraint, edge, output)
        else:
            states = _timed_settings(cell, constraint, edge, output)
        if states:
            found[TABLES[edge]] = states
    if not found:
        raise ConstraintError(f"{cell.name}: no state makes {constraint.timing_type} of {constraint.pin} to "
                              f"{constraint.related} visible at an output")
    return found


# decks

def _load_waves(cell: celldefs.Cell, setting: Setting, vdd: float) -> nldm.Waves:
    """Store the starting value with a clock edge, then set every input to its starting level; where the starting
    levels force the stored value, they stand from the operating point on."""
    forced = _forced(cell, setting.start)
    if forced is not None:
        if forced != setting.stored:
            raise ConstraintError(f"{cell.name}: {setting.label}: the starting levels force {forced}")
        return nldm.Waves(dict(setting.start), vdd)
    state = celldefs.SideState("rise", "rise", dict(setting.start), _state(cell, setting.stored), "")
    waves = nldm.Waves(nldm._load_vector(cell, state), vdd)
    clock = cell.clock
    active = _active_edge(cell)
    waves.move(clock, int(active == "rise"), nldm.LOAD_EDGE)
    if setting.start[clock] != int(active == "rise"):
        waves.move(clock, setting.start[clock], nldm.LOAD_RELEASE)
    for pin, level in setting.start.items():
        if pin != clock:
            waves.move(pin, level, nldm.SIDE_MOVE)
    if waves.level != setting.start:
        raise ConstraintError(f"{cell.name}: {setting.label}: the inputs do not reach their starting levels")
    return waves


def _centred(waves: nldm.Waves, pin: str, time: str, ramp: str) -> None:
    level = 1 - waves.level[pin]
    waves.points[pin].append((f"'{time}-{ramp}/2'", waves._volts(waves.level[pin])))
    waves.points[pin].append((f"'{time}+{ramp}/2'", waves._volts(level)))
    waves.level[pin] = level


def constraint_waves(cell: celldefs.Cell, setting: Setting, vdd: float) -> nldm.Waves:
    waves = _load_waves(cell, setting, vdd)
    c = setting.constraint
    if c.timing_type == "min_pulse_width":
        _centred(waves, c.pin, "tcon", "cramp")
        _centred(waves, c.pin, "trel", "rramp")
    else:
        _centred(waves, c.pin, "tcon", "cramp")
        _centred(waves, c.related, "trel", "rramp")
    return waves


@dataclass
class ConstraintJob:
    setting: Setting
    deck: sim.Deck
    points: dict[tuple[int, ...], dict]
    mode: str


def _time(value: float) -> str:
    return f"{value:.6g}n"


def _point(key: str, related_slew: float, constrained_slew: float, per_slew: float, window: float,
           pulse: bool) -> dict:
    rramp, cramp = related_slew * per_slew, constrained_slew * per_slew
    slower = max(rramp, cramp)
    base = BASE * window + slower / 2
    return {
        "key": key, "related_slew": f"{related_slew:g}", "constrained_slew": f"{constrained_slew:g}",
        "rramp": _time(rramp), "cramp": _time(cramp),
        "base": _time(base), "watch": _time(WATCH * window), "tail": _time(TAIL * window + slower),
        "half": _time(BRACKET + slower),
        # a pulse is no shorter than one full ramp of its pin, so its bracket starts there
        "centre": _time(cramp if pulse else 0.0), "reach": 0 if pulse else 1,
        "ramp": cramp,
    }


def render_deck(corner: nldm.Corner, cell: celldefs.Cell, setting: Setting, points: list[dict], mode: str,
                load: float, models: list[str], dut: list[str]) -> str:
    """The deck text; models and dut are the lines that load the kit and place the cell."""
    header = corner.header
    vdd = corner.vdd
    waves = constraint_waves(cell, setting, vdd)
    threshold = nldm._threshold
    output_edge = "rise" if setting.target else "fall"
    c = setting.constraint
    return sim.render(
        "cell_constraint.sp",
        title=f"{cell.name} {setting.label}, {mode}", models=models, dut=dut,
        temp=f"{corner.temp:g}", vdd=f"{vdd:g}", base=points[0]["base"],
        sources=[{"pin": pin, "pwl": waves.pwl(pin)} for pin in cell.inputs],
        output=setting.output, load=f"{load:g}p", related=c.related, points=points, mode=mode,
        verdict=setting.verdict, sign=setting.sign, step=STEP,
        target=f"{setting.target * vdd:g}", moved=f"{MOVED * vdd:g}", push_out=f"{PUSH_OUT:g}",
        related_edge=setting.related_edge, output_edge=output_edge,
        delay_in=f"{vdd * threshold(header, 'input', setting.related_edge):g}",
        delay_out=f"{vdd * threshold(header, 'output', output_edge):g}",
        final_before=_time(nldm.FINAL_BEFORE_END), doublings=DOUBLINGS, resolution=f"{RESOLUTION / PS:g}p",
        floor=c.timing_type == "min_pulse_width",
    )


def _kit_lines(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, netlist: Path) -> tuple[list[str], list[str]]:
    return ([f'.lib "{kit.model_library}" {corner.section}', f'.include "{netlist.resolve()}"'],
            [f"xdut {nldm._instance_ports(kit, cell)} {cell.name}"])


def _index_points(index: tuple[tuple[float, ...], ...]) -> list[tuple[tuple[int, ...], float, float]]:
    if len(index) == 2:
        return [((i, j), related, constrained) for i, related in enumerate(index[0])
                for j, constrained in enumerate(index[1])]
    return [((i,), slew, slew) for i, slew in enumerate(index[0])]


def _key(place: tuple[int, ...]) -> str:
    return "p" + "_".join(map(str, place))


def bisection_points(corner: nldm.Corner, setting: Setting, index: tuple[tuple[float, ...], ...]) -> dict:
    per_slew = nldm.ramp_per_slew(corner.header)
    pulse = setting.constraint.timing_type == "min_pulse_width"
    return {place: _point(_key(place), related, constrained, per_slew, corner.window, pulse)
            for place, related, constrained in _index_points(index)}


def bisection_deck(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, setting: Setting, netlist: Path,
                   index: tuple[tuple[float, ...], ...], load: float, number: int) -> ConstraintJob:
    points = bisection_points(corner, setting, index)
    text = render_deck(corner, cell, setting, list(points.values()), "bisect", load,
                       *_kit_lines(kit, corner, cell, netlist))
    reads = tuple(kitmod.section_files(kit.model_library, corner.section)) + (netlist.resolve(),)
    c = setting.constraint
    name = f"{cell.name}.{corner.name}.{c.pin}.{c.timing_type}.{setting.edge}.{number}"
    return ConstraintJob(setting, sim.Deck(name=name, text=text, reads=reads), points, "bisect")


# results

@dataclass(frozen=True)
class Found:
    """One point's bisection: the written value is hi, the least offset that passed, in ns."""
    lo: float
    hi: float
    at_lo: int
    at_hi: int
    doubled: int
    runs: int
    reference: float | None     # clock-to-Q delay at a long offset, ns, for a capture
    floor: bool                 # a pulse that passed at one full ramp

    @property
    def value(self) -> float:
        return self.lo if self.floor else self.hi


def _read(result: sim.Result, name: str, deck: str) -> float:
    if name not in result.values:
        raise ConstraintError(f"{deck}: {name} was not printed; see {result.run_dir}")
    return result.values[name]


def _verdict(result: sim.Result, name: str, deck: str) -> int:
    value = _read(result, name, deck)
    if value not in (0.0, 1.0):
        raise ConstraintError(f"{deck}: verdict {name} is {value:g}, not 0 or 1; see {result.run_dir}")
    return int(value)


def found_point(job: ConstraintJob, result: sim.Result, place: tuple[int, ...]) -> Found:
    """A point's bracket, checked: its ends differ as fail then pass, and it is narrower than the resolution."""
    point = job.points[place]
    key = point["key"]
    deck = job.deck.name
    where = (f"{deck}: {job.setting.label}, point {key} (related {point['related_slew']} ns, constrained "
             f"{point['constrained_slew']} ns)")
    lo, hi = _read(result, f"{key}_lo", deck) / NS, _read(result, f"{key}_hi", deck) / NS
    at_lo, at_hi = _verdict(result, f"{key}_at_lo", deck), _verdict(result, f"{key}_at_hi", deck)
    doubled, runs = int(_read(result, f"{key}_doubled", deck)), int(_read(result, f"{key}_runs", deck))
    reference = None
    if job.setting.verdict == CAPTURE:
        reference = _read(result, f"{key}_ref", deck) / NS
        if not reference > 0:
            raise ConstraintError(f"{where}: the output did not take the new value at the long offset")
    pulse = job.setting.constraint.timing_type == "min_pulse_width"
    if pulse and at_lo == 1:
        return Found(lo, hi, at_lo, at_hi, doubled, runs, reference, floor=True)
    if at_lo == at_hi:
        raise ConstraintError(f"{where}: the bracket's ends both {'pass' if at_lo else 'fail'} after {doubled} "
                              f"doublings, from {lo:.4f} to {hi:.4f} ns")
    if at_lo == 1:
        raise ConstraintError(f"{where}: the verdicts run the wrong way, a pass at {lo:.4f} ns and a fail at "
                              f"{hi:.4f} ns")
    if not (hi - lo) * NS < RESOLUTION:
        raise ConstraintError(f"{where}: the bracket is {1e3 * (hi - lo):.3f} ps wide, not under "
                              f"{RESOLUTION / PS:g} ps")
    return Found(lo, hi, at_lo, at_hi, doubled, runs, reference, floor=False)


@dataclass
class ConstraintTables:
    constraint: celldefs.Constraint
    index: tuple[tuple[float, ...], ...]
    load: float                                                     # pF on the watched output
    tables: dict[str, np.ndarray] = field(default_factory=dict)     # rise_constraint, fall_constraint, ns
    found: dict[str, list[dict[tuple[int, ...], Found]]] = field(default_factory=dict)     # by starting state
    settings: dict[str, list[Setting]] = field(default_factory=dict)

    @property
    def runs(self) -> int:
        return sum(point.runs for states in self.found.values() for points in states for point in points.values())

    def worst(self, table: str, place: tuple[int, ...]) -> int:
        """The starting state that sets the written value at a point; the first listed wins a tie."""
        values = [points[place].value for points in self.found[table]]
        return values.index(max(values))


def constraint_tables(constraint: celldefs.Constraint, index, load: float, jobs: list[ConstraintJob],
                      results: list[sim.Result]) -> ConstraintTables:
    """Each table the largest value over its starting states, point by point."""
    tables = ConstraintTables(constraint, index, load)
    shape = tuple(len(axis) for axis in index)
    for job, result in zip(jobs, results):
        found = {place: found_point(job, result, place) for place in job.points}
        name = job.setting.table
        tables.found.setdefault(name, []).append(found)
        tables.settings.setdefault(name, []).append(job.setting)
    for name, states in tables.found.items():
        values = np.full(shape, -np.inf)
        for points in states:
            for place, point in points.items():
                values[place] = max(values[place], point.value)
        if not np.all(np.isfinite(values)):
            raise ConstraintError(f"{constraint.timing_type} of {constraint.pin} {name}: a point has no value")
        tables.tables[name] = values
    return tables


# plan of a cell

@dataclass
class ConstraintPlan:
    cell: celldefs.Cell
    indexes: dict[celldefs.Constraint, dict]
    jobs: list[tuple[celldefs.Constraint, ConstraintJob]]
    load: float

    @property
    def decks(self) -> list[sim.Deck]:
        return [job.deck for _, job in self.jobs]


def constraint_load(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell) -> float:
    """The output load of the constraint decks, pF: the smallest of the clock arc's index."""
    arc = next(arc for arc in cell.arcs if arc.related == cell.clock)
    return float(nldm.arc_index(kit, corner, cell, arc)[1][0])


def plan(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, netlist: Path) -> ConstraintPlan:
    path = kit.liberty(corner.name)
    load = constraint_load(kit, corner, cell) if cell.constraints else 0.0
    indexes, jobs = {}, []
    for constraint in cell.constraints:
        shipped = kitmod.constraint_index(path, cell.name, constraint.pin, constraint.related,
                                          constraint.timing_type)
        found = settings(cell, constraint)
        if sorted(found) != sorted(shipped):
            raise ConstraintError(f"{cell.name} {constraint.timing_type} of {constraint.pin}: the functions give "
                                  f"{', '.join(sorted(found))}, the shipped file at {corner.name} holds "
                                  f"{', '.join(sorted(shipped))}")
        indexes[constraint] = shipped
        for table, states in found.items():
            for number, setting in enumerate(states):
                jobs.append((constraint, bisection_deck(kit, corner, cell, setting, netlist, shipped[table], load,
                                                        number)))
    return ConstraintPlan(cell, indexes, jobs, load)


def plan_tables(plan: ConstraintPlan, results: list[sim.Result]) -> list[ConstraintTables]:
    found = []
    for constraint in plan.cell.constraints:
        pairs = [(job, result) for (owner, job), result in zip(plan.jobs, results) if owner == constraint]
        index = plan.indexes[constraint]
        axes = {tuple(axis) for axis in index.values()}
        if len(axes) != 1:
            raise ConstraintError(f"{plan.cell.name} {constraint.timing_type} of {constraint.pin}: the rise and "
                                  "fall tables have different indexes")
        found.append(constraint_tables(constraint, axes.pop(), plan.load, [job for job, _ in pairs],
                                       [result for _, result in pairs]))
    return found


# second simulation: the written value plus and minus one step

RERUN_PLACE = {2: lambda shape: (0, shape[1] - 1), 1: lambda shape: (0,)}


def rerun_place(index: tuple[tuple[float, ...], ...]) -> tuple[int, ...]:
    """Smallest related slew with the largest constrained one, so a table with its axes exchanged fails too."""
    return RERUN_PLACE[len(index)](tuple(len(axis) for axis in index))


def rerun_point(corner: nldm.Corner, cell: celldefs.Cell, setting: Setting, index: tuple[tuple[float, ...], ...],
                value: float, doubled: int) -> tuple[tuple[int, ...], dict]:
    """The point run again at the written value plus and minus RERUN, ns; a capture's reference at the same long
    offset as in the bisection."""
    per_slew = nldm.ramp_per_slew(corner.header)
    pulse = setting.constraint.timing_type == "min_pulse_width"
    place = rerun_place(index)
    related, constrained = (index[0][place[0]], index[1][place[1]]) if len(index) == 2 else (index[0][place[0]],) * 2
    point = _point(_key(place), related, constrained, per_slew, corner.window, pulse)
    if pulse and value - RERUN / NS < point["ramp"] - 1e-9:
        raise ConstraintError(f"{cell.name} {setting.label}: the written width {value:.4f} ns is one full ramp, "
                              f"which cannot be run {RERUN / PS:g} ps shorter")
    centre = point["ramp"] if pulse else 0.0
    point["long"] = _time(centre + 2 * (BRACKET + max(related, constrained) * per_slew) * 2 ** doubled)
    point["offsets"] = [{"name": "plus", "value": _time(value + RERUN / NS)},
                        {"name": "minus", "value": _time(value - RERUN / NS)}]
    return place, point


def rerun_deck(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, setting: Setting, netlist: Path,
               index: tuple[tuple[float, ...], ...], load: float, value: float, doubled: int) -> ConstraintJob:
    place, point = rerun_point(corner, cell, setting, index, value, doubled)
    text = render_deck(corner, cell, setting, [point], "rerun", load, *_kit_lines(kit, corner, cell, netlist))
    reads = tuple(kitmod.section_files(kit.model_library, corner.section)) + (netlist.resolve(),)
    c = setting.constraint
    name = f"{cell.name}.{corner.name}.{c.pin}.{c.timing_type}.{setting.edge}.rerun"
    return ConstraintJob(setting, sim.Deck(name=name, text=text, reads=reads), {place: point}, "rerun")


@dataclass(frozen=True)
class Rerun:
    constraint: celldefs.Constraint
    table: str
    place: tuple[int, ...]
    value: float                # ns, as read from the written file
    plus: int
    minus: int

    @property
    def passed(self) -> bool:
        return self.plus == 1 and self.minus == 0


def rerun_verdicts(job: ConstraintJob, result: sim.Result, value: float) -> Rerun:
    place, point = next(iter(job.points.items()))
    key = point["key"]
    plus = _verdict(result, f"{key}_plus", job.deck.name)
    minus = _verdict(result, f"{key}_minus", job.deck.name)
    return Rerun(job.setting.constraint, job.setting.table, place, value, plus, minus)


def rerun_jobs(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, tables: list[ConstraintTables], path: Path,
               netlist: Path) -> list[tuple[ConstraintJob, float]]:
    """A rerun deck for every constraint table, at the value read back from the written file."""
    jobs = []
    for found in tables:
        c = found.constraint
        for name, states in found.settings.items():
            written = liberty.read_constraint(path, cell.name, c.pin, c.related, c.timing_type, name)
            if written.index != found.index:
                raise ConstraintError(f"{path}: {c.timing_type} of {c.pin} {name} is written on another index")
            place = rerun_place(written.index)
            value = written.at(place)
            worst = found.worst(name, place)
            job = rerun_deck(kit, corner, cell, states[worst], netlist, written.index, found.load, value,
                             found.found[name][worst][place].doubled)
            jobs.append((job, value))
    return jobs


def rerun(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, tables: list[ConstraintTables], path: Path,
          netlist: Path, jobs: int | None = None, build: Path = Path("build")) -> list[Rerun]:
    planned = rerun_jobs(kit, corner, cell, tables, path, netlist)
    results = sim.run_all([job.deck for job, _ in planned], jobs=jobs, build=build, label="constraint reruns")
    return [rerun_verdicts(job, result, value) for (job, value), result in zip(planned, results)]
