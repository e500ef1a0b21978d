narzcd headroom of every tail, current source and pair
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 dc {vdd}
iref vdd ibias 10u
vinp sp 0 dc {vcm} pwl(0 {vcm} 1 {vcm})
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam fastv={fast}
.csparam dcmv={dcm}
.csparam hysv={hys}

.control
set num_threads=1

* a transient step of 0 turns off ngspice's transient fallback, so an operating point that gmin
* and source stepping cannot reach stops the run: with hysteresis the fallback settles in either state
set strict_errorhandling
optran 1 1 1 0 10u 0

* devices held to VSD minus VDSAT, in the order of the margin vector below
set names = ( xpre.xmt xpre.xm1 xpre.xm2 xncap.xms1 xncap.xms2 xncap.xmx1 xncap.xmx2 xstage2.xmt xstage2.xmp1 xstage2.xmn1 xbias.xm1f xbias.xm2f xbias.xm3f xstage2.xmp2 xstage2.xmn2 )
set worst = 10

* with hysteresis both states exist between the trip points and an operating point there may land
* in either, so a read at a trip point is approached in a transient from 50 mV outside on the side of
* the state it reads, and taken 0.5 mV inside the point that the 2 mV/us ramp found (about 0.2 mV late)
set guard = 0.5m

foreach drop 0 50m
  let supply_level = vddv - $drop
  set supply_level = "$&supply_level"
  alter vdd dc = $supply_level

  * trip points
  if hysv eq 0
    let trip_level = $supply_level/2
    set trip_level = "$&trip_level"
    .include trip_op.ctl
    set rise = $trip
    set fall = $trip
  else
    * ramp from 37 mV below to 13 mV above the common mode, wide enough for code 3 hot; trip.ctl
    * reads half from the constant plot, which outlives every analysis
    setplot const
    let half = $supply_level/2
    set trip_centre = -12m
    set trip_span = 50m
    set trip_rate = 2e3
    .include trip.ctl
    let rise = vcmv + $trip_up
    let fall = vcmv + $trip_down
    set rise = "$&rise"
    set fall = "$&fall"
  end
  let rise_mv = ($rise - vcmv)*1e3
  let fall_mv = ($fall - vcmv)*1e3
  if hysv eq 0
    echo "trip point at vdd minus $drop: $&rise_mv mV"
  else
    echo "trip points at vdd minus $drop: rising $&rise_mv mV, falling $&fall_mv mV"
  end

  * reads, each with the state of OUT it must hold (1 high, 0 low, 2 unchecked at the balance point);
  * with hysteresis OUT is high at the falling trip and 50 mV above either trip, low at the rising
  * trip and 50 mV below either
  set reads = ( 1 2 3 )
  if hysv gt 0
    set reads = ( 1 2 3 4 5 6 )
  end
  foreach read $reads
    set approach = 0
    set distance = 0
    if hysv eq 0
      set input = $rise
      set expected = 2
      set place = "at the trip"
      if $read eq 2
        let shifted = $rise + 50m
        set expected = 1
        set distance = 50
        set place = "above the trip"
      end
      if $read eq 3
        let shifted = $rise - 50m
        set expected = 0
        set distance = 50
        set place = "below the trip"
      end
    else
      if $read eq 1
        let shifted = $fall + $guard
        let outside = $fall + 50m
        set approach = 1
        set expected = 1
        set place = "at the falling trip, approached from above"
      end
      if $read eq 2
        let shifted = $fall + 50m
        set expected = 1
        set distance = 50
        set place = "above the falling trip"
      end
      if $read eq 3
        let shifted = $rise + 50m
        set expected = 1
        set distance = 50
        set place = "above the rising trip"
      end
      if $read eq 4
        let shifted = $rise - $guard
        let outside = $rise - 50m
        set approach = 1
        set expected = 0
        set place = "at the rising trip, approached from below"
      end
      if $read eq 5
        let shifted = $rise - 50m
        set expected = 0
        set distance = 50
        set place = "below the rising trip"
      end
      if $read eq 6
        let shifted = $fall - 50m
        set expected = 0
        set distance = 50
        set place = "below the falling trip"
      end
    end
    if ($read gt 1) or (hysv gt 0)
      set input = "$&shifted"
    end

    if $approach eq 1
      * 0.2 us at 50 mV outside, 2 us to the read, then held 3 us to settle
      let path = vector(6)
      let path[0] = 0
      let path[1] = outside
      let path[2] = 0.2u
      let path[3] = outside
      let path[4] = 2.2u
      let path[5] = $input
      alter @vinp[pwl] = path
      tran 20n 5.2u
      let out_level = v(out)[length(v(out)) - 1]/$supply_level
    else
      alter vinp dc = $input
      op
      let out_level = v(out)/$supply_level
    end

    * state of OUT at the read
    set state = "switching"
    set state_code = 2
    if out_level lt 0.25
      set state = "low"
      set state_code = 0
    end
    if out_level gt 0.75
      set state = "high"
      set state_code = 1
    end
    if ($expected ne 2) and ($state_code ne $expected)
      echo "error: OUT is $state at vdd minus $drop, $place, where the read is set for the other state"
      quit 1
    end

    let margin = vector(15)
    let margin[0] = abs(@m.xdut.xpre.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xmt.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[1] = abs(@m.xdut.xpre.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xm1.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[2] = abs(@m.xdut.xpre.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xm2.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[3] = abs(@m.xdut.xncap.xms1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xncap.xms1.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[4] = abs(@m.xdut.xncap.xms2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xncap.xms2.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[5] = abs(@m.xdut.xncap.xmx1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xncap.xmx1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin[6] = abs(@m.xdut.xncap.xmx2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xncap.xmx2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin[7] = abs(@m.xdut.xstage2.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xstage2.xmt.msky130_fd_pr__pfet_01v8[vdsat])
    let margin[8] = abs(@m.xdut.xstage2.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xstage2.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin[9] = abs(@m.xdut.xstage2.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xstage2.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    * the bias legs of the range in use; the discontinuous pb3 leg is two units in series, whose upper one is held
    let fast_on = (1 - dcmv)*fastv
    let low_on = (1 - dcmv)*(1 - fastv)
    let margin[10] = fast_on*(abs(@m.xdut.xbias.xm1f.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm1f.msky130_fd_pr__nfet_01v8[vdsat])) + low_on*(abs(@m.xdut.xbias.xm1l.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm1l.msky130_fd_pr__nfet_01v8[vdsat])) + dcmv*(abs(@m.xdut.xbias.xm1d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm1d.msky130_fd_pr__nfet_01v8[vdsat]))
    let margin[11] = fast_on*(abs(@m.xdut.xbias.xm2f.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm2f.msky130_fd_pr__nfet_01v8[vdsat])) + low_on*(abs(@m.xdut.xbias.xm2l.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm2l.msky130_fd_pr__nfet_01v8[vdsat])) + dcmv
    let margin[12] = fast_on*(abs(@m.xdut.xbias.xm3f.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm3f.msky130_fd_pr__nfet_01v8[vdsat])) + low_on*(abs(@m.xdut.xbias.xm3l.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm3l.msky130_fd_pr__nfet_01v8[vdsat])) + dcmv*(abs(@m.xdut.xbias.xm3e.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm3e.msky130_fd_pr__nfet_01v8[vdsat]))
    * the cell carries no current in the discontinuous range
    if dcmv gt 0.5
      let margin[3] = 1
      let margin[4] = 1
      let margin[5] = 1
      let margin[6] = 1
    end
    * the second stage's output side goes to a rail after a decision, so it is held only at the
    * balance point, which hysteresis leaves out
    let margin[13] = abs(@m.xdut.xstage2.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xstage2.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin[14] = abs(@m.xdut.xstage2.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xstage2.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if $expected ne 2
      let margin[13] = 1
      let margin[14] = 1
    end
    let least = vecmin(margin)
    let index = 0
    repeat 15
      if margin[index] eq least
        let position = index + 1
        set worst_device = $names[$&position]
      end
      let index = index + 1
    end
    * set folds its text to lower case, so units and pin names are written in the echo lines
    let least_mv = least*1e3
    if $distance gt 0
      echo "read at vdd minus $drop, $distance mV $place, OUT $state: least $&least_mv mV at $worst_device"
    else
      echo "read at vdd minus $drop, $place, OUT $state: least $&least_mv mV at $worst_device"
    end
    if least lt $worst
      set worst = "$&least"
      set worst_at = $worst_device
      set worst_drop = $drop
      set worst_distance = $distance
      set worst_place = "$place"
      set worst_state = $state
    end
  end
end

let margin_mv = $worst*1e3
if $worst_distance gt 0
  echo "least margin at $worst_at, vdd minus $worst_drop, $worst_distance mV $worst_place, OUT $worst_state"
else
  echo "least margin at $worst_at, vdd minus $worst_drop, $worst_place, OUT $worst_state"
end
echo "margin_mv = $&margin_mv"
.endc
.end
