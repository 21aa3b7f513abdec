from __future__ import annotations

import math
from collections import defaultdict
from pathlib import Path

import numpy as np

from zoma.device import gain, lut, lutcheck, lutgate, lutrun, mcrun, mismatch, nested, sweeps, vtable
from zoma.report import histogram



def _percent(value: float) -> str:
    return f"{100 * value:.3f}" if math.isfinite(value) else "inf"


def _short(name: str) -> str:
    return name.removeprefix("sky130_fd_pr__")


def _pygmid_version() -> str:
    from importlib.metadata import version
    return version("pygmid")


def _verdict(check: lutcheck.Check) -> str:
    if check.passed:
        return "pass"
    return "MISS" if check.gating else "listed"


def _unwritten_lines(outcome: lutrun.DeviceOutcome) -> list[str]:
    points = outcome.build.unwritten
    if not points:
        return ["  none"]

    # one line an L, VSB and reason; the bias-by-bias list is unwritten_list()
    groups = defaultdict(list)
    for p in points:
        groups[(p.reason, p.vsb, p.length)].append(p)
    lines = []
    for (reason, vsb, length), chosen in sorted(groups.items()):
        gates = [p.vgs for p in chosen]
        drains = [p.vds for p in chosen]
        largest = max(p.current for p in chosen)
        lines.append(f"  L {length:9.6f}  VSB {vsb:4.2f}  VGS {min(gates):5.3f} to {max(gates):5.3f}  VDS {min(drains):5.3f} "
                     f"to {max(drains):5.3f}  {len(chosen):5d} points  ID up to {largest:.2g} A  {reason}")
    return lines


def unwritten_list(outcomes: list[lutrun.DeviceOutcome]) -> str:
    lines = ["device L_um VGS_V VDS_V VSB_V ID_A reason"]
    for outcome in outcomes:
        for p in outcome.build.unwritten:
            lines.append(f"{outcome.build.grid.device.name} {p.length:.6f} {p.vgs:.3f} {p.vds:.3f} {p.vsb:.2f} "
                         f"{p.current:.4g} {p.reason.replace(' ', '_')}")
    return "\n".join(lines) + "\n"


def lut_section(outcomes: list[lutrun.DeviceOutcome], command: str, commit: str, prefix: Path) -> str:
    lines = ["Look-up tables", "==============", "",
             f"Made by '{command}' at commit {commit}. Every table is at W {lut.WIDTH:g} um, kit section "
             f"{lut.SECTION}, {lut.TEMPERATURE:g} C; archives are in build/lut/.", ""]

    lines += ["device                          L pts  VGS  VDS  VSB  decks  simulated  points a model load  "
              "unwritten noise points  STH read at (Hz)"]
    for outcome in outcomes:
        made = outcome.build
        grid = made.grid
        read = made.frequencies[np.isfinite(made.frequencies)]
        span = f"{read.min():g} to {read.max():g}" if read.size else "none"
        lines.append(f"{grid.device.name:31s} {len(grid.lengths):5d}  {len(grid.vgs):3d}  {len(grid.vds):3d}  "
                     f"{len(grid.vsb):3d}  {made.decks:5d}  {made.simulated:9d}  {made.points_per_load:19d}  "
                     f"{len(made.unwritten):22d}  {span}")
    lines.append("")

    floor = lutgate.ID_FLOOR * lut.WIDTH
    lines += [
        f"Gate: every quantity within {100 * lutgate.GATE_BOUND:g}% of a direct ngspice run, at points off the grid "
        "in L, VGS and VDS together, and at the written knee cases.",
        f"Domain: ID at least {lutgate.ID_FLOOR * 1e9:g} nA/um ({floor * 1e9:g} nA at the reference width); VSB on "
        "its grid values; STH and SFL only where the direct run's noise is written.",
        "",
        "device                          quantity  points  median %  worst %  worst at (L um, VGS V, VDS V, VSB V)",
    ]
    for outcome in outcomes:
        for quantity in lut.QUANTITIES:
            chosen = [p for p in outcome.gate if p.quantity == quantity and p.in_domain]
            if not chosen:
                lines.append(f"{outcome.build.grid.device.name:31s} {quantity:8s}  {0:6d}  no point in the domain")
                continue
            errors = np.array([p.error for p in chosen])
            worst = chosen[int(np.argmax(errors))]
            lines.append(f"{outcome.build.grid.device.name:31s} {quantity:8s}  {len(chosen):6d}  "
                         f"{_percent(float(np.median(errors))):>8s}  {_percent(worst.error):>7s}  "
                         f"({worst.length:g}, {worst.vgs:g}, {worst.vds:g}, {worst.vsb:g})")
    lines.append("")

    lines.append("Gate points by VDS interval: the first, the knee (0.5, 1 and 1.5 times VGS - VT, or times 0.1 V "
                 "where VGS - VT is less), VDD/2, the last, and the written knee cases on the L grid:")
    lines.append("device                          VDS span  biases  worst %  quantity  worst at (L um, VGS V, VDS V, VSB V)")
    for outcome in outcomes:
        for span in ("first", "knee", "middle", "last", "case"):
            chosen = [p for p in outcome.gate if p.span == span and p.in_domain]
            if not chosen:
                continue
            worst = max(chosen, key=lambda p: p.error)
            biases = sum(1 for p in chosen if p.quantity == "ID")
            lines.append(f"{outcome.build.grid.device.name:31s} {span:8s}  {biases:6d}  "
                         f"{_percent(worst.error):>7s}  {worst.quantity:8s}  "
                         f"({worst.length:g}, {worst.vgs:g}, {worst.vds:g}, {worst.vsb:g})")
    lines.append("")

    cases = [p for outcome in outcomes for p in outcome.gate if p.span == "case"]
    if cases:
        lines.append("Written knee cases (tests/cases/lut_knee_pfet_01v8_hvt.toml), direct run against the table:")
        for p in cases:
            lines.append(f"  {p.device} {p.quantity:4s} at ({p.length:g}, {p.vgs:g}, {p.vds:g}, {p.vsb:g}): direct "
                         f"{p.direct:.6g}, table {p.table:.6g}, {_percent(p.error)}%, pygmid {_percent(p.pygmid)}%")
        lines.append("")

    lines.append(f"Gate points by region, with gm/ID over the device's own weak-inversion plateau at that L, VDS and "
                 f"VSB (weak at {lutgate.WEAK_SHARE:g} and above, strong at {lutgate.STRONG_SHARE:g} and below), and "
                 f"points "
                 "outside the domain:")
    for outcome in outcomes:
        regions = outcome.regions()
        outside = sum(1 for p in outcome.gate if p.quantity == "ID" and not p.in_domain)
        lines.append(f"  {outcome.build.grid.device.name:31s} weak {regions['weak']:3d}  moderate "
                     f"{regions['moderate']:3d}  strong {regions['strong']:3d}  outside {outside:3d}")
    misses = [p for outcome in outcomes for p in outcome.misses]
    lines.append(f"Gate misses: {len(misses)}")
    for p in misses:
        lines.append(f"  {p.device} {p.quantity} at ({p.length:g}, {p.vgs:g}, {p.vds:g}, {p.vsb:g}): direct "
                     f"{p.direct:.5g}, table {p.table:.5g}, {_percent(p.error)}% {p.note}")
    lines.append("")

    lines += ["Second simulations and the hand check, at one long-channel saturation point a device "
              "(a listed miss is in signoff/pending and does not fail the run):",
              "device                          quantity  table       reference   error %  bound %  result  method"]
    for outcome in outcomes:
        for check in outcome.checks:
            lines.append(f"{check.device:31s} {check.quantity:8s}  {check.table:10.4e}  {check.reference:10.4e}  "
                         f"{_percent(check.error):>7s}  {100 * check.bound:7.0f}  {_verdict(check):6s}  "
                         f"{check.method}")
    lines.append("")

    lines.append(f"pygmid {_pygmid_version()} reading the exported table with its own linear interpolation, against "
                 "the direct run at the same gate points; a figure, not a gate:")
    lines.append("device                          quantity  points  zoma median %  zoma worst %  pygmid median %  "
                 "pygmid worst %  pygmid NaN  pygmid worst at (L um, VGS V, VDS V, VSB V)")
    for outcome in outcomes:
        for quantity in lut.QUANTITIES:
            chosen = [p for p in outcome.gate if p.quantity == quantity and p.in_domain]
            if not chosen:
                continue
            ours = np.array([p.error for p in chosen])
            theirs = np.array([p.pygmid for p in chosen])
            read = np.isfinite(theirs)
            worst = chosen[int(np.argmax(np.where(read, theirs, -1.0)))]
            lines.append(f"{outcome.build.grid.device.name:31s} {quantity:8s}  {len(chosen):6d}  "
                         f"{_percent(float(np.median(ours))):>13s}  {_percent(float(ours.max())):>12s}  "
                         f"{_percent(float(np.median(theirs[read]))) if read.any() else 'none':>15s}  "
                         f"{_percent(float(theirs[read].max())) if read.any() else 'none':>14s}  "
                         f"{int((~read).sum()):10d}  ({worst.length:g}, {worst.vgs:g}, {worst.vds:g}, {worst.vsb:g})")
    lines.append("")

    checks = [check for outcome in outcomes for check in outcome.checks]
    lines += histogram.section("lut_check", {"second simulation": [100 * c.error for c in checks if c.gating],
                                             "hand": [100 * c.error for c in checks if not c.gating]},
                               "the table against its second simulations and the hand check",
                               Path(f"{prefix}_checks.png"), f"{command} at {commit}")
    points = [p for outcome in outcomes for p in outcome.gate if p.in_domain]
    read = [p for p in points if math.isfinite(p.pygmid)]
    lines += histogram.section("lut_gate", {"zoma": np.log10(np.maximum([p.error for p in points], 1e-9)),
                                            "pygmid": np.log10(np.maximum([p.pygmid for p in read], 1e-9))},
                               f"the gate points against the direct runs, every quantity and device ({len(points)} "
                               f"points in the domain, {len(points) - len(read)} that pygmid gave as NaN left out of "
                               "its series; an error of 0 falls below the first bin)", Path(f"{prefix}_errors.png"),
                               f"{command} at {commit}")

    lines.append(f"pygmid {_pygmid_version()} as a peer reader: the table exported to its pickle layout, read "
                 "with pygmid.Lookup and compared with zoma's linear mode at the gate points:")
    for outcome in outcomes:
        peer = outcome.peer
        lines.append(f"  {outcome.build.grid.device.name:31s} {peer.compared:4d} points, largest relative "
                     f"difference {peer.worst:.2g}, {'pass' if peer.passed else 'MISS'}")
    lines.append("")

    lines.append("Noise points not written (STH and SFL are NaN there), by L and VSB; the list bias by bias is "
                 "build/report/ beside this section:")
    for outcome in outcomes:
        lines.append(f" {outcome.build.grid.device.name}")
        lines += _unwritten_lines(outcome)
    lines.append("")
    return "\n".join(lines)



def vt_section(outcome, command: str, commit: str, prefix: Path) -> str:
    lines = ["Threshold voltages", "==================", "",
             f"Made by '{command}' at commit {commit}. ID-VGS sweeps at VDS = 50 mV, tt, 25 C, magnitudes for PMOS; "
             f"constant current at {vtable.ICRIT * 1e9:g} nA * W/L, peak gm, and intrinsic linear VT. "
             f"{outcome.decks} decks, {outcome.simulated} simulated in this run.", ""]

    lines += ["device                            geometries  mu0Cox VSB 0 (A/V^2)  mu0Cox VSB 0.5  dL (um)  dW (um)"]
    for result in outcome.results:
        geometries = len({(row.geometry.width, row.geometry.length) for row in result.rows})
        mobility = [result.mobility.get(vsb) for vsb in (0.0, 0.5)]
        cells = [f"{value:.4e}" if value else "none" for value in mobility]
        shrink = [f"{value:.4f}" for value in result.shrink] if result.shrink else ["none", "none"]
        lines.append(f"{result.device.name:33s} {geometries:10d}  {cells[0]:>20s}  {cells[1]:>14s}  "
                     f"{shrink[0]:>7s}  {shrink[1]:>7s}")
    lines.append("A device with no square geometry (special_nfet_01v8) has no mu0 Cox, Le/We, dL or dW.")
    lines.append("")

    lines.append(f"Intrinsic minus peak-gm VT over the geometries of a device (compared with the figure of about "
                 f"{vtable.OFFSET_PAPER * 1e3:g} mV in \"Measurements and Modeling of Intrinsic Fluctuations in "
                 "MOSFET Threshold Voltage\", section 2; not a gate):")
    lines.append("device                            VSB (V)  median (mV)  least (mV)  greatest (mV)")
    for result in outcome.results:
        for vsb in (0.0, 0.5):
            offsets = result.offsets(vsb) * 1e3
            if offsets.size:
                lines.append(f"{result.device.name:33s} {vsb:7.1f}  {np.median(offsets):11.1f}  "
                             f"{offsets.min():10.1f}  {offsets.max():13.1f}")
    lines.append("")
    offsets = {_short(result.device.name): np.concatenate([result.offsets(vsb) * 1e3 for vsb in (0.0, 0.5)])
               for result in outcome.results}
    lines += histogram.section("vt_offset", {name: values for name, values in offsets.items() if values.size},
                               "intrinsic minus peak-gm VT at every geometry and bias", Path(f"{prefix}_offset.png"),
                               f"{command} at {commit}")

    lines.append("Second simulation: constant-current VT against an ngspice .meas of the gate voltage at that current "
                 f"(1 mV steps), VDS 50 mV, VSB 0, bound {vtable.MEAS_BOUND * 1e3:g} mV:")
    for check in outcome.checks:
        lines.append(f"  {check.device:33s} {check.geometry.label:18s} {check.target:.3e} A  extracted "
                     f"{check.extracted:.5f} V  measured {check.measured:.5f} V  "
                     f"{'pass' if check.passed else 'MISS'}")
    lines.append("")
    lines += histogram.section("vt_meas", {"extracted - .meas": [(check.extracted - check.measured) * 1e3
                                                                  for check in outcome.checks]},
                               "constant-current VT against the .meas second simulation", Path(f"{prefix}_meas.png"),
                               f"{command} at {commit}")

    misses = [miss for result in outcome.results for miss in result.misses]
    lines.append(f"Named misses (gm peak on the edge of the sweep): {len(misses)}")
    for miss in misses:
        lines.append(f"  {miss.device} {miss.geometry.label} VSB {miss.vsb:g}: {miss.reason}")
    lines.append("")
    return "\n".join(lines)


def mismatch_section(runs, checks, command: str, commit: str, prefix: Path) -> str:
    lines = ["Mismatch", "========", "",
             f"Made by '{command}' at commit {commit}. Kit Monte Carlo in the mismatch twin of tt, one geometry a deck, "
             f"up to 200 samples a deck at VDS = 50 mV, study seed {mcrun.STUDY_SEED}; the first {mcrun.FIRST_BATCH} "
             "samples size the rest by n = ceil((2 sigma / 1 mV)^2), clamped to 50 to 200.", ""]
    for run in runs:
        samples = sum(geometry.samples for geometry in run.geometries)
        failures = sum(len(geometry.failures) for geometry in run.geometries)
        misses = [f"{g.geometry.label} VSB {g.vsb:g}" for g in run.geometries if g.miss]
        lines.append(f"  {run.device.name:33s} {len(run.geometries):3d} geometry-bias sets, {samples:6d} samples, "
                     f"{run.decks:3d} decks ({run.simulated} simulated), {failures} failed extractions, "
                     f"named misses (over 2% lost): {', '.join(misses) or 'none'}")
    lines.append("")

    lines.append("Failed extractions, by device, geometry, body bias and sample index (never replaced):")
    failed = [(run.device.name, geometry, failure) for run in runs for geometry in run.geometries
              for failure in geometry.failures]
    for name, geometry, failure in failed:
        lines.append(f"  {name} {geometry.geometry.label} VSB {geometry.vsb:g} sample {failure.index} "
                     f"{failure.extractor}: {failure.reason}")
    if not failed:
        lines.append("  none")
    lines.append("")

    lines += ["Winner by AIC among the three-term subsets, against Pelgrom on the same samples:",
              "device                            VSB  extractor          winner    AIC winner   AIC Pelgrom  "
              "Pelgrom AVT (mV um)"]
    for run in runs:
        for (vsb, extractor), comparison in run.fits.items():
            winner = comparison.winner
            avt = comparison.pelgrom.coefficient("AVT") * 1e3
            lines.append(f"{run.device.name:33s} {vsb:3g}  {extractor:17s}  {winner.subset:8s}  {winner.aic:11.2f}  "
                         f"{comparison.pelgrom.aic:11.2f}  {avt:8.2f}")
    lines.append("")

    lines.append("Each fit against the measured sigma at the sizes the five cells use (VSB 0, mV):")
    lines.append("device                            W/L um     extractor          measured  Pelgrom  three-term")
    for run in runs:
        for geometry in run.geometries:
            if geometry.vsb != 0.0 or geometry.geometry.family != "target":
                continue
            for figure in mcrun.geometry_figures(geometry):
                comparison = run.fits.get((0.0, figure.extractor))
                g = geometry.geometry
                if comparison is None:
                    fitted = "   none       none"
                else:
                    le, we = g.length - run.shrink[0], g.width - run.shrink[1]
                    fitted = (f"{comparison.pelgrom.sigma(g.width, g.length) * 1e3:8.2f}  "
                              f"{comparison.winner.sigma(g.width, g.length, le, we) * 1e3:10.2f}")
                lines.append(f"{run.device.name:33s} {g.width:g}/{g.length:g}{'':5s} {figure.extractor:17s}  "
                             f"{figure.sigma * 1e3:8.2f}  {fitted}")
    lines.append("special_nfet_01v8 has no fit: its grid lies inside two bins whose areas span 1.2 times, so AIC "
                 "cannot tell the fits apart there; its sigma at 0.36/0.15 um is the measured value above "
                 "(peak gm is the extractor the cell sigma uses).")
    lines.append("The first document (\"Measurements and Modeling of Intrinsic Fluctuations in MOSFET Threshold "
                 "Voltage\", section 3) reports 13 to 14 mV for its small NMOS and 10 to 13 mV for its small PMOS "
                 "devices at zero and 0.5 V reverse bias; compared here, never gated.")
    lines.append("")
    for run in runs:
        errors = fit_errors(run)
        if errors["Pelgrom"]:
            lines += histogram.section("fit_error", errors, f"each fit of {run.device.name} against the measured "
                                       "sigma at every geometry, bias and extractor",
                                       Path(f"{prefix}_fits_{_short(run.device.name)}.png"), f"{command} at {commit}")
    ratios = {_short(run.device.name): [figure.ratio.ratio for geometry in run.geometries
                                        for figure in mcrun.geometry_figures(geometry)] for run in runs}
    lines += histogram.section("pair_ratio", ratios, "the pair ratio of every geometry, bias and extractor",
                               Path(f"{prefix}_pairs.png"), f"{command} at {commit}")

    lines.append(f"Pooled pair ratio sigma(dVT)/sqrt(2) over sigma(VT), gate within {mismatch.POOLED_BOUND:g} of 1:")
    for run in runs:
        for extractor, pooled in run.pooled.items():
            verdict = "pass" if abs(pooled.ratio - 1) <= mismatch.POOLED_BOUND else "MISS"
            lines.append(f"  {run.device.name:33s} {extractor:17s} {pooled.ratio:.4f} (95% {pooled.low:.4f} to "
                         f"{pooled.high:.4f}, {pooled.pairs} pairs)  {verdict}")
    lines.append("")

    lines.append(f"Second simulation: sigma of the constant-current VT against sigma of the kit's delvto, bound "
                 f"{mcrun.SHIFT_BOUND:g}:")
    for check in checks:
        if check.note:
            lines.append(f"  {check.device:33s} {check.geometry.label}: not compared, {check.note}")
        else:
            lines.append(f"  {check.device:33s} {check.geometry.label}: {check.sigma_vt * 1e3:.2f} mV against "
                         f"{check.sigma_shift * 1e3:.2f} mV, {'pass' if check.passed else 'MISS'}")
    lines.append("")
    compared = [check.sigma_vt / check.sigma_shift for check in checks if not check.note]
    if compared:
        lines += histogram.section("shift_ratio", {"sigma VT / sigma delvto": compared},
                                   "sigma of the constant-current VT against sigma of the kit's delvto",
                                   Path(f"{prefix}_shift.png"), f"{command} at {commit}")
    return "\n".join(lines)


def fit_errors(run) -> dict[str, list[float]]:
    """Pelgrom and the winning three-term fit against the measured sigma, in %, at every geometry, bias and
    extractor that has a fit."""
    found = {"Pelgrom": [], "three-term": []}
    for geometry in run.geometries:
        g = geometry.geometry
        for figure in mcrun.geometry_figures(geometry):
            comparison = run.fits.get((geometry.vsb, figure.extractor))
            if comparison is None:
                continue
            le, we = g.length - run.shrink[0], g.width - run.shrink[1]
            found["Pelgrom"].append(100 * (comparison.pelgrom.sigma(g.width, g.length) / figure.sigma - 1))
            found["three-term"].append(100 * (comparison.winner.sigma(g.width, g.length, le, we) / figure.sigma - 1))
    return found


def gain_section(outcome, step, command: str, commit: str, prefix: Path) -> str:
    lines = ["Extraction gain", "===============", "",
             f"Made by '{command}' at commit {commit}. delvto moved by plus and minus {gain.SHIFT * 1e3:g} mV from "
             f"its nominal value at every size of each device's target family, in {sweeps.SECTION} at "
             f"{sweeps.TEMPERATURE:g} C, VDS {sweeps.LINEAR_VDS * 1e3:g} mV and VSB 0, the conditions of the device "
             f"Monte Carlo; VT by the extractors of the VT table, and g = dVT/d(delvto) in magnitudes. "
             f"{outcome.decks} decks, {outcome.simulated} simulated in this run.", ""]
    lines.append("device                            W/L um       " + "  ".join(f"{name:>16s}" for name in gain.EXTRACTORS))
    found: dict[tuple, dict[str, float]] = {}
    for row in outcome.gains:
        found.setdefault((row.device.name, row.geometry.width, row.geometry.length), {})[row.extractor] = row.gain
    for (device, width, length), values in found.items():
        lines.append(f"{device:33s} {f'{width:g}/{length:g}':12s} "
                     + "  ".join(f"{values[name]:16.4f}" for name in gain.EXTRACTORS))
    lines.append("")

    check = step.check
    lines += [f"Second simulation of the step: the device Monte Carlo's decks of {check.device} at "
              f"{check.width:g}/{check.length:g} um, VSB 0 (seeds {'/'.join(map(str, step.seeds))}, {step.decks} decks, "
              f"{step.simulated} simulated), each of the {check.samples} samples printing its delvto. The step that "
              f"the propagation records there from the measured sizes, sigma(VT)/g with g from {step.gain_from}, "
              f"against the spread of the printed delvto (bound {100 * gain.STEP_BOUND:g}%), and the slope of the "
              f"extracted peak-gm VT on delvto against g (bound {100 * gain.SLOPE_BOUND:g}%):",
              f"  sigma(VT) of the samples {check.sigma * 1e3:.4f} mV, in the geometry table "
              f"{check.recorded * 1e3:.4f} mV ({'the same samples' if check.same_samples else 'OTHER SAMPLES'})",
              f"  step {check.step * 1e3:.3f} mV, delvto spread {check.spread * 1e3:.3f} mV, "
              f"{100 * check.step_error:+.2f}% {'pass' if check.step_passed else 'MISS'}; without the gain "
              f"{100 * (check.recorded / check.spread - 1):+.2f}%, with it twice "
              f"{100 * (check.step / check.gain / check.spread - 1):+.2f}%",
              f"  slope {check.slope:.4f}, gain {check.gain:.4f}, {100 * check.slope_error:+.2f}% "
              f"{'pass' if check.slope_passed else 'MISS'}", ""]
    lines += histogram.section("gain_step", {"step": [100 * check.step_error], "slope": [100 * check.slope_error]},
                               "the recorded step against the delvto spread, and the slope against g",
                               Path(f"{prefix}_step.png"), f"{command} at {commit}")
    return "\n".join(lines)


def variance_section(run, results, gate, powers, command: str, commit: str, prefix: Path) -> str:
    lines = ["Variance components", "===================", "",
             f"Made by '{command}' at commit {commit}. {len(run.dies)} dies of {nested.DEVICES_ON_DIE} devices of every "
             f"slot (a device at one geometry), VSB 0, the mismatch twin of tt with MC_PR_SWITCH = 1; {run.decks} "
             f"decks, {run.simulated} simulated in this run.", ""]

    kit_inert = [s.name for s in run.statistics if s.source == "kit" and not s.live]
    functions = sorted({draw.name for draws in run.draws.values() for draw in draws if draw.kind == "func"})
    drawn = sorted({draw.name for draws in run.draws.values() for draw in draws if draw.kind == "param"})
    lines += [f"The kit's live statistics, drawn once a die by the project and written as functions in place of "
              f"the kit's draw at every reference: {', '.join(functions) or 'none'}.",
              f"Inert (no spread, so at nominal on every die): {', '.join(kit_inert) or 'none'}.",
              f"Plain terms drawn by the project and written as .param lines after the .lib line: "
              f"{', '.join(drawn) or 'none'}.",
              "Every die printed each of the kit's statistics, and each live one matched the die's draw.", ""]

    lines.append("device                            slot              extractor          global (mV)        "
                 "local (mV)         total (mV)")
    for result in results:
        parts = result.components
        cells = []
        for value, low, high in ((parts.sigma_global, parts.global_low, parts.global_high),
                                 (parts.sigma_local, parts.local_low, parts.local_high),
                                 (parts.sigma_total, parts.total_low, parts.total_high)):
            cells.append(f"{value * 1e3:6.2f} ({low * 1e3:5.2f}-{high * 1e3:5.2f})")
        note = "  global set to 0" if parts.global_zero else ""
        lines.append(f"{result.slot.device.name:33s} {result.slot.geometry.label:17s} {result.extractor:17s}  "
                     + "  ".join(cells) + note)
    lines.append("Intervals are 95%: chi-square for the local part, the modified large-sample interval for the "
                 "global part and Graybill-Wang for the total. Variances are summed, never sigmas.")
    lines.append("")

    lines.append("Ratios, each a figure; the gate is one family-wise bound over all of them (Bonferroni, 5% overall):")
    for bound in gate.bounds:
        lines.append(f"  {bound.name:60s} {bound.estimate:.4f}  band {bound.low:.4f} to {bound.high:.4f}  "
                     f"{'inside' if bound.inside else 'OUTSIDE'}")
    lines.append(f"Family-wise gate: {'pass' if gate.passed else 'MISS'} ({len(gate.bounds)} ratios, each band at "
                 f"{gate.ratio_level:.5f}).")
    lines += [""] + histogram.section(
        "variance_ratio", {"ratios": [band_position(bound) for bound in gate.bounds]},
        "each variance ratio's place in its family-wise band", Path(f"{prefix}_ratios.png"), f"{command} at {commit}")
    lines.append("")

    lines.append("Alpha-power fits at each device's target, nominal supply sweep with gate and drain together, and "
                 "sigma(ID)/ID propagated from the per-device beta and VT of the nested run against the Monte Carlo "
                 "sigma(ID)/ID of the same devices:")
    for power in powers:
        spread = power.propagation
        lines.append(f"  {power.slot.device.name} {power.slot.geometry.label}: alpha {power.alpha:.3f}, beta "
                     f"{power.beta:.4g} A/V^alpha, VT {power.vt:.4f} V; sigma(beta)/beta {spread.sigma_beta_rel * 100:.2f}%, "
                     f"sigma(VT) {spread.sigma_vt * 1e3:.2f} mV, correlation of beta and VT {spread.correlation:+.3f}")
        pairs = ", ".join(f"{vdd:.2f} V {prop * 100:.2f}/{mc * 100:.2f}%" for vdd, prop, mc
                          in zip(power.vdd, spread.sigma_rel, power.monte_carlo))
        lines.append(f"    propagated/Monte Carlo: {pairs}")
        die = power.die
        minimum = f"VDDmin {die.vdd_min:.3f} V" if die.vdd_min is not None else "no VDDmin (mean VT not positive)"
        lines.append(f"    die means ({die.samples} dies): sigma(beta)/beta {die.sigma_beta_rel * 100:.2f}%, sigma(VT) "
                     f"{die.sigma_vt * 1e3:.2f} mV, correlation {die.correlation:+.3f}; {minimum}, which takes "
                     "beta and VT as uncorrelated")
    lines.append("The kit's local mismatch of these devices is a delvto shift alone, so a per-device beta follows "
                 "the threshold-dependent mobility and is correlated with VT; the propagation carries that "
                 "covariance, and no VDDmin is given per device. Between dies, the critical-dimension and oxide "
                 "draws move beta on their own, and VDDmin is given from the die means.")
    lines.append("")
    errors = [100 * (prop / mc - 1) for power in powers for prop, mc in zip(power.propagation.sigma_rel,
                                                                             power.monte_carlo)]
    lines += histogram.section("propagation", {"supply points": errors},
                               "the alpha-power propagation against the Monte Carlo", Path(f"{prefix}_propagation.png"),
                               f"{command} at {commit}")
    return "\n".join(lines)


def band_position(bound) -> float:
    """0 at 1, -1 and 1 at the band's low and high edges."""
    if bound.estimate >= 1:
        return (bound.estimate - 1) / (bound.high - 1)
    return (bound.estimate - 1) / (1 - bound.low)

