* The cells of bench offset
* narzcd_bias, extracted by Magic
.subckt narzcd_bias VDD VSS IBIAS FAST PB1 PB2 PB3
.ends narzcd_bias
* narzcd_preamp, extracted by Magic
.subckt narzcd_preamp VDD VSS INP INM PB1 FAST OP OM
.ends narzcd_preamp
* narzcd_ncap, extracted by Magic
.subckt narzcd_ncap VDD VSS OP OM PB2
.ends narzcd_ncap
* narzcd_stage2
.subckt narzcd_stage2 VDD VSS OP OM PB3 X
.ends narzcd_stage2
