# ============================================================================
# pnom_study.py  Nominal block power of the trim search
# ============================================================================
"""Run as ``python3 -m model.pnom_study [--figures figures.json] [--write FILE]``.

Pnom is the mean block power of the nominal loop while the search dithers
around it: nominal RC at the centre code, the typical corner's delay and
OTA bandwidth, thermal noise, and the excitation and the LFSR dither on as
the search applies them. Both code-dither sides are
averaged, because the search holds where e^2(c+1) = e^2(c-1), and for a P
linear in RC with equal scatter on both sides that is where their mean
equals Pnom.
"""

import argparse
import json
import sys

import numpy as np

from model import coefficients, loop, search

CENTRE = 14                        # C(14) is within 0.1% of C1nom
LANES = 64
PAIRS_PER_LANE = 48
# The block power drifts down by about 6% over the first 400k clocks of a
# dithered run from rest, so the first pairs of every lane are dropped.
WARM_PAIRS = 32
SEED = 20260


# ----------------------------------------------------------------------------
# Block powers, many lanes at once
# ----------------------------------------------------------------------------

def measure_block(plants, constants, trims, enables, phase, lfsr):
    """One block of every lane, in the search's own integer arithmetic.

    Returns the block power summed after the skip, the longest run of one
    bit value after the skip, and the excitation phase and the dither
    register at the block's end.
    """
    a, b = constants.pole_a, constants.pole_b
    lanes = plants.lanes
    state1 = np.zeros(lanes, np.int64)
    state2 = np.zeros(lanes, np.int64)
    power = np.zeros(lanes, np.int64)
    run = np.zeros(lanes, np.int64)
    longest = np.zeros(lanes, np.int64)
    last = np.zeros(lanes, np.int8)
    for count in range(constants.skip + constants.length):
        bit = plants.clock(trims, (phase >> 3) & 1, lfsr & 1, enables)
        phase = (phase + 1) & 15
        lfsr = search.lfsr_next(lfsr)
        sample = np.where(bit == 1, 1 << search.INPUT_SHIFT, -(1 << search.INPUT_SHIFT))
        output = sample + ((a * state1) >> search.COEFF_FRAC) - ((b * state2) >> search.COEFF_FRAC)
        output = np.clip(output, -search.STATE_MAX, search.STATE_MAX)
        state2, state1 = state1, output
        if count >= constants.skip:
            scaled = output >> constants.power_shift
            power = np.minimum(power + scaled * scaled, search.POWER_MAX)
            run = np.where(bit == last, run + 1, 1) if count > constants.skip else np.ones(lanes, np.int64)
            longest = np.maximum(longest, run)
        last = bit
    return power, longest, phase, lfsr


def block_powers(plants, constants, centres, blocks, dither=True):
    """Block powers P of every lane, in the search's own integer arithmetic.

    Blocks apply centre + 1 and centre - 1 in the search's order (plus
    first in even pairs), so lane k sees what model.search.Search would see
    with its code held at centres[k]. Returns P (lanes, blocks), the dither
    sign of every block and the longest run of one bit value per block.
    """
    centres = np.broadcast_to(np.asarray(centres, np.int64), (plants.lanes,))
    lanes = plants.lanes
    powers = np.zeros((lanes, blocks), np.int64)
    runs = np.zeros((lanes, blocks), np.int64)
    signs = np.zeros(blocks, np.int64)

    # search.run holds the start code for two clocks before the first block
    for _ in range(2):
        plants.clock(centres, 0, 0, 0)

    phase, lfsr = 0, search.LFSR_SEED
    for block in range(blocks):
        pair, second = divmod(block, 2)
        pair %= constants.pairs
        sign = (1 if (pair % 2 == 0) != bool(second) else -1) if dither else 0
        signs[block] = sign
        trims = centres + sign

        power, longest, phase, lfsr = measure_block(plants, constants, trims, 1, phase, lfsr)
        powers[:, block] = np.where(longest > search.RUN_LIMIT, search.POWER_MAX, power)
        runs[:, block] = longest
    return powers, signs, runs


# ----------------------------------------------------------------------------
# Pnom
# ----------------------------------------------------------------------------

def nominal_rho(parameters, code=CENTRE):
    """rho that puts a code's integrator-1 RC exactly at T / k1."""
    return (coefficients.T / coefficients.K1) / parameters.rc1(code)


def pnom(parameters, constants, lanes=LANES, pairs_per_lane=PAIRS_PER_LANE, warm_pairs=WARM_PAIRS, seed=SEED):
    """Mean block power and its standard error, dithering around nominal RC."""
    if pairs_per_lane <= warm_pairs:
        raise ValueError(f"pairs_per_lane must exceed the {warm_pairs} warm-up pairs")
    plants = loop.Plants(parameters, [seed + lane for lane in range(lanes)], rho=nominal_rho(parameters))
    powers, _, _ = block_powers(plants, constants, CENTRE, 2 * pairs_per_lane)
    kept = powers[:, 2 * warm_pairs:].astype(float)
    if np.any(kept >= search.POWER_MAX):
        raise RuntimeError("the nominal loop overloaded a block, so Pnom has no meaning")
    lane_means = kept.mean(axis=1)
    return float(kept.mean()), float(lane_means.std(ddof=1) / np.sqrt(lanes))


def fresh_pnom(parameters, constants=None):
    """Pnom from these parameters, as an integer the logic could carry."""
    constants = constants or search.Constants()
    value, _ = pnom(parameters, constants, lanes=16)
    return int(round(value))


# ----------------------------------------------------------------------------
# Generated file
# ----------------------------------------------------------------------------

BANNER = """\
# ============================================================================
# pnom.py  Nominal block power of the trim search
# ============================================================================
# Generated by `make pnom` (python3 -m model.pnom_study) from typical-corner
# block runs of the nominal loop. Do not edit.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pnom_study", description="Pnom of the trim search")
    parser.add_argument("--figures", help="tt block figures (figures.json of a model bench run); "
                                          "without it the stand-in nominal figures are used")
    parser.add_argument("--write", metavar="FILE", help="write the generated module to FILE")
    args = parser.parse_args(argv)

    if args.figures:
        with open(args.figures) as handle:
            figures = json.load(handle)
        parameters = loop.Parameters.from_blocks(figures)
        source = f"block figures {args.figures}"
        if "commit" in figures:
            source += f" of the model bench at commit {figures['commit']}"
    else:
        parameters = loop.Parameters.nominal("tt")
        source = "stand-in tt figures of Parameters.nominal"
    constants = search.Constants()
    value, error = pnom(parameters, constants)
    print(f"pnom = {value:.0f} +- {error:.0f} (standard error, {LANES} lanes) from {source}")
    if args.write:
        with open(args.write, "w") as handle:
            handle.write(BANNER + f"# Source: {source}, {LANES} seeds.\n\nPNOM = {int(round(value))}\n")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"pnom_study: {error}", file=sys.stderr)
        sys.exit(1)
