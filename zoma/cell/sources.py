from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from zoma.device import mcrun, mismatch, vt, vtable
from zoma.errors import ZomaError

SOURCES = ("winning_fit", "other_fit", "measured")
EXTRACTORS = vtable.EXTRACTORS
SOURCE_NAMES = {"winning_fit": "winning fit", "other_fit": "other fit", "measured": "measured sizes"}

# the cell sigma reads the fits and sigmas of one extractor at zero body bias
EXTRACTOR = "peak_gm"
VSB = "0"

FIT_TABLE = Path("reports/mismatch.csv")
GEOMETRY_TABLE = Path("reports/mismatch_geometries.csv")
VT_TABLE = Path("reports/vt_table.csv")
GAIN_TABLE = Path("reports/vt_gain.csv")
GAIN_HEADER = ["device", "W_um", "L_um", "VSB_V", "extractor", "VT_plus_V", "VT_minus_V", "gain"]


class SourceError(ZomaError, ValueError):
    pass


@dataclass(frozen=True)
class DeviceFits:
    """The two fits of one device at zero body bias, the winner the one of lower AIC."""
    device: str
    winner: mismatch.Fit
    other: mismatch.Fit
    shrink: tuple[float, float]

    def sigma(self, fit: mismatch.Fit, width: float, length: float) -> float:
        length_shrink, width_shrink = self.shrink
        return fit.sigma(width, length, length - length_shrink, width - width_shrink)


@dataclass(frozen=True)
class TransistorSigma:
    name: str
    model: str
    width: float
    length: float
    sigmas: dict[str, float]       # V of extracted VT, by source
    fitted: bool                   # False where every source is the measured sigma
    gain: float                    # dVT/d(delvto) of the extractor at this size

    def step(self, source: str) -> float:
        """sigma of delvto, V: the source's sigma(VT) over the extraction gain"""
        return self.sigmas[source] / self.gain


# committed tables

def _rows(path: Path, header: list[str], keys: int, extractor: str) -> list[tuple[str, dict[str, str]]]:
    """rows of one extractor, each with a place for error messages"""
    found = []
    for key, line in mcrun.read_rows(path, header, keys, "committed", SourceError).items():
        row = dict(zip(header, line.split(",")))
        if row["extractor"] == extractor:
            found.append((f"{path}: row {','.join(key)}", row))
    return found


def _float(where: str, name: str, text: str, positive: bool = False) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SourceError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise SourceError(f"{where}: {name} {text!r} is out of range")
    return value


def _fit(where: str, row: dict[str, str]) -> mismatch.Fit:
    if row["fit"] == "pelgrom":
        names = ["AVT"]
    elif row["fit"] == "three-term":
        names = row["subset"].split("+")
        if row["subset"] not in mismatch.SUBSETS:
            raise SourceError(f"{where}: subset {row['subset']!r} is not a three-term subset")
    else:
        raise SourceError(f"{where}: fit {row['fit']!r} is neither pelgrom nor three-term")
    columns = {"AVT": "AVT_V_um", "C1": "C1_V2_um2", "C2": "C2_V2_um3", "C3": "C3_V2_um"}
    coefficients = []
    for name in names:
        value = _float(where, name, row[columns[name]])
        if value < 0 or (name == "AVT" and value == 0):
            raise SourceError(f"{where}: {name} {row[columns[name]]} is out of range")
        coefficients.append(mismatch.Coefficient(name, value, mismatch.UNITS[name]))
    log_likelihood = _float(where, "lnL", row["lnL"])
    aic = _float(where, "AIC", row["AIC"])
    k = _float(where, "k", row["k"], positive=True)
    if not k.is_integer():
        raise SourceError(f"{where}: k {row['k']!r} is not a whole number")
    return mismatch.Fit(row["fit"], row["subset"], tuple(coefficients), int(k), log_likelihood, aic,
                        winner=row["winner"] == "yes")


def read_fits(path: Path = FIT_TABLE, extractor: str = EXTRACTOR) -> dict[str, tuple[mismatch.Fit, mismatch.Fit]]:
    """Pelgrom and the winning three-term subset of each device, one extractor at zero body bias."""
    found: dict[str, dict[str, mismatch.Fit]] = {}
    for where, row in _rows(path, mcrun.FIT_HEADER, 5, extractor):
        if row["VSB_V"] != VSB or row["fit"] == "measured":
            continue
        if row["fit"] == "pelgrom" or row["winner"] == "yes":
            kind = row["fit"]
            fits = found.setdefault(row["device"], {})
            if kind in fits:
                raise SourceError(f"{where}: a second {kind} fit of {row['device']}")
            fits[kind] = _fit(where, row)
    pairs = {}
    for device, fits in found.items():
        if set(fits) != {"pelgrom", "three-term"}:
            raise SourceError(f"{path}: {device} has {' and '.join(sorted(fits))} but not both fits")
        pairs[device] = (fits["pelgrom"], fits["three-term"])
    return pairs


def read_shrinks(path: Path = VT_TABLE) -> dict[str, tuple[float, float]]:
    """dL and dW of each device from the Le/We of its intrinsic rows, as the VT table's extraction made them."""
    sizes: dict[str, tuple[list, list, list]] = {}
    for where, row in _rows(path, vtable.HEADER, 6, "intrinsic"):
        if not row["LeWe"]:
            continue
        widths, lengths, ratios = sizes.setdefault(row["device"], ([], [], []))
        widths.append(_float(where, "W", row["W_um"], positive=True))
        lengths.append(_float(where, "L", row["L_um"], positive=True))
        ratios.append(_float(where, "Le/We", row["LeWe"], positive=True))
    return {device: vt.split_lengths(*values) for device, values in sizes.items()}


def _by_size(path: Path, header: list[str], extractor: str, column: str,
             name: str) -> dict[tuple[str, float, float], float]:
    """one positive value by device, W and L, of one extractor at zero body bias"""
    found = {}
    for where, row in _rows(path, header, 5, extractor):
        if row["VSB_V"] != VSB:
            continue
        key = (row["device"], _float(where, "W", row["W_um"], positive=True),
               _float(where, "L", row["L_um"], positive=True))
        if key in found:
            raise SourceError(f"{where}: the size is listed twice")
        found[key] = _float(where, name, row[column], positive=True)
    if not found:
        raise SourceError(f"{path}: no {extractor} {name} at VSB {VSB}")
    return found


def read_measured(path: Path = GEOMETRY_TABLE, extractor: str = EXTRACTOR) -> dict[tuple[str, float, float], float]:
    """Measured sigma(VT) in V by device, W and L, one extractor at zero body bias."""
    return _by_size(path, mcrun.GEOMETRY_HEADER, extractor, "sigma_VT_V", "sigma")


def read_gains(path: Path = GAIN_TABLE, extractor: str = EXTRACTOR) -> dict[tuple[str, float, float], float]:
    """Extraction gain dVT/d(delvto) by device, W and L, one extractor at zero body bias."""
    return _by_size(path, GAIN_HEADER, extractor, "gain", "gain")


def device_fits(pairs: dict[str, tuple[mismatch.Fit, mismatch.Fit]],
                shrinks: dict[str, tuple[float, float]]) -> dict[str, DeviceFits]:
    fits = {}
    for device, (pelgrom, three_term) in pairs.items():
        if device not in shrinks:
            raise SourceError(f"{device} has fits but no dL and dW in the VT table")
        if pelgrom.aic < three_term.aic:
            fits[device] = DeviceFits(device, pelgrom, three_term, shrinks[device])
        else:
            fits[device] = DeviceFits(device, three_term, pelgrom, shrinks[device])
    return fits


# per transistor

def transistor_sigmas(transistors, fits: dict[str, DeviceFits], measured: dict[tuple[str, float, float], float],
                      gains: dict[tuple[str, float, float], float]) -> list[TransistorSigma]:
    """sigma(VT) of every transistor from the three sources, with its extraction gain; a device without fits takes
    its measured sigma."""
    found = []
    for transistor in transistors:
        key = (transistor.model, transistor.w_um, transistor.l_um)
        where = f"{transistor.name} ({transistor.model} at {transistor.w_um:g}/{transistor.l_um:g} um)"
        if key not in measured:
            raise SourceError(f"{where} has no measured sigma in the geometry table")
        if key not in gains:
            raise SourceError(f"{where} has no extraction gain in the gain table")
        own = measured[key]
        device = fits.get(transistor.model)
        if device is None:
            sigmas = {source: own for source in SOURCES}
        else:
            sigmas = {"winning_fit": device.sigma(device.winner, transistor.w_um, transistor.l_um),
                      "other_fit": device.sigma(device.other, transistor.w_um, transistor.l_um),
                      "measured": own}
        found.append(TransistorSigma(transistor.name, transistor.model, transistor.w_um, transistor.l_um, sigmas,
                                     device is not None, gains[key]))
    return found


def fit_label(fit: mismatch.Fit) -> str:
    return "Pelgrom" if fit.name == "pelgrom" else f"three-term {fit.subset}"


def by_extractor(transistors, shrinks: dict[str, tuple[float, float]], fit_table: Path = FIT_TABLE,
                 geometry_table: Path = GEOMETRY_TABLE,
                 gain_table: Path = GAIN_TABLE) -> dict[str, list[TransistorSigma]]:
    """The three sources of every transistor from the fits, sigmas and gains of each extractor."""
    return {extractor: transistor_sigmas(transistors, device_fits(read_fits(fit_table, extractor), shrinks),
                                         read_measured(geometry_table, extractor), read_gains(gain_table, extractor))
            for extractor in EXTRACTORS}
