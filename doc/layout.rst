Front-end core layout
=====================

The front-end core (cell ``frontend``) is drawn in Magic by ``layout/frontend.tcl``. The script
places every device from the kit's own generators (``magic::gencell_makecell`` on the
``sky130::`` device procedures), draws the wells, taps and wiring itself and labels every port on
metal in the top cell. ``make layout`` runs it headless from an empty ``build/layout`` and writes
``frontend.gds`` and ``frontend.mag`` there. The core measures 205.0 um by 98.7 um
(20,234 um\ :sup:`2`).

.. image:: layout.png
   :width: 100%

Floorplan
---------

The capacitor array fills the lower part of the core. Above it run the met3 buses of the four
gate nodes, and above those the transistors sit in three rows.

.. list-table::
   :header-rows: 1

   * - row (bottom to top)
     - contents
   * - capacitor array
     - 216 active cap_mim_m3_1 units (W = L = 4 um) in 9 rows of 24, inside a ring of 70 dummies
   * - gate buses
     - GNP, GNM, GPP, GPM on met3, with the VBN and VBP buses between them and the transistors
   * - core row
     - the n-gate pseudoresistors and reset switches in a deep n-well on the left, the Gm nMOS
       (P M M P) and MDUMMY in the middle, the p-gate pseudoresistors and switches in a second deep
       n-well on the right
   * - input row
     - 16 pfet_01v8_lvt (W = 1 um, L = 4 um) in their own n-well on TAIL, ordered P M M P four times
   * - tail row
     - 16 pfet_01v8 (W = 2 um, L = 4 um) in an n-well on VDD

The pseudoresistor and switch sizes and the number of back-to-back pairs in each gate node's chain
are variables at the top of the script (``pseudo_w``, ``pseudo_l``, ``pseudo_pairs``,
``switch_w``, ``switch_l``). The deep n-well blocks grow with them, and the array and Gm rows
stay as they are.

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

Wells and taps
--------------

Each pseudoresistor block is an isolated p-well in a deep n-well. A p-tap ring on the block's bias
(VBN or VBP) surrounds the devices, and an n-well ring 2 um wide with an n-tap ring on VDD
encloses the deep n-well by 0.5 um outside and 1.5 um inside. The pMOS input row has its own
n-well, tapped to TAIL along its top edge, and the tail row an n-well on VDD. The Gm nMOS and
MDUMMY sit in the substrate, tapped to VSS along the top of the row, and only VSS taps the
substrate.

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
     - horizontal buses of every row, the INP and INM buses
   * - met4
     - top plates, the dummy ring, trunks between rows (GPP, GPM, IOP, IOM, TAIL) and VDD to the
       deep n-well rings
   * - met5
     - gate node straps over the array columns

The gate nodes run on met5 straps over their own units and on met3 buses between the array and the
transistors. The VBN and VBP buses lie between the gate buses and the core row, which keeps the
reset clock and the Gm outputs one bus away from the gate nodes. No DAC line runs on a layer
above the bottom plates.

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
     - 265 devices and 47 ports match
   * - extracted wiring capacitance, whole core
     - 2326 fF
   * - extracted wiring capacitance on GNP, GPP, GNM, GPM
     - 189, 222, 198, 208 fF
   * - of which to the node's own bottom-plate nets
     - 115, 117, 117, 117 fF
   * - gate node capacitance at tt, 10 kHz (GNP, GPP, GNM, GPM)
     - 2140, 2139, 2149, 2126 fF
   * - planted fault (frontend_dac_unit)
     - caught by LVS
   * - core_noise (limit 30 uVrms) at tt, ss_cold, ff_hot
     - 14.86, 16.73, 16.53 uVrms, but no run is accepted (see below)

DRC, LVS, the wiring figure and the fault come from ``signoff run signoff/frontend.toml -j 2``,
which ends in SIGNOFF OPEN with only the spec group open. The split of each gate node's wiring
comes from the coupling capacitors of its netlist (``build/signoff/frontend/netlists/frontend.spice``). About 2.1 fF of fringe between the plates of
each unit lies outside the MIM model, and it is alike on Cin, DAC and recentring units, so it adds
to every unit and leaves their ratio as drawn. The kit's MIM model gives 34.4 fF for one unit at
typical (2 fF/um\ :sup:`2` on 4.15 um by 4.15 um), 1860 fF for the 54 units of a gate node.

The gate node capacitance was read from the tt deck that ``signoff sim signoff/frontend.toml
core_noise --corner tt`` writes, with an AC current of 1 A into each gate node in turn, the input
source at zero and the capacitance taken from the imaginary part of the node's admittance at
10 kHz. It includes the Gm gate capacitance with its Miller part into the ring load.

The core_noise figures are the ``input_noise_uvrms`` lines of the bench logs on the extracted
netlist. Signoff takes no value from them for two reasons in benches/noise.sp. The pseudoresistor
share names schematic instances (``xfrontend.xmrnp_a`` and the others), which the extracted netlist
does not hold, so ngspice reports an error at every corner. At ss_cold the operating point also
fails (gmin and source stepping both fail), and the transient operating point leaves a gate node
41 mV from its bias, above the bench's 1 mV check. The same bench converges on the schematic. On
the same deck with only the schematic's transistors of the core (its MIM units removed) the
operating point fails as well, while the extracted transistors alone converge, so the failure
follows the makeup of the netlist and not a drawn difference.

Planted fault
-------------

``tests/faults/frontend_dac_unit.patch`` leaves the slice-3 DAC unit between GNP and A_P3 out of
the array. It is listed in ``signoff/frontend.toml`` with ``build = "make layout"`` and must fail
LVS. On a copy of the repository, ``patch -p1`` and ``make layout`` followed by ``signoff extract
signoff/frontend.toml frontend`` report 75 of 76 capacitor groups and the port A_P3 short of one
bottom plate.
