SISBAR whole circuit with the tester stepping every channel

* supplies through their source impedance; VDDD settles before the tester releases RST_N
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd})
Rlogic vlogic vddd 50

* tester, controller in d_cosim, select drivers
.include benches/include/tester.inc

XANA VDD VSS VREFP VREFN tpin sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 sisbar_analog

* ADC reservoir and tester load
Cres VREFP VREFN 200p
Ctester tpin VSS 10p

.include spice/sisbar_analog.spice

.control
save VREFP VREFN tpin xana.va xana.e2 xana.rm
save @m.xana.xmirror.xma1.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 20n 257.7u
let vref = v(VREFP) - v(VREFN)
let vmid = (v(VREFP) + v(VREFN)) / 2

* break, make and end of each settling window, from the schedule in benches/include/tester.inc
set names = ( e1 e2 vrefp vrefn rm e1_from_vss vrefp_again e2_from_vrefp )
set nodes = ( xana.va xana.e2 vrefp vrefn xana.rm xana.va vrefp xana.e2 )
set breaks = ( 50.85u 72.70u 104.55u 116.40u 128.25u 180.15u 202.00u 213.85u )
set makes = ( 51.85u 73.70u 105.55u 117.40u 129.25u 181.15u 203.00u 214.85u )
set starts = ( 70.85u 102.70u 114.55u 126.40u 168.25u 200.15u 212.00u 243.85u )
set ends = ( 71.85u 103.70u 115.55u 127.40u 169.25u 201.15u 213.00u 244.85u )

* test mode off after the pass through every channel, the reference for the shift
meas tran vref_v avg vref from=255.7u to=256.7u
meas tran vcm_v avg vmid from=255.7u to=256.7u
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
echo "tpin_err_mv = $&tpin_worst"
echo "tmode_shift_mv = $&shift_worst"

* core current through every channel change (DR8): branch A, two units
let ia = abs(@m.xana.xmirror.xma1.msky130_fd_pr__pfet_g5v0d10v5[id]) * 2e6
meas tran icore_ua avg ia from=255.7u to=256.7u
meas tran icore_min_ua min ia from=17u to=256.7u
let ratio = icore_min_ua / icore_ua
echo "icore_min_ratio = $&ratio"
.endc
.end
