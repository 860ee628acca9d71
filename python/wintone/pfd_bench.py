"""Seven detectors fed by two running rings at different currents, against an ideal PFD."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import channel, pfd, records, simulate

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RELEASE = 1.0e-6
STOP = 10.5e-6
# about 15% apart, so the phase difference sweeps most of a cycle within the record
CURRENT_P, CURRENT_M = 1.05e-6, 0.90e-6
READ_DELAY = 0.4e-6
GUARD = 3e-9
PHASES = [(f"v(php{k})", f"v(phm{k})") for k in range(channel.SLICES)]
UP = [f"v(up{k})" for k in range(channel.SLICES)]
DOWN = [f"v(dn{k})" for k in range(channel.SLICES)]
SAVED = [name for pair in PHASES for name in pair] + UP + DOWN

DECK = """wintone detectors on two running rings
.include {header}
.include {netlist}
.include {stdcells}
{options}

vdd VDD 0 {{vdd}}
ip VDD IOP {current_p}
im VDD IOM {current_m}
vreset RESET_SOURCE 0 PWL(0 {{vdd}} {release} {{vdd}} {release_end} 0)
xreset RESET_SOURCE 0 0 VDD VDD RINGRST sky130_fd_sc_hd__buf_1

* clock as in the top level: rising edges at 0.25 us + k 0.5 us
vclock CLK_SOURCE 0 PULSE(0 {{vdd}} 0.25u 2n 2n 248n 500n)
xclock_driver CLK_SOURCE 0 0 VDD VDD CLK sky130_fd_sc_hd__clkbuf_2
xclock_buffer CLK 0 0 VDD VDD CLKD sky130_fd_sc_hd__clkbuf_4
xclock_inverter CLK 0 0 VDD VDD CLK_B sky130_fd_sc_hd__clkinv_4

xring_p VDD 0 IOP RINGRST PHP0 PHP1 PHP2 PHP3 PHP4 PHP5 PHP6 0 ring
xring_m VDD 0 IOM RINGRST PHM0 PHM1 PHM2 PHM3 PHM4 PHM5 PHM6 0 ring
{detectors}

.control
set num_threads=1
save {saved}
tran 50n {stop}
set wr_singlescale
set wr_vecnames
wrdata pfd.txt {saved}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    detectors = "\n".join(f"xdetector{k} VDD 0 PHP{k} PHM{k} CLKD CLK_B RINGRST UP{k} DN{k} detector"
                          for k in range(channel.SLICES))
    deck = DECK.format(options=simulate.options(), header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], stdcells=STDCELLS,
                       current_p=CURRENT_P, current_m=CURRENT_M, release=RELEASE, release_end=RELEASE + 2e-9,
                       detectors=detectors, saved=" ".join(SAVED), stop=STOP)
    (folder / "pfd.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pfd.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "pfd.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"Error: ngspice exited with {result.returncode}")
        return 1
    try:
        record = records.read_wrdata(folder / "pfd.txt", SAVED, until=STOP)
        samples = channel.capture_times(RELEASE + channel.PERIOD, STOP - READ_DELAY)
        wrong, checked, skipped = pfd.errors(record, PHASES, UP, DOWN, samples, vdd, READ_DELAY, GUARD, RELEASE)
    except records.RecordError as error:
        print(f"Error: {error}")
        return 1
    print(f"pfd_errors = {wrong}")
    print(f"pfd_checks = {checked}")
    print(f"pfd_skipped = {skipped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
