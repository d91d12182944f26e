# ============================================================================
# test_tracking.py  Tracking driver: deck edits, restart point, raw files
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import clock                      # noqa: E402
import tracking                   # noqa: E402


def test_numbers_with_suffixes():
    assert tracking.spice_number("10u") == pytest.approx(10e-6)
    assert tracking.spice_number("976.5625n") == pytest.approx(976.5625e-9)
    assert tracking.spice_number("1meg") == pytest.approx(1e6)
    assert tracking.spice_number("-2.5e-3") == pytest.approx(-2.5e-3)
    with pytest.raises(tracking.TrackingError):
        tracking.spice_number("tramp")


def test_pwl_times_shift_and_values_stay():
    lines = ["vdd vdd 0 pwl(0 0 {tramp} {vdd})", "vclk sclk 0 pwl(1e-05 0 1.2e-05 {0.5 * vdd})"]
    shifted = tracking.shift_sources(lines, 1e-6)
    assert shifted[0] == "vdd vdd 0 pwl(-1e-06 0 {(tramp) - 1e-06} {vdd})"
    words = tracking._tokens(shifted[1][shifted[1].index("(") + 1:-1])
    assert float(words[0]) == pytest.approx(9e-6)
    assert words[3] == "{0.5 * vdd}"


def test_sources_that_cannot_shift_are_refused():
    with pytest.raises(tracking.TrackingError):
        tracking.shift_sources(["vclk clk 0 pulse(0 1 0 1n 1n 1u 2u)"], 1e-6)
    with pytest.raises(tracking.TrackingError):
        tracking.shift_sources(["vclk clk 0 pwl(0 0 1n 1 1u 1) r=0"], 1e-6)


def test_deck_split():
    text = "\n".join(["title", ".param vin = 0", "vinp sinp 0 pwl(0 0", "+ {tramp} 1)",
                      ".tran 5n {tstart + 2 * tclk} 0 50n", ".save v(bit)", "+ i(vdd)",
                      ".control", "run", "meas tran m avg v(bit)", "rusage all", ".endc", ".end"])
    deck = tracking.split_deck(text)
    assert deck.tran == ["5n", "{tstart + 2 * tclk}", "0", "50n"]
    assert deck.saves == ["v(bit)", "i(vdd)"]
    assert deck.measures == ["meas tran m avg v(bit)"]
    assert "vinp sinp 0 pwl(0 0 {tramp} 1)" in deck.circuit
    assert tracking.set_param(deck.circuit, "vin", -0.4)[0] == ".param vin = -0.4"
    with pytest.raises(tracking.TrackingError):
        tracking.set_param(deck.circuit, "vcm", 0.6)


def test_driven_nodes():
    lines = ["vdd vdd 0 1.2", "vclk sclk 0 pwl(0 0)", "rclk sclk clk 50", "vx 0 neg 1"]
    assert tracking.driven_nodes(lines) == {"vdd", "sclk", "neg"}


def test_restart_point_mid_low_phase():
    time = np.linspace(0, 40e-6, 40001)
    stop = clock.DELAY + 12.1 * clock.PERIOD
    index, target = tracking.restart_point(time, stop, 0)
    assert target == pytest.approx(clock.DELAY + 11.75 * clock.PERIOD)
    assert abs(time[index] - target) <= 0.5e-9
    _, back = tracking.restart_point(time, stop, 1)
    assert back == pytest.approx(target - clock.PERIOD)
    with pytest.raises(tracking.TrackingError):
        tracking.restart_point(time, clock.DELAY + 0.6 * clock.PERIOD, 0)


def test_raw_round_trip(tmp_path):
    names = ["time", "v(bit)", "i(vdd)"]
    values = np.column_stack([np.linspace(0, 1e-6, 5), np.arange(5.0), -np.arange(5.0)])
    path = tmp_path / "record.raw"
    tracking.write_raw(path, names, values, "test")
    got, read = tracking.read_raw(path)
    assert got == names
    assert np.array_equal(read, values)


def _figures(error, power, latch=0.0, x1_low=0.3):
    figures = {name: 0.5 for name in tracking.FIGURES}
    figures.update(error_pct=error, power_uw=power, latch_reset_clocks=latch, x1p_min_v=x1_low)
    return figures


def _levels(errors, lows=(0.3, 0.3, 0.3)):
    levels = []
    for (name, vin), error, low in zip(tracking.LEVELS, errors, lows):
        level = tracking.Level(name, vin)
        level.figures = _figures(error, 180.0 + error, x1_low=low)
        levels.append(level)
    return levels


def _printed(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line and ":" not in line)


@pytest.mark.parametrize("errors", [(0.1, 0.7, 0.2), (0.7, 0.2, 0.1), (0.2, 0.1, 0.7)])
def test_report_takes_the_worst_level_in_any_order(capsys, errors):
    lows = tuple(0.4 - e / 10 for e in errors)
    assert tracking.report(_levels(errors, lows)) == 0
    printed = _printed(capsys)
    assert float(printed["error_pct"]) == pytest.approx(0.7)
    assert float(printed["power_uw"]) == pytest.approx(180.0 + sum(errors) / 3, abs=1e-3)
    assert float(printed["x1p_min_v"]) == pytest.approx(0.33)


def test_report_gives_no_figure_for_a_failed_level(capsys):
    levels = _levels((0.1, 0.2, 0.3))
    levels[1].failure = "stopped at 1e-4 s after 4 restarts"
    assert tracking.report(levels) == 1
    printed = _printed(capsys)
    assert "error_pct" not in printed and "power_uw" not in printed
    assert float(printed["low_error_pct"]) == pytest.approx(0.1)


def test_report_gives_no_figure_when_the_latch_moved_in_reset(capsys):
    levels = _levels((0.1, 0.2, 0.3))
    levels[2].figures["latch_reset_clocks"] = 1.0
    assert tracking.report(levels) == 1
    assert "error_pct" not in _printed(capsys)


def test_report_needs_every_level(capsys):
    assert tracking.report(_levels((0.1, 0.2, 0.3))[:2]) == 1
    assert "error_pct" not in _printed(capsys)


def test_measures_parse_and_refuse_garbled_output():
    text = "\n".join(f"{name} = {k + 0.5}" for k, name in enumerate(tracking.FIGURES))
    figures = tracking.parse_measures("mean = 3 from= 1 to= 2\n" + text)
    assert figures["vin_v"] == 0.5 and figures["latch_reset_clocks"] == len(tracking.FIGURES) - 0.5
    with pytest.raises(tracking.TrackingError, match="power_uw 0 times"):
        tracking.parse_measures(text.replace("power_uw", "power"))
    with pytest.raises(tracking.TrackingError, match="2 times"):
        tracking.parse_measures(text + "\nerror_pct = 1")
    with pytest.raises(tracking.TrackingError, match="not finite"):
        tracking.parse_measures(text.replace("error_pct = 2.5", "error_pct = nan"))
    with pytest.raises(tracking.TrackingError, match="not a number"):
        tracking.parse_measures(text.replace("error_pct = 2.5", "error_pct = 2.5x"))
    with pytest.raises(tracking.TrackingError, match="run ended"):
        tracking.parse_measures("run ended at 1e-4 s, before the window closed\n" + text)


def test_densify_keeps_the_waveform_and_adds_breakpoints():
    line = "vclk sclk 0 pwl(0 0 1e-05 0 1.2e-05 {1 * vdd} 2e-05 {1 * vdd} 2.2e-05 0)"
    dense = tracking.densify([line], 0.9e-5, 1.3e-5, 0.5e-6)[0]
    words = tracking._tokens(dense[dense.index("(") + 1:-1])
    times = [tracking.spice_number(w) for w in words[0::2]]
    assert len(times) == 5 + 3
    assert times == sorted(times)
    assert words[5] == "{(0) + ((1 * vdd) - (0)) * 0.25}"
    assert dense.endswith("2e-05 {1 * vdd} 2.2e-05 0)")
    assert tracking.densify(["vdd vdd 0 pwl(0 0 {tramp} {vdd})"], 0, 1, 1e-9) == \
        ["vdd vdd 0 pwl(0 0 {tramp} {vdd})"]
