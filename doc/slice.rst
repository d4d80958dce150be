Comparator slice
================

``flash_slice`` decides one threshold of the quantizer. It contains the input swapper, a
StrongARM comparator with two NMOS input pairs and separate clocked tails, a NAND SR latch and
the output swapper. The sizes are in ``designs/flash_slice.toml``, the circuit in
``athwartflash/compiler/topology.py``, and ``make build`` writes its netlist and GDS.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - Differential input
   * - refp, refn
     - input
     - Taps P_k and N_k
   * - clk
     - input
     - Sampling clock, rising edge
   * - ri
     - input
     - DEM bit for the input swapper, changes just after the falling edge
   * - rq
     - input
     - DEM bit for the output swapper, ri retimed on the rising edge
   * - y
     - output
     - Thermometer bit, 1 when vinp - vinn is above the threshold
   * - vdd, vss
     - supply
     - 1.2 V and ground

Circuit
-------

At ri = 1 pair A compares vinp with refp and pair B compares refn with vinn. At ri = 0 the
eight transmission gates, each with 8 µm NMOS and PMOS devices, exchange the two gates of each
pair, and the output swapper inverts
the latch output back, so the threshold becomes ref_k - V_os instead of ref_k + V_os. The
output swapper is a transmission-gate multiplexer of q and qb, selected by rq, followed by an
inverter that drives y. The complements of ri and rq are made by local inverters. The ri inverter (4 µm and 8 µm)
drives the gates of the whole swapper. Its complement follows ri by 45 ps at tt and 66 ps at
ss, 1.08 V and -40 °C, so the direct and crossed gates of a pair conduct together only briefly.

Four parts go beyond the plan, each for a failure that simulation showed. The slice circuit
study gives the runs behind them.

Input filters
   Each of vinp, vinn, refp and refn reaches the swapper through 500 Ω of rppd with 25 fF of
   NMOS capacitance to vss. The StrongARM kicks both gates of a pair the same way when its
   tails turn on, and behind equal filters both gates see nearly the same impedance, although
   the input and the tap have different source impedances. Without the capacitors the slice
   decides wrongly at slices 1 and 16 at ss and 1.08 V. The first drawing had 100 fF, which
   slowed the ladder about fivefold once sixteen slices load it.

Tail precharge
   A 1 µm PMOS on each tail holds it at vdd while clk is low. With a floating tail, the tail
   crept up during the reset phase at a rate set by the previous input and pulled the gates
   with it, so the slice remembered the previous cycle at ss and 1.08 V.

Isolation inverters
   A NAND latch loads the comparator outputs with a capacitance that depends on its state, so
   the comparator favoured its previous decision by more than 1 mV. Each output now drives one
   inverter, whose state is the same at every decision, and a second inverter that drives the
   latch.

Mirrored core
   One femtofarad more on one output of the comparator moves its threshold by more than 8 mV
   at 1 mV overdrive. Every row from the latch to the filters is drawn as a left half and its
   mirror image. A device that is its own mirror, such as a tail or the ri inverter, is drawn
   as two halves in parallel. Nets that must cross the axis, such as the cross-coupled
   outputs and the swapper's outer nodes, keep a spine on each side and join in two
   crossovers, taking the lower track in one and the upper in the other. In the extracted
   netlist the partners of xn, outn, ga1, gb1 and outn_b differ by at most 0.02 fF.

Drawing
-------

The slice is a column of rows of kit PCells, one pitch wide, with its taps at the ends of
each row. Every pin is reached by a Via1 and a Metal2 stub that rises into the channel above
its row, where each net runs on a Metal3 track. Nets that span rows climb on Metal4 spines.
vinp, vinn, clk, ri, rq, vdd and vss cross the slice on Metal5 buses from edge to edge, so
slices abut at one pitch. refp and refn leave at the top edge on Metal4, and y at the bottom
edge. Track and column pitch is 500 nm, which keeps every wire and via landing clear of its
neighbours, so the drawing is clean by construction. The drawing fails with a message when a
row does not fit the pitch or a net finds no free column.

The pitch is 17.0 µm, which the 8 µm swapper devices need, and the slice is 87.5 µm tall,
1,487.5 µm² in all (``signoff run`` of this landing). Eighteen slices alone would take
26,800 µm², more than the 25,000 µm² that the array may have, so the compact drawing must
roughly halve the slice.

Status
------

In ``signoff run`` of this landing (extracted, every corner) the decision time is 0.842 ns at tt
and 0.546 ns at ff_cold, and the row misses at ss_hot, where 3 of the 16 cases decide wrongly
and the slowest right one takes 1.43 ns. The schematic decides every case there within
0.748 ns, so the wiring of the row-and-channel drawing is what misses. The schematic's figures
at every corner and crossing are in Slice circuit study.

The threshold bench (Threshold bench) gives an offset sigma of 8.66 mV over 40 mismatch
samples at slice 1, inside the 10 mV row and 1.04 times the hand calculation. The mean of the
two DEM thresholds misses its ±2 mV row in 16 of the 40 samples, from -3.38 mV to +3.01 mV.
The tail kick recovers through the input swapper, whose switches differ from sample to sample
and lie outside the chop, and the common mode 1 mV above vmid adds about 1.8 mV at slice 1. The
swapper's settling before this landing is studied in Input swapper settling.
