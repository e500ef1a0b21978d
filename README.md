# narzcd

narzcd is a continuous-time zero-crossing comparator for SKY130. It tells the controller of a synchronous buck converter when the inductor current crosses zero, so that the low-side switch can be turned off. The sensed node sits at 0 to 0.3 V, and the 1.62 to 1.98 V supply is shared with switching drivers. A static pin selects a fast range (8 ns at 10 mV overdrive on at most 360 uA) or a low-power range (40 ns on at most 60 uA).

A PMOS-input preamplifier with res_high_po loads drives a PMOS-input second stage, whose single-ended output X is squared up by an output stage and a kit inverter. A negative-capacitance cell across the preamplifier outputs cancels part of their capacitance, which is what limits the speed of a plain two-stage comparator. A bias block mirrors the 10 uA reference into every branch and changes the mirror ratios with FAST. Two rules keep the stages after the preamplifier alike in both ranges. The preamplifier's load grows when its tail current falls, since FAST shorts the lower part of each load through an NMOS switch in the fast range. The output stage is an lvt NMOS with a current-source pull-up on PB3 at one eighth of the second-stage tail, drawn at the mirror's finger width and length, so it switches where the second stage balances.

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

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| INP | input | sensed node, common mode 0 to 0.3 V |
| INM | input | reference, same common mode |
| FAST | input | static, 1 selects the fast range and 0 the low-power range; it must be driven |
| IBIAS | input | 10 uA reference current, sunk by the IP |
| OUT | output | kit inverter output, high while INP is above INM plus the offset |

## Results

The preamplifier, the cell and the bias block are drawn, and every row of `signoff/narzcd.toml` simulates their extracted netlists (capacitance only) with the second stage, the output stage and the kit inverters as schematic. The figures below come from `signoff run` in the last whole CI run (`bash .ci/run` in a fresh clone, 1020 s). Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, high passives) and ff_cold (1.98 V, -40 C, low passives), each at CM 0 and 0.3 V and in both ranges where the row asks for it.

| Row | Limit | Result | Bench, worst case | Status |
|---|---|---|---|---|
| Fast-range delay | at most 8 ns | 2.84 to 3.83 ns | delay, ss_hot, CM 0 | met |
| Low-power-range delay | at most 40 ns | 13.97 to 18.11 ns | delay, ss_cold, CM 0 | met |
| Fast-range delay at typical (stretch) | 5 ns | 3.27 to 3.29 ns | delay, tt, CM 0 | met |
| Fast-range supply current | at most 360 uA | 231.1 uA | idd, tt, CM 0 | met |
| Low-power supply current | at most 60 uA | 50.7 uA | idd, tt, CM 0 | met |
| Offset sigma, 40 samples | at most 4 mV | 1.91 to 1.95 mV | offset, tt, fast range, CM 0.3 | met |
| Trip shift, 10 MHz ripple | at most 3 mV | at most 0.022 mV | ripple, tt, low-power, CM 0 | met |
| Trip shift, 50 MHz ripple (stretch) | 3 mV | at most 0.022 mV | ripple, ss_hot, low-power, CM 0 | met |
| Least real part of the output impedance, 40 samples | above 0 ohm | 12.8 ohm | zout, ss_hot, fast, CM 0 | met |
| Peaking, 40 samples | at most 2 dB | 1.14 dB | zout, ss_cold, fast, CM 0.3 | met |
| Function at typical | 0 errors | 0 | function, tt | met |
| Function | 0 errors | 0 | function, every corner | met |
| Start-up | 0 errors | 0 | startup, every corner | met |
| Model delay agreement | at most 15% | 3.02 to 5.65% | model, ss_cold, low-power, CM 0.3 (falling, model faster) | met |
| Systematic trip point (own row) | -1 to +1 mV | -0.14 to +0.23 mV | offset with nominal devices, ss_hot, low-power, CM 0 | met |
| Settling after a range change (own row) | at most 2 us | 0.48 to 0.69 us | range_change, ss_hot, to the low-power range | met |
| Share of the poly loads in the noise at 1 MHz (own row, tt) | at least 3% | 13.3 to 15.4% | noise, fast range, CM 0 | met |

Sign-off labels these rows "on the schematic" because the second stage, the output stage and the kit inverters have no layout. The model row compares the Verilog-A model, fitted at each corner to block runs of the same netlists, with the transistors on the delay bench's stimulus ([doc/model.md](doc/model.md)). The [datasheet](doc/datasheet.md) gives every figure over the corners, the curves, the model sweeps of `make sweeps` and how to use narzcd in a converter. The headroom row (own, at least 50 mV) runs in `signoff/schematic.toml`, since it reads device operating points by instance name. It is met at the four locked corners, with 54.0 mV at least (input pair at ss_hot, low-power, CM 0 V), and missed at two crossings, as below.

The crossings that the locked corners leave out (ff at 125 C and 1.62 V with high passives, ss at 125 C with low passives, ff at -40 C and 1.98 V with high passives) have their own rows in `signoff/schematic.toml`, on the schematic. Delay (at most 3.28 ns fast and 14.5 ns low-power), function, output impedance (least real part 16.2 ohm, peaking at most 1.53 dB) and the systematic trip point (-0.09 to +0.54 mV) are met there. The headroom row misses at ff_hot, where the cross-coupled cell device whose gate goes low is in triode 50 mV past the trip (-102.6 mV, low-power, CM 0.3 V), and at ss_hot_low, where the second stage's diode-side device keeps 18.4 mV in the fast range. `signoff/pending` lists both with the attempts made.

Each drawn block has a configuration of its own with one row on the block alone, from a block bench (extracted):

| Configuration | Row | Limit | Result | Worst case |
|---|---|---|---|---|
| `signoff/preamp.toml` | preamplifier gain with the cell and the second stage as load (preamp_ac) | at least 4.5 | 4.55 to 6.24 | ss_hot, fast, CM 0 |
| `signoff/ncap.toml` | negative capacitance of the cell at 10 MHz, outputs at 0.38 V (ncap_z) | at least 10 fF | 21.0 to 28.8 fF | ff_cold, fast |
| `signoff/bias.toml` | largest error of the line currents against their ratios (bias_lines) | at most 10% | 1.7 to 4.1% | ff_cold, low-power |

The preamplifier's bandwidth with the cell is 79 to 268 MHz over the locked corners and both ranges (preamp_ac, extracted). Its gain falls to 3.6 at ss_hot_low, where the resistors are low, which the block runs at the crossings showed (doc/design_notes.md).

### The negative-capacitance cell

`make cell-effect` runs the delay bench at tt in the fast range with the cell working at the normal 10 uA reference, and the same bench with the cell's current sources held off (PB2 tied to VDD) at a reference of 10, 12, 14 and 16 uA. Its output (preamplifier, cell and bias extracted):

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

For 10 uA the cell takes 0.59 ns off the delay. Without it, 120 uA more supply current (a 16 uA reference) still leaves the comparator 10% slower than with the cell.

### Layout

Each drawn block is one Magic script in `layout/`, built from the kit's device generators by `make layout` into `build/layout/`. DRC (the kit's KLayout deck and Magic's full rules) finds no error and LVS matches in each block's configuration. `make pictures` writes the pictures below with `tools/layout_png.py`.

| Block | Size (um) | Matching | Picture |
|---|---|---|---|
| narzcd_preamp | 54.0 x 48.4 | input pair in one diffusion, two-finger units in the order A B B A A B with a dummy finger at each end; 26 load units interleaved P M M P with a dummy at each end | ![preamplifier](doc/img/narzcd_preamp.png) |
| narzcd_ncap | 8.0 x 27.9 | mirror-symmetric about the centre line, current sources with outer dummies, each cross-coupled device in its own well, MIM on the centre line | ![cell](doc/img/narzcd_ncap.png) |
| narzcd_bias | 89.9 x 66.1 | 86 mirror units in an 8 by 13 array with a dummy at each row end, reference in the middle and each leg spread about the centre | ![bias](doc/img/narzcd_bias.png) |

## Use

The project needs `signoff`, the sign-off command of this workplace, with ngspice, Magic, OpenVAF and the SKY130 PDK under `PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and that list is what remains to be built or met. The present state is SIGNOFF PASS for `signoff/narzcd.toml` and the three block configurations, and SIGNOFF OPEN for `signoff/schematic.toml`, whose headroom row misses at two crossings.

| Command | What it does |
|---|---|
| `make sim` | fast-range delay at tt, both common modes, printed |
| `make test` | the Python tests, then `make layout` and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the preamplifier, the cell and the bias block into `build/layout/` |
| `make model` | compiles `model/narzcd.va` with OpenVAF into `build/model/narzcd.osdi` |
| `make cell-effect` | delay and supply current with the cell working and held off |
| `make sweeps` | delay against overdrive, trip error against input slope and trip shift against ripple frequency on the model at tt and ss_hot, beside the transistors' ripple shift at 10 and 50 MHz, into `doc/data/` and `doc/img/` |
| `make curves` | offset samples, preamplifier gain and output impedance at tt into `doc/data/` |
| `make plots` | the datasheet's plots from `doc/data/` into `doc/img/` (needs matplotlib) |
| `make pictures` | pictures of the drawn blocks into `doc/img/` (needs the klayout Python module) |

`bash .ci/run` installs pytest and matplotlib, runs `make test`, and prints `signoff/pending` and the wall time. The last whole run in a fresh clone with an empty HOME took 1020 s of wall time on 8 cores.

narzcd has no synthesised logic: FAST is static and one inverter in the bias block decodes it. The logic checks of the specification (a self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) therefore have nothing to judge until a later range adds programmable hysteresis.

## Files

| Path | Contents |
|---|---|
| `spice/` | the five blocks and the top level `narzcd`, one subcircuit a file |
| `layout/` | one Magic script for each drawn block |
| `benches/` | the sign-off benches, one ngspice deck a figure, with the shared fixture `narzcd_tb.spice` and the control scripts `trip.ctl`, `trip_op.ctl`, `delay.ctl` and `range_change.ctl`; `preamp_ac.sp`, `ncap_z.sp` and `bias_lines.sp` are the block benches, and `noise_share.py` reads the noise bench's per-device contributions |
| `model/` | the Verilog-A behavioural model `narzcd.va` |
| `signoff/` | `narzcd.toml` (the locked rows on the extracted blocks, the model bench and the own rows), `schematic.toml` (headroom at seven corners and the crossing rows), `preamp.toml`, `ncap.toml` and `bias.toml` (one drawn block each), and `pending` |
| `tests/` | tests of the project's own measurement and fit code, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | `model_bench.py` and `model_fit.py` (the model's block runs, fits and delay comparison), `model_sweeps.py` for `make sweeps`, `curves.py` and `plots.py` for `make curves` and `make plots`, `cell_effect.py` for `make cell-effect`, `layout_png.py` for `make pictures` |
| `doc/` | the [datasheet](doc/datasheet.md), design review, design notes, the behavioural model's description, the noise estimate, recorded curves and sweeps in `doc/data/`, plots and layout pictures in `doc/img/` |
