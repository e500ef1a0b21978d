* the second stage's own 0.5 fF on each input and 1 fF on X
.subckt narzcd_stage2 VDD VSS OP OM PB3 X
C0 OP VSS 0.5f
C1 OM VSS 0.5f
C2 X VSS 1f
.ends
