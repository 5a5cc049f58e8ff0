# Core op-amp biased from its own output

The first cut of the folded cascode copied its sink and cascode bias currents from OUT inside the
op-amp, with two PMOS on OUT feeding the NMOS bias diodes. The circuit settled at the right
operating point (Vref 1.0019 V at tt), but the stability bench gave a return ratio of -19,700 at
0.1 Hz for the core loop, and the phase-margin measurement refused it as a positive-feedback loop.

## Cause

Those two PMOS closed a local loop from OUT through the sinks and back to OUT. A change of the
sink currents is common mode, so the PMOS load mirror cancels it at OUT except for its own ratio
error. The sign of what is left follows that ratio error, and here it made the amplifier's own
output conductance negative. OUT is the only high-impedance node, so the amplifier alone would
latch, and the core loop was stable only because its much larger transconductance overrides it.
The stability bench breaks the core loop between the op-amp output and the mirror gates, so the
broken loop contained an unstable local loop and Tian's return ratio came out negative.

## Fix

The bias currents are now two mirror outputs, ISINK and ICASC (1 uA each, compact units on VG),
and the op-amp keeps only the two NMOS diodes. The local loop then passes through the mirror and
the probe like every other path of the core. `signoff sim signoff/sisbar.toml stab --corner tt`
(schematic, array extracted) then gave pm_core 70.6 deg with the core loop crossing at 287 kHz,
and a return ratio of 94.5 dB at 0.1 Hz.
