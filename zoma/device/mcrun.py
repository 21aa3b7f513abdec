from __future__ import annotations

import math
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import joblib
import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.device import mismatch, montecarlo, sweeps, vt, vtable
from zoma.device.sweeps import Device, Geometry
from zoma.errors import ZomaError

STUDY_SEED = 130
FIRST_BATCH = 50
LOSS_LIMIT = 0.02
SHIFT_BOUND = 0.15
EXTRACTORS = vtable.EXTRACTORS

SAMPLE_DEVICE = "sky130_fd_pr__nfet_01v8"
SAMPLE_SIZES = ((0.42, 0.15), (0.42, 0.18), (0.5, 0.15), (0.64, 0.15))

# every sample of this geometry prints its delvto for the extraction gain's step check
STEP_DEVICE = "sky130_fd_pr__pfet_01v8_hvt"
STEP_SIZE = (1.0, 0.15)


class MonteCarloError(ZomaError, RuntimeError):
    pass


# decks

@dataclass
class Batch:
    device: Device
    geometry: Geometry
    vsb: float
    index: int
    count: int
    seed: int
    shift: bool
    deck: sim.Deck


def batch_deck(kit: kitmod.Kit, twin: str, device: Device, geometry: Geometry, vsb: float, index: int,
               count: int, shift: bool) -> Batch:
    if not 2 <= count <= sweeps.MAX_INSTANCES or count % 2:
        raise MonteCarloError(f"{device.name} {geometry.label}: {count} samples in a deck; an even 2 to "
                              f"{sweeps.MAX_INSTANCES} are allowed")
    sign = device.polarity
    seed = montecarlo.seed(STUDY_SEED, device.name, (geometry.width, geometry.length), vsb, index)
    text = sim.render(
        "mc_array.sp", device=device.name, count=count, width=f"{geometry.width:g}",
        length=f"{geometry.length:g}", vsb=f"{vsb:g}", batch=index, library=kit.model_library, twin=twin,
        temperature=f"{sweeps.TEMPERATURE:g}", seed=seed, drain=f"{sign * sweeps.LINEAR_VDS:g}",
        body=f"{-sign * vsb + 0.0:g}", stop=f"{sign * device.vdd:g}", step=f"{sign * sweeps.STEP:g}", shift=shift,
    )
    name = f"mc_{device.short}_{geometry.width:g}_{geometry.length:g}_{vsb:g}_{index}"
    reads = tuple(kitmod.section_files(kit.model_library, twin))
    return Batch(device, geometry, vsb, index, count, seed, shift, sim.Deck(name, text, reads, ("idvg.txt",)))


def batch_currents(batch: Batch, result: sim.Result) -> tuple[np.ndarray, np.ndarray, np.ndarray | None]:
    table = result.tables["idvg.txt"]
    device = batch.device
    points = int(round(device.vdd / sweeps.STEP)) + 1
    if table.shape != (points, 1 + batch.count):
        raise sim.SimError(f"idvg.txt has shape {table.shape}, expected {(points, 1 + batch.count)}", result.run_dir)
    vgs = np.round(np.arange(points) * sweeps.STEP, 9)
    if not np.allclose(device.polarity * table[:, 0], vgs, atol=1e-6):
        raise sim.SimError("idvg.txt gate voltages are not the sweep", result.run_dir)

    shifts = None
    if batch.shift:
        names = [f"shift{k}" for k in range(batch.count)]
        missing = [name for name in names if name not in result.values]
        if missing:
            raise sim.SimError(f"{result.name}.sp printed no {missing[0]}", result.run_dir)
        shifts = np.array([result.values[name] for name in names])
    return vgs, np.abs(table[:, 1:]).T, shifts


# extraction

@dataclass
class Failure:
    index: int
    extractor: str
    reason: str


@dataclass
class GeometryRun:
    device: Device
    geometry: Geometry
    vsb: float
    seeds: list[int]
    vt: dict[str, np.ndarray]
    failures: list[Failure]
    shifts: np.ndarray | None = None

    @property
    def samples(self) -> int:
        return len(self.vt["constant_current"])

    def lost(self, extractor: str) -> int:
        return int(np.isnan(self.vt[extractor]).sum())

    @property
    def miss(self) -> bool:
        return any(self.lost(name) > LOSS_LIMIT * self.samples for name in EXTRACTORS)


def extract_samples(vgs: np.ndarray, currents: np.ndarray, geometry: Geometry,
                    offset: int = 0) -> tuple[dict[str, np.ndarray], list[Failure]]:
    values = {name: np.full(len(currents), np.nan) for name in EXTRACTORS}
    failures = []
    for k, current in enumerate(currents):
        try:
            start = vt.constant_current(vgs, current, geometry.width, geometry.length, vtable.ICRIT)
        except vt.VtError as err:
            failures += [Failure(offset + k, name, str(err)) for name in EXTRACTORS]
            continue
        values["constant_current"][k] = start
        for name, extract in (("peak_gm", lambda: vt.peak_gm(vgs, current, sweeps.LINEAR_VDS)),
                              ("intrinsic", lambda: vt.intrinsic(vgs, current, sweeps.LINEAR_VDS, start).vt)):
            try:
                values[name][k] = extract()
            except vt.VtError as err:
                failures.append(Failure(offset + k, name, str(err)))
    return values, failures


def merge(runs: list[tuple[Batch, sim.Result]]) -> GeometryRun:
    first = runs[0][0]
    parts = {name: [] for name in EXTRACTORS}
    failures = []
    shifts = []
    offset = 0
    for batch, result in sorted(runs, key=lambda pair: pair[0].index):
        vgs, currents, shift = batch_currents(batch, result)
        values, lost = extract_samples(vgs, currents, batch.geometry, offset)
        for name in EXTRACTORS:
            parts[name].append(values[name])
        failures += lost
        if shift is not None:
            shifts.append(shift)
        offset += batch.count
    return GeometryRun(first.device, first.geometry, first.vsb, [batch.seed for batch, _ in runs],
                       {name: np.concatenate(parts[name]) for name in EXTRACTORS}, failures,
                       np.concatenate(shifts) if shifts else None)


def _first_sigma(batch: Batch, result: sim.Result) -> float:
    vgs, currents, _ = batch_currents(batch, result)
    values, _ = extract_samples(vgs, currents, batch.geometry)
    found = values["constant_current"][np.isfinite(values["constant_current"])]
    if found.size < 2:
        raise MonteCarloError(f"{batch.device.name} {batch.geometry.label}: no constant-current VT in the first batch")
    return float(np.std(found, ddof=1))


def rest_batch(kit: kitmod.Kit, twin: str, batch: Batch, result: sim.Result) -> Batch | None:
    """The second deck of a geometry, sized by the replicate formula on its first batch's sigma."""
    total = montecarlo.replicates(_first_sigma(batch, result))
    rest = total - FIRST_BATCH
    rest += rest % 2
    if rest <= 0:
        return None
    return batch_deck(kit, twin, batch.device, batch.geometry, batch.vsb, 1, rest, batch.shift)


def printed(device: Device, geometry: Geometry, vsb: float) -> bool:
    return (device.name, (geometry.width, geometry.length), vsb) == (STEP_DEVICE, STEP_SIZE, 0.0)


@dataclass
class DeviceRun:
    device: Device
    geometries: list[GeometryRun]
    shrink: tuple[float, float] | None
    checked: Geometry
    decks: int = 0
    simulated: int = 0
    fits: dict = field(default_factory=dict)
    pooled: dict = field(default_factory=dict)


def run_devices(kit: kitmod.Kit, names: list[str], sample: bool, jobs: int | None, build: Path) -> list[DeviceRun]:
    twin = kitmod.mismatch_twins(kit.model_library)[sweeps.SECTION]
    with tempfile.TemporaryDirectory() as folder:
        used = sweeps.cell_sizes(kit, Path(folder))

    # nominal extraction for dL and dW; the sample fits nothing, so it skips the extra model loads
    shrinks = {}
    if not sample:
        nominal = vtable.run_table(kit, names, False, jobs, build, None)
        shrinks = {result.device.name: result.shrink for result in nominal.results}

    plans = []
    for name in names:
        device = sweeps.DEVICES[name]
        grid = sweeps.geometries(kit, device, used.get(name, set()))
        vsbs = sweeps.VSB
        if sample:
            grid = [geometry for geometry in grid if (geometry.width, geometry.length) in SAMPLE_SIZES]
            vsbs = (0.0,)
        checked = next(geometry for geometry in grid if geometry.family == "target")
        plans.append((device, grid, vsbs, checked))

    # first batches
    first = []
    for device, grid, vsbs, checked in plans:
        for geometry in grid:
            for vsb in vsbs:
                shift = (geometry == checked and vsb == 0.0) or printed(device, geometry, vsb)
                first.append(batch_deck(kit, twin, device, geometry, vsb, 0, FIRST_BATCH, shift))
    done = sim.run_all([batch.deck for batch in first], jobs=jobs, build=build, label="mc")

    # the rest, sized by the replicate formula on the first batch's sigma
    second = [rest for rest in (rest_batch(kit, twin, batch, result) for batch, result in zip(first, done)) if rest]
    more = sim.run_all([batch.deck for batch in second], jobs=jobs, build=build, label="mc") if second else []

    grouped: dict[tuple, list] = {}
    for batch, result in list(zip(first, done)) + list(zip(second, more)):
        grouped.setdefault((batch.device.name, batch.geometry, batch.vsb), []).append((batch, result))

    # extraction is the slow part in Python, so it is spread over the workers too
    keys = [(device.name, geometry, vsb) for device, grid, vsbs, _ in plans for geometry in grid for vsb in vsbs]
    pool = joblib.Parallel(n_jobs=jobs or os.cpu_count(), backend="loky")
    merged = dict(zip(keys, pool(joblib.delayed(merge)(grouped[key]) for key in keys)))

    runs = []
    for device, grid, vsbs, checked in plans:
        geometries = [merged[(device.name, geometry, vsb)] for geometry in grid for vsb in vsbs]
        run = DeviceRun(device, geometries, shrinks.get(device.name), checked)
        batches = [pair for key, pairs in grouped.items() if key[0] == device.name for pair in pairs]
        run.decks = len(batches)
        run.simulated = sum(result.simulated for _, result in batches)
        runs.append(run)
    return runs


# figures

def paired(samples: np.ndarray) -> np.ndarray:
    """samples of the pairs whose two members both have a VT, in pair order"""
    count = len(samples) // 2 * 2
    pairs = samples[:count].reshape(-1, 2)
    return pairs[np.isfinite(pairs).all(axis=1)].ravel()


@dataclass
class GeometryFigure:
    run: GeometryRun
    extractor: str
    count: int
    sigma: float
    ratio: mismatch.PairRatio


def geometry_figures(run: GeometryRun) -> list[GeometryFigure]:
    figures = []
    for extractor in EXTRACTORS:
        values = run.vt[extractor]
        found = values[np.isfinite(values)]
        figures.append(GeometryFigure(run, extractor, found.size, float(np.std(found, ddof=1)),
                                      mismatch.pair_ratio(paired(values))))
    return figures


def device_fits(run: DeviceRun) -> dict[tuple[float, str], mismatch.Comparison]:
    if run.shrink is None:
        return {}
    length_shrink, width_shrink = run.shrink
    fits = {}
    for vsb in sorted({geometry.vsb for geometry in run.geometries}):
        for extractor in EXTRACTORS:
            variances = []
            for geometry in run.geometries:
                if geometry.vsb != vsb:
                    continue
                values = geometry.vt[extractor]
                found = values[np.isfinite(values)]
                g = geometry.geometry
                variances.append(mismatch.GeometryVariance(g.width, g.length, g.length - length_shrink,
                                                           g.width - width_shrink, float(np.var(found, ddof=1)),
                                                           found.size))
            fits[(vsb, extractor)] = mismatch.compare(variances)
    return fits


def device_pooled(run: DeviceRun) -> dict[str, mismatch.PooledRatio]:
    return {extractor: mismatch.pooled_ratio([paired(geometry.vt[extractor]) for geometry in run.geometries])
            for extractor in EXTRACTORS}


@dataclass
class ShiftCheck:
    device: str
    geometry: Geometry
    sigma_vt: float
    sigma_shift: float
    note: str = ""

    @property
    def error(self) -> float:
        return abs(self.sigma_vt / self.sigma_shift - 1)

    @property
    def passed(self) -> bool:
        return math.isfinite(self.error) and self.error <= SHIFT_BOUND


def shift_check(run: DeviceRun) -> ShiftCheck:
    chosen = next(g for g in run.geometries if g.geometry == run.checked and g.vsb == 0.0)
    values = chosen.vt["constant_current"]
    sigma_vt = float(np.std(values[np.isfinite(values)], ddof=1))
    sigma_shift = float(np.std(chosen.shifts, ddof=1)) if chosen.shifts is not None else float("nan")
    note = ""
    if not sigma_shift > 0:
        note = "the kit varies vth0, voff and toxe of this device, not delvto"
    return ShiftCheck(run.device.name, run.checked, sigma_vt, sigma_shift, note)


# files

GEOMETRY_HEADER = ["device", "VSB_V", "extractor", "W_um", "L_um", "n", "seed", "sigma_VT_V", "pair_ratio",
                   "ratio_low", "ratio_high"]
FIT_HEADER = ["device", "VSB_V", "extractor", "fit", "subset", "AVT_V_um", "C1_V2_um2", "C2_V2_um3", "C3_V2_um", "k",
              "lnL", "AIC", "delta_AIC", "winner", "measured_sigma_V"]


def _head(command: str, commit: str) -> str:
    return f"# generated by '{command}' at commit {commit} from its own ngspice runs; do not edit\n"


def geometry_text(runs: list[DeviceRun], command: str, commit: str) -> str:
    lines = [_head(command, commit).rstrip("\n"), ",".join(GEOMETRY_HEADER)]
    for run in runs:
        for geometry in run.geometries:
            for figure in geometry_figures(geometry):
                g = geometry.geometry
                lines.append(",".join([run.device.name, f"{geometry.vsb:g}", figure.extractor, f"{g.width:g}",
                                       f"{g.length:g}", str(figure.count), "/".join(map(str, geometry.seeds)),
                                       f"{figure.sigma:.6e}", f"{figure.ratio.ratio:.4f}",
                                       f"{figure.ratio.low:.4f}", f"{figure.ratio.high:.4f}"]))
    return "\n".join(lines) + "\n"


def fit_text(runs: list[DeviceRun], command: str, commit: str) -> str:
    lines = [_head(command, commit).rstrip("\n"), ",".join(FIT_HEADER)]
    for run in runs:
        for (vsb, extractor), comparison in run.fits.items():
            for fit in comparison.fits:
                values = {name: "" for name in ("AVT", "C1", "C2", "C3")}
                for coefficient in fit.coefficients:
                    values[coefficient.name] = f"{coefficient.value:.6e}"
                lines.append(",".join([run.device.name, f"{vsb:g}", extractor, fit.name, fit.subset, values["AVT"],
                                       values["C1"], values["C2"], values["C3"], str(fit.k),
                                       f"{fit.log_likelihood:.4f}", f"{fit.aic:.4f}", f"{fit.delta_aic:.4f}",
                                       "yes" if fit.winner else "no", ""]))

        # a device without fits gives its measured sigma at the cells' size instead
        if not run.fits:
            for geometry in run.geometries:
                if geometry.geometry != run.checked:
                    continue
                for figure in geometry_figures(geometry):
                    g = geometry.geometry
                    lines.append(",".join([run.device.name, f"{geometry.vsb:g}", figure.extractor, "measured",
                                           f"W{g.width:g}/L{g.length:g}"] + [""] * 9 + [f"{figure.sigma:.6e}"]))
    return "\n".join(lines) + "\n"


def read_rows(path: Path, header: list[str], keys: int, what: str, error=RuntimeError) -> dict[tuple, str]:
    """rows of a committed table with its generator line and header, by their first keys fields"""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by ") or lines[1:2] != [",".join(header)]:
        raise error(f"{path}: not a {what} table with its generator and header")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        key = tuple(fields[:keys])
        if key in rows:
            raise error(f"{path}:{number}: row repeated")
        rows[key] = line
    return rows


def compare_table(fresh: str, committed: Path, header: list[str], keys: int, what: str,
                  error=RuntimeError) -> list[str]:
    """rows of the fresh table that differ from the committed one, to the last printed digit"""
    rows = read_rows(committed, header, keys, what, error)
    lines = fresh.splitlines()
    if lines[1:2] != [",".join(header)] or len(lines) < 3:
        raise error(f"the fresh {what} table has no header or no rows")
    differing = []
    for line in lines[2:]:
        key = tuple(line.split(",")[:keys])
        if key not in rows:
            raise error(f"{committed} has no row for {','.join(key)}")
        if rows[key] != line:
            differing.append(f"{line} against {rows[key]}")
    return differing


def read_geometry_rows(path: Path) -> dict[tuple, str]:
    return read_rows(path, GEOMETRY_HEADER, 5, "geometry", MonteCarloError)


def compare_rows(fresh: str, committed: Path) -> list[str]:
    return compare_table(fresh, committed, GEOMETRY_HEADER, 5, "geometry", MonteCarloError)
