* SISBAR analog top

.subckt sisbar_analog VDD VSS VREFP VREFN TPIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 PD PDB

* bandgap core
XARRAY VA VB E2 RP RM RN VSS TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 sisbar_array
XOPAMP VB VA VG ITAIL ISINK ICASC VC VDD VSS sisbar_opamp
XMIRROR VG VC IA IB ITAIL ISINK ICASC IOUT ICM IBP IBN ICMA ISU VDD VSS sisbar_mirror
XSTARTUP VG ISU PDH VDD VSS sisbar_startup

* mirror output currents
* Benches read these currents through zero-volt sources, because extraction renumbers the
* mirror's devices and a device probe then finds nothing.
Via IA VA 0
Vib IB VB 0
Viout IOUT RP 0
Vicm ICM VCM 0

* R3 trim, one code for both branches
XTRIM TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 VDD VSS sisbar_trim

* power-down: pull-ups on VG and VC, and PDH for the start-up
XPD PD PDB PDH VG VC VDD VSS sisbar_pd

* floating R2 output with common-mode control
XOUTSTAGE RP RM RN VCM ICMA VDD VSS sisbar_outstage

* output buffers, unity gain: each output returns to its own inverting input
XBUFP RP VREFP VREFP IBP VDD VSS sisbar_bufp
XBUFN RN VREFN VREFN IBN VDD VSS sisbar_bufn

* test multiplexer
XTMUX VA E2 VREFP VREFN RM TPIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 VDD VSS sisbar_tmux

* wire load estimate
* VG's route from the mirror to the op-amp and the start-up, about 120 um of metal2 at 84 aF/um,
* goes to VSS until it is drawn
Cw_vg VG VSS 10f
Cw_va VA VSS 60f
Cw_vb VB VSS 60f
Cw_rp RP VSS 80f
Cw_rn RN VSS 80f
Cw_rm RM VSS 80f
.ends sisbar_analog
