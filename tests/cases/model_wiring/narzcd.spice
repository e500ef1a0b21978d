* hand-written flat macro: OP 9 fF, OM 8.5 fF, X 4 fF, XB 2.5 fF and OUT 6 fF in all
.subckt narzcd VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT
C0 op VSS 7f
C1 op om 1f
C2 op VDD 1e-15
C3 om VSS 7.5f
C4 x VSS 3f
C5 x xb 1f
C6 xb VSS 1.5f
C7 out VSS 6f
.ends
