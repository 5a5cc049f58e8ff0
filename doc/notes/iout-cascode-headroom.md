# IOUT left saturation at 3.0 V and 85 C

IOUT works into RP at 2.15 V, so at 3.0 V its unit and cascode share 0.85 V. At ff, 3.0 V and 85 C
the unit (20/20) needed a Vdsat of 0.43 V and its 20/4 cascode sat only 0.08 V above its own. The
voltage across R2 then moved 0.85 mV per volt of VDD, and Vref 1.17 mV per volt (58.6 dB) with
bufp's share.

## Fix

Every matched cascode and the replica cascode are now 40/4, which lowers the cascode's Vdsat from
0.21 V to 0.16 V, and Rc is 96 kOhm instead of 120 kOhm. The replica sets the unit's Vsd through
IcRc minus the cascode's VSG, so the shorter Rc moves the freed headroom to the cascode's drain.
At ff, 3.0 V and 85 C the cascode now sits 0.15 V above Vdsat and the unit 0.11 V.

| Across R2, per volt of VDD at 3.0 V and 85 C | 20/4 cascodes, 120 kOhm | 40/4 cascodes, 96 kOhm |
|---|---|---|
| tt | 0.54 mV/V | 0.29 mV/V |
| ss | 0.40 mV/V | 0.25 mV/V |
| ff | 0.85 mV/V | 0.38 mV/V |

These come from a copy of the run.sp that
`signoff sim signoff/sisbar.toml psrr --corner CORNER --at vdd=3.0 --at temp=85` leaves, with an
AC run at 0.1 Hz in place of its .control block (schematic). The bench itself now gives
psrr_dc_db of 64.4, 65.1 and 63.1 dB at tt, ss and ff at that crossing. Wider units (40/20) gave
0.16 mV/V at ff, but doubled the gate capacitance on VG and cost 18 degrees of pm_core, so they
were not kept.
