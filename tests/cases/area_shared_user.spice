* Area case: two instances of a leaf cell that lives in its own file
.subckt area_shared_user A B VSS
Xs1 A VSS area_shared_leaf
Xs2 B VSS area_shared_leaf
XR1 A B VSS sky130_fd_pr__res_high_po w=1 l=3 $ 3 um2
.ends area_shared_user
