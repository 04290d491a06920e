Design failures
===============

Each entry is a design that did not work on the way, with
its cause and the fix that was kept. Figures are from the schematic. For the
blocks they come from each block's own bench, or a scratch copy of it, at the
corner named; for the closed loop the run is named in the entry.

Ring and bias
-------------

Loads at twice the minimum length
   The symmetric loads were first drawn as pfet_01v8 at L = 0.3 um. That
   device passes about 0.3 uA/um at a source-gate voltage of 0.9 V at tt and a
   tenth of that at ff, so the ring ran subthreshold over the whole window.
   The loads are now at L = 0.15 um.

Bias amplifier clamped at high vctrl
   With two plain five-transistor stages driving vbn, the nfet-input stage
   could not pull vbn below its own tail node, and the replica sat 77 mV from
   vctrl at the ff slow edge. Both input pairs now fold into two output
   mirrors, so vbn swings to either rail.

Model fault at ff
   nfet_01v8 at L = 0.15 um with fingers near 3 um (W = 6 to 7 um in two
   fingers) stops ngspice at ff and -40 C with "Pclm is not positive". The
   band switches use W = 8 um in two fingers.

Proportional path of the wrong sign
   With vbn held, the ring speeds up when vbp rises and slows, weakly and not
   monotonically beyond about 30 mV, when vbp falls (tt, band 0, 800 MHz, in a
   scratch run of the model bench's oscillator fixture with a current source
   on vbp: +208 MHz for 100 uA into vbp, -85 MHz for 100 uA out of it). Its response
   to vctrl, which moves vbn and vbp together, has the opposite sign. With the
   proportional pump wired like the main pump the loop had positive feedback
   in its proportional path. The proportional pump is now wired with up and dn
   exchanged, and its current is held near 100 uA, where both directions are
   monotonic.

Underdamped loop with the planned ratios
   The ring gain at 800 MHz is 4.6 GHz/V, against the 1.8 GHz/V the plan
   assumed, and the proportional step is limited by the point above. With
   a = 1/40, x = 24 and C1 = 20 pF the model bench gave a damping factor of
   0.27 and 22 degrees of phase margin at tt (model from the measured blocks). The pump unit is now about a
   seventh of a tail unit (a = 1/275), C1 is 40 pF and x = 56, for a damping
   factor near 1.

Charge pumps and loop filter
----------------------------

Plain mirror for the source current
   The source current copied by a plain mirror from the L = 0.5 um unit
   device was 9.5 % low at the ss low end, from the unit device's drain
   voltage. A regulated copy now holds the copy's drain at the output voltage.

Level shift referenced to the idle node
   The idle buffer saturates in the dn state and idle falls, so a level shift
   taken from idle failed. The regulator senses out directly.

Regulator input range
   An lvt-pfet input pair could not reach the regulator's output level at low
   out. The inputs are pfet_01v8 with a wider cascode.

Start-up of the source
   At power-up with out at 0.3 V the source stayed at zero current. The
   regulator's pfet half has its own bias diode.

Headroom at the ss fast edge
   At 80 uA a unit, mismatch reached 10.6 % at ss. The mirror and switches
   were widened.

Mirror drain voltage at the slow edge
   The lvt pfet mirror gave 8 % mismatch at ff at tens of nA. A cascode with a
   quarter-size bias stack puts the mirror's output drain at its diode's
   voltage.

False operating points with res_xhigh_po
   The voltage coefficient of res_xhigh_po turns negative far outside the
   rails, so with the divider switched off the operating point converged to
   nodes at tens of volts. The divider uses res_high_po, whose model is
   linear.

Transmission gates at mid-rail
   At ss and -40 C the preset gates were nearly off at mid-rail and the
   Thevenin resistance was 17 kOhm. The gates are lvt.

Leaking top switch
   The divider's top pfet at L = 0.15 um leaked 2.3 uA at ff and 125 C. It is
   at L = 0.35 um.

Steering glitch
   Both steering switches were off at once and the tail node dipped 0.35 V.
   The switch gates are skewed so that each pair turns on before the other
   turns off.

Phase buffer
------------

Weak mirror loads
   pfet_01v8 at 0.25 um or longer passes about 0.1 uA/um at 0.9 V, so the
   diode loads dropped 1.5 V and the input pair went into triode. The loads
   are pfet_01v8_lvt at L = 0.35 um.

Push-pull mirror converter
   Its diode nodes crept when the pair switched fully, which gave about 400 ps
   of delay and 8 to 11 ps of delay spread under mismatch. The buffer is now
   two five-transistor amplifiers with source degeneration.

Small nfets in the first inverter
   The kit scales the mismatch of small nfet_01v8 devices well above the area
   rule (a 0.5/0.15 device has 3.6 times the area-scaled value), and a minimum
   first inverter added about 4 ps of spread. It is 3/0.25.

Duty cycle of one amplifier
   A single five-transistor amplifier gave 46.5 to 53.8 % duty over corners
   and swings. Two amplifiers fed with swapped inputs, joined by a
   cross-coupled pair, hold 49.5 to 51.1 %.

Band-bank plates charged at start
   A large initial imbalance on one ring node was stored on band-bank plates
   behind open switches, which float for about a millisecond, and phases 4 to
   7 kept a 3 ps offset for the whole run. The phases bench starts every node
   at mid-swing with a 10 mV kick.

Pfd and divider
---------------

Net name collision in the pfd
   An internal net of the fb flop was named fb, which tied an inverter output
   to the fb input and showed as a 12 ps ref-to-fb asymmetry. The internal
   nets were renamed.

Pfd bench start
   At ss the operating point left both pfd outputs high, and the reset that
   followed swallowed the first ref edge of the 2 ns case. The pfd then took
   the other reading of the phase (fb 18 ns ahead) and the bench reported the
   wrong sign. The first compared edges now come after that reset.

Reset delay too long
   Four inverters at L = 0.5 um gave an 800 ps reset and 900 ps minimum
   pulses. Two inverters at L = 0.25 um give 178 to 301 ps over corners.

Counter stuck at the 4 to 3 step
   At ss and a 1.5 GHz clock the counter ran 7, 6, 5, 4 and never lower,
   because of a slow three-pfet pull-up in the bit-2 next state. The stacks
   were widened and the slave path strengthened.

Minimum feed inverter
   A 0.42/0.84 inverter could not clock div2 from the real ph0 at 2.5 GHz.
   It is 0.84/1.68.

Divider at the ring's fastest
   With vctrl at 0.25 V the ring in band 0 runs at 2.3 to 4.1 GHz over
   corners, and ph0 from the phase buffer no longer swings fully, so the
   divider misses edges before div2. Mended in the second release (see
   below).

Preset too slow for the larger C1
   With C1 raised to 40 pF, the 18 kOhm preset divider left the bias settling
   1215 ns after bias_en at ss (bias_start bench), past the 1 us that the start-up sequence
   allows. The divider units were halved to 1.5 kOhm, so the divider draws
   about 200 uA during preset and the bias settles in 704 ns at ss.

Closed loop
-----------

Proportional path of the wrong sign at ss
   The ring's response to vbp with vbn held is V-shaped, and the bottom of
   the V moves with the corner: it lies about 30 mV below vctrl at tt and
   above vctrl + 30 mV at ss. At ss the ring therefore slows as vbp rises
   (-8.7 MHz for +33 mV, +21.7 MHz for -27 mV, band 1, 800 MHz, model bench),
   and the
   proportional pump, wired for tt, has the wrong sign there. The ring's
   loads were changed in the second release (see below), and the pump is now
   wired the classic way.

Pump switches sized for the old unit current
   After the pump unit was cut to about 1.8 uA, its steering switches and
   source mirror were still sized for 80 uA. The proportional pump's output
   then moved the wrong way for the first 0.6 ns of each pulse and kept
   sinking for 1.5 ns after it, and the loop bench's settling run at tt held a
   limit cycle of +-800 ps. The switches, mirror, cascodes and bias stack were scaled with
   the unit current.

Run time of the loop on transistors
   The whole loop holds about 730 devices, and ngspice needs 20 to 33 ms a
   time point for it at tt, so 200 ns of the loop took 280 to 330 s of CPU in
   scratch runs of the loop deck.
   A settled run of 2.5 to 3 us would take 45 to 70 minutes a corner, over
   the 30 minutes the bench allows, and the one 4 us run at tt took 6012 CPU
   seconds. The loop bench uses the specification's
   two-run form: a settling run with the ring and dividers as equations fitted
   at the corner, and ten reference cycles on transistors alone.

Second release
--------------

Each entry below was met while the ring was made to keep its proportional
sign and the logic, the noise model and the other corners were built. Figures
are from the schematic, from the bench or scratch run named.

Proportional path of the wrong sign at ff
   With the first loop's loads (pfet_01v8, L = 0.15 um) the ring's nodes stop
   0.3 to 0.5 V below vdd at ff and -40 C, so the ring speeds up as vbp rises
   (+9.9 GHz/V in band 0 at vdd - vctrl = 0.9 V, scratch run). A biased load
   two or three times the diode's width gave the classic sign only from about
   1.1 V up (sweep in doc/design_review.rst), and a longer load raised
   |V_tp| to 0.86 to 1.0 V. The loads are now pfet_01v8_lvt at L = 0.35 um
   with the biased device twice the diode, which gives -2.4 to -2.8 GHz/V at
   ff and -40 C and the classic sign in every band at tt, ss and ff (osc
   bench).

Load threshold across temperature
   pfet_01v8 at L = 0.15 um moves |V_tp| from 0.74 V at -40 C to 0.33 V at
   125 C, so its current at a fixed source-gate voltage changed 2 to 5 times
   over the range inside the window. The lvt loads change 1.1 to 1.4 times.

Floating band-bank plates
   Bottom plates behind open switches were left floating. In band 0 they
   swung -0.4 to +0.2 V, forward-biased the switches' drain junctions and
   crept, so the free-running ring drifted by about +5 MHz over 60 ns and the
   first loop's ten-cycle transistor runs slid by -1.5 ns (pll deck with the
   pumps off). A long pull-up pfet held the plates but loaded the node through
   its channel and slowed band 0 by 12 %. The plates are now held at vdd
   through 0.31 to 0.42 MOhm of res_xhigh_po and a minimum pfet.

Input pair at twice the minimum length
   An input pair at L = 0.3 um brought band 0 at the fast edge at ss down to
   1190 MHz, below the 1250 MHz the schematic must reach, so the pair stays at
   L = 0.15 um.

Premature lock with a small ring gain
   With low-gain bands the proportional step held a count of 32 while fb lagged
   ref by more than half a cycle. Lock was declared, fb then crossed the
   falling edge of ref where the count is sampled, a window read 31, and the
   relock restarted the search every time. A count error in lock now returns to
   acquisition in the same band, and a lock window counts only once fb has been
   seen on the near side of ref for the direction the loop is pulling from
   (logic bench).

Band 0 never counted
   When the search ended in band 0 with no step passing, band 0 had never been
   counted, so the wrong guard tap was checked and band 0 was kept at every N.
   Band 0 is now counted at mid-window in that case (logic bench).

Old band kept after a change of N
   Writing a new N while locked kept the old band. A write that changes nsel
   now restarts the search (logic bench).

Acquisition limit one cycle long
   A floating-point ceiling rounded the 20 us acquisition limit up by one
   reference cycle. The RTL parameter uses a rounding cast, which the
   cold-start model reads from the RTL (logic bench).

Drift of the first loop's transistor cycles
   The ten-cycle runs of the first loop drifted from +-150 ps to -1.55 ns in
   both directions. Switching the pumps on was not the cause: in a scratch
   bench of the pfd, pumps, filter and bias with coincident edges, pump_en
   adds no charge, and in lock the proportional pump nets +5.3 fC a cycle on
   vbp. The ring was still settling from its cold start (the bias generator
   for about 30 ns, the floating band-bank plates for much longer). The plates
   are now held, and the cycles start from the saved state of a 150 ns free
   run with the reference period set to 16 periods of the settled ring.

Trimming vctrl before the cycles
   Each vctrl step restarted the bias generator's transient, and three trims
   did not converge on 800 MHz. The reference period is matched to the ring
   instead.

Phase margin read from the wrapped phase
   For an underdamped loop the phase margin read from the angle of the complex
   gain wrapped to +359 degrees, so the planted wrong-multiplier fault passed.
   The phase is now summed from its parts, and the fault reads -1.1 degrees at
   tt (model bench on a patched copy).

Fitted ring gains on the wrong side
   After the proportional pump was rewired the classic way, the settling run's
   fitted ring still gave a dn pulse the gain of an up pulse. Mending it moved
   model_match at tt from 16.0 to 11.7 %. The ss and ff settling runs predate
   the mend.

Hand runs without the simulator's init file
   Scratch decks run without signoff's ngspice init file (ngbehavior=hsa) ran
   the ring about 6 % fast (851 against 789 MHz). Scratch runs set
   SPICE_USERINIT_DIR to the same file.

Phase buffer too weak at the ring's fastest
   With vctrl pulled to 0.25 V the ring in band 0 runs at 2 to 4 GHz, and ph0
   peaked at 1.14 V into its lane load and the feed inverter, so div2 lost
   edges (415 miscounts at tt). A tapered three-inverter output chain, with a
   matching dummy on the other side, lets the divider count every edge at tt,
   ss and ff (overspeed bench), so no clamp on vctrl is needed.

Mirror degeneration and the output latch
   With 5 kOhm of mirror degeneration in the phase buffer the output latch held
   its state with the ring at 4 GHz at ff, and 329 feed edges were lost. The
   degeneration is back at 2 kOhm.

Model error of multi-finger nfets at ff
   nfet_01v8 at L = 0.15 um with 6 um in two or three fingers stopped ngspice
   at ff and -40 C with "Pclm is not positive". The buffer uses single-finger
   devices of 2 to 2.5 um repeated with mult.

Buffer input pairs as ring load
   Doubling the phase buffer's input pairs slowed the ring from 776 to 604 MHz
   at a fixed vctrl (tt, band 0), so the buffer cannot buy its matching with
   input area. Its mirrors and the ring loads remain the largest shares of the
   phase spacing error.

Whole loop from a cold start
   The whole loop on transistors ran 4 us from its operating point with a
   20 ps step cap, so the ring and bias generator started cold and the
   divider from its power-up state. At tt it was stopped after 149 CPU
   minutes without a result. The run now starts as the ten cycles do, from
   the saved state of a 100 ns free run with the pumps off, takes the 50 MHz
   reference 2 ns late with the ten cycles' 40 ps step cap, and lasts until
   the model has stayed under 2 ps for the first error, plus the 20 cycles
   of the lock figure (108, 141 and 102 measured cycles at tt, ss and ff,
   which took 136, 129 and 161 CPU minutes).

Model start in the whole-loop comparison
   At ss the whole loop overshot to about 600 ps against the model's 300 ps,
   and the model differed by 29.5 % of the first error. The free ring ran
   3.78 MHz below 800 MHz, so fb fell behind by about 95 ps a cycle until the
   integral path took up the offset. The model now starts from the free
   ring's measured offset, which gives 10.0 % on the same run's phase errors.

Twice the phase-buffer current
   Doubling the current of every phase buffer gave 12.0 ps of spacing error
   against 12.6 ps at tt sample 2 (phases bench on the schematic, dev
   configuration of the second release), because the lvt mirror's offset and
   the ring's loads, not the buffer's slew, set most of the error. The
   change was not kept.

Mirror area in the phase buffer
   The lvt mirror's offset acts at its gate node, which slews at 2.45 mV/ps
   at tt (sample 2 of the phases bench, schematic). Four times the mirror
   area halves the offset but slows that node to 1.63 mV/ps and delays the
   first crossing from 144 to 236 ps, so the spacing error did not fall (12.1
   against 12.6 ps). The kit's matching coefficient of pfet_01v8_lvt is about
   three times that of nfet_01v8, which is why the mirror is the largest share.

Phase spacing, third attempt
   Buffer variants were run at fixed band and vctrl from sample 2 of each
   corner (the measurement transient of the phases bench alone, which gave
   the bench's own figure within 0.01 ps). None reached 4 ps at tt and ss
   sample 2. Regular-Vt mirrors gave 10.6 to 14.2 ps with the duty cycle down
   to 44.8 %, feedback around the first inverter 10.8 to 11.1 ps, a mirror-free
   pair with pseudo-differential inverters 11.3 to 13.3 ps (the inverters
   read each side's level, so the ring's share doubled), and saturated tails
   from a local bias 9.8 ps at tt sample 2 but 11.7 ps at tt sample 1. With
   only the ring and the buffer's input pairs mismatched, samples reach 9.2
   (tt), 7.8 (ss) and 8.2 ps (ff), and the input pairs alone give 5.9 ps at tt
   sample 1, because their offset (about 3.9 mV sigma) over the ring's
   differential slope (3.2 mV/ps at tt) is about 1.2 ps sigma a buffer. The
   ring through a buffer without mismatch gives 6.1 ps (tt sample 4) and 6.0 ps
   (ss sample 4), although the ring's own differential crossings spread only
   2.8 to 3.8 ps, because the buffer's tail at vdd lets its current follow
   the input common mode. No variant was kept. A bias shared by the eight
   buffers with saturated tails and a wider input pair is the next step.
   Note that adding or removing a buffer device moves every later mismatch
   draw, so designs were compared with the device order kept or over several
   samples.

Lost phases sample
   One sample of the phases bench at tt stopped in the operating point of its
   first band-search transient after gmin and source stepping failed. The
   two-transient bench that replaced it runs that sample (8.0 ps).

Classic ring and resized pumps against random jitter
   The first noise estimate, on the ring whose proportional path had the
   wrong sign, gave 42 ps of integrated jitter at tt (model estimate,
   schematic, model bench of the second release). With the classic-sign
   ring and the pumps resized for it the same bench gave 19.5 ps, 18.8 ps
   of it from the bias generator. The change was kept for the loop's own sake, and the row was
   still not met. Those runs' folders were not kept, so the figures are the
   ones recorded in the pending list of that release.

Bias generator noise
   The noise model put 18.8 ps of the 19.5 ps integrated jitter at tt on the
   bias generator, mostly flicker in the replica tails and the amplifier's nfet
   mirrors (model estimate). Nine times the gate area in those devices and the
   ring tails cut the bias generator's frequency noise at 1 MHz from 88 to
   52 Hz/rtHz, but moved vbn, so the pumps that mirror it fell from 9.6 to
   5.3 uA and the bandwidth from 1.89 to 1.26 MHz, and the estimate only fell
   to 17.1 ps. A pole on vbn at 10 to 50 MHz removes under 1 % of the share,
   because 95 % of it lies below 3 MHz. Neither change was kept, and the row
   is not met.

Supply sensitivity of the new ring
   With vdd - vctrl held, the classic-sign ring moves by -118 MHz/V of supply,
   against -25 MHz/V for the first loop's ring, so 10 mV of ripple gives
   about 190 ps peak to peak (model estimate). With the phase buffers replaced
   by fixed capacitors the ring gives +59 MHz/V, so the buffers' input load
   sets most of it. This is not mended.

Charge kicks of one sign
   Kicks of one sign into a ring node charged the band-bank plates, and
   repeated phases of the impulse sensitivity disagreed by up to 40 % of the
   peak. The kicks alternate in sign, and the fit takes out a slow drift of
   the period.

Static phase error from the pumps' switching charge
   Once the pfd's tapered drivers gave full-swing up and dn pulses with
   coincident edges, the steering switches of both pumps left a net charge
   every reference cycle, +1.01 fC on vctrl at tt and vdd - vctrl = 1.038 V
   (``dev/offset.sp``, commit a2e2a8b). The loop balances it with fb lagging
   by +89.3, +93.6 and +69.0 ps at tt, ss and ff, against +92.3, +98.8 and
   +71.3 ps in the whole loop on transistors (``make loop-full``, commit
   97452e2). The charge depends on vctrl, not on the pulse width. No fix was
   tried. Half-size dummy switches driven by the opposite phase, or matched
   turn-on and turn-off edges of the steering gates, are the changes to try.

Schematic drawing
-----------------

Crossing wires of one net
   xschem joins two wires only where one of them ends. The first drawing of
   the divider's next-state gates ran wires past parallel drains without
   ending there, and the netlist held 72 internal nets instead of 68. A
   comparison of the flattened device lists against the label-joined sheet
   found it. Both wires now end at every crossing of one net.

Source and drain of a pass gate exchanged
   The redrawn pfd flip-flop first drew its slave gate as a pfet and an nfet
   side by side, both upright, and the nfet came out with its drain on the
   nand output and its source on the slave node, the reverse of the sheet
   before. netgen matched the two netlists uniquely, because it permutes
   source and drain, but a comparison of the device lines found the swap. The
   nfet of every pass gate drawn this way is now turned upside down, so that
   each terminal keeps its net, and the redrawn netlists differ from the old
   ones only in the numbering of unnamed nets.

Sub-cell symbols not found
   The kit's xschemrc does not search the project's folder, so the first
   netlist of the pfd wrote "IS MISSING" for its flip-flops and make kept the
   broken netlist. The Makefile now netlists with xschem/xschemrc, which adds
   the folder, and deletes a netlist whose command fails.

Split net when spreading a sheet
   Moving the bias generator's columns apart to make room for a reason beside
   each device separated a resistor from the transistor that shared its pin
   line, and the netlist held 20 internal nets instead of 13. Devices within
   40 units of each other now move as one column, and the netlist is byte for
   byte the one before.

Preset taps
-----------

Reference resting with both pnps off
   The first tap reference had no amplifier, and equal currents in its two
   R2 legs satisfy its balance at any level, so it could rest with both
   pnps off. M2 is now twice M1, so that state starts up.

Second state from a compensation resistor
   A resistor from vdd into the reference's y node, meant to cancel the
   mirrors' supply sensitivity, made a second stable state. The start-up
   transient at tt landed in it and put the taps 0.32 V below vdd. The
   resistor was removed.

Off current over its row
   The lvt devices of the reference drew 15 nA at tt and 14.6 nA at ss with
   preset low, against 10 nA. Header switches now cut the string and the
   reference supply.

Slow settling with large mirrors
   With 8 um mirrors, about 130 pF sat on the mirror gates, a strong start-up
   pulled vctrl to 0.28 V at 0.5 us, and the taps needed over 3 us to settle.
   The mirrors are 4 um with 5 kOhm degeneration and the start-up device is
   1 um long.

Weak start-up at ss
   A 0.42/1 um start-up device left vctrl 108 mV short of its tap when the
   bias started at ss, and bias settling took 862 of its 1000 ns. The device
   is 1/0.5 um, and settling takes 774 ns.

Lock never armed near the mid tap
   With the mid tap 3 mV from the lock point (1.89 V, N = 12) the near-side
   condition never came, fb stayed in the first half of the cycle and lock
   was never declared. pll_ctrl now arms the lock count at once when the kept
   band counts within one of N at mid-window, and the cold-start model does
   the same.

Fast start disarmed after it had armed
   A window that counted other than 32 cleared armed at its end. At tt,
   N = 10 (band 2, fast at mid-window) the first window can count 31: fb
   crosses the sampling edge while pulling in, passes before ref and arms,
   and the end of the window then disarmed it. The loop settles with fb after ref at its static phase
   error, so a fast start never armed again, the acquisition timed out and a
   second search locked at 59.15 us. The logic bench's start_phase case on
   the RTL before the fix failed 29 starts: 7, 3 and 9 of 20 at tt, N = 10,
   12 and 14, 1 at ss, N = 10 and 9 at ff, N = 8. The cold-start model had
   passed because its ideal pfd let the settled phase dither about ref and
   it ran one start phase. The cycle in which other than one fb edge is
   sampled now clears armed, and every start locks in 22.0 to 27.0 us (logic
   bench on commit 944e113).

Guard taps too narrow for the band grid
   With the outer taps at the guard places (0.99 and 1.10 V below vdd) the
   reach check sees only about 1.2:1 of each band, and the logic bench failed
   15 checks: no_band at every N on the minimum-overlap table, no_band at
   N = 8 on the measured tt table at 1.89 V and in the warming case, and a
   band kept 3 mV past the slow guard. The outer taps are now at the window
   edges. The temperature margin that the guard taps were for is not held
   (case_band_over_temperature in signoff/pending).

Minimum-overlap case of the first window
   The minimum-overlap band table was still drawn over the first loop's
   0.6 to 1.2 V window. Over the present 0.8 to 1.2 V window its bands leave
   a gap, and with the slow tap at 0.80 V the logic bench raised no_band at
   N = 12. The generator now reads the window from benches/window.inc, and the
   old table is kept for the cold-start tests that were written on it.

Fast tap inside the window edge on a slow part
   The reach check counts band 0 at the fast tap, and on ss models the whole
   pll counted 61.1 fb edges at N = 16 at 27 C and 1.71 V, and 57.8 at N = 14
   at -40 C, against 64 (reach bench at 9cc96ee). The tap reference lost
   current at low supply, because M2 had 0.06 V of Vds at ss, -40 C and
   1.71 V, so every tap sat 4 to 5 % low (fast tap 1.142 V). Even at the 1.2 V
   edge band 0 reached only 724 MHz there, because the slow ring runs faster
   hot than cold at that bias. The fast edge is now 1.3 V below vdd, where
   band 0 at ss, -40 C reaches 888.7 MHz, and the taps come from a bandgap
   core held by its own amplifier, with a cascoded sink. The counts are 69.3
   to 77.3 at N = 16 over 1.71 to 1.89 V and -40 to 125 C (make reach at
   6a8609c).

Oscillating tap amplifier
   The first sizing of the reference's amplifier, with its tail at twice a
   branch current and loads as large as the mirror, oscillated at ss, -40 C
   and 1.89 V (pg swung 0.33 to 0.77 V and the fast tap read 1.762 V). Its
   loop had 16 degrees of margin at 8.5 MHz. The tail now runs at a quarter
   of a branch current, and the loop crosses at 0.36 to 0.88 MHz with at least
   70 degrees.

Start-up released by the sink diode
   A start-up that released on the sink diode left the reference near zero
   current at ss, -40 C and 1.71 V (va at 0.046 V). It now releases on va.

Sink without a cascode
   With the fast node at 0.41 V at 1.71 V, a plain sink lost its current
   with the supply: 0.1 V of degeneration pushed M7 into triode (1.285 against
   1.296 V from 1.71 to 1.89 V at 125 C), an lvt sink left 10 mV of slope, an
   L = 16 um sink 24 mV at ff and 125 C, and a cascode over L = 8 um devices
   left M7 in triode (Vdsat 0.33 V). The sink is a wide-swing cascode over
   L = 4 um devices.

Regular-Vt mirror pfets
   pfet_01v8 mirrors put pg at 0.40 V at ss and -40 C, which left the
   reference loop 28 dB of gain. The mirrors are pfet_01v8_lvt.

Small amplifier pair
   With a 10 um pair the fast tap's mismatch sigma was 27.1 mV (60 seeds at
   tt, against 10.0 mV for the reference without an amplifier), because 1 mV
   of offset moves the fast tap by 11.8 mV. The pair is 40 um at L = 8 um and
   the mirrors carry 0.2 V of degeneration, which gives 8.9 mV.

Latched state with matched load resistors
   With the amplifier's load resistors exactly four times the mirror's, the
   reference also rested at tt and -40 C with pg at 0.16 V and the taps
   1.749 V below vdd. At 0.85 of four times, a sweep of pg with the loop open
   shows one operating point at seven corners.

String resistors of another width
   String resistors 2.85 um wide against 1.41 um in the core moved the taps
   by 11.5 mV between ss and ff, because the kit's poly width follows the
   corner. The string resistors are now pairs of 1.41 um strips, the width of
   the core's resistors.

Large mirror gates
   Mirrors at L = 8 um (22 pF on pg) with a 60 pF gate bank on the sink
   stretched the taps' settling to 2.8 to 3.0 us and the bias start to 974 ns
   at ss, against 1000 ns. The mirrors are at L = 4 um.

Resistor tail in the amplifier
   A resistor tail changed the amplifier's current against a branch current
   2:1 over temperature and left a 9 mV error in the taps. The tail is a
   mirror of the sink diode.

Bench speed
-----------

Ringing bias after an unbalanced start
   The ring's unbalanced initial condition kicked the bias lines, which rang
   for more than ten periods and moved a short frequency window by up to
   0.8 %. Frequency points now start on the fundamental travelling wave at
   their own vctrl.

Third harmonic without the divider
   With the divider taken out of the oscillator fixture to save time, the
   ring started in its third-harmonic mode (2.2 GHz) for about six periods.
   The divider stays, and each point compares the two halves of its window
   and runs on when they disagree.

Coarse steps in the noise runs
   At 50 steps a cycle the charge-kick run kept tt within 2 % but moved the
   ISF's rms value by 11 % at ff, and shorter bias-gain runs moved k_vbn by
   18 % at ss. Both stay at their full length and 100 steps a cycle.

Coarse steps in the band supply runs
   The supply runs of every band first used the 50 steps a period of the
   N = 16 supply runs. At mid-window on the extracted vco at tt the settled
   sensitivity then read -95.7 MHz/V in band 0 and -25.7 MHz/V in band 2,
   against -110.4 and -34.6 MHz/V at 100 steps and -110.6 and -35.6 MHz/V
   at 200 steps (scratch runs of the band deck, 24 to 100 periods). The band
   runs use 100 steps a period. The N = 16 supply runs behind kvdd_mhz_per_v
   keep 50 steps, so that figure is probably low by a similar amount.

Band supply window opened too early
   The bias lines ring for about 10 ns after the ring starts, and the ringing
   differs between the two supply levels. A window from edge 4 to edge 12
   read band 0 4 % high at 50 steps a period, and at 100 steps the single
   periods before 10 ns read from +27 to -136 MHz/V against -110 MHz/V once
   settled. Each band's window now opens at the first edge after 10 ns,
   which at tt keeps every band within 5 % of a window opened at 20 ns and
   eight periods long.

Larger steps in the settling run
   The behavioural fb source gets no step control from the simulator, so a
   300 ps or 1 ns step cap skipped over its edges and moved the first phase
   error from -2003 to about -1830 ps at ff. The cap stays at 100 ps.

Restart of the ten cycles at ff
   From the free-run state saved in the clean-clone CI run at ff, the
   restarted ring fell from 800 to 777 MHz within 30 ns with the pumps off,
   while vbp rose by 26 mV in the bias generator. A second restart from the
   777 MHz state held within 3 MHz, and a later run restarted faithfully from
   its own state. The cause was not found.

Phases bench too slow
   Three band probes and nine vctrl bisection transients took about 15
   minutes a sample, and the first 20-sample run stopped after eight. The
   bench now runs one three-step probe that picks the band and vctrl, and a
   measurement whose spacing is scaled to 800 MHz from within 5 % of it.

Probe bias at ss
   The probe's band and vctrl estimate lands about 3.3 % above 800 MHz at ss
   in every sample, with every probe step settled, so the linear model of the
   band is the cause. It is not mended and stays inside the 5 % check.

Pfd bench start
   The pfd bench's operating point is the pfd's metastable state, with up and
   dn both high and the reset node half way, at every corner. At the ss_cold
   crossing the +-2 ns cases then settled with one flip-flop set, and the
   gain sign read -1. Two ref edges and one fb edge before the first cycle
   mended ss_cold but left dn set at tt. Three ref edges and then one fb edge
   start the pfd idle at every corner, and tt, ss and ff give the figures of
   the old start.

Low frequency guesses in the osc bench
   The osc bench guessed each point's frequency from a fixed table, up to 3.3
   times too low at the gain points, so those transients ran that many more
   periods. The guesses now come from the bands already measured.

More runs than cores
   The clean-clone CI run of 2eea7e5 took 77.6 minutes and 538 CPU minutes,
   over the third release's 75 minutes. For its first 50 minutes 12 to 17
   simulations shared the 8 cores, and each took more CPU than alone: 16
   copies of one phases sample on the 8 cores took about 125 s of CPU each,
   against about 100 s for 8 copies, and the ten transistor cycles at tt
   took 1373 s against 1216 s in a run of the loop bench with fewer beside
   it. The model bench now starts its runs side by side only on cores that
   are idle when it starts them, the vco's configuration takes two jobs
   instead of three, the model bench's noise runs start once vctrl is set,
   and the overspeed deck uses KLU. The clean-clone run of c430c1c took 52.4
   minutes and 379 CPU minutes with every printed figure unchanged.

Pfd drive
---------

Drivers sized for the first loop's pumps
   The pfd bench loaded up, upb, dn and dnb with pumps of m = 1 and m = 24,
   the first loop's multipliers, so the output drivers were sized for 85 to
   140 fF. With the loop's own pumps (m = 4 and m = 76, read from
   spice/pumps.inc) the load is 265 fF on up, 439 on upb, 305 on dn and 198 on
   dnb at tt. Up then peaked at 0.90 V, up and dn never crossed vdd/2 with ref
   and fb coincident at tt and ff, and the shortest pulse at ss was 95 ps
   against 150 ps. The output stages are now tapered drivers sized for the
   measured load (pfd bench, schematic, 210 to 368 ps over tt, ss and ff).

Reset delayed by the new drivers
   The first resized drivers loaded the flop outputs directly, which delayed
   the reset by 140 ps at ss. The bench's first ref edge, 1 ns after its last
   start-up edge, then arrived during the reset and was lost, and the gain
   sign read -1. Two small inverters between each flop and its driver keep
   the flop's old load and reset timing.

Layout
------

Cell saved under its path
   ``save build/layout/vco`` renamed the cell to its path, and the sign-off
   check found no cell vco in the GDS. The script now changes into
   build/layout and saves each cell by name.

Stale cells read back
   A second build read band_bank.mag from the first, which named the kit's
   generated devices that were never saved, and ``gds write`` stopped with
   "Failure to read entire subtree". Reloading the top cell also doubled
   every top-level shape with a small offset (met3.2). The script deletes
   build/layout/*.mag first, and every procedure clears its cell after
   loading it.

Placement in the wrong units
   The merged sub-cell procedures place devices by box values in the
   internal grid, and a global ``units microns`` in the top procedure moved
   them (diff/tap.9, diff/tap.11, met1.2, met1.6 in the feed inverter, via2
   and via3 overlaps in the banks). Microns are set only while the top reads
   the cells' outlines.

Integer sizes in Tcl
   Sizes written as 1 and 3 were integers, so W/2 gave 0 and the phase
   buffer's resistor heads were drawn with no height (84 errors in Magic).
   Every size is converted to a real number first.

Minimum metal1 area at unused contacts
   The kit's cells leave unused gate contacts of the loads and pull-ups below
   the metal1 minimum area (met1.6, 0.067 um2). They are padded to 0.09 um2
   or more.

Guard rings and wells too close
   The feed inverter's two guard rings overlapped at a 1.2 um device spacing,
   its nwell covered the nfet's p-tap, and LVS found vdd shorted to vss. The
   nwell follows the pfet's own outline and the gap is 2.2 um. Band banks
   placed face to face 1.0 um apart broke nwell.2a, so the pull-up nwell moved
   0.7 um in from the cell edge and the banks stand 1.4 um apart.

Buffers that did not abut
   The phase buffer's dummy diffusion was 0.13 um from the cell edge, so two
   buffers side by side broke the diffusion spacing (difftap.3). It is now
   0.165 um from the edge.

Band strap shorted to vdd
   The band bank's vdd rail overlapped the gate wire of the b2 pull-up, and
   LVS merged b2 with vdd. The rail sits above the top strap.

Ring nodes merged at the bus
   After the buffer pins moved, two bus verticals came too close, met2.2 and
   met3.2 failed and LVS merged two ring nodes. The script stops with an
   error when two verticals come within 0.9 um.

Band 0 under 800 MHz at ss
   The first vco layout ran the ring bus across the whole row, which put
   about 93 fF on every ring node, and band 0 reached only 776 MHz at the
   fast edge at ss (osc bench, extracted). The stages are placed in the
   column order 0 1 3 2, so no ring link spans more than two columns, the
   tracks are cut to the longest link and every vertical stops at its own
   track. Each node now carries 76.4 to 76.9 fF and band 0 reaches 865 MHz
   at ss.

Extracted vco in the benches
----------------------------

Bias start with the whole vco as load
   The bias start-up bench held four bare delay cells on vbp and vbn. Once
   the vco became one leaf cell, sign-off no longer supplied delay_cell and
   the deck stopped with an unknown subcircuit. With the whole extracted vco
   as its load the running ring took the bench past its 30 minutes. The held
   stages now come from the vco's schematic (build/vco.spice), which carries
   the same gates on vbp and vbn.

Osc runs voided by a retried guess
   On the extracted vco the osc bench's first frequency guess for band 0 is
   about twice too high, the bench retries that band with a longer run, and
   the first run's edge measures find no crossing. Sign-off voided the whole
   run for them. The bench now lists those measures as ones that may fail,
   and its own retry decides the figure.

Band 0 under 800 MHz in the first layout
   On the first drawn vco (about 97 fF on every ring node) band 0 reached
   766 MHz at the fast edge at ss, and the osc, model and loop benches at ss
   stopped with no band at 800 MHz. The layout was refolded (see Layout) and
   the loop benches were run again on the present vco.

Overspeed bench start at ss
   The overspeed bench read the ring period from the 2nd to 6th rising edge of
   a 5 ns first run. The extracted ring at ss, in band 0 with vctrl at 0.25 V,
   gave its 2nd edge at 1.45 ns and no 6th edge within 5 ns, so the bench
   fell back to a fixed period and reported about 1000 miscounts at every N
   (clean-clone CI run of c56091e). The first run now lasts 12 ns and the
   period comes from the 6th to 10th edge. The bench then counts every edge at
   every N at tt, ss and ff (1533, 1089 and 2179 MHz).

Osc fixture without layout
   signoff/vco.toml listed the osc bench's bias generator and divider as cells
   of their own with no layout, so its range row was counted as met on the
   schematic only and failed. They are now a fixture that make builds from
   their schematics into a copy of the osc deck (build/osc_vco.sp), and the
   drawn vco is the configuration's only cell.

Ring still sliding after the free run at tt
   On the extracted vco at tt the free ring was still sliding at -13.5 MHz/us
   at the end of its 100 ns free run (6.4 at ss, 0.37 at ff). The ten cycles
   then corrected 388 ps, about as much as at ss and ff, but the drift
   allowance of 339 ps left the loop's own share at 49 ps and the bench's
   sign test read 0. A longer free run at every corner was not tried in this
   release.

Band 0 under 800 MHz at ss and -40 C
   At the ss_cold crossing (ss, 1.71 V, -40 C) the extracted ring reaches
   only 724.1 MHz in band 0 at the fast window edge, and its least df/dvbp
   slope is 225.6 MHz/V (osc bench with dev/crossings.toml, outside CI),
   against 864.9 MHz at ss and 125 C. The fast edge is now 1.3 V below vdd,
   where band 0 reaches 888.7 MHz there (Fast tap inside the window edge on a
   slow part). The slope is not mended.

Settling run started off the target frequency
   With the fast window edge at 1.3 V the model bench's first guess of the
   800 MHz point moved, and its one secant step left the ring at 797.6 MHz at
   ss. The settling run started there, so its fitted ring began 2.4 MHz slow
   while the model began on frequency, and model_match read 21.3 % at ss
   against 20 % (clean-clone CI run of 464fc74; 21.2 % with the earlier loop
   filter in the same deck). The settling run now starts at the vctrl where
   its fitted ring runs at exactly N times the reference, which gives 6.1 %
   on the same deck.

Phases, spur and the whole extracted loop
-----------------------------------------

Phases bench hanging in its operating point
   The phases bench first read the window voltages from a separate operating
   point. At ss sample 3 that operating point failed gmin and source stepping
   and ngspice hung until the bench's 15-minute limit. The window voltages are
   now read from the probe's first time point, and samples 1 and 2 at ss print
   the same figures as before.

Coarse probe step
   A 50 ps probe step (40 steps of an 800 MHz cycle) took more solver
   iterations than the 25 ps step, 8.0k against 6.9k at tt and 14.5k against
   13.2k at ff, so the probe keeps 25 ps.

Spur read at the loop step
   The spur run at the ten cycles' 40 ps step read -51.2 dBc at ss, while
   20 ps and 10 ps gave -46.04 and -45.95 dBc. The spur run now uses 20 ps.

Spur run restarted at a new step
   A spur run at 20 ps started straight from the state of the 40 ps free run
   found the ring 0.23 % fast, because the ring runs faster at the finer step.
   The loop was still pulling it in when the window began (error down to
   -148 ps) and the spur read -34 dBc. The spur run now has its own 22 ns free
   run at 20 ps, which sets the reference period.

Phase error never under 10 ps
   The spur run was to be read once its phase error had stayed under 10 ps.
   The transistor loop at ss settles to a static phase error of +122 to
   +140 ps (fb lagging, depending on the step), so that level is never
   reached. The window is the longest tail, at least 8 whole reference
   cycles, over which the error keeps within 10 ps of its mean. The cause of
   the offset was not studied in this release. The whole loop with the
   extracted vco ends 71 to 99 ps late at tt, ss and ff, against -18 to
   +29 ps on the schematic of the second release.

Time column of a fine-step record
   At a 10 ps step, wrdata writes time with 10 digits, which repeats seven
   time values in a spur run, and the reader refuses the file. The spur run
   uses 20 ps.

Control logic through the OpenROAD flow
---------------------------------------

Ripple adders at the slow corner
   The platform maps adders to ripple chains of ha and fa cells. In the
   first run of ``flow/run.sh`` the fb counter missed its 3.6 ns period by
   0.44 ns at slow, and the half-cycle path from the falling-edge count
   through the Gray decode, the window subtraction and the sequencer missed
   by 1.25 ns, after the flow's own repair. The flow now leaves the adders to
   ABC (``ADDER_MAP_FILE`` empty), and the worst setup slack at slow is
   +0.293 ns (flow bench on commit 1765855).

Clock leaf above the fanout limit
   With a fanout limit of 16 in the SDC, the tree builder stopped branching at
   15 sinks but left one leaf buffer of ref_clk driving 17 synchroniser
   flip-flops, and the sink cluster size had no effect on it. In trial runs of
   the tree builder on the placed block with a limit of 10, the leaves held 10
   or fewer, but the root drove all 16 leaf buffers.
   The SDC now sets 10, and the flow places tree buffers every 40 um
   (``CTS_BUF_DISTANCE``), which leaves no net above 10.

OpenROAD crash in the fanout count
   ``sta::max_fanout_violation_count`` stopped OpenROAD with a segmentation
   fault in a fresh session that had not yet reported fanout. The report
   script runs ``report_check_types`` for slew, capacitance and fanout before
   it counts.

Unsynchronised loss-of-reference bit in the register read
   The status register's lock and loss-of-reference bits took the fb-domain
   flag directly, so an APB read, clocked by ref, could sample it while it
   changed, and the flow had to bound the path to prdata as an exception.
   The read now takes the flag after its two-stage synchroniser into ref.
   The lock and status ports still take it directly, because lock must fall
   while ref is stopped. The logic bench passes, and the flow meets its
   rows with +0.340 ns of setup slack at slow (flow bench on the RTL of d56fa8e).

Lanes
-----

The figures in this section are from the lanes bench at each corner, or a
scratch copy of its decks, on the extracted vco.

Samples away from 800 MHz on a shared probe
   The lanes bench first ran every mismatch sample at the band and vctrl that
   one probe without mismatch had found. At tt the samples then ran at 771.7
   to 819.8 MHz, and at ff one sample ran at 759.3 MHz, outside the 5 % within
   which the phases measurement scales the spacing to 800 MHz, so the bench
   stopped. A sample found more than 2 % from 800 MHz now runs again at the
   vctrl that the probe's gain between its two points gives.

No operating point with the lane wires
   At ff, sample 2 found no operating point once the lane wires were in
   place. Gmin and source stepping failed, and ngspice's own fallback, a
   transient of 10 us from an unknown state, ran for over 15 minutes on the
   oscillating ring. The same deck converged with the 50 fF loads of the
   phases bench, and with plain resistors of the same value in place of the
   kit's metal3 model, but not with a starting guess taken from the
   operating point without mismatch, so the cause is not known. The fallback
   is now cut to 1 ps and never used: such a sample runs again with a 1 Tohm
   shunt from every node to ground (rshunt), which converged. On ff sample 1,
   which converges without it, the shunt moved the spacing by 0.003 ps
   (8.777 against 8.780 ps).

Sample mismatch outside sign-off
   A lanes sample deck run by hand drew other mismatch than the phases
   bench's sample of the same seed. The phases deck itself with the lanes
   bench's sample header gave 7.24 ps at tt sample 1 when ngspice was started
   by hand, against the 10.88 ps that sign-off prints, and 10.88 ps when
   ngspice read the initialisation file that sign-off writes (found through
   SPICE_USERINIT_DIR), which selects HSPICE compatibility. The bench runs
   its samples under sign-off, and the lane wires and samplers come last in
   its decks, after the blocks of the phases deck.

Lane spacing over the stretch limit
   The phase buffers were sized for a 50 fF lane load, and each now drives
   about 252.5 fF: four wires of 58.4 fF and four samplers of 4.7 fF. Their
   edges slow to 236 (ff), 278 (tt) and 324 ps (ss) from 10 to 90 %, and the
   buffer mismatch that sets the phase spacing grows with the load. At tt
   sample 1 the spacing is 14.53 ps at the lane ends against 10.88 ps at the
   50 fF loads of the phases bench. The wires themselves add 0.8 to 2.9 ps of
   delay and change the spacing by 0.02 ps at most. The high time also
   shrinks, to a duty cycle of 45.9 to 49.7 % at the lane ends. Not mended
   in this release.

Fourth release cut
------------------

The figures in this section are from scratch runs of the bench named, on
the extracted vco, unless an entry names another run.

Ring slope read from two windows
   The free ring's slope was the difference of its frequency in the last two
   20 ns windows of the free run. The extracted ring wanders by about
   0.2 MHz over 40 to 50 ns, so that difference read -13.5 MHz/us at tt on
   Sparse, +2.03 MHz/us on KLU with the same deck, and +7.48, +1.47 and
   -9.73 MHz/us in free runs continued from saved state for 60 ns each, while
   the trend over 180 ns was about +0.7 MHz/us (loop bench at tt, commit
   6a06c91). A free run continued until that difference fell under
   1 MHz/us never stopped. The slope is now a line fitted to the windows of
   the last 120 ns, leaving out the first 40 ns of each continued run,
   because a restart from saved node voltages lifts the ring by about 2 MHz
   for about 10 ns.

Scratch decks without the simulator's init file
   Decks copied out of a signoff run folder and run elsewhere missed the
   ``.spiceinit`` that sets the kit's compatibility mode (``ngbehavior=hsa``).
   In the loop bench's free-run deck the ring then ran at 756.7 MHz against
   798.5 MHz, and in the model bench's ring fixture the bias generator
   started with vbp 20 mV above vctrl and band 4 ran 4.5 % slow at tt. The
   first difference was taken for an effect of KLU. Scratch decks are now run
   from the run folder, where that file is read.

Impulse sensitivity that follows where the kicks land
   With every supply run at 100 steps a period the model bench's ring runs
   0.09 % faster at tt (800.3 to 801.0 MHz), which moves the instants of
   its charge kicks. The fitted impulse sensitivity then changed its dc term
   by 19 % and its fit residual from 0.34 to 0.06, while its rms and the
   ring's jitter share moved by 0.2 % (model bench at tt, commits before and
   after 00dab1c). KLU was not the cause, since the earlier kick deck on KLU
   gave the same fit as on Sparse. More kicks or more than one placement a
   phase would show the spread, and were not tried.


Phases probe shortened past a slow start
   With the probe's first point read over 4 to 8 ns, ph0 at ss sample 12 had
   not toggled twice in the read window, the sample gave no figure and
   duty_low and duty_high went unmeasured at ss. This failed the clean-clone
   CI runs of e440d11 and d3a553c. The ring in that sample starts later
   than in the other 59. The first probe point now runs on for up to two
   more probe lengths until ph0 toggles, so that every sample that started
   by 8 ns keeps its figures, and ss gives 6.476 to 21.63 ps and 48.26 to
   52.2 % over its 20 samples (phases bench at ss, commit b848c39).

Thevenin resistance read from trap ringing
   The taps bench took the preset divider's Thevenin resistance from the
   forcing currents at the last time point, but trap alternates those
   currents by about 8 % from one point to the next without decay, so the
   figure depended on which point came last (6.149 kOhm at tt, 6.83 kOhm at
   a 5 ns step). Each current is now the mean of the last two points, which
   gives 6.248 kOhm at tt (taps bench at tt, commit after 4db298b).

Restarts from saved node voltages under uic
   ``wrnodev`` saves the 533 circuit nodes of the loop bench's transistor
   runs but none of the transistors' internal body and series-resistance
   nodes (6793 equations in all). Every restart under ``uic`` started those
   at 0 V and lifted the ring to 799.6, 799.2 and 798.9 MHz over its first
   15 ns, against 798.4, 798.4 and 798.6 MHz with the saved nodes held
   through an operating point (scratch runs at tt from the free run of
   b848c39). The spur run took its reference period from a free run still
   lifted in this way, so the loop was still pulling the ring in over the
   spectrum window and the spur read -44.07 dBc. Restarts now go through an
   operating point, and the spur run starts with fb 60 ps behind the
   reference, near its static error, which gives -63.75 dBc at ss (loop
   bench, commit 5078111). With the kick gone every corner meets the drift
   criterion at its first check after 160 ns.

More runs than cores
   ``make check`` started one signoff job more than the cores in
   signoff/radphase.toml and two in signoff/vco.toml, beside two osc bands at
   a time. On this machine an ngspice run then took 1.1 to 1.8 times the CPU
   of the same run on a quiet machine (model, osc and phases benches, runs
   of this cut), so the 795 CPU minutes of the clean-clone CI run of e440d11
   were in part contention. The loop bench at tt took 1804 CPU s for its free
   run and cycles in that run and 594 s alone (commit b848c39). ``make
   check`` now starts one job a core and one for the vco's configuration.
