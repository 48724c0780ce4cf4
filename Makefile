PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := lnta mixer phase_select tia lo_generator phase_decoder bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout picture test typical signoff clean

all: netlists layout

netlists: $(NETLISTS)

# one schematic a call: parallel xschem runs can exit early with no netlist
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

layout: build/gds/slice.gds build/pex/slice.spice

build/gds/slice.gds: layout/slice.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/slice.tcl </dev/null

# the simulated extraction, with each device's fingers merged
build/pex/slice.spice: build/gds/slice.gds layout/extract.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null
	@grep -q '^\.subckt slice ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# committed picture of the drawn slice
picture: doc/slice_layout.png

doc/slice_layout.png: build/gds/slice.gds layout/slice_png.py
	klayout -zz -r layout/slice_png.py

test:
	$(PYTHON) -m pytest -q tests

typical: netlists layout
	signoff sim signoff/musaro.toml conversion --corner tt

# in-band two-tone record at tt, outside CI; the summary is written even when a level fails
.PHONY: two_tone
TWO_TONE_LEVELS ?= -40,-30

two_tone: netlists layout
	signoff sim records/two_tone.toml two_tone --corner tt --at level=$(TWO_TONE_LEVELS) -j 2 \
	  --out build/records/two_tone; status=$$?; \
	$(PYTHON) -m musaro.posts.two_tone build/records/two_tone && exit $$status

signoff: netlists layout
	signoff run signoff/musaro.toml

.PHONY: logic flow

logic:
	bash tb/run.sh

flow:
	bash flow/run.sh

clean:
	rm -rf build
