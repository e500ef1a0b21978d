* a run's netlist of blocks alone
.subckt narzcd_ncap VDD VSS OP OM PB2
.ends
