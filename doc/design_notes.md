# Design notes

Failures met while building narzcd, each with its cause and the fix. The first part covers the first transistor-level circuit, whose figures are schematic. The second covers the revision with the switched preamplifier load, the PB3 output stage and the drawn core, and names for each figure whether it is schematic or extracted.

## First circuit

### Preamplifier gain below the planned 6 and 2.5
The plan took the input pair in weak inversion with n near 1.3. The short pfet_01v8 pair reaches a gm/Id of only 11.8 to 14.5 per volt at 125 C, even at 288 um of width, so gain 6 at ss_hot needs a load drop that the pair's headroom at ff_hot (inputs at 0 V, 50 mV past the trip) does not allow. The load was set at 2 x 16 um of res_high_po (11.2 kOhm at tt), the longest that keeps the pair 50 mV out of triode there. The block bench gives a gain of 4.4 to 4.9 in the fast range and 2.0 to 2.1 in the low-power range (6.1 and 2.7 at ss_cold). Not fixed: the offset and delay rows carry the lower gain, and a higher gain needs less cell current on the load or another input device.

### Cross-coupled pair in triode at ff_hot
At rest each cell device has VSD equal to its VSG. With L = 0.35 um that was 0.25 V against a VDSAT of 0.27 V at ff_hot. L = 0.6 um and W = 3 um restore the margin (86 mV least) and keep gm R at 0.49 (tt) and 0.64 (ss_cold).

### Peaking worst in the low-power range
The lower cell current puts the cell's corner, gm/2C, close to the output pole, so peaking peaks at ss_cold in the low-power range. The MIM was cut to 2 x 2 um (9.2 fF at tt), about a ninth of one output node, for 1.1 dB there. Between 9 and 21 fF the step time moved by only 0.03 ns.

### Second stage at a low input common mode
The preamplifier outputs sit at about 0.16 V in the low-power range at tt, because the load is shared by both ranges. X then rises only to the input plus one VSG (0.55 to 0.64 V at tt), and the mirror's diode-side pair device is close to triode. The mirror was made nfet_01v8_lvt with W/L = 40 and the output inverter was pulled down to a 0.49 V threshold with an lvt NMOS and a weak PMOS. What remains is a systematic trip shift of about +3 mV in the low-power range at tt, a headroom margin of 43 mV on the diode-side pair device 50 mV past the trip (headroom bench, tt, low-power), and a low-power stage that does not switch at ff_hot. Not fixed in this cut.

### Second-stage gain and delay
At 60 uA a side and the area that offset needs, the lvt pair is in strong inversion (gm/I about 7 per volt), so its DC gain is about 16 rather than 30. The channel cannot be longer because of the tail's headroom at ss_cold. The stage alone takes 4.2 ns (rising) and 5.8 ns (falling) on its block bench at tt. Not fixed; the whole-circuit delay at tt is within the limit.

### Mirror ratios built with nf
Without the kit's compatibility mode, ngspice picks a model bin from the total width, so w = 40 with nf = 20 and twenty w = 2 devices fell into different bins (32.5 against 28.8 uA). The bias mirror was rebuilt from one w = 2, l = 4 unit repeated with m, and every deck now runs with `ngbehavior=hsa` as the sign-off runs do.

### Stacked units for a 1/3 ratio
Three units in series came out 9.4% low, since a BSIM4 stack is not one long device. The reference became 30 units, so that the smallest leg is one unit.

### PMOS finger width
At the same VSG, 5 um fingers carry 7.4% more current per micron than 10 um fingers at tt, and the preamplifier tail first came out at 55.4 uA. Every PB diode and every current source now uses 10 um fingers.

### Channel-length modulation in the PMOS mirrors
The PB1 and PB2 diodes sit at about 1.1 V VSG while their sources run at 0.30 to 0.35 V, which cost about 3% of current. Those two diodes were trimmed to 9.7 um.

### Bias diode VSG at ss_cold
The PB diodes reach 1.223 V of VSG at ss_cold in the fast range, above the 1.2 V of the headroom table, because pfet_01v8 at L = 1 um and 0.5 uA/um needs it. Not fixed; the NMOS legs still keep 263 mV of margin at 1.57 V.

### Low-power bias current
The smallest matching PMOS diode is one 10 um finger, so the legs and diodes take 4.4 uA in the low-power range instead of the 3 uA budgeted. The low-power supply current is 53 uA at tt against the 60 uA limit.

### Trip shift in the low-power range
The function bench failed at ff_cold in the low-power range: the trip point sits at +3.9 mV there (delay bench, ff_cold), so OUT falls about 20 ns before the slow falling crossing of 0.2 mV/ns reaches zero. At rest X equals the mirror's VGS (0.44 V at tt), while the output inverter switches at 0.49 V, and the low-power stage has little gain near rest. Three changes were tried on the whole circuit (function and delay benches at the four corners, trip points from an operating-point scan outside the project):

| Change | Low-power trip, tt / ss_hot / ff_cold (mV) | function | delay_fast, ss_hot (ns) |
|---|---|---|---|
| first cut: mirror 30/0.75, inverter PMOS 0.42/0.75, NMOS 8/0.5 | +3.1 / +3.4 / +3.8 | 2 errors at ff_cold | 6.4 |
| mirror 60/0.5, PMOS 0.42/2, NMOS 12/0.5 | +1.0 / +0.4 / +1.7 | met | 11.9 |
| mirror 60/0.5, PMOS 0.42/1, NMOS 12/0.5 | not measured | met | 8.6 |
| mirror 30/0.75, PMOS 0.42/1, NMOS 12/0.5 | not measured | met | 8.2 |

A lower inverter threshold removes the shift but the weaker pull-up slows the falling output in the fast range, so the first cut was kept. One threshold cannot suit X's rest level in both ranges (0.44 V low-power, 0.58 V fast at tt). The fix needs a higher preamplifier output level in the low-power range or a second stage whose rest level does not move with the range.

### Low-power range at ff_hot
At ff, 125 C, 1.62 V with high resistors (crossings configuration), the low-power second stage never lifts X to the inverter threshold: the pair's common source sits at 0.42 V and the threshold at 0.41 V. Delay, function and zout have no value there. The fast range works at that crossing (5.7 ns, no function error), but 50 mV below the trip the conducting input device keeps only 1 mV of VSD above VDSAT, and the cross-coupled cell device driven hard 50 mV past the trip is in triode (-117 mV).

## Benches and tools, first circuit

### A deck with .if loses the kit's parameters
A `.if` block in a bench made ngspice report undefined parameters inside the kit's model files. The delay with the cell's sources held off is therefore its own deck, `delay_cell_off.sp`, which shares the control script `delay.ctl` with `delay.sp`.

### Vectors vanish between analyses
A vector made with `let` after an analysis belongs to that analysis's plot and is gone after the next one. Values that must survive (trip points, times, the worst margin) are kept in control variables.

### Redirection in control expressions
`>` and `<` in a `.control` line are redirections, and one run wrote a file named `0.5`. Comparisons use `gt`, `lt`, `ge` and `le`.

### compose and negative numbers
`compose ... values -50 -50 50` is read as an expression, so the vector came out short. The function bench's waveform is a PWL in the netlist with parameter expressions, and the crossing senses are 1 and 0.

### Device parameters through a variable
`@m.xdut.$device[vds]` reads `[vds]` as an index into the variable, so the headroom bench lists each device's line explicitly.

### Sentinel values
Failed measures keep a sentinel of -1, and checks first compared voltages with 0, so a settled output at -45 uV (an undershoot of the kit inverter) read as a failed measure. Voltage checks now test the sentinel against -0.5.

### Trapezoidal drift
On the bias block bench, mirrored currents crept by several percent over microseconds after an edge. That bench uses `method=gear`.

## Revision: switched load, PB3 output stage, drawn core

The switched load and the PB3 output stage remove the causes of the first circuit's low-power failures above (the trip shift, the missing decision at ff_hot and the second stage near triode at ss_hot). The low-power trip point is now within -0.09 to +0.54 mV at all seven corners, and the function rows are met there.

### Output stage threshold above the balance point
The first output stage had a pull-up of w = 12, l = 0.5 um against a tail of l = 1 um, and an NMOS of w = 2.5 um against mirror fingers of 5 um. At tt in the fast range it carried 20 uA instead of the 15 uA of k = 1/8, so the stage switched with X at 0.705 V while the second stage balanced at 0.664 V (DC sweep of the delay deck, schematic). With a second-stage gain of only about 5 that put the trip point at +2.2 mV. The NMOS was made one finger of the mirror's finger width and length, and the pull-up was cut to w = 9 um, which carries 14.5 uA against a 119 uA tail at tt (k = 0.121, and 0.110 at ss_cold). The nominal trip point then lies within -0.14 to +0.23 mV at every locked corner (trip_systematic row, extracted).

### A wide second-stage pair slows the preamplifier
A pair of w = 48, l = 0.5 um with a w = 16 mirror met the trip point but took the fast-range delay at tt from 2.8 to 4.65 ns. The waveforms showed OP and OM crossing 3.2 ns after the step, since the pair's gates had doubled the capacitance on them. The pair went back to w = 40, l = 0.35 um (3.0 ns at tt, schematic).

### Second-stage diode-side device in triode 50 mV past the trip
With the lvt pair at w = 40, l = 0.35 um and a w = 10, l = 0.75 mirror, the pair device on the mirror's diode side kept 54 mV of margin at rest and -91 mV 50 mV past the trip at tt, fast range (headroom bench, schematic), since it then carries the whole tail into a mirror at 12 uA/um. A w = 20, l = 0.5 um mirror gained about 80 mV. The rest came from tying the pair's n-well to VDD instead of its common source: the body effect raises its VSG by about 0.17 V, which the second-stage tail can spare (445 mV of margin at ss_cold before the change, 227 mV after). The least margin at the four locked corners went from -122 to +54 mV. The plan had the well on the common source, and the design review records the change.

### Preamplifier gain after the headroom trim
Eleven units of w = 1.41, l = 8 um (five above the tap) left the input pair 48.5 mV of margin at ss_hot in the fast range. Shortening the units to l = 7.2 um restored it but dropped the gain to 4.3 to 4.4 at tt and ss_hot, and the low-power range had margin to spare (112 mV at ss_hot). The loads became thirteen units of l = 7.6 um a side, five above the tap and eight below, which gives a low-power load 2.6 times the fast one instead of the planned 2.2. That left 4.47 at ss_hot in the fast range. A w = 2 um load switch raised it to 4.71 but cost the input pair 34 mV at ss_hot, so the switch is w = 3, l = 0.5 um, and the gain is 4.55 to 6.24 over the locked corners in both ranges (preamp_ac bench, extracted).

### Cell device 50 mV past the trip in the low-power range
The larger low-power load swings OP and OM further, and the cross-coupled device whose gate goes low kept only 40 to 44 mV at ss_hot (headroom bench, schematic). A longer channel raises its VSG. l = 1 um with w = 2 um starved the cell's current sources at ss_cold (34 mV), while w = 3, l = 0.8 um gave at least 53.7 mV at every locked corner with gm R at most 0.56.

### Cell capacitor against peaking
With the cell's loop now lighter, peaking rose steeply with the MIM: 0.3 dB at 2 x 2 um, 1.5 dB at 3 x 3 um and 2.4 dB at 4 x 4 um (zout bench, ss_cold, low-power, CM 0.3 V, 40 samples, schematic), for about 0.1 ns of delay at tt per step. 3 x 3 um was kept.

### Headroom at the crossings
At ff, 125 C, 1.62 V the cross-coupled device whose gate goes low is in triode 50 mV past the trip (-58.4 to -102.6 mV), and at ss, 125 C with low resistors the second-stage diode-side device keeps 18.4 to 22.3 mV in the fast range (headroom row, schematic, CI run). Three changes were tried on the schematic (headroom bench at all seven corners):

| Change | ff_hot, least (mV) | ss_hot_low, fast (mV) | Cost elsewhere |
|---|---|---|---|
| cell pair w = 2, l = 1 um | -80 to -89 low-power, -44.6 fast (second stage) | 12.4 to 16.0 | cell sources at ss_cold 34 to 44 mV |
| cell pair w = 3, l = 0.8 um (kept) | -58.4 to -102.6 | 18.4 to 22.3 | none |
| load switch w = 2 um instead of 3 | -62.5 to -102.6 | 29.2 to 33.6 | input pair at ss_hot 35.9 mV |

Raising the cell's VSG starves its sources at ss_cold, and the preamplifier's output level is held down by the input pair at ss_hot, so neither crossing can be met without losing a locked corner. Both stay open.

### Block benches at the crossings
The preamplifier, cell and bias benches (preamp_ac, ncap_z, bias_lines) were run once outside CI at ff_hot, ss_hot_low and ff_cold_high, on the extracted blocks, through a copy of each block configuration with those corners. Every block works there. The preamplifier's gain is 4.4 to 4.8 at ff_hot, 6.1 to 6.5 at ff_cold_high, and 3.6 to 3.7 at ss_hot_low, where the low resistors take it below the planned 4.5. The cell's negative capacitance is 21 to 28 fF and the bias lines are within 4.1% of their ratios.

### Magic device generators in batch
Three failures recur in all three layout scripts. `magic::gencell` with an instance name changed the edit cell to the generated cell, so devices are made with `magic::gencell_makecell` and placed with `getcell`. The generators and the kit's contact procedures read the box in internal units, and drew devices without contacts while Magic was set to microns, so the scripts stay in internal units and write coordinates with a `um` suffix. A guard ring with contacts on two adjacent sides breaks the contact and metal1 rules at its corners, so each ring carries metal on two opposite sides only.

### Layout rules met on the way
The generator's unused gate pads are under the metal1 minimum area, so each pad is widened to 0.26 x 0.32 um. Metal3 wires narrower than their via pads left notches, so wires are drawn at the pad width. The MIM needs 1.2 um to other metal3 and 1.34 um to its neighbours, so it sits 2 um below the crossed gate tracks. Labels placed on via positions moved onto the via layers, so ports sit on bare metal between contacts.

### Input pair in one diffusion
Two halves of three fingers in the order A B B A put a drain at both ends of the row, where a shorted dummy would join OM to CS. The pair was drawn as units of two fingers around one drain, in the order A B B A A B with a dummy finger at each end on CS, which LVS drops. The centroids of the two devices then differ by 0.39 um.

### Tcl arithmetic
`-$x` with a negative `x` reads as `--2.95`, and `$load_l / 2` truncated to an integer for a whole-number length. Negation and division are done inside `expr` with floating-point constants.

### Variables in ngspice control blocks
`let` vectors made after an `op` were gone after the following `ac`, so the preamplifier bench keeps its output level in a control variable.

### DC sweeps under the kit's compatibility mode
With `ngbehavior=hsa`, which the sign-off runs set, every point of a DC sweep costs a whole operating point (75 ms against 0.7 ms without it, zout deck at tt), and a zout run with its 601-point sweep for the trip point took 45 s instead of 2 s. The 640 zout runs would have taken about 19 minutes on 8 cores. The zout and headroom benches now find the trip point by bisection on operating points (`trip_op.ctl`, 18 operating points, about 4 s a run), which also gives a finer trip point than the 0.1 mV sweep. With hysteresis the headroom bench later moved to ramps and held transients (next section).

### A start-up error that voided the function runs
The function bench printed a line starting with `error:` when OUT was not low at the start. Sign-off takes such a line as a failed run, so the swapped-inputs fault, whose OUT starts high, gave no value instead of a count of errors, and the fault was not caught. The line now reads `start: OUT is not low`, and it still counts as one error.

## Model, range change, noise and curves

### One pole at the preamplifier's corner
The first model had one pole at the preamplifier's -3 dB frequency (207 MHz, tt, fast range), a tanh second stage with a linear output conductance and one capacitance at X from an AC run. At tt, fast range, CM 0 V it gave 2.47 ns rising and 2.71 ns falling against the transistors' 2.53 and 3.29 ns, 17% off. The preamplifier's gain curve is not one pole: with the cell it rises by 7 to 9% between 10 and 80 MHz and then falls at 40 dB a decade. It fits a zero and a complex pole pair (fz 104 MHz, f0 125 MHz, q 0.64) to within 1% up to twice the corner, and the preamplifier's step with X held overshoots by a tenth of the step, as that fit does.

### The falling step of the preamplifier is slower than the rising one
With the zero and pole pair the model's preamplifier matched the transistors' rising step, but in the falling step OP - OM crossed zero 0.35 ns later than in the rising step, and 0.3 ns later than with X held at the threshold. X sits at its upper rail before a falling step, where the second-stage pair device on OM is in triode and its whole gate capacitance loads OM. The kick of X into OP - OM measured at 1 GHz is only 1 to 3% and does not explain it. The model's preamplifier capacitance now carries one factor below and one above the middle of X's upper range, each fitted to the preamplifier's own step with X held at that rail.

### Second-stage currents near the rails
The current into X held near its rails did not fit a tanh pair with a linear output conductance, nor with channel-length factors, to better than about 10% of the tail current (at tt, fast range, 44 uA measured against 37 uA fitted 20 mV above ground), because the pair's split itself moves with X. The capacitance at X is therefore fitted to the second stage's own steps, one value below the threshold and one above, and carries what the static fit leaves.

### Model attempts
| Attempt | Model | Worst delay error |
|---|---|---|
| 1 | one pole, tanh second stage with linear output conductance, capacitances from AC | 17% (tt, fast range, falling) |
| 2 | zero and complex pole pair, kick of X | 20% (tt, fast range, falling; the faster preamplifier made the falling step faster still) |
| 3 | second stage fitted near its rails, loading and capacitances fitted to each block's own steps, loading as charge | 13.3% (ff_cold, fast range, CM 0.3 V, falling, model slower), `signoff run` of `signoff/narzcd.toml` |
| 4 | loading on the output's rate, kick of X from its upper rail fitted to a block step | 12.6% (ss_cold, fast range, falling, model faster), `signoff sim` of the model bench at ss_cold and ff_cold |
| 5 | as 4, with a fitted share of the loading's change returned as charge | 5.65% (ss_cold, low-power range, CM 0.3 V, falling, model faster), `signoff run` of `signoff/narzcd.toml` in CI |

### Loading as charge or as capacitance
With the preamplifier's loading written as a charge (loading times output), X leaving its upper rail during a falling step pushed charge back onto the output, which stalled it near 0.03 V for 0.5 ns (tt, fast range) and left the model 9 to 13% slow in the fast range's falling step. Written on the output's rate instead, with the kick of X fitted to a block run, the model was 8 to 13% fast in the same step. The block run that now fits the share of the loading's change that returns as charge moves X from its upper rail with 50 mV at the input, where the two forms differ most. The share comes out at 0.44 in the fast range and -0.56 in the low-power range at tt, where the preamplifier's loading is larger with X low than with X high.

### Waveforms at the case that binds
The largest error of the last CI run is the falling step in the low-power range at ss_cold, CM 0.3 V, where the model decides 1.0 ns early (17.02 against 18.04 ns). The waveforms of both runs (OP - OM, X, XB, OUT) show the transistors' preamplifier overshooting to -0.100 V at OP - OM 10 ns after the step, twice its final value, while the model's reaches -0.059 V. With the smaller drive the model's X settles 0.18 V above ground instead of 0.013 V, but the output stage's nmos sinks little there, and XB rises at nearly the same rate in both. The model's inverter then switches where XB passes its DC threshold (0.67 V), while the transistors' OUT crosses half-way only when XB has reached 0.82 V, because the kit inverter's gate-drain feedback holds XB back on its 1 uA pull-up. A fit of the output stage to OUT's half-way point instead of XB's threshold crossing was tried and dropped, since it counted the inverter's delay twice in the fast range (tt, fast range, CM 0 V: 7.3% instead of 3.9%). In the rising step of the same case OP - OM agrees within 5 mV from 4 ns on, and X leads by at most 0.1 V.

### Transient stalled on a range-dependent capacitance
A model with `cx*ddt(V(x))`, where cx depends on the range node, made OpenVAF add one implicit equation for each such term. At rest the time step of the delay deck fell to below a femtosecond and the run never ended. Every capacitance now sits inside `ddt` as a charge. Before that was found, the internal nodes were scaled by 1 MOhm instead of 1 kOhm, which also removed 5 fs steps at rest, and the inverter's pull-up was moved from a VDD-to-OUT branch onto the OUT-to-VSS branch, which let the first nanosecond run but not the step. A 1 nS leak on X, XB and OUT, also added then, changed no delay by more than 0.003 ns once the charges sat inside `ddt` (ss_cold, ff_cold and ss_hot decks of a CI run), so it was taken out again.

### Split lines in the block log
ngspice wrote its gmin-stepping notes to the same file as the results, and at CM 0.3 V a note landed inside a result line, so the fit stopped on a missing value. Its notes now go to a file of their own.

### Range-change bench
`vector(n)` holds 0 to n - 1, not zeros, so the first FAST waveform started part-way on and the bench's rest check stopped the run; the waveforms are built from `0*vector(n)`. ngspice has no `${name}` in control lines, so the printed names are spelled out. A copy of a run's deck read 0.038 us of glitch where sign-off read 0.033 us, because the copy ran without `ngbehavior=hsa`; copies now get a `.spiceinit` with that line.

### Noise bench
`noise` leaves the integrated plot current, so the spectra are read with `setplot previous`. An `if` on a missing vector reads false, so every check errs in its `else` branch. A noise analysis at one frequency makes no spectral plot, so the per-device analysis uses 1 and 2 MHz. Under the kit's compatibility mode resistor vectors are named `onoise_r.<path>`, and the control language cannot list vectors, so a short Python script after the run (`benches/noise_share.py`) finds the loads.

### Curves
The zout bench's impedance is no longer the current plot at the end of the deck, so the bench keeps that plot's name and switches back to it before writing. `wrdata` into a missing folder only prints a message and carries on, so the curve lines come after the figures in both benches.

## Third range and hysteresis

### Second-stage diode-side device in the third range
With the pair at w = 40, l = 0.35 um, the device on the mirror's diode side had -21 to -46 mV of margin at ff_hot and 29 to 49 mV at ss_hot_low in the discontinuous range, 50 mV before the trip (headroom bench, schematic), while the locked corners kept 83 mV or more. At ff_hot the lvt PMOS threshold falls to 0.25 V against 0.41 V of the lvt NMOS mirror, so VSD = OP + VSG - VGS fell to 70 mV with OP at 0.22 V. Three changes were tried at ff_hot and ss_hot_low:

| Change | ff_hot, discontinuous (mV) | Fast delay at tt (ns, schematic) |
|---|---|---|
| mirror and output-stage fingers twice as wide (10 um) | 5 to 10 | not run |
| pair l = 0.4 um | 14 to 19 | 3.36 |
| pair l = 0.45 um | 45 to 50 | 3.61 |
| pair l = 0.5 um (kept) | 68 to 106 | 3.87 |

l = 0.5 um raises the lvt threshold by about 0.1 V through the short-channel roll-off, which also lifts the fast range at ss_hot_low from 18.4 to 86 mV. The mirror and the output stage are unchanged, so the output stage still tracks the mirror. The fast delay at tt rose from 3.12 to 3.87 ns on the schematic, and the second-stage tail keeps 145 mV of margin at ss_cold, CM 0.3 V, 1.57 V (it kept 227 mV).

### Second tap switch in the low-power load
With a w = 4, l = 0.15 um switch at the second tap, the input pair's margin at ss_hot in the low-power range fell from 54.0 to 49.9 mV (headroom bench, schematic), because the switch's resistance adds to the low-power load. At w = 10 um it keeps 52.7 mV.

### Hysteresis step above n kT/q
With segments a and b of 13% and 26% of the discontinuous load (two and four units of w = 0.69, l = 7.6 um), codes 1, 2 and 3 gave 8.2, 17.8 and 28.9 mV at tt (hysteresis bench, schematic), 1.7 times the plan's n kT/q ln(R/(R - dR)). At 4 uA a side in a w = 60 um pair the input devices are in moderate inversion, where one neper of current ratio takes about 59 mV at the input instead of 34 mV. The narrow units were made l = 10 um, seven a side, with a of one unit (8.3%) and b of two (16.6%), for 5.0, 10.7 and 16.6 mV at tt. The step then tracks temperature less than T/300 K does: the errors against the scaled nominal run from -20% at ss_hot to +17% at the cold corners (-21.9% at the crossing ss_hot_low, schematic).

### Code bits in a behavioural source
The fixture drove HYS0 with `v={hys - 2*floor(hys/2)}*v(vdd)`. In a B source the braces only substitute, so the expression read `hys - 2*floor(hys/2)*v(vdd)`, HYS0 sat at -1.6 V at code 2, and code 2 gave the same step as code 3. The term is now in parentheses inside the braces.

### Hysteresis and the trip ramps
A fine ramp of 6 mV about the middle of the two trip points never crosses either of them once the hysteresis is larger than 6 mV, so the delay and hysteresis benches widen the fine ramp by the hysteresis that the coarse ramp measured. At ss_hot the falling point of code 3 lay below the hysteresis bench's first coarse ramp of plus and minus 30 mV, which now spans plus and minus 40 mV.

### Edge counts in the function bench
In the discontinuous range at ff_cold, CM 0.3 V, the bench counted "1 right and 0 wrong edges" in every window and still reported six errors: a count taken as a mean times the vector's length came out a little below 1 for that length of vector. Every count is now rounded.

### Ringing at code 0
On the ramp with 4 mVpp of 20 MHz ringing, code 0 also gives exactly one edge each way at ss_hot and ff_cold (copies of the function deck at code 0, schematic). The discontinuous range does not follow 2 mV of ringing at 20 MHz, so the function row shows that the hysteresis does no harm there, and the hysteresis row shows the step itself.

### Rows in the pending list
A pending row under which nothing fails makes the check fail, so the model's discontinuous range has a row, `model_delay_dcm`, whose bench stops with an error in that range until the model covers it.

### Preamplifier gain in the third range
The discontinuous range's preamplifier gain is 3.9 to 5.0 over the locked corners (preamp_ac bench, extracted preamplifier), below the 4.5 that the preamplifier's own row asks for. In moderate inversion the gain is the output level over the pair's input step for one neper of current ratio, about 0.26 V over 66 mV at tt, and the output level is held down by the input pair's headroom at ff_hot. Three loads were tried on the schematic:

| Discontinuous load | Gain at tt | Cost |
|---|---|---|
| 13 wide and 7 narrow units of l = 10 um, about 62 kOhm (kept) | 3.92 | none |
| 13 wide and 8 narrow units of l = 11.2 um, about 71 kOhm | 4.47 | input pair at ff_hot 16 mV, hysteresis -22.7% at ss_hot |
| PB1 leg of 3 units (12 uA tail) and about 42 kOhm, same output level | 3.96 | 4 uA more supply current |

More current does not help at the same output level, and more load takes the input pair out of saturation at ff_hot, so the row stands open with its best figure in `signoff/pending`. The offset sigma in the range (2.14 mV) stays inside the 4 mV limit.

### Layout of the common-centroid pair
The first two-row drawing of the pair (A B B A A B over B A A B B A with a dummy finger at each end of a row) took the preamplifier's bandwidth at tt in the fast range from 189 MHz on the schematic to 117 MHz extracted, where the old single row lost 18%. A dummy beside an end drain can only be tied to that output, and the extraction gave one dummy the whole output's diffusion (17.4 um2 as its source), so the netlist carried about 30 um2 of junction on OP and on OM against 17.4 um2 drawn. The drain metal also ran the full 10 um beside the common-source strips (13.2 fF from OM to CS against 8.9 fF before). The dummies were dropped, which leaves each device two of the four end fingers, the drain metal covers the middle 2 um of each strip, and the output straps sit 0.8 um from the row's centre line. Each output now carries 13.9 fF of wiring and 19.4 fF of junction, and the bandwidth is 162 MHz (84 MHz in the low-power range against 115 MHz on the schematic).

### Failed centroid check and Magic's exit status
A Tcl `error` in a script leaves Magic's exit status at 0, so a build with a failed check would still have passed. Both scripts catch the check's error, print it and call `exit 1` before the GDS is written, and the preamplifier's script deletes the old GDS first.

### Delay and model after the third range
On the drawn core the fast-range delay at tt went from 3.29 to 4.29 ns, 0.75 ns of it from the second-stage pair at l = 0.5 um and the rest from the two-row pair's drain strips, and the low-power delay at ss_cold from 18.1 to 21.5 ns (signoff run of `signoff/narzcd.toml`, extracted core). The model, refitted at each corner with its equations unchanged, now agrees within 1.54 to 10.1%, worst in the low-power range at ss_cold, where its falling delay is 10% short.

## Control block

### One clock gate on the free-running clock
The Liberty of sky130_fd_sc_hd__dlclkp_1 at tt gives 0.0200 and 0.0063 pJ of internal energy on CLK's falling and rising edges, about 0.73 uA at 50 MHz and 1.8 V for a gate whose CLK toggles, so two gates on clk (one for the register and the counter, one for the reset synchroniser) would have taken the block over its 1 uA. The synchroniser's gate hangs off the main gate's output instead, and closes at release, so an idle block toggles one clock pin. The routed block's idle current is 0.720 uA, all of it that pin (flow bench).

### A clock-tree buffer at the clk port
A root buffer between clk and the main gate would add its own internal energy and its output net's charge at every cycle. The flow's clock-tree step skips a net with a single sink (CTS-0041 on clk), so the main gate sits right at the port, and the tree is built behind the gates only, where it costs nothing while the block is idle.

### Idle power without simulated activity
report_power with zero activity on the inputs gave 50.3 uA. OpenSTA scales a gated clock's toggle rate by the probability that GATE is high, and takes that probability from its own propagation through the registers, which put ready high 1.5% of the time and left both gates open. The idle current now comes from a VCD of the routed netlist in Icarus with the kit's models, held idle in the discontinuous range at code 3 for 1000 cycles at 50 MHz, and the report fails when a pin has neither simulated nor clock activity or when the main gate's CLK does not toggle at 100 million transitions a second.

### OpenROAD commands in the flow's report
This OpenSTA has `get_fanin` but not `all_fanin`, `report_power -highest_power_instances` stops with an invalid command name, and `report_worst_slack` takes no corner, so the report uses `get_fanin`, `report_power -instances` and `sta::worst_slack -scene` with each corner. The flow's `make` targets pipe OpenROAD into `tee`, which hides a failed exit, so the report runs from a target of the design's own configuration.

### Icarus runs once in an ngspice process
d_cosim starts Icarus again at every analysis, and a vvp image runs only once in a process ("This VVP simulation has already run and can not be reused"), so after the trip search's first operating point the controller was dead and READY never rose in the transient. The range_change bench now searches the trip points and the rest states in a circuit without the controller, writes that circuit out with `listing r`, and loads it again with the controller and its bridges for the transient. The listing leaves out `.temp`, so the bench writes it back, and it checks that the bias lines at the transient's start equal the searched low-power rest within 1 mV.

### Other routes to the trip search
A `.if` around the controller lost the kit's parameters (ngspice then keeps the kit's unused models, and one of them names a parameter that is never defined), `altermod` cannot change d_cosim's string parameters, and `reset` reads the circuit again from memory, not from the files. Each static pin now has a 0 V series source between the bridge and the pin, which the search sets to the range's level.

### Range-change windows
The FAST edge couples into PB1 before the pin reaches its 50% point, so the rest check failed on the first write. Each window now starts at the write's clock edge, and the settling time is still counted from the pin's 50% point. Times kept in control variables come back rounded to about five digits, which could count the write's own clock edge, so READY's 128 edges are counted from 5 ns after the write.

### CI time with the control block
The first whole CI run with the control block took 1732 s, over the 25 minutes that CI is held to. The range-change bench had grown from about 32 to 68 s a run (a 31 us transient with the clock's edges as breakpoints, 16 runs), and every configuration ran after the other. The holds between writes went from 4 to 3 us, which still leaves READY 0.44 us high before the next write and shows any signal that has not settled by 3 us. The delay bench's holds went from 20 to 4, 10, 10 and 10 times the range's limit, since the run starts at rest: the delays at tt moved by at most 0.02 ns (signoff sim of the delay bench), and the model bench's delay runs, which use the same deck, shortened with them. The configurations now run side by side in `make signoff`. A larger time step in the range-change transient saved only 9% and was left out.

With these changes the second run took 1603 s, with the flow stopped early (next note). The swapped-inputs fault reruns the function row at the four corners one corner at a time, about 4.4 minutes with half the cores idle. Aimed at function_typical, the same bench at tt, it took 88 s and the whole run 1379 s, but that narrows what the fault shows from four corners to one, so the fault aims at the function row again. With it the whole run took 1604 s in a fresh clone, and the wall time stands open in `signoff/pending`.

### The flow under a parallel make
With the configurations run by `make --jobs --keep-going`, the flow's own `make` inherited both flags through MAKEFLAGS, ran its steps out of order and stopped on "No rule to make target 2_1_floorplan.sdc". `flow/run.sh` clears the calling make's flags before it starts the flow.

## Second stage, output stage, macro and benches

### Mirror strap across the row
A sign error drew the second-stage mirror's end-strip metal 1 strap the full width of the row, which tied X and the mirror's gate line to VSS, and LVS reported VSS and X shorted. The strap now ends at the outer finger on its own side.

### A centroid check that passes a wrong order
The pair's order A B B A over A B B A has the same centroids as A B B A over B A A B, so the centroid check alone passed it. The second stage's script also checks that every column holds one finger of each device, and that order now stops the build.

### Drawn second stage slower than its schematic
With the drawn second stage the fast-range delay at ss_hot is 5.674 ns at CM 0 V against 5.111 ns with its schematic (signoff sim of the delay bench on the leaf blocks, the other blocks extracted), 0.56 ns against the 0.3 ns allowed. Keeping only the couplings inside the kit generator's device cells, with every route removed, still gives +0.264 ns: the generator contacts the diffusion along the full 10 um of each strip beside the gate, which the schematic does not model. The two-row pair's extra drain strip costs 0.045 ns. X and MIRROR routed over the common-source strips saved 0.02 ns and were not kept. Fewer diffusion contacts would lower the extracted capacitance, but the diffusion resistance that they add is not extracted with capacitance-only parasitics, so the figure would flatter the circuit. The miss stands open in `signoff/pending`.

### Output stage against its delay budget
From X at the balance point to OUT, the output stage's falling edge takes 1.31 to 1.67 ns at the four corners (extracted output stage, exploratory step test in the block bench), against 0.5 ns in the plan's delay table (1.0 ns in the fix of review finding R8). A broken mirror that raises the trip point makes the worst delay shorter, so no delay row could catch it. The output stage's row judges its trip point instead, the input step between X crossing the mirror's diode voltage and OUT rising, within a tenth of the 1 mV systematic trip point.

### DC sweeps at the cold corners
At the cold corners every point of a DC sweep of the output stage fell back to gmin stepping (674,000 iterations, about 155 s a run at ff_cold). A 40 us transient ramp takes about 4 s a run.

### Top-level wiring on OP and OM
The first macro ran OP and OM up both sides of the preamplifier from its pins at the load heads, 23.4 um either side of the axis, with separate branches across to the cell and to the second stage: 91.3 um of metal 4 each, 9.26 and 9.11 fF of top-level wiring against the 6 fF budget (`make macro`, flat extraction). A shared trunk in over the preamplifier's top edge and up the second stage's pin line, with a short branch across to the cell, cut the route to 79.9 um, but the wiring only to 9.05 and 9.00 fF. The route that is kept runs in along the load heads and up the pin line over the preamplifier (79.9 um, 9.07 and 8.97 fF), for the reason in the next note. About 6.5 fF of each is metal 4 over the substrate and 1.3 fF the crossings with PB2 and PB3, which both outputs share alike. The preamplifier's outputs leave it at mid-height and far from its axis, and the cell's pins sit 8 um inside its 28 um height, so any tree that reaches both blocks on the axis is about 60 um long. The budget needs the outputs brought out at the pair's end of the preamplifier, which the drawn preamplifier does not allow, and the miss stands open in `signoff/pending`.

### OUT coupled into OM alone
With OP and OM up the preamplifier's two ends, OM crossed the preamplifier's OUT line on metal 3 and OP did not, since that line starts 13.6 um left of the axis. The flat extraction gave 0.205 fF from OUT into OM and none into OP. In the zout bench, which holds the whole comparator at its trip point, that loop through the output stage and the inverter peaked the preamplifier's gain by 2.33 dB at ss_hot in the fast range (2.35 dB at tt) against the 2 dB limit, where the same blocks without top-level wiring showed none (signoff sim of the zout bench, nominal devices). OP and OM now go up the second stage's pin line, 11.93 um either side of the axis, and both cross the OUT, FAST and DCMB lines alike: 0.111 fF from OUT into OP and 0.117 fF into OM, and no peaking at ss_hot or tt.

### Top-level wiring on OUT
OUT runs from the kit inverter beside the second stage's mirror row down to the hysteresis switches at the preamplifier's far edge (68 um) and out to the right edge (20 um), 9.63 fF against its 8 fF budget. The output stage must sit beside the mirror row for matching, and the macro's width is set by the bias block, so neither run can be shortened much. The miss stands open in `signoff/pending`.

### Flat net names in lower case
The macro's flat extraction names its top-level nets in lower case (op, pb1), while each block's extraction keeps the schematic's spelling, so the wiring report found no net OP. It now reads every name in lower case.

### Pins short of the lower edge
A route drawn by Magic's box ends half its width past its last point, so the metal-3 wires of the lower-edge pins ran 0.15 um below their pins and the macro's outline lay below every pin on that edge. The wires now end at the pins' lower edge.

### Block pins moved under the macro
The second stage's pins moved when its layout was finished (OP and OM 0.5 um lower, VDD 4.2 um higher, X on metal 3), and the macro's LVS then failed on unmatched OP, OM and an n-well off VDD. The macro script reads its block pins from constants taken off each block's script, so these were brought up to date, and a block change that moves a pin shows up as a macro LVS failure in `make macro`.

### The headroom bench's state at a trip point with hysteresis
With hysteresis both states of OUT exist between the trip points, and the headroom bench's bisection on operating points read whichever state the solver reached. At the cold corners at code 3 three operating points converged only through ngspice's transient fallback, and at ss_cold the bisection put the falling trip point on the rising one (both -0.073 mV). A nodeset on OUT, XB and X does not choose the state either: Newton's method does not converge there directly, and gmin stepping starts again from zero. Under the kit's compatibility mode a DC sweep solves every point afresh, so it cannot approach from one side (it lost the high state at -13.5 mV at ff_cold_high). The bench now finds both trip points with the 2 mV/us ramp of `trip.ctl`, and reads each trip point in a transient that starts 50 mV outside it, on the side of the state being read, ramps to 0.5 mV inside and holds 3 us. The other reads are operating points where one state exists, and the run stops when OUT is in the wrong state. `optran 1 1 1 0 10u 0` turns the transient fallback off and keeps gmin and source stepping, so a failed operating point stops the run (signoff sim of the headroom bench on `signoff/schematic.toml`, seven corners, no transient fallback in 56 runs).

### Headroom 50 mV below the falling trip
The new bench reads 50 mV below the falling trip point with OUT low, which at code 3 is 68 mV below code 0's trip. At ff_hot the input pair keeps 27.5 mV there (CM 0 V) and the second-stage device on the mirror's diode side 40.2 mV (CM 0.3 V, supply 50 mV low), against the 50 mV of the headroom row (signoff sim of the headroom bench, schematic). The old bench read 50 mV from whichever trip its bisection reached and never saw this. The locked corners keep 79.5 mV at least (ss_hot, CM 0 V, the same read). No change has been tried yet, and the miss stands open in `signoff/pending`.

### Shorter trip searches
The offset bench's coarse ramp spans 20 mV either side (about 8 sigma at tt, against 7.05 mV for the largest sample seen) in 0.5 mV steps, and its fine ramp 1.5 mV either side at 1 mV/us in 20 uV steps. The hysteresis bench's coarse ramp runs from -40 to +20 mV, and its fine ramp 2 mV either side of each trip at 1 mV/us, ten times faster between them. The offset runs went from 2112 to 525 time points and the hysteresis runs from 8352 to 3267. The systematic trip points moved by 0.77 uV at most, the 40-sample sigma at tt by 0.05 uV, and the hysteresis by 0.38% at most (signoff sim of both benches at the four corners). The old fine step of (6 mV + hysteresis)/500 had read the hysteresis at ss_hot, code 3, 60 to 80 uV low, so part of that move is a correction. The delay bench's first hold went from 4 to 2 times the range's limit with the delays unchanged. Halving its recovery holds moved the falling delay by 0.6% in the low-power and discontinuous ranges, where PB3 settles slowly, so they stay at 10 times the limit.

### Trip points in two references
`trip.ctl` returns trip points relative to the common mode, while `trip_op.ctl` returns absolute inputs, so the headroom bench's first hold at CM 0.3 V went to 36 mV absolute until the common mode was added.

### Planted faults on the flat macro
The first whole run on the flat macro failed twice outside the design. The noise bench found no load resistor, because it looked for the preamplifier's instance (`xdut.xpre`) and the flat extraction names every device at the top level. The preamplifier's loads are the only res_high_po in narzcd, so the bench now finds them by the kit model's split into rhead and rbody, in the hierarchical and the flat netlist alike. The swapped-inputs fault moved the preamplifier's INP and INM labels, while the macro script wires to the pins' places, so the macro's LVS failed and the fault's build stopped, which is no catch. The fault now moves the macro's INP and INM pins with the labels, and the macro's LVS matches again.

### CI time with the flat macro
The first whole CI run on the flat macro took 3853 s, against 1604 s before it. A fast-range delay run at ss_hot takes 52 s on the flat macro and 51 s on the leaf blocks (ngspice alone), so the extraction itself costs nothing. The time went to the model bench, which now runs 24 times (the discontinuous range's 8 runs of 150 to 190 s each on the flat macro), and to the configurations side by side, which keep about 18 ngspice processes on the 8 cores, so that a delay run took about 220 s. The spec phase of signoff/narzcd.toml took 3807 s. The next clean-clone run, with the two faults above mended, took 4493 s, with a few single runs of other work on the machine beside it. The wall time stands open in `signoff/pending`.

### Sweep plots with the third range
With the discontinuous range the sweep plots have six lines and a five-line caption. `tools/plots.py` refused two of them as over its 60 kB bound for a committed PNG (60.6 and 72.6 kB as 8-bit RGBA), and the caption ran into the x-axis label. The plots are now saved with a palette of 256 colours (19 to 25 kB), and the axes end above the caption's lines.
