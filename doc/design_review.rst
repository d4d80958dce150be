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
       (184 kΩ for 1 µm at 0.552 V). With the static preamplifier and the common mode at
       0.80 V both benches meet there in the schematic, and the decision still misses after
       extraction (``build:step:crossings:decision_cold``).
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
     - Measured on the slice before the preamplifier: without mismatch the threshold bench gave
       a DEM mean of +2.39 mV, -1.85 mV, -2.43 mV and -2.93 mV at slices 2, 3, 14 and 15 at ss,
       -40 °C and 1.08 V. The static preamplifier brings these within -0.87 mV to +0.46 mV after
       extraction.
     - Study runs nominal and ext_nominal (Slice circuit study)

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
     - Study run ``chosen`` of that study: 25 of 40 samples outside ±2 mV at slice 1 and 12 of
       40 at slice 8, the worst +5.88 mV and +5.96 mV. The static preamplifier closed the row
       (``dem_mean`` in sign-off).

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
     - The common-mode term of Design review R5 and the un-chopped kick residue added at the
       weak swapper voltages. The static preamplifier removed both.
     - Closed by the static preamplifier: study runs nominal and ext_nominal (Slice circuit
       study), and ``dem_mean`` in sign-off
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

Findings of the preamplifier plan
---------------------------------

R12 to R16 came from simulating the slice of the circuit study and two front-end probes, and
R17 to R20 from reading the preamplifier plan once more. They are described with their runs in
the design review of the plan. The static preamplifier of Comparator slice answers them, and
its figures are in Slice circuit study.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A fresh mismatch draw gave an offset sigma of 12.4 mV at slice 1, so the 10 mV row was
       met only by the fixed seeds.
     - high
     - Pairs of 6 µm by 0.5 µm behind a preamplifier, with a design figure of 6.22 mV from the
       hand calculation.
     - Threshold bench with seeds 1 to 40 and 301 to 340 in the study, ``offset_sigma`` after
       extraction, and ``make offset``.
   * - R13
     - The DEM mean missed ±2 mV at slices 1 and 8, also in a fresh draw, and the swapper drive
       took a third of the power row.
     - high
     - The static preamplifier keeps the latch's kick out of the swapper, which the chop then
       contains.
     - ``dem_mean`` after extraction, which left the pending list, and the threshold bench at
       slices 1 and 8 in the study.
   * - R14
     - The probe of a static preamplifier left a wrong case at the cold crossing at slices 1 and
       16, an offset sigma at the limit, and power.
     - high
     - Built as the slice: two pairs with current-source tails, rppd loads, an equalizer, a
       single-pair StrongARM and a bias pin.
     - Every bench of the study on ``chosen`` and ``schematic_timing``.
   * - R15
     - At an input common mode of 0.70 V and 0.75 V the swapper does not settle the lowest gate
       at the cold crossing.
     - high
     - The input common mode is 0.80 V and the ladders span 0.60 V to 1.00 V. The integrator's
       outputs then swing from 0.60 V to 1.00 V and keep 80 mV of headroom at 1.08 V, against
       180 mV at 0.70 V.
     - Study attempts ``cm70`` and ``cm75`` at the cold crossing, and the integrator's swing row
       when the integrator is sized (``build:cell:integrator``).
   * - R16
     - The power row is tight at ff_cold even with random r.
     - high
     - Measured with a fixed-seed pseudorandom r and with r toggling every cycle. It misses.
     - Power bench in the study, ``flash17:spec:power`` with its attempts.
   * - R17
     - The ladder model leaves out each slice's load on its tap, and the crossed and direct
       gates of a node conducted together at a toggle.
     - high
     - Non-overlapping controls (a NAND and a NOR with their drivers) and the kick bench with
       sixteen schematic slices and their wells. The segment is the ladder issue's choice.
     - Kick bench in the study, ``flash17:spec:kickback`` and the ladder issue.
   * - R18
     - The preamplifier's gain at the decision is set by its integration window.
     - high
     - The probe bench reads the gain at the rising edge against the release of the equalizer.
     - Probe bench in the study, and the latch term of the hand calculation, which divides by
       the probed gain.
   * - R19
     - After a full-scale fall the pair on the low taps is starved until its common source
       recovers.
     - medium
     - The probe bench reads the recovery of the low pair's common source against the release,
       and the tail's drain voltage at the cold crossing.
     - Probe bench in the study. After extraction the recovery misses (D3).
   * - R20
     - vmid carries the kick of ladder P into the integrator's common mode.
     - medium
     - Left to the ladder and array issues, whose array bench sees the kick.
     - ``build:cell:flash17``

Findings from the drawing
-------------------------

These came from extracting the drawn preamplifier slice and running the project's benches on
it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - D1
     - With the delay source that times the schematic (4 µm by 1 µm), the extracted slice never
       releases its equalizer, and the threshold bench reads 56.7 mV of offset sigma. The delay
       node carries 9.3 fF of wiring against about 4 fF of devices.
     - The row-and-channel drawing took a 16 µm source, which released the equalizer 0.72 ns before
       the rising edge after extraction at tt. The compact drawing carries 4.0 fF on the node and
       takes a 6 µm source, which releases about 0.45 ns before the edge (Comparator slice,
       Equalizer). The study still runs the schematic with the 4 µm source (``schematic_timing``).
     - Probe bench on the extracted slice, ``flash17:spec:decision_time``
   * - D2
     - The crossovers of pn and of outn put one partner nearer the clk track than the other
       (0.074 fF and 0.069 fF), which gave the extracted slice a threshold of +3.6 mV without
       mismatch and wrong decisions at 1 mV.
     - Fixed. Crossovers prefer channels without clocked wires, clocked wires take the lowest
       tracks, and two empty tracks separate them. The threshold without mismatch is -0.37 mV
       at slices 1 and 8 at tt after extraction.
     - Layout tests on the crossovers, and the slow test that extracts the drawing and compares
       each clocked net's coupling to the partners (largest difference 0.037 fF, clk to outn
       and outp).
   * - D3
     - After extraction the low pair's common source recovers 0.83 ns after the falling edge at
       tt, 0.26 ns after the equalizer's release, because its wiring (7.6 fF) doubles its
       capacitance, and the gate nodes carry 13 fF to 19 fF of wiring. The slice then remembers
       the previous input.
     - The compact drawing halves the gate nodes' wiring (7.0 fF to 7.2 fF) and brings sa and sb
       to 5.4 fF and 4.7 fF, and every decision case is right after extraction. ss_hot still takes
       1.245 ns (``flash17:spec:decision_time``).
     - Decision and probe benches on the extracted slice in the study
   * - D4
     - Magic's extraction rules for the kit give no capacitance between an n-well and the
       substrate, so the extracted netlist leaves out about 25 µm² of well on each gate node.
     - The extraction is run with the kit's n-well diode added for each drawn well (``make
       extracted-wells``).
     - ``build:step:extracted_wells`` (a tool item), and the study's runs on the extracted slice
   * - D5
     - The slice is 127 µm tall, 2,159 µm² at a 17 µm pitch, so eighteen slices take
       38,900 µm² against the array's 25,000 µm².
     - The compact drawing is 55.5 µm tall, 943.5 µm², so eighteen slices take 68 % of the area
       row. The 700 µm² target is not met.
     - ``flash17:spec:area``
   * - D6
     - The spines of pn and pp ran in neighbouring columns over five rows and coupled 12.8 fF,
       which slowed the preamplifier's differential output. Sign-off's offset sigma was
       9.25 mV, and 6 of 40 samples found no DEM crossing with r toggling.
     - Fixed. Partners' spines on one side keep 1.5 µm apart, and the coupling is 4.8 fF.
       Sign-off gives 8.06 mV and every DEM mean within -0.91 mV to +0.29 mV.
     - Layout test on partner spines, ``offset_sigma`` and ``dem_mean`` in sign-off
   * - D7
     - eqb carries 37 fF after extraction against about 10 fF in the schematic, and the 1 µm NAND
       that drives it released the equalizer over about 0.4 ns (also the reviewer's V1).
     - The NAND is 2 µm and 4 µm and the eq inverter 2 µm and 4 µm. With the wells added, the
       extracted slice then decides 1 and 3 of 16 cases wrong at tt at slices 1 and 8, and 6 and
       6 at ss_hot, against 5, 6, 8 and 8 with the 1 µm driver on the same drawing. The larger
       driver costs about 0.25 mW for sixteen slices (3.036 mW against 2.781 mW at tt).
     - ``flash17:spec:decision_time``, and the study driver with ``--benches decision
       --conditions tt,ss_hot --slices 1,8`` on each extraction

Findings of the compact drawing
-------------------------------

These came from extracting the steps of the compact drawing and running the decision and
threshold benches on each (Comparator slice, Decision time).

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - C1
     - The first routing ran bias beside cp and dn, 7.2 fF and 6.4 fF. Each r toggle moves both
       controls the same way, so it kicked both tails' current with the sense of the toggle. The
       pairs' output common mode differed by 150 mV between the two r states, the latch saw a
       memory of about 8 mV, and sign-off found no DEM crossing in 29 of 40 samples.
     - Fixed. The router keeps bias off the tracks beside every switching net, which leaves
       crossings of about 1.6 fF. Sign-off gives every DEM mean at tt within -0.625 mV to
       +0.375 mV, an offset sigma of 8.56 mV at tt, and no wrong decision case.
     - ``dem_mean`` and ``decision_time`` in sign-off, and the layout test of the quiet nets
   * - C2
     - Crossovers of outn and outp that saw different surroundings (the latch's tail 0.10 fF to
       0.18 fF nearer one partner, xn and xp 0.09 fF) moved the threshold without mismatch to
       +1.1 mV to +2.4 mV, and 9 of 16 decision cases went wrong.
     - Fixed. Both crossovers lie over the StrongARM's pair in a band that every other net keeps
       out of, on alternate tracks with their spans exchanged. The threshold without mismatch is
       -0.125 mV.
     - The slow layout test that compares the partners' coupling to clocked nets and to tail,
       xn and xp
   * - C3
     - At ss_hot the preamplifier brings 0.6 mV to 1.2 mV to the latch at the edge, and the
       slowest case takes 1.245 ns. An earlier release gives more gain but brings back wrong
       cases.
     - Open.
     - ``flash17:spec:decision_time``, ``build:step:crossings:decision_cold``

Findings of the equation sizer
------------------------------

These came from drawing, extracting and signing off the slices that the equation sizer proposed
(Equation sizer, The sizer's slice).

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - S1
     - The clock's falling edge pulls the bias line down through about 15 fF of coupling in the
       drawing. With 2 µm tails and a 4 µm delay source the line fell by 150 mV at tt, the delay
       source nearly stopped and the equalizer never let go: offset sigma 60.5 mV after extraction.
     - The release equation runs the delay source on the kicked bias and its recovery through the
       bench's diode, and the drawing file holds the coupling. The array's bias cell and the compact
       drawing must keep the clock off the bias line.
     - Equation sizer (attempt 1), the bias cell of the array compiler, the compact drawing
   * - S2
     - Slices with pairs of 11 µm and 12 µm and an earlier release than the hand-sized slice lose the
       DEM mean after extraction (no crossing under r toggling in 15 to 24 of 40 samples), and their
       offset sigma exceeds the sizer's prediction by 15 % and 41 %.
     - The design file keeps the hand-sized slice. The sizer's settling criteria must hold at the
       sign-off corners before its slice can replace it.
     - ``build:step:sizer`` and its band misses
   * - S3
     - The release equation places the hand-sized slice's release at 0.82 ns after the falling edge at
       tt, and its extraction releases at about 0.55 ns. Its offset prediction is 0.68 times the
       measured sigma because of it.
     - Open. The kick's size on the hand-sized slice's drawing was not probed.
     - ``build:step:sizer`` (offset sigma band)

Review of the preamplifier slice
--------------------------------

A reviewer who read only the issue, the specification and the change ran the benches on the
design file, on ``schematic_timing`` and on the extracted slice with its wells, at corners,
process skews, bias currents and common modes that the study had left out. Its scripts and
figures are kept with the review's runs and were not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - V1
     - The extracted slice with its wells decides 4, 6 and 4 of 16 cases wrong at tt at slices
       1, 8 and 16, and 2 to 8 of 16 at ss_cold, ss_hot and ff_cold. eqb rises slowly on its
       extracted load (0.99 V 0.8 ns after the falling edge), and the low pair's common source
       still drifts when the equalizer lets go. A threshold pair that passes after extraction
       does not show this, because its bench never steps the input by full scale.
     - Open, as D1 and D3. The eqb driver is stronger (D7), and the study runs the decision bench
       on the extracted slice.
     - Study run ext_benches, ``flash17:spec:decision_time``
   * - V2
     - With the bias 20 % high (12 µA) ``schematic_timing`` decides the slowest case in
       1.197 ns at slice 1 and 1.163 ns at slice 16 at ss_cold. The outputs' common mode falls
       to 0.86 V, and a residue of about 1.3 mV nearly cancels the input.
     - Open. The array's bias cell must hold its current within a tolerance that this sets, or
       the loads must track the bias.
     - The bias cell of the array compiler
   * - V3
     - The decision measurement reads y alone, so in the four cases where y is already right
       before the edge a latch that never resolves reads 0.000 ns.
     - Open, listed as a failing test.
     - ``test_latch_that_never_resolves_is_not_a_decision`` (expected to fail)
   * - V4
     - The threshold moves 0.10 mV per mV of input common mode at tt and 0.14 mV per mV at
       ss_cold, at both r, so DEM does not remove it. The specification's ±1 mV costs
       0.14 mV, and 14 mV of common-mode error would use up the whole ±2 mV row.
     - Accepted with that budget for the integrator's common-mode row.
     - ``build:cell:integrator``
   * - V5
     - The gain at the edge is only 0.8 to 1.4 at the hot corners, and the offset sigma at
       ss_hot was checked on 6 seeds (7.74 mV).
     - Open. The full Monte Carlo characterisation runs the offset at every corner.
     - ``build:step:monte_carlo``
   * - V6
     - pp and pn reach 1.38 V on the 1.2 V supply about 0.2 ns after the falling edge in the
       schematic (1.31 V after extraction). The reset of xn and xp couples through the latch's
       input devices, and the equalizer PMOS drains are forward biased by up to 0.18 V, which
       adds to the recovery of V1.
     - Open, low. The probe bench could report the peak of pp and pn after the falling edge.
     - Reviewer's run on the decision bench at tt, slice 1

The reviewer found no wrong case at ss 1.32 V -40 °C, ff 1.08 V -40 °C, fs and sf at 1.08 V
and -40 °C or 125 °C, with the bias at 8 µA or 12 µA at tt, ff_cold and ss_hot, or after a
0.5 V differential overload, all on ``schematic_timing``. The swapper controls never overlapped
at ss, ff, fs and sf cold (both PMOS of a node see at most 1 mV of drive at once), and the
static current with the clock stopped high equals the one with it stopped low.
