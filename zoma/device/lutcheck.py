from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.device import lookup, lut, lutgate

# second simulations and the hand check

CHECK_LENGTH = 4.0
CHECK_STEP = 0.005
CHECK_FREQUENCY = 1e6
CHECK_LOAD = 1000.0
CHECK_BOUND = 0.10
THERMAL_BOUND = 0.30


@dataclass
class Check:
    device: str
    quantity: str
    table: float
    reference: float
    bound: float
    method: str
    gating: bool = True

    @property
    def error(self) -> float:
        return abs(self.table / self.reference - 1) if self.reference else float("inf")

    @property
    def passed(self) -> bool:
        return math.isfinite(self.error) and self.error <= self.bound


def check_bias(grid: lut.Grid) -> tuple[float, float, float, float]:
    length = float(grid.lengths[np.argmin(np.abs(np.log(grid.lengths / CHECK_LENGTH)))])
    strong = lutgate.GATE_VGS[grid.device.name][2]
    vgs = float(grid.vgs[np.argmin(np.abs(grid.vgs - strong))])
    vds = float(grid.vds[np.argmin(np.abs(grid.vds - grid.device.vdd / 2))])
    return length, vgs, vds, grid.vsb[0]


def check_deck(kit: kitmod.Kit, grid: lut.Grid) -> sim.Deck:
    device = grid.device
    sign = device.polarity
    length, vgs, vds, vsb = check_bias(grid)
    vb = -sign * vsb

    def volts(value: float) -> str:
        return f"{value:.6g}"

    text = sim.render(
        "lut_check.sp",
        device=device.name, width=f"{lut.WIDTH:g}", length=f"{length:.6f}", library=kit.model_library,
        section=lut.SECTION, temperature=f"{lut.TEMPERATURE:g}", vgs=vgs, vds=vds, vsb=vsb,
        vg=volts(sign * vgs), vd=volts(sign * vds), vb=volts(vb),
        vg_up=volts(sign * (vgs + CHECK_STEP)), vg_down=volts(sign * (vgs - CHECK_STEP)),
        vd_up=volts(sign * (vds + CHECK_STEP)), vd_down=volts(sign * (vds - CHECK_STEP)),
        vb_up=volts(vb + sign * CHECK_STEP), vb_down=volts(vb - sign * CHECK_STEP),
        step=CHECK_STEP, polarity=sign, load=f"{CHECK_LOAD:g}", frequency=f"{CHECK_FREQUENCY:g}",
        noise_start=f"{lut.NOISE_START:g}", noise_stop=f"{lut.NOISE_STOP:g}",
    )
    reads = tuple(kitmod.section_files(kit.model_library, lut.SECTION))
    name = f"lut{'_sample' if grid.sample else ''}_check_{device.short}"
    return sim.Deck(name, text, reads, ("noise.txt",))


def _value(result: sim.Result, key: str) -> float:
    if key not in result.values:
        raise sim.SimError(f"{result.name}.sp printed no {key}", result.run_dir)
    return result.values[key]


def checks(grid: lut.Grid, table: lookup.Table, result: sim.Result) -> list[Check]:
    device = grid.device
    length, vgs, vds, vsb = check_bias(grid)

    def stored(name: str) -> float:
        return float(table(name, length, vgs, vds, vsb))

    drain = _value(result, "drain_copy")
    if abs(abs(drain) - vds) > 1e-3:
        raise lut.LutError(f"{device.name}: load copy sits at {drain:.4f} V, not {vds} V")

    gds = abs(_value(result, "gds_terminal"))
    impedance = CHECK_LOAD / (1 + CHECK_LOAD * gds)
    noise = result.tables["noise.txt"]
    frequency = lut.noise_frequencies()
    if noise.shape != (frequency.size, 3) or not np.allclose(noise[:, 0], frequency, rtol=1e-6):
        raise sim.SimError(f"noise.txt of {result.name} has shape {noise.shape}", result.run_dir)
    split = lut.split_noise(frequency, noise[:, 1] / impedance ** 2, noise[:, 2] / impedance ** 2)
    if split.reason[()]:
        raise lut.LutError(f"{device.name}: load copy noise: {split.reason[()]}")

    kt = lut.BOLTZMANN * (lut.TEMPERATURE + 273.15)
    cs = "common-source copy with a noiseless load"
    return [
        Check(device.name, "ID", stored("ID"), abs(_value(result, "current")), CHECK_BOUND, "terminal current"),
        Check(device.name, "GM", stored("GM"), abs(_value(result, "gm_terminal")), CHECK_BOUND,
              f"terminal current, VGS +-{CHECK_STEP * 1e3:g} mV"),
        Check(device.name, "GDS", stored("GDS"), gds, CHECK_BOUND, f"terminal current, VDS +-{CHECK_STEP * 1e3:g} mV"),
        Check(device.name, "GMB", stored("GMB"), abs(_value(result, "gmb_terminal")), CHECK_BOUND,
              f"terminal current, VBS +-{CHECK_STEP * 1e3:g} mV"),
        Check(device.name, "CGG", stored("CGG"), _value(result, "cgg_ac"), CHECK_BOUND,
              f"gate current at {CHECK_FREQUENCY:g} Hz, ac on the gate"),
        Check(device.name, "CGS", stored("CGS"), _value(result, "cgs_ac"), CHECK_BOUND,
              f"gate current at {CHECK_FREQUENCY:g} Hz, ac on the source"),
        Check(device.name, "CGD", stored("CGD"), _value(result, "cgd_ac"), CHECK_BOUND,
              f"gate current at {CHECK_FREQUENCY:g} Hz, ac on the drain"),
        Check(device.name, "STH", stored("STH"), float(split.sth), CHECK_BOUND, cs),
        Check(device.name, "SFL", stored("SFL"), float(split.sfl), CHECK_BOUND, cs),
        # the kit's holistic thermal noise model (tnoimod 1) sits near three times this at long channel,
        # so a miss here is listed in signoff/pending rather than failing the run
        Check(device.name, "STH", stored("STH"), 4 * kt * 2 / 3 * stored("GM"), THERMAL_BOUND,
              "hand: 4kT(2/3)gm", gating=False),
    ]
