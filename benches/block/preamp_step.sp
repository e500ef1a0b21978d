preamplifier and negative-capacitance cell: recovery from 50 mV the other way to 10 mV past the trip
.include corners/tt.spice
.include ../../spice/narzcd_preamp.spice
.include ../../spice/narzcd_ncap.spice

.param fast=1 vcm=0 cellon=1
.param ibias={fast > 0.5 ? 5u : 2u}
.param itail2={fast > 0.5 ? 120u : 8u}
.csparam tstop={fast > 0.5 ? 12n : 50n}

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias lines at the interface densities
IB1 PB1 VSS {ibias}
XB1 PB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
IB2 PB2 VSS {ibias*cellon}
XB2 PB2 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cellon=0 ties PB2 to VDD
RB2 PB2 VDD {cellon > 0.5 ? 1e12 : 1}

* step with 1 ns edges, 50% point at 2.5 ns
VIP SP VSS pulse({vcm-0.05} {vcm+0.01} 2n 1n 1n 1 2)
VIM SM VSS {vcm}
RIP SP INP 1k
RIM SM INM 1k

XPRE VDD VSS INP INM PB1 OP OM narzcd_preamp
XNC VDD VSS OP OM PB2 narzcd_ncap

* second stage as load
I2 VDD T2 {itail2}
XL1 D1 OP T2 T2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
XL2 D2 OM T2 T2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
XN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save op om

tran 5p $&tstop
let vd = v(op)-v(om)
meas tran tcross_on when vd=0 cross=1
if length(tcross_on) > 0
  let step_on_ns = (tcross_on - 2.5n)*1e9
  echo "step_on_ns = $&step_on_ns"
else
  echo "step_on_ns = failed"
end

alterparam cellon=0
reset
tran 5p $&tstop
let vd = v(op)-v(om)
meas tran tcross_off when vd=0 cross=1
if length(tcross_off) > 0
  let step_off_ns = (tcross_off - 2.5n)*1e9
  echo "step_off_ns = $&step_off_ns"
else
  echo "step_off_ns = failed"
end
.endc
.end
