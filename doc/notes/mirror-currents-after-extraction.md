# Mirror currents once the mirror is extracted

The op, top, noise and channel-pairs benches read the core's branch currents from device probes
inside the mirror (`@m.xana.xmirror.xma1.msky130_fd_pr__pfet_g5v0d10v5[id]` and its neighbours),
and the op bench took the bufn tail's headroom from XMN1's `[vdsat]`. Magic numbers the devices of
an extracted block anew (X0, X1, ...), so every one of those probes finds nothing once the mirror is
extracted, and its figures go missing.

## Fix

- The analog top passes the mirror's IA, IB, IOUT and ICM outputs through zero-volt sources (Via,
  Vib, Viout and Vicm) between the mirror's port and its load. The benches read
  `i(v.xana.via)` and so on, which the schematic and the extracted mirror share. On the load's side
  the nets keep their names (VA, VB, RP), and the output stage's input is now VCM.
- The current at the IA port also carries the displacement current of the cascode drains and their
  wiring. At each switch edge of the test multiplexer it spikes for about 2 ns, down to 2.18 uA at
  tt when E1 is made, while the units' own current stayed above 6.149 uA. A minimum taken from it
  reads the edge, not the core. The top bench and the channel pairs therefore take the lowest core
  current from a 5/5 PMOS copy in the bench, with its gate on VG and its drain to VSS through
  Vcore_sense. That is the size of the mirror's own replica of one unit, and its gate adds about
  0.05 pF to VG's 27 pF. Settled currents still come from the ammeters.
- bufn_tail_margin_v is XMN1's Vsd, from node voltages, less 0.44 V. That is the largest Vdsat
  that XMN1 showed on the schematic at the five corners at 27 C and at -40 and 85 C with 3.0 V
  (0.29 to 0.44 V).
- The unit tests fail on any device probe inside the array, the op-amp or the mirror. The output
  stage's tail (op) and the buffers' input pairs (loadstep) are still probed by name, because
  those blocks are still schematics.

## Check at tt

`signoff sim signoff/sisbar.toml BENCH --corner tt --samples 0`, on the schematics with the array
extracted, before and after the change:

| Figure | Before | After | Why it moved |
|---|---|---|---|
| op.vref_v | 1.0013 V | 1.0013 V | |
| op.icore_ua, ib_ua | 6.1617 uA | 6.1618 uA | 8 pA of junction leakage in the cascode branch, which the port current includes and the unit's drain current did not, and the transient's time steps |
| op.va_minus_vb_mv | 0.00016614 mV | 0.00016532 mV | time steps of the transient (0.8 nV) |
| op.bufn_tail_margin_v | 0.73864 V | 0.66602 V | the stated worst-case Vdsat of 0.44 V in place of tt's own 0.367 V |
| noise, every figure | | unchanged | icore_op_ua differs by 7.6 pA in the seventh digit |
| psrr, every figure | | unchanged | psrr_sweep_db at -40 C moved by 0.0001 dB |
| top, every row | | unchanged | tmode_shift_hot_high printed 0.0401 mV, one step of the 0.1 uV in which Vref is echoed, against 0.04 mV |
| top.icore_min_ratio | 0.9795 | 0.9777 | the uncascoded 5/5 copy dips slightly more than the cascoded unit did |
| top.icore_min_ratio, 85 C and 3.6 V | 0.9920 | 0.9883 | the same |
| top.tmode_peak_mv_e2 | 136.32 mV | 136.23 mV | the copy's gate on VG |

With the sources in the top and the old device probes in a copy of the op bench, icore_ua read
6.161745 uA against 6.161727 uA without the sources, and vref_v, va_minus_vb_mv and both buffer
offsets matched the run after the change to every digit. The small moves above therefore come from
the added sources' effect on the transient's time steps, not from the way the currents are read.
