narzcd stage2 gain, trip point, input capacitance and mismatch offset

.include corners/tt.spice
.param MC_MM_SWITCH=1
.include ../../spice/narzcd_stage2.spice
.include ../../spice/narzcd_outstage.spice

.param fast=1
.param vcm={fast ? 0.3 : 0.15}
.param ibias={fast ? 7.5u : 0.5u}
.csparam vhalf={vdd/2}

VDD VDD 0 {vdd}

* PB3 as the bias block makes it
XMB PB3 PB3 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1 nf=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
IB PB3 0 {ibias}

* differential and common-mode drive, sensed for the input current
VD D 0 dc 0 ac 1
VC C 0 dc {vcm} ac 0
EP PS C D 0 0.5
EM MS C D 0 -0.5
VIP PS OP 0
VIM MS OM 0

XS VDD 0 OP OM PB3 X narzcd_stage2
XO VDD 0 X XB narzcd_outstage
XK XB 0 0 VDD VDD OUT sky130_fd_sc_hd__inv_2
XL OUT 0 0 VDD VDD LOAD sky130_fd_sc_hd__inv_4

.control
set num_threads=1
set range = fast
alterparam MC_MM_SWITCH=0
reset

repeat 2
  dc VD -0.05 0.05 0.2m
  let slope = deriv(v(x))
  let peak = -1
  let trip = 1
  meas dc peak max slope
  meas dc trip when v(xb)=$&vhalf
  if peak > 0
    echo "gain_{$range}_peak = $&peak"
  else
    echo "gain_{$range}_peak = failed"
  end
  if trip < 1
    let result = trip*1e3
    echo "trip_{$range}_mv = $&result"
    let attrip = -1
    meas dc attrip find slope at=$&trip
    if attrip > 0
      echo "gain_{$range}_at_trip = $&attrip"
    end
  else
    echo "trip_{$range}_mv = failed"
  end

  * differential capacitance of each input, and common-mode capacitance of both together
  ac lin 3 1meg 100meg
  let cop = imag(i(vip))/(2*pi*frequency*0.5)*1e15
  let com = -imag(i(vim))/(2*pi*frequency*0.5)*1e15
  let result = cop[0]
  echo "cin_{$range}_op_1meg_ff = $&result"
  let result = com[0]
  echo "cin_{$range}_om_1meg_ff = $&result"
  let result = cop[2]
  echo "cin_{$range}_op_100meg_ff = $&result"
  let result = com[2]
  echo "cin_{$range}_om_100meg_ff = $&result"
  alter @vd[acmag] = 0
  alter @vc[acmag] = 1
  ac lin 1 1meg 1meg
  let result = imag(i(vip)+i(vim))/(2*pi*frequency)*1e15
  echo "cin_{$range}_common_ff = $&result"
  alter @vd[acmag] = 1
  alter @vc[acmag] = 0

  alterparam fast=0
  reset
  set range = lp
end

* mismatch, low-power range, seeds 1 to 20
alterparam MC_MM_SWITCH=1
set total = 0
set square = 0
set good = 0
set seed = 1
repeat 20
  setseed $seed
  mc_source
  dc VD -0.04 0.04 0.2m
  let trip = 1
  meas dc trip when v(xb)=$&vhalf
  if trip < 1
    let value = trip*1e3
    let sum = $total + value
    set total = "$&sum"
    let sum = $square + value^2
    set square = "$&sum"
    let sum = $good + 1
    set good = "$&sum"
  end
  let next = $seed + 1
  set seed = "$&next"
end
if $good > 2
  let mean = $total/$good
  let sigma = sqrt(($square - $good*mean^2)/($good - 1))
  echo "offset_lp_samples = $good"
  echo "offset_lp_mean_mv = $&mean"
  echo "offset_lp_sigma_mv = $&sigma"
else
  echo "offset_lp_sigma_mv = failed"
end
.endc
.end
