# ============================================================================
# bench.py  Loop model bench at one corner
# ============================================================================
"""Run by signoff as ``python3 -m model.bench``, once per corner."""

import json
import math
import os
import subprocess
import sys

# one BLAS thread, because the model's matrices are 4 by 4 and signoff runs
# other benches beside this one
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from model import blocks, coefficients, loop, search, sndr  # noqa: E402

# ----------------------------------------------------------------------------
# Record and search lengths
# ----------------------------------------------------------------------------

STARTS = (0, 31)
STEP_CODES = (0, 16, 31)
RECORD = 65536                     # points in the SNDR record
SETTLE = 2048                      # clocks dropped before the record
TONE_DBFS = -6.0
SEED = 1


# ----------------------------------------------------------------------------
# Pickers
# ----------------------------------------------------------------------------

def farthest_from_zero(values):
    """The value of largest magnitude, sign kept. Ties go to the first."""
    values = _finite_list(values)
    return max(values, key=abs)


def slowest(values):
    values = _finite_list(values)
    return max(values)


def lowest(values):
    values = _finite_list(values)
    return min(values)


def _finite_list(values):
    values = list(values)
    if not values:
        raise ValueError("nothing to pick from")
    for value in values:
        if value is None or not math.isfinite(value):
            raise ValueError(f"cannot pick from {values!r}: {value!r} is not a finite number")
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def rc_errors_pct(figures, code):
    """Both integrators' RC at a code against their nominal, in percent."""
    nominal = coefficients.component_values(coefficients.loop_filter(0.0))
    first = figures["r1_in"] * figures["c1"][code] / (nominal.r1_in * nominal.c1)
    second = figures["r2a"] * figures["c2"][code] / (nominal.r2a * nominal.c2)
    return 100.0 * (first - 1.0), 100.0 * (second - 1.0)


def step_error_pct(parameters, figures):
    """Model step against the transistor step deck, per code, in percent."""
    errors = {}
    for code in STEP_CODES:
        measured = figures[f"step1_c{code}_v"]
        if not measured:
            raise ValueError(f"transistor step at code {code} is zero")
        errors[code] = 100.0 * (loop.step_per_clock(parameters, code) / measured - 1.0)
    return errors


def calibrate(parameters, constants, start_code):
    plant = loop.Plant(parameters, seed=SEED + start_code)
    limit = 4 * constants.updates * 2 * constants.pairs * (constants.skip + constants.length)
    result = search.run(plant, constants, start_code, limit)
    if result["done_clock"] is None:
        raise RuntimeError(f"the search from code {start_code} did not finish within {limit} clocks")
    return result


def tone_bits(parameters, code, dbfs=TONE_DBFS):
    clocks = np.arange(SETTLE + RECORD)
    amplitude = coefficients.FULL_SCALE * 10 ** (dbfs / 20)
    volts = amplitude * np.sin(2 * np.pi * coefficients.TONE_HZ * clocks * coefficients.T)
    return np.asarray(loop.bits(parameters, code, volts, SEED))[SETTLE:]


def source_commit():
    """The commit of the tree that ran, marked dirty if it had changes."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              cwd=os.path.dirname(os.path.abspath(__file__)))
    except OSError:
        return "unknown"
    return done.stdout.strip() or "unknown"


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not a block figure")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise RuntimeError("SIGNOFF_CORNER is not set: run this bench through signoff")
    figures = blocks.measure(os.environ)
    parameters = loop.Parameters.from_blocks(figures)
    constants = search.default_constants()

    # model against transistors
    steps = step_error_pct(parameters, figures)
    for code, error in steps.items():
        print(f"step_error_c{code}_pct = {error:.3f}")
    print(f"step_error_pct = {farthest_from_zero(steps.values()):.3f}")

    # search from both ends
    runs = {start: calibrate(parameters, constants, start) for start in STARTS}
    errors = []
    for start, result in runs.items():
        first, second = rc_errors_pct(figures, result["code"])
        errors += [first, second]
        print(f"code_from_{start} = {result['code']}")
        print(f"status_from_{start} = {result['status']}")
        print(f"settle_from_{start} = {result['done_clock']}")
        print(f"rc1_error_from_{start}_pct = {first:.3f}")
        print(f"rc2_error_from_{start}_pct = {second:.3f}")
    print(f"rc_error_pct = {farthest_from_zero(errors):.3f}")
    print(f"settle_clocks = {slowest(r['done_clock'] for r in runs.values())}")

    # spectrum after calibration
    records = {start: tone_bits(parameters, result["code"]) for start, result in runs.items()}
    sndrs = [sndr.sndr_db(record) for record in records.values()]
    print(f"sndr_db = {lowest(sndrs):.2f}")

    # kept in the run folder for the datasheet plots
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "figures.json"), "w") as handle:
        json.dump(dict(figures, commit=source_commit()), handle, indent=1, default=_plain)
    np.savez_compressed(
        os.path.join(folder, "model_run.npz"),
        **{f"trim_from_{start}": np.array([row[0] for row in result["trace"]]) for start, result in runs.items()},
        **{f"bits_from_{start}": record for start, record in records.items()})

    # Pnom the logic carries, against one made now
    print(f"pnom_constant = {constants.pnom}")
    if corner == "tt":
        from model import pnom_study
        print(f"pnom_fresh = {pnom_study.fresh_pnom(parameters)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
