# ============================================================================
# test_loop.py  Behavioural loop model and its block figures
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from model import coefficients as co
from model import loop, measure, pnom_study, search

VALUES = co.component_values(co.loop_filter())


def ota2_sweep(low=-1.19, high=1.20, points=69):
    """OTA2's static sweep as ota2.sp prints it: x2 and suma - sumb."""
    setting = np.linspace(-1.7, 1.7, points)
    out = np.where(setting < 0, low * np.tanh(setting / low * 4), high * np.tanh(setting / high * 4))
    return out, out - setting


def exact_rho(parameters, code=14):
    """rho that puts a code's C1 exactly at C1nom."""
    return VALUES.c1 / parameters.c1[code]


def figures():
    """Block figures as model.blocks returns them, here from the nominal set."""
    nominal = loop.Parameters.nominal()
    table = {name: getattr(nominal, name) for name in (
        "r1_in", "r1_dac", "r1_x", "ron1", "r2a", "r2_dac", "r2_excite", "ron2", "ota1_a0", "ota1_ugf_hz",
        "ota2_a0", "ota2_ugf_hz", "noise_uvrms", "offset_v")}
    table.update({name: np.array(getattr(nominal, name)) for name in (
        "c1", "c2", "static_out_v", "delay_overdrive_v", "delay_s")})
    # the blocks give OTA1's input as vgp - vgn, which falls as x1 rises
    table["static_in_v"] = -np.array(nominal.static_in_v)
    gains = {code: nominal.gains(code) for code in loop.MEASURED_CODES}
    table["k2"] = {code: g[2] for code, g in gains.items()}
    table["k2dac"] = {code: g[3] for code, g in gains.items()}
    table["kx"] = {str(code): g[4] for code, g in gains.items()}
    table["step1_c0_v"] = 0.29
    table["static2_out_v"], table["static2_in_v"] = ota2_sweep()
    return table


# ----------------------------------------------------------------------------
# Ideal loop against the coefficient script
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.3, -0.13, 0.0])
def test_ideal_parameters_give_the_coefficient_bits(level):
    ideal = loop.Parameters.ideal()
    expected = co.simulate(VALUES, level, clocks=3000, settle=1)["bits"]
    plant = loop.Plant(ideal, rho=exact_rho(ideal), input=level)
    bits = np.array([2 * plant.clock(14, 0, 0, 0) - 1 for _ in range(3000)])
    np.testing.assert_array_equal(bits[1:], expected)


@pytest.mark.parametrize("code", [0, 16, 31])
def test_ideal_step_is_one_dac_step(code):
    ideal = loop.Parameters.ideal()
    expected = co.T / (VALUES.r1_dac * ideal.c1[code]) * co.FULL_SCALE
    assert loop.step_per_clock(ideal, code) == pytest.approx(expected, rel=1e-9)


def test_ideal_steps_match_the_plan():
    ideal = loop.Parameters.ideal()
    steps = [loop.step_per_clock(ideal, code) for code in (0, 16, 31)]
    assert steps == pytest.approx([0.300, 0.208, 0.161], abs=0.0015)


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------

def test_double_c1_halves_the_step():
    nominal = loop.Parameters.nominal()
    doubled = replace(nominal, c1=tuple(2 * c for c in nominal.c1))
    for code in (0, 16, 31):
        assert loop.step_per_clock(doubled, code) / loop.step_per_clock(nominal, code) == pytest.approx(0.5, rel=5e-3)


def test_finite_bandwidth_lowers_the_step():
    nominal = loop.Parameters.nominal()
    k1 = co.T / (VALUES.r1_dac * nominal.c1[16])
    loss = 1 / (1 + 2 * k1 / (co.T * 2 * math.pi * nominal.ota1_ugf_hz))
    assert loop.step_per_clock(nominal, 16) == pytest.approx(k1 * co.FULL_SCALE * loss, rel=2e-4)


def test_bank_switches_lead_but_keep_the_step():
    nominal = loop.Parameters.nominal()
    switched = replace(nominal, ron1=200.0, ron2=400.0)
    assert loop.step_per_clock(switched, 16) == pytest.approx(loop.step_per_clock(nominal, 16), rel=1e-6)
    unit16 = nominal.c1[16] - nominal.c1[0]
    assert switched.switch_lead(0) == (0.0, 0.0)
    assert switched.switch_lead(16)[0] == pytest.approx(200.0 * unit16 * unit16 / nominal.c1[16])
    assert switched.switch_lead(31)[1] > switched.switch_lead(16)[1] > 0


def test_rc_is_the_dac_path():
    nominal = replace(loop.Parameters.nominal(), ron1=500.0)
    assert nominal.rc1(7) == pytest.approx(100e3 * nominal.c1[7])


def test_ota_offset_reaches_the_input_doubled():
    table = figures()
    table["offset_v"] = 1.5e-3
    assert loop.Parameters.from_blocks(table).offset_v == pytest.approx(-3e-3)


def test_excitation_only_acts_when_enabled():
    nominal = replace(loop.Parameters.nominal(), noise_uvrms=0.0)
    runs = []
    for excite, enable in ((0, 0), (1, 0), (1, 1)):
        plant = loop.Plant(nominal, seed=1)
        runs.append([plant.clock(16, excite if n % 16 < 8 else 1 - excite, 0, enable) for n in range(400)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


# ----------------------------------------------------------------------------
# Dither leg
# ----------------------------------------------------------------------------

def test_dither_only_acts_when_enabled():
    nominal = replace(loop.Parameters.nominal(), noise_uvrms=0.0)
    sequence, _ = search.lfsr_bits(400)
    runs = []
    for dithered, enable in ((0, 0), (1, 0), (0, 1), (1, 1)):
        plant = loop.Plant(nominal, seed=1)
        runs.append([plant.clock(16, (n >> 3) & 1, sequence[n] if dithered else 0, enable) for n in range(400)])
    assert runs[0] == runs[1]
    assert runs[2] != runs[3]


@pytest.mark.parametrize("code", [0, 14, 31])
def test_dither_steps_x1_as_the_dac_does(code):
    # One clock from rest with dither high and low: the difference in x1 is
    # 2 k1x FS, with the sign of BIT high.
    ideal = loop.Parameters.ideal()
    k1_x = co.T / (ideal.r1_x * ideal.c1[code])
    assert k1_x == pytest.approx(co.DITHER_WEIGHT * co.T / (ideal.r1_dac * ideal.c1[code]))
    x1 = []
    for dither in (1, 0):
        plant = loop.Plant(ideal)
        plant.clock(code, 0, dither, 1)
        x1.append(plant.state[1])
    assert x1[0] - x1[1] == pytest.approx(2 * k1_x * co.FULL_SCALE, rel=1e-9)
    bit_high = loop.Plant(ideal)
    bit_high.state = [0.0, 0.0, 0.0, 1e-3]
    bit_high.dac = co.FULL_SCALE
    bit_high.clock(code, 0, 0, 0)
    assert np.sign(bit_high.state[1]) == np.sign(x1[0] - x1[1])


def test_dither_leg_joins_the_sum_of_gains():
    nominal = loop.Parameters.nominal()
    k1_in, k1_dac, _, _, k_excite, k1_x = nominal.gains(16, excite_en=1)
    assert nominal.gains(16, excite_en=0)[4:] == (0.0, 0.0)
    assert k1_x == pytest.approx(co.T / (nominal.r1_x * nominal.c1[16]))
    wu = 2 * math.pi * nominal.ota1_ugf_hz * co.T
    expected = (1 + (k1_in + k1_dac) / wu) / (1 + (k1_in + k1_dac + k1_x) / wu)
    _, floating = loop._continuous(nominal, 16, 1.0, 0)
    _, connected = loop._continuous(nominal, 16, 1.0, 1)
    assert connected[0, 1] / floating[0, 1] == pytest.approx(expected, rel=1e-12)
    assert connected[0, 3] / connected[0, 1] == pytest.approx(k1_x / k1_dac, rel=1e-12)
    assert floating[0, 3] == 0.0


# ----------------------------------------------------------------------------
# Delay and noise
# ----------------------------------------------------------------------------

def test_delay_interpolates_in_log_overdrive():
    nominal = replace(loop.Parameters.nominal(), delay_overdrive_v=(1e-4, 1e-2, 1e-1), delay_s=(2e-9, 1e-9, 0.5e-9))
    assert nominal.delay(1e-2) == pytest.approx(1e-9)
    assert nominal.delay(1e-3) == pytest.approx(1.5e-9)
    assert nominal.delay(math.sqrt(1e-3 * 1e-2)) == pytest.approx(1.25e-9)
    assert nominal.delay(1e-6) == pytest.approx(2e-9)
    assert nominal.delay(0.5) == pytest.approx(0.5e-9)


def test_plant_uses_the_same_delay():
    nominal = loop.Parameters.nominal("slow_cold")
    plant = loop.Plant(nominal)
    for overdrive in (0.0, 3e-6, 2.2e-4, 0.05, 0.29, 2.0):
        assert plant._delay_at(overdrive) == pytest.approx(nominal.delay(max(overdrive, 1e-300)), rel=1e-12)


def test_delay_moves_the_bits():
    quick = replace(loop.Parameters.nominal(), noise_uvrms=0.0, delay_overdrive_v=(1e-3, 1.0), delay_s=(0.0, 0.0))
    slow = replace(quick, delay_s=(20e-9, 20e-9))
    ones = [loop.Plant(p, input=0.1).clock(16, 0, 0, 0) for p in (quick, slow)]
    assert ones[0] == ones[1]
    assert not np.array_equal(loop.bits(quick, 16, np.full(2000, 0.1), 1), loop.bits(slow, 16, np.full(2000, 0.1), 1))


def test_noise_sequence_has_the_band_rms():
    nominal = loop.Parameters.nominal()
    sigma = nominal.noise_sigma()
    sequence = sigma * np.random.default_rng(3).standard_normal(1 << 20)
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / sequence.size ** 2
    frequency = np.fft.rfftfreq(sequence.size, co.T)
    band = (frequency >= 1.0) & (frequency <= 4000.0)
    assert math.sqrt(spectrum[band].sum()) * 1e6 == pytest.approx(nominal.noise_uvrms, rel=0.03)


def test_seed_fixes_the_noise():
    nominal = loop.Parameters.nominal()
    volts = np.full(3000, 0.05)
    assert np.array_equal(loop.bits(nominal, 16, volts, 4), loop.bits(nominal, 16, volts, 4))
    assert not np.array_equal(loop.bits(nominal, 16, volts, 4), loop.bits(nominal, 16, volts, 5))


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def test_from_blocks_takes_integrator_two_as_measured():
    parameters = loop.Parameters.from_blocks(figures())
    nominal = loop.Parameters.nominal()
    for code in (0, 5, 16, 23, 31):
        measured = parameters.gains(code)
        modelled = nominal.gains(code)
        assert measured[:2] == pytest.approx(modelled[:2], rel=1e-12)
        assert measured[2:] == pytest.approx(modelled[2:], rel=1e-9)


def test_measured_gains_follow_the_bank():
    table = figures()
    table["k2"] = {0: 0.50, 16: 0.40, 31: 0.30}
    parameters = loop.Parameters.from_blocks(table)
    assert parameters.gains(16)[2] == pytest.approx(0.40)
    assert parameters.gains(31)[2] == pytest.approx(0.30)
    middle = parameters.gains(8)[2]
    assert 0.40 < middle < 0.50


@pytest.mark.parametrize("name", ["r1_in", "r1_x", "c2", "delay_s", "k2dac", "noise_uvrms", "static2_out_v",
                                  "static2_in_v"])
def test_from_blocks_refuses_a_missing_figure(name):
    table = figures()
    del table[name]
    with pytest.raises(ValueError, match=name):
        loop.Parameters.from_blocks(table)


@pytest.mark.parametrize("name, value", [
    ("r1_in", "abc"), ("r1_in", math.nan), ("r2a", -1.0), ("ota1_a0", 0.0), ("ota2_ugf_hz", None),
    ("c1", np.ones(31) * 30e-12), ("c2", np.full(32, math.nan)), ("c1", []),
    ("delay_s", np.array([1e-9] * 5)), ("delay_overdrive_v", np.array([1e-5, 1e-3, 1e-4, 1e-2, 0.1, 0.3])),
    ("delay_s", np.array([1e-9, 1e-9, 1e-9, 1e-9, 1e-9, 70e-9])),
    ("static_out_v", np.linspace(0.1, 0.9, 99)), ("static_in_v", np.linspace(-1e-4, 1e-4, 99)),
    ("k2", {0: 0.5, 16: 0.4}), ("kx", {0: 0.1, 16: -0.1, 31: 0.1}), ("offset_v", 0.5), ("ron1", -5.0),
])
def test_bad_figures_raise(name, value):
    table = figures()
    table[name] = value
    with pytest.raises(ValueError):
        loop.Parameters.from_blocks(table)


@pytest.mark.parametrize("low, high", [(-1.19, 1.20), (-1.25, 1.10)])
def test_x2_clips_at_the_nearer_rail_of_the_sweep(low, high):
    table = figures()
    table["static2_out_v"], table["static2_in_v"] = ota2_sweep(low, high)
    assert loop.Parameters.from_blocks(table).x2_limit_v == pytest.approx(min(-low, high), rel=1e-3)


def test_x2_clip_needs_both_rails():
    table = figures()
    out, error = ota2_sweep()
    short = np.linspace(-0.8, 0.8, 69)
    with pytest.raises(ValueError, match="rail"):
        loop.Parameters.from_blocks(dict(table, static2_out_v=short, static2_in_v=short * 1e-3))
    with pytest.raises(ValueError):
        loop.Parameters.from_blocks(dict(table, static2_out_v=out[::-1], static2_in_v=error[::-1]))
    with pytest.raises(ValueError):
        loop.Parameters.from_blocks(dict(table, static2_out_v=out[:40], static2_in_v=error))
    with pytest.raises(ValueError):
        loop.Parameters.from_blocks(dict(table, static2_out_v=out + 1.5, static2_in_v=error + 1.5))


def test_x2_clip_holds_x2():
    table = figures()
    table["static2_out_v"], table["static2_in_v"] = ota2_sweep(-0.3, 0.3)
    parameters = loop.Parameters.from_blocks(table)
    plant = loop.Plant(parameters, rho=0.3, input=0.6, seed=3)
    for n in range(2000):
        plant.clock(0, (n >> 3) & 1, 0, 1)
    assert plant.peak2 == pytest.approx(parameters.x2_limit_v, rel=1e-9)


def test_integrator_two_gains_come_together():
    with pytest.raises(ValueError):
        replace(loop.Parameters.nominal(), k2={0: 0.5, 16: 0.4, 31: 0.3})


@pytest.mark.parametrize("arguments", [{"rho": 0.0}, {"rho": -1.0}, {"rho": math.inf}, {"input": 0.8},
                                       {"input": math.nan}, {"input": []}])
def test_bad_plant_arguments_raise(arguments):
    with pytest.raises(ValueError):
        loop.Plant(loop.Parameters.nominal(), **arguments)


@pytest.mark.parametrize("trim, excite, dither, enable", [
    (32, 0, 0, 1), (-1, 0, 0, 1), (16, 2, 0, 1), (16, 0, 0, -1), (3.5, 0, 0, 1), (16, 0, 2, 1), (16, 0, -1, 1)])
def test_bad_clock_inputs_raise(trim, excite, dither, enable):
    with pytest.raises(ValueError):
        loop.Plant(loop.Parameters.nominal()).clock(trim, excite, dither, enable)
    with pytest.raises(ValueError):
        loop.Plants(loop.Parameters.nominal(), [1, 2]).clock(trim, excite, dither, enable)


def test_short_input_raises():
    with pytest.raises(ValueError):
        loop.bits(loop.Parameters.nominal(), 16, [], 1)


# ----------------------------------------------------------------------------
# Plants for studies
# ----------------------------------------------------------------------------

def rail_table(limit, knee):
    """OTA1 table linear up to the knee, then steep up to the rail."""
    out = np.concatenate([np.linspace(-limit, -knee, 5)[:-1], np.linspace(-knee, knee, 41),
                          np.linspace(knee, limit, 5)[1:]])
    error = out / 1e4 + np.sign(out) * np.clip(np.abs(out) - knee, 0.0, None) * 100
    return tuple(out), tuple(error)


def test_x1_uses_the_whole_table_and_stops_at_its_end():
    out, error = rail_table(1.18, 1.12)
    parameters = replace(loop.Parameters.nominal("tt"), static_out_v=out, static_in_v=error)
    plant = loop.Plant(parameters, rho=0.3, input=0.6, seed=3)
    for n in range(4000):
        plant.clock(0, (n >> 3) & 1, 0, 1)
    assert 1.1 < plant.peak1 <= 1.18


def test_plants_match_single_plants():
    nominal = loop.Parameters.nominal("fast_hot")
    seeds, rhos, levels = [1, 2, 3], [0.6, 1.0, 1.3], [0.01, 0.0, -0.02]
    singles = [loop.Plant(nominal, rho=r, input=v, seed=s) for s, r, v in zip(seeds, rhos, levels)]
    batch = loop.Plants(nominal, seeds, rho=rhos, level=levels)
    sequence, _ = search.lfsr_bits(3000)
    for n in range(3000):
        trims = [n // 700 % 32, 5, 31 - n // 500 % 32]
        dither = [sequence[n], 1 - sequence[n], sequence[n]]
        enable = int(n % 1100 < 900)
        expected = [plant.clock(trim, (n >> 3) & 1, d, enable) for plant, trim, d in zip(singles, trims, dither)]
        assert list(batch.clock(np.array(trims), (n >> 3) & 1, np.array(dither), enable)) == expected
    assert batch.peak1 == pytest.approx([plant.peak1 for plant in singles])


@pytest.mark.parametrize("corner, code, rho", [("tt", 16, 1.0), ("fast_hot", 1, 0.805)])
def test_block_powers_match_the_search(corner, code, rho):
    constants = search.Constants(skip=32, length=160, pairs=2, radius_shift=5, power_shift=3, updates=100)
    parameters = loop.Parameters.nominal(corner)
    held = measure.HeldBlocks(constants, code)
    plant = loop.Plant(parameters, rho=rho, seed=7)
    blocks = 8
    for clock in range(2 + blocks * (constants.skip + constants.length)):
        outputs = held.outputs()
        held.clock(plant.clock(*outputs[:4]), int(clock == 1))
    powers, signs, _ = pnom_study.block_powers(loop.Plants(parameters, [7], rho=rho), constants, [code], blocks)
    assert list(powers[0]) == held.powers
    assert list(signs) == [1, -1, -1, 1, 1, -1, -1, 1]
