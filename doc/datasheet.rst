radphase datasheet
==================

radphase is an integer-N self-biased ring PLL for SKY130 at 1.8 V. It
multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 and delivers eight
phases, 45 degrees apart, at 400 to 800 MHz. This sheet covers the third
release: the vco (ring, band banks, phase buffers and the
divider feed) drawn in Magic and simulated from its extracted netlist, with
every other analog block on its schematic, the control logic, and the
phase-domain model with its noise part. Every figure names the run that made
it and says whether it comes from the extracted vco, the schematic or the
model.

Operation
---------

The pfd compares ref with fb and drives two pumps built from one cell. The
main pump (m = 4) charges C1, which is tied to vdd, so vdd - vctrl holds when
the supply moves. The bias generator holds the low level of a replica stage at
vctrl by setting vbn, and a second replica drives vbp at vctrl with an output
resistance of 1/gm of the load. The proportional pump (m = 76) injects its
pulses into vbp, where that resistance turns them into the proportional path
that a filter resistor would otherwise give. Every current in the loop is
mirrored from vbn, so the ratios a and x are device ratios. For the band
search the loop filter holds vctrl at one of three taps of a resistor string
from vdd, which carries a bandgap-weighted current, so each tap is a fixed
drop below vdd (mid-window and the two window edges). The string and its
reference are switched off outside preset.

The ring has four symmetric-load stages, whose loads are pfet_01v8_lvt with the
biased device twice the width of the diode. A 3-bit bank of cap_mim_m3_1 units on
each of its eight nodes selects one of eight bands (band 0 fastest). Eight
differential-to-CMOS buffers drive the lanes, and a small inverter on ph0
feeds the divider (div2, then a divide-by-4-to-8 counter). The other seven
phases carry identical dummy inverters.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 50 MHz reference
   * - nsel2, nsel1, nsel0
     - in
     - divide ratio, N = 2 (4 + nsel), nsel = 0 to 4
   * - b2, b1, b0
     - in
     - band code, 0 fastest
   * - bias_en
     - in
     - bias generator enable
   * - preset_en, tap1, tap0
     - in
     - hold vctrl at a tap a fixed drop below vdd: 00 and 11 mid-window
       (1.00 V), 01 fast edge (1.20 V), 10 slow edge (0.80 V)
   * - pump_en
     - in
     - pump enable; low steers both pump currents to their idle branches
   * - ph0 to ph7
     - out
     - phases, 45 degrees apart, each for a 50 fF lane load
   * - fb
     - out
     - divider output, for the control logic
   * - vdd, vss
     - supply
     - 1.8 V +-5 %

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.71 to 1.89 V
   * - temperature
     - -40 to 125 C
   * - control window, vdd - vctrl
     - 0.8 to 1.2 V (stated once in benches/window.inc)
   * - corners run
     - tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C), ff (1.89 V,
       -40 C, low R and C)

Departures from the classic self-biased design
----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - nfet_01v8_lvt input pairs in the delay cell
     - headroom at 1.71 V and -40 C with the output swinging down to vctrl
   * - 3-bit switched-capacitor band bank on every ring node
     - the ring's frequency at fixed vctrl spreads about 2:1 over corners, which
       the bias cannot cover together with the 2:1 output range
   * - pfet_01v8_lvt loads at L = 0.35 um, the biased load twice the diode's
       width
     - with pfet_01v8 loads the ring's nodes stop short of the load's high
       level at ff and -40 C, so the ring sped up as vbp rose and the
       proportional path had the wrong sign; the lvt loads also move far
       less over temperature
   * - band-bank bottom plates held at vdd through res_xhigh_po when a
       switch is open
     - floating plates forward-biased the switches' junctions and the ring
       crept by several MHz
   * - a main pump of 4 units, a proportional pump of 76 units, C1 = 40 pF
     - sized from the ring gain and proportional steps measured on the
       schematic in the second release (1.6 to 1.8 GHz/V at 800 MHz), with
       the steps up and down within 1.5:1 at tt; on the extracted vco the gain
       at N = 16 is 1.01 to 1.77 GHz/V (model bench)
   * - divider fed from a phase buffer with a tapered output chain, and no
       clamp on vctrl
     - the divider then counts every edge with the ring at its fastest
       (band 0, vctrl = 0.25 V), up to 2.18 GHz at ff on the extracted vco
       (overspeed bench)

Layout
------

The vco is drawn by ``layout/vco.tcl`` from the kit's parameterised devices,
with every device size named once at the top of the script and one procedure
for each kind of sub-cell (delay cell, band bank, phase buffer, feed
inverter). ``make layout`` writes ``build/layout/vco.gds``. The four stages
stand in columns of 40 um, placed left to right in the order 0, 1, 3, 2, so
that no ring link spans more than two columns. Each column carries the two band
banks of its stage face to face above the delay cell and the two phase buffers
with their feed inverters below it, with the second buffer mirrored. The eight
ring nodes run on met3 tracks of equal length with a vss shield between every
two, and vbp and vbn run on the delay cells' straps between vdd and vss
shields. The delay cell's two halves mirror each other, its input pair is
interdigitated and its loads lie in two mirrored rows with their centroids on
the centre line. Each bank's seven MIM units stand in one column between two
dummy units tied to vss.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - area
     - 24957 um2 (176.0 by 141.8 um)
   * - devices
     - 380, matched to the schematic with 16 ports
   * - extracted wiring capacitance, whole block
     - 2059 fF
   * - extracted capacitance on each ring node, wiring inside the cells
       included
     - 76.4 to 76.9 fF
   * - extracted capacitance on each phase output
     - 11.3 fF

DRC (the kit's KLayout deck and Magic's full rules), LVS and the capacitance
extraction are run by ``signoff run signoff/vco.toml``, which also runs the
osc bench on the extracted vco at tt, ss and ff. The layout is in
``doc/vco_layout.png``.

The extracted ring runs at about half the speed of its schematic at the fast
window edge and at 0.84 of it at the slow edge, where the bias current is
lower. The figures come from the osc bench on the extracted vco at tt, ss and
ff (``make band-tables``) and from the same bench with ``--schematic`` on the
same netlists, in runs made for this release outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at the fast edge, extracted and schematic
     - Ratio
     - Band 7 at the slow edge, extracted and schematic
     - Ratio
   * - tt
     - 1048, 2053 MHz
     - 0.51
     - 182.7, 216.9 MHz
     - 0.84
   * - ss
     - 864.9, 1706 MHz
     - 0.51
     - 160.5, 191.4 MHz
     - 0.84
   * - ff
     - 1338, 2576 MHz
     - 0.52
     - 243.0, 286.2 MHz
     - 0.85

Measured figures
----------------

All figures come from the clean-clone CI run of 2eea7e5 (``make check``),
except where another run is named. Its osc, model, loop, pump, bias_start,
taps and pfd figures are the same to the last printed digit as in the run of
c56091e. The vco is its extracted layout in every
bench, and every other block is its schematic. "Settling run" is the first of
the loop bench's two runs (pfd, pumps, filter and bias on transistors, ring and
dividers as equations fitted to the extracted vco and the divider at the
corner), and "ten cycles" is its second, on transistors alone. "Model" means
the phase-domain model built on blocks measured at the same corner, and every
jitter figure is a model estimate from simulated sensitivities and device
noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - lock at N = 16, peak deviation of the phase error over the last 20
       reference cycles (limit 10 ps)
     - 0.0011 ps
     - 0.053 ps
     - 0.014 ps
     - loop bench, settling run
   * - static phase offset (positive when fb lags ref)
     - 14.4 ps
     - -4.7 ps
     - 29.9 ps
     - loop bench, settling run
   * - model against the settling run (limit 20 %)
     - 4.5 %
     - 11.5 %
     - 4.6 %
     - loop bench
   * - phase margin and bandwidth, N = 16 (limits 55 degrees, 1 to 5 MHz)
     - 66.7 degrees, 1.93 MHz
     - 68.5 degrees, 1.39 MHz
     - 64.8 degrees, 2.41 MHz
     - model bench
   * - phase margin and bandwidth, N = 8
     - 69.8 degrees, 2.06 MHz
     - 71.1 degrees, 1.59 MHz
     - 67.5 degrees, 2.53 MHz
     - model bench
   * - band at N = 16, ring gain and main pump current
     - band 0, 1.61 GHz/V, 9.7 uA
     - band 0, 1.01 GHz/V, 9.2 uA
     - band 1, 1.77 GHz/V, 12.0 uA
     - model bench
   * - proportional steps up and down at N = 16 (aim within 1.5:1)
     - +158, -110 MHz
     - +99, -99 MHz
     - +205, -119 MHz (1.71:1, not met)
     - model bench
   * - cold start to lock, largest over N = 8 to 16 (limit 40 us)
     - 20.4 us
     - 24.4 us
     - 17.1 us
     - model bench, pll_ctrl's sequence on the measured band table and
       taps
   * - random jitter, 10 kHz to 25 MHz at 800 MHz (limit 10 ps at tt)
     - 18.3 ps (bias generator 17.5, ring 5.2, pumps 0.5)
     - 15.9 ps
     - 16.9 ps
     - model bench, model estimate
   * - ring phase noise at 1 MHz, free running
     - -95.7 dBc/Hz
     - -98.2 dBc/Hz
     - -96.7 dBc/Hz
     - model bench, model estimate
   * - single-period jitter, jitter over 200 cycles
     - 1.07 ps, 24.8 ps
     - 0.76 ps, 19.6 ps
     - 1.06 ps, 24.3 ps
     - model bench, model estimate
   * - jitter for 10 mV of supply ripple, 100 kHz to 50 MHz
     - 154 ps peak to peak
     - 62 ps
     - 94 ps
     - model bench, model estimate
   * - divider count in lock, correction of a 300 ps error
     - 16 every cycle; -327 to +61 ps against 339 ps of drift, sign not shown
     - 16 every cycle; -309 to +44 ps against -165 ps of drift
     - 16 every cycle; -335 to +86 ps against -9 ps of drift
     - loop bench, ten cycles
   * - supply power near 800 MHz, 50 fF lane loads (limit 20 mW at tt)
     - 17.4 mW
     - 16.0 mW
     - 21.4 mW
     - loop bench, ten cycles
   * - band 0 at the fast window edge, band 7 at the slow edge
     - 1048, 182.7 MHz
     - 864.9, 160.5 MHz
     - 1338, 243.0 MHz
     - osc bench
   * - least overlap of adjacent bands, least tuning ratio of a band
     - 86.1 %, 2.38
     - 79.0 %, 2.06
     - 89.2 %, 2.50
     - osc bench
   * - least slope of df/dvbp with vbn held, every band at both window
       edges (classic sign)
     - -535 MHz/V
     - -377 MHz/V
     - -817 MHz/V
     - osc bench
   * - 800 MHz point: band, vdd - vctrl, tail current a stage
     - band 0, 1.038 V, 724 uA
     - band 0, 1.142 V, 834 uA
     - band 1, 1.003 V, 777 uA
     - osc bench
   * - pump mismatch, main pump over the window and proportional pump over
       its step (limit 10 %)
     - 0.70 %
     - 0.99 %
     - 0.79 %
     - pump bench
   * - leakage onto vctrl in lock, in percent of the main pump (limit 0.5 %)
     - 0.00004 %
     - 0.015 % (0.66 nA)
     - 0.00003 %
     - pump bench
   * - bias settling from vctrl = vdd through the preset (limit 1000 ns)
     - 286 ns
     - 781 ns
     - 224 ns
     - bias_start bench
   * - preset taps (slow, mid, fast) as vdd - vctrl
     - 0.802, 0.999, 1.195 V
     - 0.790, 0.982, 1.173 V
     - 0.809, 1.010, 1.210 V
     - taps bench
   * - largest tap spread from 1.71 to 1.89 V
     - 18.9 mV
     - 17.0 mV
     - 25.5 mV
     - taps bench
   * - preset tap Thevenin resistance (limit 10 kOhm)
     - 6.1 kOhm
     - 7.4 kOhm
     - 5.2 kOhm
     - taps bench
   * - tap settling to 3 mV after preset (limit 4600 ns)
     - 1860 ns
     - 2396 ns
     - 1449 ns
     - taps bench
   * - pfd shortest pulse with the loop's two pumps as load (limit 150 ps),
       dead zone
     - 279 ps, 1 ps
     - 368 ps, 1 ps
     - 210 ps, 1 ps
     - pfd bench
   * - divider at the ring's fastest (band 0, vctrl = 0.25 V), every N
     - no miscount at 1533 MHz
     - no miscount at 1089 MHz
     - no miscount at 2179 MHz
     - overspeed bench
   * - logic bench, reset test
     - 16 cases, 678 checks, no failure, no miss; no unknown output after reset
     -
     -
     - logic bench (Icarus)
   * - reference spur at 800 MHz, settled loop (limit -35 dBc at ss)
     -
     - -46.0 dBc, Hann window over 12 whole reference cycles (241.5 ns), bins
       4.14 MHz apart
     -
     - loop bench, spur run on transistors
   * - largest adjacent-phase spacing error, 20 mismatch samples (limit 6 ps)
     - 5.32 to 15.07 ps, 17 of 20 above 6 ps
     - 6.46 to 21.71 ps, 20 of 20 above
     - 5.04 to 14.17 ps, 17 of 20 above
     - phases bench
   * - duty cycle of the eight phases, 20 mismatch samples (limit 47 to 53 %)
     - 49.76 to 52.43 %
     - 48.24 to 52.20 %
     - 49.51 to 52.27 %
     - phases bench

The spur run of the loop bench at ss starts from the ten cycles' free-run
state, runs the ring free for 22 ns more at a 20 ps step, sets the reference
period to 16 of its periods and closes the loop with the reference in phase
and no step, for 26 reference cycles at 20 ps. In the CI run of 2eea7e5 the
loop settles to a static phase error of +140 ps (fb lagging) within 14 cycles, so the window is the
longest tail of whole reference cycles over which the error keeps within
10 ps of its mean, as the lock figure reads it. At the ten cycles' 40 ps step
the spur reads about 5 dB low.

The whole loop on transistors with the extracted vco (``make loop-full``,
commit 97452e2, KLU, 40 ps step, run outside CI with the three corners side by
side) starts from a 100 ns free run with the pumps off and takes the 50 MHz
reference 2 ns late. It locks at every corner and counts 16 in every cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - reference cycles run
     - 122
     - 143
     - 109
   * - lock, peak deviation over the last 20 cycles (limit 10 ps)
     - 4.17 ps
     - 3.39 ps
     - 3.06 ps
   * - final (static) phase error, positive when fb lags
     - +92.3 ps
     - +98.8 ps
     - +71.3 ps
   * - model difference, in percent of the first error, model started from
       the free ring's offset
     - 8.8 %
     - 10.7 %
     - 5.7 %
   * - reference spur over the last 20 cycles, at the 40 ps step
     - -57.6 dBc
     - -60.8 dBc
     - -59.4 dBc
   * - power
     - 17.5 mW
     - 16.2 mW
     - 21.4 mW
   * - CPU time of the free run and the loop run
     - 118 min
     - 103 min
     - 110 min

The spur figures of this table read about 5 dB low because of the 40 ps step
and are no check of the CI figure. A rerun of ss at the 20 ps step was started
and stopped unfinished, so no whole-loop spur at that step exists yet. The
static phase error is 71 to 99 ps against -18 to +29 ps on the schematic of the
second release, and the model, which holds no offset, differs from the run
mostly by it. The lock transient at tt is in ``doc/lock_full_tt.png``.

Phase spacing and duty cycle
----------------------------

The phases bench runs in CI on the extracted vco with 20 fixed-seed mismatch
samples at each of tt, ss and ff. Each sample is one ngspice run of two
transients, so both see the same mismatch draws. The first is a probe of 24 to
34 ns, paused at the end of each dwell: band 0 at mid-window, then one band
slower while the ring still runs at or above 800 MHz, as the band search ends
in the slowest band that reaches the target, then one more control voltage in
that band. vdd - vctrl for 800 MHz comes from the line through the two points
of the band. The second transient starts afresh at that band and control
voltage, skips 9 cycles and hands the next 4 to ``radphase/phases.py``, which
takes the spacing error as a fraction of the measured period, scales it to
800 MHz, and fails the sample when ph0 runs more than 5 % from 800 MHz. After
its start the ring takes 8 cycles at tt and ff and 7 at ss before spacing and
duty stay within 0.1 ps and 0.05 % of their settled values, and 4 kept cycles
land within 0.06 ps of 30 (scratch runs of 64 cycles, seeds 1 and 2 at each
corner, extracted vco). The deck uses KLU, which gave identical figures on
three ss samples. A sample costs about 14k to 24k solver iterations, against
46k with the probe of the second release, and on seeds 1 and 2 at tt, both on
the extracted vco, the two benches agree within 0.04 ps. The figures below are
from the CI run of 2eea7e5.

Every sample at every corner lands in band 0. At ff band 1 runs below 800 MHz
at mid-window in every sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - Largest adjacent-phase spacing error (limit 6 ps)
     - Duty cycle (limit 47 to 53 %)
   * - tt
     - 801.5 to 803.6 MHz
     - 5.32 to 15.07 ps, 17 of 20 above 6 ps, worst sample 14
     - 49.76 to 52.43 %
   * - ss
     - 796.7 to 802.5 MHz
     - 6.46 to 21.71 ps, 20 of 20 above 6 ps, worst sample 14
     - 48.24 to 52.20 %
   * - ff
     - 796.1 to 799.3 MHz
     - 5.04 to 14.17 ps, 17 of 20 above 6 ps, worst sample 14
     - 49.51 to 52.27 %

The duty rows are met. phase_spacing is not, and stays in ``signoff/pending``
with these figures. The study below was made on the schematic of the second
release (``make phases`` on the netlists of 135545d, with the probe of that
release), where 47 of 60 samples missed 6 ps (4.9 to 19.0 ps at tt, 6.5 to
22.7 ps at ss, 4.1 to 15.0 ps at ff).

On the schematic without mismatch the duty cycle is 50.8 % at tt, within the 1 % that the
design review allows before mismatch.

The shares of ring and buffer were measured at tt on sample 2, the worst tt
sample, with mismatch switched off in every cell but the one under study
(``mismatch_factor=0`` on the other subcircuits), and inside the buffer with
the kit's device models copied without their mismatch term for every device
but those under study. The draw of every device is the same in each run.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Largest of the eight spacing errors
   * - all
     - 12.6 ps
   * - delay cells only
     - 4.4 ps (4.8 ps on sample 1)
   * - phase buffers only
     - 11.1 ps
   * - buffer mirrors (Ma4, Ma5, Mb4, Mb5) and degeneration resistors
     - 6.2 ps
   * - buffer output chain's first inverter and its dummy (Mo1, Mo2, Md1, Md2)
     - 3.0 ps
   * - buffer first inverters (Ma6, Ma7, Mb6, Mb7)
     - 2.1 ps
   * - buffer input pairs
     - 1.8 ps
   * - buffer latch (Mc1 to Mc4)
     - 1.2 ps
   * - buffer tails
     - 1.2 ps
   * - buffer output chain's last two inverters
     - 1.0 ps

The buffer rows below the third each carry the degeneration resistors' mismatch
as well. The buffer is the larger share and its mirrors the largest part of it.
Two scratch changes of the buffer were run on the same sample, with every other
bench left unrun, and neither was kept. Twice the amplifier current (tails,
mirrors and degeneration scaled to keep every voltage) gave 12.0 ps, and mirrors
of four times the area at the same W/L (8/0.7 um) gave 12.1 ps, so neither the
slew nor the mirrors' offset alone sets the buffer's share. The ring alone is
close to the limit as well, so both must improve before the row can be met.
Larger buffer input pairs do not help on their own, because the buffers are a
large part of the ring node capacitance.

A third round of buffer variants, run at the band and vctrl of sample 2 with
the measurement transient alone, is described under Phase spacing, third
attempt in the failures record. None reached 4 ps at tt and ss sample 2. With
mismatch only in the ring and the buffers' input pairs, samples already reach
9.2 ps at tt, and the ring through a buffer without mismatch gives 6.1 ps at tt
sample 4 and 6.0 ps at ss sample 4, because the buffer's tail current follows
the input common mode. A bias shared by the eight buffers, with saturated tails
and a wider input pair, is the next change to try.

Control logic
-------------

pll_ctrl (``rtl/pll_ctrl.sv``) is synthesisable SystemVerilog clocked by the
reference. It brings the loop up from power-on, selects the band, checks that
the band reaches N inside the preset taps, and reports lock, loss of lock and
loss of reference. fb is counted by a 10-bit counter in its own clock domain
and passed to the reference domain in Gray code through two flip-flops. Counts
are taken from the flip-flops that sample on the falling edge of ref, because
the rising edges of ref and fb coincide in lock. A second pair samples on the
rising edge, and the difference of the two shows whether fb rose in the first
or the second half of a reference cycle. rst_n is asserted asynchronously and released synchronously
in each domain. The register port is APB, clocked by ref.

.. list-table:: Ports of pll_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - the 50 MHz reference (ref is a SystemVerilog keyword)
   * - fb_clk
     - in
     - 1
     - divider output fb
   * - rst_n
     - in
     - 1
     - reset, active low
   * - psel, penable, pwrite
     - in
     - 1 each
     - APB control
   * - paddr
     - in
     - [3:2]
     - register word address
   * - pwdata, prdata
     - in, out
     - 32 each
     - APB data
   * - pready, pslverr
     - out
     - 1 each
     - tied to 1 and 0, every access completes in two cycles
   * - band
     - out
     - 3
     - band code, band 0 fastest
   * - nsel
     - out
     - 3
     - divide ratio, N = 2 (4 + nsel)
   * - bias_en
     - out
     - 1
     - bias generator enable
   * - preset_en, preset_tap
     - out
     - 1, 2
     - hold vctrl at a tap: 00 mid-window, 01 fast tap, 10 slow tap
   * - pump_en
     - out
     - 1
     - enables both charge pumps
   * - lock
     - out
     - 1
     - lock, cleared from the fb domain as soon as ref is lost
   * - no_band
     - out
     - 1
     - no band reaches N inside the taps
   * - status
     - out
     - 8
     - {loss of reference, sticky loss of lock, no_band, lock, state[3:0]}

Every wait is a parameter computed from C1 and the taps' Thevenin resistance,
so a change of either is made in one place. The cold-start model reads the
same parameters from the RTL.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Use
   * - F_REF_HZ
     - 50e6
     - reference frequency
   * - C1_F, R_TAP_OHM
     - 40e-12, 10e3
     - tap time constant tau = R_tap C1 (0.4 us)
   * - BIAS_START_S
     - 1e-6
     - bias start-up time
   * - ACQUIRE_LIMIT_S
     - 20e-6
     - acquisition limit
   * - SEARCH_CYCLES
     - 64
     - reference cycles of a search or reach count
   * - LOCK_CYCLES, LOCK_WINDOWS
     - 32, 4
     - lock window length and the number of equal windows for lock
   * - REF_LOSS_EDGES
     - 4
     - fb edges without a ref toggle that set loss of reference

Start-up sequence
~~~~~~~~~~~~~~~~~

The durations below are for the default parameters. A count means a wait of
six tap time constants with vctrl held at the tap, followed by 64 reference
cycles of counting fb, 3.68 us in all. The target of every count is 64, since
fb runs at the reference when the ring runs at N times the reference.

.. list-table:: Sequence
   :header-rows: 1

   * - State
     - Step
     - Outputs
     - Duration
   * - 0
     - reset
     - every enable low
     - until rst_n is released, and three cycles after
   * - 1
     - preset
     - preset_en at mid-window
     - 3 tau, 60 cycles (1.2 us)
   * - 2
     - bias start
     - bias_en, preset_en at mid-window
     - 50 cycles (1 us)
   * - 3
     - band search
     - pump_en low, preset at mid-window
     - three counts (11.04 us), four when the search ends in band 0
   * - 4, 5
     - reach check
     - preset at the window edge towards N
     - one count, or two when the first misses (3.68 or 7.36 us)
   * - 6
     - return to mid-window
     - preset at mid-window
     - 6 tau (2.4 us) when the last count was at an edge tap
   * - 7
     - acquire
     - preset released, pump_en
     - until lock, at least four windows of 32 cycles (2.56 us); limit 1000
       cycles (20 us)
   * - 8
     - locked
     - lock
     - until a count error or loss of reference
   * - 9
     - no band
     - no_band, preset at mid-window
     - until a restart

The search is a successive approximation over the three band bits at
mid-window. A bit stays set while the count is at least 64, so the search
ends with band b fast and band b + 1 slow at mid-window. Band 0 gets one more
count when no step passed, because it is the only result that no step has
counted. The reach check then counts the nearer of the two bands, by their
mid-window counts, at the edge tap towards N: band b at the slow tap, where
it must count at most 64, and band b + 1 at the fast tap, where it must count
at least 64. On a miss the other band is checked. no_band is raised when the
end band towards N misses (band 0 at the fast tap or band 7 at the slow tap),
or when both neighbours miss, and the loop is then never enabled.

In acquisition the pumps run from mid-window, and lock is declared after four
successive windows of 32 reference cycles with exactly 32 fb edges. While the
main pump is still slewing, the proportional step can hold the count at 32
with fb more than half a cycle from ref, and fb would later cross the falling
edge that samples the count. A window therefore counts towards lock only once
fb has risen on the near side of ref since the last count error: in the first
half of a cycle when the kept band was slow at mid-window, in the second half
when it was fast, and at once when its count was exactly 64, after a band
override, or after a count error in lock. A count error in lock clears lock, sets the sticky loss of lock and returns to
acquisition in the same band. An acquisition that reaches its limit sets
loss of lock and, with automatic relock, starts the band search again. A
write that changes nsel or sets restart starts the search again as well.

A toggle flipped on every falling edge of ref is synchronised into the fb
domain. When four fb edges pass in lock without a change of the toggle, lock
is cleared at once and loss of reference is set, because pll_ctrl itself
stops with ref. When ref returns, the reference domain sees the loss of
reference and, with automatic relock, starts the band search again.

Registers
~~~~~~~~~

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Bits
     - Name
     - Access
     - Reset
     - Function
   * - 0x0
     - 2:0
     - nsel
     - rw
     - 4
     - divide ratio, N = 2 (4 + nsel)
   * - 0x0
     - 3
     - relock
     - rw
     - 1
     - automatic relock after loss of reference or an acquisition time-out
   * - 0x0
     - 4
     - override
     - rw
     - 0
     - skip the search and use the override band
   * - 0x0
     - 7:5
     - override_band
     - rw
     - 0
     - band used when override is set
   * - 0x0
     - 8
     - restart
     - w
     - 0
     - write 1 to start the band search again
   * - 0x4
     - 3:0
     - state
     - r
     - 0
     - sequence state, as in the sequence table
   * - 0x4
     - 6:4
     - band
     - r
     - 0
     - band in use
   * - 0x4
     - 7
     - lock
     - r
     - 0
     - lock
   * - 0x4
     - 8
     - lost_lock
     - r, w1c
     - 0
     - sticky loss of lock
   * - 0x4
     - 9
     - lost_ref
     - r, w1c
     - 0
     - sticky loss of reference
   * - 0x4
     - 10
     - no_band
     - r
     - 0
     - no band reaches N
   * - 0x8
     - 9:0
     - count
     - r
     - 0
     - fb count of the last search, reach or lock window

Verification of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench (bench logic, ``make logic``) runs pll_ctrl in Icarus under
cocotb, closed around the loop model in ``radphase/loopsim.py``. The model
turns band, preset and pump_en into fb from a band table, with the taps' RC
settling, the main pump on C1 and the proportional step of the first loop
(1.77 uA, 40 pF, +181 and -63 MHz). Its cases are band tables in
``tests/cases``: the tables that the osc bench measures at tt, ss and ff,
bands at exactly 10 % overlap, band 0 reaching 800 MHz only near the fast tap,
band 7 reaching 400 MHz only near the slow tap, three tables where no band
reaches N, the taps at 1.71 and 1.89 V, a part warming from -40 to 125 C and
one cooling while locked at every N, ref stopped in lock, coincident and
skewed edges with jitter at N = 8, 14 and 16, a change of N, a band override
and the registers. Every case on a measured table runs on each of the three
corner tables, with the taps and supply of that corner unless the case sets
the supply. The warming and cooling cases start on the table that the osc
bench measures at tt at one temperature end and move to the other, with the
reach check at the guard taps of ``benches/window.inc`` (0.98 and 1.09 V below
vdd), which sit just inside the places where every band holds its frequency at
both ends. Because the hot search leaves a band less span between those taps
than one band step, a lock, no_band or reach check that fails in these two
cases is a miss of the open item case_band_over_temperature. The bench names
each miss in its log and counts it in ``logic.misses``, which no row gates. A
second pair of drift cases uses bands of constant gain that drift by 10 %,
with guard taps set in from the window edges by that drift (0.711 and 1.04 V
below vdd). ``make band-tables`` reruns the osc bench at the five conditions
and rewrites the measured tables with ``tests/logic/make_cases.py``.
The reset test runs the same RTL in Icarus from unknown flip-flops
and counts outputs that are unknown after reset.

.. list-table:: Results of the logic
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - failed checks of the logic bench
     - 0 of 678 in 16 cases, and no miss of the open temperature item
     - logic bench in the clean-clone CI runs of c56091e and 2eea7e5, on the tables of
       the extracted vco's osc bench
   * - outputs unknown after reset
     - 0
     - the same run
   * - lint and synthesis
     - Verilator ``--lint-only -Wall`` clean; Yosys ``read_slang``,
       ``synth -top pll_ctrl``: 181 flip-flops in 1075 generic cells, no
       Yosys warning
     - run outside CI in the second release, not repeated since
   * - cold-start lock time at tt (model)
     - 17.6 (N = 8), 17.0 (10 and 12), 19.7 (14), 20.4 (16) us
     - model bench at tt in the clean-clone CI runs of c56091e and 2eea7e5, on the band
       table it measures on the extracted vco, with the taps at 0.802, 0.999
       and 1.195 V below vdd

Figures not met or not measured
-------------------------------

Random jitter misses its 10 ps at tt, because the flicker noise of the bias
generator's replica tails and mirrors on vbn and vbp moves the ring (18.3 ps
at tt, model estimate). The proportional steps at ff are 1.71:1 at N = 16 and
1.78:1 at N = 8, and the typical bandwidth is 1.93 MHz against a centre near
2.2 MHz (model bench, CI runs of c56091e and 2eea7e5). At the ss_cold crossing band 0 of
the extracted vco reaches only 724 MHz at the fast window edge, so 800 MHz is
out of reach there (osc bench with dev/crossings.toml). At tt the ten
transistor cycles count correctly but do not show the sign of the correction
against the free ring's drift. The adjacent-phase spacing on the extracted vco
misses 6 ps in 54 of the 60 mismatch samples (worst 21.7 ps at ss), and the
lane wires come with the fourth release. These rows stand in
``signoff/pending`` with their reasons.
