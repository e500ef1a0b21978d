.subckt narzcd_stage2 VDD VSS OP OM PB3 X
* junctions: ad = as = ceil(nf/2)*(w/nf)*0.29, pd = ps = 2*ceil(nf/2)*(w/nf + 0.29)

* tail, 0.5 uA/um fast, 0.033 uA/um low-power
XMT tail PB3 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=34.8 pd=246.96 ps=246.96

* input pair, wells on the common source
* 16.9 um2 a side for 3.7 mV sigma; w/l = 40 keeps the tail at 0.23 V vsd at ss_cold, 1.57 V, cm 0.5 V
XMP1 mirror OP tail tail sky130_fd_pr__pfet_01v8_lvt w=26 l=0.65 nf=4 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMP2 X OM tail tail sky130_fd_pr__pfet_01v8_lvt w=26 l=0.65 nf=4 ad=3.77 as=3.77 pd=27.16 ps=27.16

* mirror load, lvt for the lowest vgs under a 0.1 to 0.2 V input
* w/l = 40 for headroom of the diode-side pair device, 22.5 um2 a side for matching
XMN1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.75 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16
XMN2 X mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.75 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16

* wire loads
Ctail tail VSS 5f
Cmirror mirror VSS 3f
.ends
