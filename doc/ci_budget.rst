==================
bafle CI budget
==================

1. Measured run times
=====================

CI must end within 60 minutes on a 2-core machine. The times below come from one run of ``.ci/run`` on a
fresh clone of main at the commit that added the RF datasheet and the sizing benchmark (573af57), with an
empty HOME and the run held to two cores by ``taskset -c 0,1``. The Python packages were already in
pip's cache, and no ../shared lay beside the clone, so signoff's lock check was not applicable there.
Steps that the run's log does not time on their own are marked, and their figure comes from the separate
run named in the note. Earlier runs of the same kind showed the signoff steps varying by about half from
run to run.

.. list-table:: Table 1. CI steps on two cores.
   :header-rows: 1
   :widths: 40 12 48

   * - Step
     - Time
     - Note
   * - pip install, netlist, layout, extract
     - 10 s
     - not timed alone in this run; the figure is the one measured at c386366 for ``make`` on a fresh
       clone, before the LNA netlist was added
   * - ``bafle tables``
     - 28 s
     - ten sweeps (two devices at five corners), two ngspice runs at a time, one thread each
   * - ``bafle size`` into build/design
     - 284 s
     - the bias sizing, 600 optuna trials on the small-signal model on one core, and the headroom study
       of the chosen design, as printed by the run
   * - pytest
     - 34 s
     - 688 tests, 4 of them listed misses, the gm/ID and bias tests reading the tables that the step
       above cached
   * - signoff drc
     - 15 s
     - six spiral cells, kit KLayout deck
   * - signoff lvs
     - 25 s
     - kit KLayout deck, for inductor2
   * - signoff pex
     - 14 s
     - Magic's capacitance for the comparison
   * - signoff spec
     - 64 s
     - the dc, sp and noise benches on the LNA's schematic at four corners, the idd row again at 1.2 V at
       the three corners whose supply differs, and 40 mismatch samples at tt for the mismatch rows
   * - signoff faults
     - 34 s
     - m1_half_width and rf_half (sp bench), tm2_spacing_cut (drc:ind_l2) and lg_one_turn_less
       (lvs:ind_lg)
   * - signoff lock, rebuilt, goals
     - 0 s
     -
   * - whole ``make test``
     - 463 s
     - as printed by ``.ci/run``
   * - whole ``.ci/run``
     - 471 s
     - wall time of the run

The search dominates the run, and it does not shorten with more cores, because optuna's trials run one
after another. It leaves 52 minutes of the hour for the iip3 bench, the layout, its extraction and the
bias DAC.

One run of each bench on the schematic at tt, signoff's own start included, took the wall time below on
one core (``signoff sim signoff/lna.toml BENCH --corner tt --schematic --samples 0`` under
``taskset -c 0``, in the clone of 573af57): dc 1.50 s, sp 1.30 s and noise 1.08 s.

2. Main job and tables
======================

``make`` on a fresh clone of 916b146 ran in 48.7 s on two cores (``taskset -c 0,1``). That includes the
editable install, the sweep of the gm/ID tables (28 s), the spiral table, the noise budget, the headroom
study with ngspice's operating point, and ``bafle rf`` with its two ngspice runs, its Touchstone file
and its plot. At c386366, before the LNA netlist, ``make`` took 11.3 s without the tables.

``bafle tables`` on a fresh clone swept all ten tables in 28 s of wall time on two cores, in the CI run
of section 1 and in the ``make`` run above alike. Each sweep holds 120 devices (five lengths, three finger widths,
four VSB values, each as one finger and as two) over 49 VGS and 24 VDS points and takes about 4 s in
ngspice. A run with the tables already cached takes about 1 s, because a table is swept again only when
its rendered deck changes.
