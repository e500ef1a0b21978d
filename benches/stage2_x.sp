narzcd second stage, X from its rail to the balance point after OP and OM cross
.include ../spice/narzcd_bias.spice
.include ../spice/narzcd_preamp.spice
.include ../spice/narzcd_ncap.spice
.include ../spice/narzcd_outstage.spice
.param dcm=0
vdd vdd 0 {vdd}
iref vdd ibias 10u
bfast fast 0 v={fast}*v(vdd)
bdcm dcm 0 v={dcm}*v(vdd)

* inputs through 1 kOhm with 1 ns edges, INM at the common mode
vinp sp 0 pwl(0 {vcm} 1 {vcm})
vinm sm 0 {vcm}
rinp sp inp 1k
rinm sm inm 1k

* the preamplifier and the cell drive the stage, the output stage and the kit inverters load it
xbias vdd 0 ibias fast dcm pb1 pb2 pb3 narzcd_bias
xpre vdd 0 inp inm pb1 fast dcm 0 0 out op om narzcd_preamp
xncap vdd 0 op om pb2 narzcd_ncap
xstage2 vdd 0 op om pb3 x narzcd_stage2
xout vdd 0 x pb3 xb narzcd_outstage
xinv xb 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4
.csparam vcmv={vcm}
.csparam fastv={fast}
.csparam dcmv={dcm}

.control
set num_threads=1

* steps up from 50 mV below INM to 10 mV above it, then down from 50 mV above to 10 mV below
let limit = (1 - dcmv)*(40n - 32n*fastv) + dcmv*100n
let t1 = 4*limit
let t2 = t1 + 4*limit
let t3 = t2 + 4*limit
let tstop = t3 + 4*limit
let steps = vector(14)
let steps[0] = 0
let steps[1] = vcmv - 50m
let steps[2] = t1
let steps[3] = vcmv - 50m
let steps[4] = t1 + 1n
let steps[5] = vcmv + 10m
let steps[6] = t2
let steps[7] = vcmv + 10m
let steps[8] = t2 + 1n
let steps[9] = vcmv + 50m
let steps[10] = t3
let steps[11] = vcmv + 50m
let steps[12] = t3 + 1n
let steps[13] = vcmv - 10m
alter @vinp[pwl] = steps
set t1 = "$&t1"
set t3 = "$&t3"
let tstep = limit/800
tran $&tstep $&tstop

* OP and OM cross after each step
let cross_rise = -1
let cross_fall = -1
meas tran cross_rise when v(op)=v(om) rise=1 from=$t1
meas tran cross_fall when v(op)=v(om) fall=1 from=$t3
if (cross_rise lt 0) or (cross_rise gt t2) or (cross_fall lt 0)
  echo "error: OP and OM do not cross after each step"
  quit 1
end
set cross_rise = "$&cross_rise"
set cross_fall = "$&cross_fall"

* X through the mirror's diode voltage the way the input went; a stage that
* goes the wrong way or stays at a rail is given the rest of the hold
let x_rise = -1
let x_fall = -1
meas tran x_rise when v(x)=v(xstage2.mirror) rise=1 from=$cross_rise to=$&t2
meas tran x_fall when v(x)=v(xstage2.mirror) fall=1 from=$cross_fall to=$&tstop
if x_rise lt 0
  let x_rise = t2
end
if x_fall lt 0
  let x_fall = tstop
end
let x_rise_ns = (x_rise - cross_rise)*1e9
let x_fall_ns = (x_fall - cross_fall)*1e9
let x_ns = x_rise_ns
if x_fall_ns gt x_ns
  let x_ns = x_fall_ns
end
let preamp_rise_ns = (cross_rise - t1)*1e9
let preamp_fall_ns = (cross_fall - t3)*1e9
echo "preamp_rise_ns = $&preamp_rise_ns"
echo "preamp_fall_ns = $&preamp_fall_ns"
echo "x_rise_ns = $&x_rise_ns"
echo "x_fall_ns = $&x_fall_ns"
echo "x_ns = $&x_ns"
.endc
.end
