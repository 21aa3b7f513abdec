import subprocess
import sys
from pathlib import Path

import pytest

from zoma import kit as kitmod

SCRIPT = Path(__file__).parent / "faults" / "double_length.py"
DFRTP = "sky130_fd_sc_hd__dfrtp_2"

# the transistor of the netlist [[fault]], and the one it replaced
DOUBLED = [("X23", "sky130_fd_pr__pfet_01v8_hvt", 0.42), ("X1", "sky130_fd_pr__nfet_01v8", 0.65)]


@pytest.fixture
def netlist(kit, tmp_path):
    return kitmod.copy_cell_netlist(kit, DFRTP, tmp_path)


def run_fault(name, model, path):
    return subprocess.run([sys.executable, str(SCRIPT), name, model, str(path)], capture_output=True, text=True,
                          timeout=60)


def line_index(lines, name):
    found = [index for index, line in enumerate(lines) if line.startswith(f"{name} ")]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("name, model, width", DOUBLED)
def test_doubles_one_length_only(netlist, name, model, width):
    before = netlist.read_text().splitlines()
    index = line_index(before, name)
    assert f" {model} " in before[index] and " l=150000u" in before[index]

    done = run_fault(name, model, netlist)
    assert done.returncode == 0, done.stderr
    after = netlist.read_text().splitlines()

    assert after[index] == before[index].replace(" l=150000u", " l=300000u")
    assert after[:index] + after[index + 1:] == before[:index] + before[index + 1:]

    devices = {device.name: device for device in kitmod.read_transistors(netlist, DFRTP)}
    assert devices[name].l_um == pytest.approx(0.30)
    assert devices[name].w_um == pytest.approx(width)


def garble(text, name, model, change):
    lines = text.splitlines(keepends=True)
    index = line_index([line.rstrip("\n") for line in lines], name)
    if change == "removed":
        del lines[index]
    elif change == "twice":
        lines.insert(index, lines[index])
    elif change == "length in um":
        lines[index] = lines[index].replace("l=150000u", "l=0.15")
    else:
        lines[index] = lines[index].replace(f" {model} ", f" sky130_fd_pr__{change} ")
    return "".join(lines)


@pytest.mark.parametrize("name, model, width", DOUBLED)
@pytest.mark.parametrize("change", ["removed", "twice", "length in um", "nfet_01v8_lvt", "special_nfet_01v8"])
def test_refuses_other_netlists(netlist, name, model, width, change):
    text = garble(netlist.read_text(), name, model, change)
    assert text != netlist.read_text()
    netlist.write_text(text)

    done = run_fault(name, model, netlist)
    assert done.returncode != 0
    assert str(netlist) in done.stderr
    assert netlist.read_text() == text


def test_refuses_missing_arguments(netlist):
    done = subprocess.run([sys.executable, str(SCRIPT), str(netlist)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "usage" in done.stderr
