# Vanbiq

Vanbiq is a self-calibrating 500 Hz Butterworth low-pass filter for the anti-alias stage of a wearable ECG and EMG channel, on IHP SG13G2. Two bulk-driven differential difference transconductance amplifiers (DDTAs) and two cap_cmim capacitors form a gm-C biquad on a 0.5 V analog supply. At power-up a SystemVerilog controller turns the biquad into a quadrature oscillator, counts two of its periods against a 32.768 kHz clock, trims both transconductors with a 6-bit current DAC and returns the biquad to filter mode. The DDTA follows the structure of "0.3-Volt Rail-to-Rail DDTA and Its Application in a Universal Filter and Quadrature Oscillator" (Khateb, Kumngern, Kulej and Biolek, Sensors, 2022), Section 2.

In this release every block is sg13_lv transistors and the whole circuit runs at the three corners. The conveyor's input stage sits on a local supply VL made inside each conveyor, the TA's transconductance is corrected for its input common mode, and the DDTA is drawn in Magic at 14,749 um2, clean in DRC and LVS. Every bench simulates both DDTAs from the project's own extraction of that layout. The summing pseudo-resistors, which are not yet held over corners, leave the THD at fast_hot, the noise and the start-up at slow_cold open, and the real-number model and the controller's flow are not built yet. signoff/pending lists each open item with its reason and best figure.

## 1 Block diagram

The diagram below shows the analog top (spice/vanbiq.spice) and the controller.

```
              VCM                                       IREF 10 nA
               |                                           |
   IN --[switch, VCM in osc mode]--+                  +--bias--+
                                   |                  |        |
        +--------------------+     |     +------------v------+ |
   N2 ->| DDTA1              |     +---->| DDTA2             | |
   N1 ->|  gm1  W1=FB1   O1 -+-- N1 ---->|  gm2  W2=FB2  O2 -+-+-- N2, C2 20 pF
        +------^-------------+  |        +------^------------+
             ISET1      C1 10 pF|             ISET2     W2 --> OUT (2 pF load)
               |        ngm ----+               |             |
               +------ idac <-- CODE[5:0] ------+          comp (VDDA)
                                   ^                          |
                                   | OSC_EN, CMP_EN, KICK  lshift
                              vanbiq_ctl <----------------- CMP (VDDD)
                              (VDDD, 32.768 kHz)
```

In filter mode OUT = gm1 gm2 / (s^2 C1 C2 + s C2 gm1 + gm1 gm2) IN, so w0 = sqrt(gm1 gm2 / C1 C2) and Q = 0.707 for equal transconductances. In oscillator mode the input is parked at VCM and the negative-gm cell (ngm) across C1 reverses the damping. Its own saturation limits the swing, so both integrators stay linear and the oscillation frequency tracks the cutoff by a fixed ratio r.

## 2 Results

The table below gives the figures of a CI run of commit 5ed8218, `.ci/run` on a clean clone of main on 2026-12-23, which ran `signoff run` on both configurations. Every bench simulated both DDTAs from the project's own extraction of the drawn layout, and the other blocks as schematic transistors with junction areas, n-well capacitances and wire loads. The tool's status column reads "on the schematic" because not every cell is drawn. None of the figures is from the model. A dash marks a run that gave no figure, and signoff/pending gives the reason for each row that is not met. That run ended SIGNOFF FAIL, because the whole bench stalled at fast_hot (design notes, 4.14), and restore_time and function have since been listed as pending.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| cutoff | filter.fc_hz | 470 to 530 Hz | 494.4 | 503.4 | 496.0 | met |
| thd | filter.thd_pct | at most 1.0% | 0.29 | 0.21 | 2.53 | missed at fast_hot |
| noise | filter.noise_uvrms | at most 250 uVrms | 518.9 | 558.8 | 357.6 | missed |
| ratio_mismatch | ratio.ratio_error_pct | -4 to 4% | -2.66 to 3.79 (10 samples) | | | met |
| phase_margin | pm.pm_deg | at least 50 deg | 56.3 to 63.1 | 63.3 to 63.4 | 56.7 to 60.5 | met |
| startup_filter | startup.settle_ms | at most 20 ms | - | - | - | missed at slow_cold, where the filter has not settled by the end of the run's filter part |
| startup_oscillator | startup.osc_ms | at most 20 ms | 6.53 | 4.17 | 8.85 | met |
| restore_time | whole.restore_ms | at most 10 ms | - | - | - | not measured, stall at fast_hot |
| function_tt, function | whole.fc_gain_db | -3.56 to -2.53 dB | -3.19 | - | - | not measured, stall at fast_hot |
| power | whole.power_uw | at most 0.6 uW | 0.256 | | | met |

The drawn DDTA's rows are from the same run. It takes 14,749 um2 against its 15,000 um2 row, with DRC and LVS clean, and signoff/ddta.toml ends SIGNOFF PASS.

The CI run took 15.9 minutes on 8 cores and 79 CPU-minutes in all, with two single-core benches running beside it.

The frequency response at tt and the calibration sequence of the whole circuit at tt are shown below. Both plots are drawn by doc/plots.py from the CI run before the extracted DDTAs, the kick and the hysteresis, on schematic transistors, and are not redrawn yet.

![Filter response at tt](doc/response.png)

![Calibration of the whole circuit at tt](doc/calibration.png)

The row stall_restart holds a search started by EN after a stopped clock, without a reset. Its bench, ctl_restart, runs the controller alone in Icarus around a behavioural oscillator, and counted no failed check on the RTL in the clean-clone CI run of commit c6c471b.

Rows not in the table (model_agreement, cal_time, last_bit, the logic's bench and reset test, the flow's violations and slack) have no bench yet. The records outside CI are in records/ (section 4).

## 3 Using the IP

### 3.1 Ports

The analog top has the following ports.

| Port | Direction | Domain | Function |
|---|---|---|---|
| IN | input | VDDA | filter input, biased at VCM |
| OUT | output | VDDA | low-pass output, drives up to 2 pF |
| VCM | input | VDDA | common mode, VDDA/2. The pin draws a few nA in filter mode, because each conveyor's local-supply reference draws on it, so it must be driven from a low impedance (10 kOhm in every testbench of the filter). |
| IREF | input | VDDA | 10 nA reference current, sunk by the IP. The pin sits one follower VGS above the sinks' gate line and rises close to VDDA at slow_cold, so the source must hold 10 nA with its output up to VDDA, as a bench current source (every testbench) or a mirror on a supply above VDDA does. A pMOS mirror on VDDA delivers less there, and every bias and trim current falls with it. |
| OSC_EN, CMP_EN | input | VDDD | oscillator mode and comparator enable, from the controller |
| KICK | input | VDDD | one-clock kick of the oscillator, from the controller |
| D0..D5 | input | VDDD | trim code |
| CMP | output | VDDD | squared oscillation, to the controller |
| VDDA, VDDD, VSS | supply | | 0.45 to 0.55 V, 1.08 to 1.32 V, ground |

The controller (rtl/vanbiq_ctl.sv) has the ports below.

| Port | Direction | Function |
|---|---|---|
| clk | input | 32.768 kHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | a rising edge starts a search; low aborts it |
| cmp | input | CMP from the analog top |
| load | input | warm start from code_in |
| code_in[5:0] | input | code of a previous search |
| first_bit[2:0] | input | first bit searched in a warm start, 5 at most |
| code[5:0] | output | trim code, to D0..D5 |
| osc_en, cmp_en | output | oscillator mode and comparator enable |
| kick | output | high for the clock after osc_en rises, ended early by a rising cmp, to KICK |
| done | output | search ended |
| err | output | no edge, stopped clock, or last count more than 8 from TARGET |
| count[7:0] | output | clock cycles in the last two periods counted |

### 3.2 Calibration

A rising EN starts a cold search. The controller raises CMP_EN, so that the AC-coupled comparator captures its zero with OUT at rest, and two clocks later OSC_EN. It waits four qualified CMP edges, then tests bits 5 down to 0. Each trial skips one edge after the code change and counts clock cycles over the next two periods. A count above TARGET keeps the bit. After bit 0 the biquad returns to filter mode, DONE rises and the clock is gated. A warm start (LOAD high) takes the upper bits from CODE_IN, lets one qualified edge pass and counts the next two periods, so it ends within four periods and three clocks of EN. An edge counts only after CMP has been low for one clock.

If the clock stops during a search, eight CMP edges without a clock end it, return the biquad to filter mode and raise ERR. Once the clock runs again, a new rising EN starts a new search, and no reset is needed.

On entry to oscillator mode the controller kicks the oscillator, so that a warm start counts an oscillation that is already near its steady amplitude. KICK is high for the clock after OSC_EN rises (30.52 us) and switches a sink of about 40 nA, mirrored from IREF, onto N2. The charge steps N2 by about 61 mV, N2's steady amplitude at tt, while N1 and OUT stay near VCM. KICK is gated by OSC_EN, so EN low or reset ends it at once. The first rising CMP edge also ends it, which bounds the charge if the clock stops during the kick. With KICK low the sink draws only leakage. The search's code changes and the return to filter mode are not kicked.

TARGET is 143, half a step below the count of the nominal frequency, because the search ends up to one step slow. The nominal count is 2 x 32768 r / 500 Hz = 144.3 with r = f3dB/fosc = 1.1012 at code 32 (ratio bench at tt with no mismatch, extracted DDTAs), and one step near the expected code is 2.5 counts.

## 4 Building and testing

The project needs ngspice 45 (with its vlnggen script), Verilator, Icarus Verilog, yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 and the `signoff` command. `signoff` is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in signoff/pending, and that is the state of this release.

| Command | Does |
|---|---|
| `make` | builds the Python environment and the controller's d_cosim library, then runs the whole circuit at tt: a kicked search of bits 5 to 1, the last step with the controller in d_cosim, and the two-tone test. It prints each phase as it starts and ends with exit 0 when the circuit has done its job. A row without a figure yet is printed as open. |
| `make test` | the measurement scripts', layout generator's, reduction's and n-well leakage tests, the DDTA's layout and its extraction, then `signoff run` on each configuration in signoff/, with their planted faults |
| `make layout` | redraws the DDTA from the netlists (layout/ddta.py writes layout/ddta.tcl) and builds its GDS under build/layout |
| `make extracted` | extracts the drawn DDTA, measures its n-wells and writes the reduced netlist that the benches simulate (build/layout/ddta_reduced.spice); `make` and `make test` run it first |
| `make calibration` | the cold search from EN on transistors at the three corners, with the controller's kick, outside CI, recorded in records/calibration.txt |
| `make warmstart` | a warm start with the controller's kick against the steady count at the three corners, recorded in records/warmstart.txt |
| `make crossings` | the shortest bench of each block (ddcc, vl, ta, comp, kicked, pm, startup) at the corner crossings, recorded in records/crossings.txt |
| `make mismatch` | the ratio bench over 100 mismatch samples, recorded in records/mismatch.txt |
| `make noise-split` | the output noise from 1 Hz to 1 kHz at tt and code 28, split by block, device and source (flicker, thermal, shot) and checked against the filter bench's noise deck, outside CI, recorded in records/noise_split.txt |
| `make plots` | redraws the datasheet plots in doc/ from the filter and whole runs at tt of the last `make test` |
| `.ci/run` | what CI runs: checks the tools, prints signoff/pending and runs `make test` |

Benches are in benches/, as ngspice decks or Python command benches that write their own decks. A single bench is run at one corner with `signoff sim signoff/vanbiq.toml BENCH --corner CORNER`, and leaves its decks and logs under build/signoff/.

### 4.1 Records outside CI

Runs too long for CI are make targets. Each writes its output to records/, and the file's first line names the commit of the circuit it ran on. The table below gives the last record of each.

| Record | Run | Result |
|---|---|---|
| ratio over 100 mismatch samples | `make mismatch`, tt, extracted DDTAs, commit b3fb229 | 98 samples ran, with a ratio error of -2.81 to +4.70% (mean +0.98%, sigma 1.59%), and 3 of them outside the row's 4%. In samples 69 and 79 the kicked oscillation died, and N1 settled 56 mV above and 45 mV below VCM |
| cold search from EN | `make calibration`, extracted DDTAs, commit 36e9faf | ran through at tt, slow_cold and fast_hot, with codes 27, 22 and 28, last counts 146, 143 and 142 against TARGET 143, and 47.9, 45.7 and 47.3 ms from EN to DONE |
| warm start with the product's kick | `make warmstart`, extracted DDTAs, commit 36e9faf | count errors of -0.50 and -1.15 clocks at tt and fast_hot against the steady count; slow_cold stopped at its first trial, before the keepers of design notes 4.14 |
| crossings | `make crossings`, extracted DDTAs, commit 36e9faf | the startup bench gave no settle figure at ss, 0 C, VDDD 1.32 V and 20.24 ms at ss with res bcs and cap wcs, and the kicked bench failed at ff and 0 C |
| noise split | `make noise-split`, tt, code 28, schematic DDTAs, commit 36bf7a9 | 440.6 uVrms, 93.5% of its power from the two conveyors, the summing pseudo-resistors included at 25.7% |

The ratio errors above are computed from the sample and nominal lines of records/mismatch.txt, as fc/fosc of each sample over that of the nominal run.

## 5 Files

| Path | Contains |
|---|---|
| spice/ | one subcircuit a file: rmos, vl, ddcc, ta, ddta, ngm, kick, biquad, idac, bias, comp, lshift, drv and the top, vanbiq |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | the row benches (filter, ratio, pm, startup, whole, and ctl_restart for the controller), the block decks (ddcc, vl, ta, comp, kick, kicked, ddta) and the records outside CI (calibration, warmstart, noise_split) |
| layout/ | the DDTA's layout generator, the Magic script it writes, the GDS fix for rhigh and the measurement of the drawn n-wells |
| records/ | the configuration of the runs outside CI and their recorded results |
| vanbiq/ | measurement library (spectra, THD, -3 dB search, noise and its split by source, period counting), bench fixture, trim search, leakage, n-well capacitance, the n-well diode check of the DDTA and the reduction of its extracted netlist |
| tests/ | tests of the measurement library, the noise split, the layout generator, the extraction's reduction and the n-well leakage check, the planted faults (tests/faults/) and the inputs the project writes (tests/cases/) |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table, design notes, plots and the scripts that draw them and the results table |
