SISBAR model block: output stage with R2

* supply through its source impedance
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0

* output stage and the array's R2, the bipolar ports grounded
XOUTSTAGE RP RM RN VCM ICMA VDD VSS sisbar_outstage
XARRAY VSS VSS VSS RP RM RN VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS sisbar_array
Cw_rp RP VSS 80f
Cw_rn RN VSS 80f
Cw_rm RM VSS 80f

* mirror currents at the core block's values, ramped with the supply
Iiout VDD RP pwl(0 0 10u {iout})
Iicm VDD VCM pwl(0 0 10u {icm})
Iicma VDD ICMA pwl(0 0 10u {icma})

.control
save RP RM RN VCM
tran 0.2u 80u
meas tran rp avg v(rp) from=70u to=80u
meas tran rm avg v(rm) from=70u to=80u
meas tran rn avg v(rn) from=70u to=80u
meas tran vcm avg v(vcm) from=70u to=80u
.endc
.end
