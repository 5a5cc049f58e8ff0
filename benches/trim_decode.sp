SISBAR trim decode from the analog top's trim pins to the switch gates

* supplies through their source impedance, already up
Vsup VDD 0 {vdd}
Vgnd VSS 0 0
Vlogic VDDD 0 {vddd}

.include benches/include/testmode_off.inc
.include benches/include/pd_off.inc
.include spice/sisbar_analog.spice

.control
save VDD xana.xtrim.gate0 xana.xtrim.gate1 xana.xtrim.gate2 xana.xtrim.gate3 xana.xtrim.gate4 xana.xtrim.gate5
let checked = 0
let errors = 0

* Walk a one in each bit, then all clear and all set. A low gate leaves its segment in R3, so the
* code read back has a one wherever a gate sits below half of VDD.
foreach code 1 2 4 8 16 32 0 63
  alterparam trim_code = $code
  reset
  tran 0.05u 4u
  meas tran vdd_end find v(VDD) at=4u
  let seen = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran gate_end find v(xana.xtrim.gate$bit) at=4u
    if gate_end < vdd_end / 2
      let seen = seen + weight
    end
    let weight = weight * 2
  end
  echo "trim code $code read back as $&seen"
  if seen <> $code
    let errors = errors + 1
  end
  let checked = checked + 1
end
echo "codes_checked = $&checked"
echo "code_errors = $&errors"
.endc
.end
