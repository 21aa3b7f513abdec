import os
from dataclasses import dataclass
from pathlib import Path

from zoma.kit.errors import KitError
from zoma.kit.header import (NUMBER_ATTRIBUTES, REQUIRED_SIMPLE, THRESHOLD_ATTRIBUTES, UNIT_ATTRIBUTES, DriverWaveform,
                             Header, read_header)
from zoma.kit.index import arc_index, constraint_index, pin_max_capacitance, timing_count
from zoma.kit.library import (GRID_DIGITS, LIMITS, Bin, _existing, check_size, is_legal, length_edges, library_bins,
                              read_bins, section_files)
from zoma.kit.netlists import Transistor, cell_area, cell_ports, copy_cell_netlist, read_transistors
from zoma.kit.statistics import (PROCESS_SWITCH, TOX_DRAWS, Statistic, global_statistics, library_statistics,
                                 project_draws)
from zoma.kit.switch import (PAIR_SEED, PAIR_SIZE, PLAIN_AGREEMENT, REQUIRED_TWINS, TWIN_SPREAD, TWIN_SUFFIX,
                             confirm_switch, library_switch, mismatch_switch, mismatch_twins)

__all__ = [
    "HD_CORNERS", "HD_FOLDER", "KNOWN_KITS", "Kit", "KitError", "open_kit",
    "NUMBER_ATTRIBUTES", "REQUIRED_SIMPLE", "THRESHOLD_ATTRIBUTES", "UNIT_ATTRIBUTES", "DriverWaveform", "Header",
    "read_header", "arc_index", "constraint_index", "timing_count",
    "GRID_DIGITS", "LIMITS", "Bin", "check_size", "is_legal", "length_edges", "library_bins", "read_bins",
    "section_files",
    "Transistor", "cell_area", "cell_ports", "copy_cell_netlist", "read_transistors",
    "PAIR_SEED", "PAIR_SIZE", "PLAIN_AGREEMENT", "REQUIRED_TWINS", "TWIN_SPREAD", "TWIN_SUFFIX", "confirm_switch",
    "library_switch", "mismatch_switch", "mismatch_twins",
    "PROCESS_SWITCH", "TOX_DRAWS", "Statistic", "global_statistics", "library_statistics", "project_draws",
]


KNOWN_KITS = ("sky130A",)

HD_CORNERS = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
              "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
              "ff": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

HD_FOLDER = Path("libs.ref/sky130_fd_sc_hd")


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def model_library(self) -> Path:
        return _existing(self.root / "libs.tech/combined/sky130.lib.spice", "model library")

    @property
    def cell_spice(self) -> Path:
        return _existing(self.root / HD_FOLDER / "spice/sky130_fd_sc_hd.spice", "hd cell netlist")

    @property
    def cell_lef(self) -> Path:
        return _existing(self.root / HD_FOLDER / "lef/sky130_fd_sc_hd.lef", "hd cell LEF")

    def liberty(self, corner: str) -> Path:
        if corner not in HD_CORNERS:
            raise KitError(f"unknown corner {corner!r}, expected one of {', '.join(HD_CORNERS)}")
        return _existing(self.root / HD_FOLDER / "lib" / HD_CORNERS[corner], f"{corner} liberty file")


def open_kit(name: str | None = None, pdk_root: str | Path | None = None) -> Kit:
    name = name or os.environ.get("PDK") or "sky130A"
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no pdk_root was given")

    pdk_root = Path(pdk_root)
    if not pdk_root.is_dir():
        raise KitError(f"PDK root folder not found: {pdk_root}")
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit {name!r}, zoma knows {', '.join(KNOWN_KITS)}")
    if not (pdk_root / name).is_dir():
        raise KitError(f"kit {name} is not a folder under {pdk_root}")

    # missing kit files raise here
    kit = Kit(name, pdk_root / name)
    kit.model_library
    kit.cell_spice
    kit.cell_lef
    return kit
