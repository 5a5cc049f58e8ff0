# SISBAR build, simulation and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all sim test unit signoff generated-check plots clean channel-pairs-recorded

all: cosim generated-check

include mk/cosim.mk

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

# every ordered pair of test channels at three corners, a recorded run outside CI
PAIR_CORNERS := tt ss_cold ff_hot
channel-pairs-recorded: all
	mkdir -p build/recorded
	@for corner in $(PAIR_CORNERS); do \
	  echo "== channel pairs at $$corner"; \
	  $(SIGNOFF) sim benches/recorded.toml channel_pairs --corner $$corner --samples 0 \
	    --out build/recorded/channel_pairs_$$corner > build/recorded/channel_pairs_$$corner.log 2>&1; \
	  status=$$?; cat build/recorded/channel_pairs_$$corner.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) tools/plot_datasheet.py

clean:
	rm -rf build
