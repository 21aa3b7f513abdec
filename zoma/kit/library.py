from __future__ import annotations

import os
import re
from collections.abc import Iterator
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import TYPE_CHECKING

from zoma.kit.errors import KitError
from zoma.kit.header import _unquote

if TYPE_CHECKING:
    from zoma.kit import Kit


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


_SPICE_SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                 "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")


def _spice_number(text: str) -> float:
    match = _SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match or match.group(2) not in _SPICE_SCALES:
        raise KitError(f"cannot read SPICE number {text!r}")
    return float(match.group(1)) * _SPICE_SCALES[match.group(2)]


def _stamp(path: Path) -> tuple[int, int]:
    status = path.stat()
    return status.st_mtime_ns, status.st_size


_DIRECTIVE = re.compile(r"\s*\.(include|inc|lib|endl)\b\s*(.*)", re.IGNORECASE)


def _directives(path: Path, section: str | None) -> Iterator[tuple[str, list[str], int]]:
    block = None
    found = section is None
    with path.open(encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            match = _DIRECTIVE.match(line)
            if not match:
                continue
            keyword = match.group(1).lower()
            words = [_unquote(word) for word in re.findall(r'"[^"]*"|\S+', match.group(2))]

            # a one-word .lib opens a section, a two-word .lib calls one
            if keyword == "lib" and len(words) == 1:
                if block is not None:
                    raise KitError(f"{path}:{number}: .lib {words[0]} inside .lib {block}")
                block = words[0]
                found = found or block == section
            elif keyword == "endl":
                block = None
            elif block == section:
                yield keyword, words, number

    if not found:
        raise KitError(f"section {section} not found in {path}")


def _follow(path: Path, section: str | None, files: list[Path], visited: set) -> None:
    if (path, section) in visited:
        return
    visited.add((path, section))
    if path not in files:
        files.append(path)

    # includes and library calls
    for keyword, words, number in _directives(path, section):
        expected = 2 if keyword == "lib" else 1
        if len(words) != expected:
            raise KitError(f"{path}:{number}: cannot read .{keyword} {' '.join(words)}")
        included = Path(os.path.normpath(path.parent / words[0]))
        if not included.is_file():
            raise KitError(f"{included} not found, included from {path}:{number}")
        _follow(included, words[1] if keyword == "lib" else None, files, visited)


def section_files(library: Path, section: str) -> list[Path]:
    library = _existing(Path(library), "model library")
    files: list[Path] = []
    _follow(library, section, files, set())
    return [files[0], *sorted(files[1:])]


@dataclass(frozen=True)
class Bin:
    model: str
    l_min: float
    l_max: float
    w_min: float
    w_max: float

    def holds_width(self, w_um: float) -> bool:
        return self.w_min <= _on_grid(w_um) < self.w_max

    def holds_length(self, l_um: float) -> bool:
        return self.l_min <= _on_grid(l_um) < self.l_max


LIMITS = ("lmin", "lmax", "wmin", "wmax")

# edges and queried sizes both snap to a 1e-6 um grid before they are compared, so that
# lmax = 7.999999999999999E-7 reads as 0.8 um and L = 0.8 falls in the bin above it
GRID_DIGITS = 6


def _on_grid(size_um: float) -> float:
    return round(size_um, GRID_DIGITS)


@dataclass(frozen=True)
class _Card:
    name: str
    line: int
    limits: tuple[tuple[str, str], ...]


_INLINE_COMMENT = re.compile(r";.*|(?:^|(?<=\s))\$.*")

_LIMIT = re.compile(r"(?<![\w.])(lmin|lmax|wmin|wmax)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}'=]+)", re.IGNORECASE)


def _logical_lines(path: Path) -> Iterator[tuple[int, str]]:
    start, text = 0, None
    with path.open(encoding="utf-8", errors="replace") as stream:
        for number, raw in enumerate(stream, 1):
            line = _INLINE_COMMENT.sub("", raw).strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if text is not None:
                    text += " " + line[1:].strip()
                continue
            if text is not None:
                yield start, text
            start, text = number, line
    if text is not None:
        yield start, text


@lru_cache(maxsize=256)
def _subckt_cards(path: Path, stamp: tuple[int, int], section: str | None) -> dict[str, tuple[_Card, ...]]:
    cards: dict[str, list[_Card]] = {}
    block = None
    stack: list[str] = []
    for number, text in _logical_lines(path):
        words = text.split()
        keyword = words[0].lower()

        # library sections
        if keyword == ".lib" and len(words) == 2:
            block = _unquote(words[1])
        elif keyword == ".endl":
            block = None
        elif block != section:
            continue

        # subcircuit nesting
        elif keyword == ".subckt" and len(words) >= 2:
            stack.append(words[1].lower())
            cards.setdefault(stack[-1], [])
        elif keyword == ".ends":
            if stack:
                stack.pop()

        # transistor cards
        elif keyword == ".model" and stack and len(words) >= 3 and words[2].lower() in ("nmos", "pmos"):
            limits = tuple((name.lower(), value) for name, value in _LIMIT.findall(text))
            cards[stack[-1]].append(_Card(words[1], number, limits))
    return {name: tuple(found) for name, found in cards.items()}


def _card_bin(card: _Card, path: Path, where: str) -> Bin:
    limits = dict(card.limits)
    missing = [name for name in LIMITS if name not in limits]
    if missing:
        raise KitError(f"{where}: model card {card.name} at {path}:{card.line} lacks {', '.join(missing)}")

    sizes = {}
    for name in LIMITS:
        try:
            sizes[name] = _on_grid(_spice_number(limits[name]) * 1e6)
        except KitError:
            raise KitError(f"{where}: model card {card.name} at {path}:{card.line} "
                           f"has {name} = {limits[name]!r}, which does not parse as a number") from None

    for low, high in (("lmin", "lmax"), ("wmin", "wmax")):
        if sizes[low] >= sizes[high]:
            raise KitError(f"{where}: model card {card.name} at {path}:{card.line} has "
                           f"{low} {sizes[low]:g} um >= {high} {sizes[high]:g} um")
    return Bin(card.name, sizes["lmin"], sizes["lmax"], sizes["wmin"], sizes["wmax"])


def library_bins(library: Path, device: str, section: str = "tt") -> tuple[Bin, ...]:
    library = _existing(Path(library), "model library")
    where = f"{device} in section {section} of {library}"

    # files and the sections read from them
    files: list[Path] = []
    reached: set[tuple[Path, str | None]] = set()
    _follow(library, section, files, reached)

    found = []
    for path, block in sorted(reached, key=lambda pair: (str(pair[0]), pair[1] or "")):
        cards = _subckt_cards(path, _stamp(path), block)
        if device.lower() in cards:
            found.append((path, cards[device.lower()]))
    if not found:
        raise KitError(f"device {device} is not defined in section {section} of {library}")
    if len(found) > 1:
        raise KitError(f"{where}: subckt defined in {' and '.join(str(path) for path, _ in found)}")

    path, cards = found[0]
    if not cards:
        raise KitError(f"{where}: subckt at {path} holds no nmos or pmos model card")
    return tuple(sorted((_card_bin(card, path, where) for card in cards),
                        key=lambda model_bin: (model_bin.l_min, model_bin.w_min)))


def read_bins(kit: Kit, device: str, section: str = "tt") -> tuple[Bin, ...]:
    return library_bins(kit.model_library, device, section)


# w_um is the width of one finger, since under ngbehavior=hsa ngspice bins an instance on w/nf
def is_legal(bins: tuple[Bin, ...], w_um: float, l_um: float) -> bool:
    return any(model_bin.holds_width(w_um) and model_bin.holds_length(l_um) for model_bin in bins)


def _width_bins(bins: tuple[Bin, ...], w_um: float) -> list[Bin]:
    return sorted((model_bin for model_bin in bins if model_bin.holds_width(w_um)),
                  key=lambda model_bin: model_bin.l_min)


def check_size(device: str, bins: tuple[Bin, ...], w_um: float, l_um: float) -> None:
    if is_legal(bins, w_um, l_um):
        return
    size = f"{device} at W = {w_um:g} um, L = {l_um:g} um"

    # no bin at this width
    held = _width_bins(bins, w_um)
    if not held:
        low = min((model_bin.w_min for model_bin in bins), default=0.0)
        high = max((model_bin.w_max for model_bin in bins), default=0.0)
        raise KitError(f"{size} is outside every model bin: no bin holds that W, "
                       f"the bins span {low:g} <= W < {high:g} um")

    # contiguous L ranges at this width
    ranges: list[list[float]] = []
    for model_bin in held:
        if ranges and model_bin.l_min <= ranges[-1][1]:
            ranges[-1][1] = max(ranges[-1][1], model_bin.l_max)
        else:
            ranges.append([model_bin.l_min, model_bin.l_max])

    low, high = min(ranges, key=lambda span: max(span[0] - l_um, l_um - span[1]))
    raise KitError(f"{size} is outside every model bin; the nearest legal L at that W "
                   f"is {low:g} <= L < {high:g} um")


def length_edges(bins: tuple[Bin, ...], w_um: float) -> list[float]:
    held = _width_bins(bins, w_um)
    if not held:
        raise KitError(f"no model bin holds W = {w_um:g} um")

    edges = [held[0].l_min, held[0].l_max]
    for before, after in zip(held, held[1:]):
        if after.l_min != before.l_max:
            problem = "gap" if after.l_min > before.l_max else "overlap"
            raise KitError(f"model bins at W = {w_um:g} um leave a {problem} in L: {before.model} "
                           f"ends at {before.l_max:g} um, {after.model} starts at {after.l_min:g} um")
        edges.append(after.l_max)
    return edges
