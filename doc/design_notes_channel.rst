Whole-channel design notes
==========================

Failures met while bringing the whole channel up at tt, each with its cause and fix. Figures are
from the schematic.

Synchronizer released one clock early
-------------------------------------

The transistor netlist of the synthesized sequencer released its PD synchronizer after one clock
edge instead of two, and the counter stepped on the falling edge of the gated clock, so VGRST,
RINGRST and VALID came at the wrong cycles. The logic is right in Icarus, on the RTL and on the
synthesized netlist. The cause is numerical: with ngspice's default truncation-error factor the
second flop took the first flop's new state within the same time step. The whole-channel harness
uses gear with trtol = 0.1 and a 50 ns step limit, which gives the RTL's cycles (runs on the
sequencer netlist alone at tt, listed in doc/runtime.rst).

Measures with parameter braces in a control block
-------------------------------------------------

The first wake testbench measured the VALID crossing with ``meas tran ... when v(valid)={vdd/2}``
inside its ``.control`` block. ngspice does not evaluate parameter braces there, the measure
failed, and the active current measured from it was empty. The wake bench now writes the record
and takes the VALID crossing and the mean current over 32 cycles in Python (python/wintone/wake_bench.py),
with tests on a synthetic record. Run: a five-line ngspice deck with the same control block.

Runs killed for memory
----------------------

Thirteen whole-channel runs at once (two benches by hand and a CI run) took the machine past its
24 GB, and the kernel killed five of them. A whole-channel run holds about 2.3 GB. CI starts at most
nine at once (doc/runtime.rst).

First conversion at tt
----------------------

The five transfer levels at tt were run by hand on the transfer bench's code with the drain-driven
rings, gear at trtol 1 and a 50 ns step limit (runs/main/typical). The channel converts with the
right sign, and the step landed 245 ns after the VG reset opened. The levels from -90 mV to
+90 mV read -2.03, -1.41, -0.09, +1.39 and +2.53 codes, a slope of 26.5 codes/V against the nominal
40 (-33.8%), a linearity of 3.65% FS and a level error of 20.8% FS against the 2% of
function_typical. The codes swing by 3 to 5 around each level, where a first-order loop at a loop
gain of 0.66 should move by one, and at 0 mV the rings drift apart by about 0.6 cycles over 34 us.
The PFDs therefore slip and the levels read low. The block runs of the model bench measure Gdac
with both rings held in reset, so the loop gain in the running channel may differ from the 0.66 of
the loop_gain row. The cause is open. The runs saved one phase of each ring, too few for the
phase-corrected mean, which the transfer bench now takes from both edges of all seven phases.

Loop gain with the rings running
--------------------------------

The model bench measures Gdac with both rings held in reset, so the first suspect for the swinging
codes was a loop gain in the running channel above the 0.66 of the loop_gain row. A block run with
both rings running answers it: the reference, the frontend and both rings, each phase loaded by a
sky130_fd_sc_hd__dfrtp_1, with slice 0 of the DAC stepped from 0 to +1 at 10 us (gear, trtol 1, tt).
Ring P less ring M moved by -188.4 kHz, where Kf times Gdac from the held runs gives 189 kHz, so
the loop gain of the running channel is 0.66 as well. The same deck with the input stepped by 1 mV
and 4 mV moved the rings apart by 7.4 and 31.4 kHz (the model bench's gm and Kf give 7.6 and 30.3),
and their phase difference grew steadily, so the two rings do not pull each other through the
shared tail. Neither explains the swing. A phase-domain model of the loop (seven PFDs on matching
stages, sampling on the rising clock edge and the DAC moving on the falling one) keeps the code
within one step of its mean at a loop gain of 0.66, and swings it by 3 to 5 only at a loop gain
of 2 or more.

PFD states that do not follow the ring edges
--------------------------------------------

Three transfer levels (-45, 0 and +45 mV) were run again at tt on the transfer bench's deck
(python/wintone/simulate.py, gear, trtol 1, sequencer through d_cosim, netlists of this revision,
outside signoff so without hsa mode), saving all fourteen ring phases, the detectors' UP and DN,
the DAC nets and the gate nodes. The mean codes over the bench's 64-code window read -1.625,
-0.078 and +1.625 against +/-1.8 from s_nom, with three PFD slips at each of +/-45 mV. The gate
nodes move by 16.9 mV for each code and the input reaches them as 30.4 mV, so the DAC and the
input coupling are as designed.

An ideal PFD fed by the same ring edges disagrees with the detectors' sampled outputs at 228, 298
and 256 of 560 samples. The detector is always one step behind the leading ring. The same count
comes out of smaller decks: the reference, frontend, rings, detectors and slices without the
sequencer, the header or the capture flops (76 of 161 samples wrong at +45 mV, none at 0 mV where
the rings stay in phase), and two rings on ideal currents with seven detectors (the pfd bench,
below). In the last deck a DN flop of one detector fell from 1.8 V to 0.04 V within one accepted
time step of 350 ps, with its clock high and steady and its reset high, while the other ring's phase
began to rise. Replaying the same phase and clock waveforms from ideal sources into one detector, at
trtol 1, 4 and 7, gives the right states every time, and so does the detector in the logic bench.

Squaring the phases up with a sky130_fd_sc_hd__clkbuf_1 in front of each PFD flop did not help (70
of 161 wrong in the smaller channel deck), so the level shifter's 1 ns edge is not the cause, and
the buffers were taken out again. A flop that changes state within one time step with no clock or
reset edge is what the digital design notes record for reltol above 1e-3 and for a dfxtp_1 at
ff_hot at trtol 1, so the integration settings were the first suspect. The rings-and-detectors deck
(reference, frontend, both rings running apart on a 4 mV input and a DAC step, seven detectors) was
run again at trtol 0.25. The raw PFD states, read every 50 ns, then agree with the ideal PFD at 988
of 989 reads (the other one falls on a ring edge), where trtol 1 gave 460 wrong of 990 on the same
deck. The PFD slips are therefore an artifact of the integration at trtol 1, not of the circuit,
and the deck at trtol 0.25 took 10,000 Newton iterations for each simulated us against 7,800 at
trtol 1. The whole-channel harness (python/wintone/simulate.py), and with it the pfd bench, now
runs at trtol 0.25.

The pfd bench (python/wintone/pfd_bench.py, row pfd_function) keeps this case in CI: two rings at
1.05 and 0.90 uA from ideal sources, seven detectors on their level shifters, 10.5 us at the
harness's settings, each sampled state against an ideal PFD through the same edges. At trtol 1 it
gave 51, 59 and 34 wrong of about 112 at ss_cold, tt and ff_hot in CI's run (52 at tt with the
buffers). The bench's own code with its deck at trtol 0.25, run by hand on the corners' headers and
netlists from that CI run, gave 0 wrong of 111, 112 and 112, in about 19 CPU-minutes a corner. With
the harness at 0.25, ``signoff sim signoff/wintone.toml pfd --corner tt`` gives 0 wrong of 112 in
19.3 CPU-minutes, and CI's clean-clone ``signoff run signoff/wintone.toml`` of the revision with the
drawn core gives 0 wrong at ss_cold, tt and ff_hot.

Wake run killed for memory
--------------------------

The tt wake run, started beside the five transfer levels, was killed by the kernel's
out-of-memory handler at 52 us of 64, while a clean-clone CI run shared the machine: six
whole-channel runs of 2.2 GB each and CI's three sleep runs and block runs passed the 23 GB of the
machine. CI's slots count only its own runs, so no whole-channel run may be started by hand while
CI runs.

Conversion at tt at trtol 0.25
------------------------------

``make typical`` on the revision with the drawn core (frontend from its extraction, recentring
units at mid-code, harness at gear and trtol 0.25) is the first whole-channel transfer at the
integration setting that the pfd bench found sound. The step landed 245 ns after the VG reset
opened. The levels from -90 mV to +90 mV read -3.641, -1.891, -0.078, +1.656 and +3.453 codes
(mean of 64 codes after 16 discarded), with no PFD slip at any level and a peak ring phase
difference of 0.72 cycles at -90 mV. The three rows of the transfer give:

- slope 39.41 codes/V against s_nom of 40, -1.48% against +/-0.99 (transfer_slope, missed);
  the phase-corrected means give -1.30%;
- linearity 0.27% FS against 1 (transfer_linearity);
- worst level error 0.86% FS against 2 (function_typical and function at tt).

The slips and the 10% low slope of the trtol 1 runs above are gone, which confirms the pfd bench's
finding that they came from the integration. The zero level's -0.078 codes is the nominal offset of
the model bench (26.8 nA over a Gdac of 295 nA per code is 0.09 codes). The slope misses by about
half a percent, and it sits 0.9% under the model bench's block slope at tt (-0.58%), which is taken
from the frontend alone with both rings held in reset. Neither the difference nor the miss has been
traced. Candidates not yet run are the running rings' control-node voltage, which is not the reset
level of the block run (Gm output resistance), and charge shared between the gate nodes and the DAC
on each code change. No ss_cold or ff_hot transfer has been run.

The wake run of the same ``make typical`` gives VALID at 21.3 us and a wake-up time of 37.2 us
against 50 (settled code -0.125), both rings at 0.673 MHz after VALID, and an active current of
17.39 uA over the 32 cycles after VALID against 16, which misses as the earlier revision's 17.1 uA
did. The gate nodes 2 us after RINGRST falls sit 0.13 and 0.17 mV (GNP, GNM) and 0.44 and 2.32 mV
(GPP, GPM) below their bias, so the p pair's common mode, the gate_kick figure, is 1.38 mV against
1; the earlier revision's schematic frontend with its thin-oxide switch gave 0.43 mV. Neither the
current nor the kick has been taken apart.

Slope miss traced to the VALID edge
-----------------------------------

The -1.48% slope above came from the sequencer, not from the loop. VALID and the output isolation
rose on the rising edge at cycle 41, the edge on which the capture flops take DP and DM, so the 17th
code after the step, the first one averaged, was captured as zero and every level read 63/64 of its
value (-1.56%). VALID now rises on the falling edge at cycle 40.5 with DP and DM (a falling-edge
flop in rtl/sequencer.sv), and the channel bench fails when an averaged code was captured with
VALID low. On the mixed-level netlist at tt the five levels read -3.703, -1.891, -0.094, +1.703 and
+3.500 codes, a slope error of 0.00%, linearity of 0.078% FS and a worst level error of 0.12% FS,
with no slip (``make typical``, extracted core).

Active current placed by domain
-------------------------------

The top level is now one analog core under three tops, with each supply domain behind its own 0 V
source. The zero level on the mixed-level netlist at tt draws, over the 16 cycles after VALID,
1.26 uA in the reference, 2.40 uA in the frontend with the rings that it feeds, 0.68 and 0.69 uA in
the two rings' cross-coupled level shifters, 0.17 uA of VDD logic, 0.86 uA through the header (the
clock buffers, since the VDDG logic runs in Icarus there) and 1.35 uA from VREFP. The level
shifters were the ratioed part that the review suspected, and the coupled level shifter takes them
to 0.40 uA for both rings (doc/design_notes_ring.rst). The detectors and DAC logic on VDDG appear
only in the full-transistor run. From the woken channel's state at tt it draws, over the same 16
cycles, 1.26 uA in the reference, 2.40 uA in the frontend, 0.17 uA in each ring's level shifters,
0.19 uA of VDD logic (the sequencer's output drivers and the output isolation) and 2.21 uA through
the header (the detectors, DAC logic and clock buffers on VDDG), 6.40 uA from VDD in all, with
1.31 uA from VREFP and 0.054 uA of the transistor sequencer: 7.77 uA against 16 (``signoff sim
signoff/wintone.toml channel --corner tt``). The first landing's 17.39 uA came from an earlier run
from PD release; how much of the difference beyond the level shifters' 1 uA came from sequencer
outputs at half the supply (next notes) was not separated. The mixed-level domain currents in this
note carry that fault.

Phase of a slowed ring after a full-scale step
----------------------------------------------

At ss_cold the -90 mV level stopped the channel bench with "a span between two clock edges holds no
ring edge", and after that was mended the phase-gain fit came out negative. Two causes: a
full-scale step all but stops the slowed ring for the first microsecond, until the DAC answers, so
some clock spans hold no edge of it, and the captured codes before VALID are zeros from the output
isolation while the DAC applies real codes, so the phase fit saw the wrong codes. The phase is now
taken from the first valid code on which both rings make an edge in every span. The level itself
was right (-3.672 codes, no slip).

Time reversal in the Icarus interface
-------------------------------------

At ss_cold every mixed-level run printed "Error: time reversal (3.009e-07->2.997e-07) in Icarus
Shim VPI!" twice while VDD ramps, where ngspice retakes a rejected step that d_cosim cannot take back
in Icarus. PD then holds every flop of the logic in reset, so the logic's state cannot differ from
the circuit's. The channel bench tolerates such a reversal only before PD is released, counts it
(held_reversals) and fails on any later one.

Full-transistor trtol
---------------------

The full-transistor run from PD release took more than 107 CPU-minutes at trtol 0.25 on a loaded
machine, so trtol 0.5 was tried on the benches that set it. The logic bench gave 0 wrong checks at
tt, ss_cold and ff_hot, but the pfd bench gave 9 wrong states of 110 at tt and 5 of 111 at ss_cold,
so the full-transistor run stays at 0.25 and over its budget (signoff/pending).

Co-simulated outputs at half the supply
---------------------------------------

The co-simulated sequencer's outputs reached ngspice at half the supply. At the cycle before the
VG reset opens, the mixed-level zero level at tt held the nets ahead of the kit buffers that
drive EN, VGRST, RINGRST and PWREN at 0.9 V, while the DAC logic's outputs stood at 1.8 V. At tt
the buffers still resolved 0.9 V to 1.8 V but drew their crowbar current there, which was the
48 to 129 uA of the mixed-level logic domain at ff_hot. At fs_cold the buf_2 on PWREN resolved it
low and the rings stayed in SLEEP (doc/corners.rst).

The cause was a name, not the interface. ngspice folds node names to lower case, and the bridge
lists named the digital net of each sequencer output ``en_d`` and the analog net after its bridge
``EN_D``, so the two sides of every sequencer bridge were one node. The dac_bridge then saw an
unknown and drove its default level, half the supply. The DAC logic's nets (``up0_d`` against
``UP0``) never met this. A short deck of a 4-bit counter in Icarus reproduced it: its 1s came
out at half the supply with analog nets named as the digital ones in upper case, and at 1.8 V once
the names differed. With gdb on the same deck the Icarus interface handed every 1 to d_cosim as a
strong 1. The analog nets are now EN_A, BOOST_A, VGRST_A, RINGRST_A, PWREN_A and VALID_A in
spice/logic_cosim.spice and spice/sequencer_cosim.spice, and a short deck of the logic_cosim
subckt alone at tt (clock and PD only, 20 us) gives 1.8 V on each of them where the old names gave
0.9 V. tests/test_cosim_nodes.py reads every co-simulation netlist and fails on a digital net
that shares a name with an analog one, and its planted case (tests/faults/cosim_node_names.patch)
names one net back.

An earlier version of this note blamed d_cosim's Icarus interface, and mapping an unknown to the
high level was tried and rejected at that time. The short decks of that search, which read a 4-bit
port wrong beside a 2-bit port that passed, were not kept, so it was not checked whether their
names met in the same way.

Full-transistor run from PD release
-----------------------------------

The full-transistor active-current run from PD release never finished in CI (the channel bench hit
its 110-minute time-out). Run again by hand at tt, with every node saved, it took 25 CPU-minutes
for the first 1.8 us, most of it after PD release, where the sequencer's co-simulated outputs sat
at half the supply (previous note, since mended) and held kit buffers, the header's gate and the
unpowered VDDG logic between their levels. A start from the operating point with the sequencer preloaded failed
too: ngspice's operating point gave up after gmin and source stepping, and d_cosim gives its
outputs as zero at time zero. The run now starts from the woken channel's state instead: a
mixed-level run from PD release to a tenth of a cycle after the falling edge of cycle 23 (about
2.5 CPU-minutes at tt) writes its node voltages with ``wrnodev``; the full-transistor netlist takes
them as ``.ic`` with uic, less the nodes inside the co-simulated logic and the nodes that the
harness's sources hold (KLU finds no matrix element for VDD, which meets only voltage sources, and
stops the run). The sequencer's outputs follow a fixed timeline from the RTL's release cycles
through the kit output cells (spice/sequencer_timeline.spice), and the bench checks that the VG
reset opens and VALID rises where the RTL puts them. The first 1.5 us from that state took 4,840
Newton iterations (5.1 a point, 73 s of analysis), where a start from the same state with the
co-simulated sequencer, its outputs held by an OR for the first 150 ns, had taken 15,120 for the
first 12 ns (31.6 a point).
