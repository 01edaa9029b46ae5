=========================
bafle LNA RF performance
=========================

1. Design
=========

The LNA's bias, RF elements and spirals are chosen by ``bafle size`` on the tool's small-signal model of
the whole block at every locked corner and at each mismatch figure's own 3-sigma point, and the schematic
that it writes is held by ngspice's benches at every locked corner. The model is evaluated at each corner
with that corner's gm/ID tables, rppd and cap_cmim values and spiral loss, and at tt it agrees with ngspice
to 0.20 dB in S21, 0.57 dB in S11 and 0.05 dB in NF over the band. On the schematic the design meets every
binding row at all four corners, and every mismatch row in 40 samples except S21, which one sample misses
by 0.06 dB. The design's own targets, which leave room for the layout, are not met (section 7). The block
has no layout yet, so no row is signed off.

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
     - 0.795 nH, Q 9.0
     - w 6 µm, d 90 µm, 2 turns
   * - Lg
     - 3.989 nH, Q 16.4
     - w 10 µm, d 126 µm, 4 turns
   * - Ls
     - 0.230 nH, Q 10.2
     - w 10 µm, d 98 µm, 1 turn
   * - L2
     - 4.267 nH, Q 15.7
     - w 10 µm, d 134 µm, 4 turns
   * - L3
     - 1.688 nH, Q 17.2
     - w 10 µm, d 184 µm, 2 turns
   * - L4
     - 1.751 nH, Q 17.2
     - w 10 µm, d 190 µm, 2 turns
   * - Rf, R1, R2
     - 204.3 Ω, 23.6 Ω, 55.5 Ω
     - rppd, w 2, 10, 10 µm, l 1.31, 0.64, 1.87 µm: bodies shorter than wide, since each value is below
       the 260 Ω of one square before the heads' 70 Ω·µm / w are added
   * - CC1, Cf, CC2, CC3, C4
     - 2.96, 0.201, 1.19, 3.87, 2.65 pF
     - cap_cmim, square
   * - M4
     - 1 finger of 2 µm at 0.13 µm
     - sg13_lv_pmos in triode
   * - bias
     - 4.66 mA in M1, 3.78 mA in M2, ibias 80.4 µA at code 51
     - MB and MN of 3 fingers, M1 of 174 (mirror ratio 58), M2 of 94 at a gm/ID of 9.9

Greenhouse reads 3.9 to 8.7 % below Wheeler on these six in the same report, and
doc/spiral_inductance.rst explains the gap.

2. Small-signal model
=====================

``bafle.lna`` builds the LNA as a nodal admittance model with about twenty nodes. Every spiral enters as
the pi model of inductor2, with its series resistance, skin-effect ladder, shunt and crossing
capacitances. Every rppd and cap_cmim enters with the kit's values for its drawn size. M1, M1C, M2 and M3
enter with gm, gmb, gds, their gate resistance, their capacitance matrix and their drain and source
junctions, all from the gm/ID tables at the operating point that the bias study solves. The junctions come
from the tables' one-finger and two-finger devices, split into area and perimeter parts and scaled with the
kit's diffusion formulas. The gate resistance is PSP's RINT term, 0.31 Ω in M1, and every capacitance of
the device sits behind it. The gate row holds Cgs, Cgd and Cgb as two-terminal capacitors. The drain and
source rows are not its mirror image in saturation, because Cdg exceeds Cgd by 29 % in M1 and Csg falls
17 % short of Cgs, so the tables also hold Cdd, Cds, Csg, Csd and Css and the model adds the difference
as transcapacitances. Every one of them includes the overlap that PSP reports apart. M4
enters as its channel conductance at the tables' least VDS. Each bias node is its diode's conductance
with its bypass capacitor.

At a corner the devices are taken from the gm/ID table of the corner's process and temperature, at the
operating point that the bias study solves there with the corner's supply, so the mirrors set the same
current densities as in ngspice. rppd and cap_cmim take the corner's values as the kit's cornerRES and
cornerCAP libraries set them (rppd sheet 234, 260 and 286 Ω for bcs, typ and wcs, the MIM's area term
0.9, 1 and 1.1 times typical) and the kit's temperature coefficients from 27 °C. cornerRES moves only the
sheet of the body and leaves the heads' 35 Ω·µm alone, so each resistor moves by its own share of body, and
the bias solver takes RK, RG3, R1 and R2 at the corner from their own width and length in the same way.
R1 (10 µm by 0.615 µm) has 7 Ω of heads in its 23 Ω, so it moves by −7.0 % at bcs and +7.0 % at wcs, where
RK moves by nearly the whole 10 %. tests/test_model_repairs.py holds R1's scale at bcs and wcs to an
ngspice operating point of R1 as drawn within 0.2 %, and shows that the sheet's ratio on heads and body
alike misses it by about 3 %. The spirals' resistance,
both the DC part and the skin-effect ladder's resistor, follows the metal's tc1 of 3.9e-3 per K from
27 °C. The stack file gives no coefficient, so the value is the handbook figure of bulk aluminium, and
design/lna_sizing.toml holds it with that source. models/inductor2.lib puts the same tc1 on both of its
resistors, so ngspice and the model see the same loss. tests/test_spiral_model.py runs an ngspice
operating point of L2 at 85 °C and holds its resistance to the model's and to the stack's value times
1.2262 by hand. The gm/ID tables reach 1.35 V of VDS, past fast_cold's 1.32 V supply, and 1 V of VSB, past
the 0.687 V that the search's highest R1 put on M4. A look-up past either end is refused with the device,
its table's corner and the voltage. With the tables swept to 1 V, ``bafle design`` at 5da7d08 rebuilt
design/lna.toml from the committed choices unchanged, because the bias points below 0.6 V fall on the same
swept values as before.

Noise comes from every resistor and spiral as 4kT Re(Y) and from each signal device's drain as
4kT γ gm. γ is taken from an ngspice .noise run of one sg13_lv_nmos per corner, cached beside the gm/ID
tables like them. It read 0.795 at tt in a one-off call of ``gmid.noise_coefficient``, not kept. The noise factor is referred to a 50 Ω source at 290 K, as the noise
bench refers it.

3. Benches
==========

The sp bench (benches/lna_sp.sp) drives the LNA between 50 Ω ports with ngspice's .sp on 76 points from
3.1 to 10.6 GHz and on 300 points from 0.1 to 30 GHz. benches/lna_sp_post.py prints s21_min_db,
s21_max_db, flatness_db, s11_max_db, s22_max_db and mu_min (Edwards–Sinsky). It reads only the
S-parameter columns, because the deck's nf column of ngspice's own .sp noise analysis holds nan for a
passive two-port, as tests/test_rf.py shows on a series resistor of 100 Ω (S21 and S11 of −6.02 dB and a
mu of 1 by hand). The noise bench (benches/lna_noise.sp) drives the LNA from a noiseless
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
row takes the noise bench and not the sp bench's nf column.

4. Model against ngspice
========================

tests/test_release_proof.py runs both benches on netlist/lna.spice at tt and holds the model's S21, S11
and NF within 1 dB of ngspice at each of the 76 band points. The largest differences over the band are
0.20 dB in S21, 0.57 dB in S11 and 0.05 dB in NF on the re-sized design (0.38 dB in S11 on the design of
the first search).

Until the gate resistance and the drain and source rows were added, S11 missed by 1.02 to 1.05 dB from
10.2 to 10.5 GHz, where it falls towards a minimum, and those four points were listed misses of the test.
The spirals' pi model reproduced inductor2 exactly in ngspice, and ideal rppd and cap_cmim parts moved
ngspice's S11 by at most 0.04 and 0.08 dB. The model's device values matched ngspice's operating point
within 1 %, but its form did not. With ngspice's own admittance of each signal device in place of the
model's, S11 agreed to 0.30 dB. In probe runs that were not kept, with the capacitances of ngspice's
operating point, the gate resistance alone brought the largest S11 difference from 1.05 to 0.83 dB, the
drain and source rows alone brought it to 0.74 dB and the two together to 0.41 dB.
tests/test_model_repairs.py holds the admittance of M1 at its bias and 10.3 GHz within 1 fF of an ngspice
.ac of the device, where the reciprocal model was 50 fF off.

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
     - 11.67 dB
     - 11.54 dB
   * - flatness
     - at most 3 dB
     - 1.50 dB
     - 1.48 dB
   * - greatest S11
     - at most −8 dB
     - −9.73 dB
     - −9.88 dB
   * - greatest NF
     - at most 5.5 dB
     - 4.75 dB
     - 4.77 dB
   * - greatest S22
     - at most −10 dB (stretch)
     - −2.97 dB
     - −3.10 dB

``bafle rf --corner NAME`` prints the same comparison at any locked corner. The 1 dB proof is held at tt
only, and at the other corners the agreement is a printed figure. The band figures and the largest
difference over the band at each corner are listed in Table 3a, as printed by ``bafle rf --corner`` at
each corner at bbd9907, the re-sized design.

.. list-table:: Table 3a. Model and ngspice at the locked corners.
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - least S21, model and ngspice (dB)
     - greatest S11, model and ngspice (dB)
     - greatest NF, model and ngspice (dB)
     - largest difference in S21, S11 and NF (dB)
   * - tt
     - 11.67, 11.54
     - −9.73, −9.88
     - 4.75, 4.77
     - 0.20, 0.57, 0.05
   * - slow_hot
     - 10.58, 10.48
     - −9.09, −9.11
     - 5.49, 5.45
     - 0.19, 1.10, 0.05
   * - slow_cold
     - 12.64, 12.62
     - −9.00, −9.03
     - 3.72, 3.61
     - 0.09, 0.25, 0.11
   * - fast_cold
     - 12.34, 12.20
     - −8.67, −8.83
     - 3.92, 3.97
     - 0.19, 0.59, 0.06

The model reads the greatest S11 within 0.16 dB at every corner. Its largest difference over the band,
1.10 dB at slow_hot, lies at a deep S11 minimum far under the row.
tests/test_corners.py holds S21 and NF within 0.5 dB and S11 within
1.5 dB of ngspice at slow_hot, and shows that the model's NF there falls when the metal is held at its
27 °C resistance.

5. Schematic at the locked corners
==================================

``signoff run`` holds the schematic to every row at the four locked corners, with the sp, noise, dc,
iip3 and supply benches, and to the mismatch rows with 40 samples at tt. The figures are listed in
Table 4 from the values.csv of one such run on the working copy that became bbd9907, whose design file,
netlists and benches differ from the committed ones only in the seventh digit of the full-scale bias
current.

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
     - 11.54
     - 10.48
     - 12.62
     - 12.20
     - 9.94 to 13.04
   * - flatness (dB)
     - 1.48
     - 1.91
     - 2.58
     - 1.28
     - 1.43 to 1.58
   * - s11_max (dB)
     - −9.88
     - −9.11
     - −9.03
     - −8.83
     - −10.06 to −9.59
   * - nf_max (dB)
     - 4.77
     - 5.45
     - 3.61
     - 3.97
     - 4.45 to 5.18
   * - mu_min
     - 1.012
     - 1.019
     - 1.019
     - 1.008
     -
   * - s22_max (dB, stretch)
     - −3.10
     - −2.74
     - −2.46
     - −3.71
     -
   * - iip3 (dBm)
     - −6.84
     - −6.70
     - −7.84
     - −7.30
     -
   * - supply_gain (dB, stretch)
     - −16.97
     - −17.28
     - −20.14
     - −16.04
     -

Every binding row is met at every corner, NF at slow_hot by 0.05 dB and S11 at fast_cold by 0.83 dB. One
sample of 40 misses S21, by 0.06 dB (sample 6), where the design of the first search missed it in 15 by up
to 1.13 dB. Over the samples IDD spreads from 7.93 to 10.58 mA. mu_min stays above 1 by less than 0.02 at
every corner. S22 misses its stretch row by more than 6 dB, and the supply gain its stretch row by more
than 9 dB. The system noise factor goal, 10^0.17 (F + 9/G) from the worst NF and the least S21 over the
corners, reads 6.38 (8.05 dB).

6. Mismatch
===========

The kit's mismatch models draw, once for each instance of sg13_lv_nmos and sg13_lv_pmos, a threshold and
a mobility error whose sigmas shrink with the square root of the area, a length error of 2 nm and a width
error of 4 nm on the whole width, whatever the device's size. ``bafle mismatch`` fits A_VT and A_beta of
both devices from fixed-seed Monte Carlo runs of device pairs with the length and width errors switched
off, 150 pairs at each of three areas (1, 4 and 16 fingers of 1 µm at L 0.5 µm) and two gate biases,
from seed 1. The fit is listed in Table 6 beside the kit's own parameters, as ``bafle mismatch`` printed
it at 5b9822e. tests/test_mismatch.py holds A_VT within 15 % of the kit's value.

.. list-table:: Table 6. Pelgrom coefficients at tt and 27 °C.
   :header-rows: 1
   :widths: 22 20 14 20 14 10

   * - Device
     - A_VT fit (mV µm)
     - A_VT kit
     - A_beta fit (% µm)
     - A_beta kit
     - residual
   * - sg13_lv_nmos
     - 3.93 ± 0.14
     - 3.90
     - 0.53 ± 0.07
     - 0.50
     - 4.1 %
   * - sg13_lv_pmos
     - 2.23 ± 0.08
     - 2.20
     - 0.35 ± 0.05
     - 0.33
     - 4.0 %

Each device's current sigma is the sum in quadrature of the area terms, (gm/ID · A_VT)² and A_beta² over
W·L, and the per-instance terms, (∂lnID/∂L · 2 nm)² and (4 nm / W)², where ∂lnID/∂L comes from gm/ID
tables swept at L − 2 nm and L + 2 nm at the device's bias. A device split into k repeated instances
divides its per-instance terms by k, because each instance draws its own errors. The MB to M1 mirror
(3 and 174 fingers at L 0.13 µm, 80.4 µA, both drains held at VD1) was run as 200 copies with every term
on, from seed 1, by ``bafle mismatch`` at bbd9907, and read a sigma of I(M1)/ibias of 6.26 % against
6.50 % predicted, and 5.28 % against 5.30 % with the length and width terms off. The length term alone moves MB's current by
about 2.6 %, so a mirror of one wide instance on each side does not improve with area.

Each predicted figure's sigma is the sum in quadrature of its sensitivity to the current of every device
whose mismatch sets a branch current (MB, M1, MN, MP1 to MP5, MR and M2), each taken through the bias
solver so that a device shared by both branches, MB and MN, is counted once. Each device enters as two
independent parts. The first holds the area terms and the width term and is read as a threshold shift:
the device keeps its drawn width and is read from the tables at the gate voltage that carries the moved
current, so its capacitances stay those of the drawn device. The second is the error of its drawn length,
which moves the current by ∂lnID/∂L and each gate capacitance by its own slope from the same L ± 2 nm
tables (for M1, Cgs by 1.25 and Cgd by 0.13 times the relative length error, where the current moves by
1.70 times it). Each figure is then evaluated at its own 3-sigma point, where every part moves by 3 σ²
times its sensitivity over the figure's sigma. The figures of the re-sized design are listed in Table 7 from ``bafle mismatch``
at bbd9907, beside the 40 samples of the signoff run of Table 4 and 300 samples of
``signoff sim signoff/lna.toml sp --corner tt --schematic --samples 300``, run at bbd9907.

.. list-table:: Table 7. Figures at their own 3-sigma points and over the samples at tt.
   :header-rows: 1
   :widths: 18 13 13 14 14 14 14

   * - Figure
     - Model, nominal
     - Model, sigma
     - Model, 3-sigma point
     - 300 samples, sigma
     - 40 samples, sigma
     - 40 samples, worst
   * - least S21 (dB)
     - 11.67
     - 0.619
     - 9.67
     - 0.623
     - 0.574
     - 9.94
   * - IDD (mA)
     - 9.14
     - 0.538
     - 10.95
     - not run
     - 0.486
     - 10.58
   * - greatest NF (dB)
     - 4.75
     - 0.120
     - 5.14
     - not run
     - 0.129
     - 5.18
   * - greatest S11 (dB)
     - −9.73
     - 0.127
     - −9.34
     - 0.122
     - 0.104
     - −9.59
   * - flatness (dB)
     - 1.50
     - 0.042
     - 1.62
     - 0.046
     - 0.039
     - 1.58

The 300 samples run only the sp bench, so IDD and NF are compared with the 40 samples alone. The
3-sigma-low S21 lies 0.27 dB under the least of the 40 samples and 0.06 dB under the least of the 300
(9.61 dB), and the 3-sigma-high IDD 0.37 mA over the greatest of the 40, as a point 3 sigma out should bound
the worst of 40 samples in most draws. At the S21 point MB carries 11 % more current than drawn and MR 7 %
more, so the small replica devices set most of the spread.

Until 5da7d08 the model read a mismatched device at a width scaled with its current, so its gate
capacitance moved with the current. That gave S11 a sigma of 0.25 dB and flatness 0.07 dB, about twice the
samples', with M1's Cgs moving the input match. Read as a threshold shift alone, the same design gave
0.09 dB and 0.02 dB, under the samples, because 2.61 of M1's 2.71 % comes from its drawn length, which
moves Cgs. With the length part taken apart as above, both agreed with the 300 samples within 3 % at
81d6f46, and within 10 % at 53adb3e, after the gate resistance and the drain and source rows entered the
model (section 4). tests/test_model_repairs.py holds the S21, S11 and flatness sigmas within 35 % of a fresh 300-sample run.
The rppd's own mismatch, which the samples also draw, is left out of the model. An ngspice run of 100
copies of each drawn rppd, made for this datasheet and not kept, read 0.99 % for Rf, and the model's
sensitivity puts 0.04 dB of S11 sigma on it.

7. Search
=========

7.1 Over the bias, the corners and mismatch
-------------------------------------------

``bafle size`` chooses the bias together with the RF elements. Its variables are the six spirals'
inductances, Rf, R1, R2, CC1, Cf, CC2, C4, CC3 and M4's fingers, both branch currents, the gm/ID of M1,
M1C, M2 and M3, the replica's fingers (MB and MN) and the nominal code. M1 is drawn as a whole number of
replicas, so the mirror ratio follows, and M2's current is snapped to a whole multiple of MR's. A trial
whose nominal code leaves the bounds of the DAC interface (at least 63 · IDD / 12 mA, at most 56), whose
headroom study does not pick two branches, or whose model runs off a table is refused. Each trial is
evaluated at the four locked corners and at each mismatch figure's own 3-sigma point at tt, the latter
taken linearly from one-sided differences over the mirror devices' two parts (section 6). Every figure is
turned into a margin, its distance inside the specification's limit over the distance of the design's own
target, so 0 meets the limit and 1 the target, and the objective is the least margin of all. Once every
target is met, S22 adds a small reward. optuna's TPE runs in its multi-objective form with IDD at tt as
the second objective, and the first trial is the first search's choices (design/lna_search_start.toml,
section 7.2). The targets are kept in design/lna_sizing.toml and listed in Table 8.

.. list-table:: Table 8. Design targets at every corner and at each figure's 3-sigma point.
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Specification's limit
     - Design target
   * - s21_min
     - at least 10 dB
     - 11 dB
   * - flatness
     - at most 3 dB
     - 2.5 dB
   * - s11_max
     - at most −8 dB
     - −9 dB
   * - nf_max
     - at most 5.5 dB
     - 5.0 dB
   * - mu_min
     - at least 1
     - 1.05
   * - idd
     - at most 12 mA
     - 11.5 mA
   * - headroom, headroom_full_scale
     - at least 0
     - 50 mV, 25 mV
   * - iip3
     - at least −10 dBm
     - −9 dBm, by the bench

Three attempts were made, each with four or three seeds, and are listed in Table 9 by the best least
margin that each reached. The runs were made with ``bafle size --seed N --trials T`` on copies of the
sizing file and written outside the project. Each seed's trial 0 is the first search's design, so a seed
whose best is that trial found nothing better. Trial 0 takes M1's gm/ID from that design, so its
figures differ from the first search's by up to 0.1 dB.

.. list-table:: Table 9. Attempts at the design targets.
   :header-rows: 1
   :widths: 10 40 22 28

   * - Attempt
     - What changed
     - Seeds and trials
     - Best least margin
   * - 1 (07c7720)
     - the search as above, every variable over its whole range
     - 11, 13, 17, 19; 500 each
     - −1.58 (trial 0) from seeds 11, 13 and 17; seed 19 reached −1.09 with S11 at tt above −8 dB, so it
       wrote no design
   * - 2 (07c7720 with the span)
     - every variable held within 1.25 times its first value (whole numbers within a quarter of it)
     - 11, 13, 17, 19; 300 each
     - −0.89 from seed 13 (S21 9.11 dB at its 3-sigma point); seeds 11 and 17 kept trial 0, and seed 19
       missed S11 at tt
   * - 3 (53adb3e)
     - as 2, on the model with the devices' gate resistance and drain and source rows (section 4)
     - 11, 13, 17; 300 each
     - −0.19 from seed 13; seed 17 kept trial 0 (−1.42), and seed 11 reached −1.34 but missed S11 at tt

Attempt 3, seed 13, is the committed design. Its choices are design/lna_choices.toml, and
design/lna_sizing.toml names its seed, trials and span, so ``make size`` repeats it on this machine. Its
margins by ``bafle margins`` are listed in Table 10. The least, S21 at its 3-sigma point, is evaluated
there at the point itself and reads 9.67 dB, where the search's linear estimate read 9.82 dB.

.. list-table:: Table 10. The committed design by the model against the targets.
   :header-rows: 1
   :widths: 20 13 13 13 13 14 14

   * - Row
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - 3-sigma
     - Least margin
   * - s21_min (dB)
     - 11.67
     - 10.58
     - 12.64
     - 12.34
     - 9.67
     - −0.33
   * - flatness (dB)
     - 1.50
     - 1.93
     - 2.59
     - 1.32
     - 1.62
     - 0.83
   * - s11_max (dB)
     - −9.73
     - −9.09
     - −9.00
     - −8.67
     - −9.34
     - 0.67
   * - nf_max (dB)
     - 4.75
     - 5.49
     - 3.72
     - 3.92
     - 5.14
     - 0.03
   * - mu_min
     - 1.013
     - 1.019
     - 1.019
     - 1.008
     -
     - 0.16
   * - idd (mA)
     - 9.14
     - 8.95
     - 8.75
     - 9.30
     - 10.95
     - 2.11
   * - headroom (mV)
     - 54.6
     - 62.1
     - 74.5
     - 46.8
     -
     - 0.94
   * - headroom_full_scale (mV)
     - 87.6
     - 5.6
     - 18.8
     - 79.8
     -
     - 0.22

The design targets of Table 8 are not met. Every specification limit is met by the model at every corner,
and only S21 at its 3-sigma point falls under its limit, by 0.33 dB. The rows with least margin under 1
are S21, flatness at slow_cold, S11 at fast_cold, NF at slow_hot, mu at fast_cold, headroom at fast_cold
and the full-scale headroom at slow_hot. The front of the least S21 over every case against the greatest
IDD, written by ``bafle size`` in the run of the committed design, is shown below. It rises by about
1.2 dB per mA, and at the IDD target of 11.5 mA it stays under 10 dB, so with this topology the S21 target
at the 3-sigma point would cost more current than the IDD target leaves.

.. image:: ../design/lna_front.png
   :alt: least S21 against greatest IDD over every trial of the committed search, with its front

7.2 First search
----------------

The first search was optuna's TPE sampler, multivariate, from seed 7 for 600 trials, over the six spirals'
inductances, Rf, R1, R2, CC1, Cf, CC2, C4, CC3 and M4's fingers, on logarithmic ranges. Each trial
synthesises its spirals from the target inductances (the best Q at 6 GHz within 2 % of the target, at most
300 µm across, with Wheeler and Greenhouse within 10 %), sizes the bias anew for the spirals' and
resistors' drops, and predicts the LNA at tt. The cost is the sum of each row's shortfall from a target
with room for the corners (1.5 dB above the S21 row, 0.5 dB below the flatness row, 1.5 dB below the S11
row and 0.7 dB below the NF row), less a small reward for gain and low noise. A sized design is written
only where every row that the model predicts is met at tt without that room, and the headroom study
still picks two branches.

``bafle size`` writes the values that the search chose to design/lna_choices.toml, each to six
significant digits, and the sized design to design/lna.toml. ``bafle design`` rebuilds design/lna.toml
from the sizing file, the committed choices and fresh gm/ID tables without the search, and that is what
``make test`` runs. Every number of design/lna.toml that the tables set is written coarsely, gm/ID to 0.01
and IDD to 1 µA, and the finger counts are whole numbers, so a difference in the tables' last digits cannot
change the file. tests/test_sizing.py rebuilds the committed design from tables whose every swept value
is moved by 1e-9 relative and requires the same file, and it shows that a move of 1e-3 does change it.

The search itself is not repeated in CI, because its path is not the same on every machine. On another
machine the first search of 600 trials from seed 7 reached 9.94 dB against the 10.11 dB that it had
written here, and ``bafle size`` wrote no design there, while ``bafle rf`` gave 10.11 dB for that design
on both machines. TPE picks each trial from the ranking of the earlier ones, so a difference in the last digit of
one cost moves every later trial. A second test runs a search of 8 trials twice in separate processes
and requires the same choices, which shows only that the search is deterministic on one machine.

Both machines reported 599 of 600 trials with a design. A run of the same search with every refused trial
printed, made for this datasheet and not kept, found the one refusal at trial 4 (the fifth). The first ten
trials of TPE are drawn at random from the seed alone, so that trial is the same on every machine. It drew
R1 = 142.7 Ω, whose drop pulls the output node o2 down to about 0.51 V. M4's source sits on o2 and its
body on vdd, so its ``|VSB|`` reached 0.687 V, beyond the 0.6 V that the gm/ID tables then swept, and the
look-up refused the trial. The tables now reach 1 V, and tests/test_model_repairs.py gives a design at R1
of 142.7 Ω. The refusal is therefore not the cause of the different result. The same run reproduced
the first search's design figures (least S21 10.106 dB, IDD 9.934 mA at tt).

``bafle size`` took 257 s on this machine in the run that wrote the choices committed in dada00a, with
599 designs. Its devices' currents and gm/ID were those of the sizing file. Its choices were reached through four earlier bias sizings whose searches did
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

8. Faults
=========

m1_half_width halves M1's fingers in design/lna.toml and rf_half halves Rf, each rebuilt with
``python3 -m bafle netlist``. m1_half_width targets s11_max on the schematic, which the unpatched design
meets, and signoff's faults check caught it. rf_half targets s21_min on the schematic, because on the
first search's design S11 stayed below −8 dB at every corner with it while the least S21 fell by 1.3 to
1.6 dB. The re-sized design meets that row at every corner, and the faults check of the signoff run of
Table 4 caught rf_half too, so its pending row is gone. Both patches were remade for the re-sized design
file (M1 of 87 fingers instead of 174, Rf of 102.127 Ω instead of 204.254 Ω).

9. Device metal and MIM plates
==============================

Every MOS and cap_cmim carries metal of its own beside the routing, which the block's extraction tells
apart by its place (bafle LNA block layout, section 3.3): the strips, rails and gate bars of a MOS within
its box and 3 µm round it, and the plates of a MIM beyond the area between them. This metal follows the
devices' sizes rather than the floorplan, so ``bafle.parasitics`` fits it per unit size on the block's
extraction, and ``parasitics.design_load`` gives it for any design's sizes as a lna.Parasitics on the
model's nets, before a block is drawn. A capacitance to a supply or to a net that the model does not draw
is held to ground, as lna.held_load takes it.

A MOS's metal is taken in proportion to its total finger width, to ground at each terminal and across each
pair of its terminals. The drain and source rails are drawn alike and share their ground coefficients. A
pin that the block stacks from Metal2 to Metal5 along its whole length (a pin of 4 µm or more on an RF net
or a heavy tap) holds far more metal than a bare one, so each ground coefficient is fitted for a stacked
and for a bare pin. Which pins are stacked follows from the schematic's nets and the generator's
pin lengths by the block's own rule, and tests/test_parasitics.py holds that rule to the taps of the
committed block. A coupling from a terminal's net to a net that is not another terminal of the same
device, such as the body, a supply or the other device of the input pair, counts as ground on the
terminal's net. The input pair's two boxes overlap, so its devices are fitted as one group. A MIM's plate
parasitics are taken per µm² of plate and per µm of plate edge, to ground at each plate and across the
two.

Both fits are non-negative least squares. The MOS fit runs over M1, M1C, M2 and M3, on the ground of each
terminal's net (nets on a supply left out), the across of each pair and the total of each of the seven
MOS RF nodes, so that the split of a coupling between its two ends cannot move a node's total far. M4
takes the same coefficients. The nine bias NMOS and M4 do not help the fit. Added to it in a run made for
this datasheet and not kept, they moved no RF node by more than 0.41 fF, since they hold 2 to 120 µm of
width each against 188 to 470 µm. The bias PMOS were not tried. A fit of the same rows with one ground
coefficient a terminal, stacked or not, also made for this datasheet and not kept, read g1 and g2 22 and
25 % low and d1 20 % high. The MIM fit runs over the 16 cap_cmim of the block.

The coefficients are kept in design/lna_parasitics.toml, which ``bafle parasitics`` (``make parasitics``)
generates from the extraction of build/gds/lna.gds and which says so in its header. They are listed in
Tables 11 and 12 as ``taskset -c 7 python3 -m bafle parasitics`` printed them at ae138e8 on core 7, after
``taskset -c 7 make netlist layout extract`` at the same commit. That run wrote the committed file
unchanged.

.. list-table:: Table 11. MOS metal per µm of total finger width.
   :header-rows: 1
   :widths: 40 30 30

   * - Terminal or pair
     - Pin
     - aF/µm
   * - drain or source to ground
     - bare
     - 12.45
   * - drain or source to ground
     - stacked
     - 72.19
   * - gate to ground
     - bare
     - 77.45
   * - gate to ground
     - stacked
     - 156.27
   * - drain to gate
     - either
     - 46.28
   * - drain to source
     - either
     - 138.43
   * - gate to source
     - either
     - 47.61

.. list-table:: Table 12. MIM plate parasitics.
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - aF/µm² of plate
     - aF/µm of edge
   * - top plate to ground
     - 0
     - 20.40
   * - bottom plate to ground
     - 6.852
     - 36.16
   * - across the plates
     - 0
     - 20.61

The top plate and the part across carry no area term, because the extraction counts nothing between a
capacitor's own plates. Only the bare rail term rests on one node alone (d1, where M1's drain meets
M1C's source inside the input pair).

The fit is compared with the extraction at every RF node in Table 13, from the same run. Each figure
counts every capacitor on the node whole, as the extraction's node table does, and the extracted device
metal includes any rppd's own metal on the node.

.. list-table:: Table 13. Device metal and MIM plates at the RF nodes, extraction against fit.
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Node
     - Device, extracted (fF)
     - Device, fit (fF)
     - Error (fF, %)
     - MIM, extracted (fF)
     - MIM, fit (fF)
     - Error (fF, %)
   * - in
     - 0
     - 0
     -
     - 7.13
     - 7.28
     - +0.15, +2.1
   * - n1
     - 0
     - 0
     -
     - 23.60
     - 23.57
     - −0.03, −0.1
   * - g1
     - 96.45
     - 87.05
     - −9.39, −9.7
     - 3.55
     - 3.53
     - −0.02, −0.6
   * - s1
     - 91.49
     - 89.86
     - −1.63, −1.8
     - 0.01
     - 0
     - −0.01
   * - d1
     - 157.85
     - 160.71
     - +2.86, +1.8
     - 0
     - 0
     -
   * - o1
     - 114.89
     - 119.20
     - +4.31, +3.8
     - 4.62
     - 4.62
     - 0.00, +0.1
   * - nf
     - 0.76
     - 0
     - −0.76
     - 1.89
     - 1.89
     - 0.00, −0.1
   * - n3
     - 0
     - 0
     -
     - 11.84
     - 11.82
     - −0.02, −0.2
   * - g2
     - 54.09
     - 47.03
     - −7.06, −13.1
     - 21.66
     - 21.62
     - −0.03, −0.2
   * - d2
     - 172.65
     - 169.66
     - −2.99, −1.7
     - 0
     - 0
     -
   * - o2
     - 121.72
     - 121.14
     - −0.59, −0.5
     - 8.15
     - 8.33
     - +0.17, +2.1
   * - f4
     - 1.22
     - 0.39
     - −0.83, −67.8
     - 6.74
     - 6.89
     - +0.15, +2.2
   * - out
     - 0
     - 0
     -
     - 29.30
     - 29.19
     - −0.11, −0.4

At the seven MOS RF nodes the fit lies within 13.1 % of the extracted device metal. The worst errors are
at the gates of the two input devices, 9.39 fF (9.7 %) low at g1 and 7.06 fF (13.1 %) low at g2. Both
gates are stacked, which raises their couplings to drain and source above those of the cascodes' bare
gates, and the across terms are shared by all four devices. M4's one finger holds 1.22 fF at f4, mostly
in its tie ring and pins, which do not scale with width. nf holds 0.76 fF of Rf's own metal, and the fit
leaves every rppd out. The MIM plates lie within 0.17 fF (2.2 %) of the extraction at every node, and
the 0.01 fF at s1 is another net's metal inside a MIM's box.

tests/test_parasitics.py holds the fit within 15 % of the extracted device metal at each of the seven MOS
RF nodes, within 3 % of the extracted MIM plates at each of the ten nodes that hold 1 fF or more, and the
committed file within 0.1 % of a fresh fit of the committed block. As a hand check it extracts the device
library's M3 cell (235 fingers of 2 µm, drawn by the MOS generator) alone with the same code. Its gate
holds 82.50 aF/µm to the substrate and its own tie ring, 6.5 % above the fit's bare gate, and the test
holds the two within 10 %.

The load is not yet taken by ``bafle size`` or ``bafle rf``. One call of ``lna.predict`` at tt on the
committed design with ``parasitics.design_load``, made at ae138e8 for this datasheet and not kept, read
the least S21 at 4.67 dB against 11.67 dB without it, the greatest S11 at −9.18 dB against −9.73 dB and
the greatest NF at 5.85 dB against 4.75 dB.

10. Not done yet
================

The design targets are not met: S21 at its 3-sigma point reads 9.67 dB in the model against 11 dB, and one
of the 40 samples misses the S21 row. The three attempts of section 7 did not reach them, and the front
says that the S21 target at that point costs more current than the IDD target allows. The layout, the
extraction and the re-simulation are not built, and no row of this datasheet is signed off. The iip3 and
supply benches, their checks and their settling are described in doc/lna_linearity.rst, the ten percent L
and R cases in doc/lna_tolerance.rst and the corner crossings in doc/lna_crossings.rst. The comparison of
the first search with optuna driving ngspice directly is in doc/sizing_benchmark.rst. The device metal
and MIM plates of section 9 are not yet part of the search's model.
