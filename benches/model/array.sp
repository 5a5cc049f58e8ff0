SISBAR model block: resistor array

* R2 between its operating levels, the bipolar ports grounded
XARRAY VSS VSS VSS RP RM RN VSS sisbar_array
Vgnd VSS 0 0
Vrp RP VSS 2.15
Vrn RN VSS 1.15

.control
* sweep temperature through the linear resistors
dc temp -40 85 5
let r2 = 1 / abs(i(vrp))
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata array.dat r2
.endc
.end
