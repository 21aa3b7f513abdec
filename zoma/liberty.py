from __future__ import annotations

from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma.nldm import CellTables

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _number(value: float) -> str:
    return f"{value:.7g}"


def _index(values) -> str:
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _values(table: np.ndarray, indent: str) -> str:
    rows = ['"' + ", ".join(_number(value) for value in row) + '"' for row in np.atleast_2d(table)]
    return (", \\\n" + indent).join(rows)


def template_name(slews, loads) -> str:
    return f"delay_{len(slews)}x{len(loads)}"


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


def cell_lines(tables: CellTables) -> list[str]:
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
            "    }",
        ]

    for pin in cell.outputs:
        lines += [
            f'    pin ("{pin}") {{',
            '      direction : "output";',
            f'      function : "{cell.functions[pin]}";',
            f'      related_power_pin : "{power}";',
            f'      related_ground_pin : "{ground}";',
        ]
        loads = [arc.loads[-1] for arc in tables.arcs if arc.arc.output == pin]
        if loads:
            lines.append(f"      max_capacitance : {_number(min(loads))};")
        for arc_tables in tables.arcs:
            arc = arc_tables.arc
            if arc.output != pin:
                continue
            name = template_name(arc_tables.slews, arc_tables.loads)
            lines += [
                "      timing () {",
                f'        related_pin : "{arc.related}";',
                f'        timing_type : "{arc.timing_type}";',
                f'        timing_sense : "{arc.timing_sense}";',
            ]
            for table in TABLES:
                if table not in arc_tables.tables:
                    continue
                lines += [
                    f'        {table} ("{name}") {{',
                    f"          index_1 ({_index(arc_tables.slews)});",
                    f"          index_2 ({_index(arc_tables.loads)});",
                    f"          values ({_values(arc_tables.tables[table], ' ' * 18)});",
                    "        }",
                ]
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(tables: CellTables, path: Path, command: str) -> Path:
    header = tables.corner.header
    templates = {}
    for arc in tables.arcs:
        name = template_name(arc.slews, arc.loads)
        if templates.setdefault(name, (arc.slews, arc.loads)) != (arc.slews, arc.loads):
            raise ValueError(f"{tables.cell.name}: two grids of one size ({name})")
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
    lines += cell_lines(tables)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
