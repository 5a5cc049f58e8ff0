* Area case: a MOS line whose width is garbled

.subckt area_garbled A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1O l=2
.ends area_garbled
