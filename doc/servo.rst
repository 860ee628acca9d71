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
