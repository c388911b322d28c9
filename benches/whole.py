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

RESET_END = 0.2e-3
COLD_AT = 1e-3
COLD_END = 95e-3
WARM_AT = 96e-3
TONES_AT = 106e-3
WINDOW = (114e-3, 146e-3)
STOP = WINDOW[1]
TONES = [(0.020, 125.0), (0.020, 500.0)]

INPUTS = ["clk", "rst_n", "en", "cmp", "load", "ci5", "ci4", "ci3", "ci2", "ci1", "ci0", "fb2", "fb1", "fb0"]
OUTPUTS = ["q5", "q4", "q3", "q2", "q1", "q0", "osc_q", "cmp_q", "done", "err",
           "k7", "k6", "k5", "k4", "k3", "k2", "k1", "k0"]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def step(level, at):
    return [(0, 0), (at, 0), (at + EDGE, level)]


def deck(corner):
    vddd = corner.vddd
    half = 0.5 / CLOCK_HZ
    en = [(0, 0), (COLD_AT, 0), (COLD_AT + EDGE, vddd), (COLD_END, vddd), (COLD_END + EDGE, 0),
          (WARM_AT, 0), (WARM_AT + EDGE, vddd)]
    load = [(0, 0), (COLD_END + 1e-4, 0), (COLD_END + 1e-4 + EDGE, vddd)]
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
        "* two tones in series, each silent until its delay",
        f"vtone1 in_a 0 sin({corner.vdd / 2} {TONES[0][0]:g} {TONES[0][1]:g} {TONES_AT:g})",
        f"vtone2 in_s in_a sin(0 {TONES[1][0]:g} {TONES[1][1]:g} {TONES_AT:g})",
        f"rin in_s in {SOURCE_OHMS:g}",
        "",
        "* clock, reset and enable through their source impedance",
        f"vclk clk_s 0 pulse(0 {vddd} {half:.9g} {EDGE:g} {EDGE:g} {half - EDGE:.9g} {1 / CLOCK_HZ:.9g})",
        f"rclk clk_s clk {LOGIC_OHMS:g}",
        f"cclk clk 0 5f",
        f"vrst rst_s 0 {pwl(step(vddd, RESET_END))}",
        f"rrst rst_s rst_n {LOGIC_OHMS:g}",
        f"ven en_s 0 {pwl(en)}",
        f"ren en_s en {LOGIC_OHMS:g}",
        f"vload load_s 0 {pwl(load)}",
        f"rload load_s load {LOGIC_OHMS:g}",
        "vlow low 0 0",
        "",
        "* controller",
        f"aadc [clk rst_n en cmp load] [dclk drst den dcmp dload] adc",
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
    saved = ["v(out)", "v(in)", "v(cmp)", "i(vdda)", "i(vddd)"] + [f"v(a_{name})" for name in OUTPUTS]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5u {STOP:.6g} 0 10u",
        "wrdata whole.txt " + " ".join(saved),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def bits(wave, names, at, vddd):
    n = np.searchsorted(wave["time"], at)
    return sum((wave[f"v(a_{name})"][n] > vddd / 2) << (len(names) - 1 - k) for k, name in enumerate(names))


def main():
    corner = fixture.Corner.from_environment()
    target = fixture.target()
    if not COSIM.exists():
        raise spice.SimulationError(f"no controller model {COSIM}: run make first")
    print(f"* schematic transistors at {corner.name}: vanbiq.spice, controller rtl/vanbiq_ctl.sv in d_cosim")
    spice.run(deck(corner), corner.folder, "whole", minutes=55)
    wave = spice.table(corner.folder / "whole.txt")
    time, vddd = wave["time"], corner.vddd

    done_edges = measure.crossings(time, wave["v(a_done)"], vddd / 2)
    cold_done = done_edges[(done_edges > COLD_AT) & (done_edges < COLD_END)]
    warm_done = done_edges[done_edges > WARM_AT]
    if len(cold_done) != 1 or len(warm_done) != 1:
        raise spice.SimulationError(f"DONE rose {len(cold_done)} times in the cold search and {len(warm_done)} times after the warm start")
    osc_falls = measure.crossings(time, wave["v(a_osc_q)"], vddd / 2, rising=False)
    warm_fall = osc_falls[osc_falls > WARM_AT]
    if len(warm_fall) == 0:
        raise spice.SimulationError("OSC_EN never fell after the warm start")

    names = ["q5", "q4", "q3", "q2", "q1", "q0"]
    count_names = ["k7", "k6", "k5", "k4", "k3", "k2", "k1", "k0"]
    cold_code = bits(wave, names, cold_done[0] + 1e-4, vddd)
    warm_code = bits(wave, names, warm_done[0] + 1e-4, vddd)
    for label, at in (("cold", cold_done[0]), ("warm", warm_done[0])):
        if wave["v(a_err)"][np.searchsorted(time, at + 1e-4)] > vddd / 2:
            raise spice.SimulationError(f"ERR rose at the end of the {label} search")

    amplitudes_out = measure.tones(time, wave["v(out)"], [f for _, f in TONES], *WINDOW)
    amplitudes_in = measure.tones(time, wave["v(in)"], [f for _, f in TONES], *WINDOW)
    gain = np.abs(amplitudes_out / amplitudes_in)

    keep = (time >= WINDOW[0]) & (time <= WINDOW[1])
    analog = -np.trapezoid(wave["i(vdda)"][keep], time[keep]) / (WINDOW[1] - WINDOW[0]) * corner.vdd
    digital = -np.trapezoid(wave["i(vddd)"][keep], time[keep]) / (WINDOW[1] - WINDOW[0]) * vddd
    controller, cells = leakage.controller(corner.folder / "leakage")

    print(f"* cold search: DONE at {1e3 * (cold_done[0] - COLD_AT):.2f} ms after EN, code {cold_code}")
    print(f"* warm start at code {cold_code}, bit 0 searched again: code {warm_code}")
    print(f"* controller mapped to {cells} sg13g2_stdcell cells, typical Liberty leakage {1e9 * controller:.2f} nW")
    print(f"* VDDA {1e6 * analog:.4f} uW, VDDD {1e6 * digital:.4f} uW over {1e3 * WINDOW[0]:.0f} to {1e3 * WINDOW[1]:.0f} ms")
    spice.figure("cal_code", cold_code)
    spice.figure("cold_ms", 1e3 * (cold_done[0] - COLD_AT))
    spice.figure("cold_count", bits(wave, count_names, cold_done[0] + 1e-4, vddd))
    spice.figure("warm_code", warm_code)
    spice.figure("warm_count", bits(wave, count_names, warm_done[0] + 1e-4, vddd))
    spice.figure("target", target)
    spice.figure("restore_ms", 1e3 * (warm_fall[0] - WARM_AT))
    spice.figure("gain125_db", 20 * np.log10(gain[0]))
    spice.figure("fc_gain_db", 20 * np.log10(gain[1] / gain[0]))
    spice.figure("power_uw", 1e6 * (analog + digital + controller))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, leakage.LeakageError) as error:
        print(f"whole bench failed: {error}", file=sys.stderr)
        sys.exit(1)
