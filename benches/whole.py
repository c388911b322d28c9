#!/usr/bin/env python3
# ============================================================================
# whole.py  Calibration, warm restart and two-tone test of the whole IP
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from vanbiq import fixture, leakage, measure, spice
from vanbiq.fixture import CLOCK_HZ, EDGE, LOGIC_OHMS, SOURCE_OHMS
from vanbiq.spice import ROOT

COSIM = ROOT / "build" / "cosim" / "vanbiq_ctl_cosim.so"

# The 32.768 kHz clock comes from a low-power oscillator with slow edges.
CLOCK_EDGE = 100e-9
RESET_END = 0.2e-3
COLD_AT = 0.5e-3
LIMIT = 160e-3
TONES = [(0.020, 125.0), (0.020, 500.0)]

# Host sequence after each DONE, and the two-tone window once filter mode is
# back. The window holds two periods of 125 Hz.
EN_LOW_AFTER = 1e-3
WARM_AFTER = 2e-3
WINDOW_AFTER = 2e-3
WINDOW_LENGTH = 16e-3

OUTPUTS = ["q5", "q4", "q3", "q2", "q1", "q0", "osc_q", "cmp_q", "done", "err",
           "k7", "k6", "k5", "k4", "k3", "k2", "k1", "k0"]
CODE_BITS = OUTPUTS[:6]
COUNT_BITS = OUTPUTS[10:]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def step(level, at):
    return [(0, 0), (at, 0), (at + EDGE, level)]


def deck(corner):
    vddd = corner.vddd
    half = 0.5 / CLOCK_HZ
    finish = WINDOW_AFTER + WINDOW_LENGTH + 0.5e-3
    lines = [
        "* vanbiq whole circuit with the controller in d_cosim",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice' / 'biquad.spice'}",
        f".include {ROOT / 'spice' / 'vanbiq.spice'}",
        "",
        "xdut in out vcm iref osc_en cmp_en d0 d1 d2 d3 d4 d5 cmp vdda vddd 0 vanbiq",
        f"vdda vdda 0 {corner.vdd}",
        f"vddd vddd 0 {vddd}",
        f"iref 0 iref dc {fixture.IREF:g}",
        f"vvcm vcm_s 0 {corner.vdd / 2}",
        f"rvcm vcm_s vcm {SOURCE_OHMS:g}",
        f"cload out 0 {fixture.LOAD:g}",
        "",
        "* two tones in series, present through the calibration as in use",
        f"vtone1 in_a 0 sin({corner.vdd / 2} {TONES[0][0]:g} {TONES[0][1]:g} {COLD_AT:g})",
        f"vtone2 in_s in_a sin(0 {TONES[1][0]:g} {TONES[1][1]:g} {COLD_AT:g})",
        f"rin in_s in {SOURCE_OHMS:g}",
        "",
        "* clock and reset through their source impedance",
        f"vclk clk_s 0 pulse(0 {vddd} {half:.9g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {half - CLOCK_EDGE:.9g} {1 / CLOCK_HZ:.9g})",
        f"rclk clk_s clk {LOGIC_OHMS:g}",
        "cclk clk 0 5f",
        f"vrst rst_s 0 {pwl(step(vddd, RESET_END))}",
        f"rrst rst_s rst_n {LOGIC_OHMS:g}",
        "",
        "* host: EN at COLD_AT, dropped after the first DONE, raised again with LOAD",
        "* The run stops once the two-tone window after the second DONE is over.",
        f"vgo go 0 {pwl(step(vddd, COLD_AT))}",
        f"vhigh high 0 {vddd}",
        "vlow low 0 0",
        "ahost [go high low] [dgo dhigh dlow] adc",
        "afirst dhigh done null null first null dff",
        "asecond first done null null second null dff",
        "aoff first en_off late_off",
        "aback first en_back late_back",
        "aend second finish late_end",
        "anot en_off en_on inv",
        "aor [en_on en_back] en_ok or2",
        "aand [dgo en_ok] en_host and2",
        "ahdac [en_host en_off finish] [en_h load_h finish_a] dac",
        f"ren en_h en {LOGIC_OHMS:g}",
        f"rload load_h load {LOGIC_OHMS:g}",
        ".model dff d_dff",
        ".model inv d_inverter",
        ".model or2 d_or",
        ".model and2 d_and",
        f".model late_off d_buffer(rise_delay={EN_LOW_AFTER:g} fall_delay=1e-9)",
        f".model late_back d_buffer(rise_delay={WARM_AFTER:g} fall_delay=1e-9)",
        f".model late_end d_buffer(rise_delay={finish:g} fall_delay=1e-9)",
        "",
        "* controller, warm start from its own code with FIRST_BIT = 0",
        "aadc [clk rst_n en cmp load] [dclk drst den dcmp dload] adc",
        f".model adc adc_bridge(in_low={0.3 * vddd:.4g} in_high={0.7 * vddd:.4g})",
        "alow [low low low] [dfb2 dfb1 dfb0] adc",
        "adut [dclk drst den dcmp dload q5 q4 q3 q2 q1 q0 dfb2 dfb1 dfb0] [" + " ".join(OUTPUTS) + "] null ctl",
        f'.model ctl d_cosim(simulation="{COSIM}")',
        "adac [" + " ".join(OUTPUTS) + "] [" + " ".join(f"a_{name}" for name in OUTPUTS) + "] dac",
        f".model dac dac_bridge(out_low=0 out_high={vddd} t_rise={EDGE:g} t_fall={EDGE:g})",
    ]
    pins = {"q0": "d0", "q1": "d1", "q2": "d2", "q3": "d3", "q4": "d4", "q5": "d5", "osc_q": "osc_en", "cmp_q": "cmp_en"}
    for name, pin in pins.items():
        lines.append(f"r{pin} a_{name} {pin} {LOGIC_OHMS:g}")
    saved = ["v(out)", "v(in)", "v(en)", "v(cmp)", "i(vdda)", "i(vddd)"] + [f"v(a_{name})" for name in OUTPUTS]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when v(finish_a) > {vddd / 2:.4g}",
        f"tran 5u {LIMIT:.6g} 0 10u",
        "wrdata whole.txt " + " ".join(saved),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bits(wave, names, at, vddd):
    n = np.searchsorted(wave["time"], at)
    return sum(int(wave[f"v(a_{name})"][n] > vddd / 2) << (len(names) - 1 - k) for k, name in enumerate(names))


def main():
    corner = fixture.Corner.from_environment()
    target = fixture.target()
    if not COSIM.exists():
        raise spice.SimulationError(f"no controller model {COSIM}: run make first")
    print(f"* schematic transistors at {corner.name}: vanbiq.spice, controller rtl/vanbiq_ctl.sv in d_cosim")
    spice.run(deck(corner), corner.folder, "whole", minutes=55)
    wave = measure.event_points(spice.table(corner.folder / "whole.txt"))
    time, vddd = wave["time"], corner.vddd

    # searches and the return to filter mode
    done_edges = measure.crossings(time, wave["v(a_done)"], vddd / 2)
    if len(done_edges) != 2:
        raise spice.SimulationError(f"DONE rose {len(done_edges)} times by {1e3 * time[-1]:.1f} ms, not once for each search")
    cold_done, warm_done = done_edges
    en_edges = measure.crossings(time, wave["v(en)"], vddd / 2)
    warm_en = en_edges[en_edges > cold_done]
    if len(warm_en) != 1:
        raise spice.SimulationError(f"EN rose {len(warm_en)} times after the cold search")
    osc_falls = measure.crossings(time, wave["v(a_osc_q)"], vddd / 2, rising=False)
    warm_fall = osc_falls[osc_falls > warm_en[0]]
    if len(warm_fall) != 1:
        raise spice.SimulationError("the warm start did not return the biquad to filter mode once")
    window = (warm_fall[0] + WINDOW_AFTER, warm_fall[0] + WINDOW_AFTER + WINDOW_LENGTH)
    if time[-1] < window[1]:
        raise spice.SimulationError(f"the run ended at {1e3 * time[-1]:.1f} ms, before the two-tone window")

    cold_code = bits(wave, CODE_BITS, cold_done + 1e-4, vddd)
    warm_code = bits(wave, CODE_BITS, warm_done + 1e-4, vddd)
    for label, at in (("cold", cold_done), ("warm", warm_done)):
        if wave["v(a_err)"][np.searchsorted(time, at + 1e-4)] > vddd / 2:
            raise spice.SimulationError(f"ERR rose at the end of the {label} search")

    # two tones and power after calibration
    amplitudes_out = measure.tones(time, wave["v(out)"], [f for _, f in TONES], *window)
    amplitudes_in = measure.tones(time, wave["v(in)"], [f for _, f in TONES], *window)
    gain = np.abs(amplitudes_out / amplitudes_in)

    keep = (time >= window[0]) & (time <= window[1])
    analog = -np.trapezoid(wave["i(vdda)"][keep], time[keep]) / WINDOW_LENGTH * corner.vdd
    digital = -np.trapezoid(wave["i(vddd)"][keep], time[keep]) / WINDOW_LENGTH * vddd
    controller, cells = leakage.controller(corner.folder / "leakage")

    print(f"* cold search: DONE at {1e3 * (cold_done - COLD_AT):.2f} ms after EN, code {cold_code}")
    print(f"* warm start at code {cold_code} at {1e3 * warm_en[0]:.2f} ms, bit 0 searched again: code {warm_code}")
    print(f"* controller mapped to {cells} sg13g2_stdcell cells, typical Liberty leakage {1e9 * controller:.2f} nW")
    print(f"* VDDA {1e6 * analog:.4f} uW, VDDD {1e6 * digital:.4f} uW over {1e3 * window[0]:.1f} to {1e3 * window[1]:.1f} ms")
    spice.figure("cal_code", cold_code)
    spice.figure("cold_ms", 1e3 * (cold_done - COLD_AT))
    spice.figure("cold_count", bits(wave, COUNT_BITS, cold_done + 1e-4, vddd))
    spice.figure("warm_code", warm_code)
    spice.figure("warm_count", bits(wave, COUNT_BITS, warm_done + 1e-4, vddd))
    spice.figure("target", target)
    spice.figure("restore_ms", 1e3 * (warm_fall[0] - warm_en[0]))
    spice.figure("gain125_db", 20 * np.log10(gain[0]))
    spice.figure("fc_gain_db", 20 * np.log10(gain[1] / gain[0]))
    spice.figure("power_uw", 1e6 * (analog + digital + controller))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, leakage.LeakageError) as error:
        print(f"whole bench failed: {error}", file=sys.stderr)
        sys.exit(1)
