from __future__ import annotations

import csv
import json
import math
from pathlib import Path

import numpy as np

from zoma.errors import ZomaError
from zoma.report import histogram

FOLDER = Path("build/signoff/zoma")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")


class SignoffDataError(ZomaError, ValueError):
    pass


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SignoffDataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SignoffDataError(f"{where}: {text!r} is not finite")
    return value


# signoff's reference file holds delay and slew rows, judged by the median ratio, and constraint rows, whose kit
# values may be zero or negative, so they are drawn as differences
DELAY_TYPES = ("rising_edge", "falling_edge", "combinational", "clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width")


def _reference_rows(path: Path) -> list[tuple[int, dict]]:
    path = Path(path)
    if not path.is_file():
        raise SignoffDataError(f"{path} not found; run signoff run signoff/zoma.toml first")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
        columns = rows[0].keys() if rows else []
    missing = [name for name in REFERENCE_COLUMNS if name not in columns]
    if missing:
        raise SignoffDataError(f"{path}: no column {', '.join(missing)}")
    for number, row in enumerate(rows, 2):
        if row["timing_type"] not in DELAY_TYPES + CONSTRAINT_TYPES:
            raise SignoffDataError(f"{path} line {number}: timing_type {row['timing_type']!r} is neither a delay "
                                   "nor a constraint")
    return list(enumerate(rows, 2))


def reference_errors(path: Path) -> list[float]:
    """Own delay or slew table over the kit's less 1, in %, at every point signoff compared."""
    found = []
    for number, row in _reference_rows(path):
        if row["timing_type"] not in DELAY_TYPES:
            continue
        own = _number(row["own_ps"], f"{path} line {number}")
        kit = _number(row["kit_ps"], f"{path} line {number}")
        if not kit > 0:
            raise SignoffDataError(f"{path} line {number}: kit_ps {kit} is not positive")
        found.append(100 * (own / kit - 1))
    if not found:
        raise SignoffDataError(f"{path}: no delay or slew row")
    return found


def reference_constraints(path: Path) -> list[float]:
    """Own constraint less the kit's, ps, at every point signoff compared; empty where no file holds one."""
    return [_number(row["own_ps"], f"{path} line {number}") - _number(row["kit_ps"], f"{path} line {number}")
            for number, row in _reference_rows(path) if row["timing_type"] in CONSTRAINT_TYPES]


def report(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SignoffDataError(f"{path} not found; run signoff run signoff/zoma.toml first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SignoffDataError(f"{path}: {error}") from None


def arc_errors(found: dict, where: str, corner: str) -> list[float]:
    """Table over ngspice less 1, in %, of every arcs item of the corner that holds table_ps and ngspice_ps."""
    try:
        items = found["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise SignoffDataError(f"{where}: no arcs items") from None
    errors = []
    for item in items:
        if "table_ps" not in item and "ngspice_ps" not in item:
            continue
        if f"/{corner}/" not in item.get("name", ""):
            continue
        name = item.get("name", "?")
        table = _number(item.get("table_ps"), f"{where}: {name} table_ps")
        runs = item.get("ngspice_ps")
        if not isinstance(runs, list) or not runs:
            raise SignoffDataError(f"{where}: {name} has no ngspice_ps")
        ngspice = float(np.mean([_number(value, f"{where}: {name} ngspice_ps") for value in runs]))
        if not ngspice > 0:
            raise SignoffDataError(f"{where}: {name} ngspice_ps {ngspice} is not positive")
        errors.append(100 * (table / ngspice - 1))
    if not errors:
        raise SignoffDataError(f"{where}: no arcs item at {corner} holds table_ps and ngspice_ps")
    return errors


def section(corner: str, prefix: Path, command: str, commit: str, folder: Path = FOLDER) -> str:
    reference = reference_errors(folder / "models" / f"reference.{corner}.csv")
    constraints = reference_constraints(folder / "models" / f"reference.{corner}.csv")
    found = report(folder / "report.json")
    arcs = arc_errors(found, str(folder / "report.json"), corner)
    figures = found.get("figures") or {}
    median = [f"{name} {value:.2f}" for name, value in figures.items() if name.startswith(f"kit_median_error_{corner}")]
    title = f"signoff's comparisons at {corner}"
    lines = [title, "-" * len(title), "",
             f"Drawn by '{command}' at commit {commit} from signoff's own data in {folder}: the kit-table comparison "
             f"(models/reference.{corner}.csv) and the direct runs of delay and slew (table_ps and ngspice_ps of the "
             f"arcs items of report.json). These comparisons and their verdicts are signoff's; the project draws "
             f"them and makes them again nowhere. signoff's figures: {', '.join(median) or 'none named'}, over "
             f"{len(reference)} points; its arcs check: {found['checks']['arcs'].get('status', '?')}, {len(arcs)} "
             f"items with a table and an ngspice value.", ""]
    lines += histogram.section("kit_median", {"own / kit": reference}, "the written tables against the kit's "
                               f"tables at {corner} (signoff's reference check)", Path(f"{prefix}_reference.png"),
                               f"{command} at {commit}")
    lines += histogram.section("signoff_arcs", {"table / ngspice": arcs}, "the written tables against signoff's "
                               "direct ngspice runs (signoff's arcs check)", Path(f"{prefix}_arcs.png"),
                               f"{command} at {commit}")
    if constraints:
        lines += histogram.section("kit_constraints", {"own - kit": constraints}, "the written constraint tables "
                                   f"against the kit's at {corner}, {len(constraints)} points (signoff's reference "
                                   "check, which gives their median and judges none)",
                                   Path(f"{prefix}_constraints.png"), f"{command} at {commit}")
    else:
        lines += [f"No written file at {corner} holds a constraint table, so signoff compared none.", ""]
    return "\n".join(lines)
