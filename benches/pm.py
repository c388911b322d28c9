#!/usr/bin/env python3
# ============================================================================
# pm.py  Loop gain and phase margin from the Tian probe runs
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vanbiq import measure, spice


def loop(path):
    table = spice.table(path)
    names = list(table)
    if len(names) != 4:
        raise spice.SimulationError(f"{path}: expected frequency and three probe vectors, found {names}")
    frequency, v_driver, v_load, current = (table[name] for name in names)
    return frequency, measure.tian(v_driver, v_load, current)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for number in (1, 2):
        frequency, gain = loop(folder / f"pm{number}.txt")
        crossings = measure.phase_margins(frequency, gain)
        for f, margin in crossings:
            print(f"* loop {number}: unity at {f:.4g} Hz, margin {margin:.1f} deg")
        spice.figure(f"pm{number}_deg", measure.phase_margin(frequency, gain))
        spice.figure("pm_deg", measure.phase_margin(frequency, gain))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pm bench failed: {error}", file=sys.stderr)
        sys.exit(1)
