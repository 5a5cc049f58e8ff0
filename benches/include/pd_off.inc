* SISBAR power-down held off

* PD low and PDB at VDDD, through the controller's output impedance as the selects are
Rpd PD VSS 1k
Rpdb PDB VDDD 1k
