Reference and frontend design notes
===================================

All figures below come from schematic simulations. Runs named ``signoff sim`` were made with
``signoff sim signoff/wintone.toml BENCH --corner CORNER`` after ``make netlist``. The other runs
are operating-point decks in the working folder of the block, at the corner named.

Mirror ratios set by width across model bins
--------------------------------------------

The first reference drew a frontend tail of 1.0 uA where 2.7 uA was intended. The tail pMOS
(W = 20 um) and the VBT diode (W = 1.2 um) fall in different width bins of the pfet_01v8
model, and their threshold voltages differ enough to halve the ratio at 0.16 uA. The same effect
moved the VT supply (W = 4 um against the W = 2 um core diode) by 30 %. Every current ratio is
now a count of identical unit instances (pMOS W = 2 um, L = 4 um and nMOS W = 6 um, L = 2 um),
and the frontend input devices are units of the replicas in the reference. Run: reference
operating point at tt.

Start-up device that never released
-----------------------------------

A start-up node pulled up by four pfet_01v8 of L = 20 um in series and pulled down by a
device on NB stayed at 1.26 V. The chain still carried 0.12 uA at 1.8 V, so the injection device
held the core at 0.38 uA instead of 0.15 uA. The start-up now compares a pMOS copy of the core
current with a smaller nMOS copy on node K, and a NOR of K and EN_B drives the injection
device, so no static current flows once the core runs. Run: reference operating point at tt.

On a supply ramp with EN high, K followed the ramp because PB lagged VDD, the NOR output sat
half-way and the core took 5.5 us to start. A 34 fF MIM capacitor now holds K low during the
ramp and the injection device is wider (W = 2 um, L = 0.5 um), so the core is up 1.5 us after
the ramp ends. Run: ``signoff sim`` reference at tt.

Longest nfet bin fails at ss and -40 C
--------------------------------------

With pseudoresistor devices of L = 20 um the operating point failed at ss_cold with
"timestep too small", for a lone device as well. L = 15 um converges at every corner and is
used. Run: ``signoff sim`` noise at ss_cold, and a two-device deck at ss, -40 C.

Pseudoresistor resistance at 105 C
----------------------------------

The resistance from a gate node to its bias, read at 1 mHz in the noise testbench, is listed
below.

========  ==============
corner    resistance
========  ==============
tt        394 GOhm
ss_cold   499 GOhm
ff_hot    10.1 GOhm
========  ==============

At ss_cold the figure is set by the 1e-12 S that ngspice places across each junction, not by
the devices. At ff_hot the drain junctions of the pseudoresistor and of the reset switch on
each gate node set a floor of about 13 GOhm, because their bodies sit at the bias (needed so
that the gate nodes sit at their bias) and a junction at zero bias conducts Is/UT. The target
of 30 GOhm (R Cin^2 of 4e-14 Ohm F^2) is therefore not met. Note that the BSIM4 junctions
carry no noise in ngspice, so the .noise run reports only 2.1 uVrms from the pseudoresistor
channels at ff_hot. The hand estimate for 10 GOhm and 1.2 pF, weighted by the pMOS share of gm
on two sides, is about 22 uVrms, which gives about 26 uVrms together with the Gm. Run:
``signoff sim`` noise at each corner.

Boost switch in the replica source
----------------------------------

A pMOS switch between VT and the boost replicas dropped 0.1 V because its gate drive was only
VT (1.13 V), so the boost replicas carried a fifth of their share and VBP sat 85 mV low while
BOOST was high. The switch is now an nMOS on the drain side, where it has full gate drive.
Run: reference operating point with BOOST high at tt.

Kicks into the core when BOOST falls
------------------------------------

With the boost copies on PB and their drain switches opening together, the drains rose to
VDD and coupled into PB, the core current dipped and VBN and VBP moved by 10 to 17 mV. The
slow VT node then took 4 us to recover, which put start-up at 12 to 14 us at tt. Three
changes removed it:

* the boost copies sit on their own gate lines PBB and NBB, tied to PB and NB through an nMOS
  switch only while BOOST is high and parked at VDD and VSS otherwise,
* the boost diodes (VBN, VTB and the boost replicas) are diode-connected behind their switch,
  so their own gate swing does not couple into VBN or VBP,
* the boost replicas take their source from a separate node VTB with its own boost stack, so
  VT is never loaded by the boost.

A version in which PBB had its own diode fed by an nMOS copy failed at ss_cold, because the
38 boost gates (about 2.7 pF) slewed from VDD in more than 10 us. Run: ``signoff sim``
reference at tt and ss_cold.

The boost stack was first drawn with W = 8 um diodes against W = 4 um in the normal stack, and
the width bins moved VBP by +5.6 mV at tt and +9.5 mV at ff_hot between BOOST high and low. With
identical units the difference is +1.2 mV at tt, -1.8 mV at ss_cold and +3.9 mV at ff_hot (28
boost copies into VTB). VBN differs by +1.2 to +2.5 mV. Whatever is left settles after BOOST
falls with the time constant of the line, which is set by the replica gm and the impedance of
the VT stack (about 1 us at tt). Run: reference operating point with BOOST high and low at
each corner.

Ring control diode noise
------------------------

With the ring instances as the load, the control diode of each ring (nfet_01v8 W = 8 um,
L = 2 um) contributes 27.6 uVrms input-referred at tt, against 14.1 uVrms for the front end
itself. The architecture budgets ring noise apart from the front end, so the noise testbench
reports the front-end figure without the two control diodes and prints the diode share and the
total separately. Run: ``signoff sim`` noise at tt.

Start-up at ss_cold
-------------------

The reference testbench gives 8.0 us at tt and 8.0 us at ff_hot but 13.4 us at ss_cold
(10.3 us for the enable step, 13.4 us for the supply ramp), against the limit of 10 us. The
lines reach their boost values, but after BOOST falls VBN and VBP still move by several mV for
4 to 5 us. The cause has not been isolated yet. The VT stack and the replica branch carry
only 0.11 uA per unit at this corner, which makes the line time constant the first suspect.
Run: ``signoff sim`` reference at ss_cold.
