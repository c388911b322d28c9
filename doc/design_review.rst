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
