SISBAR load step from the ADC's sampling capacitor

* supplies through their source impedance
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 10u {vddd})
Rlogic vlogic VDDD 50

.include benches/include/testmode_off.inc
.include benches/include/pd_off.inc
.include spice/sisbar_analog.spice

* 500 kHz bench clock, non-overlapping phases with 5 ns edges, from 120 us on
* share: the 0.5 pF across the outputs for 0.95 us from each rising edge
* reset: both plates to a 1.65 V bench level for 0.95 us in the other half period
Vshare share 0 pulse(0 {vdd} 120u 5n 5n 945n 2u)
Vshareb shareb 0 pulse({vdd} 0 120u 5n 5n 945n 2u)
Vreset reset 0 pulse(0 {vdd} 121u 5n 5n 945n 2u)
Vresetb resetb 0 pulse({vdd} 0 121u 5n 5n 945n 2u)
Rshare share sh 100
Rshareb shareb shb 100
Rreset reset rs 100
Rresetb resetb rsb 100
Vmid vmid 0 1.65

* sampling capacitor, a kit MIM of 0.5 pF
XCS CP CN sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* kit switches
XSP1 VREFP sh CP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XSP2 VREFP shb CP VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XSN1 VREFN sh CN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XSN2 VREFN shb CN VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XRP1 vmid rs CP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XRP2 vmid rsb CP VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XRN1 vmid rs CN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21
XRN2 vmid rsb CN VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=5 as=5 pd=21 ps=21

.control
save VREFP VREFN
save @m.xana.xbufp.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
save @m.xana.xbufn.xm1a.msky130_fd_pr__pfet_g5v0d10v5[gm]
save @m.xana.xbufn.xm1b.msky130_fd_pr__pfet_g5v0d10v5[gm]
tran 10n 134u 100u
let vref = v(VREFP) - v(VREFN)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loadstep.dat vref
meas tran vref_v avg vref from=119u to=120u

* input-device gm of each buffer before the first edge (DR5)
* The pair is probed by name, which works only while the buffers are schematics.
let gm_p = @m.xana.xbufp.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm] * 1e3
let gm_n = (@m.xana.xbufn.xm1a.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xana.xbufn.xm1b.msky130_fd_pr__pfet_g5v0d10v5[gm]) * 1e3
meas tran gm_bufp_ms avg gm_p from=119u to=120u
meas tran gm_bufn_ms avg gm_n from=119u to=120u
.endc
.end
