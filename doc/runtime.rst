Simulation time
===============

Whole-channel runs come at two levels. The mixed-level netlist (``wintone_mixed`` in
spice/wintone.spice) keeps every analog block as kit transistors with the extracted core: the
reference, frontend, both rings with their level shifters, the trim DAC, the DAC drivers and switches,
the power switch, the clock buffers and the output isolation. The detector and DAC logic run as the
gate-level Verilog that xschem writes from their own schematics, on the kit's functional cell models,
in the one Icarus image that also runs the synthesized sequencer (build/rtl/logic_cosim.vvp, through
one d_cosim). Each bridged input keeps the pin and wire capacitance of the cells that it replaces.
The full-transistor netlist (``wintone_channel``) runs the detector and DAC logic as kit transistors
too and co-simulates only the sequencer. Every run has one thread.

Channel testbench
-----------------

The channel bench runs its levels on the mixed-level netlist at gear and trtol 1, and its
full-transistor run at gear and trtol 0.25, with ngspice's default reltol, a 50 ns step limit and
KLU. The full-transistor trtol is the one at which the logic and pfd benches hold the kit flops:
at trtol 0.5 the logic bench still gave 0 wrong checks of 700 at tt, ss_cold and ff_hot, but the
pfd bench gave 9 wrong states of 110 at tt and 5 of 111 at ss_cold (both benches run by ``signoff
sim`` with their trtol set to 0.5), so 0.25 stays. The levels run at a lower priority (nice 5) than the full-transistor run and the short
benches, so the longest run keeps its core.

Runs made while the channel bench was brought up, each on a machine loaded with 5 to 11 other
ngspice runs on 8 cores (the mixed-level runs with the coupled level shifter unless said):

.. list-table::
   :header-rows: 1

   * - run
     - Newton iterations
     - accepted time points
     - CPU (minutes)
     - memory (GB)
   * - mixed-level, tt, +90 mV, cross-coupled level shifter
     - 279,894
     - 47,657
     - 36.0
     - 0.98
   * - mixed-level, ss_cold, -90 mV
     - 210,793
     - 34,181
     - 42.1
     - not read
   * - mixed-level, ss_cold, 0 mV
     - 199,546
     - 32,973
     - 39.8
     - not read
   * - mixed-level, ss_cold, +90 mV
     - 210,042
     - 34,036
     - 41.6
     - not read
   * - mixed-level, tt, -90 to +90 mV (``make typical``), at nice 10 behind other runs
     - 240,387 to 253,686
     - 40,547 to 42,163
     - 52.7 to 54.9
     - not read
   * - mixed-level, ff_hot, 0 mV
     - 287,449
     - not read
     - 44.6
     - 0.80
   * - mixed-level, ff_hot, +90 mV
     - 290,446
     - not read
     - 45.0
     - not read
   * - full-transistor, tt, zero input from PD release to 17 cycles after VALID, cross-coupled level
       shifter, co-simulated sequencer
     - not read (stopped)
     - not read
     - more than 107, stopped unfinished
     - 2.26

The channel bench at tt on this revision (``signoff sim signoff/wintone.toml channel --corner tt``,
on a machine running only its own five runs), with the full-transistor run from the woken state:

.. list-table::
   :header-rows: 1

   * - run
     - Newton iterations
     - accepted time points
     - CPU (minutes)
     - memory (GB)
   * - mixed-level, -90 mV
     - 249,281
     - 41,535
     - 37.7
     - 0.78
   * - mixed-level, 0 mV
     - 240,387
     - 40,547
     - 36.5
     - 0.79
   * - mixed-level, +90 mV
     - 250,859
     - 41,861
     - 37.4
     - 0.78
   * - mixed-level woken state, PD release to cycle 23.7
     - 17,012
     - 3,533
     - 2.8
     - 0.74
   * - full-transistor, woken state to 17 cycles after VALID (17 us)
     - 142,443
     - 25,338
     - 51.4
     - 1.69

Each deck also spends about 3 minutes expanding its subcircuits before the first time step
(inside the CPU figures). The full-transistor run from the woken state averages 5.6 iterations a
point; from PD release with the co-simulated sequencer it had not reached 3.1 us after 107 minutes,
and 1.8 us run again by hand took 25 CPU-minutes (doc/design_notes_channel.rst).

The clean-clone CI run (nine levels, on the revision before the cut to seven) repeated the ss_cold
levels' iteration counts exactly (210,793 and 199,546); it was stopped with its full-transistor run
unfinished. The landing CI of the seven-level revision failed after 6,766 s, past the channel
bench's 110-minute time-out; the part of its output on record ends with the pending list, so which
check failed was not read, but its full-transistor run, then from PD release, could not have ended
inside that time-out.

Clean-clone CI
--------------

``bash .ci/run`` in a clean clone of 3415477, with an empty HOME, on 8 cores: SIGNOFF PASS for
frontend and SIGNOFF OPEN for wintone (every failure on signoff/pending), 80.6 minutes of wall time
(07:14:48 to 08:35:24) and 499 CPU-minutes (``time``). A helper's reference runs, at nice 19, used
part of one or two cores beside it. The channel bench's runs in it:

.. list-table::
   :header-rows: 1

   * - run
     - Newton iterations
     - accepted time points
     - CPU (minutes)
     - memory (GB)
   * - tt, mixed-level, -90 / 0 / +90 mV
     - 248,477 / 242,491 / 252,448
     - 41,400 / 40,722 / 41,932
     - 32.2 / 31.8 / 34.7
     - 0.79 / 0.80 / 0.79
   * - tt, mixed-level woken state
     - 17,033
     - 3,504
     - 3.0
     - 0.76
   * - tt, full-transistor from the woken state
     - 139,087
     - 24,861
     - 47.1
     - 1.71
   * - ss_cold, mixed-level, -90 / 0 mV
     - 210,261 / 198,977
     - 34,077 / 32,957
     - 28.8 / 26.9
     - 0.79 / 0.79
   * - ff_hot, mixed-level, 0 / +90 mV
     - 287,646 / 291,019
     - 47,657 / 47,883
     - 35.4 / 36.9
     - 0.81 / 0.80

The channel bench took 149, 56 and 72 CPU-minutes at tt, ss_cold and ff_hot. The counts are within
1 % of those of 0044f71's CI (84.8 minutes), whose bridges gave the sequencer's outputs at half the
supply, except ff_hot's, which are 1.0 to 1.1 % lower. Each level and the full run took 0.72 to
0.83 of its CPU time there, and the woken state 3.0 CPU-minutes against 2.5. The clean-clone CI of a6e4e1e, with the same counts, took 94.2 minutes and 637
CPU-minutes, with 41.8 to 58.3 CPU-minutes a run, and the 105-minute budget is held against that
run. The channel bench's 110-minute time-out left about 30 minutes in this one.

Levels in CI
------------

A level takes 36 to 42 CPU-minutes on the mixed-level netlist on a loaded machine (240,000 to 254,000
Newton iterations at tt), against its budget of 30, and the full-transistor run from the woken
state 51 (with 3 for the woken state), within its budget of 80. The eight whole-channel slots hold the full-transistor run and seven levels at
once. A clean-clone CI with nine levels (zero and +/-90 mV at every corner) showed the cost of an
eighth and ninth level: with the short benches beside them the first seven levels had made only 10
CPU-minutes each in their first 37 minutes, at nice 5 behind the short benches, so the two levels
left for a second round would have ended about 110 minutes into CI, past its 105. CI therefore runs
seven levels, in the plan's order as far as they go: the zero level at every corner (wake-up, ring
frequency and liveness), +/-90 mV at tt, -90 mV at ss_cold and +90 mV at ff_hot (a level error at
every corner). The +/-45 mV levels come from ``make typical`` at tt, and the rest from ``make
corners``, outside CI, so the five-level slope and linearity stay open in signoff/pending.

First and second landings
-------------------------

The sections below record the cost of the earlier whole-channel testbenches (wake and transfer, all
logic as kit transistors), from which the channel bench was built.

Kit transistors of each block, counted from the netlists (the first landing's in brackets):

.. list-table::
   :header-rows: 1

   * - block
     - instances in the channel
     - kit transistors each
   * - reference
     - 1
     - 67 (168)
   * - frontend
     - 1
     - 49 (49)
   * - ring
     - 2
     - 92 (111)
   * - trim
     - 1
     - 81 (81)
   * - detector
     - 7
     - 164 (178)
   * - dac_slice
     - 7
     - 94 (128)
   * - sequencer
     - 1
     - 536 as kit transistors in the sleep bench, 36 in the kit cells of its d_cosim wrapper elsewhere

Integration
-----------

Whole-channel runs use gear, trtol 0.25, ngspice's default reltol of 1e-3, a 50 ns step limit and
KLU. At trtol 1 the detectors' flops lost their state within one time step with no clock edge, so
about half of all sampled PFD states were wrong (pfd bench, doc/design_notes_channel.rst), and 0.25
costs about 30% more iterations for each simulated us. ngspice lowers trtol to 1 by itself once a
d_cosim device is in the deck. Trapezoidal integration
made the rings' phase difference run away after a step in the first landing's runs, so it is not
used. Looser tolerances were tried and dropped:

.. list-table::
   :header-rows: 1

   * - setting
     - effect
     - run
   * - reltol 3e-3
     - 23% fewer Newton iterations for two rings alone, but the logic bench gives 96 wrong checks of
       700 at tt and 190 at ff_hot
     - ring deck below; ``signoff sim signoff/wintone.toml logic``
   * - reltol 1e-2
     - 57% fewer iterations for two rings, about half the CPU time of a whole-channel run, but 178,
       150 and 252 wrong checks at tt, ss_cold and ff_hot
     - as above
   * - device bypass
     - 2% less CPU over the first 6 us of a whole-channel run (rings held)
     - whole channel to 6 us
   * - itl4 = 30
     - no change: the 448 rejected time points of the first 6 us come from the truncation error,
       not from Newton failures
     - whole channel to 6 us
   * - gear maxord 4
     - no change for two rings
     - ring deck below

The kit flops set the tolerance. With reltol above 1e-3 a flop of the detector or slice takes a
wrong state in a long time step, so the default stays (doc/design_notes_digital.rst).

Setup
-----

Before the first time step ngspice expands every kit transistor into its own copy of its model
card. signoff's start-up file sets ngspice's hsa compatibility mode for sky130, and with it the
expansion is short: 20 s for the whole channel with the transistor sequencer in the sleep bench,
and 7.7 s for a chain of 1,000 inverters. Without that mode, as in a deck run by hand outside
signoff, the expansion time grows with the square of the instance count, because each expansion
searches the deck by name (43% of the CPU time is in strncmp, from ``perf record``):

.. list-table::
   :header-rows: 1

   * - deck, without hsa mode
     - kit transistors
     - expansion (s)
     - parsing (s)
     - memory (GB)
   * - chain of sky130_fd_sc_hd__inv_1
     - 500
     - 7.4
     - 2.6
     -
   * - chain of sky130_fd_sc_hd__inv_1
     - 1,000
     - 25.1
     - 8.2
     -
   * - whole channel of the first landing, transistor sequencer
     - about 3,690
     - 276
     - 82
     - 3.04
   * - the same with the sequencer through d_cosim
     - about 3,150
     - 229
     - 69
     - 2.71
   * - drain-driven rings, merged reference, leaner detector and slice
     - about 2,700
     - 213
     - 67
     - 2.26

The whole-channel benches run under signoff, so they pay the short expansion. The transient sets
their cost.

Transient
---------

The runs below were made on a shared machine at a load of 6 to 10 on 8 cores, so a Newton
iteration took 14 to 22 ms of CPU. Iteration counts compare across runs, CPU seconds only roughly.

.. list-table::
   :header-rows: 1

   * - part of the run
     - Newton iterations for each simulated us
     - source
   * - wake-up with the rings held (0 to 14 us)
     - about 1,500 (54 time points at each clock edge)
     - whole channel to 6 us, and to 15 us
   * - converting at +45 mV
     - 9,360
     - whole channel to 15 us and to 18 us, difference of the two
   * - two drain-driven rings alone, no load
     - 5,800 (1,000 accepted and 470 rejected time points)
     - ring deck, 1 uA and 1.03 uA into the rings, 12 us
   * - the same rings without their level shifters
     - 1,480
     - ring deck
   * - the same rings with only the level shifters' input inverters
     - 2,020
     - ring deck

The cross-coupled stage of the level shifter and its output inverter triple the rings' iteration
count, because every phase edge becomes three regenerative edges at different times, each resolved
in 15 to 20 time points. The rings and their level shifters take about 60% of the iterations of a
converting run, and the detectors and slices most of the rest.

Level-shifter variants were tried on the ring deck (two rings at 0.97 and 1.02 uA from ideal
sources, each phase loaded by a sky130_fd_sc_hd__dfrtp_1, 12 us at tt, gear, trtol 1). None of them
brought the count down far enough to keep:

.. list-table::
   :header-rows: 1

   * - variant
     - Newton iterations
     - accepted and rejected time points
   * - level shifters as drawn
     - 65,608
     - 10,113 and 4,691
   * - no level shifters
     - 14,356
     - 2,302 and 1,105
   * - no output inverter (phase taken from the cross-coupled stage)
     - 54,295
     - 8,197 and 4,004
   * - no input inverters (cross-coupled stage driven by the stage node and the next one)
     - 64,409
     - 9,440 and 4,675
   * - 2 fF on each cross-coupled node
     - 65,618
     - 10,050 and 4,730
   * - cross-coupled pMOS at L 1 instead of 2
     - 66,122
     - 9,212 and 4,406
   * - cross-coupled pMOS at L 0.5
     - 91,672
     - 9,635 and 4,607
   * - cross-coupled nMOS at W 4 instead of 2
     - 64,451
     - 10,200 and 4,600
   * - abstol 1e-10 and vntol 1e-5
     - 64,745
     - 10,129 and 4,699
   * - itl4 = 40, or gmin = 1e-10
     - 65,608 and 66,540
     - unchanged

Each flip of a cross-coupled stage costs about 200 Newton iterations of the whole circuit, whatever
its sizes, and the two rings flip twenty of them in every microsecond. The rejected points are
truncation-error rejections (itl4 changes nothing).

The truncation-error factor was tried on a smaller deck, the frontend with both rings running and
one DAC slice stepped from 0 to +1 at 10 us (reference, frontend, two rings, 14 load flops, 18 us):

.. list-table::
   :header-rows: 1

   * - trtol
     - Newton iterations
     - accepted time points
     - ring P less ring M after the step (kHz)
   * - 0.25
     - 104,583
     - 19,359
     - -188.42
   * - 1
     - 73,117
     - 11,323
     - -188.44
   * - 4
     - 59,303
     - 5,827
     - -188.60

trtol 4 halves the time points but raises the iterations for each point, so it saves 19%, and it
moves the frequency step by 0.08%. Neither lever reaches the factor of three that the run budget
needs.

A 55 us transfer level at tt therefore takes about 21,000 iterations of wake-up and about 385,000
of conversion, which is near 95 minutes of one core at 14 ms an iteration. The five transfer levels
at tt, run by hand on the bench's code outside signoff (so with 290 s of setup), took 389,381 to
409,508 Newton iterations each, with 55,000 accepted and 24,000 rejected time points, and 8,750 to
9,125 s each on a machine shared at a load of 6 to 11 on 8 cores. The run budget of
30 CPU-minutes needs about three times fewer iterations while converting, and it is not met. The
18 wake and transfer runs of the three corners would need about 30 CPU-hours, so CI makes none of
them: `make typical` makes the five transfer levels and the wake run at tt, and `make corners`
makes every corner. The rows they feed stay open in signoff/pending.

The runs of this revision's netlists at tt, with the machine at a load of 4 to 6 on 8 cores:

.. list-table::
   :header-rows: 1

   * - run
     - Newton iterations
     - accepted and rejected time points
     - setup (s)
     - CPU (s)
     - memory (GB)
   * - wake, 64 us, under signoff (hsa mode)
     - 487,147
     - 67,967 and 29,709
     - 14
     - 9,113
     - not read
   * - transfer level -45 mV, 54.8 us, by hand (no hsa mode)
     - 409,059
     - 57,287 and about 25,000
     - 167
     - 6,998
     - 2.34
   * - transfer level 0 mV
     - 410,066
     - 57,424 and 25,178
     - 168
     - 7,093
     - 2.34
   * - transfer level +45 mV
     - 405,523
     - 57,121 and about 25,000
     - 169
     - 6,982
     - 2.34
   * - pfd bench, 10.5 us, two rings and seven detectors (iterations not read)
     - not read
     - not read
     - not read
     - about 900
     - not read

Co-simulated sequencer
----------------------

The sequencer alone over 30 us, PD released at 2 us, at tt, on one thread:

.. list-table::
   :header-rows: 1

   * - sequencer
     - options
     - BOOST, VGRST, RINGRST, VALID cycle
     - CPU (s)
   * - d_cosim
     - trap, trtol 7 (ngspice lowers it to 1)
     - 16, 24, 25, 41
     - 4.7
   * - d_cosim
     - gear, trtol 1, KLU
     - 16, 24, 25, 41
     - 5.5
   * - d_cosim
     - gear, trtol 0.1
     - 16, 24, 25, 41
     - 9.9
   * - kit transistors
     - gear, trtol 0.1
     - 16, 24, 25, 41
     - 157
   * - kit transistors
     - trap, trtol 7
     - BOOST at 9, the rest never released
     - 27

The RTL gives 16, 24, 25 and 41. The sequencer_cycles bench checks the transistor netlist's release
cycles against the RTL at every corner with gear, trtol 0.1 and a 50 ns step limit, in 190 to 230 s
of CPU a corner.

Run slots
---------

signoff counts a command bench as one core whatever it starts, so the whole-channel benches
(sleep, wake, transfer) share the lock files of build/slots. A run waits for a free slot, and the
number of slots is the machine's cores or its memory in units of 2.8 GB, whichever is fewer (8 on
8 cores and 24 GB). ``WINTONE_SLOTS`` sets another number. Each bench prints its runs' CPU minutes,
peak memory, setup time and Newton iterations for each time point.

A bench's time-out counts its wait for a slot. The sleep runs race the channel bench's levels for
the seven slots that the full-transistor run leaves, so a sleep run can wait for a whole level.
The clean-clone CI of 71f943d failed that way: the levels took 19 to 28 CPU-minutes on a slower
machine, and the ss_cold sleep run had not started when its 30-minute time-out ran out. The sleep
bench now has the channel bench's 110 minutes. Its runs take 2.8 to 4.2 CPU-minutes.

A clean-clone ``bash .ci/run`` of the revision before the move to trtol 0.25 (no whole-channel wake
or transfer run, the pfd bench at three corners) took 30 minutes of wall time and 143 CPU-minutes on
8 cores. At trtol 0.25 the pfd bench takes 19.3 CPU-minutes at tt, and the logic bench 9.2
CPU-minutes for its three corners.

A clean-clone ``bash .ci/run`` of the revision with the drawn core (frontend and wintone
configurations, every bench at trtol 0.25, the model bench's eight mismatch samples, no
whole-channel run) took 38.4 minutes of wall time and 177 CPU-minutes (user) on 8 cores, with six
whole-channel runs of ``make typical`` at a lower priority on the same machine; the wintone
configuration's spec group took 1886 s of it.

Runs at trtol 0.25
------------------

The five tt transfer levels were started together on a netlist between this revision and the last
(the schematic frontend with the recentring units, before the Gm and gate-node device changes). With
helpers' runs on the machine the load was 8 to 13 on 8 cores, so the -45 and +45 mV levels were
stopped after 24 CPU-minutes to let the other three through. The -90, 0 and +90 mV levels had taken
about 150 CPU-minutes each, against about 117 for a level at trtol 1, without finishing, when this
revision was committed. The tt wake run was stopped after 25 CPU-minutes for the same reason.

On the revision with the drawn core, ``make typical`` ran the five tt levels and the wake run
together, one thread each, at a lower priority while a clean-clone CI ran for its first 40 minutes
(load 13 to 15 on 8 cores) and the crossed-corner testbenches used the two spare cores after it.
The five levels finished in 3 h 11 min of wall time at 169.4 to 173.0 CPU-minutes each, 1.76 GB
each, 17 s of set-up and 5.5 Newton iterations a time point. A transfer level at trtol 0.25 thus
costs about 1.47 times a level at trtol 1 (117 CPU-minutes), more than the 30% first estimated,
part of it from the extracted core's capacitors. The wake run is slower again (below).

The wake run of the same ``make typical`` took 200.9 CPU-minutes (1.75 GB, 5.5 Newton iterations a
time point), 16% more than a transfer level, and finished 3 h 39 min after its start. It ran at the
lower priority for its first three hours and at a raised one after the levels finished, while the
second clean-clone CI ran.
