# PD pass-through timed against TCK's port delays

The first constraints for PD and PDB gave them the selects' output delay (50 ns against TCK) and
bounded PD_IN to PD at 10 ns with `set_max_delay`. A timing check of the synthesised controller in
OpenSTA (sky130hd, ss_n40C_1v60) then showed two violations before the layout flow was run:
PD_IN to PD at -41.1 ns and RST_N to PD at -11.9 ns.

## Cause
OpenSTA takes a port's external delays into a `set_max_delay` path, so the 50 ns output delay was
subtracted from the 10 ns bound. RST_N had no exception of its own, so its combinational path to PD
was timed from its 60 ns input delay to the next TCK edge less the output delay, 50 ns in all. Neither
path has a clock at either end, because PD_IN comes from the chip's logic and RST_N only holds PD off.

## Fix
Both paths keep 10 ns of their own beyond the port delays, so the bounds are 60 ns from PD_IN and
120 ns from RST_N. The flow (`bash flow/ctrl_flow.sh /tmp/h_pdctrl/flow`, routed layout) then
closed with 7.21 ns of setup slack, set by RST_N to PD at the slow corner, and 0.289 ns of hold
slack, with no violations and 1716.65 um2 of cells.
