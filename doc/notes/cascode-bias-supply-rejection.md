# Cascode bias line cost 10 dB of supply rejection

The first cascode bias branch ended in a 520 kOhm resistor to VSS. The psrr bench at tt gave the
voltage across R2 a sensitivity of 1.4 mV per volt of VDD (57 dB) before the buffers.

## Cause
With a resistor sink the branch current is VC/Rb, so VC moved 0.84 V per volt of VDD instead of one
for one. Each mirror source's Vsd then changed by 0.16 V per volt. The output unit IOUT, whose
cascode works into RP at 2.15 V, sat near the edge of saturation at 3.0 V, and a DC sweep showed
IOUT changing by 0.12 % from 3.0 to 3.3 V while IA held.

## Fix
The branch is sunk by a copy of the core current (a compact PMOS unit on VG into an NMOS mirror).
VC then follows VDD one for one, and Rc is 120 kOhm so that every source keeps about 0.15 V above
Vdsat. The same sweep gave 0.1 mV per volt across R2 (80 dB).
