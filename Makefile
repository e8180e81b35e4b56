# ----------------------------------------------------------------------
# Makefile  Builds netlists, the controller library and the tests
# ----------------------------------------------------------------------
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BUILD    := build

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))
COSIM    := $(BUILD)/rtl/fosra_ctrl_cosim.so
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist cosim test pytest signoff ramp clean

all: netlist cosim

# -- Leaf netlists -----------------------------------------------------
netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder, and
# runs started together need undo in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# -- Libraries for d_cosim -------------------------------------------------
# vlnggen names the library after the .v wrapper, which includes its source,
# and orders the ports by width class, so the order is checked against the
# wrapper's declarations.
OFFSET   := $(BUILD)/bench/offset_logic_cosim.so

$(COSIM): rtl/fosra_ctrl_cosim.v rtl/fosra_ctrl.sv rtl/cosim_ports.py
$(OFFSET): bench/offset_logic_cosim.v bench/trip_search.sv rtl/fosra_ctrl.sv rtl/cosim_ports.py

$(COSIM) $(OFFSET):
	@mkdir -p $(@D)
	rm -rf $(basename $@)_obj_dir $@
	cd $(@D) && ngspice vlnggen -- -Wno-fatal -I$(CURDIR)/rtl -I$(CURDIR)/bench $(CURDIR)/$<
	$(PYTHON) rtl/cosim_ports.py $< $(basename $@)_obj_dir
	@test -f $@ || { echo "vlnggen made no $@"; exit 1; }

cosim: $(COSIM) $(OFFSET)

# -- Tests and sign-off -------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: all pytest signoff

# -- Main job: the whole converter on a ramp at tt ----------------------
ramp: all
	signoff sim signoff/fosra.toml adc_ramp --corner tt --at ramp=1,2
	$(PYTHON) -m measure.transfer build/signoff/fosra.sim.adc_ramp/spec/adc_ramp build/transfer_tt.png

clean:
	rm -rf $(BUILD)
