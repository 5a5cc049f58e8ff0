# bufp offset changed sign across the supply range

The first bufp cancelled its supply slope with a chain of resistors (XRC1 to XRC4) that drew a
current growing with VDD from the output-side load source. A low-frequency AC probe on the psrr bench
(ss, 85 C) gave VREFP - RP +0.37 mV per volt of VDD at 3.0 V, -0.13 at 3.3 V and -0.35 at 3.6 V.

## Cause
The diode side of the PMOS load sits one VSG below VDD, so the drain of the diode-side input device
follows VDD one for one while the output side stays at VREFP. The pair's own output conductance
(gds/gm near 1.3e-3 for the 5 V NMOS, almost the same from L = 4 to 12 um) gave 1.3 mV/V, and the
degenerated load added 0.8 mV/V because its output device sees VDD - VREFP. The resistor chain is
linear in VDD, but the load's conductance grows as it nears triode at 3.0 V, so the sum crossed zero
and the residue depended on the corner.

## Fix
The chain is removed. The pair has NMOS cascodes (XM5, XM6) whose gate VBN rides a diode and a
resistor above the tail, so the pair keeps about 0.3 V of VDS at every corner. The load is a
low-voltage cascode mirror (XM7, XM8 on VBP, which a copy of IBP sets 0.45 V of resistor drop plus
one VSG below VDD), so both load devices see the same VSD. At 3.0 V the tightest device keeps 0.15 V
above its Vdsat. VBN takes its current from the load mirror (XMI) and from XMK on the VBP branch.
Without XMK the buffer came up 12 us late after power-up.

The figures below come from the same probe (ac at 0.1 Hz after the bench's optran, schematic) with
the output stage, core and bufn as committed. bufn's degeneration was halved to 4 kOhm in the same
change, because its uncascoded tail source moves about 2 % per volt and each volt of drop at its
mirror node turned that into offset.

| Point | bufp before | bufp after | bufn before | bufn after |
|---|---|---|---|---|
| ss, 3.0 V, 85 C | +0.37 mV/V | 0.034 mV/V | 0.059 mV/V | 0.040 mV/V |
| ss, 3.6 V, 85 C | -0.35 mV/V | 0.014 mV/V | 0.034 mV/V | 0.034 mV/V |
| worst of 12 crossings | 0.46 mV/V | 0.035 mV/V | 0.061 mV/V | 0.041 mV/V |
