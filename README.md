# narzcd

narzcd is a continuous-time zero-crossing comparator for SKY130. It tells the controller of a synchronous buck converter when the inductor current crosses zero, so that the low-side switch can be turned off. The sensed node sits at 0 to 0.3 V, and the 1.62 to 1.98 V supply is shared with switching drivers. A static pin selects a fast range (8 ns at 10 mV overdrive on at most 360 uA) or a low-power range (40 ns on at most 60 uA).

A PMOS-input preamplifier with res_high_po loads drives a PMOS-input second stage, whose single-ended output is squared up by an inverter and a kit inverter. A negative-capacitance cell across the preamplifier outputs cancels part of their capacitance, which is what limits the speed of a plain two-stage comparator. A bias block mirrors the 10 uA reference into every branch and changes the mirror ratios with FAST.

```
                 VDD ───────────┬──────────────────┬───────────────┐
                          ┌─────┴─────┐      ┌─────┴─────┐   ┌─────┴─────┐
 INP ────────────────────►│ preamp    │  OP  │ stage2    │ X │ outstage  │ XB
 INM ────────────────────►│ PMOS pair ├──┬──►│ lvt pair  ├──►│ inverter  ├──► inv_2 ──► OUT
                          │ R to VSS  ├──┼─┬►│ NMOS load │   └───────────┘
                          └─────┬─────┘  │ │OM└─────┬─────┘
                                │     ┌──┴─┴─┐      │
                                │     │ ncap │ cross-coupled lvt pair, MIM between sources
                                │     └──┬───┘      │
                          PB1 ──┘  PB2 ──┘          └── PB3
                         ┌─────────────────────────────────┐
 IBIAS (10 uA in) ──────►│ bias: NMOS mirror legs, range    │
 FAST ──────────────────►│ switches, PMOS diodes PB1..PB3   │
                         └─────────────────────────────────┘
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

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet), from `signoff run signoff/narzcd.toml` unless the row names another run. The bench named in each row made the figure, at the corner given. Corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, high passives) and ff_cold (1.98 V, -40 C, low passives), each at CM 0 and 0.3 V.

| Row | Limit | Result | Bench, where | Status |
|---|---|---|---|---|
| Fast-range delay | at most 8 ns | 4.1 to 6.4 ns | delay, worst at ss_hot, CM 0 | met |
| Low-power-range delay | at most 40 ns | 15.2 to 20.5 ns | delay, worst at ss_hot, CM 0 | met |
| Fast-range delay at typical (stretch) | 5 ns | 5.14 ns | delay, tt, CM 0 | missed |
| Fast-range supply current | at most 360 uA | 216 uA | idd, tt | met |
| Low-power supply current | at most 60 uA | 53 uA | idd, tt | met |
| Offset sigma, 40 samples | at most 4 mV | 2.5 to 3.3 mV | offset, tt, worst low-power at CM 0.3 | met |
| Trip shift, 10 MHz ripple | at most 3 mV | at most 0.074 mV | ripple, worst ss_hot low-power | met |
| Trip shift, 50 MHz ripple (stretch) | 3 mV | at most 0.077 mV | ripple, worst ss_hot low-power | met |
| Least real part of the output impedance, 40 samples | above 0 ohm | 10.5 ohm | zout, worst ss_hot fast, CM 0.3 | met |
| Peaking, 40 samples | at most 2 dB | 0.46 dB | zout, worst ss_cold low-power, CM 0.3 | met |
| Function at typical | 0 errors | 0 | function, tt | met |
| Function | 0 errors | 2 | function, ff_cold low-power | missed |
| Start-up | 0 errors | 0 | startup, every corner | met |
| Model delay agreement | at most 15% | none | model bench not built | open |
| Headroom (own row) | at least 50 mV | 9.2 mV | headroom, ss_hot low-power, CM 0.3 | missed |

The crossings that the locked corners leave out (ff at 125 C and 1.62 V with high passives, ss at 125 C with low passives, ff at -40 C and 1.98 V with high passives) have their own rows in `signoff/crossings.toml`. The fast range meets its delay (at most 6.0 ns), function and zout rows there. The low-power range misses its function row at ff_hot and ss_hot_low and finds no trip point at all at ff_hot, and the headroom row misses at both corners, as `signoff/pending` lists.

### The negative-capacitance cell

`make cell-effect` runs the delay bench at tt in the fast range with the cell working, and again with the cell's current sources held off (PB2 tied to VDD), and prints both with the supply current of each (schematic):

| CM (V) | Delay, cell on (ns) | Supply, cell on (uA) | Delay, cell off (ns) | Supply, cell off (uA) | Delay saved |
|---|---|---|---|---|---|
| 0.0 | 5.14 | 215.9 | 5.83 | 206.0 | 12% |
| 0.3 | 5.13 | 215.3 | 5.82 | 205.3 | 12% |

For 10 uA the cell takes 0.69 ns off the delay. On the preamplifier's own block bench (`benches/block/preamp_step.sp`, tt, fast range) it shortens the preamplifier's recovery from 1.68 to 1.29 ns.

## Use

The project needs `signoff`, the sign-off command of this workplace, with ngspice and the SKY130 PDK under `PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and that list is what remains to be built or met. The present state is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim` | fast-range delay at tt, both common modes, printed |
| `make test` | the Python tests, then `signoff run` on every configuration in `signoff/` |
| `make cell-effect` | delay and supply current with the cell working and held off |

`bash .ci/run` installs pytest, runs `make test`, and prints `signoff/pending` and the wall time. A whole run takes about 10 minutes on 8 cores.

narzcd has no synthesised logic: FAST is static and one inverter in the bias block decodes it. The logic checks of the specification (a self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) therefore have nothing to judge until a later range adds programmable hysteresis.

## Files

| Path | Contents |
|---|---|
| `spice/` | the five blocks and the top level `narzcd`, one subcircuit a file |
| `benches/` | the sign-off benches, one ngspice deck a figure, with the shared fixture `narzcd_tb.spice` and the control scripts `trip.ctl` and `delay.ctl` |
| `benches/block/` | block benches used while sizing, run by hand with `ngspice -b` at tt from that folder |
| `signoff/` | `narzcd.toml` (the locked rows and the headroom row), `crossings.toml` (the crossing corners) and `pending` |
| `tools/cell_effect.py` | reads the delay benches' logs for `make cell-effect` |
| `doc/` | design review, design notes, and the behavioural model's description |
