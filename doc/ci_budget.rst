==================
bafle CI budget
==================

1. Measured run times
=====================

CI must end within 60 minutes on a 2-core machine. The times below were measured on a fresh clone of main
with an empty HOME. The 8-core column is one run of ``.ci/run``. The 2-core column is one run of
``signoff run signoff/lna.toml`` under ``taskset -c 0,1`` on the same built tree, with the install, build
and pytest steps taken from the 8-core run, since they use one core.

.. list-table:: Table 1. CI steps, spirals only.
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step
     - 8 cores
     - 2 cores
     - Note
   * - pip install -e . (packages already cached)
     - 7 s
     - 7 s
     - a machine without the packages also downloads them
   * - build: netlist, layout, extract of six spirals
     - 8 s
     - 8 s
     - ``make netlist layout extract``
   * - pytest
     - 1 s
     - 1 s
     - 62 tests
   * - signoff drc
     - 7 s
     - 10 s
     - six cells, kit KLayout deck
   * - signoff lvs
     - 5 s
     - 17 s
     - kit KLayout deck, for inductor2
   * - signoff pex
     - 4 s
     - 14 s
     - Magic's capacitance for the comparison
   * - signoff faults
     - 10 s
     - 25 s
     - tm2_spacing_cut (drc:ind_l2) and lg_one_turn_less (lvs:ind_lg)
   * - signoff lock, rebuilt, spec
     - 0 s
     - 0 s
     - no bench exists yet
   * - whole ``signoff run``
     - 16 s
     - 43 s
     -
   * - whole ``.ci/run``
     - 33 s
     -
     -

2. Main job
===========

``make`` on a fresh clone printed the spiral table after 7.6 s on the 8-core machine, against the
30 s asked of it. That run includes the editable install of the package.
