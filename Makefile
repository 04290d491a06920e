CELLS := pfd charge_pump loop_filter bias_gen delay_cell band_bank phase_buffer div2 div_counter feed_inverter
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/radphase.toml

.PHONY: all netlists test lock signoff clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
