import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zoma.kit.errors import KitError


@dataclass(frozen=True)
class DriverWaveform:
    name: str
    template: str
    slews: np.ndarray
    levels: np.ndarray
    times: np.ndarray


_TIME_SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_CAP_SCALES = {"pf": 1e-12, "ff": 1e-15}


@dataclass(frozen=True)
class Header:
    library: str
    source: Path
    units: dict[str, str]
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    default_operating_conditions: str
    operating_conditions: dict
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    voltage_map: dict[str, float]
    driver_waveform: DriverWaveform
    delay_model: str

    def time_seconds(self) -> float:
        match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", self.units["time_unit"])
        if not match or match.group(2).lower() not in _TIME_SCALES:
            raise KitError(f"{self.source}: cannot read time_unit {self.units['time_unit']!r}")
        return _number(match.group(1), "time_unit", self.source) * _TIME_SCALES[match.group(2).lower()]

    def cap_farads(self) -> float:
        value, unit = self.capacitive_load_unit
        if unit.lower() not in _CAP_SCALES:
            raise KitError(f"{self.source}: cannot read capacitive_load_unit unit {unit!r}")
        return value * _CAP_SCALES[unit.lower()]

    def vdd(self) -> float:
        return self.nom_voltage


UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                   "pulling_resistance_unit")

THRESHOLD_ATTRIBUTES = tuple(f"{kind}_pct_{edge}"
                             for kind in ("input_threshold", "output_threshold",
                                          "slew_lower_threshold", "slew_upper_threshold")
                             for edge in ("rise", "fall"))

NUMBER_ATTRIBUTES = ("slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature")

REQUIRED_SIMPLE = (*UNIT_ATTRIBUTES, *THRESHOLD_ATTRIBUTES, *NUMBER_ATTRIBUTES,
                   "default_operating_conditions", "delay_model")


@dataclass
class _Group:
    kind: str
    args: list[str]
    line: int
    simple: dict[str, tuple[str, int]]
    complex: list[tuple[str, list[str], int]]
    groups: list["_Group"]

    def complex_named(self, name: str) -> list[tuple[list[str], int]]:
        return [(args, line) for kind, args, line in self.complex if kind == name]

    def groups_named(self, kind: str) -> list["_Group"]:
        return [group for group in self.groups if group.kind == kind]


_CELL_GROUP = re.compile(r"\s*cell\s*\(")

_STATEMENT = re.compile(r"""
    (?P<close>\})
  | (?P<name>\w+)\s*(?:
        :\s*(?P<value>[^;{}]*?)\s*;
      | \(\s*(?P<args>(?:"[^"]*"|[^"()])*)\)\s*(?P<end>[;{])?
    )""", re.VERBOSE)

_SPACE = re.compile(r"\s*")


def _strip_comments(line: str, in_comment: bool) -> tuple[str, bool]:
    kept = []
    while line:
        if in_comment:
            end = line.find("*/")
            if end < 0:
                return "".join(kept) + "\n" * line.endswith("\n"), True
            line, in_comment = line[end + 2:], False
        else:
            start = line.find("/*")
            if start < 0:
                kept.append(line)
                break
            kept.append(line[:start])
            line, in_comment = line[start + 2:], True
    return "".join(kept), in_comment


def _header_text(path: Path) -> str:
    lines = []
    in_comment = False
    with path.open(encoding="utf-8") as stream:
        for raw in stream:
            line, in_comment = _strip_comments(raw, in_comment)
            if _CELL_GROUP.match(line):
                break
            lines.append(line)

    # join continued lines
    return re.sub(r"\\[ \t]*\n", "\n", "".join(lines))


def _split_args(text: str) -> list[str]:
    return [part.strip() for part in re.findall(r'"[^"]*"|[^,"]+', text) if part.strip()]


def _unquote(text: str) -> str:
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def _number(text: str, what: str, source: Path, line: int | None = None) -> float:
    try:
        return float(_unquote(text.strip()))
    except ValueError:
        where = f"{source}:{line}" if line else str(source)
        raise KitError(f"{where}: cannot read {what} value {text!r} as a number") from None


def _numbers(args: list[str], what: str, source: Path, line: int) -> list[float]:
    return [_number(item, what, source, line)
            for arg in args for item in _unquote(arg).split(",")]


def _parse_library(text: str, source: Path) -> _Group:
    stack: list[_Group] = []
    library = None
    position = counted = 0
    line = 1
    while True:
        position = _SPACE.match(text, position).end()
        if position == len(text):
            break
        line += text.count("\n", counted, position)
        counted = position

        match = _STATEMENT.match(text, position)
        if not match:
            raise KitError(f"{source}:{line}: cannot parse {text[position:].splitlines()[0]!r}")
        position = match.end()

        # group end
        if match.group("close"):
            if not stack:
                raise KitError(f"{source}:{line}: unmatched '}}'")
            stack.pop()
            continue

        name = match.group("name")

        # simple attribute
        if match.group("value") is not None:
            if not stack:
                raise KitError(f"{source}:{line}: attribute {name} outside the library group")
            if name in stack[-1].simple:
                raise KitError(f"{source}:{line}: attribute {name} given twice")
            stack[-1].simple[name] = (match.group("value"), line)
            continue

        # group start
        args = _split_args(match.group("args"))
        if match.group("end") == "{":
            group = _Group(name, [_unquote(arg) for arg in args], line, {}, [], [])
            if stack:
                stack[-1].groups.append(group)
            elif name == "library" and library is None:
                library = group
            else:
                raise KitError(f"{source}:{line}: group {name} outside the library group")
            stack.append(group)
            continue

        # complex attribute
        if not stack:
            raise KitError(f"{source}:{line}: attribute {name} outside the library group")
        stack[-1].complex.append((name, args, line))

    if library is None:
        raise KitError(f"{source}: no library group")
    return library


def _operating_conditions(library: _Group, wanted: str, source: Path) -> dict:
    named = [group for group in library.groups_named("operating_conditions") if group.args[:1] == [wanted]]
    if not named:
        raise KitError(f"{source}: missing operating_conditions group {wanted!r} named by default_operating_conditions")
    group = named[0]

    missing = [name for name in ("voltage", "process", "temperature", "tree_type") if name not in group.simple]
    if missing:
        raise KitError(f"{source}:{group.line}: operating_conditions {wanted} is missing {', '.join(missing)}")
    conditions = {"name": wanted}
    for name in ("voltage", "process", "temperature"):
        value, line = group.simple[name]
        conditions[name] = _number(value, f"operating_conditions {name}", source, line)
    conditions["tree_type"] = _unquote(group.simple["tree_type"][0])
    return conditions


def _driver_waveform(library: _Group, group: _Group, source: Path) -> DriverWaveform:
    if len(group.args) != 1:
        raise KitError(f"{source}:{group.line}: normalized_driver_waveform needs one template name")
    template = group.args[0]

    # template index as fallback
    templates = [entry for entry in library.groups_named("lu_table_template") if entry.args == [template]]
    tables = {}
    for name in ("index_1", "index_2", "values"):
        entries = group.complex_named(name)
        if not entries and name != "values" and templates:
            entries = templates[0].complex_named(name)
        if len(entries) != 1:
            raise KitError(f"{source}:{group.line}: normalized_driver_waveform needs one {name}, found {len(entries)}")
        args, line = entries[0]
        tables[name] = (_numbers(args, f"normalized_driver_waveform {name}", source, line), line)

    if "driver_waveform_name" not in group.simple:
        raise KitError(f"{source}:{group.line}: normalized_driver_waveform is missing driver_waveform_name")
    slews = np.array(tables["index_1"][0])
    levels = np.array(tables["index_2"][0])
    values, line = tables["values"]
    if len(values) != slews.size * levels.size:
        raise KitError(f"{source}:{line}: driver waveform has {len(values)} values, "
                       f"expected {slews.size} x {levels.size}")
    times = np.array(values).reshape(slews.size, levels.size)
    for array in (slews, levels, times):
        array.setflags(write=False)
    return DriverWaveform(_unquote(group.simple["driver_waveform_name"][0]), template, slews, levels, times)


def read_header(path: Path) -> Header:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"liberty file not found: {path}")
    library = _parse_library(_header_text(path), path)
    if len(library.args) != 1:
        raise KitError(f"{path}:{library.line}: the library group needs one name")
    simple = library.simple

    # required attributes
    missing = [name for name in REQUIRED_SIMPLE if name not in simple]
    for name in ("capacitive_load_unit", "voltage_map"):
        if not library.complex_named(name):
            missing.append(name)
    waveforms = library.groups_named("normalized_driver_waveform")
    if not waveforms:
        missing.append("normalized_driver_waveform")
    if missing:
        raise KitError(f"{path}: missing {', '.join(missing)}")
    if len(waveforms) > 1:
        raise KitError(f"{path}: {len(waveforms)} normalized_driver_waveform groups, expected one")

    # complex attributes
    loads = library.complex_named("capacitive_load_unit")
    load_args, load_line = loads[0]
    if len(loads) != 1 or len(load_args) != 2:
        raise KitError(f"{path}:{load_line}: expected one capacitive_load_unit(value, unit)")
    capacitive_load_unit = (_number(load_args[0], "capacitive_load_unit", path, load_line), _unquote(load_args[1]))

    voltage_map = {}
    for args, line in library.complex_named("voltage_map"):
        if len(args) != 2:
            raise KitError(f"{path}:{line}: expected voltage_map(supply, voltage)")
        supply = _unquote(args[0])
        if supply in voltage_map:
            raise KitError(f"{path}:{line}: voltage_map for {supply} given twice")
        voltage_map[supply] = _number(args[1], f"voltage_map {supply}", path, line)

    def number(name: str) -> float:
        value, line = simple[name]
        return _number(value, name, path, line)

    # simple attributes and groups
    conditions = _unquote(simple["default_operating_conditions"][0])
    header = Header(
        library=library.args[0],
        source=path,
        units={name: _unquote(simple[name][0]) for name in UNIT_ATTRIBUTES},
        capacitive_load_unit=capacitive_load_unit,
        thresholds={name: number(name) for name in THRESHOLD_ATTRIBUTES},
        slew_derate_from_library=number("slew_derate_from_library"),
        default_operating_conditions=conditions,
        operating_conditions=_operating_conditions(library, conditions, path),
        nom_process=number("nom_process"),
        nom_voltage=number("nom_voltage"),
        nom_temperature=number("nom_temperature"),
        voltage_map=voltage_map,
        driver_waveform=_driver_waveform(library, waveforms[0], path),
        delay_model=_unquote(simple["delay_model"][0]),
    )

    # check units now
    header.time_seconds()
    header.cap_farads()
    return header
