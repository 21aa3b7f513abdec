from pathlib import Path

import numpy as np
import pytest
from sigmabuild import (ARC, CELL, COUNT, DFRTP, GRID_LOADS, GRID_SLEWS, NETLIST, NFET, PS, STATES, committed_rows,
                        grid_edges, grid_sigma, synthetic, written_file)

from zoma import sim
from zoma.cell import checkpoints, nldm, pendingrows, sensitivity, sigmafiles, sigmagrid, sources
from zoma.cell.checkpoints import CheckPoint, SigmaError
from zoma.cell.sigmacheck import EdgeCheck, SigmaCheck
from zoma.cell.sources import TransistorSigma

ROOT = Path(__file__).resolve().parents[2]


# committed table

def test_table_round_trip(tmp_path):
    check = synthetic(10 * PS, 12 * PS, 6 * PS, 7.2 * PS, measured_scale=1.6)
    check.corner = nldm.Corner("tt", "tt", None)
    text = sigmafiles.table_text(check, "zoma sigma", "abc1234")
    path = tmp_path / "cell_sigma.csv"
    path.write_text(text)
    rows = sigmafiles.read_table(path)
    assert len(rows) == 2 * 2 * 3
    assert sigmafiles.committed_choice(rows, DFRTP, "tt") == ("measured", {"rise": COUNT, "fall": COUNT})
    assert sigmafiles.compare_rows(text, rows) == []
    changed = text.replace(",0.6000,", ",0.6001,", 1)
    assert len(sigmafiles.compare_rows(changed, rows)) == 1


@pytest.mark.parametrize("old, new, message", [
    (",winning_fit,", ",nokit_fit,", "cannot read"), (",200,", ",20,", "outside"), (",200,", ",2x0,", "whole"),
    ("cell,corner", "cell;corner", "header")])
def test_garbled_table_fails(tmp_path, old, new, message):
    check = synthetic(10 * PS, 12 * PS, 10 * PS, 12 * PS)
    check.corner = nldm.Corner("tt", "tt", None)
    path = tmp_path / "cell_sigma.csv"
    path.write_text(sigmafiles.table_text(check, "zoma sigma", "abc1234").replace(old, new, 1))
    with pytest.raises(SigmaError, match=message):
        sigmafiles.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SigmaError, match="not found"):
        sigmafiles.read_table(tmp_path / "cell_sigma.csv")


def test_committed_table_names_a_source_and_a_count():
    rows = sigmafiles.read_table(ROOT / "reports" / "cell_sigma.csv")
    chosen, counts = sigmafiles.committed_choice(rows, DFRTP, "tt")
    assert chosen in (None, *sources.SOURCES)
    assert set(counts) == {"rise", "fall"}


def ci_fresh(factor_rise=1.0, factor_fall=1.0):
    point = checkpoints.check_points(GRID_SLEWS, GRID_LOADS, sample=True)[0]
    return [(ARC, edge, point, {quantity: np.array([grid_sigma(edge, quantity, 0, 6) * PS * factor])
                                for quantity in checkpoints.QUANTITIES})
            for edge, factor in (("rise", factor_rise), ("fall", factor_fall))]


@pytest.mark.parametrize("factor, passed", [(1 / 1.0099, True), (1 / 1.0101, False), (1 / 0.9901, True),
                                            (1 / 0.9899, False)])
def test_committed_file_within_one_percent_of_a_fresh_propagation(tmp_path, kit, factor, passed):
    path = written_file(tmp_path, kit)
    for moved in ("rise", "fall"):
        fresh = ci_fresh(**{f"factor_{moved}": factor})
        found = sigmafiles.compare_file(path, DFRTP, fresh, np.array([1.0]))
        assert len(found) == 2 * 2 * 2
        assert {item.passed for item in found if item.edge == moved} == {passed}
        assert all(item.passed and item.error == pytest.approx(0, abs=1e-6) for item in found if item.edge != moved)


def test_committed_file_at_another_ci_point_fails(tmp_path, kit):
    fresh = ci_fresh()
    other = [(arc, edge, CheckPoint("ci", 0, 5, GRID_SLEWS[0], GRID_LOADS[5], GRID_LOADS[5] / GRID_LOADS[-1]), sensitivity)
             for arc, edge, _, sensitivity in fresh]
    with pytest.raises(SigmaError, match="CI point"):
        sigmafiles.compare_file(written_file(tmp_path, kit), DFRTP, other, np.array([1.0]))


# committed files in CI

class Jobs:
    jobs = 1


@pytest.fixture
def no_decks(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a deck was run")

    monkeypatch.setattr(sim, "run_all", refuse)


def sample_check(kit, build, factor):
    """dfrtp_2's check at the ci point, whose sensitivities give the written values times factor"""
    from zoma import kit as kitmod
    from zoma import cli
    transistors = sources.transistor_sigmas(kitmod.read_transistors(cli._netlist(kit, build, DFRTP, False), DFRTP),
                                            sources.device_fits(sources.read_fits(), sources.read_shrinks()),
                                            sources.read_measured(), sources.read_gains())
    sigmas = np.array([transistor.step("measured") for transistor in transistors])
    point = checkpoints.check_points(GRID_SLEWS, GRID_LOADS, sample=True)[0]
    edges = []
    for edge in ("rise", "fall"):
        found = EdgeCheck(ARC, edge, STATES[edge], [point])
        found.sensitivities[point.key] = {}
        for quantity in checkpoints.QUANTITIES:
            sensitivity = np.zeros(len(transistors))
            sensitivity[0] = factor * grid_sigma(edge, quantity, 0, 6) * PS / sigmas[0]
            found.sensitivities[point.key][quantity] = sensitivity
        edges.append(found)
    return SigmaCheck(CELL, nldm.open_corner(kit, "tt"), "tt_mm", transistors, {}, edges, True)


def committed_run(kit, tmp_path, factor, capsys, pending=pendingrows.PENDING):
    from zoma import cli
    fits = sources.device_fits(sources.read_fits(), sources.read_shrinks())
    check = sample_check(kit, tmp_path / "build", factor)
    status = cli._committed_files(kit, check, fits, sources.read_measured(), sources.read_gains(), Jobs,
                                  tmp_path / "build", tmp_path / "lib", pending)
    return status, capsys.readouterr().out


def unstudied_file(kit, folder, tables: bool):
    """a latch file, with or without sigma tables, of a cell that has no rows in the committed table"""
    path = written_file(folder, kit)
    latch = "sky130_fd_sc_hd__dlxtp_1"
    text = path.read_text().replace(DFRTP, latch)
    if not tables:
        text = text[:text.index("        /* sigma source")] + text[text.index("      }\n    }\n  }"):]
    moved = path.with_name(f"{latch}.lib")
    moved.write_text(text)
    path.unlink()
    return moved


@pytest.mark.parametrize("row, tables, status, says", [
    (True, False, 0, "is not studied yet (study:sigma:sky130_fd_sc_hd__dlxtp_1 stands)"),
    (False, False, 1, "signoff/pending has no row study:sigma:sky130_fd_sc_hd__dlxtp_1"),
    (True, True, 1, "though reports/cell_sigma.csv has no rows of sky130_fd_sc_hd__dlxtp_1"),
])
def test_committed_file_of_an_unstudied_cell(kit, tmp_path, capsys, monkeypatch, no_decks, row, tables, status,
                                             says):
    # the committed table without the latch's rows
    table = tmp_path / "cell_sigma.csv"
    table.write_text("".join(line for line in sigmafiles.TABLE.read_text().splitlines(keepends=True)
                             if "sky130_fd_sc_hd__dlxtp_1," not in line))
    read_table = sigmafiles.read_table
    monkeypatch.setattr(sigmafiles, "read_table", lambda: read_table(table))
    unstudied_file(kit, tmp_path / "lib" / "tt", tables)
    pending = tmp_path / "pending"
    pending.write_text("study:sigma:sky130_fd_sc_hd__dlxtp_1   not built\n" if row else "study:paths   not built\n")
    found, out = committed_run(kit, tmp_path, 1.0, capsys, pending)
    assert found == status and says in out


@pytest.fixture
def measured_chosen(tmp_path, monkeypatch):
    """the committed table with dfrtp_2's measured sizes as its chosen source, whatever the study chose"""
    lines = []
    for line in sigmafiles.TABLE.read_text().splitlines(keepends=True):
        if line.startswith(f"{DFRTP},"):
            fields = line.rstrip("\n").split(",")
            fields[-1] = "yes" if fields[sigmafiles.HEADER.index("source")] == "measured" else "no"
            line = ",".join(fields) + "\n"
        lines.append(line)
    table = tmp_path / "cell_sigma.csv"
    table.write_text("".join(lines))
    read_table = sigmafiles.read_table
    monkeypatch.setattr(sigmafiles, "read_table", lambda: read_table(table))


@pytest.mark.parametrize("factor, status", [(1.0, 0), (1.0099, 0), (1.0102, 1), (0.9899, 1)])
def test_committed_file_against_the_sample_check(kit, tmp_path, capsys, no_decks, measured_chosen, factor, status):
    written_file(tmp_path / "lib" / "tt", kit)
    found, out = committed_run(kit, tmp_path, factor, capsys)
    assert found == status
    assert out.count("at the CI point") == 8


def test_committed_file_without_the_chosen_sources_tables_fails(kit, tmp_path, capsys, no_decks, measured_chosen):
    path = written_file(tmp_path / "lib" / "tt", kit)
    text = path.read_text()
    path.write_text(text[:text.index("        /* sigma source")] + text[text.index("      }\n    }\n  }"):])
    found, out = committed_run(kit, tmp_path, 1.0, capsys)
    assert found == 1 and "name the source None" in out


def test_no_committed_file_fails(kit, tmp_path, capsys, no_decks):
    status, out = committed_run(kit, tmp_path, 1.0, capsys)
    assert status == 1 and out.endswith(f"no committed Liberty file under {tmp_path / 'lib'}\n")


# a committed file without sigma tables, against the committed Monte Carlo

CI_POINT = CheckPoint("ci", 0, 6, 0.01, 0.322276, 1.0)


def fresh_at_ci(sigma_ps):
    """one transistor of unit sigma, so the propagated sigma is the sensitivity"""
    return [(ARC, edge, CI_POINT, {quantity: np.array([sigma_ps * PS]) for quantity in checkpoints.QUANTITIES})
            for edge in ("rise", "fall")]


@pytest.mark.parametrize("fresh, agrees", [(16.0, True), (16.159, True), (16.17, False), (15.83, False)])
def test_a_recomputed_winning_fit_within_one_percent_of_the_table(fresh, agrees):
    found = sigmafiles.committed_verdicts(committed_rows(), DFRTP, "tt", fresh_at_ci(fresh), np.array([1.0]))
    assert len(found) == 4 and all(item.agrees == agrees for item in found)


@pytest.mark.parametrize("mc, passed", [(16.0 / 0.8115, True), (16.0 / 0.8105, False), (16.0 / 1.2085, True),
                                        (16.0 / 1.2095, False)])
def test_a_recomputed_winning_fit_against_the_committed_band(mc, passed):
    found = sigmafiles.committed_verdicts(committed_rows(mc_ps=mc), DFRTP, "tt", fresh_at_ci(16.0), np.array([1.0]))
    assert all(item.verdict.passed == passed for item in found)


@pytest.mark.parametrize("rows, message", [
    (committed_rows()[:3], "no winning_fit row"),
    (committed_rows(count="many"), "cannot read"),
    (committed_rows(slew="10ps"), "cannot read"),
    (committed_rows(slew="0.0230506"), "was checked at"),
    (committed_rows(mc_ps=0.0), "not positive"),
])
def test_a_missing_garbled_or_moved_committed_row_fails(rows, message):
    with pytest.raises(SigmaError, match=message):
        sigmafiles.committed_verdicts(rows, DFRTP, "tt", fresh_at_ci(16.0), np.array([1.0]))


# the study's rows of a fit that passes at the CI points, 0.95 of 20 ps, and misses at the far point
STUDY = committed_rows(sigma_ps=19.0) + committed_rows(point="far", ratio="0.6")


@pytest.mark.parametrize("fresh, row, rows, status, says", [
    (16.0, True, committed_rows(), 0, "ratio 0.800"),                       # misses, its row stands
    (16.0, False, committed_rows(), 1, "signoff/pending has no row"),
    (19.0, True, committed_rows(), 1, "still holds"),                       # 0.95 passes while the row stands
    (16.2, True, committed_rows(), 1, "differs by over 1%"),
    (19.0, True, STUDY, 0, "ratio 0.950"),
    (19.0, False, STUDY, 1, "CLK>Q fall far delay 0.60 (study)"),
])
def test_committed_ratios_of_a_file_without_tables(kit, corner, monkeypatch, capsys, fresh, row, rows, status, says):
    from zoma import cli
    grid_edges = []
    for arc, edge, point, sensitivities in fresh_at_ci(fresh):
        grid_edge = sigmagrid.GridEdge(arc, edge, STATES[edge], 0, [point])
        grid_edge.sensitivities[point.key] = sensitivities
        grid_edges.append(grid_edge)
    monkeypatch.setattr(sigmagrid, "run_grid", lambda *args, **kwargs: sigmagrid.Grid({}, grid_edges, 2, 2))
    transistors = [TransistorSigma("X1", NFET, 0.42, 0.15, {"winning_fit": 1.0, "other_fit": 1.0, "measured": 1.0}, True, 1.0)]
    keys = {pendingrows.pending_key(DFRTP)} if row else set()
    found = cli._committed_ratios(kit, corner, CELL, NETLIST, transistors, rows, Path("x.lib"), Jobs, Path("."),
                                  keys)
    out = capsys.readouterr().out
    assert found == status and says in out
    assert out.count("no sigma tables; winning fit CLK>Q") == 4
