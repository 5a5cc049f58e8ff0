SISBAR supply current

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
save VREFP VREFN i(Vsup)
tran 0.2u 150u
let idd = -i(Vsup) * 1e6
meas tran idd_ua avg idd from=130u to=150u
let vref = v(VREFP) - v(VREFN)
meas tran vref_v avg vref from=130u to=150u
.endc
.end
