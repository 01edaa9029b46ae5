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

3. TPE against differential evolution
=====================================

``bafle size`` searches by optuna's multi-objective TPE or by scipy's differential evolution, as
search.method of the sizing file selects. The evolution runs over every variable's whole range, in ln of
the value for the spirals, the elements and the currents, in gm/ID itself and in whole numbers for M4's
fingers, the replica's fingers and the code. Its first population holds the start and members drawn
around it with a sigma of 0.15, log-normally except for gm/ID, which is drawn normally with a relative
sigma, and rounded for the whole numbers. Updating is deferred, with mutation 0.3 to 0.8, recombination
0.7 and no polish, and a trial that gives no design counts as 1e6. Each population is evaluated whole
before the next is drawn, so one worker and three record the same candidates.

Three searches of 300 evaluations each were run at commit 341da3d, on the model without the block's
load, from seed 13, with the first search's choices (design/lna_search_start.toml) as the start, one
after the other and each held to two cores by ``taskset -c 4,5``. Their outputs were written under /tmp.
The commands were as follows:

- TPE within the span: ``python3 -m bafle --design /tmp/bench-tpe/lna.toml --choices
  /tmp/bench-tpe/lna_choices.toml size``
- TPE over the whole ranges: the same command with ``--sizing`` on a copy of the sizing file without its
  span, writing under /tmp/bench-tpe-whole
- evolution: ``python3 -m bafle --design /tmp/bench-de/lna.toml --choices /tmp/bench-de/lna_choices.toml
  size --method de --population 20 --generations 14 --workers 2``

The runs are listed in Table 2. Wall time is that of the whole command, the gm/ID tables and the mismatch
fits included. The start alone reads a least margin of −1.42.

.. list-table:: Table 2. TPE and differential evolution at 300 evaluations, seed 13.
   :header-rows: 1
   :widths: 18 16 11 11 13 9 10 12

   * - Search
     - Ranges
     - Population
     - Generations
     - Evaluations (designs)
     - Workers
     - Wall time
     - Best least margin
   * - TPE
     - within 1.25 times the start
     - not used
     - not used
     - 300 (191)
     - 1
     - 832 s
     - −0.19
   * - TPE
     - whole
     - not used
     - not used
     - 300 (229)
     - 1
     - 919 s
     - −1.42, the start
   * - differential evolution
     - whole
     - 20
     - 14
     - 300 (182)
     - 2
     - 455 s
     - −1.20

TPE within the span wrote exactly the choices of the committed design. At this budget the evolution
improved on the start where TPE over the same ranges did not, but its best stayed 1.0 below that of TPE
within the span and misses S11 and NF at slow_hot (−7.86 dB and 5.72 dB). The sizing file's own
evolution settings (48 members, 26 generations, 1296 evaluations, about half an hour on two cores) were
not run, and neither was an evolution drawn around the committed design.

4. Every trial drawn and extracted
==================================

With search.layout, or ``--layout`` on the command line, every evaluation of the evolution writes its
trial's design file, draws its block and extracts it with resistance and coupling in its worker's own run
folder (build/search/worker-PID), and the model is evaluated on that extraction, every capacitor between
two signal nets stamped across them and each terminal's resistance in series (bafle/trial.py). A trial
whose design cannot be sized, whose block cannot be drawn or extracted, or on whose load the model gives
no figures, gives no design, and the command prints how many evaluations ended each way and every block
refusal in full. The committed choices, drawn as a trial, give the committed block's load exactly
(tests/test_trial.py).

Two runs were made from the search's start with seed 13, each held to its own cores by taskset.
The first, ``python3 -m bafle --design /tmp/loop/lna.toml --choices
/tmp/loop/lna_choices.toml size --method de --population 8 --generations 2 --workers 2 --layout`` under
``taskset -c 2,3``, first found 6 of its 24 evaluations refused as blocks whose extraction did not match
the schematic: M2's drain was left open, because the d2 joint took the next MOS by x and a bias device
stood between M2 and M3. The joint now runs from M3's predecessor in the RF row, a joint that cannot be
drawn is refused, and tests/test_trial.py draws two such sizes. Run again at 6fe6932 it gave 8 designs in
194 s, the best being the start. The second run, at ef47f49 under ``taskset -c 4-7``, is given in
Table 3.

.. list-table:: Table 3. The evolution with every trial drawn and extracted, seed 13.
   :header-rows: 1
   :widths: 40 60

   * - Setting or result
     - Value
   * - command
     - ``size --method de --population 24 --generations 6 --workers 4 --layout``, outputs under /tmp/loop2
   * - evaluations
     - 168, of which 61 gave a design, 103 no sizing, 3 no figures on their load and 1 no block
       ("the extractor gave a resistance of 0.0")
   * - wall time
     - 548 s, about 13 s an evaluation on each of the four workers
   * - best least margin
     - −10.61 of the design's own (S21 at its 3-sigma point), against −16.48 for the start on its own block
   * - best, by the model on its own block
     - least S21 1.04 dB at tt and −0.28 dB at slow_hot, greatest S11 −6.09 dB (slow_cold), greatest NF
       8.67 dB (slow_hot), IDD 7.9 mA at tt

The same command run again at 3a9a01c, which keeps the design file of every refused block, gave the same
counts, the same best and the same refusal in 556 s. klayout.pex had given 0 Ω between CC3's bottom plate
and the band where its wiring leaves the element, which touch, and bafle/resistance.py had refused it. A
zero-ohm element is now taken as a joint of 1 MS, and that trial's design file, tests/cases/trial_zero_ohm.toml, is
drawn and extracted in tests/test_trial.py. The committed block's extraction is unchanged by it.

No row after layout is met yet, and ``bafle size`` wrote no design. The file's own settings for the
evolution (48 by 27 populations, 1296 evaluations) would take about 70 minutes on four workers at this
rate, which was not run.
