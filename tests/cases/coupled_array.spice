* two nets coupled to each other and to ground
.subckt pair A B VSS
X0 A B VSS sky130_fd_pr__res_high_po_1p41 l=5.75
Cw0 A B 1e-15
Cw1 A VSS 2f
Cw2 B VSS 0.5e-15
.ends pair
