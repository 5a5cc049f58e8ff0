SISBAR model comparison: whole circuit

* supplies through their source impedance, ramped at every temperature
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd})
Rlogic vlogic VDDD 50

.include benches/include/testmode_off.inc
.include benches/include/pd_off.inc
.include spice/sisbar_analog.spice

* load current from VREFP into VREFN
Iload VREFP VREFN {iload}

.control
save VREFP VREFN
let n = 0
foreach t $temps
  let n = n + 1
end
let temp_all = vector(n)
let vref_all = vector(n)
let vcm_all = vector(n)

* power up at each temperature of the driver's list
let k = 0
foreach t $temps
  option temp = $t
  let temp_all[k] = $t
  tran 0.5u 100u
  let vref_t = v(VREFP) - v(VREFN)
  let vcm_t = (v(VREFP) + v(VREFN)) / 2
  meas tran vref_settled avg vref_t from=90u to=100u
  meas tran vcm_settled avg vcm_t from=90u to=100u
  let vref_all[k] = vref_settled
  let vcm_all[k] = vcm_settled
  let k = k + 1
end

* write one row a temperature
setplot new
let temp = temp_all
let vref = vref_all
let vcm = vcm_all
setscale temp
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata circuit.dat vref vcm
.endc
.end
