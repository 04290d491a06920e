CELLS := pfd charge_pump loop_filter bias_gen delay_cell band_bank phase_buffer div2 div_counter feed_inverter
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/radphase.toml

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists test check signoff loop loop-full phases clean

all: netlists

# python packages in a private environment, so an empty HOME serves
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

test: netlists $(VENV)/done
	python3 -m pytest -q tests

signoff: netlists $(VENV)/done
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: netlists $(VENV)/done
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

loop: netlists $(VENV)/done
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) osc --corner tt
	python3 -m radphase.plots build/signoff/radphase.sim.loop/spec/loop/tt build/signoff/radphase.sim.osc/spec/osc/tt doc

phases: netlists $(VENV)/done
	signoff sim -j 2 dev/phases.toml phases --corner tt,ss,ff --samples 20

loop-full: netlists $(VENV)/done
	signoff sim $(CONFIG) loop_full --corner tt

clean:
	rm -rf build
