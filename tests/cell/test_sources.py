import re
from pathlib import Path

import pytest

from zoma import kit as kitmod
from zoma.cell import sources
from zoma.cell.sources import SourceError

ROOT = Path(__file__).resolve().parents[2]
FITS = ROOT / "reports" / "mismatch.csv"
GEOMETRIES = ROOT / "reports" / "mismatch_geometries.csv"
VT_TABLE = ROOT / "reports" / "vt_table.csv"
GAINS = ROOT / "reports" / "vt_gain.csv"
NFET = "sky130_fd_pr__nfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"


@pytest.fixture(scope="module")
def fits():
    return sources.device_fits(sources.read_fits(FITS), sources.read_shrinks(VT_TABLE))


@pytest.fixture(scope="module")
def measured():
    return sources.read_measured(GEOMETRIES)


@pytest.fixture(scope="module")
def gains():
    return sources.read_gains(GAINS)


def transistor(name, model, width, length):
    return kitmod.Transistor(name, "d", "g", "s", "b", model, width, length)


def test_winner_is_the_lower_aic_of_the_two_fits(fits):
    for device in fits.values():
        assert device.winner.aic < device.other.aic
        assert {device.winner.name, device.other.name} == {"pelgrom", "three-term"}
    assert sources.fit_label(fits[NFET].winner) == "three-term C1"
    assert fits[NFET].other.name == "pelgrom"
    assert SPECIAL not in fits


def test_fit_sigma_at_the_cell_sizes_matches_the_mismatch_report(fits, measured, gains):
    # the mismatch section of reports/study.txt gives these at the cells' sizes, peak gm, VSB 0 (mV):
    # nfet_01v8 0.42/0.15 three-term 34.49, Pelgrom 33.02, measured 53.13; pfet_01v8_hvt 1/0.15 11.83, 12.60, 11.88
    found = sources.transistor_sigmas([transistor("X12", NFET, 0.42, 0.15), transistor("X15", HVT, 1.0, 0.15)],
                                      fits, measured, gains)
    assert [round(found[0].sigmas[source] * 1e3, 2) for source in sources.SOURCES] == [34.49, 33.02, 53.13]
    assert [round(found[1].sigmas[source] * 1e3, 2) for source in sources.SOURCES] == [11.83, 12.60, 11.88]

    # reports/vt_gain.csv, peak gm: 0.99112 and 0.85552, so 53.13 / 0.99112 and 11.88 / 0.85552
    assert (found[0].gain, found[1].gain) == (0.99112, 0.85552)
    assert round(found[0].step("measured") * 1e3, 2) == 53.61
    assert round(found[1].step("measured") * 1e3, 2) == 13.89


def test_device_without_fits_takes_its_measured_sigma_everywhere(fits, measured, gains):
    found = sources.transistor_sigmas([transistor("X8", SPECIAL, 0.36, 0.15)], fits, measured, gains)[0]
    assert not found.fitted
    assert set(found.sigmas.values()) == {measured[(SPECIAL, 0.36, 0.15)]}
    assert found.step("measured") == measured[(SPECIAL, 0.36, 0.15)] / gains[(SPECIAL, 0.36, 0.15)]


def test_size_missing_from_the_measured_table_fails_naming_it(fits, measured, gains):
    with pytest.raises(SourceError, match=r"X99 \(sky130_fd_pr__nfet_01v8 at 0\.43/0\.15 um\)"):
        sources.transistor_sigmas([transistor("X99", NFET, 0.43, 0.15)], fits, measured, gains)


def test_size_without_a_gain_fails_naming_the_transistor(fits, measured, gains):
    del_key = dict(gains)
    del del_key[(HVT, 1.0, 0.15)]
    with pytest.raises(SourceError, match=r"X15 \(sky130_fd_pr__pfet_01v8_hvt at 1/0\.15 um\) has no extraction gain"):
        sources.transistor_sigmas([transistor("X12", NFET, 0.42, 0.15), transistor("X15", HVT, 1.0, 0.15)],
                                  fits, measured, del_key)


def test_gains_of_each_extractor_are_read_apart():
    peak = sources.read_gains(GAINS)
    constant = sources.read_gains(GAINS, "constant_current")
    assert set(peak) == set(constant)
    assert peak[(HVT, 1.0, 0.15)] == 0.85552 and constant[(HVT, 1.0, 0.15)] == 0.91277


def gain_line(extractor="peak_gm"):
    return next(line for line in GAINS.read_text().splitlines()
                if line.startswith(f"{HVT},1,0.15,0,{extractor},"))


@pytest.mark.parametrize("value, message", [("0", "out of range"), ("-0.85552", "out of range"),
                                            ("0.85x52", "not a number"), ("nan", "out of range")])
def test_a_garbled_or_non_positive_gain_fails(tmp_path, value, message):
    line = gain_line()
    path = edited(tmp_path, GAINS, line, line.rsplit(",", 1)[0] + "," + value)
    with pytest.raises(SourceError, match=f"gain '{re.escape(value)}' is {message}"):
        sources.read_gains(path)


def test_a_repeated_short_or_headless_gain_table_fails(tmp_path):
    line = gain_line()
    with pytest.raises(SourceError, match="row repeated"):
        sources.read_gains(edited(tmp_path, GAINS, line, line + "\n" + line))
    with pytest.raises(SourceError, match="fields"):
        sources.read_gains(edited(tmp_path, GAINS, line, line.rsplit(",", 1)[0]))
    with pytest.raises(SourceError, match="header"):
        sources.read_gains(edited(tmp_path, GAINS, "VT_plus_V", "VT_up_V"))


@pytest.mark.parametrize("table, reader, what", [(GAINS, sources.read_gains, "gain"),
                                                (GEOMETRIES, sources.read_measured, "sigma")])
def test_a_table_without_the_extractor_fails(tmp_path, table, reader, what):
    kept = [line for line in table.read_text().splitlines() if ",peak_gm," not in line]
    path = tmp_path / table.name
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(SourceError, match=f"no peak_gm {what} at VSB 0"):
        reader(path)


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def test_missing_tables_fail(tmp_path):
    for reader in (sources.read_fits, sources.read_shrinks, sources.read_measured, sources.read_gains):
        with pytest.raises(SourceError, match="not found"):
            reader(tmp_path / "absent.csv")


def test_garbled_fit_value_fails(tmp_path):
    path = edited(tmp_path, FITS, "peak_gm,three-term,C1,,4.963115e-05", "peak_gm,three-term,C1,,4.96x3115e-05")
    with pytest.raises(SourceError, match="C1 '4.96x3115e-05' is not a number"):
        sources.read_fits(path)


def test_device_with_one_fit_fails(tmp_path):
    path = edited(tmp_path, FITS, "sky130_fd_pr__nfet_01v8,0,peak_gm,three-term,C1,,4.963115e-05,,,1,-87.7304,"
                  "177.4607,0.0000,yes", "sky130_fd_pr__nfet_01v8,0,peak_gm,three-term,C1,,4.963115e-05,,,1,-87.7304,"
                  "177.4607,0.0000,no")
    with pytest.raises(SourceError, match="pelgrom but not both"):
        sources.read_fits(path)


def test_short_row_and_wrong_header_fail(tmp_path):
    path = edited(tmp_path, GEOMETRIES, "sky130_fd_pr__nfet_01v8,0,peak_gm,0.42,0.15,200,",
                  "sky130_fd_pr__nfet_01v8,0,peak_gm,0.42,200,")
    with pytest.raises(SourceError, match="fields"):
        sources.read_measured(path)
    path = edited(tmp_path, VT_TABLE, "LeWe", "Le_We")
    with pytest.raises(SourceError, match="header"):
        sources.read_shrinks(path)


def test_negative_measured_sigma_fails(tmp_path):
    text = GEOMETRIES.read_text()
    line = next(line for line in text.splitlines() if line.startswith("sky130_fd_pr__nfet_01v8,0,peak_gm,0.42,0.15,"))
    fields = line.split(",")
    fields[7] = "-" + fields[7]
    path = edited(tmp_path, GEOMETRIES, line, ",".join(fields))
    with pytest.raises(SourceError, match="out of range"):
        sources.read_measured(path)


def test_the_lower_aic_wins_in_both_orders(fits):
    device = fits[NFET]
    low, high = device.winner, device.other
    swapped = {NFET: (low, high) if low.name == "pelgrom" else (high, low)}
    shrinks = {NFET: device.shrink}
    assert sources.device_fits(swapped, shrinks)[NFET].winner is low

    from dataclasses import replace
    lowered = replace(high, aic=low.aic - 1.0)
    pair = (lowered, low) if lowered.name == "pelgrom" else (low, lowered)
    assert sources.device_fits({NFET: pair}, shrinks)[NFET].winner is lowered


def test_fits_without_sizes_fail(fits):
    device = fits[NFET]
    with pytest.raises(SourceError, match="no dL and dW"):
        sources.device_fits({NFET: (device.other, device.winner)}, {})
