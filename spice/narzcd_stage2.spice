.subckt narzcd_stage2 VDD VSS OP OM PB3 X
* junctions: ad = as = ceil(nf/2)*(w/nf)*0.29, pd = ps = 2*ceil(nf/2)*(w/nf + 0.29)

* tail, 120 uA fast, 8 uA low-power, 4 uA discontinuous
XMT tail PB3 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=34.8 pd=246.96 ps=246.96

* input pair, wide for a high gm/id, so that 10 mV at the input steers most of the
* tail. The wells sit on VDD, not on the common source: the body effect lifts vsg by
* about 0.17 V, which keeps the diode-side device saturated when it carries the whole tail.
* l = 0.5 rather than 0.35 raises the lvt threshold by about 0.1 V, for that device 50 mV
* before the trip with OP at its lowest (discontinuous range at ff_hot, fast range at
* ss_hot_low); it costs 0.75 ns of fast delay at tt and leaves the tail 145 mV of margin at ss_cold.
XMP1 mirror OP tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMP2 X OM tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* mirror load, 5 um fingers at 3 uA/um in the fast range
* the output stage's nmos is one such finger
XMN1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMN2 X mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends narzcd_stage2
