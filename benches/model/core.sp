SISBAR model block: bandgap core with its array

* supply through its source impedance
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0

* array, op-amp, mirror and start-up as in the analog top
XARRAY VA VB E2 VSS VSS VSS VSS TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 sisbar_array
XOPAMP VB VA VG ITAIL ISINK ICASC VC VDD VSS sisbar_opamp
XMIRROR VG VC MA MB ITAIL ISINK ICASC IOUT ICM IBP IBN ICMA ISU VDD VSS sisbar_mirror
XSTARTUP VG ISU PDH VDD VSS sisbar_startup
XPD PD PDB PDH VG VC VDD VSS sisbar_pd
Vbranch_a MA VA 0
Vbranch_b MB VB 0
Cw_vg VG VSS 10f
Cw_va VA VSS 60f
Cw_vb VB VSS 60f

* R3 trim at the code under test, its pins ramped with the supply
.param trim_code=32
.param trim_b0={floor(trim_code/1) - 2*floor(trim_code/2)}
.param trim_b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_b4={floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_b5={floor(trim_code/32) - 2*floor(trim_code/64)}
XTRIM TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 VDD VSS sisbar_trim
Vtrim0 TRIM0 VSS pwl(0 0 10u {vddd*trim_b0})
Vtrim1 TRIM1 VSS pwl(0 0 10u {vddd*trim_b1})
Vtrim2 TRIM2 VSS pwl(0 0 10u {vddd*trim_b2})
Vtrim3 TRIM3 VSS pwl(0 0 10u {vddd*trim_b3})
Vtrim4 TRIM4 VSS pwl(0 0 10u {vddd*trim_b4})
Vtrim5 TRIM5 VSS pwl(0 0 10u {vddd*trim_b5})
Vtrimb0 TRIMB0 VSS pwl(0 0 10u {vddd*(1-trim_b0)})
Vtrimb1 TRIMB1 VSS pwl(0 0 10u {vddd*(1-trim_b1)})
Vtrimb2 TRIMB2 VSS pwl(0 0 10u {vddd*(1-trim_b2)})
Vtrimb3 TRIMB3 VSS pwl(0 0 10u {vddd*(1-trim_b3)})
Vtrimb4 TRIMB4 VSS pwl(0 0 10u {vddd*(1-trim_b4)})
Vtrimb5 TRIMB5 VSS pwl(0 0 10u {vddd*(1-trim_b5)})

* power-down held off, PDB ramped with the supply
Vpd PD VSS 0
Vpdb PDB VSS pwl(0 0 10u {vddd})

* hold each mirror output at its level in the whole circuit
Viout IOUT VSS 2.15
Vicm ICM VSS 1.65
Vibp IBP VSS 1.0
Vibn IBN VSS 2.3
Vicma ICMA VSS 1.0

.control
save VA VB E2 i(vbranch_a) i(vbranch_b) i(viout) i(vicm) i(vibp) i(vibn) i(vicma)
let n = 0
foreach t $temps
  let n = n + 1
end
let temp_all = vector(n)
let va_all = vector(n)
let vb_all = vector(n)
let ve2_all = vector(n)
let ia_all = vector(n)
let ib_all = vector(n)
let iout_all = vector(n)
let icm_all = vector(n)
let ibp_all = vector(n)
let ibn_all = vector(n)
let icma_all = vector(n)

* power up at each temperature of the driver's list
let k = 0
foreach t $temps
  option temp = $t
  let temp_all[k] = $t
  tran 0.2u 80u
  meas tran va avg v(va) from=70u to=80u
  meas tran vb avg v(vb) from=70u to=80u
  meas tran ve2 avg v(e2) from=70u to=80u
  meas tran ia avg i(vbranch_a) from=70u to=80u
  meas tran ib avg i(vbranch_b) from=70u to=80u
  meas tran iout avg i(viout) from=70u to=80u
  meas tran icm avg i(vicm) from=70u to=80u
  meas tran ibp avg i(vibp) from=70u to=80u
  meas tran ibn avg i(vibn) from=70u to=80u
  meas tran icma avg i(vicma) from=70u to=80u
  let va_all[k] = va
  let vb_all[k] = vb
  let ve2_all[k] = ve2
  let ia_all[k] = ia
  let ib_all[k] = ib
  let iout_all[k] = iout
  let icm_all[k] = icm
  let ibp_all[k] = ibp
  let ibn_all[k] = ibn
  let icma_all[k] = icma
  let k = k + 1
end

* write one row a temperature
setplot new
let temp = temp_all
let va = va_all
let vb = vb_all
let ve2 = ve2_all
let ia = ia_all
let ib = ib_all
let iout = iout_all
let icm = icm_all
let ibp = ibp_all
let ibn = ibn_all
let icma = icma_all
setscale temp
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata core.dat va vb ve2 ia ib iout icm ibp ibn icma
.endc
.end
