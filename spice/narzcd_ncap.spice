.subckt narzcd_ncap VDD VSS OP OM PB2
* ad, as, pd and ps: diffusion strips 0.29 um long at the ends and 0.28 um
* between fingers, each terminal taking the area and full perimeter of its strips

* current sources
XMS1 S1 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 S2 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cross-coupled pair, each n-well on its own source
* gm/id near 9 for gm R 0.49 at tt and 0.64 at ss_cold in the fast range.
* Shorter channels leave each device in triode at rest at ff_hot (vsd equals
* vsg there), longer ones starve the sources at ss_cold.
XMX1 OP OM S1 S1 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMX2 OM OP S2 S2 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 9 fF at tt against about 80 fF on each output. Peaking at ss_cold in the
* low-power range sets it, not speed.
XC1 S1 S2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends narzcd_ncap
