# Behavioural model

`model/narzcd.va` is a Verilog-A model of narzcd in its fast and low-power ranges, with the ports VDD, VSS, INP, INM, FAST, IBIAS and OUT. The model bench wraps it in a subcircuit with narzcd's ports, where DCM, HYS1 and HYS0 are left unconnected. It is compiled with OpenVAF (`make model`, into `build/model/narzcd.osdi`) and loaded into ngspice with `pre_osdi`. It uses smooth functions and `ddt` only. Every parameter ending in `_f` belongs to the fast range and every one ending in `_l` to the low-power range, and the pair is blended by an internal range node that follows FAST through the bias lines' time constant `tau_range`. The parameters are not constants of the source: the command bench `model` of `signoff/narzcd.toml` (`tools/model_bench.py`) fits them at the corner of each run from block runs of the extracted preamplifier, cell and bias and the schematic second stage and output stage.

## Equations

| Part | Equation | Fitted from |
|---|---|---|
| Reference | I(IBIAS) = iref exp((V(IBIAS) - vref)/vref_slope); every current of the model scales with I(IBIAS)/iref | vref: IBIAS voltage of the bias block at 10 uA |
| Supply current | I(VDD) = idd + icell | block currents with 50 mV of overdrive, less the 10 uA reference; icell is the cell's own supply current |
| Input | C = cin on INP and INM | input admittance of the preamplifier at 10 MHz |
| Offset | vid = V(INP, INM) - vos - vsup | vos puts the model's static trip point on the trip point of the blocks put together |
| Supply | vsup = ksup s + ksup_hf (dV - s) + ksup2 s^2, with s = dV low-passed at fsup and dV = V(VDD) - vdd0 | ksup, ksup2: trip points at vdd and vdd +/- 50 mV (the two levels of the 100 mVpp ripple); ksup_hf and fsup: X's answer to the supply over its answer to the input, 1 kHz to 10 GHz |
| Preamplifier | u = v1max tanh(a1 vid/v1max) into a zero fz and a pole pair f0, q; output pre + (f0/fz) rate | a1: DC gain; v1max: output at 200 mV; fz, f0, q: gain curve at the trip point |
| Loading of the preamplifier | the rate of its output is divided by 1 + load_low below and 1 + load_high above the middle of X's upper range; a share charge_share of the loading's change returns onto the output as charge, and X kicks the output by kick over its upper range only | load_low, load_high: crossing times of the preamplifier's own steps with X held at its low and high rail; kick: the preamplifier's answer to X falling from its upper rail with the input at the trip point; charge_share: the same fall with 50 mV at the input |
| Second stage | I(X) = i2/2 (1 + s) tanh((xtop - X)/knee_up)(1 + clm_up (xbal - X)) - i2/2 (1 - s) tanh(X/knee_down)(1 + clm_down (X - xbal)), s = tanh(gm2 (out1 - vos2)/i2) | least squares over the current into X held at the threshold and near both rails, and the free rails |
| Capacitance at X | cx_low below xbal, cx_high above | crossing times of the second stage's own steps (OP, OM ramped, X free, output stage as load) |
| Output stage | I(XB) = isn ln^2(1 + exp((X - vtn)/(2 nn ut))) tanh(XB/n_knee) - ipu (1 + lambda_pu (vinv - XB)) tanh((VDD - XB)/pu_knee) | EKV fit of the nmos current with XB held; pull-up current at three XB levels |
| Capacitance at XB | cxb_low below vinv, cxb_high above | crossing times of the output stage's own ramps |
| Kit inverter | OUT pulled by ion_n or ion_p, switched smoothly at vinv | inverter threshold and drive with OUT held at VDD/2 |

`tau_range` is not fitted. Its default (200 ns) is of the order of the transistors' settling after a change of range (0.06 to 0.69 us between the fast and low-power ranges and up to 1.27 us into the discontinuous range, to within 2 mV on every bias line, bench `range_change`), so the model does not stand in for that bench.

## Block runs

The bench writes two decks into its run folder. `blocks.sp` holds fixtures side by side, each built from the instance lines of `spice/narzcd.spice` so that the wire loads come with them. The chain (bias, preamplifier, cell, second stage, output stage, kit inverter, with a zero-volt source in each block's supply) gives the preamplifier's transfer and gain curve, the trip point and the supply currents. The other fixtures share one bias block and hold the second stage with OP and OM driven, the second stage with X held, the output stage with X driven, the output stage with XB held and the kit inverter alone. Thresholds are found by bisection on operating points, four at a time. `steps.sp` (the preamplifier with X held, the second stage with OP and OM ramped, the output stage with X ramped) steps each block alone from the state that the delay bench's steps start from, and then moves X held at the preamplifier's load from its upper rail to the threshold, once with the input at the trip point and once 50 mV past it. The capacitances and loading factors are found by matching each block's own crossing time, and the kick and charge share by matching the peak of the preamplifier's answer, each with a Runge-Kutta integration of the model's equations for that block alone.

## Delay agreement

The bench then runs the delay bench's stimulus (`benches/delay.ctl`, with its own trip search) on the transistors and on the model, and prints `delay_error_pct`. For each direction the error is (model delay - transistor delay) / transistor delay, and the figure is 100 times the larger absolute value of the two. A model that is too fast fails exactly as one that is too slow, and an error in the direction that is not the worst is still seen. The locked row `model_delay` holds it to 15% at every corner, in the fast and low-power ranges and at both common modes. The last CI run gave 1.54 to 10.2% (signoff run of `signoff/narzcd.toml`, extracted preamplifier, cell and bias), with the model's rising delay 0.8 to 9.1% short everywhere and its falling delay within 4.4% either way, except in the low-power range at ss_cold, where it is 9.9 to 10.2% short.

## Supply ripple

A linear coupling from VDD to the input offset gives no mean trip shift under a symmetric square ripple, whatever its gain and pole, because the offset moves up and down by the same amount. The model therefore carries the even-order term ksup2 beside the coupling. The transistors' coupling rises with frequency (at tt, fast range, the input-referred coupling is about 1.3e-4 V/V at DC and 1.6e-3 V/V at 10 MHz), which the high-frequency term and its pole follow. The even-order term comes from static trip points, so it holds what the supply level does to the trip point and nothing of the rectification of a fast ripple. `make sweeps` records the model's mean shift against ripple frequency beside the transistors' at 10 and 50 MHz.

## Not modelled

The discontinuous range and its hysteresis are not in the model yet: they come with the drawn second stage, and until then the model bench stops with an error in that range, which keeps the row `model_delay_dcm` open in `signoff/pending`. Noise, mismatch, start-up from a supply ramp, the cell's large-signal behaviour beyond what the preamplifier's steps show, and the bias lines' glitch at a change of range are not in the model.
