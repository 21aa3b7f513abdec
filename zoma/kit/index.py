import re
from functools import lru_cache
from pathlib import Path

from zoma.kit.errors import KitError
from zoma.kit.header import _Group, _numbers, _parse_library, _strip_comments, _unquote
from zoma.kit.library import _stamp

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_CELL = re.compile(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{')


@lru_cache(maxsize=4)
def _cell_blocks(path: Path, stamp: tuple[int, int]) -> dict[str, tuple[int, str]]:
    """Text of every cell group, comments removed, with the line where it starts."""
    blocks: dict[str, tuple[int, str]] = {}
    name, start, depth, lines = None, 0, 0, []
    in_comment = False
    with path.open(encoding="utf-8") as stream:
        for number, raw in enumerate(stream, 1):
            line, in_comment = _strip_comments(raw, in_comment)
            if name is None:
                match = _CELL.match(line)
                if not match:
                    continue
                name, start, depth, lines = match.group(1), number, 0, []
            lines.append(line)
            depth += line.count("{") - line.count("}")
            if depth <= 0:
                if name in blocks:
                    raise KitError(f"{path}:{number}: cell {name} is described twice")
                blocks[name] = (start, re.sub(r"\\[ \t]*\n", "\n", "".join(lines)))
                name = None
    if name is not None:
        raise KitError(f"{path}:{start}: cell {name} is not closed")
    return blocks


def _cell_group(path: Path, cell: str) -> _Group:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"liberty file not found: {path}")
    blocks = _cell_blocks(path, _stamp(path))
    if cell not in blocks:
        raise KitError(f"{path}: no cell {cell}")
    start, text = blocks[cell]

    # wrapped so that the header's parser reads it, lines counted from the cell
    library = _parse_library("library (cell) {" + "\n" * (start - 1) + text + "}", path)
    return library.groups_named("cell")[0]


def _axis(table: _Group, name: str, path: Path, where: str) -> tuple[float, ...]:
    entries = table.complex_named(name)
    if len(entries) != 1:
        raise KitError(f"{path}:{table.line}: {where} needs one {name}, found {len(entries)}")
    args, line = entries[0]
    values = tuple(_numbers(args, f"{where} {name}", path, line))
    if len(values) < 2 or values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise KitError(f"{path}:{line}: {where} {name} must hold at least two positive values that ascend")
    return values


def _timings(path: Path, cell: str, pin: str, related: str, timing_type: str | None = None) -> list[_Group]:
    """The timing groups of a pin that name the related pin, and the timing type where one is given."""
    group = _cell_group(path, cell)
    pins = [found for found in group.groups_named("pin") if found.args == [pin]]
    if len(pins) != 1:
        raise KitError(f"{path}: {cell} has {len(pins)} pins named {pin}")
    return [timing for timing in pins[0].groups_named("timing")
            if _unquote(timing.simple.get("related_pin", ("", 0))[0]) == related
            and (timing_type is None or _unquote(timing.simple.get("timing_type", ("", 0))[0]) == timing_type)]


def timing_count(path: Path, cell: str, pin: str, related: str) -> int:
    """How many timing groups of a pin name the related pin."""
    return len(_timings(Path(path), cell, pin, related))


def arc_index(path: Path, cell: str, related: str, output: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Slew and load axes of a delay arc's tables in a shipped Liberty file; the values are never read."""
    path = Path(path)
    timings = _timings(path, cell, output, related)
    if len(timings) != 1:
        raise KitError(f"{path}: {cell} pin {output} has {len(timings)} timing groups related to {related}")

    found = {}
    for name in DELAY_TABLES:
        for table in timings[0].groups_named(name):
            where = f"{cell} {related} to {output} {name}"
            found[name] = (_axis(table, "index_1", path, where), _axis(table, "index_2", path, where))
    if not found:
        raise KitError(f"{path}: {cell} {related} to {output} has no delay table")
    axes = set(found.values())
    if len(axes) != 1:
        raise KitError(f"{path}: {cell} {related} to {output} tables differ in their index: {sorted(found)}")
    return axes.pop()


def pin_max_capacitance(path: Path, cell: str, pin: str) -> float:
    """An output pin's max_capacitance in a shipped Liberty file, pF."""
    path = Path(path)
    group = _cell_group(path, cell)
    pins = [found for found in group.groups_named("pin") if found.args == [pin]]
    if len(pins) != 1:
        raise KitError(f"{path}: {cell} has {len(pins)} pins named {pin}")
    if "max_capacitance" not in pins[0].simple:
        raise KitError(f"{path}: {cell} pin {pin} has no max_capacitance")
    value, line = pins[0].simple["max_capacitance"]
    try:
        return float(_unquote(value))
    except ValueError:
        raise KitError(f"{path}:{line}: {cell} pin {pin} max_capacitance {value!r} is not a number") from None


CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def constraint_index(path: Path, cell: str, pin: str, related: str,
                     timing_type: str) -> dict[str, tuple[tuple[float, ...], ...]]:
    """Axes of a constraint's tables in a shipped Liberty file by table name: index_1 (related pin transition)
    and, where the table has one, index_2 (constrained pin transition); the values are never read."""
    path = Path(path)
    where = f"{cell} {timing_type} of {pin} to {related}"
    timings = _timings(path, cell, pin, related, timing_type)
    if len(timings) != 1:
        raise KitError(f"{path}: {where}: {len(timings)} timing groups, expected one")

    found = {}
    for name in CONSTRAINT_TABLES:
        for table in timings[0].groups_named(name):
            if name in found:
                raise KitError(f"{path}:{table.line}: {where} has two {name} tables")
            axes = [_axis(table, "index_1", path, f"{where} {name}")]
            if table.complex_named("index_2"):
                axes.append(_axis(table, "index_2", path, f"{where} {name}"))
            found[name] = tuple(axes)
    if not found:
        raise KitError(f"{path}: {where} has no constraint table")
    return found
