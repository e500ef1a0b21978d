# narzcd datasheet

narzcd is a continuous-time comparator in SKY130 that tells the controller of a synchronous buck converter when the inductor current crosses zero, so that the low-side switch can be turned off. It senses a node held at 0 to 0.3 V and runs from a 1.62 to 1.98 V supply that it shares with switching drivers and logic. The comparator has no clock. Static pins select one of three ranges by switching the ratios of the bias mirror: a fast range for heavy load, a low-power range for light load, and a discontinuous range for a discontinuous-mode controller at the lowest current, with a one-sided hysteresis of four codes.

A PMOS-input preamplifier with res_high_po loads drives a PMOS-input second stage, whose single-ended output X is squared up by an output stage and a kit inverter (`sky130_fd_sc_hd__inv_2`). A negative-capacitance cell across the preamplifier outputs OP and OM cancels part of their capacitance, which is what limits the speed of a plain two-stage comparator. The cell is a cross-coupled lvt PMOS pair with current sources from VDD and a cap_mim_m3_1 capacitor between its sources. A bias block mirrors the 10 uA reference into every branch and changes the mirror ratios with FAST and DCM. The preamplifier load grows when its tail current falls: NMOS switches at two taps of each load short its lower part in the fast and low-power ranges, so the pair keeps its headroom in every range. The output stage is an lvt NMOS on X with a current-source pull-up biased from PB3, and it switches where the second stage balances. The hysteresis shortens the foot of the OM load while OUT is high, so it moves only the falling trip point.

```
                      VDD ──────────────┬──────────────────┬──────────────────┐
                                  ┌─────┴─────┐      ┌─────┴─────┐      ┌─────┴──────┐
 INP ────────────────────────────►│ preamp    │  OP  │ stage2    │  X   │ outstage   │ XB
 INM ────────────────────────────►│ PMOS pair ├──┬──►│ lvt pair  ├─────►│ lvt NMOS,  ├──► inv_2 ──┬──► OUT
 FAST, DCM ──┬───────────────────►│ tapped R  ├──┼─┬►│ NMOS      │      │ PB3 pull-up│           │
 HYS1, HYS0 ─┼───────────────────►│ loads     │◄─┼─┼─│ mirror    │      └─────┬──────┘           │
             │                    └─────┬─────┘  │ │OM└─────┬─────┘            │   OUT (hysteresis)
             │                          │      ┌─┴─┴┐       │                  │
             │                          │      │ncap│ cross-coupled lvt pair, MIM between sources
             │                          │      └─┬──┘       │                  │
             │                    PB1 ──┘  PB2 ──┘    PB3 ──┴──────────────────┘
             │            ┌──────────────────────────────────┐
 IBIAS ──────┼───────────►│ bias: NMOS mirror legs, range     │
             └───────────►│ switches, PMOS diodes PB1..PB3    │
                          └──────────────────────────────────┘
```

Every block is drawn in Magic and assembled with the kit inverter into the macro `narzcd`, 102.0 by 188.0 um, with a LEF for placement. The subcircuit is `narzcd` in [spice/narzcd.spice](../spice/narzcd.spice), with the ports in the order VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT, and the README's results give every row on the flat extraction of the macro.

## Pins

| Pin | Direction | Function | Level |
|---|---|---|---|
| VDD | supply | supply of every block and of the kit inverter | 1.62 to 1.98 V |
| VSS | ground | ground and substrate | 0 V |
| INP | analog input | sensed node (OP rises with INP) | 0 to 0.3 V common mode, source impedance 1 kOhm |
| INM | analog input | threshold reference for INP | same common mode as INP, 1 kOhm |
| FAST | digital input, static | with DCM low, 1 selects the fast range and 0 the low-power range | CMOS, VSS or VDD, always driven |
| DCM | digital input, static | 1 selects the discontinuous range, whatever FAST is | CMOS, VSS or VDD, always driven |
| HYS1, HYS0 | digital inputs, static | hysteresis code 0 to 3, which acts in the discontinuous range only | CMOS, VSS or VDD, always driven |
| IBIAS | current input | bias reference, sunk by narzcd into an NMOS diode | 10 uA from a source tied to VDD, pin at 0.57 to 0.67 V |
| OUT | digital output | output of the kit inverter, high while INP is above the trip point | CMOS, VSS to VDD, load one `sky130_fd_sc_hd__inv_4` |

The IBIAS pin voltage comes from the block runs of the model bench at the four corners (signoff run of signoff/narzcd.toml, bench model, extracted bias), 0.61 V at tt and 0.67 V at ss_cold.

## Ranges

| | Fast | Low-power | Discontinuous |
|---|---|---|---|
| FAST, DCM | 1, 0 | 0, 0 | either, 1 |
| Preamplifier tail (uA) | 60 | 24 | 8 |
| Each cell source (uA) | 5 | 1.3 | 0 (PB2 held at VDD) |
| Second-stage tail, output pull-up (uA) | 120, 15 | 8, 1 | 4, 0.5 |
| Preamplifier load a side (kOhm at tt) | 10 | 26 | 62 |
| Hysteresis | none | none | code on HYS1, HYS0 |

Every combination of FAST and DCM gives exactly one range. Each fast and low-power bias leg has a switch on DCMB in series with its range switch, the discontinuous legs and the second tap of each load follow DCM alone, and a PMOS pulls PB2 to VDD in the discontinuous range, where the negative-capacitance cell is off. With FAST high in the discontinuous range every DC figure is the same as with FAST low, but the first tap's series switch adds its middle node to each load and the preamplifier's bandwidth is about 15% lower (preamp_ac, extracted preamplifier), so FAST should be held low there.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Input common mode, INP and INM | 0 | | 0.3 | V |
| Source impedance at INP and INM | | 1 | | kOhm |
| Reference current into IBIAS, sourced from VDD | | 10 | | uA |
| OUT load | | one `sky130_fd_sc_hd__inv_4` | | |

Every figure below was taken with these conditions. The benches feed INP and INM through 1 kOhm with 1 ns edges, draw the 10 uA reference from the same VDD source as narzcd, drive FAST, DCM, HYS1 and HYS0 from VDD or VSS and load OUT with one `sky130_fd_sc_hd__inv_4`. Two combinations inside these conditions that the four corners leave out (ff at 125 C and 1.62 V with high passives, ss at 125 C with low passives) leave one device short of its 50 mV headroom margin. narzcd still decides correctly there, as the section on known limits describes.

## Electrical characteristics

The four corners are tt (tt, 1.80 V, 27 C, typical passives), ss_cold (ss, 1.62 V, -40 C, high passives), ss_hot (ss, 1.62 V, 125 C, high passives) and ff_cold (ff, 1.98 V, -40 C, low passives). Min and max are taken over these corners, both common modes (0 and 0.3 V) and, where the row names no range, the fast and low-power ranges. The discontinuous range has rows of its own, at code 0 unless a row names a code. Typ is the worst value at tt, or the range at tt for the two-sided trip-point row. A row that the specification bounds at tt alone has no min or max.

Unless a row says otherwise, the figures in this table and the curves were recorded in the CI run before the second stage, the output stage and the macro were drawn, from signoff/narzcd.toml on the extracted preamplifier, cell and bias (capacitance only) with the second stage, the output stage and the kit inverters as schematic. This netlist is called "extracted core" below. The README's results give every row again from the last CI run on the flat extracted macro, where the figures that moved most are the fast-range delay (4.38 to 6.00 ns), the low-power delay (20.27 to 26.48 ns), the discontinuous-range delay (47.0 to 64.4 ns), the least real part of the output impedance (6.55 ohm), the peaking (0.46 dB at most) and the model delay error (2.18 to 8.27%, and 4.90 to 7.27% in the discontinuous range at code 3).

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Delay, fast range | 10 mV overdrive | 3.65 | 4.29 | 5.02 | ns | at most 8, and 5 at tt (stretch) | rows delay_fast and delay_fast_typical, extracted core |
| Delay, low-power range | 10 mV overdrive | 16.20 | 18.64 | 21.52 | ns | at most 40 | row delay_low, extracted core |
| Delay, discontinuous range | 10 mV overdrive, codes 0 and 3, each direction from its own trip point | 37.77 | 45.99 | 52.52 | ns | own row, at most 100 | row delay_dcm, extracted core |
| Supply current, fast range | 50 mV overdrive, IBIAS included | | 230.2 | | uA | at most 360 at tt | row idd_fast, extracted core |
| Supply current, low-power range | 50 mV overdrive, IBIAS included | | 50.6 | | uA | at most 60 at tt | row idd_low, extracted core |
| Supply current, discontinuous range | 50 mV overdrive, IBIAS included, either FAST | | 23.7 | | uA | own row, at most 30 at tt | row idd_dcm, extracted core |
| Supply current, fast range, four corners | 50 mV overdrive, operating point | 217.1 | 230.2 | 232.0 | uA | | bench model, block run, extracted core |
| Supply current, low-power range, four corners | 50 mV overdrive, operating point | 48.2 | 50.6 | 50.9 | uA | | bench model, block run, extracted core |
| Input offset, sigma | 40 mismatch samples, tt | | 2.27 | | mV | at most 4 | row offset_sigma, extracted core |
| Input offset, sigma, discontinuous range | 40 mismatch samples, tt, code 0 | | 2.27 | | mV | own row, at most 4 | row offset_sigma_dcm, extracted core |
| Trip point, nominal devices | mean of both ramp directions | -0.07 | -0.05 to +0.06 | +0.15 | mV | own row, -1 to +1 | row trip_systematic, extracted core |
| Trip point, nominal devices, discontinuous range | mean of both ramp directions, code 0 | +0.01 | +0.06 | +0.20 | mV | own row, -1 to +1 | row trip_systematic_dcm, extracted core |
| Hysteresis against its nominal times T/300 K | codes 1 to 3 | -20.0 | -2.3 to +7.9 | +16.1 | % | own row, within 25 | row hysteresis, extracted core |
| Rising trip point against code 0 | codes 1 to 3 | -0.031 | -0.021 to -0.007 | -0.002 | mV | own row, within 1 | row hysteresis_rise_shift, extracted core |
| Trip shift, 10 MHz supply ripple | 100 mVpp square on VDD | 0.000 | 0.005 | 0.013 | mV | at most 3 | row ripple_shift, extracted core |
| Trip shift, 10 MHz supply ripple, discontinuous range | 100 mVpp square on VDD | 0.001 | 0.001 | 0.018 | mV | own row, at most 3 | row ripple_shift_dcm, extracted core |
| Trip shift, 50 MHz supply ripple | 100 mVpp square on VDD | 0.003 | 0.019 | 0.029 | mV | 3 (stretch) | row ripple_shift_50mhz, extracted core |
| Least real part of the preamplifier output impedance | 1 kHz to 10 GHz, 40 samples, fast and low-power ranges | 9.1 | 10.6 | 23.2 | ohm | above 0 | row zout_real, extracted core |
| Peaking of the preamplifier gain | 40 samples, fast and low-power ranges | 0.10 | 0.45 | 0.70 | dB | at most 2 | row zout_peaking, extracted core |
| Decision errors on a zero-crossing waveform | | 0 | 0 | 0 | | 0 | rows function and function_typical, extracted core |
| Decision errors, discontinuous range | the same waveform at code 0, and a ramp with 4 mVpp of 20 MHz ringing at code 2 | 0 | 0 | 0 | | own row, 0 | row function_dcm, extracted core |
| Decision errors after a supply ramp | 10 us and 100 ns ramps, every range | 0 | 0 | 0 | | 0 | rows startup and startup_dcm, extracted core |
| Settling after a change of range | 10 mV overdrive either way, the six changes | 0.058 | 1.278 | 1.415 | us | own row, at most 2 | bench range_change (the runs of row range_change), flat extracted macro |
| READY after OUT is valid | the six changes and a code change, narzcd_ctrl at 50 MHz | 1.145 | 1.282 | 1.508 | us | own row, at least 0 | bench range_change (the runs of row ready_margin), flat extracted macro, controller RTL in Icarus |
| Input noise density at 1 MHz, fast / low-power range | at the trip point, tt | | 9.79 / 14.46 | | nV/sqrt(Hz) | | bench noise, extracted core, estimate from .noise |
| Input noise, 1 kHz to 10 GHz, fast / low-power range | at the trip point, tt | | 94.1 / 68.0 | | uV rms | | bench noise, extracted core, estimate from .noise |
| Input capacitance, fast / low-power range | 10 MHz, at the trip point, tt, the blocks without the macro's input routes, which add to the fast-range figure | | 68 / 62 | | fF | | bench model, block run, extracted core |
| Model delay error | 10 mV overdrive, fast and low-power ranges | 1.54 | 6.48 | 10.22 | % | at most 15 | row model_delay, model against extracted core |
| Preamplifier gain | cell and second stage as load, fast and low-power ranges | 4.53 | 4.66 | 6.25 | | own row, at least 4.5 | signoff/preamp.toml, row preamp_gain, extracted preamplifier, the rest schematic |
| Preamplifier gain, discontinuous range | second stage as load, either FAST | 3.92 | 3.92 | 5.01 | | own row, at least 4.5 (open) | signoff/preamp.toml, row preamp_gain_dcm, extracted preamplifier, the rest schematic |
| Preamplifier bandwidth, fast range | 3 dB | 127 | 162 | 206 | MHz | | signoff/preamp.toml, bench preamp_ac, extracted preamplifier, the rest schematic |
| Preamplifier bandwidth, low-power range | 3 dB | 66 | 84 | 107 | MHz | | signoff/preamp.toml, bench preamp_ac, extracted preamplifier, the rest schematic |
| Preamplifier bandwidth, discontinuous range, FAST low | 3 dB | 14.7 | 18.9 | 24.0 | MHz | | signoff/preamp.toml, bench preamp_ac, extracted preamplifier, the rest schematic |
| Negative capacitance of the cell | 10 MHz, outputs at 0.38 V | 21.0 | 24.4 | 28.8 | fF | own row, at least 10 | signoff/ncap.toml, row cell_capacitance, extracted cell, bias schematic |
| Largest error of the bias line currents | against their ratios, three ranges | 1.7 | 3.9 | 4.4 | % | own row, at most 10 | signoff/bias.toml, row line_currents, extracted bias |
| Least headroom, VSD minus VDSAT | at rest and 50 mV either side of the trip, fast and low-power ranges, four corners | 52.7 | | | mV | own row, at least 50 | signoff/schematic.toml, row headroom, schematic |
| Least headroom, discontinuous range | codes 0 and 3, four corners (66.9 mV at the crossing ff_hot) | 104.8 | | | mV | own row, at least 50 | signoff/schematic.toml, row headroom_dcm, schematic |

Delay runs from the 50% point of a step that starts 50 mV below the measured trip point and ends 10 mV above it to the 50% point of OUT. Both directions are run, each from its own trip point when there is hysteresis, and the worse is taken. The supply current includes the 10 uA reference and is the mean over 1 us with 50 mV of static overdrive, in the worse direction. The offset is the mean of the rising and falling trip points on a slow ramp, minus INM. The ripple shift is the change of that mean under a 100 mVpp square on VDD with 1 ns edges, against a quiet supply.

## Hysteresis

In the discontinuous range each code bit drives a pair of series NMOS switches, gated by OUT and by the bit, across a segment at the foot of the OM load: HYS0 shorts one narrow unit (8.3% of the load) and HYS1 the two above it (16.6%), and code 3 shorts both. The OP load carries the same switches with the code gate held off, so that OUT couples into both loads alike. While OUT is high the OM load is smaller, so the input must fall further before the pair balances again. The rising trip point, the zero-crossing decision, stays where the offset puts it at every code. The step follows temperature, and the nominal steps of 5, 10 and 17 mV hold at 300 K and scale with T/300 K.

| Code | Nominal at 300 K (mV) | tt (mV) | ss_cold (mV) | ss_hot (mV) | ff_cold (mV) |
|---|---|---|---|---|---|
| 0 | 0 | 0.21 | 0.25 | 0.24 | 0.17 |
| 1 | 5 | 5.05 to 5.08 | 4.20 to 4.25 | 5.48 to 5.51 | 4.20 to 4.27 |
| 2 | 10 | 10.76 to 10.80 | 8.84 to 8.91 | 11.74 to 11.78 | 8.95 to 9.02 |
| 3 | 17 | 16.62 to 16.69 | 13.62 to 13.73 | 18.06 to 18.12 | 13.87 to 14.01 |
| Scale T/300 K | | 1.00 | 0.78 | 1.33 | 0.78 |

The figures come from the signoff run of signoff/narzcd.toml, bench hysteresis (extracted core, both common modes). The steps track temperature less than T does, because the input pair runs in moderate inversion at 4 uA a side: against the scaled nominal they are 2 to 8% high at tt, 3 to 16% high at the cold corners and 11 to 20% low at ss_hot. Code 0 leaves about 0.2 mV between the ramp directions, which is the decision time on the bench's 1 mV/us ramp. The rising trip point moves by at most 0.031 mV with the code.

![Trip points against the code at tt](img/hysteresis_tt.png)

The rising and falling trip points of each code at tt, with the falling point that the nominal step gives (signoff sim run of signoff/narzcd.toml, bench hysteresis, extracted core, data in `doc/data/hysteresis_tt.csv`).

In the fast and low-power ranges the hysteresis switches sit on load units that the second tap shorts, and the code has no effect.

## Curves

The curves are at tt and the model sweeps at tt and ss_hot, from the runs named in their captions and in the comment lines of the CSV files in [doc/data](data).

![Input offset at tt, 40 mismatch samples](img/offset_tt.png)

The offset of each of the 40 mismatch samples at tt, in the fast and low-power ranges and at both common modes (signoff sim run of signoff/narzcd.toml, bench offset, extracted core, data in `doc/data/offset_tt.csv` and `doc/data/offset_tt_summary.csv`). The same seeds give nearly the same offsets in both ranges. The mean is -0.02 mV in the fast range and +0.03 mV in the low-power range, the sigma 2.27 and 2.23 mV, and the upper 95% bound of the sigma 2.80 and 2.75 mV. The samples lie between -4.28 and +6.10 mV.

![Preamplifier gain at tt](img/preamp_gain_tt.png)

The differential gain of the preamplifier with the cell and the second stage as its load, at CM 0 V with nominal devices (signoff sim run of signoff/preamp.toml, bench preamp_ac, extracted preamplifier with the cell, the second stage and the bias as schematic, data in `doc/data/preamp_gain_tt.csv`). The low-frequency gain is 4.67 (fast) and 4.80 (low-power), and the 3 dB bandwidth is 162 MHz in the fast range and 84 MHz in the low-power range.

![Real part of the preamplifier output impedance at tt](img/zout_real_tt.png)

The real part of the differential impedance at OP and OM from 1 kHz to 10 GHz, with the second stage as load and nominal devices (signoff sim run of signoff/narzcd.toml, bench zout, extracted core, data in `doc/data/zout_real_tt.csv`). It falls from 19.7 kOhm (fast) and 47.5 kOhm (low-power) at low frequency to 10.8 and 19.2 ohm at 10 GHz, and stays positive over the whole band, which is the condition for the cell neither to latch nor to oscillate.

Three further sweeps run on the behavioural model and are recorded by `make sweeps`. Each CSV file names the runs and corners that it comes from in its comment lines.

![Delay against overdrive, model](img/sweep_delay_overdrive.png)

`doc/img/sweep_delay_overdrive.png` (data in `doc/data/sweep_delay_overdrive.csv`) gives the delay against the overdrive past the trip point in the three ranges, the discontinuous one at code 0. The model is held to the transistors at 10 mV only (rows model_delay and model_delay_dcm, within 15% on the flat extracted macro), so the curve gives the trend for other overdrives, not a bound.

![Trip error against input slope, model](img/sweep_trip_slope.png)

`doc/img/sweep_trip_slope.png` (data in `doc/data/sweep_trip_slope.csv`) gives how far past the trip point a ramp input has moved when OUT switches, against the slope of the ramp. This is the error that the delay adds to the threshold on a real zero crossing, where the sensed voltage ramps with the inductor current.

![Trip shift against ripple frequency, model](img/sweep_ripple.png)

`doc/img/sweep_ripple.png` (data in `doc/data/sweep_ripple.csv`) gives the mean trip shift against the frequency of a 100 mVpp square ripple on VDD, which extends the transistor figures at 10 and 50 MHz.

| Corner, range | Delay at 1 / 10 / 100 mV (ns) | Trip lag at 0.01 / 1 / 10 mV/ns (mV) | Ripple shift at 10 MHz, model / transistors (mV) | Ripple shift at 50 MHz, model / transistors (mV) |
|---|---|---|---|---|
| tt, fast | 8.56 / 5.02 / 2.45 | 0.12 / 4.18 / 31.5 | 0.0118 / 0.0022 | 0.0015 / 0.0056 |
| tt, low-power | 49.6 / 23.4 / 16.3 | 0.44 / 18.1 / 133.0 | 0.0206 / 0.0068 | 0.0026 / 0.0067 |
| tt, discontinuous | 107.0 / 54.3 / 36.7 | 0.77 / 38.1 / 295.3 | 0.0172 / 0.0071 | 0.0007 / 0.0693 |
| ss_hot, fast | 9.73 / 5.85 / 2.76 | 0.13 / 4.86 / 36.5 | 0.0124 / 0.0082 | 0.0011 / 0.0013 |
| ss_hot, low-power | 56.3 / 25.6 / 16.6 | 0.48 / 19.7 / 142.0 | 0.0299 / 0.0131 | 0.0002 / 0.0007 |
| ss_hot, discontinuous | 119.9 / 59.6 / 37.5 | 0.84 / 41.4 / 314.4 | 0.0148 / 0.0242 | 0.0031 / 0.0429 |

The table comes from `make sweeps` (signoff sim runs of signoff/narzcd.toml, bench sweeps on the model fitted at each corner and range to block runs of the drawn blocks with the macro's wiring, and bench ripple on the flat extracted macro for the transistor column), at CM 0 V, the discontinuous range at code 0. The trip lag is the mean, over both ramp directions, of how far the input has passed the trip point when OUT switches. In the low-power range the falling delay shortens little with overdrive, because the XB edge on the pull-up of about 1 uA sets it. In the fast and low-power ranges the model's ripple shift is within a factor of 5.3 of the transistors', larger at 10 MHz and smaller at 50 MHz, and in the discontinuous range it is within a factor of 2.5 at 10 MHz and 14 to 98 times smaller at 50 MHz, because its even-order supply term comes from static trip points and does not hold the rectification of a fast ripple in the transistors. The ripple curve is therefore a guide to the shape of the frequency dependence, and the transistor figures stand for the shift itself.

The model's agreement with the transistors is given in the section on the behavioural model.

## Negative-capacitance cell

The cell presents a negative capacitance of 21.0 to 28.8 fF across OP and OM at 10 MHz (signoff run of signoff/ncap.toml, row cell_capacitance, extracted cell with the bias as schematic, outputs held at 0.38 V). At the same frequency the real part of its differential impedance is -115 to -230 kOhm, several times the preamplifier's differential load, and the zout rows show that the real part at OP and OM stays positive.

`make cell-effect` runs the delay bench at tt in the fast range with the cell working at the normal 10 uA reference, and the same bench with the cell's current sources held off (PB2 tied to VDD) at a reference of 10, 12, 14 and 16 uA (signoff sim runs of signoff/narzcd.toml, benches delay and delay_cell_off, extracted core):

| CM (V) | Cell | IBIAS (uA) | Delay (ns) | Supply (uA) | Delay against the cell's |
|---|---|---|---|---|---|
| 0.0 | on | 10 | 4.29 | 215.5 |  |
| 0.0 | off | 10 | 5.01 | 205.6 | +17% |
| 0.0 | off | 12 | 4.91 | 245.8 | +14% |
| 0.0 | off | 14 | 4.83 | 285.7 | +13% |
| 0.0 | off | 16 | 4.76 | 325.5 | +11% |
| 0.3 | on | 10 | 4.27 | 214.8 |  |
| 0.3 | off | 10 | 5.00 | 204.9 | +17% |
| 0.3 | off | 12 | 4.91 | 244.9 | +15% |
| 0.3 | off | 14 | 4.84 | 284.8 | +13% |
| 0.3 | off | 16 | 4.78 | 324.4 | +12% |

At the same reference the cell takes 0.72 ns off the delay for 10 uA of supply current. Without the cell, 110 uA more supply current (a 16 uA reference) still leaves the comparator 11% slower. The cell is off in the discontinuous range, where its lvt pair at about 0.2 uA a source would be in triode 50 mV past the trip and its gm would buy little.

## Range change

FAST, DCM, HYS1 and HYS0 are static, and a change of range moves every bias current. OUT is not valid until the bias lines PB1 to PB3 have settled. The range_change bench holds the input 10 mV past the trip point of the range with the least margin, in either direction, and lets `narzcd_ctrl` make all six changes between the three ranges in one run (low-power, fast, discontinuous at code 0, code 3, low-power, discontinuous, fast, low-power), one write every 3 us. The controller's RTL runs in Icarus through ngspice's d_cosim on a 50 MHz clock with 1 ns edges, and bridges with 0.5 ns edges drive the pins from its outputs. The bench reports the time from the pins' 50% point until OUT and every bias line stay within their final bands (OUT within 10% of the rails, each line within 2 mV), the glitch of OUT after each change, and READY's margin, the time from that settled instant to READY's rise.

| Corner | Low-power to fast (us) | Fast to discontinuous (us) | Discontinuous to low-power (us) | Low-power to discontinuous (us) | Discontinuous to fast (us) | Fast to low-power (us) |
|---|---|---|---|---|---|---|
| tt | 0.066 | 1.274 to 1.278 | 0.299 to 0.303 | 1.061 to 1.062 | 0.080 | 0.663 to 0.665 |
| ss_cold | 0.058 to 0.059 | 1.083 to 1.087 | 0.231 to 0.238 | 0.849 to 0.851 | 0.064 to 0.065 | 0.557 to 0.558 |
| ss_hot | 0.083 | 1.411 to 1.415 | 0.441 to 0.444 | 1.177 to 1.180 | 0.093 | 0.764 to 0.767 |
| ff_cold | 0.062 | 1.052 to 1.055 | 0.110 | 0.867 to 0.868 | 0.075 | 0.536 to 0.537 |

The figures come from signoff sim runs of signoff/narzcd.toml, bench range_change at the four corners, both common modes and both signs of the overdrive, on the flat extracted macro; these are the runs that rows range_change and ready_margin judge. The change of code from 0 to 3 in the discontinuous range moves neither OUT nor a bias line.

| Corner | Least READY margin (us) | Change | READY after the write (us) |
|---|---|---|---|
| tt | 1.282 | fast to discontinuous | 2.561 |
| ss_cold | 1.473 | fast to discontinuous | 2.561 |
| ss_hot | 1.145 | fast to discontinuous | 2.561 |
| ff_cold | 1.505 | fast to discontinuous | 2.561 |

READY rises on the 128th clock edge after each write, 2.56 us plus the 1 ns from the clock's 50% point to the flip-flop's output, and 130 edges after reset release. Its margin is least where the settling is longest, into the discontinuous range, and stays above 1.1 us at every corner (the same runs, flat extracted macro, controller RTL in Icarus).

The changes into the discontinuous range are the slow ones at every corner, and PB3 sets them: its discontinuous leg is two mirror units in series, about 1/6 uA, against about 1.4 pF of tail gates. A change that lowers the preamplifier's current makes OUT glitch while the tail still carries the higher current and its load has already switched: with +10 mV at CM 0 V, OUT is wrong for 25.2 ns after a change from the fast to the discontinuous range at ss_hot, and in the same runs it does not glitch after any other change or at the other corners. OUT must therefore be ignored for the settling time after any change of the range pins.

## Control block

`narzcd_ctrl` is a synthesised block of sky130_fd_sc_hd cells on the controller's clock (10 to 50 MHz). It takes the range and the code from the converter's register file, drives FAST, DCM, HYS1 and HYS0 from flip-flops, and tells the controller with READY when OUT is valid again. It is placed beside the macro by the level above, from the flow's layout.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | the controller's clock, 10 to 50 MHz |
| rst_n | input | 1 | asynchronous reset, active low, released through a two-flop synchroniser |
| we | input | 1 | write strobe from the register file, one cycle, in the clk domain |
| range | input | 2 | range code, sampled at a rising edge of clk with we high |
| hyst | input | 2 | hysteresis code, sampled with range |
| fast, dcm, hys[1:0] | output | 4 | to FAST, DCM, HYS1 and HYS0 |
| ready | output | 1 | OUT is valid |
| cfg_error | output | 1 | the last write held the reserved range code |

| range | Range | fast | dcm | hys |
|---|---|---|---|---|
| 0 | low-power | 0 | 0 | 0 |
| 1 | fast | 1 | 0 | 0 |
| 2 | discontinuous | 0 | 1 | hyst |
| 3 | reserved: rejected, the setting in force is kept and cfg_error is set | unchanged | unchanged | unchanged |

Reset asserts asynchronously and gives the low-power range, hys 0, ready low and cfg_error low. A write is taken at the rising edge of clk at which we is high. An accepted write (range 0 to 2) updates fast, dcm and hys and clears ready and cfg_error at that edge, and ready rises at the 128th rising edge after it. A further accepted write during the count, including a write of the setting in force, starts the count again. After reset release, ready rises at the 130th rising edge (two in the synchroniser). A write of range 3 sets cfg_error at its edge and changes nothing else, so it neither lowers ready nor restarts a count, and cfg_error stays set until the next accepted write or reset. At 50 MHz ready follows a write by 2.56 us, and at 10 MHz by 12.8 us. The converter writes the range and code, then ignores OUT until ready is high.

| Figure | Value | Run |
|---|---|---|
| Clock for timing closure | 100 MHz, derate 0.95 early and 1.05 late | flow bench |
| Worst setup and hold slack, ss, 100 C, 1.60 V | 4.846 and 0.625 ns | flow bench, routed |
| Worst setup and hold slack, ff, -40 C, 1.95 V | 4.980 and 0.155 ns | flow bench, routed |
| Detailed-routing violations | 0 | flow bench, routed |
| Size | 49.8 by 49.8 um, 114 cells | flow bench, routed |
| Idle current, tt, 50 MHz, every input static | 0.720 uA | flow bench, report_power with the simulated activity of the routed netlist |

Only what must see a write or a reset is clocked. One kit clock gate (`sky130_fd_sc_hd__dlclkp_1`) on clk, enabled by we and by a count in progress, clocks the register, the counter, ready and cfg_error, and a second gate behind it clocks the reset synchroniser until release. While idle only the first gate's clock pin toggles, and the idle current is that pin's internal energy. The charge of the clk net itself (2.6 fF of wire and 4.2 fF of gate pin, about 0.6 uA at 50 MHz) is drawn by the clock driver in the level above, which report_power books to that driver. During a count the clock tree behind the gates runs too.

The figures come from the signoff run of signoff/narzcd.toml in the last whole CI run, benches logic and flow. The self-checking bench and the reset test in Icarus find no failure and no unknown output, as the README describes.

## Noise

The input-referred noise is an estimate from `.noise` on the whole comparator held at its trip point, because ngspice has neither a periodic noise analysis nor device noise in transient, and narzcd decides in continuous time. The figures come from the signoff run of signoff/narzcd.toml, bench noise, at tt (extracted core), with the bench's 1 kOhm source resistors made silent. `signoff sim signoff/narzcd.toml noise --corner tt` gives the same values. The method is described in [doc/noise.md](noise.md).

| Range | CM (V) | Density at 1 MHz (nV/sqrt(Hz)) | Input noise, 1 kHz to 10 GHz (uV rms) | Share of the poly loads (%) |
|---|---|---|---|---|
| fast | 0.0 | 9.77 | 93.8 | 13.39 |
| fast | 0.3 | 9.79 | 94.1 | 13.75 |
| low-power | 0.0 | 14.40 | 67.5 | 14.78 |
| low-power | 0.3 | 14.46 | 68.0 | 15.25 |

The input pair gives about two thirds of the noise power in the fast range. The rms noise is below 0.1 mV, small against the 10 mV overdrive of the delay figures and against the offset. The two 1 kOhm source resistors would raise the fast-range density from 9.8 to 11.3 nV/sqrt(Hz).

## Behavioural model

`model/narzcd.va` is a Verilog-A model for OpenVAF of all three ranges, with the ports of `narzcd` in its order, written with smooth functions and `ddt` only. Each run of the model bench fits the range that its row names. It holds:

- an input capacitance and an input offset for each range
- a supply coupling into the input offset, with a low- and a high-frequency part either side of a pole, and a square term
- the preamplifier as a tanh-limited gain into a zero and a complex pole pair, loaded by the second stage in the state of X and kicked by X over its upper range
- the second stage as a tanh-limited tail current steered into X, with knees at both rails, channel-length modulation and a capacitance at X
- the output stage as an NMOS in the EKV form against a pull-up current, with a capacitance at XB
- the kit inverter with its threshold and drive
- the supply current of each range and of the cell, with every current scaled by the reference at IBIAS
- the range select, which follows FAST and DCM through a first-order lag of 200 ns, DCM winning whatever FAST is
- the hysteresis of the discontinuous range, a step of the input for each code switched in smoothly with OUT, so that only the falling trip point moves
- the gate-drain capacitance of the output stage between X and XB, and a kick of X into the preamplifier output over its whole range

The model bench (`tools/model_bench.py`, bench model in signoff/narzcd.toml) runs block fixtures from the netlist of the run at the run's corner. DC points give the gain, the trip point and the thresholds of each stage, AC runs give the zero, pole pair and input capacitance and the supply coupling against frequency, step runs of each block give the loading factors, the kick, the share of the loading's change returned as charge and the capacitances, and the trip points at VDD plus and minus 50 mV give the low-frequency and square supply terms. The range lag is not fitted, so the model does not stand for the range-change time. [doc/model.md](model.md) gives every equation and what it is fitted to. The bench then runs the fitted model and the transistors on the delay bench's stimulus and prints `delay_error_pct`, the larger of the absolute errors of the rising and falling delays.

| Corner | Fast range (%) | Low-power range (%) |
|---|---|---|
| tt | 6.39 to 6.48 | 1.69 to 1.72 |
| ss_cold | 8.94 to 9.11 | 9.95 to 10.22 |
| ss_hot | 5.94 to 6.16 | 1.54 to 2.15 |
| ff_cold | 6.61 to 6.63 | 2.31 to 2.69 |

These are from the signoff run of signoff/narzcd.toml, row model_delay, with the model fitted at each corner and compared with the extracted core, at both common modes. The specification's limit is 15%. On the flat extracted macro in the last CI run the errors are 2.18 to 8.27% (row model_delay) and 4.90 to 7.27% in the discontinuous range at code 3 (row model_delay_dcm), and [doc/model.md](model.md) gives that range per corner.

The model's rising delay is 0.8 to 9.1% shorter than the transistors' everywhere, and most in the fast range. Its falling delay is within 4.4% either way, except in the low-power range at ss_cold, where it is 9.9 to 10.2% shorter (19.32 against 21.52 ns at CM 0 V).

## Layout

Each drawn block is one Magic Tcl script in `layout/`, built from the kit's device generators by `make layout`, and `layout/narzcd.tcl` assembles the macro from them with `make macro`. DRC finds no error and LVS matches in each block's configuration and in the macro's (signoff runs of signoff/preamp.toml, signoff/ncap.toml, signoff/bias.toml, signoff/stage2.toml, signoff/outstage.toml and signoff/macro.toml).

| Block | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| narzcd_preamp | 54.0 x 53.6 | 2896 | input pair in two rows of single 10 um fingers, A B B A A B over B A A B B A, whose centroids coincide; 26 wide load units interleaved P M M P and 14 narrow units in a second row, each row with a dummy at each end; range and hysteresis switches of the two sides drawn as mirror images |
| narzcd_ncap | 8.0 x 27.9 | 222 | mirror-symmetric about the centre line, current sources with outer dummies, each cross-coupled device in its own well, MIM on the centre line |
| narzcd_bias | 92.1 x 58.2 | 5357 | 90 mirror units in a 9 by 10 array with a dummy at each row end, reference in the middle, every leg spread about it |
| narzcd_stage2 | 24.6 x 33.8 | 830 | lvt pair in two rows of single fingers, A B B A over B A A B, whose centroids coincide; mirror A B B A with a dummy on VSS diffusion at each end; one n-well on VDD |
| narzcd_outstage | 6.5 x 11.7 | 76 | lvt NMOS at the mirror's finger width, length and orientation |
| narzcd (macro) | 102.0 x 188.0 | 19174 | the cell and the second stage on the preamplifier's axis, OP and OM and INP and INM routed as mirror images of equal length on every metal |

The scripts compute the centroid of each matched group from their own placement and stop the build when two differ by more than the group's count allows. The pair's centroids coincide to the database grid. The load groups, with 13 and 7 units a side in one row, lie one pitch over the count apart (0.145 and 0.167 um), the least that an odd count allows, and each bias leg lies within half a unit pitch over its unit count of the reference's centroid. The macro script stops before writing the GDS when the routes of OP and OM, or of INP and INM, differ on any metal.

The macro's pins are on its edges. INP and INM enter on the left (metal 3), OUT leaves on the right (metal 3), FAST, DCM, IBIAS, HYS1 and HYS0 are on the bottom edge (metal 3), and VDD and VSS are metal 4 straps the whole width at the top and the bottom. The README gives every pin's position. Its top-level wiring, the flat extraction's capacitance less the blocks' own, is 9.07 fF on OP, 8.97 fF on OM, 1.30 fF on X, 0.40 fF on XB and 9.80 fF on OUT (`make macro`, extracted layout), over the budget of 6 fF on OP and OM and 8 fF on OUT.

![Preamplifier layout](img/narzcd_preamp.png)

![Negative-capacitance cell layout](img/narzcd_ncap.png)

![Bias block layout](img/narzcd_bias.png)

![Second-stage layout](img/narzcd_stage2.png)

![Output-stage layout](img/narzcd_outstage.png)

![Macro layout](img/narzcd.png)

## Use in a buck converter

### Bias current

IBIAS must be fed 10 uA from a current source tied to VDD, for example a PMOS mirror output of the chip's reference. The pin sits at one NMOS diode voltage, at most 0.67 V (ss_cold), so the source must work with its output about 0.95 V below a 1.62 V supply. Each branch is a mirror of this current, and the supply current and the speed follow it. The delay bench with the cell held off shows the size of the effect, 206 to 326 uA and 5.01 to 4.76 ns for 10 to 16 uA. The bias lines PB1 to PB3 are referred to VDD, and the reference source should be referred to the same VDD, so that supply ripple leaves the gate-source voltages of the current sources unchanged. The startup row ramps the reference with the supply and finds OUT right 4 us after a 10 us supply ramp and 5 us after a 100 ns ramp at the four corners.

### Choosing and changing the range

The fast range suits continuous conduction at heavy load, where a late decision lets the inductor current run negative. The low-power range suits light load, where the comparator's current is a large part of the losses. The discontinuous range suits a discontinuous-mode controller, which waits for the zero crossing once a cycle at the lowest current and can take up to 100 ns for it. FAST, DCM, HYS1 and HYS0 must be driven to VSS or VDD and must not float. A change is best made while the low-side switch is off, and OUT must be ignored for the settling time after every change of the range pins. With `narzcd_ctrl` the controller writes the new range and waits for READY, which covers that time at every corner. That time is at most 1.41 us (into the discontinuous range) and at most 0.77 us between the fast and low-power ranges, at the four corners (bench range_change, flat extracted macro). The project's range_change row holds it under 2 us, which is two switching periods of a 1 MHz converter, and a blanking time of 2 us after every change covers that row. The settling time was not run at the crossings that the four corners leave out.

### Hysteresis code

The code only acts in the discontinuous range. It moves the falling trip point down by about 5, 10 or 17 mV at 27 C, so ringing of the sensed node after the crossing does not toggle OUT, while the rising trip point, and with it the threshold set at INM, does not move. The step scales with absolute temperature, and the table of the hysteresis section gives it at each corner. A code change needs no settling of the bias lines, but OUT is only defined once the input is outside the band between the two trip points.

### Blanking

The fast and low-power ranges have no hysteresis, and the discontinuous range's hysteresis acts on the falling edge only. OUT is valid only while both inputs have been inside the common mode range for at least one delay. When the low-side switch turns on, the sensed node swings into the range and rings, so OUT must be masked until the ringing has decayed below the smallest overdrive that matters, plus the delay of the range (8 ns fast, 40 ns low-power and 100 ns discontinuous at most). The same holds around any switching edge that reaches the sensed node, such as the dead time before the low-side switch turns on, when the body diode can pull the node below VSS. Inputs more than 50 mV outside the common mode range are not characterised. After the blanking time, the controller should act on the first edge of OUT in each cycle and ignore later edges until the next turn-on.

### Input network

The source impedance of 1 kOhm in the benches stands for the resistor of the sense network between the switch node and INP (and between the reference and INM). The inputs are PMOS gates and draw no DC current, and their capacitance is about 68 fF at 10 MHz in the fast range for the blocks, without the macro's input routes, which add to it (model bench block run at tt, extracted core). The 1 kOhm alone adds under 0.1 ns. A filter capacitor on an input adds its time constant to the delay, and the filter should be the same on both inputs so that common-mode steps do not appear as a differential signal. A larger resistor adds its thermal noise to the figures of the noise section.

### Supply decoupling

The ripple figures are the shift of the mean trip point under a 100 mVpp square on VDD with 1 ns edges, at 10 and 50 MHz, with the reference drawn from the rippled supply. They show that a symmetric ripple does not bias the decision. The same runs print the difference between the trip points of the rising and the falling ramp under ripple (ripple bench, `ripple_window_mv`), which is at most 0.48 mV (low-power range, 50 MHz, ss_hot, extracted core) and small against the offset. The mean shift does not describe a single decision made during a supply edge. Supply steps larger than 100 mV or with edges faster than 1 ns were not run. VDD should be decoupled to VSS close to narzcd, with the reference source on the same decoupled VDD.

### Offset and threshold budget

No trim is applied. The input-referred error of the threshold is the sum of the following, as input voltage:

| Source | Figure | Run |
|---|---|---|
| Systematic trip point, nominal devices | -0.07 to +0.20 mV | signoff run of signoff/narzcd.toml, rows trip_systematic and trip_systematic_dcm, four corners, extracted core |
| Random offset, sigma of 40 samples | 2.27 mV at most (2.80 mV upper 95% bound) | signoff run of signoff/narzcd.toml, rows offset_sigma and offset_sigma_dcm, tt, extracted core |
| Ripple, mean shift | 0.029 mV at most | signoff run of signoff/narzcd.toml, rows ripple_shift, ripple_shift_dcm and ripple_shift_50mhz, extracted core |
| Noise, rms | 0.094 mV at most | signoff run of signoff/narzcd.toml, bench noise, tt, extracted core, estimate from `.noise` |

Three sigma of the random offset and the largest systematic shift come to about 7.0 mV (8.6 mV with the upper bound of the sigma), and the ripple and noise add little. The current error at the zero crossing is this voltage divided by the transresistance of the sense network (V/A). The delay adds a late decision of the inductor current slope times the delay, which the controller can offset by moving INM. Where reverse current must not flow, the threshold at INM can be moved by the budget towards early turn-off, so that the switch turns off early at worst instead of late.

## Known limits

- The headroom row (the project's own, at least 50 mV of VSD minus VDSAT on each current source and pair, schematic) is met at the four corners in every range, with 52.7 mV at least in the fast and low-power ranges and 104.8 mV in the discontinuous range, and at the crossings ss, 125 C with low passives and ff, -40 C, 1.98 V with high passives. At ff, 125 C, 1.62 V with high passives the cross-coupled cell device whose gate goes low is in triode 50 mV past the trip (-101.9 mV, low-power, CM 0.3 V), while the discontinuous range keeps 66.9 mV there. Delay, function, output impedance and the systematic trip point are met at every crossing (signoff run of signoff/schematic.toml, schematic), and the miss stands open in `signoff/pending`.
- The preamplifier gain in the discontinuous range is 3.92 to 5.01 (signoff run of signoff/preamp.toml, row preamp_gain_dcm, extracted preamplifier), below the 4.5 of the fast and low-power ranges. The input pair runs in moderate inversion there, and its headroom at ff_hot holds the output level down, so a larger load would take the pair out of saturation. The offset sigma of the range is still 2.27 mV, and the row stands open in `signoff/pending`.
- The PMOS bias diodes reach a VSG of 1.223 V at ss_cold in the fast range (signoff run of signoff/bias.toml, bench bias_lines, extracted bias), above the 1.2 V budget of the design's headroom table. The NMOS legs keep their margin and the headroom row is met, and this stands open in `signoff/pending`.
- The hysteresis steps track temperature less than T/300 K does: -20.0% of the scaled nominal at ss_hot for code 3, and -21.9% at ss, 125 C with low passives in a schematic run made once outside CI.
- The control block's self-checking bench and reset test run on its RTL with the kit's clock-gate model. The routed netlist is simulated only in the flow bench's idle run, which checks its outputs in the idle state.
- The control block's idle current of 0.720 uA leaves out the charge of its clk net (about 0.6 uA at 50 MHz), which the converter's clock tree supplies.
- READY's margin, like the settling time, was not run at the crossings that the four corners leave out.
- The top-level wiring on OP and OM (9.07 and 8.97 fF) and on OUT (9.80 fF) is over the 6 and 8 fF budgets, since the preamplifier brings its outputs out at its load heads, far from its axis. The drawn second stage is 0.56 ns slower than its schematic at ss_hot in the fast range, over the 0.3 ns allowed. Both stand open in `signoff/pending`.
- The offset samples run at tt only, while the output impedance rows take 40 samples at every corner. The noise figures are estimates from `.noise` at tt only.
