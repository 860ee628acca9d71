Front-end core layout
=====================

The front-end core (cell ``frontend``) is drawn in Magic by ``layout/frontend.tcl``. The script
places the Gm transistors and the MIM units from the kit's own generators
(``magic::gencell_makecell`` on the ``sky130::`` device procedures), draws the thick-oxide
pseudoresistors and reset switches, the wells, taps and wiring itself and labels every port on
metal in the top cell. ``make layout`` runs it headless from an empty ``build/layout`` and writes
``frontend.gds`` and ``frontend.mag`` there. The core measures 194.8 um by 109.6 um
(21,350 um\ :sup:`2`).

.. image:: layout.png
   :width: 100%

The picture shows the core before MSPPB and MSPMB were drawn (see Pseudoresistors and reset
switches) and has not been made again.

Floorplan
---------

The capacitor array fills the lower part of the core. Above it run the met3 buses of the four
gate nodes with VSS lines between them, and above those the transistors sit in three rows.

.. list-table::
   :header-rows: 1

   * - row (bottom to top)
     - contents
   * - capacitor array
     - 216 active cap_mim_m3_1 units (W = L = 4 um) in 9 rows of 24, inside a ring of 70 dummies
   * - gate buses
     - GNP, GNM, GPP, GPM on met3 with a VSS line between each two, and the VBN and VBP buses
       between them and the transistors
   * - core row
     - the n-gate pseudoresistors and reset switches in a deep n-well on the left, the Gm nMOS
       (P M M P) and MDUMMY in the middle, the pMOS halves of the p-gate reset switches in an n-well
       on VBP, and the p-gate pseudoresistors and nMOS switches in a second deep n-well on the right
   * - input row
     - 32 pfet_01v8_lvt (W = 1 um, L = 4 um) in their own n-well on TAIL, ordered P M M P eight
       times, with the GPP and GPM buses and a VSS line between them below the row
   * - tail row
     - 15 pfet_01v8 (W = 2 um, L = 4 um) in an n-well on VDD

The pseudoresistor and switch sizes and the number of back-to-back pairs in each gate node's chain
are variables at the top of the script (``pseudo_w``, ``pseudo_l``, ``pseudo_pairs``,
``switch_w``, ``switch_l``). The deep n-well blocks grow with them, and the array and Gm rows
stay as they are.

Pseudoresistors and reset switches
----------------------------------

The pseudoresistors and reset switches are nfet_g5v0d10v5 (thick oxide). They are drawn by the
script itself rather than by the kit's generator, so that devices can share diffusion. Each deep
n-well block holds one straight diffusion strip, 0.42 um wide, with the chains of both sides
mirrored about a shared bias contact in the middle:

.. code-block:: text

   bias | B | R | A | G | S | bias | S | G | A | R | B | bias
          P side                        M side

Here S is the reset switch (L = 0.5 um, gate VGRST), A and B are the pseudoresistor pair
(L = 15 um each, gates on R), G is the gate node and bias is VBN or VBP. The switch and
pseudoresistor A of a gate node share one drain diffusion, whose contact sits at the minimum
licon to gate spacing of 0.055 um (licon.11). The gate node's diffusion is thus 0.28 um by
0.42 um (0.118 um\ :sup:`2`), which Magic's extraction splits evenly between the two devices.

The gates of A and B are joined by a poly bridge above the R contact and tied to it on local
interconnect, so R needs no metal. The two switch gates are bridged above the middle contact and
taken up to the VGRST bus on met2. The gate node contact drops on met2 straight to its bus below
the block, and the middle bias contact drops to the VBN or VBP bus.

The thick-oxide marker (HVI) covers the strip and its poly and stops at least 0.2 um short of the
p-tap ring (hvdifftap.23 asks for 0.18 um). It is written as the ``MASKHINTS_HVI`` property of a
subcell that holds the strip (``frontend_thick_n`` and ``frontend_thick_p``). Magic 8.3.629 writes
only the first rectangle of a cell's mask hint, so each block has its own subcell. The p-tap ring
and the n-well ring stay outside the marker as 1.8 V taps.

Capacitor array
---------------

The unit pitch is 7.2 um by 5.7 um, set by the 1.2 um bottom-plate spacing (capm.2b) and the
1.34 um MIM to unrelated metal3 spacing (capm.11). Every unit, active or dummy, is the same
generated cell, so each sees the same neighbours.

Each gate node owns six whole columns, placed by the pattern GNP GPP GNM GPM GPM GNM GPP GNP,
repeated three times from left to right. Every node's columns are therefore mirrored about the
vertical axis, and since they run the full height, about the horizontal axis too, so all four gate
nodes have their centroid at the array centre. The P and M columns alternate, so a gradient in
either direction reaches both sides alike.

In each row, one mirrored pair of each node's columns carries DAC or recentring units and the other
four columns carry Cin units (INP for side P, INM for side M). The pair in use changes from row to
row, so these units spread over all six columns.

.. list-table:: Non-Cin units in each row (columns counted from 0 on the left)
   :header-rows: 1

   * - row
     - columns of GNP, GPP, GNM, GPM
     - side P (left, right)
     - side M (left, right)
   * - 0
     - 0/23, 1/22, 2/21, 3/20
     - R_P0, R_P1
     - R_M1, R_M0
   * - 1
     - 7/16, 6/17, 5/18, 4/19
     - A_P0, B_P0
     - B_M0, A_M0
   * - 2
     - 8/15, 9/14, 10/13, 11/12
     - A_P1, B_P1
     - B_M1, A_M1
   * - 3
     - 0/23, 1/22, 2/21, 3/20
     - A_P2, B_P2
     - B_M2, A_M2
   * - 4
     - 7/16, 6/17, 5/18, 4/19
     - A_P3, B_P3
     - B_M3, A_M3
   * - 5
     - 8/15, 9/14, 10/13, 11/12
     - A_P4, B_P4
     - B_M4, A_M4
   * - 6
     - 0/23, 1/22, 2/21, 3/20
     - A_P5, B_P5
     - B_M5, A_M5
   * - 7
     - 7/16, 6/17, 5/18, 4/19
     - A_P6, B_P6
     - B_M6, A_M6
   * - 8
     - 8/15, 9/14, 10/13, 11/12
     - R_P2, R_P3
     - R_M3, R_M2

Every gate node thus holds 36 Cin, 14 DAC and 4 recentring units. Its DAC units sit two to a row in
rows 1 to 7 and its recentring units two to a row in rows 0 and 8, each pair mirrored about the
vertical axis, so the centroids of its Cin, DAC and recentring units all fall on the array centre.
The A and B units of one slice on one gate node lie in one row, mirrored about the vertical axis.
The two gate nodes of a side sit in adjacent columns, so a DAC line's units on GNP and GPP are
neighbours.

The top plates connect on met4 and a met5 strap runs up each column to its gate node's bus. The
bottom plates drop through via2 to six met2 tracks under their own row (INP, two side-P lines, two
side-M lines, INM). The tracks lie under the bottom plates, which shield them from the gate nodes
above. Side-P tracks leave on the left and side-M tracks on the right. The INP and INM tracks meet
on a met3 bus at each side, and each DAC and recentring line ends in its port label on met2. The
dummies have both plates joined on met4 and a met4 ring ties them to VSS through a substrate tap,
so LVS drops them as shorted devices.

The p-gate reset switches also have a pMOS half (MSPPB and MSPMB, pfet_g5v0d10v5, W = 0.42 um,
L = 0.5 um, gate on VGRST_B), because the nMOS alone has too little gate drive to pull a gate
node down from VDD to VBP at fs and -40 C. Both pMOS share one strip, GPP | VGRST_B | VBP |
VGRST_B | GPM, in an n-well on VBP between MDUMMY and the p-gate block, which sits 4.5 um from
it (nwell.7) and moved 2.55 um to the right for it. The well on VBP leaves the drain junctions at
zero bias when the gate nodes sit at VBP, as the p-well of the nMOS switches does.

Wells and taps
--------------

Each pseudoresistor block is an isolated p-well in a deep n-well, which sets the thick-oxide
devices' body at VBN (n gates) or VBP (p gates). A p-tap ring on the block's bias surrounds the
strip, and an n-well ring 2 um wide with an n-tap ring on VDD encloses the deep n-well by 0.5 um
outside and 1.5 um inside. The pMOS input row has its own n-well, tapped to TAIL along its top
edge, the pMOS reset switches an n-well tapped to VBP, and the tail row an n-well on VDD. The Gm nMOS and MDUMMY sit in the substrate, tapped to
VSS along the top of the row, and only VSS taps the substrate.

Wiring
------

.. list-table::
   :header-rows: 1

   * - layer
     - use
   * - met1
     - device contacts and tap straps
   * - met2
     - vertical drops from each terminal to its bus, and the array's bottom-plate tracks
   * - met3
     - horizontal buses of every row, the VSS lines between the gate buses, the INP and INM buses
   * - met4
     - top plates, the dummy ring, trunks between rows (GPP, GPM, IOP, IOM, TAIL), VDD to the
       deep n-well rings and two VSS trunks
   * - met5
     - gate node straps over the array columns

The gate nodes run on met5 straps over their own units and on met3 buses between the array and the
transistors. The four gate buses are 0.3 um wide on a 1.8 um pitch, and a VSS line 0.6 um wide
runs between each two of them. Below the input row, the GPP and GPM buses have a VSS line between
them as well. Two met4 trunks tie the VSS lines to the VSS bus above the core row and to the dummy
ring. The VBN and VBP buses lie between the gate buses and the core row, which keeps the reset
clock and the Gm outputs one bus away from the gate nodes. No DAC line runs on a layer above the
bottom plates.

Every generated transistor of 1 um or longer has a gate contact on the bus side only, because the
kit's second poly head would add field capacitance to the gate node. MDUMMY keeps both contacts.

Every fF on a gate node that is not a Cin, DAC or recentring unit lowers the loop gain, so the
wiring of the gate nodes is kept short and thin. The VSS lines cost some capacitance to VSS in
exchange for the coupling between the gate buses. The remaining coupling of about 11 fF between
GNP and GPP, GPP and GNM, and GNM and GPM lies in the array itself, whose columns of these pairs
are neighbours. Gate nodes whose columns never touch couple by less than 4 fF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - label
   * - INP, INM
     - met3 bus on the left and right side of the array
   * - A_P0 to B_P6, R_P0 to R_P3
     - met2 track ends on the left of the array
   * - A_M0 to B_M6, R_M0 to R_M3
     - met2 track ends on the right of the array
   * - VSS, IOP, IOM, VGRST, VGRST_B
     - met3 buses above the core row
   * - VBN, VBP
     - met3 buses below each deep n-well block
   * - VDD, VBT
     - met3 buses above and below the tail row

Verification
------------

.. list-table:: Results of the drawn core
   :header-rows: 1

   * - check
     - result
   * - DRC (KLayout deck and Magic full rules)
     - no violation
   * - LVS
     - 282 devices and 47 ports match
   * - extracted wiring capacitance, whole core
     - 2373 fF
   * - gate node capacitance at tt, 10 kHz (GNP, GPP, GNM, GPM), before MSPPB and MSPMB
     - 2133, 2185, 2140, 2180 fF
   * - planted fault (frontend_dac_unit)
     - caught by LVS
   * - core_noise (limit 30 uVrms) at tt, ss_cold, ff_hot
     - 13.63, 12.29, 17.44 uVrms

.. list-table:: Extracted wiring capacitance of each gate node before MSPPB and MSPMB (fF)
   :header-rows: 1

   * - to
     - GNP
     - GPP
     - GNM
     - GPM
   * - the node's own bottom-plate nets
     - 114.2
     - 110.7
     - 110.6
     - 116.0
   * - VSS
     - 44.2
     - 60.8
     - 47.5
     - 66.7
   * - the other gate nodes
     - 12.7
     - 26.1
     - 22.7
     - 15.1
   * - anything else
     - 10.6
     - 33.3
     - 7.7
     - 26.5
   * - total
     - 181.8
     - 231.0
     - 188.5
     - 224.2

DRC, LVS, the wiring figure, core_noise and the fault come from ``signoff run
signoff/frontend.toml -j 1`` with MSPPB and MSPMB drawn (SIGNOFF PASS, 453 s). The pMOS switches
added 1.7 fF of wiring to GPP and 2.4 fF to GPM (232.7 and 226.6 fF in all). The gate node
capacitances and the split below were read before they were drawn and have not been read again. The split of each gate node's wiring sums the coupling capacitors of
its netlist (``build/signoff/frontend/netlists/frontend.spice``). A node's own bottom-plate nets
are INP, A_P0 to B_P6 and R_P0 to R_P3 for GNP and GPP, and the M nets for GNM and GPM. Between
gate nodes, GNP to GPP gives 11.1 fF, GPP to GNM 11.1 fF, GNM to GPM 10.6 fF and GPP to GPM
3.8 fF, and every other pair less than 1 fF. Most of the rest on GPP and GPM is TAIL (23.6 and
19.5 fF), from the 16 input gates of each side over their n-well. GNP carries 8.9 fF to VDD, VBN
and VBP, since its bus lies next to the bias buses and over the n-well rings of the deep n-well
blocks.

About 2.1 fF of fringe between the plates of each unit lies outside the MIM model, and it is alike
on Cin, DAC and recentring units, so it adds to every unit and leaves their ratio as drawn. The
kit's MIM model gives 34.4 fF for one unit at typical (2 fF/um\ :sup:`2` on 4.15 um by 4.15 um),
1860 fF for the 54 units of a gate node.

The gate node capacitance was read from the tt deck that signoff writes for core_noise
(``build/signoff/frontend/spec/core_noise/tt/run.sp``), with an AC current of 1 A into each gate
node in turn, the input source at zero and the capacitance taken from the imaginary part of the
node's admittance at 10 kHz. It includes the Gm gate capacitance with its Miller part into the
ring load. GPP and GPM carry the gates of 16 input units each.

The core_noise figures are the bench's ``input_noise_uvrms`` on the extracted netlist. Every
corner holds its gate nodes within 0.001 mV of their bias in the operating point. At ss_cold the
later frozen-ring runs of the bench need ngspice's transient fallback, which signoff notes.

Planted fault
-------------

``tests/faults/frontend_dac_unit.patch`` leaves the slice-3 DAC unit between GNP and A_P3 out of
the array. It is listed in ``signoff/frontend.toml`` with ``build = "make layout"`` and must fail
LVS. On a copy of the repository, ``patch -p1`` and ``make layout`` followed by ``signoff extract
signoff/frontend.toml frontend`` report 75 of 76 capacitor groups and the port A_P3 short of one
bottom plate.

Extracted core in the channel benches
-------------------------------------

signoff/wintone.toml simulates the frontend from this extraction in every bench. The model bench
(``signoff sim signoff/wintone.toml model --corner CORNER --samples 0``) gives, with no mismatch:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - loop gain, extracted (schematic)
     - 0.620 (0.643)
     - 0.664 (0.691)
     - 0.672 (0.703)
   * - block slope against s_nom (%)
     - -0.87
     - -0.58
     - -0.56
   * - control-current offset at zero input (nA)
     - 23.8
     - 26.8
     - 28.2

The gate-node wiring outside the units lowers the loop gain by about 4%, which leaves 0.02 above
the 0.6 bound at ss_cold. The block slope falls because the DAC lines under the bottom plates add
more coupling to the gate nodes for each unit than the INP and INM nets do. The offset of a part
with no mismatch comes from the layout: the P and M gate nodes do not see the same coupling to
VGRST and their other neighbours (the "anything else" column above), so the VG reset's release
kicks them apart by about 2 mV. The trim DAC (129 nA full scale) absorbs it, and the offset_trim
row holds it under 100 nA with mismatch. Routing VGRST and the neighbouring nets with equal coupling
to both sides would remove it.
