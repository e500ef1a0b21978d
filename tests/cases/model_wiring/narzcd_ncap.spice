* the cell's own 1 fF on each output
.subckt narzcd_ncap VDD VSS OP OM PB2
C0 OP VSS 1f
C1 OM VSS 1f
.ends
