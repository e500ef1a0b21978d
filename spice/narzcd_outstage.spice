.subckt narzcd_outstage VDD VSS X XB
* junctions: ad = as = ceil(nf/2)*(w/nf)*0.29, pd = ps = 2*ceil(nf/2)*(w/nf + 0.29)

* X tops out near 0.55 V in the low-power range, so the threshold is pulled down to 0.49 V at tt.
* The nmos is lvt for that reason, and it follows the mirror's vgs over corners.
* weak pull-up, sets the threshold and the current drawn while X is high
XMP XB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 4 um2 of gate on X
XMN XB X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
