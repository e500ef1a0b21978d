* delay at 10 mV overdrive after 50 mV the other way, worst of both directions
let half = vddv/2
* delay limit of the range sets every time scale
let limit = (1 - dcmv)*(40n - 32n*fastv) + dcmv*100n

* trip points, coarse then fine
set trip_centre = 0
set trip_span = 60m
set trip_rate = 1e4
.include trip.ctl
* the fine ramp takes in the hysteresis, so that it crosses both trip points
let fine_span = 6m + $trip_up - $trip_down
set trip_centre = $trip_mid
set trip_span = "$&fine_span"
set trip_rate = 1e3
.include trip.ctl

* steps: up from 50 mV below the rising trip, then down from 50 mV above the falling one
* the run starts at rest, so the first hold only carries the supply average; the others
* give each decision and the recovery before the next step ten times the range's limit,
* since PB3 recovers slowly in the low-power and discontinuous ranges and a delay of
* several limits (the macro's strap fault) must still be measured
let t1 = 2*limit
let t2 = t1 + 10*limit
let t3 = t2 + 10*limit
let tstop = t3 + 10*limit
let low_start = vcmv + $trip_up - 50m
let low_end = vcmv + $trip_up + 10m
let high_start = vcmv + $trip_down + 50m
let high_end = vcmv + $trip_down - 10m
let steps = vector(14)
let steps[0] = 0
let steps[1] = low_start
let steps[2] = t1
let steps[3] = low_start
let steps[4] = t1 + 1n
let steps[5] = low_end
let steps[6] = t2
let steps[7] = low_end
let steps[8] = t2 + 1n
let steps[9] = high_start
let steps[10] = t3
let steps[11] = high_start
let steps[12] = t3 + 1n
let steps[13] = high_end
alter @vinp[pwl] = steps
let supply_from = t1/2
set supply_from = "$&supply_from"
set t1 = "$&t1"
set t2 = "$&t2"
set t3 = "$&t3"
let tstep = limit/400
tran $&tstep $&tstop

let supply = -1
meas tran supply avg i(vdd) from=$supply_from to=$t1
let out_before_rise = -1
meas tran out_before_rise find v(out) at=$t1
let out_before_fall = -1
meas tran out_before_fall find v(out) at=$t3
let t_rise = -1
meas tran t_rise when v(out)=$&half rise=1 from=$t1
let t_fall = -1
meas tran t_fall when v(out)=$&half fall=1 from=$t3
if (out_before_rise gt 0.1*vddv) or (out_before_rise lt -0.5)
  echo "error: OUT is not low before the rising step"
  quit 1
end
if out_before_fall lt 0.9*vddv
  echo "error: OUT is not high before the falling step"
  quit 1
end
if (t_rise lt 0) or (t_rise gt $t2)
  echo "error: no rising decision after the rising step"
  quit 1
end
if t_fall lt 0
  echo "error: no falling decision after the falling step"
  quit 1
end
if supply ge 0
  echo "error: no supply current before the rising step"
  quit 1
end

* from the source's 50% point, half-way through its 1 ns edge
let delay_rise = (t_rise - $t1 - 0.5n)*1e9
let delay_fall = (t_fall - $t3 - 0.5n)*1e9
let delay = delay_rise
if delay_fall gt delay_rise
  let delay = delay_fall
end
let trip_up_mv = $trip_up*1e3
let trip_down_mv = $trip_down*1e3
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
let supply_ua = -supply*1e6
echo "supply_ua = $&supply_ua"
echo "delay_ns = $&delay"
