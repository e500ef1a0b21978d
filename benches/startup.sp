narzcd start-up on slow and fast supply ramps
.include ../spice/narzcd.spice
.include narzcd_tb.spice
* 10 us ramp, off for 5 us, then a 100 ns ramp
vdd vdd 0 pwl(0 0 1u 0 11u {vdd} 18u {vdd} 18.1u 0 23u 0 23.1u {vdd} 32u {vdd})
* the reference comes up with the supply
bref vdd ibias i=10u*max(0, min(1, v(vdd)/{vdd}))
* 20 mV overdrive, reversed after each start
vinp sp 0 pwl(0 {vcm+0.02} 16u {vcm+0.02} 16.001u {vcm-0.02} 29u {vcm-0.02} 29.001u {vcm+0.02} 32u {vcm+0.02})
.csparam vddv={vdd}

.control
set num_threads=1
tran 5n 32u

* expected OUT at each check: after the slow start, its reversal, after the fast start, its reversal
compose check_time values 15e-6 17e-6 28e-6 31e-6
compose check_out values 1 0 0 1
let errors = 0
let k = 0
repeat 4
  let check_at = check_time[k]
  let out_level = -1
  meas tran out_level find v(out) at=$&check_at
  let op_level = -1
  meas tran op_level find v(xdut.op) at=$&check_at
  let om_level = -1
  meas tran om_level find v(xdut.om) at=$&check_at
  let want = check_out[k]
  let out_right = ((want gt 0.5) and (out_level gt 0.9*vddv)) or ((want lt 0.5) and (out_level lt 0.1*vddv) and (out_level gt -0.5))
  let sense_right = ((want gt 0.5) and (op_level gt om_level)) or ((want lt 0.5) and (op_level lt om_level))
  let off_rails = (op_level gt 20m) and (om_level gt 20m) and (op_level lt vddv - 0.25) and (om_level lt vddv - 0.25)
  let check = k + 1
  if out_right eq 0
    echo "check $&check: OUT at $&out_level V is wrong"
    let errors = errors + 1
  end
  if sense_right eq 0
    echo "check $&check: preamplifier outputs in the wrong sense"
    let errors = errors + 1
  end
  if off_rails eq 0
    echo "check $&check: a preamplifier output sits at a rail (OP $&op_level V, OM $&om_level V)"
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"
.endc
.end
