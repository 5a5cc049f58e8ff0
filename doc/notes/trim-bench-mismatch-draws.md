# Trim bench decks drew different mismatch

In the first mismatch run of the trim bench (tt, 10 fixed-seed samples, schematic with the array
extracted), Vref after the controller's write and Vref of the sweep at the same code and the same
27 C disagreed by -20 to +7.7 mV from sample to sample. Without mismatch the two agreed to a few
microvolts. The trimmed TC and Vref rows were then judged on a circuit other than the one trimmed.

## Cause
The kit draws each device's mismatch in the order in which ngspice instantiates the devices. The
write deck ran the d_cosim controller (an XSPICE instance and its bridges), while the sweep decks
drove the trim pins from fixed sources. The device lists differed, so the same seed gave the same
transistor a different draw in each deck.

## Fix
Every deck of a sample now holds the same devices in the same order. The sweeps keep the tester's
pads and drivers and put one bridge instance in the controller's place, its outputs held at the
code written, which the written deck reads back from the analog top's trim pins. The digital
instances draw no mismatch. The bench fails when Vref after the write and the sweep's Vref at the
trim temperature differ by more than 200 uV. In the same run after the
fix they agreed within 2.6-3.6 uV in every sample.
