from __future__ import annotations

import os
import pickle
from collections.abc import Mapping
from pathlib import Path

import numpy as np

from zoma.errors import ZomaError

AXES = ("L", "VGS", "VDS", "VSB")
QUANTITIES = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "STH", "SFL")

# currents, conductances and noise grow exponentially below threshold, so they are read as
# logarithms; the capacitances are not, and the PMOS CGD of the shortest bin heads for zero
# linearly in L, where a logarithm bends the curve
LOGARITHMIC = ("ID", "GM", "GDS", "GMB", "STH", "SFL")
ARRAY_KEYS = AXES + ("W",) + QUANTITIES + ("LBINS",)
INFO_KEYS = ("INFO", "CORNER", "TEMP", "NFING")
KEYS = ARRAY_KEYS + INFO_KEYS
UNITS = {"L": "um", "VGS": "V", "VDS": "V", "VSB": "V"}

KELVIN = 273.15

# stencil flags, worst wins
GOOD, SIGNED, MISSING = 0, 1, 2

# points a pass, so a dense request does not build gigabytes of stencil
CHUNK = 20000


class TableError(ZomaError, ValueError):
    pass


def _frozen(array: np.ndarray) -> np.ndarray:
    array = np.array(array, order="C")
    array.setflags(write=False)
    return array


def _stencil(grid, values, first, last, points, logarithmic=False):
    """Indices and Lagrange weights, shape (points, n), on grid[first..last]; unused slots weigh 0."""
    size = np.minimum(points, last - first + 1)
    interval = np.clip(np.searchsorted(grid, values, side="right") - 1, first, np.maximum(first, last - 1))
    start = np.clip(interval - (points - 1) // 2, first, last + 1 - size)

    offsets = np.arange(points)[:, None]
    used = offsets < size
    index = start + np.minimum(offsets, size - 1)
    nodes = grid[index]
    at = values
    if logarithmic:
        nodes, at = np.log(nodes), np.log(at)

    weights = np.ones(index.shape)
    for j in range(points):
        for k in range(points):
            if k == j:
                continue
            pair = used[j] & used[k]
            span = np.where(pair, nodes[j] - nodes[k], 1.0)
            weights[j] *= np.where(pair, (at - nodes[k]) / span, 1.0)
    weights[~used] = 0.0
    return index, weights


class Table:
    def __init__(self, data: Mapping[str, object], source: str = "<arrays>"):
        self.source = str(source)

        # keys
        missing = [key for key in KEYS if key not in data]
        if missing:
            self._fail(f"missing key {', '.join(missing)}")
        unknown = sorted(set(data) - set(KEYS))
        if unknown:
            self._fail(f"unknown key {', '.join(unknown)}")

        # axes
        self._data = {name: self._axis(name, data[name]) for name in AXES}
        if self._data["L"][0] <= 0:
            self._fail("L must be positive")
        for name in ("VGS", "VDS"):
            if self._data[name][0] < 0:
                self._fail(f"{name} must hold magnitudes, found {self._data[name][0]:g}")
        shape = tuple(len(self._data[name]) for name in AXES)

        # quantities
        self._prepared = {}
        for name in QUANTITIES:
            array = np.asarray(data[name])
            if array.dtype != np.float64:
                self._fail(f"{name} has dtype {array.dtype}, not float64")
            if array.shape != shape:
                self._fail(f"{name} has shape {array.shape}, the axes give {shape}")
            infinite = np.isinf(array)
            if infinite.any():
                where = np.unravel_index(np.argmax(infinite), shape)
                self._fail(f"{name} is infinite at {self._point(where)}")
            self._data[name] = _frozen(array)

            # NaN and non-positive values stand in as 0 here; they only ever meet a zero weight
            # or a stencil that the flags send elsewhere
            positive = (array > 0) & (name in LOGARITHMIC)
            flags = np.where(np.isnan(array), MISSING, np.where(positive, GOOD, SIGNED)).astype(np.int8)
            finite = np.nan_to_num(array, nan=0.0)
            logs = np.log(np.where(finite > 0, finite, 1.0))
            self._prepared[name] = tuple(_frozen(x) for x in (flags, finite, logs))

        # model bins
        self._data["LBINS"], self._first, self._last = self._bins(data["LBINS"])

        # metadata
        self.width = float(self._number("W", data["W"], "fiu"))
        if not self.width > 0:
            self._fail(f"W must be positive, found {self.width:g}")
        self.temp = float(self._number("TEMP", data["TEMP"], "fiu"))
        self.nfing = int(self._number("NFING", data["NFING"], "iu"))
        if self.nfing < 1:
            self._fail(f"NFING must be at least 1, found {self.nfing}")
        self.info = self._text("INFO", data["INFO"])
        self.corner = self._text("CORNER", data["CORNER"])

    @classmethod
    def load(cls, path: str | os.PathLike) -> Table:
        path = Path(path)

        # zip signature
        try:
            with open(path, "rb") as stream:
                signature = stream.read(4)
        except FileNotFoundError as error:
            raise TableError(f"{path}: no such file") from error
        except OSError as error:
            raise TableError(f"{path}: cannot open ({error})") from error
        if signature != b"PK\x03\x04":
            raise TableError(f"{path}: not an .npz archive")

        # a damaged header makes numpy raise almost anything (TypeError, tokenize.TokenError,
        # MemoryError besides the zip and value errors), so every failure of the read counts as damage
        try:
            with np.load(path, allow_pickle=False) as archive:
                data = {key: archive[key] for key in archive.files}
        except Exception as error:
            raise TableError(f"{path}: unreadable archive ({error})") from error
        return cls(data, source=str(path))

    def __getitem__(self, key: str) -> np.ndarray:
        if key not in self._data:
            raise KeyError(f"{self.source}: no array {key!r}")
        return self._data[key]

    def __repr__(self) -> str:
        return f"Table({self.source!r}, {self.info!r}, {self.corner}, {self.temp:g} C)"

    def archive(self) -> dict[str, object]:
        """Every key of the .npz archive, as np.savez takes them."""
        return {
            **self._data,
            "W": self.width,
            "INFO": self.info,
            "CORNER": self.corner,
            "TEMP": self.temp,
            "NFING": self.nfing,
        }

    def __call__(self, quantity: str, L, VGS, VDS, VSB, linear: bool = False) -> float | np.ndarray:
        if quantity not in QUANTITIES:
            raise TableError(f"{self.source}: no quantity {quantity!r}, the table holds {', '.join(QUANTITIES)}")

        # range and bin checks
        request = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VGS, VDS, VSB)))
        shape = request[0].shape
        flat = [value.ravel() for value in request]
        for name, values in zip(AXES, flat):
            self._check_range(name, values)
        first, last = self._bin_points(flat[0])

        # chunks
        result = np.empty(flat[0].size)
        for begin in range(0, result.size, CHUNK):
            part = slice(begin, begin + CHUNK)
            result[part] = self._interpolate(
                quantity, [values[part] for values in flat], first[part], last[part], linear)

        if shape == ():
            return float(result[0])
        return result.reshape(shape)

    def _interpolate(self, quantity, point, first, last, linear):
        count = point[0].size
        zero = np.zeros(count, dtype=int)

        # one stencil per axis
        if linear:
            stencils = [_stencil(self._data["L"], point[0], first, last, 2)]
        else:
            stencils = [_stencil(self._data["L"], point[0], first, last, 4, logarithmic=True)]
        for axis, name in enumerate(AXES[1:], start=1):
            grid = self._data[name]
            points = 2 if linear or name == "VSB" else 4
            stencils.append(_stencil(grid, point[axis], zero, zero + len(grid) - 1, points))

        # tensor product, points first
        index, weights = stencils[0]
        for name, (axis_index, axis_weights) in zip(AXES[1:], stencils[1:]):
            index = (index[:, None, :] * len(self._data[name]) + axis_index[None, :, :]).reshape(-1, count)
            weights = (weights[:, None, :] * axis_weights[None, :, :]).reshape(-1, count)

        # a node whose weight is exactly zero is not part of the stencil, so a request on a grid
        # point or a VSB node never trips over a NaN beside it
        flags, finite, logs = self._prepared[quantity]
        worst = np.max(np.where(weights != 0, np.take(flags, index), GOOD), axis=0)
        if np.any(worst == MISSING):
            n = int(np.argmax(worst == MISSING))
            at = ", ".join(f"{name} = {float(p[n])!r} {UNITS[name]}" for name, p in zip(AXES, point))
            raise TableError(f"{self.source}: {quantity} is not written (NaN) in the stencil of {at}")

        if linear:
            return np.einsum("kn,kn->n", weights, np.take(finite, index))

        # logarithms over L, VGS and VSB at each VDS node where that part of the stencil is positive,
        # then over VDS where every node was read so; ID, GM and SFL are zero at VDS = 0, and a
        # stencil that falls back to raw values on every axis there misses SFL in weak inversion by 5%
        sizes = [axis_index.shape[0] for axis_index, _ in stencils]
        nodes = np.take(flags, index).reshape(*sizes, count)
        (_, length_weights), (_, gate_weights), (_, drain_weights), (_, body_weights) = stencils
        other = (length_weights[:, None, None, None, :] * gate_weights[None, :, None, None, :]
                 * body_weights[None, None, None, :, :])
        positive = np.all((nodes == GOOD) | (other == 0), axis=(0, 1, 3))
        at_node = np.where(
            positive,
            np.exp(np.sum(other * np.take(logs, index).reshape(nodes.shape), axis=(0, 1, 3))),
            np.sum(other * np.take(finite, index).reshape(nodes.shape), axis=(0, 1, 3)))

        every = np.all(positive | (drain_weights == 0), axis=0)
        logged = np.log(np.where(positive, at_node, 1.0))
        return np.where(every, np.exp(np.sum(drain_weights * logged, axis=0)),
                        np.sum(drain_weights * at_node, axis=0))

    def _check_range(self, name, values):
        grid = self._data[name]
        unit = UNITS[name]
        if np.isnan(values).any():
            self._fail(f"{name} is NaN")
        outside = (values < grid[0]) | (values > grid[-1])
        if outside.any():
            value = float(values[np.argmax(outside)])
            self._fail(f"{name} = {value!r} {unit} is outside the table, {grid[0]:g} to {grid[-1]:g} {unit}")

    def _bin_points(self, L):
        """First and last grid index of the bin that holds each L."""
        lower, upper = self._data["LBINS"].T
        grid = self._data["L"]
        index = np.searchsorted(lower, L, side="right") - 1

        stray = L >= upper[index]
        if stray.any():
            value = float(L[np.argmax(stray)])
            self._fail(f"L = {value!r} um lies in no model bin")

        first, last = self._first[index], self._last[index]
        beyond = (L < grid[first]) | (L > grid[last])
        if beyond.any():
            n = int(np.argmax(beyond))
            self._fail(
                f"L = {float(L[n])!r} um lies in bin [{lower[index[n]]:g}, {upper[index[n]]:g}) um "
                f"outside its grid points {grid[first[n]]:g} to {grid[last[n]]:g} um")
        return first, last

    def _bins(self, value):
        bins = np.asarray(value)
        grid = self._data["L"]
        if bins.dtype.kind != "f" or bins.ndim != 2 or bins.shape[1] != 2 or len(bins) == 0:
            self._fail(f"LBINS must be a float array of shape (n, 2), found {bins.dtype} {bins.shape}")
        if not np.all(np.isfinite(bins)):
            self._fail("LBINS holds a non-finite value")
        # edges and order
        lower, upper = bins.T
        if np.any(lower >= upper):
            self._fail("LBINS holds a bin whose lower edge is not below its upper edge")
        if np.any(lower[1:] < upper[:-1]):
            self._fail("LBINS overlap or are not sorted")

        # one bin a grid point
        inside = (grid[:, None] >= lower) & (grid[:, None] < upper)
        homeless = ~inside.any(axis=1)
        if homeless.any():
            self._fail(f"L = {grid[np.argmax(homeless)]:g} um lies in no bin of LBINS")
        empty = ~inside.any(axis=0)
        if empty.any():
            b = int(np.argmax(empty))
            self._fail(f"LBINS bin [{lower[b]:g}, {upper[b]:g}) um holds no L grid point")

        first = np.argmax(inside, axis=0)
        return _frozen(bins.astype(np.float64)), first, first + inside.sum(axis=0) - 1

    def _axis(self, name, value):
        array = np.asarray(value)
        if array.ndim != 1 or array.size == 0:
            self._fail(f"axis {name} must be 1-D and not empty, found shape {array.shape}")
        if array.dtype.kind not in "fiu":
            self._fail(f"axis {name} has dtype {array.dtype}, not a number")
        array = array.astype(np.float64)
        if not np.all(np.isfinite(array)):
            self._fail(f"axis {name} holds a non-finite value")
        if np.any(np.diff(array) <= 0):
            self._fail(f"axis {name} is not strictly increasing")
        return _frozen(array)

    def _number(self, name, value, kinds):
        array = np.asarray(value)
        if array.ndim != 0 or array.dtype.kind not in kinds:
            self._fail(f"{name} must be a single number, found {array.dtype} {array.shape}")
        if not np.isfinite(array):
            self._fail(f"{name} is not finite")
        return array.item()

    def _text(self, name, value):
        array = np.asarray(value)
        if array.ndim != 0 or array.dtype.kind != "U":
            self._fail(f"{name} must be a string, found {array.dtype} {array.shape}")
        return str(array)

    def _point(self, index):
        return ", ".join(f"{name} = {self._data[name][i]:g} {UNITS[name]}" for name, i in zip(AXES, index))

    def _fail(self, reason):
        raise TableError(f"{self.source}: {reason}")


def write_table(path: str | os.PathLike, arrays: Mapping[str, np.ndarray], info: Mapping[str, object]) -> Table:
    path = Path(path)
    stray = sorted(set(arrays) - set(ARRAY_KEYS)) + sorted(set(info) - set(INFO_KEYS))
    if stray:
        raise TableError(f"{path}: unknown key {', '.join(stray)}")
    table = Table({"NFING": 1, **arrays, **info}, source=str(path))

    # atomic write
    partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
    try:
        with open(partial, "wb") as stream:
            np.savez(stream, **table.archive())
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return table


def export_pygmid(table: Table, path: str | os.PathLike) -> Path:
    """The table as a pickle in the layout of pygmid's sweep, for pygmid.Lookup."""
    path = Path(path)
    if path.suffix != ".pkl":
        raise ValueError(f"{path}: pygmid.Lookup opens only .pkl and .mat files")

    # pygmid wants kelvin: gamma() divides STH/gm by 4 kB TEMP
    data = {
        "INFO": table.info,
        "CORNER": table.corner,
        "TEMP": table.temp + KELVIN,
        "NFING": table.nfing,
        "L": np.array(table["L"]),
        "W": table.width,
        "VGS": np.array(table["VGS"]),
        "VDS": np.array(table["VDS"]),
        "VSB": np.array(table["VSB"]),
    }

    # fortran order, as pygmid's sweep
    for name in QUANTITIES:
        data[name] = np.asfortranarray(table[name])

    with open(path, "wb") as stream:
        pickle.dump(data, stream)
    return path
