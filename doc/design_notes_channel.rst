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
