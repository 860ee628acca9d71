Ring and trim design notes
==========================

The figures below are from the schematic (build/netlist/ring.spice and
build/netlist/trim.spice) and name the run folder under runs/ring/ that made
them.

Ring
----

Each ring is a 7-stage current-starved inverter ring. The control diode
(nfet_01v8, eight 1 um fingers, L = 2 um) sits on ICTL and reads 0.56 V at
1 uA at tt. Every stage has one nMOS starving source on ICTL (one 1 um finger,
1/8 of the diode) and one pMOS starving source on VBP (two 1 um fingers of the
p diode, which takes about ICTL/18). Each stage node carries one MIM load of
1.7 um x 1.7 um. In reset, stage 0 is pulled low and its pull-up path is
opened, and every other stage node is pulled to its reset level, so no node
floats when ICTL is zero.

Each PH output has its own buffer. The input stage is a starved inverter whose
limiters are bypassed by two helper devices driven from the next node, so the
stage has hysteresis and regenerates quickly once it trips. The crowbar current
during the slow ring edge is bounded by the limiter (about 50 nA). A long-L
inverter and a kit-sized inverter follow.

.. list-table:: Ring at tt, 1 uA into ICTL, PH loaded by sky130_fd_sc_hd__dfrtp_1 CLK pins (runs/ring/t1)
   :header-rows: 1

   * - figure
     - value
   * - frequency
     - 0.73 MHz
   * - ICTL voltage
     - 0.57 V
   * - VDD current, one ring with buffers
     - 0.47 uA
   * - of which buffers (input, middle, output stages)
     - 83, 95, 68 nA
   * - PH rise and fall, 10 to 90 %
     - 0.87 ns, 0.84 ns
   * - current in reset
     - 66 nA

With the frontend as the source, the model bench gives the following ring figures
(``signoff sim signoff/wintone.toml model --corner CORNER --samples 0``).

.. list-table:: Ring driven by the frontend control current
   :header-rows: 1

   * - corner
     - I0 (uA)
     - frequency (MHz)
     - Kf (MHz/uA)
   * - ss_cold
     - 0.83
     - 0.60
     - 0.69
   * - tt
     - 0.97
     - 0.75
     - 0.77
   * - ff_hot
     - 1.09
     - 0.79
     - 0.72

Kf stays within 0.69 to 0.77 MHz/uA over corners, so the ring frequency follows the control
current, and the spread of I0 is held in the reference.

Trim
----

The trim DAC is a binary nMOS mirror of the 16 nA ITRIM diode. Every weight is
built from separate unit devices (0.5 um / 4 um, 2 nA each), and the diode is
eight such units. Each bit has a series switch onto a summing node, which CODE6
steers to IOP (CODE6 high) or IOM (CODE6 low). At tt the LSB measures 2.06 nA
and the full scale 129 nA, and magnitude 0 leaves 5.5 pA on either side
(runs/ring/trim, .op with IOP and IOM held at 0.56 V).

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
