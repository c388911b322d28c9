# ============================================================================
# test_leakage.py  Liberty leakage and cell counts
# ============================================================================

import json
from collections import Counter
from pathlib import Path

import pytest

from vanbiq import leakage
from vanbiq.leakage import LeakageError

CASES = Path(__file__).parent / "cases"


def test_cell_leakage_reads_each_cell():
    found = leakage.cell_leakage((CASES / "tiny.lib").read_text())
    assert found == pytest.approx({"inv_small": 100e-12, "dff_small": 400e-12})


def test_total_weighs_counts():
    found = leakage.cell_leakage((CASES / "tiny.lib").read_text())
    assert leakage.total(Counter(inv_small=3, dff_small=2), found) == pytest.approx(1100e-12)
    assert leakage.total(Counter(inv_small=2, dff_small=3), found) == pytest.approx(1400e-12)


def test_total_fails_on_a_cell_without_leakage():
    found = leakage.cell_leakage((CASES / "tiny.lib").read_text())
    with pytest.raises(LeakageError):
        leakage.total(Counter(inv_small=1, fill_small=1), found)


def test_cell_leakage_needs_a_unit():
    text = (CASES / "tiny.lib").read_text().replace('leakage_power_unit : "1pW";', "")
    with pytest.raises(LeakageError):
        leakage.cell_leakage(text)


def test_netlist_cells(tmp_path):
    path = tmp_path / "n.json"
    path.write_text(json.dumps({"modules": {"top": {"cells": {"a": {"type": "inv_small"}, "b": {"type": "inv_small"}, "c": {"type": "dff_small"}}}}}))
    assert leakage.netlist_cells(path, "top") == Counter(inv_small=2, dff_small=1)
    with pytest.raises(LeakageError):
        leakage.netlist_cells(path, "other")


def test_controller_maps_to_kit_cells(tmp_path):
    watts, cells = leakage.controller(tmp_path)
    assert 1e-9 < watts < 1e-6
    assert cells > 20
