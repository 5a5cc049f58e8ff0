SISBAR array resistor ratios

* each chain driven from a source with its own series resistance
Vva sva 0 0.1
Rva sva VA 100
Vvb svb 0 0.1
Rvb svb VB 100
Ve2 se2 0 0
Re2 se2 E2 100
Vrp srp 0 0.1
Rrp srp RP 100
Vrn srn 0 0
Rrn srn RN 100
Vgnd VSS 0 0

* Reset code 32: the trim switches are not part of the array, so TA4 and TB4 are tied to VSS here,
* which shorts segments 0 to 4 as the switch bank does and leaves segment 5 in R3a and R3b.
Vta4 TA4 VSS 0
Vtb4 TB4 VSS 0

Xarray VA VB E2 RP RM RN VSS TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 sisbar_array

.control
op
let r3a = v(VA) / (-i(Vva))
let r1 = (v(VB) - v(E2)) / i(Ve2)
let r2 = (v(RP) - v(RN)) / i(Vrn)
let r3_over_r1 = r3a / r1
let r2_over_r3 = r2 / r3a
let rm_fraction = (v(RM) - v(RN)) / (v(RP) - v(RN))
let r1_kohm = r1 / 1e3
print r3_over_r1 r2_over_r3 rm_fraction r1_kohm
.endc
.end
