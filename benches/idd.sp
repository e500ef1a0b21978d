narzcd supply current with 50 mV overdrive either way
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp sp 0 pwl(0 {vcm+0.05} 3u {vcm+0.05} 3.001u {vcm-0.05} 6u {vcm-0.05})
.csparam vddv={vdd}

.control
set num_threads=1
tran 2n 6u

* the reference comes from the same source, so it is counted
let idd_high = -1
meas tran idd_high avg i(vdd) from=1.5u to=2.5u
let idd_low = -1
meas tran idd_low avg i(vdd) from=4.5u to=5.5u
let out_high = -1
meas tran out_high find v(out) at=2.5u
let out_low = -1
meas tran out_low find v(out) at=5.5u
if (out_high lt 0.9*vddv) or (out_low gt 0.1*vddv) or (out_low lt -0.5)
  echo "error: OUT does not follow the input"
  quit 1
end
if (idd_high ge 0) or (idd_low ge 0)
  echo "error: no current drawn from VDD"
  quit 1
end

let idd_out_high = -idd_high*1e6
let idd_out_low = -idd_low*1e6
let idd = idd_out_high
if idd_out_low gt idd_out_high
  let idd = idd_out_low
end
echo "idd_out_high_ua = $&idd_out_high"
echo "idd_out_low_ua = $&idd_out_low"
echo "idd_ua = $&idd"
.endc
.end
