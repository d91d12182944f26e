# ============================================================================
# test_bench.py  Worst-case pickers of the model bench
# ============================================================================

import math

import numpy as np
import pytest

from model import bench


# ----------------------------------------------------------------------------
# Residual and step error, farthest from zero with its sign
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ((-5.0, 1.0), -5.0),
    ((1.0, -5.0), -5.0),
    ((5.0, -1.0), 5.0),
    ((-1.0, 5.0), 5.0),
    ((-2.7, -4.6, -1.9), -4.6),
    ((-1.9, 0.5, -2.7), -2.7),
])
def test_farthest_from_zero_keeps_the_sign(values, expected):
    assert bench.farthest_from_zero(values) == expected


# ----------------------------------------------------------------------------
# Settling and SNDR
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [((12000, 30000), 30000), ((30000, 12000), 30000)])
def test_slowest_start_is_picked(values, expected):
    assert bench.slowest(values) == expected


@pytest.mark.parametrize("values, expected", [((81.2, 77.9), 77.9), ((77.9, 81.2), 77.9)])
def test_lowest_sndr_is_picked(values, expected):
    assert bench.lowest(values) == expected


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("picker", [bench.farthest_from_zero, bench.slowest, bench.lowest])
@pytest.mark.parametrize("values", [(), (1.0, None), (math.nan, 2.0), (1.0, math.inf)])
def test_pickers_refuse_garbled_values(picker, values):
    with pytest.raises(ValueError):
        picker(values)


# ----------------------------------------------------------------------------
# Step comparison sees the bank
# ----------------------------------------------------------------------------

def _figures(parameters):
    figures = {name: getattr(parameters, name) for name in (
        "r1_in", "r1_dac", "r1_x", "ron1", "c1", "r2a", "r2_dac", "r2_excite", "ron2", "c2",
        "ota1_a0", "ota1_ugf_hz", "ota2_a0", "ota2_ugf_hz", "static_out_v",
        "delay_overdrive_v", "delay_s", "noise_uvrms")}
    figures["static_in_v"] = [-value for value in parameters.static_in_v]
    figures["offset_v"] = 0.0
    for name in ("k2", "k2dac", "kx"):
        figures[name] = {0: 0.5, 16: 0.4, 31: 0.3}
    setting = np.linspace(-1.7, 1.7, 69)
    figures["static2_out_v"] = np.clip(setting, -1.2, 1.2)
    figures["static2_in_v"] = figures["static2_out_v"] - setting
    return figures


def test_wrong_bank_bit_weight_moves_step_error():
    from model import loop

    good = _figures(loop.Parameters.nominal("tt"))
    for code in bench.STEP_CODES:
        good[f"step1_c{code}_v"] = loop.step_per_clock(loop.Parameters.from_blocks(good), code)
    assert max(abs(value) for value in bench.step_error_pct(loop.Parameters.from_blocks(good), good).values()) < 0.01

    # bits 3 and 4 of C1 swapped, as a wiring slip would leave them
    unit = good["c1"][1] - good["c1"][0]
    swapped = dict(good)
    swapped["c1"] = [good["c1"][code] + unit * (((code >> 3) & 1) * 8 + ((code >> 4) & 1) * -8)
                     for code in range(32)]
    errors = bench.step_error_pct(loop.Parameters.from_blocks(swapped), good)
    assert errors[0] == pytest.approx(0.0, abs=0.01)
    assert errors[16] > 3.0
