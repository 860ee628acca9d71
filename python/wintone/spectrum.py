"""SNDR of a code record with a tone, over a band."""

import numpy as np


def sndr_db(codes, fs, tone_hz, band_hz, bins_around=3, low_hz=0):
    """SNDR in the band from low_hz to band_hz with a Hann window.

    The tone must stand exactly on an FFT bin: a record of the wrong length, or a tone whose peak is
    not where it is said to be, fails rather than giving a number.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 256:
        raise ValueError(f"{count} samples are too few for a spectrum")
    cycles = tone_hz * count / fs
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"the tone makes {cycles:.4f} cycles in the record, not a whole number")
    tone = int(round(cycles))
    window = np.hanning(count)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    top = int(round(band_hz * count / fs))
    bottom = max(1, int(np.ceil(low_hz * count / fs)))
    peak = bottom + int(np.argmax(power[bottom:top + 1]))
    if peak != tone:
        raise ValueError(f"the largest bin is {peak}, not the tone's bin {tone}")
    signal_bins = range(max(bottom, tone - bins_around), tone + bins_around + 1)
    signal = sum(power[index] for index in signal_bins)
    # the tone's bins hide the noise under it: count them at the band's mean density
    others = [power[index] for index in range(bottom, top + 1) if index not in signal_bins]
    noise = float(np.mean(others)) * (top + 1 - bottom) if others else 0.0
    if noise <= 0:
        raise ValueError("no noise in the band")
    return 10 * np.log10(signal / noise)
