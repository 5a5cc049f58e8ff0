# Trim taps on one met3 column

The first drawing of the trim array put each tap's via2 on its node's track halfway between two slots,
1 um back from the segment's first unit. TA5 (row 6) and TA2 (row 7) then fell on the same x, 159.61 um,
so TA5 could not run up past TA2 on met3. The script sent TA5 down instead, across the six rows below
to the bottom edge. That is about 117 um of met3 over the other chains, which TB5 did not have, so the
two branches were no longer drawn alike.

## Cause
Units sit on a 2 um slot pitch and the rows run in alternate directions, so a tap taken half a slot
back from its unit lands on the same 2 um grid in every row. A tap in row 6 and one in row 7 can then
share a column.

## Fix
A tap now sits 1.5 um back from its unit along the row's direction. Taps of even rows and of odd rows
then lie on two grids 1 um apart, which leaves 0.6 um between their met3 runs, and every tap runs up to
its label above the field. The script stops with an error if a tap still finds another tap above it.
`make layout` prints the tap positions, and `signoff run signoff/array.toml` ends in SIGNOFF PASS with
the taps drawn this way.
