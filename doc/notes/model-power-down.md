# Power-down in the real-number model

The model takes PD, holds Vref's last running value in power-down, gives NaN for VREFP, VREFN and
the common mode until T_WAKE after PD falls, and draws IDD_PD. Two failures were met while adding
it, both in Icarus 13 (`iverilog -g2012`).

## NaN as a constant

The first version set its undefined level with `$bitstoreal(64'h7FF8_0000_0000_0000)` in a
`localparam`. Icarus stopped at elaboration with "Unable to evaluate real parameter", because it
does not evaluate `$bitstoreal` as a constant function.

Fix: the constant is `0.0 / 0.0`, which Icarus folds to NaN, and NaN compares unequal to itself as
the testbench's checks expect.

## First point evaluated as zero

To give the power-down sequence a defined point when the point list is empty, the testbench was
given initial values (27 C, 3.3 V, no load, code 32). The first point of the model bench's list is
exactly that point, and the model then wrote Vref = 0 and VCM = 0 for it.

Cause: the model's equations sit in an `always @*` block, which Icarus runs only when one of its
inputs changes. The first point assigned each input the value it already held, so no event reached
the block, and the outputs kept their initial 0.0. `always_comb`, which runs at time zero, avoided
it but made Icarus print a warning for every real assignment and a "sorry" for each select of the
trim bits.

Fix: the testbench leaves its inputs unset until the points are read, and sets the power-down
point only when the list is empty. The comparison's first point then changes every input from its
initial value. With the parameters and points of the model bench's run at tt, the model with PD
held low gave the same 50 rows as the model without PD, with no difference in any digit.
