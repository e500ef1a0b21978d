* settling and READY after every change between the three ranges and one hysteresis change, at a fixed overdrive
let half = vddv/2
if overdrivev eq 0
  echo "error: the overdrive must not be zero"
  quit 1
end

* ranges 1 low-power, 2 fast, 3 discontinuous, as FAST and DCM levels
set range_names = ( low fast dcm )
set fast_levels = ( 0 1 0 )
set dcm_levels = ( 0 0 1 )

* trip point in each range at code 0, the pins set by their series sources
set trip_level = "$&half"
set trips = ( )
foreach range 1 2 3
  let fast_pin = $fast_levels[$range]*vddv
  let dcm_pin = $dcm_levels[$range]*vddv
  set fast_pin = "$&fast_pin"
  set dcm_pin = "$&dcm_pin"
  alter vfast dc = $fast_pin
  alter vdcm dc = $dcm_pin
  .include trip_op.ctl
  set trips = ( $trips $trip )
  let pins_off = abs(v(fast) - $fast_pin) + abs(v(dcm) - $dcm_pin) + abs(v(hys1)) + abs(v(hys0))
  if pins_off gt 1u
    echo "error: the static pins are off their levels in the search of the $range_names[$range] range"
    quit 1
  end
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
  let fast_pin = $fast_levels[$range]*vddv
  let dcm_pin = $dcm_levels[$range]*vddv
  set fast_pin = "$&fast_pin"
  set dcm_pin = "$&dcm_pin"
  alter vfast dc = $fast_pin
  alter vdcm dc = $dcm_pin
  op
  let pins_off = abs(v(fast) - $fast_pin) + abs(v(dcm) - $dcm_pin) + abs(v(hys1)) + abs(v(hys0))
  if pins_off gt 1u
    echo "error: the static pins are off their levels at rest in the $range_names[$range] range"
    quit 1
  end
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

* the transient circuit: this one as listed, with narzcd_ctrl and its bridges added
* d_cosim starts Icarus again at every analysis and Icarus runs once in a process, so the
* controller may not take part in the operating points; the listing leaves out .temp
shell iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s narzcd_ctrl -o narzcd_ctrl.vvp $ROOT/logic/narzcd_ctrl.sv $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v || echo "error: narzcd_ctrl does not compile"
listing r > analog.cir
echo "* narzcd with narzcd_ctrl in Icarus" > transient.cir
echo ".temp $temp" >> transient.cir
echo ".param vdd=$&vddv" >> transient.cir
echo ".include analog.cir" >> transient.cir
echo ".include $ROOT/benches/range_change_ctrl.cir" >> transient.cir
echo ".end" >> transient.cir
source transient.cir
alter vinp dc = $input

* states 1 low-power, 2 fast, 3 discontinuous at code 0, 4 discontinuous at code 3
* pins as FAST DCM HYS1 HYS0 read as a binary number
set state_range = ( 1 2 3 3 )
set state_pins = ( 0 8 4 7 )
set range1_bits = ( 0 0 1 1 )
set range0_bits = ( 0 1 0 0 )
set hyst1_bits = ( 0 0 0 1 )
set hyst0_bits = ( 0 0 0 1 )
set fast_bits = ( 0 1 0 0 )
set dcm_bits = ( 0 0 1 1 )
set hys1_bits = ( 0 0 0 1 )
set hys0_bits = ( 0 0 0 1 )

* low-power, fast, discontinuous, code 3, low-power, discontinuous, fast, low-power: all six range changes
* each hold is 1.5 times the 2 us that the row allows, since the lines creep on sub-microampere diodes,
* and leaves READY about 0.4 us high before the next write
set sequence = ( 1 2 3 4 1 3 2 1 )
set changes = ( low_to_fast fast_to_dcm hys_0_to_3 dcm_to_low low_to_dcm dcm_to_fast fast_to_low )

* clock edges cross 50% at 10.5 ns + 20 ns k; reset is released between edges 4 and 5
* edge 150 takes the first write and every 150th edge the next, after READY has risen
set first_edge = 150
set edges_apart = 150
set hold = 3u
let wave_rst = 0*vector(6)
let wave_rst[2] = 101n
let wave_rst[4] = 102n
let wave_rst[5] = vddv

* register file: lines change 2 ns after an edge, we high for one cycle, taken at the next edge
let wave_we = 0*vector(58)
let wave_range1 = 0*vector(30)
let wave_range0 = 0*vector(30)
let wave_hyst1 = 0*vector(30)
let wave_hyst0 = 0*vector(30)
let point_we = 2
let point_bits = 2
foreach k 2 3 4 5 6 7 8
  let before = $k - 1
  set from = $sequence[$&before]
  set to = $sequence[$k]
  let edge = $first_edge + (before - 1)*$edges_apart
  let start = 10.5n + (edge - 1)*20n + 1.5n
  let wave_we[point_we] = start
  let wave_we[point_we + 2] = start + 1n
  let wave_we[point_we + 3] = vddv
  let wave_we[point_we + 4] = start + 20n
  let wave_we[point_we + 5] = vddv
  let wave_we[point_we + 6] = start + 21n
  let point_we = point_we + 8
  let wave_range1[point_bits] = start
  let wave_range1[point_bits + 1] = $range1_bits[$from]*vddv
  let wave_range1[point_bits + 2] = start + 1n
  let wave_range1[point_bits + 3] = $range1_bits[$to]*vddv
  let wave_range0[point_bits] = start
  let wave_range0[point_bits + 1] = $range0_bits[$from]*vddv
  let wave_range0[point_bits + 2] = start + 1n
  let wave_range0[point_bits + 3] = $range0_bits[$to]*vddv
  let wave_hyst1[point_bits] = start
  let wave_hyst1[point_bits + 1] = $hyst1_bits[$from]*vddv
  let wave_hyst1[point_bits + 2] = start + 1n
  let wave_hyst1[point_bits + 3] = $hyst1_bits[$to]*vddv
  let wave_hyst0[point_bits] = start
  let wave_hyst0[point_bits + 1] = $hyst0_bits[$from]*vddv
  let wave_hyst0[point_bits + 2] = start + 1n
  let wave_hyst0[point_bits + 3] = $hyst0_bits[$to]*vddv
  let point_bits = point_bits + 4
end
alter @vrst_n[pwl] = wave_rst
alter @vwe[pwl] = wave_we
alter @vrange1[pwl] = wave_range1
alter @vrange0[pwl] = wave_range0
alter @vhyst1[pwl] = wave_hyst1
alter @vhyst0[pwl] = wave_hyst0
let stop = 10.5n + ($first_edge + 6*$edges_apart)*20n + $hold
set stop = "$&stop"
save v(clk) v(rst_n) v(we) v(fast) v(dcm) v(hys1) v(hys0) v(ready) v(cfg_error) v(out) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3)
tran 1n $stop 0 1n

* the transient's operating point: the reset state, low-power range, and the searched circuit at rest
let start_off = abs(v(fast)[0]) + abs(v(dcm)[0]) + abs(v(hys1)[0]) + abs(v(hys0)[0]) + abs(v(ready)[0])
if start_off gt 1u
  echo "error: the pins or READY are not low at the start of the transient"
  quit 1
end
let start_shift = abs(v(xdut.pb1)[0] - $pb1_final[1]) + abs(v(xdut.pb2)[0] - $pb2_final[1]) + abs(v(xdut.pb3)[0] - $pb3_final[1])
if start_shift gt 1m
  echo "error: the transient circuit does not start where the searched circuit rests in the low-power range"
  quit 1
end
if vecmax(v(cfg_error)) gt half
  echo "error: CFG_ERROR rises"
  quit 1
end

* rising edges, stamped with the first sample past 50%
let last = length(time) - 1
let before_last = last - 1
let stamp = time[1,$&last]
let clock_high = v(clk) gt half
let clock_rise = clock_high[1,$&last]*(1 - clock_high[0,$&before_last])
let rst_high = v(rst_n) gt half
let rst_rise = rst_high[1,$&last]*(1 - rst_high[0,$&before_last])
let we_high = v(we) gt half
let we_rise = we_high[1,$&last]*(1 - we_high[0,$&before_last])
let ready_high = v(ready) gt half
let pins = 8*(v(fast) gt half) + 4*(v(dcm) gt half) + 2*(v(hys1) gt half) + (v(hys0) gt half)

* READY after reset: two edges in the synchroniser, then 128
let release = vecmin(stamp*rst_rise + (1 - rst_rise))
let ready_at = vecmin(time*ready_high + (1 - ready_high))
if ready_at ge 1
  echo "error: READY does not rise after reset"
  quit 1
end
let counted = floor(mean(clock_rise*(stamp gt release)*(stamp le ready_at))*length(stamp) + 0.5)
if counted ne 130
  echo "error: READY rises $&counted clock edges after reset is released, not 2 + 128"
  quit 1
end
let reset_delay = (ready_at - release)*1e6

* each write: the edge that takes we, and the pins' first sample past 50%
set write_edges = ( )
set pin_edges = ( )
let after = ready_at
foreach k 2 3 4 5 6 7 8
  let before = $k - 1
  set from = $sequence[$&before]
  set change = $changes[$&before]
  let taken = we_rise*(stamp gt after)
  let we_at = vecmin(stamp*taken + (1 - taken))
  let taken = clock_rise*(stamp gt we_at)
  let write_at = vecmin(stamp*taken + (1 - taken))
  if write_at ge 1
    echo "error: no write of $change after READY"
    quit 1
  end
  let moved = (time gt write_at)*(abs(pins - $state_pins[$from]) gt 0.5)
  let pin_at = vecmin(time*moved + (1 - moved))
  if pin_at gt write_at + 5n
    echo "error: the pins do not follow the write of $change within 5 ns"
    quit 1
  end
  set write_edges = ( $write_edges "$&write_at" )
  set pin_edges = ( $pin_edges "$&pin_at" )
  let after = write_at
end
set write_edges = ( $write_edges "$stop" )

* samples out of band: at rest before the first change, then after each change
let band = 2m
let bad_out = $want_high*(v(out) lt 0.9*vddv) + (1 - $want_high)*(v(out) gt 0.1*vddv)
let rest = time lt $write_edges[1]
let rest_bad = vecmax(rest*(bad_out + (abs(v(xdut.pb1) - $pb1_final[1]) gt band) + (abs(v(xdut.pb2) - $pb2_final[1]) gt band) + (abs(v(xdut.pb3) - $pb3_final[1]) gt band)))
if rest_bad gt 0
  echo "error: OUT or a bias line is not settled before the first change"
  quit 1
end

* last sample out of band after each change, from the pins' 50% point
* a signal out of band within 10 ns of its window's end never settled
set out_list = ( )
set lines_list = ( )
set glitch_list = ( )
set settle_list = ( )
set delay_list = ( )
set margin_list = ( )
let settle_values = 0*vector(7)
let glitch_values = 0*vector(7)
let margin_values = 0*vector(7)
foreach k 2 3 4 5 6 7 8
  let before = $k - 1
  set to = $sequence[$k]
  set change = $changes[$&before]
  set range = $state_range[$to]
  let write_at = $write_edges[$&before]
  let middle = $pin_edges[$&before]
  let next_write = $write_edges[$k]
  let window = (time ge write_at)*(time lt next_write)
  let late = next_write - 10n

  * pins held at their rails until the next write
  let held = (time ge middle)*(time lt next_write)
  if vecmax(held*abs(pins - $state_pins[$to])) gt 0.5
    echo "error: the pins change again after $change"
    quit 1
  end
  let held = held*(time gt middle + 2n)
  let pin_error = vecmax(held*(abs(v(fast) - $fast_bits[$to]*vddv) + abs(v(dcm) - $dcm_bits[$to]*vddv) + abs(v(hys1) - $hys1_bits[$to]*vddv) + abs(v(hys0) - $hys0_bits[$to]*vddv)))
  if pin_error gt 1m
    echo "error: the pins are off their rails after $change"
    quit 1
  end

  let bad_pb1 = abs(v(xdut.pb1) - $pb1_final[$range]) gt band
  let bad_pb2 = abs(v(xdut.pb2) - $pb2_final[$range]) gt band
  let bad_pb3 = abs(v(xdut.pb3) - $pb3_final[$range]) gt band
  let out_settle = 0
  let lines_settle = 0
  let index = 0
  foreach signal out pb1 pb2 pb3
    let last_bad = vecmax(time*window*bad_$signal)
    if last_bad ge late
      echo "error: $signal does not settle within the run after the change $change"
      quit 1
    end
    let signal_settle = 0
    if last_bad gt middle
      let signal_settle = (last_bad - middle)*1e6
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

  * the glitch of OUT: from its first wrong sample to its last one
  let first_wrong = vecmin(window*bad_out*time + (1 - window*bad_out))
  let last_wrong = vecmax(time*window*bad_out)
  let out_glitch = 0
  if last_wrong gt 0
    let out_glitch = (last_wrong - first_wrong)*1e9
  end

  * READY: falls at the write, rises on the 128th edge after it and stays up to the next write
  * stamps come back rounded from variables, so edges are counted from 5 ns past the write
  let rising = ready_high*(time gt write_at + 3n)*(time lt next_write)
  let ready_at = vecmin(time*rising + (1 - rising))
  if ready_at ge 1
    echo "error: READY does not rise after the change $change"
    quit 1
  end
  let counted = floor(mean(clock_rise*(stamp gt write_at + 5n)*(stamp le ready_at))*length(stamp) + 0.5)
  if counted ne 128
    echo "error: READY rises $&counted clock edges after the write of $change, not 128"
    quit 1
  end
  if vecmax((time ge ready_at)*(time lt next_write)*(1 - ready_high)) gt 0
    echo "error: READY falls before the next write after $change"
    quit 1
  end
  let ready_delay = (ready_at - write_at)*1e6
  let ready_margin = (ready_at - middle)*1e6 - change_settle

  set out_list = ( $out_list "$&out_settle" )
  set lines_list = ( $lines_list "$&lines_settle" )
  set glitch_list = ( $glitch_list "$&out_glitch" )
  set settle_list = ( $settle_list "$&change_settle" )
  set delay_list = ( $delay_list "$&ready_delay" )
  set margin_list = ( $margin_list "$&ready_margin" )
  let settle_values[before - 1] = change_settle
  let glitch_values[before - 1] = out_glitch
  let margin_values[before - 1] = ready_margin
end
let settle = vecmax(settle_values)
let glitch = vecmax(glitch_values)
let margin = vecmin(margin_values)

foreach k 1 2 3 4 5 6 7
  echo "out_us_$changes[$k] = $out_list[$k]"
  echo "lines_us_$changes[$k] = $lines_list[$k]"
  echo "glitch_ns_$changes[$k] = $glitch_list[$k]"
  echo "settle_us_$changes[$k] = $settle_list[$k]"
  echo "ready_delay_us_$changes[$k] = $delay_list[$k]"
  echo "ready_margin_us_$changes[$k] = $margin_list[$k]"
end
foreach range 1 2 3
  let trip_mv = ($trips[$range] - vcmv)*1e3
  echo "trip_mv_$range_names[$range] = $&trip_mv"
end
echo "ready_delay_us_reset = $&reset_delay"
echo "glitch_ns = $&glitch"
echo "settle_us = $&settle"
echo "ready_margin_us = $&margin"
