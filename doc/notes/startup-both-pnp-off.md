# Core stayed with both pnp off at ss_cold

With the first start-up cell (kick device W/L = 1/10), the operating point at ss_cold (ss, 3.0 V,
-40 C, high resistors) settled with VA = VB = 0.29 V, 1.4 uA in each branch and no current in
either pnp. The output common mode was 0.39 V.

## Cause
While both pnp are off, VA and VB are the same IR3 drop, so the op-amp sees no error and its output
stage holds VG wherever RL and M5 put it. The kick device was meant to move VG from there, but at
Vgs = 2.1 V it sank only a few uA against the 104 kOhm load of the op-amp's second stage. At -40 C
Q2 needs about 0.46 V before it draws the nA that the op-amp can resolve, so the state with both
pnp off reaches up to about 2.2 uA a branch.

## Fix
The kick device is W/L = 4/4. The sense threshold (the 2.4 MOhm pull-up against a copy of ISU)
releases the kick at 0.9-1.2 uA of ISU, above the 0.55 uA that the stuck state can reach and below
the 1.3-1.8 uA of normal operation. The same operating point at ss_cold then gave VA = 0.82 V and
the output common mode at 1.64 V. The startup bench covers it from a 10 us ramp at every corner.
