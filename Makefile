PYTHON ?= python3
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHONPATH := $(CURDIR)/python
comma := ,
empty :=
space := $(empty) $(empty)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic model model-parameters sweep spectrum test-mode logic-bench logic-reset logic-flow layout extracted layout-png loop test signoff modulator check crossings clean

all: netlists logic model layout extracted

loop:
	$(PYTHON) -m nitdsm.loopfilter

test: all
	$(PYTHON) -m pytest -q tests

modulator: all
	signoff sim signoff/nitdsm.toml modulator_dc --corner typical

# every configuration but the locked limits it includes
signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; exit $$status

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# each block's shortest bench at the corners where the specification's ranges cross, outside CI
CROSSING_BENCHES := int1_loop int1_noise int2_loop summer_loop comparator_offset quantizer_levels bias_startup modulator_dc
CROSSING_CORNERS := slow,fast_low_supply,slow_mos_fast_passives,fast_mos_slow_passives
JOBS ?= 1

crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 5 -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
	  echo "$$bench (exit $$?):"; grep -E '^(row |Error|.*failed)' build/crossings/$$bench.log; done

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; exit 1; }

logic: build/logic/nitdsm_cosim.so

# vlnggen names its library after the first argument ending in .v, and SystemVerilog sources have none
build/logic/nitdsm_cosim.so: rtl/nitdsm_logic.sv rtl/nitdsm_cosim.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module nitdsm_cosim $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	@test -f $(@D)/.so || { echo "vlnggen built no library, see $(@D)/vlnggen.log"; exit 1; }
	mv $(@D)/.so $@

# self-checking bench with a short test-mode window beside the product's
logic-bench: build/logic_bench/logic_bench
	@$< +verilator+quiet

build/logic_bench/logic_bench: benches/logic_bench.sv rtl/nitdsm_logic.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	@verilator --binary --timing --threads 1 -j 1 -Wall \
	  --top-module logic_bench --Mdir $(@D) -o logic_bench $^ > $(@D)/verilator.log 2>&1 \
	  || { cat $(@D)/verilator.log; exit 1; }

# reset test in Icarus, where every register starts unknown
logic-reset: build/logic_reset/logic_reset.vvp
	@vvp -n $<

build/logic_reset/logic_reset.vvp: benches/logic_reset.sv rtl/nitdsm_logic.sv
	@mkdir -p $(@D)
	@iverilog -g2012 -Wall -Wno-timescale -s logic_reset -o $@ $^

logic-flow:
	flow/logic_flow.sh

MODEL_SOURCES := model/nitdsm_values.sv model/nitdsm_opamp.sv model/nitdsm_loop.sv
VERILATOR_FLAGS := --binary --timing --no-sched-zero-delay --timescale 1ns/1ps --threads 1 -j 1

model: build/model/nitdsm_model build/model/nitdsm_pulse build/model/nitdsm_opamp_response build/model/nitdsm_integrator

build/model/nitdsm_model: $(MODEL_SOURCES) rtl/nitdsm_logic.sv model/nitdsm_model.sv
build/model/nitdsm_pulse: $(MODEL_SOURCES) model/nitdsm_pulse.sv
build/model/nitdsm_opamp_response: model/nitdsm_values.sv model/nitdsm_opamp.sv model/nitdsm_opamp_response.sv
build/model/nitdsm_integrator: model/nitdsm_values.sv model/nitdsm_opamp.sv model/nitdsm_integrator.sv

build/model/%:
	@mkdir -p $(@D)
	verilator $(VERILATOR_FLAGS) --top-module $* -Mdir $(@D)/obj_$* -o $(CURDIR)/$@ $^ > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }

# the model's parameters from the block runs of the model bench at each corner
MODEL_CORNERS := typical slow fast
MODEL_RUNS := build/model/runs
MODEL_PARAMETERS := build/model/parameters
BLOCK_RUN_MODULES := blocks model model_run loopfilter smallsignal kit spectrum
BLOCK_RUN_SOURCES := $(NETLISTS) build/logic/nitdsm_cosim.so build/layout/integrator1.gds build/extracted/integrator1_merged.spice $(wildcard spice/*.spice) \
  $(wildcard benches/*.sp) $(BLOCK_RUN_MODULES:%=python/nitdsm/%.py) signoff/nitdsm.toml signoff/nitdsm.limits.toml

model-parameters: $(MODEL_PARAMETERS)/stamp
	@! ls $(MODEL_PARAMETERS)/*.failed > /dev/null 2>&1 || { cat $(MODEL_PARAMETERS)/*.failed; exit 1; }

# One signoff run gives every corner, one after another. A corner whose block runs fail
# leaves CORNER.failed with signoff's reason in place of CORNER.txt, so that the results
# of the other corners can still be made, and they name the corner that has none.
$(MODEL_PARAMETERS)/stamp: $(BLOCK_RUN_SOURCES) build/model/nitdsm_model build/model/nitdsm_pulse
	@rm -rf $(MODEL_RUNS) $(@D) && mkdir -p $(@D)
	@echo "signoff sim signoff/nitdsm.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 1 --out $(MODEL_RUNS)"
	@signoff sim signoff/nitdsm.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 1 --out $(MODEL_RUNS) \
	  > $(@D)/signoff.log 2>&1; status=$$?; \
	  if [ $$status -gt 128 ]; then echo "signoff was stopped by signal $$((status - 128))"; exit 1; fi; \
	  for corner in $(MODEL_CORNERS); do \
	    if test -f $(MODEL_RUNS)/spec/model/$$corner/parameters.txt; then \
	      cp $(MODEL_RUNS)/spec/model/$$corner/parameters.txt $(@D)/$$corner.txt; \
	    else \
	      grep "^model $$corner:" $(@D)/signoff.log > $(@D)/$$corner.failed \
	        || echo "model $$corner: no parameters.txt, and signoff printed no line for the corner" > $(@D)/$$corner.failed; \
	      cat $(@D)/$$corner.failed; \
	    fi; done
	@touch $@

# results of the model committed under doc/, outside CI
sweep: $(MODEL_PARAMETERS)/stamp model
	$(PYTHON) -m nitdsm.sweep

spectrum: $(MODEL_PARAMETERS)/stamp model
	$(PYTHON) -m nitdsm.long_spectrum

test-mode: $(MODEL_PARAMETERS)/stamp model
	$(PYTHON) -m nitdsm.testmode

layout: build/layout/integrator1.gds

extracted: build/extracted/integrator1_merged.spice

# Magic leaves EXTBlock and rhigh's nSD out of its GDS, so resistor_marks.py adds them
build/layout/integrator1.gds: layout/integrator1.tcl layout/resistor_marks.py spice/loop_values.spice
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/integrator1.tcl > $(@D)/magic.log 2>&1 || { tail $(@D)/magic.log; exit 1; }
	$(PYTHON_EXE) layout/resistor_marks.py $(@D)/integrator1_magic.gds $@

# Magic writes each finger and each dummy of the drawn opamp as a device of its own, 146 where
# the schematic has 35, and a modulator run evaluates every one of them at every iteration.
build/extracted/integrator1_merged.spice: build/layout/integrator1.gds $(NETLISTS) spice/integrator1.spice \
  spice/loop_values.spice python/nitdsm/extracted.py
	@mkdir -p $(@D)
	signoff extract signoff/integrator1.toml integrator1 > $(@D)/extract.log 2>&1 || { cat $(@D)/extract.log; exit 1; }
	$(PYTHON) -m nitdsm.extracted $(@D)/integrator1.spice $@

layout-png: build/layout/integrator1.gds
	klayout -zz -r layout/picture.py

clean:
	rm -rf build
