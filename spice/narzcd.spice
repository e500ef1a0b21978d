.subckt narzcd VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT
xbias VDD VSS IBIAS FAST DCM PB1 PB2 PB3 narzcd_bias
xpre VDD VSS INP INM PB1 FAST DCM HYS1 HYS0 OUT OP OM narzcd_preamp
xncap VDD VSS OP OM PB2 narzcd_ncap
xstage2 VDD VSS OP OM PB3 X narzcd_stage2
xout VDD VSS X PB3 XB narzcd_outstage
xinv XB VSS VSS VDD VDD OUT sky130_fd_sc_hd__inv_2
.ends narzcd
