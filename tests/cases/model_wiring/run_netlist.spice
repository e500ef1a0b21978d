* a run's netlist: the flat macro beside one of its blocks
.subckt narzcd VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT
C0 net_1 VSS 1f
.ends
.subckt narzcd_ncap VDD VSS OP OM PB2
.ends
