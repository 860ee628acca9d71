Ring and trim design notes
==========================

The figures below are from the schematic (build/netlist/ring.spice and
build/netlist/trim.spice) and name the run folder under runs/ring/ or runs/ring_ls/, or the
``signoff sim`` command that made them.

Ring
----

Each ring is drain-driven: its seven inverter stages take their supply from ICTL, which is the
Gm output node (IOP or IOM), so the ring runs at whatever voltage lets it carry the Gm current.
No diode or mirror sits between the Gm and the ring. The stage pMOS is pfet_01v8_lvt
(W = 1 um, L = 1 um) with its well on ICTL, the nMOS is nfet_01v8 (W = 0.5 um, L = 1 um), and
each stage node carries one MIM load of 10.5 um x 10.5 um. With this pair the ring carries about
1 uA near 0.7 V, which keeps the Gm nMOS well in saturation and leaves the pMOS inputs their
headroom at ss_cold. L = 1 um on the lvt pMOS keeps its leakage small at ff_hot.

Each phase reaches VDD logic through two small inverters on ICTL, a capacitively coupled level
shifter and a kit-sized inverter, and PH follows the stage node. The two inverters on ICTL
sharpen the slow ring edge, and the second one (B) drives the level shifter.

B pulls the level-shifter node X low through nfet_01v8_lvt (W = 1 um, L = 0.35 um). A 4 um x
4 um MIM capacitor couples B onto G, the gate of a pfet_01v8_lvt (W = 1 um, L = 1 um) from VDD
to X. When B falls, G is kicked below VDD by 0.51 V at ff_hot to 0.78 V at ss_cold, and the
pMOS pulls X high and holds it there. When B rises, G returns to VDD as the nMOS turns on. The
two devices on X therefore switch together, as in an inverter, and no latch has to be
overpowered, so there is no ratioed fight and no static current in either state.

G has no DC path of its own, so it is restored to VDD through two series pMOS while B is high:
a pfet_01v8 gated by X and a pfet_01v8_lvt gated by G of the previous stage. The previous stage's
B rises one stage delay before this stage's B falls, which turns the restore path off before the
kick, so the restore never works against the capacitor. Charge conservation brings G back to
its earlier level on every rising edge of B, and the restore only makes up leakage.

B stays low on stages 1, 3 and 5 in reset and on every stage in power-down, and X would float
there. HOLD, which is SLEEP or RST from a NOR gate and an inverter on VDD in each ring, then
pulls every X low through an nfet_01v8 (W = 0.42 um, L = 1 um) and holds every G at VDD through
a pfet_01v8 (W = 0.42 um, L = 1 um), so the level-shifter pMOS is off and the two never fight.
Every PH therefore sits high in reset and in power-down. The hold also defines G in runs that
start from uic. The cross-coupled level shifter that this one replaced is described under design
failures.

RST turns on one nMOS between ICTL and R0. R0 then sits at the ring supply, the ring settles into
one static state, and the stage 0 nMOS, whose gate R6 is high, carries the whole Gm current. This
nMOS is the dummy load that keeps the Gm output near its running voltage while the ring is held.
Both rings are held in the same state, so they start in phase when RST falls. Stages 1, 3 and 5
make their first PH edge, a falling one, on the first fall of their B after the release.

.. list-table:: Ring fed by 1 uA, PH loaded by sky130_fd_sc_hd__dfrtp_1 CLK pins (runs/ring/char, run u, with the cross-coupled level shifter)
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - ring supply running (V)
     - 0.85
     - 0.74
     - 0.64
   * - ring supply in reset (V)
     - 0.77
     - 0.71
     - 0.64
   * - frequency (MHz)
     - 0.58
     - 0.74
     - 0.91

Level shifter
~~~~~~~~~~~~~

The level shifters were measured on two rings fed from ideal current sources of 1.00 uA (ring P)
and 0.95 uA (ring M), with every PH driving a sky130_fd_sc_hd__dfrtp_1 CLK pin whose supply is
separate from the rings' VDD. RST falls at 2 us, and the runs use gear and a 50 ns step limit, as
the whole channel does. The iterations for each ring-phase edge are the difference between a run
to 12 us and one to 22 us, divided by the PH edges of both rings between 12 and 22 us (204 to 206
at tt). The currents are the mean VDD current of both rings from 12 to 22 us. Every figure is from
the schematic, and the run folders are under runs/ring_ls/ (bench.py writes them).

.. list-table:: Cross-coupled (landed) and coupled level shifters, both rings
   :header-rows: 1

   * - figure
     - cross-coupled
     - coupled
     - runs
   * - Newton iterations for each PH edge, tt, trtol 1
     - 281
     - 242
     - landed_t1_12 and _22, coupled_t1_12 and _22
   * - accepted time points for each PH edge, tt, trtol 1
     - 42.4
     - 34.7
     - the same
   * - Newton iterations for each PH edge, tt, trtol 0.25
     - 412
     - 351
     - landed_q_12 and _22, coupled_q_12 and _22
   * - VDD current running, ss_cold (uA)
     - 0.73
     - 0.15
     - landed_ss_cold, coupled_ss_cold
   * - VDD current running, tt (uA)
     - 1.36
     - 0.40
     - landed_t1_22, coupled_t1_22
   * - VDD current running, ff_hot (uA)
     - 4.26
     - 2.18
     - landed_ff_hot, coupled_ff_hot
   * - VDD current in reset, ff_hot (uA)
     - 0.45
     - 0.17
     - the same
   * - VDD current in power-down (ICTL at 0 V, SLEEP high), ff_hot (uA)
     - 1.05
     - 0.17
     - landed_sleep_ff_hot, coupled_sleep_ff_hot

.. list-table:: Coupled level shifter at the corners
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - ring P frequency (MHz)
     - 0.587
     - 0.748
     - 0.915
   * - PH rise, 10 to 90 %, slowest (ns)
     - 0.79
     - 0.69
     - 0.86
   * - PH fall, 10 to 90 %, slowest after the first cycle (ns)
     - 1.36
     - 0.95
     - 1.04
   * - PH fall, 10 to 90 %, slowest including the first cycle (ns)
     - 2.59
     - 1.08
     - 1.07
   * - G kick below VDD (V)
     - 0.78
     - 0.63
     - 0.51
   * - static VDD current of one level shifter with PH high, PH low (nA)
     - 0.003, 0.008
     - 0.03, 0.25
     - 12.1, 75.2
   * - first PH0 edge after the release, ring P and ring M (ns)
     - 106.9, 111.8
     - 79.7, 82.9
     - 54.5, 56.4

The corner figures come from coupled_ss_cold, coupled_t1_22 and coupled_ff_hot, and the static
currents from static_coupled_CORNER, where one level shifter is held for 3 us in each state by
sources on B and G. Each rising edge of PH is made by the nMOS and each falling edge by the
coupled pMOS, so the falling edge is the slower one. The first fall after the release is the
slowest, because B starts from the ring supply in reset, which is lower than the running one
(0.77 V against 0.85 V at ss_cold). A run at ss_cold with a 0.5 ns step limit
(coupled_edges_ss_cold) gave 0.71 ns for the slowest rise and 2.51 ns for the slowest fall. Both
rings sit in the same state in reset, and their first edges differ by the 5% between their
currents.

At ff_hot, 75 nA of the static current with PH low is the leakage of the output inverter's pMOS,
which the cross-coupled level shifter shows as well (75.3 nA, static_landed_ff_hot), and the
12 nA with PH high is the leakage of the coupled pMOS. In power-down every PH is high, so only the
smaller leakage remains. The sleep testbench then reads 0.32 uA at ff_hot, against 1.19 uA with
the cross-coupled level shifter (``signoff sim signoff/wintone.toml sleep --corner ff_hot --out
runs/ring_ls/sleep_ff_hot``).

The seven detectors on the rings' own edges gave no wrong state in 110 checks at tt (``signoff
sim signoff/wintone.toml pfd --corner tt --out runs/ring_ls/pfd_tt``).

With the frontend as the source, the model bench gives the following figures with the coupled
level shifter (``signoff sim signoff/wintone.toml model --corner CORNER --samples 0 --out
runs/ring_ls/model_CORNER``, extracted core). With the cross-coupled level shifter the loop gain
at tt was 0.664 (runs/ring_ls/model_tt_landed).

.. list-table:: Ring driven by the frontend
   :header-rows: 1

   * - figure
     - ss_cold
     - tt
     - ff_hot
   * - I0 (uA)
     - 0.76
     - 0.89
     - 1.00
   * - frequency (MHz)
     - 0.461
     - 0.680
     - 0.914
   * - Kf (MHz/uA)
     - 0.53
     - 0.65
     - 0.79
   * - ring supply, equal to the Gm nMOS drain voltage (V)
     - 0.82
     - 0.73
     - 0.64
   * - Gm nMOS saturation voltage (V)
     - 0.06
     - 0.08
     - 0.10
   * - loop gain
     - 0.625
     - 0.669
     - 0.676

The bias still holds I0 rather than f0 across corners. The ring frequency rises by about 1.24 from
tt to ff_hot at a fixed current, because the ring supply falls, and ff_hot stays below 1 MHz only
by a small margin. The loop gain sits below its design point of 0.8 at tt, because Kf is only
about 0.85 of f0/I0 in a drain-driven ring (the ring supply rises with the current). A smaller
load capacitor would bring the loop gain up but push ff_hot above 1 MHz, so both need a bias
that follows the ring supply (for example a replica ring stage in the reference).

First edge after the release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fall of PH on stages 0, 2, 4 and 6 after the release is slower than the later edges
wherever the reset ring supply lies below the running one. In reset the hold devices keep every G
at VDD while B of these stages sits at the reset ring supply. When RST falls, G is left floating
and the ring supply rises to its running value within about 100 ns. B follows the supply and
lifts G above VDD through the coupling capacitor, so the first fall of B brings G down only to
VDD less about 0.88 times the reset ring supply. Before every later fall the restore path has set
G to VDD with B at the running supply. At sf_cold G rises to 1.77 V before the first fall of B0
and comes down to 1.00 V, against 0.85 V on the later falls, and X then rises at about 0.3 V in
100 ns.

The figures below are for ring P (1.05 uA) and ring M (0.90 uA) of the pfd testbench, from its
deck cut at 3 us with a 0.5 ns step limit and the ring nodes saved (schematic,
build/runs/edge_base_CORNER). The first fall is the slowest 90 % to 10 % fall of PH on stages 0,
2, 4 and 6 right after the release, and the later fall is the slowest of the other falls within
3 us.

.. list-table:: First PH fall after the release, rings P and M
   :header-rows: 1

   * - figure
     - sf_cold
     - ss_cold
     - tt
     - ff_hot
   * - ring supply in reset (V)
     - 0.70, 0.69
     - 0.78, 0.77
     - 0.71, 0.70
     - 0.65, 0.63
   * - ring supply running (V)
     - 0.86, 0.85
     - 0.85, 0.83
     - 0.75, 0.73
     - 0.65, 0.63
   * - first fall (ns)
     - 20.5, 24.7
     - 2.60, 2.92
     - 1.10, 1.18
     - 1.08, 1.14
   * - later fall (ns)
     - 2.09, 2.51
     - 1.30, 1.47
     - 0.97, 1.06
     - 1.02, 1.09

The pfd testbench gives 15 wrong states of 112 at sf_cold, all from detector 6 (``signoff sim
benches/crossed.toml pfd --corner sf_cold --schematic --samples 0 --out
build/runs/base_sf_cold``). Three changes were simulated as edits of the ring netlist in copies of
that testbench's deck, the first also in the model bench's decks, and each is described under
design failures. None was kept, so the schematic is unchanged and the first edge stays open at
sf_cold.

.. list-table:: Changes for the first fall at sf_cold (schematic, build/runs)
   :header-rows: 1

   * - change
     - first fall (ns)
     - later fall (ns)
     - pfd wrong states
     - failed on
   * - none
     - 20.3 to 24.7
     - 2.09, 2.51
     - 15 of 112
     -
   * - reset ring supply raised
     - 1.54 to 2.28
     - 1.87, 2.19
     - 0 of 111
     - loop gain 0.571 at tt and 0.176 at ff_hot (model bench, extracted core)
   * - keeper on X
     - 23.8 to 28.3
     - 2.96, 3.50
     - 0 of 112
     - every fall slower
   * - restore gated by A
     - 1.84 to 4.85
     - 1.68, 1.95
     - 9 of 112
     - every fall at ff_hot takes 21 to 62 ns

The wrong states follow the integration as much as the edge. With the keeper the first falls were
slower than before and no state was wrong, and with the restore gated by A detector 4 went wrong
from 5.5 us on, away from any first edge.

A fix has to leave the reset ring supply and the dummy load as they are at the locked corners,
because the model bench measures the Gm into the held rings. It also cannot rely on a signal that
swings only to the ring supply to turn off a restore to VDD, because at ff_hot such a signal
leaves 1.34 V on the gate. Two ways were not simulated: an output path that makes PH fast from a
slow X on stages 0, 2, 4 and 6 (two more inverters after X), and releasing the hold of G on those
stages some tens of nanoseconds after RST, which the first fall at ff_hot, about 50 ns after the
release, bounds.

Supply move
~~~~~~~~~~~

The supply testbench moves VDD from 1.98 V to 1.62 V and back while both rings run. At tt ring P
runs at 0.698 MHz, at 0.630 MHz at 1.62 V and at 0.705 MHz again after the move back, so the
worse ratio of the two rings is 0.898 for the fall and 1.117 for the rise (``signoff sim
signoff/wintone.toml supply --corner tt --out runs/ring_ls/supply_tt``). The frequency follows
the tail current, which falls a little with VDD. Each coupled gate is restored to the new VDD
within a ring period, which is short against the 20 us ramps.

Noise
~~~~~

A running ring has no small-signal operating point, so the ring contribution is an estimate from
.noise at frozen states. Both rings first run for 26 us to give the running ring supply. Ring M is
then held in reset and ring P is frozen in 14 states: each stage in turn sits at its switching
threshold while the next node is held low or high, and a noiseless current source holds the ring
supply at its running voltage. The output noise of every ring device is referred to the input
through the gain to the Gm output, the 14 powers are averaged and the average is doubled for ring
M. A state whose supply moves more than 10 mV, or whose gate nodes move more than 1 mV, voids the
figure. The figures are 46.6 uVrms at tt and 153.9 uVrms at ff_hot, and at ss_cold two states
leave their operating point (``signoff sim signoff/wintone.toml noise --corner CORNER``). In the
states with the next node low the frozen ring draws about twice its running current, so the
estimate reads high, but it does not show the 5 uVrms budget met, and the row stays open.

Trim
----

The trim DAC is a binary nMOS mirror of the 16 nA ITRIM diode. Every weight is
built from separate unit devices (0.5 um / 4 um, 2 nA each), and the diode is
eight such units. Each bit has a series switch onto a summing node, which CODE6
steers to IOP (CODE6 high) or IOM (CODE6 low). At tt the LSB measures 2.06 nA
and the full scale 129 nA, and magnitude 0 leaves 5.5 pA on either side
(runs/ring/trim, .op with IOP and IOM held at 0.56 V). The trim outputs stay on the ring
supply nodes, so the trim current adds to or takes from the current of one ring.

Design failures
---------------

Keeper as strong as the input stage
    The first buffer had a starved keeper at half the current of the starved
    input stage. The pMOS keeper limiter (0.5 um wide) carried as much as the
    0.42 um nMOS limiter because of the narrow-width effect of pfet_01v8, so
    the buffer node stalled at 0.9 V and PH never switched (runs/ring/t1, first
    ring_tt1). The keeper was replaced by helper devices that bypass the
    limiters once the stage has tripped.

pMOS fingers
    pfet_01v8 with W = 4 um, nf = 4 at L = 2 um stops the tt run with a
    negative Vsat in the model parameter check, and 8 fingers of 1 um carry
    about 5 times, not 8 times, one finger (runs/ring/char). The ring pMOS
    limiter uses two fingers, and no mirror ratio relies on a pMOS finger count.

Trim ratio from fingers
    A trim diode of W = 4 um, nf = 8 against a unit of W = 0.5 um, nf = 1 gave
    a 10.5 nA LSB instead of 2 nA (runs/ring/trim, first run). Every weight now
    uses separate unit instances of the diode's own geometry.

Starved output stage
    A first output stage starved at 3 uA gave a 19 ns PH fall time, because
    the nMOS limiter at L = 0.5 um carried 1 uA, not 3 uA, at the diode
    voltage, and a slow edge at its input would still have drawn up to 3 uA of
    crowbar. The regenerative input stage lets the output stage run unstarved,
    and its current is then only the CV of the PH load (runs/ring/t1).

Complement inverter on pfet_01v8
    The first level shifter took its complementary drive from an inverter of pfet_01v8 on the
    ring supply. At 0.56 V that pMOS never turned on, the complementary node stayed low and PH
    never switched (runs/ring/char, runs e and g). The inverters on ICTL now use the ring's own
    device pair.

Slow level shifter edge
    With the level shifter driven straight from the ring node, X fell over about 30 ns while the
    ring edge rose, and the kit-sized inverter behind it drew up to 46 uA of crowbar at every
    stage transition (6.2 uA from VDD at ff_hot, runs/ring/char, run l). A second inverter on
    ICTL now drives the level shifter, so both of its inputs switch within a few nanoseconds.

lvt leakage at ff_hot
    With pfet_01v8_lvt at L = 0.35 um and 0.5 um in the ring and its inverters, their leakage at
    ff_hot held the second inverter output at 0.2 V and slowed the ring to about 0.3 MHz
    (runs/ring/char, run m). Every lvt pMOS on the ring supply now has L = 1 um.

Dummy load below the running voltage
    A separate diode-connected nfet_01v8 (W = 0.42 um, L = 8 um) switched onto ICTL held the
    ring supply at 0.60 V at tt and 0.40 V at ff_hot in reset, against 0.74 V and 0.64 V
    running, because the stage 0 pMOS also conducted into the reset switch (runs/ring/char,
    run t). Pinning R0 to ICTL instead leaves the stage 0 nMOS as the only load and needs one
    device (run u).

Level shifters floating in power-down
    In power-down the Gm is off and ICTL sits near 0 V, so both inputs of every cross-coupled
    level shifter are low. Both latch nodes then settle near VDD - Vtp, and the output inverter
    of each phase conducts. One ring drew 155 uA at ff_hot with RST high, and the sleep testbench
    read 377 uA (runs/pdring, and ``signoff sim signoff/wintone.toml sleep --corner ff_hot``).
    A weak nMOS (W = 0.42 um, L = 8 um) on one latch node of each level shifter now sets the
    latch in power-down. Its gate is the ring's SLEEP input (PWREN_B in the top level). A first
    version gated by RST fought the latch pMOS while RINGRST held a ring at its running current and
    drew 25 uA at tt, so the set device follows power-down and not the ring reset. One ring in
    power-down at ff_hot then draws 0.53 uA, and the sleep testbench reads 1.19 uA at ff_hot
    (runs/pdring, and ``signoff sim signoff/wintone.toml sleep --corner ff_hot``). Almost all of
    it is the leakage of the output inverters' pMOS with PH low. The coupled level shifter holds
    every PH high in power-down instead.

Bias that follows the ring supply
    A reference core with a shorter nMOS (W = 4 um, L = 4 um) and shorter resistors, with the
    input pMOS at L = 2 um, held the loop gain at 0.78, 0.82 and 0.82 and the ring at 0.55, 0.76
    and 0.90 MHz at ss_cold, tt and ff_hot. Its start-up at ff_hot took 11.0 us against the
    10 us limit, because VBP entered its 2 mV band 2 to 3 us after BOOST fell, and at ss_cold the
    noise testbench's operating point fell back to a transient one with a gate node 100 mV off
    its bias (runs/ring2). The change was taken back, so the bias still holds I0 across corners
    and L9 stays open.

Noise bench operating point at ss_cold
    With the set devices of the cross-coupled level shifters in the netlist, the noise bench's
    operating point at ss_cold failed every stepping method and fell back to a transient one,
    with a gate node 182 mV off its bias, so the bench voided input_noise. With the set devices
    (now the hold devices) on for the operating point and a first guess of the gate nodes near
    their bias (.nodeset), it converges with the gates within 0.001 mV of their bias. At ss_cold
    the ring also needed 26 us, not 20, to make the nine edges that its period measure counts.

Ratioed level shifter
    The cross-coupled level shifter pulled its nodes down with nfet_01v8_lvt (W = 2 um,
    L = 0.35 um) against weak cross-coupled pfet_01v8 (W = 0.42 um, L = 2 um), so each flip was
    a ratioed fight followed by regeneration. It cost 281 Newton iterations for each PH edge
    against 242 with the coupled level shifter (two rings at tt, trtol 1), and both rings' level
    shifters drew 1.36 uA from VDD at tt against 0.40 uA (runs/ring_ls, landed_t1_12 and _22,
    coupled_t1_12 and _22).

Reset ring supply raised for the first edge
    The source of the stage 0 nMOS went to VSS through 150 kOhm (res_high_po_0p35, L = 150 um,
    the reference's unit), shorted by an nfet_01v8 (W = 1 um, L = 0.15 um) that HOLD_B turns on
    while the ring runs. The dummy load then held the ring supply in reset at 0.89 V and 0.86 V
    at sf_cold, at or above the running supply, and the first falls took 1.54 to 2.28 ns
    (build/runs/edge_deg150k_sf_cold). 100 kOhm gave 3.0 to 4.3 ns and 200 kOhm 0.94 to 1.36 ns.
    The pfd testbench gave 0 wrong states of 111 (build/runs/pfd_deg150k_sf_cold), and the
    running ring moved by 0.3 % (0.678 against 0.680 MHz at tt). The model bench measures the Gm
    into the held rings, though, and there the change lowered the loop gain from 0.668 to 0.571
    at tt, from 0.624 to 0.607 at ss_cold and from 0.676 to 0.176 at ff_hot, where gm fell from
    9.73 to 2.61 uS, and it moved the block slope error from -0.58 % to -3.17 % at tt and from
    -0.55 % to +2.45 % at ff_hot (build/runs/model_CORNER_base and model_CORNER_deg150k,
    extracted core). The reset ring supply at tt rose from 0.70 V to 0.86 V. An ideal 0.15 V
    source and a switch in place of the resistor, which move the reset supply as much and keep
    the dummy load's impedance low, still gave a loop gain of 0.621 at tt
    (build/runs/model_tt_vshift), so both the voltage and the impedance of the dummy load count.

Keeper on X
    A pfet_01v8 (W = 0.42 um, L = 2 um) from VDD to X, gated by PH, was to make the output
    regenerative. It turns on only once PH has fallen by about 0.7 V, and its gate loads PH, so at
    sf_cold the first falls took 23.8 to 28.3 ns and the later falls up to 3.5 ns
    (build/runs/edge_keep_sf_cold). The pfd testbench still gave 0 wrong states of 112
    (build/runs/pfd_keep_sf_cold).

Restore gated by A
    Each stage got a second restore branch beside the pMOS gated by the previous G, from the
    restore node to G: a pfet_01v8 (W = 0.42 um, L = 16 um) with its gate on VSS as a current
    limit, in series with a pfet_01v8_hvt (W = 0.42 um, L = 0.15 um) gated by A. A is low while B
    is high and rises one inverter delay before B falls, so the branch holds G at VDD while the
    ring supply rises and weakens before the kick. At sf_cold stages 2, 4 and 6 then fell in 1.84
    to 2.28 ns, and stage 0 in 4.2 and 4.9 ns, because B0 falls at 0.82 V, before the ring supply
    has reached its running value (build/runs/edge_rl_hvt_sf_cold). A swings only to the ring
    supply, and at ff_hot the hvt pMOS still sees 1.34 V while A is high, so the branch works
    against every kick. G came down only to 1.74 V there and every fall took 21 to 62 ns
    (build/runs/edge_rl_hvt_ff_hot). The pfd testbench gave 9 wrong states of 112 at sf_cold and
    69 of 111 at ff_hot (build/runs/pfd_rl_hvt_CORNER). The branch's gate on A without the
    limiter (pfet_01v8, W = 0.42 um, L = 4 um and 8 um) put 1.7 and 3.4 um2 of gate on A and
    slowed every fall, to 2.7 and 7.0 ns on ring P at sf_cold.
