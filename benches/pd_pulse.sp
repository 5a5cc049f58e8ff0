SISBAR wake-up after a PD pulse

* One pulse of width pd_width once the core has settled from the supply ramp. Too short a pulse
* leaves the shifter where it was, and a middle width can leave VC high while VG is near its
* running level.
.param pd_width=1u t_pulse=70u

* supplies through their source impedance
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd})
Rlogic vlogic VDDD 50

.include benches/include/testmode_off.inc
.include spice/sisbar_analog.spice

* PD and PDB through the controller's output impedance, edges of 2 ns
Vpd pd_drive 0 pwl(0 0 {t_pulse} 0 {t_pulse + 2n} {vddd} {t_pulse + pd_width} {vddd} {t_pulse + pd_width + 2n} 0)
Rpd pd_drive PD 1k
Vpdb pdb_drive 0 pwl(0 0 10u {vddd} {t_pulse} {vddd} {t_pulse + 2n} 0 {t_pulse + pd_width} 0 {t_pulse + pd_width + 2n} {vddd})
Rpdb pdb_drive PDB 1k

.options method=gear
.csparam pd_width={pd_width}
.csparam t_pulse={t_pulse}

.control
save VREFP VREFN xana.pdh xana.vg xana.vc
tran 0.1u 260u
let vref = v(VREFP) - v(VREFN)

* shifter flip: PDH's peak during the pulse
let t_release = t_pulse + pd_width
meas tran pdh_peak_v max v(xana.pdh) from=$&t_pulse to=$&t_release

* VG and VC at the release
meas tran vg_release_v find v(xana.vg) at=$&t_release
meas tran vc_release_v find v(xana.vc) at=$&t_release

* wake-up: error 50 us after PD falls against the settled value, which is held to func's window
let t_check = t_release + 50u
meas tran wake_vref_v avg vref from=250u to=260u
meas tran vref_50us find vref at=$&t_check
let wake_err = abs(vref_50us - wake_vref_v) / abs(wake_vref_v) * 100
echo "wake_err_pct = $&wake_err"
.endc
.end
