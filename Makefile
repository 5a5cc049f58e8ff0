# SISBAR build, simulation and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all sim test unit signoff generated-check plots layout layout-plot extract clean \
	recorded vddd-late-recorded crossings-recorded channel-pairs-recorded coupling-recorded \
	mismatch-recorded

all: cosim generated-check layout extract

include mk/cosim.mk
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
RECORDED := build/recorded
RECORDED_JOBS ?= 4

CROSSING_BENCHES := op startup tempco psrr loadstep stab top

recorded: vddd-late-recorded crossings-recorded channel-pairs-recorded coupling-recorded \
  mismatch-recorded

# start-up with VDDD 100 us behind VDD (DR9)
vddd-late-recorded: all
	$(SIGNOFF) sim signoff/sisbar.toml startup --corner tt,ss_cold,ff_hot --samples 0 \
	  --at logic_delay=100e-6 -j $(RECORDED_JOBS) --out $(RECORDED)/vddd_late

# each block's benches at the crossings of the specification's ranges
# A missed row does not stop the later crossings; the target fails at the end.
CROSSINGS := slow_cold:ss_cold: fast_hot_low_supply:ff_hot:vdd=3.0 \
  slow_hot_high_supply:ss_cold:vdd=3.6,temp=85 passives:ss_low_rc,ff_high_rc:
crossings-recorded: all
	mkdir -p $(RECORDED)
	@failed=""; for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corners=$${rest%%:*}; points=$${rest#*:}; \
	  at=""; for point in $$(echo $$points | tr ',' ' '); do at="$$at --at $$point"; done; \
	  echo "== crossing $$name: $$corners$$at"; \
	  $(SIGNOFF) sim benches/recorded.toml $(CROSSING_BENCHES) --corner $$corners $$at --samples 0 \
	    -j $(RECORDED_JOBS) --out $(RECORDED)/crossing_$$name > $(RECORDED)/crossing_$$name.log 2>&1 \
	    || failed="$$failed $$name"; \
	  grep -E '^row ' $(RECORDED)/crossing_$$name.log; \
	done; \
	[ -z "$$failed" ] || { echo "crossings with a missed or unmeasured row:$$failed"; exit 1; }

# the array's coupling as Magic extracts it, against the lumped netlist that CI simulates
COUPLING_BENCHES := op psrr loadstep stab top
coupling-recorded: all
	mkdir -p $(RECORDED)
	@failed=""; for netlist in sisbar_array_lumped sisbar_array; do \
	  echo "== array netlist $$netlist"; \
	  $(SIGNOFF) sim signoff/sisbar.toml $(COUPLING_BENCHES) --corner tt --samples 0 -j $(RECORDED_JOBS) \
	    -D array_netlist=$$netlist --out $(RECORDED)/coupling_$$netlist > $(RECORDED)/coupling_$$netlist.log 2>&1 \
	    || failed="$$failed $$netlist"; \
	  grep -E '^row ' $(RECORDED)/coupling_$$netlist.log; \
	done; \
	[ -z "$$failed" ] || { echo "array netlists with a missed or unmeasured row:$$failed"; exit 1; }

# every ordered pair of test channels at three corners (DR8)
PAIR_CORNERS := tt ss_cold ff_hot
channel-pairs-recorded: all
	mkdir -p $(RECORDED)
	@for corner in $(PAIR_CORNERS); do \
	  echo "== channel pairs at $$corner"; \
	  $(SIGNOFF) sim benches/recorded.toml channel_pairs --corner $$corner --samples 0 \
	    --out $(RECORDED)/channel_pairs_$$corner > $(RECORDED)/channel_pairs_$$corner.log 2>&1; \
	  status=$$?; cat $(RECORDED)/channel_pairs_$$corner.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# mismatch of the op bench: 30 samples at ss_cold and ff_hot, 200 at tt (DR7)
mismatch-recorded: all
	mkdir -p $(RECORDED)
	@failed=""; for run in ss_cold:30 ff_hot:30 tt:200; do \
	  corner=$${run%%:*}; samples=$${run##*:}; \
	  echo "== op at $$corner, $$samples samples"; \
	  $(SIGNOFF) sim signoff/sisbar.toml op --corner $$corner --samples $$samples -j $(RECORDED_JOBS) \
	    --out $(RECORDED)/op_$$corner > $(RECORDED)/op_$$corner.log 2>&1 || failed="$$failed $$corner"; \
	  grep -E '^row |^op ' $(RECORDED)/op_$$corner.log; \
	done; \
	[ -z "$$failed" ] || { echo "mismatch runs with a missed or unmeasured row:$$failed"; exit 1; }

# datasheet plots from the last sign-off run
plots: layout-plot
	$(PYTHON) tools/plot_datasheet.py

clean:
	rm -rf build
