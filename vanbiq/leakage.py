# ============================================================================
# leakage.py  Controller leakage from its mapped netlist
# ============================================================================

import json
import os
import re
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from vanbiq.spice import ROOT

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SOURCES = [ROOT / "rtl" / "vanbiq_ctl.sv"]


class LeakageError(RuntimeError):
    """The netlist or the Liberty could not be read."""


def cell_leakage(text):
    """Each cell's cell_leakage_power, in the library's leakage unit."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?1?\s*([a-zA-Z]+)"?', text)
    if not unit or unit.group(1) not in ("pW", "nW", "uW"):
        raise LeakageError("the Liberty gives no leakage_power_unit in pW, nW or uW")
    scale = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6}[unit.group(1)]
    found = {}
    for match in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text):
        rest = text[match.end():]
        following = re.search(r'\bcell\s*\(', rest)
        body = rest[:following.start()] if following else rest
        power = re.search(r"cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;", body)
        if power:
            found[match.group(1)] = float(power.group(1)) * scale
    if not found:
        raise LeakageError("no cell_leakage_power in the Liberty")
    return found


def netlist_cells(path, top):
    """Count of each cell type in a yosys JSON netlist."""
    design = json.loads(Path(path).read_text())
    try:
        cells = design["modules"][top]["cells"]
    except KeyError:
        raise LeakageError(f"no module {top} in {path}") from None
    return Counter(cell["type"] for cell in cells.values())


def total(counts, leakage):
    """Sum of leakage over a cell count, in watts."""
    missing = sorted(name for name in counts if name not in leakage)
    if missing:
        raise LeakageError(f"no leakage for {', '.join(missing)}")
    return sum(leakage[name] * number for name, number in counts.items())


def controller(folder=None, liberty=LIBERTY):
    """Synthesise the controller to the kit's cells and return (leakage in watts, cell count)."""
    if not Path(liberty).exists():
        raise LeakageError(f"no Liberty {liberty}")
    folder = Path(folder or tempfile.mkdtemp())
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "vanbiq_ctl.json"
    script = "\n".join([
        "read_slang " + " ".join(str(path) for path in SOURCES),
        "synth -top vanbiq_ctl -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"write_json {netlist}",
    ])
    (folder / "leakage.ys").write_text(script + "\n")
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), str(folder / "leakage.ys")],
                          capture_output=True, text=True, env=environment)
    if done.returncode != 0 or not netlist.exists():
        raise LeakageError(f"yosys failed; see {folder / 'yosys.log'}")
    counts = netlist_cells(netlist, "vanbiq_ctl")
    kinds = {name for name in counts if not name.startswith("sg13g2_")}
    if kinds:
        raise LeakageError(f"unmapped cells left: {', '.join(sorted(kinds))}")
    return total(counts, cell_leakage(Path(liberty).read_text())), sum(counts.values())
