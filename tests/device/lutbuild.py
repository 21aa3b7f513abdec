
import numpy as np

from zoma.device import lookup, lut

NFET = lut.DEVICES["sky130_fd_pr__nfet_01v8"]


EDGES = [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2]


def small_grid(device=NFET, sample=False):
    lengths, bins = lut.length_grid(EDGES)
    return lut.Grid(device, lengths, bins, lut.voltage_axis(device.vdd, lut.VGS_STEP),
                    lut.drain_axis(device.vdd), lut.VSB, sample)


def synthetic_table(tmp_path, grid):
    shape = (len(grid.lengths), len(grid.vgs), len(grid.vds), len(grid.vsb))
    length, vgs, vds, vsb = np.meshgrid(grid.lengths, grid.vgs, grid.vds, grid.vsb, indexing="ij")
    current = 1e-4 * np.exp(-np.log(length) + 2 * vgs - 0.2 * vgs ** 2 + 0.3 * vds - 0.5 * vsb)
    arrays = {name: current * (k + 1) for k, name in enumerate(lut.QUANTITIES)}
    axes = {"L": grid.lengths, "W": 5.0, "VGS": grid.vgs, "VDS": grid.vds, "VSB": np.array(grid.vsb),
            "LBINS": grid.bins}
    path = tmp_path / "table.npz"
    lookup.write_table(path, {**axes, **arrays}, {"INFO": "synthetic", "CORNER": "tt", "TEMP": 25.0})
    return lookup.Table.load(path), current.shape == shape
