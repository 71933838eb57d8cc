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

Cells ``sapt_cap_array`` and ``sapt_cap_array_n4``. Each unit is a square cap_mim_m3_1 with its triode
nfet_01v8 switch placed beside its bottom plate, so a unit is one tile and every branch of weight w is w equal tiles.
The tiles form a rectangular array, placed common-centroid by bit: the 16 units of bit 4 and the 8 of bit 3 are
spread symmetrically about the array centre, bits 0 to 2 sit near the centre, and the base units fill the rest.
A ring of dummy tiles (MIM and switch with every terminal on vss) surrounds the array, so every active tile has
the same neighbours.

The top plate (the integrating node ``top``) is strapped on met4 across the whole array. The bottom plates stay on
met3 and drop to their own switch drain. The gate lines ``vp`` and ``b0`` to ``b4`` run on met2 along the switch
rows and leave at one edge, where the level above joins them.

The unit side and the number of base units are parameters of the script. The n4 variant has a shorter base for
the ADC load, a part unit with a proportionally longer switch, and switches of L = 1.62 um.

Transconductors
---------------

Cells ``sapt_ota_13`` (Gin and B2), ``sapt_ota_13_13`` (A2), ``sapt_ota_13_24`` (A1) and ``sapt_ota_13_10`` (B1).
The core is the same in every variant. The input pair is two 40-finger devices interdigitated in one row
(ABBA per finger pair), with dummy fingers at both ends. The two ten-finger tails, the bias diode and its copy sit in
one NMOS row below, interleaved the same way. The degeneration resistor XRG and the tail resistors are stripes
between the two rows. The two 100 fF overlap-cancelling MIMs sit above the pair.

Each output leg (res_high_po stripe, copy PMOS and cascode PMOS) is one column, and all legs of one side stand
in one PMOS row: the 13 diode legs and every copy of that side interleaved, so the centroid of each copy
coincides with that of its diode legs. The row ends in one dummy leg on each side. The diode gate net (dp or dn)
and the cascode gate net (c) run along the row on met2.

Common-mode feedback
--------------------

Cells ``sapt_cmfb_13``, ``sapt_cmfb_36`` and ``sapt_cmfb_50``. The sense stage is the same in every variant except
its degeneration length. Its two differential-difference pairs are placed common-centroid (the four inputs np,
nn and the two vref devices in one row), the PMOS mirror beside them, and the two 14 um MIM feed-forward capacitors
between the sense stage and the sinks. Each sink side is a row of unit fingers (nfet_01v8 W = 4 um, cascode
nfet_01v8_lvt W = 6 um and a 0.69 um res_high_po stripe), 13, 36 or 50 a side, with the two sides interleaved
finger by finger and a dummy finger at each end.

Capacitance that layout adds
----------------------------

Estimated before drawing, from the kit's metal capacitances (met4 over substrate about 0.03 fF/um2 and
0.04 fF/um of fringe, met2 about 0.04 fF/um2 and 0.05 fF/um).

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - What it is
   * - Each integrating node, inside the array
     - 25 fF
     - met4 strap over the array
   * - Each integrating node, between cells
     - 30 fF
     - about 300 um of met3 or met4 from the transconductors and CMFB to the array
   * - Each MIM bottom plate
     - 1.4 fF per unit
     - met3 plate to substrate, on the switched side, so it is compensated
   * - Mirror gate dp or dn
     - 20 to 50 fF
     - met2 along a row of up to 51 legs
   * - CMFB sink gate vg
     - 60 to 100 fF
     - met2 along a row of up to 50 fingers

These estimates are replaced by the extracted figures as each cell is drawn.
