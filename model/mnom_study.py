# ============================================================================
# mnom_study.py  Nominal block measure of the trim search
# ============================================================================
"""Run as ``python3 -m model.mnom_study [--figures figures.json] [--write FILE]``.

The nominal measure is the mean block measure of the nominal loop while the
search dithers around it: nominal RC at the centre code, the typical
corner's delay and OTA bandwidth, thermal noise and the excitation on. Both
dither sides are averaged, because the search holds where the summed error
of its c + 1 and c - 1 blocks is zero.
"""

import argparse
import json
import sys

import numpy as np

from model import coefficients, loop, search

CENTRE = 14                        # C(14) is within 0.1% of C1nom
LANES = 64
PAIRS_PER_LANE = 48
# The block measure drifts down by about 1.5% over the first 100k clocks of
# a dithered run from rest, so the first pairs of every lane are dropped.
WARM_PAIRS = 32
SEED = 20260


# ----------------------------------------------------------------------------
# Block measures, many lanes at once
# ----------------------------------------------------------------------------

def block_measures(plants, constants, centres, blocks, dither=True):
    """Block measures of every lane, in the search's own integer arithmetic.

    Blocks apply centre + 1 and centre - 1 in the search's order (plus
    first in even pairs), so lane k sees what model.search.Search would see
    with its code held at centres[k]. Returns the measures (lanes, blocks),
    the dither sign of every block and the longest run of one bit value per
    block. Overload is left to the caller.
    """
    centres = np.broadcast_to(np.asarray(centres, np.int64), (plants.lanes,))
    lanes = plants.lanes
    measures = np.zeros((lanes, blocks), np.int64)
    runs = np.zeros((lanes, blocks), np.int64)
    signs = np.zeros(blocks, np.int64)
    weights = np.array([search.weight(phase) for phase in range(16)], np.int64)

    # search.run holds the start code for two clocks before the first block
    for _ in range(2):
        plants.clock(centres, 0, 0)

    phase = 0
    for block in range(blocks):
        pair, second = divmod(block, 2)
        pair %= constants.pairs
        sign = (1 if (pair % 2 == 0) != bool(second) else -1) if dither else 0
        signs[block] = sign
        trims = centres + sign

        measure = np.zeros(lanes, np.int64)
        run = np.zeros(lanes, np.int64)
        longest = np.zeros(lanes, np.int64)
        last = np.zeros(lanes, np.int8)
        for count in range(constants.skip + constants.length):
            bit = plants.clock(trims, (phase >> 3) & 1, 1)
            if count >= constants.skip:
                measure += np.where(bit == 1, weights[phase], -weights[phase])
                run = np.where(bit == last, run + 1, 1) if count > constants.skip else np.ones(lanes, np.int64)
                longest = np.maximum(longest, run)
            last = bit
            phase = (phase + 1) & 15
        measures[:, block] = measure
        runs[:, block] = longest
    return measures, signs, runs


def overloaded(measures, runs, constants):
    """Blocks that the search takes as overload."""
    return (runs > search.RUN_LIMIT) | (measures >= constants.lock)


# ----------------------------------------------------------------------------
# Nominal measure
# ----------------------------------------------------------------------------

def nominal_rho(parameters, code=CENTRE):
    """rho that puts a code's integrator-1 RC exactly at T / k1."""
    return (coefficients.T / coefficients.K1) / parameters.rc1(code)


def mnom(parameters, constants, lanes=LANES, pairs_per_lane=PAIRS_PER_LANE, warm_pairs=WARM_PAIRS, seed=SEED):
    """Mean block measure and its standard error, dithering around nominal RC."""
    if pairs_per_lane <= warm_pairs:
        raise ValueError(f"pairs_per_lane must exceed the {warm_pairs} warm-up pairs")
    plants = loop.Plants(parameters, [seed + lane for lane in range(lanes)], rho=nominal_rho(parameters))
    measures, _, runs = block_measures(plants, constants, CENTRE, 2 * pairs_per_lane)
    kept = measures[:, 2 * warm_pairs:].astype(float)
    if np.any(runs[:, 2 * warm_pairs:] > search.RUN_LIMIT):
        raise RuntimeError("the nominal loop overloaded a block, so the nominal measure has no meaning")
    lane_means = kept.mean(axis=1)
    return float(kept.mean()), float(lane_means.std(ddof=1) / np.sqrt(lanes)), int(kept.max())


def lock(nominal):
    """Lock limit, 2.5 times the nominal measure.

    A bitstream locked to the excitation reaches 5120 at L = 2048, and no
    unlocked block of the model passed 3584 at any corner.
    """
    return 5 * nominal // 2


def fresh_mnom(parameters, constants=None):
    """Nominal measure from these parameters, as an integer the logic could carry."""
    constants = constants or search.Constants()
    value, _, _ = mnom(parameters, constants, lanes=16)
    return int(round(value))


# ----------------------------------------------------------------------------
# Generated file
# ----------------------------------------------------------------------------

BANNER = """\
# ============================================================================
# mnom.py  Nominal block measure of the trim search
# ============================================================================
# Generated by `make mnom` (python3 -m model.mnom_study) from typical-corner
# block runs of the nominal loop. Do not edit.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.mnom_study", description="Nominal measure of the trim search")
    parser.add_argument("--figures", help="tt block figures (figures.json of a model bench run); "
                                          "without it the stand-in nominal figures are used")
    parser.add_argument("--write", metavar="FILE", help="write the generated module to FILE")
    args = parser.parse_args(argv)

    if args.figures:
        with open(args.figures) as handle:
            parameters = loop.Parameters.from_blocks(json.load(handle))
        source = f"block figures {args.figures}"
    else:
        parameters = loop.Parameters.nominal("tt")
        source = "stand-in tt figures of Parameters.nominal"
    constants = search.Constants()
    value, error, largest = mnom(parameters, constants)
    print(f"mnom = {value:.1f} +- {error:.1f} (standard error, {LANES} lanes), largest block {largest}, from {source}")
    if args.write:
        with open(args.write, "w") as handle:
            handle.write(BANNER + f"# Source: {source}, {LANES} seeds.\n\n"
                         f"MNOM = {int(round(value))}\nLOCK = {lock(int(round(value)))}\n")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"mnom_study: {error}", file=sys.stderr)
        sys.exit(1)
