narzcd preamplifier output impedance and peaking, second stage as load
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp sp 0 dc {vcm} ac 0
* ac test current into OP and out of OM
iop 0 xdut.op dc 0 ac 0
iom xdut.om 0 dc 0 ac 0
.csparam vddv={vdd}
.csparam vcmv={vcm}

.control
set num_threads=1
let half = vddv/2

* bias at the trip point, so the second stage sits in its linear range
set trip_level = "$&half"
.include trip_op.ctl
alter vinp dc = $trip
let trip_mv = ($trip - vcmv)*1e3
set trip_mv = "$&trip_mv"

* differential impedance at OP, OM
alter iop acmag=1
alter iom acmag=1
ac dec 20 1k 10g
let zd = v(xdut.op) - v(xdut.om)
let re_min = vecmin(real(zd))
set re_min = "$&re_min"
let re_z = real(zd)
set impedance_plot = $curplot

* differential gain, INP minus INM to OP minus OM
alter iop acmag=0
alter iom acmag=0
alter vinp acmag=0.5
alter vinm acmag=0.5
alter vinm acphase=180
ac dec 20 1k 10g
let gain = mag(v(xdut.op) - v(xdut.om))
let gain_dc = gain[0]
let peaking = 20*log10(vecmax(gain)/gain_dc)
echo "trip_mv = $trip_mv"
echo "gain_dc = $&gain_dc"
echo "re_min_ohm = $re_min"
echo "peaking_db = $&peaking"

* curve for the datasheet, written after the figures so that a failed write costs none
set wr_vecnames
set wr_singlescale
setplot $impedance_plot
wrdata zout_real.dat re_z
.endc
.end
