SISBAR start-up from a supply ramp

.param logic_present=1 logic_delay=0

* supplies through their source impedance; VDDD ramps with VDD, late, or stays absent
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup VDD 2
Vgnd VSS 0 0
Vlogic vlogic 0 pwl(0 0 {logic_delay + 1n} 0 {logic_delay + 10u} {vddd * logic_present})
Rlogic vlogic VDDD 50

.include benches/include/testmode_off.inc
.include benches/include/pd_off.inc
.include spice/sisbar_analog.spice

* tester holds TPIN at 1 V; any channel that closes shows as current
Vtp tpsrc 0 1.0
Rtp tpsrc TPIN 1k

.control
save VREFP VREFN VDD i(Vtp)
save xana.xtrim.gate0 xana.xtrim.gate1 xana.xtrim.gate2 xana.xtrim.gate3 xana.xtrim.gate4 xana.xtrim.gate5
set wr_singlescale
set wr_vecnames
let worst_pct = 0
let worst_leak = 0
foreach present 1 0
  alterparam logic_present = $present
  reset
  tran 0.1u 300u
  let vref = v(VREFP) - v(VREFN)

  * keep the waveform of the run with VDDD present for the datasheet plot
  if $present = 1
    wrdata startup.dat vref v(VDD)
  end

  meas tran final avg vref from=290u to=300u

  * error against the size of the settled value: a core that never starts stays near 0 V,
  * so the settled value itself is printed and held to the output window
  let err = abs(vref - final) / abs(final) * 100
  meas tran err_run max err from=50u to=300u
  let leak = abs(i(Vtp)) * 1e9
  meas tran leak_run max leak from=50u to=300u
  echo "vref_settled_v = $&final"
  echo "vref_settled_v_vddd$present = $&final"
  echo "err_pct_vddd$present = $&err_run"
  echo "tpin_leak_na_vddd$present = $&leak_run"

  * read the trim code back from the switch gates: a low gate leaves its segment in
  meas tran vdd_end find v(VDD) at=300u
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran gate_end find v(xana.xtrim.gate$bit) at=300u
    if gate_end < vdd_end / 2
      let code = code + weight
    end
    let weight = weight * 2
  end
  echo "trim_code_vddd$present = $&code"
  if err_run > worst_pct
    let worst_pct = err_run
  end
  if leak_run > worst_leak
    let worst_leak = leak_run
  end
end
echo "err_pct = $&worst_pct"
echo "tpin_leak_na = $&worst_leak"
.endc
.end
