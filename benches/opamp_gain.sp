SISBAR gain from the core op-amp's input to Vref

* The analog top is wired here from its leaf cells, as in the stability bench, so that a source
* can sit in series with the op-amp's non-inverting input. Its gain to Vref refers the op-amp's
* input noise to the output.
Vsup VDD 0 dc {vdd}
Vgnd VSS 0 0
Vlogic VDDD 0 {vddd}

* bandgap core with the source at the op-amp input
XARRAY VA VB E2 RP RM RN VSS TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 sisbar_array
Vin VBIN VB dc 0 ac 1
XOPAMP VBIN VA VG ITAIL ISINK ICASC VC VDD VSS sisbar_opamp
XMIRROR VG VC VA VB ITAIL ISINK ICASC RP ICM IBP IBN ICMA ISU VDD VSS sisbar_mirror
XSTARTUP VG ISU PDH VDD VSS sisbar_startup

* power-down held off, PD low and PDB at VDDD
XPD PD PDB PDH VG VC VDD VSS sisbar_pd
Rpd PD VSS 1k
Rpdb PDB VDDD 1k

* R3 trim at the reset code
XTRIM TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 VDD VSS sisbar_trim
Rtrim0 TRIM0 VSS 1k
Rtrim1 TRIM1 VSS 1k
Rtrim2 TRIM2 VSS 1k
Rtrim3 TRIM3 VSS 1k
Rtrim4 TRIM4 VSS 1k
Rtrim5 TRIM5 VDDD 1k
Rtrimb0 TRIMB0 VDDD 1k
Rtrimb1 TRIMB1 VDDD 1k
Rtrimb2 TRIMB2 VDDD 1k
Rtrimb3 TRIMB3 VDDD 1k
Rtrimb4 TRIMB4 VDDD 1k
Rtrimb5 TRIMB5 VSS 1k

* output stage and buffers
XOUTSTAGE RP RM RN ICM ICMA VDD VSS sisbar_outstage
XBUFP RP VREFP VREFP IBP VDD VSS sisbar_bufp
XBUFN RN VREFN VREFN IBN VDD VSS sisbar_bufn

* test multiplexer held off, with the tester's load
XTMUX VA E2 VREFP VREFN RM TPIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 VDD VSS sisbar_tmux
Rsel0 SEL0 VSS 1k
Rsel1 SEL1 VSS 1k
Rsel2 SEL2 VSS 1k
Rsel3 SEL3 VSS 1k
Rsel4 SEL4 VSS 1k
Rsel5 SEL5 VSS 1k
Rsel6 SEL6 VSS 1k
Rselb0 SELB0 VDDD 1k
Rselb1 SELB1 VDDD 1k
Rselb2 SELB2 VDDD 1k
Rselb3 SELB3 VDDD 1k
Rselb4 SELB4 VDDD 1k
Rselb5 SELB5 VDDD 1k
Rselb6 SELB6 VDDD 1k
Ctester TPIN VSS 10p

* ADC reservoir
Cres VREFP VREFN 200p

* wire load estimate, as in the analog top
Cw_vg VG VSS 10f
Cw_va VA VSS 60f
Cw_vb VB VSS 60f
Cw_rp RP VSS 80f
Cw_rn RN VSS 80f
Cw_rm RM VSS 80f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* DC operating point by stepping, so that the pnp hold no transient state
optran 0 1 1 100n 300u 0
op
let vref_op_v = v(VREFP) - v(VREFN)
print vref_op_v

* gain at the noise bench's spot frequencies
ac dec 20 0.1 1meg
let gain = abs(v(VREFP) - v(VREFN))
wrdata opamp_gain.dat gain
let gain_1hz = gain[20]
let gain_1khz = gain[80]
let gain_10khz = gain[100]
let gain_100khz = gain[120]
print gain_1hz gain_1khz gain_10khz gain_100khz
.endc
.end
