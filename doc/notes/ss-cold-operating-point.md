# AC benches found no operating point at ss_cold

After the output-stage change, the op of the stab and psrr benches at ss_cold failed in Newton,
gmin and source stepping. ngspice's fallback transient stopped before the CM loop had settled and
left Vref at 0.89-0.97 V, so the AC figures there described a circuit that was not at its working
point.

## Cause
The CM loop is slow compared with the default fallback ramp, and the core has a second state with
both pnp off that Newton can head for.

## Fix
Both benches now reach their operating point with `optran 0 0 0 100n 300u 0`, a 300 us transient
ramp, before the first op. Both print Vref at that point (vref_op_v in stab, vref_op in psrr): 1.000,
1.001 and 1.002 V at ss_cold, ff_hot and tt. The sign-off command notes that these operating points
came from a transient.
