Simulation time
===============

The whole-channel testbenches simulate about 3,900 transistors: the standard cells of the seven
detectors, seven DAC slices, the synthesized sequencer, the output isolation and the capture flops,
with the reference, frontend, two rings and the trim DAC. Each run has one thread.

Time step and tolerance
-----------------------

The kit flops need a tight truncation-error factor. With ngspice's default (trap, trtol = 7) and a
50 ns step limit, the synthesized sequencer released its synchronizer one clock early and its
counter stepped on the wrong edge, because the second synchronizer flop took its neighbour's new
state within the same time step. The same netlist and waveforms with gear and trtol = 0.5, 1 or 7,
or with reltol = 1e-4 at a 2 ns step limit, were wrong as well. Gear with trtol = 0.25 or 0.1, and
trap with trtol = 0.1, gave the correct release cycles at a 50 ns step limit, and gear with
trtol = 0.25 at a 250 ns step limit released one cycle late. The whole-channel harness therefore
uses gear, trtol = 0.1 and a 50 ns step limit, with the KLU solver, which halved the run time of a
5 us whole-channel transient against the default sparse solver.

Runs made on the sequencer netlist alone at tt, 28 us, PD released at 2 us:

.. list-table::
   :header-rows: 1

   * - options
     - step limit
     - release cycles
     - CPU time
   * - trap, trtol 7 (default)
     - 50 ns
     - wrong
     - 29 s
   * - trap, trtol 1
     - 50 ns
     - wrong
     - 47 s
   * - gear, trtol 0.5
     - 50 ns
     - wrong
     - 87 s
   * - gear, trtol 0.25
     - 50 ns
     - correct
     - 118 s
   * - gear, trtol 0.1
     - 50 ns
     - correct
     - 135 s
   * - trap, trtol 0.1
     - 50 ns
     - correct
     - 119 s
   * - gear, reltol 1e-4
     - 2 ns
     - wrong
     - 156 s
   * - gear, trtol 0.25
     - 250 ns
     - one cycle late
     - 114 s

Whole-channel runs
------------------

Every whole-channel ngspice run holds about 2.3 GB, because each kit transistor is a subcircuit
that carries its own copies of the binned model cards. Thirteen such runs at once exhausted the
24 GB of the machine and the kernel killed them, so no more than nine run together: the five
transfer levels and the wake run at tt, and the three sleep runs.

A whole-channel transient at ff_hot from power-up through the VG reset release (14 us, PD released
at 1 us) took 15.8 minutes on one thread while eight other runs shared the eight cores, about
68 s of CPU time for each simulated microsecond, against the 12 s that the review's budget
assumed. A 19 us run at ff_hot, which would have timed the first 5 us of conversion, was killed
for memory and gave no figure. The sequencer alone runs at about 4.8 s for each microsecond at the
same settings.

Once the loop converts, the runs are slower still. In a CI run at tt the five 55 us transfer
levels and the 64 us wake run had each used more than 85 minutes of CPU time without finishing
when that run was stopped, so a whole-channel bench cannot finish inside CI's time limit together
with the rest. The
transfer and wake benches therefore decline in CI and say so, and their rows stay open in
signoff/pending. `make typical` runs the transfer at tt, and `make corners` runs every corner.
`minutes` is 110 on both benches.

Bench run times
---------------

Wall time of each bench in one CI run on eight cores, `bash .ci/run` in a clean clone, which took
9 minutes in all. Each bench ran once at each corner, with the others beside it.

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold
     - tt
     - ff_hot
   * - sleep (10 us whole channel, PD high)
     - 338 s
     - 331 s
     - 296 s
   * - supply
     - 84 s
     - 136 s
     - 124 s
   * - reference
     - 77 s
     - 79 s
     - 76 s
   * - model (each of eight mismatch samples at tt: 82 to 103 s)
     - 66 s
     - 84 s
     - 100 s
   * - noise
     - 2 s
     - 1 s
     - 2 s
   * - transfer and wake
     - declined
     - declined
     - declined
