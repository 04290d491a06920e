Design review
=============

The faults below were found in the plan before design work, from concrete
cases worked through it on paper. No circuit was simulated to find them. Each
is kept with the case that shows it, its severity, the fix taken into the plan
and the test or run that covers it. A run that belongs to a later release is
named as such, and the fault stays in ``signoff/pending`` until that run
exists.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At tt, N = 16, 800 MHz with I_tail = 0.5 mA, a = 0.1, x = 6 and
       C1 = 10 pF the damping is 0.32 to 0.41, the phase margin 20 to 32
       degrees and the bandwidth up to 7 MHz. Damping depends on C1 / a and
       on neither N nor the node capacitance.
     - serious
     - C1 / a = 800 pF (a = 1/40, x = 24, C1 = 20 pF), sized from the
       measured I_tail and K_v.
     - The model bench prints zeta, crossover, bandwidth and phase margin
       at N = 8 and N = 16 at every corner from measured block values
       (rows bandwidth_n8, bandwidth_n16, phase_margin_n8,
       phase_margin_n16). With the measured ring gain the planned ratios
       gave zeta = 0.27, so the loop now uses a = 1/275, x = 56 and
       C1 = 40 pF (zeta 1.07 at tt). At ss the proportional path has the
       wrong sign, which is open. model_match compares the model with the
       loop bench's settling run.
   * - D2
     - The schematic reaches 1.0 GHz in band 0 at ss, and an extracted ring
       keeps 0.6 of that, so range_high fails after layout.
     - serious
     - The schematic with estimated wire loads must reach 1.25 GHz in band 0
       at ss and 350 MHz in band 7 at ff until the layout measures the real
       factor.
     - Stretch rows osc_high_schematic and osc_low_schematic print the
       schematic figures at every corner. range_high and range_low on the
       extracted vco belong to the layout release.
   * - D3
     - With sigma 2 ps a spacing and 1 ps systematic, 160 spacings a corner
       miss 6 ps at one of three corners with a probability of 0.7 to 0.9.
     - serious
     - Sigma at most 1.3 ps a spacing for ring and buffer together, by gate
       area in the input pairs.
     - The phases bench with 20 mismatch samples on the schematic at tt, run
       outside CI (see the phases run below). phase_spacing on the
       extracted vco belongs to the layout release.
   * - D4
     - At ss and 1.71 V, band 0 reaches 800 MHz only near the fast window
       edge, so a count at mid-window cannot separate a band that reaches N
       from one that does not.
     - serious
     - An end band is counted at the window edge it needs, through two more
       taps of the preset divider. Acquisition has a 20 us limit.
     - The taps bench measures the three taps at every corner. The logic
       bench cases belong to the logic release.
   * - D5
     - The reference stops in lock, pll_ctrl freezes with lock high and the
       phases fall to a tenth of their frequency.
     - serious
     - A toggle of ref is synchronised into the fb domain, and four fb edges
       without it clear lock and set loss of reference.
     - A logic bench case that stops ref in lock, in the logic release.
   * - D6
     - The proportional step takes vbp to about 0.29 V at ss, below the
       range where pump mismatch is measured.
     - minor
     - The pump bench takes the proportional pump down to
       vctrl - 0.3 V_gt, and the pump buffers and bias amplifier have
       complementary inputs.
     - pump_mismatch (pump bench).
   * - D7
     - L(1 MHz) = -92 dBc/Hz gives 5.6 ps, not the 5 ps budgeted.
     - minor
     - The ring is budgeted at -93 dBc/Hz.
     - jitter_rms with the contributions by source, in the model release.
   * - D8
     - In lock the rising edges of ref and fb coincide, so a lock window
       sampled on that edge reads 31 or 33 and a good lock is dropped.
     - minor
     - Lock windows are sampled on the falling edge of ref.
     - A logic bench case with zero and small skew, in the logic release.
   * - D9
     - From the mid-window preset, band 0 at ss starts near 430 MHz and the
       run slips many cycles, and a ring with equal loads can rest at its
       balanced point.
     - minor
     - vctrl starts at the value that the same run measures for 800 MHz, the
       ring starts unbalanced, and the model takes the phase error of the
       first comparison.
     - The loop bench (lock_typical, lock_corners) and model_match. The
       loop bench starts its settling run at the vctrl that the same run
       measures for 800 MHz, with the reference 2 ns late, and its
       transistor runs from an unbalanced ring.
   * - D10
     - At power-up C1 holds vctrl at vdd, where zero current is a valid
       bias state, and a start-up that disarms after one kick stays off.
     - minor
     - preset_en rises 0.2 us before bias_en, and the bias settling is
       measured from vctrl = vdd.
     - The bias_start bench at every corner, on the real loop filter (row
       bias_settle, at most 1000 ns; 704 ns at ss).
   * - D11
     - The block measurements run nine times, so CI on two cores takes 80 to
       115 minutes.
     - minor
     - The model bench stays under 8 minutes a corner.
     - The CPU time of each bench in the CI log.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band k runs 520 to 780 MHz and band k+1 360 to 550 MHz (16 % overlap).
       For N = 10 and N = 12 the search ends between them, and whichever band
       it keeps misses one of the two. Neither is an end band, so no reach
       check runs and no_band stays low.
     - serious
     - The reach check runs at the needed window edge for every search
       result, and moves one band towards the target when it fails. The
       logic bench tests all five N with bands at the least overlap.
     - Logic release. Listed in signoff/pending.
   * - R2
     - In lock the ref toggle changes at the fb sampling instant, so jitter
       decides each sample and four fb edges can pass without a seen toggle.
       Loss of reference is then set while ref runs.
     - serious
     - The toggle flips on the falling edge of ref, half a cycle from the fb
       sampling edge. A logic bench case has jittered, coincident edges.
     - Logic release. Listed in signoff/pending.
   * - R3
     - The taps are fractions of vdd while the window is fixed below vdd. At
       1.71 V the fast tap gives vdd - vctrl = 1.14 V, so band 0 at ss
       counts about 62 against 64 at N = 16 and no_band is raised although
       800 MHz is reachable.
     - serious
     - Range and overlap are taken between the narrower of the window and
       the real tap voltages at each corner, and the model's cold start
       uses the real taps.
     - The taps bench at ss gives the fast tap at 0.576 V, so
       vdd - vctrl = 1.134 V there and the case holds for the plan. The
       built ring still gives well over 800 MHz in band 0 at that point
       (2233 MHz at 1.2 V, osc bench on the schematic), so the failure does not occur
       yet, but the osc bench change and the reach check are open and
       listed.
   * - R4
     - A band chosen at -40 C need not reach N at 125 C while locked. With
       10 % drift the top of a band falls below N f_ref and lock is lost.
     - serious
     - A check that the band chosen at either temperature extreme still
       reaches N inside the window at the other, for every N, and band
       overlap sized from the measured drift.
     - Model release. Listed in signoff/pending.
