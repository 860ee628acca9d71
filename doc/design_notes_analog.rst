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
``signoff sim`` noise at each corner. The devices on the gate nodes have since changed, see
the thick-oxide pseudoresistors below.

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
L = 2 um) contributed 40.7 uVrms input-referred at tt, against 13.3 uVrms for the front end
itself, because it is referred to the input through the small Gm. The diode and its mirror
copies are gone. Each ring now takes its supply from the Gm output, and the noise testbench
prints the front-end figure with the rings held on their dummy load (13.3 uVrms at tt) and the
ring estimate apart (design_notes_ring.rst). Run: ``signoff sim`` noise at tt.

Start-up at ss_cold
-------------------

The reference testbench gave 8.0 us at tt and 8.0 us at ff_hot but 13.4 us at ss_cold
(10.3 us for the enable step, 13.4 us for the supply ramp), against the limit of 10 us. The
lines reached their boost values, but after BOOST fell VBN and VBP still moved by several mV
for 4 to 5 us, while the VT stack and the replica branch carried only 0.11 uA per unit. With
the flat core current below (0.146 uA at ss_cold) and the smaller VBP switches, the same run
gives 9.5 us. The cause was not isolated further. Run: ``signoff sim`` reference at ss_cold.

Core current spread over corners
--------------------------------

The first core was a weak-inversion beta multiplier (K = 8), whose current n UT ln K / R rises
with temperature and falls with the resistor corner. It gave 0.111, 0.157 and 0.218 uA at
ss_cold, tt and ff_hot, so the ring control current I0 ran from 0.69 to 1.58 uA and ring P ran
at 1.15 MHz at ff_hot, above fs/2. MN2 is now one nfet_01v8_lvt unit against the standard MN1,
and R is 4 x 150 um. The resistor then carries the threshold difference of the two devices,
which moves much less over temperature than UT, and the core gives 0.146, 0.154 and 0.161 uA.
Note that the current now depends on the split between the standard and lvt thresholds, and
the threshold mismatch of MN1 and MN2 (W = 6 um, L = 2 um) enters the current directly. Runs:
operating-point deck of the reference, frontend and both rings at each corner, and
``signoff sim`` model at each corner.

Loop gain above 1.1 at ff_hot
-----------------------------

With input pMOS units of W = 2 um, L = 1 um (gm/Id about 16 at tt) the front end ran at a gm/I0
of about 26/V, and the loop gain was 0.92, 1.18 and 1.43 at ss_cold, tt and ff_hot. The input
units and the VBP replicas are now W = 1 um, L = 4 um, which puts them in moderate inversion
(gm/Id about 9), and the tail has 16 units instead of 17, which brings I0 at tt to 0.97 uA and
the ring to 0.75 MHz. The tail node keeps its headroom because VBP still follows the replica of
the same unit (1.30 V on the tail at ss_cold, 1.62 V). Run: ``signoff sim`` model at each corner.

In flicker noise
----------------

Once the pMOS gm was reduced, the In devices (W = 1 um, L = 4 um) made about 80 % of the
front-end noise power, almost all of it flicker, and the front end read 17.2, 15.9 and
18.7 uVrms at tt, ss_cold and ff_hot. The In units and the VBN diode are now W = 1.5 um,
L = 6 um, which gives 13.3, 12.1 and 14.7 uVrms and costs about 3 % of the gm through Cin.
Run: ``signoff sim`` noise at each corner, with the device contributions printed from a copy
of the deck.

VBP kick when BOOST falls
-------------------------

With the moderate-inversion replicas, start-up grew to 11.4 us at tt and 12.1 us at ff_hot.
At ff_hot VBP sat within 0.5 mV of its final value at the end of BOOST, then stepped down by
4.2 mV when BOOST fell and took 3.5 us to come back within 2 mV. The step is the channel charge
of the two boost switches on VBP (W = 4 um, L = 0.5 um), and the slow return comes from the
lower gm of the replicas. The switches are now W = 1 um, L = 0.15 um, and VBP has three
replicas and three sinks instead of two, which costs 0.15 uA. Run: ``signoff sim`` reference
at each corner.

Bias and Gm over corners
------------------------

.. list-table:: Schematic figures from ``signoff sim`` model, noise and reference
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - I0 (uA)
     - 0.83
     - 0.97
     - 1.08
   * - ring (MHz)
     - 0.49
     - 0.72
     - 0.98
   * - Kf (MHz/uA)
     - 0.52
     - 0.63
     - 0.77
   * - Gdac (nA)
     - 339
     - 300
     - 255
   * - loop gain
     - 0.62
     - 0.66
     - 0.69
   * - front-end noise (uVrms)
     - 12.1
     - 13.3
     - 14.8
   * - reference and front-end current (uA)
     - 3.5
     - 4.0
     - 4.8
   * - start-up (us)
     - 9.5
     - 8.0
     - 8.0

Boost copies merged
-------------------

The boost branches held 104 unit copies (9, 9, 28, 20, 20, 9 and 9), although nothing in them
is matched against another branch. Each group is now one instance with the same unit size and
its count as multiplier, so the currents are unchanged and the reference has 67 transistors
instead of 164. The units of the normal branches, which the frontend input devices and tail
copy, stay separate instances. Start-up is 9.5 us at ss_cold, 8.0 us at tt and 8.0 us at
ff_hot, as before. Run: ``signoff sim`` reference at each corner.

Gate-node noise estimate
------------------------

Junction noise is silent in ngspice, so the noise testbench estimates it from the simulated
conductance. The resistance R of each of the four gate nodes to its bias is read at 1 mHz, and
a resistor of that value in a loop of its own drives a unity current-controlled source into the
node. Its 4kT/R therefore reaches the output through the node capacitance, Cin and the node's
share of gm like any device noise, and .noise integrates it from 100 Hz to 10 kHz. The testbench
prints the result as gate_node_noise_uvrms, and input_noise_uvrms includes it. The estimate
takes the whole conductance, so the pseudoresistor channel, which .noise also holds, is counted
twice. The channel figure of .noise is far below 4kT times the channel conductance, which is
why the estimate is taken from the conductance and not from the device noise. On the netlist
before the change below the estimate was 22.9 uVrms at ff_hot, and input_noise_uvrms read
27.9 uVrms instead of 15.8 uVrms. Run: the noise testbench's deck on that netlist at ff_hot.

Thick-oxide pseudoresistors and reset switches
----------------------------------------------

The 10 GOhm at ff_hot was taken apart on one gate node (pseudoresistor pair, reset switch,
1.7 pF) at ff, 105 C. Without any junction on the node the pair gives 37.5 GOhm, and each
nfet_01v8 drain on the node adds about 28 GOhm in parallel, two thirds of its conductance through the
sidewall. A drain shared between the pseudoresistor and the reset switch still leaves
18.9 GOhm, because the pair's own channel and its midpoint junctions are hardly better.

A reverse-biased well was not used. A reverse-biased junction still carries shot noise of
2qIs, half of its zero-bias 4kTG, and its leakage current would pull the node off its bias
through the pseudoresistor.

The pseudoresistor pair and the reset switch of every gate node are now nfet_g5v0d10v5 in the
isolated well, with their bodies at the bias. The thick-oxide device has junction saturation
currents about 7 times (area) and 10 times (sidewall) lower than nfet_01v8 and a threshold
near 0.79 V, so its channel leaks far less at 105 C. The reset switch (W = 0.42 um,
L = 0.5 um) shares its drain with the pseudoresistor, so each node carries one minimum drain
diffusion with gate edges on two sides. The pair keeps L = 15 um. At ff_hot the node then
reads 58 GOhm, R Cin^2 of 8.9e-14 Ohm F^2.

.. list-table:: Gate nodes with the Gm of the next section, ``signoff sim signoff/wintone.toml noise --corner CORNER``
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - gate-node resistance, before (GOhm)
     - 499
     - 394
     - 10.1
   * - gate-node resistance (GOhm)
     - 406
     - 423
     - 58 (n), 60 (p)
   * - 4kTG estimate, four gate nodes (uVrms)
     - 2.1
     - 2.7
     - 9.6
   * - input_noise_uvrms, estimate included (uVrms)
     - 11.9
     - 13.2
     - 17.3
   * - largest gate-node offset from its bias (mV)
     - 0.0012
     - 0.0028
     - 0.0006

At ss_cold and tt the figure is set by the 1e-12 S that ngspice places across each junction.
The estimate stays within the 12 uVrms that the budget gives the pseudoresistors at 105 C.

The thick-oxide switch is weaker. At ss_cold its gate drive is about 0.96 V against a threshold
near 0.9 V, and it conducts about 86 kOhm, which gives a time constant near 0.2 us on a gate
node, far inside the 12 us of the VG reset. In the reference testbench each line now charges
its gate nodes through that resistance, and start-up at ss_cold rose from 9.60 us to 9.98 us,
against 10 us (9.62 us with a 4 um switch, 9.59 us with the nfet_01v8 switch and the Gm below). A wider switch widens the shared drain, so it costs resistance:
W = 0.84 um gives 35 GOhm at ff_hot. The kit gives a fully-on nfet_g5v0d10v5 negative thermal
noise, which does not matter here because the switch is off in every noise run.

When VGRST falls the thick-oxide switch moves a 2 pF node by 0.21 mV at tt, against 0.15 mV for
the nfet_01v8 switch (one-node transient), so the gate_kick row should move by about 0.05 mV.
The wake testbench, which makes that row, was not run.

The new devices moved the noise testbench's operating point at ss_cold, which failed into a
transient operating point with a gate node 42 mV off its bias. The nodes that did not converge
were those of the held rings, not the gate nodes. A first guess of the ring stage nodes lets
the operating point converge directly at every corner.

Loop gain with the recentring units
-----------------------------------

The four recentring units on each gate node lowered the loop gain below its 0.6 bound at
ss_cold. The ring was also at 0.98 MHz at ff_hot, too close to fs/2.

A third In unit on each side was tried first. It adds gm and lowers I0 at no supply cost, and
gave a loop gain of 0.767 and a ring at 0.85 MHz at ff_hot. At ss_cold, though, I0 fell by 26 %
to 0.61 uA, and the model testbench's ring run at 0.9 I0 did not reach its eighth edge within
its 20 us, so the change was dropped.

Each side now has 16 input pMOS units instead of 8, which raises their gm/Id at the same
current (pMOS gm 13.9 to 16.3 uS per side at ss_cold, from the operating point) for about 70 fF more
on each p gate. The tail has 15 units instead of 16, which saves about 0.16 uA at tt and lowers
I0 by about 8 %, so the ring falls below 0.95 MHz at ff_hot. The lower I0 also raises Kf
slightly. The units stay copies of the replica unit, and the lower Vsg of the wider pair
leaves the tail more headroom (tail at 1.07 V at tt against 1.14 V).

.. list-table:: Model testbench, ``signoff sim signoff/wintone.toml model --corner CORNER --samples 0``
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - loop gain before the recentring units
     - 0.620
     - 0.663
     - 0.685
   * - loop gain with the recentring units, 8 pMOS and 16 tail units
     - 0.577
     - 0.618
     - 0.640
   * - loop gain, 16 pMOS and 15 tail units
     - 0.638
     - 0.684
     - 0.696
   * - ring frequency with the recentring units, before (MHz)
     - 0.492
     - 0.724
     - 0.977
   * - ring frequency, 16 pMOS and 15 tail units (MHz)
     - 0.456
     - 0.674
     - 0.910
   * - I0 (uA)
     - 0.758
     - 0.893
     - 0.996
   * - Gdac (nA)
     - 344
     - 304
     - 253

The margin to 0.6 at ss_cold is small. The extracted core will add gate-node capacitance, and
each further percent of it costs about a percent of loop gain.

Start-up with the extracted core
--------------------------------

On the extracted core, with the thick-oxide VG reset switches, the reference testbench read
10.15 us at ss_cold against the 10 us limit (supply ramp, VBN last). VBN was still 4.5 mV low
when BOOST fell at 8 us and then crept up with the 1.7 us time constant of the normal VBN diode
on its gate nodes.

VBN was not slow by itself. It followed the core, whose NB node was still 4.9 mV low at 8 us and
had been climbing since the start-up released it near 4 us. The boost copies (9 for VBN and 28
for VTB, W = 2 um, L = 4 um) had their gates tied to PB while BOOST was high, so PB carried
about three times its normal gate capacitance and the core settled with a time constant near
1.6 us. With an ideal buffer in place of that tie the core settled by 6 us.

PBB now has its own diode of four core units, fed by four copies of MN2 on one segment of R
(a quarter of the core's resistor), so its current is four times that of MP2 and PBB sits at
PB at every corner. A first cut fed the diode from plain copies of NB instead, and the drain
voltage differences of the core mirrors put PBB 3 mV below PB at tt and 8 mV below at ff_hot,
which moved VBP by up to 16 mV under BOOST. The MN2 copies take their gate from NBB, so their
turn-off when BOOST falls lands on the parked NBB line and not on NB. When their gates sat on NB
the falling drains kicked NB by 30 to 40 mV and VBP moved by 20 mV for several microseconds. A
minimum nMOS diode from PBB to PB, switched by BOOST, pulls PBB down from VDD to within a
threshold of PB when BOOST rises, so the slow copies only finish the last few hundred mV.

Once the core settled early, the offsets of the boost branches were left. The VBN boost switch
(W = 4 um) is now L = 0.15 um instead of 0.5 um, which lowers the drop in series with the boost
diodes and its channel charge. The VBP boost switch in series with the boost replicas pulls VBP
low at ss_cold and the replicas sit high at ff_hot. W = 1 um gave 10.8 us at ss_cold and 8.8 us
at ff_hot, W = 2 um 9.0 and 9.7 us, and W = 1.5 um is used. With W = 2 um, a VTB stack of 19 units
(one unit of current each) fixed the enable step at ss_cold but pushed the supply ramp case to
11.4 us, so the stack keeps 20 units.

The new branch carries current only while BOOST is high. The enabled current, VBN and VBP
after BOOST are unchanged.

.. list-table:: Extracted core, ``signoff sim signoff/wintone.toml reference --corner CORNER``
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - reference_startup, before (us)
     - 10.15
     - 8.01
     - 8.00
   * - reference_startup (us)
     - 9.60
     - 8.00
     - 9.57
   * - enable step (us)
     - 9.60
     - 8.00
     - 9.57
   * - supply ramp (us)
     - 8.01
     - 8.00
     - 9.52
   * - enabled current of the testbench, unchanged (uA)
     - 3.28
     - 3.67
     - 4.41

At tt the lines are inside their band before BOOST falls, and the figure is the edge itself. At
ss_cold and ff_hot VBP now settles last, in the enable step, from the residual offset of its
boost replicas. With the start-up device disconnected (the planted fault) the reference still
does not start (30 us at ff_hot, from a copy of the testbench deck).

The noise testbench, in which BOOST is low, reads the same bias as before (VBN 0.6557, 0.5964 and
0.5335 V at ss_cold, tt and ff_hot), an input_noise_uvrms of 12.2, 13.5 and 17.3 uVrms and a
largest gate-node offset of 0.0003 mV. Run: ``signoff sim signoff/wintone.toml noise --corner
ss_cold,tt,ff_hot -j 2``. The model testbench failed on the extraction (measure vdsat_n did not
run) and on the schematic core gives a loop gain of 0.643, 0.691 and 0.703 (``signoff sim
signoff/wintone.toml model --corner ss_cold,tt,ff_hot --samples 0 -j 1 --schematic``). The supply testbench, which holds BOOST high for its first
8 us, gives a supply_ring_ratio of 0.869 at ss_cold and 0.894 at tt (``signoff sim
signoff/wintone.toml supply --corner ss_cold,tt,ff_hot -j 1``). The ff_hot run was stopped
unfinished.

Start-up at the crossings
-------------------------

Outside the locked corners the start-up missed 10 us at six crossings of the specification's
ranges (doc/corners.rst), 10.1 us at ss_hot to 19.9 us at fs_cold, with VBP last at all six. At
fs_cold XMN8BS (nfet_01v8) sat in weak inversion, its threshold 0.957 V against 0.84 V of gate
drive, and held VBP 45 mV low under BOOST. At the skewed corners VTB does not track VT, because
its branch follows the mismatch between the pMOS and nMOS copies about seven times more weakly
than the VT branch does, and VBP sat 5 to 7 mV off under BOOST. At ss_hot the core settles slowly
after its start-up overshoot on the supply ramp and VT lags it. The pMOS beside XMN8BS that the
first analysis proposed does not conduct at fs_cold either, where a slow pMOS has 0.72 V of gate
drive.

The VT branch is now three copies of its unit, XMN8BS is an nfet_01v8_lvt, and MPVTB ties VT to
VTB while BOOST is high. Every bias line keeps its value (VBN, VBT and the trim bias identical, VBP
within 0.02 mV at tt, ss_cold and ff_hot), and the enabled reference current rises from 1.26 uA to
2.49 uA at tt. In power-down the six new sinks leak with VBP parked at VDD, 2.30 nA at ff_hot
against 0.96 nA before. The planted start-up fault still keeps the reference off.

.. list-table:: Start-up (us), crossings on the schematic and locked corners on the extracted core
   :header-rows: 1

   * - attempt
     - fs_cold
     - sf_hot
     - others
   * - pMOS beside XMN8BS, VT branch times three
     - 15.1
     - 9.67
     -
   * - boost replicas' gate sensed at VBP through a small switch
     - 15.05
     -
     -
   * - boost branch as a scaled copy of the VT branch (12 sources, 3-unit stack)
     - 15.24
     - 14.59
     - slews too slowly
   * - the same with 28 sources, 7-unit stack, 21 replicas
     - 13.82
     - 13.70
     - ss_hot 15.3, fs_hot 12.6
   * - lvt XMN8BS only
     - 13.42
     - 12.31
     -
   * - VT branch times three only
     - 11.99
     - 9.27
     - ss_hot 10.27, fs_hot 9.93
   * - lvt XMN8BS, VT branch times two
     - 8.55
     - 9.90
     - ss_hot 9.70, fs_hot 11.02
   * - lvt XMN8BS, VT branch times three
     - 8.51
     - 9.27
     - ss_hot 10.18, fs_hot 9.98
   * - the same with MPVTB (used)
     - 8.51
     - 9.29
     - ss_hot 9.68, fs_hot 10.30
   * - MPVTB, VT branch times four
     -
     -
     - ss_hot 10.48, fs_hot 9.67
   * - MPVTB, VTB stack of 21
     -
     -
     - ss_hot 11.23, fs_hot 9.05

These runs loaded the reference with the frontend before MSPPB and MSPMB (``signoff sim
benches/crossed.toml reference --corner CORNER --schematic --samples 0``). With them, fs_cold
reads 10.09 us on the enable step, because VBP then discharges the p gates from the supply as
well, and the other crossings keep the figures of the used row within 0.01 us. ss_hot and fs_hot
move in opposite directions under every trim, so fs_hot stays at 10.30 us until VTB tracks VT
at the skewed corners.
