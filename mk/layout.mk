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

# drawn op-amp and mirror bank; each script has Magic generate its devices under build/layout
DRAWN := opamp mirror

layout: $(DRAWN:%=build/layout/sisbar_%.gds)

$(DRAWN:%=build/layout/sisbar_%.gds): build/layout/sisbar_%.gds: layout/sisbar_%.py
	mkdir -p build/layout
	$(PYTHON_EXE) $< $@

layout-plot: $(DRAWN:%=doc/plots/sisbar_%_layout.png)

$(DRAWN:%=doc/plots/sisbar_%_layout.png): doc/plots/sisbar_%_layout.png: build/layout/sisbar_%.gds
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Extracted whole: VG's and VC's coupling lands on VDD through the n-well and the MIMs, and lumping
# it to VSS as the array's is would undo that.
extract: $(DRAWN:%=build/extracted/sisbar_%.spice)

$(DRAWN:%=build/extracted/sisbar_%.spice): build/extracted/sisbar_%.spice: build/layout/sisbar_%.gds \
  spice/sisbar_%.spice signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml sisbar_$*
