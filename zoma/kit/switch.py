from __future__ import annotations

import re
from collections.abc import Iterator
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import TYPE_CHECKING

from zoma import sim
from zoma.kit.errors import KitError
from zoma.kit.header import _unquote
from zoma.kit.library import (Bin, _existing, _follow, _logical_lines, _spice_number, _stamp, _subckt_cards, is_legal,
                              read_bins, section_files)

if TYPE_CHECKING:
    from zoma.kit import Kit


REQUIRED_TWINS = ("tt", "ss", "ff")

TWIN_SUFFIX = "_mm"

_ASSIGNMENT = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)")

_NAME = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\b(?!\s*\()")

_TOKEN = re.compile(r"""\s*(?:
    (?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*)
  | (?P<name>[a-z_]\w*)
  | (?P<op>\*\*|==|!=|<=|>=|&&|\|\||[-+*/^(){}<>?:,!])
)""", re.VERBOSE | re.IGNORECASE)

_CLOSING = {"(": ")", "{": "}"}

# logic and comparisons are parsed only so that the AGAUSS search can pass through them
_BINARY_LEVELS = (("||",), ("&&",), ("==", "!=", "<", ">", "<=", ">="))


def _depths(text: str) -> list[int]:
    depths = []
    depth = 0
    quoted = False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        depths.append(depth + quoted)
    return depths


def _assignments(text: str) -> tuple[list[str], list[tuple[str, str]]]:
    depths = _depths(text)
    found = [match for match in _ASSIGNMENT.finditer(text) if depths[match.start()] == 0]
    head = text[:found[0].start()] if found else text
    pairs = []
    for match, after in zip(found, [*found[1:], None]):
        end = after.start() if after else len(text)
        pairs.append((match.group(1), text[match.end():end].strip()))
    return head.split(), pairs


def _card_assignments(text: str) -> list[tuple[str, str]]:
    words = text.split(None, 3)
    rest = words[3].strip() if len(words) > 3 else ""
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    return _assignments(rest)[1]


def _names(value: str) -> list[str]:
    return [name.lower() for name in _NAME.findall(value.replace("'", " "))]


class _Parser:
    def __init__(self, text: str, where: str):
        self.where = where
        self.text = text
        self.tokens = []
        position = 0
        text = text.replace("'", " ").rstrip()
        while position < len(text):
            match = _TOKEN.match(text, position)
            if not match or match.end() == position:
                raise KitError(f"{where}: cannot read expression {self.text!r} at {text[position:]!r}")
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind)))
            position = match.end()
        self.index = 0

    def peek(self) -> str | None:
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        if self.index == len(self.tokens):
            raise KitError(f"{self.where}: expression {self.text!r} ends early")
        self.index += 1
        return self.tokens[self.index - 1]

    def expect(self, token: str) -> None:
        _, found = self.take()
        if found != token:
            raise KitError(f"{self.where}: expected {token!r} in {self.text!r}, found {found!r}")

    def parse(self) -> tuple:
        node = self.choice()
        if self.index != len(self.tokens):
            raise KitError(f"{self.where}: cannot read expression {self.text!r} past {self.peek()!r}")
        return node

    def choice(self) -> tuple:
        node = self.binary(0)
        if self.peek() == "?":
            self.take()
            first = self.choice()
            self.expect(":")
            node = ("other", [node, first, self.choice()])
        return node

    def binary(self, level: int) -> tuple:
        if level == len(_BINARY_LEVELS):
            return self.sum()
        node = self.binary(level + 1)
        while self.peek() in _BINARY_LEVELS[level]:
            self.take()
            node = ("other", [node, self.binary(level + 1)])
        return node

    def sum(self) -> tuple:
        terms = [("+", self.product())]
        while self.peek() in ("+", "-"):
            terms.append((self.take()[1], self.product()))
        return terms[0][1] if len(terms) == 1 else ("sum", terms)

    def product(self) -> tuple:
        factors = [("*", self.unary())]
        while self.peek() in ("*", "/"):
            factors.append((self.take()[1], self.unary()))
        return factors[0][1] if len(factors) == 1 else ("product", factors)

    def unary(self) -> tuple:
        if self.peek() in ("+", "-", "!"):
            self.take()
            return ("negate", self.unary())
        base = self.atom()
        if self.peek() in ("**", "^"):
            self.take()
            return ("other", [base, self.unary()])
        return base

    def atom(self) -> tuple:
        kind, token = self.take()
        if kind == "number":
            return ("number", token)
        if kind == "name":
            if self.peek() != "(":
                return ("name", token.lower())
            self.take()
            arguments = []
            while self.peek() != ")":
                arguments.append(self.choice())
                if self.peek() == ",":
                    self.take()
            self.take()
            return ("call", token.lower(), arguments)
        if token in _CLOSING:
            node = self.choice()
            self.expect(_CLOSING[token])
            return node
        raise KitError(f"{self.where}: unexpected {token!r} in expression {self.text!r}")


def _numerator_names(node: tuple) -> frozenset[str]:
    if node[0] == "name":
        return frozenset([node[1]])
    if node[0] == "negate":
        return _numerator_names(node[1])
    if node[0] == "product":
        return frozenset().union(*(_numerator_names(child) for op, child in node[1] if op == "*"))
    return frozenset()


def _agauss_multipliers(node: tuple, outer: frozenset[str] = frozenset()) -> Iterator[frozenset[str]]:
    kind = node[0]
    if kind == "call" and node[1] == "agauss":
        yield outer
    elif kind == "call":
        for argument in node[2]:
            yield from _agauss_multipliers(argument, outer)
    elif kind == "product":
        for index, (_, child) in enumerate(node[1]):
            others = [_numerator_names(other) for place, (op, other) in enumerate(node[1])
                      if place != index and op == "*"]
            yield from _agauss_multipliers(child, outer.union(*others))
    elif kind == "sum":
        for _, child in node[1]:
            yield from _agauss_multipliers(child, outer)
    elif kind == "negate":
        yield from _agauss_multipliers(node[1], outer)
    elif kind == "other":
        for child in node[1]:
            yield from _agauss_multipliers(child, outer)


@lru_cache(maxsize=16)
def _section_names(library: Path, stamp: tuple[int, int]) -> tuple[str, ...]:
    names = []
    for _, text in _logical_lines(library):
        words = text.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            names.append(_unquote(words[1]))
    return tuple(names)


def mismatch_twins(library: Path) -> dict[str, str]:
    library = _existing(Path(library), "model library")
    names = _section_names(library, _stamp(library))
    twins = {name: name + TWIN_SUFFIX for name in names
             if not name.endswith(TWIN_SUFFIX) and name + TWIN_SUFFIX in names}

    problems = []
    for name in REQUIRED_TWINS:
        if name not in names:
            problems.append(f"no section {name}")
        elif name not in twins:
            problems.append(f"section {name} has no mismatch twin {name}{TWIN_SUFFIX}")
    if problems:
        raise KitError(f"{library}: {'; '.join(problems)}")
    return twins


def _twin(library: Path, section: str) -> str:
    names = _section_names(library, _stamp(library))
    if section not in names:
        raise KitError(f"{library}: no section {section}")
    if section + TWIN_SUFFIX not in names:
        raise KitError(f"{library}: section {section} has no mismatch twin {section}{TWIN_SUFFIX}")
    return section + TWIN_SUFFIX


@lru_cache(maxsize=256)
def _top_params(path: Path, stamp: tuple[int, int], section: str | None) -> tuple[tuple[str, str, int], ...]:
    params = []
    block = None
    depth = 0
    for number, text in _logical_lines(path):
        keyword = text.split()[0].lower()
        if keyword == ".lib" and len(text.split()) == 2:
            block = _unquote(text.split()[1])
        elif keyword == ".endl":
            block = None
        elif block != section:
            continue
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif keyword == ".param" and depth == 0:
            params.extend((name, value, number) for name, value in _assignments(text[6:])[1])
    return tuple(params)


@dataclass(frozen=True)
class _Definition:
    spelling: str
    value: str
    path: Path
    line: int

    @property
    def where(self) -> str:
        return f"{self.path}:{self.line}"


def _closure_params(library: Path, section: str) -> dict[str, list[_Definition]]:
    reached: set[tuple[Path, str | None]] = set()
    _follow(library, section, [], reached)
    params: dict[str, list[_Definition]] = {}
    for path, block in sorted(reached, key=lambda pair: (str(pair[0]), pair[1] or "")):
        for name, value, line in _top_params(path, _stamp(path), block):
            params.setdefault(name.lower(), []).append(_Definition(name, value, path, line))
    return params


@lru_cache(maxsize=16)
def _subckt_statements(path: Path, stamp: tuple[int, int], section: str | None,
                       device: str) -> tuple[tuple[int, str], ...]:
    statements = []
    block = None
    depth = 0
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            block = _unquote(words[1])
            continue
        if keyword == ".endl":
            block = None
            continue
        if block != section:
            continue

        # the device block, without nested subcircuits
        if keyword == ".subckt":
            if depth == 0 and len(words) >= 2 and words[1].lower() == device.lower():
                statements.append((number, text))
                depth = 1
            elif depth:
                depth += 1
        elif keyword == ".ends" and depth:
            depth -= 1
            if depth == 0:
                break
        elif depth == 1:
            statements.append((number, text))
    return tuple(statements)


@dataclass(frozen=True)
class _Term:
    chain: tuple[str, ...]
    multipliers: frozenset[str]
    path: Path
    line: int


@dataclass
class _Device:
    path: Path
    local: dict[str, tuple[str, int]]
    models: dict[str, list[tuple[int, str]]]
    instances: list[tuple[int, str]]

    def polarity(self) -> int:
        kinds = {text.split()[2].lower() for cards in self.models.values() for _, text in cards}
        if kinds == {"nmos"}:
            return 1
        if kinds == {"pmos"}:
            return -1
        raise KitError(f"{self.path}: cannot tell the polarity from model types "
                       f"{', '.join(sorted(kinds)) or 'none'}")


def _read_device(library: Path, device: str, section: str) -> _Device:
    reached: set[tuple[Path, str | None]] = set()
    _follow(library, section, [], reached)
    found = [(path, block) for path, block in sorted(reached, key=lambda pair: (str(pair[0]), pair[1] or ""))
             if device.lower() in _subckt_cards(path, _stamp(path), block)]
    if not found:
        raise KitError(f"device {device} is not defined in section {section} of {library}")
    if len(found) > 1:
        raise KitError(f"{device} in section {section} of {library}: subckt defined in "
                       f"{' and '.join(str(path) for path, _ in found)}")
    path, block = found[0]

    # subcircuit line, local parameters, model cards, instances
    statements = _subckt_statements(path, _stamp(path), block, device)
    local = {name.lower(): (value, statements[0][0]) for name, value in _assignments(statements[0][1])[1]}
    models: dict[str, list[tuple[int, str]]] = {}
    instances = []
    for number, text in statements[1:]:
        keyword = text.split()[0].lower()
        if keyword == ".param":
            local.update((name.lower(), (value, number)) for name, value in _assignments(text[6:])[1])
        elif keyword == ".model" and len(text.split()) >= 3:
            base = text.split()[1].lower().split(".")[0]
            models.setdefault(base, []).append((number, text))
        elif not keyword.startswith("."):
            instances.append((number, text))
    if not instances:
        raise KitError(f"{path}: subckt {device} holds no instance line")
    return _Device(path, local, models, instances)


def _agauss_terms(library: Path, device: str, section: str,
                  params: dict[str, list[_Definition]]) -> tuple[_Device, list[_Term]]:
    read = _read_device(library, device, section)

    # breadth first from the instance lines, so each chain is the shortest
    queue: list[tuple[tuple[str, ...], str, Path, int]] = []
    seen: set[str] = set()

    def reach(chain: tuple[str, ...], name: str) -> None:
        if name in seen:
            return
        seen.add(name)
        if name in read.local:
            value, line = read.local[name]
            queue.append(((*chain, name), value, read.path, line))
        elif name in params:
            queue.extend(((*chain, name), definition.value, definition.path, definition.line)
                         for definition in params[name])
        elif name in read.models:
            for line, text in read.models[name]:
                queue.extend(((*chain, name, parameter.lower()), value, read.path, line)
                             for parameter, value in _card_assignments(text))

    for line, text in read.instances:
        head, pairs = _assignments(text)
        queue.extend(((name.lower(),), value, read.path, line) for name, value in pairs)
        if len(head) > 1:
            reach((), head[-1].lower())

    terms = []
    position = 0
    while position < len(queue):
        chain, value, path, line = queue[position]
        position += 1
        if "agauss" in value.lower():
            tree = _Parser(value, f"{path}:{line}").parse()
            terms.extend(_Term(chain, multipliers, path, line) for multipliers in _agauss_multipliers(tree))
        for name in _names(value):
            reach(chain, name)

    if not terms:
        raise KitError(f"{read.path}: no AGAUSS term is reached from the instance line of {device} "
                       f"in section {section} of {library}")
    return read, terms


def _plain_number(value: str) -> float | None:
    text = value.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return _spice_number(text)
    except KitError:
        return None


def _section_value(params: dict[str, list[_Definition]], name: str, section: str) -> tuple[float | None, str]:
    definitions = params.get(name, [])
    if not definitions:
        return None, name
    values = {_plain_number(definition.value) for definition in definitions}
    if len(values) > 1:
        places = ", ".join(f"{definition.value} at {definition.where}" for definition in definitions)
        raise KitError(f"{name} has more than one value in section {section}: {places}")
    return values.pop(), definitions[0].spelling


def library_switch(library: Path, device: str, section: str = "tt") -> str:
    library = _existing(Path(library), "model library")
    twin = _twin(library, section)
    plain = _closure_params(library, section)
    read, terms = _agauss_terms(library, device, section, plain)
    mirror = _closure_params(library, twin)

    # section-wide multipliers only; l, w and mult belong to the instance
    names = sorted({name for term in terms for name in term.multipliers if name not in read.local})
    values = {}
    spellings = {}
    for name in names:
        before, spellings[name] = _section_value(plain, name, section)
        after, _ = _section_value(mirror, name, twin)
        values[name] = (before, after)
    qualified = [name for name in names if values[name] == (0, 1)]

    where = f"{device} in {library}"
    if not qualified:
        def shown(value: float | None) -> str:
            return "no number" if value is None else f"{value:g}"

        listed = ", ".join(f"{spellings[name]} ({shown(values[name][0])} in {section}, "
                           f"{shown(values[name][1])} in {twin})" for name in names) or "none"
        reached = ", ".join(sorted({f"{' -> '.join(term.chain)} at {term.path}:{term.line}" for term in terms}))
        raise KitError(f"{where}: no name that multiplies AGAUSS is 0 in {section} and 1 in {twin}; "
                       f"multipliers found: {listed}; terms reached: {reached}")
    if len(qualified) > 1:
        raise KitError(f"{where}: {' and '.join(spellings[name] for name in qualified)} each read 0 in "
                       f"{section} and 1 in {twin}, so the mismatch switch is ambiguous")
    return spellings[qualified[0]]


def mismatch_switch(kit: Kit, device: str, section: str = "tt") -> str:
    return library_switch(kit.model_library, device, section)


PAIR_SIZE = (1.0, 0.15)

PLAIN_AGREEMENT = 1e-12
TWIN_SPREAD = 1e-6

PAIR_SEED = 1


def _pair_size(bins: tuple[Bin, ...]) -> tuple[float, float]:
    if is_legal(bins, *PAIR_SIZE):
        return PAIR_SIZE
    smallest = min(bins, key=lambda model_bin: (model_bin.l_min, model_bin.w_min))
    return smallest.w_min, smallest.l_min


def _relative_difference(first: float, second: float) -> float:
    scale = max(abs(first), abs(second))
    return abs(first - second) / scale if scale else 0.0


def confirm_switch(kit: Kit, device: str, section: str = "tt", build: Path = Path("build"),
                   vdd: float = 1.8) -> dict[str, tuple[float, float]]:
    library = kit.model_library
    twin = _twin(library, section)
    width, length = _pair_size(read_bins(kit, device, section))
    sign = _read_device(library, device, section).polarity()

    # one deck in the plain section, one in its twin
    decks = []
    for name, seed in ((section, None), (twin, PAIR_SEED)):
        text = sim.render("mismatch_pair.sp", device=device, section=name, library=library,
                          width=f"{width:g}", length=f"{length:g}", seed=seed,
                          vg=f"{sign * vdd:g}", vd=f"{sign * vdd:g}")
        stem = f"mismatch_pair_{device.removeprefix('sky130_fd_pr__')}_{name}"
        decks.append(sim.Deck(stem, text, tuple(section_files(library, name))))
    results = sim.run_all(decks, build=build)

    currents = {}
    for name, result in zip((section, twin), results):
        missing = [key for key in ("drain_a", "drain_b") if key not in result.values]
        if missing:
            raise KitError(f"{result.name}.sp printed no {' or '.join(missing)} (run folder {result.run_dir})")
        currents[name] = (result.values["drain_a"], result.values["drain_b"])

    # the draws must split the pair in the twin only
    size = f"{device} at W = {width:g} um, L = {length:g} um"
    plain = _relative_difference(*currents[section])
    if plain >= PLAIN_AGREEMENT:
        raise KitError(f"{size}: the two drain currents differ by {plain:.3g} relative in {section} of "
                       f"{library}, where local mismatch should be off: {currents[section]}")
    spread = _relative_difference(*currents[twin])
    if spread <= TWIN_SPREAD:
        raise KitError(f"{size}: the two drain currents differ by only {spread:.3g} relative in {twin} of "
                       f"{library}, so its mismatch switch does not reach the device: {currents[twin]}")
    return currents
