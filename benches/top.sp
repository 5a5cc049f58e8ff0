SISBAR whole circuit with the tester stepping every channel and writing the trim

* supplies through their source impedance; VDDD settles before the tester releases RST_N
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd})
Rlogic vlogic vddd 50

* tester, controller in d_cosim, select drivers
.include benches/include/tester.inc

XANA VDD VSS VREFP VREFN tpin sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 pd pdb sisbar_analog

* ADC reservoir and tester load
Cres VREFP VREFN 200p
Ctester tpin VSS 10p

* core unit current: a copy of the mirror's 5/5 replica with its gate on VG
* The IA ammeter also carries the cascode drain's displacement current, spikes of a few ns at
* every switch edge, so the lowest core current is read from this copy instead.
Xsense core_sense xana.vg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5 ad=2.5 as=2.5 pd=11 ps=11
Vcore_sense core_sense VSS 0

.include spice/sisbar_analog.spice

.control
save VREFP VREFN VDD tpin xana.va xana.e2 xana.rm pd
save v.xana.via#branch vcore_sense#branch
save xana.xtrim.gate0 xana.xtrim.gate1 xana.xtrim.gate2 xana.xtrim.gate3 xana.xtrim.gate4 xana.xtrim.gate5
tran 20n 352.5u
let vref = v(VREFP) - v(VREFN)
let vmid = (v(VREFP) + v(VREFN)) / 2

* core current: branch A, two units, and the copy on VG
let ia = i(v.xana.via) * 1e6
let iunit = i(vcore_sense) * 1e6

* break, make and end of each settling window, from the schedule in benches/include/tester.inc
set names = ( e1 e2 vrefp vrefn rm e1_from_vss vrefp_again e2_from_vrefp )
set nodes = ( xana.va xana.e2 vrefp vrefn xana.rm xana.va vrefp xana.e2 )
set breaks = ( 50.85u 120.10u 199.35u 211.20u 223.05u 274.95u 296.80u 308.65u )
set makes = ( 51.85u 121.10u 200.35u 212.20u 224.05u 275.95u 297.80u 309.65u )
set starts = ( 70.85u 150.10u 209.35u 221.20u 263.05u 294.95u 306.80u 338.65u )
set ends = ( 71.85u 151.10u 210.35u 222.20u 264.05u 295.95u 307.80u 339.65u )

* test mode off at the reset code after the pass through every channel, the reference for the shift
meas tran vref_v avg vref from=350.5u to=351.5u
meas tran vcm_v avg vmid from=350.5u to=351.5u
let vref_off = vref_v

* each channel, settled over the last microsecond of its window
let tpin_worst = 0
let shift_worst = 0
foreach k 1 2 3 4 5 6 7 8
  set name = $names[$k]
  set node = $nodes[$k]
  set break = $breaks[$k]
  set make = $makes[$k]
  set start = $starts[$k]
  set end = $ends[$k]
  let tpin_error = abs(v(tpin) - v($node)) * 1e3
  meas tran tpin_err_tmp avg tpin_error from=$start to=$end
  meas tran vref_tmp avg vref from=$start to=$end
  let shift = abs(vref_tmp - vref_off) * 1e3
  echo "tpin_err_mv_{$name} = $&tpin_err_tmp"
  echo "tmode_shift_mv_{$name} = $&shift"
  if tpin_err_tmp > tpin_worst
    let tpin_worst = tpin_err_tmp
  end
  if shift > shift_worst
    let shift_worst = shift
  end

  * largest excursion from the test-mode-off Vref between the break and the end, signed
  meas tran vref_top max vref from=$break to=$end
  meas tran vref_bottom min vref from=$break to=$end
  let peak = (vref_top - vref_off) * 1e3
  if vref_off - vref_bottom > vref_top - vref_off
    let peak = (vref_bottom - vref_off) * 1e3
  end
  echo "tmode_peak_mv_{$name} = $&peak"

  * recovery: the last time after the make that Vref lies outside 0.5 mV of its settled value
  let make_time = $make
  let outside = abs(vref - vref_tmp) gt 0.5e-3
  let late = outside * time
  meas tran late_max max late from=$make to=$end
  let recovery = (late_max - make_time) * 1e6
  if recovery < 0
    let recovery = 0
  end
  echo "tmode_recovery_us_{$name} = $&recovery"
end

* PD_IN high while E1 is observed from TPIN at VSS, from the schedule in benches/include/tester.inc
* The controller masks PD while a channel is made, so PD stays low, and Vref and the core current
* over the pulse's last microsecond equal their values at the end of E1's window.
meas tran vref_pd_after avg vref from=294.95u to=295.95u
meas tran icore_pd_after avg ia from=294.95u to=295.95u
meas tran vref_pd avg vref from=291.95u to=292.95u
meas tran icore_pd avg ia from=291.95u to=292.95u
meas tran pd_high max v(pd) from=288.95u to=292.95u
let pd_vref_move = abs(vref_pd - vref_pd_after) * 1e3
let pd_icore_move = abs(icore_pd - icore_pd_after) / icore_pd_after * 100
echo "pd_mask_vref_mv = $&pd_vref_move"
echo "pd_mask_icore_pct = $&pd_icore_move"
echo "pd_mask_pd_max_v = $&pd_high"

* trim writes while E1 and E2 are observed, from the schedule in benches/include/tester.inc
* Each moves the code from the reset code to one unit of R3 more, settles, and returns. The
* channel's own window is the reference; TPIN must follow its node and, back at the reset code,
* Vref must return to its test-mode value.
set trim_names = ( e1 e2 )
set trim_nodes = ( xana.va xana.e2 )
set trim_refs = ( 70.85u 150.10u )
set trim_ref_ends = ( 71.85u 151.10u )
set trim_starts = ( 94.55u 173.80u )
set trim_ends = ( 95.55u 174.80u )
set back_starts = ( 118.25u 197.50u )
set back_ends = ( 119.25u 198.50u )
foreach k 1 2
  set name = $trim_names[$k]
  set node = $trim_nodes[$k]
  set ref = $trim_refs[$k]
  set ref_end = $trim_ref_ends[$k]
  set start = $trim_starts[$k]
  set end = $trim_ends[$k]
  set back_start = $back_starts[$k]
  set back_end = $back_ends[$k]
  meas tran vref_ref avg vref from=$ref to=$ref_end
  meas tran icore_ref avg ia from=$ref to=$ref_end
  meas tran vref_trim avg vref from=$start to=$end
  meas tran icore_trim avg ia from=$start to=$end
  meas tran vref_back avg vref from=$back_start to=$back_end
  let vref_move = (vref_trim - vref_ref) * 1e3
  let icore_move = (icore_trim - icore_ref) / icore_ref * 100
  let back = abs(vref_back - vref_off) * 1e3
  echo "trim_vref_move_mv_{$name} = $&vref_move"
  echo "trim_icore_move_pct_{$name} = $&icore_move"
  echo "tmode_shift_mv_{$name}_after_trim = $&back"
  if back > shift_worst
    let shift_worst = back
  end

  * read the written code back from the switch gates: a low gate leaves its segment in
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran vdd_end find v(VDD) at=$end
    meas tran gate_end find v(xana.xtrim.gate$bit) at=$end
    if gate_end < vdd_end / 2
      let code = code + weight
    end
    let weight = weight * 2
  end
  echo "trim_code_{$name} = $&code"

  let tpin_error = abs(v(tpin) - v($node)) * 1e3
  meas tran tpin_trim avg tpin_error from=$start to=$end
  meas tran tpin_back avg tpin_error from=$back_start to=$back_end
  echo "tpin_err_mv_{$name}_trim = $&tpin_trim"
  echo "tpin_err_mv_{$name}_after_trim = $&tpin_back"
  if tpin_trim > tpin_worst
    let tpin_worst = tpin_trim
  end
  if tpin_back > tpin_worst
    let tpin_worst = tpin_back
  end
end
echo "tpin_err_mv = $&tpin_worst"
echo "tmode_shift_mv = $&shift_worst"

* trim code at the reference, the reset code
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran vdd_end find v(VDD) at=351.5u
  meas tran gate_end find v(xana.xtrim.gate$bit) at=351.5u
  if gate_end < vdd_end / 2
    let code = code + weight
  end
  let weight = weight * 2
end
echo "trim_code_end = $&code"

* core current through every channel change and trim write (DR8)
meas tran icore_ua avg ia from=350.5u to=351.5u
meas tran iunit_ua avg iunit from=350.5u to=351.5u
meas tran iunit_min_ua min iunit from=17u to=351.5u
let ratio = iunit_min_ua / iunit_ua
let icore_min = icore_ua * ratio
echo "icore_min_ua = $&icore_min"
echo "icore_min_ratio = $&ratio"
.endc
.end
