Vanbiq design notes
===================

Each design failure met while building the first cut and while closing the
corners is kept here with its cause and its fix, or with the reason it is
still open. Figures come from schematic runs of the benches named, at the
corner named, unless they are marked as extracted. A failure that is still
open also stands in the sign-off's pending list.

1 Simulation set-up
-------------------

1.1 n-well diodes
~~~~~~~~~~~~~~~~~

The first blocks loaded each own-well pMOS with the kit's ddnwpsub diode. The
sign-off command does not read that subcircuit, so every run of a block with
an own well stopped at netlist reading. The diodes were replaced by a
cparasitic of the well's junction capacitance. Leakage was left out, so the
runs do not carry the 1.0 pA that the kit's diode gives for a 20 um x 12 um
input well at 0.25 V and 70 C (plain ngspice, dio_tt). With the input stage
on VL, the DDTA follower run in plain ngspice with every well's capacitance
replaced by ddnwpsub (tests/test_well_leak.py) moves W's offset by 3 uV at
most and its gain by 0.064% at most at tt, slow_cold and fast_hot. The 80 um
x 12 um summing well leaks 3.37 pA at fast_hot, and both summing nodes drop
by about 155 uV together.

The first conversion used the area and sidewall terms only. A plain ngspice
run of ddnwpsub then gave 12.7 fF for a 4 um x 4 um well at 0.25 V against the
7 fF written, because the kit adds a fixed corner term of about 5 fF. The
values now come from vanbiq/nwell.py, which carries the kit's three junction
laws, and its test holds it within 1% of ddnwpsub at three sizes and biases.
The sign-off item stays open with a 'tool:' reason.

1.2 Time step too small
~~~~~~~~~~~~~~~~~~~~~~~

The first oscillator and filter transients stopped with 'timestep too small'
at tt. The bias mirror nodes had no capacitance of their own beyond the
devices', and the default charge tolerance is large against the femtocoulombs
on a 10 nA node. A wire load was added at each bias node (2 fF to 5 fF, as
drawn wiring would give) and the sign-off options were set to method=gear,
reltol=1e-4, abstol=1e-15, chgtol=1e-17 and rshunt=1e15. Every bench has run
at tt with these settings since.

1.3 gmin and the comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's input is held by a pseudo-resistor of several gigaohms. With
the default gmin of 1e-12 S, the node drifted away from the replica bias in
long transients of the comparator's block bench (schematic, tt, run while it
was designed and not kept). gmin is set to 1e-14 S for every bench, far below the
conductance of any pseudo-resistor in the design.

1.4 Time step in oscillator mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the n-well loads of 1.1 were corrected, a third of the oscillator runs
of the first CI run stopped with 'timestep too small', at tt among others.
The node named in the message changed from run to run (the comparator's X and
Y1, the bias lines, DDCC2's summing node), and so did the time, always
shortly before a comparator edge and after steps at the 20 us limit. Looser
tolerances, the trapezoidal method, a larger gmin and decoupling on the bias
lines each moved the stall without removing it, and a 5 us step limit alone
still stalled one tt run. The waveforms up to a stall showed the comparator's
Schmitt trigger starting to regenerate, with 1 fF on each of its nodes. Its
kick reaches OUT through the input coupling capacitor, which is why the
stalls were reported all over the circuit. Each Schmitt node now carries a
10 fF cap_cmim, and with the 5 us limit the four runs that had stalled at
tt and fast_hot went through. The oscillator runs and the startup deck keep
the 5 us limit. In the CI run that followed, every tt run went through, but
one fast_hot trim run stalled at the comparator's Y1 and the fast_hot startup
deck at W2, and the slow_cold trim search stalled at its first trial. These
are left for the corner work.

1.5 Length of the whole-circuit run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole bench ran a fixed 146 ms, with the warm start at 96 ms to
leave room for the slowest cold search. It took 49 minutes at tt, and the
32.768 kHz clock's 10 ns edges were most of the cost. The filter bench's
56 ms oscillator deck at tt (schematic, code 30) ran in 147 s alone, in 626 s with the clock added at 100 ns edges and
in 1330 s at 10 ns, because the simulator restarts its step after every edge.
The clock now has 100 ns edges, as a low-power 32.768 kHz oscillator gives.
The bench drops and raises EN from a small host sequence that
follows DONE, and stops the run once the two-tone window after the warm
start is over, so no time is spent waiting on a fixed schedule.

The same run also stopped its measurement with 'time must rise'. ngspice
writes two rows at the time of each digital event, and the bench now keeps
the last of them.

1.6 Whole-circuit run at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole bench ends within about 20 minutes at tt and at slow_cold, but at
fast_hot it gave no figure within its 55-minute limit in both CI runs. A
separate run of the same fast_hot deck took 197 s for its first 10 ms, close
to the 181 s of tt, and more than 35 minutes for its first 60 ms. The
simulation therefore slows once the oscillator runs at fast_hot, where the
trim and startup runs also stall the solver near comparator edges. This
bench sets the length of a CI run, about an hour against the aim of 30
minutes, and is left for the corner work.

1.7 Warm-start count during build-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The warm start counts from the first qualified edge after EN, while the
oscillation is still building up. At tt the whole bench's cold search ended
its last trial (code 31) with 136 clock cycles, and the warm start at the
same code counted 132. Both dropped bit 0 and kept code 30. At slow_cold the
cold search's last trial counted 137, equal to TARGET, so bit 0 was dropped
and the code was 28. The warm start counted 142 at the same trial code and
kept bit 0, so it ended at 29. The count during build-up differs from the
steady count by 3% to 4%, enough to move the last bit whenever the steady
count lies within four cycles of TARGET. This is open. The last_bit row will
judge it once the model exists, and a longer wait before the warm count, or a
kick that starts the oscillation at full swing, are the fixes to weigh. The
kick was taken, and it is described in 4.14.

1.8 Host clock in the whole run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole bench at fast_hot ran past its 30 minutes in a sign-off run on a
loaded machine, and took 23 minutes alone, 17 of them in the last step with
the controller. A profile of that step showed nearly all the time in the
transistor models' evaluation, with 7,398 time points in its first
millisecond where the kicked trials need about 200. The analog 32.768 kHz
clock, with 100 ns edges and its return through a bridge to the controller,
set the solver back at each edge. The clock is now an event node from a
d_osc source to the controller, and the first millisecond takes 1,617 time
points and 28 s against 150 s. With the kicked trials averaging the two
periods that the controller counts and a two-tone window of one 125 Hz
period, the bench at fast_hot took 10.6 minutes on a loaded machine and gave
the same code, count and restore time as before (code 28, count 138, 7.82
ms, schematic, signoff sim of the whole bench).

The record of the cold search at tt (`make calibration`) stopped with
'timestep too small' at 14.5111 ms, on a clock edge just after CMP had risen,
with the solver's trouble at the reference's self-cascode node ZR in the bias
block. A 5 fF capacitor on ZR did not move it, nor did a clock delay of 10 ns
in place of 1 ns. The cause was the reference loop of the bias block. IREF is
a femtofarad node, and the follower that drives the whole gate line from it
puts a second pole below the loop's unity gain, so the loop rang. A 1 pF
cap_cmim from the gate line to IREF now bypasses the follower above that
pole.

The bias bench steps IREF by 5% and follows IB1 (schematic, signoff sim).
The margins come from a copy of its deck with a Tian probe at the follower's
gate, run by hand in plain ngspice and not kept. The runs without the
capacitor were made on a copy of the circuit as at 59a8d57. In the table the
first figure of each pair is without the capacitor and the second with it.

=======================  ================  ================  ================
Figure                   tt                slow_cold         fast_hot
=======================  ================  ================  ================
phase margin, deg        15.6 / 79.8       15.0 / 79.1       60.2 / 87.9
unity gain, kHz          49.1 / 3.58       53.3 / 4.29       30.0 / 2.37
step overshoot, %        69.4 / 2.3        70.4 / 3.3        27.0 / 0.2
closed-loop peaking, dB  11.4 / 0.1        11.8 / 0.2        1.1 / 0.0
settle to 1%, us         100.5 / 65.7      100.5 / 65.8      32.5 / 26.4
=======================  ================  ================  ================

With the capacitor the cold search runs through at every corner (calibration
bench of the records, schematic, signoff sim, one job each). In the table the
first figure of each pair is the record as at 59a8d57 (`make calibration`)
and the second the run with the capacitor.

=======================  ================  ================  ================
Figure                   tt                slow_cold         fast_hot
=======================  ================  ================  ================
code                     stall / 28        24 / 24           28 / 28
count                    stall / 140       139 / 138         138 / 139
calibration time, ms     stall / 48.53     45.93 / 45.93     47.28 / 47.28
gain at fc, dB           stall / -3.131    -3.07 / -3.069    -2.852 / -2.846
run time, min            5.8               5.6               14.1
=======================  ================  ================  ================

The counts move by one within the clock's quantization. At tt the startup
bench still settles in 4.69 ms, the pm bench gives 61.41 and 53.09 degrees
against 61.41 and 53.08 without the capacitor, and the whole bench ends at
code 28 with a count of 140, a restore time of 8.152 ms and 0.2501 uW
(schematic, signoff sim). These runs predate the extracted DDTAs and TARGET
143 of 5.7.

2 Blocks
--------

2.1 Conveyor output device
~~~~~~~~~~~~~~~~~~~~~~~~~~

A single 28 um finger for the conveyor's class-A pMOS drew less current than
a 20 um one in the kit's model, in the conveyor's block bench (schematic, tt,
run while it was designed and not kept). The device is drawn as two fingers
of 14 um, and the sizing rule is kept as a comment in ddcc.spice.

2.2 Negative-gm cell at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ngm cell took one side's drain straight to N1. At fast_hot the
pair's VGS is near zero, so that drain pinned the tail and the cell gave no
current in its block bench (schematic, run while it was designed and not
kept). Both sides are now mirrored out to N1, and the pull-ups stop the
mirrors in filter mode.

2.3 Comparator and level shifter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three faults of the first comparator and level shifter were met in their
block benches (schematic, tt, run while they were designed and not kept). A
pMOS gate on the comparator's input node X leaked several times more than an
nMOS gate at the same bias and walked X, and with it the edge timing, so X
now carries one small nMOS gate only and the hysteresis sits in a Schmitt
trigger behind the first stage. The coupling capacitor's top plate, which
carries the kit's 55 mOhm series resistor, first faced X, where that resistor
beside teraohm paths stalled the transient solver, so the top plate now faces IN. A long
limiter in the level shifter coupled most of its 1.2 V step back onto the
comparator's weak output, so the limiters are now short.

2.4 Bias mirror at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A diode-connected reference sat at 60 mV drain voltage at fast_hot, and its
mirrors ran 18% high (bias block bench, schematic, run while it was designed
and not kept). The gate line is now driven by a follower from IREF, which
holds the reference drain at 0.11 V.

2.5 Conveyor at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DDTA's block bench, run on the schematic while the cell was designed and
not kept in the project, showed two faults that the first cut does not fix.
At fast_hot the DC gain from Y to W was 0.77 instead of near 1, and at
slow_cold the conveyor lost its range for inputs more than 20 mV below VCM.
Both were seen before the n-well change of 1.1, and both are left for the
corner work.

The startup bench shows the same two corners from the biquad. At fast_hot the
oscillator runs at 0.867 of f0 (595 Hz against 687 Hz at code 32), where the
plan expects 0.97 to 0.99, so r moves by about 16% from tt and the calibrated
cutoff follows. At slow_cold the transient stops with 'timestep too small' at
DDCC2's node PA, 27 ms into oscillator mode, which points at the conveyor's
input range at the oscillator's swing. Both runs were made with
`signoff sim signoff/vanbiq.toml startup` at each corner on the schematic,
before the comparator's Schmitt loads of 1.4. In the CI run that followed,
slow_cold went through (settling in 23.0 ms) and fast_hot stalled at W2. The
CI run judges every row at both corners, and its misses stand in the pending
list.

2.6 Noise
~~~~~~~~~

The budget gives 185 uVrms at OUT. The first cut gives 374.6 uVrms at tt
(filter bench at code 30, CI run, schematic). The conveyor's input-referred
noise is 419 uVrms over 1 Hz to 1 kHz in the DDTA's block bench of 2.5
(schematic, tt), where its input devices, the M3 sinks, M7 and the rmos
resistors dominate. The capacitive summing divides each input
by about two, so the devices behind it count double. The conveyor has not
been resized for noise yet, and the noise row is open.

2.7 Distortion
~~~~~~~~~~~~~~

THD for 120 mVpp at 100 Hz is 1.86% at tt (filter bench, code 30, CI run,
schematic), against the budget of 0.5%. The second harmonic dominates. The
filter bench's THD deck, rerun by hand on the schematic at tt with half the
amplitude, gave 2.0%, so the distortion is not a compression of the swing. Both TA inputs
of each DDTA move with the signal, by about 118 mVpp in common mode, while the
differential input is only 18 mVpp (TA1) and 36 mVpp (TA2). A least-squares
fit of each TA's output current, taken from C dV/dt of its integrating node,
against its differential and common-mode inputs shows a product term of 4% to
5% of the signal current, so the TA's transconductance follows its input
common mode. The likely cause is the bulk-source junction of each input
device, forward biased by about 0.25 V, whose control of the channel changes
with that bias. It has not been isolated in a block bench yet. A larger rhigh
degeneration, or a TA whose input common mode does not follow the signal, are
the remedies to try. Two runs at the same code varied the rhigh resistor
alone. Twice the length gave 1.68% and half the length 2.04%, so the
degeneration is a weak lever. The thd row is open.

2.8 Start-up at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold the filter outputs took 23.0 ms to settle within 5 mV after the
supply ramp, against 20 ms, in the startup bench of the CI run. The
oscillator half of the same run built up in 6.5 ms. The slow settling has not
been traced yet, and the pseudo-resistors of the summing nodes, which are
slowest when cold, are the first suspects.

2.9 Stop-band floor
~~~~~~~~~~~~~~~~~~~

The response at tt has a notch near 20 kHz and then rises to -47 dB at
100 kHz, where a second-order response would be below -80 dB. A path from IN
to OUT bypasses the integrators above the conveyors' bandwidth. No row holds
the stop band, but an anti-alias filter relies on it, so it is kept here for
the corner work.

2.10 Oscillation amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan expected about +-50 mV at N1 in oscillator mode. The startup bench
gives 92.4 mV at tt (CI run, schematic), with k between 1.32 and 1.46 in the
ngm cell's block bench (schematic, run while it was designed and not kept). The least VDS of a saturated
output device is then 98 mV, just under the 100 mV headroom rule, although
both integrators stay linear enough that fosc is 1.5% above f0.

2.11 Ratio over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The ratio of cutoff to oscillation frequency moved by -5.6% to +5.0% over
ten mismatch samples at tt, against 4%, in the CI run. Conveyor offsets shift the
operating points of the two transconductors differently in the two modes, and
the ngm cell's own offset changes the amplitude. No matching work has been
done on the first cut, and the row is open. The bench's nominal run sets
the MOS mismatch parameters to zero but keeps the capacitors' and resistors',
so the nominal ratio itself moved by 0.1% between samples (1.0419 to
1.0431).

With the TA's long nMOS current devices and input devices sized for offset
(design review, R10), the ten samples of CI gave -1.61% to +3.06% on the
schematic. The record of 100 samples on the extracted DDTAs (`make
mismatch`, commit b3fb229) ran 98 of them, with -2.81% to +4.70%, a mean of
+0.98% and a sigma of 1.59%, and samples 35, 39 and 82 outside 4%. The mean
lies one percent above the nominal, so the mismatch also moves the ratio's
centre. In samples 69 and 79 the kicked oscillation died within two
periods, and N1 settled 56 mV above and 45 mV below VCM. The likely cause,
read from those two waveforms and not yet shown by a block deck, is that in
oscillator mode the second integrator holds N1 at the dc that cancels
DDTA2's offset, while the ngm cell's negative conductance, centred on VCM,
is compressed that far from it. The controller would then raise
ERR with no CMP edge. This is open. A wider linear range of the ngm cell, or
its reference taken from N1's own dc in place of VCM, are the cures to
weigh.

2.12 Sources of IREF and VCM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every testbench of the filter feeds IREF from an ideal 10 nA source and VCM
from VDDA/2 through 10 kOhm, so neither pin's load on its source showed in a
bench. The IREF pin is the drain of the reference sinks, held one follower
VGS above their gate line. At slow_cold that VGS is large and the pin rises
close to VDDA, where a pMOS mirror on VDDA, the only analog supply, runs
short of headroom and delivers less than 10 nA, and every bias and trim
current follows it down. Each conveyor's local-supply reference draws on
VCM, so the pin draws a few nA in filter mode, and a source impedance of
tens of megohms moves VCM, the DC gain and the cutoff. These were seen in
power-up and source-impedance runs outside the benches, which are not kept.
The circuit is unchanged, and the ports table of the README states what each
source must do.

3 Controller
------------

The controller maps to 314 sg13g2_stdcell cells, 66 of them flip-flops,
against a budget of 150 cells. The eight-bit cycle counter, the last count
kept as a status output, the ten-bit no-edge watchdog and the stall watchdog
take most of it. Its leakage is still small against the power limit, and the
whole bench adds it to power_uw.

TARGET came out at 137, not the plan's 134. The ratio bench gives
r = 1.042 to 1.043 at tt, code 32 and no MOS mismatch, because the filter's
Q of 0.749 and the oscillator's amplitude both move r away from one.

3.1 Search after a stopped clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A search started by EN after the stopped-clock watchdog had ended the last
one, with no reset between, ended two gated clocks after its start with ERR
and code 32. The behavioural oscillator of the ctl_restart bench gives
code 28 from reset. Only a second EN pulse calibrated.

The gated domain's two-flop copy of the stall flag was reset only by RST_N.
The watchdog ends the search, the gated clock stops with that copy still
high, and the new search's stall_clear cleared the flag but not its copy.
On the search's second gated clock the watchdog branch read the old copy
and aborted. The copy is now cleared by the same reset as the flag.

The ctl_restart bench (Icarus, logic alone, signoff sim) stops the clock
20 ms into a cold search, starts it again 30 ms later with EN low, and
raises EN 1 ms after that. It counted 2 failed checks before the change
(code 32, ERR high) and none after it (code 28, last count 142, ERR low).
After the change the whole bench at tt, with the controller in d_cosim
(extracted DDTAs, signoff sim), ended at code 27 with a last count of 145,
a restore_ms of 6.992 and a fc_gain_db of -3.187, against 6.99 ms and
-3.19 dB in the CI run of commit 5ed8218. Its power_uw rose from 0.256 to
0.2571 uW, because the controller maps to 323 cells instead of 320 and
leaks 0.73 nW more (yosys with the typical Liberty).

4 Corners and mismatch
----------------------

4.1 Kicked oscillator runs
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's oscillator runs grew the oscillation from the switches' own
kick and averaged eight periods, about 56 ms of simulated time each, and the
whole bench ran a cold search from EN, which gave no figure within 55 minutes
at fast_hot. Every oscillator run in the benches now starts kicked. CMP_EN
rises two clocks before OSC_EN, the comparator captures its zero with OUT at
rest, and 0.3 ms after OSC_EN a charge pulse from the bench lifts N2 to its
peak, which leaves N1 and OUT at VCM with full slope. One period is skipped
and the next ones are averaged, about 13 ms of simulated time. At tt the
kicked trim search reproduced the first cut's code 30 and its cutoff of
495.0 Hz (filter bench, schematic, first-cut cells), and the kicked ratio
runs gave the same ratio errors sample by sample, so the kick does not move
fosc. The filter bench at tt then took 6.3 minutes.

4.2 Whole bench from one step before the end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole bench takes bits 5 to 1 from its own kicked search and runs the
whole circuit from a warm start with FIRST_BIT = 0, kicked 0.5 ms after EN.
The host stops its clock 0.2 ms after DONE, because the controller gates the
clock inside anyway and the 32.768 kHz edges were most of the cost of the
two-tone window. The last step then ran 4.4 minutes at tt.

The first runs of this bench ended with ERR. The warm start counted from the
first qualified CMP edge, and that edge came 20 to 50 us after the enable,
before the kick: the mode switches' own charge moved OUT by 1 to 3 mV from
the comparator's freshly captured zero. The count ran from that edge and
came out 113 against a steady 137. The controller now raises OSC_EN two clocks
after CMP_EN, and a warm start lets one qualified edge pass before it counts,
as every trial after a code change does. Both changes were reviewed first
(design review, section 6). With them the whole bench at tt (schematic,
`make`, 10.4 minutes) kept code 30 with a last count of 135 against TARGET
137, restored filter mode 5.77 ms after EN and gave -2.95 dB at 500 Hz. Its
first counted CMP edge lay 0.09 us from a clock edge, so that count could
have come out one higher at another clock phase.

4.3 Solver stalls at the comparator's edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every reproduced 'timestep too small' fell on the same moment: X crossing
the replica level, Y1 rising through about 0.25 V and the Schmitt trigger
starting to regenerate. The node named in the message (IB2, W2, N2, ZR, A2
or X) changed from run to run and was incidental. Nothing physical is fast
there, since the edges take a microsecond or more, but Newton failed on the
first step across the edge and at every smaller step down to 1e-17 s. The
matrix spans more than 1e16 in conductance, and the sparse solver keeps its
pivot order. A stall of mismatch sample 4 at tt went away with any change
that weakened the regeneration, and a stall of the startup deck at slow_cold
went away only with KLU or without the Schmitt trigger. The comparator's
Schmitt stage is now a chain of plain inverters. Every kicked run then
finished at the three corners (kicked bench, schematic, first-cut conveyor
and TA). One startup run at tt with a 20 us step limit still stalled at an
inverter edge, so the 5 us limit stays. The comparator without hysteresis
was reviewed afterwards, and its noise case (W2) is met in part by the
hysteresis of 4.13.

4.4 TA transconductance over common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TA's gm fell by 5.5% from VCM - 60 mV to VCM + 60 mV at tt. Study decks
with ideal sources isolated the cause: the bulk transconductance,
(n - 1)/n of I/UT, falls as the wells rise toward VDDA. With VDDA moving
with the common mode, so that VSB stays constant, the slope fell to 0.7%.
The sinks' output conductance added about 0.7%, and neither the rhigh's
length nor the forward-biased junction at tt mattered. The rhigh is now split
into two halves whose tap follows only the gates' common mode, and a
zero-body-bias pMOS turns that into a current which an nMOS mirror adds to
both sinks. The review of that change (V2, V3) showed that the first sizes
gave a gm sigma of 5.84% over mismatch and ran the nMOS current devices near
zero VGS at fast_hot, so every nMOS current device is now 1.4 um x 112 um and
the inputs 1.5 um x 12 um. The ta block deck gives a flatness of 0.67%,
0.77% and 1.17% at tt, slow_cold and fast_hot (schematic), and a study deck
of one TA over 30 mismatch seeds gave a gm sigma of 2.07%.

In the biquad's THD deck at code 30 and tt, the first version of this TA
raised THD from 1.86% to 2.26%, because the first cut's gm slope had partly
cancelled the conveyor's even-order error. With every rmos replaced by a
linear 1.2 GOhm resistor as a control, THD fell from 0.89% to 0.15%. The TA
and the conveyor's local supply are needed together.

4.5 Negative-gm cell with the new TA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the new TA, the kicked run at fast_hot decayed from 58 mV to 2.8 mV at
N1, so the ngm cell's k fell to about 0.72 there. The cell's tail had been
sized against the first cut's ISET diode. A subthreshold tailed pair's gm
follows its tail current over UT, while the TA's gm follows its rhigh
degeneration, so the two part over the corners.

4.6 Stop band
~~~~~~~~~~~~~

The response rises to about -45 dB at 100 kHz (schematic, tt, code 30, new
TA). An ac run that printed each node's transfer from IN showed N1 attenuated
by more than 100 dB there, while OUT, which is W2, carried -47 dB. The path
is inside DDTA2: IN is the well of TA2's inverting input, its drains d1 and
d2 swing 0.14 of IN at 100 kHz, and they couple through the gate-bulk and
drain-bulk capacitance of TA2's non-inverting input device into its well,
which is W2. Above the conveyor's unity-gain frequency W2's drive falls, and
the coupling, about 60 fF against W2's 2 pF load, sets the floor. The
filter bench prints the worst gain from 10 kHz to 1 MHz at every corner. A
cure, such as an RC after OUT or a TA whose non-inverting well is not W2, is
not built.

4.7 Count drift at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_hot with the first-cut conveyor, CMP's periods relaxed from 2208 us
to 2120 us while OUT's were settled from the first one. The comparator's
AC-coupled zero re-centres on the oscillation's mean, which sat about 13 mV
above the rest level because N1 peaked at +53 and -27 mV, the conveyor's
even-order error of R0. It decided the last bit there (137.08 counts against
TARGET 137). A longer pseudo-resistor or a stacked capture switch in the
comparator did not cure it, and the cure is the conveyor's.

4.8 Conveyor on its local supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The conveyor's input devices M1, M7 and M5 now have their sources on a local
supply VL (spice/vl.spice, inside the conveyor), while the class-A output and
the mirror stay on VDDA. The input devices are four times wider. The summing
offset is about the net well current times the path's resistance, and the
even-order error follows it, so VL is placed near the zero of the net well
current. Study runs with an ideal VL and linear 10 GOhm resistors put that
zero at VL - VCM of about 57 mV at tt and 43 mV at fast_hot. VL is therefore
made by two sense devices in series. MF, at about ten times the density of
MG whose source is on VCM, holds VL about 45 to 53 mV above VCM with the
threshold cancelled. MH, on a 2.5 nA self-cascode, takes over at slow_cold so
that the input sinks keep some VDS. The first VL sat one input VSG above a
fixed 0.1 V reference, 117, 189 and -4 mV from VCM at the three corners, and
gave 9.5 mVpp of even-order error at slow_cold.

The review of VL (design review, V1) found 16 degrees of loop margin at tt
with the compensation capacitor to VDDA. It now goes to VL, and the vl bench
gives 65.7, 73.3 and 64.0 degrees at tt, slow_cold and fast_hot (schematic,
bench run while the cell was designed and not kept). The ddcc bench in
DDCC1's connection gave an even-order error of 0.008, 0.79 and 0.03 mVpp at
tt, slow_cold and fast_hot, against 7.2, 5.6 and 15.4 mVpp for the first cut
(schematic, same runs).

The pseudo-resistors are still the first cut's single antiparallel pair.
Their resistance spans about 1000 times over the corners (0.046 GOhm at
fast_hot, 42 GOhm at slow_cold at the summing node), so none of three
attempts met the 2.3 GOhm at fast_hot that keeps them from loading N1 and N2
and from making the summing resistive in band:

1. Stacks of two to six first-cut elements on the first VL. Leak times
   resistance grew with the stack: 1.55, 41.8 and 0.84 mVpp with three
   elements at tt, slow_cold and fast_hot.
2. A three-element stack on the final VL. It met the block deck and fixed
   the filter at fast_hot (DC gain 0.934, THD 0.76%), but the whole filter's
   operating point no longer converged at slow_cold.
3. A pair held by a gate diode on its common node. At fast_hot the diode sat
   at about 3.5 mV and the resistance no longer followed its bias, and the
   replica's VSG spread by about 230 mV between corners, more than the room
   between the common node and a sink.

A power-up bypass across each resistor for the slow settling at slow_cold
also broke the operating point there and was removed. The filter bench at
fast_hot therefore still shows a DC gain near 0.8, and the filter at
slow_cold settles slowly, with N2 still moving by about 0.45 mV/ms at 25 ms
(startup bench, schematic).

4.9 Mode drivers and the solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the conveyor on VL, the kicked run at trial code 28 at tt stopped with
'timestep too small' at the bias's node ZR 3 ns after OSC_EN rose, in the
filter and whole benches of a sign-off run. The 10 ns edge from the bench
reaches the mode switches and the ngm cell's enable through two minimum-length
inverters, whose sub-nanosecond edge coupled into the bias lines at the ngm
cell's turn-on. With a 100 ns edge from the bench, or with 4 um long devices
in the drivers, the same deck ran through. The drivers now have the long
devices, since the product's edge is the driver's and not the bench's.

4.10 Negative-gm cell against the total damping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A block deck of the ngm cell and a deck of the biquad's admittance at N1 at
resonance, run on the first-cut conveyor with the new TA (schematic, run
while the cell was studied and not kept in the project), gave k against the
TA's gm of 1.33, 1.25 and 1.22 at tt, slow_cold and fast_hot, and against
the total damping at N1 of 1.02 at fast_hot at code 32 and 0.92 at code 16.
At fast_hot the pseudo-resistors add 10 to 12 nS of damping at N1. A tail
boost that follows the pseudo-resistors' leakage raised k against the total
damping to 1.23 to 1.29 at fast_hot, but it is a change of structure tied to
those pseudo-resistors, and it was studied on the first-cut conveyor. It is
not in the product. The ngm cell keeps its tail at 0.67 of the TA's ISET
input, and with the conveyor on VL the kicked runs grow at every corner
(results table of the datasheet, sign-off run).

4.11 Pseudo-resistors held over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A summing pseudo-resistor held over corners was built and run on the
schematic. It is not in the product, because the drawn DDTA cannot take it
yet (below), and its netlists stand in the history as the merge that the
next commit reverts. Each element is two pMOS back to back
in one well on their common node M, with their gate G held one replica VSG
below the mean of the element's two ends. The replica is XMF, a source
follower of the same type and length at a set current density. A two-stage
amplifier drives G until XMF's source equals (A + B)/2, so the resistors' VSG
equals XMF's at every corner, and the element's resistance is 2 UT over the
resistors' share of XMF's current instead of following exp(VT/nUT).
Because G moves with the mean of the ends, the element depends
on A - B alone: it is odd and does not rectify at any common mode (design
review, S2). The amplifier senses A and B on the wells of a bulk-driven pair,
which draws no gate current from the summing node, and the pair's gates sit
on GBB, a diode one VSG below VCM in the conveyor, so its sources stay within
about 50 mV of its wells at every corner. The 240 mV by which the resistors'
VSG has to move between slow_cold and fast_hot (+103 and -134 mV) is then
carried by the amplifier's output stage, which is the only node that has the
room.

The options weighed before it were these.

1. One gate from a replica, fixed against VCM (the plan's first form). Each
   device then conducts from its higher end, and a study deck with the gate
   on an ideal replica gave an even-order error of 86 to 128 mVpp over
   +-60 mV in the ddcc bench at the three corners.
2. A replica diode hung from the common node, gates one VSG below it (the
   review's suggestion and the third attempt of 4.8). The diode's current
   has to leave the floating node, and its VSG moves by about 230 mV over
   the corners at a fixed density, which fits neither below a 0.225 V
   common node at slow_cold nor at the negative VSG that fast_hot needs.
3. Open-loop level shifters from the ends. A pMOS follower only shifts up;
   shifting down needs a diode (point 2) or an nMOS follower, whose body
   effect leaves about a quarter of the common mode on the gate, again a
   rectifier.
4. One averaging buffer per summing node driving a single resistor that
   carries no signal. Its offset lands on the summing node, four times its
   gate-referred offset for a bulk-driven input, and moves W by twice that.

In the chosen loop an amplifier offset only moves the element's resistance,
by about 3% per mV. Study decks with an ideal amplifier gave the corner
spread and the even-order error of this element before it was built:
tracking S itself (tanh) compressed the element so much that the summing
nodes' leak offset gave 7 mVpp at fast_hot, and tracking the mean gave
1.8 mVpp, set by the same offset and the element's remaining curvature.

The element is sized for about 5 GOhm at tt, below the review's 10 GOhm
(S3), because the start-up bench settles on the summing nodes' time
constant: at 10 GOhm the settling took 13.0 ms at tt and 17.3 ms at
slow_cold (schematic, the same design with half the resistor width), against
20 ms, while a 10 GOhm version gave 469 uVrms at tt against 476 now, since
the conveyor's own devices dominate the noise (below). The floor is set at fast_hot by
100/gm of the integrators, about 2.3 GOhm.

Two details came out of the corner runs. With its output load and tail at
4 um by 16 um, the amplifier stopped gmin stepping at slow_cold, and the
filter bench's trial run then started from a transient operating point with
N1 190 mV low; at 1 um by 4 um it converges. The common node M needs a dc path
of its own when G is far off during gmin stepping, so two keepers at zero
VSG on M (0.15 um by 4 um) are added; without them the trial at code 16
still needed a transient operating point. The keepers carry about a quarter
of the element's current at fast_hot and nothing measurable elsewhere.

The ddcc bench now also prints the resistance at node B (its rise over the
mean of Y2 and W, since the loop holds it at node A), and the I(V) of one
more element from VCM, biased like the conveyor's (schematic):

=================  ======  =========  ========  ================
Figure             tt      slow_cold  fast_hot  fast_hot, 0.45 V
=================  ======  =========  ========  ================
element, GOhm      5.19    6.93       2.63      2.60
node A, GOhm       2.56    3.48       0.80      0.79
node B, GOhm       2.61    3.47       1.35      1.33
element at 60 mV   1.20    1.25       1.02      1.03
resistors' VSG     +2 mV   +103 mV    -134 mV   -133 mV
even-order, mVpp   0.12    0.60       0.84      0.83
chord gain         0.998   0.998      0.983     0.982
=================  ======  =========  ========  ================

The element at 60 mV is its current at +-60 mV over its small-signal line.
The first cut's element gave 1.59 and 42.2 GOhm at node A at tt and
slow_cold and 0.046 GOhm at fast_hot and 0.45 V, and 0.008, 0.81 and
0.11 mVpp. The even-order error now
comes from the summing nodes' leak offset (1 to 3 mV at fast_hot, from the
wells and about 0.25 pA of the resistors' own gate current) times the
element's curvature. Four elements and GBB draw 23.7 nA more from VDDA per
conveyor at tt (ddcc bench, 174.9 against 151.2 nA), about 24 nW for the
two conveyors at 0.5 V.

The filter, startup and pm benches then gave (schematic; the first figure of
each pair is the new run, the second the last run before it):

=====================  ================  ================  ================
Figure                 tt                slow_cold         fast_hot
=====================  ================  ================  ================
code                   29 / 28           24 / 24           29 / 28
fc, Hz                 501.7 / 493.4     499.1 / 495.6     505.0 / 501.3
THD, %                 0.34 / 0.32       0.35 / 0.17       0.59 / 2.48
noise, uVrms           475.6 / 474.9     524.3 / 489.1     621.0 / 345.3
dc gain                0.988             0.982             0.985 / 0.79
settle, ms             7.25 / 4.68       10.04 / none      3.38 / 1.66
osc, ms                7.51 / 7.49       4.20 / 4.20       5.57 / 10.63
fosc/f0                1.042 / 1.041     1.055 / 1.057     1.073 / 0.962
phase margin, deg      61.8, 53.5 /      64.6 / 64.6       65.2, 65.4 /
                       61.4, 53.1                          62.3, 57.8
=====================  ================  ================  ================

At the crossings the startup bench gave a settle of 10.04 ms at slow_cold
with VDDD at 1.32 V (no settle before) and 11.81 ms at ss with res bcs and
cap wcs (19.98 ms before). At fast_hot and 0.45 V it gave 3.22 ms, an
oscillator build-up of 4.66 ms and fosc/f0 of 1.074 (1.69 ms, 4.69 ms and
0.961 before). N1 now swings 79 mV there instead of 18.5 mV, since the
resistors no longer damp it, and the TA's nMOS cascode is left with 27 mV of
VDS at the peaks (69 mV before), a headroom the TA's owner should look at.

The noise at tt is unchanged because the resistors were not its main part.
Device shares from the filter bench's noise deck at code 29 (schematic):
conveyor input devices M1, M7 and M5 40%, the M3 sinks 31%, the
pseudo-resistors 16% (22% with the first cut's element), the TAs 5%. At
fast_hot every conveyor term grew by about 1.8 times (345 to 621 uVrms):
the wells' own conductance, about 2 GOhm at each summing node there, now
competes with 2.6 GOhm resistors instead of 0.09 GOhm ones, so the
conveyor's feedback at low frequency, which runs through the resistors,
falls. The noise row therefore rests on the conveyor's input stage (review,
R8), not on the resistors.

The DDTA's layout generator (layout/ddta.py) does not yet draw the new
element: its groups name the first cut's xr*/xma and xr*/xmb, and with the
element's 17 devices it reports that no row width routes without
collisions. It needs its groups and rows updated before the drawn DDTA and
its LVS follow this netlist. A three-element stack of the first cut's
element alone drew to 16,228 um2 against the area row of 15,000 um2, and
this element adds 14 devices, among them 40 um long nMOS, to each of the
eight positions, so the drawn DDTA must be replanned around it. A fresh
review of the element is in the design review, section 7.

4.12 Output noise by source
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise split bench (benches/noise_split.py, run by ``make noise-split``)
runs the filter bench's .noise deck at a given code with one summary per
point, so that ngspice keeps every noise source of every device, and adds
each source's power from 1 Hz to 1 kHz. The sources add to 99.98% of the
total power, and the small remainder comes from interpolating each density
on its own. The bench also runs the filter bench's own noise deck at the same
code and fails if the two totals differ by more than 0.1%. At tt and code 28
both give 474.943 uVrms, and at slow_cold (code 24) and fast_hot (code 28)
the split gives 489.1 and 345.3 uVrms, the filter bench's figures. A 10 ms
transient at rest in filter mode gives the power drawn from VDDA and VDDD,
0.187 uW at tt, to which the controller's 0.063 uW of leakage adds to make
the 0.250 uW of the power row. One run at tt takes 42 s.

The split at tt by block is given below (noise split at tt, code 28,
schematic, records/noise_split.txt). Others are the DAC, the ngm cell, the
comparator, the level shifter, the mode switches and the bench's source
resistors.

=======  ======  =====  =======
Block    uVrms   Share  Flicker
=======  ======  =====  =======
DDCC1    281.0   35.0%  32.7%
DDCC2    366.2   59.4%  31.9%
TA1      69.9    2.2%   22.3%
TA2      87.2    3.4%   60.2%
bias     1.8     0.0%   6.7%
others   2.6     0.0%   0.5%
=======  ======  =====  =======

Over all sources the power at tt is 32.9% flicker, 66.9% thermal and 0.1%
shot noise (48.4%, 51.6% and 0.0% at slow_cold, 31.5%, 68.3% and 0.2% at
fast_hot). The devices of both conveyors and both sides are merged in the
table below, which gives each one's share of the output power at the three
corners (noise split at the filter bench's codes, schematic) and its
voltage at tt.

==================  ==========  ===========  =========  ========
Device              tt, uVrms   tt           slow_cold  fast_hot
==================  ==========  ===========  =========  ========
M3                  254.7       28.8%        35.4%      25.4%
pseudo-resistors    223.6       22.2%        1.2%       15.6%
M1                  206.6       18.9%        20.3%      19.9%
M7                  162.3       11.7%        12.6%      12.2%
M6                  122.9       6.7%         13.4%      10.6%
M5                  118.4       6.2%         11.6%      9.7%
TA M5 and M6        94.7        4.0%         3.8%       4.9%
other devices                   1.5%         1.7%       1.7%
==================  ==========  ===========  =========  ========

The review's reading (design review, R8 and P1) holds in part. Each summing
node's kT/C reaches OUT through its pseudo-resistors, which give 22.2% of the
power at tt, 15.6% at fast_hot and 1.2% at slow_cold, where their 42 GOhm put
most of it below 1 Hz. The junctions of the summing wells give under 0.1%.
The conveyors' own devices carry the row. M3, M1 and M7 give 59% at tt, and
with the second stage's M5 and M6 72%, so the output would still carry
419 uVrms at tt with silent pseudo-resistors. The input devices' noise is
mostly thermal (76% for M1 and M7), which a bulk-driven stage in weak
inversion sets by its current and not by its area.

Three attempts were made, each in a scratch copy of the branch with only
spice/ddcc.spice changed, and none of them is in the product.

a. Four times the gate area of M1, M7 and M3 as width (M1 128 um in 16
   fingers, M7 80 um in 8 fingers, M3 7.2 um). The summing wells' load goes
   from 138 fF to 415 fF for a well of about 260 um x 12 um, scaled with the
   fingers it holds. M3's mirror ratio grows with its width, so each
   conveyor draws 394.2 nA against 151.2 nA (ddcc bench at tt).
b. The four summing capacitors at four times their area (32 um x 32 um),
   with the pseudo-resistors as they are.
c. Both.

Each attempt ran the noise split at tt and code 28 and the pm bench at tt
(schematic, scratch copy), and the branch itself ran the same way. The table
below gives the total, the rows that moved, the phase margins and the power. The power row's estimate is the
split bench's power at rest plus the controller's leakage.

=========================  ============  =============  ============  ============
Figure                     today         a              b             c
=========================  ============  =============  ============  ============
noise, uVrms               474.9         469.5          312.8         237.8
M3, uVrms                  254.7         204.2          182.5         106.1
pseudo-resistors, uVrms    223.6         224.0          64.6          64.5
M1, uVrms                  206.6         155.1          146.3         78.8
M7, uVrms                  162.3         121.8          114.9         61.8
M6, uVrms                  122.9         206.3          84.9          103.6
M5, uVrms                  118.4         185.8          80.5          91.8
flicker share              32.9%         42.4%          42.0%         51.2%
pm, loop 1 and 2, deg      61.4, 53.1    64.3, 64.4     42.6, 34.0    62.4, 51.1
power at rest, uW          0.187         0.430          0.187         0.430
power row estimate, uW     0.250         0.493          0.250         0.493
run time, split and pm     42 s, 19 s    32 s, 14 s     54 s, 18 s    33 s, 16 s
=========================  ============  =============  ============  ============

Width alone moves little. The fourfold current cuts the input-referred noise
of M1, M7 and M3, but the wider devices and their well load each summing
node, which raises the conveyor's noise gain from the summing node to W, so
M5 and M6 grow by about 1.6 times and most of the gain is lost. The larger
capacitors alone cut every conveyor term by about half in power and the
pseudo-resistors' share about twelvefold at no power, but the higher
feedback factor takes loop 2 to 34.0 degrees. Both together bring the split
under the row at tt, and the heavier summing node returns the margin to
51.1 degrees.

Attempt c was taken further in its scratch copy (schematic), with the
results below.

- Filter bench at tt: code 32 (28 today), fc 487.8 Hz, THD 0.29% and
  235.6 uVrms, which meets the row at tt (365 s).
- Noise split at slow_cold, code 24: 413.0 uVrms (489.1 today), of which M6
  gives 37.2% and M5 28.9%. At fast_hot, code 28: 226.8 uVrms (345.3 today).
- Filter bench at slow_cold: no figure, because the kicked trial at code 16
  gave only two CMP edges.
- pm bench: 66.1 and 66.4 degrees at slow_cold, 67.2 and 61.8 at fast_hot.
- startup bench at tt: settling in 14.99 ms against 4.68 ms in the CI run of
  the datasheet, since the summing nodes' time constant is four times longer.
- ddcc bench: at tt M3A sits 4.2 mV below saturation with Y2 60 mV below
  VCM, where the least margin today is 11.7 mV, and the even-order error is
  0.29 mVpp (0.008 today). At slow_cold the summing offset at SB is -10.5 mV (-1.6 mV
  today) and the even-order error 2.49 mVpp (0.79 today).

The row's 250 uVrms is therefore in reach at tt and fast_hot within the power limit,
with about 0.49 uW against 0.6 uW, but attempt c does not meet the row at
every corner and does not fit the area. At slow_cold the second stage's M5
and M6 give two thirds of the power, because their noise reaches the input
through the first stage's ratio-set gain and so does not fall with the wider
input devices. The other terms alone give about 241 uVrms there, so M3, M1,
M7 and VL have to fall as well. The input
stage's fourfold current loads VL at slow_cold, where the summing offset and
the even-order error grow. The summing wells of about 260 um would add about
4,300 um2 to the drawn DDTA, which is 14,749 um2 against 15,000 um2, and the
4,096 um2 of summing capacitors per DDTA (1,024 um2 today) would have to lie
over the devices as today's do. The noise row stays open. What is left
is a second-stage mirror sized for noise, a VL pass device sized for the
input stage's current, the input current raised without the full width so
that the wells stay small, and then the trim search, margin and start-up at
every corner.

4.13 Comparator hysteresis
~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator now has about 1 mV of hysteresis at X, made at the first
stage's source. XMD, 27 fingers of the input device's own size with its gate
on R, sits in triode under the first stage, and XMD2, the same device, sits
under the replica's nMOS. Each lifts its source by about UT/27. While OUT is
low the first stage matches the replica, so the rising trip stays where it
was. OUT high turns on XMB, which shorts XMD, and X must then fall about 1
mV further before CMP falls. The feedback moves Y1 by that 1 mV times the
first stage's gain, about 40 mV, and the loop holds no latch like the
Schmitt trigger of 4.3. The second stage and the output inverters are
unchanged.

The target of 1 mV was set against three figures. It is five to eight times
the first stage's noise at X (below). It is small against the oscillation at
OUT, which peaks at 86 to 89 mV from VCM at tt, 77 to 79 mV at slow_cold and
+36 and -62 mV at fast_hot in the kicked runs, and against the held offsets
that the kicked bench prints, 13.3, 12.1 and -13.9 mV at tt, slow_cold and
fast_hot before the change. Because the hysteresis lies below the rising
trip, the rising edges that the controller counts move by less than 0.06 mV
at X.

The comp bench now pins X of a second comparator with a source, sweeps it
up and down around R and prints the static hysteresis (hysteresis_mv). It
also runs a .noise at Y1 with X 0.5 mV below the falling trip and prints the
first stage's noise over 100 Hz to 100 MHz, referred to X by the gain at
100 Hz (noise_uvrms). That figure includes the replica's noise through the
load's gate, and leaves out the kT/C of the coupling, whose bandwidth lies
below the oscillation. The tone's own trip gap (trip_rise_mv less
trip_fall_mv) cannot serve as the hysteresis, because it holds 8.3 mV of
delay at slow_cold and -12.5 mV of the coupling's phase lead at fast_hot
before the change. The table gives the comp bench at each corner
(`signoff sim`, commit 6f3341a, schematic cells), with the same bench run on
the circuit before the change (commit 36bf7a9) as the second figure of each
pair.

=========================  ===============  ===============  ===============
Comp bench                 tt               slow_cold        fast_hot
=========================  ===============  ===============  ===============
hysteresis, mV             1.04 / 0.00      0.98 / 0.00      1.14 / 0.00
rising trip at X, mV       -0.38 / -0.41    -0.55 / -0.58    -0.75 / -0.80
falling trip at X, mV      -1.42 / -0.41    -1.53 / -0.58    -1.89 / -0.80
noise at X, uVrms          180.1 / 177.9    195.8 / 193.7    149.1 / 147.1
first stage gain           39.7 / 38.6      43.1 / 42.1      33.6 / 31.4
held offset, mV            14.30 / 11.72    14.42 / 11.89    -7.50 / -7.58
on current, nA             6.08 / 6.38      0.142 / 0.150    72.6 / 76.2
idle VDDA, pA              15.67 / 15.66    1.361 / 1.451    449.8 / 449.9
idle VDDD, pA              1434 / 1433      175.2 / 170.4    17490 / 17490
run time, s                10.5 / 10.2      10.4 / 9.8       11.7 / 10.0
=========================  ===============  ===============  ===============

The hysteresis is therefore 5.8, 5.0 and 7.7 times the first stage's noise.
The idle currents and the on current barely move, so the power row, which is
taken with the comparator off, keeps its figure (whole bench, below). The cost is in the captured
zero. The two 12 um2 gates on R slow R's rise at enable, and the one-shot
releases X about 2.6 mV further below R at tt and slow_cold. In a study deck
of the comp bench's enable at tt, R was 7 mV short of its final value 4 us
after enable, against 1.5 mV before. At fast_hot the held offset is
unchanged.

The kicked bench ran at each corner on the extracted DDTAs (`signoff sim`,
commit 43c039f, and commit 36bf7a9 for the second figure). Every run
finished, with no 'timestep too small'. The count is 2 x 32768 / fosc from
the CMP edges of the run's waveform, since the bench prints fosc to four
digits.

=========================  ===============  ===============  ===============
Kicked bench               tt               slow_cold        fast_hot
=========================  ===============  ===============  ===============
count                      132.99 / 133.02  121.65 / 121.64  179.20 / 179.19
count from OUT             133.26 / 133.26  121.62 / 121.62  178.35 / 178.36
held offset, mV            15.24 / 13.27    14.84 / 12.14    -13.76 / -13.89
run time, s                70.5 / 58.2      78.3 / 85.7      83.6 / 110.8
=========================  ===============  ===============  ===============

The count moves by 0.04 or less at every corner. Two runs were made at a
time, so the run times vary by about 20% from load.

The startup bench at the three corners and the whole bench at tt also ran
through on the new comparator (`signoff sim`, commit 43c039f, extracted
DDTAs). The table gives the startup bench with the same bench on commit
36bf7a9 as the second figure, and at tt the figures of 5.7 instead. At
slow_cold the bench still prints no settle figure, as the pending list
states.

=========================  ===============  ===============  ===============
Startup bench              tt               slow_cold        fast_hot
=========================  ===============  ===============  ===============
settle, ms                 4.857 / 4.85     none / none      1.696 / 1.694
oscillation, ms            6.531 / 6.54     4.172 / 4.171    8.831 / 8.831
fosc/f0                    1.048 / 1.048    1.073 / 1.072    0.9671 / 0.9669
run time, s                179              207 / 198        447 / 414
=========================  ===============  ===============  ===============

The whole bench at tt ended at code 27 with a count of 145, a restore time
of 8.457 ms and 0.2535 uW on both commits, with -3.093 dB at 500 Hz against
-3.094 dB before, in 300 s against 283 s.

Two benches then ran with the comparator in the trim path, on both commits
(`signoff sim`, extracted DDTAs). The filter bench's search at fast_hot,
whose trial at code 16 is the run that failed in attempt 4 below, kept code
28 on both, and each trial's count moved by 0.11 or less (140.01 against
139.90 at code 30, 144.48 against 144.49 at code 28). It gave 496.1 Hz
against 496.7 Hz and THD of 2.529% on both, in 482 s against 447 s. The
ratio bench at tt with its ten mismatch samples gave a ratio error of -1.17
to 2.69% against -1.03 to 2.58%, in 208 s against 212 s. Each sample's count
from CMP moved by up to 0.23 (134.01 against 134.24 in sample 4), while its
count from OUT stayed within 0.003. The change is therefore in where CMP's
rising edge falls while X is still settling, not in the oscillation, and it
is a tenth of the 2.5 counts of one code step.

A study deck (not kept) swept a pinned X ten times up and down through the
trips at 10 V/s with seeded white noise (trrandom). Its level of 0.43, 2.60
and 0.32 mVrms, in steps of 1, 1 and 0.2 us, leaves the comp bench's
noise_uvrms at each corner once the first stage's noise bandwidth from the
.noise above filters it. The comparator before the change gave 1 to 9 edges
per crossing at tt and 13 to 39 at fast_hot, and one edge at slow_cold,
where that bandwidth is only 2.8 kHz. With the hysteresis every one of the
60 crossings gave exactly one edge.

Four attempts came before this circuit. The first three were run in study
decks with X pinned, as in the comp bench, and were not kept. The fourth was
run in the comp and kicked benches.

1. XMD as one 2 um by 0.3 um device gave 20.0 mV at tt, because the short
   device's threshold lies well above the input device's.
2. One wide finger at 0.5, 1 and 1.5 um length (8, 10 and 4 um wide) gave
   0.49 to 1.20, 0.12 to 0.74 and 0.79 to 4.50 mV from slow_cold to
   fast_hot. Only fingers of the input device's own width and length track
   it at every corner.
3. A short segment of the first stage's pMOS load, shorted while OUT was low,
   gave 1.22 to 4.19 mV at 0.2 um and more when longer, again without
   tracking.
4. XMD alone, without XMD2, gave 1.09, 1.02 and 1.19 mV at tt, slow_cold and
   fast_hot but put the rising trip 1.3 to 1.7 mV above the old one. At
   fast_hot the held offset is still settling during the kicked run, so X's
   slope at the rising crossing falls from 84 to 24 V/s over the run, and
   the shifted trip stretched each counted period. The kicked bench stopped
   there with CMP at 363.62 Hz against OUT at 367.47 Hz, a count 1.04 higher
   than before. XMD2 keeps the rising trip in place.

What is left of design review W2 is the controller's debounce of CMP, which
waits for the logic bench. No bench puts noise on a slow crossing, because
CI's transients carry none.

With the hysteresis and the kick of 4.14 in the circuit, the cold search
from EN (the records' calibration bench, extracted DDTAs, signoff sim) stopped
with 'timestep too small' at fast_hot at 0.6256 ms, as OSC_EN rose, and at
tt at 21.3165 ms, on a clock edge, with the solver's trouble reported at the
bias block's ZR both times. Copies of the fast_hot deck cut at 1.2 ms, run
in plain ngspice with the same start-up file, located it.

===================================================  ====================
Copy of the fast_hot deck                            At 0.6256 ms
===================================================  ====================
as recorded                                          stall
kick's gate sample replaced by a wire                stall
comparator without xmd and xmd2                      runs through
50 fF on s2                                          stall
xmb's gate through 10 MOhm and 10 fF from OUT        runs through
xmb as a 0.15 um by 2 um device                      runs through
xmb's gate from OUTB through a 4 um long inverter    runs through
===================================================  ====================

So the fast step of s2 when OUT switched xmb was what the solver could not
follow. The thin xmb would no longer short xmd at slow_cold, and a 10 MOhm
resistor has no place in the cell, so xmb now takes its gate from a slow
inverter on OUTB. With it, full copies of the cold search ran through at tt
(code 27, count 146 against TARGET 143, DONE at 48.39 ms) and at fast_hot
(code 28, count 142, DONE at 47.78 ms), and the comp bench gave 1.04, 0.98
and 1.13 mV of hysteresis at tt, slow_cold and fast_hot, as before. The
inverter adds 10.7, 1.3 and 88.6 pA of idle VDDA current there (26.3, 2.7
and 538.4 pA in all).

4.14 Oscillator kick
~~~~~~~~~~~~~~~~~~~~

An unkicked warm start counts while the oscillation is still growing, and it
counted 1.66, 1.54 and 0.56 clocks short of the steady count at tt,
slow_cold and fast_hot (records/warmstart.txt, schematic DDTAs), against the
one clock that the last bit allows (design review, R11 and W1). The product
now kicks the oscillator itself on entry to oscillator mode, as the benches'
charge pulse does, and the kick was reviewed before it was built (design
review, section 8).

The controller raises KICK on the first clock edge after OSC_EN rises and
drops it on the next, so the kick lasts one clock period, 30.52 us. KICK is
gated by OSC_EN, so EN low, reset or a stall ends it at once. A flip-flop
clocked by CMP also ends it on the first rising CMP edge, so that a clock
that stops during the kick cannot leave the sink on N2. That flip-flop is
held clear while the kick's own flip-flop is low, which also clears it in
reset. The controller now maps to 320 sg13g2_stdcell cells, 10 more than
before, and leaks 64.4 nW instead of 62.9 nW (typical Liberty).

In the analog top KICK passes an inverter pair like the mode drivers, and
the kick cell inside the biquad switches its own nMOS mirror leg onto N2.
The leg is 25 of the bias block's 1 nA units, whose gate is sampled from the
bias line by one nMOS switch. The first leg hung on the shared gate line (35
units in the bias block). When its drains leave zero at turn-on its gates
give up about 30 fC, which lifted the gate line by 10 mV for about 30 us
(kick deck at tt), and through the conveyors' bias OUT jumped by 12 mV
during the kick and rang for about 0.1 ms after it. The first CMP edge after
the kick came twice, 22 us apart (whole bench at tt, extracted). Now KICKB
opens the sample before KICKT turns the leg on, and closes it just before
the leg turns off, so the gate line sees only a spike of about a microsecond
at the kick's end and OUT stays within 1.5 mV of its level before the kick
(whole bench at tt, extracted). The held gate rises by about 18 mV instead,
which raises the leg's current by 40%, so the leg has 25 units where the
bare ratio would give 40. The switch is a stacked pair of minimum nMOS
driven from VDDD, and a pMOS holds their middle node at VDDA while off, so
that the switch on N2 has VGS = -V(N2). With KICK low the cell itself takes
only leakage, but the second driver of the pair holds its input high, and
its 4 um nMOS gates tunnel about 1.2 nA from VDDD at tt (9.9 nA at fast_hot,
a kick deck with the drivers' supply measured), which raises the whole
bench's power at tt from 0.2535 to 0.2564 uW with the controller's 1.5 nW of
added leakage.

The charge is sized for N2's steady amplitude (design review, K1). The
startup bench gives 62.4 mV at N2 against 86.2 mV at N1 at tt (extracted,
KICK held low), a ratio of 0.724 against the 0.707 of a quadrature
oscillator with Q = 0.707. The kick deck (kick_charge) switches the leg for
one clock from the top's drivers, with N2 held at VCM and at VCM -+ 70 mV,
and gives the figures below (schematic bias, drivers and kick cell). The
leak is the current that the off cell takes from N2, worst over the three
levels. The leak from VDDA runs through the lower switch into the leg and
does not reach N2. One corner takes about 5 s.

=========  ========  =======  ========  ============  ===========  =========
Corner     Charge    Current  Step on   Leak into N2  Leak from    Gate line
           (pC)      (nA)     C2 (mV)   (pA)          VDDA (pA)    spike (mV)
=========  ========  =======  ========  ============  ===========  =========
tt         1.229     40.3     61.5      0.004         2.3          7.7
slow_cold  1.215     39.8     60.7      0.001         0.02         7.0
fast_hot   1.261     41.3     63.1      0.44          197          8.3
=========  ========  =======  ========  ============  ===========  =========

The charge tracks IREF within 4% over the corners, but N2's amplitude does
not. Late in a long kicked run N2 swings 61.9, 52.5 and 19.5 mV at tt,
slow_cold and fast_hot (warm-start record), so the kick is 0.99, 1.16 and
3.2 times N2's steady amplitude there. The warm start lets one qualified
edge pass and counts the next two periods (design review, K2), and with the
kick the edge let pass is the first one after the kick. In every run below
no CMP edge came between OSC_EN and KICK, and the first edge after KICK came
0.109, 0.133 and 0.121 ms after it, so counting started at the second.

The warm-start record (benches/warmstart.py, run one corner at a time with
``signoff sim records/records.toml warmstart``, extracted DDTAs, controller
in d_cosim) takes CODE_IN from the corner's kicked search and compares the
count of the warm start with the steady count of the same trial code. The
steady count is taken from the last eight periods of a 40 ms kicked run,
because two periods after the bench's 65 mV kick are not yet steady where N2
swings far less, as at fast_hot. The interval is the two counted periods
measured between the CMP edges, which leaves out the clock's quantization.

=========  ====  =====  ======  ===========  ==============  ==========  ========
Corner     Code  Count  Steady  Count error  Interval error  Restore     Run time
                        count   (clocks)     (clocks)        (ms)
=========  ====  =====  ======  ===========  ==============  ==========  ========
tt         27    146    145.51  +0.49        -0.29           6.99        8.1 min
slow_cold  23    144    143.07  +0.93        +0.20           6.96        8.1 min
fast_hot   29    141    142.15  -1.15        -0.47           6.57        10.8 min
=========  ====  =====  ======  ===========  ==============  ==========  ========

The warm start now meets one clock at tt and slow_cold and misses it at
fast_hot. There the kick is 3.2 times N2's steady amplitude, the counted
periods are 0.47 clocks short of the steady ones, and the first counted edge
came 0.09 us from a clock edge, so the clock's phase added the rest. A
smaller kick did not help there. With 15 units in a scratch copy of the kick
cell the same warm start at fast_hot counted 141 with the periods 1.14
clocks short, and at slow_cold 143 with them 0.13 clocks short (warm start
alone at the record's code, extracted). The kick cannot follow an amplitude
that spans 19.5 to 61.9 mV over the corners, and the fast_hot case stays in
the pending list. The steady count that the record used before, two periods
after the bench's kick, is 145.33, 143.12 and 142.43 at the three corners.

The whole bench now takes the product's kick from the controller and no
longer kicks N2 itself. At tt (extracted, 5.4 minutes) it took code 26 from
its search, ended at code 27 with a count of 146 against TARGET 143,
restored filter mode 6.99 ms after EN (8.46 ms with the bench's kick 0.5 ms
after EN, 5.7) and gave -3.19 dB at 500 Hz against -3.09 dB before. About
0.06 dB of the difference comes from the two-tone window, which now lies
1.47 ms earlier after the earlier restore, and moving it 0.5 ms later
changes the figure by 0.03 dB in both runs (whole bench at tt, extracted,
both). KICK rose 30.52 us after OSC_EN, stayed high for 30.52 us and moved
N2 by -58.8 mV. The trim search's trials, the ratio bench and the filter
bench keep the bench's kick with KICK held low, and the startup bench holds
KICK low, so its build-up still comes from the switches alone. At tt the
startup bench gives a settle time of 4.86 ms, an oscillator time of 6.53 ms,
86.16 mV at N1 and fosc/f0 of 1.048, against 4.85 ms, 6.54 ms, 86.16 mV and
1.048 before the kick (startup bench at tt, extracted, both), and the pm
bench gives 63.08 and 56.41 deg as in 5.7.

After the comparator's hysteresis of 4.13 joined the kick, the warm-start
record at slow_cold (`make warmstart` at commit 36e9faf) stopped at its
first kicked trial with one CMP edge. The operating point of that deck
failed dynamic and true gmin stepping and source stepping, and the
transient operating point left OUT 193 mV below VCM, far from where the
comparator captured. Copies of the deck located it in the kick cell's leg:
with the leg removed the operating point converged, and with its gate on
VSS instead of the gate line it still failed. With the switches off the
leg's drain IK had no path but leakage. A keeper now holds IK at VSS while
KICK is low, where the leg carries nothing, and lets go with KICKB before
the switches close. The operating point then converges, the same trial gave
five CMP edges, and the kick deck gave 1.248, 1.220 and 1.319 pC at tt,
slow_cold and fast_hot with at most 0.44 pA of leak into N2 (kick_charge,
signoff sim).

In the clean-clone CI run of commit 5ed8218 the whole bench at fast_hot
stopped with 'timestep too small' at 7.06 ms (extracted DDTAs, product kick,
cause unrecorded by ngspice), so restore_time and function have no fast_hot
figure. The same deck ran through inside the warm-start record of 36e9faf.
The cause is not traced yet, and both rows are listed as pending.

5 Layout
--------

5.1 Area of the drawn DDTA
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn DDTA was DRC and LVS clean at 19,691 um2 against the 15,000
um2 row (signoff run of signoff/ddta.toml, layout bounding box). Its drawn
units added up to 11,470 um2: 3,350 um2 of upright 112 um nMOS, 2,900 um2 of
rhigh serpentines, 2,570 um2 of pMOS, 510 um2 of other nMOS and 2,130 um2 of
MIM capacitors in a row of their own and on top of the tall column. The rest
was routing channels, a 1.9 um gap after every pair of rows, a separate ring
around each upright nMOS and the column's full height.

The capacitors now lie over the serpentines and over the top of the tall
column. Their plates are on Metal5 and above, where only their own stubs
run, so they take no area of their own. They sit 0.25 um below the row's top
edge, because the Metal5 of the first track's via stack came within 0.09 um
of a bottom plate at a channel margin of 0.4 um (DRC M5.b). Upright nMOS of
one height share their ring strips, rows that face away from each other are
spaced by the devices along their edges, pMOS on one bulk net share a well,
no finger is wider than 5 um, which packs the rows better, and the column's
top capacitor reaches over the rows' left ends. The drawn DDTA is 14,749 um2
(signoff run of signoff/ddta.toml, with DRC, LVS and the planted fault
passing).

5.2 Simulation time of the extracted DDTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first drawn DDTA in the models configuration, the pm bench at tt
ran in 172 s against 14.6 s on the schematic. Magic gives each rhigh body
(the xres region) a node of its own that is joined only by capacitances, so
the extracted DDTA had 84 nodes with no DC path, held by rshunt alone. Every
operating point of the bench failed dynamic and true gmin stepping and
converged by source stepping. Each body now carries a text with the body
terminal's net (vss), which ties the node there in extraction. The body's
capacitance to the substrate is in the rhigh model already. The same layout
then ran the pm bench in 73 s, with no floating node left.

On the final layout the ddta bench at slow_cold reaches its operating point
only through ngspice's transient fallback (signoff run of signoff/ddta.toml,
extracted), which the first layout did not need with or without the body
labels. The supply figure there, 183.6 nA, is within its row.

The rest of the slowdown comes from the number of devices, because Magic
extracts each drawn finger and segment as a device of its own. The extracted
DDTA holds 84 rhigh segments and 114 MOS fingers, against 3 resistors and 54
MOS in the schematic. The startup deck cut to its first 3 ms at tt was run
in scratch copies of the folder of the layout run below. The segments make
the operating point hard, and the fingers double the Newton iterations of
each time step.

======================================  ==========  ===========  ==========
DDTA in the startup deck, first 3 ms    Whole run   Transient    Transient
                                                                 iterations
======================================  ==========  ===========  ==========
schematic                               15.0 s      8.9 s        3,772
extracted                               48.3 s      21.3 s       7,151
extracted, segments merged              22.6 s      18.5 s       6,949
extracted, segments and fingers merged  12.4 s      8.3 s        3,662
======================================  ==========  ===========  ==========

The benches below were run at tt with `signoff sim` on one core, once with
the schematic DDTA and once with the DDTA's layout key added to a copy of
the models configuration. The layout was an earlier one of 14,902 um2, the
same but for the column's capacitor, and the pm bench on the final layout
took 53 s. Magic's netlist as it stands ran more than 1.5 times slower than
the schematic, so the models configuration takes the layout key with the
project's own extraction of 5.4 and not with Magic's netlist.

=========  ==========  =================================================
Bench      Schematic   Extracted DDTA
=========  ==========  =================================================
pm         14.6 s      83.6 s
startup    178.7 s     no figure, stopped at 679 s
filter     336.1 s     no THD or noise figure, stopped at 660 s
=========  ==========  =================================================

The filter bench's trim search ended at code 28 on both netlists, with a
cutoff of 493.4 Hz on the schematic and 501.2 Hz on the extracted DDTA, Q of
0.786 and 0.796, and a worst stop-band gain of -44.9 dB and -40.4 dB. The
startup bench on the schematic settled in 4.68 ms and oscillated in 7.49
ms.

A trial took Magic's netlist of the final layout from `signoff extract`,
merged each device's parallel fingers into one device and the series
segments into three resistors, moved the capacitances of the removed nodes
to a neighbour, and gave the result to the models configuration's copy as
the DDTA's extracted netlist. The pm bench then ran in 15.1 s (48.77 deg in
loop 2), the startup bench in 162.6 s and the filter bench in 355.1 s, all
within 1.1 times the schematic's. The filter bench gave code 28, a cutoff of
500.1 Hz, THD of 0.274% and 482.7 uVrms of noise, against 493.4 Hz, 0.319%
and 474.9 uVrms on the schematic. The flow now builds such a netlist from the
GDS (5.4).

The startup bench gave no figure on the reduced netlist because it saves
v(xdut.xbq.xd1.xgm.o8), a node name of the schematic. In an extracted DDTA
that node is xgm_o8, and the bench now probes that name.

5.3 Phase margin on the extracted DDTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification holds the phase margin on extracted DDTAs. The pm bench at
tt gives the following margins of the two conveyor loops.

=============================================  ==========  ==========
Netlist of the DDTA                            Loop 1      Loop 2
=============================================  ==========  ==========
schematic                                      61.41 deg   53.08 deg
first layout, extracted                        58.30 deg   49.88 deg
first layout, extracted, no capacitances       60.30 deg   51.42 deg
layout of 14,902 um2, extracted                56.49 deg   48.18 deg
final layout, extracted                        56.33 deg   48.02 deg
=============================================  ==========  ==========

At least half of the loss comes from the drawn devices (finger junctions
and dummies, without the schematic's estimated wire loads) and the rest from
the wiring. In scratch copies of the final layout's run, loop 2 gained 1.2
deg (49.22 deg) when every coupling capacitance of the DDTA was moved to
ground, 1.1 deg when only those of SA, SB, PA and PB were, and nothing when
those of W and FB were. Besides the couplings from each well to its own
drain (43 fF from SA to PA, 45 fF from SB to PB), the halves couple across,
with 9.1 fF from SB to PA and 8.7 fF from SA to PB. Each M7 lies in its own
half's well with its gate on the other half's drain, so part of that comes
with the devices. The layout of 14,902 um2 drawn with 7 um fingers gave the
same margin as with 5 um ones. None of these netlists carried the n-wells'
junctions (5.5), and the cure is in 5.6.

5.4 Own extraction of the DDTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The models configuration now gives the DDTA its layout, the devices-only
schematic that LVS compares and an extracted netlist of the project's own,
so every bench simulates both DDTAs from the layout. `make extracted` builds
that netlist from the GDS, and `make signoff` and `make` build it before
they run a bench. It takes Magic's flat netlist from `signoff extract`,
measures the drawn n-wells with layout/wells.py and reduces the netlist with
vanbiq/reduce.py, which applies three rules.

1. A MOS device whose every terminal is on one net is a dummy and is
   dropped.
2. MOS fingers of one model, gate, bulk and length between the same two
   nets are one device. Widths and junction areas and perimeters add up, a
   finger drawn the other way round gives its drain terms to the source, and
   ng counts the fingers, so the model still sees the drawn finger width.
3. rhigh segments in series through a node that holds nothing else are one
   resistor. The kit's rhigh has an end resistance of rzspec / w at both
   ends of each device, so the merged length is the sum of the segments'
   plus 0.099 um for each joint, which keeps the resistance of the segments
   to within 0.1% at every resistor corner. Each middle node's capacitances
   go half to each end of the chain, and only a middle node's coupling to
   the chain's own ends is lost.

The table below compares the three netlists of the layout at 14,749 um2 with
the 16 um square Miller capacitor of 5.6.

==============================  ===========  =============  ==========
Netlist of the DDTA             MOS devices  rhigh devices  Wiring
==============================  ===========  =============  ==========
schematic                       54           3              estimated
Magic's extraction              114          84             1,819.5 fF
own extraction                  54           3              1,818.5 fF
==============================  ===========  =============  ==========

The own extraction adds 821.2 fF of drawn n-well junctions (5.5) to its
1,818.5 fF of wiring. The sign-off accepted it. A trial netlist whose Miller
capacitor differed from the schematic's was refused ("is not an extraction
of this cell: xcc/xcc is cap_cmim area=225 in the schematic and area=289 in
the layout"), and so was one that kept only the well junctions ("it holds
821.2 fF of wiring, under half of the 1819 fF that Magic finds"). The
planted fault of the Miller capacitor edits spice/ddcc.spice, so its build
is `make extracted`, which redraws the DDTA from the patched netlist before
the pm bench runs. In a scratch copy with the patch applied, the pm bench
at tt gave 10.71 and 18.41 deg (extracted, signoff sim), so the row fails.

5.5 n-well junctions in the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's extraction rules for the kit give no capacitance from an n-well to
the substrate (the rules list those values as still to be done), so every
extracted DDTA of 5.2 and 5.3 had no well junction at all, while the
schematic carries one as a cparasitic (1.1). Missing on SA and SB, the
junction leaves the summing divider with less capacitance, the feedback from
FB to the input devices grows and so does the loop gain. layout/wells.py
traces every drawn n-well through its taps and the metal to its net in
KLayout. A net with a port label keeps its name, and the others are named by
the pMOS fingers in their wells, which must equal those of one bulk net in
Magic's netlist (SA and SB hold the same fingers, and their wells are drawn
alike). vanbiq/reduce.py then loads each net with the junction of its wells
by the law of vanbiq/nwell.py at 0.25 V of reverse bias (VDDA's at 0.5 V),
with the kit's corner term for every four convex corners.

The drawn wells differ from the schematic's estimates as follows.

==========  ==========  ===========  =============  ==========
Net         Area        Perimeter    Drawn          Schematic
==========  ==========  ===========  =============  ==========
SA, SB      483.4 um2   179.9 um     119.4 fF each  138 fF
Y1, Y2, FB  13.6 um2    14.8 um      12.1 fF each   13 fF
Y3          259.0 um2   98.2 um      66.7 fF        61 fF
W, Y4       165.5 um2   126.3 um     76.0 fF each   29 fF
VL          158.1 um2   64.0 um      41.4 fF        32 fF
==========  ==========  ===========  =============  ==========

With the 15 um Miller capacitor, the own extraction's loop 2 at tt gave
48.76 deg without wells, 51.37 deg with the drawn wells and 51.94 deg with
the schematic's estimates in their place (extracted, signoff sim of the pm
bench, the last two in scratch copies). The TA's larger drawn well on W
costs 0.16 deg of that difference.

5.6 Miller capacitor for the extracted DDTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn wells, loop 2 kept 51.37 deg at tt against the row's 50, so
the wiring that the layout adds was traced first. Scratch copies of the own
extraction, each with one group of capacitances taken out, gave the loop 2
margins below (extracted, signoff sim of the pm bench at tt, 15 um Miller
capacitor).

==================================================  ==========
Capacitances taken out                              Loop 2
==================================================  ==========
none                                                51.37 deg
every one on X1, XA and XZ (second stage)           52.35 deg
PA and PB to SA and SB (106.4 fF in all)            53.41 deg
==================================================  ==========

The drains of the first stage couple into the summing wells, with 43.3 fF
from PA to SA and 45.4 fF from PB to SB, and the halves couple across with
9.1 and 8.7 fF. Their devices sit in those wells by design. With every one
of these couplings gone, loop 2 would still have only 3.4 deg of margin, so
no layout fix was built. The Miller capacitor therefore grows from 15 um to
16 um square, in the schematic and the layout together. It lies over the
serpentines, so the drawn DDTA keeps its 14,749 um2, and signoff/ddta.toml
ends SIGNOFF PASS with DRC, LVS, its supply row and its planted fault. The
planted fault of the conveyor now enters the capacitor as 8 um square, a
quarter of its area again.

The pm bench then gave the margins below (signoff sim, one core).

==========  ======================  ======================
Corner      Own extraction          Schematic
==========  ======================  ======================
tt          63.08, 56.41 deg        64.30, 57.88 deg
slow_cold   63.32, 63.38 deg        64.37, 64.43 deg
fast_hot    60.49, 56.71 deg        63.81, 59.72 deg
==========  ======================  ======================

Loop 2 crosses unity at 12.8 kHz at tt on the own extraction, against
14.5 kHz with the 15 um capacitor. Each loop also crosses unity near 316 Hz,
with about 64 deg there.

5.7 Benches on the extracted DDTAs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the own extraction in the models configuration, the benches at tt ran
as below (signoff sim, one core each, two at a time). Every figure is from
the extracted DDTAs with the other blocks as schematics.

=========  ===========  ==================================================
Bench      Run time     Figures at tt
=========  ===========  ==================================================
pm         20 s         63.08, 56.41 deg
ratio      134 s        r = 1.1012 at code 32, no mismatch
startup    204 s        settles in 4.85 ms, oscillates in 6.54 ms,
                        fosc/f0 1.048
filter     372 s        code 29, 513.5 Hz, THD 0.279%, 517.2 uVrms
whole      368 s        code 28, count 140, restore 8.18 ms
=========  ===========  ==================================================

The ratio at code 32 rose from 1.075 on the schematic to 1.1012, so TARGET
at 140 now placed the cutoff one step high. The filter bench's trim search
counted 142.67, 140.12 and 137.66 at codes 28, 29 and 30 and kept code 29,
while the controller in the whole bench counted 140 at code 29 and dropped
the bit. The nominal count is now 2 x 32768 x 1.1012 / 500 = 144.3, and half
a step below it TARGET is 143. With TARGET at 143 the filter bench found
code 27 with a cutoff of 494.4 Hz and THD of 0.288% in 411 s, and the whole
bench ended at code 27 with a count of 145, a gain of -3.09 dB at 500 Hz and
a restore time of 8.46 ms in 381 s (extracted, signoff sim at tt). Code 28
would give about 504 Hz.

The noise at tt rose from 474.9 uVrms on the schematic to 518.9 uVrms on the
extracted DDTAs, and the stop band's worst gain from -44.9 dB to -40.8 dB.

The noise split of 4.12 on the schematic DDTAs with the 16 um Miller
capacitor of 5.6 gives 440.6 uVrms at tt and code 28 (records/noise_split.txt),
against 474.9 uVrms with the 15 um capacitor, with the pseudo-resistors at
25.7% of the power. The split runs on the schematic, because the extracted
netlist renumbers the devices. Why the extracted DDTAs raise the noise is
not traced yet.
