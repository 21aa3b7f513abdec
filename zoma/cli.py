from __future__ import annotations

import argparse
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
import sys
import time
from pathlib import Path

import numpy as np

from zoma import graph
from zoma import kit as kitmod
from zoma import sim
from zoma.cell import cells as celldefs
from zoma.cell import (characterise, checkpoints, constraints, liberty, nldm, orthogonal, paths, pendingrows, sigmacheck,
                       sigmafiles, sigmagrid, sources)
from zoma.device import gain, lut, lutrun, mcrun, mismatch, nested, sweeps, vtable
from zoma.errors import ZomaError
from zoma.report import cell as cellreport
from zoma.report import device as devicereport
from zoma.report import signoff as signoffreport
from zoma.report import study as studyreport

DEFAULT_CELL = "sky130_fd_sc_hd__dfrtp_2"
REPORTS = Path("reports")
DEFAULT_DEVICE = "sky130_fd_pr__nfet_01v8"


def _table(args, name: str) -> Path:
    """Where a command writes and reads a study table: reports/, or the graph run's own folder, whose tables go to
    reports/ once at the end."""
    folder = getattr(args, "tables", None)
    return (Path(folder) if folder else REPORTS) / name


def _cell_job(args):
    """kit, corner, cell descriptions, build folder and the cells asked for, each one described"""
    kit = kitmod.open_kit()
    corner = nldm.open_corner(kit, args.corner)
    descriptions = celldefs.load_cells()
    names = list(descriptions) if getattr(args, "all", False) else args.cell or [DEFAULT_CELL]
    for name in names:
        if name not in descriptions:
            raise celldefs.CellError(f"no description of {name} in cells.toml")
    return kit, corner, descriptions, Path(args.build), names


def _netlist(kit, build: Path, name: str, fresh: bool) -> Path:
    netlist = build / "netlists" / f"{name}.spice"
    if fresh or not netlist.exists():
        kitmod.copy_cell_netlist(kit, name, build / "netlists")
        print(f"{name}: copied the kit's netlist to {netlist}")
    return netlist


def _cells(args) -> int:
    kit, corner, descriptions, build, names = _cell_job(args)
    start = time.monotonic()
    cells = [(descriptions[name], _netlist(kit, build, name, args.fresh_netlist)) for name in names]
    status = 0
    built, reruns = [], {}
    found = characterise.characterise_cells(kit, corner, cells, jobs=args.jobs, build=build,
                                            with_constraints=not args.no_constraints)
    for tables, (_, netlist) in zip(found, cells):
        name = tables.cell.name
        command = f"zoma cells --nominal --cell {name} --corner {corner.name}"
        path = liberty.write(tables, build / "lib" / corner.name / f"{name}.lib", command)
        print(f"{name} {corner.name}: {tables.decks} decks, {tables.simulated} simulated, "
              f"{tables.points} points in the arc decks, wrote {path}")
        reruns[name] = _constraint_reruns(kit, corner, tables, path, netlist, args, build)
        status = int(any(not rerun.passed for rerun in reruns[name])) or status
        built.append(tables)
    command = "zoma cells --nominal" + "".join(f" --cell {name}" for name in names) + f" --corner {corner.name}"
    section = build / "report" / "constraints.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text(cellreport.constraint_section(built, reruns, corner.name, command, sim.commit()))
    print(f"zoma cells: {len(cells)} cells at {corner.name}, {time.monotonic() - start:.1f} s; report {section}")
    if status:
        return status
    if args.nominal:
        return 0

    # the sigma tables, which rewrite the file
    args.sample = False
    return _sigma(args)


def _constraint_reruns(kit, corner, tables, path: Path, netlist: Path, args, build: Path) -> list:
    """Each constraint table's bisection, and its second simulation at the written value plus and minus 1 ps."""
    if not tables.constraints:
        return []
    name = tables.cell.name
    for found in tables.constraints:
        c = found.constraint
        for table, states in found.found.items():
            runs = sum(point.runs for points in states for point in points.values())
            floors = sum(point.floor for points in states for point in points.values())
            print(f"{name} {corner.name} {c.timing_type} of {c.pin} to {c.related}, {table}: {len(states)} starting "
                  f"states, {runs} transients, {floors} points at one full ramp, the largest "
                  + " ".join(f"{1e3 * value:.1f}" for value in np.ravel(found.tables[table])) + " ps")
    reruns = constraints.rerun(kit, corner, tables.cell, tables.constraints, path, netlist, args.jobs, build)
    for rerun in reruns:
        c = rerun.constraint
        verdicts = f"{'pass' if rerun.plus else 'fail'} at +1 ps, {'pass' if rerun.minus else 'fail'} at -1 ps"
        print(f"{name} {corner.name} {c.timing_type} of {c.pin} {rerun.table} rerun at point {rerun.place}, "
              f"written {1e3 * rerun.value:.2f} ps: {verdicts}, {'as it should' if rerun.passed else 'a miss'}")
    return reruns


SIGMA_NOTE = {
    "winning_fit": "the winning fit of each device at the transistor's Le and We",
    "measured": "the kit's Monte Carlo sigma(VT) measured at each transistor's own W and L (peak gm, VSB 0)",
}
GAIN_NOTE = "each over the extraction gain dVT/d(delvto) at the transistor's size"


def _sigma_tables(kit, corner, cell, netlist, transistors, check, source, args, build):
    grid = sigmagrid.run_grid(kit, corner, cell, netlist, transistors, args.jobs, build)
    runs = orthogonal.order_for(len(transistors))
    note = f"propagated from delvto sensitivities ({runs}-run orthogonal design) with {SIGMA_NOTE[source]}, {GAIN_NOTE}"
    print(f"{cell.name} {corner.name}: full-grid design, {grid.decks} decks, {grid.simulated} simulated")
    return liberty.SigmaTables(source, note, grid.tables(check.sigmas(source))), grid


def _read_back(check, path: Path, source: str) -> tuple[int, list]:
    found = sigmagrid.read_back(check, path, source)
    status = 0
    for edge, point, quantity, kind, verdict in found:
        print(f"{check.cell.name} {edge.name} {point.key} {quantity} {kind}, read back from {path}: "
              f"{verdict.propagated / checkpoints.PS:.3f} ps, ratio {verdict.ratio:.3f} "
              f"(band {verdict.low:.3f} to {verdict.high:.3f}) {'pass' if verdict.passed else 'miss'}")
        if not verdict.passed:
            status = 1
    return status, found


def _committed_ratios(kit, corner, cell, netlist, transistors, committed, path: Path, args, build,
                      keys: set[str]) -> int:
    """A file without sigma tables of a cell that CI does not sample: the winning fit from fresh sensitivities at
    the CI points, against the study's Monte Carlo sigma in the committed table."""
    grid = sigmagrid.run_grid(kit, corner, cell, netlist, transistors, args.jobs, build, sample=True)
    fresh = [(grid_edge.arc, grid_edge.edge, point, grid_edge.sensitivities[point.key])
             for grid_edge in grid.edges for point in grid_edge.points]
    sigmas = np.array([transistor.step("winning_fit") for transistor in transistors])
    status, misses = 0, []
    for found in sigmafiles.committed_verdicts(committed, cell.name, corner.name, fresh, sigmas):
        verdict = found.verdict
        print(f"{path}: no sigma tables; winning fit {found.arc} {found.edge} {found.point} {found.quantity} "
              f"{found.recomputed / checkpoints.PS:.4f} ps, {sigmafiles.TABLE} {found.written / checkpoints.PS:.4g} ps "
              f"({'agrees' if found.agrees else 'differs by over'} {100 * sigmafiles.COMMITTED_BOUND:g}%), ratio "
              f"{verdict.ratio:.3f} to the study's Monte Carlo (band {verdict.low:.3f} to {verdict.high:.3f}, "
              f"N {verdict.samples}) {'pass' if verdict.passed else 'miss'}")
        if not found.agrees:
            status = 1
        if not verdict.passed:
            misses.append(f"{found.arc} {found.edge} {found.point} {found.quantity} {verdict.ratio:.2f}")
    ran = {(f"{grid_edge.arc.related}>{grid_edge.arc.output}", grid_edge.edge, point.key) for grid_edge in grid.edges
           for point in grid_edge.points}
    misses += pendingrows.study_misses(committed, cell.name, corner.name, ran)
    for problem in pendingrows.pending_problems(cell.name, misses, "the CI points and the study's other points", keys):
        print(f"{path}: {problem}")
        status = 1
    return status


def _committed_files(kit, check, fits, measured, gains, args, build, root: Path = Path("lib"),
                     pending: Path = pendingrows.PENDING) -> int:
    """Every committed Liberty file's sigma at its CI point against a fresh propagation, within 1%."""
    descriptions = celldefs.load_cells()
    committed = sigmafiles.read_table()
    keys = pendingrows.pending_keys(pending)
    files = sorted(root.glob("*/*.lib"))
    if not files:
        print(f"no committed Liberty file under {root}")
        return 1

    status = 0
    for path in files:
        corner = nldm.open_corner(kit, path.parent.name)
        name = path.stem
        if name not in descriptions:
            raise celldefs.CellError(f"{path}: no description of {name} in cells.toml")
        cell = descriptions[name]
        source = liberty.sigma_source(path, name)

        # a cell whose sigma is not studied yet stands in the pending list
        if not any(row.fields["cell"] == name and row.fields["corner"] == corner.name for row in committed):
            key = pendingrows.pending_key(name)
            if source is not None:
                print(f"{path}: sigma tables from the {source}, though {sigmafiles.TABLE} has no rows of {name}")
                status = 1
            elif key not in keys:
                print(f"{path}: no sigma tables and no rows in {sigmafiles.TABLE}, and signoff/pending has no row "
                      f"{key}")
                status = 1
            else:
                print(f"{path}: no sigma tables; the sigma of {name} is not studied yet ({key} stands)")
            continue
        netlist = _netlist(kit, build, name, False)
        transistors = sources.transistor_sigmas(kitmod.read_transistors(netlist, name), fits, measured, gains)
        chosen, _ = sigmafiles.committed_choice(committed, name, corner.name)
        if source != chosen:
            print(f"{path}: its sigma tables name the source {source}, {sigmafiles.TABLE} chose {chosen}")
            status = 1
            continue
        own = check if check is not None and (check.cell.name, check.corner.name) == (name, corner.name) else None

        # a file without sigma tables: the winning fit's ratio and its pending row
        if source is None:
            if own is not None:
                for edge, point, quantity, source_name, verdict in own.verdicts():
                    if source_name == "winning_fit":
                        print(f"{path}: no sigma tables; winning fit {edge.name} {point.key} {quantity} ratio "
                              f"{verdict.ratio:.3f} ({'pass' if verdict.passed else 'miss'})")
                problems = pendingrows.row_problems(own, keys, committed)
            else:
                status = _committed_ratios(kit, corner, cell, netlist, transistors, committed, path, args, build,
                                           keys) or status
                problems = []
            for problem in problems:
                print(f"{path}: {problem}")
                status = 1
            continue

        # sensitivities at the CI point, from the sample's check where it ran this cell
        if own is not None:
            fresh = [(edge.arc, edge.edge, point, edge.sensitivities[point.key])
                     for edge in own.edges for point in edge.points]
        else:
            grid = sigmagrid.run_grid(kit, corner, cell, netlist, transistors, args.jobs, build, sample=True)
            fresh = [(grid_edge.arc, grid_edge.edge, point, grid_edge.sensitivities[point.key])
                     for grid_edge in grid.edges for point in grid_edge.points]
        sigmas = np.array([transistor.step(source) for transistor in transistors])
        for comparison in sigmafiles.compare_file(path, name, fresh, sigmas):
            print(f"{path}: {comparison.arc} {comparison.edge} {comparison.quantity} {comparison.kind} at the CI point, "
                  f"file {comparison.written / checkpoints.PS:.4f} ps, recomputed "
                  f"{comparison.recomputed / checkpoints.PS:.4f} ps, {100 * comparison.error:+.3f}% "
                  f"(bound {100 * sigmafiles.COMMITTED_BOUND:g}%) "
                  f"{'pass' if comparison.passed else 'miss'}")
            if not comparison.passed:
                status = 1
    return status


def _sigma_inputs(args):
    """dL and dW, the fits, the measured sigma and the gains, from this run's tables where it writes its own."""
    shrinks = sources.read_shrinks(_table(args, "vt_table.csv"))
    fits = sources.device_fits(sources.read_fits(_table(args, "mismatch.csv")), shrinks)
    measured = sources.read_measured(_table(args, "mismatch_geometries.csv"))
    gains = sources.read_gains(_table(args, "vt_gain.csv"))
    return shrinks, fits, measured, gains


def _sigma(args) -> int:
    kit, corner, descriptions, build, names = _cell_job(args)
    shrinks, fits, measured, gains = _sigma_inputs(args)
    committed = sigmafiles.read_table() if args.sample else None
    keys = pendingrows.pending_keys()
    commit = sim.commit()
    every = getattr(args, "all", False)
    command = "zoma sigma" + (" --sample" if args.sample else "") + (
        " --all" if every else "".join(f" --cell {name}" for name in args.cell or []))

    def one(name: str):
        """One cell's check, grid and file; its lines print as they come."""
        status = 0
        start = time.monotonic()
        cell = descriptions[name]
        netlist = _netlist(kit, build, name, False)
        drawn = kitmod.read_transistors(netlist, name)
        transistors = sources.transistor_sigmas(drawn, fits, measured, gains)
        chosen, counts = (None, None)
        if args.sample:
            chosen, counts = sigmafiles.committed_choice(committed, name, corner.name)
        check = sigmacheck.run_check(kit, corner, cell, netlist, transistors, fits, args.sample, args.jobs, build,
                                     samples=counts)
        check.extractors = sources.by_extractor(drawn, shrinks)
        text = sigmafiles.table_text(check, command, commit)

        # the three ratios at every point
        for (edge, point, quantity, source, verdict), without in zip(check.verdicts(), check.verdicts(gain=False)):
            print(f"{name} {edge.name} {point.label} {quantity}: {sources.SOURCE_NAMES[source]} "
                  f"{verdict.ratio:.3f} (band {verdict.low:.3f} to {verdict.high:.3f}, N {verdict.samples}) "
                  f"{'pass' if verdict.passed else 'miss'}, {without[4].ratio:.3f} without the gain")

        # second simulation
        for edge, point, quantity, source, design, central in check.central_checks():
            if not sigmacheck.central_agrees(design, central):
                print(f"{name} {edge.name} {point.key} {quantity} {sources.SOURCE_NAMES[source]}: design "
                      f"{design / checkpoints.PS:.3f} ps against central differences "
                      f"{central / checkpoints.PS:.3f} ps, "
                      f"over {100 * sigmacheck.CENTRAL_BOUND:g}%")
                status = 1

        # the chosen source is gated where CI runs it
        if args.sample:
            if chosen is None:
                print(f"{name}: no source passed in the study ({sigmafiles.TABLE}); the ratios above are figures")
            elif not check.source_passes(chosen):
                print(f"{name}: the chosen source, {sources.SOURCE_NAMES[chosen]}, misses at the CI point")
                status = 1
            for line in sigmafiles.compare_rows(text, committed):
                print(f"differs from {sigmafiles.TABLE}: {line}")
                status = 1
        else:
            chosen = check.chosen()
            print(f"{name} {corner.name}: source of the sigma tables: "
                  f"{sources.SOURCE_NAMES[chosen] if chosen else 'none, both sources miss'}")
        for problem in pendingrows.row_problems(check, keys, committed):
            print(f"{name}: {problem}")
            status = 1

        # full-grid tables from the chosen source, read back at the check points
        read_back, grid = [], None
        held = chosen if args.sample else None
        path = build / "lib" / corner.name / f"{name}.lib"
        if chosen:
            sigma, grid = _sigma_tables(kit, corner, cell, netlist, transistors, check, chosen, args, build)
            nominal = characterise.characterise(kit, corner, cell, netlist, jobs=args.jobs, build=build)
            liberty.write(nominal, path, f"{command} --corner {corner.name}", sigma)
            missed, read_back = _read_back(check, path, chosen)
            if missed:
                liberty.write(nominal, path, f"{command} --corner {corner.name}, sigma tables left out")
                print(f"{name}: the sigma tables miss when read back and are left out of {path}")
                status = 1
            else:
                held = chosen
                print(f"{name} {corner.name}: wrote {path} with sigma tables from the {sources.SOURCE_NAMES[chosen]}")
            if args.sample:
                committed_lib = Path("lib") / corner.name / f"{name}.lib"
                status = _read_back(check, committed_lib, chosen)[0] or status
        figures = build / "report" / f"sigma{'_sample' if args.sample else ''}_{name.removeprefix('sky130_fd_sc_hd__')}"
        section = cellreport.sigma_section(check, command, commit, chosen, read_back,
                                           path.relative_to(build) if chosen else None, grid, prefix=figures)
        print(f"{name} {corner.name}: {check.decks} decks, {check.simulated} simulated, "
              f"{time.monotonic() - start:.1f} s; ngspice CPU-s simulated here: design {check.cpu['design']:.0f}, "
              f"Monte Carlo {check.cpu['mc']:.0f}, grid {grid.cpu if grid else 0:.0f}")

        return text, section, (check, held), check, status

    # the cells run side by side where the run shares one pool, one after another otherwise
    if sim.active_pool() is not None and len(names) > 1:
        with ThreadPoolExecutor(max_workers=len(names)) as threads:
            done = list(threads.map(graph.carry(one), names))
    else:
        done = [one(name) for name in names]
    tables = [text for text, _, _, _, _ in done]
    sections = [section for _, section, _, _, _ in done]
    checks = [held for _, _, held, _, _ in done]
    sample_check = done[-1][3] if args.sample else None
    status = max(found for _, _, _, _, found in done)
    if args.sample:
        status = _committed_files(kit, sample_check, fits, measured, gains, args, build) or status

    stem = "sigma_sample" if args.sample else "sigma"
    (build / "sigma").mkdir(parents=True, exist_ok=True)
    table = tables[0] if len(tables) == 1 else tables[0] + "".join(text.split("\n", 2)[2] for text in tables[1:])
    (build / "sigma" / f"{stem}.csv").write_text(table)
    section = build / "report" / f"{stem}.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text("\n".join([cellreport.sigma_summary(checks, command, commit)] + sections))
    if not args.sample and every:
        _table(args, "cell_sigma.csv").write_text(table)
        print(f"zoma sigma: wrote {_table(args, 'cell_sigma.csv')}")
    elif not args.sample:
        print(f"zoma sigma: {sigmafiles.TABLE} is written by zoma sigma --all alone; left as it stands")
    print(f"zoma sigma: report {section}")
    return status


def _device_name(name: str) -> str:
    return name if name.startswith("sky130_fd_pr__") else f"sky130_fd_pr__{name}"


def _devices(args, verb: str, every, sample: str | None = None) -> tuple[list[str], str]:
    """the devices asked for, or every one; a sample alone stands for its one device"""
    names = [_device_name(name) for name in args.device] if args.device else list(every)
    if sample and args.sample and not args.device:
        names = [sample]
    command = f"zoma {verb}" + (" --sample" if args.sample else "")
    command += "".join(f" --device {name}" for name in args.device or [])
    return names, command


def _lut(args) -> int:
    kit = kitmod.open_kit()
    names, command = _devices(args, "lut", lut.DEVICES)
    build = Path(args.build)
    start = time.monotonic()
    outcomes = lutrun.run_tables(kit, names, args.sample, args.jobs, build, command)
    elapsed = time.monotonic() - start

    stem = "lut_sample" if args.sample else "lut"
    text = devicereport.lut_section(outcomes, command, sim.commit(), build / "report" / stem)
    section = build / "report" / f"{stem}.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text(text)
    (build / "report" / f"{stem}_unwritten.txt").write_text(devicereport.unwritten_list(outcomes))

    status = 0
    for outcome in outcomes:
        made = outcome.build
        misses = outcome.misses
        failed_checks = [check for check in outcome.checks if not check.passed]
        print(f"{made.grid.device.name}: {made.decks} decks, {made.simulated} simulated, "
              f"{made.points_per_load} points a model load, {len(made.unwritten)} noise points not written, "
              f"gate {'pass' if not misses else f'{len(misses)} misses'}, wrote {made.path}")
        regions = outcome.regions()
        if not all(regions.values()):
            print(f"{made.grid.device.name}: the gate points miss a region: {regions}")
            status = 1
        if misses:
            status = 1
        if not outcome.peer.passed:
            print(f"{made.grid.device.name}: pygmid disagrees with the linear reader by {outcome.peer.worst:.3g} "
                  f"at {outcome.peer.compared} points")
            status = 1
        for check in failed_checks:
            kind = "check" if check.gating else "listed miss, see signoff/pending:"
            print(f"{made.grid.device.name}: {kind} {check.quantity} ({check.method}) off by "
                  f"{100 * check.error:.1f}% against {100 * check.bound:g}%")
            if check.gating:
                status = 1
    print(f"zoma lut: {elapsed:.1f} s, report {section}, histogram {section.with_name(f'{stem}_errors.png')}")
    return status


def _vt(args) -> int:
    kit = kitmod.open_kit()
    names, command = _devices(args, "vt", sweeps.DEVICES, vtable.SAMPLE_DEVICE)
    build = Path(args.build)
    table = Path("reports/vt_table.csv")
    start = time.monotonic()
    outcome = vtable.run_table(kit, names, args.sample, args.jobs, build, table if args.sample else None)
    elapsed = time.monotonic() - start

    status = 0
    stem = "vt_sample" if args.sample else "vt"
    text = vtable.table_text(outcome.results, command, sim.commit())
    (build / "vt").mkdir(parents=True, exist_ok=True)
    (build / "vt" / f"{stem}.csv").write_text(text)
    if not args.sample and set(names) == set(sweeps.DEVICES):
        _table(args, table.name).write_text(text)
        print(f"zoma vt: wrote {_table(args, table.name)}")
    section = build / "report" / f"{stem}.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text(devicereport.vt_section(outcome, command, sim.commit(), build / "report" / stem))

    for check in outcome.checks:
        if not check.passed:
            print(f"{check.device}: constant-current VT {check.extracted:.5f} V, .meas {check.measured:.5f} V")
            status = 1
    for comparison in outcome.comparisons:
        if not comparison.passed:
            print(f"{comparison.key}: VT {comparison.rebuilt:.5f} V, committed {comparison.committed:.5f} V")
            status = 1
    for result in outcome.results:
        for miss in result.misses:
            print(f"{miss.device} {miss.geometry.label} VSB {miss.vsb:g}: named miss, {miss.reason}")
    rows = sum(len(result.rows) for result in outcome.results)
    compared = f", {len(outcome.comparisons)} rows compared with {table}" if args.sample else ""
    print(f"zoma vt: {len(names)} devices, {rows} rows, {outcome.decks} decks, {outcome.simulated} simulated"
          f"{compared}, {elapsed:.1f} s, report {section}")
    return status


def _mc(args) -> int:
    kit = kitmod.open_kit()
    names, command = _devices(args, "mc", sweeps.DEVICES, mcrun.SAMPLE_DEVICE)
    build = Path(args.build)
    start = time.monotonic()
    runs = mcrun.run_devices(kit, names, args.sample, args.jobs, build)
    for run in runs:
        run.fits = mcrun.device_fits(run) if not args.sample else {}
        run.pooled = mcrun.device_pooled(run)
    checks = [mcrun.shift_check(run) for run in runs]
    elapsed = time.monotonic() - start

    commit = sim.commit()
    geometries = mcrun.geometry_text(runs, command, commit)
    stem = "mismatch_sample" if args.sample else "mismatch"
    (build / "mc").mkdir(parents=True, exist_ok=True)
    (build / "mc" / f"{stem}_geometries.csv").write_text(geometries)
    section = build / "report" / f"{stem}.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text(devicereport.mismatch_section(runs, checks, command, commit, build / "report" / stem))

    status = 0
    table = Path("reports/mismatch_geometries.csv")
    if args.sample:
        for line in mcrun.compare_rows(geometries, table):
            print(f"differs from {table}: {line}")
            status = 1
    elif set(names) == set(sweeps.DEVICES):
        _table(args, table.name).write_text(geometries)
        _table(args, "mismatch.csv").write_text(mcrun.fit_text(runs, command, commit))
        print(f"zoma mc: wrote {_table(args, table.name)} and {_table(args, 'mismatch.csv')}")

    for run in runs:
        for extractor, pooled in run.pooled.items():
            if abs(pooled.ratio - 1) > mismatch.POOLED_BOUND:
                print(f"{run.device.name} {extractor}: pooled pair ratio {pooled.ratio:.4f}, outside 1 +- "
                      f"{mismatch.POOLED_BOUND:g}")
                status = 1
        for geometry in run.geometries:
            if geometry.miss:
                print(f"{run.device.name} {geometry.geometry.label} VSB {geometry.vsb:g}: named miss, "
                      f"{len(geometry.failures)} failed extractions in {geometry.samples} samples")
    for check in checks:
        if not check.note and not check.passed:
            print(f"{check.device}: sigma VT {check.sigma_vt * 1e3:.2f} mV against delvto {check.sigma_shift * 1e3:.2f} mV")
            status = 1
    decks = sum(run.decks for run in runs)
    simulated = sum(run.simulated for run in runs)
    samples = sum(geometry.samples for run in runs for geometry in run.geometries)
    print(f"zoma mc: {len(names)} devices, {samples} samples, {decks} decks, {simulated} simulated, "
          f"{elapsed:.1f} s, report {section}")
    return status


def _gain(args) -> int:
    kit = kitmod.open_kit()
    names, command = _devices(args, "gain", sweeps.DEVICES, gain.SAMPLE_DEVICE)
    build = Path(args.build)
    start = time.monotonic()
    outcome = gain.run_gains(kit, names, args.jobs, build)
    commit = sim.commit()
    text = gain.table_text(outcome.gains, command, commit)
    stem = "gain_sample" if args.sample else "gain"
    (build / "gain").mkdir(parents=True, exist_ok=True)
    (build / "gain" / f"{stem}.csv").write_text(text)

    status = 0
    if args.sample:
        for line in gain.compare_rows(text):
            print(f"differs from {gain.TABLE}: {line}")
            status = 1
    elif set(names) == set(sweeps.DEVICES):
        _table(args, gain.TABLE.name).write_text(text)
        print(f"zoma gain: wrote {_table(args, gain.TABLE.name)}")

    # second simulation of the step, with this run's gain where it measured the step device
    if gain.SAMPLE_DEVICE in names:
        gains, gain_from = outcome.by_extractor(sources.EXTRACTOR), "this run"
    else:
        gains, gain_from = sources.read_gains(_table(args, gain.TABLE.name)), str(_table(args, gain.TABLE.name))
    measured = sources.read_measured(_table(args, "mismatch_geometries.csv"))
    step = gain.run_step_check(kit, gains, measured, args.jobs, build)
    step.gain_from = gain_from
    check = step.check
    print(f"{check.device} {check.width:g}/{check.length:g} um: delvto step {check.step * 1e3:.3f} mV against the "
          f"spread of {check.samples} printed delvto {check.spread * 1e3:.3f} mV, {100 * check.step_error:+.2f}% "
          f"(bound {100 * gain.STEP_BOUND:g}%); slope {check.slope:.4f} against gain {check.gain:.4f}, "
          f"{100 * check.slope_error:+.2f}% (bound {100 * gain.SLOPE_BOUND:g}%); "
          f"{'pass' if check.passed else 'miss'}")
    if not check.same_samples:
        print(f"{check.device}: the samples give sigma(VT) {check.sigma * 1e3:.4f} mV, the geometry table "
              f"{check.recorded * 1e3:.4f} mV, so the step was recorded from other samples")
    if not check.passed:
        status = 1

    section = build / "report" / f"{stem}.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text(devicereport.gain_section(outcome, step, command, commit, build / "report" / stem))
    print(f"zoma gain: {len(names)} devices, {len(outcome.gains)} rows, {outcome.decks + step.decks} decks, "
          f"{outcome.simulated + step.simulated} simulated, {time.monotonic() - start:.1f} s, report {section}")
    return status


def _variance(args) -> int:
    kit = kitmod.open_kit()
    names = [nested.SAMPLE_DEVICE] if args.sample else list(lut.DEVICES)
    build = Path(args.build)
    command = "zoma variance" + (" --sample" if args.sample else "")
    start = time.monotonic()
    run = nested.run_nested(kit, names, nested.SAMPLE_DIES if args.sample else None, args.jobs, build)
    results, gate = nested.analyse(run, nested.mismatch_sigmas(_table(args, "mismatch_geometries.csv")))
    powers = nested.alpha_power(run)
    elapsed = time.monotonic() - start

    commit = sim.commit()
    text = nested.variance_text(results, command, commit)
    stem = "variance_sample" if args.sample else "variance"
    (build / "variance").mkdir(parents=True, exist_ok=True)
    (build / "variance" / f"{stem}.csv").write_text(text)
    section = build / "report" / f"{stem}.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text(devicereport.variance_section(run, results, gate, powers, command, commit,
                                                     build / "report" / stem))

    status = 0
    sample_table = Path("reports/variance_sample.csv")
    if args.sample:
        if args.write_sample:
            sample_table.write_text(text)
            print(f"zoma variance: wrote {sample_table}")
        for line in nested.compare_text(text, sample_table):
            print(f"differs from {sample_table}: {line}")
            status = 1
    else:
        _table(args, "variance.csv").write_text(text)
        print(f"zoma variance: wrote {_table(args, 'variance.csv')}")
    if not gate.passed:
        print(f"zoma variance: ratios outside the family-wise bound: {', '.join(gate.outside)}")
        status = 1
    print(f"zoma variance: {len(run.dies)} dies, {len(run.slots)} slots, {run.decks} decks, {run.simulated} simulated, "
          f"{elapsed:.1f} s, report {section}")
    return status


def _paths(args) -> int:
    kit = kitmod.open_kit()
    build = Path(args.build)
    corner = nldm.open_corner(kit, args.corner)
    netlists = {cell: _netlist(kit, build, cell, False) for _, cell, _ in paths.STAGES}
    start = time.monotonic()
    outcome = paths.run_paths(kit, corner, netlists, args.jobs, build, with_mc=args.mc)
    command = "zoma paths" + (" --mc" if args.mc else "")
    section = build / "report" / "paths.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text(cellreport.paths_section(outcome, command, sim.commit(), build / "report" / "paths"))

    status = 0
    for comparison in outcome.comparisons:
        print(f"{comparison.port} {comparison.edge} ({comparison.cell}, from {comparison.clock}): OpenSTA "
              f"{comparison.sta_delay / paths.NS:.4f} ns, ngspice {comparison.spice / paths.NS:.4f} ns, "
              f"{100 * comparison.error:+.2f}% (bound {100 * paths.BOUND:g}%) {'pass' if comparison.passed else 'miss'}")
    for name, fired in outcome.latch.items():
        if not fired:
            print(f"{name}: the latch output did not switch on its GATE edge in the ngspice run")
    worst = paths.worst(outcome.comparisons)
    key = "study:paths"
    keys = pendingrows.pending_keys()
    if not outcome.passed:
        print(f"zoma paths: the path gate misses; worst {worst.port} {worst.edge} {100 * worst.error:+.2f}%")
        status = 1
    elif key in keys:
        print(f"zoma paths: every path passes while signoff/pending still holds {key}")
        status = 1
    print(f"zoma paths: worst {worst.port} {worst.edge} {100 * worst.error:+.2f}%, {time.monotonic() - start:.1f} s, "
          f"report {section}")
    return status


def _signoff_report(args) -> int:
    build = Path(args.build)
    command = f"zoma signoff-report --corner {args.corner}"
    text = signoffreport.section(args.corner, build / "report" / f"signoff_{args.corner}", command, sim.commit(),
                                 build / "signoff" / "zoma")
    section = build / "report" / f"signoff_{args.corner}.txt"
    section.parent.mkdir(parents=True, exist_ok=True)
    section.write_text(text)
    print(text)
    return 0


# CPU-s budget of each step of zoma study --all on 8 cores: 40 minutes at 80% packing is about 15,000 CPU-s
STUDY_BUDGETS = {"cells": 1500, "vt": 100, "mc": 2000, "gain": 100, "lut": 2500, "variance": 2000, "sigma": 5500,
                 "paths": 1300}
STUDY_TABLES = ("vt_table.csv", "mismatch.csv", "mismatch_geometries.csv", "vt_gain.csv", "variance.csv",
                "cell_sigma.csv")
STUDY_SECTIONS = ("vt.txt", "mismatch.txt", "gain.txt", "variance.txt", "lut.txt", "constraints.txt", "sigma.txt",
                  "paths.txt")


def _step(run, args, **changes):
    """A step of the graph: the command on its own copy of the arguments."""
    own = argparse.Namespace(**{**vars(args), **changes})
    return lambda inputs: run(own)


def _study_graph(args) -> graph.Graph:
    every, sample = args.all, args.sample
    cells = list(celldefs.load_cells()) if every else [DEFAULT_CELL]
    devices = None if every else [DEFAULT_DEVICE]
    tables = Path(args.build) / "tables" if every else None
    common = dict(corner="tt", tables=tables, write_sample=False)
    steps = graph.Graph()
    steps.add("cells", _step(_cells, args, cell=cells, nominal=True, fresh_netlist=True, no_constraints=False,
                             **common))
    steps.add("vt", _step(_vt, args, device=None if sample else devices, sample=sample, **common))
    steps.add("mc", _step(_mc, args, device=None if sample else devices, sample=sample, **common))
    # the step check and the variance gate take this run's Monte Carlo sigma in the study
    steps.add("gain", _step(_gain, args, device=None if sample else devices, sample=sample, **common),
              after=("mc",) if every else ())
    steps.add("lut", _step(_lut, args, device=devices, sample=sample, **common))
    steps.add("variance", _step(_variance, args, sample=not every, **common), after=("mc",) if every else ())
    # the cell sigma takes this run's fits, dL and dW, measured sigma and gains, and the netlists of cells
    steps.add("sigma", _step(_sigma, args, cell=cells if every else None, all=every, sample=sample, **common),
              after=("cells", "vt", "mc", "gain") if every else ("cells",))
    steps.add("paths", _step(_paths, args, mc=every, **common), after=("cells",))
    return steps


def _load_cost(pool, build: Path) -> dict[str, float]:
    """CPU-s of one model load of each kit section that the run's decks loaded, from a deck that loads it alone;
    a cached load deck measures nothing."""
    kit = kitmod.open_kit()
    sections = sorted({section for usage in pool.usage.values() for section in usage.loads if section != "-"})
    decks = [graph.load_deck(kit.model_library, section, tuple(kitmod.section_files(kit.model_library, section)))
             for section in sections]
    results = sim.run_all(decks, build=build, label="model loads") if decks else []
    return {section: result.cpu for section, result in zip(sections, results) if result.simulated}


def _study(args) -> int:
    build = Path(args.build)
    if args.all and args.sample:
        raise ZomaError("zoma study takes --all or --sample, not both")
    steps = _study_graph(args)
    if args.all:
        (build / "tables").mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with graph.Pool(args.jobs or os.cpu_count(), build) as pool:
        done = steps.run()
        load_cost = _load_cost(pool, build)
    status = 0
    for step in done.values():
        if step.status != "done":
            print(f"zoma study: step {step.name} {step.status}: {step.error}")
            status = 1
        elif step.value:
            status = 1
    lines = graph.stage_lines(done, pool, load_cost, budgets=STUDY_BUDGETS if args.all else None)
    loaded = any(usage.loads for usage in pool.usage.values())
    costs = ", ".join(f"{section} {cost:.1f}" for section, cost in load_cost.items())
    lines.append("model load, CPU-s: " + (costs or ("not measured, since the load decks came from the cache" if loaded
                                                    else "none, since no deck was simulated")))
    lines.append(f"all steps: {time.monotonic() - start:.0f} s wall, "
                 f"{sum(usage.cpu for usage in pool.usage.values()):.0f} CPU-s of ngspice on {pool.jobs} workers")
    print("\n".join(lines))
    (build / "report").mkdir(parents=True, exist_ok=True)
    (build / "report" / "steps.txt").write_text("\n".join(lines) + "\n")

    # this run's tables go to reports/ once, when every step has finished
    if args.all:
        if status:
            print("zoma study: reports/ is left as it stands, since a step failed or missed")
            return status
        for name in STUDY_TABLES:
            shutil.copyfile(build / "tables" / name, REPORTS / name)
        sections = [(build / "report" / name).read_text() for name in STUDY_SECTIONS]
        path = studyreport.write_study(REPORTS / "study.txt", sections, "zoma study --all", sim.commit(),
                                       Path("signoff/pending"))
        print(f"zoma study: wrote {', '.join(STUDY_TABLES)} and {path.name} into {REPORTS}")
    print("not built yet, see signoff/pending: the constraint and asynchronous arcs of four cells and at ff, the sigma "
          "at ss and ff; the ss corner is left out of the written library")
    return status


def _common(command, run) -> None:
    command.add_argument("--jobs", type=int, default=os.cpu_count())
    command.add_argument("--build", default="build")
    command.set_defaults(run=run)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="zoma")
    commands = parser.add_subparsers(dest="command", required=True)

    cells = commands.add_parser("cells", help="characterise cells and write Liberty")
    cells.add_argument("--cell", action="append", help="full cell name; default " + DEFAULT_CELL)
    cells.add_argument("--corner", default="tt")
    cells.add_argument("--nominal", action="store_true",
                       help="nominal tables only; without it zoma sigma follows and adds the sigma tables")
    cells.add_argument("--no-constraints", action="store_true",
                       help="the delay, transition and capacitance tables alone, without the constraint arcs and their "
                            "reruns; the netlist fault's build takes it to stay inside the CI budget")
    cells.add_argument("--fresh-netlist", action="store_true",
                       help="copy the kit's netlist again; otherwise an existing build/netlists copy is used as it stands")
    _common(cells, _cells)

    spread = commands.add_parser("sigma", help="delvto sensitivities of the clocked arcs and their check against "
                                 "the kit's Monte Carlo at three points an edge")
    spread.add_argument("--cell", action="append", help="full cell name; default " + DEFAULT_CELL)
    spread.add_argument("--corner", default="tt")
    spread.add_argument("--sample", action="store_true",
                        help="the CI sample: the CI point alone, with the study's N, against reports/cell_sigma.csv")
    spread.add_argument("--all", action="store_true",
                        help="every cell of cells.toml; writes reports/cell_sigma.csv")
    _common(spread, _sigma)

    tables = commands.add_parser("lut", help="gm/ID look-up tables of the study devices and their 2%% gate")
    tables.add_argument("--device", action="append", help="study device, with or without sky130_fd_pr__; default all five")
    tables.add_argument("--sample", action="store_true",
                        help="the CI sample: VSB 0, the first three and the last L interval")
    _common(tables, _lut)

    threshold = commands.add_parser("vt", help="ID-VGS sweeps and the three VT extractors; writes reports/vt_table.csv")
    threshold.add_argument("--device", action="append", help="device, with or without sky130_fd_pr__; default all six")
    threshold.add_argument("--sample", action="store_true",
                           help="the CI sample: nfet_01v8 at 0.42/0.15 and 5/5 um, compared with reports/vt_table.csv")
    _common(threshold, _vt)

    carlo = commands.add_parser("mc", help="kit Monte Carlo of the geometry grid, mismatch fits and pair ratios")
    carlo.add_argument("--device", action="append", help="device, with or without sky130_fd_pr__; default all six")
    carlo.add_argument("--sample", action="store_true",
                       help="the CI sample: nfet_01v8 at VSB 0 and four geometries, against reports/mismatch_geometries.csv")
    _common(carlo, _mc)

    gains = commands.add_parser("gain", help="extraction gain dVT/d(delvto) at the target sizes and its step check; "
                                "writes reports/vt_gain.csv")
    gains.add_argument("--device", action="append", help="device, with or without sky130_fd_pr__; default all six")
    gains.add_argument("--sample", action="store_true",
                       help="the CI sample: pfet_01v8_hvt, against reports/vt_gain.csv, and the step check")
    _common(gains, _gain)

    components = commands.add_parser("variance", help="nested die and device run: global and local VT variance")
    components.add_argument("--sample", action="store_true",
                            help="the CI sample: nfet_01v8 alone at its target, 50 dies, against reports/variance_sample.csv")
    components.add_argument("--write-sample", action="store_true",
                            help="with --sample, write reports/variance_sample.csv first")
    _common(components, _variance)

    timed = commands.add_parser("paths", help="the shift register: Yosys, OpenSTA and ngspice arrivals and the 10%% "
                                "path gate")
    timed.add_argument("--corner", default="tt")
    timed.add_argument("--mc", action="store_true",
                       help="and the chain's kit Monte Carlo against OpenSTA's POCV path sigma, a figure")
    _common(timed, _paths)

    drawn = commands.add_parser("signoff-report", help="histograms of signoff's own comparisons, after signoff run")
    drawn.add_argument("--corner", default="tt")
    _common(drawn, _signoff_report)

    study = commands.add_parser("study", help="the default job: dfrtp_2 and nfet_01v8 at tt, its steps as one graph "
                                "of decks on one pool")
    study.add_argument("--all", action="store_true",
                       help="every built part: all six devices, the five cells, the tables of reports/ and "
                            "reports/study.txt, written once at the end")
    study.add_argument("--sample", action="store_true",
                       help="the CI samples of every step on one pool, each against its committed table")
    _common(study, _study)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ZomaError as err:
        print(f"zoma: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
