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
tran 20n 203.7u
let vref = v(VREFP) - v(VREFN)
let vmid = (v(VREFP) + v(VREFN)) / 2

* end of each settling window, from the schedule in benches/include/tester.inc
set names = ( e1 e2 vrefp vrefn rm e1_from_vss vrefp_again e2_from_vrefp )
set nodes = ( xana.va xana.e2 vrefp vrefn xana.rm xana.va vrefp xana.e2 )
set starts = ( 36.85u 58.70u 70.55u 82.40u 124.25u 156.15u 168.00u 189.85u )
set ends = ( 37.85u 59.70u 71.55u 83.40u 125.25u 157.15u 169.00u 190.85u )

* test mode off after the pass through every channel, the reference for the shift
meas tran vref_v avg vref from=201.7u to=202.7u
meas tran vcm_v avg vmid from=201.7u to=202.7u
let vref_off = vref_v

* each channel, settled over the last microsecond of its window
let tpin_worst = 0
let shift_worst = 0
foreach k 1 2 3 4 5 6 7 8
  set name = $names[$k]
  set node = $nodes[$k]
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
end
echo "tpin_err_mv = $&tpin_worst"
echo "tmode_shift_mv = $&shift_worst"

* core current through every channel change (DR8): branch A, two units
let ia = abs(@m.xana.xmirror.xma1.msky130_fd_pr__pfet_g5v0d10v5[id]) * 2e6
meas tran icore_ua avg ia from=201.7u to=202.7u
meas tran icore_min_ua min ia from=17u to=202.7u
let ratio = icore_min_ua / icore_ua
echo "icore_min_ratio = $&ratio"
.endc
.end
