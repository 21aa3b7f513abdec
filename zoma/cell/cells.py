import functools
import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from zoma.errors import ZomaError

DEFAULT_CELLS = Path(__file__).parent.parent / "cells.toml"

POWER_TYPES = ("primary_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")
TIMING_EDGES = {
    "rising_edge": ("rise",),
    "falling_edge": ("fall",),
    "combinational": ("rise", "fall"),
    "clear": ("rise", "fall"),
    "preset": ("rise", "fall"),
}
# an asynchronous arc's type follows the level its output goes to, not the pin's name
ASYNC_EDGES = {"clear": "fall", "preset": "rise"}
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
CLEAR_PRESET_LEVELS = {"L": 0, "H": 1}

STORAGE_KEYS = {
    "ff": ("states", "clocked_on", "next_state"),
    "latch": ("states", "enable", "data_in"),
}
CLEAR_PRESET_KEYS = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
CELL_KEYS = ("inputs", "outputs", "power", "ground", "clock", "functions", "arcs")
CELL_OPTIONAL = ("constraints",)
ARC_KEYS = ("related", "output", "timing_type", "timing_sense")
CONSTRAINT_KEYS = ("pin", "related", "timing_type")

_NAME = re.compile(r"[A-Za-z_]\w*")
_TOKEN = re.compile(r"[A-Za-z_]\w*|\d+|\S")


class CellError(ZomaError, ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    timing_type: str
    timing_sense: str


@dataclass(frozen=True)
class Constraint:
    pin: str
    related: str
    timing_type: str


@dataclass(frozen=True)
class Storage:
    kind: str
    states: tuple[str, str]
    attributes: dict[str, str]


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    power: dict[str, str]
    ground: dict[str, str]
    clock: str | None
    storage: Storage
    functions: dict[str, str]
    arcs: tuple[Arc, ...]
    constraints: tuple[Constraint, ...] = ()

    @property
    def ports(self) -> tuple[str, ...]:
        # the kit orders subckt ports as signal inputs, supplies by name, outputs
        supplies = sorted([*self.power, *self.ground])
        return (*self.inputs, *supplies, *self.outputs)


@dataclass(frozen=True)
class SideState:
    input_edge: str
    output_edge: str
    side: dict[str, int]
    prior: dict[str, int]
    when: str


# boolean expressions

class _Parser:
    def __init__(self, expression: str):
        self.expression = expression
        self.tokens = _TOKEN.findall(expression)
        self.position = 0

    def fail(self, problem: str) -> CellError:
        return CellError(f"expression {self.expression!r} does not parse: {problem}")

    def peek(self) -> str | None:
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self) -> str | None:
        token = self.peek()
        self.position += 1
        return token

    def parse(self) -> tuple:
        if not self.tokens:
            raise self.fail("it is empty")
        tree = self.disjunction()
        if self.peek() is not None:
            raise self.fail(f"unexpected {self.peek()!r}")
        return tree

    # as in the Liberty reference, ^ binds tighter than & and & tighter than |; operands side by side are ANDed
    def disjunction(self) -> tuple:
        tree = self.conjunction()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self) -> tuple:
        tree = self.exclusion()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif not _starts_operand(token):
                return tree
            tree = ("and", tree, self.exclusion())

    def exclusion(self) -> tuple:
        tree = self.inversion()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self) -> tuple:
        if self.peek() == "!":
            self.take()
            return ("not", self.inversion())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self) -> tuple:
        token = self.take()
        if token is None:
            raise self.fail("it ends early")
        if token == "(":
            tree = self.disjunction()
            if self.take() != ")":
                raise self.fail("a parenthesis is not closed")
            return tree
        if token in ("0", "1"):
            return ("constant", int(token))
        if _NAME.fullmatch(token):
            return ("pin", token)
        raise self.fail(f"unexpected {token!r}")


def _starts_operand(token: str | None) -> bool:
    return token is not None and (token in ("(", "!", "0", "1") or bool(_NAME.fullmatch(token)))


@functools.lru_cache(maxsize=None)
def _parse(expression: str) -> tuple:
    return _Parser(expression).parse()


def _names(tree: tuple) -> set[str]:
    match tree:
        case ("pin", name):
            return {name}
        case ("constant", _):
            return set()
        case (_, *operands):
            return set().union(*(_names(operand) for operand in operands))


def _value(tree: tuple, values: dict[str, int], expression: str) -> int:
    match tree:
        case ("pin", name):
            if name not in values:
                raise CellError(f"expression {expression!r} names {name!r}, which has no value")
            if values[name] not in (0, 1):
                raise CellError(f"{name} = {values[name]!r} is not a logic level")
            return values[name]
        case ("constant", level):
            return level
        case ("not", operand):
            return 1 - _value(operand, values, expression)
        case ("and", left, right):
            return _value(left, values, expression) & _value(right, values, expression)
        case ("or", left, right):
            return _value(left, values, expression) | _value(right, values, expression)
        case ("xor", left, right):
            return _value(left, values, expression) ^ _value(right, values, expression)


def evaluate(expression: str, values: dict[str, int]) -> int:
    return _value(_parse(expression), values, expression)


# cell description file

def _problem(cell: str, key: str, problem: str) -> CellError:
    return CellError(f"{cell}: {key}: {problem}")


def _check_keys(cell: str, where: str, table, required, optional=()) -> None:
    if not isinstance(table, dict):
        raise _problem(cell, where, "must be a table")
    for key in table:
        if key not in required and key not in optional:
            raise _problem(cell, f"{where}.{key}" if where else key, "unknown key")
    for key in required:
        if key not in table:
            raise _problem(cell, f"{where}.{key}" if where else key, "missing")


def _text(cell: str, key: str, value) -> str:
    if not isinstance(value, str) or not value.strip():
        raise _problem(cell, key, f"must be a non-empty string, not {value!r}")
    return value


def _pin_names(cell: str, key: str, value) -> tuple[str, ...]:
    if not isinstance(value, list) or not value:
        raise _problem(cell, key, "must be a non-empty list of pin names")
    for name in value:
        if not isinstance(name, str) or not _NAME.fullmatch(name):
            raise _problem(cell, key, f"{name!r} is not a pin name")
    if len(set(value)) != len(value):
        raise _problem(cell, key, "lists a pin twice")
    return tuple(value)


def _supplies(cell: str, key: str, value, types: tuple[str, str]) -> dict[str, str]:
    if not isinstance(value, dict):
        raise _problem(cell, key, "must be a table of pin = pg_type")
    for name, pg_type in value.items():
        if not _NAME.fullmatch(name):
            raise _problem(cell, key, f"{name!r} is not a pin name")
        if pg_type not in types:
            raise _problem(cell, f"{key}.{name}", f"pg_type {pg_type!r} is not one of {', '.join(types)}")
    if list(value.values()).count(types[0]) != 1:
        raise _problem(cell, key, f"needs exactly one {types[0]} pin")
    return dict(value)


def _expression(cell: str, key: str, value, known: tuple[str, ...]) -> str:
    expression = _text(cell, key, value)
    try:
        tree = _parse(expression)
    except CellError as error:
        raise _problem(cell, key, str(error)) from None
    unknown = sorted(_names(tree) - set(known))
    if unknown:
        raise _problem(cell, key, f"names {', '.join(unknown)}, which the cell lacks")
    return expression


def _storage(cell: str, kind: str, table, inputs: tuple[str, ...], pins: list[str]) -> Storage:
    _check_keys(cell, kind, table, STORAGE_KEYS[kind], CLEAR_PRESET_KEYS)

    states = _pin_names(cell, f"{kind}.states", table["states"])
    if len(states) != 2:
        raise _problem(cell, f"{kind}.states", "must name the state and its complement")
    clashes = sorted(set(states) & set(pins))
    if clashes:
        raise _problem(cell, f"{kind}.states", f"{', '.join(clashes)} is also a pin")

    # the trigger and the asynchronous controls see pins only; the data may also see the state
    attributes = {}
    for key, value in table.items():
        if key == "states":
            continue
        if key in ("next_state", "data_in"):
            attributes[key] = _expression(cell, f"{kind}.{key}", value, inputs + states)
        elif key in ("clear_preset_var1", "clear_preset_var2"):
            if value not in CLEAR_PRESET_LEVELS:
                raise _problem(cell, f"{kind}.{key}", f"{value!r} is not modelled; use L or H")
            attributes[key] = value
        else:
            attributes[key] = _expression(cell, f"{kind}.{key}", value, inputs)

    # both controls at once must say what the state becomes
    both = "clear" in attributes and "preset" in attributes
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if both and key not in attributes:
            raise _problem(cell, f"{kind}.{key}", "missing, though clear and preset are both given")
        if not both and key in attributes:
            raise _problem(cell, f"{kind}.{key}", "needs both clear and preset")

    return Storage(kind, (states[0], states[1]), attributes)


def _arcs(cell: str, value, inputs: tuple[str, ...], outputs: tuple[str, ...]) -> tuple[Arc, ...]:
    if not isinstance(value, list) or not value:
        raise _problem(cell, "arcs", "must be a non-empty list of arc tables")

    arcs = []
    for index, table in enumerate(value):
        where = f"arcs[{index}]"
        _check_keys(cell, where, table, ARC_KEYS)
        arc = Arc(**{key: _text(cell, f"{where}.{key}", table[key]) for key in ARC_KEYS})

        if arc.related not in inputs:
            raise _problem(cell, f"{where}.related", f"{arc.related!r} is not an input")
        if arc.output not in outputs:
            raise _problem(cell, f"{where}.output", f"{arc.output!r} is not an output")
        if arc.timing_type not in TIMING_EDGES:
            raise _problem(cell, f"{where}.timing_type", f"{arc.timing_type!r} is not one of {', '.join(TIMING_EDGES)}")
        if arc.timing_sense not in TIMING_SENSES:
            raise _problem(cell, f"{where}.timing_sense", f"{arc.timing_sense!r} is not one of {', '.join(TIMING_SENSES)}")
        if arc.timing_type in ("rising_edge", "falling_edge") and arc.timing_sense != "non_unate":
            raise _problem(cell, f"{where}.timing_sense", f"a {arc.timing_type} arc is non_unate")
        if arc.timing_type in ASYNC_EDGES and arc.timing_sense == "non_unate":
            raise _problem(cell, f"{where}.timing_sense", f"a {arc.timing_type} arc is unate")
        if arc in arcs:
            raise _problem(cell, where, "repeats an earlier arc")
        arcs.append(arc)

    return tuple(arcs)


def _constraints(cell: str, value, inputs: tuple[str, ...], storage: Storage, clock: str) -> tuple[Constraint, ...]:
    if not isinstance(value, list):
        raise _problem(cell, "constraints", "must be a list of constraint tables")
    controls = set().union(*(_names(_parse(storage.attributes[key])) for key in ("clear", "preset")
                             if key in storage.attributes))
    found = []
    for index, table in enumerate(value):
        where = f"constraints[{index}]"
        _check_keys(cell, where, table, CONSTRAINT_KEYS)
        constraint = Constraint(**{key: _text(cell, f"{where}.{key}", table[key]) for key in CONSTRAINT_KEYS})
        kind = constraint.timing_type
        if kind not in CONSTRAINT_TYPES:
            raise _problem(cell, f"{where}.timing_type", f"{kind!r} is not one of {', '.join(CONSTRAINT_TYPES)}")
        for key in ("pin", "related"):
            if getattr(constraint, key) not in inputs:
                raise _problem(cell, f"{where}.{key}", f"{getattr(constraint, key)!r} is not an input")
        if storage.kind != "ff":
            raise _problem(cell, where, "constraints of a latch are not built")

        # pulse width of a pin against itself, the others against the clock
        if kind == "min_pulse_width":
            if constraint.related != constraint.pin:
                raise _problem(cell, f"{where}.related", "a pulse width is related to its own pin")
            if constraint.pin != clock and constraint.pin not in controls:
                raise _problem(cell, f"{where}.pin", f"{constraint.pin} is neither the clock nor a clear or preset")
        else:
            if constraint.related != clock or constraint.pin == clock:
                raise _problem(cell, f"{where}.related", f"a {kind} check relates a data pin to the clock {clock}")
            asynchronous = kind.startswith(("recovery", "removal"))
            if asynchronous != (constraint.pin in controls):
                raise _problem(cell, f"{where}.pin", f"{kind} of {constraint.pin}, which "
                               f"{'is not' if asynchronous else 'is'} a clear or preset pin")
        if constraint in found:
            raise _problem(cell, where, "repeats an earlier constraint")
        found.append(constraint)
    return tuple(found)


def _cell(name: str, table) -> Cell:
    if not isinstance(table, dict):
        raise CellError(f"{name}: must be a table")
    kinds = [kind for kind in STORAGE_KEYS if kind in table]
    if len(kinds) != 1:
        raise CellError(f"{name}: needs exactly one storage group, ff or latch")
    kind = kinds[0]
    _check_keys(name, "", table, CELL_KEYS + (kind,), CELL_OPTIONAL)

    # pins
    inputs = _pin_names(name, "inputs", table["inputs"])
    outputs = _pin_names(name, "outputs", table["outputs"])
    power = _supplies(name, "power", table["power"], POWER_TYPES)
    ground = _supplies(name, "ground", table["ground"], GROUND_TYPES)
    pins = [*inputs, *outputs, *power, *ground]
    repeated = sorted({pin for pin in pins if pins.count(pin) > 1})
    if repeated:
        raise _problem(name, "pins", f"{', '.join(repeated)} is listed under more than one pin kind")

    # storage and clock
    storage = _storage(name, kind, table[kind], inputs, pins)
    clock = _text(name, "clock", table["clock"])
    trigger = "clocked_on" if kind == "ff" else "enable"
    if clock not in inputs:
        raise _problem(name, "clock", f"{clock!r} is not an input")
    if clock not in _names(_parse(storage.attributes[trigger])):
        raise _problem(name, "clock", f"{clock!r} does not appear in {kind}.{trigger}")

    # outputs
    _check_keys(name, "functions", table["functions"], outputs)
    functions = {
        output: _expression(name, f"functions.{output}", table["functions"][output], inputs + storage.states)
        for output in outputs
    }

    arcs = _arcs(name, table["arcs"], inputs, outputs)
    constraints = _constraints(name, table.get("constraints", []), inputs, storage, clock)
    return Cell(name, inputs, outputs, power, ground, clock, storage, functions, arcs, constraints)


def load_cells(path: Path | None = None) -> dict[str, Cell]:
    path = Path(path) if path is not None else DEFAULT_CELLS
    try:
        with path.open("rb") as file:
            tables = tomllib.load(file)
    except FileNotFoundError:
        raise CellError(f"{path}: no such cell description file") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: not valid TOML: {error}") from None

    if not tables:
        raise CellError(f"{path}: describes no cells")
    cells = {}
    for name, table in tables.items():
        try:
            cells[name] = _cell(name, table)
        except CellError as error:
            raise CellError(f"{path}: {error}") from None
    return cells


# toggling side states

def _state(storage: Storage, level: int) -> dict[str, int]:
    return {storage.states[0]: level, storage.states[1]: 1 - level}


def _forced(storage: Storage, inputs: dict[str, int]) -> dict[str, int] | None:
    attributes = storage.attributes
    clear = "clear" in attributes and evaluate(attributes["clear"], inputs)
    preset = "preset" in attributes and evaluate(attributes["preset"], inputs)
    if clear and preset:
        return {
            storage.states[0]: CLEAR_PRESET_LEVELS[attributes["clear_preset_var1"]],
            storage.states[1]: CLEAR_PRESET_LEVELS[attributes["clear_preset_var2"]],
        }
    if clear:
        return _state(storage, 0)
    if preset:
        return _state(storage, 1)
    return None


def _held_states(storage: Storage, inputs: dict[str, int]) -> list[dict[str, int]]:
    forced = _forced(storage, inputs)
    if forced is not None:
        return [forced]
    candidates = [_state(storage, 0), _state(storage, 1)]
    if storage.kind == "latch" and evaluate(storage.attributes["enable"], inputs):
        data_in = storage.attributes["data_in"]
        return [state for state in candidates if evaluate(data_in, inputs | state) == state[storage.states[0]]]
    return candidates


def _updated(storage: Storage, before: dict[str, int], after: dict[str, int], prior: dict[str, int]) -> dict[str, int]:
    forced = _forced(storage, after)
    if forced is not None:
        return forced
    attributes = storage.attributes
    if storage.kind == "ff":
        clocked_on = attributes["clocked_on"]
        if not evaluate(clocked_on, before) and evaluate(clocked_on, after):
            return _state(storage, evaluate(attributes["next_state"], before | prior))
        return prior
    if evaluate(attributes["enable"], after):
        return _state(storage, evaluate(attributes["data_in"], after | prior))
    return prior


def _clock_active(storage: Storage, side: dict[str, int]) -> bool:
    """True if the clock or enable is at its active level; an asynchronous arc is measured with it held low."""
    trigger = storage.attributes["clocked_on" if storage.kind == "ff" else "enable"]
    pins = _names(_parse(trigger))
    if not pins <= set(side):
        return False
    return bool(evaluate(trigger, side))


def toggling_states(cell: Cell, arc: Arc) -> list[SideState]:
    storage = cell.storage
    function = cell.functions[arc.output]
    sides = [pin for pin in cell.inputs if pin != arc.related]

    # a prior state counts only if the cell can hold it with the levels before the edge
    found = []
    for levels in itertools.product((0, 1), repeat=len(sides)):
        side = dict(zip(sides, levels))
        if arc.timing_type in ASYNC_EDGES and _clock_active(storage, side):
            continue
        when = "&".join(pin if level else f"!{pin}" for pin, level in side.items())
        for input_edge in TIMING_EDGES[arc.timing_type]:
            before = side | {arc.related: int(input_edge == "fall")}
            after = side | {arc.related: int(input_edge == "rise")}
            for prior in _held_states(storage, before):
                old = evaluate(function, before | prior)
                new = evaluate(function, after | _updated(storage, before, after, prior))
                if old != new:
                    output_edge = "rise" if new else "fall"
                    found.append(SideState(input_edge, output_edge, dict(side), prior, when))

    name = f"{cell.name}: {arc.related} to {arc.output}"
    if not found:
        raise CellError(f"{name}: no side-input state makes the output toggle")
    if arc.timing_type in ASYNC_EDGES:
        for state in found:
            if state.output_edge != ASYNC_EDGES[arc.timing_type]:
                raise CellError(f"{name}: with {state.when!r} the output goes {state.output_edge}, which is not a "
                                f"{arc.timing_type} arc")
    if arc.timing_sense != "non_unate":
        for state in found:
            if (state.input_edge == state.output_edge) != (arc.timing_sense == "positive_unate"):
                raise CellError(
                    f"{name}: with {state.when!r} an input {state.input_edge} gives an output {state.output_edge},"
                    f" against the arc's {arc.timing_sense} sense"
                )

    return sorted(
        found,
        key=lambda state: (
            state.output_edge != "rise",
            tuple(state.side.values()),
            state.input_edge != "rise",
            tuple(state.prior.values()),
        ),
    )
