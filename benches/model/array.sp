SISBAR model block: resistor array

* R2 between its operating levels, the bipolar ports grounded
XARRAY VSS VSS VSS RP RM RN VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS sisbar_array
Vgnd VSS 0 0
Vrp RP VSS 2.15
Vrn RN VSS 1.15

* R3b at VB's level with every trim switch closed (code 0) and with none (code 63)
* E2 has its own source at VB's level, so R1 carries nothing and Q2's current
* stays out of the R3 reading.
XSHORT VSS VB_SHORT E2_SHORT VSS VSS VSS VSS TA_S0 TA_S1 TA_S2 TA_S3 TA_S4 TA_S5
+ TB_S0 TB_S1 TB_S2 TB_S3 TB_S4 TB_S5 sisbar_array
XTRIM_SHORT TA_S0 TA_S1 TA_S2 TA_S3 TA_S4 TA_S5 TB_S0 TB_S1 TB_S2 TB_S3 TB_S4 TB_S5
+ VSS VSS VSS VSS VSS VSS VDDD VDDD VDDD VDDD VDDD VDDD VDD VSS sisbar_trim
XOPEN VSS VB_OPEN E2_OPEN VSS VSS VSS VSS TA_O0 TA_O1 TA_O2 TA_O3 TA_O4 TA_O5
+ TB_O0 TB_O1 TB_O2 TB_O3 TB_O4 TB_O5 sisbar_array
XTRIM_OPEN TA_O0 TA_O1 TA_O2 TA_O3 TA_O4 TA_O5 TB_O0 TB_O1 TB_O2 TB_O3 TB_O4 TB_O5
+ VDDD VDDD VDDD VDDD VDDD VDDD VSS VSS VSS VSS VSS VSS VDD VSS sisbar_trim
Vvb_short VB_SHORT VSS 0.7
Ve2_short E2_SHORT VSS 0.7
Vvb_open VB_OPEN VSS 0.7
Ve2_open E2_OPEN VSS 0.7
Vdd VDD VSS {vdd}
Vddd VDDD VSS {vddd}

.control
* sweep temperature through the linear resistors
dc temp -40 85 5
let r2 = 1 / abs(i(vrp))
let r3_short = 0.7 / abs(i(vvb_short))
let r3_open = 0.7 / abs(i(vvb_open))
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata array.dat r2 r3_short r3_open
.endc
.end
