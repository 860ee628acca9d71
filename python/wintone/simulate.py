"""Whole-channel ngspice runs for the command benches: deck text, one thread each, and the corner rule."""

import os
import re
import subprocess
import sys

from . import channel, records

ALL_CORNERS = "WINTONE_CORNERS"


def harness():
    text = (channel.ROOT / "benches" / "harness.spice").read_text()
    return text.replace(".include spice/wintone.spice", f".include {channel.ROOT}/spice/wintone.spice")


def deck(title, parameters, control):
    """A whole-channel deck on the corner's header and the cells' netlist that signoff hands over."""
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{harness()}
.param {values}
.control
set num_threads=1
{control}
.endc
.end
"""


def run(folder, name, text):
    """Run one deck in its folder; any ngspice error is a failed run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise records.RecordError(f"ngspice failed in {folder}: {(bad or ['exit code ' + str(done.returncode)])[0].strip()}")
    return log


def corner_allowed():
    """Whole-channel runs take one to two hours each on one thread, longer than CI can hold.

    They are made when WINTONE_CORNERS names the corner or is "all": `make typical` sets tt and
    `make corners` sets all. Elsewhere the bench says so and fails, and the rows it feeds stay open.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "")
    wanted = os.environ.get(ALL_CORNERS, "")
    if wanted == "all" or corner in wanted.split(","):
        return True
    print(f"Error: whole-channel run at {corner} not made in this run; `make typical` (tt) and `make corners` make it")
    return False


def main(body):
    try:
        if not corner_allowed():
            return 1
        return body()
    except (records.RecordError, ValueError, KeyError) as error:
        print(f"Error: {error}")
        return 1


def exit_with(body):
    sys.exit(main(body))
