Design failures
===============

Each entry is a design that did not work on the way to the first loop, with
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
   divider misses edges before div2. This is open and listed in
   signoff/pending.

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
   proportional pump, wired for tt, has the wrong sign there. This is open:
   lock at ss and the model rows at ss stand in signoff/pending. A fix must
   give the ring a monotonic response to vbp at every corner, for example by
   loads that keep the symmetric-load behaviour, or by setting vbp away from
   the bottom of the V.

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
