=========================
bafle sizing benchmark
=========================

1. Design
=========

``bafle size`` searches the LNA's RF elements with optuna on the tool's small-signal model and runs
ngspice only to confirm the result. The alternative that a designer would use is the same optuna search
with ngspice's .sp and .noise benches as the objective. Both were run by
``python3 benches/sizing_benchmark.py model`` and ``python3 benches/sizing_benchmark.py ngspice`` on the
committed sizing file, over the same free variables and ranges, from the same seed (7) and therefore the
same first trials, with the same cost and the same rows, each on one core of this machine. A run stops at
the first trial whose figures meet every row that the model predicts (S21, flatness, S11, NF and IDD at
tt). The benchmark is a measurement, not a test, and its times vary with the machine's load.

2. Results
==========

The two runs are listed in Table 1.

.. list-table:: Table 1. Trials, ngspice runs and time to a design that meets every row.
   :header-rows: 1
   :widths: 30 20 20 30

   * - Objective
     - Trials
     - ngspice runs
     - Wall time
   * - small-signal model
     - 363 (the first design at trial 362)
     - 2, to confirm the design
     - 150 s; ngspice confirms every row
   * - ngspice .sp and .noise
     - 600, none meeting every row
     - 1198
     - 518 s

The model's search reached a design in 150 s, and ngspice's did not reach one in 600 trials and 518 s.
A trial of ngspice's search took 0.86 s against 0.41 s on the model. Its objective differs from the
model's by the model's error, so the two searches leave the same first trials and then part. The ratio
to a design is therefore at least 518 s / 150 s = 3.5 in time and 1198 / 2 = 599 in ngspice runs, and a
longer run of ngspice's search would fix it.
