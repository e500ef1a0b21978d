narzcd_bias mirrored densities, headroom and supply ripple in both ranges
.include corners/tt.spice
.include ../../spice/narzcd_bias.spice
* gear avoids trapezoidal ringing in the load currents after the ripple edges
.option method=gear

.param dsup=0 amp=0 fsel=0
.param vsup={vdd-dsup}

* supply, range pin and reference
vsup vdd 0 pulse({vsup-amp} {vsup+amp} 0 1n 1n 49n 100n)
vfast fast 0 pulse({fsel*(vsup-amp)} {fsel*(vsup+amp)} 0 1n 1n 49n 100n)
vblock vdd vddblock 0
iref vdd ibias 10u
xbias vddblock 0 ibias fast pb1 pb2 pb3 narzcd_bias

* wire on the bias lines
cwire1 pb1 vdd 20f
cwire2 pb2 vdd 20f
cwire3 pb3 vdd 20f

* loads as drawn in the other blocks, drains held to ground so that the ripple reaches their vsd
vload1 drain1 0 {vsup-0.35}
xload1 drain1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
vload2 drain2 0 {vsup-0.3}
xload2a drain2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload2b drain2 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vload3 drain3 0 {vsup-0.7}
xload3 drain3 pb3 vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92

.control
set num_threads=1
save i(vload1) i(vload2) i(vload3) v(vdd) v(pb1) v(pb2) v(pb3) i(vblock)

foreach range 0 1
  if $range = 1
    set name = fast
    set legs = ( xm1f xm2f xm3f )
  else
    set name = low
    set legs = ( xm1l xm2l xm3l )
  end
  alterparam fsel = $range

  * nominal supply
  alterparam dsup = 0
  alterparam amp = 0
  reset
  op
  let density1 = i(vload1) / 120 * 1e6
  let density2 = i(vload2) / 20 * 1e6
  let density3 = i(vload3) / 240 * 1e6
  set nominal1 = "$&density1"
  set nominal2 = "$&density2"
  set nominal3 = "$&density3"
  let vsg1 = v(vdd) - v(pb1)
  let vsg2 = v(vdd) - v(pb2)
  let vsg3 = v(vdd) - v(pb3)
  let idd = i(vblock) * 1e6
  let inverter = abs(@m.xbias.xinvp.msky130_fd_pr__pfet_01v8[id]) * 1e9
  echo "pb1_{$name}_ua_um = $&density1"
  echo "pb2_{$name}_ua_um = $&density2"
  echo "pb3_{$name}_ua_um = $&density3"
  echo "vsg1_{$name}_v = $&vsg1"
  echo "vsg2_{$name}_v = $&vsg2"
  echo "vsg3_{$name}_v = $&vsg3"
  echo "idd_{$name}_ua = $&idd"
  echo "inverter_{$name}_na = $&inverter"

  * trough of the ripple
  alterparam dsup = 0.05
  reset
  op
  let change1 = abs(i(vload1) / 120 * 1e6 / $nominal1 - 1)
  let change2 = abs(i(vload2) / 20 * 1e6 / $nominal2 - 1)
  let change3 = abs(i(vload3) / 240 * 1e6 / $nominal3 - 1)
  let droop = max(max(change1, change2), change3) * 100
  let margin = 10
  foreach leg $legs
    let slack = @m.xbias.{$leg}.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.{$leg}.msky130_fd_pr__nfet_01v8[vdsat]
    if slack < margin
      let margin = slack
    end
  end
  let margin = margin * 1000
  echo "trough_shift_{$name}_pct = $&droop"
  echo "leg_margin_{$name}_mv = $&margin"

  * 100 mVpp 10 MHz square on the supply, mean load currents after 1 us
  alterparam dsup = 0
  alterparam amp = 0.05
  reset
  tran 0.5n 2u
  let mean1 = -1
  let mean2 = -1
  let mean3 = -1
  meas tran mean1 avg i(vload1) from=1u to=2u
  meas tran mean2 avg i(vload2) from=1u to=2u
  meas tran mean3 avg i(vload3) from=1u to=2u
  if mean1 = -1 | mean2 = -1 | mean3 = -1
    echo "error: ripple mean not measured"
    quit 1
  end
  let change1 = abs(mean1 / 120 * 1e6 / $nominal1 - 1)
  let change2 = abs(mean2 / 20 * 1e6 / $nominal2 - 1)
  let change3 = abs(mean3 / 240 * 1e6 / $nominal3 - 1)
  let shift = max(max(change1, change2), change3) * 100
  echo "ripple_shift_{$name}_pct = $&shift"
end
.endc
.end
