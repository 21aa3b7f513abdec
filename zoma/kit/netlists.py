from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import TYPE_CHECKING

from zoma.kit.errors import KitError
from zoma.kit.header import _number
from zoma.kit.library import _existing, _spice_number, _stamp

if TYPE_CHECKING:
    from zoma.kit import Kit


@lru_cache(maxsize=8)
def _subckt_offsets(netlist: Path, stamp: tuple[int, int]) -> dict[str, tuple[int, int]]:
    offsets = {}
    cell = None
    start = position = 0
    with netlist.open("rb") as stream:
        for number, raw in enumerate(stream, 1):
            words = raw.split()
            keyword = words[0].lower() if words else b""
            if keyword == b".subckt":
                if cell is not None or len(words) < 2:
                    raise KitError(f"{netlist}:{number}: unreadable .subckt line")
                cell, start = words[1].decode(), position
            elif keyword == b".ends":
                if cell is None:
                    raise KitError(f"{netlist}:{number}: .ends without .subckt")
                if cell in offsets:
                    raise KitError(f"{netlist}: subckt {cell} defined twice")
                offsets[cell] = (start, position + len(raw))
                cell = None
            position += len(raw)

    if cell is not None:
        raise KitError(f"{netlist}: subckt {cell} has no .ends")
    return offsets


def _subckt_block(netlist: Path, cell: str) -> str:
    netlist = _existing(Path(netlist), "netlist")
    offsets = _subckt_offsets(netlist, _stamp(netlist))
    if cell not in offsets:
        raise KitError(f"cell {cell} not found in {netlist}")
    start, end = offsets[cell]
    with netlist.open("rb") as stream:
        stream.seek(start)
        return stream.read(end - start).decode("utf-8")


def _statements(block: str) -> list[str]:
    statements = []
    for line in block.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise KitError(f"continuation line without a statement: {line}")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def copy_cell_netlist(kit: Kit, cell: str, dest: Path) -> Path:
    block = _subckt_block(kit.cell_spice, cell)
    origin = kit.cell_spice.relative_to(kit.root.parent).as_posix()

    dest = Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    target = dest / f"{cell}.spice"
    target.write_text(f"* {cell} copied from $PDK_ROOT/{origin} by zoma\n{block.rstrip()}\n", encoding="utf-8")
    return target


def cell_ports(kit: Kit, cell: str) -> list[str]:
    return _statements(_subckt_block(kit.cell_spice, cell))[0].split()[2:]


@lru_cache(maxsize=4)
def _macro_sizes(lef: Path, stamp: tuple[int, int]) -> dict[str, tuple[float, float] | None]:
    sizes: dict[str, tuple[float, float] | None] = {}
    macro = None
    with lef.open(encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) == 2:
                macro = words[1]
                sizes[macro] = None
            elif words[0] == "SIZE" and macro is not None:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise KitError(f"{lef}:{number}: unreadable SIZE line")
                sizes[macro] = (_number(words[1], "SIZE width", lef, number),
                                _number(words[3], "SIZE height", lef, number))
            elif words[0] == "END" and words[1:] == [macro]:
                macro = None
    return sizes


def cell_area(kit: Kit, cell: str) -> float:
    lef = kit.cell_lef
    sizes = _macro_sizes(lef, _stamp(lef))
    if cell not in sizes:
        raise KitError(f"macro {cell} not found in {lef}")
    if sizes[cell] is None:
        raise KitError(f"macro {cell} in {lef} has no SIZE")
    width, height = sizes[cell]
    return width * height


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float


def read_transistors(netlist: Path, cell: str) -> list[Transistor]:
    netlist = Path(netlist)
    transistors = []
    for statement in _statements(_subckt_block(netlist, cell))[1:-1]:
        words = statement.split()
        if words[0][0].upper() not in "XM":
            raise KitError(f"{netlist}: cannot read line in {cell}: {statement}")
        nodes = [word for word in words if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)

        # skip resistors, diodes and instances
        if "fet" not in nodes[-1].lower():
            continue
        if len(nodes) != 6 or not {"w", "l"} <= parameters.keys():
            raise KitError(f"{netlist}: cannot read transistor in {cell}: {statement}")

        # The models set .option scale=1.0u, so w=420000u (0.42 in SI) draws 0.42 um.
        try:
            width, length = _spice_number(parameters["w"]), _spice_number(parameters["l"])
        except KitError as error:
            raise KitError(f"{netlist}: {error} in {cell}: {statement}") from None
        transistors.append(Transistor(*nodes, w_um=width, l_um=length))
    return transistors
