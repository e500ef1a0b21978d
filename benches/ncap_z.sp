narzcd negative-capacitance cell, differential impedance at the preamplifier's output level
.include ../spice/narzcd_bias.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
bfast fast 0 v={fast}*v(vdd)
xbias vdd 0 ibias fast 0 pb1 pb2 pb3 narzcd_bias

* outputs held at the preamplifier's rest level (0.31 to 0.46 V over the corners)
vop op 0 dc 0.38 ac 0.5
vom om 0 dc 0.38 ac 0.5 180
xncap vdd 0 op om pb2 narzcd_ncap

.control
set num_threads=1
ac lin 1 10meg 10meg
let z1 = 1/(-i(vop))
let f1 = 10e6
if imag(z1) le 0
  echo "error: the cell is not a negative capacitance at 10 MHz"
  quit 1
end
let cneg = 1e15/(2*pi*f1*imag(z1))
let rneg = -real(z1)*1e-3
echo "rneg_kohm = $&rneg"
echo "cneg_ff = $&cneg"
.endc
.end
