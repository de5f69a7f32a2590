PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := cbsc_det cbsc_det_chop cbsc_ramp cbsc_preset cbsc_cmr cbsc_seq int1_sc int2_sc sa_quant clkgen bias_gen
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNERS := tt ss_cold ff_hot

.PHONY: all netlists kit sim check test signoff blocks clean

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

# whole modulator at typical: dc accuracy and power, then the sine run
sim: netlists
	signoff sim signoff/rhizodelta.toml dc --corner tt
	signoff sim signoff/rhizodelta.toml agree --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/rhizodelta.toml

check: netlists test signoff

# block testbenches at one corner, outside ci (make blocks CORNER=ss_cold); the pdk's spinit sets the
# hspice-compatible mode that its models need
CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)
blocks: netlists kit
	@mkdir -p build/blocks/$(CORNER)
	@cp $(KIT)/libs.tech/ngspice/spinit build/blocks/$(CORNER)/.spiceinit
	@for bench in $(BLOCK_BENCHES); do \
	  name=$$(basename $$bench .sp); \
	  sed -e 's#build/#$(CURDIR)/build/#g' -e 's#kit/tt.spice#kit/$(CORNER).spice#' $$bench > build/blocks/$(CORNER)/$$name.sp; \
	  (cd build/blocks/$(CORNER) && ngspice -b $$name.sp > $$name.log 2>&1) || echo "$$name failed"; \
	  grep -E '^[a-z0-9_]+ += ' build/blocks/$(CORNER)/$$name.log | sed "s/^/$$name: /"; \
	done

clean:
	rm -rf build
