.subckt narzcd_preamp VDD VSS INP INM PB1 OP OM
* ad, as, pd and ps: diffusion strips 0.29 um long at the ends and 0.28 um
* between fingers, each terminal taking the area and full perimeter of its strips

* tail
XMT CS PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=16.8 as=19.8 pd=123.36 ps=143.96

* input pair, n-well on the common source
* 18 um2 a side (2 mV sigma for the pair), 10 um fingers keep vsg up at ff_hot
XM1 OM INP CS CS sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=8.4 as=11.4 pd=61.68 ps=82.28
XM2 OP INM CS CS sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=8.4 as=11.4 pd=61.68 ps=82.28

* loads, two equal segments a side
* 32 um in all (11.2 kohm at tt) is the most that keeps the pair 50 mV out of
* triode at ff_hot with INM at 0 V and INP 50 mV above it
XR1A OP RP VSS sky130_fd_pr__res_high_po w=1 l=16
XR1B RP VSS VSS sky130_fd_pr__res_high_po w=1 l=16
XR2A OM RM VSS sky130_fd_pr__res_high_po w=1 l=16
XR2B RM VSS VSS sky130_fd_pr__res_high_po w=1 l=16

* wire loads, with the pair n-well on CS
C1 CS VSS 15f
C2 RP VSS 2f
C3 RM VSS 2f
.ends narzcd_preamp
