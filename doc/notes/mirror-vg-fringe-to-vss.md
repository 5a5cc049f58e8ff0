# Mirror VG capacitance to VSS over the n-well

The first clean extraction of the drawn mirror gave VG 20.7 fF to VSS, although every VG wire ran
over the n-well tied to VDD. The budget for all of VG's VSS-side capacitance at 100 kHz is 16 to 57
fF, which the op-amp, the start-up kick and XMN1's overlap share.

## Cause

Magic's extraction rules for the kit put part of every wire's fringe capacitance on the substrate
even over a wide n-well, and even with a local interconnect shield under the wire. A 100 um test line
over a well gave these shares, which a wider well or a shield did not change.

| Layer | to the well (VDD) | to VSS |
|---|---|---|
| metal1 | 79 aF/um | 12.3 aF/um |
| metal2 | 66 aF/um | 16.6 aF/um |
| metal3 | 63 aF/um | 24.5 aF/um |

The first cut had a 380 um metal2 VG line over the matched row's gate bars (9.7 fF to VSS) and a
350 um metal2 VG line under the second row, running to bias devices spread over the whole row
(6.2 fF).

## Fix

VG runs along the matched row on the units' own m1 gate bars, joined across the fingers, with one
short metal2 bridge over the replica. The bias outputs are packed between the right-hand cascodes,
so the lower VG line spans 134 um, and one metal3 link joins the two lines in the middle. VG's
extracted capacitance to VSS fell to 9.5 fF, and to VDD it is 129 fF.
