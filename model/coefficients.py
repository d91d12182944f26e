# ============================================================================
# coefficients.py  Loop coefficients, component values and state peaks
# ============================================================================
"""Run as ``python3 -m model.coefficients [--delay D]``."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy import signal

# ----------------------------------------------------------------------------
# Fixed by the system
# ----------------------------------------------------------------------------

FS_CLOCK = 1.024e6                 # Hz
T = 1 / FS_CLOCK                   # s
FULL_SCALE = 0.8                   # V peak differential, VREFP - VREFN
R1 = 100e3                         # ohm, R1in = R1dac
TONE_HZ = 500.0

# ----------------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------------

K1 = 0.27                          # x1 within 0.3 V per side up to -2 dBFS
K2 = 0.40                          # x2 within 0.3 V per side up to -2 dBFS
C2_NOMINAL = 20e-12                # F per side, sets R2a near 120 kohm
EXCITE_WEIGHT = 0.5                # excitation against DAC2
DITHER_WEIGHT = 0.05               # dither against DAC1, R1x = 20 R1dac
TRIM_CENTRE = 1.034                # C0 / Cnom, centres the codes the corners need
TRIM_SPAN = (0.70, 1.30)           # C(code) / C0 at codes 0 and 31
TRIM_CODES = 31
FIXED_UNITS = 36                   # fixed part of the bank, in unit capacitors

# RC over its nominal at the corners, from the kit's rppd and cap_cmim
# corners with temperature
RC_CORNERS = {"tt": 1.000, "slow_cold": 1.210, "fast_hot": 0.805}


@dataclass(frozen=True)
class Loop:
    """L(s) = a2 / (sT)^2 + a1 / (sT), seen from the bit to the comparator."""

    a2: float
    a1: float

    def transfer(self):
        """Numerator and denominator of L(s) in s, for scipy."""
        return [self.a1 * T, self.a2], [T * T, 0.0, 0.0]


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

def loop_filter(delay=0.0):
    """CT loop whose NRZ pulse response matches NTF(z) = (1 - z^-1)^2.

    The target DT loop L(z) = (2 z^-1 - z^-2) / (1 - z^-1)^2 has the pulse
    response l[n] = n + 1. An NRZ pulse delayed by d = delay * T gives, for
    n >= 2, r1[n] = 1 through 1/(sT) and r2[n] = n - d - 0.5 through
    1/(sT)^2, so a2 r2[n] + a1 r1[n] = n + 1 holds with a2 = 1 and
    a1 = 1.5 + d. The first sample (n = 1) is matched only at d = 0.
    """
    delay = _fraction(delay, "delay")
    return Loop(a2=1.0, a1=1.5 + delay)


def noise_transfer(loop):
    """NTF(z) of the sampled loop with a zero-delay NRZ DAC, as (num, den) in z."""
    numerator, denominator = loop.transfer()
    sampled_num, sampled_den, _ = signal.cont2discrete((numerator, denominator), T, method="zoh")
    sampled_num = np.trim_zeros(np.ravel(sampled_num), "f")
    sampled_num = np.concatenate([np.zeros(len(sampled_den) - len(sampled_num)), sampled_num])
    # NTF = 1 / (1 + L) = den / (den + num)
    return np.asarray(sampled_den, float), np.polyadd(sampled_den, sampled_num)


# ----------------------------------------------------------------------------
# Component values
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Values:
    k1: float
    k2: float
    k2_dac: float
    c1: float
    c2: float
    r1_in: float
    r1_dac: float
    r1_x: float
    r2a: float
    r2_dac: float
    r2_excite: float


def component_values(loop, k1=K1, k2=K2, c2=C2_NOMINAL):
    """Every R and C of both integrators from the loop coefficients.

    x2 sees the bit through two paths: k1 k2 / (sT)^2 via integrator 1 and
    k2dac / (sT) directly, so a1 / a2 = k2dac / (k1 k2).
    """
    for name, value in (("k1", k1), ("k2", k2), ("c2", c2)):
        _positive(value, name)
    k2_dac = loop.a1 / loop.a2 * k1 * k2
    r2_dac = T / (k2_dac * c2)
    return Values(
        k1=k1, k2=k2, k2_dac=k2_dac,
        c1=T / (k1 * R1), c2=c2,
        r1_in=R1, r1_dac=R1, r1_x=R1 / DITHER_WEIGHT,
        r2a=T / (k2 * c2), r2_dac=r2_dac, r2_excite=r2_dac / EXCITE_WEIGHT,
    )


def trim_bank(c_nominal):
    """Unit capacitor, fixed part and C(code) of one side's bank."""
    _positive(c_nominal, "c_nominal")
    c0 = TRIM_CENTRE * c_nominal
    low, high = TRIM_SPAN
    unit = (high - low) * c0 / TRIM_CODES
    codes = np.arange(TRIM_CODES + 1)
    return {"c0": c0, "unit": unit, "fixed": FIXED_UNITS * unit,
            "ideal": c0 * (low + codes * (high - low) / TRIM_CODES),
            "built": (FIXED_UNITS + codes) * unit}


def rc_span(c_nominal):
    """RC over nominal at codes 0 and 31 of the built bank, and the code of
    nominal RC, at every corner."""
    built = trim_bank(c_nominal)["built"] / c_nominal
    codes = np.arange(TRIM_CODES + 1)
    return {corner: {"low": rho * built[0], "high": rho * built[-1],
                     "nominal_code": float(np.interp(1.0, rho * built, codes))}
            for corner, rho in RC_CORNERS.items()}


# ----------------------------------------------------------------------------
# State peaks
# ----------------------------------------------------------------------------

def state_peaks(values, level, clocks=8192, settle=512, substeps=8):
    """Peak |x1| and |x2| per side in volts for one input.

    level is a DC input in volts differential, or a string "-6dBFS" for a
    500 Hz tone.
    """
    run = simulate(values, level, clocks, settle, substeps)
    return run["peak1"], run["peak2"]


def simulate(values, level, clocks=8192, settle=512, substeps=8):
    """The loop as the top wires it, from rest, with an ideal comparator.

    x1' = -(k1/T)(u - FS b), x2' = -(1/T)(k2 x1 + k2dac FS b), and b = sign(x2)
    at each clock edge. Returns the bits and the peak states per side after
    settle clocks.
    """
    clocks, settle, substeps = (_count(v, n) for v, n in ((clocks, "clocks"), (settle, "settle"), (substeps, "substeps")))
    if settle >= clocks:
        raise ValueError(f"settle ({settle}) must be shorter than clocks ({clocks})")
    inputs = _input(level, np.arange(clocks) * T)

    x1 = x2 = 0.0
    bits = np.empty(clocks)
    peak1 = peak2 = 0.0
    for n in range(clocks):
        bits[n] = bit = 1.0 if x2 > 0 else -1.0
        for _ in range(substeps):
            x1_next = x1 - values.k1 * (inputs[n] - FULL_SCALE * bit) / substeps
            x2 -= (values.k2 * 0.5 * (x1 + x1_next) + values.k2_dac * FULL_SCALE * bit) / substeps
            x1 = x1_next
            if n >= settle:
                peak1, peak2 = max(peak1, abs(x1)), max(peak2, abs(x2))
    return {"bits": bits[settle:], "peak1": peak1 / 2, "peak2": peak2 / 2}


def _input(level, time):
    if isinstance(level, str):
        text = level.strip().lower()
        if not text.endswith("dbfs"):
            raise ValueError(f"level {level!r}: give volts or a tone as '-6dBFS'")
        try:
            dbfs = float(text[:-4])
        except ValueError:
            raise ValueError(f"level {level!r}: '{text[:-4]}' is not a number of dBFS") from None
        if dbfs > 0:
            raise ValueError(f"level {level!r} is above full scale")
        return FULL_SCALE * 10 ** (dbfs / 20) * np.sin(2 * np.pi * TONE_HZ * time)
    volts = float(level)
    if not np.isfinite(volts) or abs(volts) >= FULL_SCALE:
        raise ValueError(f"level {level!r} V is outside the ±{FULL_SCALE} V full scale")
    return np.full_like(time, volts)


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

def _fraction(value, name):
    value = float(value)
    if not np.isfinite(value) or not 0 <= value < 1:
        raise ValueError(f"{name} = {value!r} must lie in [0, 1) of a clock period")
    return value


def _positive(value, name):
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be a positive number")


def _count(value, name):
    if int(value) != value or value < 1:
        raise ValueError(f"{name} = {value!r} must be a whole number of at least 1")
    return int(value)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

LEVELS = ("-6dBFS", "-2dBFS", -0.4, 0.4)


def report(delay=0.0, out=sys.stdout):
    loop = loop_filter(delay)
    values = component_values(loop)
    bank1, bank2 = trim_bank(values.c1), trim_bank(values.c2)
    ntf_num, ntf_den = noise_transfer(loop)

    def line(text=""):
        print(text, file=out)

    line(f"loop            a2 = {loop.a2:.4f}   a1 = {loop.a1:.4f}   (delay {delay:g} T)")
    line(f"NTF(z)          num = {np.round(ntf_num, 4).tolist()}   den = {np.round(ntf_den, 4).tolist()}")
    line()
    line(f"k1              {values.k1:.4f}")
    line(f"k2              {values.k2:.4f}")
    line(f"k2dac           {values.k2_dac:.4f}")
    line(f"R1in, R1dac     {values.r1_in / 1e3:8.1f} kohm")
    line(f"R1x             {values.r1_x / 1e3:8.1f} kohm")
    line(f"C1 nominal      {values.c1 * 1e12:8.2f} pF")
    line(f"R2a             {values.r2a / 1e3:8.1f} kohm")
    line(f"R2dac           {values.r2_dac / 1e3:8.1f} kohm")
    line(f"R2x             {values.r2_excite / 1e3:8.1f} kohm")
    line(f"C2 nominal      {values.c2 * 1e12:8.2f} pF")
    for name, bank in (("C1", bank1), ("C2", bank2)):
        line(f"{name} bank         C0 {bank['c0'] * 1e12:.2f} pF   unit {bank['unit'] * 1e12:.4f} pF   "
             f"fixed {bank['fixed'] * 1e12:.2f} pF   codes 0/31 {bank['built'][0] * 1e12:.2f}/{bank['built'][-1] * 1e12:.2f} pF")
    line()
    span = rc_span(values.c1)
    line("corner          RC at code 0   RC at code 31   nominal RC at code")
    for corner, row in span.items():
        line(f"{corner:<15} {100 * (row['low'] - 1):+11.1f} %  {100 * (row['high'] - 1):+12.1f} %"
             f"   {row['nominal_code']:17.2f}")
    line(f"search span     {100 * (span['fast_hot']['low'] - 1):+.1f} % (code 0, fast_hot) to "
         f"{100 * (span['slow_cold']['high'] - 1):+.1f} % (code 31, slow_cold) of nominal RC")
    line()
    line("level           x1 peak V/side   x2 peak V/side")
    for level in LEVELS:
        peak1, peak2 = state_peaks(values, level)
        label = level if isinstance(level, str) else f"{level:+.1f} V DC"
        line(f"{label:<15} {peak1:14.3f}   {peak2:14.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.coefficients", description="Regata loop coefficients and component values")
    parser.add_argument("--delay", type=float, default=0.0, help="excess loop delay as a fraction of T, 0 <= delay < 1")
    args = parser.parse_args(argv)
    try:
        report(args.delay)
    except ValueError as error:
        parser.error(str(error))


if __name__ == "__main__":
    main()
