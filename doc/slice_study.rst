Slice circuit study
===================

The slice keeps its StrongARM core with two NMOS input pairs and separate tails. The study
changed its input network and the ladder that the slice benches assume:

* a 1 µm PMOS on each tail holds it at vdd while clk is low (tail precharge),
* the filter capacitors on vinp, vinn, refp and refn are 25 fF (1 µm by 2 µm NMOS) instead of
  100 fF, behind the same 500 Ω of rppd,
* every device of the input swapper is 8 µm wide in 4 fingers instead of 2 µm,
* the local ri inverter that drives the swapper is 4 µm and 8 µm wide instead of 1 µm and 2 µm,
  so its complement follows ri by 45 ps at tt and 66 ps at the cold crossing, and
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
ff_cold, 101 runs in 340 s on 8 cores (run of 22 December 2026 on the circuit of this
landing).

.. list-table::
   :header-rows: 1
   :widths: 34 28 12 26

   * - Target
     - Figure
     - Limit
     - Status
   * - Offset sigma, 40 samples, slice 1 and slice 8
     - 9.07 mV and 8.87 mV
     - 10 mV
     - met
   * - DEM mean, 40 samples, slice 1
     - 23 of 40 outside, worst +5.62 mV, sigma 2.19 mV
     - ±2 mV
     - missed
   * - DEM mean, 40 samples, slice 8
     - 11 of 40 outside, worst +6.25 mV, sigma 2.11 mV
     - ±2 mV
     - missed
   * - Decision, tt, slices 1, 8, 16
     - all right, slowest 0.460 ns
     - 1.0 ns
     - met
   * - Decision, ss_hot
     - all right, slowest 0.748 ns
     - 1.0 ns
     - met
   * - Decision, ff_cold
     - all right, slowest 0.303 ns
     - 1.0 ns
     - met
   * - Decision, ss, 1.08 V, -40 °C
     - all right, slowest 1.027 ns (1.003 ns at slice 8, 1.018 ns at slice 16)
     - 1.0 ns
     - missed by 27 ps
   * - Decision, ss, 1.08 V, 27 °C
     - all right, slowest 0.858 ns
     - 1.0 ns
     - met
   * - Decision, ff, 1.08 V, 125 °C
     - all right, slowest 0.449 ns
     - 1.0 ns
     - met
   * - Sixteen slices on the ladder, tt
     - 16.48 mV
     - 6.25 mV
     - missed
   * - Sixteen slices on the ladder, ss_hot
     - 20.37 mV
     - 6.25 mV
     - missed
   * - Sixteen slices on the ladder, ff_cold
     - 14.79 mV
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
and looked at node voltages in the decision bench before each remedy. These probes wrote the
gate, tail and filter nodes of the landed slice at tt and slice 8, and were not kept.

Tail kick
   When a tail turns on, the channels of its input devices form and draw their charge through
   the gates. In the probe the four gates dropped by about 200 mV in common mode within 50 ps
   and recovered through the swapper during the integration. The recovery differs between the
   direct and crossed switches, which DEM does not chop, so the residue appears in the DEM mean.
   A stronger swapper recovers faster and shrinks the DEM spread.

Memory
   With a floating tail, the tail creeps up during the reset phase at a rate set by the
   previous input, and the gates follow it. The precharge fixes the tail at vdd instead, which
   removes the wrong decisions of the cold crossing at slices 1 and 16 but enlarges the tail
   kick.

Tap recovery and feedthrough
   In the probe, refp behind its filter was still 3.7 mV high 50 ps before the sampling edge
   after an r toggle, because the 100 fF filter and the ladder's 820 Ω at the middle tap
   recover slowly. With sixteen slices the error has the same sign at every read edge. Each
   toggle carries gate charge between the input and the taps, so the swapper acts as a switched
   capacitor between them and shifts the taps by a steady amount under a full-scale square
   wave. The sixteen-slice error therefore grows with the capacitance that the swapper moves and
   with the ladder's resistance.

Common mode
   Without mismatch, the chosen slice's threshold at slice 1 sits about +1.8 mV from its tap
   with the input 1 mV above vmid, at both r. Design review R5 predicts 1.3 mV per mV from the
   pairs' transconductance ratio. The mismatch part of the DEM mean therefore has almost no room
   at slice 1, and at the cold crossing the same term is larger.

Attempts
--------

Each attempt is named as the study driver knows it. The screens ran the decision bench at tt
and at ss 1.08 V -40 °C (all six conditions for the 50 Ω attempts), and the threshold bench
with seeds 1 to 8.

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 18 12

   * - Attempt
     - Change
     - Decision bench
     - DEM mean, slice 1 and 8 (sigma, worst)
     - Kick, tt and ss_hot
   * - ``landed``
     - the slice before the study, 100 Ω ladder
     - wrong at tt slice 8 (2) and at ss -40 °C (4, 6, 4)
     - 3.86 and 4.71 mV, +8.75 and +10.87 mV
     - 42.6 and 46.8 mV
   * - ``precharge``
     - tail precharge (R8)
     - right at ss -40 °C slices 1 and 16 (1.04 ns), wrong at slice 8
     - 6.12 and 9.61 mV, +12.75 and +22.00 mV
     - 42.8 and 45.8 mV
   * - ``sampled``
     - no filters, a sample gate in series with each input gate, tails on a delayed clock
     - 8 of 16 wrong at slice 8 tt and everywhere at ss -40 °C
     - 1.72 and 0.37 mV, -2.00 and -1.13 mV
     -
   * - ``sampled_precharge``
     - the same with tail precharge
     - 8 of 16 wrong everywhere
     - window edges
     -
   * - ``sampled_dummy``, ``sampled_precharge_dummy``
     - sampled gates with channel-charge dummies on the delayed clock
     - 4 to 8 of 16 wrong at tt
     - 1.10 and 0.88 mV; 0.28 and 0.88 mV
     -
   * - ``dummy``, ``dummy_half``, ``precharge_dummy``
     - a clocked NMOS dummy (10 µm or 5 µm by 0.2 µm) on each input gate
     - 6 or 8 of 16 wrong at slice 8 tt, 8 at ss -40 °C
     - 3.30 and 3.04 mV (10 µm), 2.28 and 1.65 mV (5 µm)
     -
   * - ``drain_switched``
     - input sources on vss, the clocked devices above the pairs
     - 8 of 16 wrong at slice 8 tt and everywhere at ss -40 °C
     - window edges
     -
   * - ``precharge_no_filter_50``
     - precharge, no filters, 50 Ω ladder
     - 8 of 16 wrong at slices 1 and 16 at tt, ss_hot and ss 1.08 V
     - 7.01 and 11.83 mV
     - 3.7 mV at tt
   * - ``precharge_c25_50``
     - precharge, 25 fF filters, 50 Ω ladder
     - 7 or 8 of 16 wrong at slices 1 and 16 at ss 1.08 V
     - 5.89 and 9.59 mV
     - 7.8 and 10.9 mV
   * - ``precharge_c25_sw2_50``
     - the same with a 4 µm swapper
     - every case right, 1.084 ns to 1.131 ns at ss -40 °C
     - 3.49 and 4.91 mV, +8.75 and +11.87 mV
     - 11.1 and 14.1 mV
   * - ``precharge_c25_sw15_50``
     - a 3 µm swapper
     - every case right, up to 1.348 ns at ss -40 °C
     - 4.43 and 6.43 mV
     - 9.7 and 12.9 mV
   * - ``precharge_r_sw2_50``
     - 4 µm swapper, filter resistors without capacitors
     - 8 of 16 wrong at slices 1 and 16 at ss 1.08 V
     - 4.16 and 4.51 mV
     - 5.9 and 8.1 mV
   * - ``precharge_c12_sw2_50``
     - 4 µm swapper, 12.5 fF filters
     - 6 of 16 wrong at slices 1 and 16 at ss -40 °C
     - 3.48 and 4.90 mV
     - 8.4 and 11.1 mV
   * - ``precharge_c25_sw2_in8_50``
     - 4 µm swapper, 8 µm input devices
     - every case right, up to 1.095 ns at ss -40 °C
     - 3.37 and 4.26 mV
     - 8.6 and 11.0 mV
   * - ``precharge_c25_sw4_50``
     - an 8 µm swapper in 8 fingers
     - every case right, up to 1.021 ns at ss -40 °C
     - 2.09 and 2.05 mV, +5.62 and +5.00 mV
     - 19.3 and 24.5 mV
   * - ``precharge_c25_sw4_in8_50``
     - 8 µm swapper, 8 µm input devices
     - every case right, up to 1.069 ns at ss -40 °C
     - 2.24 and 1.76 mV
     - 17.0 and 21.9 mV
   * - ``precharge_c25_sw6_in8_50``
     - 12 µm swapper, 8 µm input devices
     - 2 of 16 wrong at slices 1 and 16 at ss -40 °C, 1 at ss 27 °C
     - 1.50 and 1.05 mV, +3.75 and +2.37 mV
     - 26.2 and 34.3 mV
   * - ``chosen_small_ri``
     - 8 µm swapper in 4 fingers with the first ri inverter
     - every case right at slices 1, 8 and 16, up to 1.025 ns at ss -40 °C; at the cold crossing
       3, 7, 7 and 3 of 16 wrong at slices 2, 3, 14 and 15
     - 2.40 and 2.05 mV, +5.50 and +4.87 mV
     - 20.2 and 25.7 mV
   * - ``chosen``
     - the same with the ri inverter 4 times wider (4 µm and 8 µm)
     - see Targets and figures
     - see Targets and figures
     - see Targets and figures

What remains
------------

DEM mean
   The residue of the tail kick needs about a sevenfold cut to keep every sample of 40 within
   ±2 mV beside the common-mode term. The swapper's relative mismatch only falls with the
   square root of its area, while its capacitance, the charge it moves into the ladder and the
   drive on ri grow with its width, and a 12 µm swapper already loads itself into wrong
   decisions at the cold crossing. Sampling the gates removes most of the residue (``sampled``)
   but leaves each held gate to follow its falling tail, so the pair loses its overdrive and the
   decision fails. Dummy devices that cancel the channel charge, and a core whose input sources
   sit on vss, both failed the decision bench. The row stays on the pending list with the
   chosen circuit's figures.

Sixteen-slice kick
   The chosen circuit misses at 50 Ω segments by a factor of about three. On 25 Ω segments
   (rppd 10 µm by 0.69 µm) it gives 3.90 mV, 4.92 mV and 3.69 mV at tt, ss_hot and ff_cold
   (``study chosen_25 --benches kick``), inside the row. The two ladders then draw 444 µA each,
   1.07 mW at vdd, which leaves less than 1.5 mW of the power row for sixteen slices, the clock
   tree and the driver, while the slices of the first drawing alone drew 1.25 mW to 1.74 mW
   (Design review of the plan, R10). The ladder issue sizes the segment against kickback,
   feedthrough and power with the array's own bench, and the kickback row stays pending. A
   full-scale input held while r toggles gave 21.1 mV at tt on the circuit before its ri
   inverter grew, against 20.2 mV for the bench's alternating input (Design review, V7).

Decision at the cold crossing
   At ss, 1.08 V and -40 °C the chosen circuit decides every case right at slices 1, 8 and 16,
   3 ps to 27 ps later than 1.0 ns. At slices 2, 3, 14 and 15 it decides 1, 5, 5 and 1 of 16
   cases wrong, and at 27 °C slices 3 and 14 still decide 1 case wrong each. Without mismatch
   the threshold there sits 3.9 mV to 4.9 mV off its tap at -40 °C (see the table below), more
   than the bench's 1 mV overdrive (Design review, V1 and V2). The crossing stays listed with
   these figures, from ``study chosen --benches decision --conditions ss_cold,ss_27 --slices
   2,3,14,15``.

Without mismatch, the chosen circuit's thresholds sit off their taps by the amounts below, at
r = +1 with the input common mode 1 mV above vmid (``study chosen --benches threshold --nominal
--threshold-conditions tt,ss_hot,ff_cold,ss_cold --threshold-slices 1,2,3,8,14,15``). The DEM
means differ from them by at most 0.13 mV.

.. list-table::
   :header-rows: 1

   * - Condition
     - Slice 1
     - Slice 2
     - Slice 3
     - Slice 8
     - Slice 14
     - Slice 15
   * - tt
     - +1.62 mV
     - +2.13 mV
     - +2.13 mV
     - +0.38 mV
     - -2.13 mV
     - -2.13 mV
   * - ss_hot
     - +1.87 mV
     - +2.62 mV
     - +2.87 mV
     - +0.37 mV
     - -2.87 mV
     - -2.62 mV
   * - ff_cold
     - +1.62 mV
     - +1.87 mV
     - +1.62 mV
     - +0.12 mV
     - -1.62 mV
     - -1.87 mV
   * - ss, 1.08 V, -40 °C
     - +2.37 mV
     - +3.87 mV
     - +4.87 mV
     - +1.12 mV
     - -4.87 mV
     - -3.87 mV
