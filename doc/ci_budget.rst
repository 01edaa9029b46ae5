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

One run of the dc bench on the schematic took 1.3 s of wall time on one core, signoff's own start
included (``signoff sim signoff/lna.toml dc --corner tt --schematic --samples 0`` under
``taskset -c 0``, in the same clone).

2. Main job and tables
======================

``make`` on a fresh clone of c386366 printed the spiral table and the noise budget after 11.3 s on two cores
(10.0 s at the commit that added the gm/ID tables), against the 30 s asked of the spiral table. That run includes the editable install of the package.

``bafle tables`` on a fresh clone swept all ten tables in 24 s of wall time on two cores, and in 27 s in
a second run after build/gmid was removed. Each sweep holds 120 devices (five lengths, three finger widths,
four VSB values, each as one finger and as two) over 49 VGS and 24 VDS points and takes about 4 s in
ngspice. A run with the tables already cached takes about 1 s, because a table is swept again only when
its rendered deck changes.
