import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parent / "faults" / "scan_lengths.py"
spec = importlib.util.spec_from_file_location("scan_lengths", SCRIPT)
scan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scan)


def test_reads_the_committed_tables():
    tables = scan.clk_to_q_tables(scan.CLEAN)
    assert set(tables) == set(scan.TABLES)
    assert all(table.shape == (7, 7) for table in tables.values())
    assert tables["cell_rise"][0, 0] == pytest.approx(0.1831206)


@pytest.mark.parametrize("cut", ["cell_fall (", "related_pin : \"CLK\";"])
def test_refuses_a_garbled_file(tmp_path, cut):
    # garbled in the output pin's group, after the inputs' constraint groups
    head, tail = scan.CLEAN.read_text().split('pin ("Q")', 1)
    assert cut in tail
    text = head + 'pin ("Q")' + tail.replace(cut, "broken (", 1)
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(SystemExit):
        scan.clk_to_q_tables(path)


def test_bound_is_five_percent_or_two_ps():
    clean = np.array([0.01, 0.04, 0.2])
    # 2 ps below 40 ps, 5% above
    assert scan.multiples(clean + np.array([0.002, 0.002, 0.01]), clean) == pytest.approx([1.0, 1.0, 1.0])
    assert scan.multiples(clean - np.array([0.0021, 0.0021, 0.0101]), clean) == pytest.approx([1.05, 1.05, 1.01])
