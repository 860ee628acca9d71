"""Wake-up time from a record of codes at zero input."""

import numpy as np


def wakeup_time(times, codes, release, valid, window=32, tolerance=0.08, settled=None):
    """Time from PD release to the end of the first window of codes, starting at or after VALID,
    whose mean and every later window's mean lie within tolerance (codes) of the settled mean.

    The settled mean is the last window's unless given. Returns (seconds, settled mean).
    """
    times, codes = np.asarray(times, dtype=float), np.asarray(codes, dtype=float)
    if len(times) != len(codes):
        raise ValueError("codes and their times differ in number")
    start = int(np.searchsorted(times, valid))
    if len(codes) - start < 2 * window:
        raise ValueError(f"{len(codes) - start} codes after VALID, fewer than two windows of {window}")
    means = np.convolve(codes[start:], np.ones(window) / window, mode="valid")
    if settled is None:
        settled = means[-1]
    outside = np.nonzero(np.abs(means - settled) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(means) - 1:
        raise ValueError("the code never settles within the record")
    end = start + first + window - 1
    return times[end] - release, float(settled)
