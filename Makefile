# SISBAR build, simulation and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all sim test unit signoff generated-check plots area layout layout-plot extract clean \
	recorded vddd-late-recorded crossings-recorded channel-pairs-recorded coupling-recorded \
	mismatch-recorded mismatch-budget-recorded opamp-gain-recorded

all: cosim generated-check layout extract

include mk/cosim.mk
include mk/ctrl.mk
include mk/layout.mk

# generated files equal what their generators write now
generated-check:
	mkdir -p build/generated
	$(PYTHON) tools/gen_array.py build/generated/sisbar_array.spice
	cmp spice/sisbar_array.spice build/generated/sisbar_array.spice
	$(PYTHON) tools/gen_tester.py build/generated/tester.inc
	cmp benches/include/tester.inc build/generated/tester.inc
	$(PYTHON) tools/gen_tester.py --pairs build/generated/channel_pairs.sp
	cmp benches/channel_pairs.sp build/generated/channel_pairs.sp

# whole-circuit bench at typical
sim: all
	$(SIGNOFF) sim signoff/sisbar.toml top --corner tt

unit:
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

# every configuration, whole; the last line of each run is its verdict
signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config; status=$$?; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s, exit $$status"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

test: unit signoff

# recorded runs of the design review, outside CI
# Each run writes its folder and log under $(RECORDED) and fails on a missed or unmeasured row;
# make -k goes on past it to the other runs.
RECORDED := build/recorded
RECORDED_JOBS ?= 4
comma := ,
record = mkdir -p $(RECORDED) && $(SIGNOFF) sim $(2) -j $(RECORDED_JOBS) --out $(RECORDED)/$(1) \
  > $(RECORDED)/$(1).log 2>&1; status=$$?; grep -E '^(row|op|channel_pairs|opamp_gain) ' $(RECORDED)/$(1).log; exit $$status

CROSSING_BENCHES := op startup tempco psrr loadstep stab top
COUPLING_BENCHES := op psrr loadstep stab top
CROSSINGS := crossing_slow_cold crossing_fast_hot_low_supply crossing_slow_hot_high_supply crossing_passives
PAIRS := channel_pairs_tt channel_pairs_ss_cold channel_pairs_ff_hot
MISMATCH := op_ss_cold op_ff_hot op_tt
COUPLING := coupling_sisbar_array_lumped coupling_sisbar_array

recorded: vddd-late-recorded crossings-recorded channel-pairs-recorded coupling-recorded \
  mismatch-recorded mismatch-budget-recorded opamp-gain-recorded
crossings-recorded: $(CROSSINGS)
channel-pairs-recorded: $(PAIRS)
mismatch-recorded: $(MISMATCH)
coupling-recorded: $(COUPLING)
.PHONY: $(CROSSINGS) $(PAIRS) $(MISMATCH) $(COUPLING)

# start-up with VDDD 100 us behind VDD (DR9)
vddd-late-recorded: all
	$(call record,vddd_late,signoff/sisbar.toml startup --corner tt$(comma)ss_cold$(comma)ff_hot \
	  --samples 0 --at logic_delay=100e-6)

# each block's benches at the crossings of the specification's ranges
crossing_slow_cold: all
	$(call record,$@,benches/recorded.toml $(CROSSING_BENCHES) --corner ss_cold --samples 0)
crossing_fast_hot_low_supply: all
	$(call record,$@,benches/recorded.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=3.0 --samples 0)
crossing_slow_hot_high_supply: all
	$(call record,$@,benches/recorded.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=3.6 \
	  --at temp=85 --samples 0)
crossing_passives: all
	$(call record,$@,benches/recorded.toml $(CROSSING_BENCHES) --corner ss_low_rc$(comma)ff_high_rc \
	  --samples 0)

# every ordered pair of test channels at three corners (DR8)
$(PAIRS): channel_pairs_%: all
	$(call record,$@,benches/recorded.toml channel_pairs --corner $* --samples 0)

# mismatch of the op bench: 30 samples at ss_cold and ff_hot, 200 at tt (DR7)
op_ss_cold op_ff_hot: op_%: all
	$(call record,$@,signoff/sisbar.toml op --corner $* --samples 30)
op_tt: all
	$(call record,$@,signoff/sisbar.toml op --corner tt --samples 200)

# shares of the Vref and VCM sigmas by block, from the 200 samples at tt
mismatch-budget-recorded: op_tt
	$(PYTHON) tools/mismatch_budget.py $(RECORDED)/op_tt/spec/op | tee $(RECORDED)/mismatch_budget.md

# the array's coupling as Magic extracts it, against the lumped netlist that CI simulates
$(COUPLING): coupling_%: all
	$(call record,$@,signoff/sisbar.toml $(COUPLING_BENCHES) --corner tt --samples 0 -D array_netlist=$*)

# gain from the core op-amp's input to Vref, for its noise budget
opamp-gain-recorded: all
	$(call record,opamp_gain,benches/recorded.toml opamp_gain --corner tt$(comma)ss_cold$(comma)ff_hot \
	  --samples 0)

# datasheet plots from the last sign-off run
plots: layout-plot
	$(PYTHON) tools/plot_datasheet.py

# device area of the blocks that are not drawn, from their schematics
area:
	$(PYTHON) tools/device_area.py

clean:
	rm -rf build
