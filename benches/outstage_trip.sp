narzcd output stage, trip point against the second stage's balance point
.include ../spice/narzcd_bias.spice
.include ../spice/narzcd_preamp.spice
.include ../spice/narzcd_ncap.spice
.include ../spice/narzcd_stage2.spice
.param dcm=0
vdd vdd 0 {vdd}
iref vdd ibias 10u
bfast fast 0 v={fast}*v(vdd)
bdcm dcm 0 v={dcm}*v(vdd)

* inputs through 1 kOhm, INM at the common mode
vinp sp 0 pwl(0 {vcm} 1 {vcm})
vinm sm 0 {vcm}
rinp sp inp 1k
rinm sm inm 1k

* the second stage drives the output stage, the kit inverters load it
xbias vdd 0 ibias fast dcm pb1 pb2 pb3 narzcd_bias
xpre vdd 0 inp inm pb1 fast dcm 0 0 out op om narzcd_preamp
xncap vdd 0 op om pb2 narzcd_ncap
xstage2 vdd 0 op om pb3 x narzcd_stage2
xout vdd 0 x pb3 xb narzcd_outstage
xinv xb 0 0 vdd vdd out sky130_fd_sc_hd__inv_2
xload out 0 0 vdd vdd outb sky130_fd_sc_hd__inv_4
.csparam vcmv={vcm}
.csparam vddv={vdd}

.control
set num_threads=1
let half = vddv/2
set half = "$&half"

* A slow transient ramp stands in for a DC sweep: at the cold corners every
* sweep point fell back to gmin stepping, about 150 s a run.
let lead = 0.2u
let ramp = 40u
let stop = lead + ramp
let points = vector(6)
let points[0] = 0
let points[1] = vcmv - 10m
let points[2] = lead
let points[3] = vcmv - 10m
let points[4] = stop
let points[5] = vcmv + 10m
alter @vinp[pwl] = points
let tstep = ramp/4000
tran $&tstep $&stop

* OUT through mid-supply, and X through the mirror's diode voltage
let t_trip = -1
let t_balance = -1
meas tran t_trip when v(out)=$half rise=1
meas tran t_balance when v(x)=v(xstage2.mirror) rise=1
if (t_trip lt 0) or (t_balance lt 0)
  echo "error: OUT or X does not rise on the ramp"
  quit 1
end

* both referred to X and to the input
meas tran x_trip find v(x) at=$&t_trip
meas tran mirror_trip find v(xstage2.mirror) at=$&t_trip
meas tran in_trip find v(inp) at=$&t_trip
meas tran in_balance find v(inp) at=$&t_balance
let trip_mv = (x_trip - mirror_trip)*1e3
let shift_uv = (in_trip - in_balance)*1e6
echo "trip_mv = $&trip_mv"
echo "shift_uv = $&shift_uv"
.endc
.end
