# ============================================================================
# Makefile  tables, sizing, layouts, tests and sign-off of mod2
# ============================================================================
BASE_PYTHON ?= python3.11
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
# run as a module, so that a patched copy of the tree runs its own code
TUMSIZE := $(PYTHON) -m tumsize.cli
SPEC    := specs/motion_adc.toml
BUILD   := build/mod2
LUT     := build/lut
CELLS   := ota1 ota2 comparator bias
SCHEMATIC_CELLS := $(CELLS) switches1 switches2 capacitors1 capacitors2 clockgen mod2
JOBS    ?= $(shell nproc)
KPEX_PYTHON  ?= python3.12
KPEX_VERSION := 0.11.1
KPEX    := build/kpex/bin/kpex

TABLES  := $(foreach d,sg13_hv_nmos sg13_hv_pmos,$(foreach c,mos_tt mos_ss mos_ff,$(LUT)/$(d).$(c).npz))
NETLIST := $(foreach c,$(SCHEMATIC_CELLS),$(BUILD)/spice/$(c).spice)
GDS     := $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)
EXTRACTED := $(foreach c,$(CELLS),$(BUILD)/extracted/$(c).spice)

.PHONY: all setup lut plan size prediction layout extract extraction-rc views signoff test \
        unit sndr-schematic convergence percycle cost clean
.DELETE_ON_ERROR:

all: plan signoff

# ----------------------------------------------------------------------------
# Install
# ----------------------------------------------------------------------------
setup: $(VENV)/installed $(KPEX)

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# klayout-pex needs Python 3.12, so it has an environment of its own
$(KPEX):
	$(KPEX_PYTHON) -m venv build/kpex
	build/kpex/bin/python -m pip install -q --upgrade pip
	build/kpex/bin/python -m pip install -q klayout-pex==$(KPEX_VERSION)

# ----------------------------------------------------------------------------
# Tables, sizing and netlists
# ----------------------------------------------------------------------------
lut: $(TABLES)

$(TABLES) &: $(VENV)/installed tumsize/lut.py tumsize/kit.py
	$(TUMSIZE) lut --device sg13_hv_nmos,sg13_hv_pmos --corners mos_tt,mos_ss,mos_ff \
	    --temps -20,27,85 --out $(LUT) --jobs $(JOBS)

plan: $(BUILD)/plan.json

$(BUILD)/plan.json: $(VENV)/installed $(SPEC) $(BUILD)/sizing.json tumsize/plan.py tumsize/loop.py \
        tumsize/spectrum.py
	$(TUMSIZE) plan $(SPEC) --out $(BUILD)

size: $(BUILD)/sizing.json

$(BUILD)/sizing.json $(NETLIST) &: $(TABLES) $(SPEC) $(wildcard tumsize/size/*.py) \
        tumsize/netlist.py $(wildcard tumsize/templates/*.j2)
	$(TUMSIZE) size ota $(SPEC) --out $(BUILD) --lut $(LUT)
	$(TUMSIZE) size comparator $(SPEC) --out $(BUILD) --lut $(LUT)
	$(TUMSIZE) size bias --fast-start $(SPEC) --out $(BUILD) --lut $(LUT)
	$(TUMSIZE) size switches $(SPEC) --out $(BUILD) --lut $(LUT)
	$(TUMSIZE) size capacitors $(SPEC) --out $(BUILD) --lut $(LUT)
	$(TUMSIZE) size clockgen $(SPEC) --out $(BUILD) --lut $(LUT)
	$(TUMSIZE) size mod2 $(SPEC) --out $(BUILD) --lut $(LUT)

# sizing predictions against an ngspice operating point at tt
prediction: size
	$(TUMSIZE) predict $(BUILD)

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------
layout: $(GDS)

$(GDS) &: $(BUILD)/sizing.json tumsize/layout/plan.py tumsize/layout/draw.py tumsize/layout/run.py
	$(TUMSIZE) layout $(BUILD)

# ----------------------------------------------------------------------------
# Extraction, fingers merged
# ----------------------------------------------------------------------------
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(NETLIST) $(KPEX) tumsize/extract.py
	$(TUMSIZE) extract $(BUILD) --kpex $(KPEX) --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Committed views, rewritten from the build
# ----------------------------------------------------------------------------
views: size
	mkdir -p views/mod2/spice
	cp $(BUILD)/sizing.json views/mod2/sizing.json
	cp $(NETLIST) views/mod2/spice/

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
signoff: extract
	signoff run signoff/mod2.toml

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q -m "not slow and not rc"

test: extract
	$(PYTHON) -m pytest -q -rx

# one resistive extraction of ota1 against the stack engine's R report
extraction-rc: extract
	$(PYTHON) -m pytest -q -s -m rc tests/test_extraction_rc.py

# one SNDR run of the mod2 schematic at tt, outside CI (hours on one core)
sndr-schematic: size
	$(TUMSIZE) sndr $(BUILD) --corner tt --out build/sndr-schematic

# The sndr bench's time-point setting against a 5 ns step limit, with one
# forced DAC sequence on both runs (plan, section 5.5); about 20 minutes of one
# core a corner, the forced runs two at a time.
PERCYCLE_CORNERS ?= tt ss_hot ff_hot
percycle: size
	$(foreach c,$(PERCYCLE_CORNERS),$(TUMSIZE) percycle $(BUILD) --corner $(c) \
	    --out build/percycle/$(c) &&) true

# The cost of a clock (plan, section 5.6): two 820-clock runs side by side on
# two cores (0 and 1 unless COST_CORES names others), at each pair of corners
# in turn.
COST_CLOCKS ?= 820
COST_CORES  ?= 0,1
COST_PAIRS  ?= "tt ss_hot" "ff_hot tt"
cost: size
	mkdir -p build/cost
	for pair in $(COST_PAIRS); do \
	    for corner in $$pair; do \
	        taskset -c $(COST_CORES) $(TUMSIZE) sndr $(BUILD) --corner $$corner --cycles $(COST_CLOCKS) \
	            --out build/cost/$$corner.$${pair% *}.run > build/cost/$$corner.$${pair% *}.txt 2>&1 & \
	    done; wait; \
	done
	cat build/cost/*.txt

# ----------------------------------------------------------------------------
# Convergence runs outside CI (plan, section 5.6)
# ----------------------------------------------------------------------------
# The whole sndr stimulus with the bench's own setting at every corner where
# signoff may run the sndr bench (ss_cold too, finding H1), and both capacitor
# faults at tt, each planted in a copy of the tree. One ngspice thread a run;
# `make -j6 convergence` runs them side by side. CLOCKS=500 gives the quick
# screen, which proves little.
# Each run's report names the node of a stop; the target fails on any stop.
CONVERGENCE_CORNERS ?= tt ss_hot ss_cold ff_hot
CONVERGENCE_FAULTS  := small_feedback_cap small_feedback_cap_swing
CLOCKS ?= 4160
CONV    := build/convergence
CONV_RUNS := $(foreach c,$(CONVERGENCE_CORNERS),$(CONV)/corner/$(c).txt) \
             $(foreach f,$(CONVERGENCE_FAULTS),$(CONV)/fault/$(f).txt)

convergence: $(CONV_RUNS)
	@cat $^
	@! grep -l -e STOPPED -e "cannot run" $^

$(CONV)/corner/%.txt: $(BUILD)/sizing.json benches/sndr.sp
	mkdir -p $(dir $@)
	-$(TUMSIZE) sndr $(BUILD) --corner $* --cycles $(CLOCKS) --out $(CONV)/corner/$*.run \
	    > $@.part 2>&1
	mv $@.part $@

$(CONV)/fault/%.txt: $(BUILD)/sizing.json benches/sndr.sp tests/faults/%.patch
	rm -rf $(CONV)/fault/$*.tree && mkdir -p $(CONV)/fault/$*.tree/build
	cp -r tumsize specs benches signoff pyproject.toml $(CONV)/fault/$*.tree/
	cp -r $(BUILD) $(CONV)/fault/$*.tree/build/
	cd $(CONV)/fault/$*.tree && patch -s -p1 < $(CURDIR)/tests/faults/$*.patch
	cd $(CONV)/fault/$*.tree && $(CURDIR)/$(PYTHON) -m tumsize.cli size capacitors $(SPEC) \
	    --out build/mod2 --lut $(CURDIR)/$(LUT) > size.txt
	cd $(CONV)/fault/$*.tree && $(CURDIR)/$(PYTHON) -m tumsize.cli size mod2 $(SPEC) \
	    --out build/mod2 --lut $(CURDIR)/$(LUT) >> size.txt
	-cd $(CONV)/fault/$*.tree && $(CURDIR)/$(PYTHON) -m tumsize.cli sndr build/mod2 --corner tt \
	    --cycles $(CLOCKS) --out run > $(CURDIR)/$@.part 2>&1
	mv $@.part $@

clean:
	rm -rf build
