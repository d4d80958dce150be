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
     - transmission-gate on-resistance against signal voltage
   * - ``pelgrom.json``
     - Pelgrom fit with each size's sigmas, seed and residuals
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

Transmission-gate table
-----------------------

``switch.csv`` holds the small-signal on-resistance of a transmission gate of one 1 µm nmos and
one 1 µm pmos at L = 0.13 µm, against the signal voltage from 0.3 V to 1.0 V in 1 mV steps. The
nmos gate is at vdd and the pmos gate at 0, with the bulks at 0 and vdd. It is taken at the
sign-off corners and at the two crossings, and it is the input to the swapper sizing (finding R1
of the design review). A gate of width W has 1/W of these values.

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
0.7 s each, 7 switch runs and 12 mismatch runs.

Tables for the unit tests
-------------------------

``tests/cases/tables`` holds a cut of the built tables (tt, 27 °C, L = 0.13 µm and 0.3 µm, every
second gate voltage), written by ``make tables-report`` through ``python3 -m
athwartflash.tables.build --subset``. A slow unit test sweeps the nmos afresh and requires the cut
to match it, so a change in the sweep or the models cannot leave a stale cut behind.
