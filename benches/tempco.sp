SISBAR temperature coefficient

Vsup VDD 0 {vdd}
Vgnd VSS 0 0
Vlogic VDDD 0 {vddd}

.include benches/include/testmode_off.inc
.include spice/sisbar_analog.spice

.control
save VREFP VREFN xana.va xana.vb
dc temp -40 85 5
let vref = v(VREFP) - v(VREFN)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tempco.dat vref

* core state at every point: Q1 conducts and the op-amp balances
let vab = abs(v(xana.va) - v(xana.vb)) * 1e3
meas dc va_min_v min v(xana.va)
meas dc vab_max_mv max vab
.endc
.end
