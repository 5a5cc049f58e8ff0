# Trim bench sweep points

With the op-amp and the mirror extracted, the trim bench took 5438 s of the sign-off run's CPU
time (15 runs, up to 437 s each), over half of the whole, and `.ci/run` took 28 minutes with other
simulations sharing the machine. Each run holds three sweeps of 26 temperatures, and each
temperature is a power-up of the whole circuit over 100 us.

## Cause
The box TC takes only the highest and the lowest Vref. Between them, the 5 C grid only places
those two points.

## Fix
Each sweep now runs at 10 C steps (-40 to 80 C, and 85 C), and then at the 5 C points either side
of its highest and lowest Vref. On the 42 sweeps of that sign-off run, read back at those points
only, the box TC differed from the 5 C grid's by at most 0.0003 ppm/C (the difference is Vref at
27 C, which is interpolated). The 10 C grid alone read up to 0.096 ppm/C low. `signoff sim
signoff/sisbar.toml trim --corner tt --samples 0` gave the same figures as before to the printed
digits (tc_untrimmed 17.671, tc_trimmed 17.416, tc_two_temp 16.916 ppm/C) in 3 min 24 s.
