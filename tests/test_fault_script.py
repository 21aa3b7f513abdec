import subprocess
import sys
from pathlib import Path

import pytest

from zoma import kit as kitmod

SCRIPT = Path(__file__).parent / "faults" / "double_x1_length.py"
DFRTP = "sky130_fd_sc_hd__dfrtp_2"


@pytest.fixture(scope="module")
def kit():
    return kitmod.open_kit()


@pytest.fixture
def netlist(kit, tmp_path):
    return kitmod.copy_cell_netlist(kit, DFRTP, tmp_path)


def run_fault(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def x1_index(lines):
    found = [index for index, line in enumerate(lines) if line.startswith("X1 ")]
    assert len(found) == 1
    return found[0]


def test_doubles_x1_length_only(netlist):
    before = netlist.read_text().splitlines()
    index = x1_index(before)
    assert "sky130_fd_pr__nfet_01v8 " in before[index] and " l=150000u" in before[index]

    done = run_fault(netlist)
    assert done.returncode == 0, done.stderr
    after = netlist.read_text().splitlines()

    assert after[index] == before[index].replace(" l=150000u", " l=300000u")
    assert after[:index] + after[index + 1:] == before[:index] + before[index + 1:]

    devices = {device.name: device for device in kitmod.read_transistors(netlist, DFRTP)}
    assert devices["X1"].l_um == pytest.approx(0.30)
    assert devices["X1"].w_um == pytest.approx(0.65)


def garble(text, change):
    lines = text.splitlines(keepends=True)
    index = x1_index([line.rstrip("\n") for line in lines])
    if change == "removed":
        del lines[index]
    elif change == "twice":
        lines.insert(index, lines[index])
    elif change == "length in um":
        lines[index] = lines[index].replace("l=150000u", "l=0.15")
    else:
        lines[index] = lines[index].replace("sky130_fd_pr__nfet_01v8 ", f"sky130_fd_pr__{change} ")
    return "".join(lines)


@pytest.mark.parametrize("change", ["removed", "twice", "length in um",
                                    "pfet_01v8_hvt", "nfet_01v8_lvt", "special_nfet_01v8"])
def test_refuses_other_netlists(netlist, change):
    text = garble(netlist.read_text(), change)
    assert text != netlist.read_text()
    netlist.write_text(text)

    done = run_fault(netlist)
    assert done.returncode != 0
    assert str(netlist) in done.stderr
    assert netlist.read_text() == text
