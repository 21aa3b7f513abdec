import math
import os
import re
from collections.abc import Iterable, Iterator
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from zoma import sim


class KitError(RuntimeError):
    pass


KNOWN_KITS = ("sky130A",)

HD_CORNERS = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
              "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
              "ff": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

HD_FOLDER = Path("libs.ref/sky130_fd_sc_hd")


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def model_library(self) -> Path:
        return _existing(self.root / "libs.tech/combined/sky130.lib.spice", "model library")

    @property
    def cell_spice(self) -> Path:
        return _existing(self.root / HD_FOLDER / "spice/sky130_fd_sc_hd.spice", "hd cell netlist")

    @property
    def cell_lef(self) -> Path:
        return _existing(self.root / HD_FOLDER / "lef/sky130_fd_sc_hd.lef", "hd cell LEF")

    def liberty(self, corner: str) -> Path:
        if corner not in HD_CORNERS:
            raise KitError(f"unknown corner {corner!r}, expected one of {', '.join(HD_CORNERS)}")
        return _existing(self.root / HD_FOLDER / "lib" / HD_CORNERS[corner], f"{corner} liberty file")


def open_kit(name: str | None = None, pdk_root: str | Path | None = None) -> Kit:
    name = name or os.environ.get("PDK") or "sky130A"
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no pdk_root was given")

    pdk_root = Path(pdk_root)
    if not pdk_root.is_dir():
        raise KitError(f"PDK root folder not found: {pdk_root}")
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}, zoma knows {', '.join(KNOWN_KITS)}")
    if not (pdk_root / name).is_dir():
        raise KitError(f"kit {name} is not a folder under {pdk_root}")

    # missing kit files raise here
    kit = Kit(name, pdk_root / name)
    kit.model_library
    kit.cell_spice
    kit.cell_lef
    return kit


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


_SPICE_SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                 "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")


def _spice_number(text: str) -> float:
    match = _SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match or match.group(2) not in _SPICE_SCALES:
        raise KitError(f"cannot read SPICE number {text!r}")
    return float(match.group(1)) * _SPICE_SCALES[match.group(2)]


def _stamp(path: Path) -> tuple[int, int]:
    status = path.stat()
    return status.st_mtime_ns, status.st_size


@lru_cache(maxsize=8)
def _subckt_offsets(netlist: Path, stamp: tuple[int, int]) -> dict[str, tuple[int, int]]:
    offsets = {}
    cell = None
    start = position = 0
    with netlist.open("rb") as stream:
        for number, raw in enumerate(stream, 1):
            words = raw.split()
            keyword = words[0].lower() if words else b""
            if keyword == b".subckt":
                if cell is not None or len(words) < 2:
                    raise KitError(f"{netlist}:{number}: unreadable .subckt line")
                cell, start = words[1].decode(), position
            elif keyword == b".ends":
                if cell is None:
                    raise KitError(f"{netlist}:{number}: .ends without .subckt")
                if cell in offsets:
                    raise KitError(f"{netlist}: subckt {cell} defined twice")
                offsets[cell] = (start, position + len(raw))
                cell = None
            position += len(raw)

    if cell is not None:
        raise KitError(f"{netlist}: subckt {cell} has no .ends")
    return offsets


def _subckt_block(netlist: Path, cell: str) -> str:
    netlist = _existing(Path(netlist), "netlist")
    offsets = _subckt_offsets(netlist, _stamp(netlist))
    if cell not in offsets:
        raise KitError(f"cell {cell} not found in {netlist}")
    start, end = offsets[cell]
    with netlist.open("rb") as stream:
        stream.seek(start)
        return stream.read(end - start).decode("utf-8")


def _statements(block: str) -> list[str]:
    statements = []
    for line in block.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise KitError(f"continuation line without a statement: {line}")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def copy_cell_netlist(kit: Kit, cell: str, dest: Path) -> Path:
    block = _subckt_block(kit.cell_spice, cell)
    origin = kit.cell_spice.relative_to(kit.root.parent).as_posix()

    dest = Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    target = dest / f"{cell}.spice"
    target.write_text(f"* {cell} copied from $PDK_ROOT/{origin} by zoma\n{block.rstrip()}\n", encoding="utf-8")
    return target


def cell_ports(kit: Kit, cell: str) -> list[str]:
    return _statements(_subckt_block(kit.cell_spice, cell))[0].split()[2:]


@lru_cache(maxsize=4)
def _macro_sizes(lef: Path, stamp: tuple[int, int]) -> dict[str, tuple[float, float] | None]:
    sizes: dict[str, tuple[float, float] | None] = {}
    macro = None
    with lef.open(encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) == 2:
                macro = words[1]
                sizes[macro] = None
            elif words[0] == "SIZE" and macro is not None:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise KitError(f"{lef}:{number}: unreadable SIZE line")
                sizes[macro] = (_number(words[1], "SIZE width", lef, number),
                                _number(words[3], "SIZE height", lef, number))
            elif words[0] == "END" and words[1:] == [macro]:
                macro = None
    return sizes


def cell_area(kit: Kit, cell: str) -> float:
    lef = kit.cell_lef
    sizes = _macro_sizes(lef, _stamp(lef))
    if cell not in sizes:
        raise KitError(f"macro {cell} not found in {lef}")
    if sizes[cell] is None:
        raise KitError(f"macro {cell} in {lef} has no SIZE")
    width, height = sizes[cell]
    return width * height


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float


def read_transistors(netlist: Path, cell: str) -> list[Transistor]:
    netlist = Path(netlist)
    transistors = []
    for statement in _statements(_subckt_block(netlist, cell))[1:-1]:
        words = statement.split()
        if words[0][0].upper() not in "XM":
            raise KitError(f"{netlist}: cannot read line in {cell}: {statement}")
        nodes = [word for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)

        # skip resistors, diodes and instances
        if "fet" not in nodes[-1].lower():
            continue
        if len(nodes) != 6 or not {"w", "l"} <= parameters.keys():
            raise KitError(f"{netlist}: cannot read transistor in {cell}: {statement}")

        # The models set .option scale=1.0u, so w=420000u (0.42 in SI) draws 0.42 um.
        try:
            width, length = _spice_number(parameters["w"]), _spice_number(parameters["l"])
        except KitError as error:
            raise KitError(f"{netlist}: {error} in {cell}: {statement}") from None
        transistors.append(Transistor(*nodes, w_um=width, l_um=length))
    return transistors


_DIRECTIVE = re.compile(r"\s*\.(include|inc|lib|endl)\b\s*(.*)", re.IGNORECASE)


def _directives(path: Path, section: str | None) -> Iterator[tuple[str, list[str], int]]:
    block = None
    found = section is None
    with path.open(encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            match = _DIRECTIVE.match(line)
            if not match:
                continue
            keyword = match.group(1).lower()
            words = [_unquote(word) for word in re.findall(r'"[^"]*"|\S+', match.group(2))]

            # a one-word .lib opens a section, a two-word .lib calls one
            if keyword == "lib" and len(words) == 1:
                if block is not None:
                    raise KitError(f"{path}:{number}: .lib {words[0]} inside .lib {block}")
                block = words[0]
                found = found or block == section
            elif keyword == "endl":
                block = None
            elif block == section:
                yield keyword, words, number

    if not found:
        raise KitError(f"section {section} not found in {path}")


def _follow(path: Path, section: str | None, files: list[Path], visited: set) -> None:
    if (path, section) in visited:
        return
    visited.add((path, section))
    if path not in files:
        files.append(path)

    # includes and library calls
    for keyword, words, number in _directives(path, section):
        expected = 2 if keyword == "lib" else 1
        if len(words) != expected:
            raise KitError(f"{path}:{number}: cannot read .{keyword} {' '.join(words)}")
        included = Path(os.path.normpath(path.parent / words[0]))
        if not included.is_file():
            raise KitError(f"{included} not found, included from {path}:{number}")
        _follow(included, words[1] if keyword == "lib" else None, files, visited)


def section_files(library: Path, section: str) -> list[Path]:
    library = _existing(Path(library), "model library")
    files: list[Path] = []
    _follow(library, section, files, set())
    return [files[0], *sorted(files[1:])]


@dataclass(frozen=True)
class Bin:
    model: str
    l_min: float
    l_max: float
    w_min: float
    w_max: float

    def holds_width(self, w_um: float) -> bool:
        return self.w_min <= _on_grid(w_um) < self.w_max

    def holds_length(self, l_um: float) -> bool:
        return self.l_min <= _on_grid(l_um) < self.l_max


LIMITS = ("lmin", "lmax", "wmin", "wmax")

# edges and queried sizes both snap to a 1e-6 um grid before they are compared, so that
# lmax = 7.999999999999999E-7 reads as 0.8 um and L = 0.8 falls in the bin above it
GRID_DIGITS = 6


def _on_grid(size_um: float) -> float:
    return round(size_um, GRID_DIGITS)


@dataclass(frozen=True)
class _Card:
    name: str
    line: int
    limits: tuple[tuple[str, str], ...]


_INLINE_COMMENT = re.compile(r";.*|(?:^|(?<=\s))\$.*")

_LIMIT = re.compile(r"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}'=]+)", re.IGNORECASE)


def _logical_lines(path: Path) -> Iterator[tuple[int, str]]:
    start, text = 0, None
    with path.open(encoding="utf-8", errors="replace") as stream:
        for number, raw in enumerate(stream, 1):
            line = _INLINE_COMMENT.sub("", raw).strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if text is not None:
                    text += " " + line[1:].strip()
                continue
            if text is not None:
                yield start, text
            start, text = number, line
    if text is not None:
        yield start, text


@lru_cache(maxsize=256)
def _subckt_cards(path: Path, stamp: tuple[int, int], section: str | None) -> dict[str, tuple[_Card, ...]]:
    cards: dict[str, list[_Card]] = {}
    block = None
    stack: list[str] = []
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower()

        # library sections
        if keyword == ".lib" and len(words) == 2:
            block = _unquote(words[1])
        elif keyword == ".endl":
            block = None
        elif block != section:
            continue

        # subcircuit nesting
        elif keyword == ".subckt" and len(words) >= 2:
            stack.append(words[1].lower())
            cards.setdefault(stack[-1], [])
        elif keyword == ".ends":
            if stack:
                stack.pop()

        # transistor cards
        elif keyword == ".model" and stack and len(words) >= 3 and words[2].lower() in ("nmos", "pmos"):
            limits = tuple((name.lower(), value) for name, value in _LIMIT.findall(text))
            cards[stack[-1]].append(_Card(words[1], number, limits))
    return {name: tuple(found) for name, found in cards.items()}


def _card_bin(card: _Card, path: Path, where: str) -> Bin:
    limits = dict(card.limits)
    missing = [name for name in LIMITS if name not in limits]
    if missing:
        raise KitError(f"{where}: model card {card.name} at {path}:{card.line} lacks {', '.join(missing)}")

    sizes = {}
    for name in LIMITS:
        try:
            sizes[name] = _on_grid(_spice_number(limits[name]) * 1e6)
        except KitError:
            raise KitError(f"{where}: model card {card.name} at {path}:{card.line} "
                           f"has {name} = {limits[name]!r}, which does not parse as a number") from None

    for low, high in (("lmin", "lmax"), ("wmin", "wmax")):
        if sizes[low] >= sizes[high]:
            raise KitError(f"{where}: model card {card.name} at {path}:{card.line} has "
                           f"{low} {sizes[low]:g} um >= {high} {sizes[high]:g} um")
    return Bin(card.name, sizes["lmin"], sizes["lmax"], sizes["wmin"], sizes["wmax"])


def library_bins(library: Path, device: str, section: str = "tt") -> tuple[Bin, ...]:
    library = _existing(Path(library), "model library")
    where = f"{device} in section {section} of {library}"

    # files and the sections read from them
    files: list[Path] = []
    reached: set[tuple[Path, str | None]] = set()
    _follow(library, section, files, reached)

    found = []
    for path, block in sorted(reached, key=lambda pair: (str(pair[0]), pair[1] or "")):
        cards = _subckt_cards(path, _stamp(path), block)
        if device.lower() in cards:
            found.append((path, cards[device.lower()]))
    if not found:
        raise KitError(f"device {device} is not defined in section {section} of {library}")
    if len(found) > 1:
        raise KitError(f"{where}: subckt defined in {' and '.join(str(path) for path, _ in found)}")

    path, cards = found[0]
    if not cards:
        raise KitError(f"{where}: subckt at {path} holds no nmos or pmos model card")
    return tuple(sorted((_card_bin(card, path, where) for card in cards),
                        key=lambda model_bin: (model_bin.l_min, model_bin.w_min)))


def read_bins(kit: Kit, device: str, section: str = "tt") -> tuple[Bin, ...]:
    return library_bins(kit.model_library, device, section)


# w_um is the width of one finger, since under ngbehavior=hsa ngspice bins an instance on w/nf
def is_legal(bins: tuple[Bin, ...], w_um: float, l_um: float) -> bool:
    return any(model_bin.holds_width(w_um) and model_bin.holds_length(l_um) for model_bin in bins)


def _width_bins(bins: tuple[Bin, ...], w_um: float) -> list[Bin]:
    return sorted((model_bin for model_bin in bins if model_bin.holds_width(w_um)),
                  key=lambda model_bin: model_bin.l_min)


def check_size(device: str, bins: tuple[Bin, ...], w_um: float, l_um: float) -> None:
    if is_legal(bins, w_um, l_um):
        return
    size = f"{device} at W = {w_um:g} um, L = {l_um:g} um"

    # no bin at this width
    held = _width_bins(bins, w_um)
    if not held:
        low = min((model_bin.w_min for model_bin in bins), default=0.0)
        high = max((model_bin.w_max for model_bin in bins), default=0.0)
        raise KitError(f"{size} is outside every model bin: no bin holds that W, "
                       f"the bins span {low:g} <= W < {high:g} um")

    # contiguous L ranges at this width
    ranges: list[list[float]] = []
    for model_bin in held:
        if ranges and model_bin.l_min <= ranges[-1][1]:
            ranges[-1][1] = max(ranges[-1][1], model_bin.l_max)
        else:
            ranges.append([model_bin.l_min, model_bin.l_max])

    low, high = min(ranges, key=lambda span: max(span[0] - l_um, l_um - span[1]))
    raise KitError(f"{size} is outside every model bin; the nearest legal L at that W "
                   f"is {low:g} <= L < {high:g} um")


def length_edges(bins: tuple[Bin, ...], w_um: float) -> list[float]:
    held = _width_bins(bins, w_um)
    if not held:
        raise KitError(f"no model bin holds W = {w_um:g} um")

    edges = [held[0].l_min, held[0].l_max]
    for before, after in zip(held, held[1:]):
        if after.l_min != before.l_max:
            problem = "gap" if after.l_min > before.l_max else "overlap"
            raise KitError(f"model bins at W = {w_um:g} um leave a {problem} in L: {before.model} "
                           f"ends at {before.l_max:g} um, {after.model} starts at {after.l_min:g} um")
        edges.append(after.l_max)
    return edges


REQUIRED_TWINS = ("tt", "ss", "ff")

TWIN_SUFFIX = "_mm"

_ASSIGNMENT = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)")

_NAME = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\b(?!\s*\()")

_TOKEN = re.compile(r"""\s*(?:
    (?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*)
  | (?P<name>[a-z_]\w*)
  | (?P<op>\*\*|==|!=|<=|>=|&&|\|\||[-+*/^(){}<>?:,!])
)""", re.VERBOSE | re.IGNORECASE)

_CLOSING = {"(": ")", "{": "}"}

# logic and comparisons are parsed only so that the AGAUSS search can pass through them
_BINARY_LEVELS = (("||",), ("&&",), ("==", "!=", "<", ">", "<=", ">="))


def _depths(text: str) -> list[int]:
    depths = []
    depth = 0
    quoted = False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        depths.append(depth + quoted)
    return depths


def _assignments(text: str) -> tuple[list[str], list[tuple[str, str]]]:
    depths = _depths(text)
    found = [match for match in _ASSIGNMENT.finditer(text) if depths[match.start()] == 0]
    head = text[:found[0].start()] if found else text
    pairs = []
    for match, after in zip(found, [*found[1:], None]):
        end = after.start() if after else len(text)
        pairs.append((match.group(1), text[match.end():end].strip()))
    return head.split(), pairs


def _card_assignments(text: str) -> list[tuple[str, str]]:
    words = text.split(None, 3)
    rest = words[3].strip() if len(words) > 3 else ""
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    return _assignments(rest)[1]


def _names(value: str) -> list[str]:
    return [name.lower() for name in _NAME.findall(value.replace("'", " "))]


class _Parser:
    def __init__(self, text: str, where: str):
        self.where = where
        self.text = text
        self.tokens = []
        position = 0
        text = text.replace("'", " ").rstrip()
        while position < len(text):
            match = _TOKEN.match(text, position)
            if not match or match.end() == position:
                raise KitError(f"{where}: cannot read expression {self.text!r} at {text[position:]!r}")
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind)))
            position = match.end()
        self.index = 0

    def peek(self) -> str | None:
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        if self.index == len(self.tokens):
            raise KitError(f"{self.where}: expression {self.text!r} ends early")
        self.index += 1
        return self.tokens[self.index - 1]

    def expect(self, token: str) -> None:
        _, found = self.take()
        if found != token:
            raise KitError(f"{self.where}: expected {token!r} in {self.text!r}, found {found!r}")

    def parse(self) -> tuple:
        node = self.choice()
        if self.index != len(self.tokens):
            raise KitError(f"{self.where}: cannot read expression {self.text!r} past {self.peek()!r}")
        return node

    def choice(self) -> tuple:
        node = self.binary(0)
        if self.peek() == "?":
            self.take()
            first = self.choice()
            self.expect(":")
            node = ("other", [node, first, self.choice()])
        return node

    def binary(self, level: int) -> tuple:
        if level == len(_BINARY_LEVELS):
            return self.sum()
        node = self.binary(level + 1)
        while self.peek() in _BINARY_LEVELS[level]:
            self.take()
            node = ("other", [node, self.binary(level + 1)])
        return node

    def sum(self) -> tuple:
        terms = [("+", self.product())]
        while self.peek() in ("+", "-"):
            terms.append((self.take()[1], self.product()))
        return terms[0][1] if len(terms) == 1 else ("sum", terms)

    def product(self) -> tuple:
        factors = [("*", self.unary())]
        while self.peek() in ("*", "/"):
            factors.append((self.take()[1], self.unary()))
        return factors[0][1] if len(factors) == 1 else ("product", factors)

    def unary(self) -> tuple:
        if self.peek() in ("+", "-", "!"):
            self.take()
            return ("negate", self.unary())
        base = self.atom()
        if self.peek() in ("**", "^"):
            self.take()
            return ("other", [base, self.unary()])
        return base

    def atom(self) -> tuple:
        kind, token = self.take()
        if kind == "number":
            return ("number", token)
        if kind == "name":
            if self.peek() != "(":
                return ("name", token.lower())
            self.take()
            arguments = []
            while self.peek() != ")":
                arguments.append(self.choice())
                if self.peek() == ",":
                    self.take()
            self.take()
            return ("call", token.lower(), arguments)
        if token in _CLOSING:
            node = self.choice()
            self.expect(_CLOSING[token])
            return node
        raise KitError(f"{self.where}: unexpected {token!r} in expression {self.text!r}")


def _numerator_names(node: tuple) -> frozenset[str]:
    if node[0] == "name":
        return frozenset([node[1]])
    if node[0] == "negate":
        return _numerator_names(node[1])
    if node[0] == "product":
        return frozenset().union(*(_numerator_names(child) for op, child in node[1] if op == "*"))
    return frozenset()


def _agauss_multipliers(node: tuple, outer: frozenset[str] = frozenset()) -> Iterator[frozenset[str]]:
    kind = node[0]
    if kind == "call" and node[1] == "agauss":
        yield outer
    elif kind == "call":
        for argument in node[2]:
            yield from _agauss_multipliers(argument, outer)
    elif kind == "product":
        for index, (_, child) in enumerate(node[1]):
            others = [_numerator_names(other) for place, (op, other) in enumerate(node[1])
                      if place != index and op == "*"]
            yield from _agauss_multipliers(child, outer.union(*others))
    elif kind == "sum":
        for _, child in node[1]:
            yield from _agauss_multipliers(child, outer)
    elif kind == "negate":
        yield from _agauss_multipliers(node[1], outer)
    elif kind == "other":
        for child in node[1]:
            yield from _agauss_multipliers(child, outer)


@lru_cache(maxsize=16)
def _section_names(library: Path, stamp: tuple[int, int]) -> tuple[str, ...]:
    names = []
    for _, text in _logical_lines(library):
        words = text.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            names.append(_unquote(words[1]))
    return tuple(names)


def mismatch_twins(library: Path) -> dict[str, str]:
    library = _existing(Path(library), "model library")
    names = _section_names(library, _stamp(library))
    twins = {name: name + TWIN_SUFFIX for name in names
             if not name.endswith(TWIN_SUFFIX) and name + TWIN_SUFFIX in names}

    problems = []
    for name in REQUIRED_TWINS:
        if name not in names:
            problems.append(f"no section {name}")
        elif name not in twins:
            problems.append(f"section {name} has no mismatch twin {name}{TWIN_SUFFIX}")
    if problems:
        raise KitError(f"{library}: {'; '.join(problems)}")
    return twins


def _twin(library: Path, section: str) -> str:
    names = _section_names(library, _stamp(library))
    if section not in names:
        raise KitError(f"{library}: no section {section}")
    if section + TWIN_SUFFIX not in names:
        raise KitError(f"{library}: section {section} has no mismatch twin {section}{TWIN_SUFFIX}")
    return section + TWIN_SUFFIX


@lru_cache(maxsize=256)
def _top_params(path: Path, stamp: tuple[int, int], section: str | None) -> tuple[tuple[str, str, int], ...]:
    params = []
    block = None
    depth = 0
    for number, text in _logical_lines(path):
        keyword = text.split()[0].lower()
        if keyword == ".lib" and len(text.split()) == 2:
            block = _unquote(text.split()[1])
        elif keyword == ".endl":
            block = None
        elif block != section:
            continue
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif keyword == ".param" and depth == 0:
            params.extend((name, value, number) for name, value in _assignments(text[6:])[1])
    return tuple(params)


@dataclass(frozen=True)
class _Definition:
    spelling: str
    value: str
    path: Path
    line: int

    @property
    def where(self) -> str:
        return f"{self.path}:{self.line}"


def _closure_params(library: Path, section: str) -> dict[str, list[_Definition]]:
    reached: set[tuple[Path, str | None]] = set()
    _follow(library, section, [], reached)
    params: dict[str, list[_Definition]] = {}
    for path, block in sorted(reached, key=lambda pair: (str(pair[0]), pair[1] or "")):
        for name, value, line in _top_params(path, _stamp(path), block):
            params.setdefault(name.lower(), []).append(_Definition(name, value, path, line))
    return params


@lru_cache(maxsize=16)
def _subckt_statements(path: Path, stamp: tuple[int, int], section: str | None,
                       device: str) -> tuple[tuple[int, str], ...]:
    statements = []
    block = None
    depth = 0
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            block = _unquote(words[1])
            continue
        if keyword == ".endl":
            block = None
            continue
        if block != section:
            continue

        # the device block, without nested subcircuits
        if keyword == ".subckt":
            if depth == 0 and len(words) >= 2 and words[1].lower() == device.lower():
                statements.append((number, text))
                depth = 1
            elif depth:
                depth += 1
        elif keyword == ".ends" and depth:
            depth -= 1
            if depth == 0:
                break
        elif depth == 1:
            statements.append((number, text))
    return tuple(statements)


@dataclass(frozen=True)
class _Term:
    chain: tuple[str, ...]
    multipliers: frozenset[str]
    path: Path
    line: int


@dataclass
class _Device:
    path: Path
    local: dict[str, tuple[str, int]]
    models: dict[str, list[tuple[int, str]]]
    instances: list[tuple[int, str]]

    def polarity(self) -> int:
        kinds = {text.split()[2].lower() for cards in self.models.values() for _, text in cards}
        if kinds == {"nmos"}:
            return 1
        if kinds == {"pmos"}:
            return -1
        raise KitError(f"{self.path}: cannot tell the polarity from model types "
                       f"{', '.join(sorted(kinds)) or 'none'}")


def _read_device(library: Path, device: str, section: str) -> _Device:
    reached: set[tuple[Path, str | None]] = set()
    _follow(library, section, [], reached)
    found = [(path, block) for path, block in sorted(reached, key=lambda pair: (str(pair[0]), pair[1] or ""))
             if device.lower() in _subckt_cards(path, _stamp(path), block)]
    if not found:
        raise KitError(f"device {device} is not defined in section {section} of {library}")
    if len(found) > 1:
        raise KitError(f"{device} in section {section} of {library}: subckt defined in "
                       f"{' and '.join(str(path) for path, _ in found)}")
    path, block = found[0]

    # subcircuit line, local parameters, model cards, instances
    statements = _subckt_statements(path, _stamp(path), block, device)
    local = {name.lower(): (value, statements[0][0]) for name, value in _assignments(statements[0][1])[1]}
    models: dict[str, list[tuple[int, str]]] = {}
    instances = []
    for number, text in statements[1:]:
        keyword = text.split()[0].lower()
        if keyword == ".param":
            local.update((name.lower(), (value, number)) for name, value in _assignments(text[6:])[1])
        elif keyword == ".model" and len(text.split()) >= 3:
            base = text.split()[1].lower().split(".")[0]
            models.setdefault(base, []).append((number, text))
        elif not keyword.startswith("."):
            instances.append((number, text))
    if not instances:
        raise KitError(f"{path}: subckt {device} holds no instance line")
    return _Device(path, local, models, instances)


def _agauss_terms(library: Path, device: str, section: str,
                  params: dict[str, list[_Definition]]) -> tuple[_Device, list[_Term]]:
    read = _read_device(library, device, section)

    # breadth first from the instance lines, so each chain is the shortest
    queue: list[tuple[tuple[str, ...], str, Path, int]] = []
    seen: set[str] = set()

    def reach(chain: tuple[str, ...], name: str) -> None:
        if name in seen:
            return
        seen.add(name)
        if name in read.local:
            value, line = read.local[name]
            queue.append(((*chain, name), value, read.path, line))
        elif name in params:
            queue.extend(((*chain, name), definition.value, definition.path, definition.line)
                         for definition in params[name])
        elif name in read.models:
            for line, text in read.models[name]:
                queue.extend(((*chain, name, parameter.lower()), value, read.path, line)
                             for parameter, value in _card_assignments(text))

    for line, text in read.instances:
        head, pairs = _assignments(text)
        queue.extend(((name.lower(),), value, read.path, line) for name, value in pairs)
        if len(head) > 1:
            reach((), head[-1].lower())

    terms = []
    position = 0
    while position < len(queue):
        chain, value, path, line = queue[position]
        position += 1
        if "agauss" in value.lower():
            tree = _Parser(value, f"{path}:{line}").parse()
            terms.extend(_Term(chain, multipliers, path, line) for multipliers in _agauss_multipliers(tree))
        for name in _names(value):
            reach(chain, name)

    if not terms:
        raise KitError(f"{read.path}: no AGAUSS term is reached from the instance line of {device} "
                       f"in section {section} of {library}")
    return read, terms


def _plain_number(value: str) -> float | None:
    text = value.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return _spice_number(text)
    except KitError:
        return None


def _section_value(params: dict[str, list[_Definition]], name: str, section: str) -> tuple[float | None, str]:
    definitions = params.get(name, [])
    if not definitions:
        return None, name
    values = {_plain_number(definition.value) for definition in definitions}
    if len(values) > 1:
        places = ", ".join(f"{definition.value} at {definition.where}" for definition in definitions)
        raise KitError(f"{name} has more than one value in section {section}: {places}")
    return values.pop(), definitions[0].spelling


def library_switch(library: Path, device: str, section: str = "tt") -> str:
    library = _existing(Path(library), "model library")
    twin = _twin(library, section)
    plain = _closure_params(library, section)
    read, terms = _agauss_terms(library, device, section, plain)
    mirror = _closure_params(library, twin)

    # section-wide multipliers only; l, w and mult belong to the instance
    names = sorted({name for term in terms for name in term.multipliers if name not in read.local})
    values = {}
    spellings = {}
    for name in names:
        before, spellings[name] = _section_value(plain, name, section)
        after, _ = _section_value(mirror, name, twin)
        values[name] = (before, after)
    qualified = [name for name in names if values[name] == (0, 1)]

    where = f"{device} in {library}"
    if not qualified:
        def shown(value: float | None) -> str:
            return "no number" if value is None else f"{value:g}"

        listed = ", ".join(f"{spellings[name]} ({shown(values[name][0])} in {section}, "
                           f"{shown(values[name][1])} in {twin})" for name in names) or "none"
        reached = ", ".join(sorted({f"{' -> '.join(term.chain)} at {term.path}:{term.line}" for term in terms}))
        raise KitError(f"{where}: no name that multiplies AGAUSS is 0 in {section} and 1 in {twin}; "
                       f"multipliers found: {listed}; terms reached: {reached}")
    if len(qualified) > 1:
        raise KitError(f"{where}: {' and '.join(spellings[name] for name in qualified)} each read 0 in "
                       f"{section} and 1 in {twin}, so the mismatch switch is ambiguous")
    return spellings[qualified[0]]


def mismatch_switch(kit: Kit, device: str, section: str = "tt") -> str:
    return library_switch(kit.model_library, device, section)


PAIR_SIZE = (1.0, 0.15)

PLAIN_AGREEMENT = 1e-12
TWIN_SPREAD = 1e-6

PAIR_SEED = 1


def _pair_size(bins: tuple[Bin, ...]) -> tuple[float, float]:
    if is_legal(bins, *PAIR_SIZE):
        return PAIR_SIZE
    smallest = min(bins, key=lambda model_bin: (model_bin.l_min, model_bin.w_min))
    return smallest.w_min, smallest.l_min


def _relative_difference(first: float, second: float) -> float:
    scale = max(abs(first), abs(second))
    return abs(first - second) / scale if scale else 0.0


def confirm_switch(kit: Kit, device: str, section: str = "tt", build: Path = Path("build"),
                   vdd: float = 1.8) -> dict[str, tuple[float, float]]:
    library = kit.model_library
    twin = _twin(library, section)
    width, length = _pair_size(read_bins(kit, device, section))
    sign = _read_device(library, device, section).polarity()

    # one deck in the plain section, one in its twin
    decks = []
    for name, seed in ((section, None), (twin, PAIR_SEED)):
        text = sim.render("mismatch_pair.sp", device=device, section=name, library=library,
                          width=f"{width:g}", length=f"{length:g}", seed=seed,
                          vg=f"{sign * vdd:g}", vd=f"{sign * vdd:g}")
        stem = f"mismatch_pair_{device.removeprefix('sky130_fd_pr__')}_{name}"
        decks.append(sim.Deck(stem, text, tuple(section_files(library, name))))
    results = sim.run_all(decks, build=build)

    currents = {}
    for name, result in zip((section, twin), results):
        missing = [key for key in ("drain_a", "drain_b") if key not in result.values]
        if missing:
            raise KitError(f"{result.name}.sp printed no {' or '.join(missing)} (run folder {result.run_dir})")
        currents[name] = (result.values["drain_a"], result.values["drain_b"])

    # the draws must split the pair in the twin only
    size = f"{device} at W = {width:g} um, L = {length:g} um"
    plain = _relative_difference(*currents[section])
    if plain >= PLAIN_AGREEMENT:
        raise KitError(f"{size}: the two drain currents differ by {plain:.3g} relative in {section} of "
                       f"{library}, where local mismatch should be off: {currents[section]}")
    spread = _relative_difference(*currents[twin])
    if spread <= TWIN_SPREAD:
        raise KitError(f"{size}: the two drain currents differ by only {spread:.3g} relative in {twin} of "
                       f"{library}, so its mismatch switch does not reach the device: {currents[twin]}")
    return currents


PROCESS_SWITCH = "mc_pr_switch"

TOX_DRAWS = ("sw_tox_lv_mc", "sw_tox_hv_mc")

_DRAWS = ("agauss", "gauss")

_STATISTIC_WORD = re.compile(r"\b(?:mc_pr_switch|a?gauss)\b", re.IGNORECASE)

_BLOCK_START = re.compile(r"(\w+)\s*\{")

_VARY_OPTION = re.compile(r"([A-Za-z_]\w*)=(\S*)")

_VARY_OPTIONS = ("dist", "std", "percent")


@dataclass(frozen=True)
class Statistic:
    name: str
    source: str
    nominal: float
    spread: float
    distribution: str
    relative: bool
    live: bool = field(init=False)
    path: Path
    line: int
    # the kit's draw: nominal + scale * call, the call read as written
    call: str = ""
    scale: float = 0.0
    centre: float = 0.0
    ratio: float = 0.0

    def __post_init__(self) -> None:
        object.__setattr__(self, "live", self.spread > 0)

    def value(self, normal: float) -> float:
        """the statistic at a standard normal draw, as the kit's expression or vary line gives it"""
        if not math.isfinite(normal):
            raise KitError(f"{self.name}: the draw {normal} is not a number")
        if self.source == "project":
            if self.distribution == "lnorm":
                return self.nominal * math.exp(self.spread / abs(self.nominal) * normal)
            return self.nominal + self.spread * normal
        if self.call == "agauss":
            return self.nominal + self.scale * (self.centre + self.ratio * normal)
        if self.call == "gauss":
            return self.nominal + self.scale * self.centre * (1 + self.ratio * normal)
        if self.call == "exp":
            return self.nominal + self.scale * math.exp(self.centre + self.ratio * normal)
        raise KitError(f"{self.name}: no draw of the kit is known for it")


def _evaluate(node: tuple, lookup) -> float:
    kind = node[0]
    if kind == "number":
        return _spice_number(node[1])
    if kind == "name":
        return lookup(node[1])
    if kind == "negate":
        return -_evaluate(node[1], lookup)
    if kind == "sum":
        return sum(_evaluate(child, lookup) * (1 if op == "+" else -1) for op, child in node[1])
    if kind == "product":
        value = 1.0
        for op, child in node[1]:
            factor = _evaluate(child, lookup)
            if op == "*":
                value *= factor
            elif factor == 0:
                raise KitError("division by zero")
            else:
                value /= factor
        return value
    if kind == "call":
        raise KitError(f"unknown function {node[1].upper()}")
    raise KitError("cannot evaluate logic, comparisons or powers")


def _words(node: tuple) -> Iterator[tuple[str, str]]:
    kind = node[0]
    if kind == "name":
        yield node
    elif kind == "call":
        yield kind, node[1]
        for argument in node[2]:
            yield from _words(argument)
    elif kind in ("sum", "product"):
        for _, child in node[1]:
            yield from _words(child)
    elif kind == "negate":
        yield from _words(node[1])
    elif kind == "other":
        for child in node[1]:
            yield from _words(child)


def _draws_in(node: tuple) -> bool:
    return any(word == ("name", PROCESS_SWITCH) or (word[0] == "call" and word[1] in _DRAWS)
               for word in _words(node))


def _lognormal_spread(sigma: float) -> float:
    return math.sqrt(math.expm1(sigma ** 2) * math.exp(sigma ** 2))


def _draw_spread(term: tuple, lookup) -> tuple[float, str, bool, tuple]:
    factors = term[1] if term[0] == "product" else [("*", term)]
    if ("*", ("name", PROCESS_SWITCH)) not in factors:
        raise KitError(f"the draw is not multiplied by {PROCESS_SWITCH.upper()}")
    drawn = [index for index, (_, factor) in enumerate(factors)
             if any(kind == "call" for kind, _ in _words(factor))]
    if len(drawn) != 1 or factors[drawn[0]][0] != "*" or factors[drawn[0]][1][0] != "call":
        raise KitError(f"{PROCESS_SWITCH.upper()} multiplies no single AGAUSS, GAUSS or EXP(AGAUSS) factor")
    scale = _evaluate(("product", [pair for index, pair in enumerate(factors) if index != drawn[0]]), lookup)

    # function and arguments
    _, function, arguments = factors[drawn[0]][1]
    logarithmic = function == "exp"
    if logarithmic:
        if len(arguments) != 1 or arguments[0][0] != "call" or arguments[0][1] != "agauss":
            raise KitError("EXP is read only around a single AGAUSS")
        _, function, arguments = arguments[0]
    if function not in _DRAWS:
        raise KitError(f"unknown function {function.upper()}")
    if len(arguments) != 3:
        raise KitError(f"{function.upper()} takes 3 arguments, found {len(arguments)}")
    centre, variation, sigma = (_evaluate(argument, lookup) for argument in arguments)
    if sigma == 0:
        raise KitError(f"{function.upper()} has sigma 0")

    # ngspice draws AGAUSS as centre + variation * N(0,1) / sigma and GAUSS as
    # centre * (1 + variation * N(0,1) / sigma), so a GAUSS with centre 0 never varies
    draw = ("exp" if logarithmic else function, scale, centre, variation / sigma)
    if logarithmic:
        return abs(scale) * math.exp(centre) * _lognormal_spread(variation / sigma), "lnorm", False, draw
    if function == "gauss":
        return abs(scale * centre * variation / sigma), "gauss", True, draw
    return abs(scale * variation / sigma), "gauss", False, draw


def _kit_statistic(definition: _Definition, section_value, switched_value) -> Statistic | None:
    where = f"{definition.where}: {definition.spelling}"
    tree = _Parser(definition.value, where).parse()
    if not _draws_in(tree):
        return None
    try:
        terms = tree[1] if tree[0] == "sum" else [("+", tree)]
        drawn = [(op, term) for op, term in terms if _draws_in(term)]
        if len(drawn) != 1:
            raise KitError(f"{len(drawn)} terms hold a draw or {PROCESS_SWITCH.upper()}, expected one")
        sign = -1.0 if drawn[0][0] == "-" else 1.0
        nominal = sum(_evaluate(term, section_value) * (1 if op == "+" else -1)
                      for op, term in terms if not _draws_in(term))
        spread, distribution, relative, (call, scale, centre, ratio) = _draw_spread(drawn[0][1], switched_value)
    except KitError as error:
        raise KitError(f"{where}: {error}") from None
    return Statistic(definition.spelling, "kit", nominal, spread, distribution, relative,
                     definition.path, definition.line, call, sign * scale, centre, ratio)


def _vary_lines(path: Path) -> Iterator[tuple[int, str]]:
    blocks: list[str] = []
    with path.open(encoding="utf-8", errors="replace") as stream:
        for number, raw in enumerate(stream, 1):
            text = raw.strip()
            if not text.startswith("*"):
                continue
            text = text.lstrip("*").strip()
            start = _BLOCK_START.fullmatch(text)
            if start:
                blocks.append(start.group(1).lower())
            elif text == "}":
                if blocks:
                    blocks.pop()
            elif blocks[-1:] == ["process"] and text.lower().split()[:1] == ["vary"]:
                yield number, text


def _project_statistic(path: Path, number: int, text: str, params: dict[str, list[_Definition]],
                       section: str, section_value) -> Statistic | None:
    words = text.split()
    if len(words) < 2:
        raise KitError(f"{path}:{number}: the vary line names no parameter")
    name = words[1]
    where = f"{path}:{number}: {name}"

    # options
    options = {}
    for word in words[2:]:
        match = _VARY_OPTION.fullmatch(word)
        if not match or match.group(1).lower() not in _VARY_OPTIONS:
            raise KitError(f"{where}: cannot read {word!r} in the vary line")
        options[match.group(1).lower()] = match.group(2)
    if name.lower() not in params:
        raise KitError(f"{where}: the vary line names a parameter that section {section} does not define")
    if not options.get("std"):
        raise KitError(f"{where}: the vary line gives no std value")
    if not options.get("dist"):
        raise KitError(f"{where}: the vary line gives no dist value")
    distribution = options["dist"].lower()
    if distribution not in ("gauss", "lnorm"):
        raise KitError(f"{where}: dist={options['dist']!r} is neither gauss nor lnorm")
    relative = {"yes": True, "no": False}.get(options.get("percent", "no").lower())
    if relative is None:
        raise KitError(f"{where}: percent={options['percent']!r} is neither yes nor no")
    if relative and distribution == "lnorm":
        raise KitError(f"{where}: percent=yes is read for dist=gauss only")
    tree = _Parser(options["std"], where).parse()
    try:
        std = _evaluate(tree, section_value)
    except KitError as error:
        raise KitError(f"{where}: std={options['std']}: {error}") from None

    # only the plain *_mc terms; the other vary names are drawn in the kit's parameter files
    nominal, _ = _section_value(params, name.lower(), section)
    if nominal is None or not name.lower().endswith("_mc"):
        return None
    if distribution == "lnorm":
        spread = abs(nominal) * _lognormal_spread(std)
    else:
        spread = abs(std * nominal / 100) if relative else abs(std)
    return Statistic(name, "project", nominal, spread, distribution, relative, path, number)


def _section_file(reached: set[tuple[Path, str | None]], pattern: str, library: Path,
                  section: str) -> tuple[Path, str | None]:
    found = sorted((pair for pair in reached if pair[0].match(pattern)), key=lambda pair: str(pair[0]))
    if len(found) != 1:
        listed = ", ".join(str(path) for path, _ in found) or "none"
        raise KitError(f"section {section} of {library} reads {len(found)} files named {pattern}, "
                       f"expected one: {listed}")
    return found[0]


def library_statistics(library: Path, section: str = "tt") -> tuple[Statistic, ...]:
    library = _existing(Path(library), "model library")
    reached: set[tuple[Path, str | None]] = set()
    _follow(library, section, [], reached)
    params = _closure_params(library, section)

    def section_value(name: str) -> float:
        value, spelling = _section_value(params, name, section)
        if value is None:
            state = "has no plain number value" if name in params else "is not defined"
            raise KitError(f"{spelling} {state} in section {section}")
        return value

    # spreads are what a die sees with the switch on, though the section sets it to 0
    def switched_value(name: str) -> float:
        return 1.0 if name == PROCESS_SWITCH else section_value(name)

    # kit draws
    statistics = []
    path, block = _section_file(reached, "parameters_fet_*.spice", library, section)
    for name, value, line in _top_params(path, _stamp(path), block):
        if _STATISTIC_WORD.search(value):
            found = _kit_statistic(_Definition(name, value, path, line), section_value, switched_value)
            if found:
                statistics.append(found)

    # project draws
    path, _ = _section_file(reached, "models_global.spice", library, section)
    for number, text in _vary_lines(path):
        found = _project_statistic(path, number, text, params, section, section_value)
        if found:
            statistics.append(found)
    return tuple(statistics)


def global_statistics(kit: Kit, section: str = "tt") -> tuple[Statistic, ...]:
    return library_statistics(kit.model_library, section)


def project_draws(statistics: Iterable[Statistic], device_names: Iterable[str]) -> list[Statistic]:
    wanted = {*TOX_DRAWS, *(f"sw_vth0_{device}_mc".lower() for device in device_names)}
    return [statistic for statistic in statistics
            if statistic.source == "project" and statistic.live and statistic.name.lower() in wanted]
