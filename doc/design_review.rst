Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had read only the specification, the locked rows and the plan. Their findings R1 to R5 were fixed in the plan. A second reading of the plan and the specification gave the cases S1 to S3. The first circuit led to a revised plan (switched preamplifier loads, an output stage biased from PB3, a lighter second stage), which a reviewer with no part in it read again and worked by hand, giving R6 to R10. T1 is a row added with the revision. The third range, its hysteresis and the control block were read once more by a reviewer with no part in them, giving R11 to R15, and a review of the drawn core gave L1. A review of the plan for the second stage, the output stage and the macro gave R16 to R20. The last section lists the control block's rows. Each row below gives the failing case, its severity, the fix, the test or run that covers it, and what the circuit showed. In the column "First circuit" the figures are schematic, from ``signoff run`` on the first circuit. In the column "Revision" they come from ``signoff run`` on ``signoff/narzcd.toml`` (extracted preamplifier, cell and bias), ``signoff/schematic.toml`` (schematic) and the block configurations, as each entry says.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 20 14 16 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - First circuit
     - Revision
   * - R1
     - At ss_cold, 1.57 V, fast range, a regular pfet_01v8 cross-coupled pair and second-stage pair leave the cell's sources 0.03 V or less and the second-stage tail 0.02 to 0.2 V, so the cell is off and the zout rows pass only for that reason.
     - high
     - Both pairs are pfet_01v8_lvt with their wells on their own sources, and every PMOS stack has a headroom bound.
     - headroom bench at every corner, at vdd and vdd minus 50 mV; delay_fast and ripple_shift at ss_cold
     - Fix holds. Least margin at ss_cold, fast range: 55 mV (preamplifier tail, CM 0.3 V, 1.57 V) and 79 mV (second-stage tail). The unfixed plan was not simulated. delay_fast 4.1 to 6.4 ns and ripple_shift at most 0.074 mV at every corner.
     - Holds with the well of the second-stage pair on VDD: at ss_cold the second-stage tail keeps at least 227 mV and the cell sources 98 mV (headroom row, schematic). delay_fast at ss_cold 3.5 ns, extracted.
   * - R2
     - At ss_hot, CM 0 V, fast range, the input pair's VSD falls to 0.09 to 0.2 V and the conducting device is in triode 50 mV past the trip.
     - high
     - The output level is bounded at ss_hot with the inputs at 0 V, and the pair is a short-channel pfet_01v8.
     - headroom bench at ss_hot, CM 0 V; delay_fast at ss_hot
     - Confirmed as the bound that binds: the input pair is the least-margin device at ss_hot, fast, CM 0 V, with 51 mV. delay_fast there is 6.4 ns.
     - The input pair keeps at least 54.0 mV at ss_hot (low-power, CM 0 V), headroom row, schematic.
   * - R3
     - At ss_cold, CM 0.3 V, fast range, in the ripple trough, the preamplifier tail keeps only 0.07 to 0.12 V.
     - medium
     - The pair's well is on its common source, its channel is 0.3 um, and the tail is sized for at least 0.15 V of VSD at 1.57 V.
     - headroom bench at ss_cold, CM 0.3 V, vdd minus 50 mV; ripple_shift there
     - Confirmed as the bound that binds there: the tail keeps 55 mV of margin (VSD 0.159 V on the block bench). ripple_shift there (fast range, 10 MHz) is 0.011 mV.
     - The preamplifier tail keeps 55.1 mV at ss_cold, CM 0.3 V, 1.57 V (headroom row, schematic).
   * - R4
     - The zout and startup rows set no common mode, so every run stops on an undefined parameter.
     - high
     - The locked rows set vcm to 0 and 0.3 V.
     - zout_real, zout_peaking and startup rows
     - Fixed by the lock. Both common modes ran: least real part 10.5 ohm, peaking at most 0.46 dB over 640 runs with mismatch, startup 0 errors at every corner.
     - Unchanged.
   * - R5
     - A root-sum offset budget of 3.6 mV against a 4 mV sigma from 40 samples misses with about 15% probability for each combination.
     - medium
     - The budget's root sum is held at 3.2 mV or less.
     - offset_sigma row
     - Met with 2.5 to 3.3 mV. The worst, 3.3 mV at low power and CM 0.3 V, is above the 3.0 mV budget because the preamplifier gain is 2.1 rather than 2.5, so the second stage's share is larger.
     - Offset sigma 1.91 to 1.95 mV over the four combinations, extracted; the preamplifier gain is now 4.6 to 6.2 in both ranges.
   * - S1
     - At ff, 125 C, 1.62 V with high resistors (a crossing that no locked corner covers), CM 0 V, fast range, the input pair's threshold is about 0.1 V lower than at ss_hot, so the pair nears triode at the trip and is in triode 50 mV before a step.
     - high
     - The load was sized at this crossing, and the crossings get rows of their own (first ``signoff/crossings.toml``, now ``signoff/schematic.toml``) with headroom, delay, function and zout rows at ff_hot, ss_hot_low and ff_cold_high.
     - crossing rows in ``signoff/schematic.toml``
     - Confirmed: 50 mV below the trip the conducting input device keeps 1 mV of margin at ff_hot. The fast range still decides in 5.7 ns with no function error there. The low-power range does not switch at ff_hot (second stage), which stays open.
     - At ff_hot the input pair is no longer the least-margin device; the cell device past the trip is (see R6 and the pending list). Low-power delay, function and trip point are met there (schematic).
   * - S2
     - ``model.delay_error_pct`` has only an upper limit, so a signed error lets a model 40% too fast pass, and comparing only the worst delay of each hides an error in the other direction.
     - high
     - The error is the largest absolute relative error over the rising and falling steps, each against the transistors' delay in the same direction.
     - model_delay row (the command bench ``model``)
     - Not built yet. The definition is part of the model's description.
     - Closed. ``tools/model_bench.py`` prints ``delay_error_pct`` as defined, with a test that a too-fast model, a too-slow one and swapped directions all fail. ``signoff run`` of ``signoff/narzcd.toml`` in CI, four locked corners, both ranges and both common modes (extracted blocks): 3.02 to 5.65%, worst at ss_cold, low-power range, CM 0.3 V, falling, with the model faster. The rising delay is the worse direction in the fast range at ss_cold, which the per-direction definition shows.
   * - S3
     - A linear VDD-to-offset coupling with one pole gives zero mean trip shift under a symmetric square ripple at any frequency, so the model's ripple sweep shows nothing while the transistors shift.
     - medium
     - The model gets a smooth even-order supply term beside the coupling, both fitted to transistor ripple runs at each corner, and the sweep records the model's shift beside the transistors' at 10 and 50 MHz.
     - model bench and the ripple-frequency sweep of ``make sweeps``
     - Not built yet. The transistors shift by at most 0.074 mV at 10 MHz and 0.077 mV at 50 MHz, so the term is small, but it must still be fitted and compared.
     - The model carries the even-order term ``ksup2`` beside a coupling with a low- and a high-frequency part either side of a pole. They are fitted at each corner to transistor runs of the chain of blocks: trip points at the ripple's two supply levels (vdd +/- 50 mV) and the answer of X to the supply against frequency. The sweep of ``make sweeps`` records both (``doc/data/sweep_ripple.csv``, CM 0 V, transistors on the flat extracted macro, tabulated in the datasheet's Curves section). The static even-order term does not hold the transistors' rectification of a fast ripple, so at 50 MHz and tt the model's shift is 2.6 to 98 times too small.
   * - R6
     - At ss_hot, and at ff, 125 C, 1.62 V, low-power range, CM 0 V, 50 mV past the trip, a load with the fast range's output level leaves the input pair in triode, and a w = 1, l = 0.5 um load switch adds about 0.1 V in the fast range.
     - high
     - Thirteen equal res_high_po units a side, five above the tap: the low-power load is 2.6 times the fast one, sized for the pair's headroom. The w = 3, l = 0.5 um switch counts in the fast load.
     - headroom row at ss_hot and ff_hot, both ranges (schematic)
     - Not built then.
     - Met at ss_hot: the pair keeps at least 54.0 mV in the low-power range. At ff_hot the pair is not the least-margin device, but the row misses there on the cell device (pending list).
   * - R7
     - At ss_cold and at ff, -40 C, 1.98 V with high resistors, low-power range, the cell's gm R reaches 0.8 to 0.9, so the real part of the output impedance turns negative over the mismatch runs.
     - high
     - The low-power PB2 leg is cut to 4 units (1.33 uA a side) and the cross-coupled pair is w = 3, l = 0.8 um.
     - zout_real and zout_peaking with 40 samples; crossing zout rows at ff_cold_high
     - Not built then.
     - gm R at most 0.56 in either range at ss_cold and ff_cold_high (operating point of the headroom deck at the trip point, run outside CI, schematic). The zout rows' results are in the README.
   * - R8
     - In the fast range at tt and ss_hot, a k = 0.25 pull-up at the tail's density puts 29 fF on XB and 11 um2 of gate on X, and the low-power XB edge takes 12 to 16 ns.
     - medium
     - k = 1/8 with a short-channel pull-up (w = 9, l = 0.5 um), and an output NMOS of one 5 um finger at the mirror's finger width and l = 0.5 um (2.5 um2 on X).
     - delay_fast and delay_low at ss_hot, extracted
     - Not built then.
     - delay_fast 3.8 ns and delay_low 17.0 ns at ss_hot, 18.1 ns at worst (ss_cold), extracted. The low-power delay is set by the XB edge at 1 uA.
   * - R9
     - A schematic configuration holding only the crossings never runs headroom at ss_cold or ss_hot, where it binds.
     - medium
     - ``signoff/schematic.toml`` holds the four locked corners and the three crossings; the crossing rows name their corners with a reason.
     - headroom row at seven corners
     - Not built then.
     - The row runs at seven corners and binds at ss_hot (input pair, 54.0 mV) and ss_cold (preamplifier tail, 55.1 mV).
   * - R10
     - Once the bias block is drawn, a schematic-only circuit fault leaves the extracted netlist unchanged, so only LVS fails.
     - medium
     - A circuit fault in a drawn block patches its Magic script and its schematic alike, with ``make layout`` as its build.
     - the faults check of ``signoff run``
     - Not built then.
     - The swapped inputs patch both files and are caught by the function row. The leg-count fault (``tests/faults/bias_leg_count.patch``: the PB2 legs at 60 and 16 units instead of 15 and 4, in ``spice/narzcd_bias.spice`` and ``layout/narzcd_bias.tcl``) matches in LVS and is caught by ``line_currents`` of ``signoff/bias.toml`` (312.98% at ff_cold, low-power range). It moves the model's fitted cell current at tt, CM 0 V from 10.21 to 39.2 uA (fast range) and from 2.76 to 10.84 uA (low-power range), and the model's supply current from 231 to 274 uA and from 50.7 to 62.7 uA (``signoff sim`` of the model bench on a copy with the patch applied).
   * - T1
     - A trip point that moves systematically with corner or range (the first circuit's +3 to +8.7 mV) passes the offset sigma row, which judges the spread only.
     - medium
     - Own rows hold the nominal trip point between -1 and +1 mV at every corner, both ranges and both common modes.
     - trip_systematic (extracted) and crossing_trip_systematic (schematic)
     - +3 to +8.7 mV in the low-power range.
     - -0.14 to +0.23 mV at the locked corners, extracted.

Third range
-----------

The figures in the last column come from ``signoff run`` on ``signoff/narzcd.toml`` (extracted preamplifier, cell and bias, the second stage, the output stage and the kit inverter on the schematic), ``signoff/schematic.toml`` and the block configurations, as each entry says.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 16 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Third range
   * - R11
     - In the discontinuous range at ss_hot, CM 0 V, 50 mV past the trip, the cell's lvt pair at about 0.2 uA a source loses about 86 mV of VSG while OP and OM still swing by about 0.29 V, so the device whose gate goes low is in triode.
     - medium
     - The cell is off in the discontinuous range: it has no PB2 leg there, and a PMOS on DCMB pulls PB2 to VDD. The zout rows judge the fast and low-power ranges only.
     - headroom_dcm (schematic), delay_dcm at ss_hot, line_currents with dcm = 1
     - Fix holds. In the discontinuous range the cell's sources carry at most 0.16 nA (line_currents of ``signoff/bias.toml``, extracted bias, ss_hot) and PB2 sits at VDD. headroom_dcm is met at all seven corners with 66.9 mV at least (ff_hot, second stage, schematic), and delay_dcm at ss_hot is at most 51.4 ns without the cell (extracted core).
   * - R12
     - In the discontinuous range at ss_hot and at ss, 125 C, low passives, 50 mV before the trip with OUT low, OP is at its lowest and the second stage's diode-side device carries the whole tail, so it loses 55 to 125 mV of VSD against the low-power range.
     - medium
     - The second-stage pair is lvt at l = 0.5 um instead of 0.35 um, which raises its threshold by about 0.1 V. The mirror and the output stage are unchanged, so the output stage still follows the mirror.
     - headroom and headroom_dcm at ss_hot and the crossings (schematic), delay_fast
     - Confirmed before the fix: with the pair at l = 0.35 um the diode-side device had -21 to -46 mV at ff_hot and 29 to 49 mV at ss_hot_low in the discontinuous range (headroom bench, schematic). With l = 0.5 um the least discontinuous margin is 66.9 mV (ff_hot) and the fast range at ss_hot_low keeps 86.4 mV, where it had 18.4 mV. The fast delay is 3.65 to 5.02 ns over the locked corners (delay_fast, extracted core), and the second-stage tail keeps 145 mV at ss_cold.
   * - R13
     - The hysteresis step is n kT/q ln(R/(R - dR)), so it drifts by +33% and -22% about tt by construction, and stacked segments do not add, which a fixed window about nominal cannot hold.
     - medium
     - The own row holds each code within 25% of its nominal times T/300 K, with T from the run. The segments were sized on the circuit (8.3% and 16.6% of the load), because the input pair runs in moderate inversion there.
     - hysteresis and hysteresis_rise_shift at every corner, both common modes; function_dcm with the ringing ramp at code 2
     - The plan's n kT/q did not hold: the pair runs in moderate inversion, and 14% and 26% segments gave 8.2, 17.8 and 28.9 mV at tt (schematic). With segments of 8.3% and 16.6% the steps are 5.05 to 5.08, 10.76 to 10.80 and 16.62 to 16.69 mV at tt, and -20.0 to +16.1% off the scaled nominal over the locked corners; the rising trip point moves by at most 0.031 mV, and function_dcm gives no error (extracted core). The ringing ramp gives one edge each way at code 0 as well, since the range does not follow 2 mV at 20 MHz.
   * - R14
     - About 25 always-clocked flip-flops at 50 MHz would draw about 32 uA, more than the whole discontinuous range.
     - high
     - The control block clocks only what must see a write or a reset, behind kit clock gates, with an own row on its idle current.
     - the flow bench's idle_current_ua row
     - Fix holds. One ``sky130_fd_sc_hd__dlclkp_1`` on clk clocks the register, the counter, ready and cfg_error, and a second gate behind it clocks the reset synchroniser until release, so an idle block toggles one clock pin. Its internal energy alone is about 0.73 uA at 50 MHz, so a second gate or a buffer on the free-running clock would have broken the row. The routed block draws 0.720 uA at tt and 50 MHz (flow bench, report_power with the activity of a gate-level simulation of the routed netlist held idle). The charge of the clk net itself, about 0.6 uA more, is drawn by its driver outside the block. Without simulated activity OpenSTA takes both gates as open and reports 50.3 uA.
   * - R15
     - At the measured 0.138 s of wall time per core second, the planned third-range benches would take CI to about 30 minutes.
     - medium
     - The ripple ramps span 6 mV about the quiet trip point in every range, the third range's ripple runs at 10 MHz only and it has no zout rows.
     - the wall time that ``.ci/run`` prints
     - Not met with the control block. The range-change bench through d_cosim took the whole CI to 1732 s of wall time on 8 cores. Shorter holds in the range-change and delay benches and the configurations run side by side brought it to 1604 s in a fresh clone, 27 minutes against the 25 that it is held to, and it stands open in ``signoff/pending``. Aiming the swapped-inputs fault at the typical function row gave 1379 s, but narrowed the fault to one corner and was taken back (design notes). The model bench's 16 runs are the largest single part (about 3200 core seconds).
   * - L1
     - The input pair was drawn as three two-finger units a side in the order A B B A A B, whose centroids lie 0.39 um apart, although the script called it ABBA and the specification asks for a common-centroid pair.
     - medium
     - Two rows of single fingers, A B B A A B over B A A B B A with a dummy at each end of a row. The preamplifier's and the bias block's scripts compute the centroid of each matched group from their own placement and stop the build when they differ by more than the group's count allows.
     - ``make layout`` (the scripts' own checks), LVS of ``signoff/preamp.toml``, the crossed-strap fault
     - The pair's centroids coincide to the grid. The load groups, 13 and 7 units a side in one row, are 0.145 and 0.167 um apart, which is one pitch over the count, the least an odd count allows. Every bias leg lies within half a pitch over its count of the reference's centroid.

Drawn core and macro
--------------------

The figures in the last column come from the extracted layout: ``make macro``, ``signoff run`` on ``signoff/macro.toml``, ``signoff/stage2.toml`` and ``signoff/outstage.toml``, and ``signoff sim`` of single benches on ``signoff/narzcd.toml``, which simulates the flat extracted macro, as each entry says.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 22 16 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Drawn core
   * - R16
     - ``spice/narzcd.spice`` held eight ideal capacitors as wire loads, so LVS of the macro against it could never match.
     - high
     - The wire loads leave ``spice/narzcd.spice`` once the macro is drawn, and ``signoff/narzcd.toml`` lists ``narzcd`` with the macro's layout, so that every row simulates the flat extracted macro. The leaf blocks stay listed for the model bench.
     - LVS of ``narzcd`` in ``signoff/macro.toml`` and ``signoff/narzcd.toml``, every row of ``signoff/narzcd.toml``
     - LVS of the macro matches, and ``spice/narzcd.spice`` holds the six blocks and the kit inverter only. The second stage and the output stage lost their own Ctail and Cmirror. On the flat macro the fast-range delay at tt is 5.15 ns (signoff sim of the delay bench), against 4.86 ns with the drawn blocks and no top-level wiring.
   * - R17
     - A planted fault that crosses OP and OM at the second stage makes OUT high at the foot of the trip ramp, and ``trip.ctl`` stops the run with an error, which is no catch.
     - high
     - The macro's fault exchanges the FAST and DCM pins on their straps, in the script and the netlist alike, so LVS still matches and FAST high runs the discontinuous range.
     - ``macro_delay_fast`` in ``signoff/macro.toml`` and its fault ``fast_dcm_straps``
     - The row is met and the fault is caught on its figure (signoff run of ``signoff/macro.toml``). The second stage's own fault swaps its pair's gates, and its row gives the stage the rest of the hold when X moves the wrong way, so that fault is also caught on a figure (29.4 to 30.2 ns against 1.5 ns).
   * - R18
     - With the cell and the second stage to one side of the preamplifier, OP would cross the whole block and OM need an equal detour, about 60 um or 7 fF each.
     - medium
     - The cell and the second stage sit on the preamplifier's axis, and OP and OM run as mirror images. The script measures both routes from its own wires and stops when they differ.
     - the macro script's route check, the wiring that ``make macro`` prints
     - Routes equal on every metal (79.9 um of metal 4 each), wiring 9.07 and 8.97 fF, 1.2% apart but over the 6 fF budget, since the preamplifier's outputs leave it at its load heads, 23.4 um off the axis. The first routes up the preamplifier's two ends let OM alone cross its OUT line (0.205 fF from OUT into OM), which peaked the zout bench's gain by 2.33 dB at ss_hot. The kept routes cross it alike (0.111 and 0.117 fF) and show no peaking. The misses stand open in ``signoff/pending``.
   * - R19
     - The CPU plan took its saving from trip searches that are a small part of the time, and left out the new block configurations and the macro's serial steps.
     - medium
     - The model bench fits only the range that its row names, the delay bench's first hold is shorter, the offset and hysteresis searches are shorter, and the small configurations run beside ``signoff/narzcd.toml``.
     - the wall time that ``.ci/run`` prints
     - See the wall time in ``signoff/pending`` or the README. The offset runs went from 2112 to 525 time points and the hysteresis runs from 8352 to 3267, with the figures unchanged within the old step (signoff sim at the four corners).
   * - R20
     - A second-stage pair in one row A B B A B A A B cannot share one diffusion, and drawn apart it adds junction on X.
     - low
     - The pair is drawn in two rows, A B B A over B A A B.
     - the second stage's centroid and column checks, the stage2_x row
     - Centroids equal to the grid. A B B A over A B B A has equal centroids too, so the script also checks that every column holds one finger of each device. The two-row pair's extra drain strip costs 0.045 ns of fast-range delay at ss_hot, while the drawn stage as a whole costs 0.56 ns against its schematic, over the 0.3 ns allowed, and stands open in ``signoff/pending``.

Control block
-------------

The reviewer found the control block's sequences sound: the reserved code keeping the setting in force, the counter's restart on every accepted write, the reset state and READY's 2.56 us against the settling of the bias lines. Each is held by a row, and the figures come from ``signoff run`` on ``signoff/narzcd.toml`` in the last whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 14 40 22 24

   * - Row
     - What it covers
     - Run
     - Result
   * - logic_bench
     - Every code, writes during a count at its first, middle and last cycle, the reserved code while ready and during a count, writes of the setting in force, back-to-back writes, resets during a count and while idle, and 300 random writes and resets, against a reference model of the register and a behavioural narzcd whose OUT is unknown for 1.5 us after a change of its pins
     - logic bench, RTL in Icarus with the kit's clock-gate model
     - 0 failures in 45,466 cycles. The planted fault (a write during the count does not restart it) gives 2870.
   * - logic_reset
     - 32 power-ups with fixed seeds, every input unknown and then wandering between unknown and random values around an asynchronous reset
     - logic bench, RTL in Icarus
     - 0 outputs unknown or floating once reset is asserted
   * - flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_violations
     - The routed block at 100 MHz with a derate of 0.95 early and 1.05 late, at ss, 100 C, 1.60 V and ff, -40 C, 1.95 V
     - flow bench, the kit's stock OpenROAD flow on sky130hd
     - Setup 4.846 and 4.980 ns, hold 0.625 and 0.155 ns, no routing violation
   * - idle_current
     - R14
     - flow bench, report_power at tt with simulated activity
     - 0.720 uA
   * - ready_margin
     - READY against the transistors: the RTL in Icarus through d_cosim drives the flat extracted macro's static pins, through every change between the three ranges and a change of code
     - range_change bench, four corners, both common modes and both signs of the overdrive
     - 1.15 to 1.51 us on the flat extracted macro, least at ss_hot from the fast to the discontinuous range, where the bias lines settle in 1.41 us. READY rises exactly 128 clock edges after every write and 130 after reset release.

