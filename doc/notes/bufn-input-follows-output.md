# bufn rang in common mode once its input was RN

bufn was sized with an ideal source on its input and gave 77 degrees of common-mode margin there.
In the closed circuit the stab bench gave bufn_cm 31 degrees at tt and 26 at ss_cold, and the CM
loop gave 48 degrees with RM observed.

## Cause
The input pair (four 1000/4 devices) had 10.8 pF of gate capacitance, and with its n-well on the
common source all of it sits between IN and the tail, which follows VREFN. IN is RN, which has only
about 100 kOhm to ground (the sink's 1/gm seen through the Miller network). RN therefore followed
bufn's own output, which put a pole near 150 kHz inside bufn's loop. A larger output capacitor only
moved the crossover. In the CM loop, RP carries bufp's 5.5 pF of gate capacitance and lagged RN by
about 40 degrees, and the 100 kOhm nulling resistor barely cancelled the right-half-plane zero
because the sink's 1/gm is 98 kOhm at tt.

## Fix
The pair is four 750/3 devices (0.51 mS at ss, 3.0 V and 85 C, supply slope near 45 uV/V). The
output stage adds 5 pF from RP to RN and 2.9 pF from RN to VSS, the nulling resistor is 200 kOhm
and the CM amplifier's tail is 1.5 uA. The stab bench then gave at least 67 degrees on every loop
at tt, ss_cold and ff_hot. Attempts on the way: a 250/1 pair (bufn_cm 52 degrees, but 93 uV/V of
supply slope), 10 pF from RP to RN (stable, but E2 observation then moved Vref by 2.6 mV because R2
times that capacitor leaves a 3.5 us tail), and 150 or 200 kOhm ahead of the RM channel (worse).
