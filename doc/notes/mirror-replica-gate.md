# Mirror replica unit's gate

The first LVS run of the drawn mirror failed with "port VG also has 1 pfet_g5v0d10v5 gate" and an
unmatched net YC.

## Cause

The replica unit XMC1 sits in the matched row with the six VG units, but its gate is YC, the top of
Rc, which makes the cascode bias self-biased. The first script joined every unit's gate bar to VG.

## Fix

The replica's gate bar is left off VG. An m1 strap runs from it down across its own channel to the
YC track between the rows, clear of the second row's contacts. VG's two groups of gate bars are
bridged over the replica on metal2.
