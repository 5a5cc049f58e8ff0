SISBAR operating point after power-up

* supplies through their source impedance
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd})
Rlogic vlogic VDDD 50

.include benches/include/testmode_off.inc
.include benches/include/pd_off.inc
.include spice/sisbar_analog.spice

.control
save VREFP VREFN xana.va xana.vb xana.ibn VDD
save v.xana.via#branch v.xana.vib#branch v.xana.viout#branch v.xana.vicm#branch
save @m.xana.xoutstage.xmt.msky130_fd_pr__nfet_g5v0d10v5[id]
save xana.rp xana.rn
tran 0.2u 150u
let vref = v(VREFP) - v(VREFN)
let vmid = (v(VREFP) + v(VREFN)) / 2
meas tran vref_v avg vref from=140u to=150u
meas tran vcm_v avg vmid from=140u to=150u

* core state: branch A current and the op-amp's balance
let ia = i(v.xana.via) * 1e6
meas tran icore_ua avg ia from=140u to=150u
meas tran va_v avg v(xana.va) from=140u to=150u
let vab = (v(xana.va) - v(xana.vb)) * 1e3
meas tran va_minus_vb_mv avg vab from=140u to=150u

* mirror outputs and buffer offsets, for the mismatch budget
let ib = i(v.xana.vib) * 1e6
let iout = i(v.xana.viout) * 1e6
let icm = i(v.xana.vicm) * 1e6
meas tran ib_ua avg ib from=140u to=150u
meas tran iout_ua avg iout from=140u to=150u
meas tran icm_ua avg icm from=140u to=150u
let offset_p = (v(VREFP) - v(xana.rp)) * 1e3
let offset_n = (v(VREFN) - v(xana.rn)) * 1e3
meas tran bufp_offset_mv avg offset_p from=140u to=150u
meas tran bufn_offset_mv avg offset_n from=140u to=150u

* bufn tail headroom (DR3): Vsd of the mirror's uncascoded source less its Vdsat
* Take Vdsat as 0.44 V, the largest that the schematic's XMN1 showed at the five corners at -40,
* 27 and 85 C (0.29-0.44 V), because a device probe finds nothing once the mirror is extracted.
let tail_margin = v(VDD) - v(xana.ibn) - 0.44
meas tran bufn_tail_margin_v avg tail_margin from=140u to=150u

* CM amp tail current (DR4), probed inside the outstage while it is a schematic
let cm_tail = abs(@m.xana.xoutstage.xmt.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
meas tran cm_tail_ua avg cm_tail from=140u to=150u
.endc
.end
