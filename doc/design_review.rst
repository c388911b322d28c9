Vanbiq design review
====================

1 Findings on the plan
----------------------

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand, and
one finding was also run on a two-state behavioural model of the oscillator.
The plan was fixed before the first circuit was drawn, and no limit was eased.
The table below gives each finding with its failing case, its severity, the
fix and the test or run that covers it in this project. A run that is still
to come is named as later work.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the damping re-routed through TA1, its compression also cut the
       loop coupling, and fosc fell to 0.1 to 0.3 of f0 with N1 at the rails.
     - high
     - DDTA1 keeps its filter connection. A switched negative-gm cell of
       1.3 to 1.5 gm1 across C1 reverses the damping and limits the swing.
       The comparator is AC-coupled and self-biased.
     - The startup deck prints the N1 amplitude, the least VDS of the output
       devices and fosc/f0 at each corner. The ratio bench holds f3dB/fosc at
       one code. The run at 0.45 V, fast and hot is a crossing outside CI and
       is later work. On the schematic the first cut gave fosc/f0 of 1.015
       at tt (CI run) and 0.867 at fast_hot (startup bench run alone, before
       the comparator's Schmitt loads), so the fix does not hold at fast_hot
       yet.
   * - 2
     - A warm start waited four edges, so the restore took 13.5 to 15.7 ms
       against 10 ms.
     - high
     - A warm start applies its trial code at EN and counts from the first
       qualified edge. An edge counts only after CMP was low for one clock.
     - The whole bench measures restore_ms from EN to OSC_EN falling at each
       corner. The logic bench case with CMP at 446 Hz is later work.
   * - 3
     - One LSB is about 3 counts, so clock phase could decide the last bit and
       the model could keep another one.
     - high
     - The model takes fosc at the last step's codes from a transistor run and
       starts at the whole bench's EN time and clock phase.
     - The whole bench prints the last count beside TARGET (cold_count,
       warm_count, target). At slow_cold in the CI run (schematic) the cold
       search counted 137 and the warm start 142 at the same trial code, so
       the two ended one LSB apart. The model and its phase sweep are later work.
   * - 4
     - Decap fill would leak about 0.39 uW and push the total to 0.65 uW.
     - high
     - The flow fills with fill cells only. The power figure adds the leakage
       of the netlist that yosys maps to sg13g2_stdcell.
     - The whole bench adds that leakage to power_uw. The flow bench and its
       routed leakage are later work.
   * - 5
     - The loops could not be opened in the real biquad.
     - medium
     - W1, FB1, W2 and FB2 are ports of the biquad, joined in the analog top.
     - The pm deck probes each loop in the biquad itself, with OUT loaded by
       2 pF and the comparator.
   * - 6
     - A clock stopped during a count left the core oscillating with DONE and
       ERR low.
     - medium
     - A counter clocked by CMP and cleared through a clock echo drops OSC_EN
       and CMP_EN and raises ERR after eight CMP edges with no clock.
     - Built in the controller. The logic bench cases that stop the clock
       during build-up, a skipped period and a count are later work.
   * - 7
     - A stale warm start ended at the edge of its range with no error, and
       FIRST_BIT above 5 named absent bits.
     - low
     - ERR rises with DONE when the last count misses TARGET by more than 8,
       and FIRST_BIT above 5 is taken as 5.
     - Built in the controller. The logic bench cases are later work.
   * - 8
     - The DAC step at slow_cold and the rounding of TARGET were left out of
       the cutoff budget.
     - low
     - The budget carries 1.25% for the last step and 0.4% for rounding,
       3.4% in total against 6%.
     - The filter bench's fc_hz at each corner. The model's error at each
       corner is later work.
   * - 9
     - With a TA gain gm ro near 13 the DC gain is about 0.92 and Q about 0.66.
     - low
     - Each TA has a self-cascoded output for gm ro of 50 or more.
     - The filter bench prints dc_gain and q beside fc_hz.

2 Findings on the verification
------------------------------

A second reading of the plan and the specification raised the case below. The
pm bench on the schematic at tt confirmed it. Each loop crosses unity twice: loop 1 at 317 Hz
with 64.9 degrees and at 34.6 kHz with 75.1 degrees, loop 2 at 317 Hz with
64.9 degrees and at 31.7 kHz with 59.1 degrees. A first-crossing measurement
would have reported 64.9 degrees for loop 2 instead of 59.1.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The Tian probe in the biquad sees the outer filter loop as well, so the
       loop gain rises through unity near 320 Hz with about 66 degrees before
       it falls through unity at the conveyor's crossover. A measurement that
       takes the first crossing reads 66 degrees whatever the conveyor does.
     - high
     - pm_deg is the smallest margin over every unity crossing, rising and
       falling. The sweep must end with the loop gain below one, or the bench
       fails.
     - The pm bench prints each crossing and its margin. The measurement's
       tests hold a two-crossing loop with the worse margin in either place.

3 Findings on the first transistor cut
--------------------------------------

The first cut was read as netlists and waveforms, and short schematic decks
were run at tt, slow_cold and fast_hot. The revised verification plan was then
read by one reviewer with only the specification, the plan and the next work.
The table gives each finding and the test or run that covers it. R3 and R6
belong to the real-number model and the controller's bench, which are later
work.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R0
     - Each summing well is forward biased by about 0.25 V and leaks up to
       200 pA at fast_hot into the rmos pseudo-resistors, which vary from
       37 MOhm at fast_hot to 37 GOhm at slow_cold. The summing is resistive
       and nonlinear in band, W1 carries 15.4 mVpp of even-order error at
       fast_hot, and the rmos load N1 and N2.
     - high
     - The conveyor's input stage moves onto a local supply VL made in the
       conveyor (section 3.1 of the plan), and the pseudo-resistors are
       sized for the remaining leak.
     - The ddcc block deck prints the dc sweep, the even-order error, the
       summing nodes' offset, the path's resistance and the least saturation
       margin at every corner. The thd, noise and cutoff rows.
   * - R1
     - A cold search from EN on transistors took no figure within 55 minutes
       at fast_hot, and CI took 72 minutes.
     - high
     - The whole bench starts one step from the end, with bits 5 to 1 from
       its own kicked search, and kicks the oscillator. The cold search is
       `make calibration`, outside CI.
     - CI time, given in the README. records/calibration.txt.
   * - R2
     - A kick at N1's peak before the comparator's capture sets its zero at
       the peak, and the first counted periods come out about 3% short.
     - high
     - The bench kicks N2 to its peak 0.3 ms after OSC_EN and CMP_EN rise,
       when the comparator has captured its zero with OUT at VCM.
     - Every kicked run prints OUT's distance from VCM at the first counted
       CMP edge, and checks fosc from CMP against fosc from OUT within 1%.
       The whole bench prints each counted edge with its distance to the
       nearest clock edge.
   * - R3
     - A model that takes fosc from a transistor run would test the
       transistors against themselves in last_bit.
     - high
     - The model computes fosc from its own equations.
     - Later work, with the model.
   * - R4
     - The search ends up to one step below target, so the budget's terms add
       to about -4.6%.
     - medium
     - TARGET sits half a step below the nominal count at the expected code.
     - The TARGET parameter names the ratio and filter runs it comes from.
       The cutoff row at every corner.
   * - R5
     - The level shifter's hardest supply pair and the passives against the
       transistors were never run.
     - medium
     - The crossings are run outside CI.
     - `make crossings`, records/crossings.txt. Every row of the short
       benches is met at the six crossings except start-up at ss, 0 C, VDDA
       0.45 V and VDDD 1.32 V, which gives no settle figure as at slow_cold,
       and ss with res bcs and cap wcs settles in 19.98 ms. Both are listed
       in signoff/pending with the pseudo-resistors.
   * - R6
     - An EN pulse shorter than one clock stops the oscillator but not the
       search.
     - medium
     - A sticky abort set by EN low.
     - Later work, with the controller's bench.
   * - R7
     - The TA's gm moves by +-5.5% over VCM +- 60 mV, which alone gives about
       1% THD.
     - medium
     - The TA's centre-tap correction adds a current that follows the gates'
       common mode to both sinks.
     - The ta block deck prints gm at VCM - 60 mV, VCM and VCM + 60 mV and
       its flatness at every corner. The thd row.
   * - R8
     - The conveyors give 90% of the output noise, and at fast_hot M1, M7
       and M6b sit below VDSsat.
     - medium
     - Four times the input devices' width, with the local supply.
     - The noise row at every corner. The startup bench's fosc/f0.
   * - R9
     - Oscillator runs stopped with 'timestep too small' at slow_cold and
       fast_hot near a comparator edge.
     - high
     - The comparator's Schmitt stage, whose regeneration the solver could
       not follow, became plain inverters (its noise case is W2). The mode
       drivers got long devices, whose softer edge no longer stalls the
       solver at the ngm cell's turn-on. The tolerances are unchanged.
       The cold search from EN later stalled at tt at the bias block's
       node ZR, because the reference loop rang with about 15 degrees of
       margin, and a 1 pF capacitor across the follower cured it (design
       notes, 1.8). With the comparator's hysteresis it stalled again at tt
       and fast_hot, until the hysteresis switch took its gate from a slow
       inverter (design notes, 4.13).
     - Every kicked oscillator run and the startup deck at the three corners
       in CI. The bias bench prints the reference loop's step at every
       corner, and `make calibration` records the cold search.
   * - R10
     - The ratio moved by -5.6% to +5.0% over ten mismatch samples.
     - medium
     - Long nMOS current devices in the TA, and input devices sized for
       offset.
     - ratio_mismatch in all ten samples. `make mismatch` ran 100 samples
       on the extracted DDTAs (records/mismatch.txt): 3 of the 98 that ran
       lie outside 4%, and in 2 the oscillation died (design notes, 2.11).
       Listed in signoff/pending.
   * - R11
     - A warm start without a kick counts during build-up, 3% to 4% off the
       steady count.
     - medium
     - A kick in the product when OSC_EN rises, reviewed (section 8) and
       built (design notes, 4.14). A longer wait had no room in the restore
       time.
     - `make warmstart`'s bench. Unkicked, the count fell 1.66, 1.54 and
       0.56 cycles short of the steady count at tt, slow_cold and fast_hot
       (records/warmstart.txt, schematic DDTAs). With the product's kick it
       came +0.49, +0.93 and -1.15 cycles from it (extracted DDTAs,
       design notes 4.14), so fast_hot stays in signoff/pending.
   * - R12
     - The stop band rises to -47 dB at 100 kHz.
     - low
     - The path was found: TA2's drains couple IN through its non-inverting
       input device's gate-bulk and drain-bulk capacitance into its well,
       which is W2, whose drive falls above the conveyor's unity-gain
       frequency. It is stated in the design notes and not reduced yet.
     - The filter bench prints the worst attenuation from 10 kHz to 1 MHz at
       every corner.

4 Findings on the conveyor input bias
-------------------------------------

The plan's section 3.1 was read by one reviewer with only the specification,
the plan and the netlists, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The TA's output copies share its input wells, so the TA cannot move
       to VL without losing headroom.
     - high
     - The TA stays on VDDA and its well leak is carried in the r budget.
     - The ta block deck prints the well current and its conductance against
       gm, and the least VDS with the output at VCM +- 60 mV and the inputs
       at +-90 mV, at every corner.
   * - S2
     - One fixed gate bias makes the pseudo-resistors rectify.
     - high
     - Each pseudo-resistor keeps an odd I(V).
     - The ddcc block deck's dc sweep. The thd row. A pseudo-resistor whose
       gate tracks a replica VSG below the ends' mean was built and run on
       the schematic (design notes, 4.11) and reverted until the drawn DDTA
       can take it. It is reviewed in section 7.
   * - S3
     - The pseudo-resistors' kT/C noise exceeds its budget line at 3 to
       5 GOhm.
     - medium
     - Resistance near 10 GOhm or larger summing capacitors.
     - The noise row at every corner.
   * - S4
     - Delta has almost no room at slow_cold.
     - medium
     - A shunt-regulated VL with four times the input width.
     - The vl block deck (VL, its loop gain and margin, its start-up on a
       VDDA ramp) at every corner. The startup bench.

5 Findings on the local supply and the TA
-----------------------------------------

The plan with the new sections 3.1 (local supply) and 3.2 (TA common-mode
correction) and the trial netlists was read by one reviewer with only the
specification and that plan. The reviewer ran short decks of their own on
the trial cells, with ideal bias sources.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - VL's loop, broken at the pass device's gate, crosses unity near
       100 kHz with 16 degrees of margin at tt and 22 degrees at fast_hot. A
       10 mV step on VDDA rings with 77% overshoot.
     - high
     - The compensation capacitor goes from the pass gate to VL (Miller)
       instead of to VDDA.
     - The vl block deck's loop gain and margin at every corner (Tian probe
       between the pass output and the sense input, and a VDDA ramp).
   * - V2
     - 30 mismatch seeds of the new TA give a gm sigma of 5.84%, so
       sigma(r) is about 4.1% from the TAs alone and the ratio row fails.
     - high
     - Every nMOS current device of the TA is 1.4 um x 112 um, and the
       input devices 1.5 um x 12 um. A study deck gave a gm sigma of 2.07%.
     - ratio_mismatch in all ten samples.
   * - V3
     - At fast_hot the TA's nMOS current devices ran near zero VGS and leaked,
       so gm at code 0 was 0.66 of code 30's and the DAC ran out of range at
       the passives crossing.
     - high
     - The same long nMOS devices. gm at code 0 is 0.54 of code 30's at
       fast_hot.
     - The ta block deck prints gm at codes 0, 30 and 63 at every corner.
       `make crossings`.
   * - V4
     - The TA's well leak at N1 is 1.2% of the calibrated gm at fast_hot,
       which moves r by as much between corners.
     - medium
     - The copies' pMOS cascode was removed and the input width chosen
       between leak and matching. The remaining 1.7% of gm is carried in the
       r budget, with TARGET's r taken from the middle of the corner spread.
     - The ta block deck prints the well conductance against gm. The
       startup bench's fosc/f0 at every corner.
   * - V5
     - Two conveyors with their local supplies draw 314 nA against the
       300 nA line of the power budget.
     - low
     - The final VL draws less, 151.2 nA a conveyor at tt in the ddcc
       bench, 302.4 nA for two. Halving VL's reference branch broke the
       operating point at slow_cold, so the line is 2.4 nA over, and the TA
       line has room. The power row is met with margin.
     - power at tt.

6 Findings on the warm start and the comparator
-----------------------------------------------

The warm start that lets one qualified edge pass, and the comparator whose
Schmitt stage was replaced by plain inverters, were read by one reviewer with
only the specification and the changed plan. The reviewer worked by hand and
with two numpy scripts of their own, a behavioural oscillator and a Monte
Carlo of the edge qualification with 0.15 mVrms of noise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - An unkicked warm start still counts while the oscillation grows. When
       the enable edge uses up the edge let pass, the count from a small
       start runs up to 4.7% off, about three codes, with no ERR.
     - medium
     - A kick in the product when OSC_EN rises (finding R11), built with the
       findings of section 8.
     - `make warmstart`'s bench at the three corners (design notes, 4.14).
       Listed in signoff/pending while fast_hot misses one cycle.
   * - W2
     - Without hysteresis the comparator makes several edges at a slow
       crossing with noise, and one clock of low CMP qualifies them. Below
       about 10 V/s of slope a double edge ends a count after one period.
     - high
     - About 1 mV of hysteresis at X from a shorted triode device under
       the first stage (design notes, 4.13), 1.04, 0.98 and 1.14 mV at tt,
       slow_cold and fast_hot. A debounce of four low and four high samples
       in the controller is not built yet.
     - The comp bench's hysteresis_mv at every corner, and a study deck
       with noise on a 10 V/s crossing that gave one edge per crossing
       (design notes, 4.13). The debounce, with the controller's logic
       bench, is listed in signoff/pending. CI's transients carry no noise
       and start kicked at full slope, so no CI run shows a double edge.
   * - W3
     - CMP_EN and OSC_EN rose together, so whether the switches' edge was
       qualified depended on the clock phase at EN.
     - medium
     - OSC_EN rises two clocks after CMP_EN. The product's kick follows one
       clock after OSC_EN, 0.16 ms after EN in the whole bench at tt, inside
       the reviewer's bound of 0.7 ms.
     - The whole bench's restore_ms. Both clock phases in the logic bench are
       later work.
   * - W4
     - EN dropped during a warm start leaves the trial code in place, with
       DONE and ERR low.
     - low
     - Keep the trial bit apart from the committed code and restore the
       previous code on abort.
     - Later work, with the controller's bench (with R6).
   * - W5
     - The comparator's slope floor is 91 V/s at 290 Hz, not 150 V/s, and
       the wideband noise that matters is the first inverter's, not kT/C.
     - low
     - The slope floor is stated as 90 V/s. The first inverter's noise at
       X is 180.1, 195.8 and 149.1 uVrms at tt, slow_cold and fast_hot, a
       fifth to an eighth of the hysteresis of W2 (design notes, 4.13).
     - The comp bench's noise_uvrms, from a .noise at every corner.

7 Findings on the tracked pseudo-resistor
-----------------------------------------

The pseudo-resistor whose gate a replica holds one VSG below the ends' mean
(design notes, 4.11) was read by one reviewer with only the specification,
the plan and a description of the change with its schematic figures. The
reviewer ran no simulation and worked each case by hand. The element was
reverted from the product before this review, because the drawn DDTA cannot
take it, and each finding below is to be met before it returns.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Each summing node's kT/C (72 uVrms on 0.8 pF) falls 84% to 95% in
       band for any resistance the start-up and load rows allow, and reaches
       W with a gain of about 2.1. No resistance value brings the noise row
       under 250 uVrms.
     - high
     - Re-plan the input noise: tie DDTA1's SA to VCM, where it sums VCM
       with VCM, and feed each of DDTA2's nodes through one capacitor of
       twice the size, weighed against the later band-pass and notch inputs.
     - The noise row at every corner, with each summing node's share
       printed. Later work.
   * - P2
     - Thirteen 40 um long nMOS, four Miller capacitors and four wells per
       element take 500 to 750 um2 each, about 16,700 to 17,700 um2 for the
       cell against 15,000 um2.
     - high
     - Drop the amplifier: couple each gate to its element's ends through
       two equal small capacitors, with its dc set once per conveyor by a
       replica through a high-impedance leak.
     - signoff/ddta.toml on the redrawn cell. Later work.
   * - P3
     - The eight element loops are not shown stable. The replica's source
       pole (16 to 32 kHz) lies below the loop's crossover near 59 kHz,
       which leaves 15 to 28 degrees.
     - high
     - Remove the loop (P2), or cut the first stage's tail about tenfold and
       shorten its mirror.
     - A Tian probe in one element's loop at the corners and crossings, and
       a 10 mV step on one end. Later work, if the loop stays.
   * - P4
     - At fast_hot the replica asks for a VSG near -0.19 V, and at VDDA
       0.45 V the gate needs 0.42 V where the second stage stops near
       0.33 V. The loop rails, the element rectifies, and R falls to about
       0.9 GOhm. The 2.63 GOhm at fast_hot against the 2 UT/I value of 8.1
       GOhm shows the gate already 37 mV short at 0.55 V.
     - high
     - About five times the current density in the resistors and the
       replica, R let float between 2.3 and 14 GOhm, and a gate stage that
       reaches within 50 mV of both rails.
     - The crossing runs at 60 mV with the gate's distance to each rail,
       the element's VSG against the replica's, R and THD. Later work.
   * - P5
     - About 5.7 mV of threshold sigma in each resistor device breaks the
       odd symmetry, about 0.5% HD2 at tt at 1 sigma, and at fast_hot THD
       crosses 1% near 1.3 sigma.
     - high
     - Larger resistor devices (about 4.5 um / 0.75 um) placed common-centroid,
       and interdigitated sensing halves or the capacitive gate of P2.
     - Filter THD on the mismatch samples at tt and fast_hot. Later work.
   * - P6
     - With the summing admittance 35 times lower at fast_hot, each pA of
       well-current imbalance on DDTA2 gives about 0.4% HD2.
     - medium
     - Delta at or below about 0.1 V at 70 C, and DDTA2's two well currents
       matched within about 2 pA, printed for both conveyors.
     - Filter THD at fast_hot and ff, 70 C, 0.45 V, with each well's
       current printed. Later work.
   * - P7
     - The second conveyor loop has 53.5 degrees at tt on the schematic, 3.5
       degrees above a row judged on extracted DDTAs.
     - low
     - Report both loops at every corner and keep margin for extraction.
     - The pm row, now on the extracted DDTAs. With the 16 um Miller
       capacitor, loop 2 keeps 56.4 degrees at tt (design notes, 5.6).
   * - P8
     - fosc/f0 spans 1.042 to 1.073 over the corners against the +-1% of r
       in the budget.
     - low
     - Print r at each corner and re-budget.
     - The ratio bench at each corner. Later work.

8 Findings on the oscillator kick
---------------------------------

The kick that the product gives the oscillator on entry to oscillator mode
(design notes, 4.14) was read before it was built by one reviewer with only
the specification and the changed plan. The reviewer ran no simulation of the
circuit. The counting figures come from a script of the reviewer's own that
integrates the plan's two-node equations with linear TAs, a tanh negative-gm
cell with k from 1.3 to 1.5, N1 settling at 52 to 69 mV and the comparator
tripping at +20 mV.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The planned kick of 1.31 pC was sized from N1's amplitude, but in
       quadrature N2 swings only Q = 0.707 of N1. With N1 at the plan's
       50 mV the kick is 1.84 times N2's amplitude, and a warm start that
       counts from the first edge counts long by 2.0 clocks (3.7 cold with
       k = 1.3).
     - high
     - The kick is sized for N2's steady amplitude on this circuit, 62.4 mV
       at tt (startup bench, extracted DDTAs). The kick cell sinks about
       40 nA for one clock, 1.23 pC or 61.5 mV on C2 at tt.
     - The kick deck (kick_charge) prints the charge at each corner, and the
       trim search prints N2's swing beside N1's. The warm-start record
       compares the count with the steady count.
   * - K2
     - A fixed charge cannot follow the amplitude, which moves with UT and k
       by up to 1.7 times over corners. Counted from the first edge after
       the kick, the count misses by +1.37 to -1.23 clocks.
     - high
     - Skip the first edge after the kick. The warm start already lets one
       qualified edge pass and counts the next two periods, and with the
       kick the edge let pass is the first one after the kick, which leaves
       0.2 clock or less by the reviewer's figures.
     - The whole bench lists every CMP edge after OSC_EN with its time from
       KICK. In the warm-start record the counted periods lay -0.29, +0.20
       and -0.47 clocks from the steady ones at tt, slow_cold and fast_hot,
       more than the reviewer's figures at fast_hot, where N2 swings 19.5 mV
       against the kick's 63 mV (design notes, 4.14).
   * - K3
     - The benches and the model start the oscillator three ways: the
       bench's ideal kick in the trim search and the ratio bench, the
       product's kick in the whole bench and steady equations in the model.
       Counted from the first edge they differ by about 2 clocks.
     - medium
     - With K2 the difference falls below 0.2 clock. The short oscillator
       runs keep the ideal kick with KICK held low, and the whole bench and
       the records take the product's kick from the controller. The model
       is to take the kick's charge from the kick deck.
     - The kick deck's charge at each corner. The model's use of it is later
       work, with the model.
   * - K4
     - KICK ends only on a clock edge or with OSC_EN. If the clock stops
       while KICK is high, the 40 nA sink drives N2 to VSS in about 0.25 ms,
       the oscillation stops after at most one CMP edge, the eight-edge
       stall counter never fires, and the sink stays on unflagged until EN
       falls.
     - medium
     - The first CMP rising edge after KICK rises clears it without a clock.
       Normally the clock ends the kick long before, since N1 moves only
       about 4 mV in one clock. With a stopped clock the reviewer puts the
       charge at about twice the intended.
     - The whole bench fails unless KICK rises and falls exactly once, and
       prints its width. The stopped clock during KICK is later work, with
       the logic bench.
   * - K5
     - The plan still had CMP_EN and OSC_EN rising together in one place,
       its list of leaf cells left the kick cell out, so it would not be
       judged, and no check held KICK to one clock, to OSC_EN and to a known
       value after reset.
     - low
     - OSC_EN follows CMP_EN by two clocks throughout, and kick is in the
       sign-off configuration's list of leaf cells.
     - signoff/vanbiq.toml. KICK's width, its gating by OSC_EN and its value
       after reset are later work, with the logic bench and the reset test.

9 Findings on the comparator's hysteresis and the bias loop
-----------------------------------------------------------

The comparator's hysteresis (design notes, 4.13) and the bias loop's 1 pF
capacitor (design notes, 1.8) were read after they were built, by one
reviewer with only the specification and a description of both changes
added to the plan. The reviewer ran no simulation of the circuit. The
figures below are the reviewer's own arithmetic and a small noise script
with an ideal comparator, with assumed oxide capacitance, matching constant
and bias currents where the plan gives none.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The positive feedback from Y1 through the second stage, OUTB and
       the slow inverter back to the first stage's source has a loop gain
       of about 8 to 75, not below one, so the comparator is a latch whose
       regeneration is slowed. The slow inverter drives about 2 fF and
       delays by about 10 ns at fast_hot and 1 to 2 us at slow_cold, so the
       solver's trouble with regeneration can return at fast_hot.
     - medium
     - Describe the stage as a slowed latch, set the inverter's delay by
       design to 0.1 to 0.5 us at fast_hot (longer delays let noise
       re-trigger), and show convergence with the mode switches toggling.
     - The comment in spice/comp.spice no longer claims a gain below one.
       The cold search ran through at tt and fast_hot with the slow drive
       (design notes, 4.13), and every kicked run in CI crosses it. The
       delay by design and a ramp of both trips are later work.
   * - H2
     - By a model with a gate line of about 0.45 pF and the follower at 10
       to 40 nA, 1 pF across the follower gives 41 to 68 degrees, not 80,
       and 80 degrees would need a line of about 0.2 pF.
     - medium
     - State the gate line's capacitance and the follower's current, and
       size the capacitor from them, or show the margin at all three
       corners.
     - The bias bench prints the step's overshoot (2.3, 3.3 and 0.2%) and
       the closed-loop peaking (0.1, 0.2 and 0.0 dB) at tt, slow_cold and
       fast_hot on the product's gate line (design notes, 1.8), which
       shows more margin than the model's range.
   * - H3
     - XMD and XMD2 add about 90 fF to R, so the enable one-shot, whose
       width is not stated, can release X with an error of tens of mV at
       slow_cold by the reviewer's estimate, and the zero then drifts
       during a count.
     - medium
     - State the one-shot's width (at least five time constants at
       slow_cold, about 120 us) and check in the comparator deck that X is
       within 1 mV of R at release.
     - The comp bench's held offset moved by 2.6 mV at tt and slow_cold
       with the hysteresis, and the kicked bench's counts by at most 0.04
       (design notes, 4.13). X against R at release is later work.
   * - H4
     - The plan's calibration section still raised CMP_EN and OSC_EN
       together, and it named a four-sample debounce that it never
       defines. By the reviewer's noise script the debounce is not needed:
       no counted crossing at full slope re-triggered with 1 mV of
       hysteresis, and 0.2% of build-up crossings passed the one-low-clock
       rule, all inside the four-edge wait.
     - low
     - OSC_EN already follows CMP_EN by two clocks. Drop the debounce, or
       define it in the controller and the model.
     - The debounce stays listed in signoff/pending until the logic bench
       decides it.

10 Findings on the controller's restart
---------------------------------------

The fault below was found by a run of the controller in Icarus, not by a
review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After the watchdog ended a search, a new search from EN without a
       reset ended at once with ERR and code 32.
     - low
     - The stall flag's gated copy is cleared with the flag.
     - The stall_restart row (ctl_restart bench).
