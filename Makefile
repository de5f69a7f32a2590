PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc

# pytest and numpy live in a virtual environment under build/, because a distribution's python3 refuses
# pip into the system; every target that runs python or a post-processing script puts it first on PATH
VENV := build/venv
PYTHON := $(VENV)/bin/python3
WITH_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

CELLS := cbsc_det cbsc_det_chop cbsc_ramp cbsc_preset cbsc_cmr cbsc_seq int1_sc int2_sc sa_quant clkgen bias_gen
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNERS := tt ss_cold ff_hot

.PHONY: all venv netlists kit kitcells sim check test signoff blocks crossings layout plot steps clean

all: netlists kit kitcells

venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check pytest numpy
	touch $@

# kit logic cells extracted from their layouts, with junction areas and wiring; their sizes come from the kit
KIT_CELLS := a21oi_1 a31oi_1 and2_1 buf_2 buf_4 dfrbp_1 inv_1 inv_2 inv_4 nand2_1 nand2_2 nand3_1 nand4_1 \
  nor2_1 nor2_2 nor3_1 nor3_2 xnor2_2

kitcells: build/kitcells.spice

build/kitcells.spice: signoff/rhizodelta.toml $(NETLISTS) spice/cbsc_int1.spice spice/cbsc_int2.spice spice/rhizodelta.spice
	@used=$$(cat $(NETLISTS) spice/*.spice | grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' | sort -u); \
	for cell in $$used; do \
	  case " $(KIT_CELLS:%=sky130_fd_sc_hd__%) " in *" $$cell "*) ;; *) echo "$$cell is used but not in KIT_CELLS"; exit 1;; esac; \
	done
	signoff extract signoff/rhizodelta.toml $(KIT_CELLS:%=sky130_fd_sc_hd__%)
	cat $(KIT_CELLS:%=build/extracted/sky130_fd_sc_hd__%.spice) > $@

netlists: $(NETLISTS)

# xschem comments out the top cell's subckt lines, so they are restored here
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@test -s $@

# corners as name:process:vdd:temp:res:cap; the first three are the sign-off corners, the rest the crossings
CORNER_TABLE := tt:tt:1.8:27:nom:nom ss_cold:ss:1.62:-40:high:high ff_hot:ff:1.98:125:low:low \
  ss_hot:ss:1.62:125:high:high ff_low_hot:ff:1.62:125:low:low ff_cold:ff:1.98:-40:low:low \
  sf_cold:sf:1.62:-40:nom:nom fs_cold:fs:1.62:-40:nom:nom \
  ss_cold_rc_low:ss:1.62:-40:low:low ff_hot_rc_high:ff:1.98:125:high:high
CROSSINGS := $(filter-out $(CORNERS),$(foreach row,$(CORNER_TABLE),$(word 1,$(subst :, ,$(row)))))
corner_field = $(word $(2),$(subst :, ,$(filter $(1):%,$(CORNER_TABLE))))
rescap_name = $(if $(filter nom,$(1)),typical,$(1))

kit: $(CORNERS:%=build/kit/%.spice)

# the same model files, in the same order, as the sign-off headers
build/kit/%.spice:
	@mkdir -p $(@D)
	@test -n "$(call corner_field,$*,2)" || { echo "unknown corner $*"; exit 1; }
	@{ printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n'; \
	  for f in parameters_fet_$(call corner_field,$*,2) parameters_res_$(call corner_field,$*,5) parameters_cap_$(call corner_field,$*,6) \
	           models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do \
	    printf '.include %s\n' $(KIT)/libs.tech/combined/continuous/$$f.spice; done; \
	  printf '.include %s\n' $(KIT)/libs.tech/combined/corners/$(call corner_field,$*,2).spice \
	    $(KIT)/libs.tech/combined/corners/$(call corner_field,$*,2)/specialized_cells.spice \
	    $(KIT)/libs.tech/combined/rescap/res_$(call rescap_name,$(call corner_field,$*,5))__cap_$(call rescap_name,$(call corner_field,$*,6)).spice \
	    $(KIT)/libs.tech/combined/rescap/res_$(call rescap_name,$(call corner_field,$*,5))__cap_$(call rescap_name,$(call corner_field,$*,6))__lin.spice \
	    $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice; \
	  printf '.temp %s\n.param vdd=%s\n.param vcm=0.9\n.param vref=0.8\n' $(call corner_field,$*,4) $(call corner_field,$*,3); } > $@

# whole modulator at typical, the dc run and the sine run side by side, with a line a minute while they run
SIM_BENCHES := dc agree
sim: venv netlists kitcells layout
	@mkdir -p build/sim
	@echo "running $(SIM_BENCHES) at tt side by side, logs in build/sim/"
	@for bench in $(SIM_BENCHES); do \
	  $(WITH_VENV) signoff sim signoff/rhizodelta.toml $$bench --corner tt --samples 0 > build/sim/$$bench.log 2>&1 & \
	  echo $$! > build/sim/$$bench.pid; \
	done; \
	minutes=0; \
	while running=$$(for bench in $(SIM_BENCHES); do kill -0 $$(cat build/sim/$$bench.pid) 2>/dev/null && printf '%s ' $$bench; done); \
	  [ -n "$$running" ]; do sleep 60; minutes=$$((minutes + 1)); echo "$$minutes min: still running $$running"; done; \
	status=0; \
	for bench in $(SIM_BENCHES); do \
	  wait $$(cat build/sim/$$bench.pid) || status=1; \
	  cat build/sim/$$bench.log; \
	done; \
	exit $$status

test: venv
	$(PYTHON) -m pytest -q tests

# both configurations side by side; the drawn first integrator's short run is logged and printed after the
# modulator's, and either verdict of FAIL or ERROR fails the target
signoff: venv netlists kitcells layout
	@mkdir -p build/logs
	@$(WITH_VENV) signoff run signoff/cbsc_int1.toml > build/logs/cbsc_int1.log 2>&1 & first=$$!; \
	$(WITH_VENV) signoff run signoff/rhizodelta.toml; status=$$?; \
	wait $$first || status=1; \
	cat build/logs/cbsc_int1.log; \
	exit $$status

check: netlists test signoff

# block testbenches at one corner, outside ci (make blocks CORNER=ss_cold); the pdk's spinit sets the
# hspice-compatible mode that its models need
CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)
blocks: blocks-$(CORNER)
	@cat build/blocks/$(CORNER)/results.txt

blocks-%: netlists build/kit/%.spice
	@mkdir -p build/blocks/$*
	@rm -f build/blocks/$*/results.txt
	@cp $(KIT)/libs.tech/ngspice/spinit build/blocks/$*/.spiceinit
	@for bench in $(BLOCK_BENCHES); do \
	  name=$$(basename $$bench .sp); \
	  sed -e 's#build/#$(CURDIR)/build/#g' -e 's#kit/tt.spice#kit/$*.spice#' $$bench > build/blocks/$*/$$name.sp; \
	  (cd build/blocks/$* && ngspice -b $$name.sp > $$name.log 2>&1) || echo "$$name: failed" >> build/blocks/$*/results.txt; \
	  grep -E '^[a-z0-9_]+ += ' build/blocks/$*/$$name.log | sed "s/^/$$name: /" >> build/blocks/$*/results.txt; \
	done

# every block testbench once at each crossing of the corners, outside ci (make -j4 crossings)
crossings: venv $(CROSSINGS:%=blocks-%)
	$(PYTHON) -m tools.crossings $(CROSSINGS:%=build/blocks/%/results.txt) > build/blocks/crossings.md
	@cat build/blocks/crossings.md

# layout of the first integrator, drawn by one Magic script; LAYOUT_TOP=int1_sc draws a leaf alone
LAYOUT_TOP ?= cbsc_int1
MAGICRC := $(KIT)/libs.tech/magic/sky130A.magicrc

layout: build/layout/$(LAYOUT_TOP).gds

build/layout/%.gds: layout/cbsc_int1.tcl
	@mkdir -p $(@D)
	LAYOUT_OUT=$(@D) LAYOUT_TOP=$* magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1 \
	  || { grep -E 'short|drc|failed|Error' $(@D)/$*.log | head -40; exit 1; }

# picture of the drawn layout for the documentation
PYTHON_EXE ?= python3
plot: doc/cbsc_int1_layout.png

doc/cbsc_int1_layout.png: build/layout/cbsc_int1.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# step-control comparison on forced bits at one corner, outside ci (make steps CORNER=ss_cold); the bits are
# recorded once from a short whole-modulator run, then every control runs the same forced-bits deck
STEP_CONTROLS ?= reference bitstream tol4_1n millivolt tol4_2n tol3e4_1n
steps: venv netlists kitcells layout build/kit/$(CORNER).spice build/extracted/cbsc_int1.spice
	@test -s build/steps/$(CORNER)/record/bits.csv || $(PYTHON) -m tools.steps record $(CORNER)
	$(PYTHON) -m tools.steps forced $(CORNER) $(STEP_CONTROLS)
	@for control in $(filter-out reference,$(STEP_CONTROLS)); do \
	  echo "$(CORNER) $$control, $$(cat build/steps/$(CORNER)/$$control/cpu.txt) CPU-s"; \
	  $(PYTHON) -m tools.step_error build/steps/$(CORNER)/reference/samples.csv build/steps/$(CORNER)/$$control/samples.csv || exit 1; \
	done

build/extracted/cbsc_int1.spice: build/layout/cbsc_int1.gds
	signoff extract signoff/rhizodelta.toml cbsc_int1

clean:
	rm -rf build
