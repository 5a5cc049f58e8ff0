# SISBAR build, simulation and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all sim test unit signoff generated-check plots layout layout-plot clean

all: cosim generated-check layout

include mk/cosim.mk
include mk/layout.mk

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

# datasheet plots from the last sign-off run
plots: layout-plot
	$(PYTHON) tools/plot_datasheet.py

clean:
	rm -rf build
