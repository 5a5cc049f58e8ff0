* Area case: a device of a model that the estimate does not know

.subckt area_unknown_model A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends area_unknown_model
