==========================
bafle LNA headroom and bias
==========================

1. Design
=========

The LNA is built in the two-branch form. M1 sits under its cascode M1C and is loaded by R2 and L2 from
vdd, and M2 and M3 sit beside it under R1 and L4. The branches are sized for 5 mA and 3.5 mA at tt, and
with the mirrors' output resistance counted they carry 4.93 mA and 3.81 mA, so the block draws 9.29 mA
from vdd by the tool's prediction and 9.27 mA in ngspice. The three-high stack of
the UWB LNA paper (Section II.3) was rejected by the study in section 3, because M3's gate cannot be fed
at the slow corners.

The ibias pin carries one diode, MB, whose drain is held by MBC. MBC and M1C share the cascode gate vc at
the same current density, so MB sees M1's drain voltage and I(M1) follows 40 times ibias. MN, cascoded by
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
     - 0.578 V
     - MB, MN and MNC gates, and Lg's cold end through RB
   * - vc
     - MK, a replica of M1C at M1C's density, on RK: VD1 = I(MK)·RK
     - 0.752 V
     - M1C and MBC gates, with no series resistor
   * - vr
     - MR under MRC, replicas of M2 and M3, so MR sees M2's VDS
     - 0.544 V
     - M2's gate through RG2
   * - vg3
     - MG3, a replica of M3 at M3's density, on RG3: VDS2 = I(MG3)·RG3
     - 0.744 V
     - M3's gate
   * - vg4
     - MG4, a long diode at 31 µA
     - 0.408 V
     - M4's gate

VD1 and VDS2 are set by a current through a resistor rather than by the difference of two gate voltages,
because a replica on a resistor tracks the cascode's VGS and its body effect exactly. The resistor drop
scales with ibias, so both voltages rise by 21 % at the DAC's full-scale current.

Three points differ from the plan's table of LNA elements and are taken here on purpose:

- MBC's gate is the cascode node vc and not MR's node. In the two-branch form M2's gate sits at VGS2,
  about 0.2 V below VD1 + VGS1C, so the two cannot share a node. vc has no series resistor, so a code
  step waits for no RC filter, which is the intent of review case T5.
- M4 works in triode with zero VDS, from M3's drain to M2's gate through the blocking capacitor C4. It is
  not a stacked or bias device, and the dc bench leaves it out of headroom_min_mv.
- In the two-branch form M1C's drain is fed from vdd through R2 and L2, a shunt-peaking load like R1 and
  L4, and Cb bypasses the supply at L2. R2 is a first value of 40 Ω, which the headroom of M1C bounds.

2. Method
=========

``bafle headroom`` evaluates both forms from the gm/ID tables, which are swept over VSB from 0 to 0.6 V.
Every node voltage is solved from the tables, the diodes and replicas first and then each cascode's
source from its gate and drain. The mirrors' currents then follow from the tables at those voltages, so
the output resistance of every copy counts, and both steps repeat until the currents settle. VD1 is
therefore taken from the bias branch as built, not from a fixed value. rppd follows its corner (wcs at
ss, 1.1 times typical), and the IR drops of R1, R2, L2, L4 and Ls are counted.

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
full-scale current (code 63, 151.4 µA) without them, as the binding row headroom_full_scale reads it.

3. Study and verdict
====================

The least slack of each form at each corner is listed in Table 3, as printed by ``bafle headroom --brief``
(the run named in section 6). ``bafle headroom`` without the option prints every condition.

.. list-table:: Table 3. Least slack of each form.
   :header-rows: 1
   :widths: 14 38 14 34

   * - Corner
     - Form
     - Least slack
     - Condition
   * - slow_cold
     - three-high stack
     - −145.1 mV
     - VG3 under its PMOS feed
   * - slow_cold
     - two branches at ibias_nom
     - 37.1 mV
     - MB saturation
   * - slow_cold
     - two branches at full scale, no margin
     - 84.2 mV
     - VC under its PMOS feed
   * - slow_hot
     - three-high stack
     - −196.2 mV
     - VG3 under its PMOS feed
   * - slow_hot
     - two branches at ibias_nom
     - 19.3 mV
     - MB saturation
   * - slow_hot
     - two branches at full scale, no margin
     - 77.4 mV
     - VC under its PMOS feed
   * - tt
     - three-high stack
     - −0.7 mV
     - VG3 under its PMOS feed
   * - tt
     - two branches at ibias_nom
     - 15.1 mV
     - MB saturation
   * - tt
     - two branches at full scale, no margin
     - 89.9 mV
     - MN saturation

The stack fails three conditions at each slow corner. At slow_cold M3's gate would sit at 1.061 V, while
its PMOS feed allows 0.916 V, and VD1 + VDS2 + VGS3 + margin reaches 1.187 V against 1.08 V. M3 is also
out of its margin by 46 mV. At slow_hot the same conditions fail by 196, 109 and 145 mV. This is the
review's finding R3, seen with the device choices of this design.

The verdict is two branches. ``bafle size`` refuses to write a design whose verdict is the stack, because
the template draws only the two-branch form.

4. Sign-off at the locked corners
=================================

The dc bench (benches/lna_dc.sp with benches/lna_dc_post.py) runs in ``signoff run`` on the schematic at
the four locked corners and on 40 mismatch samples at tt. The block has no layout yet, so every row is
held on the schematic and stays on signoff/pending until extraction.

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
     - 9.27 mA
     - 39.24
     - 0.578 V
     - 1.20 V
     - 65.4 (MB)
     - 90.2 (MN)
   * - slow_hot
     - 9.07 mA
     - 38.82
     - 0.604 V
     - 1.08 V
     - 71.2 (MB)
     - 75.7 (MP3)
   * - slow_cold
     - 8.91 mA
     - 38.60
     - 0.663 V
     - 1.08 V
     - 85.5 (MB)
     - 86.5 (MP3)
   * - fast_cold
     - 9.41 mA
     - 39.21
     - 0.556 V
     - 1.32 V
     - 63.3 (MB)
     - 90.1 (MB)

In the signoff run of section 6 the idd row read 9.32 mA at most (fast_cold at 1.2 V), headroom 63.3 mV
at least (fast_cold), headroom_full_scale 75.7 mV at least (slow_hot), and idd_mc 10.26 mA at most over
the 40 samples (sample 2).

5. Crossings
============

The dc bench was run once, outside CI, at the crossings of the specification's ranges. Those that the
issue names are the first four rows, and the rest are the plan's further crossings. The results are listed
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
     - 9.29 mA
     - 39.50
     - 0.603 V
     - 82.1 (MB)
     - 81.9 (MRC)
   * - ff
     - 1.08 V
     - −40 °C
     - bcs
     - 9.21 mA
     - 38.91
     - 0.556 V
     - 52.9 (MB)
     - 77.1 (MB)
   * - sf
     - 1.08 V
     - −40 °C
     - typ
     - 9.06 mA
     - 38.70
     - 0.639 V
     - 71.4 (MB)
     - 96.4 (MB)
   * - sf
     - 1.08 V
     - 85 °C
     - typ
     - 9.25 mA
     - 39.22
     - 0.576 V
     - 54.4 (MB)
     - 81.0 (MB)
   * - fs
     - 1.08 V
     - −40 °C
     - typ
     - 9.07 mA
     - 38.82
     - 0.584 V
     - 66.5 (MB)
     - 89.5 (MN)
   * - fs
     - 1.08 V
     - 85 °C
     - typ
     - 9.26 mA
     - 39.42
     - 0.518 V
     - 46.6 (MB)
     - 22.8 (MRC)
   * - ss
     - 1.08 V
     - −40 °C
     - bcs
     - 9.06 mA
     - 38.67
     - 0.666 V
     - 53.4 (MB)
     - 75.5 (MB)
   * - ff
     - 1.08 V
     - 85 °C
     - typ
     - 9.32 mA
     - 39.51
     - 0.488 V
     - 25.4 (MRC)
     - −9.9 (MRC)
   * - ff
     - 1.32 V
     - 85 °C
     - wcs
     - 9.42 mA
     - 39.91
     - 0.486 V
     - −3.3 (MRC)
     - −43.3 (MRC)

Every crossing that the issue names holds. ff at 85 °C does not, and it is listed as a miss on
signoff/pending under bafle:study:crossings. MRC's VDS is VGS2 less VDS2, and at ff and 85 °C VGS2 falls
to about 0.47 V while VDS2 follows RG3 and the current. At the full-scale current, and with wcs resistors,
MRC leaves saturation. Halving MRC's width raised the full-scale figure to 15.7 mV at 1.08 V and to
−18.6 mV at 1.32 V with wcs in one trial, at the cost of the replica's accuracy (IDD 9.47 mA at tt), so it
was not taken. That trial was run before R2 was added.

6. Runs
=======

Every figure above comes from the commands below, run on design/lna.toml as committed with this document.

.. list-table:: Table 6. Runs behind the figures.
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Figures
   * - ``bafle headroom`` and ``bafle headroom --brief``
     - Table 1 (ngspice column of its operating point), Table 3, the stack failures of section 3
   * - ``python3 benches/lna_dc_crossings.py --locked``
     - Table 4
   * - ``signoff run signoff/lna.toml`` (the spec items of report.json)
     - the row figures at the end of section 4
   * - ``python3 benches/lna_dc_crossings.py``
     - Table 5
   * - the same script with MRC's width halved in netlist/lna.spice by hand, not committed
     - the trial at the end of section 5
