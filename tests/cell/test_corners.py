from pathlib import Path

import numpy as np
import pytest

from zoma.cell import corners, nldm
from zoma.cell.cells import load_cells
from zoma.cell.corners import CornerError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "zoma.limits.toml"

ROWS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100
"""


def test_the_locked_limits_name_three_corners():
    rows = corners.read_corners(LIMITS)
    assert [(row.name, row.process, row.vdd, row.temp) for row in rows.values()] == [
        ("tt", "tt", 1.8, 25.0), ("ss", "ss", 1.6, 100.0), ("ff", "ff", 1.95, -40.0)]


def test_a_missing_key_or_a_corner_not_listed_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(ROWS.replace('vdd = 1.6\n', ''))
    with pytest.raises(CornerError, match="corner row 2 has no vdd"):
        corners.read_corners(path)
    path.write_text(ROWS)
    with pytest.raises(CornerError, match="has no corner nokit; it names tt, ss"):
        corners.corner_row("nokit", path)
    path.write_text(ROWS.replace('temp = 100', 'temp = "hot"'))
    with pytest.raises(CornerError, match="corner ss temp 'hot' is not a number"):
        corners.read_corners(path)
    with pytest.raises(CornerError, match="not found"):
        corners.read_corners(tmp_path / "none.toml")


def test_the_header_must_name_the_rows_supply_and_temperature():
    row = corners.CornerRow("ss", "ss", 1.6, 100.0)
    corners.check_header(row, 1.6, 100.0, "ss.lib")
    with pytest.raises(CornerError, match="supply 1.8 against 1.6"):
        corners.check_header(row, 1.8, 100.0, "ss.lib")
    with pytest.raises(CornerError, match="temperature 25 against 100"):
        corners.check_header(row, 1.6, 25.0, "ss.lib")


@pytest.mark.parametrize("name, vdd, temp, slew", [("tt", 1.8, 25.0, 1.5), ("ss", 1.6, 100.0, 5.0),
                                                   ("ff", 1.95, -40.0, 1.5)])
def test_each_corner_reads_its_own_header_and_index(kit, name, vdd, temp, slew):
    corner = nldm.open_corner(kit, name, LIMITS)
    assert (corner.section, corner.vdd, corner.temp) == (name, vdd, temp)
    cell = load_cells()["sky130_fd_sc_hd__dfrtp_2"]
    slews, loads = nldm.arc_index(kit, corner, cell, cell.arcs[0])
    assert slews[-1] == pytest.approx(slew)


def test_a_missing_shipped_file_fails_by_name(kit, monkeypatch, tmp_path):
    monkeypatch.setattr(type(kit), "liberty", lambda self, corner: tmp_path / "sky130_fd_sc_hd__ss_100C_1v60.lib")
    with pytest.raises(Exception, match="sky130_fd_sc_hd__ss_100C_1v60.lib"):
        nldm.open_corner(kit, "ss", LIMITS)


def arc_tables(kit, corner, cell, arc, slews=None, loads=None):
    own_slews, own_loads = nldm.arc_index(kit, corner, cell, arc)
    slews, loads = slews or own_slews, loads or own_loads
    return nldm.ArcTables(arc, tuple(slews), tuple(loads), {"cell_rise": np.ones((len(slews), len(loads)))}, {})


def test_an_index_of_another_corner_fails(kit):
    cell = load_cells()["sky130_fd_sc_hd__dfrtp_2"]
    tt, ss = nldm.open_corner(kit, "tt", LIMITS), nldm.open_corner(kit, "ss", LIMITS)
    own = arc_tables(kit, tt, cell, cell.arcs[0])
    nldm.check_index(kit, tt, cell, [own])
    with pytest.raises(nldm.CharacterisationError, match="slew axis is not the index of ss"):
        nldm.check_index(kit, ss, cell, [own])


def test_an_index_past_the_pins_max_capacitance_fails(kit):
    """sdfxtp_1 on dfrtp_2's index at tt ends at 322 fF against the pin's 163 fF"""
    tt = nldm.open_corner(kit, "tt", LIMITS)
    dfrtp, sdfxtp = load_cells()["sky130_fd_sc_hd__dfrtp_2"], load_cells()["sky130_fd_sc_hd__sdfxtp_1"]
    slews, loads = nldm.arc_index(kit, tt, dfrtp, dfrtp.arcs[0])
    borrowed = arc_tables(kit, tt, sdfxtp, sdfxtp.arcs[0], list(slews), list(loads))
    with pytest.raises(nldm.CharacterisationError,
                       match="ends at 0.322276 pF, past the pin's max_capacitance 0.162974"):
        nldm.check_index(kit, tt, sdfxtp, [borrowed])


def test_at_ss_the_own_index_passes_though_it_ends_past_the_pins_limit(kit):
    ss = nldm.open_corner(kit, "ss", LIMITS)
    cell = load_cells()["sky130_fd_sc_hd__sdfxtp_1"]
    own = arc_tables(kit, ss, cell, cell.arcs[0])
    assert own.loads[-1] > 0.3
    nldm.check_index(kit, ss, cell, [own])


def test_the_window_stretches_at_ss_alone(kit):
    assert nldm.table_window(0.1, 1.0, 3.0) == pytest.approx((21.0, 21.0 + 0.1 + 18.0))
    assert nldm.table_window(0.1, 0.5) == pytest.approx((5.25, 5.25 + 0.1 + 3.75))
    windows = {name: nldm.open_corner(kit, name, LIMITS).window for name in ("tt", "ss", "ff")}
    assert windows == {"tt": 1.0, "ss": 3.0, "ff": 1.0}


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*/*.lib")),
                         ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_every_committed_file_lies_on_its_corners_own_index(kit, path):
    corner = nldm.open_corner(kit, path.parent.name, LIMITS)
    missing = nldm.check_file_index(kit, corner, load_cells()[path.stem], path)
    # dfrtp_2's clear arc is built at tt alone; its row at ff stands in signoff/pending
    expected = ["RESET_B"] if (path.parent.name, path.stem) == ("ff", "sky130_fd_sc_hd__dfrtp_2") else []
    assert [arc.related for arc in missing] == expected


def test_a_committed_file_under_another_corner_fails(kit):
    ff = nldm.open_corner(kit, "ff", LIMITS)
    path = ROOT / "lib" / "tt" / "sky130_fd_sc_hd__dfrtp_2.lib"
    with pytest.raises(nldm.CharacterisationError, match="load axis is not the index of ff"):
        nldm.check_file_index(kit, ff, load_cells()["sky130_fd_sc_hd__dfrtp_2"], path)
