==================
bafle CI budget
==================

1. Measured run times
=====================

CI must end within 60 minutes on a 2-core machine. The times below come from one run of ``.ci/run`` on a
fresh clone of main at the commit that made the gm/ID cache follow the kit's model files (c386366), with
an empty HOME and the run held to two cores by ``taskset -c 0,1``. The Python packages were already in
pip's cache. Steps that the run's log does not time on their own are marked, and their figure comes from
the separate run named in the note.
An earlier run of the same kind, at the commit that added the gm/ID tables, took 84 s in all (``make test``
78 s; drc 9 s, lvs 20 s, pex 10 s, faults 25 s), so the signoff steps vary by about half from run to run.

.. list-table:: Table 1. CI steps on two cores.
   :header-rows: 1
   :widths: 40 12 48

   * - Step
     - Time
     - Note
   * - pip install, netlist, layout, extract
     - 10 s
     - not timed alone in the CI run; ``make`` on a second fresh clone of the same commit under
       ``taskset -c 0,1`` took 11.3 s, which also prints the spiral table and the noise budget
   * - ``bafle tables``
     - 21 s
     - ten sweeps (two devices at five corners), two ngspice runs at a time, one thread each
   * - pytest
     - 6 s
     - 215 tests, the gm/ID tests reading the tables that the step above cached
   * - signoff drc
     - 15 s
     - six cells, kit KLayout deck
   * - signoff lvs
     - 22 s
     - kit KLayout deck, for inductor2
   * - signoff pex
     - 15 s
     - Magic's capacitance for the comparison
   * - signoff faults
     - 28 s
     - tm2_spacing_cut (drc:ind_l2) and lg_one_turn_less (lvs:ind_lg)
   * - signoff lock, rebuilt, spec
     - 0 s
     - no bench exists yet
   * - whole ``make test``
     - 88 s
     - as printed by ``.ci/run``
   * - whole ``.ci/run``
     - 95 s
     - wall time of the run

2. Main job and tables
======================

``make`` on a fresh clone of c386366 printed the spiral table and the noise budget after 11.3 s on two cores
(10.0 s at the commit that added the gm/ID tables), against the 30 s asked of the spiral table. That run includes the editable install of the package.

``bafle tables`` on a fresh clone swept all ten tables in 24 s of wall time on two cores, and in 27 s in
a second run after build/gmid was removed. Each sweep holds 120 devices (five lengths, three finger widths,
four VSB values, each as one finger and as two) over 49 VGS and 24 VDS points and takes about 4 s in
ngspice. A run with the tables already cached takes about 1 s, because a table is swept again only when
its rendered deck changes.
