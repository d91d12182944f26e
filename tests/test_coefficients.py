# ============================================================================
# test_coefficients.py  Loop coefficients and component values
# ============================================================================

import numpy as np
import pytest

from model import coefficients as co


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_zero_delay_loop_is_the_textbook_one():
    loop = co.loop_filter(0.0)
    assert (loop.a2, loop.a1) == (1.0, 1.5)


def test_sampled_loop_gives_second_order_ntf():
    numerator, denominator = co.noise_transfer(co.loop_filter(0.0))
    np.testing.assert_allclose(numerator, [1.0, -2.0, 1.0], atol=1e-9)
    np.testing.assert_allclose(denominator, [1.0, 0.0, 0.0], atol=1e-9)


def test_delay_moves_only_the_direct_path():
    loop = co.loop_filter(0.1)
    assert loop.a2 == 1.0
    assert loop.a1 == pytest.approx(1.6)


def test_integrator_one_values():
    values = co.component_values(co.loop_filter())
    assert values.c1 == pytest.approx(36.17e-12, rel=1e-3)
    assert values.r1_in == values.r1_dac == 100e3
    assert values.r1_x == pytest.approx(20 * values.r1_dac)


def test_integrator_two_ratios():
    values = co.component_values(co.loop_filter())
    assert values.k2_dac == pytest.approx(1.5 * values.k1 * values.k2)
    assert values.r2a == pytest.approx(122.07e3, rel=1e-3)
    assert values.r2_dac / values.r2a == pytest.approx(1 / (1.5 * values.k1))
    assert values.r2_excite == pytest.approx(2 * values.r2_dac)


def test_trim_bank_spans_the_plan():
    bank = co.trim_bank(36.17e-12)
    assert bank["c0"] == pytest.approx(1.034 * 36.17e-12)
    assert bank["ideal"][0] / bank["c0"] == pytest.approx(0.70)
    assert bank["ideal"][-1] / bank["c0"] == pytest.approx(1.30)
    assert np.all(np.diff(bank["built"]) == pytest.approx(bank["unit"]))


# ----------------------------------------------------------------------------
# Loop behaviour
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("volts", [0.4, -0.2])
def test_bit_mean_tracks_dc_input(volts):
    run = co.simulate(co.component_values(co.loop_filter()), volts, clocks=4096)
    assert np.mean(run["bits"]) == pytest.approx(volts / co.FULL_SCALE, abs=0.01)


def test_first_state_stays_within_swing():
    values = co.component_values(co.loop_filter())
    peak1, _ = co.state_peaks(values, "-2dBFS", clocks=4096)
    assert 0.15 < peak1 <= 0.30


def test_peaks_grow_with_level():
    values = co.component_values(co.loop_filter())
    quiet = co.state_peaks(values, "-20dBFS", clocks=4096)
    loud = co.state_peaks(values, "-2dBFS", clocks=4096)
    assert quiet[0] < loud[0] and quiet[1] < loud[1]


# ----------------------------------------------------------------------------
# Bad arguments
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [-0.1, 1.0, float("nan")])
def test_delay_outside_one_period_is_refused(delay):
    with pytest.raises(ValueError, match="delay"):
        co.loop_filter(delay)


@pytest.mark.parametrize("level", ["loud", "+3dBFS", "xdBFS", 0.8, -1.2])
def test_bad_level_is_refused(level):
    values = co.component_values(co.loop_filter())
    with pytest.raises(ValueError, match="level"):
        co.state_peaks(values, level, clocks=64, settle=8)


def test_bad_counts_are_refused():
    values = co.component_values(co.loop_filter())
    with pytest.raises(ValueError, match="settle"):
        co.state_peaks(values, 0.0, clocks=64, settle=64)
    with pytest.raises(ValueError, match="clocks"):
        co.state_peaks(values, 0.0, clocks=12.5)


def test_command_line_reports_a_bad_delay(capsys):
    with pytest.raises(SystemExit) as stop:
        co.main(["--delay", "1.5"])
    assert stop.value.code == 2
    assert "delay" in capsys.readouterr().err


def test_rc_span_of_the_search():
    span = co.rc_span(co.component_values(co.loop_filter()).c1)
    assert span["fast_hot"]["low"] == pytest.approx(0.805 * 36 * 0.6 / 31 * 1.034, rel=1e-9)
    assert 100 * (span["fast_hot"]["low"] - 1) == pytest.approx(-42.0, abs=0.1)
    assert 100 * (span["slow_cold"]["high"] - 1) == pytest.approx(62.2, abs=0.1)
    assert span["tt"]["nominal_code"] == pytest.approx(13.97, abs=0.01)
    assert span["slow_cold"]["nominal_code"] < span["tt"]["nominal_code"] < span["fast_hot"]["nominal_code"]
