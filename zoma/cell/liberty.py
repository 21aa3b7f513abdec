from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma.cell.nldm import ArcTables, CellTables
from zoma.errors import ZomaError
from zoma.kit.header import _Group, _parse_library, _unquote

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SIGMA_GROUPS = {"cell_rise": "ocv_sigma_cell_rise", "cell_fall": "ocv_sigma_cell_fall",
                "rise_transition": "ocv_sigma_rise_transition", "fall_transition": "ocv_sigma_fall_transition"}
SIGMA_TYPES = ("early", "late")
AXES = (("index_1", "variable_1", "input_net_transition"), ("index_2", "variable_2", "total_output_net_capacitance"))
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
GRID_TOLERANCE = 1e-6

_SOURCE = re.compile(r"[a-z_]+")
_COMMENT = re.compile(r"/\*(.*?)\*/", re.DOTALL)
_SOURCE_COMMENT = re.compile(r"\s*sigma source:")
_SOURCE_NOTE = re.compile(r"\s*sigma source: ([a-z_]+);.*", re.DOTALL)
_MARK = "sigma_source_comment"


class LibertyError(ZomaError, ValueError):
    pass


@dataclass(frozen=True)
class SigmaTables:
    source: str
    note: str
    arcs: dict      # (related, output) -> table name -> sigma, ns, slews x loads


@dataclass(frozen=True)
class SigmaTable:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: np.ndarray

    def at(self, slew: float, load: float) -> float:
        return float(self.values[_grid_index(self.slews, slew, "slew"), _grid_index(self.loads, load, "load")])


def _grid_index(grid: tuple[float, ...], value: float, axis: str) -> int:
    for index, point in enumerate(grid):
        if math.isclose(point, value, rel_tol=GRID_TOLERANCE):
            return index
    raise LibertyError(f"{axis} {value} is on no grid line of ({', '.join(map(str, grid))})")


def _number(value: float) -> str:
    return f"{value:.7g}"


def _index(values) -> str:
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _values(table: np.ndarray, indent: str) -> str:
    rows = ['"' + ", ".join(_number(value) for value in row) + '"' for row in np.atleast_2d(table)]
    return (", \\\n" + indent).join(rows)


def _table_lines(head: str, arc_tables: ArcTables, table: np.ndarray, attributes: tuple[str, ...] = ()) -> list[str]:
    return [
        f"        {head} {{",
        *attributes,
        f"          index_1 ({_index(arc_tables.slews)});",
        f"          index_2 ({_index(arc_tables.loads)});",
        f"          values ({_values(table, ' ' * 18)});",
        "        }",
    ]


def template_name(arc_tables: ArcTables) -> str:
    return f"delay_{arc_tables.arc.output}_{len(arc_tables.slews)}x{len(arc_tables.loads)}"


def constraint_template(index: tuple[tuple[float, ...], ...]) -> str:
    if len(index) == 2:
        return f"constraint_{len(index[0])}x{len(index[1])}"
    return f"width_{len(index[0])}"


def _template_lines(name: str, index: tuple[tuple[float, ...], ...]) -> list[str]:
    lines = [f'  lu_table_template ("{name}") {{']
    for number, (axis, variable) in enumerate(zip(index, CONSTRAINT_VARIABLES), 1):
        lines.append(f'    variable_{number} : "{variable}";')
    for number, axis in enumerate(index, 1):
        lines.append(f"    index_{number} ({_index(axis)});")
    return lines + ["  }"]


def constraint_lines(tables, output: str) -> list[str]:
    c = tables.constraint
    name = constraint_template(tables.index)
    lines = [
        "      timing () {",
        f'        related_pin : "{c.related}";',
        f'        timing_type : "{c.timing_type}";',
    ]
    if c.timing_type == "min_pulse_width":
        lines.append(f'        related_output_pin : "{output}";')
    for table in CONSTRAINT_TABLES:
        if table not in tables.tables:
            continue
        lines.append(f'        {table} ("{name}") {{')
        for number, axis in enumerate(tables.index, 1):
            lines.append(f"          index_{number} ({_index(axis)});")
        values = np.asarray(tables.tables[table], dtype=float)
        lines += [f"          values ({_values(values if len(tables.index) == 2 else values[None, :], ' ' * 18)});",
                  "        }"]
    return lines + ["      }"]


def header_lines(header: kitmod.Header, name: str) -> list[str]:
    units = header.units
    load_value, load_unit = header.capacitive_load_unit
    conditions = header.operating_conditions
    lines = [
        f'library ("{name}") {{',
        '  technology ("cmos");',
        f'  delay_model : "{header.delay_model}";',
        f'  time_unit : "{units["time_unit"]}";',
        f'  voltage_unit : "{units["voltage_unit"]}";',
        f'  current_unit : "{units["current_unit"]}";',
        f'  leakage_power_unit : "{units["leakage_power_unit"]}";',
        f'  pulling_resistance_unit : "{units["pulling_resistance_unit"]}";',
        f'  capacitive_load_unit ({_number(load_value)}, "{load_unit}");',
    ]
    for key, value in header.thresholds.items():
        lines.append(f"  {key} : {_number(value)};")
    lines += [
        f"  slew_derate_from_library : {_number(header.slew_derate_from_library)};",
        f"  nom_process : {_number(header.nom_process)};",
        f"  nom_temperature : {_number(header.nom_temperature)};",
        f"  nom_voltage : {_number(header.nom_voltage)};",
        f'  operating_conditions ("{conditions["name"]}") {{',
        f'    process : {_number(conditions["process"])};',
        f'    temperature : {_number(conditions["temperature"])};',
        f'    voltage : {_number(conditions["voltage"])};',
        f'    tree_type : "{conditions["tree_type"]}";',
        "  }",
        f'  default_operating_conditions : "{header.default_operating_conditions}";',
    ]
    for supply, volts in header.voltage_map.items():
        lines.append(f'  voltage_map ("{supply}", {_number(volts)});')

    wave = header.driver_waveform
    indent = " " * 12
    lines += [
        f'  lu_table_template ("{wave.template}") {{',
        '    variable_1 : "input_net_transition";',
        '    variable_2 : "normalized_voltage";',
        f"    index_1 ({_index(wave.slews)});",
        f"    index_2 ({_index(wave.levels)});",
        "  }",
        f'  normalized_driver_waveform ("{wave.template}") {{',
        f'    driver_waveform_name : "{wave.name}";',
        f"    index_1 ({_index(wave.slews)});",
        f"    index_2 ({_index(wave.levels)});",
        f"    values ({_values(wave.times, indent)});",
        "  }",
    ]
    return lines


def sigma_lines(arc_tables: ArcTables, sigma: SigmaTables) -> list[str]:
    arc = arc_tables.arc
    tables = sigma.arcs[(arc.related, arc.output)]
    name = template_name(arc_tables)
    lines = [f"        /* sigma source: {sigma.source}; {sigma.note} */"]
    for table in TABLES:
        if table not in tables:
            continue
        for kind in SIGMA_TYPES:
            lines += _table_lines(f'{SIGMA_GROUPS[table]} ("{name}")', arc_tables, tables[table],
                                  (f'          sigma_type : "{kind}";',))
    return lines


def cell_lines(tables: CellTables, sigma: SigmaTables | None = None) -> list[str]:
    cell = tables.cell
    wave = tables.corner.header.driver_waveform
    lines = [
        f'  cell ("{cell.name}") {{',
        f"    area : {_number(tables.area)};",
        f'    driver_waveform_rise : "{wave.name}";',
        f'    driver_waveform_fall : "{wave.name}";',
    ]
    for pins in (cell.power, cell.ground):
        for pin, kind in pins.items():
            lines += [f'    pg_pin ("{pin}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{pin}";', "    }"]

    storage = cell.storage
    lines.append(f'    {storage.kind} ("{storage.states[0]}", "{storage.states[1]}") {{')
    for key, value in storage.attributes.items():
        lines.append(f'      {key} : "{value}";')
    lines.append("    }")

    power = next(pin for pin, kind in cell.power.items() if kind == "primary_power")
    ground = next(pin for pin, kind in cell.ground.items() if kind == "primary_ground")
    clocks = {storage.attributes.get("clocked_on"), storage.attributes.get("enable")}
    for pin in cell.inputs:
        caps = tables.capacitance[pin]
        lines += [
            f'    pin ("{pin}") {{',
            '      direction : "input";',
            f'      clock : "{"true" if pin in clocks else "false"}";',
            f"      capacitance : {_number((caps['rise'] + caps['fall']) / 2)};",
            f"      rise_capacitance : {_number(caps['rise'])};",
            f"      fall_capacitance : {_number(caps['fall'])};",
            f'      related_power_pin : "{power}";',
            f'      related_ground_pin : "{ground}";',
        ]
        for constraint_tables in tables.constraints:
            if constraint_tables.constraint.pin == pin:
                outputs = {setting.output for states in constraint_tables.settings.values() for setting in states}
                if len(outputs) != 1:
                    raise ValueError(f"{cell.name} {constraint_tables.constraint.timing_type} of {pin}: its tables "
                                     f"watch {len(outputs)} outputs")
                lines += constraint_lines(constraint_tables, outputs.pop())
        lines.append("    }")

    for pin in cell.outputs:
        lines += [
            f'    pin ("{pin}") {{',
            '      direction : "output";',
            f'      function : "{cell.functions[pin]}";',
            f'      related_power_pin : "{power}";',
            f'      related_ground_pin : "{ground}";',
        ]
        # the index's last load, or the kit's own limit where its index runs past it (ss)
        loads = [arc.loads[-1] for arc in tables.arcs if arc.arc.output == pin]
        if loads:
            limit = min(min(loads), tables.max_capacitance.get(pin, math.inf))
            lines.append(f"      max_capacitance : {_number(limit)};")
        for arc_tables in tables.arcs:
            arc = arc_tables.arc
            if arc.output != pin:
                continue
            name = template_name(arc_tables)
            lines += [
                "      timing () {",
                f'        related_pin : "{arc.related}";',
                f'        timing_type : "{arc.timing_type}";',
                f'        timing_sense : "{arc.timing_sense}";',
            ]
            for table in TABLES:
                if table in arc_tables.tables:
                    lines += _table_lines(f'{table} ("{name}")', arc_tables, arc_tables.tables[table])
            if sigma is not None and (arc.related, arc.output) in sigma.arcs:
                lines += sigma_lines(arc_tables, sigma)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def check_sigma(tables: CellTables, sigma: SigmaTables) -> None:
    cell = tables.cell.name
    if not _SOURCE.fullmatch(sigma.source):
        raise ValueError(f"{cell}: sigma source {sigma.source!r} is not a plain word")
    if "*/" in sigma.note or "\n" in sigma.note or "\r" in sigma.note:
        raise ValueError(f"{cell}: sigma note {sigma.note!r} does not fit on one comment line")

    arcs = {}
    for arc_tables in tables.arcs:
        arcs.setdefault((arc_tables.arc.related, arc_tables.arc.output), []).append(arc_tables)
    for (related, output), sigmas in sigma.arcs.items():
        where = f"{cell} arc {related} -> {output}"
        if (related, output) not in arcs:
            raise ValueError(f"{where}: sigma for an arc that is not among the tables")
        if len(arcs[(related, output)]) > 1:
            raise ValueError(f"{where}: {len(arcs[(related, output)])} arcs share the pins, sigma cannot name one")
        arc_tables = arcs[(related, output)][0]
        if set(sigmas) != set(arc_tables.tables):
            raise ValueError(f"{where}: sigma tables {', '.join(sorted(sigmas))} do not match the nominal tables "
                             f"{', '.join(sorted(arc_tables.tables))}")
        shape = (len(arc_tables.slews), len(arc_tables.loads))
        for table, values in sigmas.items():
            values = np.asarray(values, dtype=float)
            if values.shape != shape:
                raise ValueError(f"{where} {table}: sigma shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values) & (values > 0)):
                raise ValueError(f"{where} {table}: sigma values must be finite and > 0")


def write(tables: CellTables, path: Path, command: str, sigma: SigmaTables | None = None) -> Path:
    header = tables.corner.header
    templates = {}
    for arc in tables.arcs:
        name = template_name(arc)
        if templates.setdefault(name, (arc.slews, arc.loads)) != (arc.slews, arc.loads):
            raise ValueError(f"{tables.cell.name}: two grids of one size for one output ({name})")
    constraint_templates = {}
    for constraint_tables in tables.constraints:
        name = constraint_template(constraint_tables.index)
        if constraint_templates.setdefault(name, constraint_tables.index) != constraint_tables.index:
            raise ValueError(f"{tables.cell.name}: two constraint indexes of one size ({name})")
    if sigma is not None:
        check_sigma(tables, sigma)
    lines = [f"/* generated by zoma from its own ngspice runs: {command} */"]
    lines += header_lines(header, f"zoma_{tables.cell.name}_{header.operating_conditions['name']}")
    for name, (slews, loads) in sorted(templates.items()):
        lines += [
            f'  lu_table_template ("{name}") {{',
            '    variable_1 : "input_net_transition";',
            '    variable_2 : "total_output_net_capacitance";',
            f"    index_1 ({_index(slews)});",
            f"    index_2 ({_index(loads)});",
            "  }",
        ]
    for name, index in sorted(constraint_templates.items()):
        lines += _template_lines(name, index)
    lines += cell_lines(tables, sigma)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# reading sigma back

def _library(path: Path, marked: bool = False) -> tuple[_Group, list[str]]:
    if not path.is_file():
        raise LibertyError(f"liberty file not found: {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not UTF-8 text ({error.reason})") from None

    # blank the comments, keep their lines
    # a marked sigma source comment becomes an attribute, so the parser places it in the group it stands in.
    pieces, comments = [], []
    position = 0
    for match in _COMMENT.finditer(text):
        blank = "\n" * match.group().count("\n")
        if marked and _SOURCE_COMMENT.match(match.group(1)):
            blank = f'{_MARK} ("{len(comments)}");{blank}'
            comments.append(match.group(1))
        pieces += [text[position:match.start()], blank]
        position = match.end()
    pieces.append(text[position:])

    # join continued lines
    text = re.sub(r"\\[ \t]*\n", "\n", "".join(pieces))
    try:
        library = _parse_library(text, path)
    except kitmod.KitError as error:
        raise LibertyError(str(error)) from None
    return library, comments


def _check_units(library: _Group, path: Path) -> None:
    time_unit = _unquote(library.simple.get("time_unit", ("", 0))[0]).strip().lower()
    if time_unit != "1ns":
        raise LibertyError(f"{path}: time_unit {time_unit or 'missing'}, the sigma reader reads 1ns")
    loads = library.complex_named("capacitive_load_unit")
    unit = [_unquote(arg).strip().lower() for arg in loads[0][0]] if len(loads) == 1 else []
    if len(unit) != 2 or unit[1] != "pf" or re.fullmatch(r"1(\.0*)?", unit[0]) is None:
        raise LibertyError(f"{path}: capacitive_load_unit {', '.join(unit) or 'missing'}, the sigma reader reads 1 pf")


def _cell(library: _Group, path: Path, name: str) -> _Group:
    cells = [group for group in library.groups_named("cell") if group.args == [name]]
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cell groups {name}, expected one")
    return cells[0]


def _timing(cell: _Group, path: Path, related: str, output: str) -> _Group:
    where = f"{path}:{cell.line}: cell {cell.args[0]}"
    pins = [pin for pin in cell.groups_named("pin") if output in pin.args
            and _unquote(pin.simple.get("direction", ("", 0))[0]) == "output"]
    if len(pins) != 1:
        raise LibertyError(f"{where}: {len(pins)} output pins {output}, expected one")

    timings = [timing for timing in pins[0].groups_named("timing")
               if related in _unquote(timing.simple.get("related_pin", ("", 0))[0]).split()]
    if len(timings) != 1:
        raise LibertyError(f"{where}, pin {output}: {len(timings)} timing groups with related_pin {related}, "
                           "expected one")
    return timings[0]


def _axis(group: _Group, template: _Group, name: str, where: str) -> tuple[float, ...]:
    entries = group.complex_named(name) or template.complex_named(name)
    if len(entries) != 1:
        raise LibertyError(f"{where}: {len(entries)} {name} in the group and its template, expected one")
    args, line = entries[0]
    where = f"{where}, line {line}"
    axis = tuple(_sigma_number(item, name, where) for arg in args for item in _unquote(arg).split(","))
    if not all(math.isfinite(value) for value in axis):
        raise LibertyError(f"{where}: {name} holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise LibertyError(f"{where}: {name} ({', '.join(map(str, axis))}) is not strictly ascending")
    return axis


def _sigma_number(text: str, what: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{where}: {what} value {text.strip()!r} is not a number") from None


def _sigma_table(library: _Group, group: _Group, where: str) -> SigmaTable:
    if len(group.args) != 1:
        raise LibertyError(f"{where}: {len(group.args)} template names, expected one")
    name = group.args[0]
    templates = [template for template in library.groups_named("lu_table_template") if template.args == [name]]
    if len(templates) != 1:
        raise LibertyError(f"{where}: template {name} is not one lu_table_template of the library")
    template = templates[0]
    for _, variable, wanted in AXES:
        found = _unquote(template.simple.get(variable, ("missing", 0))[0])
        if found != wanted:
            raise LibertyError(f"{where}: template {name} has {variable} {found}, expected {wanted}")
    slews, loads = (_axis(group, template, index, where) for index, _, _ in AXES)

    # one quoted row per slew
    entries = group.complex_named("values")
    if len(entries) != 1:
        raise LibertyError(f"{where}: {len(entries)} values, expected one")
    rows, line = entries[0]
    where = f"{where}, line {line}"
    table = [[_sigma_number(item, "sigma", where) for item in _unquote(row).split(",")] for row in rows]
    shape = [len(row) for row in table]
    if shape != [len(loads)] * len(slews):
        raise LibertyError(f"{where}: values rows of {shape} entries, expected {len(slews)} rows of {len(loads)}")
    values = np.array(table)
    if not np.all(np.isfinite(values) & (values > 0)):
        raise LibertyError(f"{where}: sigma values must be finite and > 0")
    values.setflags(write=False)
    return SigmaTable(slews, loads, values)


def read_sigma(path: Path, cell: str, related: str, output: str) -> dict[str, dict[str, SigmaTable]]:
    path = Path(path)
    library, _ = _library(path)
    _check_units(library, path)
    timing = _timing(_cell(library, path, cell), path, related, output)

    tables = {}
    for table, kind in SIGMA_GROUPS.items():
        where = f"{path}: cell {cell}, arc {related} -> {output}, {kind}"
        found = {}
        for group in timing.groups_named(kind):
            sigma_type = _unquote(group.simple.get("sigma_type", ("missing", 0))[0])
            here = f"{path}:{group.line}: cell {cell}, arc {related} -> {output}, {kind} ({sigma_type})"
            if sigma_type not in SIGMA_TYPES:
                raise LibertyError(f"{here}: sigma_type {sigma_type} is not one of {', '.join(SIGMA_TYPES)}")
            if sigma_type in found:
                raise LibertyError(f"{here}: given twice")
            found[sigma_type] = _sigma_table(library, group, here)
        missing = [sigma_type for sigma_type in SIGMA_TYPES if sigma_type not in found]
        if missing:
            raise LibertyError(f"{where}: no {' or '.join(missing)} group")
        tables[table] = {sigma_type: found[sigma_type] for sigma_type in SIGMA_TYPES}
    return tables


def _members(group: _Group) -> list[_Group]:
    members = [group]
    for child in group.groups:
        members += _members(child)
    return members


def _is_sigma(group: _Group) -> bool:
    return group.kind.startswith("ocv_sigma")


def has_sigma(path: Path, cell: str) -> bool:
    path = Path(path)
    library, _ = _library(path)
    return any(_is_sigma(member) for member in _members(_cell(library, path, cell)))


def sigma_source(path: Path, cell: str) -> str | None:
    path = Path(path)
    library, comments = _library(path, marked=True)
    group = _cell(library, path, cell)

    # each comment stands in the timing group whose sigma it names
    sources = set()
    for member in _members(group):
        notes = member.complex_named(_MARK)
        sigma = member.kind == "timing" and any(_is_sigma(child) for child in member.groups)
        where = f"{path}:{member.line}: cell {cell}, {member.kind} group"
        if member.kind == "timing":
            where += f" of related_pin {_unquote(member.simple.get('related_pin', ('missing', 0))[0])}"
        if sigma and not notes:
            raise LibertyError(f"{where}: sigma groups without a sigma source comment")
        if notes and not sigma:
            raise LibertyError(f"{where}: a sigma source comment without sigma groups")
        for args, line in notes:
            text = comments[int(_unquote(args[0]))]
            match = _SOURCE_NOTE.fullmatch(text)
            if not match:
                raise LibertyError(f"{path}:{line}: cell {cell}: cannot read the sigma source comment {text.strip()!r}")
            sources.add(match.group(1))

    if any(_is_sigma(member) for member in _members(group)) and not sources:
        raise LibertyError(f"{path}:{group.line}: cell {cell}: sigma groups without a sigma source comment")
    if len(sources) > 1:
        raise LibertyError(f"{path}: cell {cell}: sigma sources {', '.join(sorted(sources))}, expected one")
    return sources.pop() if sources else None


# reading a constraint back

@dataclass(frozen=True)
class ConstraintTable:
    index: tuple[tuple[float, ...], ...]
    values: np.ndarray          # ns; related by constrained transition, or one row for a pulse width

    def at(self, place: tuple[int, ...]) -> float:
        return float(self.values[place])


def read_constraint(path: Path, cell: str, pin: str, related: str, timing_type: str, table: str) -> ConstraintTable:
    """A constraint table of a written file, its axes from the group or its template."""
    path = Path(path)
    library, _ = _library(path)
    _check_units(library, path)
    group = _cell(library, path, cell)
    where = f"{path}: cell {cell}, {timing_type} of {pin} to {related}"
    pins = [found for found in group.groups_named("pin") if found.args == [pin]]
    if len(pins) != 1:
        raise LibertyError(f"{where}: {len(pins)} pins {pin}, expected one")
    timings = [timing for timing in pins[0].groups_named("timing")
               if _unquote(timing.simple.get("related_pin", ("", 0))[0]) == related
               and _unquote(timing.simple.get("timing_type", ("", 0))[0]) == timing_type]
    if len(timings) != 1:
        raise LibertyError(f"{where}: {len(timings)} timing groups, expected one")
    groups = timings[0].groups_named(table)
    if len(groups) != 1:
        raise LibertyError(f"{where}: {len(groups)} {table} groups, expected one")
    found = groups[0]
    here = f"{path}:{found.line}: cell {cell}, {timing_type} of {pin} to {related}, {table}"
    if len(found.args) != 1:
        raise LibertyError(f"{here}: {len(found.args)} template names, expected one")
    templates = [template for template in library.groups_named("lu_table_template") if template.args == found.args]
    if len(templates) != 1:
        raise LibertyError(f"{here}: template {found.args[0]} is not one lu_table_template of the library")
    template = templates[0]
    axes = []
    for number, wanted in enumerate(CONSTRAINT_VARIABLES, 1):
        variable = _unquote(template.simple.get(f"variable_{number}", ("", 0))[0])
        if not variable:
            break
        if variable != wanted:
            raise LibertyError(f"{here}: template {found.args[0]} has variable_{number} {variable}, expected {wanted}")
        axes.append(_axis(found, template, f"index_{number}", here))
    if not axes:
        raise LibertyError(f"{here}: template {found.args[0]} has no variable_1")

    entries = found.complex_named("values")
    if len(entries) != 1:
        raise LibertyError(f"{here}: {len(entries)} values, expected one")
    rows, line = entries[0]
    rows_wanted = len(axes[0]) if len(axes) == 2 else 1
    columns = len(axes[-1]) if len(axes) == 2 else len(axes[0])
    values = [[_sigma_number(item, "constraint", f"{here}, line {line}") for item in _unquote(row).split(",")]
              for row in rows]
    if [len(row) for row in values] != [columns] * rows_wanted:
        raise LibertyError(f"{here}, line {line}: values rows of {[len(row) for row in values]} entries, expected "
                           f"{rows_wanted} rows of {columns}")
    array = np.array(values) if len(axes) == 2 else np.array(values[0])
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{here}, line {line}: a value is not finite")
    array.setflags(write=False)
    return ConstraintTable(tuple(axes), array)
