from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.errors import ZomaError

SECTION = "tt"
TEMPERATURE = 25.0
VSB = (0.0, 0.5)
LINEAR_VDS = 0.05
STEP = 0.005
MAX_INSTANCES = 200

CELLS = ("sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1",
         "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfbbp_1")

FAMILIES = ("square", "narrow", "short", "target")


class SweepError(ZomaError, RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    vdd: float

    @property
    def short(self) -> str:
        return self.name.removeprefix("sky130_fd_pr__")


DEVICES = {device.name: device for device in (
    Device("sky130_fd_pr__nfet_01v8", 1, 1.8),
    Device("sky130_fd_pr__pfet_01v8", -1, 1.8),
    Device("sky130_fd_pr__nfet_01v8_lvt", 1, 1.8),
    Device("sky130_fd_pr__pfet_01v8_hvt", -1, 1.8),
    Device("sky130_fd_pr__nfet_g5v0d10v5", 1, 5.0),
    Device("sky130_fd_pr__special_nfet_01v8", 1, 1.8),
)}


@dataclass(frozen=True)
class Geometry:
    family: str
    width: float
    length: float

    @property
    def area(self) -> float:
        return self.width * self.length

    @property
    def label(self) -> str:
        return f"{self.family} {self.width:g}/{self.length:g}"


# drawn sizes in um, (W, L); the target family gains every size the five cells use
FAMILY_SIZES = {
    "1v8": {
        "square": [(0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (5.0, 5.0)],
        "narrow": [(0.42, 0.5), (0.42, 1.0), (0.42, 2.0), (0.42, 4.0)],
        "short": [(1.5, 0.15), (3.0, 0.15), (5.0, 0.15), (10.0, 0.15)],
        "target": [(0.42, 0.15), (0.42, 0.18), (0.5, 0.15)],
    },
    "5v0": {
        "square": [(1.0, 1.0), (2.0, 2.0), (5.0, 5.0), (10.0, 10.0)],
        "narrow": [(0.42, 1.0), (0.42, 2.0), (0.42, 4.0), (0.42, 8.0)],
        "short": [(1.0, 0.5), (2.0, 0.5), (5.0, 0.5), (10.0, 0.5)],
        "target": [(0.42, 0.5), (0.42, 0.6), (0.5, 0.5)],
    },
    # two bins only, W 0.36 to 0.42 and L 0.15 to 0.18 um: no square device exists
    "special": {
        "narrow": [(0.36, 0.16), (0.36, 0.17), (0.36, 0.175), (0.36, 0.179)],
        "short": [(0.38, 0.15), (0.39, 0.15), (0.40, 0.15), (0.41, 0.15)],
        "target": [(0.36, 0.15), (0.37, 0.15), (0.36, 0.155), (0.37, 0.155)],
    },
}


def _sizes_key(device: Device) -> str:
    if device.short == "special_nfet_01v8":
        return "special"
    return "5v0" if device.vdd > 2 else "1v8"


def cell_sizes(kit: kitmod.Kit, folder: Path) -> dict[str, set[tuple[float, float]]]:
    sizes: dict[str, set[tuple[float, float]]] = {}
    for cell in CELLS:
        netlist = kitmod.copy_cell_netlist(kit, cell, folder)
        for transistor in kitmod.read_transistors(netlist, cell):
            sizes.setdefault(transistor.model, set()).add((transistor.w_um, transistor.l_um))
    return sizes


def geometries(kit: kitmod.Kit, device: Device, used: set[tuple[float, float]]) -> list[Geometry]:
    families = FAMILY_SIZES[_sizes_key(device)]
    grid = []
    for family in FAMILIES:
        sizes = list(families.get(family, []))
        if family == "target":
            sizes += sorted(size for size in used if size not in sizes)
        grid += [Geometry(family, width, length) for width, length in sizes]

    sizes = [(geometry.width, geometry.length) for geometry in grid]
    if len(set(sizes)) != len(sizes):
        raise SweepError(f"{device.name}: a size stands in two families")
    bins = kitmod.read_bins(kit, device.name, SECTION)
    for geometry in grid:
        kitmod.check_size(device.name, bins, geometry.width, geometry.length)
    return grid


# decks

@dataclass
class SweepDeck:
    device: Device
    deck: sim.Deck
    instances: list[tuple[Geometry, float, float]]


def sweep_deck(kit: kitmod.Kit, device: Device, grid: list[Geometry], name: str,
               vsb: tuple[float, ...] = VSB) -> SweepDeck:
    sign = device.polarity
    drains = (LINEAR_VDS, device.vdd)
    instances = [(geometry, vds, body) for body in vsb for vds in drains for geometry in grid]
    if len(instances) > MAX_INSTANCES:
        raise SweepError(f"{device.name}: {len(instances)} instances, a deck holds at most {MAX_INSTANCES}")

    text = sim.render(
        "idvg.sp",
        device=device.name, library=kit.model_library, section=SECTION, temperature=f"{TEMPERATURE:g}",
        drains=[f"{sign * vds:g}" for vds in drains],
        # reverse body bias relative to the grounded source
        bodies=[f"{-sign * value + 0.0:g}" for value in vsb],
        instances=[{"drain": drains.index(vds), "body": vsb.index(body), "width": f"{geometry.width:g}",
                    "length": f"{geometry.length:g}"} for geometry, vds, body in instances],
        stop=f"{sign * device.vdd:g}", step=f"{sign * STEP:g}",
        currents=" ".join(f"i(vi{k})" for k in range(len(instances))),
    )
    reads = tuple(kitmod.section_files(kit.model_library, SECTION))
    return SweepDeck(device, sim.Deck(name, text, reads, ("idvg.txt",)), instances)


@dataclass
class Curve:
    geometry: Geometry
    vds: float
    vsb: float
    vgs: np.ndarray
    current: np.ndarray


def read_curves(sweep: SweepDeck, result: sim.Result) -> list[Curve]:
    table = result.tables["idvg.txt"]
    device = sweep.device
    count = int(round(device.vdd / STEP)) + 1
    if table.shape != (count, 1 + len(sweep.instances)):
        raise sim.SimError(f"idvg.txt has shape {table.shape}, expected {(count, 1 + len(sweep.instances))}",
                           result.run_dir)
    vgs = device.polarity * table[:, 0]
    if not np.allclose(vgs, np.arange(count) * STEP, atol=1e-6):
        raise sim.SimError("idvg.txt gate voltages are not the sweep", result.run_dir)
    vgs = np.round(np.arange(count) * STEP, 9)
    return [Curve(geometry, vds, body, vgs, np.abs(table[:, 1 + k]))
            for k, (geometry, vds, body) in enumerate(sweep.instances)]
