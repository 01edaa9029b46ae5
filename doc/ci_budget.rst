==================
bafle CI budget
==================

1. Measured run times
=====================

CI must end within 60 minutes on a 2-core machine. The times below come from one run of ``.ci/run`` on a
fresh clone of main at the commit that drew the block by the signal path (88efd34), with an empty HOME, a
copy of ../shared beside the clone and the run held to two cores by ``taskset -c 0,1``. The Python
packages were in pip's cache, and klayout-pex was installed into build/kpex by the run. Other work ran on
the machine's other six cores during the run, so its steps may read longer than on an idle machine.
Steps that the run's log does not time on their own are given from other runs, which are named, or marked
as not timed.

.. list-table:: Table 1. CI steps on two cores.
   :header-rows: 1
   :widths: 40 12 48

   * - Step
     - Time
     - Note
   * - pip install, netlist, klayout-pex's venv
     - not timed
     - klayout-pex 0.6.12 from the package registry into a venv on the machine's Python 3.13
   * - ``bafle layout``
     - 5.1 s
     - the six spiral cells and the block, on one core in the working copy of the block
       (doc/lna_layout.rst section 1.4)
   * - device library
     - 1.5 s
     - the 23 cells of bafle/layout/library.py and their schematics, timed alone at 82c5fa2; the library
       now holds 25
   * - ``bafle extract``
     - 22.5 s
     - the spirals and the block with resistance and coupling, and the four tables of the RF nodes, on one
       core in the working copy of the block; 19.2 s at 5c2e21e after the lazy uncovered conductors
   * - ``make rules``
     - 27 s
     - LU.b, the space beside wide metal and the guard ring, timed alone on the block of ecd3275
   * - ``bafle tables``
     - 72 s
     - ten sweeps, two ngspice runs at a time, one thread each
   * - ``bafle design`` into build/design
     - a few s
     - not timed alone
   * - pytest
     - 890 s
     - 2104 tests, of which 31 are listed misses (xfail). tests/test_kpex_block.py runs klayout-pex once on
       the committed block, tests/test_iip3_bench.py runs the iip3 bench at two drives, and
       tests/test_model_repairs.py runs 300 mismatch samples of the sp bench
   * - signoff drc
     - 31 s
     - the six spirals, the 25 library cells and the block, kit KLayout deck
   * - signoff lvs
     - 282 s
     - the kit KLayout deck for the spirals and the block, Magic and netgen for the library cells; it runs
       beside the spec check, and the block's netgen compare of 50 devices ended 4 minutes after it began
       while the spec benches held both cores, while the two dual-gate cells took about a second each
   * - signoff pex
     - 30 s
     - Magic's capacitance for the comparison with the own extraction
   * - signoff spec
     - 618 s
     - the five benches on the block's extraction with resistance and coupling at four corners, the idd row
       again at 1.2 V, and 40 mismatch samples at tt
   * - signoff faults
     - 133 s
     - m1_half_width and rf_half (netlist, block and extraction rebuilt, sp bench), tm2_spacing_cut,
       lg_one_turn_less (ind_lg and lna) and cb_shorted_to_m1_drain
   * - signoff lock, rebuilt, goals
     - 1 s
     -
   * - whole ``make test``
     - 1795 s
     - as printed by ``.ci/run``
   * - whole ``.ci/run``
     - 1826 s
     - wall time of the run

The last run of this change, at f59e546 with the differential evolution, the drawn trials and the
fitted device parasitics, took 2030 s in the same way (make test 2004 s, pytest 1092 s with 2209 tests of
which 31 are listed misses, spec 655 s, lvs 323 s, faults 124 s), while a second pytest ran on four of
the other cores, and left 26 minutes of the hour.

The run at 88efd34 leaves 29 minutes of the hour. Against the run at 19fd5cc, on the channel block with the same
extraction, pytest grew from 736 s to 890 s with the block's budget, trial and dual-gate tests, signoff's
lvs from 36 s to 282 s, most of it the block's netgen compare beside the spec benches (the cause was not
looked into further), and the whole run from 1595 s to 1826 s. The
run at 19fd5cc took 1595 s (make test 1559 s, pytest 736 s with 2018 tests, spec 568 s, lvs 36 s, faults
130 s).

The run at ecd3275, on the first extraction, took 812 s (make test 807 s, pytest 364 s with 1630 tests,
spec 271 s, lvs 26 s, faults 79 s). The run at the block's first sign-off with one track a net (c7fbe8e)
took 948 s and failed only signoff's lock check, on a pending row that the locked list does not hold. The
run at 82c5fa2, before the block, took 939 s with 1473 tests (make test 924 s, spec 363 s), and the run at
b6863a9 took 982 s with 1098 tests. Signoff's checks overlap, so their times add up to more than the
run's wall time. A run at 13b7a85, made after the machine had been restarted, took 1242 s (pytest 571 s,
spec 440 s, lvs 204 s) for a pytest step 1.6 times as long as at ecd3275, and the cause was not looked
into.

The iip3 bench takes the largest share, in signoff and in pytest. Every schematic MOS stays one instance in
the extraction (doc/lna_layout.rst section 3.1), so the benches run at every corner and sample without
shortening, and the wiring's resistors and capacitors are what makes an extracted run longer.

The slowest tests were listed by ``pytest --durations`` in the same clone after the run, brought to
8198535 (955 tests, with the capacitor tests of the design file), with the mismatch runs and gm/ID tables
already cached, under ``taskset -c 0,1``. That pass took 252 s. Its
slowest items were the iip3 bench's fixture (139 s), the two searches of 24 trials in separate processes
(15 s), the three searches of three trials with relaxed limits (14 s) and the mismatch verb's fixture and
run (13 and 11 s).

2. Benches under signoff
========================

``signoff run signoff/lna.toml`` was also run alone in the working copy at e5878cf, whose benches are
those of a8f3b52, under ``taskset -c 0,1``. It took 447 s of wall time. Its checks overlap, so their times add up to more
than that (spec 393 s, lvs 199 s, faults 53 s, drc 14 s, pex 15 s). The runs of each bench in its spec
check, taken from the times of each run folder's deck and log, are listed in Table 2.

.. list-table:: Table 2. Bench runs in one signoff run on two cores.
   :header-rows: 1
   :widths: 16 16 22 46

   * - Bench
     - Runs
     - Longest run
     - Note
   * - dc
     - 48
     - 0.4 s
     - four corners, each again at 1.2 V for the idd row, and 40 samples
   * - sp
     - 44
     - 12 s
     - four corners and 40 samples; most runs take under 1 s, and the longest ran beside an iip3 run
   * - noise
     - 44
     - 0.8 s
     - four corners and 40 samples
   * - iip3
     - 4
     - 178 s
     - four corners only, 157 to 178 s each, two at a time; five 200 ns beats at 2 ps steps and
       reltol = 1e-5, of which four settle (doc/lna_linearity.rst section 3)
   * - supply
     - 4
     - 0.4 s
     - four corners only

The iip3 bench is the one whose time counts. It runs only at the four corners, because no mismatch or
fault row names it. Its number of points is fixed by the 2 ps step and the five beats, and the
settling study shows that fewer beats read up to 1.2 dB low at slow_cold, so it was not shortened. On
the first extraction one run at tt took 1.13 times as long as on the schematic, and on the extraction
with resistance and coupling the four runs of the CI run in section 1 took 234 to 256 s each, two at a
time (doc/lna_layout.rst section 7).

One run of each of the older benches on the schematic at tt, signoff's own start included, took the wall
time below on one core (``signoff sim signoff/lna.toml BENCH --corner tt --schematic --samples 0`` under
``taskset -c 0``, in the clone of 573af57): dc 1.50 s, sp 1.30 s and noise 1.08 s.

3. Main job and tables
======================

``make`` on a fresh clone of 916b146 ran in 48.7 s on two cores (``taskset -c 0,1``). That includes the
editable install, the sweep of the gm/ID tables (28 s), the spiral table, the noise budget, the headroom
study with ngspice's operating point, and ``bafle rf`` with its two ngspice runs, its Touchstone file
and its plot. At c386366, before the LNA netlist, ``make`` took 11.3 s without the tables.

``bafle tables`` on a fresh clone swept all ten tables in 56 s of wall time on two cores in the CI run
of section 1, while the other six cores were busy, and in 28 s in the ``make`` run above. Each sweep holds 120 devices (five lengths, three
finger widths, four VSB values, each as one finger and as two) over 49 VGS and 24 VDS points and takes
about 4 s in ngspice. A run with the tables already cached takes about 1 s, because a table is swept again only when
its rendered deck changes.
Each build runs ngspice in a run folder of its own beside the table (``.run-<pid>-...``), reads the sweep output only
after ngspice has ended, and writes table.npz and drain_noise.npz whole under a temporary name that it renames into
place, so two builds started at once on one folder each read a whole table or sweep their own; tests/test_gmid.py
holds this with ``test_two_processes_build_one_empty_folder_at_once`` and
``test_half_written_files_beside_the_final_names_are_never_read``.
