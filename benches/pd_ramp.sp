SISBAR power-down across the supply ramp, and with VDDD absent

* PD rises halfway up the 10 us supply ramp and falls at t_wake. The controller's PD and PDB
* come from VDDD, so with VDDD absent both stay low and the shifter must stay "running".
.param logic_present=1 t_assert=5u t_wake=40u

* supplies through their source impedance; VDDD ramps with VDD or stays absent
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd * logic_present})
Rlogic vlogic VDDD 50

.include benches/include/testmode_off.inc
.include spice/sisbar_analog.spice

* PD and PDB from VDDD through the controller's output impedance
Vpd_state pd_state 0 pwl(0 0 {t_assert} 0 {t_assert + 2n} 1 {t_wake} 1 {t_wake + 2n} 0)
Bpd pd_drive 0 v = v(VDDD) * v(pd_state)
Rpd pd_drive PD 1k
Bpdb pdb_drive 0 v = v(VDDD) * (1 - v(pd_state))
Rpdb pdb_drive PDB 1k

* Gear integration: the trapezoidal rule rings point to point on the supply current after a PD edge
.options method=gear

.control
save VREFP VREFN vsup#branch v.xana.via#branch xana.pdh
foreach present 1 0
  alterparam logic_present = $present
  reset
  tran 0.1u 150u
  let vref = v(VREFP) - v(VREFN)
  let idd = -i(vsup) * 1e6
  let ia = i(v.xana.via) * 1e6

  * settled Vref, held to func's window in both runs
  meas tran wake_vref_v avg vref from=140u to=150u
  meas tran icore_ua avg ia from=140u to=150u
  echo "wake_vref_v_vddd$present = $&wake_vref_v"
  echo "icore_ua_vddd$present = $&icore_ua"

  * PD's state while asserted: PDH high with VDDD present, low with it absent
  meas tran pdh_v avg v(xana.pdh) from=30u to=40u
  echo "pdh_v_vddd$present = $&pdh_v"

  * standby current, then Vref 50 us after PD falls
  meas tran idd_window avg idd from=30u to=40u
  meas tran vref_50us find vref at=90u
  let err = abs(vref_50us - wake_vref_v) / abs(wake_vref_v) * 100
  if $present = 1
    echo "idd_pd_ua = $&idd_window"
    echo "wake_err_pct = $&err"
  else
    echo "idd_vddd0_ua = $&idd_window"
    echo "err_pct_vddd0 = $&err"
  end
end
.endc
.end
