* trip point by bisection on operating points, since every point of a dc sweep
* costs a whole operating point under the kit's compatibility mode
* takes trip_level (V at OUT); leaves trip, the input at which OUT crosses it
* the ends are kept as variables, since vectors made with let go with each op
let edge_low = vcmv - 30m
let edge_high = vcmv + 30m
set trip_low = "$&edge_low"
set trip_high = "$&edge_high"
alter vinp dc = $trip_low
op
if v(out) gt $trip_level
  echo "error: no trip point within 30 mV, OUT is high below it"
  quit 1
end
alter vinp dc = $trip_high
op
if v(out) lt $trip_level
  echo "error: no trip point within 30 mV, OUT is low above it"
  quit 1
end
repeat 16
  let middle = ($trip_low + $trip_high)/2
  set trial = "$&middle"
  alter vinp dc = $trial
  op
  if v(out) gt $trip_level
    set trip_high = "$trial"
  else
    set trip_low = "$trial"
  end
end
let middle = ($trip_low + $trip_high)/2
set trip = "$&middle"
