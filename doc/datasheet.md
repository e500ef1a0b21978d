# narzcd datasheet

narzcd is a continuous-time comparator in SKY130 that tells the controller of a synchronous buck converter when the inductor current crosses zero, so that the low-side switch can be turned off. It senses a node held at 0 to 0.3 V and runs from a 1.62 to 1.98 V supply that it shares with switching drivers and logic. It has no clock. A static pin selects one of two ranges, a fast range for heavy load and a low-power range for light load, by switching the ratios of the bias mirror.

A PMOS-input preamplifier with res_high_po loads drives a PMOS-input second stage, whose single-ended output X is squared up by an output stage and a kit inverter (`sky130_fd_sc_hd__inv_2`). A negative-capacitance cell across the preamplifier outputs OP and OM cancels part of their capacitance, which is what limits the speed of a plain two-stage comparator. The cell is a cross-coupled lvt PMOS pair with current sources from VDD and a cap_mim_m3_1 capacitor between its sources. A bias block mirrors the 10 uA reference into every branch and changes the mirror ratios with FAST. In the fast range an NMOS switch on FAST shorts the lower part of each preamplifier load, so the load grows when the tail current falls and the levels at OP and OM stay close in both ranges. The output stage is an lvt NMOS on X with a current-source pull-up biased from PB3, and it switches where the second stage balances.

```
                 VDD ──────────────┬──────────────────┬──────────────────┐
                             ┌─────┴─────┐      ┌─────┴─────┐      ┌─────┴──────┐
 INP ───────────────────────►│ preamp    │  OP  │ stage2    │  X   │ outstage   │ XB
 INM ───────────────────────►│ PMOS pair ├──┬──►│ lvt pair  ├─────►│ lvt NMOS,  ├──► inv_2 ──► OUT
 FAST ──┬───────────────────►│ 5+8 R a   ├──┼─┬►│ NMOS      │      │ PB3 pull-up│
        │                    │ side, tap │  │ │ │ mirror    │      └─────┬──────┘
        │                    │ switch    │  │ │OM└─────┬─────┘            │
        │                    └─────┬─────┘ ┌┴─┴─┐      │                  │
        │                          │       │ncap│ cross-coupled lvt pair, MIM between sources
        │                          │       └─┬──┘      │                  │
        │                    PB1 ──┘   PB2 ──┘   PB3 ──┴──────────────────┘
        │            ┌──────────────────────────────────┐
 IBIAS (10 uA in) ──►│ bias: NMOS mirror legs, range     │
        └───────────►│ switches, PMOS diodes PB1..PB3    │
                     └──────────────────────────────────┘
```

The preamplifier, the cell and the bias block are drawn in Magic. The second stage, the output stage and the kit inverter are schematic, with estimated wire loads. The subcircuit is `narzcd` in [spice/narzcd.spice](../spice/narzcd.spice), with the ports in the order VDD VSS INP INM FAST IBIAS OUT.

## Pins

| Pin | Direction | Function | Level |
|---|---|---|---|
| VDD | supply | supply of every block and of the kit inverter | 1.62 to 1.98 V |
| VSS | ground | ground and substrate | 0 V |
| INP | analog input | sensed node (OP rises with INP) | 0 to 0.3 V common mode, source impedance 1 kOhm |
| INM | analog input | threshold reference for INP | same common mode as INP, 1 kOhm |
| FAST | digital input, static | range select: 1 selects the fast range, 0 the low-power range | CMOS, VSS or VDD, always driven |
| IBIAS | current input | bias reference, sunk by narzcd into an NMOS diode | 10 uA from a source tied to VDD, pin at 0.57 to 0.67 V |
| OUT | digital output | output of the kit inverter, high while INP is above INM plus the offset | CMOS, VSS to VDD, load one `sky130_fd_sc_hd__inv_4` |

The IBIAS pin voltage comes from the block runs of the model bench at the four corners (signoff run of signoff/narzcd.toml, bench model, extracted bias), 0.61 V at tt and 0.67 V at ss_cold.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Input common mode, INP and INM | 0 | | 0.3 | V |
| Source impedance at INP and INM | | 1 | | kOhm |
| Reference current into IBIAS, sourced from VDD | | 10 | | uA |
| OUT load | | one `sky130_fd_sc_hd__inv_4` | | |

Every figure below was taken with these conditions. The benches feed INP and INM through 1 kOhm with 1 ns edges, draw the 10 uA reference from the same VDD source as narzcd, drive FAST from VDD or VSS and load OUT with one `sky130_fd_sc_hd__inv_4`. Two combinations inside these conditions that the four corners leave out (ff at 125 C and 1.62 V with high passives, ss at 125 C with low passives) leave one device short of its 50 mV headroom margin. narzcd still decides correctly there, as the section on known limits describes.

## Electrical characteristics

The four corners are tt (tt, 1.80 V, 27 C, typical passives), ss_cold (ss, 1.62 V, -40 C, high passives), ss_hot (ss, 1.62 V, 125 C, high passives) and ff_cold (ff, 1.98 V, -40 C, low passives). Min and max are taken over these corners, both common modes (0 and 0.3 V) and, where the row names no range, both ranges. Typ is the worst value at tt, or the range at tt for the two-sided trip-point row. A row that the specification bounds at tt alone has no min or max.

Unless a row says otherwise, the figures come from the signoff run of signoff/narzcd.toml, which simulates the extracted preamplifier, cell and bias (capacitance only) with the second stage, the output stage and the kit inverters as schematic. This netlist is called "extracted core" below. Sign-off labels these rows "on the schematic", because part of the circuit has no layout.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|---|
| Delay, fast range | 10 mV overdrive | 2.84 | 3.29 | 3.83 | ns | at most 8, and 5 at tt (stretch) | rows delay_fast and delay_fast_typical, extracted core |
| Delay, low-power range | 10 mV overdrive | 13.97 | 15.79 | 18.10 | ns | at most 40 | row delay_low, extracted core |
| Supply current, fast range | 50 mV overdrive, IBIAS included | | 231.1 | | uA | at most 360 at tt | row idd_fast, extracted core |
| Supply current, low-power range | 50 mV overdrive, IBIAS included | | 50.7 | | uA | at most 60 at tt | row idd_low, extracted core |
| Supply current, fast range, four corners | 50 mV overdrive, operating point | 218.4 | 231.1 | 232.9 | uA | | bench model, block run, extracted core |
| Supply current, low-power range, four corners | 50 mV overdrive, operating point | 48.3 | 50.7 | 51.0 | uA | | bench model, block run, extracted core |
| Input offset, sigma | 40 mismatch samples, tt | | 1.95 | | mV | at most 4 | row offset_sigma, extracted core |
| Trip point, nominal devices | mean of both ramp directions | -0.14 | -0.11 to +0.09 | +0.23 | mV | own row, -1 to +1 | row trip_systematic, extracted core |
| Trip shift, 10 MHz supply ripple | 100 mVpp square on VDD | 0.001 | 0.023 | 0.023 | mV | at most 3 | row ripple_shift, extracted core |
| Trip shift, 50 MHz supply ripple | 100 mVpp square on VDD | 0.015 | 0.019 | 0.022 | mV | 3 (stretch) | row ripple_shift_50mhz, extracted core |
| Least real part of the preamplifier output impedance | 1 kHz to 10 GHz, 40 samples | 12.8 | 15.1 | 28.0 | ohm | above 0 | row zout_real, extracted core |
| Peaking of the preamplifier gain | 40 samples | 0.60 | 0.80 | 1.14 | dB | at most 2 | row zout_peaking, extracted core |
| Decision errors on a zero-crossing waveform | | 0 | 0 | 0 | | 0 | rows function and function_typical, extracted core |
| Decision errors after a supply ramp | 10 us and 100 ns ramps | 0 | 0 | 0 | | 0 | row startup, extracted core |
| Settling after a range change, to the low-power range | 10 mV overdrive either way | 0.482 | 0.597 | 0.687 | us | own row, at most 2 | row range_change, extracted core |
| Settling after a range change, to the fast range | 10 mV overdrive either way | 0.065 | 0.088 | 0.101 | us | own row, at most 2 | row range_change, extracted core |
| Input noise density at 1 MHz, fast / low-power range | at the trip point, tt | | 9.79 / 14.42 | | nV/sqrt(Hz) | | bench noise, extracted core, estimate from .noise |
| Input noise, 1 kHz to 10 GHz, fast / low-power range | at the trip point, tt | | 126.8 / 90.7 | | uV rms | | bench noise, extracted core, estimate from .noise |
| Input capacitance, fast / low-power range | 10 MHz, at the trip point, tt | | 68 / 65 | | fF | | bench model, block run, extracted core |
| Model delay error | 10 mV overdrive | 3.02 | 4.03 | 5.65 | % | at most 15 | row model_delay, model against extracted core |
| Preamplifier gain | cell and second stage as load | 4.55 | 4.68 | 6.24 | | own row, at least 4.5 | signoff/preamp.toml, row preamp_gain, extracted preamplifier, the rest schematic |
| Preamplifier bandwidth, fast range | 3 dB | 165 | 212 | 268 | MHz | | signoff/preamp.toml, bench preamp_ac, extracted preamplifier, the rest schematic |
| Preamplifier bandwidth, low-power range | 3 dB | 79 | 99 | 125 | MHz | | signoff/preamp.toml, bench preamp_ac, extracted preamplifier, the rest schematic |
| Negative capacitance of the cell | 10 MHz, outputs at 0.38 V | 21.0 | 24.4 | 28.8 | fF | own row, at least 10 | signoff/ncap.toml, row cell_capacitance, extracted cell, bias schematic |
| Largest error of the bias line currents | against their ratios | 1.7 | 3.5 | 4.1 | % | own row, at most 10 | signoff/bias.toml, row line_currents, extracted bias |
| Least headroom, VSD minus VDSAT | at rest and 50 mV past the trip | 54.0 | | | mV | own row, at least 50 | signoff/schematic.toml, row headroom, last CI run, schematic |

Delay runs from the 50% point of a step that starts 50 mV below the measured trip point and ends 10 mV above it to the 50% point of OUT. Both directions are run and the worse is taken. The supply current includes the 10 uA reference and is the mean over 1 us with 50 mV of static overdrive, in the worse direction. The offset is the mean of the rising and falling trip points on a slow ramp, minus INM. The ripple shift is the change of that mean under a 100 mVpp square on VDD with 1 ns edges, against a quiet supply.

## Curves

All curves are at tt, from the runs named in their captions and in the comment lines of the CSV files in [doc/data](data).

![Input offset at tt, 40 mismatch samples](img/offset_tt.png)

The offset of each of the 40 mismatch samples at tt, in both ranges and at both common modes (signoff sim run of signoff/narzcd.toml, bench offset, extracted core, data in `doc/data/offset_tt.csv` and `doc/data/offset_tt_summary.csv`). The same seeds give nearly the same offsets in both ranges. The mean is +0.31 mV in the fast range and +0.51 mV in the low-power range, the sigma 1.95 and 1.91 mV, and the upper 95% bound of the sigma 2.40 and 2.36 mV. The samples lie between -5.35 and +4.62 mV.

![Preamplifier gain at tt](img/preamp_gain_tt.png)

The differential gain of the preamplifier with the cell and the second stage as its load, at CM 0 V with nominal devices (signoff sim run of signoff/preamp.toml, bench preamp_ac, extracted preamplifier with the cell, the second stage and the bias as schematic, data in `doc/data/preamp_gain_tt.csv`). The low-frequency gain is 4.69 (fast) and 4.79 (low-power). The cell lifts the response by about 0.5 dB just below the corner, and the 3 dB bandwidth is 212 MHz in the fast range and 99 MHz in the low-power range.

![Real part of the preamplifier output impedance at tt](img/zout_real_tt.png)

The real part of the differential impedance at OP and OM from 1 kHz to 10 GHz, with the second stage as load and nominal devices (signoff sim run of signoff/narzcd.toml, bench zout, extracted core, data in `doc/data/zout_real_tt.csv`). It falls from 19.7 kOhm (fast) and 47.4 kOhm (low-power) at low frequency to 15.4 and 23.5 ohm at 10 GHz, and stays positive over the whole band, which is the condition for the cell neither to latch nor to oscillate.

Three further sweeps run on the behavioural model and are recorded by `make sweeps`. Each CSV file names the runs and corners that it comes from in its comment lines.

![Delay against overdrive, model](img/sweep_delay_overdrive.png)

`doc/img/sweep_delay_overdrive.png` (data in `doc/data/sweep_delay_overdrive.csv`) gives the delay against the overdrive past the trip point, in both ranges. It is the curve to use where the sense network gives an overdrive other than 10 mV.

![Trip error against input slope, model](img/sweep_trip_slope.png)

`doc/img/sweep_trip_slope.png` (data in `doc/data/sweep_trip_slope.csv`) gives how far past the trip point a ramp input has moved when OUT switches, against the slope of the ramp. This is the error that the delay adds to the threshold on a real zero crossing, where the sensed voltage ramps with the inductor current.

![Trip shift against ripple frequency, model](img/sweep_ripple.png)

`doc/img/sweep_ripple.png` (data in `doc/data/sweep_ripple.csv`) gives the mean trip shift against the frequency of a 100 mVpp square ripple on VDD, which extends the transistor figures at 10 and 50 MHz.

| Corner, range | Delay at 1 / 10 / 100 mV (ns) | Trip lag at 0.01 / 1 / 10 mV/ns (mV) | Ripple shift at 10 MHz, model / transistors (mV) | Ripple shift at 50 MHz, model / transistors (mV) |
|---|---|---|---|---|
| tt, fast | 4.40 / 3.36 / 1.77 | 0.09 / 2.77 / 19.8 | 0.0090 / 0.0039 | 0.0132 / 0.0191 |
| tt, low-power | 23.4 / 16.3 / 12.3 | 0.36 / 12.5 / 98.3 | 0.0019 / 0.0225 | 0.0004 / 0.0175 |
| ss_hot, fast | 5.14 / 3.88 / 1.98 | 0.10 / 3.17 / 23.5 | 0.0158 / 0.0070 | 0.0141 / 0.0161 |
| ss_hot, low-power | 25.2 / 17.6 / 12.5 | 0.39 / 13.5 / 105.6 | 0.0034 / 0.0112 | 0.0007 / 0.0217 |

The table comes from `make sweeps` (signoff sim runs of signoff/narzcd.toml, bench sweeps on the model fitted at each corner, and bench ripple on the extracted core for the transistor column), at CM 0 V. The trip lag is the mean, over both ramp directions, of how far the input has passed the trip point when OUT switches. In the low-power range the falling delay shortens little with overdrive, because the XB edge on the pull-up of about 1 uA sets it. The model's ripple shift agrees with the transistors' only in order of magnitude in the fast range and is 3 to 42 times smaller in the low-power range, because its even-order supply term comes from static trip points and does not hold the rectification of a fast ripple in the transistors. The ripple curve is therefore a guide to the shape of the frequency dependence, and the transistor figures stand for the shift itself.

The model's agreement with the transistors is given in the section on the behavioural model.

## Negative-capacitance cell

The cell presents a negative capacitance of 21.0 to 28.8 fF across OP and OM at 10 MHz (signoff run of signoff/ncap.toml, row cell_capacitance, extracted cell with the bias as schematic, outputs held at 0.38 V). At the same frequency the real part of its differential impedance is -115 to -230 kOhm, several times the preamplifier's differential load, and the zout rows show that the real part at OP and OM stays positive.

`make cell-effect` runs the delay bench at tt in the fast range with the cell working at the normal 10 uA reference, and the same bench with the cell's current sources held off (PB2 tied to VDD) at a reference of 10, 12, 14 and 16 uA (signoff sim runs of signoff/narzcd.toml, benches delay and delay_cell_off, extracted core):

| CM (V) | Cell | IBIAS (uA) | Delay (ns) | Supply (uA) | Delay against the cell's |
|---|---|---|---|---|---|
| 0.0 | on | 10 | 3.29 | 216.4 |  |
| 0.0 | off | 10 | 3.88 | 206.4 | +18% |
| 0.0 | off | 12 | 3.77 | 246.8 | +15% |
| 0.0 | off | 14 | 3.70 | 287.1 | +12% |
| 0.0 | off | 16 | 3.63 | 327.2 | +10% |
| 0.3 | on | 10 | 3.27 | 215.7 |  |
| 0.3 | off | 10 | 3.87 | 205.7 | +18% |
| 0.3 | off | 12 | 3.77 | 246.0 | +15% |
| 0.3 | off | 14 | 3.70 | 286.1 | +13% |
| 0.3 | off | 16 | 3.65 | 326.1 | +11% |

At the same reference the cell takes 0.59 ns off the delay for 10 uA of supply current. Without the cell, 120 uA more supply current (a 16 uA reference) still leaves the comparator 10% slower.

## Range change

FAST is static, and a change moves every bias current. OUT is not valid until the bias lines PB1 to PB3 have settled. The range_change bench holds the input 10 mV past the trip point of the range with the smaller margin, in either direction, raises FAST, waits 4 us and lowers it again. It reports the time from each FAST edge until OUT and every bias line stay within their final bands (OUT within 10% of the rails, each line within 2 mV).

| Corner | To the low-power range (us) | To the fast range (us) |
|---|---|---|
| tt | 0.595 to 0.597 | 0.088 |
| ss_cold | 0.503 to 0.504 | 0.065 to 0.067 |
| ss_hot | 0.683 to 0.687 | 0.101 |
| ff_cold | 0.482 to 0.484 | 0.089 to 0.090 |

The figures come from the signoff run of signoff/narzcd.toml, row range_change (extracted core), over both common modes and both signs of the overdrive.

The change to the low-power range is the slow one at every corner, and it is set by PB3, whose low-power leg carries one third of a microampere. At ss_hot with +10 mV of overdrive at CM 0 V, OUT falls for about 25 ns when FAST falls and is back at its level 33 ns after the edge, because the preamplifier's tail still carries its fast-range current while its load has already switched to the low-power value. OUT must therefore be ignored for the settling time after any change of FAST, in either direction.

## Noise

The input-referred noise is an estimate from `.noise` on the whole comparator held at its trip point, because ngspice has neither a periodic noise analysis nor device noise in transient, and narzcd decides in continuous time. The figures come from the signoff run of signoff/narzcd.toml, bench noise, at tt (extracted core), with the bench's 1 kOhm source resistors made silent. `signoff sim signoff/narzcd.toml noise --corner tt` gives the same values. The method is described in [doc/noise.md](noise.md).

| Range | CM (V) | Density at 1 MHz (nV/sqrt(Hz)) | Input noise, 1 kHz to 10 GHz (uV rms) | Share of the poly loads (%) |
|---|---|---|---|---|
| fast | 0.0 | 9.77 | 126.1 | 13.28 |
| fast | 0.3 | 9.79 | 126.8 | 13.63 |
| low-power | 0.0 | 14.36 | 89.9 | 14.93 |
| low-power | 0.3 | 14.42 | 90.7 | 15.40 |

The input pair gives about two thirds of the noise power in the fast range. The rms noise is below 0.13 mV, small against the 10 mV overdrive of the delay figures and against the offset. The two 1 kOhm source resistors would raise the fast-range density from 9.8 to 11.3 nV/sqrt(Hz).

## Behavioural model

`model/narzcd.va` is a Verilog-A model for OpenVAF with the same ports as `narzcd`, written with smooth functions and `ddt` only. It holds:

- an input capacitance and an input offset for each range
- a supply coupling into the input offset, with a low- and a high-frequency part either side of a pole, and a square term
- the preamplifier as a tanh-limited gain into a zero and a complex pole pair, loaded by the second stage in the state of X and kicked by X over its upper range
- the second stage as a tanh-limited tail current steered into X, with knees at both rails, channel-length modulation and a capacitance at X
- the output stage as an NMOS in the EKV form against a pull-up current, with a capacitance at XB
- the kit inverter with its threshold and drive
- the supply current of each range and of the cell, with every current scaled by the reference at IBIAS
- the range select, which follows FAST through a first-order lag of 200 ns

The model bench (`tools/model_bench.py`, bench model in signoff/narzcd.toml) runs block fixtures from the netlist of the run at the run's corner. DC points give the gain, the trip point and the thresholds of each stage, AC runs give the zero, pole pair and input capacitance and the supply coupling against frequency, step runs of each block give the loading factors, the kick, the share of the loading's change returned as charge and the capacitances, and the trip points at VDD plus and minus 50 mV give the low-frequency and square supply terms. The range lag is not fitted, so the model does not stand for the range-change time. [doc/model.md](model.md) gives every equation and what it is fitted to. The bench then runs the fitted model and the transistors on the delay bench's stimulus and prints `delay_error_pct`, the larger of the absolute errors of the rising and falling delays.

| Corner | Fast range (%) | Low-power range (%) |
|---|---|---|
| tt | 3.92 to 4.03 | 3.41 to 3.48 |
| ss_cold | 3.93 to 4.12 | 5.54 to 5.65 |
| ss_hot | 3.33 to 3.48 | 3.02 to 3.46 |
| ff_cold | 4.96 to 5.07 | 5.41 to 5.59 |

These are from the signoff run of signoff/narzcd.toml in the last CI run, row model_delay, with the model fitted at each corner and compared with the extracted core, at both common modes. The specification's limit is 15%.

The model's rising delay is 0.7 to 4.1% shorter than the transistors' everywhere. Its falling delay is 0.9 to 5.6% longer, except in the low-power range at ss_cold, where it is 5.5 to 5.7% shorter (17.02 against 18.04 ns at CM 0.3 V).

## Layout

Each drawn block is one Magic Tcl script in `layout/`, built from the kit's device generators by `make layout`. DRC finds no error and LVS matches in each block's configuration (signoff runs of signoff/preamp.toml, signoff/ncap.toml and signoff/bias.toml).

| Block | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| narzcd_preamp | 54.0 x 48.4 | 2612 | input pair in one diffusion, two-finger units in the order A B B A A B with a dummy finger at each end, and 26 load units interleaved P M M P with a dummy at each end |
| narzcd_ncap | 8.0 x 27.9 | 222 | mirror-symmetric about the centre line, current sources with outer dummies, each cross-coupled device in its own well, MIM on the centre line |
| narzcd_bias | 89.9 x 66.1 | 5945 | 86 mirror units in an 8 by 13 array with a dummy at each row end, reference in the middle and each leg spread about the centre |

The second stage and the output stage have no layout yet, so the whole macro has no outline. Their figures carry estimated wire loads (6 fF on each bias line to VDD, 3 fF on OP and OM, 2 fF on X and 1.5 fF on XB).

![Preamplifier layout](img/narzcd_preamp.png)

![Negative-capacitance cell layout](img/narzcd_ncap.png)

![Bias block layout](img/narzcd_bias.png)

## Use in a buck converter

### Bias current

IBIAS must be fed 10 uA from a current source tied to VDD, for example a PMOS mirror output of the chip's reference. The pin sits at one NMOS diode voltage, at most 0.67 V (ss_cold), so the source must work with its output about 0.95 V below a 1.62 V supply. Each branch is a mirror of this current, and the supply current and the speed follow it. The delay bench with the cell held off shows the size of the effect, 206 to 327 uA and 3.88 to 3.63 ns for 10 to 16 uA. The bias lines PB1 to PB3 are referred to VDD, and the reference source should be referred to the same VDD, so that supply ripple leaves the gate-source voltages of the current sources unchanged. The startup row ramps the reference with the supply and finds OUT right 4 us after a 10 us supply ramp and 5 us after a 100 ns ramp at the four corners.

### Choosing and changing the range

The fast range suits continuous conduction at heavy load, where a late decision lets the inductor current run negative. The low-power range suits light load, where the comparator's current is a large part of the losses. FAST must be driven to VSS or VDD and must not float. A change is best made while the low-side switch is off, and OUT must be ignored for the settling time of the range change after every edge of FAST. That time is at most 0.69 us after FAST falls and 0.10 us after it rises, at the four corners. The project's range_change row holds it under 2 us, which is two switching periods of a 1 MHz converter, and a blanking time of 2 us after every change covers that row. The settling time was not run at the crossings that the four corners leave out.

### Blanking

narzcd has no hysteresis. OUT is valid only while both inputs have been inside the common mode range for at least one delay. When the low-side switch turns on, the sensed node swings into the range and rings, so OUT must be masked until the ringing has decayed below the smallest overdrive that matters, plus the delay of the range (8 ns fast and 40 ns low-power at most). The same holds around any switching edge that reaches the sensed node, such as the dead time before the low-side switch turns on, when the body diode can pull the node below VSS. Inputs more than 50 mV outside the common mode range are not characterised. After the blanking time, the controller should act on the first edge of OUT in each cycle and ignore later edges until the next turn-on.

### Input network

The source impedance of 1 kOhm in the benches stands for the resistor of the sense network between the switch node and INP (and between the reference and INM). The inputs are PMOS gates and draw no DC current, and their capacitance is about 68 fF at 10 MHz (model bench block run at tt, extracted core), so the 1 kOhm alone adds about 0.07 ns. A filter capacitor on an input adds its time constant to the delay, and the filter should be the same on both inputs so that common-mode steps do not appear as a differential signal. A larger resistor adds its thermal noise to the figures of the noise section.

### Supply decoupling

The ripple figures are the shift of the mean trip point under a 100 mVpp square on VDD with 1 ns edges, at 10 and 50 MHz, with the reference drawn from the rippled supply. They show that a symmetric ripple does not bias the decision. The same runs print the difference between the trip points of the rising and the falling ramp under ripple (ripple bench, `ripple_window_mv`), which is at most 0.45 mV (low-power range, 50 MHz, ss_hot, extracted core) and small against the offset. The mean shift does not describe a single decision made during a supply edge. Supply steps larger than 100 mV or with edges faster than 1 ns were not run. VDD should be decoupled to VSS close to narzcd, with the reference source on the same decoupled VDD.

### Offset and threshold budget

No trim is applied. The input-referred error of the threshold is the sum of the following, as input voltage:

| Source | Figure | Run |
|---|---|---|
| Systematic trip point, nominal devices | -0.14 to +0.23 mV | signoff run of signoff/narzcd.toml, row trip_systematic, four corners, extracted core |
| Random offset, sigma of 40 samples | 1.95 mV at most (2.40 mV upper 95% bound) | signoff run of signoff/narzcd.toml, row offset_sigma, tt, extracted core |
| Ripple, mean shift | 0.023 mV at most | signoff run of signoff/narzcd.toml, rows ripple_shift and ripple_shift_50mhz, extracted core |
| Noise, rms | 0.13 mV at most | signoff run of signoff/narzcd.toml, bench noise, tt, extracted core, estimate from `.noise` |

Three sigma of the random offset and the largest systematic shift come to about 6.1 mV (7.4 mV with the upper bound of the sigma), and the ripple and noise add little. The current error at the zero crossing is this voltage divided by the transresistance of the sense network (V/A). The delay adds a late decision of the inductor current slope times the delay, which the controller can offset by moving INM. Where reverse current must not flow, the threshold at INM can be moved by the budget towards early turn-off, so that the switch turns off early at worst instead of late.

### Later work

A third range, for a discontinuous-mode controller and with programmable hysteresis, is later work. FAST selects between the two ranges described here only.

## Known limits

- The headroom row (the project's own, at least 50 mV of VSD minus VDSAT on each current source and pair, schematic) is met at the four corners with 54.0 mV at least, and missed at two crossings that the corners leave out. At ff, 125 C, 1.62 V with high passives the cross-coupled cell device whose gate goes low is in triode 50 mV past the trip (-102.6 mV, low-power, CM 0.3 V). At ss, 125 C with low passives the second stage's diode-side device keeps 18.4 mV in the fast range. Delay, function, output impedance and the systematic trip point are met at both crossings (signoff run of signoff/schematic.toml in the last CI run, schematic), and both misses stand open in `signoff/pending`.
- The PMOS bias diodes reach a VSG of 1.223 V at ss_cold in the fast range (signoff run of signoff/bias.toml, bench bias_lines, extracted bias), above the 1.2 V budget of the design's headroom table. The NMOS legs keep their margin and the headroom row is met, and this stands open in `signoff/pending`.
- The preamplifier gain falls to 3.6 at ss, 125 C with low passives, below the 4.5 of the preamp_gain row, in block runs made once outside CI at the crossings (bench preamp_ac, extracted preamplifier).
- The second stage and the output stage are not drawn, so their figures carry estimated wire loads.
- The offset samples run at tt only, while the output impedance rows take 40 samples at every corner. The noise figures are estimates from `.noise` at tt only.
