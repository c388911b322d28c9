# ============================================================================
# test_nwell.py  n-well capacitance against the kit's ddnwpsub
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from vanbiq import nwell

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SIZES = [(20.0, 12.0, 0.25), (4.0, 4.0, 0.5), (3.0, 3.0, 1.2)]


def kit_capacitance(tmp_path, width_um, length_um, reverse_v):
    deck = "\n".join([
        "* ddnwpsub small-signal capacitance",
        f".lib {MODELS / 'cornerDIO.lib'} dio_tt",
        f".include {MODELS / 'diodes.lib'}",
        f"vw nw 0 dc {reverse_v} ac 1",
        f"x1 nw 0 ddnwpsub w={width_um}u l={length_um}u",
        ".control",
        "ac lin 1 1e3 1e3",
        "let well = -imag(i(vw))/(2*pi*1e3)",
        "print well",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "nw.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "nw.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^well\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    return float(found.group(1))


@pytest.mark.parametrize("width_um, length_um, reverse_v", SIZES)
def test_capacitance_matches_the_kit(tmp_path, width_um, length_um, reverse_v):
    expected = kit_capacitance(tmp_path, width_um, length_um, reverse_v)
    assert nwell.capacitance(width_um, length_um, reverse_v) == pytest.approx(expected, rel=0.01)


def test_capacitance_falls_with_reverse_bias():
    assert nwell.capacitance(20, 12, 0.5) < nwell.capacitance(20, 12, 0.25) < nwell.capacitance(20, 12, 0)


def test_corner_term_dominates_a_small_well():
    assert nwell.capacitance(1, 1, 0.5) > 4.5e-15


def test_bad_sizes_and_forward_bias_fail():
    with pytest.raises(ValueError):
        nwell.capacitance(0, 4, 0.5)
    with pytest.raises(ValueError):
        nwell.capacitance(4, -4, 0.5)
    with pytest.raises(ValueError):
        nwell.capacitance(4, 4, -0.1)
