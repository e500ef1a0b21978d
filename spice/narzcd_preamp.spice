.subckt narzcd_preamp VDD VSS INP INM PB1 FAST DCM HYS1 HYS0 OUT OP OM
* ad, as, pd and ps: diffusion strips 0.29 um long, each terminal taking the area
* and full perimeter of its strips; the pair and the tail are two rows as drawn

* tail, 60 uA fast, 24 uA low-power, 8 uA discontinuous
XMT CS PB1 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=23.2 pd=123.48 ps=164.64

* input pair, n-well on the common source
* 18 um2 a side (2 mV sigma for the pair), 10 um fingers keep vsg up at ff_hot
XM1 OM INP CS CS sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=11.6 as=17.4 pd=82.32 ps=123.48
XM2 OP INM CS CS sky130_fd_pr__pfet_01v8 w=60 l=0.3 nf=6 ad=11.6 as=17.4 pd=82.32 ps=123.48

* loads a side: five wide units above the first tap, eight more above the second,
* then seven narrow units of 2.6 times the resistance each (about 62 kOhm in all at tt)
* the low-power load is 2.6 times the fast one: at 2.5 times less tail current
* the pair's vsg falls more than its vdsat, so its headroom sets the ratio.
* The discontinuous load, 2.4 times the low-power one, follows the same rule at 3 times less current.
* The last three narrow units are the hysteresis segments, b (two) over a (one). The pair
* runs in moderate inversion here (about 59 mV of input a neper of current ratio at tt, not
* n kT/q), so a and b are 8.3% and 16.6% of the load for 5, 10 and 17 mV.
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
XRP13 RP12 TP2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRP14 TP2 RP14 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRP15 RP14 RP15 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRP16 RP15 RP16 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRP17 RP16 HBP VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRP18 HBP RP18 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRP19 RP18 HAP VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRP20 HAP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10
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
XRM13 RM12 TM2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.6
XRM14 TM2 RM14 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRM15 RM14 RM15 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRM16 RM15 RM16 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRM17 RM16 HBM VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRM18 HBM RM18 VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRM19 RM18 HAM VSS sky130_fd_pr__res_high_po w=0.69 l=10
XRM20 HAM VSS VSS sky130_fd_pr__res_high_po w=0.69 l=10

* first tap, fast range only: FAST and DCMB in series, each twice the old single
* w = 3 switch, which was part of the fast load (w = 2 took 34 mV from the input
* pair at ss_hot, w = 4 left the fast gain at 4.47 there)
XSP TP FAST SP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPD SP DCMB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSM TM FAST SM VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSMD SM DCMB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second tap, on outside the discontinuous range
* short channel, so that it adds under 1% to the low-power load
XSP2 TP2 DCMB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSM2 TM2 DCMB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hysteresis: OUT in series with a code bit across each segment of the OM load.
* The OP load has the same switches with the code gate held off, so that OUT
* couples into both loads alike.
XHBM HBM OUT HBMS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHBMC HBMS HYS1 HAM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHAM HAM OUT HAMS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHAMC HAMS HYS0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHBP HBP OUT HBPS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHBPC HBPS VSS HAP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHAP HAP OUT HAPS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHAPC HAPS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* range inverter, long channels for low leakage
XINVP DCMB DCM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN DCMB DCM VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends narzcd_preamp
