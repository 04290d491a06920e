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
| band 0 at the fast window edge | at least 800 MHz | 1048 (tt), 864.9 (ss), 1338 MHz (ff) | osc bench, extracted vco |
| band 7 at the slow window edge | at most 400 MHz | 182.7 (tt), 160.5 (ss), 243.0 MHz (ff) | osc bench, extracted vco |
| least overlap, least tuning ratio of a band | 10 %, 1.5 | 79.0 %, 2.06 (ss) | osc bench, extracted vco |
| sign of df/dvbp with vbn held, every band at both window edges | classic (f falls), at least 300 MHz/V | classic at tt, ss and ff, least fall 377 MHz/V (ss) | osc bench, extracted vco |
| lock at N = 16: peak deviation of the phase error over the last 20 reference cycles | at most 10 ps | 0.0011 (tt), 0.053 (ss), 0.014 ps (ff) | loop bench, settling run (pumps, filter, bias and pfd on transistors; ring and dividers fitted to the extracted vco at the corner) |
| model against the settling run | at most 20 % | 4.5 (tt), 11.5 (ss), 4.6 % (ff) | loop bench |
| divider count and correction over ten cycles, reference 300 ps late | 16 each cycle, right sign | 16 every cycle at every corner; -309 to +44 ps against -165 ps of drift (ss) and -335 to +86 ps against -9 ps (ff), sign shown; -327 to +61 ps against 339 ps of drift at tt, sign not shown (see `signoff/pending`) | loop bench, ten transistor cycles, extracted vco |
| supply power near 800 MHz, 50 fF lane loads | at most 20 mW at tt | 17.4 mW (tt); 16.0 (ss) and 21.4 mW (ff) for reference | loop bench, ten transistor cycles, extracted vco |
| phase margin and bandwidth at N = 16 | 55 degrees, 1 to 5 MHz | 66.7 degrees, 1.93 MHz (tt); 68.5, 1.39 (ss); 64.8, 2.41 (ff) | model bench, model from measured blocks |
| phase margin and bandwidth at N = 8 | 55 degrees, 1 to 5 MHz | 69.8 degrees, 2.06 MHz (tt); 71.1, 1.59 (ss); 67.5, 2.53 (ff) | model bench, model from measured blocks |
| cold start to lock, worst N | at most 40 us | 20.4 (tt), 24.4 (ss), 17.1 us (ff) | model bench, pll_ctrl's sequence on the measured band table and taps |
| random jitter, 10 kHz to 25 MHz at 800 MHz | at most 10 ps at tt | 18.3 ps at tt (not met; bias generator 17.5 ps, ring 5.2 ps) | model bench, model estimate from device noise |
| jitter over 200 cycles, supply ripple jitter | 15 ps, 30 ps (stretch) | 24.8 ps, 154 ps peak to peak (tt, not met) | model bench, model estimate |
| pump mismatch | at most 10 % | 0.70 (tt) to 0.99 % (ss) | pump bench |
| leakage onto vctrl in lock | at most 0.5 % of the main pump | 0.015 % (ss, 125 C, 0.66 nA) | pump bench |
| bias settling from vctrl = vdd | at most 1000 ns | 224 (ff) to 781 (ss) ns | bias_start bench |
| preset taps: Thevenin resistance, spread from 1.71 to 1.89 V | at most 10 kOhm | 5.2 to 7.4 kOhm, 17 to 26 mV | taps bench |
| pfd minimum pulse, loaded by the loop's two pumps | at least 150 ps | 210 (ff) to 368 (ss) ps | pfd bench |
| divider at the ring's fastest, every N | no miscount | none at 1533 (tt), 1089 (ss) and 2179 MHz (ff) | overspeed bench, extracted vco (rerun after the start fix below) |
| logic bench and reset test | no failure, no unknown | 16 cases, 678 checks, no failure and no miss; no unknown after reset | logic bench (Icarus), band tables of the extracted vco |
| adjacent-phase spacing and duty cycle, mismatch samples | at most 6 ps, 47 to 53 % | 4.9 to 19.0 ps (tt), 6.5 to 22.7 ps (ss), 4.1 to 15.0 ps (ff), not met; duty 48.6 to 52.3 % | phases bench on the schematic, outside CI, 20 samples a corner (`make phases`, netlists of 135545d) |

Every figure in the table is from the clean-clone CI run of commit c56091e
(`make check` with an empty HOME on 8 cores: 73 minutes of wall time and about
445 CPU minutes), except the phase spacing and the overspeed figures. That run
ended SIGNOFF FAIL on two faults of the benches, both mended afterwards. The
overspeed bench read the ring period from a 5 ns first run, in which the
extracted ring at ss had not yet given its sixth edge, so the bench gave no
value at ss. It now reads the 6th to 10th edge of a 12 ns run, and at tt, ss
and ff it counts every edge at every N (the figures in the table, from runs of
the mended bench at the three corners). signoff/vco.toml listed the osc
bench's bias generator and divider as cells with no layout, so its range row
counted as met on the schematic only. They are now a fixture built by make
(`build/osc_vco.sp`), and the drawn vco is that configuration's only cell.
After both fixes `signoff run signoff/vco.toml` ended SIGNOFF PASS (22
minutes, band 0 at the fast edge 1048, 864.9 and 1338 MHz), and the divider
decode fault, applied to a copy, gave 4 miscounts in the mended overspeed bench
at tt. Every other item of the CI run passed or is on the pending list, and the
faults of the proportional multiplier, the band search and the band switch gate
were caught (the divider fault could not be judged while its row failed). No
whole CI run was made after the fixes.

Wall time of each bench in that run, with about 15 simulations sharing the 8
cores for its first 40 minutes:

| bench | tt | ss | ff |
|---|---|---|---|
| loop (settling run 186, 193 and 198 CPU s; ten cycles 1359, 1059 and 1376 CPU s) | 50 min | 45 min | 56 min |
| model | 36 min | 33 min | 57 min |
| osc | 33 min | 29 min | 52 min |
| osc in signoff/vco.toml | 52 min for the three corners side by side | | |
| overspeed | 14 min | 12 min | 16 min |
| pfd | 5.1 min | 4.4 min | 4.7 min |
| taps | 4.1 min | 3.3 min | 4.1 min |
| logic (Icarus, one run) | 2.5 min | | |
| pump, bias_start | under 0.5 min each | | |
| faults | 15.5 min (divider decode, proportional multiplier, band search), 9 s (band switch gate) | | |

Only the loop bench prints its own CPU time. The run's total of 445 CPU
minutes is over the aim of 200 (see ci_time in `signoff/pending`).
The whole loop on transistors (`make loop-full`) is described below.

The figures at every corner, with the rows that are not met yet, are in the
signoff report (`build/signoff/radphase/report.json` and
`build/signoff/radphase/spec/table.md` after `make check`). Rows that are not
met or not built are listed in `signoff/pending`, which CI prints.

## Set-up and use

The project needs the SKY130 PDK in `$PDK_ROOT`, ngspice, xschem, Magic and
`signoff`, the project's sign-off command. Only a signoff run whose last line
reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing
item is on the pending list.

| command | what it does |
|---|---|
| `make loop` | installs the Python packages into `build/venv`, netlists the cells, runs the loop bench and the osc bench at tt in the development configuration `dev/loop.toml`, and draws `doc/lock_transient.png` and `doc/tuning_tt.png` |
| `make layout` | draws the vco from `layout/vco.tcl` into `build/layout/vco.gds` (every target below runs it) |
| `make check` | the test command that CI runs (`.ci/run`): installs the Python packages, netlists the cells, runs pytest, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

Other targets: `make netlists`, `make test` (pytest only), `make signoff`,
`make phases` (the 20-sample mismatch run of the phases bench at tt, ss and
ff, outside CI),
`make crossings` (each block's shortest bench at the crossings of
`dev/crossings.toml`, outside CI), `make logic` (the logic bench and the reset
test alone), `make band-tables` and `make loop-full CORNER=tt`, which runs the
whole loop on transistors at one corner (see below).

`make band-tables` runs the osc bench at tt, ss and ff and at tt at -40 and
125 C, and `tests/logic/make_cases.py` writes the logic bench's measured band
tables (`tests/cases/bands_tt.txt`, `bands_ss.txt`, `bands_ff.txt`,
`bands_cold.txt` and `bands_hot.txt`) from those runs. It must be rerun, and
the tables committed, whenever the ring changes. Each table names the run and
the netlists it was taken from. The guard taps in `benches/window.inc` must
then agree with the ones that the generator places from the two temperature
tables, which pytest checks.

`make loop` uses `dev/loop.toml` because the locked ref_spur row needs a
settled loop on transistors, which the loop bench does not make: in
`signoff/radphase.toml` that row is printed but cannot be measured, and
`signoff sim` then exits 1 before the plots. In the development configuration
the rows of the loop and osc benches are all measured by them, so the target
stops only when a simulation fails.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, with the reason for each size beside the device. pfd and div_counter are built from sub-cell sheets (flops, reset, preset decode, next-state logic), which `xschem/draw.py` generates together with div2, and `xschem/xschemrc` adds the folder to the kit's symbol path |
| `spice/` | the hand-written levels above the leaf cells: ring, vco, divider and pll, with estimated wire loads (cw_NET) between the blocks in pll; the pump multipliers are stated once in `spice/pumps.inc` |
| `layout/` | `vco.tcl`, the Magic script that draws the vco from the kit's devices, with every size named at its top and one procedure for each kind of sub-cell, and `plot.py`, which draws `doc/vco_layout.png` from its GDS |
| `benches/` | ngspice testbenches, and `window.inc`, which states the control window once |
| `rtl/` | pll_ctrl, the control logic in SystemVerilog |
| `radphase/` | block measurements (`blocks.py`), the loop runs (`loopbench.py`), the phase-domain model (`model.py`), the noise model (`noise.py`), the loop around the logic (`loopsim.py`), the cold-start model (`coldstart.py`), measurement code and plots |
| `tests/` | pytest tests of the Python, the logic bench and reset test (`tests/logic/`), band tables and garbled inputs (`tests/cases/`), and the planted faults (`tests/faults/`) |
| `signoff/` | the signoff configurations (`radphase.toml` for every row, `vco.toml` for the drawn vco alone), the locked limits and the pending list |
| `dev/` | development configurations for runs outside CI (loop, phases, crossings) and a behavioural loop deck used while the blocks were designed; they feed no locked row |
| `doc/` | design review, design failures, datasheet, and plots drawn by `radphase/plots.py` from the loop and osc bench folders (`make loop`) |

## The loop bench

The whole loop on transistors takes 130 to 160 minutes of CPU a corner to
settle (see below), because ngspice needs 20 to 33 ms a time point for its 730
devices. The loop bench
therefore uses the two-run form that the specification allows when the full
run would take over 30 minutes:

1. The settling run keeps the pfd, both pumps, the loop filter and the bias
   generator on transistors, and replaces the ring and the dividers by
   equations fitted to the extracted vco and the divider schematics at the
   same corner (the band's frequency, its gain against
   vctrl, the frequency steps of the proportional pump in both directions, and
   the ring's gate load on vbp and vbn). It starts at the vctrl that gives
   800 MHz, with the reference 2 ns late, and gives `settle_error_ps` and the
   model comparison `model_error_pct`.
2. Ten reference cycles on transistors alone (the extracted vco and every
   other block's schematic), started in lock with the reference 300 ps late. A free run of 100 ns with the pumps off comes
   first, because a cold start of the ring drifts by several MHz while the
   bias generator and the band banks settle, and the cycles continue from its
   saved node voltages (ngspice `wrnodev`). Every saved node is set and the
   transient starts without an operating point (`uic`). Both runs limit the
   step to 40 ps and save only the vectors that are read. The reference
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

No spur is taken from these runs, because neither is a settled loop on
transistors; `make loop-full` takes it from the settled tail of the whole
transistor run.

`make loop-full` runs the whole loop on transistors at one corner, outside CI.
A 100 ns free run with the pumps off settles the bias generator and the band
banks, and the loop then runs on from that saved state with the 50 MHz
reference 2 ns late, until the model's phase error for the same start has
stayed under 2 ps, plus the 20 cycles that the lock figure reads. On the
netlists of 135545d, with the three corners run side by side on a shared
machine, it gave:

| corner | cycles | lock (peak deviation, last 20 cycles) | final error | model difference | reference spur | power | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 108 | 0.037 ps | -7.2 ps | 11.5 % | -48.2 dBc | 15.9 mW | 136 min |
| ss | 141 | 4.9 ps | +29.0 ps | 29.5 % (10.0 % from the free ring's offset) | -50.0 dBc | 12.1 mW | 129 min |
| ff | 102 | 7.3 ps | -17.8 ps | 9.9 % | -49.5 dBc | 19.3 mW | 161 min |

Every run locks within the 10 ps lock limit, with the spur under -35 dBc and
the power under 20 mW. The CPU time includes the block measurements that set
the operating point. The model
difference is the bench's own figure, with the model started at exactly
800 MHz. The free ring ran 3.78 MHz slow at ss, and the model started from that
offset differs by 10.0 % (recomputed after the run from its saved phase errors
with the bench's present code, which now starts the model there). At tt the
whole loop overshoots less than the model (`doc/lock_full_tt.png`).

## Documents

- `doc/datasheet.rst`: ports, operating conditions, the departures from the
  classic self-biased design, the measured figures and the control logic.
- `doc/design_review.rst`: the faults found in the plan, with the test or run
  that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- Plots, drawn by `radphase/plots.py` from the bench folders of the
  clean-clone CI run of c56091e (extracted vco): `doc/tuning_tt.png`,
  `doc/tuning_ss.png` and `doc/tuning_ff.png` (osc bench),
  `doc/lock_transient.png` (loop bench settling run at tt) and
  `doc/phase_noise.png` (model bench at tt, model estimate by source);
  `doc/vco_layout.png`, drawn by `layout/plot.py` from the GDS that
  `make layout` writes; and
  `doc/lock_full_tt.png`, drawn by `python3 -m radphase.plots full tt` from the
  folder of `make loop-full CORNER=tt` on the netlists of 135545d (whole loop
  on transistors, schematic).

## Required packages

The Makefile installs NumPy, SciPy, Matplotlib, pytest and cocotb from PyPI
into a private environment in `build/venv`. ngspice, xschem, Magic, Icarus
Verilog, the SKY130 PDK and `signoff` come with the machine, and
`doc/vco_layout.png` is drawn with the KLayout module of `$PYTHON_EXE`.
