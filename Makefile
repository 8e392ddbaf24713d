# ODEPH: netlists from the schematics, benches and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

CELLS := odeph_ref odeph_peak odeph_zcd odeph_switch odeph_diode odeph_ctrl
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/odeph.toml
LONG := make/long.toml
PYTHON ?= python3

CORNER ?= tt
RANGE ?= hi
AMP ?= 0.7
HI = $(if $(filter hi,$(RANGE)),1,0)
# The corner's own supply, passed so that rows which differ only in a default share one run
VDD = $(if $(filter ss,$(CORNER)),2.5,$(if $(filter ff,$(CORNER)),3.3,3.0))
CROSSINGS := make/crossings.toml

.PHONY: schematics netlist sim mc test pytest signoff noderange pause timeout rangechange lowrange tolerance crossings layout pex model kit

netlist: $(NETLISTS)

kit:
	@test -n "$(PDK_ROOT)" -a -f "$(XSCHEMRC)" || { echo "make: PDK_ROOT must hold ihp-sg13g2 (no $(XSCHEMRC))" >&2; exit 2; }

build/netlist/%.spice: xschem/%.sch | kit
	@mkdir -p $(@D) "$(HOME)/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1 || true
	@grep -q '^.subckt $* ' $@ 2>/dev/null || { echo "make: xschem wrote no subcircuit $* (see build/netlist/$*.log)" >&2; rm -f $@; exit 1; }

# Schematics are placed from their device lists, the sequencer's list from its gate script
schematics:
	$(PYTHON) xschem/entry/ctrl.py xschem/entry/odeph_ctrl.dev
	for cell in $(CELLS); do $(PYTHON) xschem/entry/place.py xschem/entry/$$cell.dev xschem; done

# Parameters of the user targets, checked before anything runs
ifneq ($(filter sim mc noderange pause timeout rangechange tolerance,$(MAKECMDGOALS)),)
  ifeq ($(filter $(CORNER),tt ss ff),)
    $(error CORNER must be tt, ss or ff, not '$(CORNER)')
  endif
  ifeq ($(filter $(RANGE),hi lo),)
    $(error RANGE must be hi or lo, not '$(RANGE)')
  endif
  ifneq ($(shell $(PYTHON) -c 'import sys; a = float(sys.argv[1]); print(int(0.35 <= a <= 1.2))' '$(AMP)' 2>/dev/null),1)
    $(error AMP must be a piezo peak from 0.35 to 1.2 V, not '$(AMP)')
  endif
endif

sim: netlist
	signoff sim $(LONG) harvest --corner $(CORNER) --schematic --at amp=$(AMP) --at hi=$(HI) --at vdd=$(VDD)

mc: netlist
	signoff sim $(LONG) peak --corner ss --schematic --samples 30 --at amp=$(AMP) --at hi=$(HI)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# Recorded runs for the design-review findings that no row covers
noderange: netlist
	signoff sim $(LONG) noderange --corner $(CORNER) --schematic --at amp=$(AMP) --at hi=$(HI) --at vdd=$(VDD) \
	  | tee build/noderange-$(CORNER)-$(AMP).txt

pause: netlist
	for resume in 1 -1; do signoff sim $(LONG) pause --corner $(CORNER) --schematic --at amp=$(AMP) --at hi=$(HI) --at vdd=$(VDD) \
	  --at resume=$$resume; done | tee build/pause-$(CORNER)-$(AMP).txt

timeout: netlist
	signoff sim $(CONFIG) timeout --corner $(CORNER) --schematic | tee build/timeout-$(CORNER).txt

rangechange: netlist
	signoff sim $(LONG) rangechange --corner $(CORNER) --schematic --at amp=$(AMP) --at hi=$(HI) --at vdd=$(VDD) \
	  | tee build/rangechange-$(CORNER)-$(AMP)-$(RANGE).txt

# The low range at its largest swing, fast and hot, where the attenuator's leak is largest
lowrange: netlist
	signoff sim $(LONG) harvest --corner ff --schematic --at amp=1.2 --at hi=0 --at vdd=3.3 --at trtol=1 | tee build/lowrange.txt

# The transfer bench as signed off and with reltol, abstol, vntol and chgtol ten times tighter
TOLERANCE := make/tolerance.toml
tolerance: netlist
	@mkdir -p build/tolerance
	$(PYTHON) make/tighten.py benches/transfer.sp build/tolerance/transfer.sp
	for amp in 0.35 0.7; do \
	  signoff sim $(LONG) transfer --corner $(CORNER) --schematic --at amp=$$amp --at hi=1 --at vdd=$(VDD); \
	  signoff sim $(TOLERANCE) tight --corner $(CORNER) --schematic --at amp=$$amp --at hi=1 --at vdd=$(VDD); \
	done 2>&1 | tee build/tolerance-$(CORNER).txt

# Each block's shortest bench once at the crossings of the specification's ranges
CROSSING_BENCHES := refstart delay peakdet diode energize sequence
crossings: netlist
	for corner in ss ff_low ff_wcs ss_bcs; do for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner --schematic || true; done; done 2>&1 | tee build/crossings.txt

layout pex:
	@echo "make: $@ is not built yet (the drawn core comes with corners and mismatch)" >&2; exit 2

model:
	@echo "make: the model is not built yet" >&2; exit 2
