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
     - DEM bit for the input swapper. It must change 100 ps after clk falls at this pin, at every
       corner, as every bench drives it. A later ri, such as one from a flip-flop and buffer on
       the falling edge at ss_hot, leaves the swapped gate nodes unsettled and fails the DEM mean
       row.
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
   folded into four legs. The DEM mean follows the input common mode, because away from the
   middle slices the pairs' gates sit at different common modes and their transconductances
   differ. The DEM mean row therefore holds with the input common mode within 1 mV of vmid.
   The input devices never switch, so no kick current of the latch flows through the swapper.

Equalizer
   Two PMOS halves and two NMOS halves of 2 µm, each pair with drain and source exchanged, short
   pn to pp from the falling edge until a delay chain trips. A 1 µm PMOS precharges the delay node
   while clk is high. At the falling edge a switch lets a 6 µm by 1 µm source in two fingers,
   mirrored from bias, discharge it, and when it crosses the inverter's threshold a NAND of 2 µm
   and 4 µm devices raises eqb and the preamplifier integrates the input until the rising edge.

Latch
   A StrongARM with one 6 µm by 0.2 µm pair on pp and pn, a clocked 8 µm tail and 0.2 µm
   regeneration devices. Each output drives one isolation inverter and a buffer into the NAND SR
   latch, so the latch state never loads the StrongARM. The output swapper is a transmission-gate
   multiplexer of q and qb selected by rq, followed by the inverter that drives y.

The delay node carries 4.0 fF of wiring in the compact drawing against about 4 fF of devices.
The 6 µm delay source releases the equalizer about 0.8 ns after the falling edge on the
extracted slice at tt, about 0.45 ns before the rising edge, late enough for the gate nodes and
the pairs' common sources to settle after an r toggle when ri arrives 100 ps after the falling
edge. A schematic without wiring releases earlier, and the study still runs the schematic on a
4 µm source (Slice circuit study).

Drawing
-------

The slice is drawn by ``athwartflash.compiler.compact`` from the floorplan in
``designs/flash_slice_floorplan.toml``, and ``make build`` writes the GDS. Every transistor is
drawn as a diffusion chain of the project's own shapes. A chain is written as its nets and
devices from left to right (``"-7: vss delay_source delay_source delay_source vss"``), so
neighbouring devices share a drain or source strip. Each strip sits on a routing column of
0.51 µm, the pitch of a 0.13 µm finger, and longer gates take two or three columns. Gate
contacts sit on pads above the active, or below it where a lone finger would crowd its
neighbour's pad. The loads are the kit's rppd PCell, and taps are small active squares of the
project's own.

Rows are given from the bottom up and placed as low as the front-end, well and n-well to
active spacing allow. The output swapper, the SR latch, the equalizer timing and the swapper
controls fill four unmirrored rows at the bottom. Above them every row is mirrored: the file
lists its left half and any chain across the axis, which must be its own mirror image. The
pairs form one chain across the axis (``sa a1 pn b1 sb b1 pn a1 sa a2 pp b2 sb b2 pp a2 sa``),
and so do each tail, the StrongARM's pair and each half of the equalizer, whose gate sits on
the axis. The loads hang from their heads beside the pairs and the tails.

A grid router joins every net on Metal2 and Metal4 running vertically and Metal3 and Metal5
running horizontally, at 0.51 µm columns and 0.5 µm rows. Every pin keeps one Via1 landing,
a piece of metal always spans two grid points to meet the minimum area, and a route that is
blocked takes up the wiring of another net, which is routed again. Nets of the mirrored rows
are routed on the left half and copied to the right, so partners see the same wiring. outn and
outp must change sides, and they do so in two crossovers over the StrongARM's pair, in a band
that every other net keeps out of. The two crossovers take alternate tracks with their spans
exchanged. The bias line is kept off the tracks beside every switching net, because a kick on
it moves both tails' current with the sense of the r toggle. Unmirrored wiring stays in the
logic rows, except for vinp, vinn, refp and refn, whose partners under the mirror are ports of
another kind. The buses cross the slice on Metal5 from edge to edge, refp and refn leave at the
top edge on Metal4 and y at the bottom edge. The drawing fails with a message naming the chain,
row or net when a row does not fit or a net finds no path.

Each gate node has one well, 5.95 µm by 2.625 µm, holding its two swapper PMOS in one chain
with the node's own tap two columns outside. Wells of two nets keep 1.8 µm apart, also across
the axis and to the wells of the next slice at one pitch, and every well is under 2.99 µm in one
direction, so the rule deck grows no buried layer beneath it.

The pitch is 17.0 µm and the slice is 55.5 µm tall, 943.5 µm² in all (``signoff run`` of this
landing), against the 700 µm² that would leave the array half of its area. The four logic rows
take 16 µm, the two swapper wells with their 1.8 µm space 9 µm, and the loads with the pairs
and tails 11 µm. Eighteen slices take 16,983 µm², 68 % of the array's 25,000 µm².

Extracted wiring
----------------

Wiring of the inner nets, every capacitor on the net summed with coupling counted in full, from
``signoff extract`` of the row-and-channel drawing of the previous landing and of this
drawing. Partners agree within 0.03 fF on every net of the table.

.. list-table::
   :header-rows: 1

   * - Net
     - Row-and-channel drawing
     - Compact drawing
   * - ga1, ga2
     - 14.36 fF, 14.36 fF
     - 7.22 fF, 7.23 fF
   * - gb1, gb2
     - 19.11 fF, 19.12 fF
     - 7.07 fF, 7.04 fF
   * - pn, pp
     - 26.86 fF, 26.86 fF
     - 10.87 fF, 10.87 fF
   * - sa, sb
     - 7.39 fF, 7.97 fF
     - 5.44 fF, 4.69 fF
   * - xn, xp
     - 10.76 fF, 10.76 fF
     - 4.73 fF, 4.73 fF
   * - outn, outp
     - 19.61 fF, 19.55 fF
     - 11.33 fF, 11.33 fF
   * - outn_b, outp_b
     - 14.09 fF, 14.09 fF
     - 5.12 fF, 5.12 fF
   * - tail
     - 9.82 fF
     - 8.31 fF
   * - delay
     - 7.88 fF
     - 3.99 fF
   * - eq, eqb
     - 19.96 fF, 34.67 fF
     - 22.22 fF, 18.29 fF
   * - clk
     - 42.44 fF
     - 21.21 fF
   * - bias
     - 67.72 fF
     - 24.39 fF
   * - whole slice
     - 557 fF
     - 301 fF

sa and sb differ by 0.8 fF because pair A's source takes three strips of the pairs' chain and
pair B's two. Each is its own mirror, so the difference is common to the two sides of each
pair. The largest difference of a clocked net's coupling to two partners is 0.022 fF (dp to outn and
outp), and without mismatch the threshold is -0.125 mV at tt and the DEM mean 0.0 mV.

Decision time
-------------

After extraction every decision case is right at the three sign-off corners and at the cold
crossing. The slowest case takes 0.633 ns at tt, 1.245 ns at ss_hot and 0.383 ns at ff_cold
(``signoff run`` of this landing), 1.309 ns at ss, 1.08 V and -40 °C (``make band``) and
1.241 ns at ss, 1.08 V and 27 °C (the runner on the extraction), so ss_hot and the cold
crossing miss the 1.0 ns row. At ss_hot the preamplifier brings only 0.6 mV
to 1.2 mV to the latch at the edge, and the latch splits its outputs 0.66 ns to 0.94 ns after
the edge. An earlier release gives more gain but lets the r toggle's residue on the gate nodes
and the common sources reach the latch.

Each attempt below was drawn, checked clean and extracted, and the decision bench ran on the
extraction at tt, ss_hot, ff_cold and the cold crossing. The delay sources other than the
drawn one were set by editing the fingers of the extracted netlist. The columns give the wrong
cases of 16, or the slowest right case.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Attempt
     - tt
     - ss_hot
     - ff_cold
     - cold crossing
   * - first compact drawing, rows packed, 16 µm source
     - 2 wrong
     - 5 wrong
     - 2 wrong
     - not run
   * - same, 8 µm source
     - 2 wrong
     - 6 wrong
     - 2 wrong
     - 4 wrong
   * - swapper, pairs and tails in neighbouring rows, 16 µm source
     - 4 wrong
     - 4 wrong
     - 4 wrong
     - 4 wrong
   * - same, 8 µm source
     - 0.607 ns
     - 2 wrong
     - 0.367 ns
     - 2 wrong
   * - latch outputs stacked, crossovers in a kept band, 6 µm source, bias beside the swapper
       controls
     - 0.660 ns
     - 2 wrong
     - 0.462 ns
     - 2 wrong
   * - bias kept off switching nets, 6 µm source
     - 0.641 ns
     - 1.213 ns
     - 0.388 ns
     - 1.289 ns
   * - same, 8 µm source
     - 0.646 ns
     - 1 wrong
     - 0.385 ns
     - 1 wrong
   * - same, 12 µm source
     - 2 wrong
     - 4 wrong
     - 2 wrong
     - 4 wrong
   * - latch's output devices in two rows
     - 3 wrong
     - 3 wrong
     - 2 wrong
     - 1 wrong
   * - swapper wells a column further in, for the next slice's wells (this drawing)
     - 0.633 ns
     - 1.245 ns
     - 0.383 ns
     - 1.309 ns

The last attempt shortened outn by 0.6 fF but moved the threshold without mismatch to
-0.875 mV, which decides the 1 mV cases wrong. The drawing with the swapper beside its controls
cut dp, dn, cp and cn to 18 fF to 20 fF from about 30 fF but left 2 and 4 wrong at ss_hot and
the cold crossing.

Extraction and the wells
------------------------

Magic's extraction rules for the kit give no capacitance between an n-well and the substrate,
so the extracted netlist leaves out the four gate-node wells, 15.6 µm² each. ``make
extracted-wells`` adds the kit's ``ddnwpsub`` diode for each node, with the area and edge of
its drawn wells, to the netlist that ``signoff run`` extracted. The study runs this netlist
with ``--netlist build/flash_slice_extracted_wells.spice``. The schematic carries the same
diodes, from the estimate of ``athwartflash.benches.wells``, which equals the drawing.

Study run ``compact_wells`` ran the decision and threshold benches on this landing's extraction
with its wells (``python3 -m athwartflash.benches.study chosen --netlist
build/flash_slice_extracted_wells.spice --benches decision,threshold``). It gives an offset
sigma of 8.46 mV at slice 1 and 8.44 mV at slice 8 at tt, with every DEM mean at tt within
±0.62 mV. Every decision case is right at tt, ff_cold and ff at 1.08 V and 125 °C at slices 1, 8
and 16, and 1 or 2 of 16 go wrong at ss_hot, 1 at the cold crossing at slice 1 and 1 at ss and
27 °C at slices 1 and 8.

Status
------

Sign-off of this landing gives an offset sigma of 8.56 mV at slice 1 and at slice 8 at tt, and
every DEM mean at tt within -0.625 mV and +0.375 mV. Forty fresh mismatch samples (seeds 101 to
140, the threshold bench on the extraction at tt) give 8.42 mV at slice 1 with every DEM mean
within -0.625 mV and +0.5 mV, above the 8 mV that the offset row's margin asks for (Design review,
R12). The figures of the schematic and of the earlier
drawing are in Slice circuit study.
