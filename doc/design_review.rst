Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had read only the specification, the locked rows and the plan. Their findings R1 to R5 were fixed in the plan. A second reading of the plan and the specification gave the cases S1 to S3. Each row below gives the failing case, its severity, the fix, the test or run that covers it, and what the first transistor-level circuit showed. Figures are schematic, from ``signoff run signoff/narzcd.toml`` and ``signoff run signoff/crossings.toml`` on the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 16 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - First circuit
   * - R1
     - At ss_cold, 1.57 V, fast range, a regular pfet_01v8 cross-coupled pair and second-stage pair leave the cell's sources 0.03 V or less and the second-stage tail 0.02 to 0.2 V, so the cell is off and the zout rows pass only for that reason.
     - high
     - Both pairs are pfet_01v8_lvt with their wells on their own sources, and every PMOS stack has a headroom bound.
     - headroom bench at every corner, at vdd and vdd minus 50 mV; delay_fast and ripple_shift at ss_cold
     - Fix holds. Least margin at ss_cold, fast range: 55 mV (preamplifier tail, CM 0.3 V, 1.57 V) and 79 mV (second-stage tail). The unfixed plan was not simulated. delay_fast 4.1 to 6.4 ns and ripple_shift at most 0.074 mV at every corner.
   * - R2
     - At ss_hot, CM 0 V, fast range, the input pair's VSD falls to 0.09 to 0.2 V and the conducting device is in triode 50 mV past the trip.
     - high
     - The output level is bounded at ss_hot with the inputs at 0 V, and the pair is a short-channel pfet_01v8.
     - headroom bench at ss_hot, CM 0 V; delay_fast at ss_hot
     - Confirmed as the bound that binds: the input pair is the least-margin device at ss_hot, fast, CM 0 V, with 51 mV. delay_fast there is 6.4 ns.
   * - R3
     - At ss_cold, CM 0.3 V, fast range, in the ripple trough, the preamplifier tail keeps only 0.07 to 0.12 V.
     - medium
     - The pair's well is on its common source, its channel is 0.3 um, and the tail is sized for at least 0.15 V of VSD at 1.57 V.
     - headroom bench at ss_cold, CM 0.3 V, vdd minus 50 mV; ripple_shift there
     - Confirmed as the bound that binds there: the tail keeps 55 mV of margin (VSD 0.159 V on the block bench). ripple_shift there (fast range, 10 MHz) is 0.011 mV.
   * - R4
     - The zout and startup rows set no common mode, so every run stops on an undefined parameter.
     - high
     - The locked rows set vcm to 0 and 0.3 V.
     - zout_real, zout_peaking and startup rows
     - Fixed by the lock. Both common modes ran: least real part 10.5 ohm, peaking at most 0.46 dB over 640 runs with mismatch, startup 0 errors at every corner.
   * - R5
     - A root-sum offset budget of 3.6 mV against a 4 mV sigma from 40 samples misses with about 15% probability for each combination.
     - medium
     - The budget's root sum is held at 3.2 mV or less.
     - offset_sigma row
     - Met with 2.5 to 3.3 mV. The worst, 3.3 mV at low power and CM 0.3 V, is above the 3.0 mV budget because the preamplifier gain is 2.1 rather than 2.5, so the second stage's share is larger.
   * - S1
     - At ff, 125 C, 1.62 V with high resistors (a crossing that no locked corner covers), CM 0 V, fast range, the input pair's threshold is about 0.1 V lower than at ss_hot, so the pair nears triode at the trip and is in triode 50 mV before a step.
     - high
     - The load was sized at this crossing, and the crossings get a configuration of their own (``signoff/crossings.toml``) with headroom, delay, function and zout rows at ff_hot, ss_hot_low and ff_cold_high.
     - crossing rows in ``signoff/crossings.toml``
     - Confirmed: 50 mV below the trip the conducting input device keeps 1 mV of margin at ff_hot. The fast range still decides in 5.7 ns with no function error there. The low-power range does not switch at ff_hot (second stage), which stays open.
   * - S2
     - ``model.delay_error_pct`` has only an upper limit, so a signed error lets a model 40% too fast pass, and comparing only the worst delay of each hides an error in the other direction.
     - high
     - The error is the largest absolute relative error over the rising and falling steps, each against the transistors' delay in the same direction.
     - model_delay row, once the model bench exists
     - Not built yet. The definition is part of the model's description.
   * - S3
     - A linear VDD-to-offset coupling with one pole gives zero mean trip shift under a symmetric square ripple at any frequency, so the model's ripple sweep shows nothing while the transistors shift.
     - medium
     - The model gets a smooth even-order supply term beside the coupling, both fitted to transistor ripple runs at each corner, and the sweep records the model's shift beside the transistors' at 10 and 50 MHz.
     - model bench and the ripple-frequency sweep, once built
     - Not built yet. The transistors shift by at most 0.074 mV at 10 MHz and 0.077 mV at 50 MHz, so the term is small, but it must still be fitted and compared.
