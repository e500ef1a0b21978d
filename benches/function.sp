narzcd decisions on a zero-crossing waveform
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
* time unit: 1 ns in the fast range, 5 ns in the low-power range, 12.5 ns in the discontinuous range
.param unit={((5-4*fast)*(1-dcm) + 12.5*dcm)*1n}
* crossings at 50, 5 and 1 mV a unit each way, a step to 10 mV each way,
* and two approaches that stop 5 mV short of zero
vinp sq 0 pwl(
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
* ringing on the input, used in the discontinuous range only
vring sp sq sin(0 0 20meg)
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam fastv={fast}
.csparam dcmv={dcm}

.control
set num_threads=1
let half = vddv/2
let limit = (1 - dcmv)*(40n - 32n*fastv) + dcmv*100n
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
* counts are means times the length, rounded, since the product is not exact for every length
let all_edges = floor(mean(rises + falls)*length(edge) + 0.5)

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
  let right = floor(mean(inside and ((rises and (cross_sense[k] gt 0.5)) or (falls and (cross_sense[k] lt 0.5))))*length(edge) + 0.5)
  let wrong = floor(mean(inside and ((rises and (cross_sense[k] lt 0.5)) or (falls and (cross_sense[k] gt 0.5))))*length(edge) + 0.5)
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

* discontinuous range: a 0.05 mV/ns ramp through zero and back with 4 mVpp of
* 20 MHz ringing on it, at code 2, where the hysteresis must leave one edge each way
if dcmv gt 0.5
  set errors = "$&errors"
  alterparam hys = 2
  reset
  let ramp = vector(12)
  let ramp[0] = 0
  let ramp[1] = vcmv - 25m
  let ramp[2] = 200n
  let ramp[3] = vcmv - 25m
  let ramp[4] = 1200n
  let ramp[5] = vcmv + 25m
  let ramp[6] = 1500n
  let ramp[7] = vcmv + 25m
  let ramp[8] = 2500n
  let ramp[9] = vcmv - 25m
  let ramp[10] = 2800n
  let ramp[11] = vcmv - 25m
  alter @vinp[pwl] = ramp
  alter @vring[sin] = [ 0 2m 20meg ]
  tran 1n 2800n

  let state = v(out) gt half
  let points = length(state)
  let edge = state[1,points-1] - state[0,points-2]
  let edge_time = time[1,points-1]
  let up_leg = (edge_time ge 200n) and (edge_time lt 1500n)
  let down_leg = edge_time ge 1500n
  let up_rises = floor(mean(up_leg and (edge gt 0.5))*length(edge) + 0.5)
  let down_falls = floor(mean(down_leg and (edge lt -0.5))*length(edge) + 0.5)
  let all_edges = floor(mean(abs(edge) gt 0.5)*length(edge) + 0.5)
  let ring_errors = abs(up_rises - 1) + abs(down_falls - 1) + all_edges - up_rises - down_falls
  let out_first = v(out)[0]
  if (out_first gt 0.1*vddv) or (out_first lt -0.5)
    echo "ringing: OUT is not low at the start"
    let ring_errors = ring_errors + 1
  end
  if ring_errors gt 0
    echo "ringing: $&up_rises rising edges on the way up, $&down_falls falling on the way down, $&all_edges in all"
  end
  let errors = $errors + ring_errors
end
echo "errors = $&errors"
.endc
.end
