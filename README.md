# narzcd

narzcd is a continuous-time zero-crossing comparator for SKY130. It tells the controller of a synchronous buck converter when the inductor current crosses zero, so that the low-side switch can be turned off. The sensed node sits at 0 to 0.3 V, and the 1.62 to 1.98 V supply is shared with switching drivers. Static pins select one of three ranges: a fast range (8 ns at 10 mV overdrive on at most 360 uA), a low-power range (40 ns on at most 60 uA) and a discontinuous range for a discontinuous-mode controller (100 ns on under 30 uA) with a one-sided hysteresis of four codes. A small synthesised control block, `narzcd_ctrl`, takes the range and code from the converter's register file, drives the static pins and raises READY once OUT is valid again.

A PMOS-input preamplifier with res_high_po loads drives a PMOS-input second stage, whose single-ended output X is squared up by an output stage and a kit inverter. A negative-capacitance cell across the preamplifier outputs cancels part of their capacitance, which is what limits the speed of a plain two-stage comparator. A bias block mirrors the 10 uA reference into every branch and changes the mirror ratios with FAST and DCM. Two rules keep the stages after the preamplifier alike in every range. The preamplifier's load grows when its tail current falls: NMOS switches at two taps of each load short its lower part in the fast and low-power ranges, so the input pair keeps its headroom at each current. The output stage is an lvt NMOS with a current-source pull-up on PB3 at one eighth of the second-stage tail, drawn at the mirror's finger width and length, so it switches where the second stage balances. The hysteresis shortens the foot of the OM load while OUT is high, so it moves the falling trip point only and the zero-crossing decision stays where the offset puts it.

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

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| INP | input | sensed node, common mode 0 to 0.3 V |
| INM | input | reference, same common mode |
| FAST | input | static; with DCM low, 1 selects the fast range and 0 the low-power range; it must be driven |
| DCM | input | static; 1 selects the discontinuous range, whatever FAST is; it must be driven |
| HYS1, HYS0 | input | static hysteresis code 0 to 3, which acts in the discontinuous range only; they must be driven |
| IBIAS | input | 10 uA reference current, sunk by the IP |
| OUT | output | kit inverter output, high while INP is above the trip point |

## Ranges

| | Fast | Low-power | Discontinuous |
|---|---|---|---|
| FAST, DCM | 1, 0 | 0, 0 | either, 1 |
| Preamplifier tail (uA) | 60 | 24 | 8 |
| Each cell source (uA) | 5 | 1.3 | 0, cell off with PB2 at VDD |
| Second-stage tail, output pull-up (uA) | 120, 15 | 8, 1 | 4, 0.5 |
| Preamplifier load a side (kOhm at tt) | 10 | 26 | 62 |
| Hysteresis | off | off | HYS1, HYS0 |

Every combination of the static pins gives exactly one range. The discontinuous legs of the bias block and the second tap of each load are decoded from DCM alone, and each fast and low-power leg has a switch on DCMB in series with its range switch. In the fast and low-power ranges the hysteresis switches sit on load units that the second tap already shorts, so HYS1 and HYS0 have no effect there.

## Results

Every block is drawn, and every row of `signoff/narzcd.toml` simulates the flat extraction of the macro (capacitance only), with every top-level wire. The figures below come from `signoff run` in the last whole CI run (`bash .ci/run` in a fresh clone, 4493 s) and are from the flat extracted macro. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, high passives) and ff_cold (1.98 V, -40 C, low passives), each at CM 0 and 0.3 V and in each range that the row names.

| Row | Limit | Result | Bench, worst case | Status |
|---|---|---|---|---|
| Fast-range delay | at most 8 ns | 4.38 to 6.00 ns | delay, ss_hot, CM 0.3 | met |
| Low-power-range delay | at most 40 ns | 20.27 to 26.48 ns | delay, ss_cold, CM 0 | met |
| Fast-range delay at typical (stretch) | 5 ns | 5.13 to 5.15 ns | delay, tt, CM 0 | missed (stretch, gates nothing) |
| Fast-range supply current | at most 360 uA | 230.2 uA | idd, tt, CM 0 | met |
| Low-power supply current | at most 60 uA | 50.6 uA | idd, tt, CM 0 | met |
| Offset sigma, 40 samples | at most 4 mV | 2.26 to 2.35 mV | offset, tt, fast range, CM 0.3 | met |
| Trip shift, 10 MHz ripple | at most 3 mV | at most 0.013 mV | ripple, ss_hot, low-power, CM 0 | met |
| Trip shift, 50 MHz ripple (stretch) | 3 mV | at most 0.017 mV | ripple, ff_cold, low-power, CM 0 | met |
| Least real part of the output impedance, 40 samples | above 0 ohm | 6.55 ohm | zout, ss_hot, fast, CM 0 | met |
| Peaking, 40 samples | at most 2 dB | 0.46 dB | zout, ff_cold, fast, CM 0.3 | met |
| Function at typical | 0 errors | 0 | function, tt | met |
| Function | 0 errors | 0 | function, every corner | met |
| Start-up | 0 errors | 0 | startup, every corner | met |
| Model delay agreement | at most 15% | 2.18 to 8.27% | model, ss_cold, low-power, CM 0.3 | met |
| Systematic trip point (own row) | -1 to +1 mV | -0.07 to +0.14 mV | offset with nominal devices, ss_hot, low-power, CM 0 | met |
| Settling after a range change, six changes (own row) | at most 2 us | 1.05 to 1.41 us | range_change, ss_hot, -10 mV, CM 0.3 | met |
| READY after OUT is valid, six changes and a code change (own row) | at least 0 us | 1.15 to 1.51 us | range_change, ss_hot, -10 mV, CM 0.3 | met |
| Share of the poly loads in the noise at 1 MHz (own row, tt) | at least 3% | 13.4 to 15.3% | noise, fast range, CM 0 | met |

The discontinuous range has own rows with the limits that the specification sets for each range, and its own delay, current and hysteresis rows. All run in `signoff/narzcd.toml` on the extracted macro at code 0 unless the row names a code.

| Row (own) | Limit | Result | Bench, worst case | Status |
|---|---|---|---|---|
| Delay, codes 0 and 3 | at most 100 ns | 47.0 to 64.4 ns | delay, ss_cold, code 0, CM 0.3 | met |
| Supply current, either FAST | at most 30 uA | 23.7 uA | idd, tt, CM 0 | met |
| Hysteresis, codes 1 to 3 | within 25% of 5, 10 and 17 mV times T/300 K | -19.5 to +16.9% | hysteresis, ss_hot, CM 0.3 | met |
| Rising trip point against code 0 | within 1 mV | at most 0.016 mV | hysteresis, tt, CM 0 | met |
| Offset sigma, 40 samples | at most 4 mV | 2.37 mV | offset, tt, CM 0.3 | met |
| Systematic trip point | -1 to +1 mV | -0.00 to +0.19 mV | offset with nominal devices, ss_hot, CM 0 | met |
| Trip shift, 10 MHz ripple | at most 3 mV | at most 0.024 mV | ripple, ss_hot, CM 0 | met |
| Function, with 4 mVpp of 20 MHz ringing at code 2 | 0 errors | 0 | function, every corner | met |
| Start-up | 0 errors | 0 | startup, every corner | met |
| Model delay agreement, code 3 | at most 15% | 4.90 to 7.27% | model, ss_hot, CM 0.3 | met |

The zout rows judge the negative-capacitance cell, which is off in the discontinuous range, so they run in the fast and low-power ranges only. The range_change row runs every change between the three ranges in one run and prints the glitch of OUT after each. OUT glitches for at most 25.2 ns (ss_hot, +10 mV, CM 0 V, fast to discontinuous range) and is valid again well inside the settling time. The control block drives the static pins in that run, and READY rises 1.15 us or more after OUT and the bias lines have settled.

| Hysteresis (mV), extracted macro | Code 1 | Code 2 | Code 3 | Nominal at the corner's temperature |
|---|---|---|---|---|
| tt (27 C) | 5.11 to 5.14 | 10.82 to 10.86 | 16.69 to 16.77 | 5.0, 10.0, 17.0 |
| ss_cold (-40 C) | 4.25 to 4.30 | 8.90 to 8.98 | 13.69 to 13.83 | 3.9, 7.8, 13.2 |
| ss_hot (125 C) | 5.56 to 5.57 | 11.85 to 11.88 | 18.16 to 18.22 | 6.6, 13.3, 22.6 |
| ff_cold (-40 C) | 4.27 to 4.32 | 9.00 to 9.09 | 13.93 to 14.07 | 3.9, 7.8, 13.2 |

Sign-off labels these rows "on the schematic" only because the kit inverter that loads OUT in the benches (`sky130_fd_sc_hd__inv_4`) has no layout. The model rows compare the Verilog-A model, fitted at each corner to block runs of the extracted blocks with the macro's top-level wiring, with the flat extracted macro on the delay bench's stimulus ([doc/model.md](doc/model.md)). The [datasheet](doc/datasheet.md) gives every figure over the corners, the curves, the model sweeps of `make sweeps` and how to use narzcd in a converter.

The headroom rows (own, at least 50 mV) run in `signoff/schematic.toml`, since they read device operating points by instance name. In the fast and low-power ranges the row is met at the four locked corners, with 52.7 mV at least (input pair at ss_hot, low-power, CM 0 V), and at the crossings ss_hot_low and ff_cold_high. It misses at ff_hot, where the cross-coupled cell device whose gate goes low is in triode 50 mV past the trip (-101.9 mV, low-power, CM 0.3 V). With hysteresis the bench reads each trip point in the state of OUT that it approaches from (OUT high at the falling trip and above it, OUT low at the rising trip and below it), and no operating point is left to ngspice's transient fallback. The discontinuous range's row, at codes 0 and 3, is met at the four locked corners with 79.5 mV at least (ss_hot, CM 0 V) and at the crossings ss_hot_low and ff_cold_high. It misses at ff_hot at code 3, 50 mV below the falling trip with OUT low, where the input pair keeps 27.5 mV (CM 0 V). `signoff/pending` lists both misses.

The crossings that the locked corners leave out (ff at 125 C and 1.62 V with high passives, ss at 125 C with low passives, ff at -40 C and 1.98 V with high passives) have their own rows in `signoff/schematic.toml`, on the schematic. Delay (at most 4.19 ns fast, 16.2 ns low-power and 36.7 ns discontinuous), function in every range, output impedance (least real part 11.8 ohm, peaking at most 1.11 dB) and the systematic trip point (-0.05 to +0.39 mV) are met there. These rows run on the schematic, without top-level wiring, so their delays are shorter than those of the flat macro.

Each drawn block has a configuration of its own with rows on the block alone, from a block bench, with the block extracted and the blocks around it on the schematic:

| Configuration | Row | Limit | Result | Worst case | Status |
|---|---|---|---|---|---|
| `signoff/preamp.toml` | preamplifier gain with the cell and the second stage as load, fast and low-power (preamp_gain) | at least 4.5 | 4.53 to 6.25 | ss_hot, fast, CM 0 | met |
| `signoff/preamp.toml` | the same in the discontinuous range, either FAST (preamp_gain_dcm) | at least 4.5 | 3.92 to 5.01 | tt, CM 0.3 | open |
| `signoff/ncap.toml` | negative capacitance of the cell at 10 MHz, outputs at 0.38 V (cell_capacitance) | at least 10 fF | 21.0 to 28.8 fF | ff_cold, fast | met |
| `signoff/bias.toml` | largest error of the line currents against their ratios, three ranges (line_currents) | at most 10% | 1.7 to 4.4% | ss_hot, discontinuous | met |
| `signoff/stage2.toml` | time from OP and OM crossing to X at the mirror's diode voltage, each direction, fast range (stage2_x) | at most 1.5 ns | 0.86 to 1.29 ns | ss_hot, CM 0 | met |
| `signoff/outstage.toml` | input step between X crossing the mirror's diode voltage and OUT rising, slow ramp, fast range (outstage_trip) | within 100 uV | -67.5 to +0.5 uV | ff_cold, CM 0.3 | met |

The preamplifier's bandwidth with the cell is 66 to 206 MHz over the locked corners in the fast and low-power ranges and 12.5 to 24 MHz in the discontinuous range (preamp_ac, extracted). The discontinuous range's gain is the output level over the input pair's step for one neper of current ratio, and the input pair's headroom at ff_hot holds the level down, so the gain row of that range stands open with three attempts in `signoff/pending` ([doc/design_notes.md](doc/design_notes.md)).

### The negative-capacitance cell

`make cell-effect` runs the delay bench at tt in the fast range with the cell working at the normal 10 uA reference, and the same bench with the cell's current sources held off (PB2 tied to VDD) at a reference of 10, 12, 14 and 16 uA. Its output below is from the run before the macro was drawn (preamplifier, cell and bias extracted, the second stage and the output stage on the schematic with estimated wire loads), and it has not been run again on the flat macro:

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

For 10 uA the cell takes 0.72 ns off the delay. Without it, 110 uA more supply current (a 16 uA reference) still leaves the comparator 11% slower than with the cell.

### Layout

Each drawn block is one Magic script in `layout/`, built from the kit's device generators by `make layout` into `build/layout/`. Each script computes the centroids of its matched groups from its own placement and stops the build when they differ by more than the group's count allows. DRC (the kit's KLayout deck and Magic's full rules) finds no error and LVS matches in each block's configuration and in the macro's. `make pictures` writes the pictures below with `tools/layout_png.py`.

| Block | Size (um) | Matching | Picture |
|---|---|---|---|
| narzcd_preamp | 54.0 x 53.6 | input pair in two rows of single fingers, A B B A A B over B A A B B A, centroids equal to the grid; 26 wide load units interleaved P M M P and 14 narrow units in a second row, each with a dummy at each end (centroids one pitch over the unit count apart, the least that 13 and 7 units a side allow); range and hysteresis switches of both sides drawn as mirror images | ![preamplifier](doc/img/narzcd_preamp.png) |
| narzcd_ncap | 8.0 x 27.9 | mirror-symmetric about the centre line, current sources with outer dummies, each cross-coupled device in its own well, MIM on the centre line | ![cell](doc/img/narzcd_ncap.png) |
| narzcd_bias | 92.1 x 58.2 | 90 mirror units in a 9 by 10 array with a dummy at each row end, reference in the middle, every leg within half a pitch over its unit count of the reference's centroid | ![bias](doc/img/narzcd_bias.png) |
| narzcd_stage2 | 24.6 x 33.8 | lvt pair in two rows of single fingers, A B B A over B A A B, with no dummy, centroids equal to the grid and every column holding one finger of each device; the mirror in one row A B B A with a dummy on VSS diffusion at each end, centroids equal; the pair and both tail halves in one n-well on VDD | ![second stage](doc/img/narzcd_stage2.png) |
| narzcd_outstage | 6.5 x 11.7 | the lvt NMOS as one finger at the mirror's width, length and orientation, which the script reads from the second stage's and checks | ![output stage](doc/img/narzcd_outstage.png) |

### Macro

`layout/narzcd.tcl` places the five blocks, the kit's `sky130_fd_sc_hd__inv_2` and a `sky130_fd_sc_hd__tapvpwrvgnd_1` beside it, and draws straight straps between their pins. The preamplifier is placed upside down, with its pair facing the bias block below it, and the cell and the second stage sit on its axis above it. The output stage is placed beside the second stage's mirror row, and the kit inverter after it. OP and OM run in along the preamplifier's load heads and up the second stage's pin line as mirror images, with a branch across to the cell, and INP and INM run from the left edge to the pair on metal 4. The script adds up each pair's route per metal from its own wires and stops before the GDS is written when OP and OM, or INP and INM, differ. PB2 and PB3 rise from the bias block as mirror-image pairs on metal 5, so that they cross OP and OM alike. VDD and VSS are metal 4 straps the whole width at the top and the bottom, joined by metal 5 trunks down both sides.

`make macro` builds `build/layout/narzcd.gds` and Magic's abstract `build/layout/narzcd.lef` (class BLOCK, the pins on their metal and the rest as obstruction), extracts the flat macro and prints its top-level wiring. Neither file is committed. The macro is 102.0 by 188.0 um (0.0192 mm2, aspect ratio 1.84). Place it by its LEF as a hard macro with its lower-left corner as the origin. The LEF gives no SYMMETRY, so a placer keeps it upright unless told otherwise. Its obstructions cover the drawn metal on every layer from local interconnect to metal 5, so the level above routes round it or over it on what is left free. The control block's layout comes from the flow and is placed beside the macro by the level above.

| Pin | Edge | Layer | Position from the lower-left corner (um) |
|---|---|---|---|
| VDD | top, strap the whole width | metal 4 | y 186.18 to 187.78 |
| VSS | bottom, strap the whole width | metal 4 | y 0.30 to 1.90 |
| INP | left | metal 3 | y 73.81 to 74.11 |
| INM | left | metal 3 | y 70.90 to 71.20 |
| FAST | bottom | metal 3 | x 15.92 to 16.22 |
| DCM | bottom | metal 3 | x 18.66 to 18.96 |
| IBIAS | bottom | metal 3 | x 32.70 to 33.00 |
| HYS1 | bottom | metal 3 | x 85.35 to 85.65 |
| HYS0 | bottom | metal 3 | x 86.35 to 86.65 |
| OUT | right | metal 3 | y 178.71 to 179.01 |

The top-level wiring of a net is the flat extraction's capacitance on it less the blocks' own (`make macro`, `tools/macro_wiring.py`, extracted layout):

| Net | Top-level wiring (fF) | Budget (fF) | Status |
|---|---|---|---|
| OP | 9.07 | 6 | over |
| OM | 8.97 | 6 | over |
| X | 1.30 | 3 | met |
| XB | 0.40 | 2 | met |
| OUT | 9.80 | 8 | over |

OP and OM are 1.2% apart, within the 10% that their matching allows. Their routes are 79.9 um of metal 4 each. The preamplifier brings its outputs out at its load heads, 23.4 um either side of its axis, so any route to the cell and the second stage on the axis is about 60 um long, and the three misses stand open in `signoff/pending`. OUT couples 0.111 fF into OP and 0.117 fF into OM in the flat extraction, equal within 0.006 fF, because both routes cross the preamplifier's OUT line alike. XB couples into neither. Inside the second stage X couples 2.66 fF into OM and 0.40 fF into OP, the output device's own drain lane beside its gate lane.

![narzcd macro](doc/img/narzcd.png)

`signoff/macro.toml` checks the macro's DRC, LVS and LEF, and holds its fast-range delay at tt, both common modes, to 8 ns: 5.14 to 5.15 ns on the flat extracted macro (signoff run in the last CI run). Its planted fault, `tests/faults/fast_dcm_straps.patch`, exchanges the FAST and DCM pins on their straps in the script and the netlist alike, so LVS still matches and FAST high runs the discontinuous range. The row catches it at 57.9 to 58.0 ns. The second stage's fault swaps its pair's gates (stage2_x 29.4 to 30.2 ns against 1.5 ns) and the output stage's draws its pull-up at twice its width (outstage_trip +346 to +915 uV against 100 uV), each in the block's schematic and script alike.

## Use

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Magic, OpenVAF, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME` and the SKY130 PDK under `PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and that list is what remains to be built or met. The present state is SIGNOFF PASS for `signoff/narzcd.toml`, `signoff/macro.toml`, `signoff/ncap.toml`, `signoff/bias.toml`, `signoff/stage2.toml` and `signoff/outstage.toml`, and SIGNOFF OPEN for `signoff/preamp.toml` (the discontinuous range's preamplifier gain) and `signoff/schematic.toml` (headroom at the crossing ff_hot in every range). The project's own open items (the macro's top-level wiring budgets, the drawn second stage's delay against its schematic, the stretch delay at tt, the bias diodes' VSG and the CI wall time) stand in `signoff/pending` too.

| Command | What it does |
|---|---|
| `make sim` | fast-range delay at tt, both common modes, printed |
| `make test` | the Python tests, then `make macro`, `make model` and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the five blocks into `build/layout/`, each script checking its matched groups' centroids |
| `make macro` | the blocks, then the macro and its LEF into `build/layout/`, the flat extraction, and the top-level wiring against its budget |
| `make model` | compiles `model/narzcd.va` with OpenVAF into `build/model/narzcd.osdi` |
| `make cell-effect` | delay and supply current with the cell working and held off |
| `make sweeps` | delay against overdrive, trip error against input slope and trip shift against ripple frequency on the model at tt and ss_hot, beside the transistors' ripple shift at 10 and 50 MHz, into `doc/data/` and `doc/img/` |
| `make curves` | offset samples, preamplifier gain, output impedance and the trip points of each hysteresis code at tt into `doc/data/` |
| `make plots` | the datasheet's plots from `doc/data/` into `doc/img/` (needs matplotlib and Pillow) |
| `make pictures` | pictures of the drawn blocks and the macro into `doc/img/` (needs the klayout Python module) |
| `make logic` | the control block's self-checking bench and reset test in Icarus |
| `make flow` | the control block through the OpenROAD flow into `build/flow`, with its slack, routing violations and idle current |

`bash .ci/run` installs pytest, matplotlib and Pillow, runs `make test`, and prints `signoff/pending` and the wall time. The last whole runs in a fresh clone with an empty HOME took 4493 and 4552 s of wall time on 8 cores (3853 s in the run before them), with the configurations run side by side. That is over the 25 minutes that CI is held to, and it stands open in `signoff/pending`.

## Control block

`narzcd_ctrl` (`logic/narzcd_ctrl.sv`) is synthesisable SystemVerilog on the controller's clock. It programs the macro's static pins from the converter's register file and raises READY once OUT is valid again. Every output comes from a flip-flop. The static pins are also decoded inside the macro, so the macro is safe without the block.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | the controller's clock, 10 to 50 MHz |
| rst_n | input | 1 | asynchronous reset, active low, released through a two-flop synchroniser |
| we | input | 1 | write strobe from the register file, one cycle, in the clk domain |
| range | input | 2 | 0 low-power, 1 fast, 2 discontinuous, 3 reserved; sampled when we is high |
| hyst | input | 2 | hysteresis code, sampled when we is high |
| fast, dcm, hys[1:0] | output | 4 | to FAST, DCM, HYS1 and HYS0 of the macro; hys is 0 outside the discontinuous range |
| ready | output | 1 | high from the 128th clock edge after reset release or after the last accepted write |
| cfg_error | output | 1 | set by a write of range 3, which is rejected and leaves the setting in force; cleared by the next accepted write or by reset |

Reset gives the low-power range with no hysteresis and ready low. The converter writes the range and code and then waits for READY before it acts on OUT. A write of the setting in force restarts the count as well. 128 cycles are 2.56 us at 50 MHz, against at most 1.41 us of settling in the macro, and the range_change row shows READY rising after OUT is valid at every corner.

Only what must see a write or a reset is clocked. One kit clock gate (`sky130_fd_sc_hd__dlclkp_1`) on clk, enabled by we and by a count in progress, clocks the register, the counter, ready and cfg_error, and a second gate behind it clocks the reset synchroniser until it has released. An idle block toggles one clock pin.

| Row | Limit | Result | Bench | Status |
|---|---|---|---|---|
| Self-checking bench (logic_bench) | 0 failures | 0 | logic, Icarus, RTL | met |
| Reset test (logic_reset) | 0 unknown outputs | 0 | logic, Icarus, RTL | met |
| Setup slack, slow corner (ss, 100 C, 1.60 V) | at least 0 | 4.846 ns | flow, routed | met |
| Hold slack, slow corner | at least 0 | 0.625 ns | flow, routed | met |
| Setup slack, fast corner (ff, -40 C, 1.95 V) | at least 0 | 4.980 ns | flow, routed | met |
| Hold slack, fast corner | at least 0 | 0.155 ns | flow, routed | met |
| Detailed-routing violations | 0 | 0 | flow, routed | met |
| Idle current at 50 MHz, tt (own row) | at most 1 uA | 0.720 uA | flow, routed netlist, report_power | met |

The figures come from `signoff run` of `signoff/narzcd.toml` in the last whole CI run. The self-checking bench runs the RTL with the kit's clock-gate model against a reference model of the register and a behavioural narzcd, whose OUT is unknown for 1.5 us after any change of its pins. Over 45,466 cycles at 50 MHz it writes every code, writes during a count (at its first, middle and last cycle), the reserved code while ready and during a count, the setting in force, back-to-back writes and a strobe held for ten cycles, resets in the middle of a count and while idle, and 300 random writes and resets with a fixed seed, and counts every cycle in which an output differs from the reference or OUT is wrong while ready is high. The reset test runs 32 power-ups with fixed seeds, each with every input unknown and then wandering between unknown and random values around an asynchronous reset, and counts the outputs that are ever unknown or floating once reset is asserted. The planted fault `tests/faults/counter_not_restarted.patch` (a write during the count does not restart it) gives 2870 failures in the self-checking bench.

The flow (`flow/`, run by `make flow` or the flow bench) is the kit's stock OpenROAD flow on sky130hd with CORNERS = slow fast, a 100 MHz clock and a derate of 0.95 early and 1.05 late. The routed block is 49.8 by 49.8 um with 114 cells (15 flip-flops, two clock gates and 12 clock buffers behind them). The idle current is report_power's total at tt and 50 MHz over 1.8 V, with zero activity on the inputs and the activity of a gate-level simulation of the routed netlist held idle (Icarus, 1000 cycles with ready high in the discontinuous range at code 3). It is the main gate's clock pin, 1.30 uW, beside 23.7 uA of the macro in the discontinuous range. report_power books the charge of the clk net itself to its driver, outside the block: 2.6 fF of wire and 4.2 fF of gate pin, about 0.6 uA more at 50 MHz in the converter's clock tree. Without the simulated activity OpenSTA takes both gates as open nearly all the time and reports 50.3 uA.

![routed narzcd_ctrl](doc/img/narzcd_ctrl_routed.png)

## Files

| Path | Contents |
|---|---|
| `spice/` | the five blocks and the top level `narzcd`, one subcircuit a file |
| `layout/` | one Magic script for each drawn block, and `narzcd.tcl` for the macro |
| `benches/` | the sign-off benches, one ngspice deck a figure, with the shared fixture `narzcd_tb.spice` and the control scripts `trip.ctl`, `trip_op.ctl`, `delay.ctl` and `range_change.ctl`, the controller and its bridges for the range-change transient in `range_change_ctrl.cir`, and `hysteresis.sp` for the trip points of every code; `preamp_ac.sp`, `ncap_z.sp`, `bias_lines.sp`, `stage2_x.sp` and `outstage_trip.sp` are the block benches, and `noise_share.py` reads the noise bench's per-device contributions |
| `logic/` | the control block `narzcd_ctrl.sv`, and in `logic/tb/` its self-checking bench, the behavioural narzcd it runs against, the reset test and `run.sh`, which runs both in Icarus |
| `flow/` | the control block's flow configuration, constraints, report script and `run.sh`, which runs the kit's stock OpenROAD flow |
| `model/` | the Verilog-A behavioural model `narzcd.va` |
| `signoff/` | `narzcd.toml` (the locked rows on the extracted blocks, the model bench and the own rows), `schematic.toml` (headroom at seven corners in every range and the crossing rows), `preamp.toml`, `ncap.toml`, `bias.toml`, `stage2.toml` and `outstage.toml` (one drawn block each), `macro.toml` (the macro's DRC, LVS, LEF and its delay row), and `pending` |
| `tests/` | tests of the project's own measurement and fit code, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | `model_bench.py` and `model_fit.py` (the model's block runs, fits and delay comparison), `model_sweeps.py` for `make sweeps`, `curves.py` and `plots.py` for `make curves` and `make plots`, `cell_effect.py` for `make cell-effect`, `layout_png.py` for `make pictures`, `macro_wiring.py` for the top-level wiring that `make macro` prints |
| `doc/` | the [datasheet](doc/datasheet.md), design review, design notes, the behavioural model's description, the noise estimate, recorded curves and sweeps in `doc/data/`, plots and layout pictures in `doc/img/` |
