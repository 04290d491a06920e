radphase datasheet
==================

radphase is a clock IP for SKY130 at 1.8 V. It is an integer-N self-biased
ring PLL that multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 and
delivers eight phases, 45 degrees apart, at 400 to 800 MHz to the lanes of a
SerDes receiver. The vco (ring, band banks, phase buffers and the divider
feed) is drawn in Magic and simulated from its extracted netlist. The other
analog blocks are xschem schematics, and the control logic pll_ctrl is
synthesisable SystemVerilog. Every figure in this sheet names the run that
made it and says whether it comes from the extracted vco, the schematic or
the model.

Description
-----------

.. figure:: block_diagram.png

   Blocks of radphase and the signals between them. The vco is drawn and
   extracted, and the other analog blocks are schematics.

The pfd compares ref with fb and drives two pumps built from one cell. The
main pump (m = 4) charges C1, which is tied to vdd, so vdd - vctrl holds when
the supply moves. The bias generator holds the low level of a replica stage at
vctrl by setting vbn, and a second replica drives vbp at vctrl with an output
resistance of 1/gm of the load. The proportional pump (m = 76) injects its
pulses into vbp, where that resistance turns them into the proportional path
that a filter resistor would otherwise give. Every current in the loop is
mirrored from vbn, so the pump currents are fixed fractions of the ring's
tail current and the loop's ratios are device ratios.

The ring has four symmetric-load stages, whose loads are pfet_01v8_lvt with
the biased device twice the width of the diode. A 3-bit bank of cap_mim_m3_1
units on each of its eight nodes selects one of eight bands (band 0 fastest).
Eight differential-to-CMOS buffers drive the lanes, and a small inverter on
ph0 feeds the divider (div2, then a divide-by-4-to-8 counter). The other seven
phases carry identical dummy inverters.

For the band search the loop filter holds vctrl at one of three taps of a
resistor string from vdd. The string carries a copy of a bandgap current,
whose core is held balanced by its own amplifier, so each tap is a fixed drop
below vdd (mid-window and the two window edges) within a few millivolts over
supply, temperature and process. The string and its reference are switched
off outside preset. pll_ctrl runs the
start-up sequence, selects the band, checks that the band reaches N inside
the taps, and reports lock, loss of lock and loss of reference.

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
   * - reference
     - 50 MHz
   * - output
     - 400 to 800 MHz, N = 8, 10, 12, 14 or 16
   * - lane load
     - four lanes on each phase over 250 um of metal3 each, 252.5 fF in
       all (see Lane distribution); the phase buffers were sized for 50 fF
   * - control window, vdd - vctrl
     - 0.8 to 1.3 V (stated once in ``benches/window.inc``)
   * - corners run
     - tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C), ff (1.89 V,
       -40 C, low R and C)

Ports
-----

The analog macro is the subcircuit pll in ``spice/pll.sp``. Its control
inputs are driven by pll_ctrl.

.. list-table:: Ports of the analog macro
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
       (1.00 V), 01 fast edge (1.30 V), 10 slow edge (0.80 V)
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

pll_ctrl (``rtl/pll_ctrl.sv``) is clocked by the reference. fb is counted by
a 10-bit counter in its own clock domain and passed to the reference domain
in Gray code through two flip-flops. Counts are taken from the flip-flops that
sample on the falling edge of ref, because the rising edges of ref and fb
coincide in lock. A second pair samples on the rising edge, and the difference
of the two shows whether fb rose in the first or the second half of a
reference cycle. rst_n is asserted asynchronously and released synchronously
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

Registers
---------

.. list-table::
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

Start-up sequence and timing
----------------------------

Every wait is a localparam of pll_ctrl computed from its parameters, so a
change of C1 or of the taps' resistance is made in one place. As shipped, and
as the flow builds it, pll_ctrl carries the defaults below: 40 pF and
10 kOhm, a tap time constant of 0.4 us, against the 5.0 to 7.2 kOhm that the
taps bench measures (schematic, CI run of f59d879), so each count's wait holds
vctrl for at least eight of the measured time constants and the preset for at
least four. The cold-start model takes its waits from these
shipped parameters, and the measured C1, tap resistance, taps and pumps only
for how vctrl and the ring move.

.. list-table:: Parameters of pll_ctrl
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

The durations below are for the default parameters. A count means a wait of
six tap time constants with vctrl held at the tap, followed by 64 reference
cycles of counting fb, 3.68 us in all. The target of every count is 64,
since fb runs at the reference when the ring runs at N times the reference.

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
fb has risen on the near side of ref since it last crossed that edge. That is
the first half of a cycle when the kept band was slow at mid-window and the
second half when it was fast. A crossing is a reference cycle in which other
than one fb edge passes between two falling edges of ref, and it disarms the
count in that cycle, so a fast start whose first window counts 31 arms as fb
passes before ref on its way to the static phase error after ref. The count
is armed at once when the band's count was exactly 64, after a band override,
or after a count error in lock. A count
error in lock clears lock, sets the sticky loss of lock and returns to
acquisition in the same band. An acquisition that reaches its limit sets loss
of lock and, with automatic relock, starts the band search again. A write that
changes nsel or sets restart starts the search again as well.

A toggle flipped on every falling edge of ref is synchronised into the fb
domain. When four fb edges pass in lock without a change of the toggle, lock
is cleared at once and loss of reference is set, because pll_ctrl itself
stops with ref. When ref returns, the reference domain sees the loss of
reference and, with automatic relock, starts the band search again.

The time from cold start to lock is the model bench's run of this sequence
with pll_ctrl's shipped parameters, on the band table, taps, tap resistance,
C1 and pumps measured at the same corner, with the loop's static phase error
at the corner (Static phase error: 89.3, 93.6 and 69.0 ps at tt, ss and ff).
Nothing in the chip sets the ring's phase or the divider's state when the
ring starts, so each N is started from 20 phases of the ring spread over one
fb cycle, and the table gives the longest (model bench at tt, ss and ff on
commit 944e113):

.. list-table:: Cold start to lock, longest of 20 start phases (model)
   :header-rows: 1

   * - Corner
     - N = 8
     - N = 10
     - N = 12
     - N = 14
     - N = 16
   * - tt
     - 22.5 us
     - 22.5 us
     - 22.5 us
     - 26.2 us
     - 26.2 us
   * - ss
     - 22.5 us
     - 22.5 us
     - 26.2 us
     - 26.2 us
     - 26.9 us
   * - ff
     - 22.5 us
     - 22.5 us
     - 22.5 us
     - 22.5 us
     - 26.2 us

A start whose first four lock windows count 32 takes 1095 reference cycles,
21.9 us; a search that ends in band 0 adds a count, 3.68 us, and each window
that misses or counts before it is armed adds 0.64 us. Every start phase at
every corner and N locks within one window of its shortest start. The logic
bench's start_phase case runs pll_ctrl in Icarus from the same 20 phases at
every corner and N, around the loop that the model bench measures at the
corner with the same static phase error, and every start locks in 22.0 to
27.0 us, holds lock and flags no loss of lock (logic bench on commit
671711e).

Performance by corner
---------------------

The figures come from the clean-clone CI run of c1510ea (``make check``)
unless another run is named. The View column says what was simulated:

- extracted: the vco from its extracted layout (capacitance only), and every
  other block in the bench from its schematic with the estimated wire loads
  between blocks.
- schematic: the blocks in the bench from their schematics alone.
- fitted ring: the loop bench's settling run, with the pfd, both pumps, the
  loop filter and the bias generator on transistors, and the ring and dividers
  as equations fitted to the extracted vco and the divider at the corner.
- model: the phase-domain model built on blocks measured at the same corner
  with the extracted vco. Every jitter and phase-noise figure is a model
  estimate from simulated sensitivities and device noise.

The ten cycles are the loop bench's second run, ten reference cycles on
transistors alone with the extracted vco. Limits are those of the
specification.

.. list-table:: Frequency range and tuning
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
     - View
   * - band 0 at the fast window edge
     - at least 800 MHz
     - 1197 MHz
     - 953.1 MHz
     - 1541 MHz
     - commit bb884a3, osc bench
     - extracted
   * - band 7 at the slow window edge
     - at most 400 MHz
     - 182.7 MHz
     - 160.5 MHz
     - 243.1 MHz
     - commit bb884a3, osc bench
     - extracted
   * - least overlap of adjacent bands, least tuning ratio of a band
     - 10 %, 1.5
     - 88.9 %, 2.74
     - 82.6 %, 2.27
     - 91.6 %, 2.90
     - commit bb884a3, osc bench
     - extracted
   * - least slope of df/dvbp with vbn held, every band at both window edges
     - classic sign (f falls), at least 300 MHz/V
     - -536 MHz/V
     - -378 MHz/V
     - -813 MHz/V
     - commit bb884a3, osc bench
     - extracted
   * - 800 MHz point: band, vdd - vctrl, tail current a stage
     -
     - band 0, 1.038 V, 723 uA
     - band 0, 1.141 V, 832 uA
     - band 1, 1.003 V, 777 uA
     - commit b848c39, the osc deck's pass near 800 MHz (not run in CI)
     - extracted
   * - band at N = 16, ring gain, main pump current
     -
     - band 0, 1.61 GHz/V, 9.7 uA
     - band 0, 0.98 GHz/V, 9.1 uA
     - band 1, 1.78 GHz/V, 12.0 uA
     - commit 6a8609c, model bench
     - model

.. list-table:: Loop dynamics
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
     - View
   * - phase margin and bandwidth, N = 16
     - 55 degrees, 1 to 5 MHz
     - 66.8 degrees, 1.93 MHz
     - 69.0 degrees, 1.38 MHz
     - 64.7 degrees, 2.42 MHz
     - commit 6a8609c, model bench
     - model
   * - phase margin and bandwidth, N = 8
     - 55 degrees, 1 to 5 MHz
     - 69.8 degrees, 2.06 MHz
     - 71.1 degrees, 1.59 MHz
     - 67.6 degrees, 2.53 MHz
     - CI c1510ea, model bench
     - model
   * - proportional steps up and down, N = 16
     - aim within 1.5:1
     - +158, -110 MHz
     - +99, -99 MHz
     - +205, -120 MHz (1.71:1, not met)
     - CI c1510ea, model bench
     - model
   * - model against the settling run
     - at most 20 %
     - 5.7 %
     - 16.1 %
     - 4.3 %
     - CI c1510ea, loop bench
     - model, fitted ring

.. list-table:: Lock
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
     - View
   * - lock at N = 16, peak deviation of the phase error over the last 20
       reference cycles
     - at most 10 ps
     - 0.0044 ps
     - 0.059 ps
     - 0.50 ps
     - CI c1510ea, loop bench settling run
     - fitted ring
   * - static phase offset, positive when fb lags ref
     -
     - 14.4 ps
     - -4.8 ps
     - 27.9 ps
     - CI c1510ea, loop bench settling run
     - fitted ring
   * - divider count in lock, correction of a 300 ps error against the free
       ring's drift
     - 16 each cycle, right sign
     - 16 every cycle; -301 to +141 ps, the loop's own 458.4 ps against
       -16.4 ps of drift
     - 16 every cycle; -300 to +22 ps, the loop's own 326.4 ps against
       -4.3 ps of drift
     - 16 every cycle; -302 to +113 ps, the loop's own 404.4 ps against
       +10.4 ps of drift
     - CI c1510ea, loop bench ten cycles
     - extracted
   * - cold start to lock, largest over N = 8 to 16 and 20 start phases
     - at most 40 us
     - 26.2 us (N = 14, 16)
     - 26.9 us (N = 16)
     - 26.2 us (N = 16)
     - model bench on commit 944e113, pll_ctrl's sequence with its shipped
       parameters on the measured band table, taps and loop, with the
       loop's static phase error
     - model

.. list-table:: Noise, jitter and spur
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
     - View
   * - random jitter, 10 kHz to 25 MHz at 800 MHz
     - at most 10 ps at tt
     - 18.2 ps (bias generator 17.5, ring 5.2, pumps 0.5), not met
     - 15.9 ps
     - 16.9 ps
     - CI c1510ea, model bench
     - model
   * - ring phase noise at 1 MHz, free running
     -
     - -95.7 dBc/Hz
     - -98.6 dBc/Hz
     - -96.6 dBc/Hz
     - CI c1510ea, model bench
     - model
   * - single-period jitter, jitter over 200 cycles
     - 15 ps over 200 cycles (stretch)
     - 1.07 ps, 24.8 ps
     - 0.75 ps, 19.5 ps
     - 1.06 ps, 24.3 ps
     - CI c1510ea, model bench
     - model
   * - jitter for 10 mV of supply ripple, 100 kHz to 50 MHz, peak to peak,
       worst band
     - 30 ps (stretch)
     - 181.4 ps (band 0)
     - 125.2 ps (band 1)
     - 122.5 ps (band 0)
     - CI c1510ea, model bench
     - model
   * - reference spur at 800 MHz, settled loop
     - at most -35 dBc at ss
     -
     - -63.7 dBc, Hann window over 16 whole reference cycles (322.9 ns),
       bins 3.10 MHz apart
     -
     - CI c1510ea, loop bench spur run on transistors
     - extracted

Supply ripple moves the ring's frequency, and the loop removes the phase that
it adds only inside its bandwidth. The model bench measures the supply
sensitivity of every band at mid-window (vdd - vctrl = 1.0 V) on the extracted
vco, with the bias generator, phase buffers and lane loads in place, at vdd
+50 mV and -50 mV with vdd - vctrl held. The frequency is read over two periods
from the first rising edge after 10 ns. For 10 mV peak to peak of sinusoidal
ripple the output phase is the frequency deviation over the ripple frequency,
reduced by the loop's 1 - H, and the largest peak-to-peak time error over
100 kHz to 50 MHz is kept. Each band takes the loop of the modelled point,
N = 16 or N = 8, whose output frequency is nearer its own on a log scale,
since K_v and the proportional step both scale with the ring's frequency. The
supply ripple row reads the worst band. Each cell gives the band's frequency,
its sensitivity and its peak-to-peak jitter (model estimate, model bench at
tt, ss and ff on commit cc4f330).

.. list-table:: Supply ripple by band, 10 mV peak to peak
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - 732.8 MHz, -108.1 MHz/V, 181.8 ps (N = 16)
     - 653.5 MHz, -36.5 MHz/V, 92.2 ps (N = 16)
     - 906.4 MHz, -108.0 MHz/V, 122.5 ps (N = 16)
   * - 1
     - 607.8 MHz, -63.7 MHz/V, 129.1 ps (N = 16)
     - 528.9 MHz, -47.6 MHz/V, 125.1 ps (N = 8)
     - 776.4 MHz, -60.9 MHz/V, 80.7 ps (N = 16)
   * - 2
     - 519.0 MHz, -34.2 MHz/V, 72.9 ps (N = 8)
     - 440.9 MHz, -35.3 MHz/V, 111.3 ps (N = 8)
     - 678.1 MHz, -41.0 MHz/V, 62.2 ps (N = 16)
   * - 3
     - 457.0 MHz, -21.7 MHz/V, 52.5 ps (N = 8)
     - 381.6 MHz, -21.3 MHz/V, 77.6 ps (N = 8)
     - 606.5 MHz, -31.7 MHz/V, 53.7 ps (N = 16)
   * - 4
     - 400.7 MHz, -17.5 MHz/V, 48.3 ps (N = 8)
     - 330.4 MHz, -12.6 MHz/V, 53.0 ps (N = 8)
     - 538.5 MHz, -26.6 MHz/V, 46.6 ps (N = 8)
   * - 5
     - 361.6 MHz, -12.8 MHz/V, 39.1 ps (N = 8)
     - 295.5 MHz, -9.1 MHz/V, 42.6 ps (N = 8)
     - 490.6 MHz, -22.1 MHz/V, 42.4 ps (N = 8)
   * - 6
     - 329.2 MHz, -9.1 MHz/V, 30.5 ps (N = 8)
     - 266.9 MHz, -6.0 MHz/V, 31.2 ps (N = 8)
     - 450.2 MHz, -17.0 MHz/V, 35.7 ps (N = 8)
   * - 7
     - 303.1 MHz, -6.9 MHz/V, 25.1 ps (N = 8)
     - 244.2 MHz, -3.7 MHz/V, 20.9 ps (N = 8)
     - 417.5 MHz, -12.7 MHz/V, 28.7 ps (N = 8)
   * - worst
     - band 0, 181.8 ps at 0.82 MHz
     - band 1, 125.1 ps at 0.63 MHz
     - band 0, 122.5 ps at 1.03 MHz

Only band 7 meets the 30 ps stretch limit, at every corner. The worst ripple
frequency is 0.6 to 1.0 MHz, about the loop's natural frequency. At the N = 16
operating point itself the supply runs of the noise estimate give -99.8 MHz/V
at tt, +29.7 MHz/V at ss and -73.2 MHz/V at ff, so at ss the sensitivity
changes sign between mid-window and the fast side of the window. Those runs
take 50 steps a period, and at that step the band runs read the sensitivity
13 to 26 % low against 100 and 200 steps (scratch runs at tt), so the N = 16
figures are likely low by a similar amount.

.. list-table:: Phase outputs, 20 mismatch samples a corner
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
     - View
   * - frequency of the measured cycles
     - bench check, within 5 % of 800 MHz
     - 803.1 to 806.1 MHz
     - 794.2 to 796.4 MHz
     - 802.6 to 807.2 MHz
     - CI c1510ea, phases bench
     - extracted
   * - largest adjacent-phase spacing error
     - at most 6 ps
     - 5.30 to 15.07 ps, 17 of 20 above 6 ps, not met
     - 6.45 to 21.65 ps, 20 of 20 above 6 ps, not met
     - 5.07 to 14.20 ps, 17 of 20 above 6 ps, not met
     - CI c1510ea, phases bench
     - extracted
   * - duty cycle of the eight phases
     - 47 to 53 %
     - 49.76 to 52.42 %
     - 48.25 to 52.20 %
     - 49.52 to 52.27 %
     - CI c1510ea, phases bench
     - extracted

Every sample at every corner lands in band 0, and the worst spacing at every
corner is sample 14.

.. list-table:: Pumps, bias and preset taps
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
     - View
   * - pump mismatch, main pump over the window and proportional pump over
       its step
     - at most 10 %
     - 0.92 %
     - 1.15 %
     - 0.79 %
     - commit 5346aa2, pump bench
     - schematic
   * - leakage onto vctrl in lock, in percent of the main pump
     - at most 0.5 %
     - 0.0001 %
     - 0.019 % (0.88 nA)
     - 0.00003 %
     - commit 5346aa2, pump bench
     - schematic
   * - bias settling from vctrl = vdd through the preset
     - at most 1000 ns
     - 294 ns
     - 380 ns
     - 224 ns
     - commit 5346aa2, bias_start bench
     - schematic
   * - preset taps (slow, mid, fast) as vdd - vctrl
     -
     - 0.802, 1.002, 1.305 V
     - 0.798, 0.996, 1.297 V
     - 0.798, 0.998, 1.300 V
     - commit 5346aa2, taps bench
     - schematic
   * - largest tap spread from 1.71 to 1.89 V
     -
     - 0.7 mV
     - 1.1 mV
     - 1.3 mV
     - commit 5346aa2, taps bench
     - schematic
   * - preset tap Thevenin resistance
     - at most 10 kOhm
     - 6.0 kOhm
     - 7.2 kOhm
     - 5.0 kOhm
     - commit 5346aa2, taps bench
     - schematic
   * - tap settling to 3 mV after preset
     - at most 4600 ns
     - 1183 ns
     - 1361 ns
     - 961 ns
     - commit 5346aa2, taps bench
     - schematic
   * - band 0 at the fast tap, fb edges in 64 reference cycles at N = 16
       (pll_ctrl's reach check), ss models at 1.71 to 1.89 V and -40 to 125 C
     - at least 64
     -
     - 69.3 to 77.3 (least at -40 C and 1.89 V)
     -
     - commit 6a8609c, ``make reach``
     - extracted

.. list-table:: Pfd and divider
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
     - View
   * - pfd shortest pulse with the loop's two pumps as load, dead zone
     - at least 150 ps
     - 280 ps, 1 ps
     - 368 ps, 1 ps
     - 210 ps, 1 ps
     - CI c1510ea, pfd bench
     - schematic
   * - divider at the ring's fastest (band 0, vctrl = 0.25 V), every N
     - no miscount
     - none at 1533 MHz
     - none at 1089 MHz
     - none at 2179 MHz
     - CI c1510ea, overspeed bench
     - extracted

The whole loop on transistors with the extracted vco (``make loop-full``) runs
outside CI. The run below was made at commit 97452e2 with KLU and the 40 ps
step, with the three corners side by side. It starts from a 100 ns free run
with the pumps off and takes the 50 MHz reference 2 ns late, and it locks and
counts 16 in every cycle at every corner.

.. list-table:: Whole loop on transistors, commit 97452e2, extracted
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - reference cycles run
     -
     - 122
     - 143
     - 109
   * - lock, peak deviation over the last 20 cycles
     - at most 10 ps
     - 4.17 ps
     - 3.39 ps
     - 3.06 ps
   * - final (static) phase error, positive when fb lags
     -
     - +92.3 ps
     - +98.8 ps
     - +71.3 ps
   * - model difference, in percent of the first error, model started from
       the free ring's offset
     - at most 20 %
     - 8.8 %
     - 10.7 %
     - 5.7 %
   * - reference spur over the last 20 cycles, at the 40 ps step
     -
     - -57.6 dBc
     - -60.8 dBc
     - -59.4 dBc
   * - power
     -
     - 17.5 mW
     - 16.2 mW
     - 21.4 mW
   * - CPU time of the free run and the loop run
     -
     - 118 min
     - 103 min
     - 110 min

The spur figures of this table read about 5 dB low because of the 40 ps step,
so they are no check of the CI figure. The static phase error is 71 to 99 ps
here against -18 to +29 ps on the schematic of the second release, and the
model, which holds no offset, differs from the run mostly by it.

Static phase error
~~~~~~~~~~~~~~~~~~

In lock the loop settles where the main pump's net charge per reference cycle
is zero, so any charge that the pumps deliver with ref and fb coincident is
balanced by a static phase error. With coincident edges the pfd holds up and
dn high for about 290 ps at tt, and the main pump then leaves +1.01 fC a cycle
on vctrl at vdd - vctrl = 1.038 V, the 800 MHz point of the extracted vco at
tt. Nearly all of it is the switching charge of the pump's output steering
switches. Driven by identical ideal pulses the pump gives +1.02, +1.11 and
+1.10 fC for pulses of 150, 290 and 450 ps, so the charge does not follow the
pulse width, and +0.84 fC with its bias off. The pfd's own skew of dn against
up removes about 0.1 fC, and the static current mismatch (0.7 %) and the
leakage (0.66 nA) each amount to about 0.02 fC. The charge falls as vctrl
rises, to 0.34 fC at vdd - vctrl = 0.9 V.

.. list-table:: Static phase error, fb lagging ref
   :header-rows: 1

   * - Corner
     - vdd - vctrl at 800 MHz
     - Main pump charge a cycle
     - Offset that balances it
     - Whole loop on transistors
   * - tt
     - 1.038 V
     - +1.007 fC
     - +89.3 ps
     - +92.3 ps
   * - ss
     - 1.142 V
     - +1.032 fC
     - +93.6 ps
     - +98.8 ps
   * - ff
     - 1.003 V
     - +0.929 fC
     - +69.0 ps
     - +71.3 ps

The charge and the offset are from ``dev/offset.sp`` at commit a2e2a8b, with
the pfd, both pumps, the loop filter and the bias generator from their
schematics and the ring as its extracted gate load on vbp and vbn (303 and
970 fF at tt), at a 5 ps step (a 20 ps step read the charge 10 % low). The
whole-loop figures are from ``make loop-full`` at commit 97452e2. In scratch
runs at tt the running extracted ring moved the offset by 1.5 ps and the
proportional pump's coupling through vbn by 2.7 ps, and the schematic vco at
its own 800 MHz point (vctrl 0.79 V) gave +85.3 ps, so the offset comes from
the pumps and not from the extraction. The whole-loop runs of the second
release read -18 to +29 ps because their pfd, before its output drivers were
sized for the loop's pumps, gave runt up and dn pulses with coincident edges.
That pfd gives -26, +43 and -41 ps at tt, ss and ff at the same vctrl
(scratch runs). The proportional pump delivers the same switching charge
scaled by its multiplier, +17.0 fC a cycle onto vbp at tt, which lifts vbp by
about 5 mV for 0.7 ns and is balanced at the static offset as well.
The spur run's +140 ps at ss was not compared with the deck.

Lane distribution
-----------------

Each phase output drives the four lanes of a receiver over four wires of its
own, routed on metal3 between grounded metal3 shields so that neighbouring
phases do not couple. A wire is 250 um long and 0.3 um wide with 0.6 um to
each shield, which reaches the farthest lane of a receiver at a 150 um lane
pitch with the PLL between the second and third lane. It is simulated as three pi
sections of the kit's sky130_fd_pr__res_generic_m3 resistor, 41.8 ohm at tt,
83.8 ohm at ss and 22.0 ohm at ff, with 58.4 fF of capacitance from the kit's
metal3 extraction figures: 12.37 aF/um2 and 40.99 aF/um on each edge to
substrate, and 74.0 aF/um divided by the spacing plus 0.40 um to each shield.
The end of every wire is loaded by the clocked devices of a StrongARM
sampler, its tail (nfet_01v8, W = 2 um, L = 0.15 um) and four reset devices
(pfet_01v8, W = 0.5 um, L = 0.15 um), about 4.7 fF. A phase output therefore
carries 252.5 fF, five times the 50 fF lane load for which the phase buffers
were sized.

The lanes bench runs the extracted vco with the bias generator and the
divide-by-2 stage at 800 MHz, in the band and at the vctrl that one probe
without mismatch finds, as the phases bench's probe does. It then runs the
20 mismatch samples of the phases bench (seeds 1 to 20), one transient each.
A sample
found more than 2 % from 800 MHz runs again at the vctrl that the probe's
gain gives, and the spacing is scaled to 800 MHz from the measured period.
The spacing error is taken at the 32 lane ends, lane by lane.

.. list-table:: Lanes bench, extracted vco, 20 mismatch samples a corner
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - adjacent-phase spacing error at the lane ends, worst (sample) and least
       (stretch limit 6 ps)
     - 14.53 ps (1), 6.19 ps
     - 20.55 ps (5), 7.94 ps
     - 14.93 ps (5), 5.51 ps
   * - spacing error at the buffer outputs in the same runs
     - 14.52 ps
     - 20.56 ps
     - 14.92 ps
   * - wire delay, buffer output to lane end
     - 1.46 ps
     - 2.90 ps
     - 0.77 ps
   * - rise time at a lane end, 10 to 90 %
     - 278.2 ps
     - 324.0 ps
     - 236.5 ps
   * - duty cycle at the lane ends
     - 46.9 to 49.5 %
     - 45.9 to 49.7 %
     - 46.7 to 49.2 %
   * - sample frequencies, samples run again at a new vctrl
     - 784.1 to 814.4 MHz, 4
     - 787.1 to 807.9 MHz, 2
     - 784.5 to 815.3 MHz, 5
   * - CPU time of the corner (probe, load check and every sample run), with
       other runs sharing the machine
     - 840 s
     - 919 s
     - 1269 s

The spacing misses the 6 ps stretch limit at every corner. The wires add
little, and the error at the lane ends is that of the buffer outputs within
0.02 ps, but the buffers' mismatch grows with the fivefold load: at tt sample
1 the spacing is 14.53 ps against 10.88 ps at the phases bench's 50 fF
loads. At ff, sample 2 found no operating point with the wires in place and
ran with a 1 Tohm shunt on every node, which moved another sample's spacing
by 0.003 ps.
The duty cycle at the lane ends, 45.9 to 49.7 %, would miss the 47 to 53 %
that the phase rows hold at the buffer outputs. No row of the specification
holds the lane ends to it.

The figures come from the lanes bench (``signoff sim signoff/radphase.toml
lanes`` at tt, ss and ff, one corner at a time, bench of commit bc0ad28),
extracted vco.

Power
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Run
     - View
   * - supply power near 800 MHz, 50 fF lane loads
     - at most 20 mW at tt
     - 17.4 mW
     - 16.0 mW
     - 21.4 mW
     - CI c1510ea, loop bench ten cycles
     - extracted
   * - supply power in lock at 800 MHz, whole loop
     -
     - 17.5 mW
     - 16.2 mW
     - 21.4 mW
     - commit 97452e2, make loop-full
     - extracted
   * - ring tail current a stage at 800 MHz
     -
     - 723 uA
     - 832 uA
     - 777 uA
     - commit b848c39, the osc deck's pass near 800 MHz (not run in CI)
     - extracted

The ss and ff power figures are for reference, since the limit holds at tt
alone. The preset string and its reference draw no current outside preset.

Layout and area
---------------

The vco is drawn by ``layout/vco.tcl`` from the kit's parameterised devices,
with every device size named once at the top of the script and one procedure
for each kind of sub-cell (delay cell, band bank, phase buffer, feed
inverter). ``make layout`` writes ``build/layout/vco.gds``. The four stages
stand in columns of 40 um, placed left to right in the order 0, 1, 3, 2, so
that no ring link spans more than two columns. Each column carries the two
band banks of its stage face to face above the delay cell and the two phase
buffers with their feed inverters below it, with the second buffer mirrored.
The eight ring nodes run on met3 tracks of equal length with a vss shield
between every two, and vbp and vbn run on the delay cells' straps between vdd
and vss shields. The delay cell's two halves mirror each other, its input pair
is interdigitated and its loads lie in two mirrored rows with their centroids
on the centre line. Each bank's seven MIM units stand in one column between
two dummy units tied to vss. The figures below come from the extraction that
``signoff/vco.toml`` runs, and ``layout/vco.tcl`` has not changed since they
were taken, so they hold for the CI run of 2eea7e5.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - vco area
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
   * - C1, not drawn
     - 22 cap_mim_m3_1 units of 30 by 30 um (19800 um2 of MIM) in the
       loop_filter schematic

DRC (the kit's KLayout deck and Magic's full rules), LVS and the capacitance
extraction are run by ``signoff run signoff/vco.toml``, which also runs the
osc bench on the extracted vco at tt, ss and ff. In the clean-clone CI run of
2eea7e5 it ended SIGNOFF PASS with no DRC error and an LVS match. The other
analog blocks are not drawn.

The extracted ring runs at about half the speed of its schematic at 1.2 V
below vdd (the fast window edge until commit bb884a3) and at 0.84 of it at
the slow edge, where the bias current is lower. The figures come from the osc bench on the extracted vco at tt, ss and
ff (``make band-tables``) and from the same bench with ``--schematic`` on the
same netlists, in runs made for the third release outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 1.2 V below vdd, extracted and schematic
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

pll_ctrl
~~~~~~~~

pll_ctrl is taken through the kit's stock OpenROAD flow on sky130hd by
``flow/run.sh`` (``make flow``, bench flow), with the constraints in
``flow/pll_ctrl.sdc``. ref_clk is constrained at 50 MHz and fb_clk at 3.6 ns,
which is fb at N = 8 with the ring at its fastest (2179 MHz in the overspeed
bench at ff). The two clocks are asynchronous. The Gray count, the ref toggle,
lock and the loss-of-reference flag cross between them only through their
two-stage synchronisers, and each of those paths is bounded to one fb period
with no hold check. rst_n reaches only the reset synchronisers and is a false
path. The APB ports are timed against ref_clk from the registers' mean clock
arrival, with 6 ns outside the block on inputs and read data. The lock,
status[4] and status[7] outputs take the fb-domain loss-of-reference flag
without a register, so that lock falls while ref is stopped, and a reader
must synchronise them. The register read takes the flag after its
synchroniser into ref.

The kit has no Liberty at the slow corner of this datasheet (ss, 1.71 V,
125 C) or at its fast corner (ff, 1.89 V, -40 C). The flow repairs both of the
corners below at once, and the routed block is then timed with one corner
loaded at a time, with a 5 % derate early and late. The figures are static
timing of the routed layout with OpenRCX parasitics (flow bench on the RTL
of 944e113), not a simulation.

.. list-table:: Timing of the routed pll_ctrl
   :header-rows: 1

   * - Corner
     - Liberty
     - Worst setup slack
     - Worst hold slack
   * - slow
     - ss, 1.60 V, 100 C
     - +0.206 ns
     - +0.465 ns
   * - fast
     - ff, 1.95 V, -40 C
     - +2.436 ns
     - +0.102 ns

The die is 176.6 um square (31 170 um2). It holds 1323 standard cells in
13 395 um2, 45 % of the core, besides fill, decap and tap cells. Detailed
routing ends with no DRC violation, and there is no antenna, slew,
capacitance or fanout violation (fanout limit 10) at either corner. One run
of the flow took 4.9 minutes of wall time and 6.7 CPU minutes, beside the
model benches at three corners.

Plots
-----

The lock and noise plots are drawn by ``radphase/plots.py`` from the bench
folders of the clean-clone CI run of c56091e, whose model and loop figures are
those of the run of 2eea7e5. The tuning plots are drawn from the five-point
curves of ``make band-tables`` over the 0.8 to 1.3 V window (run at commit
bb884a3 on the same extracted vco). The title of each plot names its run and view.

.. figure:: tuning_tt.png

   Frequency of the eight bands at five points across the control window at
   tt (osc bench curves, extracted vco). Each marker is a measured point, and
   the lines join them. The shaded band is 400 to 800 MHz.

.. figure:: tuning_ss.png

   The same at ss.

.. figure:: tuning_ff.png

   The same at ff.

.. figure:: lock_transient.png

   vctrl and the phase error at N = 16, tt, with the reference 2 ns late at
   the start and the model's response beside it (loop bench settling run, fitted ring).

.. figure:: lock_full_tt.png

   The same start on the whole loop on transistors at tt (``make loop-full``,
   extracted vco, commit 97452e2). The run settles to its static phase error
   of +92.3 ps, which the model does not hold.

.. figure:: phase_noise.png

   Phase noise of the locked loop at 800 MHz by source at tt (model bench,
   model estimate on the extracted vco). The shaded span is the 10 kHz to
   25 MHz integration band.

.. figure:: vco_layout.png

   The drawn vco, from the GDS of ``make layout`` (``layout/plot.py``).

Deviations from the classic self-biased design
----------------------------------------------

The classic design is the self-biased PLL of J. G. Maneatis, Low-jitter
process-independent DLL and PLL based on self-biased techniques (IEEE Journal
of Solid-State Circuits, vol. 31, no. 11, 1996), listed in the References
section of Experimental Electrical Characterization Results of PLL Jitter. It
uses symmetric-load delay cells with equal diode and biased loads, a
replica-feedback bias generator, and a second charge pump on vbp in place of
the filter resistor, with every current mirrored from the bias. The table
lists every place where radphase departs from that form, with the reason and
the figure that shows it.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Departure
     - Reason
     - Figure and run
   * - nfet_01v8_lvt input pairs in the delay cell (12 um, L = 0.15 um)
     - Headroom at 1.71 V and -40 C with the output swinging down to vctrl.
       A pair at L = 0.3 um brought band 0 at the fast edge at ss down to
       1190 MHz on the schematic, below the 1250 MHz that the schematic had
       to reach before layout.
     - Band 0 reaches 953.1 MHz at the fast edge at ss, and 888.7 MHz at
       ss, -40 C and 1.71 V (osc bench and ``dev/crossings.toml``,
       extracted, commit bb884a3).
   * - 3-bit switched-capacitor band bank on every ring node (1, 2 and 4
       cap_mim_m3_1 units of 4.4 by 4.4 um behind nfet switches)
     - The ring's frequency at fixed vctrl spreads about 2:1 over corners,
       which the bias cannot cover together with the 2:1 output range.
     - 400 to 800 MHz is covered at tt, ss and ff, with a least overlap of
       82.6 % and a least tuning ratio of 2.27 at ss (osc bench, extracted,
       commit bb884a3).
   * - band-bank bottom plates held at vdd through 0.31 to 0.42 MOhm of
       res_xhigh_po and a minimum pfet while a switch is open
     - Floating plates swung -0.4 to +0.2 V, forward-biased the switches'
       junctions and crept. A long pull-up pfet held them but slowed band 0
       by 12 %.
     - With floating plates the free ring drifted by about +5 MHz over
       60 ns and the first loop's ten cycles slid by -1.5 ns (pll deck with
       the pumps off, schematic, second release). With the plates held the
       ten cycles count 16 in every cycle at every corner (loop bench,
       extracted, CI 2eea7e5).
   * - pfet_01v8_lvt loads at L = 0.35 um, with the biased load twice the
       diode's width (12 and 6 um)
     - With pfet_01v8 loads the ring's nodes stop short of the load's high
       level at ff and -40 C, so the ring sped up as vbp rose and the
       proportional path had the wrong sign. Biased pfet_01v8 loads of two
       or three times the diode gave the classic sign there only from about
       1.1 V below vdd. The lvt loads also change their current only 1.1 to
       1.4 times over temperature inside the window, against 2 to 5 times.
     - The least df/dvbp is -535, -377 and -817 MHz/V at tt, ss and ff, with
       the classic sign in every band (osc bench, extracted, CI 2eea7e5).
       The first loop's loads gave +9.9 GHz/V in band 0 at ff and -40 C
       (scratch run, schematic).
   * - bias amplifier with complementary lvt input pairs folded onto vbn,
       biased from its own reference of about 10 uA and switched by bias_en
     - A plain nfet-input stage could not pull vbn below its own tail node,
       and the replica sat 77 mV from vctrl at the ff slow edge. The fixed
       reference leaves the bias no zero-current state when it starts with
       vctrl at vdd. bias_en holds vbn at vss and vbp at vdd until the
       preset has moved vctrl.
     - The bias settles from vctrl = vdd in 286, 781 and 224 ns at tt, ss
       and ff, against 1000 ns (bias_start bench, schematic, CI 2eea7e5).
   * - vbp output stage as large as a whole delay-cell half (40 tail units),
       twice the replica
     - Its output resistance is 1/gm of one load, and it carries at least
       1.6 times the proportional pump's current, so that it stays on while
       the proportional pump sinks its pulses.
     - The proportional steps at N = 16 are +158 and -110 MHz at tt, +99
       and -99 MHz at ss and +205 and -119 MHz at ff (model bench, CI
       2eea7e5).
   * - proportional pump of 76 units on vbp, sized from its frequency steps
       measured at every corner
     - The frequency step of a pulse on vbp differs up and down and between
       corners, so the crossover is not set by the pump ratio alone. The
       model bench measures both steps at every corner.
     - The steps are within 1.5:1 at tt and ss, and 1.71:1 at ff at N = 16
       and 1.78:1 at N = 8, not met (model bench, CI 2eea7e5).
   * - main pump of 4 units and C1 = 40 pF (22 MIM units)
     - Sized from the ring gain and proportional steps measured on the
       schematic in the second release (1.6 to 1.8 GHz/V at 800 MHz), with
       the steps within 1.5:1 at tt. A larger proportional pump takes the tt
       steps past 1.5:1.
     - Phase margin is 64.8 to 71.1 degrees and bandwidth 1.39 to 2.53 MHz
       at N = 8 and 16 over tt, ss and ff, with a ring gain of 1.01 to
       1.77 GHz/V at N = 16 (model bench, CI 2eea7e5).
   * - charge pump with a regulated source copy, a unity-gain idle buffer
       with complementary lvt inputs, skewed steering gates and an enable
     - Up and down must match within 10 % over the window and down to the
       proportional step near vctrl - 0.3 V_gt. A plain mirror was 9.5 %
       low at the ss low end. pump_en holds the pumps off during the band
       search.
     - Pump mismatch is 0.70, 0.99 and 0.79 % at tt, ss and ff, and the
       leakage onto vctrl is 0.015 % of the main pump at ss (pump bench,
       schematic, CI 2eea7e5).
   * - preset taps on the loop filter, from a resistor string fed from vdd
       with a copy of a bandgap current (core held by its own amplifier,
       cascoded sink) through lvt transmission gates, all off outside preset
     - The band search and the reach check count at known control voltages.
       The taps are offsets below vdd, because taps that are fractions of
       vdd put the fast tap at 1.14 V at 1.71 V and raise no_band on a good
       part. A reference without the amplifier lost current at low supply
       and put the fast tap 4 to 5 % low on a slow part. The preset also
       takes vctrl off vdd before the bias starts.
     - The taps sit 0.802, 1.002 and 1.305 V below vdd at tt, within 5.2 mV
       of their places and spread by at most 1.3 mV from 1.71 to 1.89 V at
       tt, ss and ff, with a Thevenin resistance of 5.0 to 7.2 kOhm (taps
       bench, schematic, commit 5346aa2).
   * - start-up sequence in pll_ctrl (preset, bias start, band search, reach
       check, acquisition)
     - The band must be chosen for N with the loop open before the pumps
       run, and the bias must start from the preset, not from vctrl at vdd.
     - Cold start to lock takes at most 26.2, 26.9 and 26.2 us at tt, ss
       and ff over every N and 20 start phases, against 40 us (model bench
       with pll_ctrl's shipped parameters and the loop's static phase
       error, commit 944e113). The logic bench passes 2790 checks in 17
       cases (Icarus, commit 671711e).
   * - differential-to-CMOS phase buffers, each two degenerated
       five-transistor amplifiers on swapped inputs joined by a
       cross-coupled pair, then a tapered three-inverter chain with a
       matching dummy
     - Each drives a 50 fF lane load at 50 +-1 % duty before mismatch. One
       amplifier alone gave 46.5 to 53.8 % over corners. The chain gives
       ph0 full swing at the ring's fastest, where ph0 had peaked at 1.14 V
       and div2 lost edges.
     - The duty cycle is 48.24 to 52.43 % over 60 mismatch samples (phases
       bench, extracted, CI 2eea7e5). The buffers are the larger share of
       the spacing error, 11.1 of 12.6 ps at tt sample 2 (phases bench,
       schematic, second release).
   * - feed inverter on ph0 (0.84 and 1.68 um) and identical dummies on the
       other seven phases
     - The divider takes a CMOS phase, and every phase sees the same load.
       A 0.42/0.84 inverter could not clock div2 from the real ph0 at
       2.5 GHz.
     - Each phase output carries 11.3 fF of extracted capacitance (extraction
       in ``signoff/vco.toml``). The divider counts every edge at 1533, 1089
       and 2179 MHz (overspeed bench, extracted, CI 2eea7e5).
   * - no clamp on vctrl
     - The pumps can pull vctrl to 0.25 V, where band 0 ran at 2.3 to
       4.1 GHz on the schematic. A clamp within the 0.16 V left at 1.71 V
       would either leak into the spur or bound nothing, so the divider
       counts at the ring's fastest instead.
     - The divider counts every edge at every N at 1.09 to 2.18 GHz (overspeed
       bench, extracted, CI 2eea7e5). The leakage onto vctrl is 0.015 % of
       the main pump at ss (pump bench, schematic, CI 2eea7e5).

Figures not met
---------------

These rows stand in ``signoff/pending`` with their reasons.

Random jitter misses its 10 ps at tt, because the flicker noise of the bias
generator's replica tails and mirrors on vbn and vbp moves the ring (18.3 ps
at tt, 17.5 ps of it from the bias generator, model estimate). Nine times the
gate area in those devices cut the estimate only to 17.1 ps and lowered the
bandwidth to 1.26 MHz (model estimate on the schematic of the second
release), so the change was not kept.

The proportional steps at ff are 1.71:1 at N = 16 and 1.78:1 at N = 8
against the 1.5:1 aim, and the typical bandwidth is 1.93 MHz against a centre
near 2.2 MHz (model bench, CI runs of c56091e and 2eea7e5).

No N is lost at the reach check on a slow part. Band 0 at the fast tap
counts 69.3 to 77.3 fb edges at N = 16 on ss models over 1.71 to 1.89 V and
-40 to 125 C, against the 64 that pll_ctrl needs (``make reach`` at
6a8609c, whole pll with the extracted vco), and N = 8 to 14 count more. At
the ss_cold crossing (ss, 1.71 V, -40 C) the least df/dvbp slope is
225.5 MHz/V in band 7 at the slow edge, against 300 MHz/V (osc bench with
``dev/crossings.toml``, extracted, commit bb884a3).

A band chosen at one end of the temperature range need not hold N at the
other. The preset's outer taps sit at the window edges, not at the guard
places of ``benches/window.inc`` (0.99 and 1.24 V below vdd), so the margin
over temperature is not held (case_band_over_temperature).

The reference spur has no whole-loop cross-check at the spur run's 20 ps
step. A rerun of ss at that step was started and stopped unfinished.

The adjacent-phase spacing on the extracted vco misses 6 ps in 54 of the 60
mismatch samples (worst 21.7 ps at ss). On the schematic of the second
release (``make phases`` on the netlists of 135545d, with the probe of that
release) 47 of 60 samples missed, with 4.9 to 19.0 ps at tt, 6.5 to 22.7 ps
at ss and 4.1 to 15.0 ps at ff. There the duty cycle without mismatch is
50.8 % at tt, within the 1 % allowed before mismatch. The shares of ring and
buffer were measured on that schematic at tt on sample 2, the worst tt
sample, with mismatch switched off in every cell but the one under study
(``mismatch_factor=0`` on the other subcircuits), and inside the buffer with
the kit's device models copied without their mismatch term for every device
but those under study. The draw of every device is the same in each run.

.. list-table:: Shares of the spacing error, tt sample 2, schematic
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

The buffer rows below the third each carry the degeneration resistors'
mismatch as well. The buffer is the larger share and its mirrors the largest
part of it, and the ring alone is close to the limit as well, so both must
improve before the row can be met. Two scratch changes of the buffer were run
on the same sample and neither was kept. Twice the amplifier current (tails,
mirrors and degeneration scaled to keep every voltage) gave 12.0 ps, and
mirrors of four times the area at the same W/L (8/0.7 um) gave 12.1 ps, so
neither the slew nor the mirrors' offset alone sets the buffer's share. Larger
input pairs do not help on their own, because the buffers are a large part of
the ring node capacitance.

A third round of buffer variants, run at the band and vctrl of sample 2 with
the measurement transient alone, is described under Phase spacing, third
attempt in the design failures record. None reached 4 ps at tt and ss sample
2. With mismatch only in the ring and the buffers' input pairs, samples
already reach 9.2 ps at tt, and the ring through a buffer without mismatch
gives 6.1 ps at tt sample 4 and 6.0 ps at ss sample 4, because the buffer's
tail current follows the input common mode. A bias shared by the eight
buffers, with saturated tails and a wider input pair, is the next change to
try.

The adjacent-phase spacing at the lane ends misses its 6 ps stretch limit at
every corner (14.53 ps at tt, 20.55 ps at ss, 14.93 ps at ff), and the jitter
for 10 mV of supply ripple misses its 30 ps stretch limit in every band but
band 7 (see Supply ripple by band).

Verification
------------

``make check`` runs pytest and then ``signoff run`` on every configuration in
``signoff/``. ``signoff/radphase.toml`` judges every row at tt, ss and ff with
the extracted vco as a leaf cell, and ``signoff/vco.toml`` judges the drawn
vco alone (DRC, LVS, extraction and the osc bench's range deck). In the
clean-clone CI run of c1510ea (44 minutes 29 seconds on 8 cores, 326 CPU
minutes) the first ended SIGNOFF OPEN, with 37 of its 39 spec items passed and
jitter_rms and phase_spacing on the pending list, and the second ended SIGNOFF
PASS. Every planted fault was caught. The clean-clone run of 66f3190, with the
same circuits and benches, gave the same figures in 34 minutes 37 seconds and
252 CPU minutes.

The release bars (``make release``, ``signoff run --release`` on each
configuration with the project's environment on PATH) were run on commit
6e25699, whose circuits and benches are those of the CI run of c1510ea,
in the development checkout beside the locked files (46 minutes 47 seconds, 342 CPU
minutes). ``signoff/vco.toml`` ended SIGNOFF PASS, with the lock comparison,
extraction, LVS, DRC, the range deck at three corners and the band switch gate
fault. ``signoff/radphase.toml`` ended SIGNOFF FAIL. The lock comparison
passed, every planted fault was caught, and 37 of the 39 spec items passed
with every figure equal to the CI run's. jitter_rms and phase_spacing stopped
with "out_of_reach of jitter_rms: there is no file attempt 1, ...", because
signoff reads each out_of_reach entry of the locked limits as the path of a
file that holds an attempt's record, while the locked entries are the
records' text. Both rows stay unmet with their best figures (18.24 ps at tt,
and 15.07, 21.65 and 14.20 ps at tt, ss and ff), and a release cannot let
them stand until the locked file names such records.

The whole loop on transistors with the extracted vco takes 103 to 118 CPU
minutes a corner, so the loop bench uses two runs in its place. The settling
run starts at the vctrl that gives 800 MHz, with the reference 2 ns late, and
gives the lock, the static phase offset and the model comparison. The ten
cycles start in lock with the reference 300 ps late, from the saved state of a
free run with the pumps off, which goes on in 40 ns runs until the ring's
drift is under 1 MHz/us, and with the reference period set to 16 periods of
the settled ring. They give the divider count, the correction
against the drift that the free run's remaining frequency slope alone would
give, and the supply power.

At ss a third transistor run gives the reference spur. It starts from the
free run's state, runs the ring free for 22 ns more at a 20 ps step to set
the reference period, and closes the loop with fb 60 ps behind the reference,
near its static phase error, and no step for 20 reference cycles at 20 ps
with KLU. The error holds between 59.0 and 83.9 ps (fb lagging) at ss, so
the spectrum window is the longest tail of at least 8 whole reference cycles over which the error
keeps within 10 ps of its mean. At the ten cycles' 40 ps step the spur reads
about 5 dB low (-51.2 dBc), while 20 and 10 ps agree within 0.1 dB.

The phases bench runs 20 fixed-seed mismatch samples at each of tt, ss and
ff, each one ngspice run of two transients on the same draws. A probe of 16 ns
(24 ns at ff, the only corner that tries band 1) picks the band that the
search would keep and places vctrl for 800 MHz from two points of that band,
each point read over the last 4 ns of an 8 ns run from a fresh start. The
measurement then starts afresh there, skips 8 cycles and reads 2 at 150
steps a cycle. A ring that has not toggled by the end of the first probe
point gets up to two more probe lengths (ss sample 12). Because the
divider on ph0 toggles once a cycle, the cycles repeat in pairs, and 2 kept
cycles gave the figures of 4 within 0.08 ps and 0.015 % on samples 1 and 14
of each corner (scratch runs of commit 5ce3fa7 against the bench before it). The spacing error is scaled to 800 MHz, and a sample
fails when ph0 runs more than 5 % from 800 MHz. After its start the ring takes
8 cycles at tt and ff and 7 at ss before spacing and duty stay within 0.1 ps
and 0.05 % of their settled values, and 4 kept cycles land within 0.06 ps of
30 (scratch runs of 64 cycles, seeds 1 and 2 at each corner, extracted vco).
The deck uses KLU, which gave identical figures on three ss samples. A sample
costs about 14k to 24k solver iterations, against 46k with the probe of the
second release, and on seeds 1 and 2 at tt the two probes agree within
0.04 ps.

The logic bench (``make logic``) runs pll_ctrl in Icarus under cocotb, closed
around the loop model in ``radphase/loopsim.py``. The model turns band, preset
and pump_en into fb from a band table, with the taps' RC settling, the main
pump on C1 and the proportional step, in every case but start_phase those of
the first loop (1.77 uA, 40 pF, +181 and -63 MHz). Its cases are band tables
in ``tests/cases``: the tables that the osc bench measures at tt, ss and ff,
bands at exactly 10 % overlap, band 0 reaching 800 MHz only near the fast
tap, band 7 reaching 400 MHz only near the slow tap, three tables where no
band reaches N, the taps at 1.71 and 1.89 V, a part warming from -40 to 125 C
and one cooling while locked at every N, ref stopped in lock, coincident and
skewed edges with jitter at N = 8, 14 and 16, a change of N, a band override
and the registers. Every case on a measured table runs on each of the three
corner tables, with the taps and supply of that corner unless the case sets
the supply. The start_phase case starts every corner and N from 20 phases of
the ring around the loop that the model bench measures at the corner, its
pumps, C1, proportional steps, taps and tap resistance
(``tests/cases/loop_tt.txt``, ``loop_ss.txt`` and ``loop_ff.txt``, written by
``make loop-tables``), with the corner's static phase error.

The warming and cooling cases start on the table that the osc bench measures
at one temperature end and move to the other, at tt, ss and ff, each with its
corner's supply, with the reach check at the guard taps of
``benches/window.inc`` (0.99 and 1.24 V below vdd), which sit just inside the
places where every band of the tt tables holds its frequency at both ends.
Because the hot search leaves a band less span between those taps than one
band step, a lock, no_band or reach check that fails in these two cases is a
miss of case_band_over_temperature. The bench names each miss in its log and
counts it in ``logic.misses``, which no row gates. A second pair of drift
cases uses bands of constant gain that drift by 10 %, with guard taps set in
from the window edges by that drift (0.711 and 1.04 V below vdd). ``make
band-tables`` measures five points a band at the nine conditions (tt, ss and
ff, each at -40 and 125 C as well) and rewrites the measured tables with
``tests/logic/make_cases.py``. The reset test runs the
same RTL in Icarus from unknown flip-flops and counts outputs that are unknown
after reset.

.. list-table:: Results of the logic
   :header-rows: 1

   * - Figure
     - Result
     - Run
   * - failed checks of the logic bench
     - 0 of 2790 in 17 cases, and 7 misses of the open temperature item,
       all at ss and ff (no_band at N = 16 while warming at ss and at N = 8
       while warming and cooling at ff, vctrl past the window edge at ss
       at N = 8)
     - logic bench at commit 671711e (``make logic``), on the five-point
       tables of the extracted vco's osc bench curves
   * - outputs unknown after reset
     - 0
     - the same runs
   * - lint and synthesis
     - Verilator ``--lint-only -Wall`` clean; Yosys ``read_slang``,
       ``synth -top pll_ctrl``: 181 flip-flops in 1075 generic cells, no
       Yosys warning
     - run outside CI in the second release, not repeated since
