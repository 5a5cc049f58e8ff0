# Power-down

The leaf sisbar_pd turns SISBAR off for standby. PD and PDB from the controller drive one
sisbar_shifter, the same level shifter that the test multiplexer and the trim use. The shifter
powers up with its ON node low, which is the running state here, so the part gives Vref whether
VDDD is present, absent or late. Two inverters after ON give PDHB, low in power-down, and PDH,
high in power-down, so that no switch gate loads the shifter's latch.

PDHB drives two PMOS switches (2/1) that pull VG and VC to VDD. Every mirror unit and cascode
then turns off, and with them every current that the mirror feeds. PDH goes to sisbar_startup.
There an NMOS (XMhold, 1/1) holds K low, so the kick cannot pull VG against the switch, and a
PMOS (XMcut, 1/1) in series at the VDD end of the pull-up string opens that string.

| Signal | Running | Power-down |
|---|---|---|
| PD, PDB (VDDD domain) | low, VDDD | VDDD, low |
| PDHB | VDD | VSS |
| PDH | VSS | VDD |
| VG, VC | core loop | VDD |
| K | about 9 mV | VSS |

## Capacitance on VG

The drains of both switches sit in the n-well tied to VDD, so their junctions land on VDD. The
gate overlap lands on PDHB, which the first inverter's PMOS holds at VDD while running. An AC
run of the leaf alone at tt (VG at 1.85 V, PD low) gave 1.13 fF from VG, all of it returning
through VDD and none through VSS. The switch therefore adds nothing to VG's VSS-side budget of
16 to 57 fF (the architecture, revision 2, part 1). The route from the mirror to the switch is
not drawn yet, and it must run over the VDD-tied n-well with VG's other wiring.

## Static paths in power-down

Every path from VDD to VSS that conducts while running was checked for power-down:

| Path | Fed by | In power-down |
|---|---|---|
| start-up pull-up string (about 1.7 MOhm at tt) | VDD | opened by XMcut |
| start-up sense string (about 1 MOhm) | ISU, a mirror output | off with VG |
| kick (XMK and its 250 kOhm) | K | K held low by XMhold |
| VC's return (XMX3) | XMX1, an uncascoded VG output, through XMX2 | off with VG (RV3-2) |
| cascode replica (XMC1, XMC2, Rc) | VDD to VC | no drop, VC is at VDD |
| R2a and R2b, the output sink XMS | IOUT | off with VG and VC |
| Rcm | ICM | off with VG and VC |
| array (R1, R3a, R3b, Q1, Q2) | IA, IB | off with VG and VC |
| op-amp pair, sinks and load | ITAIL, ISINK, ICASC | off with VG and VC, and the load has no path to VSS without the sinks |
| CM amp tail | ICMA | off with VG and VC |
| bufp and bufn tails | IBP, IBN | off with VG (IBN is uncascoded) |
| shifters, gate drivers, inverters | CMOS | no static current |

VC's only return to VSS is XMX3, which turns off with VG, so the VC pull-up draws nothing
(RV3-2). Any later return on VC must also turn off with VG or open in power-down.

The start-up string measures about 1.7 MOhm at tt, not the 2.4 MOhm that its old comment and the
architecture give. Without XMcut it draws 1.94 uA at tt and 1.65 uA at ss_cold through XMhold.
The planted fault `tests/faults/startup_pullup_uncut.patch` removes XMcut, and the idd_pd row
catches it at tt and at ss_cold, the two corners run with the patch applied.

## Benches

| Bench | What it does | Figures |
|---|---|---|
| pd | starts in power-down with the outputs drifted (VREFP at 1.0 V, VREFN at 0 V, set by .ic), releases PD at 20 us, asserts it again from the running state at 150 us | idd_pd_ua (the worse of the two standby windows), wake_err_pct, wake_vref_v, wake_time_us, vref_hold_drift_mv, with the running current and icore beside them |
| pd_ramp | PD rises halfway up the 10 us supply ramp and falls at 40 us; then the same ramp with VDDD absent, where PD cannot be asserted | idd_pd_ua, wake_err_pct, wake_vref_v (both runs), pdh_v for each run |
| pd_pulse | one PD pulse of width pd_width at 70 us, from the running state | wake_err_pct, wake_vref_v, PDH's peak and VG and VC at the release |

Every deck takes Vref from a transient, never from an operating point, and the pd deck's first
standby window follows an operating point that PD decides alone.

## Results

`signoff sim signoff/sisbar.toml pd pd_ramp --corner tt,ss_cold,ff_hot,ss_low_rc,ff_high_rc` and
`signoff sim signoff/sisbar.toml pd_pulse --corner ss_cold,ff_hot --at
pd_width=10n,30n,100n,300n,1u,3u`, on the schematics with the array, op-amp and mirror extracted:

| Corner | idd_pd (pd) | idd_pd (pd_ramp) | wake_err (pd) | wake_vref (pd) | wake_time |
|---|---|---|---|---|---|
| tt | 0.025 uA | 0.0016 uA | 0 % | 1.0013 V | 27.1 us |
| ss_cold | 0.022 uA | 0.00025 uA | 0 % | 1.0002 V | 28.7 us |
| ff_hot | 0.035 uA | 0.011 uA | 0.00017 % | 0.99837 V | 23.6 us |
| ss_low_rc | 0.022 uA | 0.00025 uA | 0 % | 0.99938 V | 18.4 us |
| ff_high_rc | 0.036 uA | 0.011 uA | 0.0020 % | 0.99908 V | 38.0 us |

The standby current 40 us after PD from the running state is still falling, as the outputs and
the buffers' internal nodes discharge. Started in power-down, the leakage alone is 0.26 to 8.2 nA.
With VDDD absent, PDH stays below 25 nV and Vref settles to the same value as with VDDD present
at every corner. With VDDD 100 us late (`signoff sim signoff/sisbar.toml startup --corner
tt,ss_cold --samples 0 --at logic_delay=100e-6`), the startup rows are met with 1.0013 V and
1.0002 V, so the shifter also stays running when VDDD arrives after the core has settled. A 3 ns pulse does not flip the shifter at ss_cold, a 6 ns pulse flips it
halfway (PDH 1.5 V) and a 10 ns pulse flips it fully, so the sweep starts at 10 ns. A 100 ns
pulse at ss_cold leaves VC at 2.39 V while VG is at 1.84 V, the middle-width case of RV3-7; the
core still restarts, and every width gives at most 0.00032 % at 50 us.

## Outputs in power-down

The 200 pF reservoir does not hold the difference exactly. 50 us into the second power-down, the
difference has risen by 22.3 mV (ss_cold) to 35.2 mV (ff_hot), 28.6 mV at tt, and the common mode
has fallen from 1.65 to 1.46 V at tt. The buffers' output devices draw unequal currents from the
two plates while their bias decays, about 110 nA of difference at tt. The
wake-up restarts the outputs in either case, so the rows are not affected, but a model that
holds the last value should say that the held value is approximate.

## Problems met

- The supply current after a PD edge rang point to point under the trapezoidal rule, plus and
  minus 4.9 uA about a mean of 25 nA at tt, for the rest of the run. The mean was right, but any
  window shorter than the run would have been a gamble. The three decks use Gear integration,
  which gives 22 to 29 nA in the same window without ringing.
- The noise bench's budget stopped with an error, because the power-down leaf's fully-on NMOS
  (the second inverter's, with no drain-source voltage) lists a negative thermal noise power of
  -5.6e-31 V^2, the kit's known fault. `tools/noise_budget.py` now leaves the leaf's NMOS out of
  the shares, as it does those of the test mux and the trim, and still bounds their listed sum
  in the total. The band at tt is 124.2 uV before and after the leaf.
- The first wake-up time was measured over the whole run, and so found the error's last crossing
  at the second PD edge (130 us). The measurement now ends before that edge.
