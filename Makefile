CELLS := pfd charge_pump loop_filter bias_gen delay_cell band_bank phase_buffer div2 div_counter feed_inverter
# sub-cells drawn inside pfd and div_counter, netlisted with their parent and alone
PARTS := pfd_flop pfd_reset div_counter_flop div_counter_decode div_counter_next
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice) $(PARTS:%=build/xschem/%.spice)
CONFIG := signoff/radphase.toml

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all layout netlists test check signoff loop loop-full crossings reach taps-table loop-tables phases lanes logic flow band-tables redraw-check release clean
.DELETE_ON_ERROR:

all: netlists

# python packages in a private environment, so an empty HOME serves
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS) build/vco.spice build/osc_vco.sp layout

# the drawn vco, from its Magic script alone
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

doc/vco_layout.png: build/layout/vco.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

build/xschem/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the vco's schematic with its leaves, the netlist that its layout is matched against
VCO_LEAVES := delay_cell band_bank phase_buffer feed_inverter

build/vco.spice: spice/vco.sp spice/ring.sp $(VCO_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build
	{ echo "* vco with its leaf cells, made by make from spice/ and the xschem netlists"; \
	  for leaf in $(VCO_LEAVES); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$$leaf.spice; \
	  done; \
	  grep -v '^\.include' spice/ring.sp; \
	  grep -v '^\.include' spice/vco.sp; \
	  echo ".end"; } > $@

# the osc deck as signoff/vco.toml runs it, on its range points alone: the drawn vco is that
# configuration's only cell, so the bias generator and divider load come in as a fixture from
# their schematics
build/osc_fixture.spice: build/xschem/bias_gen.spice build/xschem/div2.spice
	{ echo "* osc bench fixture, made by make from the xschem netlists"; \
	  for cell in bias_gen div2; do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$$cell.spice; \
	  done; } > $@

build/osc_vco.sp: benches/osc.sp build/osc_fixture.spice
	{ echo "osc range: band 0 at the fast window edge and the last band at the slow edge"; \
	  echo '.include $$ROOT/build/osc_fixture.spice'; \
	  tail -n +2 $< | sed -e '/^\.param osc_first /s/osc_range = 0/osc_range = 1/'; } > $@
	@grep -q '^\.param osc_first .*osc_range = 1' $@ || { echo "$< sets no osc_range"; rm -f $@; exit 1; }

build/xschem/pfd.spice: $(addprefix xschem/,pfd_flop.sch pfd_flop.sym pfd_reset.sch pfd_reset.sym)
build/xschem/div_counter.spice: $(addprefix xschem/,$(foreach part,flop decode next,div_counter_$(part).sch div_counter_$(part).sym))

test: netlists $(VENV)/done
	python3 -m pytest -q tests

# one job a core: signoff starts the runs in the order of the rows, so the osc, model and
# loop benches at three corners make the first wave. More jobs than cores only share them,
# and every ngspice run then takes 1.1 to 1.8 times its CPU time on a quiet machine
JOBS := $(shell nproc)

# the osc bench runs two of its bands at a time whatever the load: the first wave of
# benches fills the cores, so runs started only on idle cores went one band at a time
# and the osc bench at ff ran past its 60 minutes
OSC_JOBS := 2

# the configurations run side by side, each into its own log, which is printed when
# all have finished, so that the drawn vco's osc runs overlap the loop benches. The vco's
# configuration takes one job: its range deck takes under two CPU minutes a corner
SIGNOFF_ALL = status=0; pids=""; \
	for config in $(CONFIGS); do \
	  jobs=$(JOBS); case $$config in */vco.toml) jobs=1;; esac; \
	  OSC_JOBS=$(OSC_JOBS) signoff run -j $$jobs $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done

signoff: netlists $(VENV)/done
	@$(SIGNOFF_ALL); exit $$status

check: netlists $(VENV)/done
	python3 -m pytest -q tests
	@$(SIGNOFF_ALL); \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the loop runs in a development configuration: the loop bench makes its spur run at
# ss alone, so signoff/radphase.toml would stop at tt with ref_spur unmeasured
LOOP_CONFIG := dev/loop.toml
CORNER := tt

loop: netlists $(VENV)/done
	signoff sim $(LOOP_CONFIG) loop osc --corner tt --out build/signoff/loop
	python3 -m radphase.plots build/signoff/loop/spec/loop/tt doc

# each block's shortest bench at the crossings, outside CI; failures are recorded, not fatal
CROSSING_BENCHES := pump taps bias_start pfd osc overspeed

crossings: netlists $(VENV)/done
	-signoff sim dev/crossings.toml $(CROSSING_BENCHES) --out build/signoff/crossings

# band 0's count at the fast tap on a slow part over the supply and temperature range, outside
# CI; signoff sim exits 1 while a row it prints is missed, so its status is not the test here
REACH_AT := --at vdd=1.71,1.8,1.89 --at temp=-40,0,27,125 --at reach_n=16

reach: netlists $(VENV)/done
	-signoff sim -j $(JOBS) $(CONFIG) reach --corner ss $(REACH_AT) --out build/signoff/reach

# the logic bench's tap table from the taps bench at tt; rerun whenever the loop filter changes
taps-table: netlists $(VENV)/done
	-signoff sim $(CONFIG) taps --corner tt --out build/signoff/taps-table
	python3 tests/logic/make_cases.py --taps build/signoff/taps-table

# the logic bench's loop by corner (pumps, C1, proportional steps, taps) from the model bench;
# rerun whenever a loop block changes. signoff sim exits 1 while a row it prints is missed,
# so its status is not the test here; the generator refuses a run that is not whole
loop-tables: netlists $(VENV)/done
	-signoff sim -j $(JOBS) $(CONFIG) model --corner tt,ss,ff --out build/signoff/loop-tables
	python3 tests/logic/make_cases.py --model build/signoff/loop-tables

# the phases bench alone, with the samples and corners of its rows in CI
phases: netlists $(VENV)/done
	signoff sim -j 2 $(CONFIG) phases --out build/signoff/phases

# the lanes bench at one corner, which runs its own 20 mismatch samples
lanes: netlists $(VENV)/done
	signoff sim $(CONFIG) lanes --corner $(CORNER) --out build/signoff/lanes-$(CORNER)

logic: $(VENV)/done
	python3 tests/logic/run.py

# pll_ctrl through the stock OpenROAD flow, with its results and timing reports in build/flow
flow:
	bash flow/run.sh

# the logic bench's measured band tables and the tuning plots, from the osc bench's curves
# of five points a band (frequency alone) at tt, ss and ff, each at its own temperature and
# at -40 and 125 C; ss runs at 125 C and ff at -40 C already, so their other end alone is
# added. signoff sim exits 1 while rows it prints are not measured, so its exit status is
# not the test here; the generator refuses a run that is not whole.
BAND_RUNS := build/signoff/bands build/signoff/bands-temperature build/signoff/bands-ss-cold \
	build/signoff/bands-ff-hot
CURVES := OSC_CURVE_POINTS=5 signoff sim $(CONFIG) osc

band-tables: netlists $(VENV)/done
	-$(CURVES) --corner tt,ss,ff --out build/signoff/bands
	-$(CURVES) --corner tt --at temp=-40,125 --out build/signoff/bands-temperature
	-$(CURVES) --corner ss --at temp=-40 --out build/signoff/bands-ss-cold
	-$(CURVES) --corner ff --at temp=125 --out build/signoff/bands-ff-hot
	python3 tests/logic/make_cases.py --all $(BAND_RUNS:%=--osc %)
	for corner in tt ss ff; do \
	  python3 -m radphase.plots curves $$corner build/signoff/bands/spec/osc/$$corner doc || exit 1; \
	done

loop-full: netlists $(VENV)/done
	signoff sim $(LOOP_CONFIG) loop_full --corner $(CORNER) --out build/signoff/loop-full-$(CORNER)

# every sheet against itself at REV, after a redraw
REV := main

redraw-check:
	@status=0; \
	for cell in $(CELLS) $(PARTS); do sh xschem/compare.sh $$cell $(REV) || status=1; done; \
	exit $$status

# the release bars on every configuration, one after the other, with the project's
# environment on PATH; not part of CI
release: netlists $(VENV)/done
	@status=0; for config in $(CONFIGS); do OSC_JOBS=$(OSC_JOBS) signoff run --release $$config || status=1; done; exit $$status

clean:
	rm -rf build
