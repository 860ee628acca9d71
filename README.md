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
             +---- 28 DAC drive nets <-- dac_slice x7 <--- UP, DN ----------+
CLK, PD --> sequencer --> EN, BOOST, VGRST, RINGRST, PWREN, VALID     power_switch: VDD --> VDDG
```

## Results

Every figure below comes from the schematics (xschem netlists with estimated wire loads, no drawn
layout). The whole-channel wake and transfer runs take about 95 minutes of one core each
(doc/runtime.rst), so CI does not make them, and only tt has a run. The loop model and the
extracted core are not built yet, so no figure comes from either.

| row | limit | ss_cold | tt | ff_hot | source |
|---|---|---|---|---|---|
| active supply current (uA) | 16 at tt | | 17.1 | | wake bench at tt (`signoff sim`), read from its record |
| power-down current (uA) | 2 | 0.070 | 0.085 | 1.19 | sleep bench |
| wake-up time (us) | 50 | not run | never settles | not run | wake bench at tt (`signoff sim`) |
| mean code at -45, 0, +45 mV (s_nom gives -1.8, 0, +1.8) | | not run | -1.625, -0.078, +1.625 | not run | transfer bench's deck, by hand at tt |
| transfer level error (% FS) | 2 | not run | 20.8 (earlier netlist) | not run | transfer bench, by hand at tt |
| transfer slope against nominal (%) | +/-0.99 | not run | -33.8 | not run | transfer bench, by hand at tt |
| transfer linearity (% FS) | 1 | not run | 3.65 | not run | transfer bench, by hand at tt |
| front-end input noise, 100 Hz to 10 kHz (uVrms) | 30 | 12.1 | 13.3 | 14.7 | noise bench (.noise estimate) |
| ring noise, 100 Hz to 10 kHz (uVrms) | 5 | no valid state | 46.6 | 153.9 | noise bench (frozen-state .noise estimate) |
| reference start-up (us) | 10 | 9.50 | 8.04 | 8.00 | reference bench |
| loop gain | 0.6 to 1.1 | 0.620 | 0.664 | 0.685 | model bench (block runs) |
| ring frequency (MHz) | below 1 | 0.49 | 0.72 | 0.98 | model bench (block runs) |
| ring frequency with VDD moved 1.98 to 1.62 V and back, worse ratio | at least 0.7 | 0.868 | 0.894 | 0.908 | supply bench |
| detector and slice, wrong checks of 700 | 0 | 0 | 0 | 0 | logic bench |
| detectors on two running rings at trtol 1, wrong states of about 112 | 0 | 51 | 59 | 34 | pfd bench |
| sequencer release cycles off the RTL | 0 | 0 | 0 | 0 | sequencer_cycles bench |
| SNDR in 10 kHz (dB) | 62 | | not built | | loop model not built |

The short benches' figures come from `signoff sim signoff/wintone.toml BENCH --corner CORNER` on the
final netlists, and CI's `signoff run` repeats them. The tt wake figures come from
`WINTONE_CORNERS=tt signoff sim signoff/wintone.toml wake --corner tt`, whose bench stopped at the
wake-up figure, so the active current was read from its record with the bench's own functions. The
three transfer levels were run by hand on the transfer bench's deck (python/wintone/simulate.py)
without signoff's start-up file, and their means come from the bench's own measure function. The
20.8% FS level error and the slope and linearity rows come from the five levels of an earlier
netlist, run the same way.

At tt the channel converts with the right sign, but the codes swing by 3 to 5 around each level
and the PFDs slip. The detectors' sampled states disagree with an ideal PFD fed by the same ring
edges at about half of all samples, in the whole channel, in smaller decks and in the pfd bench.
A flop of the detector was seen to lose its state within one time step with no clock or reset
edge. The same rings and detectors at trtol 0.25 give the right PFD states, so the slips are an
artifact of the whole-channel setting of trtol 1, and the whole channel has not been run at 0.25
yet (doc/design_notes_channel.rst). The wake run at tt and the three transfer levels of -45, 0 and
+45 mV were made with this revision's netlists.

Every open row, with its reason, is in signoff/pending, which `make check` prints.

## Commands

| command | what it does |
|---|---|
| `make` | builds the netlists and the sequencer, runs the whole channel at typical (five transfer levels and the wake-up) and prints the five transfer levels' codes with the figures (about two hours on six cores) |
| `make check` | builds everything from source, runs the tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make corners` runs the wake and transfer at every corner (18 runs, about 30 CPU-hours), and
`make convergence` runs the +90 mV level at the whole-channel trtol and at a quarter of it at tt and
ff_hot. Neither is part of CI. The whole-channel runs share the slots of python/wintone/simulate.py
(one per core, fewer where memory is short), and `WINTONE_SLOTS` sets another count.

## Tools

The project needs ngspice, xschem, Yosys (with read_slang), Icarus Verilog, Python 3 with numpy,
scipy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT` with sky130_fd_pr and sky130_fd_sc_hd,
and the sign-off command `signoff`. `signoff run` judges every row of the specification at every
corner. Its last line gives the verdict, and only SIGNOFF PASS is signed off. While rows of
signoff/pending are open it ends in SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics (reference, frontend, ring, trim, detector, dac_slice, power_switch), the sources of every leaf |
| spice/ | the hand-written top level, the estimated wire loads and the co-simulated sequencer of the long benches |
| rtl/ | the wake-up sequencer in SystemVerilog |
| scripts/ | synthesis of the sequencer to kit cells, its SPICE and its d_cosim build |
| benches/ | ngspice testbenches and the whole-channel harness |
| python/wintone/ | transfer, wake-up, phase, release-cycle and spectrum measurements and the command benches |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review, design notes of each block, simulation time, servo rules |
