import re
from pathlib import Path

import pytest

from zoma.kit import KitError, confirm_switch, library_switch, mismatch_switch, mismatch_twins

CASES = Path(__file__).parent / "cases"
GARBLED = CASES / "mismatch_garbled.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"


# kit twins and switches

def test_kit_twins(kit):
    twins = mismatch_twins(kit.model_library)
    assert {name: twins[name] for name in ("tt", "ss", "ff")} == {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"}
    assert "mc" not in twins


# nfet_01v8 reaches it through delvto -> swx_vth, pfet_01v8_hvt in delvto itself, and
# special_nfet_01v8 in the vth0, voff and toxe expressions of its model cards
@pytest.mark.parametrize("device, switch", [
    (NFET, "MC_MM_SWITCH"),
    ("sky130_fd_pr__pfet_01v8_hvt", "MC_MM_SWITCH"),
    ("sky130_fd_pr__special_nfet_01v8", "MC_MM_SWITCH"),
])
def test_kit_switch(kit, device, switch):
    found = mismatch_switch(kit, device)
    assert found == switch
    assert found != "mismatch_factor"


def test_kit_switch_in_other_sections(kit):
    assert mismatch_switch(kit, NFET, "ss") == "MC_MM_SWITCH"
    with pytest.raises(KitError, match="section mc has no mismatch twin mc_mm"):
        mismatch_switch(kit, NFET, "mc")


# garbled library

def test_garbled_reached_term_only():
    assert library_switch(GARBLED, "fet_tidy") == "local_switch"
    assert library_switch(GARBLED, "fet_tidy", "ss") == "local_switch"


def test_garbled_missing_twin():
    with pytest.raises(KitError, match=re.escape(f"{GARBLED}: section ff has no mismatch twin ff_mm")):
        mismatch_twins(GARBLED)
    with pytest.raises(KitError, match=re.escape(f"{GARBLED}: section ff has no mismatch twin ff_mm")):
        library_switch(GARBLED, "fet_tidy", "ff")


@pytest.mark.parametrize("device, message", [
    ("fet_flat", "no name that multiplies AGAUSS is 0 in tt and 1 in tt_mm; multipliers found: "
                 "mismatch_factor (1 in tt, 1 in tt_mm), mm_slope (0.003356 in tt, 0.003356 in tt_mm)"),
    ("fet_doubled", "local_switch and other_switch each read 0 in tt and 1 in tt_mm"),
    ("fet_unreached", "no AGAUSS term is reached from the instance line of fet_unreached"),
])
def test_garbled_fails(device, message):
    with pytest.raises(KitError, match=re.escape(message)) as caught:
        library_switch(GARBLED, device)
    assert "mismatch_garbled" in str(caught.value)


# ngspice pair

def test_confirm_nfet_pair(kit, tmp_path):
    currents = confirm_switch(kit, NFET, "tt", tmp_path)

    plain, twin = currents["tt"], currents["tt_mm"]
    assert plain[0] == plain[1]
    assert abs(twin[0] - twin[1]) > 1e-6 * abs(plain[0])
    assert all(1e-4 < current < 1e-3 for current in (*plain, *twin))
