import pytest

from zoma import kit as kitmod
from zoma import cli, sim
from zoma.device import lutrun


def fails(capsys, argv):
    status = cli.main(argv)
    out, err = capsys.readouterr()
    assert status == 1
    assert "Traceback" not in out + err
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("zoma: ")
    return lines[0]


@pytest.fixture
def no_decks(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a deck was run")

    monkeypatch.setattr(sim, "run_all", refuse)
    monkeypatch.setattr(sim, "run", refuse)


def test_unknown_device(tmp_path, capsys, no_decks):
    line = fails(capsys, ["lut", "--device", "sky130_fd_pr__nfet_99v9", "--build", str(tmp_path)])
    assert line.startswith("zoma: no study device sky130_fd_pr__nfet_99v9; known: ")


def test_unknown_corner(tmp_path, capsys, no_decks):
    argv = ["cells", "--nominal", "--cell", "sky130_fd_sc_hd__dfrtp_2", "--corner", "xx", "--build", str(tmp_path)]
    assert "signoff/zoma.limits.toml has no corner xx; it names tt, ss, ff" in fails(capsys, argv)


def test_no_pdk_root(tmp_path, capsys, monkeypatch, no_decks):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in fails(capsys, ["vt", "--sample", "--build", str(tmp_path)])


def test_cell_without_description(tmp_path, capsys, no_decks):
    argv = ["cells", "--cell", "sky130_fd_sc_hd__nand2_1", "--build", str(tmp_path)]
    assert fails(capsys, argv) == "zoma: no description of sky130_fd_sc_hd__nand2_1 in cells.toml"


def test_worker_sim_error(tmp_path, capsys, monkeypatch):
    # the decks lack quit, so each worker raises before ngspice starts
    decks = [sim.Deck(f"noquit{index}", ".control\nrun\n.endc\n.end\n") for index in range(4)]
    monkeypatch.setattr(kitmod, "open_kit", lambda: None)
    monkeypatch.setattr(lutrun, "run_tables", lambda *args: sim.run_all(decks, jobs=2, build=tmp_path))
    line = fails(capsys, ["lut", "--build", str(tmp_path)])
    assert "no quit line" in line


def test_unexpected_error_keeps_traceback(tmp_path, monkeypatch):
    def broken():
        raise KeyError("broken")

    monkeypatch.setattr(kitmod, "open_kit", broken)
    with pytest.raises(KeyError, match="broken"):
        cli.main(["lut", "--build", str(tmp_path)])


def test_sigma_sample_of_a_corner_the_study_did_not_check(tmp_path, capsys, no_decks):
    argv = ["sigma", "--sample", "--cell", "sky130_fd_sc_hd__dfrtp_2", "--corner", "ss", "--build", str(tmp_path)]
    assert fails(capsys, argv).endswith("has no rows of sky130_fd_sc_hd__dfrtp_2 at ss")
