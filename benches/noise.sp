narzcd input-referred noise, an estimate from .noise at the trip point of a continuous-time comparator
* KLU aborts .noise, so this deck runs on the Sparse 1.3 solver
.options sparse
.include ../spice/narzcd.spice
.include narzcd_tb.spice
vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp sp 0 dc {vcm} ac 1
.csparam vddv={vdd}
.csparam vcmv={vcm}

.control
set num_threads=1
if $?sparse
else
  echo "error: the sparse option did not take, and KLU can't run .noise"
  quit 1
end
let half = vddv/2

* input at the trip point, so that X sits at its balance
set trip_level = "$&half"
.include trip_op.ctl
alter vinp dc = $trip
let trip_mv = ($trip - vcmv)*1e3
set trip_mv = "$&trip_mv"

* the bench's 1 kOhm source resistors stay in the circuit but are made silent,
* because their noise belongs to the sense network and not to narzcd
alter rinp noisy = 0
alter rinm noisy = 0

* spectra at X, with 1 MHz at point 30 of the grid
* noise leaves its integrated plot current, so the spectra are one plot back.
* An if on a missing vector reads false, so each check errs in its else branch.
noise v(xdut.x) vinp dec 10 1k 10g
setplot previous
if length(inoise_spectrum) eq 71
else
  echo "error: the noise analysis to X gave no spectrum"
  quit 1
end
if abs(frequency[30]/1meg - 1) lt 1e-6
else
  echo "error: 1 MHz is not on the noise grid"
  quit 1
end
let density_x = inoise_spectrum[30]*1e9
let gain_x = onoise_spectrum[0]/inoise_spectrum[0]
set density_x = "$&density_x"
set gain_x = "$&gain_x"
setplot next
let input_rms = onoise_total/$gain_x*1e6
set input_rms = "$&input_rms"

* second look, differential preamplifier output
noise v(xdut.op, xdut.om) vinp dec 10 1k 10g
setplot previous
if length(inoise_spectrum) eq 71
else
  echo "error: the noise analysis to OP, OM gave no spectrum"
  quit 1
end
let density_pre = inoise_spectrum[30]*1e9
set density_pre = "$&density_pre"

* per-device contributions at X and 1 MHz for noise_share.py. A single frequency
* gives no spectral plot, so the grid has a second point.
noise v(xdut.x) vinp lin 2 1meg 2meg 1
setplot previous
set filetype=ascii
write noise_devices.raw

if ($density_x gt 0) and ($density_pre gt 0) and ($input_rms gt 0) and ($gain_x gt 0)
else
  echo "error: a noise figure is not positive"
  quit 1
end
echo "note: an estimate from .noise at the trip point, since ngspice has no periodic noise analysis"
echo "trip_mv = $trip_mv"
echo "gain_x = $gain_x"
echo "noise_density_nv = $density_x"
echo "noise_density_pre_nv = $density_pre"
echo "input_noise_uv = $input_rms"
.endc
.end
