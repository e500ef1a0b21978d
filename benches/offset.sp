narzcd input offset on a slow ramp
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp sp 0 pwl(0 {vcm} 1 {vcm})
.csparam vddv={vdd}
.csparam vcmv={vcm}

.control
set num_threads=1
let half = vddv/2

* coarse ramp over 20 mV either way, about 8 sigma of the offset at tt (2.3 mV, largest sample
* 7.0 mV), then 1 mV/us over 1.5 mV either side of its trip point
set trip_centre = 0
set trip_span = 40m
set trip_rate = 1e4
set trip_resolution = 0.5m
.include trip.ctl
set trip_centre = $trip_mid
set trip_span = 3m
set trip_rate = 1e3
set trip_resolution = 20u
.include trip.ctl

let offset = $trip_mid*1e3
let hysteresis = ($trip_up - $trip_down)*1e3
echo "hysteresis_mv = $&hysteresis"
echo "offset_mv = $&offset"
.endc
.end
