.subckt narzcd_preamp VDD VSS INP INM PB1 FAST OP OM
* ad, as, pd and ps: diffusion strips 0.29 um long at the ends and 0.28 um
* between fingers, each terminal taking the area and full perimeter of its strips

* tail, 60 uA fast and 24 uA low-power
XMT CS PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=16.8 as=19.8 pd=123.36 ps=143.96

* input pair, n-well on the common source
* 18 um2 a side (2 mV sigma for the pair), 10 um fingers keep vsg up at ff_hot
XM1 OM INP CS CS sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=8.4 as=11.4 pd=61.68 ps=82.28
XM2 OP INM CS CS sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=8.4 as=11.4 pd=61.68 ps=82.28

* loads, thirteen equal units a side: five above the tap, eight below it
* the low-power load is 2.6 times the fast one: at 2.5 times less tail current
* the pair's vsg falls more than its vdsat, so its headroom sets the ratio
XRP1 OP RP1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP2 RP1 RP2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP3 RP2 RP3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP4 RP3 RP4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP5 RP4 TP VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP6 TP RP6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP7 RP6 RP7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP8 RP7 RP8 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP9 RP8 RP9 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP10 RP9 RP10 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP11 RP10 RP11 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP12 RP11 RP12 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP13 RP12 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM1 OM RM1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM2 RM1 RM2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM3 RM2 RM3 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM4 RM3 RM4 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM5 RM4 TM VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM6 TM RM6 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM7 RM6 RM7 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM8 RM7 RM8 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM9 RM8 RM9 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM10 RM9 RM10 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM11 RM10 RM11 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM12 RM11 RM12 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM13 RM12 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=7.6

* load switches, one a side so that the taps stay apart in the low-power range
* part of the fast load: w = 2 took 34 mV from the input pair at ss_hot, w = 4 left the
* fast gain at 4.47 there
XSP TP FAST VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSM TM FAST VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends narzcd_preamp
