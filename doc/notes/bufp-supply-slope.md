# bufp offset changed sign across the supply range

The first bufp cancelled its supply slope with a chain of resistors (XRC1 to XRC4) that drew a
current growing with VDD from the output-side load source. Its share of the psrr bench's slope was
+0.37 mV per volt of VDD at 3.0 V and 85 C and -0.35 mV/V at 3.6 V on ss (figures in the table
below).

## Cause
The diode side of the PMOS load sits one VSG below VDD, so the drain of the diode-side input device
follows VDD one for one while the output side stays at VREFP. An operating point of the buffer
alone (ideal 2.15 V input and 6 uA bias at ss, 3.0 V and 85 C, a scratch deck outside the benches)
gave the input device gds/gm = 1.3e-3, almost the same from L = 4 to 12 um, so the pair alone moved
the offset by 1.3 mV/V. The degenerated load added 0.8 mV/V because its output device sees
VDD - VREFP. The resistor chain is linear in VDD, but the load's conductance grows as it nears triode
at 3.0 V, so the sum crossed zero and the residue depended on the corner.

## Fix
The chain is removed. The pair has NMOS cascodes (XM5, XM6) whose gate VBN rides a diode and a
resistor above the tail, so the pair keeps about 0.3 V of VDS at every corner. The load is a
low-voltage cascode mirror (XM7, XM8 on VBP, which a copy of IBP sets 0.45 V of resistor drop plus
one VSG below VDD), so both load devices see the same VSD. VBN takes its current from the load
mirror (XMI) and from XMK on the VBP branch. Without XMK the loop through XMI starts from almost no
current, and the buffer came up long after the rest of the circuit.

bufn's degeneration was halved to 4 kOhm in the same change. Its tail source has no cascode and its
current moves with VDD, and the resistor drop at the mirror node turns each change of tail current
into offset.

The table gives each buffer's share of the supply slope (bufp_mv_per_v and bufn_mv_per_v, the real
part of VREFP - RP and VREFN - RN at 0.1 Hz per volt of VDD) from `signoff sim signoff/sisbar.toml
psrr --corner CORNER --at vdd=3.0,3.6 --at temp=-40,85 --samples 0` for tt, ss_cold and ff_hot
(schematic). The figures before the change come from the same bench on the circuit as it stood
before.

| Point | bufp before | bufp after | bufn before | bufn after |
|---|---|---|---|---|
| ss, 3.0 V, 85 C | +0.369 mV/V | +0.035 mV/V | +0.059 mV/V | +0.040 mV/V |
| ss, 3.6 V, 85 C | -0.349 mV/V | +0.014 mV/V | +0.034 mV/V | +0.020 mV/V |
| ff, 3.0 V, 85 C | +0.379 mV/V | +0.037 mV/V | +0.061 mV/V | +0.041 mV/V |
| worst of the 12 points | 0.379 mV/V | 0.037 mV/V | 0.061 mV/V | 0.041 mV/V |
