Device tables
=============

The sizer and the slice studies read the kit's devices through three tables, all swept in
ngspice from the kit's corner libraries: gm/ID tables of ``sg13_lv_nmos`` and ``sg13_lv_pmos``,
the on-resistance of a unit transmission gate, and the Pelgrom coefficients fitted from a
fixed-seed Monte Carlo of differential pairs. No device figure in the sizer or in the hand
calculations is typed in from a datasheet or a paper.

You build them with ``make tables``, which writes ``build/tables`` and is part of ``make`` and
``make test``. Each ngspice run has its own folder under ``build/tables`` and one thread, and
every mismatch run has a fixed seed, so two builds give the same numbers. The gm/ID tables are
about 6 MB each and are never committed.

.. list-table::
   :header-rows: 1

   * - File in ``build/tables``
     - Contents
   * - ``sg13_lv_nmos.npz``, ``sg13_lv_pmos.npz``
     - gm/ID tables
   * - ``switch.csv``
     - on-resistance of a unit transmission gate and of its halves against signal voltage
   * - ``pelgrom.json``
     - Pelgrom fit with each size's sigmas, seed and residuals
   * - ``rppd.json``
     - rppd resistance, terminal capacitance and mismatch fits
   * - ``nwell.json``
     - n-well diode capacitance against reverse bias
   * - ``summary.json``
     - second simulations and the one-size check, written last, so its presence marks a
       complete build

Every figure in this report comes from one run of ``make tables`` (``python3 -m
athwartflash.tables.build --root build/tables``) on the landing that added the report. A second
build from scratch (``make tables-bench``) gave byte-identical ``pelgrom.json`` and
``switch.csv``. The plots are drawn from that build by ``make tables-report``.

gm/ID tables
------------

Each device is swept with one finger of 1 µm width. One run per device, corner and temperature
holds an instance for every length, drain voltage and bulk voltage and sweeps their common gate.
The pmos is swept with negative voltages, and its axes hold magnitudes.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - Corner
     - tt, ss, ff, sf, fs
   * - Temperature
     - -40 °C, 27 °C, 125 °C
   * - L
     - 0.13, 0.18, 0.3, 0.5, 1, 2 µm
   * - \|VSB\|
     - 0, 0.3, 0.6 V
   * - \|VDS\|
     - 0.1, 0.6, 1.2 V
   * - \|VGS\|
     - 0 to 1.32 V in 10 mV steps

At each point the table keeps the operating point as the PSP model reports it: ``ids``, ``gm``,
``gds``, ``vth``, ``cgg``, ``cgs``, ``cgd``, the overlap capacitances ``cgsol`` and ``cgdol``, and
the model's own unity-gain frequency ``fug``. Note that the model's ``cgg``, ``cgs`` and ``cgd``
leave out the overlaps, which are more than three times the intrinsic gate capacitance of a
0.13 µm device in saturation. The derived quantities therefore add them back.

The table also keeps the junction capacitances of the drain and source in the model's three
parts (``cjdbot``, ``cjdsti``, ``cjdgat`` and ``cjsbot``, ``cjssti``, ``cjsgat``: bottom, STI
edge and gate edge), the model's effective finger width ``weff``, and the kit's diffusion
geometry (see below).

.. list-table::
   :header-rows: 1

   * - Name
     - Quantity
   * - ``id_w``
     - drain current per width, A/µm
   * - ``gm_id``
     - gm/ID, 1/V
   * - ``gm_gds``
     - intrinsic gain
   * - ``cgg_total``, ``cgg_w``
     - gate capacitance with overlaps, total and per µm of width
   * - ``ft``
     - gm / (2π ``cgg_total``), which equals the model's ``fug`` to six digits

Lookup
~~~~~~

``athwartflash.tables.lookup`` interpolates in the manner of the gm/ID starter kits. Corner and
temperature must be table points. Length is interpolated on log L, and the bias voltages are
interpolated linearly. You give either the gate voltage or gm/ID:

.. code-block:: python

   from athwartflash.tables.lookup import load

   nmos = load("build/tables", "sg13_lv_nmos")
   nmos.look("gm_id", corner="tt", temp=27, l=0.3, vds=0.6, vgs=0.55)
   nmos.look("id_w", corner="ss", temp=125, l=0.3, vds=0.6, gm_id=15)

A point outside the table raises ``OutsideTable`` with the axis and its range, and nothing is
extrapolated. A gm/ID lookup searches the branch from the weak-inversion peak upwards, so a gm/ID
above the peak or below the value at 1.32 V is refused as well.

.. figure:: tables/gm_id.png

   gm/ID against ID/W at the three sign-off corners, \|VDS\| = 0.6 V, VSB = 0.

Junction capacitance
~~~~~~~~~~~~~~~~~~~~

``junction_cap`` gives the junction capacitance of the drain or source of a device of any width,
finger count and length at a reverse bias between that terminal and the bulk:

.. code-block:: python

   from athwartflash.tables.lookup import junction_cap, load

   pmos = load("build/tables", "sg13_lv_pmos")
   junction_cap(pmos, "ss", 125, w_um=8.0, ng=4, v_reverse=0.6, terminal="source")

``junction_parts`` takes the same arguments and returns the bottom, STI-edge and gate-edge parts
separately. The swept device has one finger, so its drain samples the reverse bias at VDS + VSB
and its source at VSB, which gives 0 V to 1.8 V in ten points. Between them the parts are
interpolated linearly, and a reverse bias outside that range is refused. The junctions must be
the same at every length and gate voltage, and the drain and source must agree wherever they
share a reverse bias, or the lookup fails.

Each part is scaled as the PSP model does it. The bottom part goes with the diffusion area, the
gate-edge part with the finger count times the effective finger width, and the STI-edge part
with the diffusion perimeter less that gate edge. The area and perimeter come from the as, ad,
ps and pd expressions of the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos`` subcircuits with their
z1, z2 and wmin, which the build reads from ``sg13g2_moslv_mod.lib`` and stores in the table. The
effective finger width is the drawn one plus the offset that the swept finger shows (+20 nm for
the nmos, -30 nm for the pmos). This holds because the kit's models have no width-dependent
width variation. Note that with an even finger count the source holds the two outer diffusions,
so it carries about 40 % more junction capacitance than the drain. Between the bias points,
linear interpolation reads at most 0.31 % high against a second simulation of that device, which
a slow unit test repeats at 0.2 V and 1.05 V.

Transmission-gate table
-----------------------

``switch.csv`` holds the small-signal on-resistance of a transmission gate of one 1 µm nmos and
one 1 µm pmos at L = 0.13 µm, against the signal voltage from 0.3 V to 1.0 V in 1 mV steps. The
nmos gate is at vdd and the pmos gate at 0, with the bulks at 0 and vdd. It is taken at the
sign-off corners and at the two crossings, and it is the input to the swapper sizing (finding R1
of the design review). A gate of width W has 1/W of these values.

The same runs sweep each half of the switch alone, 1 µm wide, between its own pair of sources:

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - ``r_on_ohm``
     - the transmission gate, as above
   * - ``r_nmos_ohm``
     - the nmos alone, bulk at 0
   * - ``r_pmos_vdd_well_ohm``
     - the pmos alone, bulk at vdd
   * - ``r_pmos_own_well_ohm``
     - the pmos alone, bulk tied to its node-side terminal, as in the slice's swapper

Where a half is off, only a small part of its current is channel current and the rest is junction
leakage, so its value there only shows that the half is negligible. The build therefore refuses a
half whose two terminal currents differ by more than 1 % of the gate's current, rather than of its
own. It also requires, at every point of every corner, that the nmos and vdd-well pmos halves in
parallel match the gate within 1 % (they match within 1e-8), that the own-well pmos conducts
better than the vdd-well one, and that each half conducts best at its own end of the range.

The sizer reads the halves through ``athwartflash.tables.switch``:

.. code-block:: python

   from athwartflash.tables import switch

   table = switch.load("build/tables/switch.csv")
   switch.conductance(table, "ss_cold", 0.552, nmos_um=1.0, pmos_um=8.0, own_well=True)

``conductance`` returns siemens and leaves a half out when its width is 0. ``r_half(table,
corner, vsig, half)`` gives the on-resistance of one half of 1 µm, with half one of ``nmos``,
``pmos_vdd_well`` and ``pmos_own_well``.

.. list-table:: On-resistance of the unit gate (kΩ)
   :header-rows: 1

   * - Corner
     - 0.4 V
     - 0.5 V
     - 0.55 V
     - 0.6 V
     - 0.7 V
     - 0.8 V
     - 1.0 V
     - Worst
   * - tt, 27 °C, 1.2 V
     - 2.16
     - 3.88
     - 5.37
     - 7.04
     - 7.27
     - 4.76
     - 2.64
     - 7.94 at 0.653 V
   * - ss, 125 °C, 1.08 V
     - 5.18
     - 12.2
     - 16.6
     - 16.0
     - 9.00
     - 5.61
     - 3.21
     - 17.1 at 0.569 V
   * - ff, -40 °C, 1.32 V
     - 1.18
     - 1.70
     - 2.08
     - 2.53
     - 3.40
     - 3.46
     - 2.07
     - 3.59 at 0.756 V
   * - ss, -40 °C, 1.08 V (crossing)
     - 8.49
     - 59.9
     - 183
     - 75.0
     - 13.9
     - 6.25
     - 2.87
     - 184 at 0.552 V
   * - ff, 125 °C, 1.32 V (crossing)
     - 1.32
     - 1.62
     - 1.80
     - 1.99
     - 2.42
     - 2.73
     - 2.26
     - 2.75 at 0.830 V

At the cold crossing both devices are near threshold around 0.55 V, and the gate is 23 times
worse than at tt. The swapper at the middle taps of the ladder must settle through this peak.
``athwartflash.tables.switch.r_on`` interpolates the table and refuses a signal voltage outside
0.3 V to 1.0 V.

.. list-table:: On-resistance of the halves of 1 µm at the gate's worst point (kΩ)
   :header-rows: 1

   * - Corner
     - Signal
     - nmos
     - pmos, bulk at vdd
     - pmos, own well
   * - tt
     - 0.653 V
     - 26.3
     - 11.4
     - 6.66
   * - ss, 125 °C
     - 0.569 V
     - 45.8
     - 27.2
     - 13.6
   * - ff, -40 °C
     - 0.756 V
     - 15.2
     - 4.70
     - 3.18
   * - ss, -40 °C
     - 0.552 V
     - 388
     - 349
     - 51.0
   * - ff, 125 °C
     - 0.830 V
     - 15.9
     - 3.33
     - 2.63

At the cold crossing the own well lowers the pmos from 349 kΩ to 51 kΩ, because it takes away
the body effect of a 0.53 V source-bulk voltage. The slice's swapper of 1 µm nmos and 8 µm
own-well pmos has 6.27 kΩ there.

Mismatch and Pelgrom fit
------------------------

Each run holds 200 pairs of one device size with the kit's mismatch library at tt and 27 °C, one
nominal device with mismatch turned off, and a common gate and drain. The drain is at 0.1 V
(-0.1 V for the pmos) and the gate steps through five points 0.15 V to 0.35 V above the nominal
device's threshold. For each pair, a least-squares line of ΔI_D/I_D against gm/ID over those
points gives

   ΔI_D / I_D = Δβ/β − (gm/I_D) ΔV_th,

as a matching measurement would. The difference of the thresholds that the model reports is
kept as a second estimate of ΔV_th. Every sigma below is the sigma of the difference within a
pair, and the Pelgrom law is σ = A / √(WL).

.. list-table:: Sizes, seeds and sample sigmas of the pair difference
   :header-rows: 1

   * - Device
     - W / L (µm)
     - Seed
     - σ(ΔV_th) (mV)
     - Model ΔV_th (mV)
     - Residual (mV)
     - σ(Δβ/β) (%)
     - Residual (%)
   * - nmos
     - 1.5 / 0.13
     - 101
     - 14.70
     - 14.19
     - +0.52
     - 1.90
     - -0.22
   * - nmos
     - 4 / 0.13
     - 102
     - 8.90
     - 8.17
     - +0.22
     - 1.62
     - +0.32
   * - nmos
     - 1 / 1
     - 103
     - 5.21
     - 5.21
     - -1.05
     - 0.95
     - +0.01
   * - nmos
     - 4 / 0.5
     - 104
     - 4.04
     - 4.04
     - -0.38
     - 0.69
     - +0.03
   * - nmos
     - 5 / 1
     - 105
     - 2.63
     - 2.63
     - -0.18
     - 0.40
     - -0.02
   * - nmos
     - 10 / 1
     - 106
     - 1.70
     - 1.70
     - -0.28
     - 0.36
     - +0.06
   * - pmos
     - 1.5 / 0.13
     - 201
     - 7.50
     - 7.66
     - -0.08
     - 3.40
     - -0.12
   * - pmos
     - 4 / 0.13
     - 202
     - 4.90
     - 5.12
     - +0.26
     - 3.37
     - +1.22
   * - pmos
     - 1 / 1
     - 203
     - 3.33
     - 3.32
     - -0.01
     - 0.71
     - -0.84
   * - pmos
     - 4 / 0.5
     - 204
     - 2.09
     - 2.07
     - -0.28
     - 0.60
     - -0.50
   * - pmos
     - 5 / 1
     - 205
     - 1.51
     - 1.50
     - +0.01
     - 0.33
     - -0.36
   * - pmos
     - 10 / 1
     - 206
     - 1.11
     - 1.10
     - +0.05
     - 0.28
     - -0.21

The residuals belong to the fit through the origin, which gives the coefficients that the project
uses:

.. list-table:: Pelgrom coefficients, pair difference, tt and 27 °C
   :header-rows: 1

   * - Device
     - A_VT (mV·µm)
     - A_β (%·µm)
     - A_VT from the model's thresholds (mV·µm)
   * - ``sg13_lv_nmos``
     - 6.26
     - 0.94
     - 6.01
   * - ``sg13_lv_pmos``
     - 3.34
     - 1.55
     - 3.42

.. figure:: tables/pelgrom.png

   Sigma of the pair difference against 1/√(WL), with the fit through the origin.

A fit through the origin weights the small sizes most, and two of them have L = 0.13 µm. The
kit varies each device's length by an absolute amount, which a short device turns into extra
threshold roll-off and current mismatch. σ·√(WL) of the nmos is 6.4 mV·µm to 6.5 mV·µm at
L = 0.13 µm and 5.2 mV·µm to 5.9 mV·µm at L = 0.5 µm and 1 µm, so the coefficient is 7 % to
20 % high for the long devices and right for the short ones. The pmos shows no such step in its
threshold (3.0 mV·µm to 3.5 mV·µm at every size), but its current factor at L = 0.13 µm is set by
the length variation (3.4 % at both widths). That is why the pmos β residuals are large and why
Pelgrom's law does not describe β across lengths. A fit with an intercept does not repair this,
because the extra term goes as 1/L and not as a constant. It gives a negative intercept for the
nmos threshold (A = 6.71 mV·µm, B = -0.65 mV) and for the pmos β (A = 1.87 %·µm, B = -0.46 %),
and it is kept in ``pelgrom.json`` for reference only.

At L = 0.13 µm the current-based and the model's ΔV_th differ by 2 % to 9 % in sigma. At
L = 0.5 µm and 1 µm they agree within 1 %.

Where the coefficients are used
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``athwartflash.benches.offset`` reads ``pelgrom.json`` and takes A_VT / √2 as the coefficient of
one device. With the fitted values the hand estimate of the offset sigma at slice 1 is 8.36 mV
(pairs 5.44 mV, latch 6.35 mV). The signed-off 8.66 mV of the slice circuit study's chosen
circuit is 1.04 times that, inside the band that ``make test`` holds. The input pairs have L = 0.3 µm, between the two groups above, and the pairs
measured alone gave 4.56 mV (Threshold bench, section "Where the offset comes from"), so the single coefficient overstates
them by about 20 %.

Resistor and n-well tables
--------------------------

``rppd.json`` describes the kit's ``rppd`` resistor of the preamplifier loads, and ``nwell.json``
the kit's n-well diode ``ddnwpsub``, which each swapper gate node carries for the wells of its
pmos. Both are fitted to closed forms from small ngspice runs, and the sizer evaluates them
through ``athwartflash.tables.passive``:

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``resistance(table, corner, temp, w_um, l_um)``
     - resistance in Ω
   * - ``capacitance(table, corner, temp, w_um, l_um)``
     - capacitance in F from one terminal to the substrate
   * - ``sigma_relative(table, w_um, l_um)``
     - σ(ΔR/R) of one resistor as a fraction, at typ and 27 °C
   * - ``model_length(w_um, leg_um)``
     - model length in µm of a resistor folded three times into legs of ``leg_um``
   * - ``well_capacitance(table, corner, temp, area_um2, perimeter_um, v_reverse)``
     - capacitance in F of one n-well diode

You read the tables with ``load_rppd`` and ``load_well``, which refuse a missing file, a value
that is not a finite number, and a corner or temperature that is absent. The rppd corner is one
of typ, wcs and bcs, the diode corner one of tt, ss and ff, and the temperature -40 °C, 27 °C or
125 °C exactly. A width, length or reverse bias outside the fitted range raises ``OutsideTable``.

rppd
~~~~

The length that you pass is the model length, which for a folded resistor includes the kit's
allowance for its bends. The 0.5 µm load with legs of 8.95 µm has a model length of 37.98 µm.
One run at each resistor corner and temperature holds seven sizes from 0.5 µm by 4 µm to 2 µm
by 100 µm, each on its own 1 µA, and an AC run at 1 MHz gives the current from one terminal into
the substrate with both terminals at 0.6 V. The fitted forms are

   R = R_sheet · L / (W + ΔW) + 2 R_head / W

   C = C_area · W (L + L_head) / 2 + C_edge · (L + L_head + W)

with C the capacitance of one terminal. ΔW and L_head are fitted along with the others and
come out as 0.012 µm and 0.86 µm at every point. The head resistance is 37.23 Ω·µm at -40 °C,
35.00 Ω·µm at 27 °C and 31.74 Ω·µm at 125 °C, at every corner. C_area is 90.0 aF/µm² and C_edge
25.0 aF/µm at every point. No residual of either fit exceeds 0.0001 %.

.. list-table:: Sheet resistance R_sheet (Ω)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - typ
     - 257.51
     - 260.00
     - 265.33
   * - wcs
     - 283.26
     - 286.00
     - 291.86
   * - bcs
     - 231.75
     - 234.00
     - 238.80

For the mismatch, each run holds 400 copies of one size under ``res_typ_mismatch`` at 27 °C, each
on its own current, so that one operating point gives every sample. The sigma is that of one
resistor against the mean of its run, not of a pair, and the fit σ(ΔR/R) = A_R / √(WL) through
the origin gives A_R = 1.85 %·µm. ``sigma_relative`` accepts W from 0.5 µm to 1 µm and L from
8 µm to 100 µm.

.. list-table:: Mismatch sizes, seeds and sigmas of one resistor
   :header-rows: 1

   * - W / L (µm)
     - Seed
     - σ(ΔR/R) (%)
     - Residual (%)
     - From the kit's spreads (%)
   * - 0.5 / 8
     - 301
     - 0.929
     - +0.003
     - 1.046
   * - 0.5 / 100
     - 302
     - 0.281
     - +0.019
     - 0.292
   * - 1 / 32
     - 303
     - 0.303
     - -0.024
     - 0.320

The last column adds the kit's sheet spread (1.5 %·µm) to its absolute width and length spreads
of 10 nm, each over the root of the other dimension. The width term falls as 1/W and not as
1/√W, so a resistor wider than 1 µm matches better than A_R says, and the fit is pessimistic there.

n-well diode
~~~~~~~~~~~~

One run at each diode corner and temperature holds five wells from 2 µm by 2 µm to 20 µm by
20 µm and steps the reverse bias from 0.3 V to 1.2 V in 50 mV, with an AC run at 1 MHz at each
step. At each bias the capacitances are fitted to

   C = C_area · A + C_edge · P + C_corner

with A and P the area and perimeter of the well. The kit adds a fixed corner term of 14.4 µm of
edge to every diode, so ``well_capacitance`` counts C_corner once for each call. You must
therefore pass the total area and perimeter of one diode, as ``athwartflash.benches.wells``
merges the wells of a node into one. Between bias steps the parts are interpolated linearly, and
no residual exceeds 0.0001 %.

Note that the kit's diode library differs between tt, ss and ff only in its Schottky diode, so
the three corners give the same table. Its level-1 area junction has a built-in potential of
0.34 V, which the temperature scaling lowers to about 0.02 V at 125 °C. The area part at 125 °C
is therefore 43 % below that at 27 °C, while the edge part rises by 4 %.

.. list-table:: n-well diode at 0.6 V reverse bias, every corner
   :header-rows: 1

   * - Temperature
     - C_area (aF/µm²)
     - C_edge (aF/µm)
     - C_corner (fF)
   * - -40 °C
     - 39.52
     - 372.7
     - 4.14
   * - 27 °C
     - 47.15
     - 390.3
     - 4.44
   * - 125 °C
     - 26.95
     - 405.8
     - 4.53

Checks
~~~~~~

Every build holds one point of each table against a second simulation at ss_hot (ss, wcs,
1.08 V, 125 °C) and the mismatch fit against its smallest size, and fails when one misses. The
figures below come from ``python3 -m athwartflash.tables.build --root build/tables-a2 --jobs 2
--bench``. Its 23 resistor and diode runs take 2.6 s on two jobs when they are built alone
(``python3 -m athwartflash.tables.passive``).

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Table
     - Second simulation
     - Difference
   * - Resistance of the folded load as the netlister writes it (0.5 µm, legs of 8.95 µm), forced
       1 µA in an operating point
     - 1 %
     - 21778 Ω
     - 21778 Ω
     - +0.000 %
   * - Terminal capacitance of the same load, from the substrate current while one terminal
       ramps by 20 mV in 10 ns
     - 1 %
     - 1.8575 fF
     - 1.8620 fF
     - -0.244 %
   * - n-well diode of 4 µm by 7 µm at 0.6 V, from the difference of a rising and a falling ramp,
       which cancels the leakage
     - 1 %
     - 14.208 fF
     - 14.208 fF
     - +0.000 %
   * - A_R against σ(ΔR/R)·√(WL) of 0.5 µm by 8 µm alone
     - 11 %
     - 1.852 %·µm
     - 1.859 %·µm
     - ratio 0.997

The 11 % band is three standard errors of a 400-copy sigma, and a factor of √2 between one
resistor and a pair falls outside it. The unit tests also compare the tables with the kit's own
parameters. R_sheet at 27 °C equals the kit's ``rsh_rppd`` of each corner, and at -40 °C and
125 °C its value scaled by the kit's temperature coefficients, within 0.01 %. R_head, ΔW,
L_head, C_area and C_edge equal the kit's figures, and the area part of the n-well diode at tt,
27 °C and 0.6 V equals cj / (1 + V/vj)^mj within 0.1 %. Each mismatch sigma lies within 15 % of
the kit's spreads, and the simulated sigmas are 4 % to 11 % below them.

``tests/cases/tables`` holds both tables whole, copied by ``python3 -m athwartflash.tables.build
--subset``. A slow unit test reruns one corner of each and one mismatch size and requires the
copies to match.

Cross-checks
------------

Every build runs these checks and fails when one misses. The second simulations run in their own
folders, separately from the table sweeps.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - nmos
     - pmos
   * - Drain current of the table against an operating point, tt, 27 °C, L = 0.13 µm,
       VGS = VDS = 0.6 V
     - 2 %
     - +0.00 %
     - -0.00 %
   * - gm against a central difference of two drain currents, same point
     - 2 %
     - -0.01 %
     - -0.00 %
   * - gds against a central difference in drain voltage, same point
     - 2 %
     - -0.00 %
     - -0.14 %
   * - ``cgg_total`` against the gate current of an AC run at 1 MHz with the signal on the
       gate, same point
     - 2 %
     - -0.00 %
     - -0.17 %
   * - ``cgd_total`` against the gate current with the signal on the drain, same point
     - 2 %
     - +0.00 %
     - -0.00 %
   * - Fitted A_VT against σ(ΔV_th)·√(WL) of the smallest size alone (W/L = 1.5/0.13)
     - 15 %
     - 0.964
     - 1.010
   * - Fitted A_β against σ(Δβ/β)·√(WL) of the same size
     - 15 %
     - 1.114
     - 1.034
   * - On-resistance against a forced-current operating point, tt at 0.6 V
     - 1 %
     - 7.044 kΩ against 7.044 kΩ
     -
   * - The same at the worst point of the cold crossing, 0.552 V
     - 1 %
     - 183.91 kΩ against 183.91 kΩ
     -
   * - The own-well pmos half alone, same point
     - 1 %
     -
     - 50.993 kΩ against 50.993 kΩ
   * - Drain junction capacitance of 8 µm in 4 fingers at 0.6 V reverse bias, scaled from the
       table, against the drain current of an AC run at 1 MHz with the signal on the bulk,
       device off, tt, 27 °C
     - 2 %
     - 1.4788 fF, -0.00 %
     - 1.2997 fF, -0.00 %
   * - The same for the source
     - 2 %
     - 2.0674 fF, -0.00 %
     - 1.8614 fF, +0.00 %

The own-well and junction rows come from a build with two jobs (``python3 -m
athwartflash.tables.build --jobs 2 --bench``) on the landing that added them, which left every
other row of this table unchanged. At 0.6 V the junction check sits on a table point, so it holds
the geometry scaling alone.

Every table deck sets ngspice's relative tolerance to 1e-5. With the default of 1e-3 the
model's internal nodes settle loosely enough that a three-point sweep of the second simulation
gave gm 0.9 % low and the drain current 0.09 % low, and the switch table's worst point at the
cold crossing came out 0.07 % high. The gm/ID tables moved by less than 1e-8 and the mismatch
sigmas not at all.

The 15 % band is three standard errors of a 200-sample sigma, and a factor of √2 between one
device and a pair falls outside it from either side. The unit tests add a reduced Monte Carlo of
the two L = 1 µm sizes (seeds 103, 106, 203 and 206), whose fit lies within 2.3 % of each size's
own σ·√(WL), and a hand calculation from the kit's mismatch parameters (√2 times the threshold
coefficient, and the current factor with the absolute width and length variations added), within
15 %.

Build time
----------

``make tables-bench`` builds every table from scratch and prints the wall time. On this machine,
with 8 jobs on 8 cores, it took 9.4 s against the 3 minute budget: 30 gm/ID sweeps of about
0.7 s each, 7 switch runs and 12 mismatch runs. That was before the junction outputs, the switch
halves and the rppd and n-well tables were added. With them a build with 2 jobs took 24.2 s.

Tables for the unit tests
-------------------------

``tests/cases/tables`` holds a cut of the built tables (tt, 27 °C, L = 0.13 µm and 0.3 µm, every
second gate voltage), written by ``make tables-report`` through ``python3 -m
athwartflash.tables.build --subset``. A slow unit test sweeps the nmos afresh and requires the cut
to match it, so a change in the sweep or the models cannot leave a stale cut behind.
