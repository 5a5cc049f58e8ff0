# Mirror n-well taps for latch-up

Magic's DRC of the first mirror layout gave 46 errors of "P-diff distance to N-tap must be < 15.0um
(LU.3)", all in the second row (the cascodes and the bias outputs).

## Cause

The only tap was the guard ring around the n-well. The middle of the second row was more than 15 um
from both the top and the bottom of the ring, because the matched row sits above it and the 60/2.5
bufn tail (two fingers of 30 um) made the row 31 um tall.

## Fix

An n+ tap strip runs along the well above the second row and another below it, each joined to the
ring at its left end. The bufn tail is drawn as four fingers of 15 um, which makes the row no taller
than the 20 um cascodes. Its drain is then two strips of 15 um instead of one of 30 um, the same
area.
