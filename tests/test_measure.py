# ============================================================================
# test_measure.py  Search block power from a transistor run
# ============================================================================

import re

import numpy as np
import pytest

from model import coefficients, loop, measure, search
from scripts import clock

SHORT = search.Constants(skip=32, length=160, pairs=2, updates=20, held=4, pnom=1 << 16)


def deck_samples(parameters, constants, code, seed=1):
    """Samples as the deck writes them, from a loop model run of its schedule."""
    excite, dither, enable, clocks = measure.schedule(constants)
    plant = loop.Plant(parameters, seed=seed)
    bits = [plant.clock(code, e, d, n) for e, d, n in zip(excite, dither, enable)]
    samples = {name: np.zeros(clocks) for name in measure.SAMPLE_COLUMNS}
    samples["bit"] = 2.0 * np.array(bits) - 1.0
    samples["excite"], samples["dither"], samples["excite_en"] = (np.array(v, float) for v in (excite, dither, enable))
    return samples


def test_schedule_is_the_search_from_its_start():
    excite, dither, enable, clocks = measure.schedule(SHORT)
    block = SHORT.skip + SHORT.length
    assert clocks == measure.SETTLE + 2 * block + measure.TAIL
    assert not any(enable[:measure.SETTLE]) and all(enable[measure.SETTLE:measure.SETTLE + 2 * block])
    assert dither[measure.SETTLE:measure.SETTLE + 2 * block] == search.lfsr_bits(2 * block)[0]
    assert excite[measure.SETTLE:measure.SETTLE + 32] == ([0] * 8 + [1] * 8) * 2


def source_points(text, name):
    body = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", text, re.M | re.S).group(1).replace("\n+", " ")
    pairs = re.findall(r"(\S+) \{(\S+) \* vdd\}", body)
    assert 4 * len(pairs) == len(body.split())
    return np.array(pairs, float)


def test_stimulus_rises_in_time_and_holds_its_levels():
    text = measure.stimulus(SHORT)
    assert f".param nblock  = {SHORT.skip + SHORT.length}" in text
    for name in ("vclk", "vexc", "vdth", "ven"):
        values = source_points(text, name)
        assert np.all(np.diff(values[:, 0]) > 0)
        assert values[:, 1].min() == 0.0 and values[:, 1].max() == 1.0
    times = source_points(text, "vclk")
    rising = times[(times[:, 1] == 0.0) & (np.roll(times[:, 1], -1) > 0.0), 0]
    assert rising.size == measure.schedule(SHORT)[3]
    assert np.allclose((rising - measure.RAMP_S) / coefficients.T, np.arange(rising.size), atol=1e-6)


def test_stimulus_clock_is_the_shared_one():
    clocks = measure.schedule(SHORT)[3]
    assert clock.clock_source(clocks) in measure.stimulus(SHORT)


def test_stimulus_levels_follow_the_schedule():
    excite, dither, enable, _ = measure.schedule(SHORT)
    text = measure.stimulus(SHORT)
    for name, levels in (("vexc", excite), ("vdth", dither), ("ven", enable)):
        points = source_points(text, name)
        middle = measure.RAMP_S + (np.arange(len(levels)) + 0.25) * coefficients.T
        assert list(np.interp(middle, points[:, 0], points[:, 1])) == levels


@pytest.mark.parametrize("code", [10, 18])
def test_block_powers_of_model_bits_match_the_model(code):
    parameters = loop.Parameters.nominal("tt")
    samples = deck_samples(parameters, SHORT, code)
    powers = measure.block_powers(samples, SHORT)
    assert powers == list(measure.model_powers(parameters, SHORT, code, seeds=1)[0])
    assert min(powers) > 0


def test_block_powers_refuse_a_shifted_excitation():
    samples = deck_samples(loop.Parameters.nominal("tt"), SHORT, 14)
    samples["excite"] = np.roll(samples["excite"], 1)
    with pytest.raises(measure.MeasureError, match="excite differs"):
        measure.block_powers(samples, SHORT)


def test_block_powers_refuse_a_short_run():
    samples = deck_samples(loop.Parameters.nominal("tt"), SHORT, 14)
    short = {name: values[:-40] for name, values in samples.items()}
    with pytest.raises(measure.MeasureError, match="clocks"):
        measure.block_powers(short, SHORT)


def test_samples_read_back(tmp_path):
    rows = np.column_stack([measure.RAMP_S + (np.arange(5) + 0.25) * coefficients.T] + [np.ones(5)] * 8)
    path = tmp_path / "clocks.txt"
    np.savetxt(path, rows, header=" ".join(["tsample", *measure.SAMPLE_COLUMNS]), comments="")
    assert list(measure.read_samples(path)["bit"]) == [1.0] * 5


@pytest.mark.parametrize("content", [None, "", "t bs\n1 2\n", "t a b c d e f g h\n0 1 1 1 1 1 1 1 nan\n",
                                     "t a b c d e f g h\n2e-5 1 1 1 1 1 1 1 1\n"])
def test_missing_or_garbled_samples_raise(tmp_path, content):
    path = tmp_path / "clocks.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(measure.MeasureError):
        measure.read_samples(path)
