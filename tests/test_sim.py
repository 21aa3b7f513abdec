import math
import time
from pathlib import Path

import pytest
from jinja2 import UndefinedError

from zoma import sim
from zoma.sim import Deck, Progress, Result, SimError, ngspice_version, render_text, run, run_all

RC = """\
* rc step response
V1 in 0 PULSE(0 1 1n 1p 1p 100n 200n)
R1 in out {{ resistance }}
{{ load }}
{{ analysis }}
.control
run
meas tran t50 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
{{ control }}
quit
.endc
.end
"""


def rc_deck(name, resistance="1k", load="C1 out 0 1p", analysis=".tran 1p 10n", control="", **fields):
    text = render_text(RC, resistance=resistance, load=load, analysis=analysis, control=control)
    return Deck(name, text, **fields)


def test_render_missing_variable_fails():
    with pytest.raises(UndefinedError):
        render_text("R1 in out {{ resistance }}\n")


def test_rc_delay_matches_hand_calculation(tmp_path):
    result = run(rc_deck("rc", control="wrdata wave.txt v(out)", outputs=("wave.txt",)), tmp_path)

    assert result.simulated
    assert result.values["t50"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.01)
    wave = result.tables["wave.txt"]
    assert wave.shape[1] == 2 and wave.shape[0] > 100
    assert wave[-1, 1] == pytest.approx(1 - math.exp(-9), rel=0.01)


FAILURES = {
    "exit_status": (dict(control="quit 1"), "exit status 1"),
    "meas_out_of_interval": (dict(control="meas tran t when v(out)=3"), "out of interval"),
    "deck_meas_failed": (dict(analysis=".tran 1p 10n\n.meas tran t when v(out)=3"), "failed!"),
    "missing_vector": (dict(control="print nosuch"), "Warning from checkvalid"),
    "missing_model": (dict(load="M1 out out 0 0 nosuchmodel W=1u L=1u"), "valid modelname"),
    "missing_include": (dict(load=".include nosuch.inc"), "fatal error"),
    "ignored_instance": (dict(load="C1 out 0 1p\nR2 out 0"), "instance line, ignored"),
    "nan_value": (dict(control="let big = 1e308*1e308\nlet n = big - big\nprint n"), "n is -nan"),
    "inf_value": (dict(control="let big = 1e308*1e308\nprint big"), "big is inf"),
    "repeated_name": (
        dict(control="meas tran t when v(out)=0.5\nmeas tran t when v(out)=0.6"),
        "printed twice",
    ),
    "output_missing": (dict(outputs=("wave.txt",)), "not written"),
    "output_empty": (dict(control="shell touch wave.txt", outputs=("wave.txt",)), "is empty"),
    "output_short": (
        dict(
            analysis=".op\n.tran 1p 10n",
            control="setplot op1\nwrdata wave.txt v(out)",
            outputs=("wave.txt",),
        ),
        "has 1 rows",
    ),
    "output_nan": (
        dict(
            control="let big = 1e308*1e308\nlet wave = v(out)\nlet wave[2] = big - big\nwrdata wave.txt wave",
            outputs=("wave.txt",),
        ),
        "nan or inf",
    ),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failure_raises_with_run_folder(tmp_path, case):
    fields, reason = FAILURES[case]
    with pytest.raises(SimError, match=reason) as caught:
        run(rc_deck(case, **fields), tmp_path)

    run_dir = caught.value.run_dir
    assert run_dir.parent == tmp_path / "runs"
    assert str(run_dir) in str(caught.value)
    assert f"{case}.sp" in str(caught.value)


def test_control_without_quit_fails(tmp_path):
    deck = Deck("noquit", rc_deck("noquit").text.replace("quit\n", ""))
    with pytest.raises(SimError, match="no quit") as caught:
        run(deck, tmp_path)
    assert str(tmp_path / "runs") in str(caught.value)
    assert not (caught.value.run_dir / "noquit.log").exists()


def test_deck_without_control_skips_statistics(tmp_path):
    text = rc_deck("plain").text.split(".control")[0]
    text += ".meas tran t50 when v(out)=0.5\n.meas tran mean avg v(out) from=2n to=5n\n.end\n"
    result = run(Deck("plain", text), tmp_path)

    assert "Total analysis time" in (result.run_dir / "plain.log").read_text()
    assert set(result.values) == {"t50", "mean"}
    assert result.values["t50"] == pytest.approx(1e-9 + 1e-9 * math.log(2), rel=0.01)


def test_failed_run_is_not_cached(tmp_path):
    deck = rc_deck("failing", control="meas tran t when v(out)=3")
    with pytest.raises(SimError) as caught:
        run(deck, tmp_path)

    log = caught.value.run_dir / "failing.log"
    log.unlink()
    with pytest.raises(SimError):
        run(deck, tmp_path)
    assert "out of interval" in log.read_text()


def test_second_run_is_cache_hit(tmp_path):
    first = run(rc_deck("first"), tmp_path)
    second = run(rc_deck("second"), tmp_path)

    assert first.simulated and not second.simulated
    assert second.values == first.values
    assert first.cpu > 0 and second.cpu == 0


def test_changed_include_reruns(tmp_path):
    load = tmp_path / "load.inc"
    load.write_text("C1 out 0 1p\n")
    deck = rc_deck("included", load=f".include {load}", reads=(load,))
    before = run(deck, tmp_path)

    load.write_text("C1 out 0 2p\n")
    after = run(deck, tmp_path)

    assert after.simulated
    assert after.values["t50"] == pytest.approx(2 * before.values["t50"], rel=0.01)


def test_missing_read_fails(tmp_path):
    deck = rc_deck("unread", reads=(tmp_path / "absent.inc",))
    with pytest.raises(SimError, match="absent.inc") as caught:
        run(deck, tmp_path)
    assert str(tmp_path / "runs") in str(caught.value)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    ngspice_version.cache_clear()
    try:
        with pytest.raises(SimError, match="not on PATH"):
            run(rc_deck("nospice"), tmp_path)
    finally:
        ngspice_version.cache_clear()


def test_run_all_keeps_order(tmp_path):
    resistances = ["1k", "2k", "3k"]
    decks = [rc_deck(f"r{index}", resistance=value) for index, value in enumerate(resistances)]
    results = run_all(decks, jobs=2, build=tmp_path)

    assert [result.name for result in results] == ["r0", "r1", "r2"]
    for index, result in enumerate(results):
        assert result.values["t50"] == pytest.approx((index + 1) * 1e-9 * math.log(2), rel=0.01)


def test_run_all_raises_sim_error(tmp_path):
    decks = [rc_deck("good"), rc_deck("bad", control="print nosuch")]
    with pytest.raises(SimError, match="bad.sp") as caught:
        run_all(decks, jobs=2, build=tmp_path)
    assert str(tmp_path / "runs") in str(caught.value)


def test_run_folder_sets_one_thread(tmp_path):
    result = run(rc_deck("threads"), tmp_path)
    lines = (result.run_dir / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert "set ngbehavior=hsa" in lines


# progress

def counted(total, lines, simulated=lambda index: True):
    progress = Progress("lut", total, lines)
    return [line for line in (progress.count(simulated(index)) for index in range(total)) if line]


@pytest.mark.parametrize("lines", [10, 5, 1])
@pytest.mark.parametrize("total", [1, 3, 40, 1000])
def test_progress_stays_within_budget(total, lines):
    printed = counted(total, lines)
    assert 1 <= len(printed) <= lines
    assert printed[-1].startswith(f"zoma lut: {total} of {total} decks, {total} simulated, 0 cached, ")
    assert printed[-1].endswith(" CPU-s")


def test_progress_adds_the_cpu_of_simulated_decks():
    progress = Progress("sigma", 4, 1)
    lines = [progress.count(simulated, cpu) for simulated, cpu in ((True, 1.5), (True, 2.25), (False, 0.0), (True, 2.25))]
    assert lines[:3] == [None, None, None]
    assert lines[3].endswith(", 6 CPU-s") and "3 simulated, 1 cached" in lines[3]


def test_progress_splits_simulated_and_cached():
    printed = counted(10, 10, simulated=lambda index: index % 3 != 0)
    assert len(printed) == 10
    assert printed[4].startswith("zoma lut: 5 of 10 decks, 3 simulated, 2 cached, ")
    assert printed[-1].startswith("zoma lut: 10 of 10 decks, 6 simulated, 4 cached, ")


def fake_decks(monkeypatch, count):
    def fake(index, deck, build):
        # later decks finish first
        time.sleep(0.002 * (count - index))
        return index, Result(deck.name, {"index": float(index)}, {}, Path(build), simulated=index % 3 != 0)

    monkeypatch.setattr(sim, "_run_numbered", fake)
    monkeypatch.setattr(sim, "_left", sim.LINES)
    return [Deck(f"fake{index}", "* fake\n") for index in range(count)]


def test_run_all_reports_in_order(tmp_path, monkeypatch, capsys):
    decks = fake_decks(monkeypatch, 40)
    results = run_all(decks, jobs=4, build=tmp_path, label="lut")
    assert [result.name for result in results] == [deck.name for deck in decks]
    first = capsys.readouterr().err.splitlines()
    assert len(first) == 10
    assert first[-1].startswith("zoma lut: 40 of 40 decks, 26 simulated, 14 cached, ")

    run_all(decks, jobs=4, build=tmp_path, label="mc")
    later = capsys.readouterr().err.splitlines()
    assert len(later) == 5 and later[-1].startswith("zoma mc: 40 of 40 decks, ")

    run_all(decks, jobs=4, build=tmp_path)
    assert capsys.readouterr().err == ""


def test_many_batches_stay_near_twenty_lines(tmp_path, monkeypatch, capsys):
    # a command of eight batches, as zoma study --all makes; every batch still ends on its last line
    decks = fake_decks(monkeypatch, 30)
    for batch in range(8):
        run_all(decks, jobs=4, build=tmp_path, label=f"part{batch}")
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) <= sim.LINES + 3
    assert sum(line.startswith("zoma part") and " 30 of 30 decks" in line for line in lines) == 8
