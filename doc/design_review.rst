=============================
bafle design review findings
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is given
with the case that failed, its severity, the fix taken into the plan and the test or run that covers it.
A row whose part is not built yet says so, and that part stands on signoff/pending.

.. list-table:: Table 1. Review findings.
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Planar spirals of 2, 3 and 4 turns read as nr_r=1 in the kit's LVS deck, which counts TopMetal2
       pieces, so LVS fails and a turn less goes unseen.
     - high
     - Symmetric octagons with one TopMetal2 ring per turn and TopMetal1 underpasses, drawn by
       bafle/layout/spiral.py. d is the inner diameter flat to flat, as the deck computes it.
     - signoff lvs on the six spiral cells; fault lg_one_turn_less (lvs:ind_lg);
       tests/test_layout.py (own readings within 1% of the schematic, a turn less reads nr_r−1)
   * - R2
     - The 50 Ω source of the NF bench takes the corner's temperature, so a true 5.73 dB reads
       5.5 dB at fast_cold.
     - high
     - Noiseless source and F referred to 290 K, with a matched 3 dB pad as the bench's own check.
     - benches/lna_noise.sp with noiseless 50 Ω terminations and benches/lna_noise_post.py;
       tests/test_nf_bench.py runs the same deck and arithmetic on a matched 3 dB pad, which reads
       2.56, 3.09 and 3.49 dB at −40, 27 and 85 °C
   * - R3
     - At ss, −40 °C and 1.08 V, M3's gate would have to sit above VDD once VGS3 with body effect is
       counted.
     - high
     - The headroom test includes the gate conditions, with gm/ID tables swept over VSB, and a binding
       headroom row.
     - ``bafle headroom`` (doc/lna_headroom.rst), which rejects the stack at both slow corners;
       tests/test_headroom.py (the review's case meets the VDS sum with 150 mV spare and fails the
       gate of M3 by 165 mV, each condition just inside and just past its limit); the dc bench's
       headroom row, met at every locked corner on the schematic and on the block by the signal path
       (bafle LNA block layout, Table 8)
   * - R4
     - M2's gate has no DC bias and the mirror is unmatched in VDS, so ngspice settles on a dead point
       that passes the IDD row.
     - high
     - Replica branch for M2's gate, MB stacked under a replica of M2, explicit biases for M3 and M4,
       and the dc bench prints the mirror ratio.
     - netlist/lna.spice from templates/lna.spice.j2: MR under MRC sets M2's gate at M2's VDS, M3's
       and M4's gates have their own branches; the dc bench prints mirror_ratio (57.75 at tt in a
       one-off run of the bench at 22d1721);
       tests/test_lna_bias.py (I(M1) within 5 % of N·ibias at 0.75, 1 and 1.25 times ibias_nom
       and at 1.08 and 1.32 V)
   * - R5
     - Lg's cold end on the RB and MB node leaves the Lg–Cp resonator 10 to 85 times weaker than
       modelled.
     - high
     - A cap_cmim of 10 pF or more at Lg's cold end, fed through RB, in the schematic and the model.
     - the input network model holds Cg and RB at Lg's cold end and refuses Cg below 10 pF
       (tests/test_matching.py); the schematic has Cg of 10 pF (two 57.685 µm squares, rounded up,
       tests/test_passives.py) at Lg's cold end, fed by RB from the pin; S11 is met on the schematic at
       every corner and missed after layout (lna:spec:s11_max)
   * - R6
     - Magic extracts spiral metal as wire, so an extraction with the model's oxide C inside holds too
       little capacitance, and adding both counts it twice.
     - high
     - inductor2 takes cwind, and the own extraction sets cwind=0 and holds the winding capacitance as
       wiring capacitors.
     - signoff pex on the six spiral cells (at least half of Magic's capacitance);
       tests/test_layout.py (wiring capacitance of Ls against plate and fringe by hand)
   * - R7
     - A fault added while its target row is pending fails, and the change that meets the row later
       fails on a row that covers nothing.
     - medium
     - A fault's lna:faults row stands only while the fault exists and its target is open, and leaves
       with it.
     - signoff faults; the lna:faults rows of the two spiral faults were removed with their faults,
       whose drc and lvs targets pass
   * - R8
     - A run with mu_min 0.85 or negative headroom would end SIGNOFF PASS.
     - medium
     - mu_min ≥ 1 over 0.1–30 GHz and headroom ≥ 0 mV are binding rows of the locked table.
     - the locked rows mu_min, headroom and headroom_full_scale, each met at every locked corner on
       the schematic and on the block by the signal path (bafle LNA block layout, Table 8); mu_min is
       measured over 0.1–30 GHz by benches/lna_sp.sp with benches/lna_sp_post.py (tests/test_rf.py
       checks the Edwards–Sinsky factor by hand)
   * - R9
     - At S21 = 10 dB, an LNA at the 4.2 dB budget gives a 7.18 dB system NF.
     - medium
     - `bafle budget` gives the NF allowed at a measured gain, and the system noise factor is kept as a
       goal.
     - `bafle budget --gain` (tests/test_budget.py, 4.21 dB at 13 dB and 3.41 dB at 10 dB by hand);
       the [[goal]] system_noise_factor of signoff/lna.toml from the schematic's nf_max and s21_min,
       held to the cascade at one point by tests/test_budget.py
   * - R10
     - One operating point per DAC code takes 23 core-minutes with the fault copy.
     - medium
     - One .dc sweep over the code decoded by B-sources, one cheap row for each LNA fault, a 200 ns
       iip3 beat, and measured run times.
     - doc/ci_budget.rst: on two cores the whole CI run took 695 s at 9aeb5b1, of which signoff's
       spec check (dc, sp, noise, iip3 and supply at four corners, and 40 samples) took 338 s and the
       LNA's faults, each on its one cheap row, 28 s. Each iip3 run takes 157 to 178 s, because the
       200 ns beat follows four beats of settling that slow_cold needs (doc/lna_linearity.rst
       section 3). No fault names the iip3 row, so it runs only at the four corners. The DAC is not
       built yet
   * - R11
     - Octagon vertices at r·cos(22.5° + k·45°) fall off the 5 nm grid, 240 TopMetal2 errors.
     - low
     - Every vertex is snapped to 5 nm with equal x and y offsets at each octagon corner, so every edge
       stays at 45° or 90°.
     - signoff drc on the six cells; tests/test_layout.py (grid and angle of every edge)
   * - R12
     - An own wide-metal rule read from the rule's wording flags every spiral, because the kit leaves
       shapes under IND out.
     - low
     - The own script leaves IND out as the kit's deck does, with a planted wide spiral inside and
       outside IND.
     - not built yet (bafle:layout:own_rule_wide_space)

2. Cases from the second review
===============================

Two cases were found later by reading the plan. S1 was checked with benches/ibias_stack.sp (ngspice 45,
ss, −40 °C, two stacked sg13_lv_nmos diodes of 50 and 100 µm at L = 0.13 µm): the top of the stack sat at
0.90, 0.95 and 1.00 V for 50, 100 and 200 µA, so the case holds. S2 is settled on the LNA's side by
design/lna.toml, while the DAC's side is not built yet.

.. list-table:: Table 2. Second review cases.
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - MR and MB are two stacked diodes, so ibias sits at VGS1 + VGS2(VSB), about 0.95 V at ss, 1.08 V and
       −40 °C. That leaves about 0.13 V for the DAC's cascoded PMOS source and switch. The DAC benches
       have no iout load, so both DAC rows pass while the DAC cannot drive the LNA.
     - high
     - The ibias node must sit near one VGS (a wide-swing mirror with its own gate bias for MR), the
       DAC's output compliance is budgeted at ss, 1.08 V, −40 °C, and both DAC benches load iout with
       the LNA's bias network.
     - the pin carries MB alone and sits at 0.669 V at ss, 1.08 V, −40 °C (one-off run at 22d1721 of
       the deck of tests/test_lna_bias.py, which holds it within 15 mV of one VGS of MB from the gm/ID
       tables); the bias input
       is rendered on its own as netlist/lna_bias.spice for the DAC's benches; the DAC side is not
       built yet
       (bafle:dac:sizing, bias_dac:spec:compliance)
   * - S2
     - iref's direction and value, the LSB current and the LNA's nominal code are not fixed, so an LNA
       signed off at 500 µA and a DAC sized at 5 µA per LSB (315 µA full scale) both pass apart.
     - high
     - A DAC port table gives iref's direction and value, the LSB current and the nominal code, and
       every LNA bench runs at that code's current.
     - design/lna.toml gives ibias_nom 80.42 µA, ibias_full_scale 99.34 µA and nominal code 51, and
       the dc bench runs at both currents (tests/test_lna_bias.py holds the code between
       63·9.14 mA/12 mA = 47.99 and 56, with IDD_nom 9.14 mA from design/lna.toml); the DAC's design
       file and port table are not built yet (bafle:dac:lna_interface, bafle:dac:sizing)

3. Cases from the review of the bias input
==========================================

The revised bias input was read by one reviewer, who worked the cases below with ngspice and the kit's
models on a sizing of their own. Each case is given with the test or run that now covers it.

.. list-table:: Table 3. Bias input cases.
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In the two-branch form M1's drain sits near VDD while MB's drain stays near the pin, so N read
       60 instead of 40 and moved over the supply.
     - high
     - The headroom study settles the form first, and in the two-branch form M1 is cascoded by M1C,
       which shares MBC's gate at the same current density.
     - ``bafle headroom`` picks two branches (doc/lna_headroom.rst); M1C and MBC share vc in
       netlist/lna.spice; tests/test_lna_bias.py holds N within 5 % of design/lna.toml's mirror_ratio
       of 58 at 0.75, 1 and 1.25 times ibias_nom and at 1.08 and 1.32 V, where ngspice reads 56.81 to
       58.92 (one-off run at 22d1721 of the test's six decks)
   * - T2
     - VG2 at 1.046 V left MP2 below its VDSsat, so it delivered 66 of its 100 µA and VD1 moved by
       81 mV over the supply.
     - medium
     - VG2 and VG3 stay under VDD − \|VDSsat\| of their PMOS feed − margin, the bias devices count in
       headroom_min_mv, and VD1 comes from the branch as built.
     - the feed conditions of bafle/headroom.py for VC, VG2, VG3 and VG4 (tests/test_headroom.py);
       the dc bench lists MP1 to MP5 and every bias device in headroom_min_mv
   * - T3
     - A nominal code of 24 drove the LNA to 21 mA at code 63 and out of saturation.
     - medium
     - The nominal code lies between 63·IDD_nom/12 mA and 56, and headroom_full_scale holds the
       LNA in saturation at full scale.
     - the nominal code and its bounds of row S2 (tests/test_lna_bias.py, just past and just inside
       each bound); headroom_full_scale met at every locked corner as row R8 gives it
   * - T4
     - A gate-line filter returned to vss moves iout by 1.81 mA per volt of vdd.
     - medium
     - The filter capacitor returns to vdd, checked by AC from vdd to iout through lna_bias.
     - not built yet, it belongs to the DAC (bafle:dac:sizing)
   * - T5
     - A code step overshot to 12.8 mA against 8.0 mA, because MBC's gate waited for CG2.
     - low
     - MBC's gate is taken ahead of any RC filter.
     - MBC's gate is the cascode node vc, which has no series resistor; tests/test_lna_bias.py steps
       ibias from 0 to ibias_nom and reads no overshoot of M1's current at tt

4. Cases from the review of the sizing over corners and mismatch
=================================================================

The plan for sizing over corners and mismatch, the layout and the extraction was read by one reviewer
after the schematic met its rows at tt but not at slow_hot or over mismatch. The reviewer worked the cases
below with ngspice, the kit's models and the kit's DRC deck. Each case is given with the test or run that
covers it, or the pending row of the part that will.

.. list-table:: Table 4. Sizing, layout and extraction cases.
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - signoff renames the nets of a flat extracted netlist but not its device probes, and 28 of the
       dc bench's probes sat inside the lna_bias subcircuit, so idd and both headroom rows would have
       no figure after layout.
     - high
     - The lna cell is rendered flat with the bias devices at its top level, and the same template
       renders lna_bias on its own for the DAC's benches.
     - netlist/lna.spice holds no subcircuit call for its bias, and benches/lna_dc.sp probes
       @n.xdut.xmb and the like; tests/test_views.py holds netlist/lna_bias.spice to the LNA's own
       bias devices; the dc bench reads every probe on the schematic at the four corners in
       ``signoff run``; ``signoff sim signoff/lna.toml dc --corner tt`` on the block's first own
       extraction read all 41 of its figures, and the dc rows hold on the extraction at every corner
       (doc/lna_layout.rst section 3.4)
   * - U2
     - KLayout's MOS extractor gives one device per finger, 1,473 instead of 25, which made the iip3
       transient about 314 times slower and changed the mirror's mismatch.
     - high
     - The extraction writes each schematic MOS as one instance with its name, w, l and ng, and the
       budget names iip3 as the bench that drives it.
     - bafle/extract.py with bafle/devices.py writes the block's 19 MOS as 19 instances under their
       schematic names and sizes, M1's 174 fingers as one; tests/test_block_extraction.py holds every MOS
       line of the extraction equal to the schematic's and tests/test_device_extraction.py holds dev_input's
       406 gates as two devices; one iip3 run on the extraction against the schematic is in
       doc/ci_budget.rst. The extraction's resistance keeps the same instances, one node a terminal
   * - U3
     - The kit draws a 2 nm length error and a 4 nm width error once per instance, so Pelgrom's law
       alone put the MB to M1 mirror at 4.28 % where the full models read 6.07 %.
     - high
     - Each device's sigma adds the per-instance terms in quadrature to A_VT and A_beta fitted from
       device pairs, and each figure is taken at its own 3-sigma point.
     - ``bafle mismatch`` (doc/lna_rf.rst section 6): A_VT fitted within 2 % and A_beta within 6 % of the kit's
       values, and the mirror read 5.72 % in 200 copies against 5.85 % predicted; tests/test_mismatch.py
       holds both; tests/test_spread.py holds the quadrature sum and the 3-sigma point by hand, with a
       device shared by two branches counted once
   * - U4
     - MIM.g allows 5625 µm² for one cap_cmim, but Cg was an 81.6 µm square and Cdec a 115.42 µm one.
     - medium
     - A capacitor larger than a 75 µm square is split into equal squares, Cg into two of 57.685 µm
       and Cdec into three of 66.615 µm, and a side above 75 µm is refused.
     - tests/test_passives.py (a 75 µm square is one device, a 75.005 µm one is refused or split);
       tests/test_views.py (no cap_cmim above 75 µm in either netlist); design.lna_sizes refuses a
       larger side; the cap_cmim generator refuses 75.005 µm and draws 75 µm, the device library's
       dev_cmim_75 passes signoff drc, and the kit's extended deck reports MIM.g on a 75.005 µm square
       drawn by tests/test_passive_layout.py itself (doc/layout_rules.rst section 1.1); the block draws
       Cg as two and Cdec as three cap_cmim and passes signoff drc and lvs (doc/lna_layout.rst section 2)
   * - U5
     - models/inductor2.lib had no temperature coefficient, so every corner simulated the spirals at
       27 °C while the model did not.
     - medium
     - Both resistors of inductor2 and the model's spiral resistance take a metal tc1 of 3.9e-3 per K
       from 27 °C, kept in design/lna_sizing.toml with its source.
     - tests/test_spiral_model.py (L2 at 85 °C in ngspice, in the model and by hand agree within
       0.01 %); ``signoff run`` on the schematic now reads NF 5.59 dB at slow_hot, on pending as
       lna:spec:nf_max/schematic; the extraction's wiring resistors carry the same coefficient
       (tc1 on every Rw line of build/pex/lna.spice)
   * - U6
     - S21 at tt fell by about 1 dB for each 10 % less bias current, so the design margins looked out
       of reach with the bias as it was.
     - medium
     - The search takes the bias as well, each figure at its own 3-sigma point, and where the margins
       are not reached the datasheet gives each row's best margin with three recorded attempts.
     - ``bafle size`` searches the bias and RF against the design targets at every corner and 3-sigma
       point; three attempts (doc/lna_rf.rst section 7, Table 9) reached a least margin of −0.33, S21
       at its 3-sigma point 9.67 dB against 11 dB, so the targets are not met. The committed design
       meets S21 and NF at every corner on the schematic (s21_min/schematic and nf_max/schematic left
       pending), and one of 40 samples reads 9.94 dB (lna:spec:s21_min_mc/schematic stays)
   * - U7
     - Running one search twice on one machine could not show the failure, which came from another
       machine's tables.
     - low
     - CI rebuilds design/lna.toml from the committed choices and does not repeat the search.
     - tests/test_sizing.py (tables moved by 1e-9 rebuild the same file and a move of 1e-3 changes
       it; two processes searching 8 trials write the same choices, on one machine only);
       ``signoff run``'s rebuilt check on design/lna.toml

5. Cases from the review of the block by the signal path and the extraction's second step
==========================================================================================

The plan for the block by the signal path, the extraction's resistance and coupling and the sizing with
the layout in the loop was read by one reviewer after the first block lost its gain after extraction. The
reviewer worked the cases below with ngspice on copies of the first block's extraction, the stack file and
klayout-pex. V4's population search is built as the differential evolution of ``bafle size``, and V2 is
built in part.

.. list-table:: Table 5. Block, extraction and search cases.
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Every MOS pin rose to its route through one cut on each of Via2 to Via4 (9 Ω a cut), and no
       extraction held the wiring's resistance: with it, the first block reads IDD 2.8 mA and S21 near
       −46 dB at tt, M2 out of saturation.
     - high
     - Every terminal joins its route through via arrays on every level, the RF and heavy MOS rails are
       stacked to Metal5 along their whole length and tapped by TopMetal1 straps, the supplies run on
       TopMetal2 with the branch currents on trunks of their own. The extraction adds the resistance of
       the wiring, every contact and cut on every net of the wiring budget and of a branch current, and
       ``bafle extract`` prints each RF terminal's resistance to its route and the cuts of every stack
       on a branch current beside that current.
     - tests/test_wiring_budget.py holds every RF MOS terminal of the committed block to 0.5 Ω and M1's
       source to 0.25 Ω, with a planted single cut under M1's source that must fail; the terminals that
       their own contacts hold above the budget are listed misses. tests/test_wiring_rc.py checks a
       line's resistance with one cut and with an array at each end by hand; the dc rows on the
       extraction with resistance in ``signoff run`` (doc/lna_layout.rst section 4)
   * - V2
     - The wiring budget sat below what the devices, the MIM plates and the spiral leads bring with
       them, and separate gm/ID values for M1 and M1C would never give a dual-gate device. The channel
       block carried 556.7 fF of routing on the ten budget nodes against 100 fF.
     - high
     - Table 11 budgets routing and terminal resistance only; the RF node table splits each node by
       origin (device metal, MIM plates, spiral leads beyond the model, routing). The block is redrawn
       by the signal path, the spirals at their nodes and the RF nets on trunks of their own beside the
       RF row, which brings the ten nodes to 302.1 fF. The MOS generator draws the dual-gate form, in
       library cells that pass drc and lvs.
     - ``bafle extract`` prints the split and the block against Table 11 (doc/lna_layout.rst section
       3.3); tests/test_wiring_budget.py holds every row of Table 11 on the committed block, with each
       miss listed with its figure, and cases just within and past each limit; tests/test_dual_gate.py.
       Folding the devices, drawing the cascodes in the dual-gate form and the device parasitics in the
       model are not built yet
   * - V3
     - The model held a coupling between d1 and o1 as a capacitor to ground on both nets, and no
       terminal resistance.
     - medium
     - The model takes the extraction as ground, across and series parts: every capacitor between two
       signal nets is stamped across them and each terminal's series resistance sits in front of it.
     - tests/test_model_parasitics.py: 49 fF across d1 and o1 of the schematic, and 0.5 Ω under M1's
       source, against ngspice; on this schematic the grounded form also lies within the issue's 0.2 dB
       of the least S21, so that case is a listed miss, and the change of S21 from the plain schematic
       tells the two forms apart within 0.03 dB
   * - V4
     - optuna's TPE with two workers gave three results in three runs.
     - medium
     - A population search with deferred updating: scipy's differential evolution, chosen by
       search.method.
     - tests/test_evolution.py (one and three workers record the same candidates and choose the same
       design)
   * - V5
     - The extraction kept d1's strips' whole fringe to the substrate (60.5 fF against klayout-pex's
       1.9 fF), and a comparison by total alone would pass with the split wrong.
     - medium
     - Facing edges on one metal couple, and the coupling takes its part of each edge's fringe from the
       substrate; the fringe left lands on the diffusion, gate poly or metal that lies beside the edge.
       The comparison with klayout-pex holds each RF net's part to the substrate and every partner
       above 2 fF, the spirals' windings and the MIMs' own capacitance aside, and every net is labelled.
     - tests/test_wiring_rc.py (a TopMetal2 line, two such lines, a Metal1 comb at a 0.51 µm pitch and
       a fringe landing on a conductor beside it, each by hand, each missing twice or half the figure
       and another metal); tests/test_kpex_block.py runs klayout-pex on the committed block
       (doc/lna_layout.rst section 3.5)
