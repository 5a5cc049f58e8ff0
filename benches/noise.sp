SISBAR output noise

Vsup VDD 0 dc {vdd} ac 1
Vgnd VSS 0 0
Vlogic VDDD 0 {vddd}

.include benches/include/testmode_off.inc
.include benches/include/pd_off.inc
.include spice/sisbar_analog.spice

* solve with Sparse, since KLU breaks .noise
.options sparse

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
option numdgt=10
echo "noise: small-signal estimate, ngspice .noise about the DC operating point"

* Step gmin and the sources before the transient op. A transient op leaves each pnp's
* currents and conductances at its last time step, and .noise reads them from there.
optran 0 1 1 100n 300u 0

* check the operating point: Vref and the core's branch A current
op
let vref_op_v = v(VREFP) - v(VREFN)
let icore_op_ua = i(v.xana.via) * 1e6
print vref_op_v icore_op_ua

* integrate 0.1 to 10 Hz
noise v(VREFP,VREFN) Vsup dec 10 0.1 10 1
let vrms_lf_uv = sqrt(onoise_total) * 1e6
print vrms_lf_uv
print all > noise_lf_devices.txt
setplot noise1
let vn_lf = sqrt(onoise_spectrum)
let vn_1hz_nv = vn_lf[10] * 1e9
print vn_1hz_nv
wrdata noise_lf.dat vn_lf

* integrate 10 Hz to 100 kHz
noise v(VREFP,VREFN) Vsup dec 20 10 100k 1
let vrms_band_uv = sqrt(onoise_total) * 1e6
print vrms_band_uv
print all > noise_band_devices.txt
setplot noise3
let vn_band = sqrt(onoise_spectrum)
let vn_1khz_nv = vn_band[40] * 1e9
let vn_100khz_nv = vn_band[80] * 1e9
print vn_1khz_nv vn_100khz_nv
wrdata noise_band.dat vn_band
.endc
.end
