# Drawn array and its picture

PYTHON_EXE ?= python3

layout: build/layout/sisbar_array.gds

build/layout/sisbar_array.gds: layout/sisbar_array.py tools/gen_array.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sisbar_array.py $@

# picture of the drawn array for the datasheet
layout-plot: build/layout/sisbar_array.gds
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot_layout.py $< doc/plots/sisbar_array_layout.png

# extracted array with its coupling lumped to VSS, for the whole-circuit benches
extract: build/extracted/sisbar_array_lumped.spice

build/extracted/sisbar_array_lumped.spice: build/layout/sisbar_array.gds spice/sisbar_array.spice \
  tools/ground_coupling.py signoff/array.toml
	$(SIGNOFF) extract signoff/array.toml sisbar_array
	$(PYTHON) tools/ground_coupling.py build/extracted/sisbar_array.spice $@
