# Transient operating point and the pnp state that .noise reads

With the schematic array, Q1's base current read 0.95 uA (emitter 3.62 uA) at Vbe 0.7047 V and tt.
With the extracted array it read 0.17 uA (2.62 uA), each Q2's base current changed sign, and the
0.1-10 Hz output noise differed by a factor of four between the two views. This is review finding
M3. Neither netlist is wrong. Both figures came from ngspice's transient operating point, which
leaves every pnp's state at the last time step of the ramp.

## Cause

A bench that runs `optran 0 0 0 100n 300u 0` lets Newton try once, skips gmin and source stepping,
and then reaches the operating point through a 300 us transient. The pnp model keeps its base and
collector currents and its conductances (gpi, gmu, gm, go) in the state vector. In a transient
step those include the junction capacitances' charging current and their companion conductance
C/dt. When .noise or .ac then sets up its small-signal model, the BJT refreshes only its
capacitances and keeps the rest of the stored state. So the shot and flicker noise of each pnp
follow a base current that holds the last step's capacitor current, and gpi and gmu hold C/dt.

The last step of the ramp is cut to land on 300 us, so its length and the capacitor currents in it
depend on the step sequence, and the extracted array's wiring capacitance changes that sequence.
The same circuit then reads a different pnp state in each view.

## Evidence

The two netlists were compared device by device. Both hold 25 `sky130_fd_pr__pnp_05v5_W3p40L3p40`
with the kit's terminal order (c b e), Q1 on VA and eight Q2 on E2, collector and base on VSS,
and 16 dummies with every terminal on VSS. Both hold 488 resistor units of w = 1.41 um and
l = 5.75 um with the body on VSS (Magic writes `sky130_fd_pr__res_high_po_1p41`, which the kit maps
to `sky130_fd_pr__res_high_po` with w = 1.41). The pnp cell has no area or multiplier parameter,
and no other device is extracted. The only difference is the extracted wiring capacitance (2.0 pF
in all, lumped to VSS in the netlist that the benches use).

The runs below are at tt, with and without `--schematic`. The DC op columns come from the noise
bench as committed, the transient op columns from a copy whose optran line reads
`optran 0 0 0 100n 300u 0`, as the psrr bench's does. The pnp figures are from `show q` after `op`
in each copy.

| Figure | Schematic array, transient op | Extracted array, transient op | Schematic array, DC op | Extracted array, DC op |
|---|---|---|---|---|
| Q1 base current | 0.950 uA | 0.171 uA | 0.170 uA | 0.170 uA |
| Q1 emitter current | 3.617 uA | 2.623 uA | 2.621 uA | 2.621 uA |
| Q1 gmu | 3.5e-7 S | 1.7e-5 S | 1.0e-12 S | 1.0e-12 S |
| vrms_lf_uv (0.1-10 Hz) | 166.7 uV | 39.7 uV | 68.2 uV | 68.2 uV |
| vrms_band_uv (10 Hz-100 kHz) | 253.6 uV | 122.4 uV | 143.8 uV | 144.5 uV |
| vn_100khz_nv | 251.0 nV/rtHz | 222.8 nV/rtHz | 223.1 nV/rtHz | 229.7 nV/rtHz |

Note that with the DC operating point gmu is gmin, as it must be with base and collector on VSS,
and that the dummies of the extracted array read gpi/gmu equal to their cpi/cmu after the transient
op, which is the signature of C/dt. With the DC operating point the views agree on every pnp
current and on the low-frequency noise, and differ only near 100 kHz, where the extracted wiring
capacitance acts. The op bench, which reads Vref from a transient and no small-signal state, gives
vref_v = 1.002824 V in both views.

## Fix

The noise bench gives its operating point to Newton, gmin stepping and source stepping first
(`optran 0 1 1 100n 300u 0`), which leaves the transient op as the last resort only. At all five
corners the DC operating point converged by gmin stepping, with Vref and the core current printed
beside the noise figures (vref_op_v, icore_op_ua). `tools/noise_budget.py --log run.log` fails the
bench if the transient op ran, so a later circuit cannot bring the error back unseen.

The psrr bench reaches its operating point with `optran 0 0 0`, so its AC figures carry the same
error. At tt with the extracted array, the DC operating point (the same bench with `optran 0 1 1`)
gives psrr_dc_db 85.46 dB and psrr_100k_db 1.34 dB, against 85.15 dB and 0.95 dB with the
transient op. The stability bench's loop runs already solve their operating point by gmin stepping,
and its margins did not move.
