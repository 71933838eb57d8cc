Layout
======

The drawn core is biquad A: the transconductors Gin, A1 and A2, the CMFBs of n1 and n2, and the four capacitor arrays
of n1 and n2 with their triode switches. Its leaf cells come in three families that share subcircuits, so every
variant of each family is drawn, biquad B's included. Each family is drawn by one Magic script under ``layout/``
that takes the variant as a parameter and places the kit's device generators with explicit wires. ``make layout``
runs the scripts and writes ``build/layout/CELL.gds``. Nothing drawn is committed.

Every drawn cell is checked in the configuration ``signoff/saptrimlowpass_core.toml`` (kind analog): DRC, LVS
against the cell's schematic in ``spice/``, and extraction (capacitance only) at the three corners.

Conventions
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - Resistors
     - res_high_po at the generator's widths only (0.35, 0.69, 1.41, 2.85 and 5.73 um). A wider resistor is
       parallel stripes, a long one is series stripes, and the schematic lists the same stripes.
   * - Supplies
     - vdd and vss rails on met1 along every device row, strapped on met2 or met3 at the cell edge.
   * - Ports
     - Labelled on metal in the top cell with the schematic's port names.
   * - Integrating nets
     - The node pairs (o1p/o1n, o2p/o2n, top) run on met3 or met4, side by side, of equal length and width.
   * - Wells
     - One n-well per PMOS row, tied to vdd (to vp for nothing in these families). Substrate taps along every
       NMOS row, tied to vss.
   * - Wire loads
     - A drawn cell carries no ideal capacitor. The estimated wire loads that the schematic used to carry move to
       a bench-only file on hierarchical node names, and go away for a cell once it is simulated extracted.

Capacitor arrays
----------------

Cells ``sapt_cap_array``, ``sapt_cap_array_damped`` and ``sapt_cap_array_n4`` are drawn by ``layout/cap_array.tcl``. Each unit is one tile: a
square cap_mim_m3_1 from the kit's generator, with its nfet_01v8 switch in a strip below the plate, so a branch of
weight w is w equal tiles. The script sizes the grid from the unit count, so that the array and its dummy ring come
out close to square with few spare tiles. A spare tile is drawn like a dummy. The n4 variant has a smaller base for
the ADC load and one part unit. The part unit's switch would have to be 4.99 um long to keep the same Rd*C, which
puts its drain via outside the small plate, so it is 3.9 um and that one branch has 0.78 of the others' tau.

Placement
~~~~~~~~~

Every slot of the grid is paired with its mirror through the array centre, and the branches take whole pairs, so the
centroid of each branch is the array centre. Bit 0 takes the centre tile. On a grid without one, it takes one tile
of the innermost pair, and the other tile goes to the next group with an odd count (the n4 part unit, an odd base or
a spare). Bits 1 and 2 take the next pairs outward. The remaining pairs are handed out in order of distance to bit 4,
bit 3 or the base, each to the group furthest behind its share, with a penalty for every neighbour of the same
group. The large bits are therefore spread over the whole array instead of filling rings or rows. Spares take the
outermost pairs. The script prints the map as it draws (``0`` to ``4`` for the bits, ``B`` for the base, ``P`` for
the part unit and ``D`` for a spare).

A ring of dummy tiles surrounds the array, so every active tile has the same neighbours on all sides. A dummy has the
same MIM and switch, with its top plate tied to its own bottom contact and every terminal on vss. The schematic lists
no dummies, because LVS drops devices whose terminals are shorted.

Wiring
~~~~~~

The strip below each row of plates holds, from the plates down, the vss rail on met1 over a continuous substrate
tap, the switches, and seven met2 lines 0.3 um wide at 0.5 um pitch (``vp``, a vss shield, ``b0`` to ``b4``). Each
switch source runs up to the rail, and its gate runs down on met1 to its own line. The shield keeps a trim step on
``b0`` from coupling into ``vp``, which sets the on-resistance of every switch.

The top plate is strapped on met4. Every active MIM has a 1 um link down to the top-plate bus in its own strip and
one up to the bus in the strip above, and the buses run along every strip from the first to the last active column.
Because every active tile carries the same straps, the top plate couples to every bottom plate alike.

Each bottom plate stays on met3 and drops straight to a via stack on the drain of its own switch, just below the
plate, so it never crosses a gate line or another unit. The generator adds a met4 contact strip along the right edge
of every bottom plate. The plates of neighbouring tiles are 1.2 um apart, because capm.11 asks for 1.34 um between a
MIM and metal3 of another net.

The gate lines leave at the left edge, where each net has one met3 collector for all rows. The vss rails and
shields join met1 spines at both edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``top``
     - met4
     - left end of the bus below the first active row
   * - ``vss``
     - met1
     - foot of the left spine
   * - ``vp``, ``b0`` to ``b4``
     - met3
     - upper end of their collectors at the left edge

Sizes
~~~~~

The sizes are Tcl variables at the top of the script. They must agree with ``spice/sapt_cap_array.spice``, which LVS
checks, so change both together. The damped-node variant ``sapt_cap_array_damped`` (n1 and n3) has two base units
fewer than ``sapt_cap_array`` (n2), because n1 and n3 carry about 250 fF more of their own after extraction.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Meaning
   * - ``unit_side``
     - 7.56 um
     - side of a unit MIM (120 fF)
   * - ``base_units``, ``damped_base_units``
     - 19, 17
     - base units of ``sapt_cap_array`` and ``sapt_cap_array_damped``
   * - ``switch_width``, ``switch_length``
     - 0.5 um, 2.29 um
     - unit switch
   * - ``n4_base_units``
     - 14
     - whole base units of ``sapt_cap_array_n4``
   * - ``n4_switch_length``
     - 2.55 um
     - switch length of every whole n4 unit
   * - ``n4_part_side``, ``n4_part_switch_length``
     - 6.5 um, 3.41 um
     - the n4 part unit (0.75 of a unit) and its switch, longer by the plate's area ratio

A tile is 3.06 um wider and 7.15 um taller than its MIM.

Extracted figures
~~~~~~~~~~~~~~~~~

The capacitances are the totals of each net in ``build/extracted/CELL.spice`` from ``signoff extract``, coupling to
every other net included. Every cell is DRC clean and matches its schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - MIM
     - ``top``
     - ``vp``
     - ``b0`` to ``b4``
   * - ``sapt_cap_array``
     - 102.8 x 128.4
     - 5.88 pF
     - 394 fF
     - 150 fF
     - 171 to 189 fF
   * - ``sapt_cap_array_damped``
     - 113.4 x 113.7
     - 5.64 pF
     - 382 fF
     - 140 fF
     - 160 to 177 fF
   * - ``sapt_cap_array_n4``
     - 124.0 x 99.0
     - 5.34 pF
     - 364 fF
     - 129 fF
     - 145 to 163 fF

Most of the top-plate figure is coupling to the bottom plates, 6.5 fF a unit (5.9 fF on the edge rows). Magic counts
the met4 over each MIM as met4-to-met3 overlap, although the MIM's own top plate lies between them. That capacitance
sits in parallel with every unit, so the extracted arrays are about 5.5 % larger than the schematic at every code
while the binary ratios hold within 0.1 %. The rest of ``top`` is about 60 fF to vss and 15 fF to the gate lines.
Each bottom plate carries about 13 fF in all. Neighbouring ``b`` lines couple by about 75 fF, which matters only
while the code changes.

The top edge of an array has no keep-out of its own: the dummy ring's MIM is 0.2 um and its met4 0.06 um from the
cell boundary. A neighbour above must keep 1.4 um (capm.11 and met4 spacing), as the level's placement does.

Transconductors
---------------

Cells ``sapt_ota_13`` (Gin and B2), ``sapt_ota_13_13`` (A2), ``sapt_ota_13_24`` (A1) and ``sapt_ota_13_10`` (B1)
are drawn by ``layout/ota.tcl``. The script draws the core once and then the output legs of both sides in a loop
from the variant's copy counts. Every variant is 274.9 um tall, and its width is set by the leg rows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Legs a row
     - Size (um)
   * - ``sapt_ota_13``
     - 26 and a middle dummy
     - 105.0 x 274.9
   * - ``sapt_ota_13_13``
     - 39
     - 108.9 x 274.9
   * - ``sapt_ota_13_24``
     - 50 and a middle dummy
     - 136.8 x 274.9
   * - ``sapt_ota_13_10``
     - 36 and a middle dummy
     - 106.5 x 274.9

Core
~~~~

The core is the same in every variant and is centred under the leg rows. From the bottom up it contains these rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Content
   * - Tail
     - 22 single fingers (W = 10 um, L = 2 um) at a 3.4 um pitch in the order P N N P P N N P P N B S N P P N N P P N
       N P, where P and N are the fingers of XMTP and XMTN, B is the bias diode XMB and S is its copy XMS. A shorted
       dummy finger stands at each end.
   * - Tail stripes
     - One 1.41 x 20.7 um stripe above every finger as its own source resistor, dummies included, so each tail
       finger is an exact copy of the bias unit. The stripe tops land on a vss rail.
   * - Degeneration
     - XRG (2.85 x 77 um) lies across the core. Its two ends drop onto the metal3 straps that join the tail drains
       (sp, sn) to the pair sources.
   * - Input pair
     - 40 two-finger units (W = 10 um, L = 0.5 um) at a 2.4 um pitch, placed ABBA by unit, so both sides have the same
       centroid. A shorted two-finger dummy stands at each end.
   * - Capacitors
     - XCP and XCN (7 x 7 um cap_mim_m3_1) above the pair, mirrored about the centre line.

Every two-finger unit has its own source diffusion, because the sources of the two sides are different nets. The
drawn source area (as = 116 um2 a side) is written in the schematic, and so are the unshared tail junctions.

The pair's source and drain buses run on metal2 across the row in the order sp, dp, dn, sn, and the tail buses in
the order sp, tp, tn, sn. Each drain therefore has the same neighbours, and the cross couplings (dp to sn, dn to
sp) are equal. The gate contacts of side A are at the top of the pair and join on the metal1 line inp. Those of side
B are at the bottom, on inn. The tail gates share the metal1 line ib under the tail row. Substrate taps with their
vss rails run under the tail row, above the tail stripes and on both sides of the pair, and metal1 straps at both
core edges join them.

Output legs
~~~~~~~~~~~

Each output leg (sapt_ota_leg) is one 2.4 um column: the 0.69 x 71 um stripe from the vdd rail, the copy PMOS
(W = 6 um, L = 0.6 um) and the cascode PMOS (W = 12 um, L = 1 um), with the drain toward the channel. Row P holds
the legs of side p above the channel, and row N is its mirror image below the channel, so both rows drain into it.

Both rows use the same order. Every set of legs (diode legs D, unit copy A, second copy B) has its centroid exactly
on the middle slot. When the number of legs is even, the middle slot holds a dummy leg (M). A set of 13 cannot be
mirrored on its own, so two sets of odd size share slots 1, 2 and -3 and their mirror images. A dummy leg with
every terminal on vdd stands at each row end.

.. list-table::
   :header-rows: 1

   * - Cell
     - Order from left to right
   * - ``sapt_ota_13``
     - ADADADADADDAAMDDADADADADADA
   * - ``sapt_ota_13_13``
     - DBADBADBADBADBADABBDAABDABDABDABDABDABD
   * - ``sapt_ota_13_24``
     - BADBBABDBBADBBABDBBADBDAAMDDABDABBDBABBDABBDBABBDAB
   * - ``sapt_ota_13_10``
     - BADBADBADBADBADDAAMDDADABDABDABDABDAB

The mirror gate line (dp or dn) runs on metal2 between the copies and the cascodes, and the cascode gate line c on
metal2 along the channel edge. Every well has an n-tap on both sides, because a single tap leaves the cascode
drains more than 15 um from it (LU.3). The vdd rails lie across the stripe ends, and metal3 straps at both row ends
join the rails and the taps of both rows.

The cascode replica XMD and its resistor (XRC1 and XRC2, two 0.69 x 68.94 um stripes in series) stand at the right
end of row P, beyond the vdd strap.

Sensitive nets
~~~~~~~~~~~~~~

The outputs run on metal3 along the channel, all four tracks over the full leg span and of equal length. The pair
o1p and o1n lies side by side in the middle, with o2p and o2n on either side of it. Each output drain drops to its
track through one via stack.

The nets dp, dn and c run vertically on metal4. The dp trunk goes from the row P gate line through the top plate of
XCP to the pair's dp bus, and the dn trunk does the same through XCN. The dn trunk is drawn as long as the dp trunk,
so the two diode nodes carry equal loads. The c trunk runs up the centre line from XMS to both c lines. The
capacitor bottom plates reach the opposite gate lines on metal3.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vdd
     - met1
     - vdd rail at the top of row P
   * - vss
     - met1
     - rail under the tail row
   * - ib
     - met1
     - tail gate line
   * - inp, inn
     - met1
     - gate lines above and below the pair
   * - o1p, o1n, o2p, o2n
     - met3
     - output tracks in the channel

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Total capacitance of each net in ``build/extracted/CELL.spice`` (tt), in fF. Most of the load on dp and dn is
inside the pair itself, where the drain strips run beside the source strips (about 46 fF to sp or sn).

.. list-table::
   :header-rows: 1

   * - Net
     - ``sapt_ota_13``
     - ``sapt_ota_13_13``
     - ``sapt_ota_13_24``
     - ``sapt_ota_13_10``
   * - dp, dn
     - 155
     - 169
     - 181
     - 166
   * - c
     - 127
     - 183
     - 230
     - 172
   * - o1p, o1n
     - 49
     - 56
     - 61
     - 55
   * - o2p, o2n
     -
     - 53
     - 90
     - 44
   * - inp, inn
     - 63 to 64
     - 63 to 64
     - 63 to 64
     - 63 to 64

Common-mode feedback
--------------------

Cells ``sapt_cmfb_13``, ``sapt_cmfb_36`` and ``sapt_cmfb_50``, drawn by ``layout/cmfb.tcl``. The script reads the
degeneration length and the finger count of the variant from ``spice/sapt_cmfb.spice``, so the three cells come
from the same code. From left to right a cell holds the sink row, the two feed-forward MIMs and the sense stage.
Six met3 bus lines run along the top of the sink row and on over the MIMs to the sense stage.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers a side
     - Size (um)
   * - ``sapt_cmfb_13``
     - 13
     - 248.1 x 190.2
   * - ``sapt_cmfb_36``
     - 36
     - 413.7 x 190.2
   * - ``sapt_cmfb_50``
     - 50
     - 514.5 x 190.2

Sinks
~~~~~

Every finger (``sapt_cmfb_finger``) is one column at a pitch of 3.6 um: the 0.69 x 164.56 um res_high_po stripe
stands on the vss rail, with the nfet_01v8 sink (W = 4 um, L = 2 um) and the nfet_01v8_lvt cascode (W = 6 um,
L = 1 um) above it. The columns follow the order np, nn, nn, np along the row, so the centroids of the two sides
meet at the row centre (within 1/13 of a pitch for the 13-finger variant, exactly for the others). One dummy column stands at each end of the row, drawn like a finger with every
terminal on vss. Each transistor sits in its own substrate tap ring, and the rings abut along the row, so the
dummy columns tie all of them to vss.

The series path of a finger (stripe, sink, cascode) is joined on met1 inside the column. Each column sends three
met2 risers up to the bus lines, the sink gate to vg, the cascode gate to vc and the cascode drain to its node.
The bus lines are, from the columns up, vg, vc, np, vss, nn and a second vc line. np and nn each lie between two
quiet lines, and vg only borders vc. Every node riser runs up to the nn line, so np and nn cross the same
lines, and the vss line reaches the rail through the two dummy columns.

Feed-forward capacitors
~~~~~~~~~~~~~~~~~~~~~~~

The two 14 x 14 um cap_mim_m3_1 stand side by side right of the sink row, under the bus lines. Each top plate
(np or nn) rises on met4 across all bus lines and meets its own line through a via, so both have the same
length. Each
bottom plate (vg) reaches the vg line through the met4 strip that the generator draws at its edge.

Sense stage
~~~~~~~~~~~

The sense stage is one device row along a routing channel of 19 met2 tracks, one for each net, and every
device pin reaches its track on met1. The stage is turned upside down, so that its channel lies right under the
bus lines with the row below it, and five met4 jumpers of equal length join the np, nn, vg, vc and vss tracks to
their bus lines. The np
and nn tracks have the same length and lie on either side of the vss track, away from vg.

The row holds, from the left:

- The resistor block. Each chain is a group of adjacent 0.69 um stripes joined alternately at the top and bottom
  on met1, with an even count, so both ends face the channel. The chains stand in the order RP1, RA1, RA2, RB2,
  RB1, RP2 and RR.
- The sense quad MA1 (np), MA2 (vref), MB2 (vref) and MB1 (nn), nfet_01v8_lvt W = 8 um, L = 2 um. A gradient
  across the row offsets the two pairs in opposite directions, so the error cancels in the summed currents of
  ds and vg. The degeneration chains follow the same order for the same reason.
- The tails MTA and MTB, the bias diode MB, and the replica devices MN3 and MR.
- The PMOS mirror MP1 and MP2 and the replica mirror MP3 and MP4 in one n-well.

Every device of the row has its own tap ring. The rings abut, and their edges away from the channel are in
line, so a met1 rail along that edge contacts every ring (vss over the NMOS group, vdd over the PMOS group). Each
rail drops to its channel track at the end of its group.

.. list-table::
   :header-rows: 1

   * - Chain
     - Stripes
     - Stripe length (um)
   * - RA1, RA2, RB1, RB2
     - 8 each
     - rdeg / 16 (146.86, 85.25 or 66.77)
   * - RP1, RP2
     - 4 each
     - 156.86
   * - RR
     - 2
     - 109.33
   * - Sink, one a finger
     - 1
     - 164.56

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - np, nn
     - met3
     - Bus lines, left end
   * - vss
     - met1
     - Rail under the sink row, left end
   * - vdd, vref, ib
     - met2
     - Channel tracks, left end

The internal nets vg and vc are labelled on their bus lines as well, for probes.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Total wiring capacitance of each net (to vss and every other net), from ``signoff extract``. The coupling from
np or nn to vg adds to the 403 fF of each feed-forward MIM.

.. list-table::
   :header-rows: 1

   * - Net
     - ``sapt_cmfb_13`` (fF)
     - ``sapt_cmfb_36`` (fF)
     - ``sapt_cmfb_50`` (fF)
   * - np
     - 95
     - 181
     - 234
   * - nn
     - 94
     - 180
     - 233
   * - vg
     - 160
     - 303
     - 390
   * - vc
     - 118
     - 253
     - 336
   * - vref
     - 7.8
     - 7.8
     - 7.8
   * - np or nn to vg
     - 22
     - 27
     - 30

Capacitance that layout adds
----------------------------

The estimates made before drawing (25 fF of strap in each array, 30 fF between cells, 20 to 50 fF on dp and dn,
60 to 100 fF on vg) were far too low. The extracted cells give the figures below, from ``build/extracted``. The
uncompensated part is what no array switch carries.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimate
   * - Array top plate, uncompensated part
     - about 75 fF
     - 25 fF
   * - Node pins of the cells on n1 (Gin, A1 input and damping copy, A2 output, CMFB_50)
     - about 490 fF
     - 65 fF with the wire loads
   * - Node pins of the cells on n2 (A1 output, A2 input, CMFB_13)
     - about 220 fF
     - 65 fF
   * - Mirror gate dp or dn
     - 155 to 181 fF
     - 20 to 50 fF
   * - CMFB sink gate vg
     - 160 to 390 fF
     - 60 to 100 fF

The difference between n1 and n2 (and between n3 and n4) is mostly the larger CMFB and the damping copy. It would
raise Q of each biquad by about 2 %, so the damped nodes use the array variant with two fewer base units. The extra
load on dp and dn adds 0.3 to 0.5 ns of excess delay to each transconductor, which 15 % longer array switches
cover (design notes, "Excess delay and codes on the extracted core").

Keep-outs
---------

The cells keep no halo of their own. When cells are placed next to each other, leave at least 1.4 um above an
array's top edge (capm.11 and met4 spacing to its dummy ring) and 1.3 um between an n-well at the side of a
transconductor and another n-well (nwell.2a). Magic's full rules find these, and the KLayout deck does not.

Biquad A
--------

Cell ``sapt_biquad_a`` is drawn by ``layout/biquad_a.tcl``. The script reads the GDS of the drawn leaf cells
from ``build/layout`` after ``gds readonly true``, so their layers stay exactly as drawn, places them under the
schematic's instance names and joins their pins with explicit wires. You build it with
``make build/layout/sapt_biquad_a.gds``, which needs the leaf cells first. The cell is 1661.1 x 320.5 um, DRC
clean, and matches ``spice/sapt_biquad_a.spice`` (1652 devices, 20 ports).

Floorplan
~~~~~~~~~

The four arrays stand in a row at the left, and the transconductors and CMFBs follow in a second row to the
right, 10 um apart. The arrays of a node pair are 4 um apart and mirror images of each other, so their
collectors face each other across the gap. Every array is upside down, which puts the end of its top-plate bus
near the upper edge, and the arrays are aligned with the top of the transconductors. In the cell, x is measured
from the left edge, and y = 0 is the origin height of the transconductors and CMFBs.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Orientation
     - x (um)
   * - ``xc2p``, ``xc2n``
     - ``sapt_cap_array``
     - 180 (p), upside down (n)
     - 0 to 113.4, 117.4 to 230.8
   * - ``xc1p``, ``xc1n``
     - ``sapt_cap_array_damped``
     - 180 (p), upside down (n)
     - 240.8 to 364.8, 368.8 to 492.8
   * - ``xgin``
     - ``sapt_ota_13``
     - as drawn
     - 502.8 to 607.8
   * - ``xa1``
     - ``sapt_ota_13_24``
     - as drawn
     - 617.8 to 754.6
   * - ``xa2``
     - ``sapt_ota_13_13``
     - as drawn
     - 764.6 to 873.5
   * - ``xcm1``
     - ``sapt_cmfb_50``
     - as drawn
     - 883.5 to 1398.0
   * - ``xcm2``
     - ``sapt_cmfb_13``
     - as drawn
     - 1408.0 to 1656.1

The row of arrays leaves about 155 um of empty height below it, which only the bit-line joins and the vss spines
cross, so about 15 % of the cell is empty there.

Integrating nets
~~~~~~~~~~~~~~~~

The nodes run on metal5 above every cell, 1.6 um wide. Each pair lies between two vss shields, so both of its
lines have the same neighbours. Both lines of a pair are drawn equally long, each starting at its own array. They
are 4.4 um apart, wider than the 1.6 um that the kit allows, because the coupling between them counts twice for a
differential signal.

.. list-table::
   :header-rows: 1

   * - Line, from the bottom
     - y (um)
   * - vss shield
     - 283.9
   * - ``n1n``, ``n1p``
     - 287.5, 293.5
   * - vss shield
     - 297.1
   * - ``n2n``, ``n2p``
     - 300.7, 306.7
   * - vss shield
     - 310.3

The transconductor and CMFB pins reach their lines on metal4 risers 0.5 um wide that end in a via4. The
connections are placed as follows (x in the leaf cell's own coordinates).

- Transconductor outputs take a via3 on their channel track, o1p at x = -20, o1n at 20, o2p at 26 and o2n at
  -26. The transconductors have no other metal4 outside x = -10.6 to 10.6 um.
- Transconductor inputs leave through the metal4 strip along the bottom plate of their own input capacitor
  (x = 2.33 for inp, -2.33 for inn). The metal1 gate lines lie under the pair's metal2 buses and inside the vss
  ring, so no via stack reaches them.
- CMFB np and nn take a via3 at the left end of their bus lines (x = 0.6 and 2.4).
- The top plate of an array is reached on metal5. Its metal4 bus is closed by the vss metal4 of the dummy
  column, so a via4 pad sits just below the left end of the bus and a metal5 riser leaves over the dummy row.

The shields are tied to vss by one via stack and a metal4 riser 7.5 um left of ``xgin``.

Bit lines and supplies
~~~~~~~~~~~~~~~~~~~~~~

The metal3 collectors of ``vp`` and ``b0`` to ``b4`` are extended down past the arrays, where six metal4 lines
(y = 161.2 for ``vp`` down to 156.2 for ``b4``, 1 um pitch) join all four arrays.

The vss line (metal1, 4 um wide, y = -6 to -2) runs along the whole bottom edge. The left spine of every array
drops to it on metal1, and the transconductors and CMFBs join it with metal1 stubs. The vdd line (metal3, 4 um
wide, y = 278.9 to 282.9) runs from ``xgin`` to the right edge, on metal3 because it is about 1.2 mm long. The
transconductor rails rise to it with metal1 stubs and two via stacks each, and the CMFB vdd tracks leave at the
right edge of each CMFB and rise on metal2.

A metal3 line at y = 200 over the CMFBs joins the two vref tracks. The ib tracks of the CMFBs rise on metal3 and
then on metal4 to the top edge. The ib line of each transconductor is taken at its left end through a via1 and
runs on metal2 to the bottom edge, in the gap left of the cell.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``vdd``
     - met3
     - right end of the vdd line
   * - ``vss``
     - met1
     - left end of the vss line
   * - ``inp``, ``inn``, ``n3p``, ``n3n``
     - met4
     - upper ends of their risers at the top edge
   * - ``vref``, ``ib_cm1``, ``ib_cm2``
     - met4
     - upper ends of their risers at the top edge
   * - ``ib_gin``, ``ib_a1``, ``ib_a2``
     - met2
     - lower ends of their lines at the bottom edge
   * - ``n2p``, ``n2n``
     - met5
     - left ends of their bus lines
   * - ``vp``, ``b0`` to ``b4``
     - met4
     - left ends of the bit lines, under ``xc2p``

Leaf pins
~~~~~~~~~

The script finds the port labels of the leaf cells with ``findlabel`` and takes the rails, tracks, bus lines
and collectors from them. A few taps are offsets that the labels do not give: the input-capacitor strips at
x = ±2.33 from y = 63.76, the transconductor ib line at x = -36.3, the vref and ib taps of the CMFBs (1.2 um and
5.4 um right of their labels) and the nn tap (1.8 um right of its label). If you move one of these in a leaf
script, change ``layout/biquad_a.tcl`` with it and rerun the checks.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

Total capacitance of each net in ``build/extracted/sapt_biquad_a.spice``, coupling to every other net included,
against the sum of the same pins in the leaf cells' own extracted netlists (fF). The MIMs are devices and are
not part of these figures.

.. list-table::
   :header-rows: 1

   * - Net
     - Assembly
     - Leaf cells
     - Added
   * - ``n1p``, ``n1n``
     - 993, 990
     - 855, 855
     - 138, 136
   * - ``n2p``, ``n2n``
     - 816, 814
     - 600, 600
     - 216, 214
   * - ``vp``
     - 601
     - 541
     - 59
   * - ``b0`` to ``b3``
     - 691 to 763
     - 612 to 683
     - 79 to 80
   * - ``b4``
     - 687
     - 638
     - 50

The n2 lines are longer, because ``xc2p`` and ``xcm2`` stand at the two ends of the cell. About two thirds of
what is added goes to vss (the shields and the cells below), and the coupling within a pair grows by 22 fF for
n1 and 49 fF for n2. The assembly therefore narrows the wiring difference between n1 and n2 from 255 fF in the
leaf cells to 177 fF. Without the shields the two lines of a pair differed by 15 to 17 fF, because ``n1p`` lay
next to ``n2n`` and ``n1n`` above the vdd line. With them they differ by 3 fF or less.
