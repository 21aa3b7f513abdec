"""One pool of ngspice workers for a whole run, fed by steps that start as soon as the steps they need are done.

Each step is a function of the values of the steps it names; it runs in a thread of its own and sends its decks
to the one pool, so the decks of every step that can run share the workers. A step that fails stops the steps
after it, which are listed as not run, while the others finish.
"""
from __future__ import annotations

import multiprocessing
import re
import threading
import time
from collections import defaultdict
from collections.abc import Callable, Mapping
from concurrent.futures import Future, ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from zoma import sim
from zoma.errors import ZomaError

_SECTION = re.compile(r'^\.lib\s+"?([^"\s]+)"?\s+(\S+)', re.MULTILINE)


class GraphError(ZomaError, RuntimeError):
    pass


# the pool

@dataclass
class Usage:
    """What one step's decks cost: decks sent, simulated, ngspice CPU-s, and model loads by kit section."""
    decks: int = 0
    simulated: int = 0
    cpu: float = 0.0
    loads: dict[str, int] = field(default_factory=lambda: defaultdict(int))


def load_deck(library: Path, section: str, reads: tuple[Path, ...] = ()) -> sim.Deck:
    """A deck that loads one kit section and stops: its CPU-s is the cost of a model load."""
    text = f"* model load alone, {section}\n.lib \"{library}\" {section}\n.control\nquit\n.endc\n.end\n"
    return sim.Deck(name=f"load.{section}", text=text, reads=reads)


def deck_section(deck: sim.Deck) -> str:
    """The kit section a deck loads, or '-' for a deck that loads none."""
    found = _SECTION.search(deck.text)
    return found.group(2) if found else "-"


class Pool:
    """The decks of every step on one process pool. A deck whose text, outputs and reads equal those of one
    already sent waits for that one and runs once."""

    def __init__(self, jobs: int, build: Path):
        if jobs < 1:
            raise GraphError(f"a pool needs at least one worker, not {jobs}")
        self.jobs = jobs
        self.build = Path(build).resolve()
        # a thread of the parent may hold a lock when another forks, so workers start from a fresh interpreter
        self.executor = ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn"))
        self.lock = threading.Lock()
        self.sent: dict[tuple, Future] = {}
        self.usage: dict[str, Usage] = defaultdict(Usage)

    def submit(self, deck: sim.Deck) -> Future:
        key = (deck.text, deck.outputs, deck.reads)
        step = current_step()
        with self.lock:
            usage = self.usage[step]
            usage.decks += 1
            if key in self.sent:
                return self.sent[key]
            future = self.executor.submit(sim.run, deck, self.build)
            self.sent[key] = future
        section = deck_section(deck)

        def count(done: Future) -> None:
            if done.cancelled() or done.exception() is not None:
                return
            result = done.result()
            if result.simulated:
                with self.lock:
                    usage.simulated += 1
                    usage.cpu += result.cpu
                    usage.loads[section] += 1

        future.add_done_callback(count)
        return future

    def __enter__(self) -> Pool:
        if sim.active_pool() is not None:
            raise GraphError("a pool is already active")
        sim.set_pool(self)
        return self

    def __exit__(self, *exc) -> None:
        sim.set_pool(None)
        self.executor.shutdown(wait=True, cancel_futures=True)


# the steps

_local = threading.local()


def current_step() -> str:
    return getattr(_local, "step", "-")


def carry(run: Callable) -> Callable:
    """run, in another thread, counted to the step that wraps it."""
    step = current_step()

    def carried(*args, **kwargs):
        _local.step = step
        return run(*args, **kwargs)

    return carried


class Inputs(Mapping):
    """The values of the steps a step named; any other name fails, so a step cannot read what it did not wait for."""

    def __init__(self, step: str, values: dict[str, object]):
        self.step = step
        self.values = values

    def __getitem__(self, name: str) -> object:
        if name not in self.values:
            raise GraphError(f"step {self.step} reads {name}, which it does not wait for")
        return self.values[name]

    def __iter__(self):
        return iter(self.values)

    def __len__(self) -> int:
        return len(self.values)


@dataclass
class Step:
    name: str
    run: Callable[[Inputs], object]
    after: tuple[str, ...]
    status: str = "waiting"     # waiting, done, failed, not run
    value: object = None
    error: str = ""
    started: float = 0.0
    finished: float = 0.0

    @property
    def seconds(self) -> float:
        return self.finished - self.started if self.finished else 0.0


class Graph:
    def __init__(self):
        self.steps: dict[str, Step] = {}

    def add(self, name: str, run: Callable[[Inputs], object], after=()) -> None:
        if name in self.steps:
            raise GraphError(f"step {name} is added twice")
        self.steps[name] = Step(name, run, tuple(after))

    def check(self) -> None:
        """Every step waits for steps that exist, and no step waits for itself through others."""
        for step in self.steps.values():
            unknown = [name for name in step.after if name not in self.steps]
            if unknown:
                raise GraphError(f"step {step.name} waits for {', '.join(unknown)}, which no step is")
        state: dict[str, int] = {}

        def visit(name: str, path: tuple[str, ...]) -> None:
            if state.get(name) == 2:
                return
            if state.get(name) == 1:
                raise GraphError(f"the steps wait for each other: {' -> '.join(path + (name,))}")
            state[name] = 1
            for before in self.steps[name].after:
                visit(before, path + (name,))
            state[name] = 2

        for name in self.steps:
            visit(name, ())

    def run(self) -> dict[str, Step]:
        """Every step, each in a thread that starts when the steps it waits for are done."""
        self.check()
        done = {name: threading.Event() for name in self.steps}
        start = time.monotonic()

        def work(step: Step) -> None:
            for name in step.after:
                done[name].wait()
            try:
                stopped = [name for name in step.after if self.steps[name].status != "done"]
                if stopped:
                    step.status = "not run"
                    step.error = f"after {', '.join(stopped)}, which did not finish"
                    return
                _local.step = step.name
                step.started = time.monotonic() - start
                try:
                    step.value = step.run(Inputs(step.name, {name: self.steps[name].value for name in step.after}))
                    step.status = "done"
                except Exception as error:      # the step fails, the graph goes on
                    step.status = "failed"
                    step.error = f"{type(error).__name__}: {error}"
                finally:
                    step.finished = time.monotonic() - start
            finally:
                done[step.name].set()

        threads = [threading.Thread(target=work, args=(step,), name=f"step {step.name}") for step in self.steps.values()]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        return self.steps


def stage_lines(steps: dict[str, Step], pool: Pool, load_cost: Mapping[str, float] | None = None,
                budgets: Mapping[str, float] | None = None) -> list[str]:
    """One line a step: status, wall span, decks and ngspice CPU-s, with the model loads' share where the cost of
    a load of each section is known, and the step's CPU-s budget where one is given."""
    lines = []
    for name, step in steps.items():
        usage = pool.usage.get(name, Usage())
        loads = sum(usage.loads.values())
        line = (f"step {name}: {step.status}, {step.started:.0f} to {step.finished:.0f} s, {usage.decks} decks, "
                f"{usage.simulated} simulated, {usage.cpu:.0f} CPU-s")
        if loads:
            line += f", {loads} model loads"
            known = load_cost is not None and all(section in load_cost for section in usage.loads)
            if known:
                spent = sum(count * load_cost[section] for section, count in usage.loads.items())
                line += f" about {spent:.0f} CPU-s"
        if budgets is not None and name in budgets:
            line += f", budget {budgets[name]:.0f} CPU-s{' (over)' if usage.cpu > budgets[name] else ''}"
        if step.error:
            line += f"; {step.error}"
        lines.append(line)
    return lines
