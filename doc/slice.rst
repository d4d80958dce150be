Comparator slice
================

``flash_slice`` decides one threshold of the quantizer. It contains the input swapper, a static
preamplifier with two NMOS pairs, a StrongARM latch with one input pair, a NAND SR latch and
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
     - Differential input, common mode 0.80 V
   * - refp, refn
     - input
     - Taps P_k and N_k of the two ladders (0.60 V to 1.00 V)
   * - clk
     - input
     - Sampling clock, rising edge
   * - ri
     - input
     - DEM bit for the input swapper, changes just after the falling edge
   * - bias
     - input
     - Gate of the tail mirror, from a diode of the tail's size carrying 10 µA
   * - rq
     - input
     - DEM bit for the output swapper, ri retimed on the rising edge
   * - y
     - output
     - Thermometer bit, 1 when vinp - vinn is above the threshold
   * - vdd, vss
     - supply
     - 1.2 V and ground

Every bench drives bias from a kit NMOS of the tail's size (8 µm by 1 µm) fed by its own 10 µA
source. The array compiler will bring the bias cell that does this for a whole array.

Circuit
-------

At ri = 1 pair A compares vinp with refp and pair B compares refn with vinn. At ri = 0 the
eight transmission gates of the input swapper exchange the two gates of each pair, and the
output swapper inverts the latch output back, so the threshold becomes ref_k - V_os instead
of ref_k + V_os.

Input swapper
   Each gate node (ga1, ga2, gb1, gb2) is reached by a direct and a crossed transmission gate of
   a 1 µm NMOS and an 8 µm PMOS in 4 fingers. The PMOS devices of a node sit in n-wells tied to
   that node, so their threshold does not rise with the body effect near the lowest tap. The
   direct gates take dn and dp, the crossed gates cn and cp. dp is a NAND of ri and cp and cn a
   NOR of ri and dn, so one side turns on only after the other side's last control has turned
   off, and no toggle ties the input to its tap.

Preamplifier
   Pair A (pre_a1, pre_a2 on ga1 and ga2) and pair B (pre_b1, pre_b2 on gb1 and gb2) are 6 µm by
   0.5 µm NMOS devices in 2 fingers, each pair with its own 8 µm by 1 µm tail mirrored from bias,
   10 µA a pair. Their drains are summed on two rppd loads of 0.5 µm by 38 µm (about 20 kΩ),
   folded into four legs. Because the tails are current sources, the pairs' transconductance does
   not follow the common mode of their gates, and the common-mode term of the DEM mean vanishes.
   The input devices never switch, so no kick current of the latch flows through the swapper.

Equalizer
   Two PMOS halves and two NMOS halves of 2 µm, each pair with drain and source exchanged, short
   pn to pp from the falling edge until a delay chain trips. A 1 µm PMOS precharges the delay node
   while clk is high. At the falling edge a switch lets a 16 µm by 1 µm source mirrored from bias
   discharge it, and when it crosses the inverter's threshold a NAND of 2 µm and 4 µm devices
   raises eqb and the preamplifier integrates the input until the rising edge.

Latch
   A StrongARM with one 6 µm by 0.2 µm pair on pp and pn, a clocked 8 µm tail and 0.2 µm
   regeneration devices. Each output drives one isolation inverter and a buffer into the NAND SR
   latch, so the latch state never loads the StrongARM. The output swapper is a transmission-gate
   multiplexer of q and qb selected by rq, followed by the inverter that drives y.

The delay node carries about 9 fF of wiring in the drawing against 4 fF of devices. The delay
source is sized for the drawn node, so a schematic without wiring releases the equalizer about
0.2 ns after the falling edge instead of 0.5 ns. The study runs the schematic on a 4 µm source
as well (Slice circuit study), and the timing node is an open point of the compact drawing.

Drawing
-------

The slice is a column of rows of kit PCells, one pitch wide, with its taps at the ends of each
row. Every pin is reached by a Via1 and a Metal2 stub that rises into the channel above its
row, where each net runs on a Metal3 track. Nets that span rows climb on Metal4 spines. vinp,
vinn, clk, ri, rq, bias, vdd and vss cross the slice on Metal5 buses from edge to edge, so
slices abut at one pitch. refp and refn leave at the top edge on Metal4, and y at the bottom
edge. Track and column pitch is 500 nm, so the drawing is clean by construction. It fails with
a message when a row does not fit the pitch or a net finds no free column.

Every row from the NAND latch to the swapper is drawn as a left half and its mirror image. A
device that is its own mirror, such as a tail, is drawn as two halves in parallel. Nets that
must cross the axis keep a spine on each side and join in two crossovers, taking the lower
track in one channel and the upper in the other. The crossovers take channels without a
clocked wire where the net spans two such channels, clocked wires take the lowest tracks, and
two empty tracks lie between a channel's own wires and its crossovers. The spines of two
partners on one side of the axis keep 1.5 µm apart, so that pn and pp, which run side by side
over five rows, couple 4.8 fF instead of 12.8 fF.

Each PMOS of the swapper has a row of its own, with its well and its tap at the outer end tied
to its gate node. The wells of two nodes keep 1.8 µm apart, also across the axis and across the
slice side. Every well stays under 2.99 µm tall, so the rule deck grows no buried layer
beneath it, and no PMOS finger is wider than 2 µm for that reason. Each gate node has two wells
of 4.74 µm by 2.62 µm.

The loads are drawn as the rppd PCell with three bends and four legs of 8.95 µm, and the
netlister writes the same legs (``b=3``), so the schematic and the extracted netlist carry the
kit model's length of 37.98 µm.

The pitch is 17.0 µm and the slice is 127 µm tall, 2,159 µm² in all (``signoff run`` of this
landing). Eighteen slices alone would take 38,900 µm², against the 25,000 µm² that the array
may have, so the compact drawing must shrink the slice by about half.

Extraction and the wells
------------------------

Magic's extraction rules for the kit give no capacitance between an n-well and the substrate,
so the extracted netlist leaves out the four gate-node wells, about 25 µm² each. ``make
extracted-wells`` adds the kit's ``ddnwpsub`` diode for each node, with the area and edge of
its drawn wells, to the netlist that ``signoff run`` extracted. The study runs this netlist
with ``--netlist build/flash_slice_extracted_wells.spice``. The schematic carries the same
diodes, from the estimate of ``athwartflash.benches.wells``, which equals the drawing.

Status
------

The figures of every target, in the schematic and after extraction, are in Slice circuit study.
