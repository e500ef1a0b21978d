* trip point on a slow ramp, up then down
* takes trip_centre, trip_span (V, differential) and trip_rate (V/s); leaves trip_up, trip_down, trip_mid
* if set, trip_resolution (V) is the input's move in a time step, a 500th of the span otherwise, and
* trip_gap (V) is the part of each ramp before its decision, which the ramp crosses ten times faster
let ramp_lead = 0.5u
let ramp_time = $trip_span / $trip_rate
let ramp_low = vcmv + $trip_centre - $trip_span/2
let ramp_high = vcmv + $trip_centre + $trip_span/2
let ramp_top = ramp_lead + ramp_time
let ramp_stop = ramp_lead + 2*ramp_time
let ramp_step = ramp_time/500
if $?trip_resolution
  let ramp_step = $trip_resolution / $trip_rate
end
let slow_up = ramp_lead
let slow_down = ramp_top
if $?trip_gap
  let fast_time = $trip_gap / (10*$trip_rate)
  let slow_time = ($trip_span - $trip_gap) / $trip_rate
  let slow_up = ramp_lead + fast_time
  let ramp_top = slow_up + slow_time
  let slow_down = ramp_top + fast_time
  let ramp_stop = slow_down + slow_time
  let ramp = vector(12)
  let ramp[0] = 0
  let ramp[1] = ramp_low
  let ramp[2] = ramp_lead
  let ramp[3] = ramp_low
  let ramp[4] = slow_up
  let ramp[5] = ramp_low + $trip_gap
  let ramp[6] = ramp_top
  let ramp[7] = ramp_high
  let ramp[8] = slow_down
  let ramp[9] = ramp_high - $trip_gap
  let ramp[10] = ramp_stop
  let ramp[11] = ramp_low
else
  let ramp = vector(8)
  let ramp[0] = 0
  let ramp[1] = ramp_low
  let ramp[2] = ramp_lead
  let ramp[3] = ramp_low
  let ramp[4] = ramp_top
  let ramp[5] = ramp_high
  let ramp[6] = ramp_stop
  let ramp[7] = ramp_low
end
alter @vinp[pwl] = ramp
set ramp_lead = "$&ramp_lead"
set ramp_top = "$&ramp_top"
set ramp_low = "$&ramp_low"
set ramp_high = "$&ramp_high"
set slow_up = "$&slow_up"
set slow_down = "$&slow_down"
tran $&ramp_step $&ramp_stop

let out_start = -1
meas tran out_start find v(out) at=$ramp_lead
let t_up = -1
meas tran t_up when v(out)=$&half rise=1
let t_down = -1
meas tran t_down when v(out)=$&half fall=1 from=$ramp_top
if out_start gt half
  echo "error: OUT is high at the foot of the ramp, the trip point lies outside it"
  quit 1
end
if (t_up lt 0) or (t_up gt $ramp_top)
  echo "error: no rising decision on the up ramp"
  quit 1
end
if t_down lt 0
  echo "error: no falling decision on the down ramp"
  quit 1
end
if $?trip_gap
  if (t_up lt $slow_up) or (t_down lt $slow_down)
    echo "error: a decision came in the fast part of a ramp, before the trip point"
    quit 1
  end
end

let trip_up_v = $ramp_low - vcmv + ($slow_up - $ramp_lead)*10*$trip_rate + $trip_rate*(t_up - $slow_up)
let trip_down_v = $ramp_high - vcmv - ($slow_down - $ramp_top)*10*$trip_rate - $trip_rate*(t_down - $slow_down)
let trip_mid_v = (trip_up_v + trip_down_v)/2
set trip_up = "$&trip_up_v"
set trip_down = "$&trip_down_v"
set trip_mid = "$&trip_mid_v"
