* SISBAR test mode held off

* every select low, every complement at VDDD, through the controller's output impedance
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

XANA VDD VSS VREFP VREFN TPIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 PD PDB sisbar_analog

* ADC reservoir and tester load
Cres VREFP VREFN 200p
Ctester TPIN VSS 10p

* trim code through the controller's output impedance, the reset code unless a run sets trim_code
.param trim_code=32
.param trim_b0={floor(trim_code/1) - 2*floor(trim_code/2)}
.param trim_b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_b4={floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_b5={floor(trim_code/32) - 2*floor(trim_code/64)}
Rtrim0 TRIM0 VSS {trim_b0 > 0.5 ? 1e12 : 1k}
Rtrim1 TRIM1 VSS {trim_b1 > 0.5 ? 1e12 : 1k}
Rtrim2 TRIM2 VSS {trim_b2 > 0.5 ? 1e12 : 1k}
Rtrim3 TRIM3 VSS {trim_b3 > 0.5 ? 1e12 : 1k}
Rtrim4 TRIM4 VSS {trim_b4 > 0.5 ? 1e12 : 1k}
Rtrim5 TRIM5 VSS {trim_b5 > 0.5 ? 1e12 : 1k}
Rtrim0_high TRIM0 VDDD {trim_b0 > 0.5 ? 1k : 1e12}
Rtrim1_high TRIM1 VDDD {trim_b1 > 0.5 ? 1k : 1e12}
Rtrim2_high TRIM2 VDDD {trim_b2 > 0.5 ? 1k : 1e12}
Rtrim3_high TRIM3 VDDD {trim_b3 > 0.5 ? 1k : 1e12}
Rtrim4_high TRIM4 VDDD {trim_b4 > 0.5 ? 1k : 1e12}
Rtrim5_high TRIM5 VDDD {trim_b5 > 0.5 ? 1k : 1e12}
Rtrimb0 TRIMB0 VSS {trim_b0 > 0.5 ? 1k : 1e12}
Rtrimb1 TRIMB1 VSS {trim_b1 > 0.5 ? 1k : 1e12}
Rtrimb2 TRIMB2 VSS {trim_b2 > 0.5 ? 1k : 1e12}
Rtrimb3 TRIMB3 VSS {trim_b3 > 0.5 ? 1k : 1e12}
Rtrimb4 TRIMB4 VSS {trim_b4 > 0.5 ? 1k : 1e12}
Rtrimb5 TRIMB5 VSS {trim_b5 > 0.5 ? 1k : 1e12}
Rtrimb0_high TRIMB0 VDDD {trim_b0 > 0.5 ? 1e12 : 1k}
Rtrimb1_high TRIMB1 VDDD {trim_b1 > 0.5 ? 1e12 : 1k}
Rtrimb2_high TRIMB2 VDDD {trim_b2 > 0.5 ? 1e12 : 1k}
Rtrimb3_high TRIMB3 VDDD {trim_b3 > 0.5 ? 1e12 : 1k}
Rtrimb4_high TRIMB4 VDDD {trim_b4 > 0.5 ? 1e12 : 1k}
Rtrimb5_high TRIMB5 VDDD {trim_b5 > 0.5 ? 1e12 : 1k}
