.subckt narzcd VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT
xbias VDD VSS IBIAS FAST DCM PB1 PB2 PB3 narzcd_bias
xpre VDD VSS INP INM PB1 FAST DCM HYS1 HYS0 OUT OP OM narzcd_preamp
xncap VDD VSS OP OM PB2 narzcd_ncap
xstage2 VDD VSS OP OM PB3 X narzcd_stage2
xout VDD VSS X PB3 XB narzcd_outstage
xinv XB VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_2

* wire loads between blocks
* bias lines run about 60 um across the core on met2
cpb1 PB1 VDD 6f
cpb2 PB2 VDD 6f
cpb3 PB3 VDD 6f
* preamplifier outputs reach the cell and the second stage, about 25 um each
cop OP VSS 3f
com OM VSS 3f
cx X VSS 2f
cxb XB VSS 1.5f
* OUT runs back to the hysteresis switches at the foot of the loads, about 40 um
cout OUT VSS 4f
.ends narzcd
