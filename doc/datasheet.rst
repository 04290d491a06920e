radphase datasheet
==================

radphase is an integer-N self-biased ring PLL for SKY130 at 1.8 V. It
multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 and delivers eight
phases, 45 degrees apart, at 400 to 800 MHz. This sheet covers the second
release: every analog block on transistors at tt, ss and ff, the control logic,
and the phase-domain model with its noise part. Every figure is from the
schematic with estimated wire loads or from the model built on it, because no
block is drawn yet, and names the run that made it.

Operation
---------

The pfd compares ref with fb and drives two pumps built from one cell. The
main pump (m = 4) charges C1, which is tied to vdd, so vdd - vctrl holds when
the supply moves. The bias generator holds the low level of a replica stage at
vctrl by setting vbn, and a second replica drives vbp at vctrl with an output
resistance of 1/gm of the load. The proportional pump (m = 76) injects its
pulses into vbp, where that resistance turns them into the proportional path
that a filter resistor would otherwise give. Every current in the loop is
mirrored from vbn, so the ratios a and x are device ratios.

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
     - hold vctrl at a divider tap: 00 and 11 mid-window (vdd/2), 01 fast
       edge (vdd/3), 10 slow edge (2 vdd/3)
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
     - 0.6 to 1.2 V (stated once in benches/window.inc)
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
     - sized from the measured ring gain (1.6 to 1.8 GHz/V at 800 MHz) and
       proportional steps, with the steps up and down within 1.5:1 at tt
   * - divider fed from a phase buffer with a tapered output chain, and no
       clamp on vctrl
     - the divider then counts every edge with the ring at its fastest
       (band 0, vctrl = 0.25 V), up to 3.9 GHz at ff

Measured figures
----------------

All figures are from the schematic. "Settling run" is the first of the loop
bench's two runs (pfd, pumps, filter and bias on transistors, ring and
dividers as equations fitted at the corner); "twelve-cycle runs" are its second,
on transistors alone. Corner ranges list tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - lock at N = 16, peak deviation of the phase error over the last 20
       reference cycles
     - 0.034 ps at tt, 3.3 ps at ff, not reached at ss
     - loop bench, settling run
   * - the same for the whole loop on transistors, 4 us from an 8.2 ns
       initial error
     - 1.35 ps at tt, final error about -1 ps, 6012 CPU seconds
     - loop_full bench (make loop-full), run once outside CI
   * - static phase error after lock
     - -53 ps at tt (fb early)
     - loop bench, settling run
   * - model against the settling run
     - 8.8 % at tt
     - loop bench
   * - divider count in lock
     - 16 in every cycle at tt
     - loop bench, twelve-cycle runs
   * - supply power at 800 MHz with 50 fF lane loads
     - 11.5 mW at tt
     - loop bench, twelve-cycle run with ref 150 ps late
   * - ring gain at 800 MHz (band 0)
     - 4.6 GHz/V at tt
     - model bench
   * - main pump current, proportional step up and down
     - 1.77 uA, +181 MHz and -63 MHz at tt
     - model bench
   * - C1
     - 40.0 pF at tt
     - model bench
   * - damping, crossover, phase margin, bandwidth at N = 16
     - 1.07, 1.24 MHz, 73.5 degrees, 1.59 MHz at tt
     - model bench
   * - damping, crossover, phase margin, bandwidth at N = 8 (band 3)
     - 1.14, 1.33 MHz, 74.5 degrees, 1.69 MHz at tt
     - model bench
   * - damping, phase margin, bandwidth at N = 16 and N = 8, ff
     - 1.64, 77.0 degrees, 2.72 MHz; 1.68, 77.2 degrees, 2.72 MHz
     - model bench
   * - the same at ss
     - not measured: the proportional path has the wrong sign there
     - model bench
   * - band 0 at the fast window edge
     - 2307 (tt), 2233 (ss), 2603 (ff) MHz
     - osc bench
   * - band 7 at the slow window edge
     - 7.5 (tt), 47.2 (ss), 1.7 (ff) MHz
     - osc bench
   * - least overlap of adjacent bands, least tuning ratio of a band
     - 97.8 %, 14.9 (both at ss)
     - osc bench
   * - tail current and ring power at mid-window, band 0
     - 486 uA, 3.5 mW at tt
     - osc bench
   * - pump mismatch over the window, both pumps
     - 1.35 (tt), 1.92 (ss), 1.89 (ff) %
     - pump bench
   * - bias settling from vctrl = vdd through the preset, after bias_en
     - 437 (tt), 704 (ss), 249 (ff) ns
     - bias_start bench
   * - preset taps (mid, fast, slow)
     - 0.896, 0.604, 1.188 V at tt; 0.853, 0.576, 1.130 V at ss
     - taps bench
   * - preset divider Thevenin resistance, current with preset low
     - 3.2 (tt), 4.0 (ss), 2.6 (ff) kOhm; at most 0.43 nA
     - taps bench
   * - pfd minimum pulse, dead zone
     - 297 (tt), 395 (ss), 215 (ff) ps; none down to 1 ps
     - pfd bench
   * - divider at the ring's fastest (band 0, vctrl = 0.25 V), every N
     - no miscount at 2755 (tt), 1975 (ss) and 3861 (ff) MHz
     - overspeed bench

Phase spacing on the schematic
------------------------------

The phases bench runs outside CI on the schematic with 20 fixed-seed mismatch
samples a corner. ``make phases`` runs ``signoff sim -j 2 dev/phases.toml
phases --corner tt,ss,ff --samples 20``, which takes about 100 minutes a
corner on two shared cores. The figures below come from the tt part of it,
``signoff sim -j 2 dev/phases.toml phases --corner tt --samples 20``, with the
ring's loads on pfet_01v8_lvt and the phase buffer's tapered output chain. That
run was stopped during its ninth and tenth samples, so the tt figures cover
samples 1 to 8. Sample 4 gave no figure. Its log stops in the operating point of the first
band-search transient, after gmin and source stepping failed. The ss and ff corners were not run with 20 samples. The
first sample at ss (``--corner ss --samples 2``, stopped after it) chose band 1
and gave 9.5 ps and 50.0 to 51.9 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - largest adjacent-phase spacing error
     - 6 ps
     - 12.6 ps (4.9 to 12.6 over seven samples, five over the limit)
   * - duty cycle of the eight phases
     - 47 to 53 %
     - 49.4 to 52.1 %

The shares of ring and buffer were measured in scratch runs at tt, band 0 and
800 MHz, with mismatch switched on for one group of devices at a time and the
same seeds (1 to 3). They were taken before the ring's loads moved to
pfet_01v8_lvt and before the buffer's output chain was added.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Largest of the eight spacing errors
   * - ring loads (pfet_01v8, L = 0.15 um)
     - 6.2 to 8.0 ps
   * - ring input pairs and tails
     - 1.6 to 2.2 ps
   * - band banks
     - 0.07 ps
   * - buffer mirrors and degeneration
     - 3.9 to 10.5 ps
   * - buffer input pairs
     - 2.9 to 4.0 ps
   * - buffer inverters, latch and output
     - 2.4 to 3.4 ps

Both the ring and the buffer miss the 1.3 ps a spacing of the design review,
so the row stays open. Larger buffer input pairs do not help on their own,
because the buffers are a large part of the ring node capacitance: doubling
their width slowed the ring from 776 to 604 MHz at fixed vctrl.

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
     - preset at the guard tap towards N
     - one count, or two when the first misses (3.68 or 7.36 us)
   * - 6
     - return to mid-window
     - preset at mid-window
     - 6 tau (2.4 us) when the last count was at a guard tap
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
mid-window counts, at the guard tap towards N: band b at the slow tap, where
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
``tests/cases``: the schematic's table at tt from the osc bench, bands at
exactly 10 % overlap, band 0 reaching 800 MHz only near the fast tap, band 7
reaching 400 MHz only near the slow tap, three tables where no band reaches N,
the taps at 1.71 and 1.89 V, a part warming from -40 to 125 C and one cooling
while locked at every N, ref stopped in lock, coincident and skewed edges with
jitter at N = 8, 14 and 16, a change of N, a band override and the registers.
The tables for -40 and 125 C are the tt table moved by +5 % and -5 % until the
osc bench measures both ends. A second pair of drift cases uses bands of
constant gain that drift by 10 %, with guard taps set in from the window edges
by that drift (0.711 and 1.04 V below vdd). The reset test runs the same RTL in Icarus from unknown flip-flops
and counts outputs that are unknown after reset.

.. list-table:: Results of the logic
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - failed checks of the logic bench
     - 0 of 338 in 16 cases
     - ``signoff sim signoff/radphase.toml logic --corner tt``
   * - outputs unknown after reset
     - 0
     - the same run
   * - lint and synthesis
     - Verilator ``--lint-only -Wall`` clean; Yosys ``read_slang``,
       ``synth -top pll_ctrl``: 181 flip-flops in 1075 generic cells, no
       Yosys warning
     - run by hand
   * - cold-start lock time at tt (model)
     - 21.9 (N = 8), 22.5 (10), 21.9 (12), 25.6 (14), 26.2 (16) us
     - ``radphase.coldstart.lock_time`` on the tt table of the osc bench
       (schematic) with the taps at 0.612, 0.904 and 1.196 V below vdd

Figures not yet measured
------------------------

Lock time from cold start, random jitter and supply-induced jitter need the
control logic and the noise model, which come with the second release. Range,
overlap, phase spacing, duty cycle and reference spur are held on the drawn
vco, which comes with the third release. The lane wires come with the fourth.
These rows stand in ``signoff/pending``.
