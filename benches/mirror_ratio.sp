SISBAR mirror output ratio, extracted mirror alone

* supplies
Vsup VDD 0 {vdd}
Vgnd VSS 0 0

* VG swept from VDD; VC comes from the mirror's own replica
Vsg VDD VG 1.2

* each output into a source at its working voltage in the core
Via IA 0 0.7
Vib IB 0 0.7
Viout IOUT 0 2.15
Vicm ICM 0 1.65
Vtail ITAIL 0 1.9
Vsink ISINK 0 1.0
Vcasc ICASC 0 1.5
Vbp IBP 0 1.0
Vbn IBN 0 2.3
Vcma ICMA 0 1.0
Vsu ISU 0 0.8

Xmirror VG VC IA IB ITAIL ISINK ICASC IOUT ICM IBP IBN ICMA ISU VDD VSS sisbar_mirror

.control
save i(Via) i(Vib) i(Viout) i(Vicm) VC
dc Vsg 0.8 1.8 0.002
let ia = i(Via)
let ratio = i(Viout) / i(Via)
let ib_ratio = i(Vib) / i(Via)

* ratios where IA is 6 uA
meas dc vsg_v when ia=6e-6
meas dc iout_over_ia find ratio when ia=6e-6
meas dc ib_over_ia find ib_ratio when ia=6e-6
meas dc vc_v find v(VC) when ia=6e-6
.endc
.end
