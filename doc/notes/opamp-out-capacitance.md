# OUT's extracted capacitance

OUT is VG in the core, and its capacitance to VSS counts against the 16 to 57 fF of the
architecture, revision 2, part 1. The schematic of the op-amp put no wire estimate on OUT. The drawn
op-amp runs OUT over the VDD-tied n-well from the NMOS cascode XM5 to the PMOS cascode XM9 and the
MIM's top plates, and Magic's netlist (`make extract`) gives the figures below.

| OUT to | Extracted | Notes |
|---|---|---|
| VSS | 7.35 fF | XM5's junction is in its device, not here |
| VDD | 919.6 fF | on top of the 16 MIM units (20.3 pF) |
| VC | 4.26 fF | the VC track crosses OUT's met3 column |
| X1, X2, D2 | 2.57, 1.71, 1.87 fF | tracks of the PMOS cascode row |

## Where the VSS part comes from

Copies of the layout with parts removed were extracted in the same way.

| Copy | OUT to VSS |
|---|---|
| as drawn | 7.35 fF |
| MIM removed | about 1.6 fF |
| n-well under the MIM removed | 16.1 fF |
| n-well widened far around the MIM | 6.27 fF |

About 1.6 fF comes from XM5's drain strap and the 6.4 um of met3 that crosses the substrate between
the NMOS ring and the VDD well. Magic puts the other 5.7 fF between the MIM array's top plates and
the substrate, and widening the n-well does not remove it. The 919.6 fF to VDD is close to what
Magic's met4-over-met3 overlap (84 aF/um2) gives for the 16 top plates over their bottom plates
(814 fF) plus fringe, so the MIM is probably counted twice there. It adds about 4.5 % to VG's
capacitance to VDD, which lowers the dominant pole and helps hold VG to VDD.
