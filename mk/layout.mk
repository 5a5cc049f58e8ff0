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
