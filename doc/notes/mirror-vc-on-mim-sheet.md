# Mirror VC shorted to VDD at the MIM

After the tap strips moved the second row's lines down, LVS and extraction of the mirror failed
with "the ports VC and VDD are shorted", and DRC flagged via3 and via2 too close to a MIM (capm.5,
capm.8).

## Cause

VC's via stack up to the MIM's top-plate bus sat at the bus's lower end, which was now under the
metal3 sheet that joins the four bottom plates on VDD.

## Fix

VC is dropped to metal4 1.5 um left of the sheet and reaches the bus on metal4, wherever the lines
under the second row end up.
