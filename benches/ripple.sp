narzcd trip-point shift under a 100 mVpp square ripple on VDD
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 pulse({vdd} {vdd} 0 1n 1n {0.5/fripple-1n} {1/fripple})
iref vdd ibias 10u
vinp sp 0 pwl(0 {vcm} 1 {vcm})
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam ripple_frequency={fripple}

.control
set num_threads=1
let half = vddv/2

* where the trip point is, with a quiet supply
set trip_centre = 0
set trip_span = 60m
set trip_rate = 1e4
.include trip.ctl

* same 6 mV ramp with and without ripple, 0.1 mV a ripple period
let rate = 1e-4*ripple_frequency
set trip_centre = $trip_mid
set trip_span = 6m
set trip_rate = "$&rate"
.include trip.ctl
set quiet_up = $trip_up
set quiet_down = $trip_down
set quiet_mid = $trip_mid

let period = 1/ripple_frequency
let ripple = vector(7)
let ripple[0] = vddv - 50m
let ripple[1] = vddv + 50m
let ripple[2] = 0
let ripple[3] = 1n
let ripple[4] = 1n
let ripple[5] = period/2 - 1n
let ripple[6] = period
alter @vdd[pulse] = ripple
.include trip.ctl

let shift = abs($trip_mid - $quiet_mid)*1e3
let quiet_mv = $quiet_mid*1e3
let rippled_mv = $trip_mid*1e3
let window = ($trip_up - $trip_down)*1e3
echo "trip_quiet_mv = $&quiet_mv"
echo "trip_ripple_mv = $&rippled_mv"
echo "ripple_window_mv = $&window"
echo "shift_mv = $&shift"
.endc
.end
