SISBAR core op-amp open-loop gain

* The op-amp alone, biased as the mirror biases it: 12 uA into the tail and 1 uA into each NMOS
* bias diode. A copy of the mirror's 20/20 unit at 3 uA gives the gate level YC that VG holds in
* the core, and VC sits the replica's 0.29 V below it.
Vsup VDD 0 dc {vdd}
Vgnd VSS 0 0
Itail VDD ITAIL dc 12u
Isink VDD ISINK dc 1u
Icasc VDD ICASC dc 1u
XMR YC YC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=10 pd=41 ps=41
Ireplica YC 0 dc 3u
Vrc YC VC dc 0.29

* input common mode at VA's level, with the AC drive on INP
Vcm VCM 0 dc 0.7
Vinp INP VCM dc 0 ac 1

* DC feedback holds OUT at YC through an inductor that is open at the measuring frequency, while
* the capacitor grounds INN for AC
Lfb OUT FB 1e15
Eshift FB INN YC VCM 1
Cac INN 0 1e3

XOPAMP INP INN OUT ITAIL ISINK ICASC VC VDD VSS sisbar_opamp

.control
op
let out_v = v(OUT)
let vc_v = v(VC)
let f1_v = v(xopamp.f1)
print out_v vc_v f1_v

* the dominant pole on OUT sits near 10 Hz, so the DC gain is read at 1 mHz
ac dec 10 1e-3 1e7
let gain = abs(v(OUT))
meas ac gain_db find vdb(OUT) at=1e-3
meas ac unity_hz when gain=1
.endc
.end
