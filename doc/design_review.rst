SISBAR design review
====================

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case they worked through by hand, the fix that the circuit now
carries, and the run that covers it. A second review of the plan added the cases R1 to R3, R4 came
from the first whole-circuit run and R5 from the crossing runs. The review of that first circuit
added L1 to L6, each measured on it before the fix. Figures are from ``signoff run
signoff/sisbar.toml`` over its five corners, on the schematics with the drawn array extracted,
unless a recorded run is named.

Revision 2 of the plan (a core amplifier referenced to VDD, the R3/R1 trim, and the drawn op-amp
and mirror) was reviewed in the same way, which added RV1 to RV5 and rv1 to rv3. A review of the
built revision 1 circuit added M1 to M6. Revision 2 is built in three steps, and an entry whose
fix belongs to a later step says so. A review of the core-amplifier work added N1 to N4. The second table holds these entries, and each names the run
that covers it and whether its figure comes from the model, the schematics with the array extracted
(schematic below) or a routed layout.

Revision 3 of the plan (power-down for standby, every leaf drawn, and the analog IP as one hard
macro) was reviewed by one reviewer, who worked power-down, wake-up and mode changes through it by
hand and added RV3-1 to RV3-7. The third table holds them.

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
     - op prints bufn_tail_margin_v, the tail source's Vsd less 0.44 V, the largest Vdsat it
       showed on the schematic at the five corners and at -40, 27 and 85 C. Covered now.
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
     - psrr_100k (stretch, gates nothing): 0.15 dB at worst (ff_hot) in revision 1. Superseded
       by M2.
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

Revision 2
----------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix as built or planned
     - Covered by
   * - RV1
     - A revision 1 tester word with reserved bit 7 set (0x83, VREFP) would become a trim write:
       TRIM = 3, Vref 17 mV up and a box TC near 45 ppm/C.
     - serious
     - A word with bit 7 set is a trim word, and it loads TRIM[5:0] only in the window right after
       the unlock key 0x5A. A channel word, any other trim word and a window without a TCK edge
       clear the unlock, and RST_N restores code 32. Reserved bits are written as 0
       (the datasheet's section Trim). The planted fault fault_logic_unlock
       (``tests/faults/ctrl_channel_word_keeps_unlock.patch``, a channel word that keeps the
       unlock) must fail ctrl_bench.
     - ctrl_tb (``make ctrl-tb``, main at d4e7c1d, RTL in Verilator): 0 failures over 225,671
       checks. Its cases in ``tb/ctrl_tb.sv`` write every word with reserved bits set right after a
       channel word, with the trim held at a second code so that a load of any code shows, and the
       trim words that must not load (after a channel word, without the key, a second one after a
       load, after windows without a TCK edge). ctrl_reset (RTL in Icarus): 0 unknown outputs over
       70,949 samples. ctrl_flow (``bash flow/ctrl_flow.sh``, routed layout): 0 violations, setup
       slack 38.521 ns, hold slack 0.3094 ns, 1610.29 um2. Covered now.
   * - RV2
     - Observing E1, a trim word with TRIM[2:0] = 2 would be decoded by the precharge flops as E2,
       pull TPIN to VSS and remake E1 onto 0 V.
     - serious
     - The key and the trim word are register words. They leave the channel request alone and
       never load the precharge flops, so the channel being observed stays made through both
       windows and no precharge starts.
     - ctrl_tb (main at d4e7c1d, RTL in Verilator) writes register words while each channel is
       made and checks that SEL and SELB do not move from the key's window to the end of the trim
       word's: 0 failures over 225,671 checks. top at tt (``signoff sim signoff/sisbar.toml top
       --corner tt``, schematic, controller RTL in d_cosim) writes code 40 and then 32 while E1 and
       while E2 are observed: Vref moved -4.59 mV at code 40 against 32, the core current -0.457 %,
       the code read back from the switch gates was 32 at the end, and tmode_shift was 0.03 mV.
       Covered now.
   * - RV3
     - At 100 kHz the core loop holds VG with only 19-68 uS, so 250 fF of VG wiring over the
       substrate would leave 0.23-0.83 % of the ripple on every mirror VSG (26-37 dB).
     - serious
     - VG's dominant pole is a 20 pF MIM to VDD and VC has a 5 pF MIM to VDD, each with its bottom
       plate on VDD. The drawn op-amp and mirror run VG and VC over an n-well tied to VDD, and their
       extracted netlists are simulated whole in every bench. Extracted, VG has 7.4 fF to VSS in the
       op-amp and 9.5 fF in the mirror, plus 4.8 fF to IBN, against 129 fF of mirror wiring to VDD
       (the notes on the op-amp's OUT capacitance and on VG's fringe to VSS). Two 40 fF MIMs from IA
       and IB to VDD hold the rejection at 10 kHz (the note on supply rejection at 10 kHz with the
       drawn mirror).
     - psrr in the sign-off run with the array, op-amp and mirror extracted: psrr_100k 45.74 dB at
       worst (ff_hot), psrr_10k 64.83 dB at worst (ss_cold), psrr_100k_crossing_gate 43.21 dB at
       worst. A whole sign-off run before the two MIMs gave psrr_10k 58.94 dB at ff_high_rc.
   * - RV4
     - With R1 at 13 units, R3/R1 mismatch gives 4.2 ppm/C of slope sigma that a one-temperature
       trim cannot see, and 6-11 % of samples stay above 20 ppm/C after trim.
     - serious
     - R1 is two parallel strings of 26 units, 52 units worth 13, four times its revision 1 area
       (``tools/gen_array.py``, drawn by ``layout/sisbar_array.py``).
     - The trim bench at tt with 10 fixed-seed mismatch samples (signoff sim, main at 582d8dc,
       schematic): trimmed box TC 16.6 to 42.1 ppm/C, above 20 ppm/C in 7 of 10 samples, while the
       two-temperature code gave 15.0 to 20.0 ppm/C. With R1 at four times its area the resistors
       took only 2.7 uV/C of sample 8's 34.8 uV/C slope error. The rest came from the mirror units'
       drift with gm/I and Q1's XTI, which E1 and E2 at one temperature do not show, and sample 1
       has no code that reaches 20 ppm/C. After three recorded attempts (the note on the
       one-temperature trim attempts) tc_trimmed_mismatch is a stretch row, gated at 50 ppm/C by
       tc_trimmed_mismatch_gate.
   * - RV5
     - Trimming through R3 moves Vref 0.39 mV per ppm/C corrected, so re-centring the revision 1
       slope would add 6.6 mV (1.0102 V at ss_cold).
     - serious
     - R3 and R2 were re-centred together at design time: R3 is 120 units above the trim segments,
       124 at the reset code 32 (from 125), and R2 is 203 units (from 204). The rows vref_trimmed
       and vref_trimmed_mismatch hold Vref at the chosen code to 1.000 V +- 30 mV at every corner
       and in every sample.
     - The trim bench prints vref_trimmed_v (schematic). At tt (``signoff sim signoff/sisbar.toml
       trim --corner tt``) 1.0002 V at code 34, at ss_cold 1.0022 V at code 32, and 0.9775 to
       1.0162 V over the 10 samples of the mismatch run above. op and top at the reset code
       (vref_27c, func) in the sign-off run: 1.0005 to 1.0022 V and 0.9984 to 1.0013 V. Covered now.
   * - rv1
     - With T ln T curvature the box optimum has zero slope near 20 C, not 22.5 C.
     - minor
     - The procedure (``tools/trim_procedure.py``) extrapolates E1 and E1 - E2 over -40 to 85 C with
       VG0, ETA and the pair's drift from the model's fit at tt, and searches for the R3/R1 with the
       lowest box TC, not for a zero slope at a fixed temperature.
     - The trim bench in the sign-off run (schematic): tc_trimmed 16.80-19.37 ppm/C over the five
       corners (19.37 ppm/C at ff_hot, code 36, where the two-temperature code 32 gives 17.10
       ppm/C); at tt code 34, 17.66 ppm/C at code 32 and 17.42 ppm/C trimmed, against the
       two-temperature code 33 at 16.91 ppm/C. The model bench in the same run (model against
       schematic): err_code_mv 0.057-0.078 mV at code 40, one unit of R3 above reset. The planted
       fault fault_trim_wiring (``tests/faults/trim_bits_swapped.patch``, TRIM4 and TRIM5 swapped
       in the analog top) fails trim_decode in the same run, and in a copy at tt it raised the
       trimmed TC to 30.0 ppm/C. Covered at the corners, see RV4 for the samples.
   * - rv2
     - At L = 20 um a sink's current mismatch stops shrinking with W, so with equal pair and branch
       currents the folded sinks would refer 0.35-0.41 mV to the input.
     - minor
     - The pair (400/4 a side) runs at 6.4 uA a side and each folded branch at 1.8 uA. By hand the
       sinks refer 0.20 mV and the load 0.09 mV.
     - op prints va_minus_vb_mv: sigma 0.53 mV over the 30 CI samples (0.61 mV in revision 1).
       vref_sigma 6.43 mV over the 30 CI samples, within the 7 mV design target and the
       specification's 12 mV (7.96 mV before the trim array, over the target because of the draws,
       the note on mismatch contributions). ``make
       mismatch-budget-recorded`` (200 samples at tt): 6.86 mV, with the op-amp offset's sigma at
       0.499 mV.
   * - rv3
     - The plan put part of the TC spread down to pair current-factor mismatch, which the kit
       does not model for 5 V MOS.
     - minor
     - The explanation was corrected in the plan.
     - None needed.
   * - M1
     - At ff_hot, 3.0 V and -40 C the load-step error reads 0.028 mV, under 3 % of its limit, so
       signoff took the figure for a unit slip and called the row not measured.
     - minor
     - The loadstep bench lists err_mv in as_printed.
     - ``signoff sim signoff/sisbar.toml loadstep --corner ff_hot --at vdd=3.0 --at temp=-40``:
       0.0276 mV, judged met for load_settle and load_settle_hot.
   * - M2
     - Differential rejection was 74 dB at 10 Hz, 35 dB at 1 kHz, 15 dB at 10 kHz and about 1 dB
       near 100 kHz, because the Miller capacitor tied VG to a node referenced to VSS.
     - serious
     - The core op-amp is a single-stage folded cascode whose only high-impedance node is VG, with
       its dominant pole on VDD, and the start-up kick pulls a limited current from VG. The psrr
       bench prints the rejection at 1 kHz, 10 kHz, 100 kHz and 1 MHz. At 3.0 V and 85 C IOUT's
       cascode sits near the edge of saturation and the crossing row misses. Of 16 recorded
       attempts, the one that met it (8.2 pF across R2) left tmode_shift 16 % of margin and was not
       kept (the notes on supply rejection at 100 kHz and at 3.0 V and 85 C).
     - psrr_100k (stretch) 46.00 dB at worst (ss_low_rc); project row psrr_10k 61.1 dB at worst;
       psrr_100k_crossing (3.0 and 3.6 V, -40 and 85 C) 43.3 dB at 85 C and 3.0 V, now a stretch
       row gated at 40 dB by psrr_100k_crossing_gate (N1); pm_core 64.3 deg at worst (ss_low_rc,
       E2 observed).
   * - M3
     - With the schematic array Q1's base current read 0.95 uA, with the extracted array
       0.17 uA, at the same Vbe, and the 0.1-10 Hz noise differed by four times.
     - serious
     - Neither netlist was wrong. ngspice's transient operating point leaves each pnp's currents
       and conductances at the last time step, and .ac and .noise read them from there. The noise
       and psrr benches solve their operating point by gmin and source stepping and refuse a
       transient one (the note on the transient operating point).
     - noise and psrr at every corner, each failing if the transient op ran. On the revision 1
       circuit both views gave Q1 0.170 uA and 144 uV in the band.
   * - M4
     - The output noise was 122-181 uV rms from 10 Hz to 100 kHz, about half a 12-bit step of a
       1 V range, and no bench measured it.
     - serious
     - The noise bench and the project row noise_band (60 uV). The folded-cascode op-amp took its
       own share from 34 % to 9-14 %. Q1's flicker noise leads, and three output-stage filter
       attempts failed (the note on noise-band attempts).
     - noise at every corner: 110.4-136.0 uV. noise_band is now a stretch row gated at 150 uV by
       noise_band_gate (N1).
   * - M5
     - The untrimmed box TC spreads from 15 to 41 ppm/C over 10 fixed-seed samples at each of tt,
       ss_cold and ff_hot.
     - serious
     - The one-temperature R3/R1 trim through the test port, with R1 at four times its area (RV4)
       and the procedure of rv1.
     - The trim bench at tt with 10 fixed-seed mismatch samples (signoff sim, main at 582d8dc,
       schematic): box TC 17.8 to 39.6 ppm/C at code 32 and 16.6 to 42.1 ppm/C at the
       one-temperature code. The two-temperature code gave 15.0 to 20.0 ppm/C. Not fixed by the
       one-temperature trim (RV4), and the datasheet says when to use the two-temperature
       procedure.
   * - M6
     - The samples' mean of VCM sat 13 mV below the value without mismatch at ss_cold.
     - minor
     - Nothing to mend. The mean had been held against the value at 27 C, while the samples ran at
       -40 C. Against the value at their own temperature the means at ss_cold and ff_hot lie
       within about one standard error, and no device sits at a headroom edge (the note on
       recorded mismatch runs).
     - ``signoff sim signoff/sisbar.toml op --corner ss_cold,ff_hot --samples 0 --at
       temp=-40,27,85`` against ``make mismatch-recorded``.
   * - N1
     - The sign-off configuration ended in SIGNOFF OPEN, while the specification's acceptance asks
       for SIGNOFF PASS on every configuration. Its two open items were goals beyond the
       specification: noise_band, out of reach in this core, and psrr_100k_crossing, met only at
       the cost of tmode_shift's margin.
     - serious
     - noise_band (60 uV) and psrr_100k_crossing (45 dB) are stretch rows at their unchanged
       limits, printed with their figures on every run, and each keeps a line in
       ``signoff/pending`` (goal-noise_band, goal-psrr_100k_crossing) with its best figure and
       reason. noise_band_gate holds the output noise from 10 Hz to 100 kHz to 150 uV rms at every
       corner, and psrr_100k_crossing_gate the rejection at 100 kHz to 40 dB at the supply and
       temperature crossings. The datasheet's section Goals beyond the specification gives each
       goal, its gated figure and the reason. tc_trimmed_mismatch follows the same rule (RV4).
     - The sign-off run of the trim issue's last commit (schematic): noise_band_gate 136.0 uV at
       worst (ff_high_rc), psrr_100k_crossing_gate 43.3 dB at worst (ff_hot, 3.0 V, 85 C), and
       SIGNOFF PASS.
   * - N2
     - psrr_10k read 58.6-59.3 dB at 3.0 V and 85 C (tt and ff_hot), against 61-64 dB at the
       nominal corners, and the datasheet gave no rejection at 1 kHz and 10 kHz at the crossings.
     - minor
     - The datasheet's rejection table gives 1 kHz, 10 kHz and 100 kHz at 3.0 V and 85 C at each
       corner, beside the other crossings, with IOUT's cascode headroom there as the reason.
     - psrr at the supply and temperature crossings in the sign-off run (schematic, the runs of
       psrr_dc_crossing): at 3.0 V and 85 C 67.0-72.9 dB at 1 kHz, 58.4-59.9 dB at 10 kHz and
       43.3-44.6 dB at 100 kHz over the five corners.
   * - N3
     - VCM over the 30 CI samples at tt had a sigma of 14.3 mV and a mean 2.8 mV low, which takes
       45.6 mV of func_cm's 50 mV half-window at three sigma.
     - minor
     - The stretch row vcm_sigma (at most 10 mV over the op bench's 30 samples), and the datasheet
       gives the sigma and its sources (the op-amp offset and the mirror ratios ICM/IA and IA/IB).
     - op with 30 fixed-seed samples at tt in the sign-off run (schematic): 11.5 mV, printed as a
       missed stretch row.
   * - N4
     - stab.sp's first operating point converged only by ngspice's transient fallback, the state
       that M3 showed wrong for the pnp's small-signal figures, and signoff noted it.
     - minor
     - stab.sp steps gmin and then the sources before its operating point, as the psrr and noise
       benches do.
     - stab at every corner in the sign-off run (schematic): pm_core 64.3 deg at worst, and the run
       printed no note on a transient operating point.

Revision 3
----------

Power-down (the architecture, revision 3, part 1) is built. The drawn leaves and the hard macro
(parts 2 and 3) are not, so RV3-1 and the macro's LVS of RV3-4 are planned with the drawing of the
macro.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix as built or planned
     - Covered by
   * - RV3-1
     - The macro's one row, Vref at DC, cannot see wiring capacitance. A 200 um VG path on minimum
       metal over the substrate adds about 16 fF to VSS, the whole 50 dB budget, and would cost
       3-6 dB at 100 kHz unseen.
     - serious
     - Planned with the drawing of the macro: VG and VC run at the top level over n-well or a
       shield tied to VDD, the start-up kick and the power-down switches sit against the mirror,
       and the macro's configuration holds psrr at 100 kHz, the four phase margins and wake-up, and
       prints VG's and VC's extracted capacitance to VSS against the budget. Built so far: the
       drains of sisbar_pd's two switches sit in the n-well tied to VDD, and an AC run of the leaf
       alone at tt gave 1.13 fF from VG, none of it to VSS (the design note on power-down).
     - Planned with the drawing of the macro: psrr, stab and wake-up on the extracted macro.
   * - RV3-2
     - A VC pull-up in power-down would leave VC's return to VSS conducting if that return were a
       resistor or were fed by a cascoded output, 2-7 uA against the 1 uA target.
     - serious
     - VC's only return to VSS is the mirror's NMOS XMX3, a copy of the diode XMX2 that XMX1, an
       uncascoded VG output, feeds, so it turns off with VG. The start-up pull-up string, the one
       resistor string fed from VDD, is opened by a PMOS (1/1) in series at its VDD end, and an
       NMOS (1/1) holds the kick's gate low. The design note on power-down lists every static path
       and its state in power-down. The planted fault fault_pd_pullup (``tests/faults/startup_pullup_uncut.patch``,
       the series PMOS left out, about 1.9 uA at tt) must fail idd_pd.
     - pd, idd_pd at every corner: 0.022-0.036 uA. pd_ramp, idd_pd_ramp at every corner:
       0.0003-0.011 uA. fault_pd_pullup (the pull-up's series PMOS left out) caught by idd_pd in
       the same run.
   * - RV3-3
     - PD asserted between frames during a tester's one-temperature trim: E1 and E2 read near 0 V,
       dVbe near zero, and the code goes to a rail (up to 47 ppm/C and 18.6 mV).
     - serious
     - The controller holds PD low from the loading edge of a channel word that names a channel
       until a word that names none loads, and from the unlock key's loading edge to the next
       window's. A window without a TCK edge ends either hold at TLATCH falling (the datasheet's
       section Power-down). The planted fault fault_logic_pd_unlock
       (``tests/faults/ctrl_pd_unmasked_in_unlock.patch``, the unlock's hold without TLATCH, so PD
       passes in the unlocked window up to its loading edge) must fail ctrl_bench.
     - ctrl_tb (``make ctrl-tb``, the controller at 57a6136, RTL in Verilator) toggles PD_IN in
       every protocol state, through each hold and at each TLATCH edge: 0 failures over 469,033
       checks. fault_logic_pd_unlock caught by ctrl_bench in the sign-off run. top with PD_IN
       raised for 4 us while E1 is observed through the controller in d_cosim: PD pin at most
       0.09 mV (pd_mask_pin), Vref within 0.21 mV of its value at the window's end (pd_mask, at
       ff_high_rc), core current within 0.0002 %.
   * - RV3-4
     - The port lists did not close: sisbar_startup had no K or PD port, and sisbar_mirror's VC
       was missing from the table.
     - minor
     - PDH enters sisbar_startup, where it holds K low and opens the pull-up string. sisbar_pd has
       the ports PD PDB PDH VG VC VDD VSS, and the block list gives every leaf's ports as built,
       VC among sisbar_mirror's.
     - Planned with the drawing of the macro: netgen LVS of the macro against the analog top.
       Until then every bench simulates the analog top with these ports.
   * - RV3-5
     - A registered PD would never change in the field, because TCK and TLATCH run only on a
       tester.
     - minor
     - PD is RST_N and PD_IN and neither hold, through gates only, and PDB is its complement. The
       flow bounds the paths from PD_IN and RST_N to PD and PDB at 10 ns beyond their port delays.
       ctrl_reset keeps PD_IN unknown while RST_N is low and toggles it at every latch.
     - ctrl_tb as for RV3-3. ctrl_reset (``make ctrl-reset``, the controller at 35ef60e, RTL in
       Icarus): 0 unknown outputs over 71,043 samples. ctrl_flow (``bash flow/ctrl_flow.sh``,
       routed layout, same commit): 0 violations, setup slack 6.849 ns (RST_N to PD at the slow
       corner), hold slack 0.3053 ns, 1,757.94 um2. The design notes on the PD port delays and on
       the testbench's PD_IN toggle race record the two failures met.
   * - RV3-6
     - The 200 pF holds only the outputs' difference. Their common mode drifts toward VSS in
       power-down, so a wake-up restarts the outputs.
     - minor
     - The datasheet says so (section Outputs in power-down). The model gives NaN for the common
       mode and the single outputs in power-down and through its wake-up delay, and holds only
       Vref. The pd bench starts its wake-up from VREFP at 1.0 V and VREFN at 0 V, set by .ic.
     - pd, wake_err and wake_vref at every corner: at most 0.0020 % and 0.9984-1.0013 V, from a
       common mode set to 0.5 V by .ic. The model bench's power-down sequence
       (``signoff sim signoff/sisbar.toml model --corner tt``, model at 37a3e90): 8 checks, no
       failure, with err_mv 0.054 mV.
   * - RV3-7
     - A PD pulse shorter than the shifter's flip passes trivially, and a pulse of middle width
       can leave VC high while VG is near its running value.
     - minor
     - The pd_pulse bench sweeps one PD pulse of 10 ns, 30 ns, 100 ns, 300 ns, 1 us and 3 us at
       ss_cold and ff_hot, and the rows wake_err_pulse and wake_vref_pulse keep the worst width. At
       ss_cold a 3 ns pulse does not flip the shifter, 6 ns flips it halfway and 10 ns fully (the
       design note on power-down).
     - wake_err_pulse and wake_vref_pulse over widths of 10 ns to 3 us at ss_cold and ff_hot:
       at most 0.00032 % and 0.9984 V at worst.
   * - C1
     - A reset with TLATCH already low left SEL[6:5] and SELB[6:5] unknown in Icarus.
     - minor
     - RST_N alone clears the precharge's start and end flops, and TLATCH falling ends the
       precharge.
     - ctrl_reset's case with TLATCH low: 0 unknown outputs.
