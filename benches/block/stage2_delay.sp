narzcd stage2 and outstage step delay, fast and low-power ranges

.include corners/tt.spice
.include ../../spice/narzcd_stage2.spice
.include ../../spice/narzcd_outstage.spice

.param fast=1
.param vcm={fast ? 0.3 : 0.13}
.param before={fast ? -0.3 : -0.15}
.param after={fast ? 0.06 : 0.03}
.param span={fast ? 10n : 60n}
.param ibias={fast ? 7.5u : 0.5u}
.param start=1n edge=50p
.csparam vhalf={vdd/2}
.csparam rise={start+edge/2}
.csparam fall={start+2*span+edge/2}
.csparam stop={start+3*span}

* supplies; the inverters sit on their own source so that their current can be read
VDD VDD 0 {vdd}
VINV VINV 0 {vdd}
VLOW VLOW 0 {vdd}
VHIGH VHIGH 0 {vdd}

* PB3 as the bias block makes it
XMB PB3 PB3 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
IB PB3 0 {ibias}

* up past the trip, back to the far side, then down past the trip
VP SP 0 PWL(0 {vcm+before/2} {start} {vcm+before/2} {start+edge} {vcm+after/2} {start+span} {vcm+after/2}
+ {start+span+edge} {vcm-before/2} {start+2*span} {vcm-before/2} {start+2*span+edge} {vcm-after/2})
VM SM 0 PWL(0 {vcm-before/2} {start} {vcm-before/2} {start+edge} {vcm-after/2} {start+span} {vcm-after/2}
+ {start+span+edge} {vcm+before/2} {start+2*span} {vcm+before/2} {start+2*span+edge} {vcm+after/2})

* preamplifier output impedance
RP SP OP 9k
RM SM OM 9k
CP OP 0 60f
CM OM 0 60f

XS VDD 0 OP OM PB3 X narzcd_stage2
XO VINV 0 X XB narzcd_outstage
XK XB 0 0 VINV VINV OUT sky130_fd_sc_hd__inv_2
XL OUT 0 0 VINV VINV LOAD sky130_fd_sc_hd__inv_4

* the same chain with X held at each rail
XO0 VLOW 0 0 XB0 narzcd_outstage
XK0 XB0 0 0 VLOW VLOW OUT0 sky130_fd_sc_hd__inv_2
XL0 OUT0 0 0 VLOW VLOW LOAD0 sky130_fd_sc_hd__inv_4
XO1 VHIGH 0 VHIGH XB1 narzcd_outstage
XK1 XB1 0 0 VHIGH VHIGH OUT1 sky130_fd_sc_hd__inv_2
XL1 OUT1 0 0 VHIGH VHIGH LOAD1 sky130_fd_sc_hd__inv_4

.control
set num_threads=1
save v(x) v(out) i(vinv) i(vlow) i(vhigh)
set range = fast

repeat 2
  tran 10p $&stop

  let up = -1
  let down = -1
  meas tran up when v(out)=$&vhalf rise=1 from=$&rise
  meas tran down when v(out)=$&vhalf fall=1 from=$&fall
  if up > 0
    let result = (up - rise)*1e9
    echo "delay_{$range}_rise_ns = $&result"
  else
    echo "delay_{$range}_rise_ns = failed"
  end
  if down > 0
    let result = (down - fall)*1e9
    echo "delay_{$range}_fall_ns = $&result"
  else
    echo "delay_{$range}_fall_ns = failed"
  end

  * settled levels and inverter current, X low before the first step and X high before the last
  let xhigh = -1
  let xlow = -1
  let ihigh = 1
  let ilow = 1
  let before_fall = fall - 1n
  let before_rise = rise - 0.5n
  meas tran xhigh avg v(x) from=$&before_fall to=$&fall
  meas tran xlow avg v(x) from=0.1n to=$&before_rise
  meas tran ihigh avg i(vinv) from=$&before_fall to=$&fall
  meas tran ilow avg i(vinv) from=0.1n to=$&before_rise
  if xhigh > 0
    echo "x_{$range}_high_v = $&xhigh"
    let result = -ihigh*1e6
    echo "idle_{$range}_xhigh_ua = $&result"
  else
    echo "x_{$range}_high_v = failed"
  end
  if xlow > -1
    echo "x_{$range}_low_v = $&xlow"
    let result = -ilow*1e6
    echo "idle_{$range}_xlow_ua = $&result"
  else
    echo "x_{$range}_low_v = failed"
  end

  alterparam fast=0
  reset
  set range = lp
end

let irail = 1
meas tran irail avg i(vlow)
if irail < 1
  let result = -irail*1e6
  echo "idle_rail_low_ua = $&result"
end
let irail = 1
meas tran irail avg i(vhigh)
if irail < 1
  let result = -irail*1e6
  echo "idle_rail_high_ua = $&result"
end
.endc
.end
