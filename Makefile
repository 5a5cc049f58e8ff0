# SISBAR build, simulation and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all sim test unit signoff array-check clean

all: cosim array-check

include mk/cosim.mk

# the array netlist is typed out by its generator; fail if the two differ
array-check:
	$(PYTHON) tools/gen_array.py build/sisbar_array.check.spice
	cmp spice/sisbar_array.spice build/sisbar_array.check.spice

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

clean:
	rm -rf build
