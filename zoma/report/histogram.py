from __future__ import annotations

import math
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zoma.errors import ZomaError


class HistogramError(ZomaError, ValueError):
    pass


_drawing = threading.Lock()


def _steps(first: float, last: float, step: float) -> tuple[float, ...]:
    count = int(round((last - first) / step))
    return tuple(round(first + index * step, 10) for index in range(count + 1))


@dataclass(frozen=True)
class Kind:
    name: str
    label: str                                   # axis label with its unit
    edges: tuple[float, ...]                     # fixed, so that two runs lie side by side
    marks: tuple[tuple[float, str], ...] = ()    # lines drawn on the figure: bands, a document's figure


# bins are closed on the left; a value on the last edge counts beyond the upper end
KINDS = {kind.name: kind for kind in (
    Kind("vt_meas", "constant-current VT - .meas VT (mV)", _steps(-1.0, 1.0, 0.2), ((-1.0, "bound"), (1.0, "bound"))),
    Kind("vt_offset", "intrinsic - peak-gm VT (mV)", _steps(-100.0, 250.0, 25.0), ((100.0, "about 100 mV, document"),)),
    Kind("fit_error", "fitted / measured sigma(VT) - 1 (%)", _steps(-40.0, 40.0, 5.0)),
    Kind("pair_ratio", "sigma(dVT)/sqrt(2) / sigma(VT)", _steps(0.7, 1.3, 0.05), ((0.85, "pooled band"),
                                                                                  (1.15, "pooled band"))),
    Kind("shift_ratio", "sigma(constant-current VT) / sigma(delvto)", _steps(0.7, 1.3, 0.05),
         ((0.85, "bound"), (1.15, "bound"))),
    Kind("gain_step", "recorded / measured - 1 (%)", _steps(-5.0, 5.0, 1.0), ((-2.0, "step bound"), (2.0, "step bound"),
                                                                               (-3.0, "slope bound"),
                                                                               (3.0, "slope bound"))),
    Kind("variance_ratio", "place in the family-wise band (-1 and 1 at its edges)", _steps(-2.0, 2.0, 0.5),
         ((-1.0, "band"), (1.0, "band"))),
    Kind("propagation", "propagated / Monte Carlo sigma(ID)/ID - 1 (%)", _steps(-50.0, 50.0, 10.0)),
    Kind("lut_gate", "log10 |table / direct - 1|", _steps(-8.0, 0.0, 0.5), ((math.log10(0.02), "2% gate"),)),
    Kind("lut_check", "|table / reference - 1| (%)", (0.0, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 30.0, 100.0, 300.0),
         ((10.0, "second-simulation bound"), (30.0, "hand bound"))),
    Kind("path_sigma", "OpenSTA POCV / Monte Carlo path sigma", _steps(0.5, 1.5, 0.1)),
    Kind("cell_sigma", "propagated / Monte Carlo sigma", _steps(0.5, 1.5, 0.1), ((0.811, "band at N 200"),
                                                                                   (1.209, "band at N 200"))),
    Kind("central", "design / central differences - 1 (%)", _steps(-10.0, 10.0, 2.0),
         ((-5.0, "bound"), (5.0, "bound"))),
    Kind("regression", "regression slope / design sensitivity", _steps(0.0, 2.0, 0.2), ((1.0, "1"),)),
    Kind("paths", "OpenSTA / ngspice path delay - 1 (%)", _steps(-12.0, 12.0, 2.0), ((-10.0, "gate"), (10.0, "gate"))),
    Kind("kit_median", "own / kit table - 1 (%)", _steps(-80.0, 80.0, 10.0), ((-25.0, "median bound"),
                                                                               (25.0, "median bound"))),
    Kind("signoff_arcs", "table / ngspice - 1 (%)", _steps(-6.0, 6.0, 1.0), ((-5.0, "5%"), (5.0, "5%"))),
    Kind("kit_constraints", "own - kit constraint (ps)", _steps(-400.0, 400.0, 50.0)),
)}


@dataclass(frozen=True)
class Counts:
    below: int
    bins: tuple[int, ...]
    above: int

    @property
    def total(self) -> int:
        return self.below + sum(self.bins) + self.above


def count(values, edges) -> Counts:
    values = np.asarray(values, dtype=float)
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, values, side="right") - 1
    bins = tuple(int(np.sum(index == k)) for k in range(len(edges) - 1))
    return Counts(int(np.sum(values < edges[0])), bins, int(np.sum(values >= edges[-1])))


@dataclass(frozen=True)
class Histogram:
    kind: Kind
    series: dict[str, np.ndarray]     # side by side, by label

    def counts(self) -> dict[str, Counts]:
        return {label: count(values, self.kind.edges) for label, values in self.series.items()}


def histogram(name: str, series: dict[str, object], what: str) -> Histogram:
    """A comparison's values by series; an empty comparison or a NaN fails with its name."""
    if name not in KINDS:
        raise HistogramError(f"{what}: no histogram kind {name!r}")
    if not series:
        raise HistogramError(f"{what}: the comparison has no data")
    found = {}
    for label, values in series.items():
        values = np.asarray(values, dtype=float).ravel()
        if values.size == 0:
            raise HistogramError(f"{what}: the comparison has no data ({label})")
        if not np.all(np.isfinite(values)):
            raise HistogramError(f"{what}: the comparison holds a NaN or an infinite value ({label})")
        found[label] = values
    return Histogram(KINDS[name], found)


def _edge(value: float) -> str:
    return f"{value:g}"


def table(found: Histogram) -> list[str]:
    """The bin table: each bin's edges and counts, and the counts beyond each end."""
    counts = found.counts()
    labels = list(found.series)
    edges = found.kind.edges
    width = max(12, max(len(label) for label in labels) + 2)
    lines = [f"{'bin':>22s}" + "".join(f"{label:>{width}s}" for label in labels)]
    lines.append(f"{'below ' + _edge(edges[0]):>22s}" + "".join(f"{counts[label].below:>{width}d}" for label in labels))
    for k in range(len(edges) - 1):
        lines.append(f"{_edge(edges[k]) + ' to ' + _edge(edges[k + 1]):>22s}"
                     + "".join(f"{counts[label].bins[k]:>{width}d}" for label in labels))
    lines.append(f"{_edge(edges[-1]) + ' and above':>22s}"
                 + "".join(f"{counts[label].above:>{width}d}" for label in labels))
    return lines


def draw(found: Histogram, path: Path, title: str) -> dict[str, list[int]]:
    """The figure, its bars from the same counts as the bin table; returns the drawn heights by series."""
    # a figure of its own, not pyplot's shared state, since the steps of a run draw from several threads
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    edges = np.asarray(found.kind.edges, dtype=float)
    widths = np.diff(edges)
    labels = list(found.series)
    figure = Figure(figsize=(7, 4))
    FigureCanvasAgg(figure)
    axis = figure.subplots()
    drawn = {}
    share = 1.0 / len(labels)
    for index, (label, counts) in enumerate(found.counts().items()):
        bars = axis.bar(edges[:-1] + widths * share * index, counts.bins, width=widths * share, align="edge",
                        label=f"{label} ({counts.below} below, {counts.above} above)")
        drawn[label] = [int(round(bar.get_height())) for bar in bars]
    for value, name in found.kind.marks:
        axis.axvline(value, color="black", linestyle="--", linewidth=0.8)
    if found.kind.marks:
        axis.plot([], [], color="black", linestyle="--", linewidth=0.8,
                  label=", ".join(sorted({name for _, name in found.kind.marks})))
    axis.set_xlabel(found.kind.label)
    axis.set_ylabel("count")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with _drawing:
        figure.savefig(path, dpi=80)
    return drawn


def section(name: str, series: dict[str, object], what: str, path: Path, title: str) -> list[str]:
    """Draws the figure and gives the report's lines: what it compares, its path and its bin table."""
    found = histogram(name, series, what)
    draw(found, path, title)
    return [f"Histogram of {what} ({found.kind.label}): report/{Path(path).name} in the build folder",
            *table(found), ""]
