# PD checked in the step that moved PD_IN

The first pass of the controller's testbench with scattered PD_IN toggles (`make ctrl-tb`,
Verilator) reported 5 failures of the form "PD differs from the model's 0", each in the random
sequences and each with PD one step behind PD_IN.

## Cause
The settled-state check runs 1 ps after any change. The random sequences place edges at fractions
of a nanosecond (a third of a TCK half period), while the toggles fall on whole nanoseconds, so a
toggle could land in the very step of another edge's check. The check then saw the new PD_IN and
the old PD, whose continuous assignment had not been evaluated yet. The controller was not at fault.

## Fix
The toggling process records the time of each toggle before it moves PD_IN, and the check leaves PD
out when PD_IN moved in that step. The toggle's own check follows 1 ps later. The next run had no
failures, with 8 of its 469033 checks left out in this way.
