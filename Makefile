# SISBAR build, simulation and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all sim test unit signoff generated-check plots clean mismatch-recorded

all: cosim generated-check

include mk/cosim.mk

# generated files equal what their generators write now
generated-check:
	mkdir -p build/generated
	$(PYTHON) tools/gen_array.py build/generated/sisbar_array.spice
	cmp spice/sisbar_array.spice build/generated/sisbar_array.spice
	$(PYTHON) tools/gen_tester.py build/generated/tester.inc
	cmp benches/include/tester.inc build/generated/tester.inc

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

# recorded mismatch runs of the op bench, outside CI: 30 samples at ss_cold and ff_hot, 200 at tt
mismatch-recorded:
	rm -rf build/recorded && mkdir -p build/recorded
	@for run in ss_cold:30 ff_hot:30 tt:200; do \
	  corner=$${run%%:*}; samples=$${run##*:}; \
	  echo "== op at $$corner, $$samples samples"; \
	  $(SIGNOFF) sim signoff/sisbar.toml op --corner $$corner --samples $$samples -j 2 \
	    --out build/recorded/op_$$corner > build/recorded/op_$$corner.log 2>&1; \
	  status=$$?; cat build/recorded/op_$$corner.log; \
	  [ $$status -eq 0 ] || echo "op_$$corner exit $$status" >> build/recorded/failures.txt; \
	done
	@[ ! -s build/recorded/failures.txt ] || { cat build/recorded/failures.txt; exit 1; }

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) tools/plot_datasheet.py

clean:
	rm -rf build
