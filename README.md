# wintone

wintone is a sleepable readout macro for an optical-transceiver chip on SKY130. It digitizes the
100 Hz to 10 kHz pilot-tone and dither band of a monitor-photodiode or laser-bias sense voltage at
200 mVpp differential full scale, from 1.62 V to 1.98 V and -40 C to 105 C, with a budget of 16 uA.
The loop is a first-order hybrid PLL-delta-sigma modulator clocked at 2 MHz. A capacitively coupled,
split-driven current-reuse Gm feeds two 7-stage drain-driven rings from its output nodes, one PFD
for each ring stage quantizes their phase difference, and a pseudo-tri-level split-capacitor DAC
with a toggle in each slice feeds the code back onto the Gm's gate nodes.

```
INP,INM --> frontend --IOP,IOM--> ring P, ring M --PHP[6:0],PHM[6:0]--> detector x7 --> DP[6:0], DM[6:0]
             ^     ^                 ^                                      |
             |     +- VBN,VBP,VBT <- reference <-- EN, BOOST                |
             |                       +-- trim (code tied to zero current)   |
             +---- 28 DAC drive nets <-- dac_driver x7 <-- dac_logic x7 <-- UP, DN --+
CLK, PD --> sequencer --> EN, BOOST, VGRST, RINGRST, PWREN, VALID     power_switch: VDD --> VDDG
```

PD high holds the channel in power-down. When PD falls, the sequencer enables the bias and the
logic supply, then counts CLK edges to release the gate nodes and the rings and to raise VALID once
DP and DM carry codes (doc/design_notes_digital.rst). The sequencer has no power-on reset, so PD
must be high while VDD comes up, or be pulsed high once before the first wake-up.

## Results

The front-end core is drawn (doc/layout.rst), and every bench of signoff/wintone.toml simulates it
from its extraction (capacitance only). The reference, rings, trim, detectors, DAC slices, power
switch and sequencer are simulated from their schematics with estimated wire loads. The
whole-channel rows come from the channel bench: its levels run on the mixed-level netlist (every
analog block as kit transistors, the sequencer, detector and DAC logic as gate-level Verilog in
Icarus), and the active current from its full-transistor run at tt. Unless the source column says
otherwise, the figures come from the clean-clone CI of 3415477, whose netlists and benches this revision keeps (`bash .ci/run`, whose
`signoff run` makes the same runs as `signoff sim signoff/wintone.toml BENCH --corner CORNER`). The loop model is not built, so no figure comes from
it.

| row | limit | ss_cold | tt | ff_hot | source |
|---|---|---|---|---|---|
| active supply current (uA) | 16 at tt | | 9.00 | | channel bench, full-transistor run from the woken channel's state at cycle 23, 16 cycles after VALID: VDD 7.57 (reference 2.49), VREFP 1.38 and the transistor sequencer's 0.054 |
| power-down current (uA) | 2 | 0.058 | 0.073 | 0.299 | sleep bench, all transistors |
| wake-up time (us) | 50 | 36.75 | 36.75 | 36.75 | channel bench, zero level, mixed-level (VALID at 21.0 us) |
| gate kick across the VG-reset release, p pair (mV) | 1 | -0.94 | -1.14 (misses) | -1.30 (misses) | channel bench, zero level, mixed-level; the ring-release kick is 0.12, -0.12 and -0.05 mV |
| ring frequency after VALID (MHz) | 1 | 0.462 | 0.680 | 0.911 | channel bench, zero level, mixed-level |
| transfer slope against s_nom (%) | +/-0.99 | no five-level run | 0.00 | no five-level run | `make typical`, five mixed-level levels |
| transfer linearity (% FS) | 1 | | 0.078 | | same run |
| level error against s_nom (% FS) | 2 | 0.117 | 0.469 | 0.117 | channel bench (CI's levels: -90 and 0 mV at ss_cold, -90, 0 and +90 mV at tt, 0 and +90 mV at ff_hot) |
| front-end input noise, 100 Hz to 10 kHz (uVrms) | 30 | 12.29 | 13.63 | 17.44 | noise bench, extracted core (.noise estimate with a 4kTG estimate of the gate nodes) |
| ring noise, 100 Hz to 10 kHz (uVrms) | 5 | no valid state | 46.0 | 154.6 | noise bench (frozen-state .noise estimate) |
| reference start-up (us) | 10 | 9.58 | 8.00 | 9.11 | reference bench, extracted core as its load |
| gate nodes against their bias at the VG-reset release, from a long power-down (mV) | 1 | 0.044 | 0.002 | 0.004 | gate_reset bench, extracted core |
| loop gain | 0.6 to 1.1 | 0.624 | 0.668 | 0.676 | model bench (block runs), extracted core |
| ring frequency (MHz) | below 1 | 0.462 | 0.680 | 0.915 | model bench (block runs) |
| block slope against s_nom (%) | +/-0.99 | -0.86 | -0.58 | -0.55 | model bench, extracted core |
| offset against the trim range, nominal part (nA) | 100 | 22.1 | 24.8 | 26.2 | model bench, extracted core (layout asymmetry) |
| ring frequency with VDD moved 1.98 to 1.62 V and back, worse ratio | at least 0.7 | 0.872 | 0.896 | 0.905 | supply bench, extracted core |
| detector and slice, wrong checks of 700 | 0 | 0 | 0 | 0 | logic bench (trtol 0.25) |
| detectors on two running rings, wrong states of about 110 | 0 | 0 | 0 | 0 | pfd bench (trtol 0.25) |
| sequencer release cycles off the RTL | 0 | 0 | 0 | 0 | sequencer_cycles bench (VALID at 40.5) |
| MIM array cell mismatch, sigma (%) | 1 | | 0.10 to 0.12 | | mim bench, two mismatch samples of 64 cells |
| drawn core: DRC errors, LVS | 0, match | | 0, match | | `signoff run signoff/frontend.toml` |
| SNDR in 10 kHz (dB) | 62 | | not built | | loop model not built |

The channel converts at every corner with no PFD slip. In the clean-clone CI of 3415477 the
channel bench gave -3.672, -0.063 and +3.500 codes at -90, 0 and +90 mV at tt, -3.672 and -0.063
codes at -90 and 0 mV at ss_cold, and -0.125 and +3.484 codes at 0 and +90 mV at ff_hot
(`signoff sim signoff/wintone.toml channel --corner CORNER`). `make typical` (`WINTONE_LEVELS=all
WINTONE_MIXED_ONLY=1 signoff sim signoff/wintone.toml channel --corner tt`) has not been run since
the reference's change for the crossings and the pMOS halves of the p-gate reset switches. Before
them it gave mean codes of -3.703, -1.891, -0.094, +1.703 and +3.500 at -90, -45, 0, +45 and
+90 mV against +/-3.6 and +/-1.8 from s_nom, a fitted slope of 40.00 codes/V, and a peak ring
phase difference of 0.60 cycles. The slope miss of an earlier revision (-1.48%) came from VALID
releasing on the host's capture edge, so the first averaged code read zero
(doc/design_notes_channel.rst).

The crossings of the specification's ranges outside the locked corners are in doc/corners.rst,
where every block's shortest bench has run at every crossing. There the reference start-up misses
at fs_cold and fs_hot (10.09 and 10.30 us), the gate_reset bench misses at fs_cold (8.51 mV), the
loop gain falls below 0.6 at the four hot crossings, because the bias holds the ring current and
not the ring frequency, and one detector captures on a slow first ring edge at sf_cold. Each stays
listed in signoff/pending. The channel bench converts at fs_cold with every row that it judges
met (five mixed-level levels, linearity 0.195% FS).

Every open row, with its reason, is in signoff/pending, which `make check` prints.

## Commands

| command | what it does |
|---|---|
| `make` | builds the netlists, the sequencer and the co-simulated logic, runs the channel testbench's five mixed-level levels at typical and prints their codes and figures (about an hour on five cores of a loaded machine, 53 to 55 CPU-minutes a level) |
| `make check` | builds everything from source, runs the tests, then `signoff run` on every configuration in signoff/, side by side, and prints signoff/pending (a clean clone's `bash .ci/run` took 31 to 94 minutes on 8 cores, 81 minutes for 3415477, doc/runtime.rst) |

`make layout` redraws the front-end core (part of `make build`), `make crossed` runs each block's
shortest bench at the crossings of doc/corners.rst, `make corners` runs the five mixed-level levels
at every corner (15 runs), `make convergence` runs the +90 and -90 mV mixed-level levels at their
trtol and at a quarter of it at tt and ff_hot, and `make full CORNER=tt` runs the five levels on the
full-transistor and the mixed-level netlists and compares them code by code. None of them is part of
CI. The whole-channel runs share the slots of python/wintone/simulate.py (one per core, fewer where
memory is short), and `WINTONE_SLOTS` sets another count.

## Tools

The project needs ngspice, xschem, Magic, Yosys (with read_slang), Icarus Verilog, Python 3 with
numpy, scipy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT` with sky130_fd_pr and sky130_fd_sc_hd,
and the sign-off command `signoff`. `signoff run` judges every row of the specification at every
corner. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows of
signoff/pending are open it ends in SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics (reference, frontend, ring, trim, detector, dac_logic, dac_driver, power_switch), the sources of every leaf |
| layout/ | the Magic script that draws the front-end core (`make layout`) |
| spice/ | the hand-written top levels (all transistors, the sequencer co-simulated, and the mixed-level one), the estimated wire loads and the co-simulated logic |
| rtl/ | the wake-up sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer to kit cells, its SPICE, the d_cosim builds of the sequencer and of the mixed-level logic, the writer of the MIM bench |
| benches/ | ngspice testbenches and the whole-channel harness |
| python/wintone/ | transfer, wake-up, phase, release-cycle and spectrum measurements and the command benches |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review, design notes of each block, layout, corners and crossings, simulation time, servo rules |
| tests/ | tests of the measurements, with their cases, and the planted faults (tests/faults) |
