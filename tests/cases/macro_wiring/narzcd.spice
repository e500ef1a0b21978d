* hand-written flat macro: 8 fF on OP, 7.7 fF on OM, and the other budgeted nets
.subckt narzcd VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT
Cw0 OP VSS 5f
Cw1 OP OM 1e-15
Cw2 OM VSS 6.7e-15
Cw3 OP VDD 2f
Cw4 X VSS 3.5f
Cw5 XB VSS 1.2f
Cw6 OUT VSS 4.5f
.ends narzcd
