.subckt narzcd_ncap VDD VSS OP OM PB2
* ad, as, pd and ps: diffusion strips 0.29 um long at the ends and 0.28 um
* between fingers, each terminal taking the area and full perimeter of its strips

* current sources
XMS1 S1 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS2 S2 PB2 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cross-coupled pair, each n-well on its own source
* gm R stays at or below 0.56 at the cold corners in either range. l = 0.8 raises
* vsg enough to keep each device saturated 50 mV past the trip at ss_hot in the
* low-power range; longer channels starve the sources at ss_cold.
XMX1 OP OM S1 S1 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMX2 OM OP S2 S2 sky130_fd_pr__pfet_01v8_lvt w=3 l=0.8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* about 19 fF at tt. Peaking at ss_cold in the low-power range sets it: with the
* pair at l = 0.6 um, 2 x 2 um gave 0.3 dB, 3 x 3 um 1.5 dB and 4 x 4 um 2.4 dB,
* for 0.1 ns less delay each step.
XC1 S1 S2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends narzcd_ncap
