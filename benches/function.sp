narzcd decisions on a zero-crossing waveform
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
* time unit: 1 ns in the fast range, 5 ns in the low-power range
.param unit={(5-4*fast)*1n}
* crossings at 50, 5 and 1 mV a unit each way, a step to 10 mV each way,
* and two approaches that stop 5 mV short of zero
vinp sp 0 pwl(
+ {0*unit} {vcm-50e-3}
+ {200*unit} {vcm-50e-3}
+ {202*unit} {vcm+50e-3}
+ {400*unit} {vcm+50e-3}
+ {420*unit} {vcm-50e-3}
+ {600*unit} {vcm-50e-3}
+ {620*unit} {vcm-5e-3}
+ {800*unit} {vcm-5e-3}
+ {820*unit} {vcm-50e-3}
+ {1000*unit} {vcm-50e-3}
+ {1100*unit} {vcm+50e-3}
+ {1300*unit} {vcm+50e-3}
+ {1320*unit} {vcm+5e-3}
+ {1500*unit} {vcm+5e-3}
+ {1520*unit} {vcm+50e-3}
+ {1700*unit} {vcm+50e-3}
+ {1800*unit} {vcm-50e-3}
+ {2000*unit} {vcm-50e-3}
+ {2001*unit} {vcm+10e-3}
+ {2200*unit} {vcm+10e-3}
+ {2201*unit} {vcm-10e-3}
+ {2400*unit} {vcm-10e-3}
+ {2600*unit} {vcm-10e-3})
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam fastv={fast}

.control
set num_threads=1
let half = vddv/2
let limit = 40n - 32n*fastv
let unit = limit/8

* zero crossings of the waveform and the edge each must give (1 rising, 0 falling)
compose cross_time values 201 410 1050 1750 2000.8333 2200.5
compose cross_sense values 1 0 1 0 1 0
let tstop = 2600*unit
let tstep = unit/20
tran $&tstep $&tstop

let state = v(out) gt half
let points = length(state)
let edge = state[1,points-1] - state[0,points-2]
let edge_time = time[1,points-1]
let rises = edge gt 0.5
let falls = edge lt -0.5
let all_edges = mean(rises + falls)*length(edge)

let errors = 0
let out_start = -1
meas tran out_start find v(out) at=$&unit
if (out_start gt 0.1*vddv) or (out_start lt -0.5)
  echo "start: OUT is not low"
  let errors = errors + 1
end

let in_windows = 0
let k = 0
repeat 6
  let start = cross_time[k]*unit
  let stop = start + 4*limit
  let inside = (edge_time ge start) and (edge_time le stop)
  let right = mean(inside and ((rises and (cross_sense[k] gt 0.5)) or (falls and (cross_sense[k] lt 0.5))))*length(edge)
  let wrong = mean(inside and ((rises and (cross_sense[k] lt 0.5)) or (falls and (cross_sense[k] gt 0.5))))*length(edge)
  let in_windows = in_windows + right + wrong
  if (right ne 1) or (wrong ne 0)
    let crossing = k + 1
    echo "crossing $&crossing: $&right right and $&wrong wrong edges in its window"
    let errors = errors + 1
  end
  let k = k + 1
end
let outside = all_edges - in_windows
if outside gt 0
  echo "$&outside edges outside every window"
  let errors = errors + outside
end
echo "errors = $&errors"
.endc
.end
