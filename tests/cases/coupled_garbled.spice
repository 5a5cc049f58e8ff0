* a capacitor without its value
.subckt pair A B VSS
Cw0 A B
.ends pair
