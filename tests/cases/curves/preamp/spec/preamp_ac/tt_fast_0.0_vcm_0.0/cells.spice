* The cells of bench preamp_ac
* narzcd_preamp, extracted by Magic
.subckt narzcd_preamp VDD VSS INP INM PB1 FAST OP OM
.ends narzcd_preamp
