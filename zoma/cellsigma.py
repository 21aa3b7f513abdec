from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats

from zoma import cells as celldefs
from zoma import kit as kitmod
from zoma import liberty, mcrun, montecarlo, nldm, orthogonal, propagation, sim, sources
from zoma.errors import ZomaError

PS = 1e-12
NS = 1e-9

QUANTITIES = ("delay", "transition")

# Monte Carlo check
TOLERANCE = 0.25e-12
BAND = 0.10
LEVEL = 0.95
FIRST_BATCH = 50
LEAST_SAMPLES = 50
MOST_SAMPLES = 200
MAX_COPIES = 10
STUDY_SEED = mcrun.STUDY_SEED

# second simulation
CENTRAL_BOUND = 0.05
CENTRAL_POINT = "ci"

# window after the nominal run's last output crossing
MARGIN_FRACTION = 0.25
MARGIN_FLOOR = 0.2

TABLE = Path("reports/cell_sigma.csv")
PENDING = Path("signoff/pending")
HEADER = ["cell", "corner", "arc", "edge", "point", "slew_ns", "load_pF", "quantity", "source", "sigma_ps",
          "mc_sigma_ps", "n", "ratio", "band_low", "band_high", "verdict", "ratio_without_gain", "chosen"]


class SigmaError(ZomaError, RuntimeError):
    pass


# points and states

@dataclass(frozen=True)
class CheckPoint:
    key: str
    slew_index: int
    load_index: int
    slew: float          # ns
    load: float          # pF
    share: float         # of the index's largest load

    @property
    def label(self) -> str:
        return f"{self.key} ({self.slew * 1e3:g} ps, {self.load * 1e3:g} fF)"

    @property
    def edge_time(self) -> float:
        """Start of the measured edge, s."""
        return nldm.table_window(0.0, self.share)[0] * NS

    def window(self, per_slew: float) -> dict[str, str]:
        """Edge, the moment the output must have settled by, and the end of the nominal run, as deck times."""
        edge, stop = nldm.table_window(self.slew * per_slew, self.share)
        return {"edge": f"{edge:g}n", "settled": f"{edge - nldm.SETTLED_OVER:g}n", "tstop": f"{stop:g}n"}


def check_points(slews, loads, sample: bool = False) -> list[CheckPoint]:
    """Smallest slew with the largest load, the middle point, largest slew with the smallest load."""
    if len(slews) < 2 or len(loads) < 2:
        raise SigmaError(f"the index needs at least 2 slews and 2 loads, found {len(slews)} and {len(loads)}")
    last_slew, last_load = len(slews) - 1, len(loads) - 1
    picks = [("ci", 0, last_load), ("middle", last_slew // 2, last_load // 2), ("far", last_slew, 0)]
    if sample:
        picks = picks[:1]
    return [CheckPoint(key, i, j, float(slews[i]), float(loads[j]), loads[j] / max(loads)) for key, i, j in picks]


def slowest_state(delays: list[tuple[celldefs.SideState, float]]) -> celldefs.SideState:
    """The state of the largest delay; the first one listed wins a tie."""
    if not delays:
        raise SigmaError("no toggling state to choose from")
    for state, delay in delays:
        if not (math.isfinite(delay) and delay > 0):
            raise SigmaError(f"state {state.when or '-'} has delay {delay}")
    best = max(delay for _, delay in delays)
    return next(state for state, delay in delays if delay == best)


def timed_arcs(cell: celldefs.Cell) -> list[celldefs.Arc]:
    arcs = [arc for arc in cell.arcs if arc.timing_type != "combinational"]
    if not arcs:
        raise SigmaError(f"{cell.name} has no clocked arc")
    return arcs


def sigma_indexes(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell) -> list[tuple[celldefs.Arc, tuple, tuple]]:
    """Each clocked arc with its own index from the shipped file."""
    return [(arc, *nldm.arc_index(kit, corner, cell, arc)) for arc in timed_arcs(cell)]


# transistors

@dataclass(frozen=True)
class Knob:
    key: str          # x12
    inner: str        # x12.msky130_fd_pr__nfet_01v8
    step: float       # V, the measured sigma at the transistor's size

    @property
    def path(self) -> str:
        return f"@m.xdut.{self.inner}[delvto]"


def knobs(transistors: list[sources.TransistorSigma]) -> list[Knob]:
    found = []
    for transistor in transistors:
        key = transistor.name.lower()

        # The design steps by the measured sigma(VT) as before the gain, so its decks and cache stand; the
        # sensitivities are per volt of delvto and the gain enters the propagation alone.
        step = transistor.sigmas["measured"]
        if not (math.isfinite(step) and step > 0):
            raise SigmaError(f"{transistor.name}: measured sigma {step} cannot be a step")
        found.append(Knob(key, f"{key}.m{transistor.model}", step))
    if len({knob.key for knob in found}) != len(found):
        raise SigmaError("two transistors share a name")
    return found


# decks

def _deck_context(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, arc: celldefs.Arc,
                  state: celldefs.SideState) -> dict:
    header = corner.header
    vdd = corner.vdd
    waves = nldm.arc_waves(cell, arc, state, vdd, edge="tedge")
    if state.output_edge == "rise":
        slew_from, slew_to = nldm._threshold(header, "slew_lower", "rise"), nldm._threshold(header, "slew_upper", "rise")
    else:
        slew_from, slew_to = nldm._threshold(header, "slew_upper", "fall"), nldm._threshold(header, "slew_lower", "fall")
    return dict(
        cell=cell.name, related=arc.related, output=arc.output, label=nldm._state_label(state),
        library=kit.model_library, temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
        ramp_per_slew=f"{nldm.ramp_per_slew(header):.9g}",
        sources=[{"pin": pin, "pwl": waves.pwl(pin)} for pin in cell.inputs],
        input_edge=state.input_edge, output_edge=state.output_edge,
        delay_in=f"{vdd * nldm._threshold(header, 'input', state.input_edge):g}",
        delay_out=f"{vdd * nldm._threshold(header, 'output', state.output_edge):g}",
        slew_from=f"{vdd * slew_from:g}", slew_to=f"{vdd * slew_to:g}",
    )


@dataclass
class SensJob:
    points: list[CheckPoint]
    design: list[str]                 # run keys of the orthogonal design
    central: dict[str, list[str]]     # by point, the plus and minus runs, transistor by transistor
    deck: sim.Deck

    def runs(self, point_key: str) -> list[str]:
        return self.design + self.central.get(point_key, [])


def _shift(knob: Knob, step: float) -> dict:
    return {"path": knob.path, "key": knob.key, "step": "" if step == 0 else f"{step:+.6e}"}


def sens_deck(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, arc: celldefs.Arc,
              state: celldefs.SideState, netlist: Path, points: list[CheckPoint], knob_list: list[Knob],
              central: set[str] = frozenset(), tag: str | None = None) -> SensJob:
    """The orthogonal-design runs of a few points under one model load, and after them, at the points named
    in central, the central differences."""
    if not points:
        raise SigmaError("a sensitivity deck needs at least one point")
    if len({point.key for point in points}) != len(points):
        raise SigmaError("two points of a sensitivity deck share a key")
    unknown = set(central) - {point.key for point in points}
    if unknown:
        raise SigmaError(f"central differences asked at points not in the deck: {sorted(unknown)}")

    design = []
    levels = orthogonal.two_level(len(knob_list))
    for row, signs in enumerate(levels):
        design.append({"key": f"r{row}",
                       "shifts": [_shift(knob, sign * knob.step) for knob, sign in zip(knob_list, signs)]})
    differences = []
    for index, moved in enumerate(knob_list):
        for label, sign in (("p", 1), ("m", -1)):
            differences.append({"key": f"{label}{index}",
                                "shifts": [_shift(knob, sign * knob.step if knob is moved else 0.0)
                                           for knob in knob_list]})

    per_slew = nldm.ramp_per_slew(corner.header)
    rendered = [{"key": point.key, "slew": f"{point.slew:g}n", "load": f"{point.load:g}p", **point.window(per_slew),
                 "runs": design + (differences if point.key in central else [])} for point in points]
    text = sim.render(
        "cell_sens.sp", **_deck_context(kit, corner, cell, arc, state),
        purpose="orthogonal design" + (" and central differences" if central else ""),
        section=corner.section, netlist=netlist.resolve(), ports=nldm._instance_ports(kit, cell),
        points=rendered, transistors=[{"key": knob.key, "path": knob.path} for knob in knob_list],
        margin_fraction=f"{MARGIN_FRACTION:g}", margin_floor=f"{MARGIN_FLOOR:g}n",
    )
    reads = tuple(kitmod.section_files(kit.model_library, corner.section)) + (netlist.resolve(),)
    name = f"sigma_{cell.name}.{corner.name}.{arc.related}.{arc.output}.{state.output_edge}.{tag or points[0].key}"
    return SensJob(list(points), [run["key"] for run in design],
                   {key: [run["key"] for run in differences] for key in sorted(central)},
                   sim.Deck(name, text, reads))


@dataclass
class McJob:
    index: int
    copies: int
    seed: int
    points: list[CheckPoint]
    deck: sim.Deck


def mc_seed(cell: str, corner: str, arc: celldefs.Arc, edge: str, index: int, state_index: int = 0) -> int:
    """Seed of one deck; the first toggling state of an edge keeps the tag without a state number."""
    tag = f"cell {cell} {corner} {arc.related} {arc.output} {edge}" + (f" state {state_index}" if state_index else "")
    return montecarlo.seed(STUDY_SEED, tag, (1.0, 1.0), 0.0, index)


def mc_deck(kit: kitmod.Kit, corner: nldm.Corner, twin: str, cell: celldefs.Cell, arc: celldefs.Arc,
            state: celldefs.SideState, netlist: Path, points: list[CheckPoint], windows: dict[str, float],
            knob_list: list[Knob], copies: int, index: int, state_index: int = 0) -> McJob:
    if not 1 <= copies <= MAX_COPIES:
        raise SigmaError(f"{copies} cell copies in a deck; 1 to {MAX_COPIES} are allowed")
    ports = nldm._instance_ports(kit, cell).split()
    outputs = {pin.lower() for pin in cell.outputs}
    copy_ports = [" ".join(f"{node}{copy}" if node in outputs else node for node in ports) for copy in range(copies)]
    seed = mc_seed(cell.name, corner.name, arc, state.output_edge, index, state_index)
    text = sim.render(
        "cell_mc.sp", **_deck_context(kit, corner, cell, arc, state),
        twin=twin, netlist=netlist.resolve(), seed=seed, copies=copies, index=index, ports=copy_ports,
        points=[{"key": point.key, "slew": f"{point.slew:g}n", "load": f"{point.load:g}p",
                 **point.window(nldm.ramp_per_slew(corner.header)),
                 "window": f"{windows[point.key] / NS:.6g}n"} for point in points],
        transistors=[{"key": knob.key, "inner": knob.inner} for knob in knob_list],
    )
    reads = tuple(kitmod.section_files(kit.model_library, twin)) + (netlist.resolve(),)
    name = f"sigma_mc_{cell.name}.{corner.name}.{arc.related}.{arc.output}.{state.output_edge}.s{state_index}.{index}"
    return McJob(index, copies, seed, points, sim.Deck(name, text, reads))


# results

def _value(result: sim.Result, key: str) -> float:
    if key not in result.values:
        raise SigmaError(f"{result.name}: {key} was not printed; see {result.run_dir}")
    return result.values[key]


def _start_level(result: sim.Result, key: str, edge: str, vdd: float) -> None:
    level = _value(result, key)
    rail = 0.0 if edge == "rise" else 1.0
    if abs(level / vdd - rail) > nldm.RAIL_TOLERANCE:
        raise SigmaError(f"{result.name}: output at {level:.3f} V at the edge ({key}); see {result.run_dir}")


def _positive(result: sim.Result, key: str) -> float:
    value = _value(result, key)
    if not value > 0:
        raise SigmaError(f"{result.name}: {key} = {value:g} is not positive; see {result.run_dir}")
    return value


@dataclass
class Nominal:
    delay: float
    transition: float
    last: float           # s, absolute time of the last output crossing
    edge: float           # s, start of the measured edge


def _settled(result: sim.Result, start: str, before: str, vdd: float) -> None:
    try:
        nldm.settled(result, start, before, vdd)
    except nldm.CharacterisationError as error:
        raise SigmaError(str(error)) from None


def read_sens(job: SensJob, result: sim.Result, edge: str, vdd: float) -> dict[str, tuple[Nominal, dict]]:
    """By point, the nominal run and the responses of the design runs followed by any central runs."""
    found = {}
    for point in job.points:
        key = point.key
        _start_level(result, f"start_{key}_nominal", edge, vdd)
        _settled(result, f"start_{key}_nominal", f"settled_{key}_nominal", vdd)
        nominal = Nominal(_positive(result, f"delay_{key}_nominal"), _positive(result, f"slew_{key}_nominal"),
                          _positive(result, f"last_{key}_nominal"), point.edge_time)
        responses = {"delay": [], "transition": []}
        for run in job.runs(key):
            _start_level(result, f"start_{key}_{run}", edge, vdd)
            _settled(result, f"start_{key}_{run}", f"settled_{key}_{run}", vdd)
            responses["delay"].append(_positive(result, f"delay_{key}_{run}"))
            responses["transition"].append(_positive(result, f"slew_{key}_{run}"))
        found[key] = (nominal, {name: np.array(values) for name, values in responses.items()})
    return found


def window(nominal: Nominal) -> float:
    """End of a transient, in s: the nominal last crossing plus a margin for the shifted runs."""
    return nominal.last + MARGIN_FRACTION * (nominal.last - nominal.edge) + MARGIN_FLOOR * NS


@dataclass
class McSamples:
    delay: dict[str, np.ndarray]            # by point, s
    transition: dict[str, np.ndarray]
    delvto: np.ndarray                      # samples by transistor, V
    seeds: list[int]
    decks: int
    simulated: int

    @property
    def count(self) -> int:
        return self.delvto.shape[0]


def read_mc(job: McJob, result: sim.Result, knob_list: list[Knob], edge: str, vdd: float):
    delay = {point.key: [] for point in job.points}
    transition = {point.key: [] for point in job.points}
    for point in job.points:
        for copy in range(job.copies):
            _start_level(result, f"start_{point.key}_{copy}", edge, vdd)
            _settled(result, f"start_{point.key}_{copy}", f"settled_{point.key}_{copy}", vdd)
            delay[point.key].append(_positive(result, f"delay_{point.key}_{copy}"))
            transition[point.key].append(_positive(result, f"slew_{point.key}_{copy}"))
    delvto = np.array([[_value(result, f"delvto_{copy}_{knob.key}") for knob in knob_list]
                       for copy in range(job.copies)])
    return delay, transition, delvto


def merge_mc(parts: list[tuple[McJob, sim.Result, tuple]]) -> McSamples:
    if not parts:
        raise SigmaError("no Monte Carlo decks to merge")
    points = [point.key for point in parts[0][0].points]
    delay = {key: np.concatenate([part[2][0][key] for part in parts]) for key in points}
    transition = {key: np.concatenate([part[2][1][key] for part in parts]) for key in points}
    delvto = np.vstack([part[2][2] for part in parts])
    return McSamples(delay, transition, delvto, [part[0].seed for part in parts], len(parts),
                     sum(part[1].simulated for part in parts))


def effects(job: SensJob, key: str, responses: dict[str, np.ndarray], knob_list: list[Knob]):
    """Main effects of the design runs, and central differences where the point has them, in s/V."""
    steps = np.array([knob.step for knob in knob_list])
    levels = orthogonal.two_level(len(knob_list))
    design = len(job.design)
    main = {quantity: orthogonal.main_effects(levels, responses[quantity][:design], steps) for quantity in QUANTITIES}
    central = {}
    if job.central.get(key):
        central = {quantity: orthogonal.central_differences(responses[quantity][design::2],
                                                            responses[quantity][design + 1::2], steps)
                   for quantity in QUANTITIES}
    return main, central


# statistics

@dataclass(frozen=True)
class Verdict:
    propagated: float
    measured: float
    samples: int
    low: float
    high: float

    @property
    def ratio(self) -> float:
        return self.propagated / self.measured

    @property
    def passed(self) -> bool:
        return self.low <= self.ratio <= self.high


def band(samples: int, level: float = LEVEL, margin: float = BAND) -> tuple[float, float]:
    """Bounds of propagated over Monte Carlo sigma: 1 - margin - a to 1 + margin + b, where (1 - a, 1 + b)
    is the chi-square interval of the true sigma over the sample sigma at this level."""
    if not isinstance(samples, (int, np.integer)) or samples < 3:
        raise SigmaError(f"a sigma band needs at least 3 samples, found {samples!r}")
    if not 0 < level < 1:
        raise SigmaError(f"level must lie between 0 and 1, found {level}")
    dof = samples - 1
    below = math.sqrt(dof / stats.chi2.ppf((1 + level) / 2, dof))
    above = math.sqrt(dof / stats.chi2.ppf((1 - level) / 2, dof))
    return below - margin, above + margin


def sample_sigma(values) -> float:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise SigmaError(f"a sample sigma needs at least 3 values, found shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SigmaError("a Monte Carlo value is not finite")
    sigma = float(np.std(values, ddof=1))
    if not sigma > 1e-9 * float(np.abs(values).max()):
        raise SigmaError("the Monte Carlo values have no spread")
    return sigma


def judge(propagated: float, values) -> Verdict:
    if not (math.isfinite(propagated) and propagated > 0):
        raise SigmaError(f"a propagated sigma of {propagated} cannot be judged")
    values = np.asarray(values, dtype=float)
    low, high = band(int(values.size))
    return Verdict(propagated, sample_sigma(values), int(values.size), low, high)


@dataclass(frozen=True)
class Regression:
    slopes: np.ndarray        # V^-1 times the response unit, NaN where delvto did not vary
    errors: np.ndarray
    r_squared: float
    varied: np.ndarray        # bool by transistor


def regression(delvto, responses) -> Regression:
    """Least squares of the sample responses on each transistor's delvto, with an intercept."""
    delvto = np.asarray(delvto, dtype=float)
    responses = np.asarray(responses, dtype=float)
    if delvto.ndim != 2 or responses.shape != (delvto.shape[0],):
        raise SigmaError(f"regression needs samples by transistors and one response a sample, found "
                         f"{delvto.shape} and {responses.shape}")
    if not (np.all(np.isfinite(delvto)) and np.all(np.isfinite(responses))):
        raise SigmaError("a regression value is not finite")
    spread = delvto.std(axis=0)
    varied = spread > 1e-9 * max(1.0, float(np.abs(delvto).max()))
    columns = delvto[:, varied] - delvto[:, varied].mean(axis=0)
    count, terms = columns.shape
    if not terms:
        raise SigmaError("no transistor's delvto varies over the samples")
    if count <= terms + 1:
        raise SigmaError(f"{count} samples cannot fit {terms} slopes")
    centred = responses - responses.mean()
    solution, _, rank, _ = np.linalg.lstsq(columns, centred, rcond=None)
    if rank < terms:
        raise SigmaError("the sampled delvto values are linearly dependent")
    residual = centred - columns @ solution
    variance = float(residual @ residual) / (count - terms - 1)
    errors = np.sqrt(variance * np.diag(np.linalg.inv(columns.T @ columns)))
    slopes = np.full(delvto.shape[1], np.nan)
    spreads = np.full(delvto.shape[1], np.nan)
    slopes[varied] = solution
    spreads[varied] = errors
    total = float(centred @ centred)
    return Regression(slopes, spreads, 1 - float(residual @ residual) / total if total > 0 else float("nan"), varied)


def sample_count(early: McSamples, points: list[CheckPoint]) -> int:
    """N from the replicate formula on the first batch's delay sigma, the largest over the points of a deck."""
    return max(montecarlo.replicates(sample_sigma(early.delay[point.key]), TOLERANCE, 2.0, LEAST_SAMPLES,
                                     MOST_SAMPLES) for point in points)


# one edge

@dataclass
class EdgeCheck:
    arc: celldefs.Arc
    edge: str
    state: celldefs.SideState
    points: list[CheckPoint]
    state_index: int = 0                     # among the edge's toggling states
    nominal: dict[str, Nominal] = field(default_factory=dict)
    sensitivities: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)     # s/V
    central: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)
    samples: McSamples | None = None

    @property
    def name(self) -> str:
        return f"{self.arc.related} to {self.arc.output} {self.edge}"


propagated = propagation.cell_sigma


@dataclass
class SigmaCheck:
    cell: celldefs.Cell
    corner: nldm.Corner
    twin: str
    transistors: list[sources.TransistorSigma]
    fits: dict[str, sources.DeviceFits]
    edges: list[EdgeCheck]
    sample: bool
    decks: int = 0
    simulated: int = 0
    extractors: dict[str, list[sources.TransistorSigma]] = field(default_factory=dict)
    cpu: dict[str, float] = field(default_factory=dict)     # ngspice CPU-s of the design runs and the Monte Carlo

    def sigmas(self, source: str, gain: bool = True) -> np.ndarray:
        """The delvto sigma of every transistor, sigma(VT) over its gain, or without the gain its sigma(VT)."""
        return np.array([transistor.step(source) if gain else transistor.sigmas[source]
                         for transistor in self.transistors])

    def verdicts(self, gain: bool = True) -> list[tuple[EdgeCheck, CheckPoint, str, str, Verdict]]:
        found = []
        for edge in self.edges:
            for point in edge.points:
                for quantity in QUANTITIES:
                    values = getattr(edge.samples, quantity)[point.key]
                    for source in sources.SOURCES:
                        sigma = propagated(edge.sensitivities[point.key][quantity], self.sigmas(source, gain))
                        found.append((edge, point, quantity, source, judge(sigma, values)))
        return found

    def source_passes(self, source: str) -> bool:
        return all(verdict.passed for _, _, _, name, verdict in self.verdicts() if name == source)

    def chosen(self) -> str | None:
        """The first of the winning fit and the measured sizes that passes everywhere it was run."""
        return choose({source: self.source_passes(source) for source in ("winning_fit", "measured")})

    def central_checks(self) -> list[tuple[EdgeCheck, CheckPoint, str, str, float, float]]:
        found = []
        for edge in self.edges:
            for point_key, central in edge.central.items():
                point = next(point for point in edge.points if point.key == point_key)
                for quantity in QUANTITIES:
                    for source in sources.SOURCES:
                        sigmas = self.sigmas(source)
                        found.append((edge, point, quantity, source,
                                      propagated(edge.sensitivities[point_key][quantity], sigmas),
                                      propagated(central[quantity], sigmas)))
        return found


def choose(passes: dict[str, bool]) -> str | None:
    for source in ("winning_fit", "measured"):
        if source not in passes:
            raise SigmaError(f"no verdict for the {sources.SOURCE_NAMES[source]}")
        if passes[source]:
            return source
    return None


def central_agrees(orthogonal_sigma: float, central_sigma: float, bound: float = CENTRAL_BOUND) -> bool:
    if not (math.isfinite(orthogonal_sigma) and math.isfinite(central_sigma) and central_sigma > 0):
        raise SigmaError(f"central-difference check of {orthogonal_sigma} against {central_sigma}")
    return abs(orthogonal_sigma / central_sigma - 1) <= bound


# run

def group_points(states: list[celldefs.SideState], delays: list[dict[str, float]],
                 points: list[CheckPoint]) -> list[tuple[int, list[CheckPoint]]]:
    """The slowest state at each point, with the points that share it; delays[n] holds state n's by point."""
    if len(delays) != len(states):
        raise SigmaError(f"{len(delays)} delay sets for {len(states)} states")
    chosen: dict[int, list[CheckPoint]] = {}
    for point in points:
        state = slowest_state([(state, delays[index][point.key]) for index, state in enumerate(states)])
        chosen.setdefault(states.index(state), []).append(point)
    return sorted(chosen.items())


def _states(kit, corner, cell, arc, netlist, points, jobs, build) -> dict[str, list]:
    """For each output edge, the slowest toggling state at each check point, grouped by state."""
    every = celldefs.toggling_states(cell, arc)
    by_edge: dict[str, list[celldefs.SideState]] = {}
    for state in every:
        by_edge.setdefault(state.output_edge, []).append(state)

    # nominal runs at the check points only where an edge has a choice
    several = [(edge, index, state) for edge, states in by_edge.items() if len(states) > 1
               for index, state in enumerate(states)]
    delays: dict[tuple[str, int], dict[str, float]] = {}
    if several:
        slews = sorted({point.slew for point in points})
        loads = sorted({point.load for point in points})
        # named as the nominal tables' decks, by the state's place among all of the arc
        planned = [nldm.arc_deck(kit, corner, cell, arc, state, netlist, slews, loads, every.index(state))
                   for _, _, state in several]
        results = sim.run_all([job.deck for job in planned], jobs=jobs, build=build, label="sigma states")
        for (edge, index, _), job, result in zip(several, planned, results):
            table, _ = nldm.arc_tables(job, result, corner.vdd, slews, loads)
            delays[(edge, index)] = {point.key: float(table[slews.index(point.slew), loads.index(point.load)])
                                     for point in points}

    grouped = {}
    for edge, states in by_edge.items():
        if len(states) == 1:
            grouped[edge] = [(0, list(points))]
        else:
            grouped[edge] = group_points(states, [delays[(edge, index)] for index in range(len(states))], points)
    return {edge: [(by_edge[edge][index], index, group) for index, group in groups] for edge, groups in grouped.items()}


def run_check(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, netlist: Path, transistors,
              fits, sample: bool, jobs: int | None, build: Path, samples: dict[str, int] | None = None) -> SigmaCheck:
    """Design and central-difference runs, then the kit's Monte Carlo at the check points.

    samples gives N by output edge; without it N comes from the replicate formula on a first batch.
    """
    twin = kitmod.mismatch_twins(kit.model_library)[corner.section]
    knob_list = knobs(transistors)

    # each arc's check points on its own index
    edges = []
    for arc, slews, loads in sigma_indexes(kit, corner, cell):
        points = check_points(slews, loads, sample)
        for edge, groups in _states(kit, corner, cell, arc, netlist, points, jobs, build).items():
            for state, index, group in groups:
                edges.append(EdgeCheck(arc, edge, state, group, index))

    # design runs, and the central differences in the ci point's deck
    sens_jobs = [(edge, sens_deck(kit, corner, cell, edge.arc, edge.state, netlist, [point], knob_list,
                                  {point.key} if point.key == CENTRAL_POINT else set()))
                 for edge in edges for point in edge.points]
    results = sim.run_all([job.deck for _, job in sens_jobs], jobs=jobs, build=build, label="sigma")
    for (edge, job), result in zip(sens_jobs, results):
        for key, (nominal, responses) in read_sens(job, result, edge.edge, corner.vdd).items():
            edge.nominal[key] = nominal
            edge.sensitivities[key], central = effects(job, key, responses, knob_list)
            if central:
                edge.central[key] = central
    decks = len(results)
    simulated = sum(result.simulated for result in results)
    cpu = {"design": sum(result.cpu for result in results), "mc": 0.0}

    # Monte Carlo, a first batch and the rest
    def batch(edge: EdgeCheck, start: int, count: int) -> list[McJob]:
        windows = {point.key: window(edge.nominal[point.key]) for point in edge.points}
        made = []
        for first in range(start, start + count, MAX_COPIES):
            copies = min(MAX_COPIES, start + count - first)
            made.append(mc_deck(kit, corner, twin, cell, edge.arc, edge.state, netlist, edge.points, windows,
                                knob_list, copies, first // MAX_COPIES, edge.state_index))
        return made

    def run_batches(planned: list[tuple[EdgeCheck, McJob]]) -> list[tuple[EdgeCheck, McJob, sim.Result, tuple]]:
        done = sim.run_all([job.deck for _, job in planned], jobs=jobs, build=build, label="sigma mc")
        return [(edge, job, result, read_mc(job, result, knob_list, edge.edge, corner.vdd))
                for (edge, job), result in zip(planned, done)]

    if samples is None:
        first = run_batches([(edge, job) for edge in edges for job in batch(edge, 0, FIRST_BATCH)])
        rest = []
        for edge in edges:
            parts = [(job, result, values) for owner, job, result, values in first if owner is edge]
            count = sample_count(merge_mc(parts), edge.points)
            rest += [(edge, job) for job in batch(edge, FIRST_BATCH, count - FIRST_BATCH)] if count > FIRST_BATCH else []
        finished = first + run_batches(rest)
    else:
        planned = []
        for edge in edges:
            if edge.edge not in samples:
                raise SigmaError(f"no sample count for the {edge.edge} edge of {cell.name}")
            planned += [(edge, job) for job in batch(edge, 0, samples[edge.edge])]
        finished = run_batches(planned)

    for edge in edges:
        parts = sorted([(job, result, values) for owner, job, result, values in finished if owner is edge],
                       key=lambda part: part[0].index)
        edge.samples = merge_mc(parts)
        decks += edge.samples.decks
        simulated += edge.samples.simulated
    cpu["mc"] = sum(part[2].cpu for part in finished)

    return SigmaCheck(cell, corner, twin, transistors, fits, edges, sample, decks, simulated, cpu=cpu)


# full grid

def grid_points(slews, loads) -> list[CheckPoint]:
    return [CheckPoint(f"{i}_{j}", i, j, float(slew), float(load), load / max(loads))
            for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def table_name(edge: str, quantity: str) -> str:
    if edge not in ("rise", "fall") or quantity not in QUANTITIES:
        raise SigmaError(f"no table for edge {edge!r} and quantity {quantity!r}")
    return f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"


@dataclass
class GridEdge:
    arc: celldefs.Arc
    edge: str
    state: celldefs.SideState
    state_index: int
    points: list[CheckPoint]
    sensitivities: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)     # s/V


@dataclass
class Grid:
    indexes: dict[tuple[str, str], tuple[tuple[float, ...], tuple[float, ...]]]     # slews and loads by arc
    edges: list[GridEdge]
    decks: int
    simulated: int
    cpu: float = 0.0       # ngspice CPU-s

    def tables(self, sigmas: np.ndarray) -> dict[tuple[str, str], dict[str, np.ndarray]]:
        """Propagated sigma in ns by arc and table, each entry from the slowest state at its point."""
        found: dict[tuple[str, str], dict[str, np.ndarray]] = {}
        for grid_edge in self.edges:
            pins = (grid_edge.arc.related, grid_edge.arc.output)
            if pins not in self.indexes:
                raise SigmaError(f"{pins[0]} to {pins[1]}: the grid has no index for the arc")
            slews, loads = self.indexes[pins]
            arc_tables = found.setdefault(pins, {})
            for quantity in QUANTITIES:
                name = table_name(grid_edge.edge, quantity)
                table = arc_tables.setdefault(name, np.full((len(slews), len(loads)), np.nan))
                for point in grid_edge.points:
                    table[point.slew_index, point.load_index] = propagated(
                        grid_edge.sensitivities[point.key][quantity], sigmas) / NS
        for (related, output), arc_tables in found.items():
            for name, table in arc_tables.items():
                if not np.all(np.isfinite(table) & (table > 0)):
                    raise SigmaError(f"{related} to {output} {name}: the grid left entries without a sigma")
        return found


def run_grid(kit: kitmod.Kit, corner: nldm.Corner, cell: celldefs.Cell, netlist: Path, transistors,
             jobs: int | None, build: Path, sample: bool = False) -> Grid:
    """Orthogonal-design sensitivities of both edges of every clocked arc at every point of its own index, one
    deck a slew row; with sample, at each arc's CI point alone."""
    knob_list = knobs(transistors)
    edges, indexes = [], {}
    for arc, slews, loads in sigma_indexes(kit, corner, cell):
        indexes[(arc.related, arc.output)] = (tuple(slews), tuple(loads))
        points = check_points(slews, loads, sample=True) if sample else grid_points(slews, loads)
        for edge, groups in _states(kit, corner, cell, arc, netlist, points, jobs, build).items():
            for state, index, group in groups:
                edges.append(GridEdge(arc, edge, state, index, group))

    planned = []
    for grid_edge in edges:
        rows: dict[int, list[CheckPoint]] = {}
        for point in grid_edge.points:
            rows.setdefault(point.slew_index, []).append(point)
        for row, row_points in sorted(rows.items()):
            planned.append((grid_edge, sens_deck(kit, corner, cell, grid_edge.arc, grid_edge.state, netlist, row_points,
                                                 knob_list, tag=f"grid.s{grid_edge.state_index}.{row}")))
    results = sim.run_all([job.deck for _, job in planned], jobs=jobs, build=build, label="sigma grid")
    for (grid_edge, job), result in zip(planned, results):
        for key, (_, responses) in read_sens(job, result, grid_edge.edge, corner.vdd).items():
            grid_edge.sensitivities[key], _ = effects(job, key, responses, knob_list)
    return Grid(indexes, edges, len(results), sum(result.simulated for result in results),
                sum(result.cpu for result in results))


# read back from the written file

def read_back(check: SigmaCheck, path: Path, source: str) -> list[tuple[EdgeCheck, CheckPoint, str, str, Verdict]]:
    """The sigma written in a Liberty file, by slew, load, edge and sigma type, judged against the check's
    Monte Carlo at every point it ran."""
    named = liberty.sigma_source(path, check.cell.name)
    if named != source:
        raise SigmaError(f"{path}: the sigma tables name the source {named}, not {source}")
    found = []
    for edge in check.edges:
        tables = liberty.read_sigma(path, check.cell.name, edge.arc.related, edge.arc.output)
        for point in edge.points:
            for quantity in QUANTITIES:
                values = getattr(edge.samples, quantity)[point.key]
                for kind in liberty.SIGMA_TYPES:
                    sigma = tables[table_name(edge.edge, quantity)][kind].at(point.slew, point.load) * NS
                    found.append((edge, point, quantity, kind, judge(sigma, values)))
    return found


# committed files against a fresh propagation

COMMITTED_BOUND = 0.01


@dataclass(frozen=True)
class FileComparison:
    arc: str
    edge: str
    quantity: str
    kind: str
    written: float         # s
    recomputed: float      # s

    @property
    def error(self) -> float:
        return self.written / self.recomputed - 1

    @property
    def passed(self) -> bool:
        return abs(self.error) <= COMMITTED_BOUND


def compare_file(path: Path, cell: str, fresh: list[tuple[celldefs.Arc, str, CheckPoint, dict]],
                 sigmas: np.ndarray) -> list[FileComparison]:
    """The file's sigma at its CI point against the one propagated again from fresh sensitivities."""
    found = []
    for arc, edge, point, sensitivities in fresh:
        tables = liberty.read_sigma(path, cell, arc.related, arc.output)
        for quantity in QUANTITIES:
            for kind in liberty.SIGMA_TYPES:
                table = tables[table_name(edge, quantity)][kind]
                ci = check_points(table.slews, table.loads, sample=True)[0]
                if not (math.isclose(ci.slew, point.slew, rel_tol=1e-6) and math.isclose(ci.load, point.load, rel_tol=1e-6)):
                    raise SigmaError(f"{path}: its CI point is {ci.label}, the fresh run's {point.label}")
                recomputed = propagated(sensitivities[quantity], sigmas)
                if not (math.isfinite(recomputed) and recomputed > 0):
                    raise SigmaError(f"{path}: a recomputed sigma of {recomputed} cannot be compared")
                found.append(FileComparison(f"{arc.related}>{arc.output}", edge, quantity, kind,
                                            table.at(point.slew, point.load) * NS, recomputed))
    return found


# committed table

def _ps(value: float) -> str:
    return f"{value / PS:.4g}"


def table_text(check: SigmaCheck, command: str, commit: str) -> str:
    chosen = check.chosen()
    lines = [f"# generated by '{command}' at commit {commit} from its own ngspice runs; do not edit", ",".join(HEADER)]
    for (edge, point, quantity, source, verdict), without in zip(check.verdicts(), check.verdicts(gain=False)):
        lines.append(",".join([
            check.cell.name, check.corner.name, f"{edge.arc.related}>{edge.arc.output}", edge.edge, point.key,
            f"{point.slew:g}", f"{point.load:g}", quantity, source, _ps(verdict.propagated), _ps(verdict.measured),
            str(verdict.samples), f"{verdict.ratio:.4f}", f"{verdict.low:.4f}", f"{verdict.high:.4f}",
            "pass" if verdict.passed else "miss", f"{without[4].ratio:.4f}", "yes" if source == chosen else "no"]))
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class CommittedRow:
    fields: dict[str, str]
    line: str


# rows are keyed by the fields up to source
KEYS = HEADER.index("source") + 1


def read_table(path: Path = TABLE) -> list[CommittedRow]:
    found = mcrun.read_rows(path, HEADER, KEYS, "cell sigma", SigmaError)
    if not found:
        raise SigmaError(f"{path}: no rows")
    rows = []
    for key, line in found.items():
        row = dict(zip(HEADER, line.split(",")))
        where = f"{path}: row {','.join(key)}"
        if row["quantity"] not in QUANTITIES or row["source"] not in sources.SOURCES \
                or row["verdict"] not in ("pass", "miss") or row["chosen"] not in ("yes", "no"):
            raise SigmaError(f"{where}: cannot read {line}")
        try:
            count = int(row["n"])
        except ValueError:
            raise SigmaError(f"{where}: n {row['n']!r} is not a whole number") from None
        if not LEAST_SAMPLES <= count <= MOST_SAMPLES:
            raise SigmaError(f"{where}: n {count} is outside {LEAST_SAMPLES} to {MOST_SAMPLES}")
        rows.append(CommittedRow(row, line))
    return rows


def committed_choice(rows: list[CommittedRow], cell: str, corner: str) -> tuple[str | None, dict[str, int]]:
    """The source that the study chose for a cell and corner, and its sample count by output edge."""
    own = [row.fields for row in rows if row.fields["cell"] == cell and row.fields["corner"] == corner]
    if not own:
        raise SigmaError(f"{TABLE} has no rows of {cell} at {corner}")
    chosen = {row["source"] for row in own if row["chosen"] == "yes"}
    if len(chosen) > 1:
        raise SigmaError(f"{TABLE}: {cell} at {corner} has more than one chosen source: {sorted(chosen)}")
    counts: dict[str, int] = {}
    for row in own:
        if counts.setdefault(row["edge"], int(row["n"])) != int(row["n"]):
            raise SigmaError(f"{TABLE}: {cell} {row['edge']} has more than one sample count")
    return (chosen.pop() if chosen else None), counts


def compare_rows(fresh: str, rows: list[CommittedRow]) -> list[str]:
    """Fresh rows that differ from the committed ones, to the printed digit, leaving out the chosen column."""
    committed = {tuple(row.line.split(",")[:KEYS]): row.line for row in rows}
    differing = []
    for line in fresh.splitlines()[2:]:
        key = tuple(line.split(",")[:KEYS])
        if key not in committed:
            raise SigmaError(f"{TABLE} has no row for {','.join(key)}")
        if line.split(",")[:-1] != committed[key].split(",")[:-1]:
            differing.append(f"{line} against {committed[key]}")
    return differing


# pending row

def pending_key(cell: str) -> str:
    return f"study:sigma:{cell}"


def pending_keys(path: Path = PENDING) -> set[str]:
    path = Path(path)
    if not path.is_file():
        raise SigmaError(f"{path} not found")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def row_problems(check: SigmaCheck, keys: set[str], committed: list[CommittedRow] | None = None) -> list[str]:
    """The winning fit's row must stand exactly while the fit misses at a point that was run, or, with the committed
    rows of a sample, at a point of the study that the sample did not run."""
    misses = [f"{edge.name} {point.key} {quantity} {verdict.ratio:.2f}"
              for edge, point, quantity, source, verdict in check.verdicts()
              if source == "winning_fit" and not verdict.passed]
    where = ", ".join(sorted({point.key for edge in check.edges for point in edge.points}))
    if committed is not None:
        ran = {(f"{edge.arc.related}>{edge.arc.output}", edge.edge, point.key) for edge in check.edges
               for point in edge.points}
        misses += study_misses(committed, check.cell.name, check.corner.name, ran)
        where += " and the study's other points"
    return pending_problems(check.cell.name, misses, where, keys)


def study_misses(rows: list[CommittedRow], cell: str, corner: str, ran: set[tuple[str, str, str]],
                 source: str = "winning_fit") -> list[str]:
    """A source's misses in the committed table at the arcs, edges and points that this run did not make."""
    found = []
    for row in rows:
        fields = row.fields
        if (fields["cell"], fields["corner"], fields["source"]) != (cell, corner, source):
            continue
        if (fields["arc"], fields["edge"], fields["point"]) in ran or fields["verdict"] != "miss":
            continue
        try:
            ratio = float(fields["ratio"])
        except ValueError:
            raise SigmaError(f"{TABLE}: cannot read the ratio of {row.line}") from None
        found.append(f"{fields['arc']} {fields['edge']} {fields['point']} {fields['quantity']} {ratio:.2f} (study)")
    return found


def pending_problems(cell: str, misses: list[str], where: str, keys: set[str]) -> list[str]:
    key = pending_key(cell)
    if misses and key not in keys:
        return [f"the winning fit misses ({', '.join(misses)}) and signoff/pending has no row {key}"]
    if not misses and key in keys:
        return [f"the winning fit passes at every point run ({where}) while signoff/pending still holds {key}"]
    return []


# a committed file without sigma tables, against the study's Monte Carlo

@dataclass(frozen=True)
class RowVerdict:
    arc: str
    edge: str
    point: str
    quantity: str
    recomputed: float      # s, the winning fit propagated from fresh sensitivities
    written: float         # s, the same figure in the committed table
    verdict: Verdict       # the recomputed sigma against the committed Monte Carlo sigma and N

    @property
    def agrees(self) -> bool:
        return abs(self.recomputed / self.written - 1) <= COMMITTED_BOUND


def committed_verdicts(rows: list[CommittedRow], cell: str, corner: str,
                       fresh: list[tuple[celldefs.Arc, str, CheckPoint, dict]], sigmas: np.ndarray,
                       source: str = "winning_fit") -> list[RowVerdict]:
    """A source's sigma propagated from fresh sensitivities at the CI points, judged against the Monte Carlo
    sigma and N of the committed rows of the same arc, edge, point and quantity."""
    own = {(row.fields["arc"], row.fields["edge"], row.fields["point"], row.fields["quantity"]): row.fields
           for row in rows if (row.fields["cell"], row.fields["corner"], row.fields["source"]) == (cell, corner, source)}
    found = []
    for arc, edge, point, sensitivities in fresh:
        for quantity in QUANTITIES:
            key = (f"{arc.related}>{arc.output}", edge, point.key, quantity)
            if key not in own:
                raise SigmaError(f"{TABLE} has no {source} row of {cell} {corner} {' '.join(key)}")
            row = own[key]
            try:
                slew, load = float(row["slew_ns"]), float(row["load_pF"])
                written, mc, count = float(row["sigma_ps"]) * PS, float(row["mc_sigma_ps"]) * PS, int(row["n"])
            except ValueError:
                raise SigmaError(f"{TABLE}: cannot read {cell} {' '.join(key)}") from None
            if not (math.isclose(slew, point.slew, rel_tol=1e-6) and math.isclose(load, point.load, rel_tol=1e-6)):
                raise SigmaError(f"{TABLE}: {cell} {' '.join(key)} was checked at {row['slew_ns']} ns and "
                                 f"{row['load_pF']} pF, the fresh run at {point.label}")
            if not (written > 0 and mc > 0):
                raise SigmaError(f"{TABLE}: {cell} {' '.join(key)} has a sigma that is not positive")
            recomputed = propagated(sensitivities[quantity], sigmas)
            if not (math.isfinite(recomputed) and recomputed > 0):
                raise SigmaError(f"{cell} {' '.join(key)}: a recomputed sigma of {recomputed} cannot be judged")
            low, high = band(count)
            found.append(RowVerdict(key[0], edge, point.key, quantity, recomputed, written,
                                    Verdict(recomputed, mc, count, low, high)))
    return found
