===================================
bafle device cells and layout rules
===================================

1. Device generators
====================

Every device of the LNA is drawn by bafle's own gdstk generators in bafle/layout, with the layer numbers
of the kit's layer properties and the rule values of its DRC deck kept in one table beside them, keyed as
the kit's PCells key them in their technology file. No kit PCell or cell is copied. Each generator is a
plain function of the device's sizes in metres that returns one gdstk cell with its ports labelled on
metal and every vertex on the 5 nm grid, and refuses a size off that grid or under the kit's least.

1.1 Generators
--------------

The generators are described in Table 1.

.. list-table:: Table 1. Device generators.
   :header-rows: 1
   :widths: 16 50 34

   * - Generator
     - Draws
     - Ports and limits
   * - mos
     - sg13_lv_nmos or sg13_lv_pmos with ng vertical fingers of width w and length l on one Activ, shared
       source and drain strips each contacted to Metal1, a contacted gate strap on top, or on both sides
       joined at the ends for the RF devices, and a contacted tie ring all round (P+ in pSD for the NMOS,
       N+ in nSD inside an NWell that covers the device for the PMOS), which a device inside the guard
       ring leaves out
     - s and d on Metal2 rails over the device, g and b on Metal1. Finger width 0.30 to 10 µm, length
       0.13 to 10 µm. Fingers under 0.30 µm are refused because a straight finger cannot hold a contact
       (the design's narrowest is 1 µm)
   * - mos, dual gate
     - two sg13_lv_nmos or sg13_lv_pmos of one size in series on one Activ. Each finger pair runs source
       strip, lower gate, bare diffusion, upper gate and drain strip, and the next pair is mirrored. The
       bare diffusion is the lower device's drain and the upper device's source, with no contact and no
       metal on it. The lower gates join a strap on top, the upper gates one below, and the tie ring is
       that of the plain form
     - s and d on Metal2 rails as in the plain form, g (lower gate) and gc (upper gate) and b on Metal1.
       Sizes as the plain form. The bare diffusion is 0.18 µm (Gat.b) unless a longer one is asked for
   * - rppd
     - a straight body of width w and length l where GatPoly, PolyRes, SalBlock, pSD and EXTBlock overlap,
       with a contacted head of 0.43 µm at each end and a substrate tie below
     - a and b on Metal1 at the heads, sub on the tie. w and l at least 0.5 µm (Rppd.a, Rppd.e)
   * - input_pair
     - M1 below M1C, both without their own tie rings, centred on each other at the least space that
       their shared layers allow (Gat.b and M1.e set it), M1's drain joined to M1C's source by Metal2
       straps across M1's width, and the guard ring of section 2 around both
     - d and s on Metal2, g and gc on Metal1, vss on the ring. The names M1 and M1C on the TEXT layer
   * - cap_cmim
     - a square MIM of side w on a Metal5 bottom plate that encloses it by 0.6 µm, with the TopMetal1 top
       plate joined through a Vmim array of 0.42 µm vias on a 0.84 µm pitch, 0.36 µm in from the MIM edge
     - PLUS on TopMetal1, MINUS on the Metal5 rim. Side 1.145 to 75 µm

Four findings of the sign-off runs are drawn into the generators. The least cap_cmim side that the kit's
technology file gives, 1.14 µm, fails MIM.f (1.2996 µm² against 1.3 µm²), so 1.145 µm is the least side
drawn. Magic's GDS reader removes poly wherever PolyRes lies, so PolyRes covers the rppd body only and
not its heads. PWellBlock turns Magic's extraction of a MIM into a cap_rfcmim, so none is drawn under it.
The Vmim array is drawn to the TopVia1 size and space, because the KLayout deck checks neither for Vmim.
Magic read every drawn size exactly as drawn (the kit's own KLayout LVS read the same rppd and MIM sizes),
so no generator had to draw to a size other than the one it names. The PMOS cells have no substrate tie
of their own, and Magic's netlist shows their substrate as an untied node. In the block the substrate is
tied by the Metal1 tie grid under the routing channel and the NMOS tie rings (doc/lna_layout.rst).

The cap_cmim generator refuses a side above 75 µm, because MIM.g allows 5625 µm² for one device, and a
larger capacitor of design/lna.toml is drawn as repeated squares. MIM.g is in the kit's extended deck
(sg13g2_maximal.drc) only. tests/test_passive_layout.py shows that the generator refuses 75.005 µm and
draws 75 µm, and runs that deck on a 75 µm and a 75.005 µm square drawn by the test itself with gdstk. The
deck reports MIM.g once, on the 75.005 µm square.

1.2 Device library
------------------

Each kind is drawn at its least size, at the largest size of design/lna.toml and at sizes between, as the
cells of Table 2, and the input pair is drawn in its guard ring as dev_input. The cascodes M1 with M1C and
M2 with M3 are drawn in the dual-gate form as dev_m1_dual and dev_m2_dual (section 1.3). dev_m1, dev_m1c and
dev_m1_dual carry no device name, so dev_input is the one library cell that holds M1 and M1C for the guard ring rule. bafle/layout/library.py draws them and writes their one-device schematics to
netlist/dev_*.spice, which signoff's rebuilt check compares with a fresh copy. Every size except the least
ones is read from design/lna.toml, so a re-sized design redraws the library. The library is part of
signoff/lna.toml, whose drc runs the kit's KLayout deck with its extended rules and whose lvs matches
Magic's extraction of each cell against its schematic with netgen.

.. list-table:: Table 2. Device library cells.
   :header-rows: 1
   :widths: 18 16 34 16 16

   * - Cell
     - Device
     - Finger or body, w × l
     - Area, µm²
     - drc, lvs
   * - dev_nmos_min
     - least NMOS
     - 0.3 µm × 0.13 µm, 1 finger
     - 5.78
     - pass, pass
   * - dev_nmos_mid
     - MG4
     - 1 µm × 1 µm, 8 fingers
     - 33.56
     - pass, pass
   * - dev_m1
     - M1's size
     - 2 µm × 0.13 µm, 174 fingers, RF
     - 346.89
     - pass, pass
   * - dev_m1c
     - M1C's size
     - 2 µm × 0.13 µm, 232 fingers, RF
     - 459.89
     - pass, pass
   * - dev_m2
     - M2
     - 2 µm × 0.13 µm, 94 fingers, RF
     - 191.04
     - pass, pass
   * - dev_m3
     - M3, the largest NMOS
     - 2 µm × 0.13 µm, 235 fingers, RF
     - 465.73
     - pass, pass
   * - dev_pmos_min
     - least PMOS
     - 0.3 µm × 0.13 µm, 1 finger
     - 7.98
     - pass, pass
   * - dev_pmos_mid
     - MP5
     - 2 µm × 0.5 µm, 19 fingers
     - 76.65
     - pass, pass
   * - dev_pmos_max
     - MP1, the largest PMOS
     - 2 µm × 0.5 µm, 76 fingers
     - 276.79
     - pass, pass
   * - dev_rppd_min
     - least rppd
     - 0.5 µm × 0.5 µm
     - 4.91
     - pass, pass
   * - dev_rppd_mid
     - RB, the median in squares
     - 2 µm × 15.205 µm
     - 65.37
     - pass, pass
   * - dev_rppd_rg2
     - RG2, the most squares
     - 1 µm × 38.65 µm
     - 118.81
     - pass, pass
   * - dev_rppd_r1
     - R1, the widest
     - 10 µm × 0.64 µm
     - 23.72
     - pass, pass
   * - dev_cmim_min
     - least cap_cmim
     - 1.145 µm square
     - 5.50
     - pass, pass
   * - dev_cmim_mid
     - CC3, the median side
     - 50.765 µm square
     - 2700.4
     - pass, pass
   * - dev_cmim_75
     - the largest square MIM.g allows
     - 75 µm square
     - 5806.4
     - pass, pass
   * - dev_input
     - M1 and M1C in the guard ring
     - as dev_m1 and dev_m1c
     - 879.06
     - pass, pass
   * - dev_m1_dual
     - M1 over M1C, dual gate
     - 2 µm × 0.13 µm, 174 finger pairs, M1's size for both
     - 616.63
     - pass, pass
   * - dev_m2_dual
     - M2 over M3, dual gate
     - 2 µm × 0.13 µm, 94 finger pairs, M2's size for both
     - 337.18
     - pass, pass

The results and areas of every cell but dev_m1_dual and dev_m2_dual (section 1.3) are those of
``signoff run signoff/lna.toml --only drc,lvs,pex,rebuilt`` in the working copy at c4f96f2, under
``taskset -c 2-7``, which passed drc, lvs and pex on all 22 cells (the six spirals and the 16 library cells)
in 11 s of wall time. lvs compares sizes, which was tried once by hand on copies
of two schematics changed to an rppd of l=30u and a cap_cmim of 40 µm: lvs failed on exactly those two
cells and read L=38.65 µm and an area of 2577.1 µm² from the layout. The generators' own tests
(tests/test_mos_layout.py, tests/test_passive_layout.py) read the gate count, width and length, the rppd
body and the MIM side back from the GDS, and check the ports, the grid and every refusal just past its
limit. One test runs the kit's deck on the least NMOS beside a copy whose first source strip reaches 50 nm
nearer the gate strap, a Metal1 space of 0.13 µm against the 0.18 µm of M1.b, and requires a clean cell and
M1.b on the copy.

Every test that runs the kit's run_drc.py runs it through one fixture, ``kit_deck`` in tests/conftest.py, with
``--mp=1 --density_thr=1``. run_drc.py gives every KLayout run as many threads as ``--density_thr``, which is
every core unless set. With 8 threads, KLayout 0.30.8 ended with a segmentation fault (exit code 11) after
the extra rules had written their report in 3 of 10 runs of that NMOS test's layout here (commit 229561d),
and run_drc.py then stopped with a traceback before it merged the two reports. The project's CI failed on
229561d in the same way, with two reports left. With one thread none of the 44 runs made here on the same
layout ended so. The fixture counts a run only where the deck printed its verdict with the matching exit
code (0 clean, 1 with violations) and left exactly one report. tests/test_kit_deck.py runs it on a stand-in
for run_drc.py that ends in each of these ways and in four others (the crash above, the clean verdict with
exit code 1, two reports with a clean verdict, an unknown input), on a missing deck, and on the real deck with
a missing and a garbled layout; each of the others must fail. The MIM.g test of tests/test_passive_layout.py
runs the extended deck straight in KLayout with one thread and requires exit code 0.

1.3 Dual-gate cells
-------------------

dev_m1_dual and dev_m2_dual hold each cascode as one dual-gate device, both of its devices at the lower
device's finger width, length and finger count of design/lna.toml. The finger pairs lie on a pitch of
0.82 µm at l = 0.13 µm, so dev_m1_dual is 144.75 µm by 4.26 µm and dev_m2_dual 79.15 µm by 4.26 µm, tie
ring included. The bare diffusion between the two gates is held at Gat.b (0.18 µm), the least GatPoly space
of the kit's deck, because Gat.b1 (0.25 µm) applies to 3.3 V gates only. Each gate strap is held Gat.b off
the ends of the other device's gates, and stands at least as far out as an RF strap, so that the block can
put a Via1 row at its outer edge.

The bare diffusion of every finger pair is a node of its own, because no diffusion joins it to the next
pair's. Magic's extraction of dev_m1_dual therefore holds 174 stacks of two devices between s and d, not two
devices of 174 fingers, and signoff's lvs, which merges parallel devices only, cannot fold them. A schematic
of two devices of ng=174 on one inner net failed lvs on both cells (348 devices and 179 nets in the layout
against 2 devices and 6 nets). Each schematic therefore defines the stack once, as a subcircuit of two
single-finger devices on the inner net x, and places it once for every finger pair, without m. The node has
no metal, so it carries no label and needs no inner-node entry in the floorplan. netlist/lna.spice writes
each cascode as two devices on one inner net, and bafle's own extraction (bafle/devices.py) reads no
subcircuit instance in a schematic and found 188 devices and 99 nets in dev_m2_dual. Neither is changed for
the dual-gate form yet, so the block cannot use it until both are.

The cells were built with ``make layout netlist``, their schematics were copied to netlist/, and
``signoff run signoff/lna.toml --only drc,lvs`` was run under ``taskset -c 6,7`` on the working copy over
56a3cbd with the dual-gate form. drc and lvs each passed 26 of 26 items (verdict SIGNOFF PARTIAL, since
the other checks were left out), with these lines for the two cells::

    drc   pass dev_m1_dual: no violation
    drc   pass dev_m2_dual: no violation
    lvs   pass dev_m1_dual: 348 devices and 5 ports match
    lvs   pass dev_m2_dual: 188 devices and 5 ports match

lvs was tried once by hand on copies of the two schematics, with g and gc exchanged in dev_m1_dual's stack and
the lower device 2.5 µm wide in dev_m2_dual's. lvs failed on exactly those two cells. The LU.b and wide-metal
rules of section 3 found no violation on either cell. pex and rebuilt were not run for the two cells.

tests/test_dual_gate.py reads the gates back, requires the two gates of every pair on different straps,
no Cont and no Metal1 on any bare diffusion while every contacted strip holds contacts, and the gates of a
pair exactly Gat.b apart. It requires a refusal of a bare diffusion of 0.175 µm, of a finger count of zero,
2.0, 1.5 or True, and of the kind nokit. It compares the plain form's shapes at four sizes with digests taken
before the dual-gate form was added, and runs the kit's deck on a one-pair cell beside a copy whose upper gate
lies 5 nm nearer the lower one, which must give Gat.b on the copy alone.
``python3 -m pytest -q tests/test_mos_layout.py tests/test_views.py tests/test_dual_gate.py`` passed 102
tests.


2. Guard ring
=============

M1 and M1C are enclosed by one closed P+ substrate ring on vss. The ring is a rectangular annulus of Activ
under pSD, contacted to Metal1 all the way round, with Metal1 over its whole width. It collects the
substrate current near the input pair and keeps other devices out of the input's substrate.

2.1 Generator
-------------

The ring is drawn by ``bafle.layout.guard_ring``. Every function returns one gdstk cell and refuses a box,
clearance or width off the 5 nm grid, a box without area, and a clearance or width under the least values
below. The functions are listed in Table 3.

.. list-table:: Table 3. Generator functions.
   :header-rows: 1
   :widths: 45 55

   * - Function
     - Cell drawn
   * - ``ring(name, box, clearance=None, width=None)``
     - the ring alone, its Activ hole being ``box`` (x0, y0, x1, y1 in µm) grown by ``clearance``
   * - ``around(name, devices, clearance=None, width=None)``
     - the devices (gdstk cells placed at the origin, or references) and a ring around their common
       bounding box, which is snapped outward to the grid

The Activ ring is ``width`` wide. Metal1 covers exactly the Activ, and pSD encloses it by pSD.c1 on both
edges. Contacts run in rows along the full bottom and top sides, corners included, and in columns up the
left and right sides. A wider ring takes as many rows as fit. The Metal1 pin (8/2) covers the bottom side and
carries the label vss on Metal1 text (8/25).

The rule values come from the kit's DRC deck and its extra rules, and are kept in the rule table beside the
layer numbers. The values derived from them are given in Table 4.

.. list-table:: Table 4. Derived drawing values.
   :header-rows: 1
   :widths: 30 14 56

   * - Value
     - µm
     - From
   * - least and default width
     - 0.30
     - Cnt.a + 2 Cnt.c, which also meets Act.a, M1.a and pSD.a less 2 pSD.c1
   * - least and default clearance
     - 0.34
     - pSD.c1 + pSD.b, the largest of Act.b, M1.e, pSD.c1 + pSD.d, pSD.c1 + pSD.j and pSD.c1 + pSD.b
   * - contact pitch along the ring
     - 0.36
     - Cnt.a + Cnt.b1, so that Cnt.b1 holds in that direction for arrays of more than four rows
   * - contact pitch across the ring
     - 0.34
     - Cnt.a + Cnt.b
   * - side contacts from the corner rows
     - 0.20
     - Cnt.b1
   * - pSD beyond a contact
     - 0.10
     - Cnt.c + pSD.c1, at least Cnt.g2 (0.09)

2.2 Rule
--------

The rule is run on one GDS cell, flattened, as ``python3 -m bafle.rules.guard_ring CELL.gds [--cell NAME]``.
Without ``--cell`` the file must hold one top cell. The rule reads the layout with the conventions of
Table 5.

.. list-table:: Table 5. Conventions of the rule.
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Meaning
   * - gate
     - GatPoly AND Activ, one finger each
   * - device
     - one merged Activ polygon that holds gates, dummy fingers included
   * - device name
     - the TEXT (63/0) label inside the device's Activ. Devices with the same name count as one device,
       and an Activ without a label is an unnamed device
   * - ring
     - a merged Activ polygon with a hole and no gate
   * - inside
     - a gate lies wholly within the ring's hole
   * - contacted
     - every point of the ring's Activ lies within LU.d1 (6 µm) of a Cont under Metal1, the distance grown
       inside the Activ in steps of 0.2 µm as the kit's LU.d1 grows it
   * - net
     - the texts on Metal1 (8/0, 8/2, 8/25) that lie on a Metal1 piece touching the ring's contacts. Only
       Metal1 and the ring's own Activ are followed

A ring that holds any gate of M1 or M1C is a guarding ring. Exactly one guarding ring is meant, so a second
one is a miss, whether the two are nested (a double ring) or hold M1 and M1C apart. Rings that hold no gate
of M1 or M1C are listed and not judged. Activ with no gate inside the ring, such as a tap, is allowed.

The rule prints one line per ring with its place in µm, its net and the gates it holds of each device, then
one line per miss and a last line with the verdict. It exits 0 on a pass, 1 on any miss and 2 on input it
cannot read. The misses are listed in Table 6.

.. list-table:: Table 6. Misses.
   :header-rows: 1
   :widths: 40 60

   * - Found
     - Printed
   * - no device named M1, or M1C
     - ``no M1 in the cell``
   * - no guarding ring
     - ``no closed ring around M1, M1C``, and for a gate-free Activ without a hole whose box holds the
       devices' centre, ``tie at ... is not closed``
   * - Activ with a hole that holds gates
     - ``Activ with a hole at ... holds gates (M1), so it is no ring``
   * - a second guarding ring
     - ``rings 1, 2 each hold gates of M1, M1C, where one ring is meant``
   * - part of the guarding ring outside pSD
     - ``ring 1 is not P+ along its whole length``
   * - no contact, or Activ over 6 µm from every contact
     - ``ring 1 has no contact to Metal1``, ``ring 1 has Activ over 6 um from every Metal1 contact``
   * - no net label, or a net other than vss
     - ``ring 1 carries no net label on its Metal1``, ``ring 1 is on net vdd, not vss``
   * - a gate of M1 or M1C outside the hole
     - ``ring 1 leaves 1 of 8 gates of M1 outside``
   * - another device in the hole
     - ``ring 1 also holds M2``
   * - two names in one device
     - ``device at ... carries several names: M1, M1C``

A missing file, a file that is not GDS, a layout without cells, an empty cell, an unknown cell and several
top cells without ``--cell`` end the run with exit code 2. A cell with shapes on unknown layers alone fails
with no M1 and no M1C.

2.3 Planted cases
-----------------

Every planted case is a script in tests/cases/guard_ring that draws its cell with gdstk when the test runs.
The passing case and own_ties draw M1 (4 fingers) and M1C (6 fingers) with the MOS generator. The other
cases use stand-ins, GatPoly fingers over one Activ with the TEXT label, eight fingers for M1 and four for
M1C. Every ring is drawn by the generator. The cases and their results are listed in Table 7. They were run
by ``PYTHONPATH=$PWD taskset -c 5 python3 -m pytest -q tests/test_guard_ring.py`` at commit 7a1fdf8, which
passed 59 tests in 17.1 s. One of them runs the rule on the library's dev_input.

.. list-table:: Table 7. Planted cases.
   :header-rows: 1
   :widths: 30 38 32

   * - Case
     - Drawn
     - Result
   * - passing
     - M1 and M1C from the MOS generator, without their tie rings, in one ring
     - pass
   * - passing_stand_ins
     - the stand-ins in one ring
     - pass
   * - own_ties
     - M1 and M1C from the MOS generator with their own tie rings, in one ring
     - fail, rings 1, 2, 3 each hold gates of M1, M1C
   * - two_rings, both orders
     - the guard ring and a ring around M2, each drawn first and on either side
     - pass
   * - contact_gap 32
     - 32 bottom contacts left out, 5.86 µm to the nearest contact
     - pass
   * - contact_gap 33, 34
     - 33 and 34 left out, 6.04 and 6.22 µm
     - fail, Activ over 6 µm
   * - no_ring
     - the devices alone
     - fail, no closed ring
   * - ring_gap
     - a 1 µm gap in the right side
     - fail, no closed ring, tie not closed
   * - other_net
     - the ring labelled vdd
     - fail, on net vdd
   * - finger_outside
     - one M1 finger on an Activ of its own outside the ring
     - fail, leaves 1 of 8 gates of M1 outside
   * - ring_over_finger
     - the ring's Activ across the last M1 finger
     - fail, no ring, no closed ring
   * - other_device, unnamed_device
     - a two-finger device in the ring, named M2 or unnamed
     - fail, also holds it
   * - no_m1
     - a ring around M1C alone
     - fail, no M1
   * - nested_rings
     - a second ring around the guard ring
     - fail, one ring is meant
   * - split_rings, both orders
     - M1 and M1C each in a ring of its own
     - fail, one ring is meant, each ring leaves the other device outside
   * - no_implant, no_contacts, no_label
     - the ring without pSD, without contacts or without its label
     - fail, not P+, no contact, no net label
   * - two_names
     - M1's Activ labelled M1C as well
     - fail, several names, no M1, also holds M1+M1C

2.4 Check against the kit's deck
--------------------------------

The same test draws the three contact_gap cases, a generator ring 2 µm wide, a ring of the least width
and clearance around the stand-ins and the passing case into one cell, and runs the kit's KLayout DRC deck on it with its extra rules
(``run_drc.py --no_density --mp=1 --density_thr=1``). The deck's only violation is LU.d1 in contact_gap 34, and the results
are compared in Table 8. The deck grows a contact by 29 steps of 0.21 µm, which reach 6.09 µm, so it passes
the 6.04 µm run that the rule refuses. The rule holds to the 6 µm of LU.d1 and is the stricter of the two by
0.09 µm.

.. list-table:: Table 8. Contact reach, rule and kit deck.
   :header-rows: 1
   :widths: 30 24 22 24

   * - Shape
     - Farthest from a contact
     - Rule
     - Kit deck
   * - contact_gap 32
     - 5.86 µm
     - pass
     - clean
   * - contact_gap 33
     - 6.04 µm
     - fail
     - clean
   * - contact_gap 34
     - 6.22 µm
     - fail
     - LU.d1
   * - rings 0.30 and 2 µm wide
     - under 6 µm
     - contacted
     - clean

The ring around the input pair is signed off in the device library as dev_input (section 1.2), drc and lvs,
and ``make`` runs the rule on it.

3. LU.b and the space beside wide metal
=======================================

Two of the project's own layout rules measure every drawn cell with the ``klayout.db`` module. Each is a
plain module with a command line that takes one or more GDS files, prints one line per violation and a
summary line per cell, and exits with 0 when clean, 1 on any violation and 2 on any input it cannot check.

.. code-block:: text

   python3 -m bafle.rules.latchup CELL.gds [CELL.gds ...]
   python3 -m bafle.rules.wide_space CELL.gds [CELL.gds ...]

A file is refused (exit 2) when it is missing, does not begin with a GDS header, cannot be read, holds no
cell, holds several top cells, has an empty top cell, or has shapes on a layer that the project's layer
table does not name. Every rule value is read from the project's rule table, keyed by the names in the
kit's rule values file, and a test compares each of them with that file.

3.1 LU.b
--------

Every part of an N+ area outside NWell must lie within 20 µm of a contacted substrate tie. N+ is Activ
not covered by pSD or nSD.block, as the kit's deck derives it, less NWell. A substrate tie is Activ under
pSD outside NWell that overlaps a Cont. For each N+ area the rule finds the least radius at which disks
around the ties cover the whole area, which is the distance from the area's farthest point to its nearest
tie. The disk is drawn with as many vertices as keep its sides within half a nanometre of the circle, a
multiple of 8 that grows with the radius (128 at 1.6 µm, 448 at 20 µm), so the distance reads within 2 nm
with the rounding of the vertices. A violation line gives the
farthest point, its distance and the centre of the nearest tie. An area in a cell without any contacted
tie is reported with the distance ``none``. A cell without N+ passes with the summary line
``holds no N+ area outside NWell, nothing to measure``.

The limit is given in Table 9.

.. list-table:: Table 9. LU.b limit.
   :header-rows: 1
   :widths: 14 14 72

   * - Rule
     - Key
     - Limit
   * - LU.b
     - ``LU_b``
     - farthest N+ point outside NWell at most 20.0 µm from a contacted substrate tie

3.2 Space beside wide metal
---------------------------

A line is wide where an opening by half the width threshold leaves it, so a line exactly at the
threshold is not wide. On TopMetal2 the wide part is taken from the metal less IND, and the line beside
it from all of TopMetal2. This is how the kit's deck runs TM2.bR. The Metal1 to Metal5 rules leave nothing
out, as in the kit's deck. A violation is a pair of facing edges, at least one of them on a wide part,
closer than the space, with a run above the limit. The run is the length over which the two drawn edges
face each other. Wide parts are checked against each other and against the rest of the metal, because a
shielded check of the metal against its own wide part finds no gap between two wide lines. Each line
gives the place, the space, the width of the wider wide line and the run.

The limits are given in Table 10. A line wider than the width and a run longer than the run
need at least the space.

.. list-table:: Table 10. Wide-metal space limits.
   :header-rows: 1
   :widths: 16 18 14 14 14 24

   * - Rule
     - Keys
     - Width
     - Run
     - Space
     - Left out
   * - M1.e
     - ``M1_e``, ``_w``, ``_cr``
     - 0.30 µm
     - 1.0 µm
     - 0.22 µm
     - nothing
   * - M1.f
     - ``M1_f``, ``_w``, ``_cr``
     - 10.0 µm
     - 10.0 µm
     - 0.60 µm
     - nothing
   * - M2.e to M5.e
     - ``Mn_e``, ``_w``, ``_cr``
     - 0.39 µm
     - 1.0 µm
     - 0.24 µm
     - nothing
   * - M2.f to M5.f
     - ``Mn_f``, ``_w``, ``_cr``
     - 10.0 µm
     - 10.0 µm
     - 0.60 µm
     - nothing
   * - TM2.bR
     - ``TM2_bR``, ``_w``, ``_cr``
     - 5.0 µm
     - 50.0 µm
     - 5.0 µm
     - the wide side under IND

3.3 Planted cases
-----------------

The planted shapes are drawn by gdstk at test time from ``tests/cases`` and are never stored as GDS.
Every value is on the 5 nm grid. The cases are listed in Table 11.

.. list-table:: Table 11. Planted cases.
   :header-rows: 1
   :widths: 26 50 24

   * - Cases
     - Shape
     - Expected
   * - ``lu_inside``, ``lu_past``
     - N+ box whose far edge is 19.995 or 20.005 µm from a tie strip
     - pass, fail
   * - ``lu_past_whole``
     - N+ box from 20.005 to 20.155 µm
     - fail at 20.155 µm
   * - ``lu_diag_inside``, ``lu_diag_past``
     - far corner 19.992 or 20.008 µm from the tie's corner
     - pass, fail
   * - ``lu_near_right``, ``lu_near_left``
     - N+ between two ties, the nearer one on either side, the farther drawn first in one
     - fail at 22.0 µm, nearer tie named
   * - ``lu_pass_right``, ``lu_pass_left``
     - as above, 19.5 µm from the nearer tie
     - pass
   * - ``lu_no_tie``, ``lu_open_tie``
     - no tie, or a tie without Cont
     - fail, distance ``none``
   * - ``lu_in_nwell``, ``lu_pwell_block``
     - N+ 32 µm from a tie, under NWell or under PWellBlock
     - pass, fail at 32.0 µm
   * - ``metalN_width_at``, ``_width_past``
     - width at the threshold or 5 nm over, 5 nm under the space, 5 µm run, every layer Metal1 to Metal5
     - pass, fail
   * - ``metalN_space_under``, ``_space_at``
     - 0.1 µm over the width, space 5 nm under or at the limit
     - fail, pass
   * - ``metalN_run_at``, ``_run_past``
     - run at the limit or 5 nm over
     - pass, fail
   * - ``metalN_f_*``
     - the same six cases for the 10 µm width and run and the 0.60 µm space
     - as above
   * - ``tm2_width_*``, ``tm2_space_*``, ``tm2_run_*``
     - the same six cases on TopMetal2 for 5 µm, 50 µm and 5 µm
     - as above
   * - ``tm2_spiral_in_ind``, ``tm2_spiral_no_ind``
     - two open octagonal turns 6 µm wide and 4 µm apart, with and without IND
     - pass, fail at 3.999 µm
   * - ``tm2_turns_in_ind``, ``tm2_turns_no_ind``
     - as above with the inner turn 3 µm wide
     - pass, fail
   * - ``tm2_ind_edge_at``, ``tm2_ind_edge_past``
     - a 6 µm line beside a 2 µm line, IND over all but 50.0 or 50.005 µm of it
     - pass, fail
   * - ``m1_both_wide_lower``, ``m1_both_wide_upper``
     - wide lines of 0.8 and 0.5 µm, 0.2 µm apart, in both orders
     - fail, width 0.8 µm
   * - ``m1_notch``, ``m1_slanted``
     - a notch beside one wide arm, and two lines at 45 degrees 0.212 µm apart
     - fail

The tests also refuse a missing file, a text file, a truncated GDS, a library without a cell, an empty
cell, two top cells and a shape on layer 200/0, through ``reading.Cell`` and through both command lines.
The diagonal LU.b case reads within 2 nm of √(12² + 16.01²) and the slanted Metal1 case within 2 nm of
0.3/√2, which are the hand calculations. The cases were checked by the following command, which passed
202 tests with 7 listed misses in 30.8 s.

.. code-block:: text

   PYTHONPATH=$PWD taskset -c 5 python3 -m pytest -q tests/test_layout_rules.py

3.4 Comparison with the kit's deck
----------------------------------

The kit's deck has LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and the recommended rule TM2.bR. It has
no wide-metal space rule for TopMetal1. ``test_kit_deck_agrees`` draws every planted case side by side in
one cell and runs the kit's ``run_drc.py`` once on it with the tables latchup, metal1, metaln and
topmetal2, one process and one thread, in about 3 s. Each case passes when the deck reports its rule
exactly where this project's rule does. The deck agrees on 82 cases. The seven cases of Table 12
differ and are kept as listed misses.

.. list-table:: Table 12. Cases where the kit's deck differs.
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Reason
   * - ``lu_past``, ``lu_diag_past``
     - The deck flags an N+ area only when none of it lies within 20 µm of a tie, so an area that reaches
       past 20 µm passes there. LU.b asks for any portion within 20 µm.
   * - ``lu_open_tie``
     - The deck takes any p+ Activ in PWell as a tie, contacted or not.
   * - ``lu_pwell_block``
     - The deck leaves N+ under PWellBlock out, while this rule keeps it because it still lies in the
       p substrate.
   * - ``m1_both_wide_lower``, ``m1_both_wide_upper``, ``tm2_spiral_no_ind``
     - The deck misses a gap between two wide lines. Its shielded separation of the metal against its own
       wide part returns nothing when both sides are wide. This was seen in both the deep and the flat
       mode.

3.5 Drawn cells
---------------

``make`` runs both rules on every cell under build/gds, the six spirals and the 17 cells of the device
library, and the guard ring rule on dev_input. Table 13 gives one run of each on all 23 cells together, at
commit 7a1fdf8 on one core (``taskset -c 5``). Every cell passed. The spirals and the rppd, cap_cmim and
PMOS cells hold no N+ area outside NWell. The NMOS cells read 0.72 µm (the least NMOS), 0.95 µm (MG4's
size) and 1.58 µm (M1, M1C, M2 and M3, to the middle of the 2 µm fingers from the tie ring), and dev_input
reads 2.78 µm, which tests/test_input_pair.py holds against the hand sum of 2 µm of finger, 0.44 µm of
gate strap and the ring's 0.34 µm clearance.

.. list-table:: Table 13. Rules on the drawn cells.
   :header-rows: 1
   :widths: 50 20 30

   * - Command
     - Time
     - Result
   * - ``python3 -m bafle.rules.latchup build/gds/*.gds``
     - 9.6 s
     - exit 0, farthest 2.78 µm (dev_input)
   * - ``python3 -m bafle.rules.wide_space build/gds/*.gds``
     - 0.28 s
     - exit 0, no violation
   * - ``python3 -m bafle.rules.guard_ring build/gds/dev_input.gds``
     - 0.45 s
     - pass, 174 of 174 gates of M1 and 232 of 232 of M1C in one vss ring

The block lna (doc/lna_layout.rst) joined the drawn cells at 2cf85be, and the guard ring rule runs on it as
well. On the block of 5a613fb, alone on one core (``taskset -c 5``), LU.b took 17.5 s and found 13 N+ areas
and 29 ties, farthest 2.78 µm, the space beside wide metal took 0.30 s and found no violation, and the guard
ring rule took 1.2 s and found M1 and M1C in one vss ring with no other device.

The kit's deck run by ``run_drc.py`` with the tables latchup, metal1, metaln and topmetal2 reported nothing
on any of the six spirals, and the kit's whole deck (``run_drc.py --no_density --mp=1``) found dev_input
clean.
