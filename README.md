# radphase

radphase is a clock IP for SKY130 at 1.8 V. It is an integer-N self-biased ring
PLL that multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 and delivers
eight phases, 45 degrees apart, at 400 to 800 MHz to the lanes of a SerDes
receiver. The ring uses symmetric-load delay cells, a replica-feedback bias
generator sets their current, and a second charge pump on the bias line vbp
stands in for the loop filter resistor. A switched-capacitor band bank on every
ring node covers the spread of the ring over corners. The vco (ring, band banks,
phase buffers and divider feed) is drawn in Magic Tcl and simulated from its
extracted netlist; every other block is a schematic.

```
 ref ──► pfd ──up/dn──► charge_pump (main, m = 4) ──► vctrl ── loop_filter (C1 to vdd, preset)
          ▲     └─up/dn─► charge_pump (proportional, m = 76) ──► vbp
          │                                   vctrl ──► bias_gen ──► vbp, vbn
          │            ┌──────────────── vco ──────────────────────┐
          │            │ ring: 4 × delay_cell, 8 × band_bank       │
          │            │ 8 × phase_buffer ──► ph[7:0] (50 fF each) │
          │            └──────────────┬────────────────────────────┘
          └── fb ◄── div_counter ◄── div2 ◄── feed_inverter on ph0
```

## Results

The vco figures are from its extracted layout (capacitance only), and every
other block is simulated from its schematic with the estimated wire loads
between blocks. The rows marked model are the phase-domain model evaluated on
blocks measured at the same corner. The run that made each figure is named
beside it.

| Figure | Limit | Result | Run |
|---|---|---|---|
| vco layout: DRC, LVS, area | no error, match | no error in the kit's KLayout deck or Magic's full rules; 380 devices and 16 ports match; 24957 um2 | signoff/vco.toml |
| band 0 at the fast window edge | at least 800 MHz | 1049 (tt), 866.2 (ss), 1337 MHz (ff) | range deck of signoff/vco.toml and osc bench, extracted vco, CI run of c1510ea |
| band 7 at the slow window edge | at most 400 MHz | 182.7 (tt), 160.5 (ss), 243.0 MHz (ff) | range deck of signoff/vco.toml and osc bench, extracted vco, CI run of c1510ea |
| least overlap, least tuning ratio of a band | 10 %, 1.5 | 79.0 %, 2.06 (ss) | osc bench, extracted vco, CI run of c1510ea |
| sign of df/dvbp with vbn held, every band at both window edges | classic (f falls), at least 300 MHz/V | classic at tt, ss and ff, least fall 377 MHz/V (ss) | osc bench, extracted vco, CI run of c1510ea |
| lock at N = 16: peak deviation of the phase error over the last 20 reference cycles | at most 10 ps | 0.0044 (tt), 0.059 (ss), 0.50 ps (ff) | loop bench, settling run (pumps, filter, bias and pfd on transistors; ring and dividers fitted to the extracted vco at the corner), CI run of c1510ea |
| model against the settling run | at most 20 % | 5.7 (tt), 16.1 (ss), 4.3 % (ff) | loop bench, CI run of c1510ea |
| divider count and correction over ten cycles, reference 300 ps late | 16 each cycle, right sign | 16 every cycle at every corner; -301 to +141 ps (tt), -300 to +22 ps (ss) and -302 to +113 ps (ff), the loop's own share 458.4, 326.4 and 404.4 ps against -16.4, -4.3 and +10.4 ps of drift, sign shown at every corner | loop bench, ten transistor cycles after a free run of 160 ns, extracted vco, CI run of c1510ea |
| supply power near 800 MHz, 50 fF lane loads | at most 20 mW at tt | 17.4 mW (tt); 16.0 (ss) and 21.4 mW (ff) for reference | loop bench, ten transistor cycles, extracted vco, CI run of c1510ea |
| phase margin and bandwidth at N = 16 | 55 degrees, 1 to 5 MHz | 66.8 degrees, 1.93 MHz (tt); 68.8, 1.39 (ss); 64.7, 2.42 (ff) | model bench, model from measured blocks, CI run of c1510ea |
| phase margin and bandwidth at N = 8 | 55 degrees, 1 to 5 MHz | 69.8 degrees, 2.06 MHz (tt); 71.1, 1.59 (ss); 67.6, 2.53 (ff) | model bench, model from measured blocks, CI run of c1510ea |
| cold start to lock, worst N and start phase | at most 40 us | 26.2 (tt, N = 14 and 16), 26.9 (ss, N = 16), 26.2 us (ff, N = 16); 22.5 us at N = 8 and 10, longest of 20 start phases of the ring | model bench, pll_ctrl's sequence with its shipped parameters on the measured band table, taps and loop, with the loop's static phase error, commit 944e113 |
| random jitter, 10 kHz to 25 MHz at 800 MHz | at most 10 ps at tt | 18.2 ps at tt (not met; bias generator 17.5 ps, ring 5.2 ps) | model bench, model estimate from device noise, CI run of c1510ea |
| jitter over 200 cycles, supply ripple jitter of the worst band | 15 ps, 30 ps (stretch) | 24.8 ps (tt, not met); 181.4 (tt, band 0), 125.2 (ss), 122.5 ps (ff) peak to peak, every supply run at 100 steps a period, not met | model bench, model estimate from each band's measured supply sensitivity, CI run of c1510ea |
| pump mismatch | at most 10 % | 0.70 (tt) to 0.99 % (ss) | pump bench, CI run of c1510ea |
| leakage onto vctrl in lock | at most 0.5 % of the main pump | 0.015 % (ss, 125 C, 0.66 nA) | pump bench, CI run of c1510ea |
| bias settling from vctrl = vdd | at most 1000 ns | 224 (ff) to 781 (ss) ns | bias_start bench, CI run of c1510ea |
| preset taps: Thevenin resistance, spread from 1.71 to 1.89 V | at most 10 kOhm | 5.2 to 7.5 kOhm, 17 to 26 mV | taps bench, CI run of c1510ea |
| pfd minimum pulse, loaded by the loop's two pumps | at least 150 ps | 210 (ff) to 368 (ss) ps | pfd bench, CI run of c1510ea |
| divider at the ring's fastest, every N | no miscount | none at 1533 (tt), 1089 (ss) and 2179 MHz (ff) | overspeed bench, extracted vco, CI run of c1510ea |
| logic bench and reset test | no failure, no unknown | 17 cases, 2790 checks, no failure, 7 listed misses of the temperature case at ss and ff; every corner and N locks from 20 start phases in 22.0 to 27.0 us with no loss of lock flagged; no unknown after reset | logic bench (Icarus), five-point band tables of the extracted vco and the loop of the model bench, commit 671711e |
| divider at 2400 MHz through the feed inverter, every N | no miscount | none at tt, ss and ff (the divider-decode fault gives 14 miscounts at each corner) | divider bench, schematic, CI run of c1510ea |
| reference spur at 800 MHz, settled loop | at most -35 dBc at ss | -63.7 dBc (ss) | loop bench, spur run on transistors, extracted vco, CI run of c1510ea (Hann window over the last 16 whole reference cycles, 322.9 ns) |
| adjacent-phase spacing, 20 mismatch samples a corner | at most 6 ps | 5.30 to 15.07 ps (tt), 6.45 to 21.65 ps (ss), 5.07 to 14.20 ps (ff), 54 of 60 samples above, not met | phases bench, extracted vco, CI run of c1510ea |
| duty cycle of the eight phases, 20 mismatch samples a corner | 47 to 53 % | 49.76 to 52.42 % (tt), 48.25 to 52.20 % (ss), 49.52 to 52.27 % (ff) | phases bench, extracted vco, CI run of c1510ea |
| adjacent-phase spacing at the 32 lane ends, 20 mismatch samples a corner | 6 ps (stretch) | 14.44 (tt), 20.39 (ss), 14.88 ps (ff), not met; the buffers drive 252.5 fF each | lanes bench, extracted vco, four 250 um metal3 wires and sampler loads a phase, CI run of c1510ea |
| pll_ctrl through the OpenROAD flow (sky130hd): violations, worst setup and hold slack with a 5 % derate | none, at least 0 | none; +0.206 and +0.465 ns at slow, +2.436 and +0.102 ns at fast; 31 170 um2 | flow bench, routed layout with OpenRCX parasitics, RTL of 944e113 |

Every figure in the table is from the clean-clone CI run of commit c1510ea
(`.ci/run` with an empty HOME on 8 cores): exit 0 after 44 minutes 29
seconds of wall time and 326 CPU minutes (19370 s user, 197 s system).
signoff/radphase.toml ended SIGNOFF OPEN, with 37 of its 39 spec items passed
and jitter_rms and phase_spacing on the pending list, and all three planted
faults caught. signoff/vco.toml ended SIGNOFF PASS. A second clean-clone run,
of 66f3190 (the same circuits and benches, with later documents), gave every
figure of values.csv unchanged in 34 minutes 37 seconds and 252 CPU minutes
(14930 s user, 180 s system), so the CPU time of the same runs on this host
moves by about a quarter from run to run. The earlier clean-clone run
of e440d11 took 120 minutes and 795 CPU minutes, and failed because the osc
bench at ff ran past its time limit and one phases sample at ss gave no
figure.

CPU time of each bench in the run of c1510ea, in seconds, summed over its
ngspice runs (sampled once a second from /proc, so runs shorter than a second
are missed). Every run shared the 8 cores with seven others for most of the
run, and on a quiet machine the same runs take 1.1 to 1.8 times less:

| bench | tt | ss | ff |
|---|---|---|---|
| phases, 20 samples | 1358 | 1106 | 2066 |
| model | 919 | 755 | 1638 |
| loop (settling run 84, 78 and 105; ten cycles with their free run 710, 545 and 1017; spur run at ss 681) | 841 | 1334 | 1332 |
| lanes | 804 | 683 | 1245 |
| osc | 522 | 409 | 1269 |
| overspeed | 322 | 346 | 387 |
| pfd | 98 | 96 | 104 |
| taps | 77 | 76 | 90 |
| divider | 53 | 47 | 57 |
| margin | 96 | | |
| logic (Icarus) | 103 | | |
| pump, bias_start | 7, 7 | 7, 6 | 20, 6 |
| osc range deck of signoff/vco.toml | not sampled | 23 | 64 |
| faults: divider decode at three corners, wrong multiplier, band search | 158, 90, 82 | | |

The benches alone sum to 312 CPU minutes. The rest is the flow bench,
the vco's DRC, LVS and extraction, pytest and the netlists. The aim of 40
minutes and 200 CPU minutes is not met yet (ci_time in `signoff/pending`).
At ff every ngspice run costs about twice its tt figure, and the phases
samples cost 55 to 103 CPU s each in this run against about 34 s alone.

The whole loop on transistors (`make loop-full`) is described below.

The figures at every corner, with the rows that are not met yet, are in the
signoff report (`build/signoff/radphase/report.json` and
`build/signoff/radphase/spec/table.md` after `make check`). Rows that are not
met or not built are listed in `signoff/pending`, which CI prints.

## Set-up and use

The project needs the SKY130 PDK in `$PDK_ROOT`, ngspice, xschem, Magic,
Yosys and OpenROAD with its flow scripts in `$FLOW_HOME`, and `signoff`, the
project's sign-off command. Only a signoff run whose last line
reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list.

| command | what it does |
|---|---|
| `make loop` | installs the Python packages into `build/venv`, netlists the cells, runs the loop bench and the osc bench at tt in the development configuration `dev/loop.toml`, and draws `doc/lock_transient.png` |
| `make layout` | draws the vco from `layout/vco.tcl` into `build/layout/vco.gds` (every target below runs it) |
| `make check` | the test command that CI runs (`.ci/run`): installs the Python packages, netlists the cells, runs pytest, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets: `make netlists`, `make test` (pytest only), `make signoff`,
`make phases` (the phases bench alone, with its 20 mismatch samples at tt, ss
and ff, as CI runs it), `make lanes CORNER=tt` (the lanes bench at one corner,
with its own 20 mismatch samples),
`make crossings` (each block's shortest bench at the crossings of
`dev/crossings.toml`, outside CI), `make logic` (the logic bench and the reset
test alone), `make flow` (pll_ctrl through the OpenROAD flow, results in
`build/flow`), `make release` (`signoff run --release` on every configuration),
`make reach` (the reach bench at N = 16 on ss models at 1.71, 1.8 and 1.89 V
and -40, 0, 27 and 125 C, outside CI), `make taps-table` (the taps bench at tt
and the logic bench's tap table written from it, rerun whenever the loop
filter changes), `make loop-tables` (the model bench at tt, ss and ff and the
logic bench's loop by corner written from it, `tests/cases/loop_tt.txt`,
`loop_ss.txt` and `loop_ff.txt`, rerun whenever a loop block changes),
`make band-tables` and `make loop-full CORNER=tt`, which runs
the whole loop on transistors at one corner (see below).

A redrawn sheet is checked with `xschem/compare.sh CELL [REVISION]`, and every
sheet with `make redraw-check REV=REVISION`. It
netlists the cell from the sheets in the working tree and from those at the
revision (main by default), compares the two with netgen, and fails unless the
circuits match uniquely with the same sizes and the same port order. It also
reports whether the netlist text is unchanged, in which case every simulation
of the cell is unchanged too.

`make band-tables` runs the osc bench's curves (five points a band across
the window, frequency alone) at tt, ss and ff and at -40 and 125 C at each.
Because ss runs at 125 C and ff at -40 C, seven runs cover the nine
conditions. `tests/logic/make_cases.py` then writes the logic bench's measured
band tables (`tests/cases/bands_tt.txt`, `bands_ss.txt`, `bands_ff.txt`,
`bands_cold.txt` and `bands_hot.txt` for tt at -40 and 125 C, and
`bands_ss_cold.txt`, `bands_ss_hot.txt`, `bands_ff_cold.txt` and
`bands_ff_hot.txt`), prints the guard places and the guarded span of every
band at each corner, and `radphase/plots.py` draws `doc/tuning_tt.png`,
`tuning_ss.png` and `tuning_ff.png` from the measured points. It must be
rerun, and the tables committed, whenever the ring changes. Each table names
the run and the netlists it was taken from. The guard taps in
`benches/window.inc` must then agree with the ones that the generator places
from the two tt temperature tables, which pytest checks. The curves took
816 to 1903 CPU s a run (run at commit bb884a3, over the 0.8 to 1.3 V window).

The osc bench of `signoff/radphase.toml` (`radphase/osc.py`) runs
`benches/osc.sp` one band a deck, side by side on idle cores. The gain pass
near 800 MHz, which no row reads, is left to a whole run of the deck.
`signoff/vco.toml` runs the same deck in its range form, band 0 at the fast
edge and band 7 at the slow edge, frequency alone.

The reach bench (`benches/reach.sp`, measured by `radphase/reach.py`) runs
the whole pll on transistors with the extracted vco in the state that
pll_ctrl's reach check leaves it: band 0, the preset on the fast tap, the bias
on and the pumps off, with fb into the clock pins of two kit flip-flops. It
starts from the operating point, leaves out the first 20 ns, in which the ring
settles within 0.05 %, and turns the fb periods of the rest of its 80 ns into
the fb edges that pll_ctrl counts in 64 reference cycles. Its rows hold ss at
1.71 V (N = 16 at 27 C, N = 14 and 16 at -40 C), because the slow ring runs
slower cold than hot at the fast tap, so the ss corner's own point at 125 C
is its best case. Each run takes about 4.3 CPU minutes.

`make loop` runs at tt and uses `dev/loop.toml`, because the loop bench makes
its spur run at ss alone: `signoff sim` with `signoff/radphase.toml` at tt
prints the ref_spur row as not measured and exits 1 before the plots. In the
development configuration the rows of the loop and osc benches are all
measured at every corner, so the target stops only when a simulation fails.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the reason for each size beside the device. pfd and div_counter are built from sub-cell sheets with their own symbols (flops, reset, preset decode, next-state logic), and `xschem/xschemrc` adds the folder to the kit's symbol path |
| `spice/` | the hand-written levels above the leaf cells: ring, vco, divider and pll, with estimated wire loads (cw_NET) between the blocks in pll; the pump multipliers are stated once in `spice/pumps.inc`; `spice/lanes.sp` holds the load outside the IP, the lane wire and the clock devices of a lane sampler |
| `layout/` | `vco.tcl`, the Magic script that draws the vco from the kit's devices, with every size named at its top and one procedure for each kind of sub-cell, and `plot.py`, which draws `doc/vco_layout.png` from its GDS |
| `benches/` | ngspice testbenches, and `window.inc`, which states the control window once |
| `rtl/` | pll_ctrl, the control logic in SystemVerilog |
| `flow/` | `run.sh`, which takes pll_ctrl through the stock OpenROAD flow on sky130hd (`config.mk`, `pll_ctrl.sdc`, `post_cts.tcl`) and times the routed block at the slow and fast corners one at a time (`report.tcl`) |
| `radphase/` | block measurements (`blocks.py`), the loop runs and the margin bench (`loopbench.py`), the osc bench (`osc.py`), the phase-domain model (`model.py`), the noise model (`noise.py`), the loop around the logic (`loopsim.py`), the cold-start model (`coldstart.py`), measurement code and plots |
| `tests/` | pytest tests of the Python, the logic bench and reset test (`tests/logic/`), band tables and garbled inputs (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `signoff/` | the signoff configurations (`radphase.toml` for every row, `vco.toml` for the drawn vco alone), the locked limits and the pending list |
| `dev/` | development configurations for runs outside CI (loop, crossings, and `offset.toml` with `offset.sp`, the pumps' net charge with ref and fb coincident and the static phase error it sets, run as `signoff sim dev/offset.toml offset --corner tt`) and a behavioural loop deck used while the blocks were designed; they feed no locked row |
| `doc/` | design review, design failures, datasheet, and plots drawn by `radphase/plots.py` from the loop bench folder (`make loop`) and the curves of `make band-tables` |

## The loop bench

The whole loop on transistors with the extracted vco takes 103 to 118 minutes
of CPU a corner to settle, even with KLU (see below). The loop bench therefore
uses the two-run form that the specification allows when the full run would
take over 30 minutes. The two runs share nothing, so the settling run runs
beside the transistor runs:

1. The settling run keeps the pfd, both pumps, the loop filter and the bias
   generator on transistors, and replaces the ring and the dividers by
   equations fitted to the extracted vco and the divider schematics at the
   same corner (the band's frequency, its gain against
   vctrl, the frequency steps of the proportional pump in both directions, and
   the ring's gate load on vbp and vbn). It starts at the vctrl that gives
   800 MHz, with the reference 2 ns late, and gives `settle_error_ps` and the
   model comparison `model_error_pct`.
2. Ten reference cycles on transistors alone (the extracted vco and every
   other block's schematic), started in lock with the reference 300 ps late. A free run of 120 ns
   with the pumps off comes first, because a cold start of the ring drifts by
   several MHz while the bias generator and the band banks settle. It is
   continued from its saved node voltages (ngspice `wrnodev`) in runs of
   40 ns until a line fitted to the ring's frequency in 20 ns windows over
   the last 120 ns falls under 1 MHz/us, at most ten runs, and the cycles
   continue from the last state. The first 40 ns of the cold start are left
   out of the fit. A restart holds the saved nodes through an operating
   point, because `wrnodev` leaves out the transistors' internal body and
   series-resistance nodes, which started at 0 V under `uic` and lifted the
   ring by about 1 MHz for 15 ns at every restart. The bench prints the free
   run's length, runs, slope and whether it settled (`cycle_free_ns`,
   `cycle_free_runs`, `cycle_ring_slope_mhz_per_us`, `cycle_free_settled`).
   The free runs and the cycles limit the step to 20 ps, which takes fewer
   Newton iterations than 40 ps because far fewer steps are rejected, use KLU
   and save only the vectors that are read. The reference
   period is set to 16 periods of the settled ring, so the loop starts in lock
   without a new vctrl step, and the run prints that reference
   (`cycle_ref_mhz`). The run
   gives the divider count of every cycle, the correction of the phase error
   over the ten cycles against the drift that the free run's remaining
   frequency slope alone would give, and the supply power (`power_mw`).
   `correction_sign_right` is 1 only when vctrl rises and the loop's own
   correction (the change of the error less that drift) is positive and larger
   than the drift, so that an error of 100 % in the drift estimate cannot
   change its sign.

At ss a third transistor run gives the reference spur, because the ref_spur
row holds ss alone. It starts from the free run's saved state, runs the ring
free for 22 ns more at a 20 ps step to set the reference period to 16 of its
periods, and then closes the loop with fb 60 ps behind the reference (near
the loop's static phase error at ss), no step and the pumps on, for 20
reference cycles at 20 ps with KLU. It runs beside the ten cycles. The phase
error is never under 10 ps in absolute terms, so the spectrum window is the
longest tail of whole reference cycles, at least 8, over which the error keeps
within 10 ps of its mean, as the lock figure reads it. `spur_dbc` is the
larger sideband at 800 MHz plus or minus 50 MHz in a Hann-windowed spectrum of
ph0 over that window, and the bench prints the window (`spur_window_ns`) and
its bin spacing (`spur_resolution_mhz`) beside it. At 40 ps the spur read
about 5 dB low, while 20 ps and 10 ps agreed within 0.1 dB (scratch runs at ss
on the loop folder of the CI run of c56091e). Until commit 5078111 the run
started with the reference in phase from a state that the restart under
`uic` still lifted, so the loop was still pulling the ring in over the window
and the spur read -44.1 dBc (CI run of e440d11). Started near its static
error the loop holds the error between 59.0 and 83.9 ps and the spur reads
-63.75 dBc over 16 cycles (`signoff sim loop --corner ss` at 5078111). The
error still creeps across that window: in the CI run of c1510ea its mean is
76.6 ps, its largest value 84.2 ps and its peak deviation 9.4 ps against the
10 ps that the window allows, so the run passes the settling test with little
margin. The whole loop at the 40 ps step read -60.8 dBc (commit 97452e2), and
40 ps reads the spur about 5 dB low, so -63.7 dBc may be optimistic by a few
dB until `make loop-full` runs at ss at 20 ps (loop_full_spur_ss).

`make loop-full` runs the whole loop on transistors with the extracted vco at
one corner, outside CI. A free run with the pumps off, continued as for the
ten cycles, settles the bias generator and the band banks, and the loop then runs on from that saved state
with the 50 MHz reference 2 ns late, until the model's phase error for the same
start has stayed under 2 ps, plus the 20 cycles that the lock figure reads. It
uses KLU and now the spur run's 20 ps step. The spur is taken from the last 20
reference cycles (400 ns, bins 2.5 MHz apart) when the lock figure is under
10 ps. With the three corners run side by side on a shared machine at the
earlier 40 ps step (commit 97452e2), it gave:

| corner | cycles | lock (peak deviation, last 20 cycles) | final error | model difference | reference spur | power | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 122 | 4.17 ps | +92.3 ps | 8.8 % | -57.6 dBc | 17.5 mW | 118 min |
| ss | 143 | 3.39 ps | +98.8 ps | 10.7 % | -60.8 dBc | 16.2 mW | 103 min |
| ff | 109 | 3.06 ps | +71.3 ps | 5.7 % | -59.4 dBc | 21.4 mW | 110 min |

Every run counts 16 in every cycle and locks within the 10 ps lock limit, with
the spur under -35 dBc. The spur figures of this table were taken at the 40 ps
step, which reads the spur about 5 dB low, so they are no check of the CI
figure. A rerun of ss at 20 ps was started during the CI run at the lowest
priority and stopped unfinished, so no whole-loop spur at 20 ps exists yet. The
CPU time is that of the free run and the loop run. The model difference is the
bench's own figure, with the model started from the free ring's own offset
(-1.47, -6.80 and -0.91 MHz at tt, ss and ff). The final error is the static
phase error, fb lagging ref, which the model does not hold: it is 71 to 99 ps
here against -18 to +29 ps on the schematic of the second release, and most of
the model difference at tt and ss is that offset (`doc/lock_full_tt.png`).

## Documents

- `doc/datasheet.rst`: the reference manual of the IP (description and block
  diagram, operating conditions, ports, registers, start-up sequence, results
  by corner with their runs, power, area, plots, the deviations from the
  classic self-biased design, figures not met and verification). Its block
  diagram `doc/block_diagram.png` is drawn by `doc/block_diagram.py`.
- `doc/design_review.rst`: the faults found in the plan, with the test or run
  that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- Plots, drawn by `radphase/plots.py` from the bench folders of the
  clean-clone CI run of c56091e (extracted vco): `doc/tuning_tt.png`,
  `doc/tuning_ss.png` and `doc/tuning_ff.png` (osc bench),
  `doc/lock_transient.png` (loop bench settling run at tt) and
  `doc/phase_noise.png` (model bench at tt, model estimate by source);
  `doc/vco_layout.png`, drawn by `layout/plot.py` from the GDS that
  `make layout` writes;
  `doc/lock_full_tt.png`, drawn by `python3 -m radphase.plots full tt` from the
  folder of `make loop-full CORNER=tt` at commit 97452e2 (whole loop on
  transistors, extracted vco); and `doc/block_diagram.png`, drawn by
  `doc/block_diagram.py`.

## Required packages

The Makefile installs NumPy, SciPy, Matplotlib, pytest and cocotb from PyPI
into a private environment in `build/venv`. ngspice, xschem, Magic, Icarus
Verilog, Yosys, OpenROAD and its flow scripts, the SKY130 PDK and `signoff` come with the machine, and
`doc/vco_layout.png` is drawn with the KLayout module of `$PYTHON_EXE`.
