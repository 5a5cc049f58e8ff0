# Model: buffer output resistance against temperature

The first model took each buffer's closed-loop output resistance at 27 C only. Under the load step's
average current (0.25 uA from VREFP into VREFN) it then missed the transistors by 0.20 mV at tt and
0.23 mV at ss_cold, both at 85 C.

Each buffer's output resistance is about 1/gm of its input pair, and the pairs run in weak
inversion, where 1/gm grows with absolute temperature. The whole circuit's Vref fell by 0.58 mV at
-40 C and by 0.87 mV at 85 C under that load, against the model's constant 0.74 mV.

The buffer block now gives the output resistance at each of its six temperatures, and the model
carries a linear coefficient for each buffer (ROUT_P_TC, ROUT_N_TC). The same comparison at ff_hot
then gave 0.063 mV (`signoff sim signoff/sisbar.toml model --corner ff_hot`, schematic with the
array extracted).
