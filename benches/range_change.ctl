* settling after every change between the three ranges, at a fixed overdrive
let half = vddv/2
if overdrivev eq 0
  echo "error: the overdrive must not be zero"
  quit 1
end

* ranges 1 low-power, 2 fast, 3 discontinuous, as FAST and DCM levels
set range_names = ( low fast dcm )
set fast_levels = ( 0 1 0 )
set dcm_levels = ( 0 0 1 )

* trip point in each range, the pins held by flat waveforms
set trip_level = "$&half"
set trips = ( )
foreach range 1 2 3
  let flat_fast = 0*vector(4)
  let flat_fast[2] = 1
  let flat_fast[1] = $fast_levels[$range]*vddv
  let flat_fast[3] = $fast_levels[$range]*vddv
  let flat_dcm = 0*vector(4)
  let flat_dcm[2] = 1
  let flat_dcm[1] = $dcm_levels[$range]*vddv
  let flat_dcm[3] = $dcm_levels[$range]*vddv
  alter @vfast[pwl] = flat_fast
  alter @vdcm[pwl] = flat_dcm
  .include trip_op.ctl
  set trips = ( $trips $trip )
end

* input past the trip point of the range with the least margin
set input = $trips[1]
foreach range 2 3
  if (overdrivev gt 0) and ($trips[$range] gt $input)
    set input = $trips[$range]
  end
  if (overdrivev lt 0) and ($trips[$range] lt $input)
    set input = $trips[$range]
  end
end
let input = $input + overdrivev
set input = "$&input"
alter vinp dc = $input

* final bias lines of each range, and the decision that OUT must hold
let want_high = overdrivev gt 0
set want_high = "$&want_high"
set pb1_final = ( )
set pb2_final = ( )
set pb3_final = ( )
foreach range 1 2 3
  let flat_fast = 0*vector(4)
  let flat_fast[2] = 1
  let flat_fast[1] = $fast_levels[$range]*vddv
  let flat_fast[3] = $fast_levels[$range]*vddv
  let flat_dcm = 0*vector(4)
  let flat_dcm[2] = 1
  let flat_dcm[1] = $dcm_levels[$range]*vddv
  let flat_dcm[3] = $dcm_levels[$range]*vddv
  alter @vfast[pwl] = flat_fast
  alter @vdcm[pwl] = flat_dcm
  op
  let line1 = v(xdut.pb1)
  let line2 = v(xdut.pb2)
  let line3 = v(xdut.pb3)
  set pb1_final = ( $pb1_final "$&line1" )
  set pb2_final = ( $pb2_final "$&line2" )
  set pb3_final = ( $pb3_final "$&line3" )
  let decision = v(out)
  if ($want_high gt 0) and (decision lt 0.9*vddv)
    echo "error: OUT is not high at rest past the trip point in the $range_names[$range] range"
    quit 1
  end
  if ($want_high eq 0) and (decision gt 0.1*vddv)
    echo "error: OUT is not low at rest past the trip point in the $range_names[$range] range"
    quit 1
  end
end

* low-power, fast, discontinuous, low-power, discontinuous, fast, low-power: all six changes
* each hold is twice the 2 us that the row allows, since the lines creep on sub-microampere diodes
set sequence = ( 1 2 3 1 3 2 1 )
set lead = 0.5u
set hold = 4u
let stop = $lead + 6*$hold
let wave_fast = vector(26)
let wave_dcm = vector(26)
let wave_fast[0] = 0
let wave_dcm[0] = 0
let wave_fast[1] = 0
let wave_dcm[1] = 0
let point = 2
let edge_at = $lead
foreach k 2 3 4 5 6 7
  let before = $k - 1
  set from = $sequence[$&before]
  set to = $sequence[$k]
  let wave_fast[point] = edge_at
  let wave_dcm[point] = edge_at
  let wave_fast[point + 1] = $fast_levels[$from]*vddv
  let wave_dcm[point + 1] = $dcm_levels[$from]*vddv
  let wave_fast[point + 2] = edge_at + 1n
  let wave_dcm[point + 2] = edge_at + 1n
  let wave_fast[point + 3] = $fast_levels[$to]*vddv
  let wave_dcm[point + 3] = $dcm_levels[$to]*vddv
  let point = point + 4
  let edge_at = edge_at + $hold
end
alter @vfast[pwl] = wave_fast
alter @vdcm[pwl] = wave_dcm
set stop = "$&stop"
set step = 1n
tran $step $stop 0 $step

* samples out of band: at rest before the first change, then after each change
let band = 2m
let bad_out = $want_high*(v(out) lt 0.9*vddv) + (1 - $want_high)*(v(out) gt 0.1*vddv)
let rest = time lt $lead
let rest_bad = vecmax(rest*(bad_out + (abs(v(xdut.pb1) - $pb1_final[1]) gt band) + (abs(v(xdut.pb2) - $pb2_final[1]) gt band) + (abs(v(xdut.pb3) - $pb3_final[1]) gt band)))
if rest_bad gt 0
  echo "error: OUT or a bias line is not settled before the first change"
  quit 1
end

* last sample out of band after each change, from the edge's 50% point
* a signal out of band within 10 ns of its window's end never settled
let settle = 0
let glitch = 0
foreach k 2 3 4 5 6 7
  let before = $k - 1
  set from = $sequence[$&before]
  set to = $sequence[$k]
  let edge = $lead + (before - 1)*$hold
  let window = (time ge edge) * (time lt edge + $hold)
  let late = edge + $hold - 10n
  let middle = edge + 0.5n
  let bad_pb1 = abs(v(xdut.pb1) - $pb1_final[$to]) gt band
  let bad_pb2 = abs(v(xdut.pb2) - $pb2_final[$to]) gt band
  let bad_pb3 = abs(v(xdut.pb3) - $pb3_final[$to]) gt band
  set change = "$range_names[$from]_to_$range_names[$to]"
  let out_settle = 0
  let lines_settle = 0
  let index = 0
  foreach signal out pb1 pb2 pb3
    let last = vecmax(time*window*bad_$signal)
    if last ge late
      echo "error: $signal does not settle within the run after the change $change"
      quit 1
    end
    let signal_settle = 0
    if last gt middle
      let signal_settle = (last - middle)*1e6
    end
    if index eq 0
      let out_settle = signal_settle
    end
    if (index gt 0) and (signal_settle gt lines_settle)
      let lines_settle = signal_settle
    end
    let index = index + 1
  end
  let change_settle = out_settle
  if lines_settle gt change_settle
    let change_settle = lines_settle
  end
  echo "out_us_$change = $&out_settle"
  echo "lines_us_$change = $&lines_settle"

  * the glitch of OUT: from its first wrong sample to its last one
  let first_wrong = vecmin(window*bad_out*time + (1 - window*bad_out)*1)
  let last_wrong = vecmax(time*window*bad_out)
  let out_glitch = 0
  if last_wrong gt 0
    let out_glitch = (last_wrong - first_wrong)*1e9
  end
  echo "glitch_ns_$change = $&out_glitch"
  echo "settle_us_$change = $&change_settle"
  if out_glitch gt glitch
    let glitch = out_glitch
  end
  if change_settle gt settle
    let settle = change_settle
  end
end

foreach range 1 2 3
  let trip_mv = ($trips[$range] - vcmv)*1e3
  echo "trip_mv_$range_names[$range] = $&trip_mv"
end
echo "glitch_ns = $&glitch"
echo "settle_us = $&settle"
