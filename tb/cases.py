# ============================================================================
# cases.py  Trim search cases for the logic testbench
# ============================================================================
"""Run as ``python3 -m tb.cases FOLDER`` to write every case into FOLDER.

Each case gives a package NAME.pkg.sv and a vector file NAME.vec with one
line per clock: rst_n start bit trim excite excite_en done status, in hex,
the outputs being those expected before the clock's rising edge. The
manifest cases.txt lists name, start code, clocks and exit for each case,
and reset.pkg.sv serves the reset test.
"""

import argparse
import random
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from model import coefficients, loop
from model.search import (POWER_MAX, STATUS_HELD, STATUS_NAMES, STATUS_RUNNING, STATUS_SETTLED,
                          STATUS_UPDATE_LIMIT, SUM_MAX, Search, default_constants, package, run)

TAIL_CLOCKS = 64                   # clocks kept after done rises
RESET_CLOCKS = 2                   # clocks in reset ahead of every case
PACKAGE_DECISIONS = 2              # decisions run with the package's own constants
NOISE_VOLTS = 1e-3                 # input noise per clock, breaks the idle tones
NOMINAL_CODE = 14                  # code nearest to nominal RC at rho = 1
SEEDS = range(1, 33)               # tried in order where a case needs one exit

# Short blocks for every other case, so that whole searches fit the bench
QUICK = {"skip": 64, "length": 512, "pairs": 2, "threshold": 0}


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class IdealLoop:
    """The ideal second-order loop of model.coefficients.simulate, with both
    RC products scaled by rho and the trim code, and the excitation into
    integrator 2 at EXCITE_WEIGHT of DAC2. Each clock is integrated exactly,
    because the inputs hold still over it."""

    def __init__(self, rho=1.0, seed=1, noise=NOISE_VOLTS):
        self.values = coefficients.component_values(coefficients.loop_filter())
        self.rho = rho
        self.noise = noise
        self.random = random.Random(seed)
        self.x1 = self.x2 = 0.0

    def rc_factor(self, trim):
        low, high = coefficients.TRIM_SPAN
        return self.rho * coefficients.TRIM_CENTRE * (low + trim * (high - low) / coefficients.TRIM_CODES)

    def clock(self, trim, excite, dither, excite_en):
        values, full_scale = self.values, coefficients.FULL_SCALE
        factor = self.rc_factor(trim)
        bit = 1.0 if self.x2 > 0 else -1.0
        excitation = 0.0
        if excite_en:
            excitation = coefficients.EXCITE_WEIGHT * values.k2_dac * full_scale * (1.0 if excite else -1.0)
        slope = -values.k1 * (self.random.gauss(0.0, self.noise) - full_scale * bit) / factor
        self.x2 -= (values.k2 * (self.x1 + slope / 2) + values.k2_dac * full_scale * bit + excitation) / factor
        self.x1 += slope
        return 1 if bit > 0 else 0


class WithoutExcitation:
    """model.loop's plant with the excitation leg left floating, whatever
    the logic drives."""

    def __init__(self, plant):
        self.plant = plant

    def clock(self, trim, excite, dither, excite_en):
        return self.plant.clock(trim, 0, 0, 0)


class ToneLoop:
    """A loop that returns the excitation itself, which drives the resonator
    at its own frequency."""

    def clock(self, trim, excite, dither, excite_en):
        return excite if excite_en else 0


# ----------------------------------------------------------------------------
# Traces
# ----------------------------------------------------------------------------

class CountingSearch(Search):
    """Search that also records block powers and overload steps."""

    def reset(self):
        super().reset()
        self.powers = []
        self.overload_steps = 0

    def _end_block(self):
        self.powers.append(POWER_MAX if self.overload else self.power)
        super()._end_block()

    def _overload_step(self):
        self.overload_steps += 1
        super()._overload_step()


def longest_search(constants):
    """Clocks from start to done at most: every decision takes M pairs."""
    return constants.updates * constants.pairs * 2 * (constants.skip + constants.length)


def drive(plant, constants, start_code, clocks, starts, resets=()):
    """Closed loop with start asserted on the clocks in starts and rst_n low
    on the clocks in resets, where the expected trace restarts from reset."""
    search = CountingSearch(constants, start_code)
    rows, events = [], {"overload_steps": 0, "done_clock": None, "running_at_reset": False}
    for clock in range(clocks):
        in_reset = clock in resets
        if in_reset:
            events["running_at_reset"] |= search.running
            events["overload_steps"] += search.overload_steps
            search = CountingSearch(constants, start_code)
        outputs = search.outputs()
        bit = plant.clock(*outputs[:4])
        start = int(clock in starts)
        rows.append((int(not in_reset), start, bit) + outputs)
        if not in_reset:
            search.clock(bit, start)
        if search.done and events["done_clock"] is None:
            events["done_clock"] = clock + 1
    events["overload_steps"] += search.overload_steps
    events["status"] = search.status
    return rows, events


def closed_run(plant, constants, start_code, decisions=None):
    """model.search.run() up to done and TAIL_CLOCKS more, or over the
    first decisions only."""
    if decisions is None:
        clocks = 2 + longest_search(constants) + TAIL_CLOCKS
    else:
        clocks = 2 + decisions * constants.pairs * 2 * (constants.skip + constants.length) + TAIL_CLOCKS
    result = run(plant, constants, start_code, clocks, tail=TAIL_CLOCKS)
    if decisions is not None:
        end = clocks
    elif result["done_clock"] is None:
        raise CaseError(f"done never rose within {clocks} clocks")
    else:
        end = result["done_clock"] + TAIL_CLOCKS
    rows = [(1, int(clock == 1), row[5]) + row[:5] for clock, row in enumerate(result["trace"][:end])]
    return rows, {"status": result["status"], "done_clock": result["done_clock"]}


def nominal_power(constants, seed):
    """Mean block power of the plant at rho = 1 with the code held near nominal."""
    holding = replace(constants, threshold=SUM_MAX, held=8, updates=8)
    search = CountingSearch(holding, NOMINAL_CODE)
    plant = IdealLoop(seed=seed)
    search.clock(0, 1)
    while search.running:
        outputs = search.outputs()
        search.clock(plant.clock(*outputs[:4]))
    return sum(search.powers) // len(search.powers)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

class CaseError(Exception):
    pass


@dataclass
class Case:
    name: str
    start_code: int
    rows: list
    constants: object
    events: dict


def quick_constants():
    """The package's constants with short blocks, and Pnom from the plant."""
    quick = replace(default_constants(), **QUICK)
    return replace(quick, pnom=nominal_power(quick, seed=101))


def build_cases():
    package_constants = default_constants()
    tuned = quick_constants()
    held, updates = tuned.held, tuned.updates
    cases = []

    def plain(name, constants, start_code, plant, expect=None, decisions=None):
        # The first seed whose run ends in the wanted exit is used.
        for seed in SEEDS if isinstance(expect, int) else SEEDS[:1]:
            rows, events = closed_run(plant(seed), constants, start_code, decisions)
            if _status_fits(events, expect):
                cases.append(Case(name, start_code, rows, constants, events))
                return
        raise CaseError(f"case {name}: no seed of {SEEDS[0]} to {SEEDS[-1]} ended {_wanted(expect)}")

    def driven(name, constants, start_code, plant, clocks, starts, resets=(), check=None):
        for seed in SEEDS:
            rows, events = drive(plant(seed), constants, start_code, clocks, starts, resets)
            if events["done_clock"] is not None and (check is None or check(events)):
                cases.append(Case(name, start_code, rows[:events["done_clock"] + TAIL_CLOCKS], constants, events))
                return
        raise CaseError(f"case {name}: no seed of {SEEDS[0]} to {SEEDS[-1]} gave the sequence")

    # both ends with the package's own constants, around the model's loop
    typical = loop.Parameters.nominal("tt")
    plain("low_end", package_constants, 0, lambda seed: loop.Plant(typical, seed=seed),
          decisions=PACKAGE_DECISIONS)
    plain("high_end", package_constants, 31, lambda seed: loop.Plant(typical, seed=100 + seed),
          decisions=PACKAGE_DECISIONS)

    # freeze exits
    plain("settled", tuned, 0, lambda seed: IdealLoop(seed=200 + seed), STATUS_SETTLED)
    plain("update_limit", replace(tuned, updates=3, held=4), 0,
          lambda seed: IdealLoop(seed=300 + seed), STATUS_UPDATE_LIMIT)
    plain("held_at_clamp", tuned, 31, lambda seed: IdealLoop(rho=0.60, seed=400 + seed), STATUS_HELD)
    plain("held_by_threshold", replace(tuned, threshold=SUM_MAX, updates=max(updates, held + 1)), 0,
          lambda seed: IdealLoop(seed=500 + seed), STATUS_HELD)

    # Excitation missing, so done must still rise with a status.
    plain("no_excitation", tuned, 0, lambda seed: WithoutExcitation(loop.Plant(typical, seed=600 + seed)), "any")

    # Far too low an RC overloads both blocks of a pair, from either end.
    overloading = replace(tuned, updates=min(updates, 16))
    for name, start_code, offset in (("overload_low", 0, 700), ("overload_high", 31, 800)):
        driven(name, overloading, start_code, lambda seed: IdealLoop(rho=0.30, seed=offset + seed),
               2 + longest_search(overloading) + TAIL_CLOCKS,
               starts={1}, check=lambda events: events["overload_steps"] > 0)

    # odd pair count, saturating resonator, power and error
    plain("three_pairs", replace(tuned, pairs=3, updates=6), 0, lambda seed: IdealLoop(seed=900 + seed))
    saturating = replace(tuned, length=2048, radius_shift=12, power_shift=0, error_shift=0,
                         pnom=POWER_MAX // 2, held=2, updates=4)
    plain("saturation", saturating, 16, lambda seed: ToneLoop())

    # reset in the middle of a block, then a fresh start
    longest = 2 + longest_search(tuned) + TAIL_CLOCKS
    restart = 3 * (tuned.skip + tuned.length) + 200
    driven("reset_mid_search", tuned, 0, lambda seed: IdealLoop(seed=1000 + seed), restart + 8 + longest,
           starts={1, restart + 5}, resets=range(restart, restart + 3),
           check=lambda events: events["running_at_reset"])

    # start held high, and start pulsed while running and after done
    driven("start_held", tuned, 31, lambda seed: IdealLoop(seed=1100 + seed), longest, starts=range(longest))
    done_clock = drive(IdealLoop(seed=1201), tuned, 0, longest, starts={1})[1]["done_clock"]
    if done_clock is None:
        raise CaseError("case start_twice: done never rose")
    driven("start_twice", tuned, 0, lambda seed: IdealLoop(seed=1200 + seed), done_clock + TAIL_CLOCKS,
           starts={1, 2 * (tuned.skip + tuned.length) + 7, done_clock + 3},
           check=lambda events: events["done_clock"] < done_clock + 3)
    return cases


def _status_fits(events, expect):
    if expect is None:
        return True
    if expect == "any":
        return events["status"] != STATUS_RUNNING
    return events["status"] == expect


def _wanted(expect):
    return "with a status" if expect == "any" else STATUS_NAMES[expect]


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset.pkg.sv").write_text(package(quick_constants()))
    manifest = []
    for case in build_cases():
        (folder / f"{case.name}.pkg.sv").write_text(package(case.constants))
        # Every case opens with the DUT in reset, the start level already applied.
        idle = Search(case.constants, case.start_code).outputs()
        rows = [(0, case.rows[0][1], 0) + idle] * RESET_CLOCKS + case.rows
        lines = [" ".join(f"{value:x}" for value in row) for row in rows]
        (folder / f"{case.name}.vec").write_text("\n".join(lines) + "\n")
        manifest.append(f"{case.name} {case.start_code} {len(rows)} {STATUS_NAMES[case.events['status']].replace(' ', '_')}")
    (folder / "cases.txt").write_text("\n".join(manifest) + "\n")
    return manifest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tb.cases", description="Write the trim search cases")
    parser.add_argument("folder", help="run folder for the package and vector files")
    args = parser.parse_args(argv)
    try:
        for line in write_cases(args.folder):
            print(line)
    except (CaseError, OSError, ValueError) as error:
        sys.exit(f"tb.cases: {error}")


if __name__ == "__main__":
    main()
