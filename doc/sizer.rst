Equation sizer
==============

The sizer turns the specification and the device tables into the sizes of the slice, and predicts
the figures that the benches measure: the offset sigma at slices 1 and 8, the decision time at every
sign-off corner and at the cold crossing, the input swapper's residue at the equalizer's release and
the static current. It runs from the tables alone, with no simulation, in under 5 s.

The sizer reads three inputs:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - Contents
   * - Specification (``signoff/flash17.limits.toml``)
     - The rows ``offset_sigma``, ``decision_time``, ``power`` and ``area``, and the sign-off
       corners with their clock. The cold crossing is ss at the slow corner's supply and resistors and
       the fast corner's temperature.
   * - Tables (``build/tables``)
     - gm/ID tables with junction capacitance, the switch halves, the Pelgrom fit, and the rppd and
       n-well tables (Device tables).
   * - Drawing file (``designs/slice_drawing.toml``, written by hand)
     - What the drawing decides: the pitch, the largest finger of each row, the devices split about
       the mirror axis, the lengths, the wiring of every net from the extracted drawing, the
       coupling of the bias line to the clock, the logic gates' sizes, and the sizes of the circuit study's
       hand-sized slice.

You run it with ``make sized``, which writes ``build/sizer/flash_slice_sized.toml`` and fails unless
the committed ``designs/flash_slice_sized.toml`` is exactly that file. ``python3 -m
athwartflash.sizer --design designs/flash_slice.toml`` predicts the figures of a design file
without sizing, and ``make sizer-bench`` prints the time that sizing takes.

Equations
---------

Every device figure comes from the tables at the condition's process corner and temperature, and
every node carries the wiring of the drawing file.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Equation
   * - Preamplifier bias
     - Each pair's common source is solved where its device carries half of the mirrored tail
       current, with the tail at that drain voltage. The output common mode is vdd less the load
       times the current of both tails' halves.
   * - Offset sigma
     - 2 (g_A σ_A ⊕ g_B σ_B) / (g_A + g_B) for the pairs, with σ of a pair from A_VT and A_β, then
       √2 I_load σ_R / g for the loads, and the latch term over the gain reached by the edge, summed
       in quadrature. The latch term is the input pair's sigma with the regeneration devices' sigma
       over the integration gain V_TH g_m / I_D.
   * - Gain in the window
     - g_m R (1 - exp(-T_w / R C_out)), times C_out / (C_out + C_gd A_int) for the latch's kick, where
       C_out holds the load, the pairs' drains, the equalizer halves, the latch input and the wiring
       (Design review R18).
   * - Release
     - The clock inverter, then the delay node discharged by the mirrored delay source after sharing
       its charge with the source node, then two inverters and the NAND, each stage C V_DD / 2 over
       its driver's current plus a sixth of its input's transition. The delay source runs on the bias
       line as the clock's falling edge kicked it, and the bench's diode pulls it back with the time
       constant of the line.
   * - Swapper residue
     - The gate node of pair A at slice 1 falls from 1.00 V to its tap through the switch halves from
       the switch table (pmos in its own well) and the ladder's Thevenin resistance, from the moment
       the new pmos turns on (ri, NOR, driver, NAND) to the release. The node holds the pair's gate,
       the nmos junctions, the overlaps and the drawn well from the n-well table.
   * - Common source recovery
     - The swap time, then the slew of the junctions, the off device's overlap and the wiring of the
       common source over the tail current, then three time constants C / 2 g_m (Design review R19).
   * - Decision time
     - The latch's integration and follow phases C V_TH / (I / 2), the regeneration τ = C_out /
       (g_mn + g_mp) from the overdrive less the residue times the gain up to half the supply, and the
       isolation, buffer, NAND latch, output swapper and driver stages.
   * - Static current
     - Both tails at their drain voltages, with the clock stopped.

Sizing
------

The sizer sizes against design figures that leave margin to the rows:

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Design figure
     - Value
     - Basis
   * - Offset sigma at slices 1 and 8
     - 8 mV of the 10 mV row
     - Design review R12
   * - Decision time of a settled 1 mV input
     - 0.8 ns at tt, ss_hot and ff_cold, 1.0 ns at the cold crossing
     - Budget of the architecture
   * - Static power of sixteen preamplifiers at tt
     - 0.4 mW of the 2.5 mW row
     - Budget of the architecture
   * - Active footprint of eighteen slices
     - within the area row
     - Area row, without wiring
   * - Swapper residue at the release
     - 0.2 mV at every condition
     - The swapper bench's budget
   * - Tail drain above its saturation voltage at the lowest gate, cold crossing
     - 100 mV
     - Design review R19
   * - Preamplifier window after the release at tt
     - 0.55 of the reset phase
     - The rest is left to the swapper and the common source
   * - Load drop at tt
     - 0.2 V
     - Output common mode of 1.0 V for the latch

The preamplifier takes the smallest tail current whose common source recovers before the release
at every condition, with the narrowest pair that meets the offset figure. The tail is the
narrowest that keeps its headroom, the delay source the narrowest that releases the equalizer in
time, and the loads drop 0.2 V. The swapper's pmos is the narrowest that settles within 0.2 mV by
the release, the latch the narrowest that decides a settled 1 mV within its share, and the
equalizer the narrowest that clears a full load drop to 0.2 mV while it is on. The output swapper
is the narrowest that is no slower than the NAND latch stage that drives it. Where a settling
criterion cannot be met, the sizer keeps the hand-sized slice's current or swapper width and prints
the miss. The passes repeat until nothing changes. If the preamplifier cannot meet the offset figure
within its power share the latch widens, and two passes that undo each other settle on the larger
of each size.

A specification that the sizer cannot meet ends with an error that names the row, and nothing is
written:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Specification
     - Error
   * - Offset sigma of 1 mV
     - ``offset_sigma: no tail current and pair meet 0.80 mV within the area row``
   * - Power row of 0.1 mW
     - ``power: sixteen preamplifiers draw ... mW of static power at tt``
   * - Decision time of 0.1 ns
     - ``decision_time: no latch up to 16 um decides 1 mV within its share``
   * - Area row of 500 µm²
     - ``offset_sigma: ... within the area row (no pair fits the area row)``

On the machine with 8 cores, idle, ``make sizer-bench`` sized the slice in 2.83 s.

The sizer's slice
-----------------

With the wiring of the compact drawing the sizer writes ``designs/flash_slice_sized.toml``: 9.5 µA a
tail, pairs of 7 µm by 0.5 µm, tails of 5 µm by 1 µm, loads of 41.18 µm, a delay source of 6 µm,
an 8 µm swapper, a 5 µm latch and 2 µm equalizer halves. It predicts an offset sigma of 7.77 mV and
7.89 mV, and it prints two misses: the common source recovers after the release at every condition,
and no swapper settles by the release (16.5 mV left at the cold crossing). This proposal has not
been drawn. The three attempts below were made with the wiring of the earlier row-and-channel
drawing, which gave the sizer larger pairs, tails and delay sources.

This slice does not stand in ``designs/flash_slice.toml``. Each of the three attempts below was
drawn, extracted and signed off, and each lost rows that the hand-sized slice passes, so the design
file keeps the hand-sized slice until the equations and the drawing agree.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Attempt
     - Change and sizes
     - Sign-off after extraction
   * - 1
     - Release without the bias line's kick, window of half the reset phase, tail headroom 50 mV:
       2 µm tails, 4 µm delay source, 14 µm pairs, 10 µm swapper, 20 µm pitch
     - Offset sigma 60.5 mV, no DEM crossing in 38 of 40 samples. The clock's falling edge pulls the
       bias line down by 150 mV through 15 fF of coupling, the small tails and delay source hold too
       little charge on it, and the equalizer never lets go.
   * - 2
     - The kick and its recovery in the release, headroom 100 mV, window of 0.6: 4 µm tails,
       19 µm delay source, 11 µm pairs, 10 µm swapper, 24 µm pitch
     - Offset sigma 8.93 mV and 8.82 mV against 7.77 mV and 7.96 mV predicted. The DEM mean finds no
       crossing under r toggling in 20 and 24 of 40 samples. The extracted probe at tt releases
       0.414 ns after the fall (0.483 ns predicted) and the common source recovers 1.231 ns after
       it (1.231 ns predicted).
   * - 3
     - The hand-sized slice's swapper where its residue cannot be met, window of 0.55: 4 µm tails, 17 µm
       delay source, 12 µm pairs, 8 µm swapper, 24 µm pitch
     - Offset sigma 10.91 mV and 10.81 mV against 7.75 mV and 7.94 mV predicted, no DEM crossing in
       15 and 17 of 40 samples.

The sizer places the release by its window share and grows the pairs until its offset equation
meets 8 mV. Wider pairs load the gate nodes, and an earlier release leaves less time to settle, so
each attempt traded the settling that the DEM mean needs for a gain that the extracted slice did
not deliver. The hand-sized slice releases later, with 6 µm pairs, and passes both rows.

Agreement band
--------------

``make band`` holds the predictions for the signed-off slice (``designs/flash_slice.toml``) against
sign-off and against its own
ngspice runs on the extracted slice (``python3 -m athwartflash.sizer.band``). The offset sigma comes
from sign-off's 40 samples at slices 1 and 8, the decision time from sign-off's decision bench at
its corners and one run at the cold crossing, the residue from one swapper bench run at the cold
crossing on the extracted slice with its wells, and the static current from the static bench at
three corners.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - Condition
     - Predicted
     - Measured
     - Band
     - Verdict
   * - Offset sigma
     - slice 1
     - 8.552 mV
     - 8.560 mV
     - 0.75 to 1.25
     - in (1.001)
   * - Offset sigma
     - slice 8
     - 8.645 mV
     - 8.557 mV
     - 0.75 to 1.25
     - in (0.990)
   * - Decision time
     - tt
     - 0.2622 ns
     - 0.6327 ns
     - 0.8 to 1.2
     - miss (2.413)
   * - Decision time
     - ss_hot
     - 0.5243 ns
     - 1.245 ns
     - 0.8 to 1.2
     - miss (2.374)
   * - Decision time
     - ff_cold
     - 0.1606 ns
     - 0.3829 ns
     - 0.8 to 1.2
     - miss (2.384)
   * - Decision time
     - cold crossing
     - a case wrong
     - 1.309 ns
     - 0.8 to 1.2
     - miss
   * - Swapper residue at the release
     - cold crossing
     - 3.606 mV
     - 2.997 mV
     - 0.5 to 2
     - in (0.831)
   * - Static current
     - tt
     - 21.88 µA
     - 21.83 µA
     - 0.9 to 1.1
     - in (0.998)
   * - Static current
     - ss_hot
     - 22.13 µA
     - 21.85 µA
     - 0.9 to 1.1
     - in (0.987)
   * - Static current
     - ff_cold
     - 22.26 µA
     - 22.27 µA
     - 0.9 to 1.1
     - in (1.000)

Every missed figure is named in the ``build:step:sizer`` row of ``signoff/pending`` after ``band
misses:``, because the locked pending list takes no new keys. The command fails if a missed figure is
not named there or a named figure has no miss. The band is never widened to take a miss.

The figures above are from ``make band`` after ``signoff run`` of the hand-sized slice in the
compact drawing on this landing (the band's runs in ``build/band``), with the drawing file's wiring
from the same extraction. The offset, the residue and the static current lie in their bands. The
decision time is 2.4 times the prediction at every corner. The extracted slice decides every case
right, but at ss_hot its preamplifier brings only about 1 mV to the latch at the edge (Comparator
slice, Decision time), and the reason the equations expect more was not traced. On the
row-and-channel drawing the offset and the residue missed through the release equation (Design
review S3). The offset's second comparison, sign-off's sigma against the hand calculation of ``make
offset``, gives 1.29 on this landing.
