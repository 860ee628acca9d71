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

Wake-up sequencer
-----------------

PD sets a two-stage synchronizer asynchronously, and cycle 0 is the rising
CLK edge on which the second stage lets go, two edges after PD falls. A
``dlclkp_1`` clock gate passes rising edges 1 to 40 to the counter and holds
every later one. The release cycles are localparams of rtl/sequencer.sv, and
the benches read them from there.

The sequencer has no power-on reset, so PD must be high while VDD comes up,
or be pulsed high once before the first wake-up. PD is its only reset, and
the synchronizer, counter, release flags and VALID flop come up in whatever
state the supply ramp leaves them. A sequencer that comes up awake with VALID
high and VGRST held keeps the clock gate closed, so the counter never
advances and the channel never converts while PD stays low. One PD pulse
clears that state.

=========  =======  ====================================================
cycle      edge     event
=========  =======  ====================================================
0          rising   EN, PWREN and BOOST high, VGRST and RINGRST held
16         rising   BOOST low (``BOOST_END``)
24         rising   VGRST released (``VGRST_RELEASE``)
25         rising   RINGRST released (``RINGRST_RELEASE``)
40.5       falling  VALID high, counter clock stopped (``VALID_AT`` = 40)
=========  =======  ====================================================

VALID also opens the output isolation on DP and DM. It comes from a
``dfrtn_1`` on the falling edge of the gated clock, which is the edge on
which DP and DM move, so the host never captures on the edge that opens the
isolation. When VALID rose on rising edge 41, that capture read zero and
biased every averaged level by 1/64. ``VALID_AT`` is therefore the rising
edge after which VALID rises, half a cycle later, and it stays an integer
so that ``channel.sequencer_parameters()`` can read it. GATE falls with
VALID, while CLK is low and the latch of the clock gate is open. The gated
clock is already low then, so rising edge 41 never reaches the counter.

The RTL testbench (tests/cases/sequencer_tb.sv) checks every output 100 ns
after each rising and each falling edge, and counts the rising edges of the
gated clock. The sequencer_cycles bench reads release cycles in half cycles.
An output's cycle is that of the last rising edge before its crossing of half
the supply, plus a half when a falling edge lies between the two. VALID is
due at 40.5, so a VALID on the capture edge reads 40 and counts as an error.
The synthesized netlist released every output on its own edge at the three
corners (``signoff sim signoff/wintone.toml sequencer_cycles --corner
CORNER``, runs in runs/sequencer/). VALID crossed half the supply 0.47 ns after the falling
edge at tt, 0.78 ns at ss_cold and 0.35 ns at ff_hot.

=========  ============  =====  =====  =======  =====  =======
corner     cycle_errors  BOOST  VGRST  RINGRST  VALID  CPU (s)
=========  ============  =====  =====  =======  =====  =======
tt         0             16     24     25       40.5   305
ss_cold    0             16     24     25       40.5   305
ff_hot     0             16     24     25       40.5   316
=========  ============  =====  =====  =======  =====  =======

Sequencer current
-----------------

The full-transistor channel runs the sequencer in Icarus, so
``sequencer_bench.active_current_ua()`` adds its current from a run of the
transistor sequencer alone at the same corner. PD is high while the supplies
ramp and falls at 1 us, and CLK comes through a ``clkbuf_2``. The clock and
PD drivers and the output loads sit on a bench supply, so VDD carries the
sequencer only. The figure is the mean VDD current over the 16 cycles after
VALID crosses half the supply in the run. The run fails if ngspice reports an
error, if VALID does not rise exactly once, or if it rises too late for the
window.

At tt the sequencer draws 0.0536 uA after VALID, where only the synchronizer
flops and the clock-gate latch see CLK. The run takes 12,652 accepted points
and 63,606 iterations, 3.8 to 4.8 CPU-minutes on a shared machine, most of
it in the 40 counted cycles before VALID. It uses the integration of the
sequencer_cycles bench. At trtol 1 the count slipped and VALID rose at
26.5 us instead of 22.0 us, so the run failed. At trtol 0.25 the figure was 0.0532 uA with 21% fewer
iterations, which is too small a saving to leave the settings that the
cycles bench has checked at every corner.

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

Detector and DAC slice
----------------------

The detector keeps the PFD of two ``dfrtp_1`` flops with D tied high and an
``a21oi_1`` that clears both when UP and DN are high or RST is high. UP and DN
are sampled by ``dfrtp_1`` flops on the rising edge of CLK and passed on by
``dlxtp_1`` latches that are open while CLK_B is high. The latch output
therefore changes only after the falling edge of CLK, as a retime flop on
CLK_B would. CLK_B falls one inverter after CLK rises while CLK comes through
a two-stage buffer, so the latches close before the samplers move. RST clears
the PFD and the samplers, and the latches have no reset, so the outputs are
zero from the first falling edge with RST high and stay zero until RST falls.
In the channel RINGRST is high for 25 cycles with CLK running before its
release, and in power-down VDDG is off.

The slice decodes the code with one ``xnor2_1`` (ZERO), its inverse
(NONZERO) and two ``a22oi_1`` gates. The toggle flop is a ``dfrtp_1`` on CLK_B
with D = ZERO xor TOGGLE. Side M is the complement of side P at every code,
so only A_P and B_M are decoded on VDDG, and each of A_M and B_P is a NAND of
the other driver input with ISO_B on VDD.

======  ======  ======  ======  ======
code    A_P     B_P     A_M     B_M
======  ======  ======  ======  ======
+1      VREFP   VREFP   VREFM   VREFM
-1      VREFM   VREFM   VREFP   VREFP
0, T=0  VREFP   VREFM   VREFM   VREFP
0, T=1  VREFM   VREFP   VREFP   VREFM
======  ======  ======  ======  ======

UP and DN both high decode as code 0, as before. ISO high puts every driver
input at VDD, so every output sits at VREFM.

The kit transistor counts come from the cells' subcircuits in
``sky130_fd_sc_hd.spice``. The eight driver transistors of the slice are
unchanged.

===========  ======  ======
cell         before  after
===========  ======  ======
detector     178     164
dac_slice    128     94
seven pairs  2142    1806
===========  ======  ======

PFD reset pulse at ss_cold
--------------------------

At ss_cold the detector lost the DN state machine of its PFD. When the late
edge arrived, the ``a21oi_1`` cleared both flops while the late flop's Q had
reached only about 0.84 V. That Q fell back at once and ended the reset pulse
(about 320 ps of both-high) before the other flop had cleared, so DN stayed
high for whole ring periods (runs/logic/ss_new). The same fault appeared with
the cells that were in place before (88 wrong checks, runs/logic/ss_old), at
trtol 0.1 (66, ss_new_a) and at reltol 1e-4 with a 0.5 ns step (54,
ss_new_b), so it is not numerical. A ``dlygate4sd1_1`` between the
``a21oi_1`` and the flop resets widens the both-high pulse to 520 to 570 ps
at ss_cold, and the bench then passes (ss_fix_dlygate4sd1_1). A ``buf_1``
gave 380 to 410 ps and also passed, with less margin (ss_fix_buf_1).

Logic testbench
---------------

``benches/logic.sp`` drives one detector and one slice from ring phases of
1.26 us and 1.32 us through ``buf_1`` cells, so the phase difference drifts
from PHM leading by 460 ns to PHP leading and the slice sees runs of +1, -1
and 0. CLK is buffered and inverted by ``clkbuf_4`` and ``clkinv_4`` as in
the top level. RST is released at 3.1 us, asserted again from 22.1 us to
24.1 us, and ISO rises at 31.1 us. The expected values come from the
sources' edge times through an ideal PFD and the decode above. Each cycle
checks UP, DN and the four driver outputs 200 ns after the falling edge and
again 200 ns after the next rising edge, 700 checks in all, with no ring edge
within 10 ns of a sampling edge. It uses the integration of the whole-channel
runs (gear, trtol 1, 50 ns step limit).

The cells as committed give no wrong check at tt, ss_cold and ff_hot, from the
schematic, run by ``signoff sim signoff/wintone.toml logic --corner CORNER``.
The first cut with ``dfxtp_1`` samplers gave the figures below
(runs/logic/final_*).

=========  ============  ==========  ==================  =========
corner     logic_errors  iterations  accepted (rejected)  CPU (s)
=========  ============  ==========  ==================  =========
tt         0             79547       13611 (4428)         127
ss_cold    0             86733       13906 (4928)         134
ff_hot     48            77448       13395 (4401)         144
=========  ============  ==========  ==================  =========

The same bench with reltol loosened from ngspice's default of 1e-3 to 3e-3 gave
96 wrong checks at tt and 190 at ff_hot, and at 1e-2 it gave 178, 150 and 252
at tt, ss_cold and ff_hot. The kit flops take wrong states at those
tolerances, so every deck with these cells keeps the default reltol.

Integration settings
--------------------

The first cut of the new cells (the detector without the reset delay) and the
previous cells were run at tt with gear and a 50 ns step limit
(runs/logic/study, runs/logic/dev and runs/logic/old). The CPU times were
taken on a machine shared with other runs, so they compare only within a
column pair run at the same time.

=====  =====================  =======================  ======================
trtol  cells                  logic_errors             iterations per point
=====  =====================  =======================  ======================
0.1    previous / new         0 / 0                    4.81 / 4.78
1      previous / new         0 / 0                    5.78 / 5.82
7      previous / new         150 / 160                11.8 / 10.8
=====  =====================  =======================  ======================

At trtol 1 the transient took 93 s with the previous cells and 66 s with the
new ones, and at trtol 0.1 170 s and 127 s. At trtol 7 both sets of cells gave
wrong checks and needed about twice the iterations of trtol 1, so trtol 7 is
not used for any deck with these cells.

With the kit cells taken from their extracted layouts (capacitance only,
``parasitics = "c"``) and placed ahead of the kit's SPICE so that the cells
inside the detector and slice are extracted too, the tt run at trtol 1 gave
no wrong check, 79603 iterations over 13600 accepted points (5.85 for each
point) and 122 s, against 79547, 13611 (5.84) and 127 s from the schematic
cells run beside it (runs/logic/pex_own against final_tt).

Sampler state lost at ff_hot
----------------------------

At ff_hot the bench gives 48 wrong checks (runs/logic/signoff_ff_hot). From
cycle 52 on the toggle runs one step out of phase. The cause is a sample
flop that changed state with no clock edge. DN_SAMPLED fell from 1.98 V to
0 V within the step that ended on the clock source's breakpoint at
26.250 us, 1.3 ns before CLK rose at the flop, and DN followed through the
open latch, so the toggle flop saw a 0 code (runs/logic/ff_dbg). A hold
delay of one ``dlygate4sd1_1`` before the toggle flop left the count at 48,
so it was taken out again. At trtol 0.1 the same cells pass at ff_hot
(runs/logic/ff_a, 133274 iterations over 28232 points), and the previous
cells pass at trtol 1 (ff_old), so the flip is numerical but the new
``dfxtp_1`` samplers are more exposed to it than the ``dfrtp_1`` samplers
they replace. The samplers are ``dfrtp_1`` again, cleared by RST through an
``inv_1``, which costs 8 transistors in each detector, and the bench then
gives no wrong check at ff_hot at trtol 1.

Control blocks in the decks
---------------------------

In a ``.control`` block, ``>`` and ``<`` inside ``let`` and ``if`` are read as
redirections (``ambiguous output redirect``), so the comparisons are written
``gt``, ``lt``, ``ge``, ``le``, ``eq`` and ``ne``. A control vector named as a
node (``up``) replaces the node's vector, and indexing it then fails with
``indexing a scalar``.

Logic bench checks on one point
-------------------------------

The logic bench checked each clock cycle "200 ns after the falling edge and 200 ns after the next
rising edge", but both times were computed as the rising edge plus 0.9 periods, so every sample was
checked twice at one point and the hold of the output latches across the next rising edge was
never looked at. The second check is now at the rising edge plus 1.4 periods. The bench still gives
0 wrong checks of 700 at tt (``signoff sim signoff/wintone.toml logic --corner tt``).

DAC slice split for the mixed-level channel
-------------------------------------------

The DAC slice is two leaf cells: dac_logic (the decode and the toggle flop on VDDG, sky130_fd_sc_hd
cells only) and dac_driver (the isolation, the clamping NAND gates and the switches on VDD). xschem
writes the Verilog of dac_logic and of the detector (``make cosim``), so the mixed-level channel
runs the very cells of the schematics in Icarus. tests/test_logic_verilog.py holds that Verilog to an
ideal PFD and the slice decode on the logic bench's stimulus (126 samples, 0 wrong, no sample where a
P and an M edge meet inside the PFD reset pulse).
