# ============================================================================
# test_clock.py  Bench clock written out edge by edge
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "clock.py"
spec = importlib.util.spec_from_file_location("clock", SCRIPT)
clock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock)


def test_every_edge_has_its_vertices_in_rising_time():
    points = clock.vertices(3)
    times = [time for time, _ in points]
    assert len(points) == 1 + 3 * 22
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_edges_sit_on_the_period_and_rise_first():
    points = clock.vertices(2)
    assert points[1] == (pytest.approx(10e-6), "{0 * vdd}")
    assert points[11] == (pytest.approx(10e-6 + 1e-9), "{1 * vdd}")
    assert points[12] == (pytest.approx(10e-6 + 976.5625e-9 / 2), "{1 * vdd}")
    assert points[22] == (pytest.approx(10e-6 + 976.5625e-9 / 2 + 1e-9), "{0 * vdd}")
    assert points[23][0] == pytest.approx(10e-6 + 976.5625e-9)


def test_source_text(tmp_path):
    out = tmp_path / "clock.inc"
    assert clock.main(["2", str(out)]) == 0
    text = out.read_text()
    assert text.splitlines()[1].startswith("vclk sclk 0 pwl(0.0000000000e+00 0 ")
    assert text.count("vdd}") == 44 and text.rstrip().endswith("{0 * vdd})")


@pytest.mark.parametrize("clocks", ["0", "-3"])
def test_no_clock_fails(clocks, tmp_path):
    assert clock.main([clocks, str(tmp_path / "clock.inc")]) == 1
