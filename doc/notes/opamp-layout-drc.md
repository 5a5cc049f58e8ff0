# Op-amp layout: latch-up distance and the MIM's well

The first drawing of sisbar_opamp was clean in KLayout's deck and LVS-clean, but Magic's full rules
found two kinds of error.

| Rule | Markers | Where |
|---|---|---|
| LU.3, p-diffusion within 15 um of an n-tap | 34 | the pair's 50 um fingers and the PMOS cascodes XM9 and XM10, then one 30/4 finger each |
| nwell.4, every n-well holds a metal-connected n-tap | 2 | the part of the VDD well under the MIM, about 90 to 110 um above the PMOS ring |

## Cause

The pair's n-well on ITAIL was tapped only by its ring, so the middle of each 51.8 um row of 50 um
fingers lay about 25 um from a tap. XM9 and XM10 stood 30 um tall at the far end of their row. The
VDD well under the MIM is one piece with the PMOS region's well, but Magic's nwell.4 check did not
see the ring's taps from that far up the well.

## Fix

Each pair row now has an n-tap strip on its axis of symmetry, which runs through the whole ITAIL
region from ring to ring, so the ABBA and BAAB patterns keep their common centroid. XM9 and XM10
are each drawn as four 7.5/4 fingers, interleaved ABBAABBA in a 7.5 um row, and the MIM's well has
a tap ring of its own on the PMOS ring's upper side. `signoff run signoff/opamp.toml` then ends in
SIGNOFF PASS. The shorter cascode row also took the cell from 185.9 um to 163.4 um in height.
