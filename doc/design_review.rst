SISBAR design review
====================

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case they worked through by hand, the fix that the circuit now
carries, and the run that covers it. A second review of the plan added the cases R1 to R3, R4 came
from the first whole-circuit run and R5 from the crossing runs. The review of that first circuit
added L1 to L6, each measured on it before the fix. Figures are from ``signoff run
signoff/sisbar.toml`` over its five corners, on the schematics with the drawn array extracted,
unless a recorded run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR1
     - One W3p40L3p40 pnp at 2.7 uA with R1 = 20 k and R3 = 200 k puts Vref 56 mV high, and
       10 kOhm units move R3/R1 in 5 % steps.
     - serious
     - Every resistor is a chain of one res_high_po unit (w = 1.41 um, l = 5.75 um, about
       1.6 kOhm). R1 is 13 units, R3 125 units (R3/R1 steps of 0.8 %), R2 204 units with k = 0.5
       (k R2/R3 steps of 0.49 %). tools/gen_array.py types out the array.
     - op and tempco at every corner (vref_27c, tc_box, tc_box_typ). Covered now.
   * - DR2
     - The CM amplifier output and RN are both high impedance, so the CM loop has two low poles
       and no margin.
     - serious
     - 10 pF Miller capacitor with a 200 kOhm nulling resistor from the sink gate to RN, 5 pF from
       RP to RN and 2.9 pF from RN to VSS; the CM amplifier tail is half of ICMA (1.5 uA).
     - stab, pm_cm_deg, worst of test mode off and RM observed: 64.9 deg at worst (ff_hot).
       Covered now.
   * - DR3
     - At ss_cold and 3.0 V a cascoded bufn tail has no headroom.
     - serious
     - IBN is an uncascoded PMOS in the mirror; bufn's pair n-well is tied to its common source.
     - op prints bufn_tail_margin_v (Vsd - Vdsat of the tail source). Covered now.
   * - DR4
     - ICMA is a sourced current, but the NMOS-input CM amplifier needs a sinking tail.
     - serious
     - ICMA enters an NMOS diode inside sisbar_outstage and is mirrored to the pair's tail.
     - op prints cm_tail_ua; top prints vcm_v (func_cm). Covered now.
   * - DR5
     - At ss_cold a buffer gm of 0.35 mS leaves 0.82 mV of load-step error.
     - minor
     - bufp's tail is 12 IBP units and bufn's tail (IBN) is 24 compact mirror units, about 72 uA.
     - loadstep at every corner, printing gm_bufp_ms and gm_bufn_ms. Covered now.
   * - DR6
     - At ff_hot bufp's offset moves 1.25 mV per volt of VDD (57 dB).
     - serious
     - bufp's input pair runs in weak inversion behind NMOS cascodes biased from its tail, and its
       load is a degenerated low-voltage cascode mirror, so no device of the buffer sees VDD.
     - psrr at every corner and, as the project row psrr_dc_crossing, at 3.0 and 3.6 V and -40 and
       85 C; the bench prints bufp_mv_per_v (at most 0.039 mV/V over the five corners). Covered now.
   * - DR7
     - The plan took the pair mismatch per device as per pair and used a resistor width that the
       kit does not have, leaving the sigma budget 1.3 estimator sigmas from the limit.
     - serious
     - Op-amp pair W L = 1600 um2 each (200/8); matched mirror units of W L = 400 um2; kit-width
       unit resistors.
     - vref_sigma in CI (30 samples at tt): 6.6 mV. ``make mismatch-recorded`` (30 samples at
       ss_cold and ff_hot, 200 at tt): 7.0, 6.4 and 7.7 mV. Covered now.
   * - DR8
     - Selecting E1 with TPIN at 0 V pulls VA low enough to cut the core current.
     - serious
     - The controller precharges TPIN to VREFN before E1 and to VSS before E2 (PRH and PRL).
     - top at every corner runs E1 from TPIN at VSS and E2 from TPIN at VREFP and prints
       icore_min_ratio: 0.67 at worst (ss_low_rc). ``make channel-pairs-recorded`` runs every
       ordered pair of channels at tt, ss_cold and ff_hot, outside CI: every pair met its rows, and
       the lowest core current ratio was 0.869. Covered now.
   * - DR9
     - With VDDD absent every level shifter keeps a random state and channels can close together.
     - serious
     - Each level shifter has a weak pull-down on its on side and gate capacitors that set its
       power-up direction; the benches hold RST_N low until VDDD settles.
     - startup, err_pct worst of VDDD present and absent, and tpin_leak_na. ``make
       vddd-late-recorded`` runs the startup bench with VDDD 100 us late at tt, ss_cold and ff_hot:
       no channel closed and every row was met (the note on VDDD arriving late). Covered now.
   * - DR10
     - Observing RM puts 10 pF through R2b on the CM loop's sense node.
     - serious
     - About 100 kOhm of res_high_po ahead of the RM channel.
     - stab pm_cm_deg with RM observed, and top's RM channel. Covered now.
   * - DR11
     - About 185 transient runs fit 30 minutes only if each takes under a minute.
     - minor
     - Benches save only what they measure. The whole-circuit benches simulate the array's
       extracted netlist with its coupling lumped to VSS, which runs four to eight times faster
       than Magic's netlist as it stands.
     - CI prints each sign-off run's time: about 220 s for signoff/sisbar.toml on 8 cores. Covered now.
   * - R1
     - Weak-inversion gm falls as I/T, so ss with high resistors at 3.0 V and 85 C settles slowest.
     - serious
     - Buffer tails sized for gm of at least 0.47 mS at that crossing.
     - project row load_settle_hot (loadstep at 85 C on every corner). Covered now.
   * - R2
     - The tester protocol allowed the loading TCK edge 5 ns after TLATCH rises, too short for the
       break and the precharge.
     - serious
     - The datasheet requires the first TCK rising edge at least 200 ns after TLATCH rises and
       TLATCH high at least 1 us, which leaves 800 ns of precharge.
     - top runs the protocol at exactly these limits (tools/gen_tester.py). Covered now.
   * - R3
     - A load-step "final" taken at the end of each period lets a slow buffer pass.
     - serious
     - Final is the settled Vref before the first edge, with the 200 pF connected, and every edge
       is measured against it.
     - loadstep through ``tools/measure.py settle``, with its unit tests. Covered now.
   * - R4
     - Found in the first top run: selecting RM with TPIN near VREFN draws current out of the R2
       midpoint, and Vref drops by that current times R2b until the CM loop and TPIN settle.
     - serious
     - The CM loop is damped (DR2) and the RM channel's settling window is 40 us in the tester
       protocol. A precharge near 1.65 V would shorten it and is not built.
     - top, tpin_err_mv and tmode_shift_mv: 0.042 mV and 0.085 mV at worst. Covered now.
   * - L1
     - The startup bench measured Vref against its own final value and divided by a signed final,
       so a core that never starts passed. With the kick device's drain left open, Vref stayed at
       -0.067 V at ss_cold and -0.097 V at tt, and the startup row read 0 %.
     - serious
     - The error is divided by the magnitude of the final value. The bench prints the settled Vref
       of both runs (VDDD present and absent) as vref_settled_v, and the project row startup_vref
       holds it inside func's window at every corner. The same slip is planted as fault_circuit
       (the kick's drain open, ``tests/faults/startup_kick_open.patch``).
     - startup_vref: 0.9994 to 1.0028 V. The faults check: with the fault planted, the settled Vref
       stays near 0 V and both startup_vref and startup fail. Covered now.
   * - L2
     - At ss, 3.6 V and 85 C the DC supply rejection was 52.4 dB. The start-up kick stayed partly
       on there (its gate at 0.78 V) and sank a supply-dependent current from VG, which moved the
       op-amp's input by 284 uV/V. bufp's tuned cancellation chain changed the sign of its own
       slope across the supply range (+0.37 to -0.35 mV/V).
     - serious
     - The start-up senses ISU on about 1 MOhm, so its threshold does not follow VDD, and kicks
       the op-amp's first-stage output with about 2 uA (new port N2). bufp's pair is cascoded and
       its load is a degenerated cascode mirror, with no cancellation. The mirror's matched
       cascodes are 40/4 so that IOUT keeps its headroom at 3.0 V and 85 C.
     - project row psrr_dc_crossing (3.0 and 3.6 V, -40 and 85 C, every corner): 67.0 dB at worst
       (ss_low_rc, 3.0 V, 85 C). psrr_dc: 80.3 dB at worst. Covered now.
   * - L3
     - Differential rejection at 100 kHz is about 0 dB at every corner, because the Miller
       capacitor holds VG to a node referenced to VSS above the core loop's crossover.
     - stretch
     - Not reached. Four attempts (capacitors from VG to VDD, a PMOS diode load, the Miller
       capacitor returned to VDD) gave -1.3 to 2.9 dB at tt. The note on the 100 kHz attempts
       records them. A core op-amp with a VDD-referenced internal node is needed.
     - psrr_100k (stretch, gates nothing): 0.15 dB at worst (ff_hot). Missed.
   * - L4
     - Vref sigma was 10.06 mV over 30 samples (84 % of the limit), and three sigma of VCM nearly
       filled func_cm's window, both mostly from the core op-amp's offset.
     - margin
     - The op-amp pair is 200/8 a side (1600 um2). A 400/8 pair gave 5.8 mV, but its capacitance on
       VA and VB let the make of E2 pull the core current down to 0.52 of its settled value at
       ss_low_rc. The note on mismatch contributions gives each block's share from runs and hand
       analysis.
     - vref_sigma: 6.6 mV over 30 samples at tt. The recorded mismatch runs (DR7): Vref sigma
       7.7 mV at most, and three sigma of VCM plus its offset 38.1 mV at most (tt, 200 samples),
       inside the 40 mV that leaves 20 % of func_cm's window. Covered now.
   * - L5
     - Changing channel disturbs Vref for up to about 20 us (E2 up by about 240 mV, RM down by
       about 180 mV at ss_cold). The settled rows allow it.
     - observation
     - No change. top prints each channel's peak disturbance (tmode_peak_mv_CHANNEL) and recovery
       time to within 0.5 mV (tmode_recovery_us_CHANNEL) for the datasheet.
     - top at every corner. Reported.
   * - L6
     - At ss, 3.6 V and 85 C test mode moved Vref by 0.68 mV, from E2. The make of E2 after its
       precharge to VSS throws Vref up by 170 mV, and R2 with the capacitance on RP and RN still
       held it 0.5 mV high at the end of the 20 us window. The start-up node does not rise during
       E2, so the cause is time.
     - serious
     - E2's settling window is 30 us in the tester protocol, and the first word is shifted in once
       Vref has settled from power-up.
     - project row tmode_shift_hot_high (top at 3.6 V and 85 C on every corner): 0.10 mV at worst.
       tmode_shift: 0.085 mV. Covered now.
   * - R5
     - Found in the crossing runs: at ss with low resistors, 3.0 V and -40 C the core started only
       after 62 us. The start-up kick entered N2, but the op-amp pair, with both inputs at 0 V,
       passed it on into the NMOS load, and the second stage could not pull VG past the mirror's
       threshold through its lower load resistor.
     - serious
     - The kick's output PMOS is two copies of its diode, which doubles the kick. Every row is also
       held at the two crossings of passives against transistors (ss_low_rc and ff_high_rc).
     - startup and startup_vref at ss_low_rc and ff_high_rc: 0.0094 % at worst. Covered now.
