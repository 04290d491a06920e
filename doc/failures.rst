Design failures
===============

Each entry is a design that did not work on the way to the first loop, with
its cause and the fix that was kept. Figures are from the schematic.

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
   monotonically beyond about 30 mV, when vbp falls (tt, band 0, 800 MHz:
   +208 MHz for 100 uA into vbp, -85 MHz for 100 uA out of it). Its response
   to vctrl, which moves vbn and vbp together, has the opposite sign. With the
   proportional pump wired like the main pump the loop had positive feedback
   in its proportional path. The proportional pump is now wired with up and dn
   exchanged, and its current is held near 100 uA, where both directions are
   monotonic.

Underdamped loop with the planned ratios
   The ring gain at 800 MHz is 4.6 GHz/V, against the 1.8 GHz/V the plan
   assumed, and the proportional step is limited by the point above. With
   a = 1/40, x = 24 and C1 = 20 pF the model bench gave a damping factor of
   0.27 and 22 degrees of phase margin at tt. The pump unit is now about a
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

Closed loop
-----------

Run time of the loop on transistors
   The whole loop holds about 730 devices, and ngspice needs 20 to 33 ms a
   time point for it at tt, so 200 ns of the loop took 280 to 330 s of CPU.
   A settled run of 2.5 to 3 us would take 45 to 70 minutes a corner, over
   the 30 minutes the bench allows. The loop bench uses the specification's
   two-run form: a settling run with the ring and dividers as equations fitted
   at the corner, and ten reference cycles on transistors alone.
