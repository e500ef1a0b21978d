* hand-written block: 0.25 fF on X and 0.5 fF on XB
.subckt narzcd_outstage VDD VSS X PB3 XB
Cw0 X VSS 0.25f
Cw1 XB VDD 0.5f
.ends narzcd_outstage
