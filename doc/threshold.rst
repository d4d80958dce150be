Threshold bench
===============

The threshold bench measures the two thresholds of one slice, at r = +1 and at r = -1, in one
ngspice transient. The slice sits at the taps of slice 1, each driven through the ladder's
Thevenin resistance (94 Ω with the benches' 50 Ω segments) with 30 fF of tap capacitance, and the input comes through 300 Ω and
200 fF on each side, as in the decision bench. Every threshold is read against the tap
difference of an operating point of the same netlist with the clock stopped, and the input
common mode sits 1 mV above or below vmid (0.80 V). The deck is ``benches/threshold.sp``, written
by ``python3 -m athwartflash.benches.threshold deck``, and its post script prints the figures
that ``signoff`` judges.

How it searches
---------------

Four searches run side by side, each held by a behavioural accumulator in the deck that steps
after its own decision. A search's decision is read 100 ps before the next rising edge, and its
next input is applied at the falling edge after that, so a decision may take most of a cycle.

.. list-table::
   :header-rows: 1

   * - Stage
     - Edges
     - r
     - What each search does
   * - Warmup
     - 2
     - toggling
     - Input at the taps
   * - Bisection, r held at +1
     - 18
     - +1
     - Common mode +1 mV and -1 mV interleaved, 9 decisions each, steps from 32 mV down to
       0.125 mV, so the search covers ±64 mV
   * - Bisection, r held at -1
     - 18
     - -1
     - The same at r = -1
   * - Slow ramp
     - 48
     - toggling every cycle
     - Starts 1 mV below its bisection result and moves 0.25 mV per decision, up after a low
       decision and down after a high one, 12 decisions each

The slow ramp crosses the ±1 mV window around the static threshold in its first steps and turns
at the crossing. When the threshold under r toggling lies outside the window, the ramp runs on
towards it, up to 1.75 mV above or 3.75 mV below the static result.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``vos_mv``
     - Static threshold at r = +1, common mode +1 mV, less the tap difference. A bisection that
       never changes its decision prints its window edge, ±64 mV.
   * - ``dem_mean_mv``
     - Mean of the two thresholds under r toggling, less the tap difference, taken at common
       mode +1 mV and -1 mV. The mean of larger magnitude is printed with its sign. If any ramp
       finds no crossing the bench prints 99.

A static threshold is the middle of the highest input decided low and the lowest decided high,
so its resolution is ±0.125 mV. A ramp threshold is the mean of the midpoints at which its
decision changes, with the same resolution. The post script also prints every threshold of the
run, static and under toggling, at both common modes.

Accuracy and cost
-----------------

The transient limits its time step to 50 ps. Runs with 5 ps and 20 ps on the extracted slice at
tt (nominal and mismatch seed 2) gave every threshold within one resolution step of the 50 ps
run, and the 5 ps run takes four times as long. The unit tests compare the static threshold
at r = +1 with an open-loop ramp of 0.1 mV per cycle in a second deck on the schematic, measured
with ngspice's own ``meas`` (1.375 mV against 1.450 mV).

One run simulates 216 ns. Its time on one core is in CI budget.

Results at slice 1
------------------

From ``signoff run`` on the netlist that sign-off extracted from the drawing of the slice circuit
study's chosen circuit, 40 samples at tt with the kit's mismatch libraries, seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Measured
     - Status
   * - Offset sigma without DEM
     - 10 mV
     - 8.66 mV
     - met
   * - DEM mean, every sample
     - ±2 mV
     - -3.38 mV to +3.01 mV, 16 of 40 outside
     - missed

The slice before the study gave 7.19 mV and 28 of 40 outside (-4.13 mV to +4.87 mV). In the
schematic of the chosen circuit, without mismatch, the threshold at r = +1 sits 1.62 mV from the
tap at common mode +1 mV, and the DEM mean is +1.75 mV (Slice circuit study). The rest of this
section and the next describe the slice before the study. Without mismatch its thresholds at
slice 1 were 1.375 mV (r = +1) and 1.875 mV (r = -1) at
common mode +1 mV, and -1.125 mV and -0.625 mV at -1 mV. The common-mode error therefore moved
both thresholds by 1.25 mV per mV, close to the 1.3 mV per mV of the plan, and left 0.75 mV of
the ±2 mV row for everything else.

Where the offset comes from
---------------------------

The runs below switch mismatch off in all but one group of devices by adding ``mm_ok=0`` to
the others in a copy of the extracted netlist. Each was run with
``python3 -m athwartflash.benches.runner threshold --seed N`` at tt.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Samples
     - Offset sigma
     - Sigma of the DEM mean
     - Samples outside ±2 mV
   * - Every device (sign-off)
     - 40
     - 7.19 mV
     - 2.78 mV
     - 28
   * - Input pairs only
     - 40
     - 4.56 mV
     - 0.11 mV
     - 0
   * - Every device but the input pairs
     - 40
     - 6.40 mV
     - 2.98 mV
     - 25
   * - Latch (regeneration nmos and pmos) only
     - 24
     - 7.58 mV
     - 0.08 mV
     - 0
   * - Input swapper only
     - 24
     - 2.51 mV
     - 2.50 mV
     - 15

DEM removes the offset of the input pairs and of the latch, as it should. The stray of the DEM
mean comes from the input swapper, whose transmission gates are in no chop. With r held, each
gate of a pair recovers from the StrongARM's kick through its own switch, and switches that
differ leave the two gates unequal at the sampling edge. At the other r each gate recovers
through a different switch, so the error does not change sign. This is finding R11 of the
design review, now measured at 40 samples.

Hand calculation
----------------

``python3 -m athwartflash.benches.offset`` estimates the offset sigma from the Pelgrom
coefficients that ``make tables`` fits (Device tables, section "Mismatch and Pelgrom fit"), the
device sizes of ``designs/flash_slice.toml`` and an operating point of the two input pairs with
their tails on, at the taps of slice 1. One device's threshold coefficient is the fitted A_VT
divided by √2, because the fit gives the sigma of a pair's difference.

The pairs give 2 √((g_A σ_A)² + (g_B σ_B)²) / (g_A + g_B), where σ_A is the sigma of pair A's
threshold difference. Each pair sees half of the input, so its offset counts twice. The latch is referred to the input through the gain of the integration
phase, V_T (g_A + g_B) / (2 (I_A + I_B)), where V_T is the threshold of a regeneration nmos with
its source at the turn-on point, and g and I belong to one device of each pair.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - g_A, g_B (one device)
     - 1.49 mS, 3.28 mS
   * - I_A, I_B (one device)
     - 152 µA, 628 µA
   * - V_T of a regeneration nmos
     - 0.523 V
   * - Integration gain
     - 1.60
   * - Input pairs
     - 5.44 mV (4.56 mV measured with the pairs alone before the study)
   * - Latch
     - 6.35 mV
   * - Total
     - 8.36 mV (8.66 mV signed off, 1.04 times the estimate)

``make test`` runs this check after sign-off and fails when the signed-off sigma lies outside
0.75 to 1.33 times the hand estimate. A bench that referred the offset to one side of the input,
which is finding R4 of the design review, would be off by a factor of 2 and fail, and so would
a factor of the square root of 2. The fitted coefficient is weighted towards the devices of
L = 0.13 µm, so it overstates the input pairs of L = 0.3 µm by about 20 %. The latch term is the rougher part of the estimate: it
treats both cross-coupled pairs at full weight and ignores the gain that the pairs add while
the latch regenerates.
