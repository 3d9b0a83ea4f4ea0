SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := ldo_bias ldo_ea ldo_pass cac_core cvar_bank region_det
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists layout layout-png signoff table test clean

all: netlists layout

netlists: $(NETLISTS) build/nodeset.inc

# the drawn core: one Magic script a cell writes its GDS under build/layout
PYTHON_EXE ?= /opt/eda/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := cvar_bank cac_core
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/$*.gds
	cd $(@D) && LAYOUT_OUT=$(abspath $(@D)) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see $(@D)/$*.log"; exit 1; }
	@! grep -E "wrong # args|invalid command|can't read|Magic error" $(@D)/$*.log || { echo "errors in $(@D)/$*.log"; exit 1; }

# pictures of the drawn cells for doc/, made outside CI
layout-png: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON_EXE) tools/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png; done

# operating-point guesses for the whole-regulator benches, from start-up transients
build/nodeset.inc: $(NETLISTS) spice/ldo.spice spice/cac.spice tools/nodesets.py
	python3 tools/nodesets.py

# cvar_bank places cvar_switch three times; its netlist carries the subcircuit
build/netlist/cvar_bank.spice: xschem/cvar_switch.sch xschem/cvar_switch.sym

# xschem needs a settings folder under HOME; runs in parallel need the memory undo
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(abspath $(@D)) -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy
	@mkdir -p $(HOME)/.xschem

# every configuration in signoff/, each run whole; the last line of each is its verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the tests: measurement code, then the whole sign-off
test: setup netlists
	python3 -m pytest -q tests
	@$(MAKE) --no-print-directory signoff

# the main job: every whole-circuit bench once at tt
BENCHES := dc psr loop startup step iq line tge
table: setup netlists layout
	signoff sim signoff/ldo.toml $(BENCHES) --corner tt --samples 0 --out build/table

# design runs outside CI; each prints its figures, recorded in doc/design-runs.md
SIM := signoff sim signoff/ldo.toml
REVIEW := build/review
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
.PHONY: modes cvar-sweep review review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-r8 \
	review-r10 review-r11 review-r12 review-r13 review-r23 crossings

# every mode change under load: BYP and EN both ways, and a slow load ramp through the detector states
modes: netlists layout
	$(SIM) modes --corner tt,ss_cold,ss_hot,ff_hot --out $(REVIEW)/modes

# each block's shortest bench at the crossings of the supply, temperature and passive ranges
CROSSINGS := ss_cold_1v5,ss_cold_1v62,ff_hot_1v62,ss_bcs,ff_wcs
crossings: netlists
	signoff sim tb/crossings.toml startup ea_transfer tge cac_gain cvar_steps --corner $(CROSSINGS) --out $(REVIEW)/crossings

cvar-sweep: netlists layout
	$(SIM) cvar_sweep cvar_need --corner tt,ss_cold,ss_hot,ff_hot --out $(REVIEW)/cvar_sweep

review-r1: netlists layout
	$(SIM) step --corner tt --out $(REVIEW)/r1

# Cc swept from 1 to 6 pF by square MIM sides, on copies of the netlists
CC_SIDES := 1p:25.5u 2p:36.2u 3p:44.4u 3p5:47.9u 4p:51.3u 5p:57.4u 6p:62.9u
review-r2: netlists layout
	@for pair in $(CC_SIDES); do c=$${pair%%:*}; side=$${pair##*:}; dir=$(REVIEW)/r2/cc_$$c; \
	  mkdir -p $$dir/netlist; cp build/netlist/*.spice $$dir/netlist/; \
	  sed -i "s/^XCC VOUT \([A-Za-z0-9_]*\) cap_cmim w=[^ ]* l=[^ ]*/XCC VOUT \1 cap_cmim w=$$side l=$$side/" $$dir/netlist/ldo_ea.spice; \
	  grep -q "w=$$side l=$$side" $$dir/netlist/ldo_ea.spice || { echo "no Cc line in ldo_ea"; exit 1; }; \
	  echo "Cc $$c"; $(SIM) -D netlist=$$dir/netlist loop --corner tt --out $$dir/signoff; done

review-r3: netlists layout
	$(SIM) headroom --corner ss_cold,ff_hot --at vdd=1.4,1.5,1.6,1.7,1.8,1.9,2.0 --out $(REVIEW)/r3

review-r4 review-r5: netlists layout
	$(SIM) psr --corner tt,ss_cold,ss_hot,ff_hot --out $(REVIEW)/r4

# plain decks with their own mismatch draws, run from a folder of their own
review-r6 review-r7: netlists
	@mkdir -p $(REVIEW)/r6 $(REVIEW)/r7
	cp $(SPICEINIT) $(REVIEW)/r6/ && cd $(REVIEW)/r6 && ngspice -b ../../../tb/review/cac_offset.sp | grep '^sample'
	cp $(SPICEINIT) $(REVIEW)/r7/ && cd $(REVIEW)/r7 && ngspice -b ../../../tb/review/divider_offset.sp | grep '^sample'

# the error amplifier and divider alone, 30 mismatch samples from start-up transients
review-r23: netlists
	@mkdir -p $(REVIEW)/r23
	cp $(SPICEINIT) $(REVIEW)/r23/ && cd $(REVIEW)/r23 && ngspice -b ../../../tb/review/ea_offset.sp | grep '^sample'

review-r8: netlists layout
	$(SIM) dc --corner tt,ss_cold,ss_hot,ff_hot --samples 30 --out $(REVIEW)/r8

review-r10: netlists layout
	$(SIM) loop tge --corner tt --out $(REVIEW)/r10

review-r11: netlists layout
	$(SIM) cvar_sweep --corner tt --out $(REVIEW)/r11

review-r12: netlists layout
	$(SIM) psr --corner tt --out $(REVIEW)/r12

review-r13: netlists layout
	$(SIM) ea_transfer --corner ss_cold,ff_hot --out $(REVIEW)/r13

review: review-r1 review-r2 review-r3 review-r4 review-r6 review-r8 review-r10 review-r11 review-r13 review-r23

clean:
	rm -rf build
