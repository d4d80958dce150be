Slice circuit study
===================

The slice now has a static preamplifier between the input swapper and a StrongARM latch with
one input pair (Comparator slice). The study measures it on the project's benches in the
schematic and after extraction, at the corners and crossings of the specification, and records
the attempts behind each choice:

* the input common mode is 0.80 V and the ladders span 0.60 V to 1.00 V,
* the swapper has 8 µm PMOS and 1 µm NMOS devices, each node's PMOS in wells of its own,
* the equalizer is two PMOS and two NMOS halves with drain and source exchanged,
* the regeneration devices are 0.2 µm long, and
* the delay source of the equalizer's timing was 16 µm by 1 µm, sized for the delay node of the
  row-and-channel drawing.

The last choice did not suit the schematic, which lacks about 9 fF of wiring on that node, so
the study runs the schematic twice: as the design file holds it (``chosen``) and with the 4 µm
by 1 µm source that times the schematic's own node (``schematic_timing``). Every other device
is the same in both. The figures below were run on the 16 µm source and the row-and-channel
drawing. The compact drawing carries 4 fF on the node and takes a 6 µm source in two fingers,
and its figures are in Comparator slice.

Runs
----

Each figure below names its run. A run is one call of the study driver, whose variants and
benches are those of ``athwartflash/benches/study.py`` at this landing. The runs of this
landing were made on 22 December 2026 with 6 jobs on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command (``python3 -m athwartflash.benches.study`` ...)
   * - chosen
     - ``chosen --dir build/study/f_run1`` (115 runs, 828 s)
   * - timing
     - ``schematic_timing --dir build/study/f_run5`` (115 runs, 594 s)
   * - timing_cold
     - ``schematic_timing --benches decision --conditions ss_cold,ss_27 --slices 2,3,14,15``
   * - nominal
     - ``chosen schematic_timing --benches threshold --nominal --threshold-slices 1,2,3,8,14,15
       --threshold-conditions tt,ss_cold``
   * - fresh
     - ``chosen schematic_timing --benches threshold --seeds 301-340``
   * - ext_threshold
     - ``chosen --benches threshold --threshold-slices 1,8 --netlist
       build/flash_slice_extracted_wells.spice``
   * - ext_fresh
     - ``chosen --benches threshold --threshold-slices 1,8 --seeds 301-340 --netlist
       build/flash_slice_extracted_wells.spice``
   * - ext_benches
     - ``chosen --benches decision,probe,static --netlist build/flash_slice_extracted_wells.spice``
   * - ext_nominal
     - ``chosen --benches threshold --nominal --threshold-slices 1,2,3,8,14,15
       --threshold-conditions tt,ss_cold --netlist build/flash_slice_extracted_wells.spice``
   * - attempts_decision
     - ``ATTEMPTS --benches decision --conditions tt,ss_hot,ss_cold --slices 1,16``, with the
       attempts of the decision column below
   * - attempts_kick
     - ``swap6 swap12 no_wells pmos_equalizer segment35 segment25 lean bias5 --benches kick``
   * - attempts_power
     - ``lean bias5 swap6 segment35 --benches power``

The extracted netlist is the one that ``signoff run`` of this landing wrote, with the drawn
wells added by ``make extracted-wells`` (Comparator slice, Extraction and the wells).

The benches are the project's own, unchanged by the study:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - Use in the study
   * - decision
     - 16 cases at 1 mV overdrive after a full-scale cycle, at tt, ss_hot, ff_cold, ss 1.08 V
       -40 °C (ss_cold), ss 1.08 V 27 °C (ss_27) and ff 1.08 V 125 °C (ff_hot), with the
       corner's resistor model. A case is wrong when y is wrong at the next rising edge.
   * - threshold
     - The threshold pair at the taps of a slice at tt, with the kit's mismatch library and a
       seed per sample, or without mismatch (``--nominal``). The offset is the threshold at
       r = +1 less its tap, and the DEM mean the larger of the means at vmid ± 1 mV.
   * - kick
     - Sixteen slices on both ladders, a full-scale input alternating every cycle and r
       toggling, the worst tap error 10 ps before each of 4 rising edges.
   * - power
     - Sixteen slices and both ladders for 16 cycles with the same input, r from a 16-bit LFSR
       (taps 16, 14, 13 and 11, seed 0xACE1) or toggling every cycle, the mean of vdd times the
       currents of vdd and the upper reference.
   * - probe
     - The decision bench with the preamplifier's nodes written, at slices 1 and 16: the
       equalizer's release before the rising edge, the gain (pp - pn) over the gate difference
       at the edge, and the time at which the low pair's common source settles within 10 mV after
       the falling edge.
   * - static
     - One slice decided once and then held with the clock low, its supply current averaged
       over the last 0.5 ns of 12 ns.

Targets and figures
-------------------

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 20 12

   * - Target
     - ``chosen`` (schematic)
     - ``schematic_timing``
     - After extraction, with wells
     - Limit
   * - Offset sigma, seeds 1 to 40, slices 1 and 8
     - 6.86 and 6.83 mV (chosen)
     - 7.14 and 7.12 mV (timing)
     - 7.95 and 7.93 mV (ext_threshold)
     - 10 mV, 8 mV by hand
   * - Offset sigma, seeds 301 to 340, slices 1 and 8
     - 5.59 and 5.56 mV (fresh)
     - 5.75 and 5.70 mV (fresh)
     - 7.76 and 7.68 mV (ext_fresh)
     - 10 mV
   * - DEM mean, seeds 1 to 40, slices 1 and 8, worst
     - -0.75 and +0.46 mV, none outside (chosen)
     - -0.25 and -0.12 mV, none outside (timing)
     - -0.87 and -0.75 mV, none outside (ext_threshold)
     - ±2 mV
   * - DEM mean, seeds 301 to 340, worst
     - -0.52 and +0.37 mV, none outside (fresh)
     - -0.25 and +0.12 mV, none outside (fresh)
     - -0.62 and -0.50 mV, none outside (ext_fresh)
     - ±2 mV
   * - Threshold without mismatch, slices 1, 2, 3, 8, 14, 15, tt and ss_cold
     - offset within ±0.13 mV, DEM mean within -0.62 to +0.25 mV (nominal)
     - offset within ±0.13 mV, DEM mean within ±0.25 mV (nominal)
     - offset -0.38 to -0.12 mV, DEM mean -0.87 to +0.46 mV (ext_nominal)
     - ±2 mV
   * - Decision, tt, ss_hot, ff_cold, ss_cold, ss_27, ff_hot, slices 1, 8, 16
     - 4 to 8 of 16 wrong in every group (chosen)
     - all right, slowest 0.881 ns at ss_cold (timing)
     - 1 to 6 of 16 wrong in every group, 1, 3 and 3 at tt (ext_benches)
     - 1.0 ns
   * - Decision, ss_cold and ss_27, slices 2, 3, 14, 15
     -
     - all right, slowest 0.851 ns (timing_cold)
     -
     - 1.0 ns
   * - Sixteen slices on 50 Ω segments, tt, ss_hot, ff_cold
     - 6.77, 11.68 and 4.17 mV (chosen)
     - 7.12, 12.00 and 4.52 mV (timing)
     -
     - 6.25 mV
   * - Power, sixteen slices and both ladders, random r, tt and ff_cold
     - 3.036 and 3.729 mW (chosen)
     - 3.062 and 3.808 mW (timing)
     -
     - 2.5 mW
   * - Power with r toggling every cycle, tt and ff_cold
     - 3.368 and 4.126 mW (chosen)
     - 3.379 and 4.203 mW (timing)
     -
     - reported
   * - Static current of one slice, tt, ss_hot, ff_cold, ss_cold, ss_27, ff_hot
     - 21.84, 21.86, 22.27, 19.70, 20.61 and 24.32 µA (chosen)
     - 21.84, 21.86, 22.28, 19.71, 20.62 and 24.32 µA (timing)
     - 21.84, 21.85, 22.28, 19.72, 20.62 and 24.31 µA (ext_benches)
     - reported
   * - Gain at the rising edge, tt and ss_cold, slices 1 and 16
     - -13.3 to 12.0 and -65.3 to 17.3, the equalizer released 1.04 and 0.91 ns before the edge
       (chosen)
     - 1.47 to 1.67 and 0.79 to 2.11, released 0.64 to 0.65 and 0.39 to 0.42 ns before the edge
       (timing)
     - -3.0 to 4.8 and -7.4 to 32.0, released 0.67 to 0.68 and 0.40 to 0.41 ns before the
       edge (ext_benches)
     - reported
   * - Low pair's common source after a full-scale fall, tt and ss_cold
     - settled 0.43 and 0.62 ns after the fall, 0.21 and 0.29 ns after the release (chosen)
     - settled 0.46 and 0.61 ns after the fall, 0.14 and 0.23 ns before the release, tail
       drain down to 0.322 and 0.238 V (timing)
     - settled 0.83 and 1.01 ns after the fall, 0.26 and 0.16 ns after the release, tail drain
       down to 0.328 and 0.243 V (ext_benches)
     - reported

With its own timing, the schematic meets every slice target except the sixteen-slice kick at tt
and ss_hot and the power row. Sign-off's extraction, without the wells, gives the figures of
Status below.

The gain of ``chosen`` and of the extracted slice swings in sign because the gate difference at
the edge is small in the 1 mV cases while the outputs still carry the previous cycle, so a
gain read there means little. The gain of ``schematic_timing`` at tt sits at 0.67 to 0.75 times
gm R from the tables (111.9 µS and 19.9 kΩ, 2.23), as R18 expects of an output that integrates
for 0.65 ns.

Mechanisms
----------

Each remedy below followed a look at node voltages in the decision bench at the sampling edge
and at the equalizer's release, with one change at a time. These probes were scratch runs and
were not kept, apart from what the probe bench now reports.

Cold crossing
   At ss, 1.08 V and -40 °C the lowest gate of slice 1 sits near the lowest tap. At an input
   common mode of 0.70 V that tap is 0.50 V, where an 8 µm PMOS in its own well measured about
   83 kΩ·µm and a 1 µm NMOS 164 kΩ·µm, against 16 kΩ·µm for the PMOS at 0.63 V. The gate then
   still moves when the equalizer opens, and the residue integrates into the preamplifier's
   outputs. At 0.80 V the lowest tap is 0.60 V and every case decides right (attempts ``cm70``
   and ``cm75`` below).

Wells
   The wells of the swapper's PMOS devices add about 15 fF to each gate node, which now carries
   about 45 fF in the schematic: the wells, the switches' junctions (about 13 fF) and the pair's
   gate (about 6 fF). Leaving the wells out of the schematic speeds the slowest cold decision by
   46 ps (``no_wells``), so the study keeps them in.

Equalizer
   One 2 µm PMOS in two fingers shorted pn to pp with unequal junctions on the two outputs, and
   8 of 16 cold cases went wrong in the scratch runs. Two halves with drain and source exchanged
   fixed that. The NMOS halves were added when scratch runs with an earlier timing showed the
   PMOS halves alone kicking the outputs' common mode and equalizing poorly at the cold
   crossing. With the present timing the PMOS halves alone decide every case of the attempt
   below as fast as the reference, so the NMOS halves and their inverter could go.

Regeneration
   Regeneration devices of 0.2 µm instead of 0.13 µm speed the slowest cold decision from
   0.998 ns (``short_regeneration``) to 0.881 ns, at a cost of 23 ps at tt.

Timing node
   The equalizer's release is set by the delay node's capacitance over the mirrored current.
   In the drawing the node carries about 9 fF of wiring on 4 fF of devices, so a delay source
   that times the schematic never releases the equalizer after extraction. The design file's
   16 µm source releases it 0.68 ns before the edge after extraction at tt, while the schematic
   then releases 1.04 ns before the edge and remembers the previous cycle. A delay source of
   8 µm or 12 µm leaves the schematic wrong as well (attempts ``delay8`` and ``delay12``).

Partners in the drawing
   The first drawing of this slice put the clk track beside one of the two crossovers of pn and
   of outn, and the extracted slice sat +3.6 mV off its tap without mismatch. Equalizing those
   two couplings in the extracted netlist by hand brought it to -0.12 mV, and each alone to
   +1.87 mV and +1.12 mV. The spines of pn and pp ran side by side over five rows and coupled
   12.8 fF, which held back the preamplifier's differential output. Crossovers now take quiet
   channels and span all four spines, and partners' spines keep 1.5 µm apart (Design review, D2).

Attempts
--------

Each attempt is named as the study driver knows it. Except for ``delay8``, ``delay12`` and
``delay_cap``, the attempts run on the 4 µm delay source of ``schematic_timing``, so that their
decisions are read with the schematic's own timing. They ran on the design before its eqb
driver grew from 1 µm to 2 µm and 4 µm devices, which moved the reference's slowest cold case
by 5 ps. The decision column gives the slowest right
case at slices 1 and 16, or the wrong cases, at tt, ss_hot and ss_cold (run
attempts_decision).

.. list-table::
   :header-rows: 1
   :widths: 20 32 16 16 16

   * - Attempt
     - Change
     - tt
     - ss_hot
     - ss_cold
   * - ``schematic_timing``
     - the reference (run timing)
     - 0.444 ns
     - 0.762 ns
     - 0.881 ns
   * - ``chosen``
     - 16 µm delay source, sized for the drawing (run chosen)
     - 5 of 16 wrong
     - 6 of 16 wrong
     - 6 of 16 wrong
   * - ``cm70``
     - input common mode 0.70 V
     - 0.450 ns
     - 2 of 16 wrong
     - 8 of 16 wrong
   * - ``cm75``
     - input common mode 0.75 V
     - 0.445 ns
     - 0.841 ns
     - 3 of 16 wrong
   * - ``cm70_swap16``
     - 0.70 V, 16 µm PMOS and 2 µm NMOS
     - 0.451 ns
     - 3 of 16 wrong
     - 8 of 16 wrong
   * - ``cm75_swap16``
     - 0.75 V, 16 µm PMOS and 2 µm NMOS
     - 0.446 ns
     - 2 of 16 wrong
     - 3 of 16 wrong
   * - ``swap_equal4``
     - 4 µm NMOS and PMOS
     - 0.447 ns
     - 1 of 16 wrong
     - 3 of 16 wrong
   * - ``swap6``
     - 6 µm PMOS
     - 0.445 ns
     - 0.781 ns
     - 0.973 ns
   * - ``swap12``
     - 12 µm PMOS, 2 µm NMOS
     - 0.445 ns
     - 0.776 ns
     - 0.905 ns
   * - ``no_wells``
     - the wells left out of the schematic
     - 0.443 ns
     - 0.746 ns
     - 0.840 ns
   * - ``pmos_equalizer``
     - PMOS equalizer halves alone
     - 0.446 ns
     - 0.769 ns
     - 0.886 ns
   * - ``short_regeneration``
     - regeneration devices at 0.13 µm
     - 0.422 ns
     - 0.728 ns
     - 0.998 ns
   * - ``lean``
     - 6 µm swapper, half latch, 5 µA a pair
     - 0.481 ns
     - 0.819 ns
     - 1.098 ns
   * - ``delay8``
     - 8 µm delay source
     - 1 of 16 wrong
     - 3 of 16 wrong
     - 4 of 16 wrong
   * - ``delay12``
     - 12 µm delay source
     - 5 of 16 wrong
     - 6 of 16 wrong
     - 6 of 16 wrong
   * - ``delay_cap``
     - 8 µm delay source with a 1 µm by 0.5 µm NMOS capacitor on the node
     - 0.445 ns
     - 0.757 ns
     - 0.866 ns

After extraction the design file's 16 µm delay source released the equalizer 0.70 ns before
the edge at tt, and the probe bench on the extracted slice found 8 µm releasing it 0.21 ns to
0.24 ns before the edge at tt and never at ss_cold, 12 µm 0.55 ns and 0.28 ns before it, and
4 µm never at either. These probes ran the extraction of this landing's first drawing with the
delay source's width edited in the netlist, and were not kept.

Kick and power attempts
-----------------------

Sixteen slices on the ladder, the worst tap error before a rising edge at tt, ss_hot and
ff_cold (run attempts_kick), and the power of sixteen slices and both ladders with random r at
tt and ff_cold (run attempts_power). The kick attempts ran on the design before its eqb driver
grew from 1 µm to 2 µm and 4 µm devices, and the power attempts on the design as it stands, all
on the 4 µm delay source.

.. list-table::
   :header-rows: 1
   :widths: 20 34 26 20

   * - Attempt
     - Change
     - Kick, tt, ss_hot, ff_cold
     - Power, tt and ff_cold
   * - ``schematic_timing``
     - the reference (run timing)
     - 7.12, 12.00, 4.52 mV
     - 3.062, 3.808 mW
   * - ``swap6``
     - 6 µm PMOS
     - 6.00, 9.89, 3.84 mV
     - 3.023, 3.759 mW
   * - ``swap12``
     - 12 µm PMOS, 2 µm NMOS
     - 11.85, 20.55, 7.46 mV
     -
   * - ``no_wells``
     - the wells left out of the schematic
     - 4.07, 7.08, 2.60 mV
     -
   * - ``pmos_equalizer``
     - PMOS equalizer halves alone
     - 7.55, 12.29, 4.92 mV
     -
   * - ``segment35``
     - 35 Ω ladder segments
     - 3.23, 5.58, 2.00 mV
     - 3.255, 4.030 mW
   * - ``segment25``
     - 25 Ω ladder segments
     - 1.57, 2.59, 0.95 mV
     -
   * - ``lean``
     - 6 µm swapper, half latch, 5 µA a pair
     - 5.83, 9.10, 4.40 mV
     - 2.721, 3.446 mW
   * - ``bias5``
     - 5 µA a pair, loads twice as long
     - 6.79, 10.92, 5.03 mV
     - 2.849, 3.612 mW

The kick grows with the charge that the swapper moves at a toggle: the wells alone account for
about 3 mV of the 7 mV at tt, and a swapper twice as wide nearly doubles it. Only shorter ladder
segments bring every corner under 6.25 mV, at the cost of ladder current, so the segment is left
to the ladder issue with these figures. No attempt brings the power under 2.5 mW at ff_cold.

Integrator swing
----------------

At an input common mode of 0.80 V each output of the integrator swings from 0.60 V to 1.00 V
for full scale. At 1.08 V that leaves 80 mV between the upper output level and the supply for
the output devices, against 180 mV at the plan's 0.70 V. The integrator's swing row
(``integrator_swing``, 1.0 Vpp differential before its gain falls 6 dB) asks for about 0.25 V
of single-ended swing either side of its common mode, so the PMOS devices of its output stage
must stay saturated with about 80 mV across them at the top of the swing. The integrator issue sizes its
output stage against this, and the common mode can move back down once the swapper settles at
0.70 V (attempts ``cm70`` and ``cm75``).

Status
------

``signoff run`` of this landing extracts the slice without its wells and gives:

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Row
     - Figure
     - Limit
   * - Offset sigma, 40 samples, slice 1 and slice 8
     - 8.06 mV and 8.03 mV, 1.30 times the hand calculation (6.22 mV)
     - 10 mV
   * - DEM mean, 40 samples, slice 1 and slice 8
     - -0.91 to +0.29 mV and -0.75 to +0.38 mV
     - ±2 mV
   * - Decision, tt, ss_hot, ff_cold
     - 2, 6 and 3 of 16 cases wrong
     - 1.0 ns

The slice-8 rows are the project's own, in ``signoff/flash17.toml``. The hand calculation takes
the preamplifier's gain from the probe of the schematic at tt, whose median is 2.09 even though
the design file's timing leaves single cases far from it, so the ratio is a rough check.

Earlier study
-------------

The study before this landing looked at the slice with a StrongARM of two input pairs and
clocked tails, 25 fF input filters, a tail precharge and an 8 µm swapper, with the driver at
commit ca01c4e. It found that the DEM mean missed ±2 mV in 23 of 40 samples at slice 1 because
the tail kick recovered through the swapper, which DEM does not chop, and that sixteen slices on
50 Ω segments left 16.5 mV at tt. Design review R12 to R14 took those figures to the static
preamplifier. The earlier attempts and figures are in this document's history at that commit.
