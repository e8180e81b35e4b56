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

.PHONY: all netlist cosim test pytest signoff ramp mismatch supply votes vcm edges crossed late clean FORCE

.DELETE_ON_ERROR:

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

HELD     := $(BUILD)/bench/fosra_ctrl_held_cosim.so
VOTED    := $(BUILD)/bench/offset_logic_votes_cosim.so

ONE_VOTE := $(BUILD)/bench/fosra_ctrl_one_vote_cosim.so

$(COSIM): rtl/fosra_ctrl_cosim.v rtl/fosra_ctrl.sv rtl/cosim_prime.sv rtl/cosim_ports.py
$(OFFSET): bench/offset_logic_cosim.v bench/trip_search.sv rtl/fosra_ctrl.sv rtl/cosim_ports.py
$(HELD): bench/fosra_ctrl_held_cosim.v rtl/fosra_ctrl.sv rtl/cosim_prime.sv rtl/cosim_ports.py
$(ONE_VOTE): bench/fosra_ctrl_one_vote_cosim.v rtl/fosra_ctrl.sv rtl/cosim_prime.sv rtl/cosim_ports.py
$(VOTED): $(BUILD)/bench/offset_logic_votes_cosim.v bench/trip_search.sv rtl/fosra_ctrl.sv rtl/cosim_ports.py

$(COSIM) $(OFFSET) $(HELD) $(ONE_VOTE) $(VOTED):
	@mkdir -p $(@D)
	rm -rf $(basename $@)_obj_dir $@
	cd $(@D) && ngspice vlnggen -- -Wno-fatal -I$(CURDIR)/rtl -I$(CURDIR)/bench $(abspath $<)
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

# -- Runs outside CI ------------------------------------------------------
# Each keeps the signoff output and a summary in build/NAME.txt, with the
# CPU time of the whole target (user and sys of all its processes).
EXTRA    := bench/extra.toml
JOBS     ?= 2
TIMED     = TIMEFORMAT="cpu %U s user, %S s sys, %R s wall"; time
comma    := ,
empty    :=
space    := $(empty) $(empty)

# The held deck is adc_ramp with the controller library swapped for the
# bench-only one that keeps every trim code at 16.
HELD_DECK := $(BUILD)/bench/adc_ramp_held.sp

$(HELD_DECK): bench/adc_ramp.sp
	@mkdir -p $(@D)
	sed -e '1s|.*|* adc_ramp_held: FOSRA ramp with every trim code held at 16|' \
	  -e 's|build/rtl/fosra_ctrl_cosim.so|build/bench/fosra_ctrl_held_cosim.so|' $< > $@
	@grep -q fosra_ctrl_held_cosim $@ || { echo "no controller model line in $<"; rm -f $@; exit 1; }

# Fixed-seed mismatch samples at tt, both ramps after calibration, and the
# count of samples that keep every code. Add adc_ramp_held to the benches
# for the same samples with every trim code held at 16. Ten samples took
# 108 CPU-minutes at tt on the host of the .ci/run at b44c1f1 (schematic),
# where a whole-converter run took less than half as long as at f1c5a13.
MISMATCH_BENCHES ?= adc_ramp_mismatch
MISMATCH_SAMPLES ?= 10

mismatch: all $(HELD) $(HELD_DECK)
	@set -o pipefail; status=0; \
	{ $(TIMED) signoff sim $(EXTRA) $(MISMATCH_BENCHES) --corner tt --samples $(MISMATCH_SAMPLES) \
	    -j $(JOBS) --out $(BUILD)/mismatch; } 2>&1 | tee $(BUILD)/mismatch.txt || status=1; \
	for log in $(BUILD)/mismatch/spec/*/*/post.log; do \
	  run=$${log%/post.log}; echo "$${run#$(BUILD)/mismatch/spec/}:"; \
	  grep -E '^(cal_cycles|missing)' $$log | sed 's/^/  /'; \
	  echo "  trim codes: $$(grep -E '^trim_code' $$log | sed 's/trim_code_//; s/ = /=/' | tr '\n' ' ')"; \
	done | tee -a $(BUILD)/mismatch.txt; \
	$(PYTHON) -m measure.samples $(BUILD)/mismatch/spec/adc_ramp_mismatch | tee -a $(BUILD)/mismatch.txt \
	  || status=1; exit $$status

# Both ramps at tt at the ends of the supply range.
SUPPLY_VALUES ?= 1.7,1.9

supply: all
	@set -o pipefail; status=0; \
	{ $(TIMED) signoff sim $(EXTRA) adc_ramp_supply --corner tt --at ramp=1,2 --at vdd=$(SUPPLY_VALUES) \
	    -j $(JOBS) --out $(BUILD)/supply; } 2>&1 | tee $(BUILD)/supply.txt || status=1; \
	for log in $(BUILD)/supply/spec/*/*/post.log; do \
	  run=$${log%/post.log}; echo "$${run#$(BUILD)/supply/spec/}: $$(grep -E '^missing' $$log | tr '\n' ' ')"; \
	done | tee -a $(BUILD)/supply.txt; exit $$status

# The offset bench with the product's vote count. The wrapper and the deck
# are copies of the sign-off ones with VOTES = 9 and the trimmed window
# moved 400 ns later, past the 46 cycles of calibration. Two samples at tt
# (the least that signoff draws), to compare with samples 1 and 2 of the
# one-vote bench.
VOTES_WRAPPER := $(BUILD)/bench/offset_logic_votes_cosim.v
VOTES_DECK    := $(BUILD)/bench/comparator_offset_votes.sp

$(VOTES_WRAPPER): bench/offset_logic_cosim.v
	@mkdir -p $(@D)
	sed -e 's|parameter int VOTES = 1|parameter int VOTES = 9|' $< > $@
	@grep -q 'VOTES = 9' $@ || { echo "no VOTES parameter in $<"; rm -f $@; exit 1; }

$(VOTES_DECK): bench/comparator_offset.sp
	@mkdir -p $(@D)
	sed -e '1s|.*|comparator_offset_votes|' \
	  -e 's|build/bench/offset_logic_cosim.so|build/bench/offset_logic_votes_cosim.so|' \
	  -e 's|108n 0 108.05n {vdd} 169.5n {vdd} 169.55n 0)|508n 0 508.05n {vdd} 569.5n {vdd} 569.55n 0)|' \
	  -e 's|106n 64m 106.05n 12m)|506n 64m 506.05n 12m)|' \
	  -e 's|^tran 100p 170n$$|tran 100p 570n|' $< > $@
	@test $$(grep -c -e offset_logic_votes_cosim -e 569.55n -e 506.05n -e '^tran 100p 570n' $@) -eq 4 || \
	  { echo "timeline or library line not found in $<"; rm -f $@; exit 1; }

votes: all $(VOTED) $(VOTES_DECK)
	@set -o pipefail; status=0; \
	{ $(TIMED) signoff sim $(EXTRA) comparator_offset_votes --corner tt --samples 2 -j $(JOBS) \
	    --out $(BUILD)/votes; } 2>&1 | tee $(BUILD)/votes.txt || status=1; \
	for log in $(BUILD)/votes/spec/*/*/post.log; do \
	  run=$${log%/post.log}; echo "$${run#$(BUILD)/votes/spec/}:"; \
	  echo "  trim codes: $$(grep -E '^trim_code' $$log | sed 's/trim_code_//; s/ = /=/' | tr '\n' ' ')"; \
	  grep -E '^offset_(un)?trimmed_mv' $$log | sed 's/^/  /'; \
	done | tee -a $(BUILD)/votes.txt; exit $$status

# Code edges at the coarse transitions: adc_ramp with its ramp narrowed to
# 64 samples over EDGES_SPAN LSB centred on coarse threshold EDGE (4 LSB, a
# sixteenth of an LSB a step, unless told; 8 LSB reaches the fine edges at
# ss_cold and ff_hot), one whole-converter run a threshold. The deck takes
# bench/decision_grid.sp, so that the decisions are resolved in time. It is
# written again on every call, so that it always holds the span asked for.
EDGES_DECK    := $(BUILD)/bench/adc_edges.sp
EDGES_CORNERS ?= tt
EDGES         ?= 1,2,3,4,5,6,7
EDGES_SPAN    ?= 4

$(EDGES_DECK): bench/adc_ramp.sp FORCE
	@mkdir -p $(@D)
	sed -e '1s|.*|* adc_edges: FOSRA calibration then a fine ramp across one coarse threshold|' \
	  -e "s|^\.param v_first .*|.param v_first   = 'lsb*(8*(edge - 4) - $(EDGES_SPAN)/2)'|" \
	  -e "s|^\.param v_last .*|.param v_last    = 'v_first + 63*lsb*$(EDGES_SPAN)/64'|" \
	  -e "s|^\.param slope_us .*|.param slope_us  = 'lsb*$(EDGES_SPAN)/64/period*1e-6'|" \
	  -e 's|^\(\.include \$$ROOT/netlist/fosra_adc.spice\)$$|\1\n.include $$ROOT/bench/decision_grid.sp|' $< > $@
	@test $$(grep -c -e "8\*(edge - 4)" -e "63\*lsb\*" -e "/64/period" -e "decision_grid" $@) -eq 4 || \
	  { echo "ramp parameters not found in $<"; rm -f $@; exit 1; }

FORCE:

edges: all $(EDGES_DECK)
	@set -o pipefail; status=0; \
	{ $(TIMED) signoff sim $(EXTRA) adc_edges --corner $(EDGES_CORNERS) --at edge=$(EDGES) \
	    -j $(JOBS) --out $(BUILD)/edges; } 2>&1 | tee $(BUILD)/edges.txt || status=1; \
	for log in $(BUILD)/edges/spec/*/*/post.log; do \
	  run=$${log%/post.log}; echo "$${run#$(BUILD)/edges/spec/}: $$(grep -E '^(width|offset)' $$log | tr '\n' ' ')"; \
	done | tee -a $(BUILD)/edges.txt; exit $$status

# Both ramps at tt at each input common mode of VCM_VALUES (10 mV either
# side of 1.0 V unless given), two whole-converter runs a value.
VCM_BENCH  ?= adc_ramp_vcm
VCM_RAMPS  ?= --at ramp=1,2
VCM_VALUES ?= 0.99,1.01

vcm: all
	@set -o pipefail; status=0; \
	{ $(TIMED) signoff sim $(EXTRA) $(VCM_BENCH) --corner tt $(VCM_RAMPS) --at vcm=$(VCM_VALUES) \
	    -j $(JOBS) --out $(BUILD)/vcm; } 2>&1 | tee $(BUILD)/vcm.txt || status=1; \
	for log in $(BUILD)/vcm/spec/*/*/post.log; do \
	  run=$${log%/post.log}; echo "$${run#$(BUILD)/vcm/spec/}: $$(grep -E '^missing' $$log | tr '\n' ' ')"; \
	done | tee -a $(BUILD)/vcm.txt; exit $$status

# The shortest bench of each block at the crossed corners of bench/extra.toml.
# About 15 CPU-minutes, from the benches' times at tt (ladder_taps and
# front_end took 102 s at the four corners).
CROSSED_BENCHES ?= sampler_ron ladder_taps cdac_step clockgen_timing coarse_logic comparator_delay front_end
CROSSED_CORNERS ?= ss_cold_high_vdd ff_hot_low_vdd ss_cold_rc_low ff_hot_rc_high

crossed: all
	@set -o pipefail; status=0; \
	{ $(TIMED) signoff sim $(EXTRA) $(CROSSED_BENCHES) --corner $(subst $(space),$(comma),$(CROSSED_CORNERS)) \
	    -j $(JOBS) --out $(BUILD)/crossed; } 2>&1 | tee $(BUILD)/crossed.txt || status=1; \
	cat $(BUILD)/crossed/spec/table.md | tee -a $(BUILD)/crossed.txt; exit $$status

# The whole converter at ss_cold with the input searched to within a few
# microvolts of the k = 4 coarse threshold (design review R7), about 30
# cycles and 4 to 5 CPU-minutes.
late: all $(ONE_VOTE)
	@set -o pipefail; status=0; \
	{ $(TIMED) signoff sim $(EXTRA) late_comparator --corner ss_cold --out $(BUILD)/late; } 2>&1 \
	  | tee $(BUILD)/late.txt || status=1; \
	grep -E '^(hold|threshold|near|late|latest|code_error)' $(BUILD)/late/spec/late_comparator/ss_cold/run.log \
	  | tee -a $(BUILD)/late.txt; exit $$status

clean:
	rm -rf $(BUILD)
