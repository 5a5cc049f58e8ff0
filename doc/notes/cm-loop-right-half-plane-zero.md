# Common-mode loop did not settle after power-up

The first output stage had a 5 pF Miller capacitor from the sink gate SG to RN behind a 50 kOhm
nulling resistor, and a CM amplifier tail of 3 uA. In the first power-up transient at tt (core,
mirror, output stage and start-up in a scratch deck, no buffers) the R2 midpoint swung between 1.46
and 2.21 V with a period of about 100 us and never settled.

## Cause
The sink carries only 3 uA, so its 1/gm is about 80 kOhm. A nulling resistor below 1/gm leaves the
Miller capacitor's zero in the right half plane, here near 1 MHz, and the loop crossed over at
1.6 MHz. An AC run with a voltage probe at the CM amplifier's RM input gave -48 degrees of margin.

## Fix
The nulling resistor is 100 kOhm (above 1/gm at every corner), the Miller capacitor is 10 pF, and
the CM amplifier's tail is a quarter of ICMA (0.75 uA), which brings the crossover to about 100 kHz.
The same probe then gave 84, 93 and 76 degrees at tt, ss_cold and ff_hot. The loop is now covered by
the stab bench (pm_cm_deg, worst of test mode off and RM observed).

The loop was changed again once bufn sat on RN; the note on bufn's input explains the values that
are built now (200 kOhm, 1.5 uA, and the RP and RN capacitors).
