import re
from pathlib import Path

import pytest

from zoma import kit as kitmod

EPSILON_OX = 3.9 * 8.854e-12

# toxe of the kit's continuous models, tt
TOXE = {"sky130_fd_pr__nfet_01v8": 4.148e-9, "sky130_fd_pr__pfet_01v8_hvt": 4.23e-9}

SAMPLE = Path(__file__).parents[2] / "lib" / "tt" / "sky130_fd_sc_hd__dfrtp_2.lib"


def gate_capacitance_pf(transistors, pin):
    """Cox W L of every gate on the pin, overlap and fringe left out."""
    total = 0.0
    for device in transistors:
        if device.gate == pin:
            cox = EPSILON_OX / TOXE[device.model]
            total += cox * device.w_um * 1e-6 * device.l_um * 1e-6
    return total / 1e-12


def written_capacitance(text, pin):
    block = re.search(rf'pin \("{pin}"\) \{{(.*?)\}}', text, re.S)
    assert block, f"pin {pin} not in the sample"
    return float(re.search(r"^\s*capacitance : ([0-9.eE+-]+);", block.group(1), re.M).group(1))


def within_hand_estimate(measured, estimate):
    return 0.7 <= measured / estimate <= 1.4


@pytest.mark.parametrize("pin", ["CLK", "D", "RESET_B"])
def test_sample_capacitance_near_gate_area(tmp_path, pin):
    kit = kitmod.open_kit()
    netlist = kitmod.copy_cell_netlist(kit, "sky130_fd_sc_hd__dfrtp_2", tmp_path)
    transistors = kitmod.read_transistors(netlist, "sky130_fd_sc_hd__dfrtp_2")

    estimate = gate_capacitance_pf(transistors, pin)
    measured = written_capacitance(SAMPLE.read_text(), pin)
    assert within_hand_estimate(measured, estimate), f"{pin}: {measured:.5f} pF against {estimate:.5f} pF"


def test_hand_estimate_of_clk():
    # X19 nfet 0.42 x 0.15 um and X20 pfet_hvt 0.64 x 0.15 um
    devices = [
        kitmod.Transistor("X19", "a", "CLK", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", 0.42, 0.15),
        kitmod.Transistor("X20", "a", "CLK", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 0.64, 0.15),
    ]
    assert gate_capacitance_pf(devices, "CLK") == pytest.approx(0.0005245 + 0.0007836, rel=1e-3)


@pytest.mark.parametrize("ratio, inside", [(0.69, False), (0.71, True), (1.39, True), (1.41, False), (2.0, False), (0.5, False)])
def test_hand_bound_edges(ratio, inside):
    assert within_hand_estimate(ratio * 0.001, 0.001) is inside


def test_exchanged_pins_fall_outside():
    # hand estimates of D and RESET_B against the other pin's written value
    estimates = {"D": 0.001039, "RESET_B": 0.002077}
    assert not within_hand_estimate(0.001861, estimates["D"])
    assert not within_hand_estimate(0.001086, estimates["RESET_B"])
