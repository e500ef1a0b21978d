* hand-written block: 1 fF on each of OP and OM
.subckt narzcd_preamp VDD VSS OP OM X OUT
Cw0 OP VSS 1f
Cw1 OM VSS 1f
Cw2 X VSS 0.5f
Cw3 OUT VSS 0.5f
.ends narzcd_preamp
