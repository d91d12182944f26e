# ============================================================================
# test_overload.py  Clock, excitation and dither of the overload run
# ============================================================================

import re

import numpy as np
import pytest

from model import overload, search
from scripts import clock

CLOCKS = 300


def source_points(text, name):
    body = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", text, re.M | re.S).group(1).replace("\n+", " ")
    pairs = re.findall(r"(\S+) \{(\S+) \* vdd\}", body)
    assert 4 * len(pairs) == len(body.split())
    return np.array(pairs, float)


def write_samples(path, rows):
    path.write_text(" ".join(["tsample", *overload.SAMPLE_COLUMNS]) + "\n"
                    + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")


def deck_rows(first, count, excite, dither):
    times = clock.DELAY + (np.arange(first, first + count) + 0.25) * clock.PERIOD
    return [(time, 1.0, e, d, 0.6, 0.6, 0.6, 0.6)
            for time, e, d in zip(times, excite[first:first + count], dither[first:first + count])]


def test_schedule_is_the_search_from_the_first_clock():
    excite, dither = overload.schedule(CLOCKS)
    assert excite == [(k >> 3) & 1 for k in range(CLOCKS)]
    assert dither == search.lfsr_bits(CLOCKS)[0]


def test_stimulus_holds_the_shared_clock_and_the_schedule():
    text = overload.stimulus(CLOCKS)
    assert f".param nclocks = {CLOCKS}" in text
    assert clock.clock_source(CLOCKS) in text
    excite, dither = overload.schedule(CLOCKS)
    middle = clock.DELAY + (np.arange(CLOCKS) + 0.25) * clock.PERIOD
    for name, levels in (("vexc", excite), ("vdth", dither)):
        points = source_points(text, name)
        assert np.all(np.diff(points[:, 0]) > 0)
        assert list(np.interp(middle, points[:, 0], points[:, 1])) == levels


def test_samples_on_schedule_pass(tmp_path, monkeypatch, capsys):
    excite, dither = overload.schedule(200)
    write_samples(tmp_path / "clocks.txt", deck_rows(75, 120, excite, dither))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overload.main(["post"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["excite_clocks_off_schedule = 0",
                                                       "dither_clocks_off_schedule = 0"]


def test_a_constant_dither_fails(tmp_path, monkeypatch, capsys):
    excite, _ = overload.schedule(200)
    write_samples(tmp_path / "clocks.txt", deck_rows(75, 120, excite, [0] * 200))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overload.main(["post"]) == 1
    assert "dither differs from the search's" in capsys.readouterr().err


@pytest.mark.parametrize("content", [None, "", "t a b\n1 2 3\n", "t a b c d e f g\n2e-5 1 1 1 1 1 1 nan\n"])
def test_missing_or_garbled_samples_fail(tmp_path, monkeypatch, content):
    if content is not None:
        (tmp_path / "clocks.txt").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overload.main(["post"]) == 1


def test_written_file(tmp_path):
    out = tmp_path / "build" / "stimulus.inc"
    assert overload.main(["stimulus", "20", str(out)]) == 0
    assert out.read_text().count("vclk sclk 0 pwl(") == 1


def test_no_clock_fails(tmp_path):
    assert overload.main(["stimulus", "0", str(tmp_path / "stimulus.inc")]) == 1
