* SISBAR output stage

.subckt sisbar_outstage RP RM RN VCM ICMA VDD VSS

* common-mode reference: the mirror's ICM (3 uA) enters at VCM and flows through Rcm, about 550k, gives 1.65 V at the middle of the corners
* same res_high_po as R2 so that VCM follows the same process spread
XRCM1 VCM RCM_1 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65 $ 20 segments of 27k
XRCM2 RCM_1 RCM_2 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM3 RCM_2 RCM_3 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM4 RCM_3 RCM_4 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM5 RCM_4 RCM_5 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM6 RCM_5 RCM_6 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM7 RCM_6 RCM_7 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM8 RCM_7 RCM_8 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM9 RCM_8 RCM_9 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM10 RCM_9 RCM_10 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM11 RCM_10 RCM_11 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM12 RCM_11 RCM_12 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM13 RCM_12 RCM_13 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM14 RCM_13 RCM_14 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM15 RCM_14 RCM_15 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM16 RCM_15 RCM_16 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM17 RCM_16 RCM_17 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM18 RCM_17 RCM_18 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM19 RCM_18 RCM_19 VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XRCM20 RCM_19 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=115.65
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF keeps the reference quiet

* CM amp bias: ICMA into its own diode, mirrored 2:1 to the tail (DR4)
XMD ICMA ICMA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=9 ps=9
XMT TAIL ICMA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ 1.5 uA: slew for the RM test disturbance, crossover near 120 kHz with RM observed

* CM amp pair: RM on the diode side, so SG rises with RM
XMA DA RM TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41 $ weak inversion
XMB SG VCM TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=10 as=10 pd=41 ps=41
XMC DA DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17
XMDL SG DA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17

* sink for IOUT; W/L = 0.2 lifts SG to about 1.35 V, out of the pair's triode region
XMS RN SG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2 as=2 pd=9 ps=9

* Miller compensation of the two-stage CM loop, SG to RN (DR2)
XRZ1 SG RZ_1 VSS sky130_fd_pr__res_high_po w=0.69 l=106 $ 200k, twice the sink's 1/gm (83k to 124k): zero near the crossover
XRZ2 RZ_1 RZ_2 VSS sky130_fd_pr__res_high_po w=0.69 l=106
XRZ3 RZ_2 RZ_3 VSS sky130_fd_pr__res_high_po w=0.69 l=106
XRZ4 RZ_3 SZ VSS sky130_fd_pr__res_high_po w=0.69 l=106
XCC SZ RN sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF

* hold RP and RN at high frequency
* RN is the sink's drain and RP a cascode output, and bufn's input pair couples RN to its
* own tail, which follows VREFN. Without these capacitors RP lags RN inside the CM loop and
* bufn's input follows its output. Keep XCPN small, because R2 times XCPN delays Vref after
* a test-mode disturbance.
XCPN RP RN sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 0.9 us with R2
XCN RN VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF, with XCPN holds bufn's input against its tail

* wire load estimate
Cw_sg SG VSS 10f
Cw_da DA VDD 10f
Cw_tail TAIL VSS 10f
Cw_vcm VCM VSS 20f
.ends sisbar_outstage
