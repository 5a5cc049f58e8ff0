* Area case: the shared leaf, 2 x 4 = 8 um2 of gate
.subckt area_shared_leaf P N
XM1 P P N N sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends area_shared_leaf
