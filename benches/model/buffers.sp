SISBAR model block: output buffers

* supply through its source impedance
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0

* both buffers at unity gain on the reservoir, inputs at the output stage's levels
XBUFP INP VREFP VREFP IBP VDD VSS sisbar_bufp
XBUFN INN VREFN VREFN IBN VDD VSS sisbar_bufn
Vinp INP VSS {vinp}
Vinn INN VSS {vinn}
Cres VREFP VREFN 200p

* bias currents at the core block's values, ramped with the supply
Iibp VDD IBP pwl(0 0 10u {ibp})
Iibn VDD IBN pwl(0 0 10u {ibn})

* load current from VREFP into VREFN
Iload VREFP VREFN 0

.control
save VREFP VREFN INP INN
let unloaded = vector(2)

* offsets with no load
tran 0.2u 80u
let shift_p = v(vrefp) - v(inp)
let shift_n = v(vrefn) - v(inn)
meas tran offset_p avg shift_p from=70u to=80u
meas tran offset_n avg shift_n from=70u to=80u
let unloaded[0] = offset_p
let unloaded[1] = offset_n

* output resistance from a 1 uA load
alter iload dc = 1u
tran 0.2u 80u
let shift_p = v(vrefp) - v(inp)
let shift_n = v(vrefn) - v(inn)
meas tran loaded_p avg shift_p from=70u to=80u
meas tran loaded_n avg shift_n from=70u to=80u
let rout_p = (unloaded[0] - loaded_p) / 1u
let rout_n = (loaded_n - unloaded[1]) / 1u
print rout_p rout_n
.endc
.end
