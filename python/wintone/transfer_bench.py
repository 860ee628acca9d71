"""Transfer of the whole channel at one corner: five ngspice runs side by side, one thread each.

Each run wakes the channel, steps the input on the falling clock edge after the VG reset opens,
discards 16 codes and averages the next 64. signoff runs this once per corner as a command bench.
"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import channel, records, simulate, transfer

LEVELS = [-0.09, -0.045, 0.0, 0.045, 0.09]
RELEASE = 1.0e-6
DISCARD, AVERAGE = 16, 64
STEP_MARGIN = 100e-9
SAVED = channel.PLUS + channel.MINUS + ["v(valid)", "v(xdut.vgrst)", "v(xdut.php0)", "v(xdut.phm0)"]


def step_time():
    """The falling clock edge after the VG reset opens, from the RTL's release cycle and synchronizer depth."""
    rtl = channel.sequencer_parameters()
    cycle_zero = channel.edge_after(RELEASE) + (rtl["SYNC_STAGES"] - 1) * channel.PERIOD
    return cycle_zero + rtl["VGRST_RELEASE"] * channel.PERIOD + channel.PERIOD / 2


def mean_code(path, step, stop, vdd):
    record = records.read_wrdata(path, SAVED, until=stop)
    opened = records.crossings(record, "v(xdut.vgrst)", vdd / 2, rising=False)
    if len(opened) != 1:
        raise records.RecordError(f"{path}: the VG reset opened {len(opened)} times")
    margin = step - opened[0]
    if margin < STEP_MARGIN or margin > channel.PERIOD:
        raise records.RecordError(f"{path}: the step lands {margin * 1e9:.0f} ns after the VG reset opens, "
                                  f"where {STEP_MARGIN * 1e9:.0f} ns to one cycle is required")
    edges = channel.capture_times(step, stop)
    codes = channel.codes(record, edges, vdd)
    return transfer.mean_code(codes, DISCARD, AVERAGE), margin


def level_run(folder, level, step, stop):
    saves = " ".join(SAVED)
    control = f"save {saves}\ntran 50n {stop} uic\nset wr_singlescale\nset wr_vecnames\nwrdata level.txt {saves}"
    simulate.run(folder, "level", simulate.deck(f"wintone transfer at {level * 1e3:g} mV",
                                                {"t_pd": RELEASE, "t_step": step, "vin": level}, control))
    return folder / "level.txt"


def body():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefp, vrefm = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFM"])
    nominal = channel.nominal_slope(netlist, vrefp, vrefm)
    step = step_time()
    stop = step + (DISCARD + AVERAGE + 2) * channel.PERIOD

    runs = [folder / f"level{index}" for index in range(len(LEVELS))]
    with ThreadPoolExecutor(len(LEVELS)) as pool:
        paths = list(pool.map(lambda pair: level_run(pair[0], pair[1], step, stop), zip(runs, LEVELS)))
    results = [mean_code(path, step, stop, vdd) for path in paths]
    codes = np.array([code for code, _ in results])

    for level, code in zip(LEVELS, codes):
        print(f"code_{'m' if level < 0 else 'p'}{abs(level) * 1e3:03.0f}mv = {code:.5f}")
    print(f"nominal_slope = {nominal:.5f}")
    print(f"fitted_slope = {transfer.fit(LEVELS, codes)[0]:.5f}")
    print(f"step_margin_ns = {min(margin for _, margin in results) * 1e9:.1f}")
    print(f"slope_error_pct = {transfer.slope_error_pct(LEVELS, codes, nominal):.4f}")
    print(f"linearity_pct_fs = {transfer.linearity_pct_fs(LEVELS, codes, nominal):.4f}")
    print(f"level_error_pct_fs = {transfer.level_error_pct_fs(LEVELS, codes, nominal):.4f}")
    return 0


if __name__ == "__main__":
    simulate.exit_with(body)
