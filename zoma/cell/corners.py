from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from zoma.errors import ZomaError

LIMITS = Path("signoff/zoma.limits.toml")
KEYS = ("name", "process", "vdd", "temp")

# the header's operating conditions must name the row's supply and temperature
AGREEMENT = 1e-6


class CornerError(ZomaError, ValueError):
    pass


@dataclass(frozen=True)
class CornerRow:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path: Path = LIMITS) -> dict[str, CornerRow]:
    """The [[corner]] rows of the locked limits, by name."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path} not found")
    try:
        rows = tomllib.loads(path.read_text()).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    if not isinstance(rows, list) or not rows:
        raise CornerError(f"{path}: no [[corner]] rows")
    found = {}
    for number, row in enumerate(rows, 1):
        missing = [key for key in KEYS if key not in row]
        if missing:
            raise CornerError(f"{path}: corner row {number} has no {', '.join(missing)}")
        name, process = row["name"], row["process"]
        if not (isinstance(name, str) and isinstance(process, str) and name and process):
            raise CornerError(f"{path}: corner row {number} needs a name and a process as text")
        values = []
        for key in ("vdd", "temp"):
            value = row[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"{path}: corner {name} {key} {value!r} is not a number")
            values.append(float(value))
        if values[0] <= 0:
            raise CornerError(f"{path}: corner {name} vdd {values[0]:g} is not positive")
        if name in found:
            raise CornerError(f"{path}: corner {name} is listed twice")
        found[name] = CornerRow(name, process, values[0], values[1])
    return found


def corner_row(name: str, path: Path = LIMITS) -> CornerRow:
    rows = read_corners(path)
    if name not in rows:
        raise CornerError(f"{path} has no corner {name}; it names {', '.join(rows)}")
    return rows[name]


def check_header(row: CornerRow, voltage: float, temperature: float, where: str) -> None:
    """The shipped header's operating conditions against the corner row."""
    for what, own, theirs in (("supply", row.vdd, voltage), ("temperature", row.temp, temperature)):
        if abs(own - theirs) > AGREEMENT * max(1.0, abs(own)):
            raise CornerError(f"{where}: {what} {theirs:g} against {own:g} in the corner row {row.name}")
