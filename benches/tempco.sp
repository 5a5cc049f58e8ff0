SISBAR temperature coefficient

* supplies through their source impedance, ramped at every temperature
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd})
Rlogic vlogic VDDD 50

.include benches/include/testmode_off.inc
.include benches/include/pd_off.inc
.include spice/sisbar_analog.spice

.control
save VREFP VREFN xana.va xana.vb
let temps = vector(26) * 5 - 40
let vrefs = vector(26)
let va_low = 10
let k = 0

* power up at each temperature and take Vref from the settled transient
* A DC temperature sweep jumped to a wrong operating point at ss_cold, so every point is a transient.
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85
  option temp = $t
  tran 0.5u 100u
  let vref_t = v(VREFP) - v(VREFN)
  meas tran vref_settled avg vref_t from=90u to=100u
  meas tran va_settled avg v(xana.va) from=90u to=100u
  let vrefs[k] = vref_settled
  if va_settled < va_low
    let va_low = va_settled
  end
  let k = k + 1
end
echo "va_min_v = $&va_low"

setplot new
let temp = temps
let vref = vrefs
setscale temp
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tempco.dat vref
.endc
.end
