narzcd headroom of every tail, current source and pair
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 dc {vdd}
iref vdd ibias 10u
vinp sp 0 dc {vcm}
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam fastv={fast}
.csparam dcmv={dcm}
.csparam hysv={hys}

.control
set num_threads=1

* devices held to VSD minus VDSAT, in the order of the margin vector below
set names = ( xpre.xmt xpre.xm1 xpre.xm2 xncap.xms1 xncap.xms2 xncap.xmx1 xncap.xmx2 xstage2.xmt xstage2.xmp1 xstage2.xmn1 xbias.xm1f xbias.xm2f xbias.xm3f xstage2.xmp2 xstage2.xmn2 )
set worst = 10
set worst_case = "none"
foreach supply 0 50m
  let supply_level = vddv - $supply
  let trip_level = supply_level/2
  set trip_level = "$&trip_level"
  alter vdd dc = $&supply_level

  * trip point at this supply
  .include trip_op.ctl

  foreach state 0 50m -50m
    let input = $trip + $state
    alter vinp dc = $&input
    op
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
    * the second stage's output side goes to a rail after a decision, so it is held only at the trip point,
    * and not at all with hysteresis, where OUT holds either state there
    let margin[13] = abs(@m.xdut.xstage2.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xstage2.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin[14] = abs(@m.xdut.xstage2.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xstage2.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    if ($state ne 0) or (hysv gt 0)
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
    if least lt $worst
      set worst = "$&least"
      set worst_case = "$worst_device at vdd minus $supply, input $state past the trip"
    end
  end
end

let margin_mv = $worst*1e3
echo "least margin: $worst_case"
echo "margin_mv = $&margin_mv"
.endc
.end
