===========================
bafle spiral inductance
===========================

1. Methods
==========

The six LNA spirals are symmetric octagons on TopMetal2, with one ring per turn and TopMetal1 underpasses
where the turns cross. Their inductance is computed in two ways, and the two are compared for every spiral.

The modified Wheeler form of Mohan et al. (Simple Accurate Expressions for Planar Spiral Inductances,
Table 1, octagon row) takes K1 = 2.25 and K2 = 3.55, with d_in and d_out read flat to flat as the kit's
deck reads d. It carries no metal thickness, no feeds and no crossings. The Greenhouse sum adds the
partial self inductance of every drawn centre-line segment, as a bar of width w and the kit's TopMetal2
thickness of 3 µm, and the signed partial mutual inductance of every pair of segments. The drawn path
includes the two feeds and the diagonal crossings.

The two methods are used as listed in Table 1.

.. list-table:: Table 1. Inductance methods.
   :header-rows: 1
   :widths: 18 40 42

   * - Method
     - Function
     - Used by
   * - modified Wheeler
     - ``wheeler_inductance``
     - the Python pi model that the LNA's small-signal model reads, and the lwh parameter of the
       generated inductor2.lib that ngspice reads
   * - Greenhouse
     - ``greenhouse_inductance``, from ``self_inductance`` and ``mutual_inductance``
     - the Greenhouse column of the spiral table of ``bafle report``, and the 10 % cross-check
       ``test_every_design_spiral_agrees_within_ten_percent``

2. Check against Grover
=======================

The building blocks of the Greenhouse sum were checked against Grover's closed forms by
``python3 -m pytest -q tests/test_inductance_methods.py``, which passed with 16 tests in 3.25 s, and in
2.55 s on a second run. Every check holds to 2 %, which a factor of two or a flipped sign of the mutual
term would break. The deviations in Table 2 were printed by a one-off script, not kept, that calls the
test's helper functions beside the product's functions with the same arguments.

The bar is 8 µm wide and 3 µm thick in every case. The square loop is summed from four sides with
``self_inductance`` and ``mutual_inductance``, so the opposite sides enter with a negative sign and the
adjacent ones with zero. It is compared with Grover's square of rectangular section,
L = (2 µ0 a / π) [ln(a/(w + t)) + 0.2235 (w + t)/a + 0.726]. The constant 0.726 equals ln 2 + 1/2 less
ln(1 + √2) − √2 + 1, which is the opposite-side term, so it agrees with Grover's straight-bar form.

.. list-table:: Table 2. Greenhouse parts against Grover.
   :header-rows: 1
   :widths: 30 30 18 22

   * - Check
     - Cases
     - Deviation
     - Test
   * - bar self inductance
     - l = 50, 100, 200, 500 µm
     - 0
     - ``test_bar_self_inductance_matches_grover``
   * - parallel filaments
     - l/d = 50/10.1, 200/10.1, 500/50, 100/100 µm
     - below 2e-15
     - ``test_parallel_filaments_match_grover``
   * - square loop
     - a = 100, 200, 400 µm
     - +0.42, +0.18, +0.08 %
     - ``test_square_loop_sum_matches_grover``

The same script showed that a flipped sign of the opposite sides moves the loop by +22 to +32 %, and a
doubled mutual term by −11 to −15 %. The bar's deviation is zero because the product uses the same
Greenhouse form as the test.

3. Agreement over the sizing range
==================================

The sweep in ``tests/test_inductance_methods.py`` covers nr_r from 1 to 5, w of 4, 6, 8, 10 and 12 µm,
s = 2.1 µm and d from 40 to 250 µm. d is thinned as the turns grow, in steps of 10 µm for one turn,
20 µm for two, 40 µm for three, 60 µm for four and 80 µm for five, because one Greenhouse sum took 3 ms
at one turn and 85 ms at five in a one-off timing run at w = 8 µm and d = 200 µm. The sweep takes 3.2 s.

The sweep's totals are given in Table 3, from the same pytest run. The per-turn columns come from a
one-off script, not kept, that repeats the test's loop.

.. list-table:: Table 3. Wheeler against Greenhouse by number of turns.
   :header-rows: 1
   :widths: 10 16 14 30 30

   * - nr_r
     - Geometries
     - Refused
     - Lowest (w, d)
     - Highest (w, d)
   * - 1
     - 104
     - 6
     - −11.57 % (4, 40 µm)
     - +9.46 % (4, 250 µm)
   * - 2
     - 37
     - 18
     - −10.96 % (4, 60 µm)
     - +0.28 % (4, 240 µm)
   * - 3
     - 20
     - 10
     - −8.82 % (4, 80 µm)
     - −2.71 % (4, 240 µm)
   * - 4
     - 12
     - 8
     - −7.32 % (4, 100 µm)
     - −3.64 % (12, 160 µm)
   * - 5
     - 8
     - 7
     - −6.26 % (4, 120 µm)
     - −3.08 % (12, 200 µm)
   * - all
     - 181
     - 49
     - −11.57 %
     - +9.46 %

``make_spiral`` refused 49 geometries, each with d below the least that holds the crossovers or the
single turn's feed gap. Four of the 181 summed geometries lie outside 10 %, and ``agree`` refuses exactly
these four. They are listed in Table 4, and the test holds the list fixed.

.. list-table:: Table 4. Geometries outside 10 %.
   :header-rows: 1
   :widths: 20 20 20 40

   * - nr_r
     - w
     - d
     - Greenhouse against Wheeler
   * - 1
     - 4 µm
     - 40 µm
     - −11.57 %
   * - 1
     - 4 µm
     - 50 µm
     - −11.05 %
   * - 1
     - 4 µm
     - 60 µm
     - −10.03 %
   * - 2
     - 4 µm
     - 60 µm
     - −10.96 %

Every miss is a 4 µm track on a small d. Two geometries sit within 0.05 % of the limit, nr_r 1 at d 60 µm
outside it and nr_r 2 at d 80 µm inside it at −9.99 %, so a small change of either method moves them.
A one-off run of the same loop at 10 µm steps for every turn count summed 412 geometries in 14 s,
refused 138 and found one more miss, nr_r 2 with w 4 µm and d 70 µm at −10.54 %.

4. Gap on the LNA spirals
=========================

Greenhouse reads 4.9 to 8.7 % below Wheeler on the six first-estimate spirals, which the sizing file
(design/lna_sizing.toml) still holds as its starting geometry, as given in Table 5. The figures were
printed by a one-off script, not kept, that makes the same calls as
``test_every_design_spiral_agrees_within_ten_percent``. The analysis of this section was made on those
six. The six spirals that the search then chose for design/lna.toml read 4.9 to 8.9 % below Wheeler
(doc/lna_rf.rst, Table 1), and their parts were not split as below.

.. list-table:: Table 5. Wheeler and Greenhouse on the LNA spirals.
   :header-rows: 1
   :widths: 12 12 12 12 18 18 16

   * - Spiral
     - w
     - d
     - nr_r
     - Wheeler
     - Greenhouse
     - Gap
   * - l1
     - 6 µm
     - 90 µm
     - 2
     - 0.795 nH
     - 0.726 nH
     - −8.68 %
   * - lg
     - 8 µm
     - 160 µm
     - 2
     - 1.480 nH
     - 1.390 nH
     - −6.11 %
   * - ls
     - 8 µm
     - 120 µm
     - 1
     - 0.296 nH
     - 0.281 nH
     - −5.15 %
   * - l2
     - 8 µm
     - 122 µm
     - 4
     - 3.924 nH
     - 3.733 nH
     - −4.86 %
   * - l3
     - 8 µm
     - 132 µm
     - 2
     - 1.189 nH
     - 1.106 nH
     - −6.99 %
   * - l4
     - 6 µm
     - 82 µm
     - 3
     - 1.510 nH
     - 1.401 nH
     - −7.17 %

Each hypothesis for the gap was tested by one more one-off script, not kept, that changes one thing in
the Greenhouse sum or in the closed form. The thin-metal rows set the thickness to 1 nm. The short-feed
row passes feed_length = 0, so the feeds end at the outer edge of the winding. The closed-port row drops
both feeds and draws the outer turn's bottom side whole across the feed gap. The ring rows replace the
winding by nr_r closed octagons on the turn centre lines, without crossings or feeds. All of these are
summed with the product's ``self_inductance`` and ``mutual_inductance``. The current-sheet row is
Mohan's current-sheet form with the octagon coefficients c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19.

The results are given in Table 6 as the difference from Wheeler.

.. list-table:: Table 6. Variants against Wheeler.
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Variant
     - l1
     - lg
     - ls
     - l2
     - l3
     - l4
   * - Greenhouse as drawn, 3 µm
     - −8.68 %
     - −6.11 %
     - −5.15 %
     - −4.86 %
     - −6.99 %
     - −7.17 %
   * - as drawn, 1 nm
     - −1.99 %
     - −1.23 %
     - +3.61 %
     - −1.58 %
     - −1.91 %
     - −1.91 %
   * - short feeds, 3 µm
     - −9.50 %
     - −6.52 %
     - −6.93 %
     - −5.03 %
     - −7.51 %
     - −7.63 %
   * - closed port, 3 µm
     - −7.49 %
     - −5.01 %
     - −3.94 %
     - −4.19 %
     - −5.77 %
     - −6.25 %
   * - concentric rings, 3 µm
     - −7.99 %
     - −5.33 %
     - −3.94 %
     - −4.49 %
     - −6.18 %
     - −6.72 %
   * - concentric rings, 1 nm
     - −1.36 %
     - −0.47 %
     - +4.64 %
     - −1.21 %
     - −1.12 %
     - −1.48 %
   * - current sheet
     - −0.31 %
     - +0.85 %
     - +4.65 %
     - −0.20 %
     - +0.06 %
     - −0.47 %

Stepping from the drawn path to the closed port, then to the rings at 3 µm, then to the rings at 1 nm and
last to Wheeler splits each gap into four parts that add up to it. The split is given in Table 7 in
points of Wheeler.

.. list-table:: Table 7. Parts of the gap.
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Part
     - l1
     - lg
     - ls
     - l2
     - l3
     - l4
   * - feeds and feed gap
     - −1.19
     - −1.10
     - −1.22
     - −0.67
     - −1.22
     - −0.91
   * - crossings
     - +0.50
     - +0.33
     - 0.00
     - +0.31
     - +0.41
     - +0.47
   * - TopMetal2 thickness
     - −6.63
     - −4.86
     - −8.58
     - −3.28
     - −5.06
     - −5.24
   * - Wheeler's fit to thin rings
     - −1.36
     - −0.47
     - +4.64
     - −1.21
     - −1.12
     - −1.48
   * - gap
     - −8.68
     - −6.11
     - −5.15
     - −4.86
     - −6.99
     - −7.17

The thickness is the main cause. Greenhouse takes each bar's geometric mean distance as
0.2235 (w + t), so 3 µm of TopMetal2 on a 6 to 8 µm track lowers every self term by 2e-7 H/m times the
length times ln((w + t)/w), which is 0.32 to 0.41. Wheeler has no thickness. Setting the thickness to
1 nm on the drawn path brings the five spirals of two to four turns to within 2 % below Wheeler.

The feed gap removes part of the outer turn, and that costs 0.7 to 1.2 points even though the 10 µm feeds
themselves add some inductance. The short-feed row shows the feeds' own share, 0.2 to 1.8 points. The
crossings add 0.3 to 0.5 points on the spirals of two or more turns, so they narrow the gap and do not
cause it.

Wheeler's octagon coefficients fit the thin concentric rings to within 1.5 % for two to four turns. For
the single turn ls they read 4.6 % low, which is why ls shows the largest thickness share but only a
5.15 % gap. Reading d across the corners instead of flat to flat would raise Wheeler by 8.24 % on every
spiral and widen the gap, so the flat-to-flat reading is not the cause. The current-sheet form reads
within 0.9 % of Wheeler on the five multi-turn spirals and 4.65 % above it on ls, so the choice between the
two closed forms does not explain the gap either.

Further one-off scripts, not kept, raised the quadrature of the mutual integral from 48 to 400 Gauss
points, and the six Greenhouse values moved by less than 0.01 %. They also showed a hazard for anyone
who changes the path. Splitting a straight side into two abutting pieces adds (µ0/2π)(w + t)/3, which is
0.73 pH at w + t = 11 µm, from the bar form's end term. A path must therefore not break a side where no
corner is. The drawn paths of the six spirals hold no abutting collinear pieces.

5. Not tested
=============

No field solver or measurement was compared with either method, so this section does not say which of
the two is closer to the silicon. Greenhouse's mutual terms take the geometric mean distance of thin
tapes, and the effect of the 3 µm thickness on them was not checked. The TopMetal1 underpasses are summed
in the plane of the winding, and their lower height, the vias and the substrate were left out. The
coefficients of both Mohan forms were taken as published and were not fitted again to these spirals, and
the current-sheet coefficients were not checked against the paper in this work. The sweep thins d above
one turn, so a miss between its points at two or more turns would go unseen, as the one-off full run
showed for nr_r 2 at d 70 µm. ``make test`` and ``signoff`` were not run, and ``bafle report`` was not run
for this document.
