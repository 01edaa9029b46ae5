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

The two runs are listed in Table 1. The ngspice run was made with ``--trials 2000``, and a first one of
600 trials had met no row set by its end (1198 ngspice runs, 518 s).

.. list-table:: Table 1. Trials, ngspice runs and time to a design that meets every row.
   :header-rows: 1
   :widths: 30 20 20 30

   * - Objective
     - First design at trial
     - ngspice runs
     - Wall time
   * - small-signal model
     - 362
     - 2, to confirm the design
     - 150 s; ngspice confirms every row
   * - ngspice .sp and .noise
     - 1108
     - 2216
     - 998 s

On this machine the model reached a design with 1108 times fewer ngspice runs and in 6.7 times less
wall time. A trial of ngspice's search took 0.9 s against 0.4 s on the model, and it needed three times
as many trials, because its objective differs from the model's by the model's error and the two searches
part after their common first trials. The ngspice run shared the machine with two sizing runs for part of
its time, so its wall time is an upper bound.
