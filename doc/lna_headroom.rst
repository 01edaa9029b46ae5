==========================
bafle LNA headroom and bias
==========================

1. Design
=========

The LNA is built in the two-branch form. M1 sits under its cascode M1C and is loaded by R2 and L2 from
vdd, and M2 and M3 sit beside it under R1 and L4. The search over the bias and the corners (doc/lna_rf.rst
section 7) chose 4.66 mA for M1 and 3.78 mA for M2, and with the mirrors' output resistance counted they
carry 4.66 mA and 4.12 mA, so the block draws 9.14 mA from vdd by the tool's prediction and 9.12 mA in
ngspice. The three-high stack of the UWB LNA paper (Section II.3)
was rejected by the study in section 3, because M3's gate cannot be fed at the slow corners.

The ibias pin carries one diode, MB, whose drain is held by MBC. MBC and M1C share the cascode gate vc at
the same current density, so MB sees M1's drain voltage and I(M1) follows 58 times ibias (M1 of 174
fingers over MB's 3). MN, cascoded by
MNC with its gate on the pin, copies ibias into the PMOS diode MP1, and the outputs MP2 to MP5 feed the
branches that set every other bias voltage. Each bias node is bypassed by a cap_cmim.

The bias nodes are listed in Table 1 with their voltages from ngspice at tt, 27 °C and 1.2 V (the run of
``bafle headroom`` named in section 6).

.. list-table:: Table 1. Bias nodes.
   :header-rows: 1
   :widths: 10 40 16 34

   * - Node
     - Set by
     - Voltage at tt
     - Feeds
   * - ibias
     - VGS of MB at ibias
     - 0.584 V
     - MB, MN and MNC gates, and Lg's cold end through RB
   * - vc
     - MK, a replica of M1C at M1C's density, on RK: VD1 = I(MK)·RK
     - 0.814 V
     - M1C and MBC gates, with no series resistor
   * - vr
     - MR under MRC, replicas of M2 and M3, so MR sees M2's VDS
     - 0.626 V
     - M2's gate through RG2
   * - vg3
     - MG3, a replica of M3 at M3's density, on RG3: VDS2 = I(MG3)·RG3
     - 0.820 V
     - M3's gate
   * - vg4
     - MG4, a long diode at 22 µA
     - 0.373 V
     - M4's gate

VD1 and VDS2 are set by a current through a resistor rather than by the difference of two gate voltages,
because a replica on a resistor tracks the cascode's VGS and its body effect exactly. The resistor drop
scales with ibias, so both voltages rise by 24 % at the DAC's full-scale current (code 63 against the
nominal code 51).

Both cascodes are 0.13 µm devices, at a gm/ID of 13.0 (M1C) and 13.8 (M3) in the search's terms. A first sizing with 0.2 µm cascodes at a gm/ID of 13
and 15 met the headroom study as well, but their gate capacitance was about 0.6 pF each. With the same
first-estimate RF elements, the small-signal model put S21 at 5.3 to 10.5 dB for that sizing and at 7.4
to 10.7 dB with the 0.13 µm cascodes, in a one-off comparison that was not kept.

Three points differ from the plan's table of LNA elements and are taken here on purpose:

- MBC's gate is the cascode node vc and not MR's node. In the two-branch form M2's gate sits at VGS2,
  about 0.2 V below VD1 + VGS1C, so the two cannot share a node. vc has no series resistor, so a code
  step waits for no RC filter, which is the intent of review case T5.
- M4 works in triode with zero VDS, from M3's drain to M2's gate through the blocking capacitor C4. It is
  not a stacked or bias device, and the dc bench leaves it out of headroom_min_mv.
- In the two-branch form M1C's drain is fed from vdd through R2 and L2, a shunt-peaking load like R1 and
  L4, and Cb bypasses the supply at L2. The search chose R2 = 55.5 Ω and R1 = 23.6 Ω.

2. Method
=========

``bafle headroom`` evaluates both forms from the gm/ID tables, which are swept over VSB from 0 to 1 V.
Every node voltage is solved from the tables, the diodes and replicas first and then each cascode's
source from its gate and drain. The mirrors' currents then follow from the tables at those voltages, so
the output resistance of every copy counts, and both steps repeat until the currents settle. VD1 is
therefore taken from the bias branch as built, not from a fixed value. rppd follows its corner (wcs at
ss) and the corner's temperature, each resistor by its own share of body and heads, because the corner
moves only the body's sheet. The IR drops of R1, R2, L2, L4 and Ls are counted.

Each stacked device needs VDS at least VDSsat plus a margin, and the gates must fit under the supply and
under the PMOS output that feeds them. The margins come from the iip3 bench's drive, two tones of
−30 dBm each from 50 Ω, which give 20 mV peak at the matched input. The node gains are estimates until
the small-signal model sets them.

The margins are listed in Table 2.

.. list-table:: Table 2. Headroom margins.
   :header-rows: 1
   :widths: 30 30 20 20

   * - Device
     - Swing taken
     - Gain from the input
     - Margin
   * - M1
     - its drain, on M1C's source
     - 0 dB
     - 50 mV (floor)
   * - M1C, M2
     - the first stage's output
     - 12 dB
     - 80 mV
   * - M3
     - the output
     - 16 dB
     - 126 mV
   * - bias devices and PMOS feeds
     - none, bypassed
     - n/a
     - 50 mV (floor)

The three-high stack is judged at the least VD1 and VDS2 that saturation allows, carrying M1's current
through M2 and M3 at their chosen gm/ID. Any other VD1 or VDS2 only raises the gates, so a failure there
is a failure of the form. The two-branch form is judged at ibias_nom with the margins, and at the DAC's
full-scale current (code 63, 99.34 µA, ibias_full_scale_ua of design/lna.toml) without them, as the
binding row headroom_full_scale reads it.

3. Study and verdict
====================

The least slack of each form at each corner is listed in Table 3, as printed by ``bafle headroom --brief``
at bbd9907 on the re-sized design, with each resistor taken at its corner by its own body and heads. The
fast corner is studied too and does not decide the form. ``bafle headroom`` without
the option prints every condition.

.. list-table:: Table 3. Least slack of each form.
   :header-rows: 1
   :widths: 14 38 14 34

   * - Corner
     - Form
     - Least slack
     - Condition
   * - slow_cold
     - three-high stack
     - −269.0 mV
     - VG3 under its PMOS feed
   * - slow_cold
     - two branches at ibias_nom
     - 7.9 mV
     - M2 saturation
   * - slow_cold
     - two branches at full scale, no margin
     - 18.8 mV
     - VG3 under its PMOS feed
   * - slow_hot
     - three-high stack
     - −319.4 mV
     - VG3 under its PMOS feed
   * - slow_hot
     - two branches at ibias_nom
     - 3.6 mV
     - M2 saturation
   * - slow_hot
     - two branches at full scale, no margin
     - 5.6 mV
     - VG3 under its PMOS feed
   * - tt
     - three-high stack
     - −131.3 mV
     - VG3 under its PMOS feed
   * - tt
     - two branches at ibias_nom
     - 0.9 mV
     - M2 saturation
   * - tt
     - two branches at full scale, no margin
     - 87.6 mV
     - MB saturation
   * - fast_cold
     - three-high stack
     - 68.3 mV
     - VG3 under its PMOS feed
   * - fast_cold
     - two branches at ibias_nom
     - −5.3 mV
     - M2 saturation
   * - fast_cold
     - two branches at full scale, no margin
     - 79.8 mV
     - MR saturation

The stack fails at each slow corner, as it did on the first search's design by about 250 to 300 mV, so
the verdict is unchanged (the review's finding R3). The re-sized design leaves less slack in the two-branch
form with the margins of Table 2. M2 holds only 0.9 mV at tt and 3.6 mV at slow_hot above its saturation
plus margin, and at fast_cold, which does not decide the form, it falls 5.3 mV short of its margin, while
its VDS stays 47 mV above VDSsat in the dc bench there (Table 4). The search judges the form only at the
slow corners, as the study does.

The verdict is two branches. ``bafle size`` and ``bafle design`` refuse to write a design whose verdict is
the stack, because the template draws only the two-branch form.

4. Sign-off at the locked corners
=================================

The dc bench (benches/lna_dc.sp with benches/lna_dc_post.py) runs in ``signoff run`` at the four locked
corners and on 40 mismatch samples at tt, on the schematic and on the block's extraction.
Every dc row holds on both (bafle LNA block layout, Table 8), and none stands on signoff/pending.

The figures of the bench at each locked corner are listed in Table 4, from
``python3 benches/lna_dc_crossings.py --locked`` (section 6). IDD is given here at the corner's supply,
while signoff reads the idd row at 1.2 V.

.. list-table:: Table 4. dc bench at the locked corners.
   :header-rows: 1
   :widths: 14 10 10 10 12 22 22

   * - Corner
     - IDD
     - N
     - V(ibias)
     - VDD
     - headroom_min_mv
     - headroom_full_scale_mv
   * - tt
     - 9.12 mA
     - 57.75
     - 0.584 V
     - 1.20 V
     - 55.1 (MR)
     - 87.7 (MB)
   * - slow_hot
     - 8.92 mA
     - 57.00
     - 0.611 V
     - 1.08 V
     - 62.5 (MB)
     - 5.5 (MP4)
   * - slow_cold
     - 8.77 mA
     - 57.15
     - 0.669 V
     - 1.08 V
     - 74.9 (MB)
     - 17.6 (MP4)
   * - fast_cold
     - 9.31 mA
     - 58.25
     - 0.561 V
     - 1.32 V
     - 47.0 (MR)
     - 80.6 (MR)

In the signoff run of doc/lna_rf.rst section 5 on the re-sized design the idd row read 9.21 mA at most
(fast_cold at 1.2 V), headroom 46.95 mV at least (fast_cold), headroom_full_scale 5.49 mV at least
(slow_hot), and idd_mc 10.58 mA at most over the 40 samples (sample 14).

5. Crossings
============

The dc bench was run once, outside CI, at the crossings of the specification's ranges. The first six rows
are the crossings named for this bench (ss at 85 °C and 1.32 V, ff at −40 °C and 1.08 V, sf and fs at
1.08 V), and the rest are the plan's further crossings. The results are listed
in Table 5, from ``python3 benches/lna_dc_crossings.py`` (section 6).

.. list-table:: Table 5. dc bench at the crossings.
   :header-rows: 1
   :widths: 12 8 8 8 10 10 10 17 17

   * - Process
     - VDD
     - T
     - R, C
     - IDD
     - N
     - V(ibias)
     - headroom_min_mv
     - headroom_full_scale_mv
   * - ss
     - 1.32 V
     - 85 °C
     - wcs
     - 9.11 mA
     - 57.72
     - 0.610 V
     - 75.3 (MB)
     - 101.9 (MN)
   * - ff
     - 1.08 V
     - −40 °C
     - bcs
     - 9.10 mA
     - 57.70
     - 0.562 V
     - 37.8 (MR)
     - 67.6 (MR)
   * - sf
     - 1.08 V
     - −40 °C
     - typ
     - 8.93 mA
     - 57.31
     - 0.645 V
     - 58.5 (MR)
     - 51.4 (MP4)
   * - sf
     - 1.08 V
     - 85 °C
     - typ
     - 9.08 mA
     - 57.26
     - 0.583 V
     - 44.0 (MR)
     - 46.3 (MP4)
   * - fs
     - 1.08 V
     - −40 °C
     - typ
     - 8.94 mA
     - 57.52
     - 0.590 V
     - 55.1 (MR)
     - 83.5 (MB)
   * - fs
     - 1.08 V
     - 85 °C
     - typ
     - 9.10 mA
     - 57.61
     - 0.525 V
     - 38.0 (MR)
     - 67.3 (MB)
   * - ss
     - 1.08 V
     - −40 °C
     - bcs
     - 8.92 mA
     - 57.29
     - 0.672 V
     - 39.2 (MR)
     - 56.6 (MP4)
   * - ff
     - 1.08 V
     - 85 °C
     - typ
     - 9.16 mA
     - 57.75
     - 0.495 V
     - 39.1 (MR)
     - 44.7 (MBC)
   * - ff
     - 1.32 V
     - 85 °C
     - wcs
     - 9.26 mA
     - 58.45
     - 0.492 V
     - 45.2 (MBC)
     - 10.7 (MBC)

Every crossing holds on the re-sized design, the plan's further ones included. The least full-scale
headroom of the crossings is 10.7 mV, on MBC at ff, 85 °C and 1.32 V with wcs resistors. The same script on an earlier sizing, with 0.2 µm
cascodes and M2 at a gm/ID of 14, left MRC out of saturation at ff and 85 °C by up to 43 mV at full
scale. MRC's VDS is VGS2 less VDS2, and the re-sized design holds it at every crossing.

6. Runs
=======

Every figure above comes from the commands below, run on design/lna.toml as committed with this document.

.. list-table:: Table 6. Runs behind the figures.
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Figures
   * - ``bafle headroom`` and ``bafle headroom --brief``
     - the branch currents and predicted IDD of section 1, Table 1 (the node voltages it prints from
       ngspice), Table 3, the stack failures of section 3
   * - design/lna.toml as committed
     - R1 and R2 in section 1
   * - ``python3 benches/lna_dc_crossings.py --locked``
     - Table 4, and the IDD of 9.12 mA at tt in section 1
   * - ``signoff run signoff/lna.toml`` (the spec items of report.json)
     - the row figures at the end of section 4
   * - ``python3 benches/lna_dc_crossings.py``
     - Table 5
