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
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 sisbar_analog

* ADC reservoir and tester load
Cres VREFP VREFN 200p
Ctester TPIN VSS 10p
