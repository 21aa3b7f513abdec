from __future__ import annotations

from pathlib import Path

import numpy as np

from zoma.cell import checkpoints, mccheck, orthogonal, paths, sigmacheck, sigmafiles, sources
from zoma.report import histogram

SUMMARY_TERMS = 2


def grid_sizes(grid) -> str:
    """Each arc's index size, as slews by loads."""
    return ", ".join(f"{related} to {output} {len(slews)} by {len(loads)}"
                     for (related, output), (slews, loads) in grid.indexes.items())


def regression_terms(samples, delays, names: list[str], count: int = SUMMARY_TERMS) -> str:
    """The largest shares of the Monte Carlo delay variance that the regression gives single transistors."""
    fit = mccheck.regression(samples.delvto, delays)
    spread = samples.delvto.std(axis=0, ddof=1)
    terms = np.where(fit.varied, (np.nan_to_num(fit.slopes) * spread) ** 2, 0.0)
    total = mccheck.sample_sigma(delays) ** 2
    order = [index for index in np.argsort(-terms, kind="stable") if terms[index] > 0][:count]
    return ", ".join(f"{names[index]} {100 * terms[index] / total:.0f}%" for index in order) or "none"


def sigma_summary(checks, command: str, commit: str) -> str:
    """One table of every cell's check: the three ratios an edge and point, the chosen source and the largest
    regression terms."""
    if not checks:
        raise ValueError("a sigma summary needs at least one cell's check")
    lines = ["Cell sigma", "==========", "",
             f"Made by '{command}' at commit {commit}. Propagated over Monte Carlo sigma of each clocked arc at its "
             f"check points, delay then transition, for the winning fit (win), the other fit (other) and the "
             f"measured sizes (sizes); a ratio outside its band is marked *. The source is the one whose tables the "
             f"cell's file holds; terms are the transistors whose regression slope times sampled delvto spread "
             f"carries the largest shares of the Monte Carlo delay variance. Cell names drop sky130_fd_sc_hd__.", "",
             f"{'':38s}delay{'':19s}transition",
             f"{'cell':10s} {'arc':11s} {'edge':5s} {'point':8s} " + "".join(
                 f"{name:8s}" for name in ("win", "other", "sizes") * 2) + "source  largest regression terms"]
    for check, chosen in checks:
        name = check.cell.name.removeprefix("sky130_fd_sc_hd__")
        found: dict[tuple, dict] = {}
        for edge, point, quantity, source, verdict in check.verdicts():
            found.setdefault((id(edge), point.key), {})[(quantity, source)] = verdict
        names = [transistor.name for transistor in check.transistors]
        for edge in check.edges:
            for point in edge.points:
                verdicts = found[(id(edge), point.key)]
                ratios = [f"{verdicts[(quantity, source)].ratio:.3f}"
                          f"{' ' if verdicts[(quantity, source)].passed else '*'}"
                          for quantity in ("delay", "transition") for source in sources.SOURCES]
                lines.append(f"{name:10s} {edge.arc.related + ' to ' + edge.arc.output:11s} {edge.edge:5s} "
                             f"{point.key:8s} " + "".join(f"{ratio:8s}" for ratio in ratios)
                             + f"{SHORT_SOURCE.get(chosen, 'none'):8s}"
                             + regression_terms(edge.samples, edge.samples.delay[point.key], names))
    lines.append("")
    return "\n".join(lines)


SHORT_SOURCE = {"winning_fit": "win", "other_fit": "other", "measured": "sizes"}
QUANTITY_NAMES = ("delay", "transition")


def sigma_section(check, command: str, commit: str, chosen: str | None, read_back=(), path: Path | None = None,
                  grid=None, *, prefix: Path) -> str:
    cell = check.cell.name
    ps = checkpoints.PS
    runs = orthogonal.order_for(len(check.transistors))
    counts = ", ".join(f"{edge.name} {edge.samples.count}" for edge in check.edges)
    lines = [f"Cell sigma of {cell}", "-" * len(f"Cell sigma of {cell}"), "",
             f"Made by '{command}' at commit {commit}. {cell} at {check.corner.name}: the delay and transition "
             f"sensitivities to each transistor's delvto come from a two-level orthogonal design of {runs} runs for "
             f"{len(check.transistors)} transistors, each stepped by plus and minus the measured sigma(VT) at its "
             f"size (peak gm, VSB 0) from its nominal delvto, and are taken per millivolt. Each source's sigma(VT) is "
             f"turned into a delvto sigma by the extraction gain g = dVT/d(delvto) of its extractor at the "
             f"transistor's size (reports/vt_gain.csv), and sigma^2 = sum of (S_i sigma_i / g_i)^2. The kit's Monte "
             f"Carlo runs "
             f"in {check.twin}, at most {mccheck.MAX_COPIES} cell copies a deck, study seed {mccheck.STUDY_SEED}, "
             f"with N samples an edge ({counts}). A propagated sigma passes when it lies within sigma_MC "
             f"(1 - {mccheck.BAND:.2f} - a) to sigma_MC (1 + {mccheck.BAND:.2f} + b), (1 - a, 1 + b) being the 95% "
             f"chi-square interval of the sample sigma. {check.decks} decks, {check.simulated} simulated in this run.",
             ""]

    # sources
    lines += ["Winning fit of each device, peak gm at VSB 0 (the lower AIC of Pelgrom and the best three-term subset):",
              "device                            winning fit     AIC       other fit       AIC"]
    used = sorted({transistor.model for transistor in check.transistors})
    for device in used:
        fits = check.fits.get(device)
        if fits is None:
            lines.append(f"{device:33s} none: the measured sigma at each size stands in every source")
            continue
        lines.append(f"{device:33s} {sources.fit_label(fits.winner):15s} {fits.winner.aic:8.2f}  "
                     f"{sources.fit_label(fits.other):15s} {fits.other.aic:8.2f}")
    lines.append("")

    lines += ["Per-transistor sigma(VT) from the three sources (mV), the peak-gm extraction gain at its size, and the "
              "measured sizes' delvto step sigma(VT)/g (mV):",
              "name  device                            W/L (um)     winning fit  other fit  measured    gain    step"]
    for transistor in check.transistors:
        sigmas = transistor.sigmas
        lines.append(f"{transistor.name:5s} {transistor.model:33s} {transistor.width:g}/{transistor.length:g}"
                     f"{'':{12 - len(f'{transistor.width:g}/{transistor.length:g}')}s} "
                     f"{sigmas['winning_fit'] * 1e3:11.2f}  {sigmas['other_fit'] * 1e3:9.2f}  "
                     f"{sigmas['measured'] * 1e3:8.2f}  {transistor.gain:6.4f}  {transistor.step('measured') * 1e3:6.2f}")
    lines.append("")

    # check
    lines += ["Propagated over Monte Carlo sigma at the check points, with the gain (gated) and without it (figures):",
              "edge             point    slew (ps)  load (fF)  quantity    MC sigma (ps)    N  band           "
              "winning fit   other fit  measured sizes  without gain: win  other  sizes"]
    grouped: dict[tuple, dict] = {}
    for (edge, point, quantity, source, verdict), without in zip(check.verdicts(), check.verdicts(gain=False)):
        grouped.setdefault((edge.name, point, quantity), {})[source] = (verdict, without[4])
    for (edge, point, quantity), found in grouped.items():
        first = found["measured"][0]

        def cell_text(verdict):
            return f"{verdict.ratio:.3f} {'pass' if verdict.passed else 'miss'}"

        lines.append(f"{edge:16s} {point.key:7s}  {point.slew * 1e3:9.4g}  {point.load * 1e3:9.4g}  {quantity:10s} "
                     f"{first.measured / ps:13.3f}  {first.samples:3d}  "
                     f"{first.low:.3f}-{first.high:.3f}  {cell_text(found['winning_fit'][0]):>11s}  "
                     f"{cell_text(found['other_fit'][0]):>10s}  {cell_text(found['measured'][0]):>14s}  "
                     f"{found['winning_fit'][1].ratio:17.3f}  {found['other_fit'][1].ratio:5.3f}  "
                     f"{found['measured'][1].ratio:5.3f}")
    found = check.chosen()
    if check.sample:
        lines.append(f"The study chose {sources.SOURCE_NAMES[chosen] if chosen else 'no source'} ({sigmafiles.TABLE}); "
                     f"here the CI point alone was run.")
    else:
        lines.append("Source of the sigma tables (the first of the winning fit and the measured sizes that passes at "
                     f"every point, edge and quantity): {sources.SOURCE_NAMES[found] if found else 'none'}.")
    lines.append("")
    title = f"{command} at {commit}, {cell}"
    ratios = {sources.SOURCE_NAMES[source]: [verdict.ratio for *_, name, verdict in check.verdicts() if name == source]
              for source in sources.SOURCES}
    lines += histogram.section("cell_sigma", ratios, "each source's propagated sigma against the kit's Monte Carlo, "
                               "delay and transition at every checked point and edge", Path(f"{prefix}_ratios.png"),
                               title)

    # read back
    if path is None:
        lines += ["No sigma tables were written, because no source passed at every check point.", ""]
    else:
        missed = [verdict for *_, verdict in read_back if not verdict.passed]
        lines += [f"Sigma tables in {path} of the build folder (ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and "
                  f"ocv_sigma_fall_transition, early and late, on the delay index), from the "
                  f"{sources.SOURCE_NAMES[chosen]}, made by the design at every point of each edge on its arc's own index ("
                  f"{grid_sizes(grid)}; {grid.decks} decks, {grid.simulated} simulated in this run), "
                  f"read back from the file at the check points and judged against "
                  f"the same Monte Carlo band" + (f"; {len(missed)} values miss, so the tables are left out of the "
                                                  f"file:" if missed else ":"),
                  "edge             point    quantity    type    read back (ps)  MC sigma (ps)  ratio  band"]
        for edge, point, quantity, kind, verdict in read_back:
            lines.append(f"{edge.name:16s} {point.key:7s}  {quantity:10s}  {kind:6s}  {verdict.propagated / ps:14.3f}  "
                         f"{verdict.measured / ps:13.3f}  {verdict.ratio:5.3f}  {verdict.low:.3f}-{verdict.high:.3f} "
                         f"{'pass' if verdict.passed else 'miss'}")
        lines.append("")
        lines += histogram.section("cell_sigma", {"read back": [verdict.ratio for *_, verdict in read_back]},
                                   "the sigma read back from the written file against the kit's Monte Carlo",
                                   Path(f"{prefix}_read_back.png"), title)

    # other extractors
    others: dict[str, list[float]] = {}
    if check.extractors:
        lines += ["Propagated delay sigma over Monte Carlo sigma with the fits, sigmas and gains of each extractor "
                  "(figures, not gated; the design steps are the peak-gm sigmas):",
                  "edge             point    " + "  ".join(f"{name + ' fit':>22s}  {name + ' sizes':>24s}"
                                                          for name in check.extractors)]
        for edge in check.edges:
            for point in edge.points:
                delays = edge.samples.delay[point.key]
                mc = mccheck.sample_sigma(delays)
                design = edge.sensitivities[point.key]["delay"]
                texts = []
                for transistors in check.extractors.values():
                    for source in ("winning_fit", "measured"):
                        sigmas = np.array([transistor.step(source) for transistor in transistors])
                        texts.append(f"{sigmacheck.propagated(design, sigmas) / mc:.3f}")
                lines.append(f"{edge.name:16s} {point.key:7s}  " + "  ".join(
                    f"{texts[2 * n]:>22s}  {texts[2 * n + 1]:>24s}" for n in range(len(check.extractors))))
                for n, name in enumerate(check.extractors):
                    others.setdefault(f"{name} fit", []).append(float(texts[2 * n]))
                    others.setdefault(f"{name} sizes", []).append(float(texts[2 * n + 1]))
        lines.append("")
        lines += histogram.section("cell_sigma", others, "the propagated delay sigma of each extractor against the "
                                   "kit's Monte Carlo", Path(f"{prefix}_extractors.png"), title)

    # second simulation
    lines += [f"Second simulation: the sum over every transistor's central difference against the orthogonal design, "
              f"bound {100 * sigmacheck.CENTRAL_BOUND:g}%:",
              "edge             point   quantity    source           design (ps)  central (ps)  difference"]
    for edge, point, quantity, source, design, central in check.central_checks():
        agrees = sigmacheck.central_agrees(design, central)
        lines.append(f"{edge.name:16s} {point.key:7s} {quantity:10s}  {sources.SOURCE_NAMES[source]:15s} "
                     f"{design / ps:11.3f}  {central / ps:12.3f}  {100 * (design / central - 1):+9.2f}%  "
                     f"{'pass' if agrees else 'miss'}")
    lines.append("")
    central = [100 * (design / central - 1) for *_, design, central in check.central_checks()]
    if central:
        lines += histogram.section("central", {"design / central": central},
                                   "the orthogonal design against the sum of central differences",
                                   Path(f"{prefix}_central.png"), title)

    # regression
    lines += ["Regression of the Monte Carlo delays on each sample's delvto, beside the design sensitivities "
              "(ps/mV), largest propagated terms (measured sizes) first; a transistor whose kit mismatch is not a "
              "delvto draw has no regression slope:"]
    measured = check.sigmas("measured")
    for edge in check.edges:
        for point in edge.points:
            delays = edge.samples.delay[point.key]
            fit = mccheck.regression(edge.samples.delvto, delays)
            design = edge.sensitivities[point.key]["delay"]
            spread = edge.samples.delvto.std(axis=0, ddof=1)
            terms = (design * measured) ** 2
            lines.append(f"  {edge.name}, {point.key} point: R^2 {fit.r_squared:.4f}, Monte Carlo sigma "
                         f"{mccheck.sample_sigma(delays) / ps:.3f} ps, design sensitivities times the sampled delvto "
                         f"spread {sigmacheck.propagated(design, np.where(fit.varied, spread, measured)) / ps:.3f} ps")
            lines.append("  name  design   regression      delvto spread (mV)  step (mV)  share of variance")
            for index in np.argsort(-terms)[:8]:
                transistor = check.transistors[index]
                if fit.varied[index]:
                    slope = f"{fit.slopes[index] * 1e9:+.4f} +- {fit.errors[index] * 1e9:.4f}"
                    sampled = f"{spread[index] * 1e3:8.2f}"
                else:
                    slope, sampled = f"{'none':>17s}", f"{'none':>8s}"
                lines.append(f"  {transistor.name:5s} {design[index] * 1e9:+.4f}  {slope}  {sampled:>18s}  "
                             f"{measured[index] * 1e3:9.2f}  {100 * terms[index] / terms.sum():16.1f}%")
    lines.append("")
    lines += histogram.section("regression", {"delay": regression_ratios(check)},
                               "the regression slopes against the design sensitivities, delay, every transistor "
                               f"whose design term carries at least {100 * REGRESSION_SHARE:g}% of the propagated "
                               "variance (measured sizes)", Path(f"{prefix}_regression.png"), title)

    # the device whose kit mismatch is not a delvto draw
    special = [index for index, transistor in enumerate(check.transistors) if not transistor.fitted]
    if special:
        names = ", ".join(check.transistors[index].name for index in special)
        lines.append(f"Share of the propagated variance (measured sizes) carried by the transistors without fits "
                     f"({names}), whose kit mismatch varies vth0, voff and toxe and which are stepped by sigma(VT)/g "
                     f"like the rest:")
        for edge in check.edges:
            for point in edge.points:
                shares = []
                for quantity in QUANTITY_NAMES:
                    terms = (edge.sensitivities[point.key][quantity] * measured) ** 2
                    shares.append(f"{quantity} {100 * terms[special].sum() / terms.sum():.1f}%")
                lines.append(f"  {edge.name}, {point.key} point: {', '.join(shares)}")
        lines.append("")
    return "\n".join(lines)


REGRESSION_SHARE = 0.01


def regression_ratios(check) -> list[float]:
    measured = check.sigmas("measured")
    found = []
    for edge in check.edges:
        for point in edge.points:
            fit = mccheck.regression(edge.samples.delvto, edge.samples.delay[point.key])
            design = edge.sensitivities[point.key]["delay"]
            terms = (design * measured) ** 2
            if not terms.sum() > 0:
                continue
            for index in np.flatnonzero(fit.varied & (terms >= REGRESSION_SHARE * terms.sum())):
                found.append(float(fit.slopes[index] / design[index]))
    return found


def paths_section(outcome, command: str, commit: str, prefix: Path) -> str:
    title = f"Timed paths at {outcome.corner}"
    worst = paths.worst(outcome.comparisons)
    lines = [title, "-" * len(title), "",
             f"Made by '{command}' at commit {commit}. The shift register of {paths.DESIGN} mapped by Yosys onto the "
             f"written Liberty files of {outcome.corner} ({paths.SCRIPT}) and timed by OpenSTA ({paths.TCL}) with "
             f"POCV off: period {paths.PERIOD:g} ns, clock transition {paths.CLOCK_SLEW:g} ns (20 to 80%), the "
             f"latch's gate a clock of opposite phase, {paths.LOAD * 1e3:g} fF on every output port. ngspice runs "
             f"the same netlist at transistor level with the kit's cells and the same ramps and loads "
             f"({outcome.simulated} deck simulated, {outcome.cpu:.0f} CPU-s). Each path delay runs from its "
             f"launching clock edge (the gate edge for the latch) to the output's 50% crossing; the gate is "
             f"{100 * paths.BOUND:g}% on each. Yosys warned: {'; '.join(outcome.warnings) or 'nothing'}.", "",
             f"{'output':7s} {'cell':26s} {'edge':5s} {'from':5s} {'OpenSTA ns':>11s} {'ngspice ns':>11s} "
             f"{'error %':>8s}  verdict"]
    for comparison in outcome.comparisons:
        lines.append(f"{comparison.port:7s} {comparison.cell:26s} {comparison.edge:5s} {comparison.clock:5s} "
                     f"{comparison.sta_delay / paths.NS:11.4f} {comparison.spice / paths.NS:11.4f} "
                     f"{100 * comparison.error:+8.2f}  {'pass' if comparison.passed else 'MISS'}")
    lines += [""] + histogram.section("paths", {"path delay": [100 * comparison.error
                                                               for comparison in outcome.comparisons]},
                                      "OpenSTA's path delays against ngspice", Path(f"{prefix}_errors.png"),
                                      f"{command} at {commit}")
    lines += [f"Worst: {worst.port} {worst.edge} {100 * worst.error:+.2f}%. The latch output switched on its "
              f"GATE edge: " + ", ".join(f"{name} {'yes' if fired else 'NO'}" for name, fired in outcome.latch.items())
              + ".", ""]
    lines.append(f"Path sigma (a figure, not gated): OpenSTA with POCV set before any query gives arrivals at the "
                 f"{outcome.quantile:g}-sigma quantile, so its sigma is (POCV arrival - arrival) / "
                 f"{outcome.quantile:g}.")
    if outcome.mc is None:
        if all(sigma is None for sigma in outcome.sigmas.values()):
            lines.append("No cell on the chain has sigma tables, so this figure was not made.")
        else:
            lines.append("The chain's kit Monte Carlo was not run here (zoma paths --mc and zoma study --all run it); "
                         "OpenSTA's sigmas: " + ", ".join(
                             f"{port} {edge} {sigma / paths.PS:.2f} ps" if sigma is not None else f"{port} {edge} none"
                             for (port, edge), sigma in outcome.sigmas.items()) + ".")
    else:
        mc = outcome.mc
        lines.append(f"The chain's kit Monte Carlo: {mc.count} samples in {mc.decks} decks of {mc.copies} copies "
                     f"in the mismatch twin, seeds {mc.seeds[0]} and on, N from the replicate formula on the first "
                     f"{paths.FIRST_BATCH} ({mc.simulated} decks simulated, {mc.cpu:.0f} CPU-s).")
        lines += ["", f"{'output':7s} {'edge':5s} {'OpenSTA ps':>11s} {'ngspice ps':>11s} {'ratio':>7s}"]
        for figure in outcome.figures:
            if figure.sta is None:
                lines.append(f"{figure.port:7s} {figure.edge:5s} {'none':>11s} {figure.mc / paths.PS:11.3f} "
                             f"{'-':>7s}   (no sigma tables)")
            else:
                lines.append(f"{figure.port:7s} {figure.edge:5s} {figure.sta / paths.PS:11.3f} "
                             f"{figure.mc / paths.PS:11.3f} {figure.sta / figure.mc:7.3f}")
        lines += [""] + histogram.section("path_sigma", {"POCV / Monte Carlo": [
            figure.sta / figure.mc for figure in outcome.figures if figure.sta is not None]},
            "OpenSTA's POCV path sigma against the chain's Monte Carlo", Path(f"{prefix}_sigma.png"),
            f"{command} at {commit}")
    lines.append("")
    return "\n".join(lines)


def constraint_section(built: list, reruns: dict, corner: str, command: str, commit: str) -> str:
    """Each cell's constraint tables with their starting states, transients and second simulation."""
    lines = ["Constraint arcs", "===============", "",
             f"Made by '{command}' at commit {commit}, corner {corner}. Each table is the largest bisected value over "
             f"its starting states, ps, by related pin transition (rows) and constrained pin transition (columns), "
             f"ns; a pulse width has one row. The second simulation reruns the deck of the state that sets the "
             f"written value at one point, read back from the written file, at that value plus and minus 1 ps; it "
             f"must pass and then fail. The verdicts are pass and fail, so this section has no error histogram.", ""]
    missing = []
    for tables in built:
        name = tables.cell.name
        if not tables.constraints:
            missing.append(name)
            continue
        lines.append(f"{name}, output load {1e3 * tables.constraints[0].load:g} fF")
        for found in tables.constraints:
            c = found.constraint
            for table, states in found.found.items():
                runs = sum(point.runs for points in states for point in points.values())
                lines.append(f"  {c.timing_type} of {c.pin} to {c.related}, {table}: {len(states)} starting "
                             f"state{'s' if len(states) > 1 else ''}, {runs} transients")
                values = np.atleast_2d(found.tables[table])
                columns = found.index[-1]
                rows = found.index[0] if len(found.index) == 2 else ("-",)
                lines.append("    " + f"{'':8s}" + "".join(f"{value:>9g}" for value in columns))
                for row, entries in zip(rows, values):
                    lines.append("    " + f"{row!s:8s}" + "".join(f"{1e3 * value:9.1f}" for value in entries))
                for rerun in reruns.get(name, []):
                    if rerun.constraint == c and rerun.table == table:
                        place = ", ".join(f"{found.index[axis][i]:g}" for axis, i in enumerate(rerun.place))
                        lines.append(f"    rerun at ({place}): written {1e3 * rerun.value:.2f} ps, "
                                     f"{'pass' if rerun.plus else 'fail'} at +1 ps, "
                                     f"{'pass' if rerun.minus else 'fail'} at -1 ps"
                                     f"{'' if rerun.passed else ', a miss'}")
        lines.append("")
    if missing:
        lines += ["Not built, see signoff/pending: the constraint arcs of " + ", ".join(missing) + ".", ""]
    return "\n".join(lines)
