# ============================================================================
# test_clock.py  Bench clock and logic levels written out edge by edge
# ============================================================================

import re

import pytest

from model import coefficients
from scripts import clock

EDGE_POINTS = 2 * (clock.VERTICES + 1)


def values(text):
    """(time, level) pairs of a source's text, levels in units of vdd."""
    body = re.search(r"pwl\((.*)\)", text, re.S).group(1).replace("\n+", " ")
    pairs = re.findall(r"(\S+) \{(\S+) \* vdd\}", body)
    assert 4 * len(pairs) == len(body.split())
    return [(float(time), float(level)) for time, level in pairs]


def test_the_clock_runs_at_the_loop_model_rate():
    assert clock.PERIOD == coefficients.T


def test_every_edge_has_its_vertices_in_rising_time():
    points = clock.clock_points(3)
    times = [time for time, _ in points]
    assert len(points) == 1 + 3 * EDGE_POINTS
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_edges_sit_on_the_period_and_rise_first():
    points = clock.clock_points(2)
    fall = 1 + clock.VERTICES + 1
    assert points[1] == (pytest.approx(10e-6), 0.0)
    assert points[fall - 1] == (pytest.approx(10e-6 + clock.EDGE), 1.0)
    assert points[fall] == (pytest.approx(10e-6 + 976.5625e-9 / 2), 1.0)
    assert points[EDGE_POINTS] == (pytest.approx(10e-6 + 976.5625e-9 / 2 + clock.EDGE), 0.0)
    assert points[EDGE_POINTS + 1][0] == pytest.approx(10e-6 + 976.5625e-9)


def test_vertex_count_is_read_at_call_time(monkeypatch):
    monkeypatch.setattr(clock, "VERTICES", 4)
    points = clock.clock_points(1)
    assert len(points) == 1 + 2 * 5
    assert [level for _, level in points[1:6]] == [0.0, 0.25, 0.5, 0.75, 1.0]


def test_levels_change_on_the_rising_edges_only():
    points = clock.level_points([1, 1, 0, 0, 0, 1])
    assert points == [(0.0, 0.0), (10e-6, 1.0),
                      (pytest.approx(10e-6 + 2 * clock.PERIOD), 1.0),
                      (pytest.approx(10e-6 + 2 * clock.PERIOD + clock.EDGE), 0.0),
                      (pytest.approx(10e-6 + 5 * clock.PERIOD), 0.0),
                      (pytest.approx(10e-6 + 5 * clock.PERIOD + clock.EDGE), 1.0)]


def test_level_edges_start_exactly_on_clock_vertices():
    clock_times = {time for time, _ in clock.clock_points(40)}
    levels = [(k // 8) % 2 for k in range(40)]
    changes = clock.level_points(levels)[2::2]
    assert len(changes) == 4
    assert all(time in clock_times for time, _ in changes)


def test_source_text(tmp_path):
    out = tmp_path / "clock.inc"
    assert clock.main(["2", str(out)]) == 0
    text = out.read_text()
    assert text.splitlines()[1].startswith("vclk sclk 0 pwl(0.0000000000e+00 {0 * vdd} ")
    assert text.count("vdd}") == 1 + 2 * EDGE_POINTS and text.rstrip().endswith("{0 * vdd})")
    assert values(text) == [(pytest.approx(time, abs=1e-15), pytest.approx(level))
                            for time, level in clock.clock_points(2)]


@pytest.mark.parametrize("clocks", ["0", "-3"])
def test_no_clock_fails(clocks, tmp_path):
    assert clock.main([clocks, str(tmp_path / "clock.inc")]) == 1


def test_no_level_fails():
    with pytest.raises(ValueError):
        clock.level_points([])
