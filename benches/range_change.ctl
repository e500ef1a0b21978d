* settling after a range change, both ways, at a fixed overdrive
let half = vddv/2
if overdrivev eq 0
  echo "error: the overdrive must not be zero"
  quit 1
end

* trip point in each range, FAST held by a flat waveform
set trip_level = "$&half"
let level = 0*vector(4)
let level[2] = 1
alter @vfast[pwl] = level
.include trip_op.ctl
set trip_in_low = "$trip"
let level[1] = vddv
let level[3] = vddv
alter @vfast[pwl] = level
.include trip_op.ctl
set trip_in_fast = "$trip"

* input past the trip point of the range with less margin
if overdrivev gt 0
  set input = "$trip_in_low"
  if $trip_in_fast gt $trip_in_low
    set input = "$trip_in_fast"
  end
else
  set input = "$trip_in_low"
  if $trip_in_fast lt $trip_in_low
    set input = "$trip_in_fast"
  end
end
let input = $input + overdrivev
set input = "$&input"
alter vinp dc = $input

* final bias lines of each range, and the decision that OUT must hold
let want_high = overdrivev gt 0
set want_high = "$&want_high"
op
let line1 = v(xdut.pb1)
let line2 = v(xdut.pb2)
let line3 = v(xdut.pb3)
let decision = v(out)
set pb1_fast = "$&line1"
set pb2_fast = "$&line2"
set pb3_fast = "$&line3"
set out_fast = "$&decision"
let level[1] = 0
let level[3] = 0
alter @vfast[pwl] = level
op
let line1 = v(xdut.pb1)
let line2 = v(xdut.pb2)
let line3 = v(xdut.pb3)
let decision = v(out)
set pb1_low = "$&line1"
set pb2_low = "$&line2"
set pb3_low = "$&line3"
set out_low = "$&decision"
if ($want_high gt 0) and (($out_fast lt 0.9*vddv) or ($out_low lt 0.9*vddv))
  echo "error: OUT is not high at rest past the trip point"
  quit 1
end
if ($want_high eq 0) and (($out_fast gt 0.1*vddv) or ($out_low gt 0.1*vddv))
  echo "error: OUT is not low at rest past the trip point"
  quit 1
end

* FAST up after a rest, down after a longer hold
* each hold is twice the 2 us that the row allows, since the low-power lines creep on sub-microampere diodes
set lead = 0.5u
set hold = 4u
let edge_fast = $lead
let edge_low = $lead + $hold
let stop = $lead + 2*$hold
let wave = 0*vector(10)
let wave[2] = edge_fast
let wave[4] = edge_fast + 1n
let wave[5] = vddv
let wave[6] = edge_low
let wave[7] = vddv
let wave[8] = edge_low + 1n
let wave[9] = 0
alter @vfast[pwl] = wave
set edge_fast = "$&edge_fast"
set edge_low = "$&edge_low"
set stop = "$&stop"
set step = 1n
tran $step $stop 0 $step

* samples out of band: at rest, after the rise of FAST, after its fall
let edge_fast = $edge_fast
let edge_low = $edge_low
let stop = $stop
let in_rest = time lt edge_fast
let in_fast = (time ge edge_fast) * (time lt edge_low)
let in_low = time ge edge_low
let band = 2m
let bad_fast_out = $want_high*(v(out) lt 0.9*vddv) + (1 - $want_high)*(v(out) gt 0.1*vddv)
let bad_low_out = bad_fast_out
let bad_fast_pb1 = abs(v(xdut.pb1) - $pb1_fast) gt band
let bad_fast_pb2 = abs(v(xdut.pb2) - $pb2_fast) gt band
let bad_fast_pb3 = abs(v(xdut.pb3) - $pb3_fast) gt band
let bad_low_pb1 = abs(v(xdut.pb1) - $pb1_low) gt band
let bad_low_pb2 = abs(v(xdut.pb2) - $pb2_low) gt band
let bad_low_pb3 = abs(v(xdut.pb3) - $pb3_low) gt band
let rest_bad = vecmax(in_rest*(bad_low_out + bad_low_pb1 + bad_low_pb2 + bad_low_pb3))
if rest_bad gt 0
  echo "error: OUT or a bias line is not settled before FAST rises"
  quit 1
end

* last sample out of band after each edge, from the edge's 50% point
* a signal out of band within 10 ns of its window's end never settled
let mid_fast = edge_fast + 0.5n
let mid_low = edge_low + 0.5n
let late_fast = edge_low - 10n
let late_low = stop - 10n
let settle_to_fast = 0
let settle_to_low = 0
foreach signal out pb1 pb2 pb3
  let last_fast = vecmax(time*in_fast*bad_fast_$signal)
  let last_low = vecmax(time*in_low*bad_low_$signal)
  if (last_fast ge late_fast) or (last_low ge late_low)
    echo "error: $signal does not settle within the run after a range change"
    quit 1
  end
  let to_fast_$signal = 0
  if last_fast gt mid_fast
    let to_fast_$signal = (last_fast - mid_fast)*1e6
  end
  let to_low_$signal = 0
  if last_low gt mid_low
    let to_low_$signal = (last_low - mid_low)*1e6
  end
  if to_fast_$signal gt settle_to_fast
    let settle_to_fast = to_fast_$signal
  end
  if to_low_$signal gt settle_to_low
    let settle_to_low = to_low_$signal
  end
end

let settle = settle_to_fast
if settle_to_low gt settle
  let settle = settle_to_low
end
let trip_low_mv = ($trip_in_low - vcmv)*1e3
let trip_fast_mv = ($trip_in_fast - vcmv)*1e3
echo "out_to_fast_us = $&to_fast_out"
echo "pb1_to_fast_us = $&to_fast_pb1"
echo "pb2_to_fast_us = $&to_fast_pb2"
echo "pb3_to_fast_us = $&to_fast_pb3"
echo "out_to_low_us = $&to_low_out"
echo "pb1_to_low_us = $&to_low_pb1"
echo "pb2_to_low_us = $&to_low_pb2"
echo "pb3_to_low_us = $&to_low_pb3"
echo "trip_low_mv = $&trip_low_mv"
echo "trip_fast_mv = $&trip_fast_mv"
echo "settle_to_fast_us = $&settle_to_fast"
echo "settle_to_low_us = $&settle_to_low"
echo "settle_us = $&settle"
