# Trim reset code lost without a reset edge

The first cut of the trim register reset its six flops to the reset code (32). The controller's
testbench (`make ctrl-tb`, Verilator) then read TRIM as 0 from power-up on, and every trim check
failed until the first trim write.

## Cause
The testbench, like the d_cosim controller in the whole-circuit benches, holds RST_N low from time
0. Verilator starts every flop at 0 and only acts on an asynchronous reset at a falling edge of
RST_N, so the reset branch never ran. The channel flops hid this, because their reset value is 0.
In the whole-circuit benches the analog trim would have started at code 0, 32 LSB away from the
untrimmed design.

## Fix
The register holds the code's difference from the reset code, and TRIM is that difference XOR
TRIM_RESET. Every flop of the controller now resets to 0, so a simulator that never sees a reset
edge starts at the reset code as the silicon does. The reset code is still set in one place, and
`make ctrl-tb` checks TRIM and TRIMB at power-up before any edge of RST_N. `make ctrl-reset`
(Icarus, which does see the edge from an unknown RST_N) checks that no output is unknown.
