======================
bafle LNA block layout
======================

1. Design
=========

The LNA is drawn as one flat cell, lna, by bafle/layout/block.py from design/lna.toml, by the signal path
of the architecture's section 8.2. Every element of netlist/lna.spice is drawn by the device generators of
doc/layout_rules.rst at its schematic size, and the places follow from the elements' sizes, so a re-sized
design is drawn again without any coordinate written by hand. The block measures 963 µm by 771 µm
(0.743 mm², signoff's lna.area_um2 in the run of section 2). Its floorplan is shown in doc/lna_floorplan.png, which ``make
floorplan`` draws with bafle/layout/picture.py from build/gds/lna.gds and ``make views`` copies into doc.
The block that this one replaced routed every net through one channel between the RF row and the bias
row (the channel block, last drawn at 19fd5cc); its figures stand beside the new ones in sections 3 and 4.

1.1 Floorplan
-------------

The RF devices form one row from in to out in the order of the signal, with a routing channel on either
side. The spirals sit in a row beyond each channel, each under or over the node that it serves, and the
bias devices and their capacitors sit beyond the upper spirals over a third channel, which carries only
DC and the supplies. The rows are listed from the bottom in Table 1.

.. list-table:: Table 1. Rows of the block, from the bottom.
   :header-rows: 1
   :widths: 22 50 28

   * - Row
     - Elements, left to right
     - Spacing
   * - lower row
     - CC1, L1, LS, L3, C4; the spirals turned so that their leads face up, all hanging from one line
     - 30 µm between IND markers, 6 µm beside a capacitor
   * - lower channel
     - in, n1, g1, s1, n3, g2, f4 and the vss trunks, among them the heavy one that carries both branch
       currents to the vss port
     - 42.0 µm high
   * - RF row
     - the input pair (M1 under M1C in the guard ring), CF, RF, R2, CC2, RG2, M2, M3, M4, R1, on the row's
       middle line; M2 and M3 held against the upper channel
     - 6 µm at least, M3 right after M2
   * - upper channel
     - g1 (one tap, for LG), o1, nf, o2, out, n2, n4, gcold, the bias lines of M1C, M3, M4 and RG2, vdd
       with the heavy trunk that carries the loads' current from the vdd port, and vss
     - 46.1 µm high
   * - upper row
     - LG, L2, L4, CC3, with the spirals' leads down
     - 30 µm between IND markers
   * - bias channel and rows
     - the bias nets with a Metal1 tie grid underneath; above it MB, MBC, MN, MNC, MP1 to MP5, MRC, MR,
       MK, RK, MG3, RG3, MG4, RB, and above them CK, CG2, CG3, CG4, CG_1, CG_2, CB, CDEC_1 to CDEC_3
     - 33.8 µm high, 6 µm between devices

The x places are found in four passes from the RF row packed in its order. Each spiral and each capacitor
of a spiral row is moved under or over the middle of the RF row's elements that share a net with it, and
each element of the RF row is moved to the middle of the spiral leads and capacitors that share its nets,
no element passing its left-hand neighbour. A capacitor that shares no net with the RF row (CC1) stands
against its neighbour. RF, R2, R1, M4 and RG2, whose pins rise where they stand, keep 10 µm clear of the
x span of every spiral's leads, and M3 follows M2 so that M2's drain rail runs straight into M3's source
rail. CC1, C4 and CC3 sit in the spiral rows because both their plates lie on one channel's nets, which
keeps the RF row as high as CC2 (29.4 µm) rather than CC3. Nothing but a spiral's own shapes lies under
its IND marker, and the windings of two spirals are at least 50 µm apart (tests/test_block.py).

1.2 Routing
-----------

Every port of every element reaches a trunk of its net in the channel beside it by one vertical strap. An
RF net has a trunk of its own in each channel that it reaches, TopMetal2 2 µm wide, which runs only as far
as its straps; two nets whose trunks lie apart may share a track. Bias nets have Metal4 trunks 0.6 µm
wide. In the lower and upper channels the RF trunks whose pins all lie on one side are placed on that
side, and those with pins on both sides lie nearest the RF row, whose pins are the most. The only pin
that reaches both channels is M1's gate bar, which joins g1's two trunks; it takes three taps to the lower
channel and one to the upper, for LG. d2 has no trunk at all: M2's drain rail runs into M3's source rail
through a Metal2 to Metal4 joint between the two devices.

The branch currents reach the supplies on heavy trunks, 10 µm wide TopMetal2: M2's source and LS's ground
lead in the lower channel, which carries the vss port, and the heads of R1 and R2 and M4's body in the
upper channel, which carries the vdd port. The other vss and vdd trunks carry only substrate ties and bias
currents and are 2 µm wide in the RF channels and 4.5 µm in the bias channel. A net whose trunks lie in
channels that no pin joins (vss, vdd, gcold, vc, vg3, vg4 and vr) is joined by a TopMetal1 riser at the
block's left edge, beyond every element, 10 µm wide for the supplies and 4 µm for the others, which
crosses only other nets' trunks on TopMetal2 and Metal4. The ground is a Metal1 grid of substrate tie
lines under the bias channel, at most 18 µm apart and joined at both ends, tied to the vss trunk there.

Every terminal joins its route through via arrays on every level, never through one cut. The generator
fills each pad with as many cuts as the rule table's size, space and array space allow, at least two a
level. The rails of a MOS on an RF net or on a branch current are stacked from Metal2 to Metal5 along
their whole length and tapped by TopMetal1 straps 4 µm wide, one for every 20 µm of rail or gate bar, 40
µm on M1's gate and M1C's and M3's drains, whose resistance to their route has room in its budget, and 30
µm on the rails of a heavy tap. M1's source also carries TopMetal1 along its rail wherever the other nets'
TopMetal1 leaves room, and the heads of the loads R1 and R2 leave on TopMetal1 straps 4 µm wide as well.
Other MOS and rppd pins rise on Metal3 straps 0.4 µm wide, or 1 µm for the bias devices' supply taps,
from a via stack on their own pin. Capacitor plates leave on their own TopMetal1 or Metal5, and spiral
leads leave on TopMetal2, narrowed to 4.5 µm so that TM2.bR does not apply, and turn to TopMetal1 at the
channel's edge. Every net of the schematic carries a text of its own name on one of its shapes, so that
the kit's LVS and klayout-pex name each net as the schematic does.

This block departs from the plan of the architecture in three ways, all open with the rows of section 4.
Every MOS is still drawn as one row of fingers, so the input pair is 121 µm wide and M3 122 µm, and their
rails, taps and trunks run that length. M1 with M1C and M2 with M3 are not yet drawn in the dual-gate
form: its library cells pass drc and lvs (doc/layout_rules.rst), and the re-sizing that ties the
cascodes' sizes for it is the next step. And the RF nets run on trunks in two channels beside the RF row
rather than over the devices.

The ports of the block are given in Table 2. Each is labelled on a pin of its trunk's metal at the edge.

.. list-table:: Table 2. Ports of the block.
   :header-rows: 1
   :widths: 16 24 60

   * - Port
     - Metal
     - Place
   * - in
     - TopMetal2
     - left edge
   * - out
     - TopMetal2
     - right edge
   * - vss
     - TopMetal2
     - left edge, on the lower channel's heavy trunk
   * - vdd
     - TopMetal2
     - left edge, on the upper channel's heavy trunk
   * - ibias
     - Metal4
     - left edge, in the bias channel

1.3 Bottom plates of the MIMs
-----------------------------

A MIM's bottom plate carries its Metal5 and the larger capacitance to the substrate, so it goes to the
node of lower impedance. Table 3 gives the driving-point impedance of each coupling capacitor's two nodes
by the small-signal model at tt with the block's load, both ports in 50 Ω, taken by a script in the working
copy at bd0cf44 that inverts the model's nodal matrix. C4's bottom plate sits on g2, whose impedance is
below f4's across the band, CF's on g1, far below nf, and CC3's on out, level with o2. CC1's nodes and
CC2's change places across the band, so their bottom plates stay as the schematic writes them (n1 and n3).

.. list-table:: Table 3. Driving-point impedance of the MIMs' nodes at tt, Ω, the bottom plate's node first.
   :header-rows: 1
   :widths: 16 28 28 28

   * - MIM
     - 3.1 GHz
     - 6.85 GHz
     - 10.6 GHz
   * - CC1
     - n1 37.1, in 34.0
     - n1 16.6, in 18.1
     - n1 22.0, in 19.8
   * - CF
     - g1 35.3, nf 134.3
     - g1 27.9, nf 100.6
     - g1 27.1, nf 81.6
   * - CC2
     - n3 39.4, o1 46.8
     - n3 34.0, o1 15.6
     - n3 70.4, o1 47.5
   * - C4
     - g2 45.0, f4 67.0
     - g2 27.3, f4 42.3
     - g2 53.1, f4 62.2
   * - CC3
     - out 27.9, o2 29.5
     - out 35.5, o2 34.9
     - out 30.3, o2 29.1

1.4 Time to draw and extract
----------------------------

On one core (``taskset -c 7``, in the working copy of the block), drawing the block alone took 3.06 s and
extracting it with resistance and coupling 19.96 s, both called from Python once the modules were
loaded. ``bafle layout``, which also draws the six spiral cells, took 5.12 s and ``bafle extract`` 22.54
s, Python's start included. Most of the extraction is the wiring capacitance with its coupling, over a
block that is wider than the channel block, for which ``bafle extract`` took 14.1 s at 19fd5cc in the same way.

2. Sign-off of the block
========================

``make signoff`` in the working copy of the block at b08cedb, under ``taskset -c 2,3``, gave the block no
violation in the kit's KLayout DRC deck (density left out, antennas not run), and its LVS matched
netlist/lna.spice with 47 devices and 5 ports, extracted by the kit's KLayout deck because the block holds
inductor2. The pex check accepted build/pex/lna.spice, the extraction with resistance and coupling of
section 3, with 3529 fF of wiring (lna.wiring_fF). The 25 other cells, the two dual-gate library cells
among them, passed drc and lvs in the same run. The own rules of doc/layout_rules.rst ran on the block in
``make rules`` of the same working copy: LU.b found 13 N+ areas and 28 ties with the farthest point
2.785 µm from a tie, the space beside wide metal found no violation, and the guard ring rule found one vss
ring around all 174 gates of M1 and 232 of M1C with no other device inside. The CI run of
doc/ci_budget.rst ran the same checks on a fresh clone.

3. Extraction
=============

3.1 Method
----------

bafle/extract.py extracts the block with klayout.db alone. Each spiral is measured under its IND marker as
the kit's deck reads it, written as inductor2 with cwind=0 on the nets of its two leads, and its winding
capacitance is added as for the spiral cells. The winding is then cut out, and bafle/devices.py recognises
the MOS, rppd and cap_cmim from the kit's layers, adds the fingers of each MOS into one device and matches
the netlist against the schematic, so every device keeps its schematic name. The block's 19 MOS come out
as 19 instances, M1 with its 174 fingers as one. What the device reader and the extraction both need
(reading a cell, its regions and texts, SPICE numbers and the error) lies in bafle/reading.py below both,
so that the extraction reads from the device reader and never the reverse.

Resistance. bafle/resistance.py builds klayout.pex's resistor network of a net from the stack file: every
metal's sheet resistance, the MIM plate, the contact pads on diffusion and poly, and each cut of
ContIntActiv, Cont, Via1 to Via4, TopVia1 and TopVia2 at the stack file's one-cut RPV scaled by its area,
so an array of n cuts is n cuts in parallel. The contact pads are only the contacts' own footprint, so the
spreading in the channel and the gate stays in the device model. The network is reduced by Kron's
elimination onto the net's ports (each device terminal and each net's port of the block) and written as
the resistors between them, named Rw<n> with the metal's tc1 as for the spirals, on the pieces NET__N that
signoff expects of an extraction with resistance. The 17 nets so treated are in, n1, g1, s1, d1, o1, nf,
n2, n3, g2, d2, o2, n4, f4 and out, which hold the ten nodes of the wiring budget, and vdd and vss, which
carry the branch currents. The extraction of the block holds 222 such resistors; the MOS instances stay one
a schematic device.

Capacitance. bafle/capacitance.py takes each net's shapes on Metal1 to TopMetal2, with Activ and GatPoly as
conductors that only shield and receive fringe. A shape's plate term goes to the highest conductor below
it, of another net as a coupling, or to the substrate. Its edges keep the Sakurai-Tamaru fringe to the
substrate, except where a shape of another net on the same metal faces the edge within four heights of
the metal over the substrate: there the two nets couple by the Sakurai-Tamaru coupling term for that
space, at least the sidewall plate of the stack's lateral permittivity, and the part of the coupling
beyond the sidewall plate is taken from the facing edge's fringe, which the neighbour shields, so it is
replaced and not added. The fringe left lands in bands of 0, 0.25, 1 and 4 heights beside the edge on
the nearest conductor below, each band's part being (2/π) of the change of atan across it. Every piece of
capacitance is owned by the device whose box holds it (the MOS diffusion and gate poly with 3 µm round
them, an rppd's body and heads or a MIM's bottom plate with 1 µm), by a MIM's plates, or else by the
routing, and an edge is split where it crosses an owner's box. Capacitors are written to vss as
Cs{d,m,r}<n> and between nets as Cc{d,m,r}<n>, the letter naming the device, MIM or routing owner.

3.2 Hand checks
---------------

tests/test_wiring_rc.py draws one case for each kind of figure, extracts it with the block's code and
holds it to a figure computed by hand from the dielectrics of sg13g2_typ.itf. Each check also fails for
twice and half the extracted figure and for the figure of another metal. Table 4 lists the cases.

.. list-table:: Table 4. Hand checks of the extraction (tests/test_wiring_rc.py).
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Hand figure
     - Held within
   * - TopMetal2 line, 2 µm by 500 µm over the substrate
     - plate 3.180 fF, fringe 38.48 fF
     - 5 % of their sum; the fringe is 10 to 14 times the plate
   * - two such lines 2 µm apart
     - coupling 31.75 fF (63.5 aF/µm), each to ground 37.13 fF, each facing edge keeping 29.28 aF/µm of
       its 38.3 aF/µm
     - 5 %; the ground and coupling of each line add up to the single line's plus the sidewall plate
   * - Metal1 comb, strips 0.21 µm wide at a 0.51 µm pitch, ten a net, 2 µm long
     - coupling 2.500 fF, each to ground 1.537 fF
     - 5 %
   * - Metal2 line 1 µm by 100 µm beside a Metal1 plane of another net
     - 3.31 fF of its edge's fringe landing on the plane (84.4 % within four heights)
     - 5 %
   * - Metal3 line, 100 squares, a via stack at each end
     - 26.8 Ω with one cut at each end, 13.3 Ω with 2 by 2 cuts
     - 1 %, and one against four cuts told apart

tests/test_stack.py still holds the stack's own plate figure within 5 % of a hand figure that takes a
second edge formula (Yuan and Trick, typed from memory and not checked against the paper).

3.3 The RF nodes and their terminals
------------------------------------

``bafle extract`` prints four tables. The first gives each RF node's capacitance split by origin: the
MOS capacitance of the schematic at the node, from one ngspice operating point at tt (cgg at a gate, cdd
with cjd at a drain, css with cjs at a source), and the extracted capacitance of device metal (within a
device's own box and 3 µm round it), MIM plates, spiral leads beyond the spirals' model, and routing,
with the worst device terminal's resistance to its route. Table 5 gives it for the block by the signal
path as ``make extract`` printed it in the working copy of the block at b08cedb.

.. list-table:: Table 5. The RF nodes of the block after extraction with resistance and coupling, fF and Ω.
   :header-rows: 1
   :widths: 8 10 10 10 10 12 10 30

   * - Node
     - MOS
     - Device
     - MIM
     - Leads
     - Routing
     - Total
     - Worst terminal to route
   * - in
     - 0
     - 0
     - 7.13
     - 0
     - 11.95
     - 19.08
     - XCC1.plus 0.005
   * - n1
     - 0
     - 0
     - 23.60
     - 2.23
     - 14.78
     - 40.60
     - XCC1.minus 0.041
   * - g1
     - 131.44
     - 96.45
     - 3.55
     - 13.77
     - 74.40
     - 188.16
     - XM1.g 0.318
   * - s1
     - 155.36
     - 91.49
     - 0.01
     - −0.11
     - 37.67
     - 129.06
     - XM1.s 0.190
   * - d1
     - 251.11
     - 157.85
     - 0
     - 0
     - 0
     - 157.85
     - inside M1 and M1C
   * - o1
     - 80.34
     - 114.89
     - 4.62
     - 11.54
     - 55.17
     - 186.22
     - XRF.a 9.446
   * - nf
     - 0
     - 0.76
     - 1.89
     - 0
     - 18.42
     - 21.08
     - XRF.b 9.446
   * - n3
     - 0
     - 0
     - 11.84
     - 3.45
     - 18.97
     - 34.26
     - XCC2.minus 0.039
   * - g2
     - 78.10
     - 54.09
     - 21.66
     - 3.45
     - 48.26
     - 127.46
     - XRG2.b 15.607
   * - d2
     - 210.13
     - 172.65
     - 0
     - 0
     - 0.45
     - 173.10
     - XM2.d 1.022
   * - o2
     - 80.09
     - 121.72
     - 8.15
     - 3.45
     - 47.38
     - 180.71
     - XM4.s 8.266
   * - f4
     - 1.13
     - 1.22
     - 6.74
     - 0
     - 25.44
     - 33.40
     - XM4.d 11.192
   * - out
     - 0
     - 0
     - 29.30
     - 0
     - 5.06
     - 34.36
     - XCC3.minus 0.000

Table 6 sets each node's routing beside its budget in the architecture's Table 11, the channel block's
routing (the same print at 19fd5cc, in the CI run of doc/ci_budget.rst) and the first block's wiring on
its first extraction, which counted every capacitor on the node except the spirals' own and is given in
the architecture's section 8.1. The ten nodes of the budget (g1, s1, d1, o1, n1, n3, g2, d2, o2 and out)
carry 302.14 fF of routing in the block by the signal path, against 556.69 fF in the channel block, 641
fF on the first extraction and the budget of 100 fF. The spirals' windings are left out of every column.
o1, n3, d2, o2 and out lost most: their spirals now sit at the node, d2 has no trunk, and CC3 sits beside
L4 at the output. g1 and g2 gained a little, because g1 now has a trunk in each channel and g2's three
taps from M2 cross the RF row, and f4 and nf, which were short in the channel block, now run between a
spiral row or a lead zone and the RF row.

.. list-table:: Table 6. Routing of the RF nodes against the wiring budget and the earlier blocks, fF.
   :header-rows: 1
   :widths: 16 14 20 20 30

   * - Node
     - Budget
     - Block by the signal path
     - Channel block, 19fd5cc
     - First block, first extraction
   * - g1
     - 15
     - 74.40
     - 67.93
     - 68
   * - s1
     - 10
     - 37.67
     - 42.67
     - 52
   * - d1
     - 5
     - 0
     - 0
     - 66
   * - o1
     - 15
     - 55.17
     - 109.95
     - 98
   * - n1
     - 10
     - 14.78
     - 15.30
     - 33
   * - n3
     - 15
     - 18.97
     - 63.52
     - 42
   * - g2
     - 15
     - 48.26
     - 47.46
     - 70
   * - d2
     - 5
     - 0.45
     - 65.47
     - 70
   * - o2
     - 15
     - 47.38
     - 117.26
     - 94
   * - out
     - 10
     - 5.06
     - 27.12
     - 48
   * - nf
     - 10
     - 18.42
     - 10.76
     - 
   * - f4
     - 10
     - 25.44
     - 7.28
     - 
   * - ten nodes
     - 100
     - 302.14
     - 556.69
     - 641

Every node but d1, d2 and out still misses its budget, by up to five times at g1. The routing left is
mostly the trunks and taps along the devices' length: the input pair and M3 are single rows of fingers
121 µm and 122 µm wide, tapped every 20 to 40 µm, and their trunks run that length. Folding them into
rows and drawing the cascodes in the dual-gate form are the steps that the budget needs (section 1.2).
Beside the routing, each node carries its device metal, 96 to 173 fF at g1, s1, d1, o1, d2 and o2, which
follows the devices' sizes.

The second table gives each RF device terminal's series resistance to its route, from the terminal
through its contacts and via arrays to where its wiring leaves the device's box. The MOS terminals of M1,
M1C, M2 and M3 meet the budget of 0.5 Ω and M1's source its 0.25 Ω (0.190 Ω), except M2's drain and M3's
source (1.022 and 0.982 Ω), whose route is the joint between the two rails, since d2 has no trunk. d1
joins M1's drain to M1C's source inside the input pair, so it has no route. Five more terminals stay
above 0.5 Ω, each held up by its own contacts: M4's drain and source (11.19 and 8.27 Ω; M4 is one finger
2 µm wide with six contacts a side), both heads of Rf (9.45 Ω) and RG2's head at g2 (15.61 Ω), each head
holding one row of contacts as Rppd.c allows. The third table prints the cut count on every level of
each of the 168 stacks that carry a branch current (s1, o1, n2, d2, o2, n4, vdd and vss) beside that
current; no such stack holds fewer than two cuts a level.

The fourth table judges the block against the wiring budget, by the routing capacitance of each RF node,
the routing of the ten nodes summed, and each RF device terminal's resistance to its route. Until the
block is drawn in the dual-gate form, d1 and d2 are held to routing alone. Of its 35 items, 18 pass, and
the worst is RG2's head at g2, 15.607 Ω against 0.5 Ω. tests/test_wiring_budget.py holds each row of the
committed block to its budget, with every miss listed with its figure, checks the judging on cases just
within and just past each limit, and requires a copy of the block whose M1 source keeps a single Via2 cut
under one tap to fail. The dual-gate rule is checked on those cases alone, since no block is drawn in that
form.

3.4 The dc bench on the extraction with resistance
--------------------------------------------------

The dc bench runs on build/pex/lna.spice, whose vdd and vss nets are resistor meshes, so idd, headroom and
headroom_full_scale are judged with the wiring's IR drops. The bench reads each device's headroom from its
own ``|vds|`` at its own terminals, which lie behind the wiring's resistors. The figures of the CI run are in
section 4. idd, headroom and headroom_full_scale still hold at every corner and idd_mc in every sample.
idd at fast_cold and 1.2 V reads 8.46 mA against 9.21 mA on the first extraction, and
headroom_full_scale reads 2.62 mV at slow_hot (MP4) against 5.49 mV. Both moved with the wiring's
resistance alone, since the devices are the same, but which drop moves them most was not traced. The
meshes of n2 and n4 read 7.1 Ω and 7.5 Ω between their terminals. On the first extraction,
``signoff sim signoff/lna.toml dc --corner tt`` (in a clone at 8071da0) printed all 41 figures of the
bench, idd, the mirror ratio and the headroom of every device among them, at tt and over the 40 samples,
so every probe of the dc bench reads on the flat extraction.

3.5 Against klayout-pex
-----------------------

bafle/kpex.py runs klayout-pex 0.6.12 (``kpex --pdk ihp-sg13g2 --2.5D --mode CC --blackbox y``), installed
by ``.ci/run`` and ``make kpex`` into build/kpex on the machine's Python 3.13, on build/gds/lna.gds, reads
its capacitance table, and ``bafle compare`` sets each RF net's part to the substrate and to each partner
above 2 fF against the own extraction, the spirals' windings and the MIMs' own capacitance left out on both
sides. A part passes within 25 % or 5 fF. ``bafle compare`` in the working copy of the block by the signal
path (one thread) gave 51 of 63 parts within, and 12 beyond, in six nets; Table 7 lists the ones beyond,
and tests/test_kpex_block.py holds each RF net of the committed block, with those six as listed misses.
The coupling of o1 with s1 counts once for each of its two nets. The greatest difference is d2's part to
the substrate, 33.90 fF against 10.81 fF (+23.09 fF). On the channel block at 19fd5cc the same command
(162 s on one thread, most of it klayout-pex) gave 69 of 82 parts within, in seven nets beyond (d1, d2,
g1, n3, o1, o2 and s1), the greatest d2's part to the substrate at 64.91 fF against 29.93 fF.

.. list-table:: Table 7. Parts of the block beyond 25 % and 5 fF of klayout-pex, fF.
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Net
     - Partner
     - Own
     - klayout-pex
     - Difference
   * - d1
     - substrate
     - 10.79
     - 1.64
     - +9.15
   * - d2
     - substrate
     - 33.90
     - 10.81
     - +23.09
   * - d2
     - vg3
     - 12.78
     - 17.98
     - −5.20
   * - g1
     - substrate
     - 64.31
     - 48.79
     - +15.52
   * - g1
     - vss
     - 20.98
     - 14.08
     - +6.89
   * - o1
     - substrate
     - 62.49
     - 43.17
     - +19.32
   * - o1, s1
     - each other
     - 6.28
     - 0.55
     - +5.72
   * - o1
     - vc
     - 13.43
     - 18.64
     - −5.20
   * - o2
     - substrate
     - 63.76
     - 41.99
     - +21.78
   * - o2
     - vg3
     - 14.16
     - 19.17
     - −5.01
   * - s1
     - substrate
     - 39.76
     - 28.31
     - +11.46

Three parts now read lower in the own extraction, each a coupling of a drain or source to the gate bias
of the same device's cascode or of the next one (vc in M1C, vg3 in M3), about 5 fF below klayout-pex's.
Every other part beyond reads higher. The two ways in which the own method differs from
klayout-pex's, read from klayout-pex's technology file and its output, point the same way: its fringe per
edge on each metal is 10 to 20 % below the Sakurai-Tamaru term, and its coupling of two TopMetal2 lines on
the channel's tracks reads about 29 aF/µm, below the 54.5 aF/µm of the sidewall plate that the own method
takes as the least coupling. Which of the two is nearer the field was not measured. The parts between the
nets of the input pair agree: d1 to s1 45.7 against 40.8 fF, d1 to o1 58.5 against 51.2 fF, d1 to g1 27.4
against 34.1 fF, and d1 keeps 10.8 fF to the substrate where the first extraction kept 60.5 fF.

4. Rows at the schematic and after extraction
=============================================

Table 8 gives each row of the specification at its worst corner or sample on the schematic (the spec
check of the CI run at 82c5fa2, before the block existed), on the first block's extraction with
capacitance only (``signoff run`` at 330987b, in a clone under ``taskset -c 4-7``), on the channel block's
extraction with resistance and coupling (the CI run at 19fd5cc of doc/ci_budget.rst) and on the same
extraction of the block by the signal path (the run of section 2).

.. list-table:: Table 8. Rows on the schematic and after extraction.
   :header-rows: 1
   :widths: 16 9 18 19 19 19

   * - Row
     - Limit
     - Schematic
     - First extraction
     - Channel block
     - Block by the signal path
   * - s21_min
     - ≥ 10 dB
     - 10.48 dB (slow_hot)
     - −0.94 dB (slow_hot), missed
     - −14.26 dB (slow_hot), missed
     - −10.40 dB (slow_hot), missed
   * - flatness
     - ≤ 3 dB
     - 2.58 dB (slow_cold)
     - 13.69 dB (slow_cold), missed
     - 18.46 dB (slow_cold), missed
     - 15.23 dB (slow_cold), missed
   * - s11_max
     - ≤ −8 dB
     - −8.83 dB (fast_cold)
     - −7.12 dB (slow_hot), missed
     - −7.39 dB (slow_hot), missed
     - −6.96 dB (slow_hot), missed
   * - nf_max
     - ≤ 5.5 dB
     - 5.45 dB (slow_hot)
     - 8.03 dB (slow_hot), missed
     - 17.14 dB (slow_hot), missed
     - 14.54 dB (slow_hot), missed
   * - iip3
     - ≥ −10 dBm
     - −7.84 dBm (slow_cold)
     - −6.18 dBm (slow_cold), met
     - −5.49 dBm (slow_cold), met
     - −5.38 dBm (slow_cold), met
   * - idd
     - ≤ 12 mA
     - 9.21 mA (fast_cold, 1.2 V)
     - 9.21 mA (fast_cold, 1.2 V), met
     - 8.46 mA (fast_cold, 1.2 V), met
     - 8.48 mA (fast_cold, 1.2 V), met
   * - mu_min
     - ≥ 1
     - 1.0078 (fast_cold)
     - 1.0079 (fast_cold), met
     - 1.0126 (fast_cold), met
     - 1.0122 (fast_cold), met
   * - headroom
     - ≥ 0 mV
     - 46.95 mV (fast_cold)
     - 46.95 mV (fast_cold), met
     - 47.03 mV (fast_cold), met
     - 47.02 mV (fast_cold), met
   * - headroom_full_scale
     - ≥ 0 mV
     - 5.49 mV (slow_hot)
     - 5.49 mV (slow_hot), met
     - 2.62 mV (slow_hot), met
     - 1.72 mV (slow_hot), met
   * - s21_min_mc
     - ≥ 10 dB
     - 9.94 dB (sample 6), 1 of 40 below
     - −1.16 dB (sample 6), all 40 below
     - −13.63 dB (sample 6), all 40 below
     - −9.64 dB (sample 6), all 40 below
   * - flatness_mc
     - ≤ 3 dB
     - 1.58 dB (sample 2)
     - 12.57 dB (sample 36), all 40 above
     - 17.60 dB (sample 36), all 40 above
     - 14.45 dB (sample 36), all 40 above
   * - s11_max_mc
     - ≤ −8 dB
     - −9.59 dB (sample 14)
     - −7.20 dB (sample 36), all 40 above
     - −7.49 dB (sample 36), all 40 above
     - −7.07 dB (sample 36), all 40 above
   * - nf_max_mc
     - ≤ 5.5 dB
     - 5.18 dB (sample 6)
     - 7.76 dB (sample 6), all 40 above
     - 16.01 dB (sample 6), all 40 above
     - 13.37 dB (sample 6), all 40 above
   * - idd_mc
     - ≤ 12 mA
     - 10.58 mA (sample 14)
     - 10.58 mA (sample 14), met
     - 9.44 mA (sample 14), met
     - 9.46 mA (sample 14), met

The dc rows, mu_min and iip3 hold on every extraction. headroom_full_scale keeps 1.72 mV at slow_hot on
the block by the signal path against 2.62 mV on the channel block; the bias devices there take vdd
through the left-hand riser, which was not traced as the cause. Gain, flatness, input match and noise
figure are lost at the top of the band, where the capacitance of section 3.3 loads the peaked nodes. The
channel block's extraction with resistance and coupling lost more than its first extraction, and the block
by the signal path wins back 3.9 dB of the least S21 at slow_hot and 3.95 dB at tt, where it reads
−8.10 dB against −12.05 dB, with NF 12.27 dB against 14.75 dB. The model of section 5.1 gives the share of
each part on the block by the signal path: its capacitance alone takes the least S21 at tt from 11.67 dB
to −2.95 dB, and the terminals' series resistance takes it on to −7.35 dB. Most of that capacitance is
device metal, and the largest series arms sit at the terminals that their own contacts hold above
budget, so both wait for the re-sizing with the layout in the loop.

5. Attempts at the rows after layout
====================================

Attempts 1 to 3 were run through ``bafle extract`` and the sp bench at tt, ngspice on the extraction
with the committed bench (S21 at least over the band), and 1 and 3 also through the whole
``signoff run``. Attempt 4 changed the design by the model alone and is given by the model's figures.
Attempts 5 and 6 were run through the whole ``signoff run`` (section 4).

.. list-table:: Table 9. Attempts.
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Change
     - S21 at least, tt
     - S21 at least, slow_hot
   * - 1
     - first block (aaa799b): one track a net in an 88 µm channel, RF trunks 3 µm wide, each strap at the
       left end of its pin, lower spirals standing on one line
     - −1.49 dB
     - −2.83 dB
   * - 2
     - nets whose trunks lie apart share a track, straps stand near their net's other pins, RF trunks
       2 µm wide, MOS rails run 5 µm out; the channel falls to 48 µm
     - 0.37 dB
     -
   * - 3
     - the lower spirals hang from one line under the RF row, so L1 and LS sit next to it (5a613fb;
       330987b, which reads the routing's rule values from the rule table, gives the same figures within
       0.01 dB)
     - 0.44 dB
     - −0.94 dB
   * - 4
     - re-sizing with the extracted capacitance of attempt 3 held as a fixed load (section 5.2), by the
       model only; its best design failed S11 at tt, so none was written or drawn
     - 7.80 dB by the model
     - 6.95 dB by the model
   * - 5
     - the channel block with via arrays, stacked rails and heavy supply trunks (19fd5cc), on the
       extraction with resistance and coupling
     - −12.05 dB
     - −14.26 dB
   * - 6
     - the block by the signal path (section 1), on the same extraction
     - −8.10 dB
     - −10.40 dB

Two studies on the extraction of attempt 1 and 3 show where the gain goes. Taking out the wiring
capacitance of one net at a time (attempt 1) raised S21 at tt most for o1 (to 2.06 dB), g2 (1.57 dB), n3
(0.73 dB), o2, out, g1 and f4, so the loss is spread over every node of the signal path. Scaling all wiring
capacitance of attempt 3 by 0.75, 0.5, 0.25 and 0.1 gave 3.32, 6.40, 9.48 and 11.11 dB at tt, against
11.54 dB on the schematic. Moving C4's bottom plate from g2 to f4 raised S21 by 0.02 dB only. A layout
that keeps every RF node under about a fifth of its present wiring would be needed to hold the row by
layout alone, which a channel-routed block does not reach. The expected step is to re-size the LNA with
the extracted capacitance as a fixed load on each node. It is taken in sections 5.1 and 5.2, and the spec
rows stay on signoff/pending with both figures.

The block by the signal path was reached in steps, each measured by the routing of the ten budget nodes
that ``bafle extract`` printed and, for the last two, by ngspice's least S21 at tt on the extraction.
The first cut, with every coupling capacitor in the RF row, gave 579.6 fF. CC1, C4 and CC3 moved into the
spiral rows, d2 joined rail to rail without a trunk and one tap on M1's gate for LG gave 396.6 fF. M3
following M2 with both held against the upper channel, and taps every 40 µm on M1's gate and M1C's and
M3's drains, gave 347.2 fF. Tracks ordered by the side of their pins, 2 µm supply trunks where they carry
only ties and M4's body on the heavy vdd trunk gave 302.1 fF and −9.03 dB. Putting the supply ports on the
heavy trunks, so that the branch currents pass no riser, kept 302.1 fF and gave −8.10 dB. A 20 µm heavy
vss trunk gave −8.03 dB for 309.8 fF and was not kept. The rows stay on signoff/pending with each
block's figure (section 4).

5.1 The model with the block's load
-----------------------------------

The small-signal model of doc/lna_rf.rst takes the block's parasitics in three parts on the nets that it
draws: capacitance to AC ground, capacitance across two nets, and a series resistance in front of an
element's terminal. bafle/extract.py reads them from the block's extraction. Every Cs capacitor goes to
ground, and every Cc capacitor between two of the model's nets is stamped across them, or to ground where
the other net is a supply. Each resistor mesh of a net is reduced to a star, and the arm at an element's
terminal is taken as that terminal's series resistance. The first extraction held capacitance only, and
the first form of this load counted every capacitor between two nets to ground on both, which is exact
only where the two nets do not swing together. Coupling counted that way made 51 fF of the 1229 fF of
wiring on the model's nets. tests/test_model_parasitics.py puts 49 fF across d1 and o1 of the schematic
and holds the change of S21 from the plain schematic to ngspice's within 0.03 dB in the across form,
which the grounded form misses (doc/design_review.rst, case V3).

The spirals' own lead capacitors are left out where the spirals' model already holds the same
capacitance, half the winding at each end and the crossings across. On the first extraction the leads read
up to 11.5 fF more at each end than that model (Table 10, LS 0.1 fF less), mostly from the bare TopMetal1
of the underpasses, which the model's closed form leaves out, so the excess is kept in the load. The
capacitance across each spiral agrees within 0.01 fF. The bias nets that the model does not draw (vp, dn,
nb, dr, sk and s3) carried 145 fF together on the first extraction and 218 fF on the second, and are left
out.

.. list-table:: Table 10. Each end of a spiral, extracted against the spirals' model, fF.
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Spiral
     - Extracted
     - Model
     - Bare TopMetal1
     - Across
   * - L1
     - 24.14
     - 21.91
     - 1.46
     - 0.47
   * - LG
     - 76.53
     - 65.00
     - 7.88
     - 3.89
   * - LS
     - 20.38
     - 20.49
     - 0
     - 0
   * - L2
     - 79.50
     - 67.97
     - 7.88
     - 3.89
   * - L3
     - 54.71
     - 51.26
     - 2.63
     - 1.30
   * - L4
     - 56.17
     - 52.72
     - 2.63
     - 1.30

The model with the load is compared with ngspice on each extraction at tt, the first in Table 11 and the
second in Table 12. The block of the first extraction was drawn and extracted in a clone at 807864f, and
the committed sp and noise benches were run by ngspice on its build/pex/lna.spice.
``signoff sim signoff/lna.toml sp --corner tt --samples 0`` on the same extraction printed the same
S21, flatness and S11. With the lead excess the largest difference over the band is 0.12 dB in S21,
0.75 dB in S11 and 0.07 dB in NF. Without it the model reads the least S21 0.82 dB high.
tests/test_fixed_load.py holds the model within 1 dB of ngspice on the committed block's extraction in
S21 and S11 at every band point, and requires twice or half the load to miss that, and holds the fall of S21 at 10.6 GHz with 150 fF added on o1 of the schematic
(4.14 dB in the model, 4.16 dB in ngspice) within 0.3 dB. Twice or half that capacitor, or the same
one on n3, misses by 1.9 dB or more.

.. list-table:: Table 11. Band figures at tt on the first extraction.
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ngspice
     - Model with the load
     - Model, wiring only
     - Model without a load
   * - least S21 (dB)
     - 0.44
     - 0.46
     - 1.26
     - 11.67
   * - flatness (dB)
     - 12.21
     - 12.31
     - 11.46
     - 1.50
   * - greatest S11 (dB)
     - −7.64
     - −7.57
     - −7.73
     - −9.73
   * - greatest NF (dB)
     - 6.96
     - 6.89
     - 6.57
     - 4.75

On the extraction with resistance and coupling of the channel block at 19fd5cc, the model's figures were
printed by a script in the working copy that calls the fixtures of tests/test_fixed_load.py on
build/pex/lna.spice of ``make extract``, with ngspice's sp band from the same fixtures. ngspice's NF is
the noise bench of the CI run of section 2 at tt, on the same block. The largest difference over the band
is 0.84 dB in S21 and 0.78 dB in S11. The terminals' series resistance moves the least S21 by 4.7 dB in
the model, so a model with capacitance alone would miss the extraction by far.

.. list-table:: Table 12. Band figures at tt on the channel block's extraction with resistance and coupling.
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ngspice
     - Model with the load
     - Model, capacitance only
     - Model without a load
   * - least S21 (dB)
     - −12.05
     - −11.23
     - −6.50
     - 11.67
   * - flatness (dB)
     - 17.34
     - 17.27
     - 17.61
     - 1.50
   * - greatest S11 (dB)
     - −7.80
     - −7.44
     - −7.16
     - −9.73
   * - greatest NF (dB)
     - 14.75
     - 14.17
     - 10.11
     - 4.75

The block by the signal path was compared in the same way in Table 13, by the same script on
build/pex/lna.spice of ``make extract`` in its working copy at b08cedb, and ngspice's NF is the noise bench of its ``signoff run`` at tt
(section 2). The largest difference over the band is 0.93 dB in S21 and 0.75 dB in S11, within the 1 dB
that tests/test_fixed_load.py holds on the committed block. With the supply ports still on the bias
channel's trunks, so that M2's source and LS's ground lead reached the vss port through the left-hand
riser, the model read up to 2.18 dB above ngspice in S21 and 1.50 dB in S11, with star arms of 2.6 Ω
from M2's source and 2.0 Ω from LS's ground lead to the port. The model leaves the devices' bodies out,
which such a return would show, but the cause of that difference was not traced.

.. list-table:: Table 13. Band figures at tt on the extraction of the block by the signal path.
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ngspice
     - Model with the load
     - Model, capacitance only
     - Model without a load
   * - least S21 (dB)
     - −8.10
     - −7.35
     - −2.95
     - 11.67
   * - flatness (dB)
     - 14.22
     - 13.89
     - 14.74
     - 1.50
   * - greatest S11 (dB)
     - −7.37
     - −6.95
     - −7.20
     - −9.73
   * - greatest NF (dB)
     - 12.27
     - 11.84
     - 8.54
     - 4.75

5.2 Re-sizing with the load held fixed
--------------------------------------

The search of doc/lna_rf.rst section 7 was run once with the block's load on every trial, by
``bafle size`` at 807864f on a copy of the sizing file whose search.load names build/pex/lna.spice and
whose outputs were written outside the project. It ran from seed 13 with the committed span of 1.25
around the first search's choices, for 800 trials, of which 701 gave a design, in 1756 s on one core.
The load was held as extracted, while each trial's spirals carried their own winding capacitance.
Its best least margin was −4.21 (trial 716, S21 at its 3-sigma point), against −17.8 for its first
trial and −5.41 for the best of the first 300 trials. The model's figures of that trial are listed in
Table 14. S11 at tt reads −5.61 dB, so ``bafle size`` wrote no design.

.. list-table:: Table 14. The search's best with the load, by the model.
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Row
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - 3-sigma
   * - s21_min (dB)
     - 7.80
     - 6.95
     - 9.30
     - 8.42
     - 5.79
   * - flatness (dB)
     - 2.92
     - 3.00
     - 3.91
     - 2.81
     - 3.03
   * - s11_max (dB)
     - −5.61
     - −5.09
     - −5.17
     - −6.31
     - −5.40
   * - nf_max (dB)
     - 5.22
     - 6.09
     - 4.01
     - 4.30
     - 5.65
   * - idd (mA)
     - 8.06
     - 7.90
     - 7.70
     - 8.21
     - 9.40

The trial took both branch currents down to 3.6 mA, the least that the span allows, and L1, Rf and
CC1 also sit at or near an end of the span. Its spirals are not those of the block, as listed in
Table 15, so a block drawn from it would have another floorplan and another load.

.. list-table:: Table 15. Spirals of the block and of the search's best, Wheeler L and drawn size.
   :header-rows: 1
   :widths: 16 42 42

   * - Spiral
     - Block
     - Search's best
   * - L1
     - 0.80 nH, 2 turns, w 6 µm, 118 µm across
     - 0.95 nH, 2 turns, w 8 µm, 144 µm across
   * - LG
     - 3.99 nH, 4 turns, 219 µm across
     - 3.66 nH, 3 turns, 256 µm across
   * - LS
     - 0.23 nH, 1 turn, 118 µm across
     - 0.28 nH, 1 turn, 138 µm across
   * - L2
     - 4.27 nH, 4 turns, 227 µm across
     - 3.99 nH, 4 turns, 219 µm across
   * - L3
     - 1.69 nH, 2 turns, 228 µm across
     - 1.32 nH, 2 turns, 192 µm across
   * - L4
     - 1.75 nH, 2 turns, 234 µm across
     - 2.32 nH, 3 turns, 194 µm across

6. Faults
=========

Four faults are planted in the block. The layout-only ones are caught by the kit's LVS of lna in the run of
section 2: cb_shorted_to_m1_drain (a TopMetal1 strap from one of M1's drain-to-source straps up to the
heavy vdd trunk of the upper channel, whose via stack also lands on M1's gate bar, so the kit's LVS reads
both d1 and g1 on vdd) and lg_one_turn_less_block (Lg drawn with three turns in the block, read as "only in the layout:
inductor w=10 s=2.097 d=126.01 nr_r=3"). lg_one_turn_less also fails lvs of ind_lg, and tm2_spacing_cut
fails drc of ind_l2 on TM2.b. m1_half_width and rf_half now rebuild the netlist, the block and its
extraction, but their target rows s11_max and s21_min are missed after layout without the fault, so they can
catch nothing yet and stand on signoff/pending.

7. Run times
============

Section 1.3 gives the time to draw and extract the block. Its extraction holds 272 wiring resistors and
489 wiring capacitors, against 222 and 654 in the channel block. In the run of section 2 the four iip3
runs on the extraction took 265 to 313 s each, two at a time on two cores, against 234 to 256 s for the
channel block in the CI run at 19fd5cc, and signoff's spec check took 655 s and its lvs 318 s, the lvs
running beside the spec benches. ``bafle layout`` and ``bafle extract`` on the channel block took 4.8 s and
14.1 s on one core (``taskset -c 3`` in the working copy at 19fd5cc, Python's start included). One run of
each bench at tt through ``signoff sim`` on one core on the first extraction took: iip3 140.7 s against
124.6 s on the schematic, sp 3.87 s against 1.20 s, noise 3.82 s against 1.28 s (clone at 8071da0,
``taskset -c 2`` and ``-c 3``). doc/ci_budget.rst gives the whole CI run.
