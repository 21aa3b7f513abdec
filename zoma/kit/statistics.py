from __future__ import annotations

import math
import re
from collections.abc import Iterable, Iterator
from dataclasses import dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING

from zoma.kit.errors import KitError
from zoma.kit.library import _existing, _follow, _spice_number, _stamp
from zoma.kit.switch import _Definition, _Parser, _closure_params, _section_value, _top_params

if TYPE_CHECKING:
    from zoma.kit import Kit


PROCESS_SWITCH = "mc_pr_switch"

TOX_DRAWS = ("sw_tox_lv_mc", "sw_tox_hv_mc")

_DRAWS = ("agauss", "gauss")

_STATISTIC_WORD = re.compile(r"\b(?:mc_pr_switch|a?gauss)\b", re.IGNORECASE)

_BLOCK_START = re.compile(r"(\w+)\s*\{")

_VARY_OPTION = re.compile(r"([A-Za-z_]\w*)=(\S*)")

_VARY_OPTIONS = ("dist", "std", "percent")


@dataclass(frozen=True)
class Statistic:
    name: str
    source: str
    nominal: float
    spread: float
    distribution: str
    relative: bool
    live: bool = field(init=False)
    path: Path
    line: int
    # the kit's draw: nominal + scale * call, the call read as written
    call: str = ""
    scale: float = 0.0
    centre: float = 0.0
    ratio: float = 0.0

    def __post_init__(self) -> None:
        object.__setattr__(self, "live", self.spread > 0)

    def value(self, normal: float) -> float:
        """the statistic at a standard normal draw, as the kit's expression or vary line gives it"""
        if not math.isfinite(normal):
            raise KitError(f"{self.name}: the draw {normal} is not a number")
        if self.source == "project":
            if self.distribution == "lnorm":
                return self.nominal * math.exp(self.spread / abs(self.nominal) * normal)
            return self.nominal + self.spread * normal
        if self.call == "agauss":
            return self.nominal + self.scale * (self.centre + self.ratio * normal)
        if self.call == "gauss":
            return self.nominal + self.scale * self.centre * (1 + self.ratio * normal)
        if self.call == "exp":
            return self.nominal + self.scale * math.exp(self.centre + self.ratio * normal)
        raise KitError(f"{self.name}: no draw of the kit is known for it")


def _evaluate(node: tuple, lookup) -> float:
    kind = node[0]
    if kind == "number":
        return _spice_number(node[1])
    if kind == "name":
        return lookup(node[1])
    if kind == "negate":
        return -_evaluate(node[1], lookup)
    if kind == "sum":
        return sum(_evaluate(child, lookup) * (1 if op == "+" else -1) for op, child in node[1])
    if kind == "product":
        value = 1.0
        for op, child in node[1]:
            factor = _evaluate(child, lookup)
            if op == "*":
                value *= factor
            elif factor == 0:
                raise KitError("division by zero")
            else:
                value /= factor
        return value
    if kind == "call":
        raise KitError(f"unknown function {node[1].upper()}")
    raise KitError("cannot evaluate logic, comparisons or powers")


def _words(node: tuple) -> Iterator[tuple[str, str]]:
    kind = node[0]
    if kind == "name":
        yield node
    elif kind == "call":
        yield kind, node[1]
        for argument in node[2]:
            yield from _words(argument)
    elif kind in ("sum", "product"):
        for _, child in node[1]:
            yield from _words(child)
    elif kind == "negate":
        yield from _words(node[1])
    elif kind == "other":
        for child in node[1]:
            yield from _words(child)


def _draws_in(node: tuple) -> bool:
    return any(word == ("name", PROCESS_SWITCH) or (word[0] == "call" and word[1] in _DRAWS)
               for word in _words(node))


def _lognormal_spread(sigma: float) -> float:
    return math.sqrt(math.expm1(sigma ** 2) * math.exp(sigma ** 2))


def _draw_spread(term: tuple, lookup) -> tuple[float, str, bool, tuple]:
    factors = term[1] if term[0] == "product" else [("*", term)]
    if ("*", ("name", PROCESS_SWITCH)) not in factors:
        raise KitError(f"the draw is not multiplied by {PROCESS_SWITCH.upper()}")
    drawn = [index for index, (_, factor) in enumerate(factors)
             if any(kind == "call" for kind, _ in _words(factor))]
    if len(drawn) != 1 or factors[drawn[0]][0] != "*" or factors[drawn[0]][1][0] != "call":
        raise KitError(f"{PROCESS_SWITCH.upper()} multiplies no single AGAUSS, GAUSS or EXP(AGAUSS) factor")
    scale = _evaluate(("product", [pair for index, pair in enumerate(factors) if index != drawn[0]]), lookup)

    # function and arguments
    _, function, arguments = factors[drawn[0]][1]
    logarithmic = function == "exp"
    if logarithmic:
        if len(arguments) != 1 or arguments[0][0] != "call" or arguments[0][1] != "agauss":
            raise KitError("EXP is read only around a single AGAUSS")
        _, function, arguments = arguments[0]
    if function not in _DRAWS:
        raise KitError(f"unknown function {function.upper()}")
    if len(arguments) != 3:
        raise KitError(f"{function.upper()} takes 3 arguments, found {len(arguments)}")
    centre, variation, sigma = (_evaluate(argument, lookup) for argument in arguments)
    if sigma == 0:
        raise KitError(f"{function.upper()} has sigma 0")

    # ngspice draws AGAUSS as centre + variation * N(0,1) / sigma and GAUSS as
    # centre * (1 + variation * N(0,1) / sigma), so a GAUSS with centre 0 never varies
    draw = ("exp" if logarithmic else function, scale, centre, variation / sigma)
    if logarithmic:
        return abs(scale) * math.exp(centre) * _lognormal_spread(variation / sigma), "lnorm", False, draw
    if function == "gauss":
        return abs(scale * centre * variation / sigma), "gauss", True, draw
    return abs(scale * variation / sigma), "gauss", False, draw


def _kit_statistic(definition: _Definition, section_value, switched_value) -> Statistic | None:
    where = f"{definition.where}: {definition.spelling}"
    tree = _Parser(definition.value, where).parse()
    if not _draws_in(tree):
        return None
    try:
        terms = tree[1] if tree[0] == "sum" else [("+", tree)]
        drawn = [(op, term) for op, term in terms if _draws_in(term)]
        if len(drawn) != 1:
            raise KitError(f"{len(drawn)} terms hold a draw or {PROCESS_SWITCH.upper()}, expected one")
        sign = -1.0 if drawn[0][0] == "-" else 1.0
        nominal = sum(_evaluate(term, section_value) * (1 if op == "+" else -1)
                      for op, term in terms if not _draws_in(term))
        spread, distribution, relative, (call, scale, centre, ratio) = _draw_spread(drawn[0][1], switched_value)
    except KitError as error:
        raise KitError(f"{where}: {error}") from None
    return Statistic(definition.spelling, "kit", nominal, spread, distribution, relative,
                     definition.path, definition.line, call, sign * scale, centre, ratio)


def _vary_lines(path: Path) -> Iterator[tuple[int, str]]:
    blocks: list[str] = []
    with path.open(encoding="utf-8", errors="replace") as stream:
        for number, raw in enumerate(stream, 1):
            text = raw.strip()
            if not text.startswith("*"):
                continue
            text = text.lstrip("*").strip()
            start = _BLOCK_START.fullmatch(text)
            if start:
                blocks.append(start.group(1).lower())
            elif text == "}":
                if blocks:
                    blocks.pop()
            elif blocks[-1:] == ["process"] and text.lower().split()[:1] == ["vary"]:
                yield number, text


def _project_statistic(path: Path, number: int, text: str, params: dict[str, list[_Definition]],
                       section: str, section_value) -> Statistic | None:
    words = text.split()
    if len(words) < 2:
        raise KitError(f"{path}:{number}: the vary line names no parameter")
    name = words[1]
    where = f"{path}:{number}: {name}"

    # options
    options = {}
    for word in words[2:]:
        match = _VARY_OPTION.fullmatch(word)
        if not match or match.group(1).lower() not in _VARY_OPTIONS:
            raise KitError(f"{where}: cannot read {word!r} in the vary line")
        options[match.group(1).lower()] = match.group(2)
    if name.lower() not in params:
        raise KitError(f"{where}: the vary line names a parameter that section {section} does not define")
    if not options.get("std"):
        raise KitError(f"{where}: the vary line gives no std value")
    if not options.get("dist"):
        raise KitError(f"{where}: the vary line gives no dist value")
    distribution = options["dist"].lower()
    if distribution not in ("gauss", "lnorm"):
        raise KitError(f"{where}: dist={options['dist']!r} is neither gauss nor lnorm")
    relative = {"yes": True, "no": False}.get(options.get("percent", "no").lower())
    if relative is None:
        raise KitError(f"{where}: percent={options['percent']!r} is neither yes nor no")
    if relative and distribution == "lnorm":
        raise KitError(f"{where}: percent=yes is read for dist=gauss only")
    tree = _Parser(options["std"], where).parse()
    try:
        std = _evaluate(tree, section_value)
    except KitError as error:
        raise KitError(f"{where}: std={options['std']}: {error}") from None

    # only the plain *_mc terms; the other vary names are drawn in the kit's parameter files
    nominal, _ = _section_value(params, name.lower(), section)
    if nominal is None or not name.lower().endswith("_mc"):
        return None
    if distribution == "lnorm":
        spread = abs(nominal) * _lognormal_spread(std)
    else:
        spread = abs(std * nominal / 100) if relative else abs(std)
    return Statistic(name, "project", nominal, spread, distribution, relative, path, number)


def _section_file(reached: set[tuple[Path, str | None]], pattern: str, library: Path,
                  section: str) -> tuple[Path, str | None]:
    found = sorted((pair for pair in reached if pair[0].match(pattern)), key=lambda pair: str(pair[0]))
    if len(found) != 1:
        listed = ", ".join(str(path) for path, _ in found) or "none"
        raise KitError(f"section {section} of {library} reads {len(found)} files named {pattern}, "
                       f"expected one: {listed}")
    return found[0]


def library_statistics(library: Path, section: str = "tt") -> tuple[Statistic, ...]:
    library = _existing(Path(library), "model library")
    reached: set[tuple[Path, str | None]] = set()
    _follow(library, section, [], reached)
    params = _closure_params(library, section)

    def section_value(name: str) -> float:
        value, spelling = _section_value(params, name, section)
        if value is None:
            state = "has no plain number value" if name in params else "is not defined"
            raise KitError(f"{spelling} {state} in section {section}")
        return value

    # spreads are what a die sees with the switch on, though the section sets it to 0
    def switched_value(name: str) -> float:
        return 1.0 if name == PROCESS_SWITCH else section_value(name)

    # kit draws
    statistics = []
    path, block = _section_file(reached, "parameters_fet_*.spice", library, section)
    for name, value, line in _top_params(path, _stamp(path), block):
        if _STATISTIC_WORD.search(value):
            found = _kit_statistic(_Definition(name, value, path, line), section_value, switched_value)
            if found:
                statistics.append(found)

    # project draws
    path, _ = _section_file(reached, "models_global.spice", library, section)
    for number, text in _vary_lines(path):
        found = _project_statistic(path, number, text, params, section, section_value)
        if found:
            statistics.append(found)
    return tuple(statistics)


def global_statistics(kit: Kit, section: str = "tt") -> tuple[Statistic, ...]:
    return library_statistics(kit.model_library, section)


def project_draws(statistics: Iterable[Statistic], device_names: Iterable[str]) -> list[Statistic]:
    wanted = {*TOX_DRAWS, *(f"sw_vth0_{device}_mc".lower() for device in device_names)}
    return [statistic for statistic in statistics
            if statistic.source == "project" and statistic.live and statistic.name.lower() in wanted]
