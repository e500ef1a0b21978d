* the preamplifier's own 2 fF on each output and 1 fF on OUT
.subckt narzcd_preamp VDD VSS INP INM PB1 FAST DCM HYS1 HYS0 OUT OP OM
C0 OP VSS 2f
C1 OM VSS 2f
C2 OUT VSS 1f
.ends
