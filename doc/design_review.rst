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
       phase_margin_n16). With the classic-sign ring the loop uses a main
       pump of 4 units, a proportional pump of 76 and C1 = 40 pF (64.8
       degrees and 1.89 MHz at tt, N = 16). model_match compares the model
       with the loop bench's settling run.
   * - D2
     - The schematic reaches 1.0 GHz in band 0 at ss, and an extracted ring
       keeps 0.6 of that, so range_high fails after layout.
     - serious
     - The schematic with estimated wire loads must reach 1.25 GHz in band 0
       at ss and 350 MHz in band 7 at ff until the layout measures the real
       factor.
     - range_high and range_low on the extracted vco at every corner (osc
       bench): band 0 reaches 864.9 MHz at the fast edge at ss, and the
       extracted ring runs at 0.51 of its schematic there. The schematic
       stretch rows were removed once the vco was drawn.
   * - D3
     - With sigma 2 ps a spacing and 1 ps systematic, 160 spacings a corner
       miss 6 ps at one of three corners with a probability of 0.7 to 0.9.
     - serious
     - Sigma at most 1.3 ps a spacing for ring and buffer together, by gate
       area in the input pairs.
     - Row phase_spacing, judged in CI by the phases bench on the extracted
       vco with 20 mismatch samples at each of tt, ss and ff: 5.32 to
       15.07 ps at tt, 6.46 to 21.71 ps at ss and 5.04 to 14.17 ps at ff,
       54 of 60 samples above 6 ps (CI run of 2eea7e5). Not met, and listed
       in signoff/pending.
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

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Band k runs 520 to 780 MHz and band k+1 360 to 550 MHz (16 % overlap).
       For N = 10 and N = 12 the search ends between them, and whichever band
       it keeps misses one of the two. Neither is an end band, so no reach
       check runs and no_band stays low.
     - serious
     - The reach check runs at the preset tap towards N after every search
       result, and moves one band towards N when it fails.
     - The reach check and its one-band move are in pll_ctrl. The logic
       bench runs all five N on a band table at exactly the least overlap,
       and on band tables that reach N only at a window edge (logic_bench,
       no failure).
   * - C2
     - In lock the ref toggle changes at the fb sampling instant, so jitter
       decides each sample and four fb edges can pass without a seen toggle.
       Loss of reference is then set while ref runs.
     - serious
     - The toggle flips on the falling edge of ref, half a cycle from the fb
       sampling edge.
     - pll_ctrl flips the toggle on the falling edge of ref. The logic
       bench locks with ref and fb edges coincident and skewed both ways
       with jitter (logic_bench, no failure).
   * - C3
     - The taps are fractions of vdd while the window is fixed below vdd. At
       1.71 V the fast tap gives vdd - vctrl = 1.14 V, so band 0 at ss
       counts about 62 against 64 at N = 16 and no_band is raised although
       800 MHz is reachable.
     - serious
     - The taps are offsets below vdd, or range and overlap are taken at the
       real tap voltages, and the model's cold start uses the real taps.
     - The taps are a string from vdd carrying a bandgap-weighted current,
       so each is a fixed drop below vdd. The taps bench prints each drop at
       1.71, 1.80 and 1.89 V and the largest spread (17 to 26 mV at tt, ss
       and ff, schematic), and the logic bench reads the taps at the three
       supplies from the tt taps bench.
   * - C4
     - A band chosen at -40 C need not reach N at 125 C while locked. With
       10 % drift the top of a band falls below N f_ref and lock is lost.
     - serious
     - The band chosen at either temperature extreme must still reach N
       inside the window at the other, for every N, and band overlap is
       sized from the measured drift.
     - The cold-start model checks the band chosen at one end against the
       table at the other. At tt the ring is 90 % faster at 125 C than at
       -40 C at 0.8 V below vdd (scratch runs of the vco deck), so the
       rule cannot yet be met. Listed in signoff/pending
       (case_band_over_temperature).

Review of the changes after the first loop
------------------------------------------

The first loop measured a ring gain of 4.6 GHz/V, bands that tuned by more
than 50:1 and a proportional path whose sign changed between corners. The
changed plan was reviewed again by arithmetic on concrete cases, with the first
loop's measured figures. No circuit was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 10 kOhm tap and C1 = 40 pF the tap time constant is 0.4 us. A
       reach check that waits one time constant after a 0.15 V tap step
       counts 16 mV short of the tap, which reads 5.5 % fast near the slow
       edge, so a band 7 that reaches 388 MHz at N = 8 counts 65.5 against
       64 and no_band is raised on a good part. A 0.2 us preset lead leaves
       vctrl 0.45 V below vdd when the bias starts.
     - serious
     - Every wait after a tap change is at least six tap time constants,
       and the preset leads bias_en by at least three, as RTL parameters
       computed from C1 and the tap resistance. The logic bench models the
       tap's RC.
     - The waits are localparams of pll_ctrl computed from its C1_F and
       R_TAP_OHM, and the cold-start model reads them from the shipped RTL.
       The logic bench models the tap's RC, with taps at 1.71 and 1.89 V
       (logic_bench). The bias_start bench measures settling from vctrl =
       vdd at every corner (bias_settle).
   * - R2
     - The plan's loop table still held a = 1/40, x = 24 and C1 = 20 pF. With
       m = 24 at a = 1/275 and C1 = 40 pF the damping falls to 0.46 and the
       phase margin to about 46 degrees. The bandwidth spread 1.59 to
       2.72 MHz between tt and ff, so an ss the same factor below tt would
       be under 1 MHz.
     - serious
     - The proportional pump is m = x, the typical bandwidth is centred near
       2.2 MHz, and ss and N = 8 are measured before the ratios are frozen.
     - The proportional pump is m = 76 and the main pump m = 4 with C1 =
       40 pF. The model bench gives 1.89 MHz and 64.8 degrees at tt, 1.46
       MHz and 69.3 degrees at ss, N = 16. The typical bandwidth stays
       below 2.2 MHz, because a larger proportional pump takes the tt
       steps past 1.5:1 (signoff/pending, bandwidth_centre). The wrong-m
       fault moves phase_margin_n16.
   * - R3
     - The ring's response to vbp turns classic only as vdd - vctrl rises.
       At ff it is wrong at 1.1 V and flat at 1.2 V, so a 1.0 to 1.3 V window
       leaves the damping near zero at ff, and a slow edge at 1.1 V leaves
       bands that tune by only 1.3 to 1.4:1.
     - serious
     - The sign rule bounds the slow edge. df/dvbp is swept from 0.9 to
       1.1 V below vdd in bands 0 and 7, at ff cold and ff hot, for biased
       loads of 1 to 3 times the diode's width, and the means are chosen from
       that sweep.
     - The sweep below was run in scratch decks of the vco with the first
       loop's loads. The classic sign at ff and -40 C came only from about
       1.1 V below vdd, so the loads were moved to pfet_01v8_lvt with the
       biased load twice the diode. The osc bench prints the sign and the
       least slope of df/dvbp at every corner (rows osc_vbp_sign and
       osc_vbp_slope, met at tt, ss and ff).
   * - R4
     - Each stage draws I_tail = n k C_B f V_gt. Scaled to 800 MHz at the
       middle of a 1.0 to 1.3 V window the first loop's ring needs about
       2 mA a stage, about 24 mW in all against 20 mW.
     - serious
     - Power is budgeted from that relation before the window is fixed, and
       the band grid places 800 MHz at tt towards the slow part of the
       window.
     - The ring draws 0.70 mA a stage at 800 MHz at tt (the osc deck's
       pass near 800 MHz, which CI no longer runs), and
       the loop bench's transistor cycles give 15.1 mW in all at tt (row
       power).
   * - R5
     - At -40 C band k (520 to 780 MHz) misses N = 10 and band k+1 (360 to
       550 MHz) locks at 74 % of the window. After a 10 % drift at 125 C
       band k+1 ends at 495 MHz and the part relocks.
     - serious
     - The reach check uses guard taps set in from each edge by the drift
       measured at typical process between -40 and 125 C, the overlap is at
       least twice that drift, and of two passing neighbours the one whose
       mid-window count is nearer N is kept.
     - Guard taps of 0.99 and 1.10 V below vdd follow from the measured
       drift, and pll_ctrl keeps the nearer of two passing neighbours. The
       overlap rule cannot be met with the present bands. With the reach
       check at those guard taps the logic bench raised no_band on good
       parts (15 failed checks, among them N = 8 on the measured tt table at
       1.89 V), so the preset's outer taps sit at the window edges (0.80 and
       1.20 V below vdd) and the temperature margin is not held. Listed in
       signoff/pending (case_band_over_temperature).
   * - R6
     - The buffer was allowed 50 +/- 1.5 % before mismatch, and mismatch
       alone spanned 48.5 to 51.6 % at tt, so a corner at +1.5 % reaches
       53.1 %.
     - minor
     - +/- 1 % systematic and +/- 1.5 % from mismatch.
     - Rows duty_low and duty_high, judged in CI by the phases bench on the
       extracted vco with 20 mismatch samples a corner: 48.24 % (ss) to
       52.43 % (tt), met (CI run of 2eea7e5).
   * - R7
     - With a 1.75 uA main pump, -35 dBc allows only a few nA of leakage on
       vctrl at 125 C, and a clamp that bounds the fast edge within the
       0.16 V left at 1.71 V either leaks into the spur or bounds nothing.
     - minor
     - The leakage on vctrl at 125 C, any clamp included, stays under 0.5 %
       of the main pump current.
     - The pump bench prints the leakage onto vctrl in percent of the main
       pump current (row vctrl_leakage): 0.0055 % at ss and 125 C, with a
       7.1 uA main pump. No clamp was needed, because the divider counts
       at the ring's fastest (row divider_overspeed). Row ref_spur, from
       the loop bench's spur run on transistors with the extracted vco at
       ss, reads -46.0 dBc (CI run of 2eea7e5).
   * - R8
     - Acquisition from a guard tap 0.22 V from the lock point slews at
       44 mV/us, at least 5 us, and each extra reach check adds 1.7 us.
     - minor
     - The lock-time budget is about 21 us, under 40 us.
     - The model bench prints lock_time at every corner from pll_ctrl's
       sequence on the measured band table.
   * - R9
     - At 1.59 MHz of bandwidth the ring's share of random jitter is 6.3 ps,
       not 5 ps.
     - minor
     - The jitter budget is about 7.5 ps, under 10 ps.
     - jitter_rms, with the contributions by source. The model estimate is
       19.5 ps at tt, 18.8 ps of it from the bias generator, so the row is
       not met and stays in signoff/pending.

Sweep of the response to vbp
----------------------------

The sweep that the plan asks for before the window is fixed, on the first
loop's loads (pfet_01v8, L = 0.15 um, diode 24 um, biased load r times the
diode's width), in scratch runs of the vco with its bias generator, phase
buffers, lane loads and div2, vbp moved by 20 mV with vbn held. The figures
are df/dvbp in MHz/V at vdd - vctrl of 0.9, 1.0 and 1.1 V. The classic sign is
negative.

.. list-table::
   :header-rows: 1

   * - r
     - ff, -40 C, 1.89 V
     - ff, 125 C, 1.71 V
   * - 1
     - band 0: +9922, +8100, +4606; band 7: +3529, +3894, +2805
     - band 0: -986, -1656, -1749; band 7: -266, -636, -758
   * - 2
     - band 0: +6958, +4476, -984; band 7: +2432, +2004, -151
     - band 0: -2781, -1894, -1438; band 7: -1464, -1050, -832
   * - 3
     - band 0: +5589, +1703, -3070; band 7: +2090, +919, -1362
     - band 0: -1199, -197, -147; band 7: -992, -514, -488

A wider biased load gives the classic sign at ff and -40 C only from about
1.1 V below vdd, and at three times the diode the tail saturates at 125 C. A
longer load raises |V_tp| to 0.86 to 1.0 V. With pfet_01v8_lvt loads at
L = 0.35 um and the biased load twice the diode, band 0 at ff and -40 C gives
-2377, -2636 and -2790 MHz/V at 0.8, 0.9 and 1.0 V below vdd.

Review of the second release
----------------------------

The second release was read (the netlists of delay_cell, phase_buffer,
bias_gen and charge_pump, the SPICE levels, the benches, the sign-off
configuration, the pending list, the test inputs and the documents) and run
(the clean-clone CI run of 3fcf21c, and one 100 ns free run of the whole
transistor deck at tt with each of ngspice's matrix solvers).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The bias start-up bench loaded vbp with a proportional pump of
       m = 56, the first loop's ratio, while the loop has m = 76. A bench
       that loads a block differently from the product can pass while the
       product fails.
     - serious
     - The pump multipliers are stated once, and the loop and every bench
       read them from there.
     - spice/pumps.inc states the main and proportional multipliers
       (4 and 76). spice/pll.sp, the pump, bias_start and pfd benches and the
       model's decks read them, and the wrong-multiplier fault patches that
       file. On the real load the pfd's drivers proved too weak (its rows
       were not measured at tt and ff), and the pfd was mended (see
       doc/failures.rst, Pfd drive).
   * - F2
     - CI took 56.6 minutes on 8 cores and 294 CPU minutes before the
       layout checks, the extracted osc bench and the extracted vco in the
       loop benches were added, and no deck named a matrix solver. KLU ran
       the whole deck's 100 ns free run at tt in 296 s of CPU against 400 s
       for Sparse, with the same time points and edges.
     - serious
     - KLU in transient decks where it gives the same figures, the cost of
       the slowest benches cut, and a 75-minute bound on the clean-clone
       run.
     - The pfd and overspeed benches use KLU, which gives the same
       figures. On the loop, model and osc decks KLU moved printed figures
       in their last digit (scratch runs of each bench at tt and ff), so
       they stay on Sparse. The phases and spur decks use KLU. The two
       signoff configurations run side by side in ``make check``, and the
       loop bench's settling run beside its transistor runs. The
       clean-clone run of 2eea7e5, with the 60 phases samples and the spur
       run, took 77.6 minutes and 538 CPU minutes, over the bound, with 12
       to 17 simulations sharing the 8 cores. Runs beyond the cores cost
       CPU as well as time (16 copies of one phases sample on 8 cores took
       about 125 s of CPU each, against about 100 s for 8). The model
       bench now starts its runs side by side only on idle cores, the
       vco's configuration takes two jobs, and the model bench's noise runs
       start once vctrl is set. The clean-clone run of c430c1c took 52.4
       minutes and 379 CPU minutes with every printed figure the same as
       in the run of 2eea7e5. The aim of 30 minutes and about 100 CPU
       minutes is not met (ci_time in ``signoff/pending``).
   * - F3
     - The bias generator draws 1.0 mA at tt (1.8 mW of 16.0 mW), because
       both replica half-cells run at a whole stage's tail current.
     - minor
     - None in this release. The replicas are resized together with their
       noise when jitter is reopened.
     - The power row at tt.
   * - F4
     - At ff, 1.71 V and 125 C band 7 runs at 432 MHz at the slow edge on
       the schematic, so N = 8 cannot lock on a legal part. Extraction slows
       the ring.
     - serious
     - The osc bench is run on the extracted vco at the crossings, and the
       figure is recorded.
     - The osc bench on the extracted vco at ff_hot (``signoff sim
       dev/crossings.toml osc --corner ff_hot``, outside CI) gives band 7 at
       367.9 MHz at the slow edge, so N = 8 is reached. At ss_cold (ss,
       1.71 V, -40 C) the least df/dvbp slope is 225.5 MHz/V, which stays
       in ``signoff/pending`` (crossings_blocks).
   * - F5
     - The logic bench's measured band table was the osc bench of the ring
       before its loads became pfet_01v8_lvt, with band 0 at 379 MHz at
       0.8 V below vdd where the present ring runs near 800 MHz. The logic
       bench was closed around a ring that no longer exists.
     - serious
     - The band tables are generated from the osc bench of the present
       ring at tt, ss and ff, and the cases that read a measured table run
       on all three.
     - tests/logic/make_cases.py generates the tables from the osc
       bench of the extracted vco at tt, ss and ff (``make band-tables``),
       and the logic bench runs every case that reads a measured table at
       the three corners (logic_bench, no failure).
   * - F6
     - Between guard taps that hold for any search temperature, a band of
       the schematic ring spans 1.17 to 1.27:1 when the search runs hot
       (tt), against band steps of up to 1.36:1, and 1.03 to 1.11:1 at ss
       against up to 1.40:1. A part searched hot can find no band for some
       N.
     - serious
     - The window and band grid change after the fourth release. The
       warming and cooling cases now read measured tables.
     - The warming and cooling cases read the extracted vco's tables
       at -40 and 125 C (tt), with the guard places of benches/window.inc
       placed from them (0.97 and 1.10 V below vdd). They pass with no
       miss, but a band spans only 1.199:1 between the guards in a search at
       125 C against the 1.321:1 that the sizing rule asks, so
       case_band_over_temperature stays in ``signoff/pending``.

Review of the fourth release
----------------------------

The fourth release was read (spice/lanes.sp, radphase/lanes.py, the flow
scripts and constraints, rtl/pll_ctrl.sv, the supply runs of the model bench
and the redrawn sheets) and run (the lanes bench at tt, ss and ff, the flow
bench, the model bench at tt, ss and ff, and the netgen comparison of every
redrawn sheet with its earlier netlist).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Each phase buffer was sized for a 50 fF lane load and now drives four
       250 um metal3 wires and four sampler inputs, 252.5 fF. Its edges slow
       to 236 to 324 ps and its mismatch share of the spacing grows: 14.53 ps
       at the lane ends at tt sample 1 against 10.88 ps at 50 fF. The duty
       cycle at the lane ends falls to 45.9 to 49.7 %.
     - serious
     - None in this release. A buffer sized for the distribution, or a
       repeater at the lanes, is the change to try; the lane rows are
       stretch rows and print their figures.
     - lanes bench at tt, ss and ff (bench of bc0ad28): 14.53, 20.55 and
       14.93 ps against 6 ps.
   * - G2
     - The status register's lock and loss-of-reference bits took the fb
       domain's flag without a register, so an APB read clocked by ref could
       sample it while it changed.
     - moderate
     - The read takes the flag after its synchroniser into ref. The lock and
       status ports keep the direct flag so that lock falls while ref is
       stopped.
     - logic bench, flow bench (flow_violations and the slack rows).
   * - G3
     - The kit has no Liberty at the slow (ss, 1.71 V, 125 C) or fast (ff,
       1.89 V, -40 C) corner of the specification, so the flow times
       pll_ctrl at ss 1.60 V 100 C and ff 1.95 V -40 C.
     - minor
     - None available. The slow Liberty is at a lower supply and the fast
       one at a higher supply than the specification's corners, and the
       slacks are +0.206 ns (setup, slow) and +0.102 ns (hold, fast) (flow
       bench on the RTL of 944e113).
     - flow bench.
   * - G4
     - The supply sensitivity of the N = 16 point is read from supply runs at
       50 steps a period, which read the band sensitivities 13 to 26 % low
       against 100 and 200 steps (scratch runs at tt), so the single-point
       ripple figure of the earlier releases was low.
     - moderate
     - The ripple row now reads the worst band from runs at 100 steps a
       period. The N = 16 runs behind kvdd_mhz_per_v keep 50 steps, so that
       the noise figures stay those of the earlier runs.
     - model bench: supply_jitter_pp_ps 181.8 ps (tt, band 0), 125.1 ps (ss,
       band 1), 122.5 ps (ff, band 0) against the 30 ps stretch limit.

Review of the fourth release and of the fifth-release plan
----------------------------------------------------------

The fourth release was read (netlists, layout script and picture, extracted
node capacitances, tuning and noise plots, the pending list and the
datasheet) and run on a clean clone. The rows below are the faults found in
the release itself. The faults found in the fifth-release plan are covered by
the fifth release.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F7
     - The pending rows of jitter_rms and phase_spacing named three
       attempts each, but the design failures record held no entry for the
       first jitter attempt (42 to 19.5 ps with the classic ring and
       resized pumps) or for twice the phase-buffer current (12.0 ps).
     - minor
     - An entry for each, with its figures and run.
     - doc/failures.rst (Classic ring and resized pumps against random
       jitter, Twice the phase-buffer current), and the out_of_reach
       records of the two rows in the locked limits.
   * - F8
     - The ten transistor cycles at tt showed no sign of the correction,
       because the free ring read -13.5 MHz/us at the end of its 100 ns free
       run and the drift allowance (339 ps) exceeded the loop's own share.
     - moderate
     - The free run continues from its saved state until a line fitted to
       the ring's frequency over its last 120 ns falls under 1 MHz/us. The
       -13.5 MHz/us was noise: the extracted ring wanders by about 0.2 MHz
       over 40 to 50 ns, and the slope was the difference of two 20 ns
       windows. No node was found whose settling sets a drift of that size.
       Restarts under uic started the transistors' internal body and
       series-resistance nodes at 0 V and lifted the ring by about 1 MHz
       for 15 ns, so restarts now pass through an operating point.
     - correction_sign_right of the loop bench at tt, ss and ff. In the
       clean-clone CI run of c1510ea, with the restarts held through an
       operating point, the free run settles after 160 ns at every corner
       (fitted slopes +0.66, +0.17 and -0.42 MHz/us at tt, ss and ff), and
       the loop's own correction is 458.4, 326.4 and 404.4 ps against a
       drift of -16.4, -4.3 and +10.4 ps, so the sign is shown at all three.
   * - F9
     - The whole loop on transistors with the extracted vco settles 71 to
       99 ps off (fb lagging), against -18 to +29 ps on the schematic, and
       no cause was given.
     - minor
     - The cause is the switching charge of the pumps' steering switches
       with coincident up and dn pulses, +1.01 fC a cycle on vctrl at tt,
       which the offset balances. The schematic loop read less because its
       earlier pfd gave runt pulses. No fix was tried.
     - ``dev/offset.sp`` (commit a2e2a8b) gives +89.3, +93.6 and +69.0 ps at
       tt, ss and ff against +92.3, +98.8 and +71.3 ps in ``make
       loop-full`` (commit 97452e2). Datasheet, Static phase error.
   * - F10
     - The clean-clone CI run took about 430 CPU minutes, so a machine of 2
       cores would need over three and a half hours against CI's limit of
       120 minutes.
     - serious
     - The drawn vco's configuration runs a short deck of its two points,
       the osc bench runs one band a deck side by side, the model bench's
       frequency, kick and bias-gain decks use KLU and shorter windows, the
       phases sample a shorter probe and two kept cycles, the loop bench
       KLU, and two faults are aimed at short benches of their own (the
       divider bench and the margin bench). The loop bench's free runs
       restart through an operating point at a 20 ps step, and ``make
       check`` starts one job a core. The clean-clone CI run of c1510ea took
       44 minutes 29 seconds and 326 CPU minutes, against 120 minutes and
       795 CPU minutes for e440d11, and the run of 66f3190 with the same
       benches 34 minutes 37 seconds and 252 CPU minutes, so the aim of 200
       CPU minutes is not met yet (ci_time in ``signoff/pending``).
     - The recorded wall and CPU time of each clean-clone CI run (README).
   * - F11
     - The N = 16 supply runs kept 50 steps a period, which read 13 to 26 %
       low against 100 and 200 steps, so that the noise figures stayed those
       of earlier runs.
     - moderate
     - Every supply run takes 100 steps a period on settled edges.
     - model bench: kvdd_mhz_per_v reads -109.8 MHz/V at tt at 100 steps
       against -99.8 at 50 (clean-clone CI run of e440d11), and the
       supply-ripple figure of the worst band 181.6 ps at tt.
   * - F12
     - The tuning plots drew each band as a straight line between its two
       window edges, and the guard places were interpolated on that line,
       while f is not linear in vdd - vctrl near threshold.
     - moderate
     - ``make band-tables`` measures five points a band across the window
       at tt, ss and ff and at -40 and 125 C at each, and the plots draw
       the measured points.
     - doc/tuning_tt.png, tuning_ss.png and tuning_ff.png, the band tables
       of the logic bench (tests/cases) and its warming and cooling cases
       at tt, ss and ff, which give 15 listed misses at ss and ff and none
       at tt (logic bench at commit e440d11), so case_band_over_temperature
       stays in ``signoff/pending``.
   * - F13
     - At ss, 27 C and 1.71 V band 0 counted 61.1 at the fast tap at
       N = 16, raising no_band on a legal part.
     - serious
     - Fast edge at 1.3 V and taps from an amplifier-held bandgap.
     - Reach rows and ``make reach``.
   * - F14
     - The cold-start model took its waits from the taps' measured 6 kOhm,
       not pll_ctrl's shipped 10 kOhm, so its lock times read short.
     - minor
     - Waits from the shipped RTL parameters.
     - test_coldstart, lock_time.
   * - F15
     - A fast start whose first window counted 31 stayed disarmed, as fb
       settles after ref; a third of tt starts at N = 10 relocked at 59 us.
     - serious
     - A crossing disarms in its own cycle.
     - start_phase case, lock_time_n10_tt.
