PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := cbsc_det cbsc_ramp cbsc_preset cbsc_cmr cbsc_seq int1_sc int2_sc sa_quant clkgen bias_gen
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNERS := tt ss_cold ff_hot

.PHONY: all netlists kit sim check clean

all: netlists kit

netlists: $(NETLISTS)

# xschem comments out the top cell's subckt lines, so they are restored here
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@test -s $@

kit: build/kit/tt.spice build/kit/ss_cold.spice build/kit/ff_hot.spice

build/kit/tt.spice:
	@mkdir -p $(@D)
	printf '.lib %s tt\n.include %s\n.temp 27\n.param vdd=1.8\n' $(KIT)/libs.tech/combined/sky130.lib.spice $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $@

build/kit/ss_cold.spice:
	@mkdir -p $(@D)
	printf '.lib %s ss\n.include %s\n.temp -40\n.param vdd=1.62\n' $(KIT)/libs.tech/combined/sky130.lib.spice $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $@

build/kit/ff_hot.spice:
	@mkdir -p $(@D)
	printf '.lib %s ff\n.include %s\n.temp 125\n.param vdd=1.98\n' $(KIT)/libs.tech/combined/sky130.lib.spice $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $@

clean:
	rm -rf build
