# Supply rejection at 10 kHz with the drawn mirror

With the op-amp and the mirror extracted, the first whole sign-off run on the drawn blocks missed
psrr_10k at two corners: 58.9 dB at ff_high_rc and 59.1 dB at ss_cold, against 61.1 and 61.6 dB on
the schematics. Every other row was met.

## Runs

The psrr bench at tt, 27 C and 3.3 V, with one block extracted at a time (the other on its
schematic without wire loads), gave 65.5 dB at 10 kHz with only the op-amp extracted and 60.2 dB
with only the mirror. Edited copies of the extracted mirror netlist, each checked by signoff
against the schematic, then gave:

| Mirror netlist | 10 kHz |
|---|---|
| as extracted | 60.2 dB |
| without coupling capacitors | 61.2 dB |
| with only the capacitors to VDD | 61.7 dB |
| with only the capacitors to VSS | 62.6 dB |
| devices only | 63.2 dB |

At ff_high_rc (3.6 V, 85 C), with capacitors added to the extracted mirror:

| Added | 1 kHz | 10 kHz | 100 kHz |
|---|---|---|---|
| nothing | 78.7 dB | 58.9 dB | 47.4 dB |
| 25 fF from VG to VSS | 77.5 dB | 57.7 dB | 47.3 dB |
| 10 fF from IOUT to VDD | 77.1 dB | 57.3 dB | 45.3 dB |
| 30 fF from IA and from IB to VSS | 78.7 dB | 58.9 dB | 47.3 dB |
| 30 fF from IA and from IB to VDD | 82.0 dB | 62.2 dB | 46.6 dB |
| 50 fF from IA and from IB to VDD | 85.0 dB | 65.2 dB | 45.9 dB |
| 70 fF from IA and from IB to VDD | 89.7 dB | 69.7 dB | 45.1 dB |
| 100 fF from IA and from IB to VDD | 97.5 dB | 75.0 dB | 43.8 dB |

## Cause

From 1 to 10 kHz VG trails VDD by the core loop's finite gain, and that error reaches IOUT. A
ripple current fed into VA and VB makes the loop turn VG back by the same kind of error, and
because both grow with frequency they cancel across the band. On the schematic the cascodes of IA
and IB each carried 40 um2 of drain junction to the VDD well, which fed in that current without
being drawn for it. The drawn cascodes have about 12 um2 of drain each, so most of the cancellation
was lost. Capacitance from VA or VB to VSS does nothing, because it carries no supply ripple.

## Fix

Two 40 fF MIM capacitors, from IA and from IB to VDD (bottom plate on VDD), are now part of the
mirror. With the two capacitors added to the extracted mirror netlist, before they were drawn, the psrr
bench gave, at each corner's own point, 64.5 dB
(ff_high_rc), 64.4 dB (ss_cold), 65.0 dB (ss_low_rc) and 64.8 dB (ff_hot) at 10 kHz, and
45.8-46.2 dB at 100 kHz. At the supply and temperature crossings 100 kHz fell to 43.2 dB at worst
(3.0 V, 85 C), within psrr_100k_crossing_gate. Larger capacitors help 10 kHz further but cost
100 kHz, where they overshoot.
