# Behavioural model

`model/narzcd.va` is a Verilog-A model of narzcd in its three ranges, with the macro's ports in the macro's order: VDD, VSS, INP, INM, FAST, DCM, HYS1, HYS0, IBIAS and OUT. It is compiled with OpenVAF (`make model`, into `build/model/narzcd.osdi`) and loaded into ngspice with `pre_osdi`. It uses smooth functions and `ddt` only. Every parameter ending in `_f` belongs to the fast range, every one ending in `_l` to the low-power range and every one ending in `_d` to the discontinuous range. Two internal range nodes follow the smoothed pins through the bias lines' time constant `tau_range`, one for the discontinuous range (DCM) and one for the fast range (FAST with DCM low). Each parameter of the model is the low-power value moved towards the other two by these weights, so that DCM wins whatever FAST is, as in the bias block.

The parameters are not constants of the source. The command bench `model` of `signoff/narzcd.toml` (`tools/model_bench.py`) fits them at the corner of each run, from block runs of the range that the run's row names (SIGNOFF_FAST, SIGNOFF_DCM and SIGNOFF_HYS, which default to 0 for rows that do not name them). The parameters of the other two ranges keep the source's defaults in that run, so a model card serves its own range only.

The transistors that the model is compared with are the flat extracted macro, which the bench lists among its cells beside the five blocks. The block runs use the extracted blocks, and the macro's top-level wiring on OP, OM, X, XB and OUT is added to them as a capacitor to VSS on each net. It is the flat extraction's capacitance on the net less that of the blocks' own ports, as `make macro` reports it. The run's own flat netlist numbers the macro's inner nets, so these figures are read from the netlists that `signoff extract` writes into `build/extracted`, which name them as the schematic does, and the bench stops when they are missing. Without the macro in its netlist, the bench compares the model with the extracted blocks under `spice/narzcd.spice` and adds no wiring.

## Equations

| Part | Equation | Fitted from |
|---|---|---|
| Reference | I(IBIAS) = iref exp((V(IBIAS) - vref)/vref_slope); every current of the model scales with I(IBIAS)/iref | vref: IBIAS voltage of the bias block at 10 uA |
| Supply current | I(VDD) = idd + icell | block currents with 50 mV of overdrive, less the 10 uA reference; icell is the cell's own supply current |
| Input | C = cin on INP and INM | input admittance of the preamplifier at 10 MHz |
| Offset | vid = V(INP, INM) - vos + vhys - vsup | vos puts the model's static trip point on the trip point of the blocks put together |
| Supply | vsup = ksup s + ksup_hf (dV - s) + ksup2 s^2, with s = dV low-passed at fsup and dV = V(VDD) - vdd0 | ksup, ksup2: trip points at vdd and vdd +/- 50 mV (the two levels of the 100 mVpp ripple); ksup_hf and fsup: X's answer to the supply over its answer to the input, 1 kHz to 10 GHz |
| Hysteresis | vhys = dcm step(code) h(OUT), h(OUT) = (1 + tanh((V(OUT) - VDD/2)/hys_width))/2 | see the discontinuous range |
| Preamplifier | u = v1max tanh(a1 vid/v1max) into a zero fz and a pole pair f0, q; output pre + (f0/fz) rate | a1: DC gain; v1max: output at 200 mV; fz, f0, q: gain curve at the trip point; in the discontinuous range the pole pair alone (fz = 1e15 Hz) |
| Loading of the preamplifier | the rate of its output is divided by 1 + load_low below and 1 + load_high above the middle of X's upper range; a share charge_share of the loading's change returns onto the output as charge | load_low, load_high: crossing times of the preamplifier's own steps with X held at its low and high rail; charge_share: X falling from its upper rail to the threshold with 50 mV at the input |
| Kick of X | the output's rate gains -(kick_low + kick g(X)) dX/dt, g(X) = (1 + tanh((X - (xbal + xtop)/2)/0.1))/2 | the preamplifier's answer to X jumping from its lower to its upper rail with the input 10 mV past the trip, and to X falling from its upper rail to the threshold with the input at the trip, by least squares over both answers, each weighted by its own peak |
| Second stage | I(X) = i2/2 (1 + s) tanh((xtop - X)/knee_up) L(clm_up (xbal - X)) - i2/2 (1 - s) tanh(X/knee_down) L(clm_down (X - xbal)), s = tanh(gm2 (out1 - vos2)/i2), L(u) = 1 + u kept above zero by a softplus 0.02 wide | least squares over the current into X held at the threshold, near both rails with the drive towards the rail and away from it, and the free rails |
| Capacitance at X | cx_low below xbal, cx_high above | crossing times of the second stage's own steps (OP, OM ramped, X free, output stage as load), less cmiller |
| Gate-drain capacitance | cmiller between X and XB | current into X held at the threshold for 10 MHz on XB held at the inverter's threshold |
| Output stage | I(XB) = isn ln^2(1 + exp((X - vtn)/(2 nn ut))) tanh(XB/n_knee) - ipu (1 + lambda_pu (vinv - XB)) tanh((VDD - XB)/pu_knee) | EKV fit of the nmos current with XB held; pull-up current at three XB levels |
| Capacitance at XB | cxb_low below vinv, cxb_high above | crossing times of the output stage's own ramps, with X's ramp pushing charge through cmiller, less cmiller |
| Kit inverter | OUT pulled by ion_n or ion_p, switched smoothly at vinv | inverter threshold and drive with OUT held at VDD/2 |

X pushes the preamplifier's output down as it rises, through the second-stage pair's gate-drain capacitance, over its whole range (kick_low) and more over its upper range (kick), where the pair device on OM is in triode. The output stage's gate-drain capacitance acts on X itself: while XB falls it draws charge from X, which stalls on its way up. Both slow the rising edge. Without them the model's rising delay in the discontinuous range was 11.2% short at tt, and 7.6% short with them, against the extracted blocks under the top-level schematic (`signoff sim signoff/narzcd.toml model --corner tt --samples 0 --at dcm=1 --at fast=0 --at hys=3 --at vcm=0.0,0.3` while the bench listed the five blocks alone).

`tau_range` is not fitted. Its default (200 ns) lies within the spread of the transistors' settling times after a change of range (bench `range_change`, flat extracted macro, tabulated in the datasheet's Range change section), so the model does not stand in for that bench.

## Discontinuous range

The discontinuous range has the same equations as the other two, with the cell off (icell_d is the cell's leakage) and the hysteresis added. With OUT high, the input that the preamplifier sees is raised by the code's step, so the falling trip point moves down by it while the rising trip point stays where code 0 has it. The code is decoded smoothly from HYS1 and HYS0, with c1 and c0 each (1 + tanh((V(HYSn) - VDD/2)/0.05))/2:

step(code) = hys1_d (1 - c1) c0 + hys2_d c1 (1 - c0) + hys3_d c1 c0

| Code | HYS1, HYS0 | Step |
|---|---|---|
| 0 | 0, 0 | none |
| 1 | 0, 1 | hys1_d (segment a) |
| 2 | 1, 0 | hys2_d (segment b) |
| 3 | 1, 1 | hys3_d (both segments, not the sum of the other two) |

The steps come from four preamplifier fixtures of the block deck, each with OUT held at VDD and its own code on HYS1 and HYS0. For each, the input at which OP - OM equals the second stage's balance is found by two secant steps from the trip point and 20 mV below it, since the transfer is close to linear there, and the step is code 0's input minus the code's. The bench fails when a search leaves more than 10 uV at the preamplifier's output or when a step is not a fall of less than 60 mV. Because the fit is made at the run's temperature, the steps carry the T/300 K scaling of the transistors without a term of their own. The switches' effect on the preamplifier's gain and on the common mode of OM is not modelled.

The chain's gain curve at the trip point rises from its DC value by 25 to 28% near 1 to 3 MHz before it falls (`gain_dcm.txt` of the runs below), because X feeds back into OP and OM through the second stage, and a second-order fit puts its zero below the pole pair. That zero led the preamplifier's steps far more than the transistors do, so the range fits the pole pair alone, and the loading factors and kicks then take up the crossing times and answers of the preamplifier's own steps. At ss_cold the pole pair's quality factor stops at the fit's floor of 0.2, where it is a single pole near 13 MHz with a second one near 300 MHz, and a lower floor changed the fit's residual by less than 0.1%. The steps use a time unit of 125 ns (10 ns fast, 50 ns low-power) with 400 time steps a unit (800 in the other ranges).

Fitted values at code 3 and CM 0 V (`signoff sim signoff/narzcd.toml model --corner CORNER --samples 0 --at dcm=1 --at fast=0 --at hys=3 --at vcm=0.0,0.3`, block runs of the extracted blocks with the flat macro's wiring):

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| a1_d | 3.93 | 4.13 | 5.00 | 4.06 |
| f0_d (MHz), q_d | 24.7, 0.49 | 19.0, 0.50 | 62.8, 0.20 | 33.4, 0.47 |
| hys1_d, hys2_d, hys3_d (mV) | 4.89, 10.6, 16.5 | 5.31, 11.6, 18.0 | 3.99, 8.62, 13.4 | 4.10, 8.83, 13.8 |
| kick_low_d, kick_d | 0.0124, 0.0045 | 0.0110, 0.0098 | 0.0165, 0.00002 | 0.0141, 0.0023 |
| cmiller_d (fF) | 1.44 | 1.39 | 1.41 | 1.48 |
| i2_d (uA) | 5.10 | 5.14 | 5.73 | 5.44 |

## Block runs

The bench writes three decks into its run folder, each for the run's range alone, and builds every fixture from the instance lines of `spice/narzcd.spice`, with the macro's wiring on the nets that the fixture keeps.

| Deck | Fixtures | Gives |
|---|---|---|
| `chain.sp` | the chain: bias, preamplifier, cell, second stage, output stage and kit inverter, with a zero-volt source in each block's supply | the preamplifier's transfer and gain curve, the supply currents, the trip point, and the trip points and answer at X for the supply |
| `blocks.sp` | one bias block shared by the second stage with OP and OM driven, the second stage with X held, the output stage with X driven, the output stage with XB held, the kit inverter alone and, in the discontinuous range, the four preamplifiers of the hysteresis codes | the second stage's balance, the output stage's and inverter's thresholds, the currents and capacitances of the second and output stages, the inverter's drive and the hysteresis steps, starting from the chain's trip point, output level and transfer |
| `steps.sp` | the preamplifier with X held, the second stage with OP and OM ramped, the output stage with X ramped | each block stepped alone from the state that the delay bench's steps start from, and X held at the preamplifier's load moved between its rails and the threshold |

Thresholds are found by bisection on operating points, several at a time. Every operating point solves the whole deck, so the chain, whose trip searches take three quarters of the bisections, has its own small deck. In the discontinuous range the idle mirror legs' drains sit nanovolts above VSS, where ngspice's direct Newton solve never converged in 100 iterations, so the range's operating points start with gmin stepping (`option noopiter`). Together these took the block runs of one run at tt in that range (CM 0 V, code 3, run again alone from its folder) from 142 to 73 s, with the same fitted values to within 3e-5 of each. The capacitances and loading factors are found by matching each block's own crossing time, the kicks and charge share by matching the preamplifier's answer, each with a Runge-Kutta integration of the model's equations for that block alone. The capacitances at X and XB are found by regula falsi (Illinois) to the same bracket as 20 bisections.

## Delay agreement

The bench then runs the delay bench's stimulus (`benches/delay.sp`, with its own trip search) on the transistors and on the model, and prints `delay_error_pct`. For each direction the error is (model delay - transistor delay) / transistor delay, each direction from its own trip point, and the figure is 100 times the larger absolute value of the two. A model that is too fast fails exactly as one that is too slow, and an error in the direction that is not the worst is still seen. The rows hold it to 15% at every corner and both common modes: `model_delay` in the fast and low-power ranges, and `model_delay_dcm` in the discontinuous range at code 3, whose rising edge is code 0's since the hysteresis switches are open while OUT is low.

Discontinuous range, code 3, model against the flat extracted macro (`signoff sim signoff/narzcd.toml model --corner CORNER --samples 0 --at dcm=1 --at fast=0 --at hys=3 --at vcm=0.0,0.3`):

| Corner | Transistors rise, fall (ns) | Model rise, fall (ns) | delay_error_pct |
|---|---|---|---|
| tt | 43.8, 54.2 | 41.0, 54.3 | 6.32 to 6.57 |
| ss_hot | 51.9, 59.3 | 48.2, 59.5 | 7.17 to 7.36 |
| ss_cold | 44.3, 61.6 | 43.9, 57.7 | 6.34 to 6.38 |
| ff_cold | 36.4, 47.0 | 34.6, 47.8 | 4.98 to 5.19 |

Delays are at CM 0 V, and the last column covers both common modes. The model's rising delay is 0.9 to 7.4% short everywhere, and its falling delay within 1.7% either way except at ss_cold, where it is 6.3% short.

Fast and low-power ranges, model against the flat extracted macro (`signoff sim signoff/narzcd.toml model --corner CORNER --samples 0 --at fast=0,1 --at vcm=0.0,0.3`):

| Corner | Range | Transistors rise, fall (ns) | Model rise, fall (ns) | delay_error_pct |
|---|---|---|---|---|
| tt | fast | 3.99, 5.14 | 3.80, 5.02 | 4.83 to 4.84 |
| tt | low-power | 14.7, 23.3 | 15.2, 23.4 | 2.98 to 3.00 |
| ss_hot | fast | 5.01, 5.99 | 4.76, 5.85 | 4.87 to 5.13 |
| ss_hot | low-power | 17.4, 25.4 | 17.9, 25.6 | 2.20 to 2.50 |
| ss_cold | fast | 3.74, 5.49 | 3.46, 5.29 | 7.27 to 7.35 |
| ss_cold | low-power | 14.1, 26.5 | 14.5, 24.4 | 7.91 to 8.25 |
| ff_cold | fast | 3.23, 4.39 | 3.09, 4.40 | 4.38 to 4.42 |
| ff_cold | low-power | 12.5, 20.3 | 12.9, 21.0 | 3.12 to 3.25 |

In the fast range the model's rising delay is 4.4 to 7.3% short and its falling delay 0.1% long to 3.6% short. In the low-power range its rising delay is 2.2 to 7.6% long, and its falling delay within 3.3% either way except at ss_cold, where it is 7.9 to 8.2% short.

The same runs put the discontinuous range with FAST high 4.9 to 8.0% from the transistors, which are 5 to 8% slower there than with FAST low (tt, CM 0 V: 46.9 against 43.8 ns rising). The block runs therefore take FAST from the run in that range as well. At ss_hot and CM 0.3 V that run first failed: the length factors of the second stage were then plain 1 + u, which turned negative below X's lower rail and gave X a second balance at -0.48 V that the model's operating point found. With L(u) the model's deck of that run gives 8.0%, and nothing changes between the rails.

## Supply ripple

A linear coupling from VDD to the input offset gives no mean trip shift under a symmetric square ripple, whatever its gain and pole, because the offset moves up and down by the same amount. The model therefore carries the even-order term ksup2 beside the coupling. The transistors' coupling rises with frequency (at tt, fast range, the input-referred coupling is about 1.3e-4 V/V at DC and 1.6e-3 V/V at 10 MHz), which the high-frequency term and its pole follow. The even-order term comes from static trip points, so it holds what the supply level does to the trip point and nothing of the rectification of a fast ripple.

## Sweeps

`make sweeps` fits the model at tt and ss_hot at CM 0 V in each of the three ranges, the discontinuous one at code 0, and sweeps the delay against overdrive, the trip error against the input slope and the mean trip shift against ripple frequency. The transistors' ripple shift at 10 and 50 MHz (bench `ripple`, flat extracted macro) stands beside the model's. The tables go to `doc/data/sweep_*.csv`, with a `dcm` column beside `fast`, and the figures to `doc/img`.

## Not modelled

Noise, mismatch, start-up from a supply ramp, the cell's large-signal behaviour beyond what the preamplifier's steps show, the hysteresis switches' effect on the preamplifier's gain and on OM's common mode, and the bias lines' glitch at a change of range are not in the model.
