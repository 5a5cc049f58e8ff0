# Array coupling lumped to VSS

Once the whole-circuit benches simulated Magic's netlist of the drawn array, the benches slowed by
four to ten times. At ss_cold the stability bench took 21 minutes and the psrr bench 8, where the
whole sign-off run had taken about 2 minutes on the schematics.

## Cause

R1, R3a, R3b, R2a and R2b are interleaved along one path, so Magic's netlist holds 2721 coupling
capacitors between signal nets, most under 0.1 fF. They tie almost every resistor node to every
other one, and the sparse solver's fill-in grows with them. The same netlist with each coupling
capacitor moved to VSS at both of its nets ran the op bench in 3.4 s instead of 13 s. The psrr and
stability benches also reach their operating point through a transient ramp at every analysis,
because Newton fails at ss_cold, and the psrr bench's DC check swept 13 supply points where its
figure uses only the two ends.

## Fix

`make extract` has Magic extract the array (`signoff extract`) and `tools/ground_coupling.py` lumps
each coupling capacitor to VSS at both of its nets, which keeps every net's total capacitance.
`signoff/sisbar.toml` names that netlist as the array's `extracted` netlist. The psrr bench's DC
check sweeps only 3.0 and 3.6 V. The array's own configuration, `signoff/array.toml`, still
extracts and simulates Magic's netlist as it stands.

## Check

`make coupling-recorded` runs op, psrr, loadstep, stab and top at tt on both netlists
(`signoff sim signoff/sisbar.toml ... --corner tt -D array_netlist=NETLIST`), schematics otherwise.

| Figure | Lumped to VSS | Magic's netlist |
|---|---|---|
| Vref, whole circuit (top) | 1.0028 V | 1.0028 V |
| VCM, whole circuit (top) | 1.6513 V | 1.6513 V |
| psrr_dc | 85.1 dB | 85.2 dB |
| psrr_100k | 0.95 dB | 1.39 dB |
| load_settle | 0.170 mV | 0.171 mV |
| load_settle_hot | 0.302 mV | 0.302 mV |
| tmode_shift | 0.027 mV | 0.028 mV |
| tmode_shift_hot_high | 0.037 mV | 0.038 mV |
| psrr_dc_crossing, worst | 70.87 dB | 70.87 dB |
| pm_core | 67.3 deg | 67.4 deg |
| pm_bufp | 66.6 deg | 66.9 deg |
| pm_bufn | 81.4 deg | 81.7 deg |
| pm_cm | 79.1 deg | 80.8 deg |
| time of the stability run | 22 s | 194 s |
| time of the top run | 54 s | 384 s |

Every figure agrees within 2 deg or 1 %, except psrr_100k, which stays near 1 dB on both. The
lumped netlist gives the smaller margin on each loop. Only tt was run on Magic's netlist.
