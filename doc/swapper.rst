Input swapper settling
======================

The input swapper of ``flash_slice`` is eight transmission gates. Four of them exchange vinp
with refp at the gates of pair A (ga1, ga2) and four exchange refn with vinn at the gates of
pair B (gb1, gb2). Each transmission gate is an sg13_lv_nmos and an sg13_lv_pmos of 2 µm
(two fingers of 1 µm) at 0.13 µm, with the NMOS bulk at vss and the PMOS well at vdd. Each
input reaches the swapper through its own filter of 500 Ω of rppd and an NMOS capacitor of
about 100 fF (vinp_f, vinn_f, refp_f and refn_f).

The array's driver makes ri on the falling clock edge, and ri reaches the slice 100 ps after
it. A gate that swaps therefore has the rest of the reset phase, about 1.15 ns, to settle
before the next rising edge samples it. The decision-time budget allows 0.2 mV of swapper
residue at that edge against the 1 mV overdrive.

Testbench
---------

``athwartflash/benches/swapper.py`` writes the testbench and measures it. Each deck holds
four copies of the whole slice on one 400 MHz clock. Each copy has its own source resistors
and capacitors on the inputs and taps, so the charge that one swap dumps stays with its own
copy.

.. list-table::
   :header-rows: 1

   * - Copy
     - ri
     - Gates read
   * - fall
     - 1, then 0 at 100 ps after the falling edge at 7.5 ns
     - ga1 (vinp to refp), gb2 (vinn to refn)
   * - low
     - 0 throughout
     - twin of fall
   * - rise
     - 0, then 1 at the same time
     - ga2 (vinp to refp), gb1 (vinn to refn)
   * - high
     - 1 throughout
     - twin of rise

rq follows ri 100 ps after the next rising edge, as the driver's second flip-flop makes it.
The stimulus is held for the whole deck.

.. list-table::
   :header-rows: 1

   * - Source
     - Value
     - Source impedance
   * - vinp
     - 0.9 V or 0.5 V (full scale)
     - 300 Ω and 200 fF
   * - vinn
     - 1.4 V less vinp
     - 300 Ω and 200 fF
   * - refp
     - the swept tap, 0.45 V to 0.95 V in steps of 0.05 V
     - Thevenin resistance of the ladder at the slice whose tap is nearest, and 30 fF
   * - refn
     - 1.4 V less refp
     - as refp

The study below ran on the slice before the slice circuit study, whose swapper had 2 µm
devices, with the 100 Ω segments that the benches then assumed. The bench now takes the
benches' 50 Ω segments, and it has not been rerun on the chosen circuit. The Thevenin resistance
came from ``ladder.thevenin`` with 100 Ω segments. It was
143 Ω at 0.45 V, 0.50 V, 0.90 V and 0.95 V, 313 Ω at 0.55 V and 0.85 V, 580 Ω at 0.60 V and
0.80 V, 749 Ω at 0.65 V and 0.75 V, and 822 Ω at 0.70 V. Every read gate thus steps from its
own input at full scale to its own tap. Pair B's tap is 1.4 V less pair A's, and the tables
below give each gate against its own tap.

The residue is the gate of a copy that swapped less the same gate of its twin, read at the
end of the reset phase, where the rising clock passes 10 % of vdd. The twin has had its ri
since the start, with the same inputs, clock and kickback, so its gate voltage at that edge
is the settled value. The gates are read before the tails conduct, so the comparator's own
kick at the rising edge does not count as residue. Note that the twin's gate is not at its
tap either. The reset phase kicks every gate up by 0.2 V to 0.3 V at the falling edge, and
at the cold crossing the twin of a 0.55 V tap is still 54 mV above it at the sampling edge.
That offset repeats in every cycle and is not part of the residue.

The bench also reads every gate at the equalizer's release, where eqb of the swapping copy rises
through half the supply in the reset phase after the swap. That is the preamplifier's real
deadline (Design review R18), and the report gives both reads.

A deck simulates 11.35 ns (three cycles before the swap and two rising edges after it) and
takes about 12 s for the schematic and 26 s for the extracted slice on one core. The bench
also integrates the charge that the falling swap draws from ri and pushes into the refp or
refn source up to the sampling edge, each against its twin.

Running the testbench
---------------------

A sweep runs the 11 taps at both input levels, 22 decks, at most four ngspice runs at a
time, and writes ``residues.json`` and ``sweep.json`` into its folder::

   python3 -m athwartflash.benches.swapper sweep --netlist NETLIST --dir FOLDER --corner cold

The corners are the cold crossing and the three sign-off corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors
     - vdd
     - Temperature
   * - cold
     - ss
     - wcs
     - 1.08 V
     - -40 °C
   * - tt
     - tt
     - typ
     - 1.2 V
     - 27 °C
   * - ss_hot
     - ss
     - wcs
     - 1.08 V
     - 125 °C
   * - ff_cold
     - ff
     - bcs
     - 1.32 V
     - -40 °C

``--delay`` moves ri later in the reset phase (in ns after the falling edge), and
``--variant`` edits the swapper of a schematic netlist. The variant ``wells`` ties each
swapper PMOS well to the side the signal comes from (vinp_f, refp_f, vinn_f or refn_f), and
``wideN`` makes every swapper device N times wider with 1 µm fingers kept. Variants can be
joined with ``+``. The extracted netlist is refused, because its devices carry no swapper
names. ``collect --dir FOLDER`` measures a sweep folder again, and ``post --dir RUN --tap T
--level L`` measures a single run. Each prints the table, the worst residue against the
budget and a last line ``residue_mv``.

Residue of the slice as drawn
-----------------------------

The tables give the worst residue in mV at each tap over both pairs, both input levels and
both directions of ri. Every corner misses the 0.2 mV budget with both netlists.

Schematic:

=====  =======  =====  ======  =======
Tap    cold     tt     ss_hot  ff_cold
=====  =======  =====  ======  =======
0.45   +30.53   +0.14  +0.56   +0.09
0.50   +15.38   +0.17  +1.19   +0.09
0.55   +10.07   +0.25  +1.74   +0.11
0.60   +7.75    +0.51  +1.60   +0.21
0.65   +4.02    +0.69  +1.26   -0.33
0.70   +1.68    +0.60  +0.94   -0.50
0.75   +0.65    +0.32  +0.52   -0.46
0.80   +0.29    +0.26  +0.20   -0.23
0.85   +0.35    +0.28  +0.26   +0.21
0.90   +0.27    +0.22  +0.23   +0.17
0.95   +0.22    +0.21  +0.20   +0.18
=====  =======  =====  ======  =======

Extracted:

=====  ========  =====  ======  =======
Tap    cold      tt     ss_hot  ff_cold
=====  ========  =====  ======  =======
0.45   -80.73    +0.44  +24.20  +0.15
0.50   -115.48   +0.63  +29.96  +0.16
0.55   -120.24   +1.52  +24.17  +0.30
0.60   -119.56   +3.53  -23.55  +0.91
0.65   -108.28   -6.18  -23.25  +1.51
0.70   -70.84    -7.67  -20.69  -2.46
0.75   -35.23    -6.52  -16.66  -2.38
0.80   -17.47    -4.05  -11.78  -1.45
0.85   -7.30     -1.49  -5.97   -0.41
0.90   -3.16     -0.55  -2.56   +0.32
0.95   -2.32     +0.30  -1.44   +0.29
=====  ========  =====  ======  =======

.. list-table:: Worst residue per corner
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted
   * - cold
     - +30.5 mV, gb1 at 0.45 V after 0.9 V
     - -120.2 mV, ga2 at 0.55 V after 0.5 V
   * - tt
     - +0.69 mV, gb1 at 0.65 V after 0.9 V
     - -7.67 mV, ga2 at 0.70 V after 0.5 V
   * - ss_hot
     - +1.74 mV, gb1 at 0.55 V after 0.9 V
     - +30.0 mV, ga2 at 0.50 V after 0.9 V
   * - ff_cold
     - -0.50 mV, gb1 at 0.70 V after 0.5 V
     - -2.46 mV, ga2 at 0.70 V after 0.5 V

In the schematic both pairs give the same figures, because the slice is symmetric about
vmid. In the extracted slice pair A is up to 2.2 times worse than pair B.

Remedies
--------

The three remedies of R1 were each tried alone in the schematic at the corners shown. None
meets the budget at every corner, so the decision bench was not run on any of them.

.. list-table:: Worst residue in mV, with its tap in V
   :header-rows: 1

   * - Attempt
     - cold
     - tt
     - ss_hot
     - ff_cold
   * - As drawn, ri at 0.1 ns
     - +30.5 (0.45)
     - +0.69 (0.65)
     - +1.74 (0.55)
     - -0.50 (0.70)
   * - ri at 0.35 ns (a)
     - +42.0 (0.45)
     - -1.36 (0.70)
     - not run
     - not run
   * - ri at 0.6 ns (a)
     - +90.1 (0.45)
     - -4.30 (0.70)
     - not run
     - not run
   * - Wells on the signal side (b)
     - +10.1 (0.50)
     - +0.48 (0.65)
     - +0.79 (0.65)
     - -0.45 (0.70)
   * - Devices 2x wider (c)
     - +18.5 (0.50)
     - -0.97 (0.70)
     - +1.19 (0.65)
     - -0.71 (0.70)
   * - Devices 4x wider (c)
     - +27.1 (0.50)
     - -2.39 (0.70)
     - -3.12 (0.70)
     - -1.60 (0.70)

Settling window (a)
   Moving ri from 0.1 ns to 0.35 ns and 0.6 ns after the falling edge raises the worst
   residue at the cold crossing from 30.5 mV to 42.0 mV and 90.1 mV, and at tt from 0.69 mV
   to 1.36 mV and 4.30 mV. The full window that the driver gives today is worth a factor of 3
   at the cold crossing and 6 at tt against a swap 0.6 ns late, but it is not enough.

Wells on the signal side (b)
   This is the best of the three. At the cold crossing the 2 µm gate measures 23 kΩ instead
   of 92 kΩ at 0.55 V (table below), and the worst residue falls to 10.1 mV at a 0.50 V tap.
   Note two costs. A PMOS whose well sits at 0.5 V while its other side is at 0.9 V has a
   forward-biased drain junction when it is off. At ss_hot this lets 15 nA flow from the
   input into the tap of each slice (against about 1.4 nA with the well at vdd), so 16 slices
   move a middle tap by about 0.2 mV. The four signal-side wells must also be drawn apart,
   and their capacitance to the substrate, which the schematic does not contain, loads the
   filter nodes.

Wider devices (c)
   Twice the width lowers the cold figure to 18.5 mV and the ss_hot figure to 1.19 mV, but
   it makes tt and ff_cold worse. Four times the width raises the cold figure again to
   27.1 mV and makes the other three corners worse than as drawn. Each swap also draws more
   charge from ri and dumps more into the tap (measured at tt, against its twin).

   .. list-table::
      :header-rows: 1

      * - Swapper
        - Charge from ri per swap
        - ri load
        - Charge into a tap per swap
      * - As drawn (schematic)
        - 27.3 fC
        - 23 fF
        - 15.3 fC
      * - 2x
        - 45.3 fC
        - 38 fF
        - 19.2 fC
      * - 4x
        - 81.2 fC
        - 68 fF
        - 28.4 fC
      * - As drawn (extracted)
        - 100.8 fC
        - 84 fF
        - 26.0 fC

Two combinations were run once at the cold crossing for comparison. Wells with 2x devices
give 7.15 mV and wells with 4x devices give 7.10 mV, both at a 0.50 V tap, so the best
figure at the cold crossing stays above 7 mV.

Why the residue stays
---------------------

Three effects set the residue. You can see them in the node voltages at the sampling edge,
here for ga2 at the cold crossing with a 0.55 V tap after a 0.9 V input (schematic).

.. list-table::
   :header-rows: 1

   * - Node
     - Copy that swapped
     - Twin
     - Difference
   * - ga2
     - 0.6141 V
     - 0.6040 V
     - +10.07 mV
   * - refp_f
     - 0.5511 V
     - 0.5507 V
     - +0.32 mV
   * - vinp_f
     - 0.9003 V
     - 0.9003 V
     - +0.03 mV
   * - tail_a
     - 0.5277 V
     - 0.5375 V
     - -9.8 mV
   * - rib
     - 0.0023 V
     - 0.0023 V
     - -0.03 mV

Weak gates near 0.55 V
   When the reset phase starts, xn and xp are pulled to vdd and the tails rise from 0 V to
   about 0.35 V within 0.1 ns. Both gates of each pair are kicked up by 0.2 V to 0.3 V (the
   twin's ga2 moves from 0.46 V to 0.77 V), so every gate spends the reset phase coming down
   towards its tap, in the range where the transmission gate is weakest. The swapped gate
   falls with a time constant that grows from 0.2 ns to 0.74 ns as it nears 0.60 V, and it is still
   10 mV above its twin at the edge. The tap filter (refp_f) has recovered to 0.3 mV.

   .. list-table:: On-resistance of one 2 µm swapper gate at the cold crossing
      :header-rows: 1

      * - Signal
        - 0.50 V
        - 0.55 V
        - 0.60 V
        - 0.65 V
        - 0.70 V
        - 0.80 V
        - 0.90 V
      * - Well at vdd
        - 29.9 kΩ
        - 91.7 kΩ
        - 37.5 kΩ
        - 13.5 kΩ
        - 7.0 kΩ
        - 3.1 kΩ
        - 2.0 kΩ
      * - Well at the signal
        - 22.8 kΩ
        - 23.1 kΩ
        - 11.6 kΩ
        - 6.6 kΩ
        - 4.4 kΩ
        - 2.5 kΩ
        - 1.8 kΩ

The ladder and the tap filter at the middle taps
   At tt the gate is strong (4.0 kΩ at 0.65 V), yet the residue is 0.5 mV to 0.7 mV at 0.60 V
   to 0.70 V. The gate settles through its transmission gate, the tap filter and the ladder
   in series. At 0.65 V the Elmore time constant of that chain is 0.245 ns (749 Ω of ladder
   with 157 fF, 494 Ω of filter with 127 fF, and 4.0 kΩ with 16 fF at the gate), and 0.18 ns
   of it lies in the ladder and the filter. A run with the taps driven stiffly lowers the tt
   residue at 0.70 V after 0.9 V from 0.60 mV to 0.12 mV. A wider swapper cannot shorten that
   part. Its larger junctions add capacitance to the chain, and each swap dumps more charge
   into the tap filter, which is why 2x and 4x turn the middle taps negative and worse.

Load on the local ri inverter
   The slice makes rib with an inverter of 1 µm and 2 µm. At the cold crossing rib completes
   90 % of its swing 0.14 ns to 0.16 ns after ri starts to move. At 4x width this takes
   0.35 ns to 0.38 ns, so the gates that turn on through their NMOS start late, which costs
   the same as the late ri of attempt (a).

The extracted slice is much worse than the schematic for a fourth reason. Its ri and rib
nets each carry about 47 fF of wiring, and rib couples 4.9 fF into each of ga1 and ga2
(2.1 fF into gb1 and gb2) against 0.9 fF from ri. rib then needs 0.42 ns to 0.48 ns for
90 % of its swing at the cold crossing, and when ri rises it pulls both pair A gates down
to about 0.5 V, where they recover through gates of 30 kΩ and more. The swapped gate is
then 120 mV below its twin at the sampling edge. The drawing must route rib away from the
gate nets and give it a driver sized for its wiring before any swapper sizing can be judged
in extraction.

Note also that a gate that swaps from its tap to an input resting at 0.5 V settles as slowly
as one that swaps to a 0.5 V tap. At the cold crossing gb1 of the copy fall, which moves
from a 0.85 V tap to a 0.5 V input, is 10.6 mV from its twin at the sampling edge. The bench
reads only the steps towards the tap.

Tests
-----

``tests/test_swapper.py`` checks the measurement on synthetic waveforms. It checks that each
gate is read at the sampling edge to 10 nV, that the worst residue is found whichever order
the residues come in, that 0.1999 mV passes and 0.2001 mV fails, and that a missing file, a
garbled line, a stopped clock, a short waveform and a lost run of a sweep all fail with an
error. It also checks the ri timing of the deck and the netlist variants. The slow test runs
the schematic at tt with a 0.65 V tap after 0.9 V and compares the residue of ga2 with an
RC estimate. It finds the sampling edge from the deck's ri source and the clock waveform
alone, takes the difference 0.2 ns before that edge from the waveform and decays it
with the Elmore time constant of the chain above, built from a DC run (gate and filter
resistance) and an AC run (gate and filter capacitance). The estimate is 0.750 mV against
0.686 mV measured, and the test allows 30 %, so a factor of 2 or a reading at another edge
fails. Run the tests with::

   build/venv/bin/python -m pytest tests/test_swapper.py

Runs
----

Every figure on this page comes from runs made on 2026-12-21 with ngspice 45 and the PDK's
corner libraries. The schematic netlist is the output of ``python3 -m athwartflash.cli
netlist`` (MD5 53371cfe) and the extracted netlist is the one that ``signoff run`` wrote for
this landing (MD5 12be811f), each copied to a scratch folder first. Each sweep folder holds
its decks, logs, waveforms, ``sweep.json`` and ``residues.json``.

.. list-table::
   :header-rows: 1

   * - Figures
     - Command (``python3 -m athwartflash.benches.swapper`` and)
     - Netlist
     - Corners
   * - Schematic table
     - ``sweep --corner CORNER``
     - schematic
     - all four
   * - Extracted table
     - ``sweep --corner CORNER``
     - extracted
     - all four
   * - Attempt (a)
     - ``sweep --delay 0.35`` and ``sweep --delay 0.6``
     - schematic
     - cold, tt
   * - Attempts (b) and (c)
     - ``sweep --variant wells``, ``wide2`` and ``wide4``
     - schematic
     - all four
   * - Combinations
     - ``sweep --variant wells+wide2`` and ``wells+wide4``
     - schematic
     - cold

Every command also names its netlist with ``--netlist`` and its own folder with ``--dir``.
The baseline sweeps were run before the reading point moved from the 50 % to the 10 % clock
crossing, and were then measured again with ``collect``. Their decks are the same as the
present generator writes. The node voltages, the on-resistance table, the rib edges, the time
constants, the well currents and the run with stiff taps come from short scratch scripts,
not kept, that call ``swapper.deck`` with extra probes or with the tap resistors set to
1 mΩ and read the waveforms with ``athwartflash.benches.waves``. The Elmore figures at
0.65 V are printed by the slow test.

Whole slice at the cold crossing
--------------------------------

The threshold and decision benches were run once on the extracted slice at ss, -40 °C and
1.08 V with wcs resistors, without mismatch, at the taps of slices 2, 3, 14 and 15, each
with ``python3 -m athwartflash.benches.runner threshold`` or ``decision`` and ``--process ss
--resistors wcs --vdd 1.08 --temp -40 --slice K`` on the netlist of this landing.

.. list-table::
   :header-rows: 1

   * - Slice
     - Decision cases wrong (of 16)
     - Slowest right case
     - Threshold at r = +1, common mode +1 mV
     - DEM mean at common mode +1 mV
     - DEM mean at common mode -1 mV
   * - 2
     - 8
     - 0.41 ns
     - +3.13 mV
     - +2.39 mV
     - -1.25 mV
   * - 3
     - 6
     - 1.84 ns
     - +2.13 mV
     - +1.73 mV
     - -1.85 mV
   * - 14
     - 6
     - 1.70 ns
     - -3.13 mV
     - -2.43 mV
     - +1.03 mV
   * - 15
     - 8
     - 0.41 ns
     - -3.13 mV
     - -2.93 mV
     - +0.48 mV

The decision bench fails at every slice, as it did at slices 1 to 3 before
(``build:step:crossings:decision_cold``). The threshold bench still converges there, and
without any mismatch the DEM mean already misses ±2 mV at slices 2, 14 and 15. The static
preamplifier of Slice circuit study later closed this. The thresholds move by 2 mV per mV of common mode,
against 1.25 mV per mV at tt, and the two ends of the array move in opposite directions, as
the sign of g_B - g_A requires.
