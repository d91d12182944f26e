# ============================================================================
# test_search_study.py  Lane searches of the trim search study
# ============================================================================

from dataclasses import replace

import numpy as np
import pytest

from model import loop, pnom_study, search, search_study

SHORT = search.Constants(skip=32, length=160, pairs=2, updates=20, held=4)


def short_constants(parameters, rho):
    powers, _, _ = pnom_study.block_powers(loop.Plants(parameters, [1], rho=rho), SHORT, [14], 8)
    pnom = int(powers.mean())
    return replace(SHORT, pnom=pnom, threshold=search.nominal_threshold(pnom, SHORT.pairs, SHORT.error_shift))


@pytest.mark.parametrize("corner, rho", [("tt", 1.0), ("fast_hot", 0.805), ("fast_hot", 0.45)])
def test_lanes_match_the_search_one_by_one(corner, rho):
    parameters = loop.Parameters.nominal(corner)
    constants = short_constants(parameters, rho)
    starts, seeds = [0, 31, 0, 31, 5, 20], [3, 4, 5, 6, 7, 8]
    results, _, _ = search_study.search_lanes(parameters, rho, constants, starts, seeds)
    for start, seed, result in zip(starts, seeds, results):
        single = search.run(loop.Plant(parameters, rho=rho, seed=seed), constants, start, 10 ** 6, tail=0)
        assert (result["code"], result["status"], result["done_clock"], result["decisions"]) == (
            single["code"], search.STATUS_NAMES[single["status"]], single["done_clock"], single["decisions"])


def test_limit_exit_matches():
    # a threshold too large for any step: the code never moves, so no hold
    # counts and the update limit ends the search
    parameters = loop.Parameters.nominal("tt")
    constants = replace(short_constants(parameters, 1.0), threshold=search.SUM_MAX // 8, held=3, updates=5)
    results, _, _ = search_study.search_lanes(parameters, 1.0, constants, [0, 31], [1, 2])
    for start, seed, result in zip([0, 31], [1, 2], results):
        single = search.run(loop.Plant(parameters, seed=seed), constants, start, 10 ** 6, tail=0)
        assert result["status"] == search.STATUS_NAMES[single["status"]] == "update limit"
        assert result["done_clock"] == single["done_clock"]


def test_held_decisions_follow_the_search_step():
    constants = replace(SHORT, pnom=1 << 20, threshold=1 << 22, pairs=2)
    signs = np.array([1, -1, -1, 1] * 3)
    # lane 0: every plus block 12% above Pnom and every minus block 8% below;
    # lane 1 the same but its third pair overloaded in both blocks
    high, low = int(1.12 * constants.pnom), int(0.92 * constants.pnom)
    row = np.where(signs == 1, high, low)
    overloaded = row.copy()
    overloaded[4:6] = search.POWER_MAX
    run = {"powers": np.array([row, overloaded]), "signs": signs, "centres": np.array([14, 14])}
    steps = search_study.decisions(run, constants, constants.pnom)
    error = lambda power: (power - constants.pnom) >> constants.error_shift
    pair = error(high) ** 2 - error(low) ** 2
    expected = search.Search(constants, 0).step(2 * pair, 14)
    assert expected < 0
    assert list(steps[0]) == [expected] * 3
    assert list(steps[1]) == [expected, search.OVERLOAD_STEP, expected]
