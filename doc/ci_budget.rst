CI budget
=========

CI must end within 60 minutes, and the plan keeps it under 45 minutes on a machine with 2
cores, so the whole run must stay under about 85 core-minutes with no chain of runs longer
than 30 minutes. Each landing that adds a bench times one extracted run of it on one core and
records the figure here.

Extracted bench runs
--------------------

Each time is one run of ``python3 -m athwartflash.benches.runner`` on the netlist that
``signoff run`` extracted from the compact drawing, pinned to one core with ``taskset`` on an
otherwise idle machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated time
     - Time on one core
     - Target
   * - decision
     - tt
     - 87.5 ns, 16 cases
     - 38.5 s
     - 30 s
   * - decision
     - ss_hot
     - 87.5 ns, 16 cases
     - 39.0 s
     - 30 s
   * - threshold
     - tt, without mismatch
     - 216 ns, 84 searching edges
     - 20.6 s
     - 30 s
   * - threshold
     - tt, mismatch seed 1
     - 216 ns, 84 searching edges
     - 19.4 s
     - 30 s

The decision bench runs 16 cases of two clock cycles each, so it is about 30 % over its
target. Its three corners take 1.9 core-minutes against the 2 that the plan gives them
(``signoff run`` of the compact drawing). The
cases can be cut to the 8 in which y must change, should the total come close to the limit.
Its deck limits the time step to 5 ps. The threshold bench limits it to 50 ps, and its
thresholds agree with a 5 ps run within one resolution step (Threshold bench, section "Accuracy and cost"). The same
50 ps limit brought one extracted decision run at tt from 43 s to 9 s, but moved its decision
time from 0.866 ns to 0.855 ns, so the decision bench keeps its 5 ps until that difference is
understood.

Sign-off runs the threshold bench 40 times at tt at each of slices 1 and 8, about 26
core-minutes on the compact drawing, against the 21 that the plan gives the bench with two
corners.

Sizer and band
--------------

``make sizer-bench`` sized the slice from built tables in 2.83 s on the idle machine, against the
5 s that the sizer is allowed. ``make band`` runs five ngspice runs on the extracted slice, two at a
time. Each was timed alone on one core of the idle machine:

.. list-table::
   :header-rows: 1

   * - Run
     - Time on one core
   * - Decision bench at the cold crossing
     - 46.5 s
   * - Swapper bench at the cold crossing, with the wells
     - 23.5 s
   * - Static bench at tt, ss_hot and ff_cold
     - 2.5, 2.4 and 2.3 s

The whole command took 41 s wall on this landing.

Kick bench
----------

The sixteen-slice kick bench runs on the schematic and is not part of ``signoff run``. One run
at tt with 4 read edges after 3 warmup edges (16.35 ns of sixteen slices and both ladders) took
109 s on one core with other runs on the machine. CI runs it once, with 2 read edges, in the
slow test that compares the charge of a toggle with the hand calculation.

Tables
------

``make tables-bench`` builds the gm/ID, switch and mismatch tables from scratch and prints the
wall time. With 8 jobs on 8 cores it took 9.4 s, and 64 s of processor time, against the 9
core-minutes that the plan gives tables, fit, sizing and compiling together. Its longest run is
one gm/ID sweep of under 1 s, so it stays well inside the limit on 2 cores as well.

Whole runs
----------

Measured on a clean clone of commit c7ba03c with an empty home folder, on a machine with 8 cores. The
clean-clone run of commit d034783, after a clean-up of the tests, took 285 s wall with the unit tests at 75 s.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Cores
   * - ``make tables``: gm/ID sweeps, switch table, mismatch Monte Carlo and second simulations
     - not timed in this run; 9.4 s in ``make tables-bench`` on the same machine
     - 8
   * - Unit tests, 316 tests with ngspice runs of the schematic and of single devices
     - 79 s
     - 1
   * - ``signoff run``: DRC, LVS and extraction of the slice, the decision bench at three
       corners and the threshold bench's 40 samples
     - 181 s for the benches
     - 8
   * - ``.ci/run``, from the virtual environment to the verdict and the offset check
     - 287 s wall, 1,369 s of processor time
     - 8

On a machine with 2 cores the whole run would take about 13 minutes, since the 40 threshold
runs take about 7 minutes there.

The clean-clone run of the preamplifier slice's first commit (d64363e) took 988 s wall and
2,642 s of processor time on the same machine, while a study run held 6 to 7 of its 8 cores.
Its 598 unit tests took 413 s and the sign-off benches 527 s. Sign-off now runs the threshold
bench's 40 samples at slice 8 as well (the project's own rows), 80 threshold runs in all, about
27 core-minutes, so on 2 cores the whole run would take about 30 minutes. The threshold bench
is the first to shorten should the total near the plan's 45 minutes. The clean-clone run of
the landing's second commit (f2e535d) on the idle machine took 685 s wall and 2,425 s of
processor time, with the unit tests in 379 s and the sign-off benches in 259 s.

The clean-clone run of commit 16ac7aa, after the slice circuit study, took 546 s wall and
2,494 s of processor time on the same machine, with 409 unit tests in 189 s and the sign-off
benches in 320 s. The unit tests grew by the kick bench's slow test, which runs sixteen slices,
and now exceed the 3 minutes that the plan gives them. On 2 cores the whole run would take
about 21 minutes.
