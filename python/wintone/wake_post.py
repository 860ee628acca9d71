"""Wake-up figures from the wake testbench's record: run by signoff after the deck."""

import os
import sys
from pathlib import Path

from . import channel, records, transfer, wakeup

RING_FLOOR_HZ = 100e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = channel.PLUS + channel.MINUS + ["v(valid)", "v(pd)", "v(xdut.php0)", "v(xdut.phm0)"]
    record = records.read_wrdata(folder / "wake.txt", names, until=64e-6)

    release = records.crossings(record, "v(pd)", vdd / 2, rising=False)
    valid = records.crossings(record, "v(valid)", vdd / 2)
    if len(release) != 1 or len(valid) < 1:
        raise records.RecordError(f"PD fell {len(release)} times and VALID rose {len(valid)} times, where once each is expected")
    release, valid = release[0], valid[0]

    # the loop must be running: a dead channel also reads code 0 at zero input
    ring_p = records.frequency(record, "v(xdut.php0)", vdd / 2, valid, record["time"][-1])
    ring_m = records.frequency(record, "v(xdut.phm0)", vdd / 2, valid, record["time"][-1])
    print(f"ring_p_mhz = {ring_p / 1e6:.4f}")
    print(f"ring_m_mhz = {ring_m / 1e6:.4f}")
    if min(ring_p, ring_m) < RING_FLOOR_HZ:
        print(f"Error: a ring is not running after VALID ({ring_p / 1e6:.3f} and {ring_m / 1e6:.3f} MHz)")
        return 1

    edges = channel.capture_times(valid, record["time"][-1])
    codes = channel.codes(record, edges, vdd)
    tolerance = 0.01 * channel.SLOPE_FOR_FULL_SCALE * transfer.FULL_SCALE_V
    took, settled = wakeup.wakeup_time(edges, codes, release, valid, tolerance=tolerance)
    print(f"valid_us = {(valid - release) * 1e6:.4f}")
    print(f"wakeup_us = {took * 1e6:.4f}")
    print(f"settled_code = {settled:.4f}")
    print(f"code_changes = {int((codes[1:] != codes[:-1]).sum())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (records.RecordError, ValueError, KeyError) as error:
        print(f"Error: {error}")
        sys.exit(1)
