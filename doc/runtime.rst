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
