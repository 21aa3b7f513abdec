import dataclasses
import functools
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from collections import Counter
from concurrent.futures import as_completed
from dataclasses import dataclass
from pathlib import Path

import joblib
import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from zoma.errors import ZomaError

DECKS = Path(__file__).parent / "decks"

# ngspice reads .spiceinit from its working folder too, so the kit settings hold when HOME is empty.
# An OpenMP build runs BSIM4 on 2 threads unless num_threads is set, whatever OMP_NUM_THREADS says,
# and two such runs on a 2-core machine spin against each other many times slower than one thread each.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|nan|inf)"

VALUE_LINE = re.compile(
    rf"^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*({NUMBER})((?:\s+(?:targ|trig|from|to)=\s*{NUMBER})*)\s*$",
    re.IGNORECASE,
)

ERROR_LINE = re.compile(
    r"^\s*error\b|error:|error on line|could not find a valid modelname|failed!"
    r"|=\s*failed\s*$|warning from checkvalid|\bfatal\b|timestep too small|simulation\(s\) aborted"
    r"|instance line, ignored",
    re.IGNORECASE,
)

STEM = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")

_templates = Environment(
    loader=FileSystemLoader(DECKS),
    undefined=StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


class SimError(ZomaError, RuntimeError):
    def __init__(self, message: str, run_dir: Path):
        self.message = message
        self.run_dir = Path(run_dir)
        super().__init__(f"{message} (run folder {self.run_dir})")

    def __reduce__(self):
        return SimError, (self.message, self.run_dir)


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    reads: tuple[Path, ...] = ()
    outputs: tuple[str, ...] = ()


@dataclass
class Result:
    name: str
    values: dict[str, float]
    tables: dict[str, np.ndarray]
    run_dir: Path
    simulated: bool
    cpu: float = 0.0          # s of ngspice user and system time, where it was simulated in this run


def render(template: str, **context) -> str:
    return _templates.get_template(template).render(**context)


def render_text(source: str, **context) -> str:
    return _templates.from_string(source).render(**context)


@functools.cache
def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError as err:
        raise SimError("ngspice is not on PATH", Path.cwd()) from err
    if done.returncode != 0:
        raise SimError(f"ngspice -v exited with status {done.returncode}", Path.cwd())

    for line in done.stdout.splitlines():
        if re.search(r"\bngspice-\S+", line):
            return line.strip("* \t")
    raise SimError("ngspice -v names no version", Path.cwd())


def commit() -> str:
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=Path(__file__).parent)
    except FileNotFoundError:
        return "unknown"
    # the generated reports and Liberty files change during a study run and do not make the code dirty
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports",
                            ":(exclude)lib"], capture_output=True, text=True, cwd=Path(__file__).parent.parent).stdout.strip()
    commit = done.stdout.strip() if done.returncode == 0 else "unknown"
    return commit + ("+changes" if dirty else "")


def _worker_folder(build: Path) -> Path:
    run_dir = Path(build).resolve() / "runs" / f"w{os.getpid()}"
    run_dir.mkdir(parents=True, exist_ok=True)

    spiceinit = run_dir / ".spiceinit"
    if not spiceinit.exists() or spiceinit.read_text() != SPICEINIT:
        spiceinit.write_text(SPICEINIT)
    return run_dir


def _check_control(deck: Deck, run_dir: Path) -> None:
    in_control = False
    has_control = False
    has_quit = False
    for line in deck.text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = has_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif in_control and re.match(r"quit\b", word):
            has_quit = True

    # without quit, ngspice -b runs every analysis a second time after the control block
    if has_control and not has_quit:
        raise SimError(f"{deck.name}.sp: .control section has no quit line", run_dir)


def _fingerprint(reads: tuple[Path, ...], deck_name: str, run_dir: Path) -> tuple[tuple[str, str], ...]:
    prints = []
    for path in reads:
        path = Path(path)
        if not path.is_file():
            raise SimError(f"{deck_name}.sp: read file {path} is missing", run_dir)
        prints.append((str(path), hashlib.sha256(path.read_bytes()).hexdigest()))
    return tuple(prints)


def _parse_log(log: str, deck_name: str, run_dir: Path) -> dict[str, float]:
    values: dict[str, float] = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue

        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise SimError(f"{deck_name}.sp: {name} is {match.group(2)}", run_dir)
        if name in values and values[name] != value:
            raise SimError(
                f"{deck_name}.sp: {name} printed twice, {values[name]:g} and {value:g}", run_dir
            )
        values[name] = value
    return values


def _load_table(path: Path, deck_name: str, run_dir: Path) -> np.ndarray:
    if not path.is_file():
        raise SimError(f"{deck_name}.sp: output {path.name} was not written", run_dir)
    if path.stat().st_size == 0:
        raise SimError(f"{deck_name}.sp: output {path.name} is empty", run_dir)

    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SimError(f"{deck_name}.sp: output {path.name} does not parse: {err}", run_dir) from err

    if table.shape[0] < 2:
        raise SimError(f"{deck_name}.sp: output {path.name} has {table.shape[0]} rows", run_dir)
    if not np.isfinite(table).all():
        raise SimError(f"{deck_name}.sp: output {path.name} holds nan or inf", run_dir)
    return table


def _simulate(
    text: str,
    outputs: tuple[str, ...],
    reads: tuple[tuple[str, str], ...],
    version: str,
    name: str,
    run_dir: Path,
    started: list,      # the deck name, then the CPU-s of its ngspice run
) -> tuple[dict[str, float], dict[str, np.ndarray]]:
    # joblib stores only the return value, so the body records that ngspice really ran
    started.append(name)

    # deck and stale outputs
    deck_file = run_dir / f"{name}.sp"
    log_file = run_dir / f"{name}.log"
    deck_file.write_text(text)
    for output in outputs:
        (run_dir / output).unlink(missing_ok=True)

    # ngspice run
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log_file.open("w") as log:
        done = subprocess.run(
            ["ngspice", "-b", deck_file.name],
            cwd=run_dir,
            stdout=log,
            stderr=subprocess.STDOUT,
            env=environment,
        )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    started.append((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime))

    # log check
    log_text = log_file.read_text(errors="replace")
    errors = [line.strip() for line in log_text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        reasons = [f"exit status {done.returncode}"] if done.returncode != 0 else []
        reasons += errors[:5]
        raise SimError(f"{name}.sp failed, see {log_file.name}: " + "; ".join(reasons), run_dir)

    # values and tables
    values = _parse_log(log_text, name, run_dir)
    tables = {output: _load_table(run_dir / output, name, run_dir) for output in outputs}
    return values, tables


def run(deck: Deck, build: Path = Path("build")) -> Result:
    run_dir = _worker_folder(build)
    if not STEM.match(deck.name):
        raise SimError(f"deck name {deck.name!r} is not a safe file stem", run_dir)

    _check_control(deck, run_dir)

    # cache key
    reads = _fingerprint(deck.reads, deck.name, run_dir)
    try:
        version = ngspice_version()
    except SimError as err:
        raise SimError(f"{deck.name}.sp: {err.message}", run_dir) from err

    # cached run
    memory = joblib.Memory(location=Path(build).resolve() / "cache", verbose=0)
    cached = memory.cache(_simulate, ignore=["name", "run_dir", "started"])
    started: list = []
    values, tables = cached(deck.text, tuple(deck.outputs), reads, version, deck.name, run_dir, started)
    return Result(deck.name, values, tables, run_dir, simulated=bool(started), cpu=sum(started[1:]))


# progress

# A command prints about twenty progress lines in all: each batch of decks may use half of the
# lines left, and always prints its last one.
LINES = 20

_left = LINES


class Progress:
    def __init__(self, label: str, total: int, lines: int):
        self.label = label
        self.total = total
        self.step = max(1, math.ceil(total / lines))
        self.simulated = 0
        self.cached = 0
        self.cpu = 0.0
        self.printed = 0
        self.start = time.monotonic()

    def count(self, simulated: bool, cpu: float = 0.0) -> str | None:
        self.cpu += cpu
        if simulated:
            self.simulated += 1
        else:
            self.cached += 1
        done = self.simulated + self.cached
        if done % self.step and done < self.total:
            return None
        self.printed += 1
        return (f"zoma {self.label}: {done} of {self.total} decks, {self.simulated} simulated, "
                f"{self.cached} cached, {time.monotonic() - self.start:.0f} s, {self.cpu:.0f} CPU-s")


def _run_numbered(index: int, deck: Deck, build: Path) -> tuple[int, Result]:
    return index, run(deck, build)


# a run's shared pool (zoma.graph.Pool): while one is set, run_all sends its decks there
_pool = None
_lines = threading.Lock()


def active_pool():
    return _pool


def set_pool(pool) -> None:
    global _pool
    _pool = pool


def _pooled(pool, decks: list[Deck]):
    """Each deck's result as it comes, from the shared pool; equal decks share one run and take their own name."""
    futures = [pool.submit(deck) for deck in decks]
    places: dict[int, list[int]] = {}
    for index, future in enumerate(futures):
        places.setdefault(id(future), []).append(index)
    for future in as_completed(set(futures)):
        result = future.result()
        for index in places[id(future)]:
            name = decks[index].name
            yield index, result if result.name == name else dataclasses.replace(result, name=name)


def run_all(decks: list[Deck], jobs: int | None = None, build: Path = Path("build"),
            label: str | None = None) -> list[Result]:
    counts = Counter(deck.name for deck in decks)
    repeated = sorted(name for name, count in counts.items() if count > 1)
    if repeated:
        raise ValueError(f"deck names repeat: {', '.join(repeated)}")

    global _left
    with _lines:
        progress = Progress(label, len(decks), max(1, _left // 2)) if label else None

    # decks finish out of order; the parent counts them and puts them back in place
    build = Path(build).resolve()
    shared = active_pool()
    if shared is not None:
        if Path(shared.build) != build:
            raise SimError(f"the run's pool works in {shared.build}, not {build}", build)
        finished = _pooled(shared, decks)
    else:
        pool = joblib.Parallel(n_jobs=jobs or os.cpu_count(), backend="loky", return_as="generator_unordered")
        finished = pool(joblib.delayed(_run_numbered)(index, deck, build) for index, deck in enumerate(decks))
    results: list[Result | None] = [None] * len(decks)
    for index, result in finished:
        results[index] = result
        line = progress.count(result.simulated, result.cpu) if progress else None
        if line:
            print(line, file=sys.stderr, flush=True)
    if progress:
        with _lines:
            _left = max(0, _left - progress.printed)
    return results
