Slice circuit study
===================

The slice keeps its StrongARM core with two NMOS input pairs and separate tails. The study
changed its input network and the ladder that the slice benches assume:

* a 1 µm PMOS on each tail holds it at vdd while clk is low (tail precharge),
* the filter capacitors on vinp, vinn, refp and refn are 25 fF (1 µm by 2 µm NMOS) instead of
  100 fF, behind the same 500 Ω of rppd,
* every device of the input swapper is 8 µm wide in 4 fingers instead of 2 µm, and
* the benches' ladders have 50 Ω segments (rppd 8 µm by 1.27 µm) instead of 100 Ω, so each
  ladder carries 235 µA from its 0.9 V and 0.5 V references (0.40 V across 32 segments and the
  two 50 Ω buffers), 0.56 mW for both ladders counted at vdd.

The slice pitch grew from 15.5 µm to 17.0 µm to hold the wider swapper, which leaves the area to
the compact drawing. Everything else is as in Comparator slice.

Targets and figures
-------------------

Each figure below comes from the schematic, run by the study driver on the chosen circuit:

.. code-block:: console

   $ python3 -m athwartflash.benches.study chosen --dir build/study

This runs the decision bench at 6 conditions and 3 slices, the threshold bench with seeds 1 to
40 at the taps of slices 1 and 8 at tt, and the sixteen-slice kick bench at tt, ss_hot and
ff_cold, 101 runs in 364 s on 8 cores (run of 22 December 2026 on the working tree that this
landing commits).

.. list-table::
   :header-rows: 1
   :widths: 34 28 12 26

   * - Target
     - Figure
     - Limit
     - Status
   * - Offset sigma, 40 samples, slice 1 and slice 8
     - 9.15 mV and 8.64 mV
     - 10 mV
     - met
   * - DEM mean, 40 samples, slice 1
     - 25 of 40 outside, worst +5.88 mV, sigma 2.18 mV
     - ±2 mV
     - missed
   * - DEM mean, 40 samples, slice 8
     - 12 of 40 outside, worst +5.96 mV, sigma 2.08 mV
     - ±2 mV
     - missed
   * - Decision, tt, slices 1, 8, 16
     - all right, slowest 0.464 ns
     - 1.0 ns
     - met
   * - Decision, ss_hot
     - all right, slowest 0.749 ns
     - 1.0 ns
     - met
   * - Decision, ff_cold
     - all right, slowest 0.304 ns
     - 1.0 ns
     - met
   * - Decision, ss, 1.08 V, -40 °C
     - all right, slowest 1.025 ns (1.013 ns at slice 8, 1.020 ns at slice 16)
     - 1.0 ns
     - missed by 25 ps
   * - Decision, ss, 1.08 V, 27 °C
     - all right, slowest 0.861 ns
     - 1.0 ns
     - met
   * - Decision, ff, 1.08 V, 125 °C
     - all right, slowest 0.451 ns
     - 1.0 ns
     - met
   * - Sixteen slices on the ladder, tt
     - 20.19 mV
     - 6.25 mV
     - missed
   * - Sixteen slices on the ladder, ss_hot
     - 25.70 mV
     - 6.25 mV
     - missed
   * - Sixteen slices on the ladder, ff_cold
     - 17.43 mV
     - 6.25 mV
     - missed

The decision cases use the corner's resistor model (wcs at ss, bcs at ff). The offset sigma is
the population standard deviation of the 40 static thresholds at r = +1. The DEM mean of a
sample is the larger in magnitude of its means at vmid + 1 mV and vmid - 1 mV.

How the figures are made
------------------------

The study driver builds each candidate from the slice circuit and the design file, applies the
candidate's edits (for example a precharge device or a wider swapper) and writes a netlist of
its own. It then runs the project's benches, unchanged, with the ladder segment of the
candidate:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - Use in the study
   * - decision
     - 16 cases each at slices 1, 8 and 16, at tt, ss_hot, ff_cold, ss 1.08 V -40 °C, ss 1.08 V
       27 °C and ff 1.08 V 125 °C. A case is wrong when y is wrong at the next rising edge.
   * - threshold
     - At the taps of slices 1 and 8 at tt, with the kit's mismatch library and seeds 1 to N.
   * - kick
     - Sixteen slices on both ladders, full-scale input alternating every cycle and r toggling,
       the worst tap error 10 ps before each of 4 rising edges after 3 warmup edges.

You can run any attempt below by its name, and restrict the benches, conditions and seeds
(``--benches``, ``--conditions``, ``--seeds 1-8``). Screens use seeds 1 to 8, so their offset
and DEM figures are rough.

Mechanisms
----------

The study started from the three findings on the landed slice (Design review, R8, R10 and R11)
and probed node voltages in the decision bench before each remedy.

Tail kick
   When a tail turns on, the channels of its input devices form and draw their charge through
   the gates. At tt, slice 8, the four gates drop by about 200 mV in common mode within 50 ps
   and recover through the swapper during the integration. The recovery differs between the
   direct and crossed switches, which DEM does not chop, so the residue appears in the DEM mean.
   This is why a stronger swapper shrinks the DEM spread.

Memory
   With a floating tail, the tail creeps up during the reset phase at a rate set by the
   previous input, and the gates follow it. The precharge fixes the tail at vdd instead, which
   removes the wrong decisions of the cold crossing at slices 1 and 16 but enlarges the tail
   kick.

Tap recovery and feedthrough
   At slice 8 of the landed slice, with one slice on a 100 Ω ladder, refp behind its filter is
   still 3.7 mV high 50 ps before the sampling edge after an r toggle, because the 100 fF filter
   and the ladder's 850 Ω at the middle tap recover slowly. With sixteen slices the error at
   the next edge has the same sign at every edge. Each toggle carries gate charge between the
   input and the taps, so the swapper acts as a switched capacitor between them and shifts the
   taps by a steady amount at a full-scale square wave. The sixteen-slice error therefore grows
   with the swapper's capacitance and the ladder's resistance, and 50 Ω segments are the
   largest that the 25 fF filters and a 2 µm swapper nearly allow.

Common mode
   Without mismatch, the chosen slice's threshold at slice 1 moves about 1.3 mV per mV of input
   common mode at both r, as Design review R5 predicts from the pairs' transconductance ratio.
   With the input 1 mV above vmid, this alone puts the DEM mean near +2 mV, so the mismatch part
   has almost no room at slice 1.

Attempts
--------

Each attempt is named as the study driver knows it. The screens ran the decision bench at tt
and at ss 1.08 V -40 °C (all six conditions for the 50 Ω attempts), and the threshold bench
with seeds 1 to 8.

ATTEMPTS_TABLE

What remains
------------

DEM mean
   The residue of the tail kick needs about a sevenfold cut to keep every sample of 40 within
   ±2 mV beside the common-mode term. The swapper's relative mismatch only falls with the
   square root of its area, while its capacitance, the charge it moves into the ladder and the
   drive on ri grow with its width. Sampling the gates removes the residue (sigma 1.7 mV and
   0.4 mV with 8 samples) but leaves each held gate to follow its falling tail, so the pair
   loses its overdrive and the decision fails. Dummy devices that cancel the channel charge,
   and a core whose input sources sit on vss, both failed the decision bench. The row stays on
   the pending list with the chosen circuit's figures.

Sixteen-slice kick
   The chosen circuit misses at 50 Ω segments by a factor of three to four. 25 Ω segments would
   roughly halve the error and double the ladder power to about 1.1 mW, which the power row
   cannot hold beside sixteen slices. The ladder issue sizes the segment with the array's own
   bench, and the kickback row stays pending.

Decision at the cold crossing
   The chosen circuit decides every case right at ss, 1.08 V and -40 °C, 13 ps to 25 ps later
   than 1.0 ns. A 12 µm swapper loads itself and decides 2 of 16 cases wrong at slices 1 and 16.
   The crossing stays listed with this figure.
