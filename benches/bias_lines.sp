narzcd bias line currents in each range, into copies of the devices that each line drives
vdd vdd 0 {vdd}
iref vdd ibias 10u
bfast fast 0 v={fast}*v(vdd)
bdcm dcm 0 v={dcm}*v(vdd)
.param dcm=0
xbias vdd 0 ibias fast dcm pb1 pb2 pb3 narzcd_bias

* loads as drawn in the other blocks, drains held at mid-supply
vmid mid 0 {vdd/2}
vtail1 d1 mid 0
xtail1 d1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=16.8 as=19.8 pd=123.36 ps=143.96
vcell d2 mid 0
xcell1 d2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcell2 d2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vtail2 d3 mid 0
xtail2 d3 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=34.8 pd=246.96 ps=246.96
.csparam fastv={fast}
.csparam dcmv={dcm}

.control
set num_threads=1
* a transient, so that no failed operating point passes unseen
tran 10n 4u
let preamp = -1
let cell = -1
let stage2 = -1
meas tran preamp avg i(vtail1) from=3u to=4u
meas tran cell avg i(vcell) from=3u to=4u
meas tran stage2 avg i(vtail2) from=3u to=4u
let vsg1 = v(vdd) - v(pb1)
let vsg2 = v(vdd) - v(pb2)
let vsg3 = v(vdd) - v(pb3)
let diode1 = -1
let diode2 = -1
let diode3 = -1
meas tran diode1 avg vsg1 from=3u to=4u
meas tran diode2 avg vsg2 from=3u to=4u
meas tran diode3 avg vsg3 from=3u to=4u
if (diode1 le 0) or (diode2 le 0) or (diode3 le 0)
  echo "error: a bias diode voltage was not measured"
  quit 1
end
if (preamp le 0) or (stage2 le 0) or ((cell le 0) and (dcmv lt 0.5))
  echo "error: a line carries no current"
  quit 1
end

* currents that the ratios set: 60, 10 and 120 uA fast; 24, 8/3 and 8 uA low-power; 8, 0 and 4 uA discontinuous
* the cell is off in the discontinuous range, so its error there is its current against the low-power one
let fast_on = (1 - dcmv)*fastv
let low_on = (1 - dcmv)*(1 - fastv)
let preamp_nominal = 60u*fast_on + 24u*low_on + 8u*dcmv
let cell_nominal = 10u*fast_on + 8u/3*low_on
let stage2_nominal = 120u*fast_on + 8u*low_on + 4u*dcmv
let errors = vector(3)
let errors[0] = abs(preamp/preamp_nominal - 1)*100
let errors[1] = abs(cell/(cell_nominal + dcmv*8u/3) - (1 - dcmv))*100
let errors[2] = abs(stage2/stage2_nominal - 1)*100
let line_error = vecmax(errors)
let diode_vsg = diode1
if diode2 gt diode_vsg
  let diode_vsg = diode2
end
if diode3 gt diode_vsg
  let diode_vsg = diode3
end
let preamp_ua = preamp*1e6
let cell_ua = cell*1e6
let stage2_ua = stage2*1e6
echo "preamp_tail_ua = $&preamp_ua"
echo "cell_sources_ua = $&cell_ua"
echo "stage2_tail_ua = $&stage2_ua"
echo "diode_vsg_v = $&diode_vsg"
echo "line_error_pct = $&line_error"
.endc
.end
