import re
from pathlib import Path

import numpy as np
import pytest

from zoma.kit import (KitError, arc_index, cell_area, cell_ports, copy_cell_netlist, open_kit, read_header,
                      read_transistors, section_files)

CASES = Path(__file__).parent / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_2"


@pytest.fixture(scope="module")
def typical(kit):
    return read_header(kit.liberty("tt"))


@pytest.fixture(scope="module")
def dfrtp_netlist(kit, tmp_path_factory):
    return copy_cell_netlist(kit, DFRTP, tmp_path_factory.mktemp("netlists"))


# index of a shipped arc

STUDY_LOADS = {
    ("sky130_fd_sc_hd__sdfxtp_1", "CLK", "Q"): 0.162974,
    ("sky130_fd_sc_hd__edfxtp_1", "CLK", "Q"): 0.171214,
    ("sky130_fd_sc_hd__dlxtp_1", "GATE", "Q"): 0.160227,
    ("sky130_fd_sc_hd__dlxtp_1", "D", "Q"): 0.160227,
    ("sky130_fd_sc_hd__dfbbp_1", "CLK", "Q"): 0.168467,
    ("sky130_fd_sc_hd__dfbbp_1", "CLK", "Q_N"): 0.153819,
}


def test_arc_index_of_dfrtp(kit):
    slews, loads = arc_index(kit.liberty("tt"), DFRTP, "CLK", "Q")
    assert slews == (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
    assert loads == (0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276)


@pytest.mark.parametrize("arc, last_load", STUDY_LOADS.items())
def test_arc_index_of_study_cells(kit, arc, last_load):
    slews, loads = arc_index(kit.liberty("tt"), *arc)
    assert (len(slews), len(loads)) == (7, 7)
    assert (slews[0], slews[-1], loads[0], loads[-1]) == (0.01, 1.5, 0.0005, last_load)


def test_arc_index_by_related_pin():
    path = CASES / "index_cases.lib"
    assert arc_index(path, "good", "CLK", "Q") == ((0.01, 0.1, 1.5), (0.0005, 0.01, 0.16))
    assert arc_index(path, "good", "D", "Q") == ((0.02, 0.2), (0.001, 0.02))


@pytest.mark.parametrize("cell, related, output, message", [
    ("descending", "CLK", "Q", "ascend"),
    ("differing", "CLK", "Q", "differ in their index"),
    ("garbled", "CLK", "Q", "cannot read"),
    ("no_tables", "CLK", "Q", "no delay table"),
    ("good", "SCE", "Q", "0 timing groups related to SCE"),
    ("good", "CLK", "Q_N", "0 pins named Q_N"),
    ("nocell", "CLK", "Q", "no cell nocell"),
])
def test_arc_index_fails(cell, related, output, message):
    with pytest.raises(KitError, match=message):
        arc_index(CASES / "index_cases.lib", cell, related, output)


def test_arc_index_of_unclosed_cell(tmp_path):
    text = (CASES / "index_cases.lib").read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:text.index('cell ("differing")')] + 'cell ("open") {\n pin ("Q") {\n')
    with pytest.raises(KitError, match="cell open is not closed"):
        arc_index(cut, "good", "CLK", "Q")


def test_arc_index_of_a_cell_described_twice(tmp_path):
    text = (CASES / "index_cases.lib").read_text()
    good = text[text.index('    cell ("good")'):text.index('    cell ("descending")')]
    twice = tmp_path / "twice.lib"
    twice.write_text(text.replace(good, good + good))
    with pytest.raises(KitError, match="cell good is described twice"):
        arc_index(twice, "good", "CLK", "Q")


def test_arc_index_of_a_table_without_its_load_axis(tmp_path):
    text = (CASES / "index_cases.lib").read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text.replace('                    index_2 ("0.001, 0.02");\n', "", 1))
    with pytest.raises(KitError, match="needs one index_2, found 0"):
        arc_index(cut, "good", "D", "Q")


def test_arc_index_missing_file(tmp_path):
    with pytest.raises(KitError, match="not found"):
        arc_index(tmp_path / "none.lib", "good", "CLK", "Q")


# liberty headers

def test_typical_header(typical):
    assert typical.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert typical.delay_model == "table_lookup"
    assert typical.units["time_unit"] == "1ns"
    assert typical.units["current_unit"] == "1mA"
    assert typical.capacitive_load_unit == (1.0, "pf")
    assert typical.time_seconds() == pytest.approx(1e-9)
    assert typical.cap_farads() == pytest.approx(1e-12)

    thresholds = typical.thresholds
    assert thresholds["input_threshold_pct_rise"] == thresholds["output_threshold_pct_fall"] == 50
    assert thresholds["slew_lower_threshold_pct_rise"] == 20
    assert thresholds["slew_upper_threshold_pct_fall"] == 80
    assert typical.slew_derate_from_library == 1.0

    assert typical.operating_conditions["voltage"] == 1.8
    assert typical.operating_conditions["temperature"] == 25
    assert typical.voltage_map["VPWR"] == 1.8
    assert typical.vdd() == 1.8


@pytest.mark.parametrize("corner, voltage", [("ss", 1.6), ("ff", 1.95)])
def test_corner_voltage(kit, corner, voltage):
    header = read_header(kit.liberty(corner))
    assert header.vdd() == voltage
    assert header.operating_conditions["voltage"] == voltage
    assert header.voltage_map["VPWR"] == voltage


def test_ramp_spans_slew_over_middle_sixty_percent(typical):
    waveform = typical.driver_waveform
    assert waveform.name == "ramp"
    assert waveform.levels.tolist() == [0.0, 0.5, 1.0]
    np.testing.assert_allclose(waveform.times[:, -1] * 0.6, waveform.slews, rtol=1e-6)


def test_header_missing_attribute():
    with pytest.raises(KitError, match="slew_lower_threshold_pct_rise"):
        read_header(CASES / "header_no_slew_threshold.lib")


def test_header_unreadable_number(tmp_path):
    text = (CASES / "header_no_slew_threshold.lib").read_text()
    text = text.replace("nom_voltage", "slew_lower_threshold_pct_rise : 20.0;\n    nom_voltage")
    complete = tmp_path / "complete.lib"
    complete.write_text(text)
    assert read_header(complete).thresholds["slew_lower_threshold_pct_rise"] == 20

    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("nom_voltage : 1.8", "nom_voltage : 1.8V"))
    with pytest.raises(KitError, match="nom_voltage"):
        read_header(broken)


# opening the kit

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        open_kit()


def test_pdk_root_missing(tmp_path):
    missing = tmp_path / "missing"
    with pytest.raises(KitError, match=re.escape(str(missing))):
        open_kit(pdk_root=missing)


def test_unknown_kit(kit):
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit", kit.root.parent)


def test_unknown_corner(kit):
    with pytest.raises(KitError, match="xx"):
        kit.liberty("xx")


# cell netlists and layout

def test_absent_cell(kit, tmp_path):
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        copy_cell_netlist(kit, "sky130_fd_sc_hd__nocell_1", tmp_path)
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nocell_1"):
        cell_area(kit, "sky130_fd_sc_hd__nocell_1")


def test_copied_netlist(kit, dfrtp_netlist):
    lines = dfrtp_netlist.read_text().splitlines()
    origin = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert lines[0] == f"* {DFRTP} copied from {origin} by zoma"
    assert lines[-1] == ".ends"

    transistors = read_transistors(dfrtp_netlist, DFRTP)
    assert [device.name for device in transistors] == [f"X{index}" for index in range(30)]
    assert cell_ports(kit, DFRTP) == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_transistor_sizes(dfrtp_netlist):
    devices = {device.name: device for device in read_transistors(dfrtp_netlist, DFRTP)}
    assert devices["X1"].model == "sky130_fd_pr__nfet_01v8"
    assert (devices["X1"].w_um, devices["X1"].l_um) == pytest.approx((0.65, 0.15))
    assert devices["X8"].model == "sky130_fd_pr__special_nfet_01v8"
    assert (devices["X8"].w_um, devices["X8"].l_um) == pytest.approx((0.36, 0.15))
    assert devices["X15"].w_um == pytest.approx(1.0)


def test_cell_area(kit):
    assert cell_area(kit, DFRTP) == pytest.approx(9.66 * 2.72, abs=1e-6)


# model library

def test_typical_section_files(kit):
    files = section_files(kit.model_library, "tt")
    assert files[0] == kit.model_library
    assert len(files) == len(set(files))

    names = {path.relative_to(kit.model_library.parent).as_posix() for path in files
             if path.is_relative_to(kit.model_library.parent)}
    assert {"continuous/parameters_fet_tt.spice", "continuous/models_fet.spice"} <= names
    for corner in ("ss", "ff", "sf", "fs"):
        assert f"continuous/parameters_fet_{corner}.spice" not in names
        assert f"corners/{corner}.spice" not in names


def test_missing_section(kit):
    with pytest.raises(KitError, match="nosection"):
        section_files(kit.model_library, "nosection")
