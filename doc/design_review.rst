Design review
=============

The plan of the quantizer was reviewed by reading, before the slice was designed. The table
keeps each finding with the fix the project adopted and the test or run that covers it. Where
the covering test belongs to a later build step, that step is named, and the open item stands
in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 °C and 1.08 V both devices of a swapper gate are in weak inversion near
       0.55 V, so the gates of slice 3 are still millivolts off their tap at the next edge.
     - high
     - ri is retimed at the falling edge and the slice has separate ri and rq pins, so the
       swapper has the whole reset phase. Sizing, wells that follow the signal and the full
       window are tried in the swapper settling study.
     - Decision and threshold benches at the cold crossing at slices 1, 2, 3, 14 and 15, the
       study in Input swapper settling, and the transmission-gate table of Device tables
       (184 kΩ for 1 µm at 0.552 V). Both benches miss there
       (``build:step:crossings:decision_cold`` and ``build:step:crossings:dem_mean_cold``).
   * - R2
     - The 50 Ω reference buffers shrink the ladder span, which looks like a 22 mV threshold
       error at the end slices.
     - high
     - Every threshold and test level is read against a DC operating point of the same netlist
       with the clock stopped.
     - Decision and threshold benches: each reads the tap difference from an operating point
       with the clock low. The transfer and array benches follow in build step 5.
   * - R3
     - Kickback recovery follows the slowest mode of the whole ladder, not one tap.
     - medium
     - ri changes at the falling edge, and the sizer bounds the segment with a distributed
       ladder model.
     - Array bench with full-scale steps and r toggling, build steps 3 and 5.
   * - R4
     - Each pair sees half of the input, so each pair's offset counts twice.
     - medium
     - Input devices of 3 µm² (10 µm by 0.3 µm), about twice the area of the first plan.
     - Threshold bench with 40 samples (``offset_sigma``, 7.19 mV) and the hand calculation
       from the fitted Pelgrom coefficients that ``make test`` holds it to (8.40 mV), both in
       Threshold bench.
   * - R5
     - A common-mode error between input and ladder moves both DEM thresholds the same way.
     - high
     - The array brings out vmid and the threshold bench runs off vmid.
     - Threshold bench, whose ``dem_mean`` figure takes the mean at vmid + 1 mV and vmid - 1 mV.
       It measures 1.25 mV per mV at tt and 2 mV per mV at the cold crossing.
   * - R6
     - A fault planted before its catching row passes breaks the faults check.
     - medium
     - A fault lands with the landing in which its row first passes. The inverted_output_r
       patch is written and turns the decision time at tt to 99 ns, and its entry waits for
       the decision-time row, which still misses at ss_hot.
     - ``build:fault:inverted_output_r`` stays on the pending list.
   * - R7
     - CI would overrun 60 minutes on 2 cores.
     - high
     - Short benches, transfer at r = +1 only, and a measured time for each extracted bench.
     - CI budget, with the decision bench timed in this landing.

Cases of the second review
--------------------------

Each case below held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - S1
     - No row counts output codes while r changes, so a driver that retimes rq on the wrong
       edge inverts half of all codes and every row still passes.
     - Not built yet. The array bench must count wrong codes with pseudorandom r, with r at
       its setup and hold limits and y read at both capture edges, at every corner.
     - ``build:cell:flash17:codes_with_r``
   * - S2
     - A ramp of ±1 mV around the static thresholds clips any toggling error above 1 mV, and
       two window edges can cancel in the mean.
     - Fixed. The slow ramp under r toggling turns at each crossing and runs on beyond the
       ±1 mV window when it finds none, and the bench prints 99 mV for the mean if a ramp still
       ends without a crossing. The mean is taken from the two ramp thresholds, never from
       window edges.
     - Threshold bench and its tests
   * - S3
     - A decision bench that only runs the opposite previous sign misses the swapper residue
       that opposes a decision of the same sign.
     - Fixed. The decision bench steps its input at the falling edge and runs both previous
       full-scale signs, both overdrive signs, and r held and changed, 16 cases, and prints
       the slowest. At ss_hot cases of both previous signs fail, the same-sign case with r
       changed among them.
     - Decision bench, every corner
   * - S4
     - The DEM mean is taken only at vmid + 1 mV, so a slice error of the other sign is hidden.
     - Fixed. The threshold bench takes the mean at vmid + 1 mV and vmid - 1 mV and prints
       the larger in magnitude, with its sign.
     - Threshold bench and its tests, ``dem_mean`` row
   * - S5
     - The dem_mean budget adds 1.3 mV per mV of common-mode error, the typical figure, while
       the cold crossing gives 1.7 mV per mV and 2.2 mV in all.
     - Measured. Without mismatch the threshold bench gives a DEM mean of +2.39 mV, -1.85 mV,
       -2.43 mV and -2.93 mV at slices 2, 3, 14 and 15 at ss, -40 °C and 1.08 V.
     - ``build:step:crossings:dem_mean_cold``

Findings from simulating the first drawn slice
----------------------------------------------

These came from the project's own benches on the slice of the first drawing and are described
with their runs in the design review of the plan. The slice circuit study answers them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - At ss and 1.08 V the floating tails carry the previous input into the next decision,
       and the slice decides wrongly after a full-scale cycle at -40 °C and 27 °C.
     - high
     - A 1 µm PMOS precharges each tail to vdd while clk is low.
     - Study run ``chosen``: every case right at ss, 1.08 V, -40 °C and 27 °C at slices 1, 8
       and 16, the slowest 1.025 ns at -40 °C, over the 1.0 ns that the crossing row would
       hold (``build:step:crossings:decision_cold``).
   * - R10
     - Sixteen slices kick the ladder 44 mV off at the next rising edge at tt, because the
       100 fF filters slow the ladder about fivefold.
     - high
     - Filters of 25 fF, and 50 Ω ladder segments in the benches.
     - Kick bench and study run ``chosen``: 20.2 mV at tt, 25.7 mV at ss_hot and 17.4 mV at
       ff_cold. The kickback row stays pending until the ladder issue sizes the segment.
   * - R11
     - The mean of the two DEM thresholds strays up to 5.75 mV at slice 1 and 9 mV at slice 8,
       because the input swapper is outside the chop and recovers the tail kick unequally.
     - high
     - A 4x wider swapper (8 µm devices) halves the spread. Sampled gates, channel-charge
       dummies and a core with grounded input sources were tried and failed the decision.
     - Study run ``chosen``: 25 of 40 samples outside ±2 mV at slice 1 and 12 of 40 at slice 8,
       the worst +5.88 mV and +5.96 mV (``flash17:spec:dem_mean``).

Review of the slice circuit study
---------------------------------

A reviewer who read only the issue, the specification, the findings above and the change ran
the benches on the chosen circuit at corners and crossings that the study had left out. The
figures are from the reviewer's runs on the circuit before its ri inverter grew, and from the
study driver after the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - V1
     - At ss, 1.08 V and -40 °C the slice decides 3, 7, 7 and 3 of 16 cases wrong at slices 2,
       3, 14 and 15, which the study had not run.
     - Partly fixed by the ri inverter (V8): 1, 5, 5 and 1 wrong, and 1 wrong at slices 3 and
       14 at 27 °C. The remaining cases follow from a threshold 3.9 mV to 4.9 mV off its tap
       without mismatch (V2).
     - Study run ``chosen --benches decision --conditions ss_cold,ss_27 --slices 2,3,14,15``,
       ``build:step:crossings:decision_cold``
   * - V2
     - Without mismatch the DEM mean at the cold crossing is +2.5 mV at slice 1 and about
       ±5 mV at slices 3 and 14, and at tt, ss_hot and ff_cold slice 1 already sits at about
       +1.8 mV. After the fix of V8 these are +2.25 mV and ±4.75 mV at the cold crossing, and
       +1.75 mV, +1.87 mV and +1.59 mV at tt, ss_hot and ff_cold.
     - Open. The common-mode term of Design review R5 and the un-chopped kick residue add at
       the weak swapper voltages.
     - Study run ``chosen --benches threshold --nominal``, ``build:step:crossings:dem_mean_cold``
       and ``flash17:spec:dem_mean``
   * - V3
     - The design review claimed that the wider swapper halves the DEM spread, against a
       figure of the plan's review taken with another bench.
     - Fixed. The study compares its own runs: sigma 3.86 mV (``landed``, 8 samples) against
       2.19 mV (``chosen``, 40 samples) at slice 1.
     - Slice circuit study, Attempts
   * - V4
     - The study document held a placeholder instead of its table of attempts, and three claims
       had no run behind them.
     - Fixed. Every attempt is listed with its figures and the name the study driver runs it by.
     - Slice circuit study
   * - V5
     - The pending list still carried the figures of the landed slice.
     - Fixed in this landing.
     - ``signoff/pending``
   * - V6
     - The kick command exited 0 when the figure missed the kickback row.
     - Fixed. It exits 1 after printing a missed figure and 2 when it cannot measure, and the
       test just past the limit expects 1.
     - Kick bench tests
   * - V7
     - Holding the input at full scale while r toggles gives 21.1 mV at tt, more than the
       bench's alternating input (20.2 mV), because the bench locks r to the input sign.
     - Noted. The bench keeps the stimulus the issue gives, and the study quotes both.
     - Reviewer's run ``kick_const_tt_plus``
   * - V8
     - The ri inverter of the first drawing drove four times more swapper gate than before, so
       rib lagged ri by 118 ps to 132 ps at tt and up to 228 ps at the cold crossing, and both
       gates of a pair briefly joined the input to the tap.
     - Fixed. The inverter is 4 µm and 8 µm wide, rib follows ri by 45 ps at tt and 66 ps at the
       cold crossing, and the kick fell from 20.2 mV to 16.5 mV at tt.
     - Study run ``chosen`` against ``chosen_small_ri``
   * - V9
     - The tail precharge raises the slice's supply current at tt by 13 %, about 0.2 mW for
       sixteen slices.
     - Accepted. The power row belongs to the array bench.
     - ``flash17:spec:power``
   * - V10
     - The study driver's offset sigma is the spread about the mean, not about zero.
     - Fixed in its description. About zero the chosen slice's figure at slice 1 would be
       about 0.2 mV higher.
     - Study driver tests
