import math
import re
from pathlib import Path

import pytest

from zoma.kit import KitError, global_statistics, library_statistics, project_draws, section_files
from zoma.sim import Deck, render_text, run_all

CASES = Path(__file__).parent / "cases" / "statistics_garbled"
GARBLED = CASES / "nokit.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"
JUNCTIONS = ("sw_nsd_pw_cj", "sw_psd_nw_cj", "sw_nw_pw_cj", "sw_pw_dnw_cj", "sw_dnw_sub_cj")

DIE_DECK = """\
* one die in {{ section }} with the process switch on
.lib "{{ library }}" {{ section }}
.param MC_PR_SWITCH=1
.options seed=5
{% for name in names %}
v{{ loop.index }} n{{ loop.index }} 0 {{ "{" + name + "}" }}
r{{ loop.index }} n{{ loop.index }} 0 1k
{% endfor %}
.op
.control
set numdgt=15
run
{% for name in names %}
let {{ name }} = v(n{{ loop.index }})
{% endfor %}
print {{ names | join(" ") }}
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def statistics(kit):
    return {statistic.name: statistic for statistic in global_statistics(kit)}


def summary(statistic):
    return (statistic.source, statistic.nominal, statistic.spread, statistic.distribution,
            statistic.relative, statistic.live)


# kit statistics

def test_kit_inert_and_live(statistics):
    for name in ("sw_nldd", *JUNCTIONS):
        assert statistics[name].source == "kit"
        assert statistics[name].relative
        assert statistics[name].spread == 0
        assert not statistics[name].live
    assert statistics["sw_nldd"].nominal == 1.0
    assert statistics["sw_nsd_pw_cj"].nominal == 0.00135

    assert summary(statistics["sw_polycd"]) == ("kit", 0.0, 1.5e-9, "gauss", False, True)
    assert summary(statistics["sw_activecd"]) == ("kit", 0.0, 5e-9, "gauss", False, True)
    assert statistics["sw_polycd"].path.name == "parameters_fet_tt.spice"


def test_kit_project_drawn(statistics):
    vth = statistics[f"sw_vth0_{NFET}_mc"]
    assert summary(vth) == ("project", 0.0, pytest.approx(0.006), "gauss", False, True)
    assert vth.path.name == "models_global.spice"
    assert "dist=gauss" in vth.path.read_text().splitlines()[vth.line - 1]


def test_kit_no_mismatch(statistics):
    for word in ("mismatch_factor", "mc_mm_switch", "mm_z1"):
        assert word not in repr(statistics).lower()


@pytest.mark.parametrize("section, polycd", [("tt", 0.0), ("ss", 5.5e-9), ("ff", -5.5e-9)])
def test_kit_sections(kit, statistics, section, polycd):
    read = {statistic.name: statistic for statistic in global_statistics(kit, section)}
    assert read.keys() == statistics.keys()
    assert read["sw_polycd"].nominal == pytest.approx(polycd)
    assert read["sw_polycd"].path.name == f"parameters_fet_{section}.spice"
    assert [name for name, statistic in read.items() if not statistic.live] == [*JUNCTIONS, "sw_nldd"]


def test_kit_project_draws(kit):
    draws = project_draws(global_statistics(kit), [NFET, "sky130_fd_pr__pfet_01v8_hvt"])
    assert [statistic.name for statistic in draws] == [
        "sw_tox_lv_mc", "sw_tox_hv_mc", f"sw_vth0_{NFET}_mc", "sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc"]


# garbled library

def test_garbled_tidy_section():
    read = {statistic.name: summary(statistic) for statistic in library_statistics(GARBLED)}
    lognormal = 2 * math.sqrt(math.expm1(0.12 ** 2) * math.exp(0.12 ** 2))
    assert read == {
        "sw_polycd": ("kit", 2e-9, pytest.approx(3e-9), "gauss", False, True),
        "sw_activecd": ("kit", 1e-9, pytest.approx(1e-8), "gauss", False, True),
        "sw_nldd": ("kit", 1.5, 0.0, "gauss", True, False),
        "sw_nw_rs_mult": ("kit", 1.0, pytest.approx(lognormal), "lnorm", False, True),
        "sw_rdn": ("kit", 120.0, pytest.approx(0.02), "gauss", True, True),
        "sw_tox_lv_mc": ("project", 0.0, pytest.approx(0.75e-10), "gauss", False, True),
        "sw_tox_hv_mc": ("project", 0.0, pytest.approx(2.5e-10), "gauss", False, True),
        "sw_vth0_nfet_mc": ("project", 0.0, pytest.approx(0.012), "gauss", False, True),
        "sw_vth0_pfet_mc": ("project", 0.0, pytest.approx(0.018), "gauss", False, True),
        "sw_vth0_flat_mc": ("project", 0.0, 0.0, "gauss", True, False),
        "sw_rs_mc": ("project", 1.0, pytest.approx(0.132), "gauss", True, True),
    }


@pytest.mark.parametrize("name, normal, value", [
    ("sw_polycd", 1.0, 2e-9 + 2 * 1.5e-9),
    ("sw_polycd", -2.0, 2e-9 - 4 * 1.5e-9),
    ("sw_activecd", 1.0, 1e-9 - 2 * 5e-9),
    ("sw_nw_rs_mult", 0.5, 1.0 + 2 * math.exp(0.06)),
    ("sw_rdn", 1.0, 120.0 + 2 * 0.5 * (1 + 0.02)),
    ("sw_vth0_nfet_mc", -1.0, -0.012),
])
def test_garbled_statistic_values(name, normal, value):
    read = {statistic.name: statistic for statistic in library_statistics(GARBLED)}
    assert read[name].value(normal) == pytest.approx(value, rel=1e-12)


def test_statistic_value_refuses_nan():
    read = {statistic.name: statistic for statistic in library_statistics(GARBLED)}
    with pytest.raises(KitError, match="sw_polycd"):
        read["sw_polycd"].value(float("nan"))


def test_garbled_project_draws():
    draws = project_draws(library_statistics(GARBLED), ["nfet", "flat", "absent"])
    assert [statistic.name for statistic in draws] == ["sw_tox_lv_mc", "sw_tox_hv_mc", "sw_vth0_nfet_mc"]


@pytest.mark.parametrize("section, place, message", [
    ("agauss_word", "parameters_fet_agauss_word.spice:2: sw_polycd", "abc is not defined in section agauss_word"),
    ("unknown_function", "parameters_fet_unknown_function.spice:1: sw_polycd", "unknown function UNIF"),
    ("std_missing", "std_missing/models_global.spice:24: sw_vth0_pfet_mc", "gives no std value"),
    ("vary_undefined", "vary_undefined/models_global.spice:24: sw_vth0_hvt_mc",
     "names a parameter that section vary_undefined does not define"),
])
def test_garbled_fails(section, place, message):
    with pytest.raises(KitError, match=re.escape(message)) as caught:
        library_statistics(GARBLED, section)
    assert f"{CASES}/{place}" in str(caught.value)


# ngspice die

def test_die_deck_draws_live_only(kit, statistics, tmp_path):
    names = ["sw_polycd", "sw_activecd", "sw_nldd", "sw_nsd_pw_cj"]
    library = kit.model_library
    text = render_text(DIE_DECK, library=library, section="tt_mm", names=names)
    deck = Deck("die_statistics_tt_mm", text, tuple(section_files(library, "tt_mm")))
    [result] = run_all([deck], build=tmp_path)

    for name in names:
        drawn = result.values[name] - statistics[name].nominal
        if statistics[name].live:
            assert 0 < abs(drawn) < 5 * statistics[name].spread
        else:
            assert drawn == 0
