# ============================================================================
# trim.py  Oscillator runs and the controller's trim search
# ============================================================================

from vanbiq import fixture, measure, spice
from vanbiq.fixture import CLOCK_HZ, Drive

SETTLE = 2e-3        # filter mode before the switches flip
GROWTH = 14e-3       # oscillator build-up allowed
COUNTED = 8          # periods averaged for fosc

# A 20 us step ahead of a comparator edge stalled the solver with 'timestep
# too small' in about a third of the runs. The comparator's Schmitt loads
# removed the cause at tt, and the 5 us limit is kept beside them.
MAX_STEP = 5e-6


def oscillation(corner, code, name, mismatch_free=False, periods=COUNTED):
    """fosc at one code from a transient in oscillator mode, and the N1 swing."""
    stop = SETTLE + GROWTH + (periods + 2) / 250.0
    drive = Drive(code=code, osc_at=SETTLE)
    control = "\n".join([
        f"tran 2u {stop:.6g} 0 {MAX_STEP:g}",
        "wrdata osc.txt v(cmp) v(out) v(xdut.xbq.n1)",
    ])
    folder = corner.folder / name
    spice.run(fixture.deck(corner, drive, control, mismatch_free=mismatch_free), folder, "osc")
    wave = spice.table(folder / "osc.txt")
    time = wave["time"]
    fosc = measure.frequency(time, wave["v(cmp)"], corner.vddd / 2, start=SETTLE + GROWTH, periods=periods)
    check = measure.frequency(time, wave["v(out)"], corner.vdd / 2, start=SETTLE + GROWTH, periods=periods)
    if abs(check / fosc - 1) > 0.01:
        raise spice.SimulationError(f"CMP gives {fosc:.2f} Hz but OUT gives {check:.2f} Hz")
    _, swing = measure.growth_time(time, wave["v(xdut.xbq.n1)"], SETTLE, corner.vdd / 2)
    return fosc, swing


def search(corner, target, log=print):
    """The controller's search: bits 5 to 0, a bit kept when two periods take more than TARGET clocks."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        fosc, _ = oscillation(corner, trial, f"trial{trial:02d}")
        count = 2 * CLOCK_HZ / fosc
        keep = count > target
        log(f"* trial code {trial:2d}: fosc {fosc:8.2f} Hz, count {count:7.2f} against {target}, {'kept' if keep else 'dropped'}")
        if keep:
            code = trial
    return code
