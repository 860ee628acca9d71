Corners
=======

wintone must meet its specification from 1.62 V to 1.98 V, from -40 C to 105 C and at the typical,
slow and fast process corners of the PDK (tt, ss and ff), to which the project holds its rows. CI
judges every row at three locked corners, which stand for the typical part and the two ends where
most rows are hardest. The same ranges also combine in other ways, and those crossings are run by
hand, outside CI: each block's shortest testbench once at each crossing, to show whether a block
stops working or misses a row there. The crossings include the skewed corners (sf and fs), which
the specification does not bind. They are run to show where the design stops working. Every figure
on this page comes from the schematic (xschem netlists with estimated wire loads), not from an
extracted layout, except the channel testbench's fs_cold run, which simulates the extracted
front-end core.

VREFP and VREFM come from the host and stay at 1.0 V and 0.55 V at every corner.

Locked corners
--------------

The locked corners are in signoff/wintone.limits.toml and are not changed by this page.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - VDD (V)
     - temperature (C)
     - resistors and capacitors
     - stands for
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - the typical part, at which the specification states the active current and at which the
       whole channel is first run
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - the slowest devices at the lowest supply: least headroom for the Gm and the bias stacks,
       the lowest bias current and ring frequency, and the slowest reference start-up
   * - ff_hot
     - ff
     - 1.98
     - 105
     - low
     - the fastest and leakiest devices at the highest supply: the power-down current (the
       specification names this corner for it), the highest ring frequency and the lowest
       gate-node resistance

Crossings
---------

benches/crossed.toml includes signoff/wintone.toml, so it carries the locked corners and every row,
and adds the eight crossings below. Included files add up in signoff and none overrides another,
so the crossings sit beside the locked corners. CI runs only the configurations in signoff/ and
never sees them.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - VDD (V)
     - temperature (C)
     - resistors and capacitors
     - what is crossed
   * - ss_hot
     - ss
     - 1.62
     - 105
     - high
     - temperature of ss_cold
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - temperature of ff_hot
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
     - skewed transistors at the low end of supply and temperature
   * - sf_hot
     - sf
     - 1.98
     - 105
     - typical
     - skewed transistors at the high end
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical
     - skewed transistors at the low end
   * - fs_hot
     - fs
     - 1.98
     - 105
     - typical
     - skewed transistors at the high end
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
     - passives against the transistors of ss_cold
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 105
     - high
     - passives against the transistors of ff_hot

ss_hot and ff_cold keep the passives of ss_cold and ff_hot, so only the temperature crosses there,
and the passives cross in their own two rows. The skewed corners take typical passives, because
the PDK pairs its passive corners only with typical transistors and neither end is the natural
partner of a skewed corner.

Testbenches
-----------

Each block is run on the shortest testbench that shows it working. The CPU time is the sum over
the testbench's ngspice runs at one crossing, each on one thread, measured on a shared machine.

.. list-table::
   :header-rows: 1

   * - block
     - testbench
     - figures
     - CPU at each crossing (min)
   * - reference
     - reference
     - start-up on an enable step and on a supply ramp
     - 1.6
   * - frontend
     - noise
     - input-referred noise, ring noise estimate
     - 4.0
   * - rings and bias
     - model (block runs)
     - loop gain, ring frequency, I0, Kf, Gm
     - 6.8 on average (two ngspice runs at once), about 18 at ff_cold
   * - ring supply move
     - supply
     - ring frequency ratio for VDD moved from 1.98 V to 1.62 V and back
     - 3.9
   * - detector and slice
     - logic
     - wrong UP, DN and driver levels
     - 1.9
   * - detectors on running rings
     - pfd
     - wrong sampled states against an ideal PFD
     - about 20 (19.3 at tt)
   * - p-gate reset after a long power-down
     - gate_reset
     - gate nodes against their bias at the VG-reset release
     - about 1
   * - transistor sequencer
     - sequencer_cycles
     - release cycles against the RTL
     - 4.5
   * - whole channel in power-down
     - sleep
     - power-down current
     - 4.1 to 6.3

The channel testbench is run at fs_cold only, where it failed before its bridges were mended (see
Woken channel at fs_cold).

Results
-------

The table gives each figure that has a row, and the model testbench's bias figures, at every
crossing. A figure outside its row's limit is marked "(fails)". The ring frequency row is judged on
the wake testbench, so the model testbench's ring frequency is held to its limit here only as a
guide. The reference, noise, supply and gate_reset rows come from the current netlists on the
frontend schematic, and the gate_reset figure at fs_cold also from the extracted core (see Commands
and netlists). The model rows (loop gain to Gm) and the logic, sequencer, pfd and sleep rows were
made before the reference's change for the crossings and before MSPPB and MSPMB. Neither change
moves a bias line (VBN, VBP, VBT and the trim bias agree within 0.02 mV and 0.1 % at tt, ss_cold
and ff_hot), and the pMOS switches add 1.7 fF and 2.4 fF to GPP and GPM, so the model figures are
expected to move by well under 1 %. They have not been run again.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - figure
     - row and limit
     - ss_hot
     - ff_cold
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - reference start-up (us)
     - reference_startup, at most 10
     - 9.68
     - 8.00
     - 8.57
     - 9.29
     - 10.09 (fails)
     - 10.30 (fails)
     - 8.38
     - 9.39
   * - front-end input noise (uVrms)
     - input_noise, at most 30
     - 16.0
     - 12.2
     - 11.7
     - 22.7
     - 12.7
     - 16.7
     - 12.3
     - 15.9
   * - ring noise (uVrms)
     - ring_noise, at most 5
     - 73 (fails)
     - 32 (fails)
     - 24 (fails)
     - 43 (fails)
     - no figure
     - 218 (fails)
     - no figure
     - 160 (fails)
   * - loop gain
     - loop_gain, 0.6 to 1.1
     - 0.44 (fails)
     - 1.05
     - 0.80
     - 0.57 (fails)
     - 0.77 (gate nodes set to their bias)
     - 0.54 (fails)
     - 0.93
     - 0.50 (fails)
   * - ring frequency (MHz)
     - below 1 (ring_frequency)
     - 0.46
     - 0.98
     - 0.58
     - 0.68
     - 0.62 (gate nodes set to their bias)
     - 0.56
     - 0.74
     - 0.56
   * - ring control current I0 (uA)
     - no row
     - 0.63
     - 1.20
     - 0.88
     - 0.84
     - 0.88
     - 0.82
     - 1.00
     - 0.74
   * - Kf (MHz/uA)
     - no row
     - 0.61
     - 0.70
     - 0.58
     - 0.66
     - 0.63
     - 0.70
     - 0.64
     - 0.67
   * - Gm (uS)
     - no row
     - 8.2
     - 17.1
     - 15.6
     - 9.9
     - 13.9
     - 8.9
     - 16.5
     - 8.6
   * - ring frequency ratio, VDD 1.98 V to 1.62 V and back
     - supply_move, at least 0.7
     - 0.900
     - 0.874
     - 0.873
     - 0.909
     - 0.872
     - 0.884
     - 0.867
     - 0.896
   * - gate nodes against their bias at the VG-reset release, from a long power-down (mV)
     - gate_reset, at most 1
     - 0.008
     - 0.001
     - 0.001
     - 0.004
     - 6.08 (fails; 8.51 on the extracted core)
     - 0.022
     - 0.031
     - 0.008
   * - detector and slice, wrong checks of 700
     - logic_function, 0
     - 0
     - 32 (fails at trtol 1, 0 at 0.25)
     - 0
     - 56 (fails at trtol 1, 0 at 0.25)
     - 0
     - 0
     - 0
     - 0
   * - sequencer release cycles off the RTL
     - sequencer_cycles, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - detectors on running rings, wrong states
     - pfd_function, 0
     - 0 of 111
     - 0 of 111
     - 15 of 112 (fails at trtol 0.25)
     - 0 of 112
     - 0 of 111
     - 0 of 112
     - 0 of 112
     - 0 of 111
   * - power-down current (uA)
     - powerdown_current, at most 2
     - 0.097
     - 0.089
     - 0.073
     - 0.126
     - 0.075
     - 0.609
     - 0.068
     - 1.21

The model testbench sets the gate nodes to their bias. The channel testbench ran its five
mixed-level levels at fs_cold (extracted front-end core, the logic in Icarus, see Commands and
netlists), and every row that it judges there is met:

.. list-table::
   :header-rows: 1

   * - figure
     - row and limit
     - fs_cold
   * - codes at -90, -45, 0, +45 and +90 mV
     - no row
     - -3.672, -1.875, -0.094, +1.719, +3.531, no slip
   * - fitted slope against 40.00 codes/V (%)
     - transfer_slope, within 0.99
     - 0.00
   * - linearity (% FS)
     - transfer_linearity, at most 1
     - 0.195
   * - level error (% FS)
     - function, at most 2
     - 0.313
   * - wake-up time (us)
     - wakeup_time, at most 50
     - 36.7
   * - ring frequency (MHz)
     - ring_frequency, at most 1
     - 0.621
   * - VG-reset kick of the p pair (mV)
     - gate_kick, at most 1
     - 0.740
   * - p gates above VBP at the VG-reset release (mV)
     - no row
     - 7.40

The zero level draws 6.23 uA from VDD (2.67 uA reference, 2.42 uA frontend, 0.12 uA in each ring's
level shifters, 0.13 uA of VDD logic and 0.77 uA through the header) and 1.35 uA from VREFP, on the
mixed-level netlist, whose detectors and DAC logic run in Icarus and draw nothing. The five levels
took 28.6 to 30.2 CPU-minutes each, 232,049 to 241,198 Newton iterations, 146 CPU-minutes in all.
The p gates stand 7.4 mV above VBP at the release, which is the gate_reset miss at fs_cold below.

Failures and their causes
-------------------------

No circuit was changed for these runs. Each cause below was found from the testbench's own deck
with more nodes written out, or from an operating point of the block alone at the crossing.

Reference start-up at fs_cold and fs_hot
    Before the change below, the start-up missed 10 us at six crossings: 10.1 us at ss_hot, 10.5
    at sf_cold, 12.3 at sf_hot, 19.9 at fs_cold, 13.7 at fs_hot and 10.9 at ff_hot_rc_high, with
    VBP settling last at all six. Three causes were found. At fs_cold the VBP boost switch XMN8BS
    (nfet_01v8) sat in weak inversion, with a threshold of 0.957 V against 0.84 V of gate drive,
    and limited the boost replicas' current, so VBP sat 45 mV low under BOOST. At the skewed
    corners VTB, which sets VBP during BOOST, does not track VT: its 28 sources, 20-unit stack and
    9 replicas follow the mismatch between the pMOS and nMOS copies about seven times more weakly
    than the VT branch does, which leaves VBP 5 to 7 mV off under BOOST. At ss_hot, on the supply
    ramp, the core settles slowly after its start-up overshoot and VT lags it.

    The VT branch is now three copies of its unit (12 sources on PB, a stack of three units, nine
    replicas and nine sinks), so every bias line keeps its value and VT recovers about three
    times faster after BOOST falls. XMN8BS is an nfet_01v8_lvt of the same size. A minimum pfet_01v8
    (MPVTB, gate on BOOST_B) ties VT to VTB while BOOST is high, so VT settles with the boost lines.
    The reference draws 1.2 uA more while enabled (2.49 uA at tt). ss_hot, sf_cold, sf_hot and
    ff_hot_rc_high now start within 9.7 us, and the locked corners keep their figures (8.00, 9.58
    and 9.11 us at tt, ss_cold and ff_hot on the extracted core). fs_hot still misses at 10.30 us,
    from the offset of VTB against VT, and fs_cold at 10.09 us on the enable step, because VBP now
    also discharges the p gates through MSPPB and MSPMB from the supply. The trims tried are in
    doc/design_notes_analog.rst (Start-up at the crossings). ss_hot and fs_hot moved in opposite
    directions under every one of them, so a VTB that tracks VT at the skewed corners is the
    change in view.

Loop gain at ss_hot, sf_hot, fs_hot and ff_hot_rc_high
    The loop gain misses its 0.6 bound at all four hot crossings: 0.44 at ss_hot, 0.57 at
    sf_hot, 0.54 at fs_hot and 0.50 at ff_hot_rc_high, against 0.70 at ff_hot
    (doc/design_notes_analog.rst). It reaches 1.05 at ff_cold. Kf is close to f0/I0 and the Gm's
    gm follows I0, so the loop gain follows the ring frequency, and more strongly when cold because
    gm/I0 of the input pMOS pair falls as temperature rises. The ratio of loop gain to ring
    frequency runs from 0.85 per MHz (sf_hot) to 1.38 per MHz (sf_cold). The ring
    frequency follows I0 over the ring's load capacitance, and I0 follows the reference core: the
    threshold difference of MN1 (nfet_01v8) and MN2 (nfet_01v8_lvt) over the res_high_po string.
    That difference falls from 94 mV at -40 C to 76 mV at 105 C at ss, and the resistor corner
    moves the string by 34 % (0.48 MOhm low against 0.64 MOhm high at ss and -40 C), so the core
    gives 109 nA at ss_hot, 146 nA at ss_cold and 204 nA at ff_cold. The hot crossings therefore
    lose both I0 and gm/I0. The locked corners pair the low passives with ff and hot, where they
    raise I0 and lower the ring load, so ff_hot holds 0.70 while the same transistors with high
    passives fall to 0.50.

    The loop gain spans a factor of 2.4 over the crossings and the row allows 1.83, so no change of
    one size (tail units, input width, ring load) brings every crossing inside. The bias has to
    hold gm over temperature and over the passive corner, which is the open ring_bias item (design
    review L9). The smallest change in view is a constant-gm core (a weak-inversion beta
    multiplier, whose current rises with absolute temperature) with its resistor made as a MIM
    capacitor switched from CLK, so that gm follows the same capacitor as the DAC and the ring
    load. I0 and the ring frequency then rise with temperature, so the tail must be set for
    1 MHz at 105 C, which leaves about 0.6 MHz at -40 C. This was not simulated.

Woken channel at fs_cold
    The channel testbench did not convert at fs_cold, and the cause lay in the testbench's
    netlists, not in the circuit. Its five mixed-level levels released the VG reset at 13.75 us
    and the ring reset at 14.26 us, and from 30 us to the end of the run every phase of both rings
    stood at VDD. A zero-level run to 24 us with the bridge and buffer nodes saved showed every
    logic 1 of the co-simulated sequencer (EN, PWREN, VALID, and VGRST in power-down) leaving its
    bridge at 0.81 V, half the supply. The buf_1 on EN resolved it high, but the buf_2 on PWREN
    resolved it low, so the rings were held in SLEEP. The bridges' analog nets had the names of
    their digital nets in upper case (EN_D beside en_d), which ngspice reads as one node
    (doc/design_notes_channel.rst, Co-simulated outputs at half the supply). They now have names of
    their own, and the five levels convert at fs_cold with every row met (Results).

    The p-gate reset switches failed for a part that wakes from a long power-down. There VBP and the p
    gates sit at VDD, and MSPP and MSPM (nfet_g5v0d10v5, gate on VGRST, source at VBP) have only
    VGRST less VBP of gate drive once VBP falls to its bias, 0.86 V at fs_cold, where MSPP
    carries about 15 nA even 0.8 V above VBP. A deck of the reference, the extracted frontend and
    both rings, started with GPP, GPM and VBP at the supply, left GPP and GPM 0.78 V above VBP at
    the VG-reset release at fs_cold, and neither ring started. At tt the same deck left them
    within 0.01 mV. Each of MSPP and MSPM now has a pfet_g5v0d10v5 beside it (MSPPB and MSPMB,
    W = 0.42 um, L = 0.5 um, gate on VGRST_B) in an n-well of its own on VBP, which keeps its
    drive while the gate node sits high. The gate_reset testbench (benches/gate_reset.sp) is
    that deck, and its row holds every gate node within 1 mV of its bias line 10 ns before the
    release. It runs in CI at the locked corners and here at every crossing (Results).

Gate reset at fs_cold
    The gate_reset testbench reads 8.51 mV at fs_cold on the extracted core (6.08 mV on the
    schematic), against the 1 mV of its row. 10 ns before the VG-reset release VBP is still
    2.3 mV above its final value (0.7665 V against 0.7642 V) and both p gates sit 8.5 mV above
    VBP, while the n gates are within 0.3 mV of VBN. On the reference before its change for the
    crossings a first draft of the testbench read 0.22 mV there (``signoff sim benches/crossed.toml
    gate_reset --corner fs_cold --samples 0``, extracted core, on b1bd13e). That draft stopped at
    20 us, where its ring measure found too few edges, so the figure was read from its log. The
    difference points to the reference's change leaving VBP slower to settle under the load of the p
    gates at fs_cold. The waveforms were not taken apart. fs is a skewed corner, the other crossings
    and the locked corners read 0.05 mV or less, and the item stays open in signoff/pending.

Detectors at sf_cold
    The pfd testbench gives 15 wrong states of 112 at sf_cold, all from detector 6, whose output
    shows the ideal state less one from the sample at 2.25 us to the end of the run. Its DN flop was
    set on the first falling edge of PHM6 after the ring release, with no rising edge. That edge
    takes 25 ns from 90 % to 10 % of the supply (PHP6 20 ns), against at most 2.5 ns for every later
    one (build/runs/edge_base_sf_cold), and the first fall of PH on stages 0, 2, 4 and 6 is as slow.
    In reset every G is held at VDD while B of those stages sits at the reset ring supply, 0.70 V
    against 0.86 V running. After the release B follows the ring supply up and lifts the floating G
    with it, so the first fall of B brings G down only to 1.00 V, 0.62 V below VDD, and the level
    shifter's pMOS pulls X up at about 0.3 V in 100 ns. A 25 ns clock edge is far beyond the
    transition that the standard cells are characterized for. The same deck cut at 3 us and run at
    trtol 0.1 with a 0.2 ns step limit kept the DN flop of detector 6 low through that edge, so the
    wrong capture also depends on the integration at the testbench's setting (gear, trtol 0.25, 50
    ns step limit), which the whole-channel runs share. Three changes to the ring were simulated and
    none was kept (doc/design_notes_ring.rst, first edge after the release). A reset ring supply
    raised to the running one gave first falls of 1.5 to 2.3 ns and no wrong state, but it moved the
    model bench's loop gain from 0.668 to 0.571 at tt (extracted core), because that bench measures
    the Gm into the held rings. A keeper on X left the first fall at 24 to 28 ns and still gave no
    wrong state, and a restore branch gated by A brought the first falls to 1.8 to 4.9 ns but slowed
    every fall at ff_hot to 21 to 62 ns. The row stays open in signoff/pending.

Ring frequency at ff_cold
    On the netlists before the Gm change the rings ran at 1.05 MHz at ff_cold in the model, noise
    and supply testbenches, above fs/2. On the current netlists the model testbench gives
    0.978 MHz, the noise testbench 0.974 MHz and the supply testbench 0.977 MHz before its supply
    move, inside by only 2 %. The cause is I0: 1.20 uA at ff_cold against 1.00 uA at ff_hot (doc/design_notes_analog.rst),
    because with the same
    low passives the core gives 204 nA at -40 C against 159 nA at 105 C (threshold difference
    105 mV against 88 mV, string 0.515 MOhm against 0.555 MOhm). The ring_frequency row itself is
    judged on the wake testbench, which is not run here. The fix is that of the loop gain above: a
    core current that rises with temperature lowers I0 when cold.

Detector and slice at ff_cold and sf_hot
    The logic testbench gives 32 and 56 wrong checks of 700. It integrates at gear and trtol 1, the
    setting that the whole-channel harness has left for 0.25, and at that setting a kit flop can lose
    its state within one time step (doc/design_notes_channel.rst). The same decks at trtol 0.25
    give 0 wrong checks at both crossings (164 s and 145 s of CPU), so this is the integration and
    not the circuit. benches/logic.sp now integrates at trtol 0.25, as python/wintone/simulate.py
    does, and gives 0 wrong of 700 at tt, ss_cold and ff_hot (``signoff sim signoff/wintone.toml
    logic --corner tt,ss_cold,ff_hot``, 9.2 CPU-minutes for the three).

Noise testbench at fs_cold
    With a fixed first guess of the gate nodes (0.54 V for the p gates) the testbench voided its
    figures at fs_cold, because its operating point left the gate nodes 7.2 to 7.5 mV above their
    bias (70.7 mV on the previous frontend). Every Newton method failed and ngspice fell back to a
    transient operating point, which left all four nodes off. The circuit was not at fault: the
    bias lines reached the values of the reference testbench's transient (VBN 0.674 V, VBP
    0.764 V), 224 mV above the fixed guess of the p gates. benches/noise.sp now solves once, moves
    each gate node's first guess onto the bias line that the reference gave (alterparam and
    reset), and solves again. At fs_cold the gate nodes then sit within 0.0001 mV of their bias,
    and the front-end input noise is 12.6 uVrms (12.7 uVrms since MSPPB and MSPMB; schematic, ``signoff sim benches/crossed.toml
    noise --corner fs_cold --schematic --samples 0``). At the locked corners the figures are
    unchanged to the printed digits (12.22, 13.53 and 17.25 uVrms at ss_cold, tt and ff_hot on the
    extracted core, ``signoff sim signoff/wintone.toml noise --corner CORNER``).

Ring noise at every crossing
    The frozen-state estimate misses 5 uVrms wherever it prints a figure, as it does at the locked
    corners, where the row is open in signoff/pending. At ss_cold_rc_low, as at ss_cold, ring
    states leave their operating point and the testbench prints no figure, and at fs_cold one
    state does.

Not run
-------

Every testbench of the table ran at every crossing. The channel testbench was run at fs_cold
only, for the failure described above, and at no other crossing, so its wake and transfer figures
have no figure at the other seven. Its fs_cold run is mixed-level only, so the active current (a
full-transistor figure) has no figure at any crossing.

Commands and netlists
---------------------

``make crossed`` runs every testbench of this page at every crossing, with the pfd testbench last. It is not part of ``make check``. Its command lines are:

.. code-block:: sh

   signoff sim benches/crossed.toml reference noise supply gate_reset logic sequencer_cycles \
     --corner ss_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_rc_low,ff_hot_rc_high \
     --schematic --samples 0 -j 2 --out build/crossed/short
   signoff sim benches/crossed.toml model --corner CROSSINGS --schematic --samples 0 -j 1 --out build/crossed/model
   signoff sim benches/crossed.toml sleep --corner CROSSINGS --schematic --samples 0 -j 2 --out build/crossed/sleep
   signoff sim benches/crossed.toml pfd --corner CROSSINGS --schematic --samples 0 -j 2 --out build/crossed/pfd

The channel testbench's fs_cold run is not part of ``make crossed``. It ran the five
mixed-level levels, 28.6 to 30.2 CPU-minutes each, on commit 46a7a76 with doc/ modified (text
only), the front-end core extracted, with four level slots (``WINTONE_SLOTS=4``, three levels
at a time):

.. code-block:: sh

   WINTONE_SLOTS=4 WINTONE_LEVELS=all WINTONE_MIXED_ONLY=1 signoff sim benches/crossed.toml channel \
     --corner fs_cold --samples 0 --out build/crossed/channel_fs_cold

The model testbench starts two ngspice runs of its own, so it runs one crossing at a time, and
every line holds at most two ngspice runs at once. ``--schematic`` keeps the frontend on its
schematic now that signoff/wintone.toml simulates its extraction.

The table above was not made by one ``make crossed``. The netlists changed during the work, so the
same command lines were run one group at a time, each with its own output folder, and each group's
netlists are recorded below (``git rev-parse --short HEAD`` and ``git status --short`` at its start).
benches/crossed.toml was untracked in every run, and the Makefile's own changes are left out. The
first group ran without ``--schematic --samples 0``, which changed nothing then: no block had a
layout, and neither testbench has mismatch samples. The noise figures of the second group, made on
the previous frontend, were replaced by the fourth group's, and the reference and supply figures of
the first pass by the last group's, which ran the same command lines with ``--corner`` narrowed for
pfd to ff_cold,sf_hot and for sleep to ff_cold.

.. list-table::
   :header-rows: 1

   * - testbenches
     - commit
     - working tree
   * - logic, sequencer_cycles
     - 7bf99ec
     - clean. The detector, dac_slice and sequencer netlists are unchanged up to 6dadd97.
   * - reference, supply (first pass, replaced)
     - db92c2b
     - xschem/frontend.sch modified, with the netlist that dac5cfb committed: the frontend before
       the 16-unit Gm and the thick-oxide pseudoresistors. The reference is unchanged up to
       6dadd97 and only loaded by the frontend here.
   * - reference, supply (all crossings); pfd (ff_cold, sf_hot); sleep (ff_cold)
     - 0d389dc
     - README.md and doc/ modified (text only), committed as 55b5207 while the group ran
   * - model
     - 9bb0d95
     - benches/noise.sp modified, which the model testbench does not use
   * - noise (all crossings but fs_cold), sleep (ff_hot_rc_high)
     - 6dadd97
     - clean
   * - pfd (the six crossings other than ff_cold and sf_hot), sleep (the six crossings other than
       ff_cold and ff_hot_rc_high)
     - d21c89c
     - clean
   * - noise (fs_cold, first figure 12.6 uVrms, replaced)
     - d21c89c
     - benches/noise.sp modified, committed as 63c70ba
   * - reference, noise, supply, gate_reset (all crossings)
     - 8da6c50
     - clean. gate_reset at fs_cold on the extracted core ran on 6c43a7e (text changes only).

The frontend schematic has carried no estimated wire load since its core was drawn (dac5cfb). The
other blocks keep theirs (spice/wire_loads.spice).
