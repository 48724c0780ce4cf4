PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := lnta mixer phase_select tia lo_generator phase_decoder bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlists test typical signoff clean

all: netlists

netlists: $(NETLISTS)

# one schematic a call: parallel xschem runs can exit early with no netlist
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

typical: netlists
	signoff sim signoff/musaro.toml conversion --corner tt

signoff: netlists
	signoff run signoff/musaro.toml

clean:
	rm -rf build
