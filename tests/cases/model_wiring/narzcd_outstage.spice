* the output stage's own 0.5 fF on X and XB
.subckt narzcd_outstage VDD VSS X PB3 XB
C0 X VSS 0.5f
C1 XB VSS 0.5f
.ends
