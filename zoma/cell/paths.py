from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zoma import kit as kitmod
from zoma import sim
from zoma.cell import nldm
from zoma.device import mcrun, montecarlo
from zoma.errors import ZomaError

DESIGN = Path("designs/shift_register.v")
SCRIPT = Path("designs/shift_register.ys")
TCL = Path("sta/shift_register.tcl")
TOP = "shift_register"

# register outputs in chain order, each with its cell and launching clock
STAGES = (("q1", "sky130_fd_sc_hd__dfrtp_2", "clk"), ("q2", "sky130_fd_sc_hd__edfxtp_1", "clk"),
          ("q3", "sky130_fd_sc_hd__sdfxtp_1", "clk"), ("q4", "sky130_fd_sc_hd__dlxtp_1", "gate"),
          ("q5", "sky130_fd_sc_hd__dfbbp_1", "clk"))
EDGES = ("rise", "fall")
DATA_INPUT = "d"
DATA_PINS = {"CLK": "clock", "GATE": "clock", "D": "data"}

# stated constraints, ns and pF
PERIOD = 2.0
CLOCK_SLEW = 0.05
INPUT_SLEW = 0.05
LOAD = 0.005
FIRST_EDGE = 1.0
RESET_END = 0.5

# level of each input port; d follows DATA, captured at clock edge k
HELD = {"rst_n": None, "de": 1, "scd": 0, "sce": 0, "set_n": 1, "clr_n": 1}
DATA = (0, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0)

BOUND = 0.10

# chain Monte Carlo, a figure; 2 copies a deck, the cheapest layout measured (reports/benchmark.txt)
COPIES = 2
FIRST_BATCH = 50
LEAST_SAMPLES = 50
MOST_SAMPLES = 200
TOLERANCE = 0.25e-12
STUDY_SEED = mcrun.STUDY_SEED

NS = 1e-9
PS = 1e-12

_ARRIVAL = re.compile(r"arrival (q\d) (rise|fall) (\S+) (\S+)")
_POCV = re.compile(r"pocv (scalar|normal) (\S+)")
_LATCH = re.compile(r"Warning: Latch inferred for signal `\\shift_register\.\\r4' from process .*")
_INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
_PIN = re.compile(r"\.(\w+)\(([^()]*)\)")
_ASSIGN = re.compile(r"^\s*assign\s+(\w+)\s*=\s*(\w+)\s*;", re.MULTILINE)


class PathError(ZomaError, RuntimeError):
    pass


# tools

def liberty_files(corner: str, root: Path = Path("lib")) -> list[Path]:
    files = [Path(root) / corner / f"{cell}.lib" for _, cell, _ in STAGES]
    for path in files:
        if not path.is_file():
            raise PathError(f"{path}: Liberty file not found")
    return files


def run_tool(command: list[str], what: str, timeout: int = 600) -> str:
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise PathError(f"{what}: {command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"{what}: {command[0]} ran past {timeout} s") from None
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise PathError(f"{what}: {command[0]} exited with status {done.returncode}: {' | '.join(tail)}")
    return done.stdout + done.stderr


def yosys_lines(text: str) -> list[str]:
    """The lines of a quiet Yosys run; the latch warning of r4 is the one line expected."""
    found = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if not _LATCH.fullmatch(line.strip()):
            raise PathError(f"yosys printed a line that the parser does not recognise: {line.strip()}")
        found.append(line.strip())
    return found


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict[str, str]


def read_netlist(text: str) -> list[Instance]:
    """Cell instances of the mapped netlist, nets renamed through its assign statements to the port names."""
    alias = {source: target for target, source in _ASSIGN.findall(text)}
    found = []
    for cell, name, body in _INSTANCE.findall(text):
        pins = {pin: alias.get(net.strip(), net.strip()) for pin, net in _PIN.findall(body)}
        found.append(Instance(cell, name.lstrip("\\"), pins))
    cells = sorted(instance.cell for instance in found)
    if cells != sorted(cell for _, cell, _ in STAGES):
        raise PathError(f"the mapped netlist holds {cells or 'no cell'}, not one of each of the five cells")
    return found


def check_chain(instances: list[Instance]) -> None:
    """Each stage's data input is the previous stage's output, and its clock the stated one."""
    by_cell = {instance.cell: instance for instance in instances}
    previous = DATA_INPUT
    for port, cell, clock in STAGES:
        pins = by_cell[cell].pins
        clock_pin = "GATE" if "GATE" in pins else "CLK"
        if pins.get("D") != previous or pins.get(clock_pin) != clock or pins.get("Q") != port:
            raise PathError(f"{cell} is wired D {pins.get('D')}, {clock_pin} {pins.get(clock_pin)}, Q {pins.get('Q')}; "
                            f"expected D {previous}, {clock_pin} {clock}, Q {port}")
        previous = port


def synthesize(files: list[Path], build: Path) -> tuple[Path, list[Instance], list[str]]:
    for path in (DESIGN, SCRIPT, *files):
        if not Path(path).is_file():
            raise PathError(f"{path} not found")
    out = Path(build) / "paths" / f"{TOP}.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = run_tool(["yosys", "-q", "-p", f"script {SCRIPT}; write_verilog -noattr {out}"], "yosys")
    warnings = yosys_lines(text)
    instances = read_netlist(out.read_text())
    check_chain(instances)
    return out, instances, warnings


def parse_arrivals(text: str) -> tuple[str, float, dict[tuple[str, str], tuple[float, str]]]:
    """The POCV mode and quantile and, by output port and edge, the arrival in s and the launching clock."""
    mode, quantile, found = None, None, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.strip()
        pocv = _POCV.fullmatch(words)
        arrival = _ARRIVAL.fullmatch(words)
        if pocv and mode is None:
            mode, quantile = pocv.group(1), _number(pocv.group(2), line)
        elif arrival:
            key = (arrival.group(1), arrival.group(2))
            if key in found:
                raise PathError(f"sta printed {key[0]} {key[1]} twice")
            found[key] = (_number(arrival.group(3), line), arrival.group(4))
        else:
            raise PathError(f"sta printed a line that the parser does not recognise: {words}")
    if mode is None:
        raise PathError("sta printed no pocv line")
    missing = [f"{port} {edge}" for port, _, _ in STAGES for edge in EDGES if (port, edge) not in found]
    if missing:
        raise PathError(f"sta printed no arrival for {', '.join(missing)}")
    return mode, quantile, found


def _number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"sta printed a number that does not parse: {line.strip()}") from None
    if not math.isfinite(value):
        raise PathError(f"sta printed a value that is not finite: {line.strip()}")
    return value


def timing(files: list[Path], netlist: Path, build: Path, pocv: bool) -> tuple[str, float, dict]:
    """One sta run; with pocv the mode is set before anything is read or timed."""
    if not TCL.is_file():
        raise PathError(f"{TCL} not found")
    script = Path(build) / "paths" / ("sta_pocv.tcl" if pocv else "sta.tcl")
    script.parent.mkdir(parents=True, exist_ok=True)
    lines = (["sta::set_pocv_mode normal"] if pocv else []) + [
        f"set libs {{{' '.join(str(path) for path in files)}}}",
        f"set netlist {netlist}",
        f"set period {PERIOD:g}", f"set clock_slew {CLOCK_SLEW:g}", f"set input_slew {INPUT_SLEW:g}",
        f"set load {LOAD:g}", f"source {TCL}"]
    script.write_text("\n".join(lines) + "\n")
    mode, quantile, found = parse_arrivals(run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], "sta"))
    if mode != ("normal" if pocv else "scalar"):
        raise PathError(f"sta ran in pocv mode {mode}")
    for (port, edge), (_, clock) in found.items():
        expected = dict((stage[0], stage[2]) for stage in STAGES)[port]
        if clock != expected:
            raise PathError(f"sta launches {port} {edge} from {clock}, not {expected}")
    return mode, quantile, found


# stimulus and expected edges

def launch(clock: str) -> float:
    """Edge of a clock in the period, ns."""
    return PERIOD / 2 if clock == "gate" else 0.0


def expected_edges(data=DATA) -> dict[tuple[str, str], int]:
    """The clock edge (counted from 0) in whose cycle each output rises and falls first after the flush."""
    values = {DATA_INPUT: list(data)}
    previous = DATA_INPUT
    for port, _, clock in STAGES:
        source = values[previous]
        # a flip-flop takes the previous stage's value before the edge, a latch its value after the edge
        values[port] = list(source) if clock == "gate" or previous == DATA_INPUT else [0] + source[:-1]
        previous = port
    found = {}
    for port, _, _ in STAGES:
        series = values[port]
        for edge, (old, new) in (("rise", (0, 1)), ("fall", (1, 0))):
            hits = [k for k in range(1, len(series)) if series[k - 1] == old and series[k] == new]
            if not hits:
                raise PathError(f"{port} does not {edge} in the data pattern")
            found[(port, edge)] = hits[0]
    return found


def _ramp(vdd: float, ramp: float, times: list[tuple[float, int]]) -> str:
    points, level = ["0 0"], 0
    for start, value in times:
        if value != level:
            points += [f"{start:.6g}n {level * vdd:g}", f"{start + ramp:.6g}n {value * vdd:g}"]
            level = value
    return " ".join(points)


def sources(vdd: float, ramp: float) -> list[dict]:
    edges = len(DATA)
    clock = [(FIRST_EDGE + k * PERIOD + half, value) for k in range(edges + 1)
             for half, value in ((0.0, 1), (PERIOD / 2, 0))]
    gate = [(start + PERIOD / 2, value) for start, value in clock]
    data = [(FIRST_EDGE + (k - 1) * PERIOD + PERIOD / 4, value) for k, value in enumerate(DATA)]
    found = [{"net": "clk", "pwl": _ramp(vdd, ramp, clock)}, {"net": "gate", "pwl": _ramp(vdd, ramp, gate)},
             {"net": DATA_INPUT, "pwl": _ramp(vdd, ramp, [(time, value) for time, value in data if time > 0])},
             {"net": "rst_n", "pwl": _ramp(vdd, ramp, [(RESET_END, 1)])}]
    for net, level in HELD.items():
        if level is not None:
            found.append({"net": net, "pwl": f"0 {level * vdd:g}"})
    return found


# decks

@dataclass
class ChainDeck:
    deck: sim.Deck
    copies: int
    seed: int | None = None


def _nodes(kit: kitmod.Kit, instance: Instance, suffix: str, inputs: set[str]) -> str:
    nodes = []
    for pin in kitmod.cell_ports(kit, instance.cell):
        if pin in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif pin in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif pin in instance.pins and instance.pins[pin]:
            net = instance.pins[pin].lower()
            nodes.append(net if net in inputs else f"{net}{suffix}")
        else:
            nodes.append(f"nc_{instance.name.strip('_').lower()}_{pin.lower()}{suffix}")
    return " ".join(nodes)


def chain_deck(kit: kitmod.Kit, corner: nldm.Corner, instances: list[Instance], netlists: list[Path],
               copies: int = 1, twin: str | None = None, index: int = 0) -> ChainDeck:
    vdd = corner.vdd
    ramp = CLOCK_SLEW * nldm.ramp_per_slew(corner.header)
    if abs(INPUT_SLEW - CLOCK_SLEW) > 1e-12:
        raise PathError("the deck drives every input with the clock's ramp")
    stimulus = sources(vdd, ramp)
    inputs = {source["net"] for source in stimulus}
    edges = expected_edges()
    seed = montecarlo.seed(STUDY_SEED, f"paths {corner.name}", (1.0, 1.0), 0.0, index) if twin else None
    suffixes = [f"_{copy}" if twin else "" for copy in range(copies)]
    clocks = [{"key": f"{clock}_{edges[(port, edge)]}", "net": clock, "count": edges[(port, edge)] + 1}
              for port, _, clock in STAGES for edge in EDGES]
    clocks = list({item["key"]: item for item in clocks}.values())
    events = []
    for suffix in suffixes:
        own = []
        for port, _, clock in STAGES:
            for edge in EDGES:
                # from the start of the cycle, so that a latch output moving before its gate is seen
                after = FIRST_EDGE + edges[(port, edge)] * PERIOD
                own.append({"key": f"t_{port}_{edge}{suffix}", "net": f"{port}{suffix}", "edge": edge,
                            "after": f"{after:g}n"})
                # the data input of the latch, in the same cycle
                if clock == "gate":
                    data = STAGES[[stage[0] for stage in STAGES].index(port) - 1][0]
                    own.append({"key": f"d_{port}_{edge}{suffix}", "net": f"{data}{suffix}", "edge": edge,
                                "after": f"{after:g}n"})
        events.append(own)
    text = sim.render(
        "paths_chain.sp", copies=copies, seed=seed, index=index, library=kit.model_library,
        section=twin or corner.section, netlists=[path.resolve() for path in netlists], temp=f"{corner.temp:g}",
        vdd=f"{vdd:g}", sources=stimulus, half=f"{vdd / 2:g}",
        instances=[[{"name": f"{instance.name.strip('_')}{suffix}", "cell": instance.cell,
                     "nodes": _nodes(kit, instance, suffix, inputs)} for instance in instances] for suffix in suffixes],
        loads=[[{"net": f"{port}{suffix}", "value": f"{LOAD:g}p"} for port, _, _ in STAGES] for suffix in suffixes],
        stop=f"{FIRST_EDGE + (len(DATA) + 1) * PERIOD:g}n", clocks=clocks, events=events,
    )
    reads = tuple(kitmod.section_files(kit.model_library, twin or corner.section)) + tuple(
        path.resolve() for path in netlists)
    name = f"paths_{corner.name}" + (f"_mc_{index}" if twin else "")
    return ChainDeck(sim.Deck(name, text, reads), copies, seed)


def _printed(result: sim.Result, key: str) -> float:
    if key not in result.values:
        raise PathError(f"{result.name}: {key} was not printed; see {result.run_dir}")
    value = result.values[key]
    if not (math.isfinite(value) and value > 0):
        raise PathError(f"{result.name}: {key} = {value} is not a time; see {result.run_dir}")
    return value


def read_delays(result: sim.Result, copy: int | None = None) -> dict[tuple[str, str], float]:
    """Path delay in s of each output and edge, from the 50% crossing of its launching clock edge."""
    edges = expected_edges()
    suffix = "" if copy is None else f"_{copy}"
    found = {}
    for port, _, clock in STAGES:
        for edge in EDGES:
            start = _printed(result, f"{clock}_{edges[(port, edge)]}")
            found[(port, edge)] = _printed(result, f"t_{port}_{edge}{suffix}") - start
    return found


def latch_at_gate(data: float, gate: float, output: float) -> bool:
    """The latch switched on its GATE to Q arc: D settled before GATE opened, and Q moved after it."""
    return data < gate < output


def latch_checks(result: sim.Result, copy: int | None = None) -> dict[str, bool]:
    edges = expected_edges()
    suffix = "" if copy is None else f"_{copy}"
    found = {}
    for port, _, clock in STAGES:
        if clock != "gate":
            continue
        for edge in EDGES:
            gate = _printed(result, f"{clock}_{edges[(port, edge)]}")
            found[f"{port} {edge}"] = latch_at_gate(_printed(result, f"d_{port}_{edge}{suffix}"), gate,
                                                    _printed(result, f"t_{port}_{edge}{suffix}"))
    return found


# the gate

@dataclass(frozen=True)
class Comparison:
    port: str
    cell: str
    edge: str
    clock: str
    sta: float            # s, arrival in the period
    spice: float          # s, path delay from the launching edge

    @property
    def sta_delay(self) -> float:
        return self.sta - launch(self.clock) * NS

    @property
    def error(self) -> float:
        return self.sta_delay / self.spice - 1

    @property
    def passed(self) -> bool:
        return abs(self.error) <= BOUND


def compare(arrivals: dict[tuple[str, str], tuple[float, str]],
            delays: dict[tuple[str, str], float]) -> list[Comparison]:
    found = []
    for port, cell, clock in STAGES:
        for edge in EDGES:
            if (port, edge) not in arrivals or (port, edge) not in delays:
                raise PathError(f"{port} {edge} has no arrival from both sta and ngspice")
            if not delays[(port, edge)] > 0:
                raise PathError(f"{port} {edge}: ngspice path delay {delays[(port, edge)]} is not positive")
            found.append(Comparison(port, cell, edge, clock, arrivals[(port, edge)][0], delays[(port, edge)]))
    return found


def worst(comparisons: list[Comparison]) -> Comparison:
    if not comparisons:
        raise PathError("no path to judge")
    return max(comparisons, key=lambda comparison: abs(comparison.error))


# path sigma, a figure

@dataclass(frozen=True)
class SigmaFigure:
    port: str
    edge: str
    sta: float | None       # s, POCV sigma; None where the cell has no sigma tables
    mc: float               # s, sample sigma of the Monte Carlo path delay
    samples: int


def pocv_sigmas(scalar: dict, pocv: dict, quantile: float) -> dict[tuple[str, str], float | None]:
    """(POCV arrival - arrival) / quantile, None where the two agree (no sigma tables on the path)."""
    if not quantile > 0:
        raise PathError(f"a POCV quantile of {quantile} cannot give a sigma")
    found = {}
    for key, (arrival, _) in scalar.items():
        spread = pocv[key][0] - arrival
        if spread < -1e-15:
            raise PathError(f"{key[0]} {key[1]}: the POCV arrival is earlier than the nominal one")
        found[key] = spread / quantile if spread > 1e-15 else None
    return found


def sample_sigma(values) -> float:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise PathError(f"a sample sigma needs at least 3 finite values, found {values.size}")
    return float(np.std(values, ddof=1))


@dataclass
class MonteCarlo:
    delays: dict[tuple[str, str], list[float]] = field(default_factory=dict)
    decks: int = 0
    simulated: int = 0
    cpu: float = 0.0
    seeds: list[int] = field(default_factory=list)
    copies: int = 0

    @property
    def count(self) -> int:
        return len(next(iter(self.delays.values()))) if self.delays else 0

    def add(self, job: ChainDeck, result: sim.Result) -> None:
        for copy in range(job.copies):
            for key, value in read_delays(result, copy).items():
                self.delays.setdefault(key, []).append(value)
        self.decks += 1
        self.simulated += int(result.simulated)
        self.cpu += result.cpu
        self.seeds.append(job.seed)
        self.copies = job.copies


def run_mc(kit: kitmod.Kit, corner: nldm.Corner, instances: list[Instance], netlists: list[Path], keys,
           jobs: int | None, build: Path) -> MonteCarlo:
    """Copies of the chain in the mismatch twin; N from the replicate formula on the first batch's sigma of the
    path delays in keys, the largest over them."""
    twin = kitmod.mismatch_twins(kit.model_library)[corner.section]
    found = MonteCarlo()

    def batch(first: int, count: int) -> None:
        planned = [chain_deck(kit, corner, instances, netlists, COPIES, twin, index)
                   for index in range(first // COPIES, (first + count) // COPIES)]
        for job, result in zip(planned, sim.run_all([job.deck for job in planned], jobs=jobs, build=build,
                                                     label="paths mc")):
            found.add(job, result)

    batch(0, FIRST_BATCH)
    count = max(montecarlo.replicates(sample_sigma(found.delays[key]), TOLERANCE, 2.0, LEAST_SAMPLES, MOST_SAMPLES)
                for key in keys)
    count = int(math.ceil(count / COPIES) * COPIES)
    if count > FIRST_BATCH:
        batch(FIRST_BATCH, count - FIRST_BATCH)
    return found


def sigma_figures(sigmas: dict, mc: MonteCarlo) -> list[SigmaFigure]:
    return [SigmaFigure(port, edge, sigmas[(port, edge)], sample_sigma(mc.delays[(port, edge)]), mc.count)
            for port, _, _ in STAGES for edge in EDGES]


# whole run

@dataclass
class Outcome:
    corner: str
    comparisons: list[Comparison]
    latch: dict[str, bool]
    warnings: list[str]
    sigmas: dict[tuple[str, str], float | None]
    quantile: float
    figures: list[SigmaFigure] = field(default_factory=list)
    mc: MonteCarlo | None = None
    simulated: int = 0
    cpu: float = 0.0

    @property
    def passed(self) -> bool:
        return all(comparison.passed for comparison in self.comparisons) and all(self.latch.values())


def run_paths(kit: kitmod.Kit, corner: nldm.Corner, netlists: dict[str, Path], jobs: int | None, build: Path,
              with_mc: bool = False, lib: Path = Path("lib")) -> Outcome:
    files = liberty_files(corner.name, lib)
    netlist, instances, warnings = synthesize(files, build)
    _, _, arrivals = timing(files, netlist, build, pocv=False)
    _, quantile, pocv = timing(files, netlist, build, pocv=True)
    sigmas = pocv_sigmas(arrivals, pocv, quantile)
    used = [netlists[cell] for _, cell, _ in STAGES]
    job = chain_deck(kit, corner, instances, used)
    result = sim.run_all([job.deck], jobs=1, build=build, label="paths")[0]
    outcome = Outcome(corner.name, compare(arrivals, read_delays(result)), latch_checks(result), warnings, sigmas,
                      quantile, simulated=int(result.simulated), cpu=result.cpu)
    if with_mc:
        keys = [key for key, sigma in sigmas.items() if sigma is not None]
        if keys:
            outcome.mc = run_mc(kit, corner, instances, used, keys, jobs, build)
            outcome.figures = sigma_figures(sigmas, outcome.mc)
    return outcome
