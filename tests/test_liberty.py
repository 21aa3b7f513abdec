import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zoma import liberty, nldm
from zoma.cells import load_cells

CASES = Path(__file__).parent / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_2"
DFBBP = "sky130_fd_sc_hd__dfbbp_1"
COMMAND = "zoma cells --cell sky130_fd_sc_hd__dfrtp_2 --corner tt"

SLEWS = (0.01, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.05, 0.2)
BASES = {"cell_rise": 0.31, "rise_transition": 0.052, "cell_fall": 0.47, "fall_transition": 0.083}

CELLS = load_cells()
BRACE = re.compile(r"[{}]")


def grid_table(base, slews=SLEWS, loads=LOADS):
    i, j = np.meshgrid(range(len(slews)), range(len(loads)), indexing="ij")
    return base + 0.1 * i + 0.001 * j


def arc_tables(cell, arc, slews=SLEWS, loads=LOADS):
    tables = {name: grid_table(base, slews, loads) for name, base in BASES.items()}
    return nldm.ArcTables(arc=arc, slews=slews, loads=loads, tables=tables,
                          states={"rise": ["D&RESET_B"], "fall": ["!D&RESET_B"]})


def cell_tables(corner, cell, arcs):
    capacitance = {pin: {"rise": 0.0017 + 0.001 * index, "fall": 0.0019 + 0.001 * index}
                   for index, pin in enumerate(cell.inputs)}
    return nldm.CellTables(cell=cell, corner=corner, area=26.2752, capacitance=capacitance, arcs=arcs,
                           decks=len(arcs) + 1, simulated=0, points=len(SLEWS) * len(LOADS))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def corner(kit):
    return nldm.open_corner(kit, "tt")


@pytest.fixture(scope="module")
def dfrtp_tables(corner):
    cell = CELLS[DFRTP]
    return cell_tables(corner, cell, [arc_tables(cell, cell.arcs[0])])


@pytest.fixture(scope="module")
def written(dfrtp_tables, tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / f"{DFRTP}.lib"
    assert liberty.write(dfrtp_tables, path, COMMAND) == path
    return path


# small liberty reader

def group(text, kind, *names):
    """Body of the first group kind ("name", ...) { ... }."""
    label = r"\s*,\s*".join(f'"{re.escape(name)}"' for name in names)
    match = re.search(rf"\b{kind}\s*\(\s*{label}\s*\)\s*\{{", text)
    assert match, f"no group {kind} {names}"
    depth = 1
    position = match.end()
    while depth:
        brace = BRACE.search(text, position)
        assert brace, f"group {kind} {names} is not closed"
        depth += 1 if brace.group() == "{" else -1
        position = brace.end()
    return text[match.end():position - 1]


def attribute(text, name):
    found = re.findall(rf'^\s*{name}\s*:\s*"?([^";]*?)"?\s*;', text, re.MULTILINE)
    assert len(found) == 1, f"{name} found {len(found)} times"
    return found[0]


def numbers(text, name):
    found = re.findall(rf'^\s*{name}\s*\(\s*"([^"]*)"\s*\)\s*;', text, re.MULTILINE)
    assert len(found) == 1, f"{name} found {len(found)} times"
    return [float(value) for value in found[0].split(",")]


def values(text):
    found = re.findall(r"^\s*values\s*\((.*?)\)\s*;", text, re.MULTILINE | re.DOTALL)
    assert len(found) == 1
    return np.array([[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', found[0])])


def complex_pairs(text, name):
    return {key: float(value) for key, value in re.findall(rf'^\s*{name}\s*\(\s*"(\w+)"\s*,\s*([^)]*)\)\s*;',
                                                            text, re.MULTILINE)}


# written file

def test_tables_by_slew_and_load(written, dfrtp_tables):
    text = written.read_text()
    timing = group(group(group(text, "cell", DFRTP), "pin", "Q"), "timing")
    expected = dfrtp_tables.arcs[0].tables
    entries = np.concatenate([table.ravel() for table in expected.values()])
    assert len(set(entries.round(9))) == entries.size

    for name in liberty.TABLES:
        table = group(timing, name, "delay_3x4")
        assert numbers(table, "index_1") == list(SLEWS)
        assert numbers(table, "index_2") == list(LOADS)
        read = values(table)
        assert read.shape == (3, 4)
        np.testing.assert_allclose(read, expected[name], rtol=1e-7, err_msg=name)

    template = group(text, "lu_table_template", "delay_3x4")
    assert attribute(template, "variable_1") == "input_net_transition"
    assert attribute(template, "variable_2") == "total_output_net_capacitance"
    assert numbers(template, "index_1") == list(SLEWS)
    assert numbers(template, "index_2") == list(LOADS)


def test_cell_attributes(written, dfrtp_tables):
    text = written.read_text()
    cell = group(text, "cell", DFRTP)
    assert float(attribute(cell, "area")) == 26.2752

    ff = group(cell, "ff", "IQ", "IQ_N")
    assert attribute(ff, "clocked_on") == "CLK"
    assert attribute(ff, "next_state") == "D"
    assert attribute(ff, "clear") == "!RESET_B"

    for pin, caps in dfrtp_tables.capacitance.items():
        body = group(cell, "pin", pin)
        assert caps["rise"] != caps["fall"]
        assert float(attribute(body, "capacitance")) == pytest.approx((caps["rise"] + caps["fall"]) / 2, rel=1e-6)
        assert float(attribute(body, "rise_capacitance")) == pytest.approx(caps["rise"], rel=1e-6)
        assert float(attribute(body, "fall_capacitance")) == pytest.approx(caps["fall"], rel=1e-6)
        assert attribute(body, "direction") == "input"
    assert attribute(group(cell, "pin", "CLK"), "clock") == "true"
    assert attribute(group(cell, "pin", "D"), "clock") == "false"

    output = group(cell, "pin", "Q")
    assert attribute(output, "direction") == "output"
    assert attribute(output, "function") == "IQ"
    timing = group(output, "timing")
    assert attribute(timing, "related_pin") == "CLK"
    assert attribute(timing, "timing_type") == "rising_edge"
    assert attribute(timing, "timing_sense") == "non_unate"


def test_library_header(written, corner):
    header = corner.header
    text = written.read_text()
    top = text[:text.index("  cell (")]

    for name, value in header.thresholds.items():
        assert float(attribute(top, name)) == value, name
    for name, value in header.units.items():
        assert attribute(top, name) == value, name
    assert attribute(top, "delay_model") == header.delay_model
    assert float(attribute(top, "slew_derate_from_library")) == header.slew_derate_from_library
    load = re.search(r'capacitive_load_unit\s*\(\s*([^,]+),\s*"(\w+)"\s*\)', top)
    assert (float(load[1]), load[2]) == header.capacitive_load_unit

    conditions = header.operating_conditions
    body = group(top, "operating_conditions", conditions["name"])
    for name in ("process", "temperature", "voltage"):
        assert float(attribute(body, name)) == conditions[name], name
    assert attribute(body, "tree_type") == conditions["tree_type"]
    assert attribute(top, "default_operating_conditions") == header.default_operating_conditions
    assert complex_pairs(top, "voltage_map") == header.voltage_map

    wave = group(top, "normalized_driver_waveform", header.driver_waveform.template)
    np.testing.assert_allclose(values(wave), header.driver_waveform.times, rtol=1e-6)


def test_first_line_names_command(written):
    first = written.read_text().splitlines()[0]
    assert first.startswith("/*") and first.endswith("*/")
    assert "generated" in first
    assert COMMAND in first


# other readers

def run_sta(folder, script):
    path = folder / "script.tcl"
    path.write_text(script)
    done = subprocess.run([tool("sta"), "-no_init", "-exit", str(path)], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    problems = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert not problems, "\n".join(problems)
    return done.stdout


def test_opensta_reads_without_warning(written, tmp_path):
    output = run_sta(tmp_path, f"read_liberty {written}\nputs [get_name [get_lib_cells */{DFRTP}]]\n")
    assert DFRTP in output


def test_yosys_reads(written, tmp_path):
    done = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {written}"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr


def opensta_delay(folder, written, slew, load):
    script = "\n".join([
        f"read_liberty {written}",
        f"read_verilog {CASES / 'dfrtp_2_top.v'}",
        "link_design top",
        "create_clock -name clk -period 10 [get_ports clk]",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {slew} [get_ports clk]",
        f"set_load {load} [get_ports q]",
        "report_dcalc -from inst/CLK -to inst/Q -digits 6",
    ]) + "\n"
    output = run_sta(folder, script)
    match = re.search(r"CLK \^ -> Q \^.*?input_net_transition = ([0-9.]+).*?total_output_net_capacitance = ([0-9.]+)"
                      r".*?Delay = ([0-9.eE+-]+)", output, re.DOTALL)
    assert match, output
    assert float(match[1]) == pytest.approx(slew, abs=1e-6)
    assert float(match[2]) == pytest.approx(load, abs=1e-6)
    return float(match[3])


def bilinear(slews, loads, table, slew, load):
    i = int(np.searchsorted(slews, slew)) - 1
    j = int(np.searchsorted(loads, load)) - 1
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * table[i, j] + x * (1 - y) * table[i + 1, j]
            + (1 - x) * y * table[i, j + 1] + x * y * table[i + 1, j + 1])


def test_opensta_delay_at_grid_point(written, dfrtp_tables, tmp_path):
    table = dfrtp_tables.arcs[0].tables["cell_rise"]
    delay = opensta_delay(tmp_path, written, SLEWS[1], LOADS[2])
    assert delay == pytest.approx(table[1, 2], abs=1e-4)


def test_opensta_delay_off_grid(written, dfrtp_tables, tmp_path):
    table = dfrtp_tables.arcs[0].tables["cell_rise"]
    slew, load = 0.37, 0.13
    assert SLEWS[1] < slew < SLEWS[2] and LOADS[2] < load < LOADS[3]

    expected = bilinear(SLEWS, LOADS, table, slew, load)
    assert expected != pytest.approx(table[1, 2], abs=5e-3)
    assert opensta_delay(tmp_path, written, slew, load) == pytest.approx(expected, abs=5e-4)


# templates

def test_grids_of_one_size_fail(corner, tmp_path):
    cell = CELLS[DFBBP]
    other = (0.02, 0.2, 0.6)
    tables = cell_tables(corner, cell, [arc_tables(cell, cell.arcs[0]), arc_tables(cell, cell.arcs[1], slews=other)])
    path = tmp_path / "clash.lib"
    with pytest.raises(ValueError, match="two grids of one size"):
        liberty.write(tables, path, COMMAND)
    assert not path.exists()


def test_one_grid_shared_by_two_arcs(corner, tmp_path):
    cell = CELLS[DFBBP]
    tables = cell_tables(corner, cell, [arc_tables(cell, arc) for arc in cell.arcs])
    text = liberty.write(tables, tmp_path / "shared.lib", COMMAND).read_text()
    assert len(re.findall(r'lu_table_template \("delay_', text)) == 1
    assert attribute(group(group(text, "cell", DFBBP), "pin", "Q_N"), "function") == "IQ_N"


def test_grids_of_two_sizes(corner, tmp_path):
    cell = CELLS[DFBBP]
    small = (0.02, 0.2)
    tables = cell_tables(corner, cell, [arc_tables(cell, cell.arcs[0]), arc_tables(cell, cell.arcs[1], slews=small)])
    text = liberty.write(tables, tmp_path / "two.lib", COMMAND).read_text()

    assert numbers(group(text, "lu_table_template", "delay_2x4"), "index_1") == list(small)
    assert numbers(group(text, "lu_table_template", "delay_3x4"), "index_1") == list(SLEWS)
    timing = group(group(group(text, "cell", DFBBP), "pin", "Q_N"), "timing")
    assert values(group(timing, "cell_rise", "delay_2x4")).shape == (2, 4)
