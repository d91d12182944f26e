# ============================================================================
# loop.py  Behavioural model of the modulator loop
# ============================================================================
"""The loop as spice/regata.spice wires it, one clock at a time.

Both integrators are active-RC stages around a one-pole OTA. Each is held as
two differential states: y, the charge on the bank over its capacitance, and
x, the OTA output, which follows y through the closed-loop bandwidth pole.

    y1' = f1 / T (-k1in u + k1dac FS b + k1x FS d - (k1in + k1dac + k1x) verr1(x1))
    x1' = (y1 - x1) / tau1
    y2' = f2 / T (-k2 x1 - k2dac FS b - kx FS e - (k2 + k2dac + kx) x2 / A2)
    x2' = (y2 - x2) / tau2

u is the differential input with offset and noise, b, d and e are +-1, verr1 is
OTA1's static input error (its table), f = 1 / (1 + sum(k) / (T wu)) is the
finite-bandwidth gain error and tau = f / wu. The dither leg (k1x) and the
excitation leg (kx) float while excite_en is low, and then leave both the
drive and the sums of gains. Between events the system is linear, so each
clock is one exact state-space step, with the DAC edge at the comparator's
delay after the clock edge.
"""

import bisect
import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import integrate, linalg

from model import coefficients

T = coefficients.T
FULL_SCALE = coefficients.FULL_SCALE
CODES = 32
MEASURED_CODES = (0, 16, 31)
BAND_HZ = (1.0, 4000.0)

# ----------------------------------------------------------------------------
# Stand-in figures until block runs replace them
# ----------------------------------------------------------------------------

OTA_GAIN = 1e4                     # 80 dB
OTA_UGF_HZ = 20e6
NOISE_UVRMS = 8.0

# Corner        rho                                      delay at 1 mV   change 100 mV to 1 mV   OTA1 swing
CORNERS = {
    "tt":        (coefficients.RC_CORNERS["tt"],        1.00e-9,        0.112e-9,               0.90),
    "slow_cold": (coefficients.RC_CORNERS["slow_cold"], 2.00e-9,        0.301e-9,               0.80),
    "fast_hot":  (coefficients.RC_CORNERS["fast_hot"],  0.70e-9,        0.069e-9,               1.00),
}

# Outside this fraction of OTA1's table span a clock is split into substeps,
# so that the clip and the steep end of the table are followed.
SOFT_LIMIT = 0.8
SUBSTEPS = 16
DELAY_GRID_S = 10e-12

# An end of OTA2's sweep counts as its rail once x2 moves less than this per
# volt of the setting.
RAIL_SLOPE = 0.1


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Loop figures, per side for R and C, differential for volts."""

    r1_in: float
    r1_dac: float
    r1_x: float                    # dither leg
    ron1: float                    # bank switch of bit 4 (16 units), integrator 1
    c1: tuple                      # C1(code), 32 values
    r2a: float
    r2_dac: float
    r2_excite: float
    ron2: float                    # the same in integrator 2
    c2: tuple
    ota1_a0: float
    ota1_ugf_hz: float
    ota2_a0: float
    ota2_ugf_hz: float
    static_out_v: tuple            # OTA1 output x1 ...
    static_in_v: tuple             # ... against the input error that holds it
    delay_overdrive_v: tuple
    delay_s: tuple
    noise_uvrms: float
    offset_v: float = 0.0
    x2_limit_v: float = 1.0        # OTA2 output clip, stand-in until block runs
    k2: dict = field(default=None)         # measured integrator 2, code -> k
    k2dac: dict = field(default=None)
    kx: dict = field(default=None)

    def __post_init__(self):
        for name in ("r1_in", "r1_dac", "r1_x", "r2a", "r2_dac", "r2_excite",
                     "ota1_a0", "ota1_ugf_hz", "ota2_a0", "ota2_ugf_hz", "x2_limit_v"):
            value = _number(getattr(self, name), name)
            if not value > 0:
                raise ValueError(f"{name} = {value!r} must be positive")
            object.__setattr__(self, name, value)
        for name in ("ron1", "ron2", "noise_uvrms"):
            value = _number(getattr(self, name), name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} = {value!r} must be a finite number of at least 0")
            object.__setattr__(self, name, value)
        offset = _number(self.offset_v, "offset_v")
        if not (math.isfinite(offset) and abs(offset) < FULL_SCALE):
            raise ValueError(f"offset_v = {offset!r} must lie inside the ±{FULL_SCALE} V full scale")
        object.__setattr__(self, "offset_v", offset)

        for name in ("c1", "c2"):
            bank = _array(getattr(self, name), name)
            if bank.size != CODES or not np.all(bank > 0):
                raise ValueError(f"{name} must hold {CODES} positive capacitances, got {bank.size}")
            object.__setattr__(self, name, tuple(bank.tolist()))

        out, error = _array(self.static_out_v, "static_out_v"), _array(self.static_in_v, "static_in_v")
        if out.size != error.size or out.size < 3:
            raise ValueError("the static table needs at least 3 points, equally many in and out")
        if not (np.all(np.diff(out) > 0) and np.all(np.diff(error) >= 0)):
            raise ValueError("the static table must rise in x1 and never fall in input error")
        if not out[0] < 0 < out[-1]:
            raise ValueError("the static table must span x1 = 0")
        object.__setattr__(self, "static_out_v", tuple(out.tolist()))
        object.__setattr__(self, "static_in_v", tuple(error.tolist()))

        overdrive, delay = _array(self.delay_overdrive_v, "delay_overdrive_v"), _array(self.delay_s, "delay_s")
        if overdrive.size != delay.size or overdrive.size < 2:
            raise ValueError("the delay table needs at least 2 points, equally many in both columns")
        if not (np.all(overdrive > 0) and np.all(np.diff(overdrive) > 0)):
            raise ValueError("delay overdrives must be positive and rising")
        if not (np.all(delay >= 0) and np.all(delay < T / SUBSTEPS)):
            raise ValueError(f"loop delays must lie in [0, {T / SUBSTEPS:.3g}) s")
        object.__setattr__(self, "delay_overdrive_v", tuple(overdrive.tolist()))
        object.__setattr__(self, "delay_s", tuple(delay.tolist()))

        given = [self.k2 is not None, self.k2dac is not None, self.kx is not None]
        if any(given) and not all(given):
            raise ValueError("k2, k2dac and kx come together or not at all")
        if all(given):
            for name in ("k2", "k2dac", "kx"):
                object.__setattr__(self, name, _per_code(getattr(self, name), name))

    # constructors
    @classmethod
    def nominal(cls, corner="tt"):
        """Component values of the coefficient script, stand-in block figures."""
        if corner not in CORNERS:
            raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
        _, delay, change, swing = CORNERS[corner]
        values = coefficients.component_values(coefficients.loop_filter())
        overdrive, delays = _delay_table(delay, change)
        out, error = _static_table(OTA_GAIN, swing)
        return cls(
            r1_in=values.r1_in, r1_dac=values.r1_dac, r1_x=values.r1_x, ron1=0.0,
            c1=tuple(coefficients.trim_bank(values.c1)["built"]),
            r2a=values.r2a, r2_dac=values.r2_dac, r2_excite=values.r2_excite, ron2=0.0,
            c2=tuple(coefficients.trim_bank(values.c2)["built"]),
            ota1_a0=OTA_GAIN, ota1_ugf_hz=OTA_UGF_HZ, ota2_a0=OTA_GAIN, ota2_ugf_hz=OTA_UGF_HZ,
            static_out_v=out, static_in_v=error,
            delay_overdrive_v=overdrive, delay_s=delays,
            noise_uvrms=NOISE_UVRMS)

    @classmethod
    def ideal(cls):
        """Nominal components with ideal OTAs, no delay and no noise."""
        nominal = cls.nominal()
        return replace(nominal, ota1_a0=math.inf, ota1_ugf_hz=math.inf, ota2_a0=math.inf,
                       ota2_ugf_hz=math.inf, static_out_v=(-10.0, 0.0, 10.0), static_in_v=(0.0, 0.0, 0.0),
                       delay_overdrive_v=(1e-6, 1.0), delay_s=(0.0, 0.0), noise_uvrms=0.0, x2_limit_v=10.0)

    @classmethod
    def from_blocks(cls, figures):
        """Parameters from the block figures of one corner (model.blocks).

        The blocks give OTA1's input as vgp - vgn, which falls as x1 rises,
        so its table and offset change sign here, and the offset is referred
        to the modulator input through the noise gain 1 + R1in / R1dac.
        x2 clips at the nearer of the two rails of OTA2's static sweep.
        """
        def figure(name):
            if name not in figures:
                raise ValueError(f"block figure {name} is missing")
            return figures[name]

        names = ("r1_in", "r1_dac", "r1_x", "ron1", "c1", "r2a", "r2_dac", "r2_excite", "ron2", "c2",
                 "ota1_a0", "ota1_ugf_hz", "ota2_a0", "ota2_ugf_hz", "static_out_v",
                 "delay_overdrive_v", "delay_s", "noise_uvrms", "k2", "k2dac", "kx")
        values = {name: figure(name) for name in names}
        values["static_in_v"] = -_array(figure("static_in_v"), "static_in_v")
        gain = 1 + _number(values["r1_in"], "r1_in") / _number(values["r1_dac"], "r1_dac")
        values["offset_v"] = -_number(figure("offset_v"), "offset_v") * gain
        values["x2_limit_v"] = _rail(figure("static2_out_v"), figure("static2_in_v"))
        return cls(**values)

    # derived figures
    def rc1(self, code):
        """Integrator 1's RC at a code, R1dac C1(code), in s."""
        return self.r1_dac * self.c1[_code(code)]

    def gains(self, code, rho=1.0, excite_en=1):
        """Per-clock gains k1in, k1dac, k2, k2dac, kx, k1x at a code, before
        the finite-bandwidth factor, with every capacitance scaled by rho.
        kx and k1x are zero while excite_en is low."""
        code = _code(code)
        c1, c2 = rho * self.c1[code], rho * self.c2[code]
        k1_in = T / (self.r1_in * c1)
        k1_dac = T / (self.r1_dac * c1)
        k1_x = T / (self.r1_x * c1)
        if self.k2 is None:
            k2 = T / (self.r2a * c2)
            k2_dac = T / (self.r2_dac * c2)
            k_excite = T / (self.r2_excite * c2)
        else:
            k2, k2_dac, k_excite = (_interpolate_code(measured, self.c2, code) / rho
                                    for measured in (self.k2, self.k2dac, self.kx))
        if not excite_en:
            k_excite = k1_x = 0.0
        return k1_in, k1_dac, k2, k2_dac, k_excite, k1_x

    def switch_lead(self, code, rho=1.0):
        """How far each output leads its charge, in s, from the bank switches.

        Every bit's switch scales with its capacitors, so each on branch has
        the time constant of bit 4, Ron C(16 units). In series with part of
        the bank this adds Ron C16 Con / C to the feedback impedance's
        1 / sC, a lead of the output that offsets the OTA's lag.
        """
        code = _code(code)
        leads = []
        for ron, bank in ((self.ron1, self.c1), (self.ron2, self.c2)):
            switched = max(bank[code] - bank[0], 0.0)
            leads.append(rho * ron * (bank[16] - bank[0]) * switched / bank[code])
        return tuple(leads)

    def noise_sigma(self):
        """Per-clock sigma of the held white input noise, in V."""
        low, high = BAND_HZ
        # one-sided density of a white sequence held for T is 2 sigma^2 T sinc^2(f T)
        band, _ = integrate.quad(lambda f: np.sinc(f * T) ** 2, low, high)
        return self.noise_uvrms * 1e-6 / math.sqrt(2 * T * band)

    def delay(self, overdrive):
        """Loop delay at an overdrive, interpolated in log overdrive."""
        return float(np.interp(math.log(max(abs(overdrive), 1e-30)),
                               np.log(self.delay_overdrive_v), self.delay_s))


def _rail(out, error):
    """Clip of a differential output from a static sweep that reaches both
    rails: the smaller of the two ends."""
    out, error = _array(out, "static2_out_v"), _array(error, "static2_in_v")
    if out.size != error.size or out.size < 3:
        raise ValueError("OTA2's static sweep needs at least 3 points, equally many in and out")
    setting = out - error
    if not np.all(np.diff(setting) > 0):
        raise ValueError("OTA2's static sweep must rise in its setting, x2 less its input")
    if not np.all(np.diff(out) > -1e-3):
        raise ValueError("x2 falls along OTA2's static sweep")
    for end, (i, j) in (("low", (0, 1)), ("high", (-2, -1))):
        slope = (out[j] - out[i]) / (setting[j] - setting[i])
        if slope > RAIL_SLOPE:
            raise ValueError(f"OTA2's static sweep stops short of its {end} rail "
                             f"(x2 still moves {slope:.2f} V/V there), so x2's clip is unknown")
    limit = min(out[-1], -out[0])
    if not limit > 0:
        raise ValueError(f"OTA2's static sweep ends at {out[0]:.3f} and {out[-1]:.3f} V, not either side of 0")
    return float(limit)


def _delay_table(delay, change):
    # the StrongARM adds the same time for every decade of lost overdrive
    per_decade = change / 2
    overdrive = (1e-5, 1e-4, 1e-3, 1e-2, 1e-1, 3e-1)
    return overdrive, tuple(delay - per_decade * math.log10(v / 1e-3) for v in overdrive)


def _static_table(gain, swing):
    out = swing * np.linspace(-0.98, 0.98, 99)
    return tuple(out), tuple(swing / gain * np.arctanh(out / swing))


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    return value


def _array(value, name):
    try:
        array = np.asarray(value, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not an array of numbers") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty array of finite numbers")
    return array


def _per_code(value, name):
    try:
        table = {int(code): _number(k, f"{name}[{code}]") for code, k in dict(value).items()}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: {error}") from None
    if sorted(table) != list(MEASURED_CODES):
        raise ValueError(f"{name} must hold codes {MEASURED_CODES}, got {sorted(table)}")
    if not all(math.isfinite(k) and k > 0 for k in table.values()):
        raise ValueError(f"{name} must be positive and finite")
    return table


def _interpolate_code(measured, bank, code):
    # 1/k = R C / T is linear in C, so it is interpolated in the bank's own C
    capacitance = [bank[c] for c in MEASURED_CODES]
    order = np.argsort(capacitance)
    inverse = [1 / measured[MEASURED_CODES[i]] for i in order]
    capacitance = [capacitance[i] for i in order]
    slope_low = (inverse[1] - inverse[0]) / (capacitance[1] - capacitance[0])
    slope_high = (inverse[2] - inverse[1]) / (capacitance[2] - capacitance[1])
    c = bank[code]
    if c <= capacitance[1]:
        value = inverse[0] + slope_low * (c - capacitance[0])
    else:
        value = inverse[1] + slope_high * (c - capacitance[1])
    if value <= 0:
        raise ValueError(f"integrator 2 gains extrapolate to a negative value at code {code}")
    return 1 / value


def _code(code):
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"trim code {code!r} is not in 0 to {CODES - 1}")
    return int(code)


# ----------------------------------------------------------------------------
# Discrete steps
# ----------------------------------------------------------------------------

def _continuous(parameters, code, rho, excite_en):
    """A (4x4) and B (4x5, inputs u, FS b, FS e, FS d, delta) of one code."""
    k1_in, k1_dac, k2, k2_dac, k_excite, k1_x = parameters.gains(code, rho, excite_en)
    sum1 = k1_in + k1_dac + k1_x
    sum2 = k2 + k2_dac + k_excite
    factor1 = 1 / (1 + sum1 / (T * 2 * math.pi * parameters.ota1_ugf_hz))
    # measured integrator-2 gains already hold OTA2's bandwidth error
    factor2 = 1.0 if parameters.k2 is not None else 1 / (1 + sum2 / (T * 2 * math.pi * parameters.ota2_ugf_hz))
    # The switch lead is taken off the OTA's lag; both are a few ns against T.
    lead1, lead2 = parameters.switch_lead(code, rho)
    tau1 = max(factor1 / (2 * math.pi * parameters.ota1_ugf_hz) - lead1, 0.0)
    tau2 = max(factor2 / (2 * math.pi * parameters.ota2_ugf_hz) - lead2, 0.0)
    leak1 = 1 / parameters.ota1_a0 + _linear_error(parameters)
    leak2 = 1 / parameters.ota2_a0

    a = np.zeros((4, 4))
    b = np.zeros((4, 5))
    a[0, 1] = -factor1 * sum1 * leak1 / T
    b[0] = [-factor1 * k1_in / T, factor1 * k1_dac / T, 0.0, factor1 * k1_x / T, -factor1 * sum1 / T]
    a[2, 1] = -factor2 * k2 / T
    a[2, 3] = -factor2 * sum2 * leak2 / T
    b[2] = [0.0, -factor2 * k2_dac / T, -factor2 * k_excite / T, 0.0, 0.0]
    for y, x, tau in ((0, 1, tau1), (2, 3, tau2)):
        if tau > 0:
            a[x, y], a[x, x] = 1 / tau, -1 / tau
        else:
            # infinite bandwidth: x moves with y and starts equal to it
            a[x], b[x] = a[y], b[y]
    return a, b


def _linear_error(parameters):
    """Slope of OTA1's table at x1 = 0, less 1 / A0, so that the table and
    the linear leak together give the table."""
    return _table_slope(parameters) - 1 / parameters.ota1_a0


def _table_slope(parameters):
    out, error = np.array(parameters.static_out_v), np.array(parameters.static_in_v)
    i = max(1, min(len(out) - 2, int(np.searchsorted(out, 0.0))))
    return (error[i] - error[i - 1]) / (out[i] - out[i - 1])


def _discretize(a, b, h):
    n, m = a.shape[0], b.shape[1]
    augmented = np.zeros((n + m, n + m))
    augmented[:n, :n], augmented[:n, n:] = a * h, b * h
    exponential = linalg.expm(augmented)
    return exponential[:n, :n], exponential[:n, n:]


class _Step:
    """One code's exact steps over a clock and over a substep, and the DAC
    edge correction for each delay on a grid."""

    def __init__(self, parameters, code, rho, excite_en, delay_max):
        a, b = _continuous(parameters, code, rho, excite_en)
        self.full = self._pack(a, b, T, delay_max)
        self.sub = self._pack(a, b, T / SUBSTEPS, delay_max)

    @staticmethod
    def _pack(a, b, h, delay_max):
        phi, gamma = _discretize(a, b, h)
        # Response at h to the DAC input held over [0, d): G(h) - G(h - d).
        points = int(math.ceil(delay_max / DELAY_GRID_S)) + 2
        whole = gamma[:, 1]
        edge = [tuple(whole - _discretize(a, b[:, 1:2], h - i * DELAY_GRID_S)[1][:, 0]) if i else (0.0,) * 4
                for i in range(points)]
        matrix = tuple(phi[i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1), (2, 0), (2, 1), (2, 2), (2, 3),
                                              (3, 0), (3, 1), (3, 2), (3, 3)))
        return matrix, tuple(map(tuple, gamma.T)), edge


# ----------------------------------------------------------------------------
# Tables shared by the plants
# ----------------------------------------------------------------------------

class _Tables:
    """Delay against log overdrive and OTA1's table beyond its slope, laid
    out for fast lookups."""

    def __init__(self, parameters):
        self.delay_log = [math.log(v) for v in parameters.delay_overdrive_v]
        self.delay = list(parameters.delay_s)
        self.delay_max = max(self.delay)

        out = np.array(parameters.static_out_v)
        error = np.array(parameters.static_in_v)
        error = error - np.interp(0.0, out, error)      # offset lives in offset_v
        slope = 1 / parameters.ota1_a0 + _linear_error(parameters)
        self.low, self.high = float(out[0]), float(out[-1])
        grid = np.linspace(out[0], out[-1], 4001)
        self.excess = (np.interp(grid, out, error) - slope * grid).tolist()
        self.excess_array = np.array(self.excess)
        self.excess_step = (grid[-1] - grid[0]) / (grid.size - 1)
        self.linear = not any(abs(v) > 1e-12 for v in self.excess)
        self.soft_low, self.soft_high = SOFT_LIMIT * self.low, SOFT_LIMIT * self.high
        self.x2_limit = parameters.x2_limit_v
        self.sigma = parameters.noise_sigma()


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class Plant:
    """The modulator around which model.search.run closes the loop.

    input is a DC level in volts or one value per clock. rho scales every
    capacitance, so rho = 1.21 is an RC 21% above the parameters' own.
    """

    NOISE_BLOCK = 8192

    def __init__(self, parameters, rho=1.0, input=0.0, seed=0):
        self.parameters = parameters
        self.rho = _rho(rho)
        if np.ndim(input) == 0:
            self._input, self._level = None, _level(input)
        else:
            self._input, self._level = _array(input, "input"), 0.0
        self._random = np.random.default_rng(seed)
        self._noise = np.zeros(0)
        self._noise_index = 0
        self._tables = tables = _Tables(parameters)
        self._sigma = tables.sigma
        self._delay_log, self._delay = tables.delay_log, tables.delay
        self._excess, self._excess_step = tables.excess, tables.excess_step
        self._table_low, self._table_high = tables.low, tables.high
        self._soft_low, self._soft_high = tables.soft_low, tables.soft_high
        self._linear = tables.linear
        self._x2_limit = tables.x2_limit

        self._steps = {}
        self.clocks = 0
        self.state = [0.0, 0.0, 0.0, 0.0]
        self.dac = -FULL_SCALE
        self.reset_peaks()

    def reset_peaks(self):
        self.peak1 = self.peak2 = 0.0

    # lookups
    def _step(self, trim, excite_en):
        key = (trim, excite_en)
        step = self._steps.get(key)
        if step is None:
            step = self._steps[key] = _Step(self.parameters, _code(trim), self.rho, excite_en,
                                            self._tables.delay_max)
        return step

    def _delay_at(self, overdrive):
        table = self._delay_log
        position = math.log(overdrive) if overdrive > 0.0 else table[0]
        i = bisect.bisect_right(table, position)
        if i == 0:
            return self._delay[0]
        if i == len(table):
            return self._delay[-1]
        fraction = (position - table[i - 1]) / (table[i] - table[i - 1])
        return self._delay[i - 1] + fraction * (self._delay[i] - self._delay[i - 1])

    def _excess_at(self, x1):
        position = (x1 - self._table_low) / self._excess_step
        if position <= 0.0:
            return self._excess[0]
        i = int(position)
        if i >= len(self._excess) - 1:
            return self._excess[-1]
        fraction = position - i
        return self._excess[i] + fraction * (self._excess[i + 1] - self._excess[i])

    def _next_noise(self):
        if self._noise_index == self._noise.size:
            self._noise = self._sigma * self._random.standard_normal(self.NOISE_BLOCK)
            self._noise_index = 0
        value = self._noise[self._noise_index]
        self._noise_index += 1
        return float(value)

    # one clock
    def clock(self, trim, excite, dither, excite_en):
        """Decide the bit at this clock edge and run the loop to the next."""
        if excite not in (0, 1) or dither not in (0, 1) or excite_en not in (0, 1):
            raise ValueError(f"excite {excite!r}, dither {dither!r} and excite_en {excite_en!r} must be 0 or 1")
        step = self._step(trim, excite_en)

        x2 = self.state[3]
        bit = 1 if x2 > 0.0 else 0
        delay = self._delay_at(abs(x2))
        if self._input is None:
            level = self._level
        elif self.clocks < self._input.size:
            level = float(self._input[self.clocks])
        else:
            raise ValueError(f"the input holds {self._input.size} clocks, clock {self.clocks} was asked for")
        u = level + self.parameters.offset_v + (self._next_noise() if self._sigma else 0.0)
        new = FULL_SCALE if bit else -FULL_SCALE
        if excite_en:
            drive = (u, new, FULL_SCALE if excite else -FULL_SCALE, FULL_SCALE if dither else -FULL_SCALE)
        else:
            drive = (u, new, 0.0, 0.0)

        state = self._advance(step.full, self.state, drive, self.dac - new, delay)
        x1 = state[1]
        if not (self._soft_low < x1 < self._soft_high and self._soft_low < self.state[1] < self._soft_high
                and abs(state[3]) < self._x2_limit):
            state = self.state
            for i in range(SUBSTEPS):
                state = self._advance(step.sub, state, drive, self.dac - new if i == 0 else 0.0, delay)
                self._track(state)
        self._track(state)
        self.state = state
        self.dac = new
        self.clocks += 1
        return bit

    def _advance(self, step, state, drive, edge, delay):
        matrix, gammas, edges = step
        p00, p01, p10, p11, p20, p21, p22, p23, p30, p31, p32, p33 = matrix
        y1, x1, y2, x2 = state
        u, b, e, d = drive
        gu, gb, ge, gt, gv = gammas

        # DAC edge inside the step, from the delay grid
        c0 = c1 = c2 = c3 = 0.0
        if edge:
            position = delay / DELAY_GRID_S
            i = int(position)
            fraction = position - i
            low, high = edges[i], edges[i + 1]
            c0 = edge * (low[0] + fraction * (high[0] - low[0]))
            c1 = edge * (low[1] + fraction * (high[1] - low[1]))
            c2 = edge * (low[2] + fraction * (high[2] - low[2]))
            c3 = edge * (low[3] + fraction * (high[3] - low[3]))

        y1n = p00 * y1 + p01 * x1 + gu[0] * u + gb[0] * b + ge[0] * e + gt[0] * d + c0
        x1n = p10 * y1 + p11 * x1 + gu[1] * u + gb[1] * b + ge[1] * e + gt[1] * d + c1
        y2n = p20 * y1 + p21 * x1 + p22 * y2 + p23 * x2 + gu[2] * u + gb[2] * b + ge[2] * e + gt[2] * d + c2
        x2n = p30 * y1 + p31 * x1 + p32 * y2 + p33 * x2 + gu[3] * u + gb[3] * b + ge[3] * e + gt[3] * d + c3
        if not self._linear:
            # OTA1's table beyond its slope, as a held input error: predicted
            # from the start, then averaged over the step by Simpson's rule
            first = self._excess_at(x1)
            end = x1n + gv[1] * first
            mean = (first + 4 * self._excess_at(0.5 * (x1 + end)) + self._excess_at(end)) / 6
            y1n += gv[0] * mean
            x1n += gv[1] * mean
            y2n += gv[2] * mean
            x2n += gv[3] * mean

        # Clip at the ends of OTA1's table, which reach its output rails, and
        # at OTA2's limit.
        if x1n > self._table_high:
            y1n = x1n = self._table_high
        elif x1n < self._table_low:
            y1n = x1n = self._table_low
        if x2n > self._x2_limit:
            y2n = x2n = self._x2_limit
        elif x2n < -self._x2_limit:
            y2n = x2n = -self._x2_limit
        return [y1n, x1n, y2n, x2n]

    def _track(self, state):
        self.peak1 = max(self.peak1, abs(state[1]))
        self.peak2 = max(self.peak2, abs(state[3]))


# ----------------------------------------------------------------------------
# Many plants at once
# ----------------------------------------------------------------------------

class Plants:
    """Independent plants stepped together, one lane each, for studies.

    Every lane matches a Plant with the same rho, DC input and seed bit for
    bit. rho and level may be one value or one per lane.
    """

    def __init__(self, parameters, seeds, rho=1.0, level=0.0):
        self.parameters = parameters
        self.lanes = len(seeds)
        if self.lanes < 1:
            raise ValueError("at least one seed is needed")
        self.rho = [_rho(r) for r in np.broadcast_to(np.asarray(rho, float), (self.lanes,))]
        self.level = np.array([_level(v) for v in np.broadcast_to(np.asarray(level, float), (self.lanes,))])
        self._randoms = [np.random.default_rng(seed) for seed in seeds]
        self._noise = np.zeros((self.lanes, 0))
        self._noise_index = 0
        self._tables = _Tables(parameters)
        self._delay_log = np.array(self._tables.delay_log)
        self._delay = np.array(self._tables.delay)

        self._steps = {}
        self._key = None
        self.clocks = 0
        self.state = [np.zeros(self.lanes) for _ in range(4)]
        self.dac = np.full(self.lanes, -FULL_SCALE)
        self.peak1 = np.zeros(self.lanes)
        self.peak2 = np.zeros(self.lanes)

    def _gather(self, trims, enables):
        key = (trims.tobytes(), enables.tobytes())
        if key == self._key:
            return
        self._key = key
        packs = {"full": [], "sub": []}
        for lane in range(self.lanes):
            index = (self.rho[lane], int(trims[lane]), int(enables[lane]))
            step = self._steps.get(index)
            if step is None:
                step = self._steps[index] = _Step(self.parameters, _code(index[1]), index[0], index[2],
                                                  self._tables.delay_max)
            packs["full"].append(step.full)
            packs["sub"].append(step.sub)
        self._packs = {name: (np.array([p[0] for p in pack]).T,
                              np.array([p[1] for p in pack]).transpose(1, 2, 0),
                              np.array([p[2] for p in pack]))
                       for name, pack in packs.items()}

    def _next_noise(self):
        if self._noise_index == self._noise.shape[1]:
            self._noise = self._tables.sigma * np.array(
                [random.standard_normal(Plant.NOISE_BLOCK) for random in self._randoms])
            self._noise_index = 0
        column = self._noise[:, self._noise_index]
        self._noise_index += 1
        return column

    def _delay_at(self, overdrive):
        table, delay = self._delay_log, self._delay
        position = np.log(np.where(overdrive > 0.0, overdrive, 1.0))
        position = np.where(overdrive > 0.0, position, table[0])
        i = np.searchsorted(table, position, side="right")
        inner = np.clip(i, 1, table.size - 1)
        fraction = (position - table[inner - 1]) / (table[inner] - table[inner - 1])
        value = delay[inner - 1] + fraction * (delay[inner] - delay[inner - 1])
        return np.where(i == 0, delay[0], np.where(i == table.size, delay[-1], value))

    def _excess_at(self, x1):
        tables = self._tables
        excess = tables.excess_array
        position = (x1 - tables.low) / tables.excess_step
        whole = np.where(position > 0.0, position, 0.0).astype(np.int64)
        i = np.minimum(whole, excess.size - 2)
        fraction = position - i
        value = excess[i] + fraction * (excess[i + 1] - excess[i])
        return np.where(position <= 0.0, excess[0], np.where(whole >= excess.size - 1, excess[-1], value))

    def clock(self, trims, excite, dither, excite_en):
        """One clock of every lane, returning the bits as an array of 0 and 1."""
        trims = _lanes(trims, "trims", self.lanes)
        excite = _lanes(excite, "excite", self.lanes, (0, 1))
        dither = _lanes(dither, "dither", self.lanes, (0, 1))
        enables = _lanes(excite_en, "excite_en", self.lanes, (0, 1))
        self._gather(trims, enables)
        tables = self._tables

        x2 = self.state[3]
        bit = x2 > 0.0
        delay = self._delay_at(np.abs(x2))
        noise = self._next_noise() if tables.sigma else 0.0
        u = self.level + self.parameters.offset_v + noise
        new = np.where(bit, FULL_SCALE, -FULL_SCALE)
        connected = enables == 1
        drive = (u, new, np.where(connected, np.where(excite == 1, FULL_SCALE, -FULL_SCALE), 0.0),
                 np.where(connected, np.where(dither == 1, FULL_SCALE, -FULL_SCALE), 0.0))
        edge = self.dac - new

        old = self.state
        state = self._advance(self._packs["full"], old, drive, edge, delay, slice(None))
        x1 = state[1]
        rough = ~((tables.soft_low < x1) & (x1 < tables.soft_high) & (tables.soft_low < old[1])
                  & (old[1] < tables.soft_high) & (np.abs(state[3]) < tables.x2_limit))
        if rough.any():
            lanes = np.flatnonzero(rough)
            sub = [v[lanes] for v in old]
            part = tuple(v[lanes] if np.ndim(v) else v for v in drive)
            for i in range(SUBSTEPS):
                sub = self._advance(self._packs["sub"], sub, part, edge[lanes] if i == 0 else None,
                                    delay[lanes], lanes)
                self.peak1[lanes] = np.maximum(self.peak1[lanes], np.abs(sub[1]))
                self.peak2[lanes] = np.maximum(self.peak2[lanes], np.abs(sub[3]))
            for v, s in zip(state, sub):
                v[lanes] = s
        self.peak1 = np.maximum(self.peak1, np.abs(state[1]))
        self.peak2 = np.maximum(self.peak2, np.abs(state[3]))
        self.state = state
        self.dac = new
        self.clocks += 1
        return bit.astype(np.int8)

    def _advance(self, pack, state, drive, edge, delay, lanes):
        matrix, gammas, edges = pack
        p00, p01, p10, p11, p20, p21, p22, p23, p30, p31, p32, p33 = (m[lanes] for m in matrix)
        gu, gb, ge, gt, gv = (g[:, lanes] for g in gammas)
        y1, x1, y2, x2 = state
        u, b, e, d = drive
        tables = self._tables

        if edge is not None:
            position = delay / DELAY_GRID_S
            i = position.astype(np.int64)
            fraction = position - i
            rows = np.arange(edges.shape[0])[lanes]
            low, high = edges[rows, i], edges[rows, i + 1]
            c = [np.where(edge != 0.0, edge * (low[:, j] + fraction * (high[:, j] - low[:, j])), 0.0)
                 for j in range(4)]
        else:
            c = [0.0] * 4

        y1n = p00 * y1 + p01 * x1 + gu[0] * u + gb[0] * b + ge[0] * e + gt[0] * d + c[0]
        x1n = p10 * y1 + p11 * x1 + gu[1] * u + gb[1] * b + ge[1] * e + gt[1] * d + c[1]
        y2n = p20 * y1 + p21 * x1 + p22 * y2 + p23 * x2 + gu[2] * u + gb[2] * b + ge[2] * e + gt[2] * d + c[2]
        x2n = p30 * y1 + p31 * x1 + p32 * y2 + p33 * x2 + gu[3] * u + gb[3] * b + ge[3] * e + gt[3] * d + c[3]
        if not tables.linear:
            first = self._excess_at(x1)
            end = x1n + gv[1] * first
            mean = (first + 4 * self._excess_at(0.5 * (x1 + end)) + self._excess_at(end)) / 6
            y1n = y1n + gv[0] * mean
            x1n = x1n + gv[1] * mean
            y2n = y2n + gv[2] * mean
            x2n = x2n + gv[3] * mean

        high1 = x1n > tables.high
        low1 = x1n < tables.low
        y1n = np.where(high1, tables.high, np.where(low1, tables.low, y1n))
        x1n = np.where(high1, tables.high, np.where(low1, tables.low, x1n))
        limit = tables.x2_limit
        high2 = x2n > limit
        low2 = x2n < -limit
        y2n = np.where(high2, limit, np.where(low2, -limit, y2n))
        x2n = np.where(high2, limit, np.where(low2, -limit, x2n))
        return [y1n, x1n, y2n, x2n]


def _lanes(value, name, lanes, allowed=None):
    array = np.asarray(value)
    if array.dtype.kind not in "iub":
        raise ValueError(f"{name} must be whole numbers, got {array.dtype}")
    array = np.broadcast_to(array.astype(np.int64, copy=False), (lanes,))
    if allowed is not None and not np.all((array == allowed[0]) | (array == allowed[1])):
        raise ValueError(f"{name} must be {allowed[0]} or {allowed[1]} in every lane")
    return array


def _rho(rho):
    rho = _number(rho, "rho")
    if not (math.isfinite(rho) and rho > 0):
        raise ValueError(f"rho = {rho!r} must be positive")
    return rho


def _level(level):
    level = _number(level, "input")
    if not abs(level) < FULL_SCALE:
        raise ValueError(f"input {level!r} V is outside the ±{FULL_SCALE} V full scale")
    return level


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def bits(parameters, code, input_volts_array, seed, rho=1.0):
    """+-1 bitstream at a fixed code, excitation off, one bit per input value."""
    volts = _array(input_volts_array, "input_volts_array")
    plant = Plant(parameters, rho=rho, input=volts, seed=seed)
    clock = plant.clock
    return np.fromiter((2 * clock(code, 0, 0, 0) - 1 for _ in range(volts.size)), dtype=np.int8, count=volts.size)


def step_per_clock(parameters, code):
    """x1 step per clock in V differential, as the step deck measures it.

    The DAC holds for two clocks at a time (high, low, high after a rest at
    zero), and the ramp over the middle clock of the last two pairs gives
    the step, which takes the bandwidth pole out of the figure.
    """
    a, b = _continuous(parameters, _code(code), 1.0, 0)
    phi, gamma = _discretize(a[:2, :2], b[:2, :2], T / 2)
    pattern = [0, 0, 1, 1, 1, 1, -1, -1, -1, -1, 1, 1, 1, 1]      # half clocks
    x = np.zeros(2)
    trace = [0.0]
    for level in pattern:
        x = phi @ x + gamma @ np.array([0.0, FULL_SCALE * level])
        trace.append(x[1])
    ramp_low = trace[9] - trace[7]
    ramp_high = trace[13] - trace[11]
    return (ramp_high - ramp_low) / 2
