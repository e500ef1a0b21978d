narzcd preamplifier gain and bandwidth, with the cell and the second stage as its load
.include ../spice/narzcd_ncap.spice
.include ../spice/narzcd_stage2.spice
.include ../spice/narzcd_bias.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
bfast fast 0 v={fast}*v(vdd)
bdcm dcm 0 v={dcm}*v(vdd)
.param dcm=0

* inputs through 1 kOhm, differential ac about the common mode
vinp sp 0 dc {vcm} ac 0.5
vinm sm 0 dc {vcm} ac 0.5 180
rinp sp inp 1k
rinm sm inm 1k

xbias vdd 0 ibias fast dcm pb1 pb2 pb3 narzcd_bias
* hysteresis code 0, with which OUT has no effect
xpre vdd 0 inp inm pb1 fast dcm 0 0 0 op om narzcd_preamp
xncap vdd 0 op om pb2 narzcd_ncap
xstage2 vdd 0 op om pb3 x narzcd_stage2
.csparam vcmv={vcm}

.control
set num_threads=1
op
let level = (v(op) + v(om))/2
set level = "$&level"
ac dec 40 1k 10g
let gain = mag(v(op) - v(om))
let gain_dc = gain[0]
let corner = gain_dc/sqrt(2)
let bandwidth = -1
meas ac bandwidth when gain=$&corner fall=1
if bandwidth lt 0
  echo "error: the gain does not fall 3 dB below 10 GHz"
  quit 1
end
let bandwidth_mhz = bandwidth*1e-6
let gbw_mhz = gain_dc*bandwidth_mhz
echo "output_level_v = $level"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "gain = $&gain_dc"

* curve for the datasheet, written after the figures so that a failed write costs none
set wr_vecnames
set wr_singlescale
wrdata preamp_gain.dat gain
.endc
.end
