=========================
bafle LNA RF performance
=========================

1. Design
=========

The LNA's RF elements and spirals are chosen by ``bafle size`` on the tool's small-signal model of the
whole block, and the schematic that it writes is held by ngspice's .sp and .noise benches at every
locked corner. At tt the model and ngspice agree to 0.19 dB in S21 and 0.09 dB in NF over the band, and
to 1.05 dB in S11. On the schematic the design meets the flatness, S11, NF, IDD and stability rows at all
four corners and in 40 mismatch samples, and misses S21 at slow_hot by 0.35 dB and in 15 of the 40
samples. The block has no layout yet, so no row is signed off.

The elements that the search chose are listed in Table 1, from design/lna.toml as committed, with each
spiral's modified Wheeler inductance and its Q at 6 GHz as ``bafle report`` prints them (the Q of the
inductor2 model in ngspice, far end grounded). Each spiral is a symmetric octagon on TopMetal2 with
2.1 µm between turns.

.. list-table:: Table 1. RF elements of the sized design.
   :header-rows: 1
   :widths: 14 30 56

   * - Element
     - Value
     - Drawn as
   * - L1
     - 0.755 nH, Q 8.8
     - w 6 µm, d 86 µm, 2 turns
   * - Lg
     - 3.790 nH, Q 16.2
     - w 10 µm, d 194 µm, 3 turns
   * - Ls
     - 0.283 nH, Q 10.7
     - w 10 µm, d 118 µm, 1 turn
   * - L2
     - 3.701 nH, Q 16.5
     - w 10 µm, d 190 µm, 3 turns
   * - L3
     - 1.337 nH, Q 16.7
     - w 10 µm, d 150 µm, 2 turns
   * - L4
     - 1.941 nH, Q 17.2
     - w 10 µm, d 208 µm, 2 turns
   * - Rf, R1, R2
     - 183.8 Ω, 23.0 Ω, 54.7 Ω
     - rppd
   * - CC1, Cf, CC2, CC3, C4
     - 2.99, 0.218, 1.26, 4.20, 2.79 pF
     - cap_cmim, square
   * - M4
     - 2 fingers of 2 µm at 0.13 µm
     - sg13_lv_pmos in triode

Greenhouse reads 4.9 to 8.8 % below Wheeler on these six in the same report, and
doc/spiral_inductance.rst explains the gap.

2. Small-signal model
=====================

``bafle.lna`` builds the LNA as a nodal admittance model with about twenty nodes. Every spiral enters as
the pi model of inductor2, with its series resistance, skin-effect ladder, shunt and crossing
capacitances. Every rppd and cap_cmim enters with the kit's values for its drawn size. M1, M1C, M2 and M3
enter with gm, gmb, gds, Cgs, Cgd, Cgb and their drain and source junctions, all from the gm/ID tables at
the operating point that the bias study solves. The junctions come from the tables' one-finger and
two-finger devices, split into area and perimeter parts and scaled with the kit's diffusion formulas. M4
enters as its channel conductance at the tables' least VDS. Each bias node is its diode's conductance
with its bypass capacitor.

Noise comes from every resistor and spiral as 4kT Re(Y) and from each signal device's drain as
4kT γ gm. γ is taken from an ngspice .noise run of one sg13_lv_nmos per corner, cached beside the gm/ID
tables like them. It read 0.795 at tt in a one-off call of ``gmid.noise_coefficient``, not kept. The noise factor is referred to a 50 Ω source at 290 K, as the noise
bench refers it.

3. Benches
==========

The sp bench (benches/lna_sp.sp) drives the LNA between 50 Ω ports with ngspice's .sp on 76 points from
3.1 to 10.6 GHz and on 300 points from 0.1 to 30 GHz. benches/lna_sp_post.py prints s21_min_db,
s21_max_db, flatness_db, s11_max_db, s22_max_db, mu_min (Edwards–Sinsky) and nf_sp_max_db, the NF of
ngspice's own .sp noise analysis. The noise bench (benches/lna_noise.sp) drives the LNA from a noiseless
50 Ω source into a noiseless 50 Ω load, and benches/lna_noise_post.py prints nf_max_db with
F = 1 + v²/(4k·290 K·50 Ω), where v is the noise referred to the source. Both run at ibias_nom.

The noise bench was checked on a matched 3 dB resistive pad (a loss of exactly 2), with the same deck and
the same post script, by tests/test_nf_bench.py. The readings are listed in Table 2 beside the hand value
1 + (L − 1) T/290 K.

.. list-table:: Table 2. Noise bench on a matched 3 dB pad.
   :header-rows: 1
   :widths: 25 25 25 25

   * - Temperature
     - nf_max_db
     - By hand
     - .sp noise at 27 °C
   * - −40 °C
     - 2.5623
     - 2.56
     -
   * - 27 °C
     - 3.0856
     - 3.09
     - 3.0103
   * - 85 °C
     - 3.4928
     - 3.49
     -

ngspice's .sp noise refers the pad's noise to 290 K and so reads its loss, 3.0103 dB, which is why the
sp bench's nf_sp_max_db is printed beside nf_max_db and not used for the row.

4. Model against ngspice
========================

tests/test_release_proof.py runs both benches on netlist/lna.spice at tt and holds the model's S21, S11
and NF within 1 dB of ngspice at each of the 76 band points. A one-off script, not kept, took the largest
differences from the same arrays: S21 agrees to 0.19 dB and NF to 0.09 dB everywhere. S11 agrees to 1 dB up to 10.1 GHz and at 10.6 GHz, and misses by 1.02 to 1.05 dB from 10.2 to
10.5 GHz, where S11 falls from −12.6 to −14.2 dB towards a minimum. The model reads higher there, on the
pessimistic side of the −8 dB row. Those four points stay in the test as listed misses, and their cause
is not found.

One attempt to close them was recorded. With the transcapacitance Cdg − Cgd of each signal device from
the tables added to its drain current, the model held S11 within 0.86 dB at every point, but its S21
error grew from 0.19 to 0.39 dB. A search of 1200 trials on that model wrote a design whose least S21
read 10.33 dB in the model and 9.98 dB in ngspice at tt, and 9.22 dB at slow_hot. The model and the
search were therefore left as they are.

The band figures of both at tt are listed in Table 3, as printed by ``bafle rf``, which also writes the
simulated S-parameters to build/lna_tt.s2p through scikit-rf and plots both to build/lna_tt.png.

.. list-table:: Table 3. Band figures at tt.
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Row
     - Model
     - ngspice
   * - least S21
     - at least 10 dB
     - 10.11 dB
     - 10.11 dB
   * - flatness
     - at most 3 dB
     - 2.25 dB
     - 2.10 dB
   * - greatest S11
     - at most −8 dB
     - −9.40 dB
     - −9.34 dB
   * - greatest NF
     - at most 5.5 dB
     - 4.85 dB
     - 4.88 dB
   * - greatest S22
     - at most −10 dB (stretch)
     - −2.54 dB
     - −2.72 dB

5. Schematic at the locked corners
==================================

``signoff run`` holds the schematic to every row at the four locked corners, with the sp, noise, dc,
iip3 and supply benches, and to the mismatch rows with 40 samples at tt. The figures are listed in
Table 4 from the spec items of that run's report.json. The iip3 and supply rows were added from the run
of doc/lna_linearity.rst section 4, which read the same values in every other row.

.. list-table:: Table 4. RF rows on the schematic.
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - 40 samples
   * - s21_min (dB)
     - 10.11
     - 9.65
     - 11.35
     - 10.32
     - 8.83 to 11.10
   * - flatness (dB)
     - 2.10
     - 1.99
     - 2.30
     - 2.13
     - 2.03 to 2.15
   * - s11_max (dB)
     - −9.34
     - −8.20
     - −8.49
     - −10.81
     - −9.54 to −8.98
   * - nf_max (dB)
     - 4.88
     - 5.42
     - 3.87
     - 4.24
     - 4.67 to 5.15
   * - mu_min
     - 1.012
     - 1.021
     - 1.022
     - 1.008
     -
   * - s22_max (dB, stretch)
     - −2.72
     - −2.30
     - −2.05
     - −3.50
     -
   * - iip3 (dBm)
     - −0.99
     - −0.67
     - −6.44
     - −3.16
     -
   * - supply_gain (dB, stretch)
     - −20.60
     - −23.13
     - −34.58
     - −17.70
     -

S21 misses at slow_hot by 0.35 dB and in 15 of the 40 samples, by up to 1.17 dB. Over the same samples
IDD spreads from 8.84 to 10.84 mA, and M1 mirrors MB, a device of 4 fingers, but the share of the S21
spread that the mirror causes was not measured. mu_min stays above 1 by less than 0.03 at every corner.
S22 misses its stretch row by more than 6 dB, because the search does not aim at it. The system noise
factor goal, 10^0.17 (F + 9/G) from the worst NF and the least S21 over the corners, reads 6.60
(8.19 dB).

6. Search
=========

The search is optuna's TPE sampler, multivariate, from seed 7 for 600 trials, over the six spirals'
inductances, Rf, R1, R2, CC1, Cf, CC2, C4, CC3 and M4's fingers, on logarithmic ranges. Each trial
synthesises its spirals from the target inductances (the best Q at 6 GHz within 2 % of the target, at most
300 µm across, with Wheeler and Greenhouse within 10 %), sizes the bias anew for the spirals' and
resistors' drops, and predicts the LNA at tt. The cost is the sum of each row's shortfall from a target
with room for the corners (1.5 dB above the S21 row, 0.5 dB below the flatness row, 1.5 dB below the S11
row and 0.7 dB below the NF row), less a small reward for gain and low noise. A sized design is written
only where every row that the model predicts is met at tt without that room, and the headroom study
still picks two branches.

``bafle size`` took 284 s on one core in the CI run of doc/ci_budget.rst. Two runs of the same search
under its earlier name ``bafle search``, one of them held to one core by ``taskset``, took 265 and 262 s
and wrote the same design file, and the CI run's fresh sizing equals the committed one, which signoff's
rebuilt check holds. The devices' currents and gm/ID are those of the sizing file
(design/lna_sizing.toml). Its choices were reached through four earlier bias sizings whose searches did
not reach the S21 row, listed in Table 5 by their least S21 at tt. Those runs were made before the sizing file and the
search's ranges took their committed form, with ``bafle search``, the earlier name of the search.

.. list-table:: Table 5. Searches that did not reach the rows.
   :header-rows: 1
   :widths: 50 14 18 18

   * - Bias sizing
     - Trials
     - Least S21
     - Greatest S11
   * - 0.2 µm cascodes, 5 and 3.5 mA, R2 absent
     - 400
     - 4.93 dB
     - −6.40 dB
   * - 0.13 µm cascodes, 5 and 3.5 mA
     - 600
     - 9.36 dB
     - −6.74 dB
   * - 0.13 µm cascodes, 5 and 4.5 mA, M2 at a gm/ID of 12
     - 300
     - 8.51 dB
     - −9.65 dB
   * - 0.13 µm cascodes, 4.5 and 4.5 mA, M2 at a gm/ID of 12
     - 300
     - 9.34 dB
     - −9.66 dB

7. Faults
=========

m1_half_width halves M1's fingers in design/lna.toml and rf_half halves Rf, each rebuilt with
``python3 -m bafle netlist``. m1_half_width targets s11_max on the schematic, which the unpatched design
meets, and signoff's faults check caught it. With rf_half, S11 stayed below −8 dB at every corner and
the least S21 fell by 1.3 to 1.6 dB, so rf_half targets s21_min on the schematic. That row is missed without the fault
too, so rf_half stands with its own row on signoff/pending until the S21 row is met.

8. Not done yet
===============

The layout, the extraction and the re-simulation are not built, and no row of this datasheet is
signed off. The iip3 and supply benches, their checks and their settling are described in
doc/lna_linearity.rst, and the ten percent L and R cases in doc/lna_tolerance.rst. The comparison of
this search with optuna driving ngspice directly is in doc/sizing_benchmark.rst.
