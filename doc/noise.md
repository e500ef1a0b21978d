# Noise

The input-referred noise of narzcd is set by the preamplifier. At 1 MHz its input pair gives about two thirds of the noise power at X in the fast range and its res_high_po loads a further 13 to 15%, while the second stage adds a fifth in the low-power range, where the preamplifier runs at 24 uA. narzcd decides in continuous time, and ngspice has neither a periodic noise analysis nor device noise in transient, so every noise figure below is an estimate from `.noise` on the whole comparator held at its own trip point.

## Noise estimate at the trip point

The bench `benches/noise.sp` finds the trip point by bisection on operating points (`trip_op.ctl`, OUT at VDD/2), so that X sits at the balance of the second stage, and drives the input source with `ac 1` from there. The 1 kOhm source resistors of the testbench stay in the circuit but are made silent (`noisy = 0`), because their noise belongs to the sense network. With them the fast-range density at 1 MHz would read 11.3 instead of 9.8 nV/sqrt(Hz).

Three noise analyses run from the input source. The first goes to X (ground-referred, 1 kHz to 10 GHz, 10 points a decade), the second to v(OP, OM), and the third to X at 1 and 2 MHz with the contribution of each device. The deck writes the last one as an ASCII raw file, and `benches/noise_share.py` reads it after the run.

| Figure | Definition |
|---|---|
| `noise_density_nv` | input-referred density at 1 MHz, from the noise at X (nV/sqrt(Hz)) |
| `noise_density_pre_nv` | input-referred density at 1 MHz, from the noise at v(OP, OM) (nV/sqrt(Hz)) |
| `input_noise_uv` | total noise at X from 1 kHz to 10 GHz divided by the gain from the input to X at 1 kHz (uV rms) |
| `load_noise_pct` | share of the noise power at X at 1 MHz from the preamplifier's load resistors (%) |
| `gain_x` | gain from the input source to X at 1 kHz |
| `trip_mv` | trip point against INM (mV) |

The gain to X is flat to about 100 MHz and near 1 at 1 GHz, so the analysis band holds the whole noise bandwidth of X. The part below 1 MHz, where flicker noise lives, is 1% of the total power in the fast range and 3% in the low-power range.

The deck sets `.options sparse`, because KLU aborts the noise analysis with "Noise simulation is not (yet) supported with 'option KLU'". It stops with an error unless the option's variable is set, and each analysis must return its 71-point spectrum. Copies of the deck were run outside the project to test this. With `.options klu` in place of `.options sparse` the run stops at the first check, and with that check also removed it stops because the analysis to X gives no spectrum, each with an error line and exit code 1. The ngspice-45 installed here defaults to Sparse 1.3 anyway and logs "Using SPARSE 1.3 as Direct Linear Solver" for every analysis of this deck.

### Finding the load resistors

`noise_share.py` sums the square of every resistor contribution (vectors named `onoise_r.` under the preamplifier instance `xdut.xpre`) and divides by the square of the total at 1 MHz. The kit's res_high_po model is a subcircuit of two resistor elements (head and body), and the preamplifier holds no other resistor. Selection by element kind and path therefore works on both netlists, even though extraction renumbers the instances (`xrp1` to `xrm13` in the schematic, `x6` to `x54` extracted, with two dummies shorted to VSS that add nothing). The schematic run (`--schematic`) and the extracted run give 14.92% and 14.93% (low-power, CM 0 V). The script fails when the raw file is missing or garbled, holds no point at 1 MHz or no load resistor, or gives a share outside 0 to 100%.

A copy of the fast-range run with the loads replaced by silent resistors of the same value (`noisy = 0`), made outside the project, stopped with "error: no noise contribution under onoise_r.xdut.xpre.". The row `load_resistor_noise` in `signoff/narzcd.toml` then has no value and fails. Its floor of 3% is a quarter of the least share measured (13.28%), rounded down.

## Results

From `signoff sim signoff/narzcd.toml noise --corner tt`, with the preamplifier, the cell and the bias extracted, the second stage, the output stage and the kit inverters as schematic:

| Range | CM (V) | Density at X (nV/sqrt(Hz)) | Density at OP, OM (nV/sqrt(Hz)) | Input noise (uV rms) | Load share (%) | Gain to X |
|---|---|---|---|---|---|---|
| fast | 0.0 | 9.77 | 9.30 | 126.1 | 13.28 | 37.7 |
| fast | 0.3 | 9.79 | 9.32 | 126.8 | 13.63 | 37.4 |
| low-power | 0.0 | 14.36 | 12.71 | 89.9 | 14.93 | 37.5 |
| low-power | 0.3 | 14.42 | 12.76 | 90.7 | 15.40 | 37.0 |

The rms input noise is larger in the fast range despite the lower density, because X is faster there. Against the 10 mV overdrive of the delay rows it is at most 0.13 mV.

The contributions at X and 1 MHz, CM 0 V, from the schematic run of the same bench (which keeps the instance names):

| Source | Fast (%) | Low-power (%) |
|---|---|---|
| Input pair | 66.5 | 56.7 |
| Load resistors | 13.3 | 14.9 |
| Negative-capacitance cell | 10.0 | 6.8 |
| Second stage | 8.8 | 20.9 |
| Bias, load switches and output stage | 1.4 | 0.7 |

### Hand estimate of the load share

Each load is a noise voltage 4kT R_poly in series with the load R_load at its output, so the two loads referred to the input give 2·4kT·R_poly/(gm·R_load)². The values come from an operating point at the trip point (tt, CM 0 V, schematic), added to a copy of the bench's run deck outside the project. In the fast range the five units above the tap carry the noise (R_poly = 11.81 kOhm), and the switch and the lower eight units add 0.8 kOhm to R_load. In the low-power range all thirteen units are the load.

| Range | gm (mS) | R_poly (kOhm) | R_load (kOhm) | Hand estimate (nV/sqrt(Hz)) | From .noise (nV/sqrt(Hz)) | Hand share (%) | Share from .noise (%) |
|---|---|---|---|---|---|---|---|
| fast | 0.478 | 11.81 | 12.61 | 3.28 | 3.56 | 11.3 | 13.3 |
| low-power | 0.202 | 29.30 | 29.30 | 5.26 | 5.55 | 13.4 | 14.9 |

The hand shares divide by the total density from `.noise`. The simulated load noise is 8% (fast) and 5% (low-power) above the hand estimate in density, so the poly loads make about the thermal noise expected of them.

Each run takes about 1.8 s of ngspice on one core, and the four runs at tt took 5.3 s of wall time.
