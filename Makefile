PYTHON ?= python3
export PDK ?= ihp-sg13g2
export PYTHONPATH := $(CURDIR)/python

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic loop test signoff modulator check clean

all: netlists logic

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

clean:
	rm -rf build
