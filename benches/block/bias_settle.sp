narzcd_bias settling of the mirrored currents after a range change
.include corners/tt.spice
.include ../../spice/narzcd_bias.spice
* trapezoidal integration leaves a slowly decaying error of about 1% in the load currents
* after the range edge, so gear is used here
.option method=gear

* fast from 0.1 us to 3.1 us, low-power before and after
vsup vdd 0 {vdd}
vfast fast 0 pulse(0 {vdd} 100n 1n 1n 2.999u 10u)
iref vdd ibias 10u
xbias vdd 0 ibias fast pb1 pb2 pb3 narzcd_bias

* wire on the bias lines
cwire1 pb1 vdd 20f
cwire2 pb2 vdd 20f
cwire3 pb3 vdd 20f

* loads as drawn in the other blocks
vload1 drain1 0 {vdd-0.35}
xload1 drain1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
vload2 drain2 0 {vdd-0.3}
xload2a drain2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2b drain2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vload3 drain3 0 {vdd-0.7}
xload3 drain3 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92

.control
set num_threads=1
save i(vload1) i(vload2) i(vload3)
tran 1n 6.1u

* final values from the last 0.3 us of each range, then the last exit from a 1% band
foreach k 1 2 3
  let final_fast = -1
  let final_low = -1
  meas tran final_fast avg i(vload$k) from=2.8u to=3.1u
  meas tran final_low avg i(vload$k) from=5.8u to=6.1u
  if final_fast = -1 | final_low = -1
    echo "error: final current of pb$k not measured"
    quit 1
  end
  let error_fast = abs(i(vload$k) / final_fast - 1)
  let error_low = abs(i(vload$k) / final_low - 1)
  let exit_fast = -1
  let exit_low = -1
  meas tran exit_fast when error_fast=0.01 cross=last from=100n to=3.1u
  meas tran exit_low when error_low=0.01 cross=last from=3.1u to=6.1u
  if exit_fast = -1 | exit_low = -1
    echo "error: settling of pb$k not measured"
    quit 1
  end
  let settle_fast = (exit_fast - 100n) * 1e9
  let settle_low = (exit_low - 3.1u) * 1e9
  echo "settle_pb{$k}_to_fast_ns = $&settle_fast"
  echo "settle_pb{$k}_to_low_ns = $&settle_low"
end
.endc
.end
