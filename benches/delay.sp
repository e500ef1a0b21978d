narzcd delay at 10 mV overdrive after 50 mV the other way
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp sp 0 pwl(0 {vcm} 1 {vcm})
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam fastv={fast}
.csparam dcmv={dcm}

.control
set num_threads=1
.include delay.ctl
.endc
.end
