"""Tests of the drivers bench's HV stress list"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from hv_pairs import stress_lines  # noqa: E402


def test_bench_list_matches_the_cell():
    deck = (ROOT / "benches" / "drivers_tb.sp").read_text().splitlines()
    start = next(i for i, line in enumerate(deck) if line.startswith("let hv = vector("))
    expected = stress_lines(ROOT / "cells" / "drivers.spice")
    assert deck[start:start + len(expected)] == expected
    assert deck[start + len(expected)].startswith("let hv_stress_v")


def test_cell_without_hv_devices_is_refused(tmp_path):
    cell = tmp_path / "nokit.spice"
    cell.write_text(".subckt empty A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(ValueError):
        stress_lines(cell)
