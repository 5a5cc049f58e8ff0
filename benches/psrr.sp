SISBAR supply rejection

Vsup VDD 0 dc {vdd} ac 1
Vgnd VSS 0 0
Vlogic VDDD 0 {vddd}

.include benches/include/testmode_off.inc
.include benches/include/pd_off.inc
.include spice/sisbar_analog.spice

.control
save VREFP VREFN VDD xana.rp xana.rn
* Step gmin and the sources before the transient op. A transient op leaves each pnp's
* currents and conductances at its last time step, and the AC run reads them from there.
optran 0 1 1 100n 300u 0
op
let vref_op = v(VREFP) - v(VREFN)
print vref_op
ac dec 10 0.1 10meg
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata psrr.dat v(VREFP) v(VREFN)

* each block's share at the lowest frequency, in mV per volt of VDD
let bufp_share = real(v(VREFP)[0] - v(xana.rp)[0]) * 1e3
let bufn_share = real(v(VREFN)[0] - v(xana.rn)[0]) * 1e3
let r2_share = real(v(xana.rp)[0] - v(xana.rn)[0]) * 1e3
echo "bufp_mv_per_v = $&bufp_share"
echo "bufn_mv_per_v = $&bufn_share"
echo "r2_mv_per_v = $&r2_share"

* one DC check of the AC figure: Vref over the whole supply range
dc Vsup 3.0 3.6 0.6
let vref = v(VREFP) - v(VREFN)
let last = length(vref) - 1
let supply = v(VDD)
let slope = abs(vref[last] - vref[0]) / (supply[last] - supply[0])
let rejection = -20 * log10(slope)
echo "psrr_sweep_db = $&rejection"
.endc
.end
