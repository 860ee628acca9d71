Offset servo and input recentring
=================================

The offset servo is not built yet. Its trim DAC is, and the top level ties the DAC's code to zero
current until the servo exists. This page holds the rules that the servo must keep, so that the parts
already built are not drawn against a servo that cannot meet them.

Normal operation
----------------

The servo runs on VDDG from a divided clock. It accumulates the code over at least 16 ms and steps the
trim current (sign and six bits, about 2 nA a step) by one step toward a zero mean code. A 100 Hz tone
at -1 dBFS must move it by no more than one step.

Rules from the review of the plan
---------------------------------

Trim code kept through power-down
   The trim code is held in flops on VDD while PD is high, and the servo restarts from it after every
   wake-up, not from mid-scale. A part with 2 mV of gate offset needs about 22 steps, which take about
   0.35 s at 16 ms a step, so a servo that restarted from mid-scale would miss the 50 us wake-up row by
   four orders of magnitude. The wake testbench then runs with a fixed offset and its stored trim code,
   and its settled mean comes from a long model run.

Recentring of the stored input
   The VG reset stores whatever the input is at its release as zero. A -1 dBFS tone released at its
   peak stores 89 mV, so the code then swings from 0 to -7.1 and clips at the PFDs' range, and the
   pseudoresistors take about a second at 105 C, far longer when cold, to bleed it. The servo also
   drives a static capacitor DAC on the gate nodes that it steps toward a zero mean code, in addition to
   the trim current, which alone recovers only about 0.4 code at full trim. One SNDR run starts with the
   tone at its peak when VGRST opens.

Recentring DAC
--------------

The recentring DAC is built into the frontend. Each gate node carries four more units of the array
cell (CRGNP_0 to CRGNP_3 and their copies on GPP, GNM and GPM), driven between VREFP and VREFM by the
static lines R_P0 to R_P3 and R_M0 to R_M3. The top level holds them at mid-code, two lines on each
rail, until the servo drives them. Moving one line of side P up and one of side M down shifts the
stored input by one code (25 mV), so the range is +/-2 codes in one-code steps.

The plan asked for about +/-4 codes in quarter-code steps. Every unit on a gate node adds to its
capacitance and lowers the loop gain, and the four units alone took it from 0.620 to 0.577 at
ss_cold (model bench, schematic), below the 0.6 bound, so the Gm was widened to win it back
(doc/design_notes_analog.rst). Eight units for +/-4 codes would cost about 14% of loop gain.
Quarter-code steps would need smaller cells, which the one-cell-size rule of the array (review
finding R3) forbids. A tone stored at its -1 dBFS peak (+3.6 codes) and recentred by 2 codes leaves
the opposite peak at -5.2 codes, inside the PFDs' +/-7, so the smaller range keeps the case of the
review. The model run with the tone at its peak when VGRST opens checks it once the model exists.
