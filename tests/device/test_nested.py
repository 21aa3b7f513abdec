import re
from pathlib import Path

import numpy as np
import pytest

from zoma import kit as kitmod
from zoma import sim
from zoma.device import lut, nested, sweeps
from zoma.device.sweeps import Geometry

NFET = sweeps.DEVICES["sky130_fd_pr__nfet_01v8"]
PFET = sweeps.DEVICES["sky130_fd_pr__pfet_01v8_hvt"]
HIGH = sweeps.DEVICES["sky130_fd_pr__nfet_g5v0d10v5"]


@pytest.fixture(scope="module")
def slots(kit, tmp_path_factory):
    used = sweeps.cell_sizes(kit, tmp_path_factory.mktemp("cells"))
    return nested.layout(kit, list(lut.DEVICES), used)


def test_layout_takes_smallest_target_and_largest_square(slots):
    assert len(slots) == 10
    assert [(s.device.short, s.geometry.width, s.geometry.length) for s in slots[:2]] == [
        ("nfet_01v8", 0.42, 0.15), ("nfet_01v8", 5.0, 5.0)]
    assert [(s.geometry.width, s.geometry.length) for s in slots[-2:]] == [(0.42, 0.5), (10.0, 10.0)]
    assert len(slots) * nested.DEVICES_ON_DIE <= sweeps.MAX_INSTANCES


def statistic(name, spread=0.006):
    return kitmod.Statistic(name, "project", 0.0, spread, "gauss", False, Path("x"), 1)


def test_project_draws_repeat_per_die_and_differ_between_dies():
    drawn = [statistic("sw_vth0_sky130_fd_pr__nfet_01v8_mc"), statistic("sw_tox_lv_mc", spread=3.75e-11)]
    first = nested.project_draws(drawn, 3, "study")
    assert first == nested.project_draws(drawn, 3, "study")
    assert [draw.value for draw in first] != [draw.value for draw in nested.project_draws(drawn, 4, "study")]
    assert all(draw.value != 0 for draw in first)


def test_die_deck_draws_after_the_library(kit, slots):
    draws = [nested.Draw("sw_vth0_sky130_fd_pr__nfet_01v8_mc", 0.004), nested.Draw("sw_polycd", 1.2e-9, "func")]
    text = nested.die_deck(kit, "tt_mm", slots, 7, draws, ["sw_polycd"], "probe", 11).text
    lines = text.splitlines()
    library = next(i for i, line in enumerate(lines) if line.startswith(".lib "))
    assert lines[library].endswith(" tt_mm")
    assert lines.index(".param MC_PR_SWITCH=1") > library
    assert lines.index(".param sw_vth0_sky130_fd_pr__nfet_01v8_mc=0.004") > library
    assert lines.index(".func sw_polycd() {1.2e-09}") > library
    assert "sw_polycd=" not in text
    assert ".options seed=11" in text and "vp_sw_polycd p_sw_polycd 0 {sw_polycd}" in text
    # pmos gate runs negative, the 5 V group to 5 V
    assert re.search(r"^ep18 gp18 0 g 0 -1$", text, re.M)
    assert re.search(r"^en50 gn50 0 g 0 2\.7777", text, re.M)
    assert text.count(" sky130_fd_pr__pfet_01v8_hvt w=") == 2 * nested.DEVICES_ON_DIE

    plain = nested.die_deck(kit, "tt", slots, -1, [], [], "probe", 1, draws_global=False).text
    assert "MC_PR_SWITCH" not in plain and "print" not in plain


def fake_die(slots, printed, broken=None):
    points = int(round(nested.GATE_STOP / sweeps.STEP)) + 1
    count = len(slots) * nested.DEVICES_ON_DIE
    table = np.ones((points, 1 + count)) * 1e-6
    tables = {"idvg.txt": table, "idvdd.txt": table.copy()}
    if broken == "shape":
        tables["idvdd.txt"] = table[:, :-1]
    values = {name: 1.0 for name in printed if name != broken}
    return sim.Result("die", values, tables, Path("."), True)


@pytest.mark.parametrize("broken, message", [("shape", "shape"), ("sw_polycd", "sw_polycd")])
def test_read_die_refuses_garbled_output(slots, broken, message):
    with pytest.raises(sim.SimError, match=message):
        nested.read_die(0, slots[:1], fake_die(slots[:1], ["sw_polycd"], broken), ["sw_polycd"])


def test_live_statistic_at_nominal_fails():
    die = nested.Die(5, {}, np.zeros((1, 1, 1)), {"sw_polycd": 0.0, "sw_nldd": 1.0})
    inert = kitmod.Statistic("sw_nldd", "kit", 1.0, 0.0, "gauss", True, Path("x"), 1)
    live = kitmod.Statistic("sw_polycd", "kit", 0.0, 1.5e-9, "gauss", False, Path("x"), 1, "agauss", 1.0, 0.0, 1.5e-9)
    drawn = [nested.Draw("sw_polycd", 1e-10, "func")]
    nested.check_statistics(die, [inert], [])
    with pytest.raises(nested.NestedError, match="nominal"):
        nested.check_statistics(die, [inert, live], drawn)
    die.printed["sw_polycd"] = 1e-10
    nested.check_statistics(die, [inert, live], drawn)
    with pytest.raises(nested.NestedError, match="no draw of it"):
        nested.check_statistics(die, [inert, live], [])


@pytest.mark.parametrize("printed, passes", [(1.000000005e-10, True), (1.00000002e-10, False), (0.99999998e-10, False),
                                             (-1e-10, False)])
def test_printed_statistic_against_the_die_draw(printed, passes):
    die = nested.Die(5, {}, np.zeros((1, 1, 1)), {"sw_polycd": printed})
    live = kitmod.Statistic("sw_polycd", "kit", 0.0, 1.5e-9, "gauss", False, Path("x"), 1, "agauss", 1.0, 0.0, 1.5e-9)
    drawn = [nested.Draw("sw_polycd", 1e-10, "func")]
    if passes:
        nested.check_statistics(die, [live], drawn)
    else:
        with pytest.raises(nested.NestedError, match="not the die's draw"):
            nested.check_statistics(die, [live], drawn)


def test_die_statistics_hold_the_kit_live_and_the_plain_draws(kit):
    statistics = kitmod.global_statistics(kit)
    names = [s.name for s in nested.die_statistics(statistics, ["sky130_fd_pr__nfet_01v8"])]
    assert names[:4] == ["sw_polycd", "sw_activecd", "sw_nw_rs_mult", "sw_vth0_sky130_fd_pr__nfet_01v8_zvt"]
    assert names[4:] == ["sw_tox_lv_mc", "sw_tox_hv_mc", "sw_vth0_sky130_fd_pr__nfet_01v8_mc"]
    draws = nested.project_draws(nested.die_statistics(statistics, ["sky130_fd_pr__nfet_01v8"]), 0, "study")
    assert {draw.name: draw.kind for draw in draws}["sw_polycd"] == "func"
    assert {draw.name: draw.kind for draw in draws}["sw_tox_lv_mc"] == "param"


def test_identical_devices_share_the_die_draw(kit, slots, tmp_path):
    """the plain section: 20 equal devices carry equal current only with the die's functions"""
    statistics = kitmod.global_statistics(kit)
    live = [s for s in statistics if s.source == "kit" and s.live]
    draws = nested.project_draws(live, 3, "probe")
    printed = [s.name for s in live]
    shared = nested.die_deck(kit, "tt", slots[:1], 3, draws, printed, "shared", 5)
    own = nested.die_deck(kit, "tt", slots[:1], 3, [], printed, "own", 5)
    shared_run, own_run = sim.run_all([shared, own], jobs=2, build=tmp_path)
    nested.check_statistics(nested.read_die(3, slots[:1], shared_run, printed), statistics, draws)

    def spread(result):
        table = result.tables["idvdd.txt"][-1, 1:]
        return float(np.ptp(table) / np.mean(np.abs(table)))
    assert spread(shared_run) < 1e-9
    # ngspice draws the kit's statistics at every reference without them
    assert spread(own_run) > 1e-3


def sample_text(value="2.780679e-02"):
    return ("# generated by 'zoma variance --sample' at commit abc from its own ngspice runs; do not edit\n"
            + ",".join(nested.VARIANCE_HEADER) + "\n"
            + f"sky130_fd_pr__nfet_01v8,0.42,0.15,peak_gm,{value},1,1,1,1,1,1,1,1,50,20\n")


def test_sample_compared_to_the_last_digit(tmp_path):
    path = tmp_path / "s.csv"
    path.write_text(sample_text())
    assert nested.compare_text(sample_text(), path) == []
    assert len(nested.compare_text(sample_text("2.780680e-02"), path)) == 1
    with pytest.raises(nested.NestedError, match="no row"):
        nested.compare_text(sample_text().replace("peak_gm", "intrinsic"), path)
    path.write_text(sample_text().split("\n", 1)[1])
    with pytest.raises(nested.NestedError, match="generator"):
        nested.compare_text(sample_text(), path)
    with pytest.raises(nested.NestedError, match="not found"):
        nested.compare_text(sample_text(), tmp_path / "none.csv")


def test_sample_comparison_refuses_an_empty_or_garbled_table(tmp_path):
    path = tmp_path / "s.csv"
    path.write_text(sample_text())
    header_only = "\n".join(sample_text().splitlines()[:2]) + "\n"
    with pytest.raises(nested.NestedError, match="no header or no rows"):
        nested.compare_text(header_only, path)
    path.write_text(sample_text() + sample_text().splitlines()[2] + "\n")
    with pytest.raises(nested.NestedError, match="repeated"):
        nested.compare_text(sample_text(), path)
    path.write_text(sample_text().replace(",50,20", ",50"))
    with pytest.raises(nested.NestedError, match="fields"):
        nested.compare_text(sample_text(), path)


def test_committed_sample_reads_back():
    committed = Path(__file__).parents[2] / "reports" / "variance_sample.csv"
    assert nested.compare_text(committed.read_text(), committed) == []


def test_die_draws_add_nothing_local(kit, tmp_path):
    """tt_mm, the same local draws: the die's critical dimensions shift every device alike"""
    printed = sorted(s.name for s in kitmod.global_statistics(kit) if s.source == "kit")
    slot = nested.Slot(sweeps.DEVICES["sky130_fd_pr__pfet_01v8"], Geometry("target", 0.42, 0.15))
    values = {"sw_polycd": (0.0, 2e-9), "sw_activecd": (0.0, -5e-9), "sw_nw_rs_mult": (1.0, 2.0),
              "sw_vth0_sky130_fd_pr__nfet_01v8_zvt": (0.0, 0.0)}
    flat = [nested.Draw(name, pair[0], "func") for name, pair in values.items()]
    die = [nested.Draw(name, pair[1], "func") for name, pair in values.items()]
    decks = [nested.die_deck(kit, "tt_mm", [slot], 0, flat, printed, "flat", 7, draws_global=False),
             nested.die_deck(kit, "tt_mm", [slot], 0, die, printed, "die", 7)]
    vt = [nested.read_die(0, [slot], result, printed).vt["constant_current"][0]
          for result in sim.run_all(decks, jobs=2, build=tmp_path)]
    shift = vt[1] - vt[0]
    assert abs(np.mean(shift)) > 2e-3
    assert np.std(shift, ddof=1) < 5e-5
    assert np.std(vt[0], ddof=1) > 5e-3


def fake_run(dies=40):
    rng = np.random.default_rng(11)
    slot = nested.Slot(NFET, Geometry("target", 0.42, 0.15))
    made = []
    for index in range(dies):
        shift = rng.normal(0, 0.02)
        vt = {name: (0.7 + shift + rng.normal(0, 0.05, (1, nested.DEVICES_ON_DIE))) for name in nested.EXTRACTORS}
        made.append(nested.Die(index, vt, np.zeros((1, nested.DEVICES_ON_DIE, 1)), {}))
    return nested.Nested([slot], made, (), {}, np.zeros((1, 1)))


def test_analyse_gates_every_ratio_and_needs_the_mismatch_sigma():
    run = fake_run()
    reference = {(NFET.name, name, 0.42, 0.15): (0.05, 200) for name in nested.EXTRACTORS}
    results, gate = nested.analyse(run, reference)
    assert len(results) == 3 and len(gate.bounds) == 6
    assert [bound.name.split()[0] for bound in gate.bounds] == ["pairs/local", "local/mismatch"] * 3
    local = gate.bounds[1]
    assert local.estimate == pytest.approx(results[0].components.sigma_local / 0.05)
    del reference[(NFET.name, "peak_gm", 0.42, 0.15)]
    with pytest.raises(nested.NestedError, match="peak_gm"):
        nested.analyse(run, reference)
