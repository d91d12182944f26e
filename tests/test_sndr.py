# ============================================================================
# test_sndr.py  SNDR measurement against known answers
# ============================================================================

import math

import numpy as np
import pytest

from model import sndr

FS = 1.024e6
BAND = 4000.0
LONG = 1 << 20
SHORT = 1 << 16


def tone(size, amplitude, hz, phase=0.3):
    return amplitude * np.sin(2 * np.pi * hz * np.arange(size) / FS + phase)


def white(size, sigma, seed):
    return sigma * np.random.default_rng(seed).standard_normal(size)


def white_band_power(sigma):
    # a white sequence of variance sigma^2 spreads it evenly over 0 to fs / 2
    return sigma ** 2 * BAND / (FS / 2)


def shaped_band_power(sigma):
    """In-band power of (1 - z^-1)^2 applied to white noise of variance sigma^2.

    The one-sided density is (2 sigma^2 / fs) |2 sin(pi f / fs)|^4, and the
    integral of sin^4 is 3x/8 - sin(2x)/4 + sin(4x)/32.
    """
    x = math.pi * BAND / FS
    return 32 * sigma ** 2 / math.pi * (3 * x / 8 - math.sin(2 * x) / 4 + math.sin(4 * x) / 32)


def true_db(amplitude, noise_power):
    return 10 * math.log10(amplitude ** 2 / 2 / noise_power)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [1e-2, 1e-3, 1e-4])
def test_sine_in_white_noise(sigma):
    amplitude = 0.4
    record = tone(LONG, amplitude, 500.0) + white(LONG, sigma, seed=11)
    expected = true_db(amplitude, white_band_power(sigma))
    assert sndr.sndr_db(record) == pytest.approx(expected, abs=0.3)


def test_second_order_shaped_noise():
    sigma, amplitude = 0.05, 0.02
    shaped = np.convolve(white(LONG + 2, sigma, seed=5), [1.0, -2.0, 1.0], mode="valid")
    record = tone(LONG, amplitude, 500.0) + shaped
    expected = true_db(amplitude, shaped_band_power(sigma))
    assert sndr.sndr_db(record) == pytest.approx(expected, abs=0.3)


def test_tone_off_a_bin_centre():
    sigma, amplitude = 1e-3, 0.3
    record = tone(LONG, amplitude, 507.3) + white(LONG, sigma, seed=3)
    result = sndr.analyse(record)
    assert result["tone_hz"] == pytest.approx(507.3, abs=FS / LONG)
    assert result["sndr_db"] == pytest.approx(true_db(amplitude, white_band_power(sigma)), abs=0.3)


def test_harmonic_counts_as_distortion():
    # The band holds 256 bins of this record: 7 DC bins and 15 tone bins are
    # left out and filled with the mean of the other 234, which all the
    # harmonic's power sits in.
    record = tone(SHORT, 0.4, 500.0) + tone(SHORT, 0.004, 1500.0) + white(SHORT, 1e-7, seed=2)
    expected = 40.0 - 10 * math.log10(1 + 22 / 234)
    assert sndr.sndr_db(record) == pytest.approx(expected, abs=0.05)


def test_given_tone_matches_found_tone():
    record = tone(SHORT, 0.4, 500.0) + white(SHORT, 1e-3, seed=4)
    assert sndr.sndr_db(record, tone_hz=500.0) == sndr.sndr_db(record)


# ----------------------------------------------------------------------------
# Factors of two
# ----------------------------------------------------------------------------

def test_double_amplitude_adds_six_db():
    noise = white(SHORT, 1e-3, seed=8)
    low = sndr.sndr_db(tone(SHORT, 0.2, 500.0) + noise)
    high = sndr.sndr_db(tone(SHORT, 0.4, 500.0) + noise)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.05)


def test_double_noise_takes_six_db():
    noise = white(SHORT, 1e-3, seed=9)
    low = sndr.sndr_db(tone(SHORT, 0.4, 500.0) + noise)
    high = sndr.sndr_db(tone(SHORT, 0.4, 500.0) + 2 * noise)
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.05)


def test_bitstream_of_a_square_wave():
    # A +-1 square wave at 500 Hz holds only odd harmonics, 1/3 of the
    # fundamental at 1.5 kHz, 1/5 at 2.5 kHz and 1/7 at 3.5 kHz in the band,
    # and the 22 left-out bins add 22/234 of their mean.
    bits = np.where(tone(SHORT, 1.0, 500.0, phase=0.01) >= 0, 1.0, -1.0)
    expected = -10 * math.log10((1 / 9 + 1 / 25 + 1 / 49) * (1 + 22 / 234))
    assert sndr.sndr_db(bits) == pytest.approx(expected, abs=0.3)


# ----------------------------------------------------------------------------
# Garbled records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("record", [None, [], np.zeros(0), "bits", np.zeros((2, SHORT // 2))])
def test_missing_or_malformed_record_raises(record):
    with pytest.raises(ValueError):
        sndr.sndr_db(record)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_record_raises(bad):
    record = tone(SHORT, 0.4, 500.0)
    record[100] = bad
    with pytest.raises(ValueError):
        sndr.sndr_db(record)


@pytest.mark.parametrize("size", [SHORT - 1, SHORT + 1, 1000, 1 << 12, 1 << 21, 3 << 14])
def test_wrong_length_raises(size):
    with pytest.raises(ValueError, match="power of two"):
        sndr.sndr_db(tone(size, 0.4, 500.0))


@pytest.mark.parametrize("hz", [50.0, 3990.0, 9000.0, -500.0, math.nan])
def test_tone_outside_the_band_raises(hz):
    with pytest.raises(ValueError):
        sndr.sndr_db(tone(SHORT, 0.4, 500.0), tone_hz=hz)


def test_silent_record_raises():
    with pytest.raises(ValueError):
        sndr.sndr_db(np.ones(SHORT))
