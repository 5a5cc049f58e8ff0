SISBAR power-down current and wake-up from a drifted common mode

* PD is asserted from the start, released at 20 us and asserted again from the running state at
* 150 us.

* supplies settled, through their source impedance
Vsup vsup 0 {vdd}
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 {vddd}
Rlogic vlogic VDDD 50

.include benches/include/testmode_off.inc
.include spice/sisbar_analog.spice

* PD and PDB through the controller's output impedance, edges of 2 ns
Vpd pd_drive 0 pwl(0 {vddd} 20u {vddd} 20.002u 0 150u 0 150.002u {vddd})
Rpd pd_drive PD 1k
Vpdb pdb_drive 0 pwl(0 0 20u 0 20.002u {vddd} 150u {vddd} 150.002u 0)
Rpdb pdb_drive PDB 1k

* Gear integration: the trapezoidal rule rings point to point on the supply current after a PD edge
.options method=gear

* outputs after a long power-down: the reservoir still holds 1 V, its common mode has sunk to VSS
.ic v(VREFP)=1.0 v(VREFN)=0

.control
save VREFP VREFN vsup#branch v.xana.via#branch xana.vg xana.vc
tran 0.1u 200u
let vref = v(VREFP) - v(VREFN)
let vmid = (v(VREFP) + v(VREFN)) / 2
let idd = -i(vsup) * 1e6
let ia = i(v.xana.via) * 1e6

* standby current: from the drifted start, then after power-down from the running state
meas tran idd_drift avg idd from=15u to=20u
meas tran idd_sleep avg idd from=190u to=200u
meas tran icore_pd_ua avg ia from=190u to=200u
echo "idd_pd_drift_ua = $&idd_drift"
echo "idd_pd_sleep_ua = $&idd_sleep"
let idd_worst = idd_drift
if idd_sleep > idd_worst
  let idd_worst = idd_sleep
end
echo "idd_pd_ua = $&idd_worst"

* running state before the second power-down, for scale
meas tran idd_run_ua avg idd from=140u to=150u
meas tran icore_ua avg ia from=140u to=150u
meas tran vcm_v avg vmid from=140u to=150u

* wake-up: error 50 us after PD falls against the settled value, which is held to func's window
meas tran wake_vref_v avg vref from=140u to=150u
meas tran vref_50us find vref at=70u
let wake_err = abs(vref_50us - wake_vref_v) / abs(wake_vref_v) * 100
echo "wake_err_pct = $&wake_err"

* wake-up time: from PD's fall to Vref's last entry into 1 % of its settled value
let err_run = abs(vref - wake_vref_v) / abs(wake_vref_v) * 100
meas tran t_within when err_run=1 cross=last from=20u to=140u
let wake_time = (t_within - 20u) * 1e6
echo "wake_time_us = $&wake_time"

* outputs 50 us into the second power-down: the reservoir's difference and the common mode
meas tran vref_asleep find vref at=200u
meas tran vcm_asleep_v find vmid at=200u
let hold_drift = (vref_asleep - wake_vref_v) * 1e3
echo "vref_hold_drift_mv = $&hold_drift"

* pull-ups at the end of the first power-down
meas tran vg_pd_v find v(xana.vg) at=19u
meas tran vc_pd_v find v(xana.vc) at=19u
.endc
.end
