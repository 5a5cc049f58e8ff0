# Array row refused for an unused supply

The first `signoff run signoff/array.toml` ended in SIGNOFF FAIL. The spec check gave an error on the
row array_r3_r1 because the deck of bench array never uses `{vdd}`, which the corners set.

## Cause
The array has no supply pin. The bench drives each resistor chain from a 0.1 V source through 100 Ohm
and reads the ratio from node voltages and source currents, so it has no use for the corner's supply.
Signoff refuses a row whose deck ignores a value that its corners set unless the row gives a reason.

## Fix
The row states that the array has no supply pin, and names sisbar_array as the cell that its bench
must hold. The next run ended in SIGNOFF PASS.
