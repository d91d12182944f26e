# ============================================================================
# sndr.py  SNDR of a bitstream in the signal band
# ============================================================================
"""SNDR of a +-1 bitstream, with every non-signal bin in the band counted.

The record is windowed with a Kaiser window (beta 20, sidelobes near
-190 dB), so the leakage of the shaped noise above the band stays far below
the in-band floor. The rules are:

- The band runs from bin 1 to floor(band_hz N / fs).
- The tone occupies its peak bin +- 7 bins, the Kaiser main lobe (6.4 bins
  to the first null) plus half a bin for a tone off a bin centre. The peak
  is searched in the band above the DC bins, or placed at tone_hz.
- Bins 1 to 7 hold the leakage of DC and are left out.
- Noise and distortion are every other bin in the band, harmonics included.
  The left-out bins, the DC bins and the tone's, are filled with the mean
  power of all the noise bins in the band. The band mean lies above the
  shaped floor near DC and the tone, so the fill errs on the side of more
  noise. The same estimate is taken out of the tone's bins.

Accepted records have a power-of-two length from 2^13 to 2^20 points.
"""

import math

import numpy as np
from scipy.signal import windows

from model import coefficients

BAND_HZ = 4000.0
KAISER_BETA = 20.0
HALF_WIDTH = 7                     # bins either side of the tone peak
SHORTEST, LONGEST = 1 << 13, 1 << 20


def spectrum(bits):
    """Kaiser-windowed power spectrum |X(k)|^2, k = 0 .. N/2."""
    record = _record(bits)
    window = windows.kaiser(record.size, KAISER_BETA, sym=False)
    return np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2


def analyse(bits, fs=coefficients.FS_CLOCK, band_hz=BAND_HZ, tone_hz=None):
    """Signal, noise and distortion powers of a record, and its SNDR in dB."""
    power = spectrum(bits)
    size = 2 * (power.size - 1)
    fs, band_hz = _positive(fs, "fs"), _positive(band_hz, "band_hz")
    if band_hz >= fs / 2:
        raise ValueError(f"band_hz = {band_hz} must lie below fs / 2 = {fs / 2}")
    top = int(math.floor(band_hz * size / fs))
    if top < 6 * HALF_WIDTH:
        raise ValueError(f"the band holds {top} bins of this record, at least {6 * HALF_WIDTH} are needed")

    # tone bin
    lowest = 2 * HALF_WIDTH + 1
    highest = top - HALF_WIDTH
    if tone_hz is None:
        tone = lowest + int(np.argmax(power[lowest:highest + 1]))
    else:
        tone = int(round(_positive(tone_hz, "tone_hz") * size / fs))
        if not lowest <= tone <= highest:
            raise ValueError(f"tone_hz = {tone_hz} must lie between {lowest * fs / size:.1f} "
                             f"and {highest * fs / size:.1f} Hz for this record")

    # bins of the band by kind
    band = np.arange(1, top + 1)
    dc = band <= HALF_WIDTH
    signal_bins = np.abs(band - tone) <= HALF_WIDTH
    noise = ~(dc | signal_bins)
    noise_bins = band[noise]

    floor = power[noise_bins].mean()
    tone_width = int(signal_bins.sum())
    signal_power = power[band[signal_bins]].sum() - tone_width * floor
    noise_power = power[noise_bins].sum() + (tone_width + int(dc.sum())) * floor
    if not signal_power > 0:
        raise ValueError("no tone stands above the noise floor")
    if not noise_power > 0:
        raise ValueError("the band holds no noise, so the SNDR is unbounded")
    return {"signal": float(signal_power), "noise": float(noise_power), "tone_bin": tone,
            "tone_hz": tone * fs / size, "sndr_db": 10 * math.log10(signal_power / noise_power)}


def sndr_db(bits, fs=coefficients.FS_CLOCK, band_hz=BAND_HZ, tone_hz=None):
    """SNDR in dB of a record in the band 1 Hz to band_hz."""
    return analyse(bits, fs, band_hz, tone_hz)["sndr_db"]


def _record(bits):
    if bits is None:
        raise ValueError("no record was given")
    try:
        record = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the record is not an array of numbers") from None
    if record.ndim != 1:
        raise ValueError(f"the record must be one-dimensional, it has shape {record.shape}")
    if record.size == 0:
        raise ValueError("the record is empty")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds NaN or infinite values")
    size = record.size
    if size & (size - 1) or not SHORTEST <= size <= LONGEST:
        raise ValueError(f"the record has {size} points; a power of two from {SHORTEST} to {LONGEST} is needed")
    return record


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} = {value!r} must be positive")
    return value
