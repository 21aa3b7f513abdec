import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zoma import kit as kitmod
from zoma.cell import liberty, nldm
from zoma.cell.cells import load_cells, toggling_states

CASES = Path(__file__).parents[1] / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_2"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
DFBBP = "sky130_fd_sc_hd__dfbbp_1"
COMMAND = "zoma cells --cell sky130_fd_sc_hd__dfrtp_2 --corner tt"

SLEWS = (0.01, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.05, 0.2)
BASES = {"cell_rise": 0.31, "rise_transition": 0.052, "cell_fall": 0.47, "fall_transition": 0.083}
SIGMA_BASES = {"cell_rise": 0.123, "rise_transition": 0.047, "cell_fall": 0.181, "fall_transition": 0.069}
SOURCE = "winning_fit"
NOTE = "delvto sensitivities by orthogonal design, 3 sigma checked against Monte Carlo"

CELLS = load_cells()
BRACE = re.compile(r"[{}]")


def grid_table(base, slews=SLEWS, loads=LOADS):
    i, j = np.meshgrid(range(len(slews)), range(len(loads)), indexing="ij")
    return base + 0.1 * i + 0.001 * j


SIGMA = {name: grid_table(base) / 10 for name, base in SIGMA_BASES.items()}
FIRST_SIGMA = f"{SIGMA['cell_rise'][0, 0]:.7g}"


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


@pytest.fixture(scope="module")
def sigma_written(dfrtp_tables, tmp_path_factory):
    path = tmp_path_factory.mktemp("sigma") / f"{DFRTP}.lib"
    sigma = liberty.SigmaTables(SOURCE, NOTE, {("CLK", "Q"): SIGMA})
    assert liberty.write(dfrtp_tables, path, COMMAND, sigma) == path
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
        table = group(timing, name, "delay_Q_3x4")
        assert numbers(table, "index_1") == list(SLEWS)
        assert numbers(table, "index_2") == list(LOADS)
        read = values(table)
        assert read.shape == (3, 4)
        np.testing.assert_allclose(read, expected[name], rtol=1e-7, err_msg=name)

    template = group(text, "lu_table_template", "delay_Q_3x4")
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


def test_opensta_reads_sigma_without_warning(sigma_written, tmp_path):
    output = run_sta(tmp_path, f"read_liberty {sigma_written}\nputs [get_name [get_lib_cells */{DFRTP}]]\n")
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


def test_opensta_reads_sigma_by_edge_and_type(sigma_written, tmp_path):
    script = "\n".join([
        f"read_liberty {sigma_written}",
        f"read_verilog {CASES / 'dfrtp_2_top.v'}",
        "link_design top",
        "sta::set_pocv_mode normal",
        "create_clock -name clk -period 10 [get_ports clk]",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {SLEWS[1]} [get_ports clk]",
        f"set_load {LOADS[2]} [get_ports q]",
        "report_dcalc -from inst/CLK -to inst/Q -digits 6",
    ]) + "\n"
    output = run_sta(tmp_path, script)
    for edge, arrow in (("rise", "^"), ("fall", "v")):
        block = output[output.index(f"CLK ^ -> Q {arrow}"):]
        block = block[:block.index("Driver waveform slew")]
        for quantity, table in (("Delay", f"cell_{edge}"), ("Slew", f"{edge}_transition")):
            for kind in liberty.SIGMA_TYPES:
                found = re.search(rf"{quantity} sigma\({kind}\) = ([0-9.eE+-]+)", block)
                assert found, block
                assert float(found[1]) == pytest.approx(SIGMA[table][1, 2], abs=2e-6), (edge, quantity, kind)
    assert SIGMA["cell_rise"][1, 2] != pytest.approx(SIGMA["cell_fall"][1, 2], abs=1e-3)


# templates

def test_grids_of_one_size_on_one_output_fail(corner, tmp_path):
    cell = CELLS[DLXTP]
    other = (0.02, 0.2, 0.6)
    tables = cell_tables(corner, cell, [arc_tables(cell, cell.arcs[0]), arc_tables(cell, cell.arcs[1], slews=other)])
    path = tmp_path / "clash.lib"
    with pytest.raises(ValueError, match="two grids of one size for one output"):
        liberty.write(tables, path, COMMAND)
    assert not path.exists()


def test_one_grid_shared_by_two_arcs_of_one_output(corner, tmp_path):
    cell = CELLS[DLXTP]
    tables = cell_tables(corner, cell, [arc_tables(cell, arc) for arc in cell.arcs])
    text = liberty.write(tables, tmp_path / "shared.lib", COMMAND).read_text()
    assert re.findall(r'lu_table_template \("(delay\w+)"\)', text) == ["delay_Q_3x4"]


def test_grids_of_one_size_on_two_outputs(corner, tmp_path):
    cell = CELLS[DFBBP]
    other = (0.0005, 0.005, 0.03, 0.15)
    tables = cell_tables(corner, cell, [arc_tables(cell, cell.arcs[0]), arc_tables(cell, cell.arcs[1], loads=other)])
    text = liberty.write(tables, tmp_path / "two.lib", COMMAND).read_text()

    assert numbers(group(text, "lu_table_template", "delay_Q_3x4"), "index_2") == list(LOADS)
    assert numbers(group(text, "lu_table_template", "delay_Q_N_3x4"), "index_2") == list(other)
    timing = group(group(group(text, "cell", DFBBP), "pin", "Q_N"), "timing")
    assert numbers(group(timing, "cell_rise", "delay_Q_N_3x4"), "index_2") == list(other)
    assert attribute(group(group(text, "cell", DFBBP), "pin", "Q_N"), "max_capacitance") == "0.15"


def test_grids_of_two_sizes(corner, tmp_path):
    cell = CELLS[DFBBP]
    small = (0.02, 0.2)
    tables = cell_tables(corner, cell, [arc_tables(cell, cell.arcs[0]), arc_tables(cell, cell.arcs[1], slews=small)])
    text = liberty.write(tables, tmp_path / "two.lib", COMMAND).read_text()

    assert numbers(group(text, "lu_table_template", "delay_Q_N_2x4"), "index_1") == list(small)
    assert numbers(group(text, "lu_table_template", "delay_Q_3x4"), "index_1") == list(SLEWS)
    timing = group(group(group(text, "cell", DFBBP), "pin", "Q_N"), "timing")
    assert values(group(timing, "cell_rise", "delay_Q_N_2x4")).shape == (2, 4)


# sigma tables

def read_sigma(path):
    return liberty.read_sigma(path, DFRTP, "CLK", "Q")


def saved(folder, text):
    path = folder / "edited.lib"
    path.write_text(text)
    return path


def after_note(text, old, new):
    """Replace the first old that follows the sigma source comment."""
    start = text.index("/* sigma source")
    assert old in text[start:]
    return text[:start] + text[start:].replace(old, new, 1)


def sigma_group(text, kind, sigma_type):
    match = re.search(rf'\n\s*{kind} \("delay_Q_3x4"\) \{{\s*sigma_type : "{sigma_type}";[^}}]*\}}', text)
    assert match, f"no {kind} {sigma_type}"
    return match.group()


def test_sigma_round_trip(sigma_written):
    entries = np.concatenate([table.ravel() for table in SIGMA.values()])
    assert len(set(entries.round(9))) == entries.size

    read = read_sigma(sigma_written)
    assert list(read) == list(liberty.SIGMA_GROUPS)
    for name, table in SIGMA.items():
        early, late = read[name]["early"], read[name]["late"]
        assert early.slews == SLEWS and early.loads == LOADS
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                assert early.at(slew, load) == pytest.approx(table[i, j], rel=1e-6), (name, slew, load)
                assert late.at(slew, load) == early.at(slew, load)

    comments = [line.strip() for line in sigma_written.read_text().splitlines() if "sigma source" in line]
    assert comments == [f"/* sigma source: {SOURCE}; {NOTE} */"]
    assert liberty.sigma_source(sigma_written, DFRTP) == SOURCE
    assert liberty.has_sigma(sigma_written, DFRTP)


def test_no_sigma(written):
    assert not liberty.has_sigma(written, DFRTP)
    assert liberty.sigma_source(written, DFRTP) is None
    with pytest.raises(liberty.LibertyError, match="ocv_sigma_cell_rise: no early or late group"):
        read_sigma(written)


def test_sigma_on_grid_only(sigma_written):
    table = read_sigma(sigma_written)["cell_rise"]["early"]
    assert table.at(SLEWS[-1], LOADS[-1]) == pytest.approx(SIGMA["cell_rise"][-1, -1], rel=1e-6)
    with pytest.raises(liberty.LibertyError, match="slew 0.3 is on no grid line"):
        table.at(0.3, LOADS[0])
    with pytest.raises(liberty.LibertyError, match="load 0.03 is on no grid line"):
        table.at(SLEWS[0], 0.03)


def test_sigma_axes_exchanged(sigma_written, tmp_path):
    text = sigma_written.read_text()
    axes = re.compile(r'((?:lu_table_template|ocv_sigma_\w+) \("delay_Q_3x4"\) \{[^{}]*?)'
                      r'index_1 (\("[^"]*"\));(\s*)index_2 (\("[^"]*"\));')
    exchanged, count = axes.subn(r"\1index_1 \4;\3index_2 \2;", text)
    assert count == 1 + 2 * len(SIGMA)
    with pytest.raises(liberty.LibertyError):
        read_sigma(saved(tmp_path, exchanged))["cell_rise"]["early"].at(SLEWS[0], LOADS[-1])

    variables = 'variable_1 : "input_net_transition";\n    variable_2 : "total_output_net_capacitance";'
    assert text.count(variables) == 1
    swapped = 'variable_1 : "total_output_net_capacitance";\n    variable_2 : "input_net_transition";'
    with pytest.raises(liberty.LibertyError, match="variable_1 total_output_net_capacitance"):
        read_sigma(saved(tmp_path, text.replace(variables, swapped)))


def test_sigma_edges_exchanged(sigma_written, tmp_path):
    text = sigma_written.read_text()
    text = text.replace("ocv_sigma_cell_rise", "EDGE").replace("ocv_sigma_cell_fall", "ocv_sigma_cell_rise")
    read = read_sigma(saved(tmp_path, text.replace("EDGE", "ocv_sigma_cell_fall")))

    value = read["cell_rise"]["early"].at(SLEWS[1], LOADS[2])
    assert value == pytest.approx(SIGMA["cell_fall"][1, 2], rel=1e-6)
    assert value != pytest.approx(SIGMA["cell_rise"][1, 2], rel=1e-3)


@pytest.mark.parametrize("old, new, problem", [
    pytest.param(f'values ("{FIRST_SIGMA}', 'values ("0.0x12', "'0.0x12' is not a number", id="not a number"),
    pytest.param(f"{FIRST_SIGMA}, ", "", r"values rows of \[3, 4, 4\]", id="row short"),
    pytest.param(f'("{FIRST_SIGMA},', '("0,', "finite and > 0", id="zero"),
    pytest.param(f'("{FIRST_SIGMA},', f'("-{FIRST_SIGMA},', "finite and > 0", id="negative"),
    pytest.param('sigma_type : "early"', 'sigma_type : "early_and_late"', "early_and_late is not one of",
                 id="early and late"),
    pytest.param('sigma_type : "late";', "", "sigma_type missing", id="no sigma type"),
    pytest.param('("delay_Q_3x4")', '("delay_4x3")', "delay_4x3 is not one lu_table_template", id="template"),
])
def test_sigma_garbled(sigma_written, tmp_path, old, new, problem):
    path = saved(tmp_path, after_note(sigma_written.read_text(), old, new))
    with pytest.raises(liberty.LibertyError, match=f"{re.escape(str(path))}.*cell {DFRTP}, arc CLK -> Q.*{problem}"):
        read_sigma(path)


def test_sigma_group_missing(sigma_written, tmp_path):
    text = sigma_written.read_text()
    late = sigma_group(text, "ocv_sigma_fall_transition", "late")
    with pytest.raises(liberty.LibertyError, match="ocv_sigma_fall_transition: no late group"):
        read_sigma(saved(tmp_path, text.replace(late, "")))


def test_sigma_group_twice(sigma_written, tmp_path):
    text = sigma_written.read_text()
    early = sigma_group(text, "ocv_sigma_cell_fall", "early")
    with pytest.raises(liberty.LibertyError, match=r"ocv_sigma_cell_fall \(early\): given twice"):
        read_sigma(saved(tmp_path, text.replace(early, early + early)))


def test_sigma_in_picoseconds(sigma_written, tmp_path):
    text = sigma_written.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    with pytest.raises(liberty.LibertyError, match="time_unit 1ps"):
        read_sigma(saved(tmp_path, text))


def test_sigma_file_missing(tmp_path):
    path = tmp_path / "missing.lib"
    with pytest.raises(liberty.LibertyError, match="not found"):
        read_sigma(path)
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.sigma_source(path, DFRTP)
    with pytest.raises(liberty.LibertyError, match="not found"):
        liberty.has_sigma(path, DFRTP)


def test_sigma_lookups_fail(sigma_written, tmp_path):
    with pytest.raises(liberty.LibertyError, match="0 cell groups sky130_fd_sc_hd__dfxtp_1"):
        liberty.read_sigma(sigma_written, "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q")
    with pytest.raises(liberty.LibertyError, match="0 output pins Q_N"):
        liberty.read_sigma(sigma_written, DFRTP, "CLK", "Q_N")
    with pytest.raises(liberty.LibertyError, match="0 timing groups with related_pin D"):
        liberty.read_sigma(sigma_written, DFRTP, "D", "Q")
    with pytest.raises(liberty.LibertyError, match=r"edited.lib:\d+: cannot parse"):
        read_sigma(saved(tmp_path, sigma_written.read_text().replace("sigma_type :", "sigma_type =", 1)))


def test_sigma_source_garbled(sigma_written, tmp_path):
    text = sigma_written.read_text()
    comment = f"/* sigma source: {SOURCE}; {NOTE} */"
    groups = re.sub(r'\n\s*ocv_sigma_\w+ \("delay_Q_3x4"\) \{[^}]*\}', "", text)
    assert "ocv_sigma" not in groups

    with pytest.raises(liberty.LibertyError, match="sigma sources measured, winning_fit"):
        liberty.sigma_source(saved(tmp_path, text.replace(comment, comment + comment.replace(SOURCE, "measured"))),
                             DFRTP)
    with pytest.raises(liberty.LibertyError, match="sigma groups without a sigma source comment"):
        liberty.sigma_source(saved(tmp_path, text.replace(comment, "")), DFRTP)
    with pytest.raises(liberty.LibertyError, match="a sigma source comment without sigma groups"):
        liberty.sigma_source(saved(tmp_path, groups), DFRTP)


# sigma writer

def with_entry(name, value):
    table = SIGMA[name].copy()
    table[1, 2] = value
    return {**SIGMA, name: table}


@pytest.mark.parametrize("source, note, arcs, problem", [
    pytest.param(SOURCE, NOTE, {("CLK", "Q"): {**SIGMA, "cell_rise": SIGMA["cell_rise"][:, :3]}},
                 r"cell_rise: sigma shape \(3, 3\), expected \(3, 4\)", id="shape"),
    pytest.param(SOURCE, NOTE, {("CLK", "Q"): with_entry("cell_fall", np.nan)}, "finite and > 0", id="nan"),
    pytest.param(SOURCE, NOTE, {("CLK", "Q"): with_entry("rise_transition", 0.0)}, "finite and > 0", id="zero"),
    pytest.param(SOURCE, NOTE, {("D", "Q"): SIGMA}, "not among the tables", id="arc"),
    pytest.param(SOURCE, NOTE, {("CLK", "Q"): {name: SIGMA[name] for name in ("cell_rise", "cell_fall")}},
                 "do not match the nominal tables", id="missing table"),
    pytest.param("Winning fit", NOTE, {("CLK", "Q"): SIGMA}, "not a plain word", id="source"),
    pytest.param(SOURCE, "ends */ early", {("CLK", "Q"): SIGMA}, "one comment line", id="note"),
])
def test_sigma_write_fails(dfrtp_tables, tmp_path, source, note, arcs, problem):
    path = tmp_path / "sigma.lib"
    with pytest.raises(ValueError, match=problem):
        liberty.write(dfrtp_tables, path, COMMAND, liberty.SigmaTables(source, note, arcs))
    assert not path.exists()


def test_sigma_only_for_its_arcs(corner, tmp_path):
    cell = CELLS[DFBBP]
    tables = cell_tables(corner, cell, [arc_tables(cell, arc) for arc in cell.arcs])
    sigma = liberty.SigmaTables(SOURCE, NOTE, {("CLK", "Q_N"): SIGMA})
    path = liberty.write(tables, tmp_path / "one.lib", COMMAND, sigma)

    assert "ocv_sigma" not in group(group(path.read_text(), "cell", DFBBP), "pin", "Q")
    assert liberty.read_sigma(path, DFBBP, "CLK", "Q_N")["fall_transition"]["late"].values.shape == (3, 4)
    with pytest.raises(liberty.LibertyError, match="ocv_sigma_cell_rise: no early or late group"):
        liberty.read_sigma(path, DFBBP, "CLK", "Q")
    assert liberty.sigma_source(path, DFBBP) == SOURCE


def test_sigma_index_from_template(sigma_written, tmp_path):
    text = sigma_written.read_text()
    index = f'index_1 ("{", ".join(map(str, SLEWS))}");'
    read = read_sigma(saved(tmp_path, after_note(text, index, "")))
    assert read["cell_rise"]["early"].slews == SLEWS

    bare = after_note(text.replace(index, "", 1), index, "")
    assert "index_1" not in group(bare, "lu_table_template", "delay_Q_3x4")
    with pytest.raises(liberty.LibertyError, match=r"ocv_sigma_cell_rise \(early\): 0 index_1"):
        read_sigma(saved(tmp_path, bare))


# asynchronous arcs in OpenSTA: a swapped clear or preset loads without a warning and times the wrong edge

ROOT = Path(__file__).parents[2]
EDGE_SIGNS = {"rise": "^", "fall": "v"}
EDGE_PAIR = re.compile(r"^\s+([v^]) -> ([v^])\s")
COMMITTED = sorted((ROOT / "lib").glob("*/*.lib"))


def reported_pairs(output, related, pin):
    """Edge pairs of the arc's block in report_edges output."""
    pairs, inside = [], False
    for line in output.splitlines():
        if re.match(rf"^{related} -> {pin}\b", line):
            inside = True
            continue
        if inside and not line.startswith(" "):
            break
        match = EDGE_PAIR.match(line) if inside else None
        if match:
            pairs.append(f"{match.group(1)} -> {match.group(2)}")
    return pairs


def edges_script(path, cell, arcs):
    ports = ", ".join(f".{pin}({pin.lower()})" for pin in (*cell.inputs, *cell.outputs))
    verilog = (f"module top ({', '.join(pin.lower() for pin in (*cell.inputs, *cell.outputs))});\n"
               + "".join(f"  input {pin.lower()};\n" for pin in cell.inputs)
               + "".join(f"  output {pin.lower()};\n" for pin in cell.outputs)
               + f"  {cell.name} u ({ports});\nendmodule\n")
    lines = [f"read_liberty {path}", "read_verilog top.v", "link_design top"]
    lines += [f"report_edges -from u/{arc.related} -to u/{arc.output}" for arc in arcs]
    return verilog, "\n".join(lines) + "\n"


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_asynchronous_arcs_time_the_edges_of_cells_toml(path, tmp_path):
    cell = load_cells()[path.stem]
    arcs = [arc for arc in cell.arcs if arc.timing_type in ("clear", "preset")
            and kitmod.timing_count(path, cell.name, arc.output, arc.related)]
    if not arcs:
        return
    verilog, script = edges_script(path, cell, arcs)
    (tmp_path / "top.v").write_text(verilog)
    output = run_sta(tmp_path, script)
    for arc in arcs:
        expected = sorted({f"{EDGE_SIGNS[state.input_edge]} -> {EDGE_SIGNS[state.output_edge]}"
                           for state in toggling_states(cell, arc)})
        assert sorted(reported_pairs(output, arc.related, arc.output)) == expected, arc


def test_the_dfrtp_2_clear_arc_is_a_falling_pair(tmp_path):
    path = ROOT / "lib" / "tt" / f"{DFRTP}.lib"
    cell = load_cells()[DFRTP]
    arc = next(arc for arc in cell.arcs if arc.timing_type == "clear")
    verilog, script = edges_script(path, cell, [arc])
    (tmp_path / "top.v").write_text(verilog)
    assert reported_pairs(run_sta(tmp_path, script), "RESET_B", "Q") == ["v -> v"]


def test_a_clear_arc_written_as_preset_reports_the_other_edge(tmp_path):
    path = tmp_path / "swapped.lib"
    text = (ROOT / "lib" / "tt" / f"{DFRTP}.lib").read_text()
    assert 'timing_type : "clear";' in text
    path.write_text(text.replace('timing_type : "clear";', 'timing_type : "preset";'))
    cell = load_cells()[DFRTP]
    arc = next(arc for arc in cell.arcs if arc.timing_type == "clear")
    verilog, script = edges_script(path, cell, [arc])
    (tmp_path / "top.v").write_text(verilog)
    assert reported_pairs(run_sta(tmp_path, script), "RESET_B", "Q") != ["v -> v"]
