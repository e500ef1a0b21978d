narzcd delay with the negative-capacitance cell's sources held off
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias {iref_ua*1e-6}
vinp sp 0 pwl(0 {vcm} 1 {vcm})

* the cell's current sources see no gate drive, the bias leg feeding PB2 runs into this source
* iref_ua sets the reference, so that the plain design can buy its speed with current
vcell_off xdut.pb2 vdd 0
.csparam vddv={vdd}
.csparam vcmv={vcm}
.csparam fastv={fast}
.csparam dcmv={dcm}

.control
set num_threads=1
.include delay.ctl
.endc
.end
