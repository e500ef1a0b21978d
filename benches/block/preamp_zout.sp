preamplifier and negative-capacitance cell: levels, headroom, gain and output impedance
.include corners/tt.spice
.include ../../spice/narzcd_preamp.spice
.include ../../spice/narzcd_ncap.spice

.param fast=1 vcm=0 dvdd=0 vdiff=0 cellon=1
.param ibias={fast > 0.5 ? 5u : 2u}
.param itail2={fast > 0.5 ? 120u : 8u}

VDD VDD 0 {vdd-dvdd}
VSS VSS 0 0

* bias lines at the interface densities
IB1 PB1 VSS {ibias}
XB1 PB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
IB2 PB2 VSS {ibias*cellon}
XB2 PB2 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cellon=0 ties PB2 to VDD
RB2 PB2 VDD {cellon > 0.5 ? 1e12 : 1}

* inputs through the source resistance
VIP SP VSS dc {vcm+vdiff} ac 0.5
VIM SM VSS dc {vcm} ac 0.5 180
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

* test current into OP and out of OM
IZ OM OP dc 0 ac 0

.control
set num_threads=1

* at rest
op
let vsd_pair1 = abs(@m.xpre.xm1.msky130_fd_pr__pfet_01v8[vds])
let vsd_pair2 = abs(@m.xpre.xm2.msky130_fd_pr__pfet_01v8[vds])
let m_pair1 = vsd_pair1 - abs(@m.xpre.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let m_pair2 = vsd_pair2 - abs(@m.xpre.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let m_pair_rest = 1e3*min(m_pair1, m_pair2)
let vsd_tail_rest = abs(@m.xpre.xmt.msky130_fd_pr__pfet_01v8[vds])
let m_tail_rest = 1e3*(vsd_tail_rest - abs(@m.xpre.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
let m_src1 = abs(@m.xnc.xms1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xnc.xms1.msky130_fd_pr__pfet_01v8[vdsat])
let m_src2 = abs(@m.xnc.xms2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xnc.xms2.msky130_fd_pr__pfet_01v8[vdsat])
let m_source_rest = 1e3*min(m_src1, m_src2)
let m_x1 = abs(@m.xnc.xmx1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xnc.xmx1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_x2 = abs(@m.xnc.xmx2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xnc.xmx2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_cross_rest = 1e3*min(m_x1, m_x2)
* one load resistor from its voltage and the two drain currents into it
let iload = abs(@m.xpre.xm2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xnc.xmx1.msky130_fd_pr__pfet_01v8_lvt[id])
let rload = v(op)/iload
let gmr = @m.xnc.xmx1.msky130_fd_pr__pfet_01v8_lvt[gm]*rload
let op_rest = v(op)
let om_rest = v(om)
let itail = abs(@m.xpre.xmt.msky130_fd_pr__pfet_01v8[id])*1e6
let icell = (abs(@m.xnc.xms1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xnc.xms2.msky130_fd_pr__pfet_01v8[id]))*1e6
echo "op_rest = $&op_rest"
echo "om_rest = $&om_rest"
echo "itail_ua = $&itail"
echo "icell_ua = $&icell"
echo "rload_ohm = $&rload"
echo "gmr = $&gmr"
echo "margin_pair_rest_mv = $&m_pair_rest"
echo "margin_tail_rest_mv = $&m_tail_rest"
echo "vsd_tail_rest = $&vsd_tail_rest"
echo "margin_source_rest_mv = $&m_source_rest"
echo "margin_cross_rest_mv = $&m_cross_rest"

* 50 mV past the trip, OP high
alterparam vdiff=0.05
reset
op
let op_past = v(op)
let m_pair_past = 1e3*(abs(@m.xpre.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let vsd_tail_past = abs(@m.xpre.xmt.msky130_fd_pr__pfet_01v8[vds])
let m_tail_past = 1e3*(vsd_tail_past - abs(@m.xpre.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
* the source under the device whose gate is OP sits highest
let vsd_source_past = abs(@m.xnc.xms2.msky130_fd_pr__pfet_01v8[vds])
let m_source_past = 1e3*(vsd_source_past - abs(@m.xnc.xms2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "op_past = $&op_past"
echo "margin_pair_past_mv = $&m_pair_past"
echo "margin_tail_past_mv = $&m_tail_past"
echo "vsd_tail_past = $&vsd_tail_past"
echo "margin_source_past_mv = $&m_source_past"
echo "vsd_source_past = $&vsd_source_past"
alterparam vdiff=0
reset

* differential gain and its peaking
ac dec 20 1k 10g
let gdb = db((v(op)-v(om))/(v(inp)-v(inm)))
let gain = 10^(gdb[0]/20)
let peaking_db = vecmax(gdb) - gdb[0]
echo "gain = $&gain"
echo "peaking_db = $&peaking_db"

* differential impedance
alter vip acmag=0
alter vim acmag=0
alter iz acmag=1
ac dec 20 1k 10g
let zre = real(v(op)-v(om))
let re_min_ohm = vecmin(zre)
echo "re_min_ohm = $&re_min_ohm"

* capacitance of one output with the cell off
alterparam cellon=0
reset
alter vip acmag=0
alter vim acmag=0
alter iz acmag=1
ac dec 40 1k 10g
let zmag = abs(v(op)-v(om))
let zcorner = zmag[0]/sqrt(2)
meas ac fcorner when zmag=zcorner fall=1
if length(fcorner) > 0
  let cnode_ff = 1e15/(2*pi*fcorner*zmag[0]/2)
  echo "cnode_ff = $&cnode_ff"
else
  echo "cnode_ff = failed"
end
let cmim_ff = 1e15*@c.xnc.xc1.c1[capacitance]
echo "cmim_ff = $&cmim_ff"
.endc
.end
