from pathlib import Path

import pytest

from zoma.kit import (Bin, KitError, check_size, is_legal, length_edges, library_bins, open_kit,
                      read_bins)
from zoma.sim import Deck, SimError, render_text, run, run_all

CASES = Path(__file__).parent / "cases"
GARBLED = CASES / "bins_garbled.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"
CORE_EDGES = [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2]

SINGLE_FET = """\
* {{ device }} at W = {{ width }} um, L = {{ length }} um
.lib "{{ library }}" tt
vd d 0 1.8
vg g 0 1.8
xm d g 0 0 {{ device }} w={{ width }} l={{ length }}
.op
.end
"""


@pytest.fixture(scope="module")
def nfet(kit):
    return read_bins(kit, NFET)


# kit bins

@pytest.mark.parametrize("device, edges", [
    (NFET, CORE_EDGES),
    ("sky130_fd_pr__pfet_01v8", CORE_EDGES),
    ("sky130_fd_pr__nfet_01v8_lvt", CORE_EDGES),
    ("sky130_fd_pr__pfet_01v8_hvt", CORE_EDGES),
    ("sky130_fd_pr__nfet_g5v0d10v5", [0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0, 20.2]),
])
def test_length_edges_at_five_um(kit, device, edges):
    assert length_edges(read_bins(kit, device), 5.0) == edges


def test_lower_edges_inclusive(nfet):
    assert is_legal(nfet, 5.0, 0.15)
    assert not is_legal(nfet, 5.0, 0.1499)
    assert is_legal(nfet, 0.42, 0.15)
    assert not is_legal(nfet, 0.4199, 0.15)


def test_upper_edges_exclusive(nfet):
    step = 1e-6
    assert is_legal(nfet, 5.0, 20.2 - step)
    assert not is_legal(nfet, 5.0, 20.2)
    assert is_legal(nfet, 1010 - step, 1.0)
    assert not is_legal(nfet, 1010, 1.0)


def test_special_nfet_bins(kit):
    bins = read_bins(kit, "sky130_fd_pr__special_nfet_01v8")
    assert [(entry.w_min, entry.w_max) for entry in bins] == [(0.36, 0.39), (0.39, 0.42)]
    assert {(entry.l_min, entry.l_max) for entry in bins} == {(0.15, 0.18)}
    assert is_legal(bins, 0.36, 0.15)
    assert not is_legal(bins, 0.42, 0.15)


def test_check_size_names_nearest_range(nfet):
    check_size(NFET, nfet, 5.0, 0.18)
    with pytest.raises(KitError, match=rf"{NFET} at W = 5 um, L = 20.2 um.*0.15 <= L < 20.2 um"):
        check_size(NFET, nfet, 5.0, 20.2)
    with pytest.raises(KitError, match="no bin holds that W"):
        check_size(NFET, nfet, 0.3, 0.15)


def test_length_gap_and_overlap():
    with pytest.raises(KitError, match="gap"):
        length_edges((Bin("a.0", 0.15, 0.18, 1, 2), Bin("a.1", 0.25, 1, 1, 2)), 1.5)
    with pytest.raises(KitError, match="overlap"):
        length_edges((Bin("a.0", 0.15, 0.3, 1, 2), Bin("a.1", 0.25, 1, 1, 2)), 1.5)
    with pytest.raises(KitError, match="W = 5 um"):
        length_edges((Bin("a.0", 0.15, 0.3, 1, 2),), 5)


# missing devices and kits

def test_absent_device(kit):
    with pytest.raises(KitError, match="sky130_fd_pr__nofet") as failure:
        read_bins(kit, "sky130_fd_pr__nofet")
    assert str(kit.model_library) in str(failure.value)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


# small model library

def test_case_library_follows_comments_and_sections():
    bins = library_bins(GARBLED, "sky130_fd_pr__nfet_tidy")
    assert bins == (Bin("tidy_model.0", 0.15, 0.8, 0.42, 1010.0), Bin("tidy_model.1", 0.8, 20.2, 0.42, 1010.0))
    assert length_edges(bins, 1.0) == [0.15, 0.8, 20.2]
    assert library_bins(GARBLED, "sky130_fd_pr__nfet_tidy", "ff")[0].l_max == 2.0


@pytest.mark.parametrize("device, reason", [
    ("sky130_fd_pr__nfet_unparsed", "lmax = '1,8E-7', which does not parse"),
    ("sky130_fd_pr__nfet_reversed", "lmin 0.18 um >= lmax 0.15 um"),
    ("sky130_fd_pr__nfet_unbounded", "lacks wmax"),
])
def test_garbled_card(device, reason):
    with pytest.raises(KitError, match=reason) as failure:
        library_bins(GARBLED, device)
    assert device in str(failure.value) and str(GARBLED) in str(failure.value)


# ngspice agrees

def test_ngspice_upper_edge_exclusive(kit, tmp_path):
    decks = [Deck(name, render_text(SINGLE_FET, device=NFET, library=kit.model_library, width=5, length=length))
             for name, length in (("nfet_l0p18", 0.18), ("nfet_l20p2", 20.2))]

    # run one deck at a time, legal first, because a failing deck makes joblib kill the other worker mid-run
    with pytest.raises(SimError, match=r"nfet_l20p2\.sp failed.*could not find a valid modelname"):
        run_all(decks, jobs=1, build=tmp_path)

    # a cache hit means the legal deck ran clean
    assert not run(decks[0], tmp_path).simulated
