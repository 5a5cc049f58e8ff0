# Drawn blocks and their pictures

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

# drawn op-amp, with device cells from Magic's generator under build/layout
layout: build/layout/sisbar_opamp.gds

build/layout/sisbar_opamp.gds: layout/sisbar_opamp.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sisbar_opamp.py $@

layout-plot: doc/plots/sisbar_opamp_layout.png

doc/plots/sisbar_opamp_layout.png: build/layout/sisbar_opamp.gds
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Extracted op-amp, whole: VG's coupling lands on VDD through the n-well and the MIM, and lumping
# it to VSS as the array's is would undo that.
extract: build/extracted/sisbar_opamp.spice

build/extracted/sisbar_opamp.spice: build/layout/sisbar_opamp.gds spice/sisbar_opamp.spice signoff/opamp.toml
	$(SIGNOFF) extract signoff/opamp.toml sisbar_opamp

# Drawn mirror bank: Magic generates its devices under build/layout/mirror_devices
layout: build/layout/sisbar_mirror.gds

build/layout/sisbar_mirror.gds: layout/sisbar_mirror.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/sisbar_mirror.py $@

layout-plot: doc/plots/sisbar_mirror_layout.png

doc/plots/sisbar_mirror_layout.png: build/layout/sisbar_mirror.gds
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# The extracted mirror keeps its coupling as Magic gives it, because lumping it onto VSS would move
# VG's and VC's capacitance to VDD onto VSS.
extract: build/extracted/sisbar_mirror.spice

build/extracted/sisbar_mirror.spice: build/layout/sisbar_mirror.gds spice/sisbar_mirror.spice signoff/mirror.toml
	$(SIGNOFF) extract signoff/mirror.toml sisbar_mirror
