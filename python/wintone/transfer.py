"""Transfer of the whole channel: least-squares slope, bow and level error of the mean codes."""

import numpy as np

FULL_SCALE_V = 0.2


def fit(levels, codes):
    """Least-squares slope and offset of mean code against input level in volts."""
    levels, codes = np.asarray(levels, dtype=float), np.asarray(codes, dtype=float)
    if len(levels) != len(codes) or len(levels) < 3:
        raise ValueError("a transfer needs three or more levels, each with its code")
    if len(set(levels.tolist())) != len(levels):
        raise ValueError("two points share one level")
    slope, offset = np.polyfit(levels, codes, 1)
    return slope, offset


def slope_error_pct(levels, codes, nominal):
    slope, _ = fit(levels, codes)
    return (slope / nominal - 1) * 100


def linearity_pct_fs(levels, codes, nominal):
    """Worst deviation of a point from the best-fit line, in % of the input full scale (200 mVpp)."""
    levels, codes = np.asarray(levels, dtype=float), np.asarray(codes, dtype=float)
    slope, offset = fit(levels, codes)
    deviation = codes - (slope * levels + offset)
    return float(np.max(np.abs(deviation))) / (nominal * FULL_SCALE_V) * 100


def level_error_pct_fs(levels, codes, nominal):
    """Worst error of a level's code less the zero level's code against the nominal slope, in % FS."""
    levels, codes = np.asarray(levels, dtype=float), np.asarray(codes, dtype=float)
    zero = np.nonzero(levels == 0)[0]
    if len(zero) != 1:
        raise ValueError("the transfer needs exactly one zero level")
    error = (codes - codes[zero[0]]) - nominal * levels
    return float(np.max(np.abs(error))) / (nominal * FULL_SCALE_V) * 100


def mean_code(codes, discard=16, average=64):
    """Mean of the codes after the first ones are discarded. A short record fails."""
    codes = np.asarray(codes)
    if len(codes) < discard + average:
        raise ValueError(f"{len(codes)} codes, where {discard} discarded and {average} averaged are needed")
    return float(np.mean(codes[discard:discard + average]))
