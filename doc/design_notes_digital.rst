Design notes: logic, detector, DAC slice and power switch
=========================================================

Figures below are from the schematic (std-cell SPICE and kit models), run in
runs/digital/ with ngspice 45.

Transient accuracy of the std-cell flops in ngspice
---------------------------------------------------

The synthesized sequencer first simulated wrongly at tt. With
``.option method=gear``, default tolerances and a 2 ns maximum step, both
synchronizer flops changed state on the first clock edge after PD fell, and
the counter flops toggled on the falling edge of the gated clock. The same
netlist behaved correctly with a 0.1 ns maximum step, so the fault was
numerical and not a race in the logic (runs/digital/seq/dbg.sp against
dbg2.sp).

The PFD of the detector failed in the same way with a 0.5 ns step and default
tolerances (runs/digital/blocks/active_tt.sp, first version). DN stayed high
for the whole run because the self-timed reset pulse, about 0.5 ns wide, was
stepped over. A 0.02 ns step showed a clean reset (pfd_dbg.sp).

The fix is ``.option method=gear reltol=1e-4`` with a 0.5 ns maximum step. It
gave the correct sequence in 70 s for 4.5 us of the sequencer at tt
(seq/dbg_a.sp). Adding ``trtol=1`` alone did not help (seq/dbg_t.sp), and trap
with a 0.2 ns step was correct but twice as slow (seq/dbg_b.sp). Any bench
that contains the sequencer, detectors or slices must use the tighter
tolerance. A bench that shows a PFD stuck at one output should be rerun with
a smaller step before the circuit is suspected.

Decks that run twice
--------------------

A deck with both a ``.tran`` line and a ``run`` command in its ``.control``
block runs the transient twice under ``ngspice -b``. The measures are printed
after the first pass, and the second pass doubles the run time. The decks in
runs/digital/ are therefore started as ``ngspice DECK.sp < /dev/null`` with
``quit`` at the end of the control block.

PFD start-up phase in the block testbench
-----------------------------------------

In the first detector and slice testbench the ring phases were offset by
+200 ns, but RST was released between a PHP edge and the next PHM edge. The
PFD saw PHM first and reported the phase as -1133 ns, so DN was high for most
of each ring period. This is correct PFD behaviour. In the loop both rings
start in phase when RINGRST is released, and a block testbench must release
RST where PHP leads (active.sp.in releases it at 1.7 us).

Supply dip behind the header
----------------------------

The first header was 20 um wide (nf=4). It passed 228 uA at 50 mV drop at tt
and 177 uA at ss_cold, and leaked 0.56 nA at ff_hot with VDDG at 0 V
(runs/digital/blocks/header_*.sp). With seven detectors and slices on VDDG at
tt, the mean drop was only 0.45 mV, but VDDG dipped by 233 mV on the CLK edges
(blocks/seven_tt.sp). A 1 pF MIM capacitor from VDDG to VDD reduced the dip to
163 mV only (seven_decap_tt.sp), because the edge current lasts about 100 ps.
The header was widened to 80 um (nf=16) instead. The dip fell to 95 mV and the
mean drop to 0.11 mV (seven_w80_tt.sp), and the off leakage at ff_hot rose to
2.2 nA (header_w80_ff_hot.sp).
