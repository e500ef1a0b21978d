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

* coarse ramp wide enough for a 7 sigma offset, then 1 mV/us across it
set trip_centre = 0
set trip_span = 60m
set trip_rate = 1e4
.include trip.ctl
set trip_centre = $trip_mid
set trip_span = 6m
set trip_rate = 1e3
.include trip.ctl

let offset = $trip_mid*1e3
let hysteresis = ($trip_up - $trip_down)*1e3
echo "hysteresis_mv = $&hysteresis"
echo "offset_mv = $&offset"
.endc
.end
