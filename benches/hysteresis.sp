narzcd hysteresis of the discontinuous range, rising and falling trip points for codes 0 to 3
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp sp 0 pwl(0 {vcm} 1 {vcm})

* the run's temperature as a node voltage, for the nominal steps
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg
.csparam vddv={vdd}
.csparam vcmv={vcm}

.control
set num_threads=1
let half = vddv/2

* nominal steps at 300 K for codes 1 to 3, in mV
set nominal = ( 5 10 17 )

* trip points of each code: a coarse ramp from 40 mV below to 20 mV above the common mode, wide
* enough for code 3 hot, then 1 mV/us over 2 mV either side of each trip point and ten times faster
* between them
set ups = ( )
set downs = ( )
foreach code 0 1 2 3
  alterparam hys = $code
  reset
  unset trip_gap
  set trip_centre = -10m
  set trip_span = 60m
  set trip_rate = 1e4
  set trip_resolution = 0.5m
  .include trip.ctl
  let fine_gap = $trip_up - $trip_down
  let fine_span = 4m + fine_gap
  if fine_gap gt 1m
    set trip_gap = "$&fine_gap"
  end
  set trip_centre = $trip_mid
  set trip_span = "$&fine_span"
  set trip_rate = 1e3
  set trip_resolution = 20u
  .include trip.ctl
  set ups = ( $ups $trip_up )
  set downs = ( $downs $trip_down )
  let kelvin = v(temp_c)[0] + 273.15
  set kelvin = "$&kelvin"
end

let hyst = ($ups[1] - $downs[1])*1e3
let rise = $ups[1]*1e3
let fall = $downs[1]*1e3
echo "kelvin = $kelvin"
echo "trip_rise_mv_0 = $&rise"
echo "trip_fall_mv_0 = $&fall"
echo "hyst_mv_0 = $&hyst"
foreach code 1 2 3
  let position = $code + 1
  set up = $ups[$&position]
  set down = $downs[$&position]
  set step = $nominal[$code]
  let hyst = ($up - $down)*1e3
  let error = (hyst/($step*$kelvin/300) - 1)*100
  let shift = ($up - $ups[1])*1e3
  let rise = $up*1e3
  let fall = $down*1e3
  echo "trip_rise_mv_$code = $&rise"
  echo "trip_fall_mv_$code = $&fall"
  echo "hyst_mv_$code = $&hyst"
  echo "hyst_error_pct = $&error"
  echo "rise_shift_mv = $&shift"
end
.endc
.end
