SISBAR loop stability by Tian probes

* The analog top is wired here from its leaf cells, so that each loop can be broken at a probe.
* Each probe is a series voltage and a shunt current at its node x, zero except in its own runs.
.param v_core=0 i_core=0 v_cm=0 i_cm=0 v_bufp=0 i_bufp=0 v_bufn=0 i_bufn=0
.param obs_e1=0 obs_e2=0 obs_rm=0 c_reservoir=200p

Vsup VDD 0 {vdd}
Vgnd VSS 0 0
Vlogic VDDD 0 {vddd}

* bandgap core, broken between the op-amp output and the mirror gates
XARRAY VA VB E2 RP RMA RN VSS TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 sisbar_array
XOPAMP VB VA VGO ITAIL ISINK ICASC VC VDD VSS sisbar_opamp
Vpcore VGO VG dc 0 ac {v_core}
Ipcore 0 VGO dc 0 ac {i_core}
XMIRROR VG VC VA VB ITAIL ISINK ICASC RP ICM IBP IBN ICMA ISU VDD VSS sisbar_mirror
XSTARTUP VG ISU PDH VDD VSS sisbar_startup

* power-down held off, PD low and PDB at VDDD
XPD PD PDB PDH VG VC VDD VSS sisbar_pd
Rpd PD VSS 1k
Rpdb PDB VDDD 1k

* CM loop, broken between the R2 midpoint and the CM amp's input
XOUTSTAGE RP RMS RN ICM ICMA VDD VSS sisbar_outstage
Vpcm RMA RMS dc 0 ac {v_cm}
Ipcm 0 RMA dc 0 ac {i_cm}

* buffers, each broken between its output and its inverting input
XBUFP RP FBP VREFP IBP VDD VSS sisbar_bufp
Vpbufp VREFP FBP dc 0 ac {v_bufp}
Ipbufp 0 VREFP dc 0 ac {i_bufp}
XBUFN RN FBN VREFN IBN VDD VSS sisbar_bufn
Vpbufn VREFN FBN dc 0 ac {v_bufn}
Ipbufn 0 VREFN dc 0 ac {i_bufn}

* test multiplexer with the tester's load
XTMUX VA E2 VREFP VREFN RMA TPIN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 VDD VSS sisbar_tmux
Ctester TPIN VSS 10p

* R3 trim at the reset code
XTRIM TA0 TA1 TA2 TA3 TA4 TA5 TB0 TB1 TB2 TB3 TB4 TB5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 VDD VSS sisbar_trim
Rtrim0 TRIM0 VSS 1k
Rtrim1 TRIM1 VSS 1k
Rtrim2 TRIM2 VSS 1k
Rtrim3 TRIM3 VSS 1k
Rtrim4 TRIM4 VSS 1k
Rtrim5 TRIM5 VDDD 1k
Rtrimb0 TRIMB0 VDDD 1k
Rtrimb1 TRIMB1 VDDD 1k
Rtrimb2 TRIMB2 VDDD 1k
Rtrimb3 TRIMB3 VDDD 1k
Rtrimb4 TRIMB4 VDDD 1k
Rtrimb5 TRIMB5 VSS 1k

* ADC reservoir
Cres VREFP VREFN {c_reservoir}

* wire load estimate, as in the analog top
Cw_vg VG VSS 10f
Cw_va VA VSS 60f
Cw_vb VB VSS 60f
Cw_rp RP VSS 80f
Cw_rn RN VSS 80f
Cw_rm RMA VSS 80f

* selects from bench sources, so that each run can observe a channel
Vsel0 s0 0 {vddd * obs_e1}
Vsel1 s1 0 {vddd * obs_e2}
Vsel4 s4 0 {vddd * obs_rm}
Vselb0 sb0 0 {vddd * (1 - obs_e1)}
Vselb1 sb1 0 {vddd * (1 - obs_e2)}
Vselb4 sb4 0 {vddd * (1 - obs_rm)}
Rsel0 s0 SEL0 1k
Rsel1 s1 SEL1 1k
Rsel4 s4 SEL4 1k
Rselb0 sb0 SELB0 1k
Rselb1 sb1 SELB1 1k
Rselb4 sb4 SELB4 1k
Rsel2 SEL2 VSS 1k
Rsel3 SEL3 VSS 1k
Rsel5 SEL5 VSS 1k
Rsel6 SEL6 VSS 1k
Rselb2 SELB2 VDDD 1k
Rselb3 SELB3 VDDD 1k
Rselb5 SELB5 VDDD 1k
Rselb6 SELB6 VDDD 1k

.control
save VGO RMA VREFP VREFN VA VB
save i(Vpcore) i(Vpcm) i(Vpbufp) i(Vpbufn)
set wr_singlescale
set wr_vecnames
option numdgt=10

* operating point sanity: the core must be in its working state
* Step gmin and the sources before the transient op. A transient op leaves each pnp's
* currents and conductances at its last time step, and the AC runs read them from there.
optran 0 1 1 100n 300u 0
op
let vref_op = v(VREFP) - v(VREFN)
echo "vref_op_v = $&vref_op"

* each case: a loop, its probe node, and the condition it is measured in
set cases = ( core_off core_e1 core_e2 cm_off cm_rm bufp_diff bufp_cm bufn_diff bufn_cm )
set loops = ( core core core cm cm bufp bufp bufn bufn )
set nodes = ( vgo vgo vgo rma rma vrefp vrefp vrefn vrefn )
foreach k 1 2 3 4 5 6 7 8 9
  set case = $cases[$k]
  set loop = $loops[$k]
  set node = $nodes[$k]

  * condition: E1, E2 or RM observed, or the 200 pF absent for common mode
  alterparam obs_e1 = 0
  alterparam obs_e2 = 0
  alterparam obs_rm = 0
  alterparam c_reservoir = 200p
  if $k = 2
    alterparam obs_e1 = 1
  end
  if $k = 3
    alterparam obs_e2 = 1
  end
  if $k = 5
    alterparam obs_rm = 1
  end
  if $k = 7
    alterparam c_reservoir = 1f
  end
  if $k = 9
    alterparam c_reservoir = 1f
  end

  * voltage injection
  alterparam v_$loop = 1
  alterparam i_$loop = 0
  reset
  ac dec 20 0.1 100meg
  let vv = v($node)
  let iv = i(vp$loop)
  set voltage_run = $curplot

  * current injection
  alterparam v_$loop = 0
  alterparam i_$loop = 1
  reset
  ac dec 20 0.1 100meg
  let vi = v($node)
  let ii = i(vp$loop)

  * Tian's return ratio, positive at DC for negative feedback
  let t = -1 / (1 - 1 / (2 * ({$voltage_run}.iv * vi - {$voltage_run}.vv * ii) + {$voltage_run}.vv + ii))
  wrdata {$case}.dat t

  * core loop gain at the lowest frequency, test mode off
  if $k = 1
    let loop_dc = db(t[0])
    echo "core_loop_dc_db = $&loop_dc"
  end
  alterparam i_$loop = 0
  echo "stab: {$case}.dat written"
end
.endc
.end
