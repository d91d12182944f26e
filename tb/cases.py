# ============================================================================
# cases.py  Trim search cases for the logic testbench
# ============================================================================
"""Run as ``python3 -m tb.cases FOLDER`` to write every case into FOLDER.

Each case gives a package NAME.pkg.sv and a vector file NAME.vec with one
line per clock: rst_n start bit trim excite dither excite_en done status,
in hex, the outputs being those expected before the clock's rising edge.
The manifest cases.txt lists name, start code, clocks, exit and final code
for each case, and reset.pkg.sv serves the reset test.
"""

import argparse
import functools
import random
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from model import coefficients, loop
from model.search import (POWER_MAX, STATE_MAX, STATUS_HELD, STATUS_NAMES, STATUS_RUNNING, STATUS_SETTLED,
                          STATUS_UPDATE_LIMIT, Search, default_constants, lfsr_bits, nominal_threshold, package)

TAIL_CLOCKS = 64                   # clocks kept after done rises
RESET_CLOCKS = 2                   # clocks in reset ahead of every case
PACKAGE_DECISIONS = 2              # decisions run with the package's own constants
NOISE_VOLTS = 1e-3                 # input noise per clock, breaks the idle tones
NOMINAL_CODE = 14                  # code nearest to nominal RC at rho = 1
PNOM_SEED = 101
HOLDING_THRESHOLD = 1 << 35        # T0 so large that every decision holds
OFFSET_VOLTS = 9e-3                # input-referred offset that e must take unsaturated

# Short blocks for every other case, so that whole searches fit the bench
QUICK = {"skip": 64, "length": 512, "pairs": 2}


# ----------------------------------------------------------------------------
# Plants
# ----------------------------------------------------------------------------

class IdealLoop:
    """The ideal second-order loop of model.coefficients.simulate, with both
    RC products scaled by rho and the trim code, the excitation into
    integrator 2 at EXCITE_WEIGHT of DAC2 and the dither into integrator 1
    at DITHER_WEIGHT of DAC1. Each clock is integrated exactly, because the
    inputs hold still over it."""

    def __init__(self, rho=1.0, seed=1, noise=NOISE_VOLTS, offset=0.0):
        self.values = coefficients.component_values(coefficients.loop_filter())
        self.rho = rho
        self.noise = noise
        self.offset = offset
        self.random = random.Random(seed)
        self.x1 = self.x2 = 0.0

    def rc_factor(self, trim):
        low, high = coefficients.TRIM_SPAN
        return self.rho * coefficients.TRIM_CENTRE * (low + trim * (high - low) / coefficients.TRIM_CODES)

    def clock(self, trim, excite, dither, excite_en):
        values, full_scale = self.values, coefficients.FULL_SCALE
        factor = self.rc_factor(trim)
        bit = 1.0 if self.x2 > 0 else -1.0
        excitation = leg = 0.0
        if excite_en:
            excitation = coefficients.EXCITE_WEIGHT * values.k2_dac * full_scale * (1.0 if excite else -1.0)
            leg = coefficients.DITHER_WEIGHT * full_scale * (1.0 if dither else -1.0)
        error = self.offset + self.random.gauss(0.0, self.noise) - full_scale * bit - leg
        slope = -values.k1 * error / factor
        self.x2 -= (values.k2 * (self.x1 + slope / 2) + values.k2_dac * full_scale * bit + excitation) / factor
        self.x1 += slope
        return 1 if bit > 0 else 0


class Floating:
    """A plant whose excitation and dither legs float, whatever the logic
    drives."""

    def __init__(self, plant):
        self.plant = plant

    def clock(self, trim, excite, dither, excite_en):
        return self.plant.clock(trim, 0, 0, 0)


class ToneLoop:
    """A loop that returns the excitation itself, which drives the resonator
    at its own frequency whatever the code."""

    def clock(self, trim, excite, dither, excite_en):
        return excite if excite_en else 0


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Decision:
    step: int                      # as decided, before the clamp
    applied: int
    code: int                      # after the decision
    overload: bool
    held_run: int
    settles: int
    running: bool                  # after the freeze check


class RecordingSearch(Search):
    """Search that also records block powers, the resonator's peak and
    every decision."""

    def reset(self):
        super().reset()
        self.powers = []
        self.trail = []
        self.peak = 0
        self.pair_overloaded = False

    def clock(self, bit, start=0):
        super().clock(bit, start)
        self.peak = max(self.peak, abs(self.state1))

    def _end_block(self):
        self.powers.append(POWER_MAX if self.overload else self.power)
        self.pair_overloaded = self.second and self.first_overload and self.overload
        super()._end_block()

    def _apply(self, step):
        before = self.code
        super()._apply(step)
        self.trail.append(Decision(step, self.code - before, self.code, self.pair_overloaded,
                                   self.held_run, self.settles, self.running))


@dataclass
class Run:
    rows: list = field(default_factory=list)
    searches: list = field(default_factory=list)   # one per stretch between resets
    done_clock: int = None
    running_at_reset: bool = False

    @property
    def search(self):
        return self.searches[-1]

    @property
    def trail(self):
        return self.search.trail

    def running_rows(self, first=0):
        return [row for row in self.rows[first:] if row[6] == 1]


def block_clocks(constants):
    return constants.skip + constants.length


def longest_search(constants):
    """Clocks from start to done at most: every decision takes M pairs."""
    return constants.updates * constants.pairs * 2 * block_clocks(constants)


def drive(plant, constants, start_code, clocks, starts=(1,), resets=()):
    """Closed loop with start asserted on the clocks in starts and rst_n low
    on the clocks in resets, where the expected trace restarts from reset.
    The run ends TAIL_CLOCKS after done first rises, or after clocks."""
    run = Run()
    search = RecordingSearch(constants, start_code)
    run.searches.append(search)
    for clock in range(clocks):
        if run.done_clock is not None and clock >= run.done_clock + TAIL_CLOCKS:
            break
        in_reset = clock in resets
        if in_reset:
            run.running_at_reset |= search.running
            search = RecordingSearch(constants, start_code)
            if clock - 1 in resets:
                run.searches[-1] = search
            else:
                run.searches.append(search)
        outputs = search.outputs()
        bit = plant.clock(*outputs[:4])
        start = int(clock in starts)
        run.rows.append((int(not in_reset), start, bit) + outputs)
        if not in_reset:
            search.clock(bit, start)
        if search.done and run.done_clock is None:
            run.done_clock = clock + 1
    return run


def nominal_power(constants, seed=PNOM_SEED):
    """Mean block power of the ideal loop at rho = 1 with the code held near
    nominal."""
    holding = replace(constants, threshold=HOLDING_THRESHOLD, held=8, updates=8)
    search = RecordingSearch(holding, NOMINAL_CODE)
    plant = IdealLoop(seed=seed)
    search.clock(0, 1)
    while search.running:
        outputs = search.outputs()
        search.clock(plant.clock(*outputs[:4]))
    return sum(search.powers) // len(search.powers)


@functools.cache
def quick_constants():
    """The package's constants with short blocks, and Pnom and T0 from the
    ideal loop."""
    quick = replace(default_constants(), **QUICK)
    pnom = nominal_power(quick)
    return replace(quick, pnom=pnom, threshold=nominal_threshold(pnom, quick.pairs, quick.error_shift))


# ----------------------------------------------------------------------------
# Expectations
# ----------------------------------------------------------------------------

def reversals(trail):
    """Decisions that move against the last move, with that move's size."""
    found, last = [], 0
    for index, decision in enumerate(trail):
        if decision.applied:
            if last and (decision.applied > 0) != (last > 0):
                found.append((index, last, decision.applied))
            last = decision.applied
    return found


def block_trims(run, constants, blocks):
    """The codes applied by the first blocks of the search."""
    trims = [row[3] for row in run.running_rows()]
    return [trims[block * block_clocks(constants)] for block in range(blocks)]


def dither_repeats_lfsr(rows):
    dither = [row[5] for row in rows]
    return dither == lfsr_bits(len(dither))[0]


def frozen(run, status=None):
    if run.done_clock is None:
        return False
    return run.search.status == status if status is not None else run.search.status != STATUS_RUNNING


def near_nominal(run, codes=2):
    return abs(run.search.code - NOMINAL_CODE) <= codes


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

class CaseError(Exception):
    pass


@dataclass
class Case:
    name: str
    start_code: int
    constants: object
    run: Run


def build_cases():
    package_constants = default_constants()
    quick = quick_constants()
    held, block = quick.held, block_clocks(quick)
    typical = loop.Parameters.nominal("tt")
    cases, misses = [], []

    def add(name, constants, start_code, plant, expects, check, clocks=None, starts=(1,), resets=()):
        if clocks is None:
            clocks = 2 + longest_search(constants) + TAIL_CLOCKS
        run = drive(plant, constants, start_code, clocks, starts, resets)
        if not check(run):
            misses.append(f"case {name}: the model run does not show that {expects}")
        cases.append(Case(name, start_code, constants, run))

    # both ends with the package's own constants, around the model's loop
    opening = 2 + PACKAGE_DECISIONS * package_constants.pairs * 2 * block_clocks(package_constants) + TAIL_CLOCKS
    add("low_end", package_constants, 0, loop.Plant(typical, seed=1),
        "code 0 is clamped to 1, so that codes 2 and 0 are applied first, and the first decision steps up",
        lambda run: block_trims(run, package_constants, 2) == [2, 0] and run.trail[0].applied > 0,
        clocks=opening)
    add("high_end", package_constants, 31, loop.Plant(typical, seed=101),
        "code 31 is clamped to 30, so that codes 31 and 29 are applied first, and the first decision steps down",
        lambda run: block_trims(run, package_constants, 2) == [31, 29] and run.trail[0].applied < 0,
        clocks=opening)

    # freeze exits
    add("settled", quick, 0, IdealLoop(seed=202),
        "the search settles after three single-code reversals within two codes of nominal",
        lambda run: frozen(run, STATUS_SETTLED) and near_nominal(run))
    add("update_limit", replace(quick, updates=3), 0, IdealLoop(seed=308),
        "three decisions step up and the third freezes the code at the update limit",
        lambda run: frozen(run, STATUS_UPDATE_LIMIT) and len(run.trail) == 3
        and all(decision.applied > 0 for decision in run.trail))
    add("held", replace(quick, threshold=4 * quick.threshold), 0, IdealLoop(seed=402),
        f"the code moves, then {held} decisions in a row hold it and it freezes as held",
        lambda run: frozen(run, STATUS_HELD) and all(decision.applied == 0 for decision in run.trail[-held:])
        and any(decision.applied for decision in run.trail[:-held]))

    # Far too low an RC overloads both blocks of a pair.
    add("overload_to_clamp", quick, 0, IdealLoop(rho=0.25, seed=501),
        "overloaded pairs step the code up by 4 from 1, the last step is clipped at 30, "
        "and the holds there freeze it as held",
        lambda run: run.trail[0].overload and run.trail[0].applied == 4
        and any(d.overload and 0 < d.applied < d.step and d.code == 30 for d in run.trail)
        and frozen(run, STATUS_HELD) and run.search.code == 30)
    add("overload_at_clamp", replace(quick, updates=held + 4), 31, IdealLoop(rho=0.25, seed=601),
        "every pair overloads at code 30, where the step is clipped to nothing, and since the code never "
        "moved no hold counts and the update limit freezes it",
        lambda run: all(d.overload and d.applied == 0 and d.held_run == 0 for d in run.trail)
        and frozen(run, STATUS_UPDATE_LIMIT))

    # clamp at the low end, flat start at the high end
    add("clamp_low", quick, 31, IdealLoop(rho=1.5, seed=707),
        "RC is high at every code, so that the code walks down, a step is clipped at 1 and it freezes at 1",
        lambda run: any(d.step < d.applied < 0 and d.code == 1 for d in run.trail)
        and frozen(run) and run.search.code == 1)
    add("flat_at_clamp", replace(quick, updates=held + 4), 31, ToneLoop(),
        f"the block power does not depend on the code, so that all {held + 4} decisions hold at 30, "
        "none of them counts before a first move, and the update limit freezes the code",
        lambda run: len(run.trail) == held + 4 and all(d.applied == 0 and d.held_run == 0 for d in run.trail)
        and frozen(run, STATUS_UPDATE_LIMIT) and run.search.code == 30)

    # Four times the step gain swings the code across the crossing.
    def wide_swing(run):
        wide = [(index, last, applied) for index, last, applied in reversals(run.trail)
                if abs(last) > 1 or abs(applied) > 1]
        if len(wide) < 3 or len(reversals(run.trail[:wide[2][0] + 1])) < 3:
            return False
        third = run.trail[wide[2][0]]
        return third.running and third.settles == 0 and frozen(run)

    add("wide_swing", replace(quick, threshold=quick.threshold // 4, updates=16), 31, IdealLoop(seed=801),
        "the code swings between distant codes and reverses three times with a step wider than one code, "
        "yet the settle count is still 0 and the search still running after the third",
        wide_swing)

    add("input_offset", quick, 0, IdealLoop(seed=902, offset=OFFSET_VOLTS),
        f"with {OFFSET_VOLTS * 1e3:.0f} mV of input offset the code still freezes within two codes of nominal",
        lambda run: frozen(run) and near_nominal(run))

    # Excitation and dither missing, so done must still rise with a status.
    add("floating_legs", replace(quick, updates=held + 4), 0, Floating(loop.Plant(typical, seed=1001)),
        "done rises with a status although neither leg reaches the loop",
        frozen)

    # odd pair count, saturating resonator, power and error
    add("three_pairs", replace(quick, pairs=3, updates=6), 0, IdealLoop(seed=1101),
        "the three pairs of the first decision apply codes 2, 0, 0, 2, 2, 0, and the search freezes",
        lambda run: block_trims(run, run.search.constants, 6) == [2, 0, 0, 2, 2, 0] and frozen(run))
    saturating = replace(quick, length=2048, radius_shift=12, power_shift=0, error_shift=0,
                         pnom=POWER_MAX // 2, held=2, updates=4)
    add("saturation", saturating, 16, ToneLoop(),
        "the resonator state and the block power saturate, every decision holds and the update limit "
        "freezes the code",
        lambda run: run.search.peak == STATE_MAX and POWER_MAX in run.search.powers
        and frozen(run, STATUS_UPDATE_LIMIT) and run.search.code == 16)

    # reset in the middle of a block, then a fresh start
    restart = 3 * block + 200
    longest = 2 + longest_search(quick) + TAIL_CLOCKS

    def reseeded(run):
        idle = Search(quick, 0).outputs()
        second = next(index for index, row in enumerate(run.rows) if index > restart and row[6] == 1)
        return (run.running_at_reset and all(row[3:] == idle for row in run.rows[restart:restart + 3])
                and dither_repeats_lfsr(run.running_rows(second)) and frozen(run))

    add("reset_mid_search", quick, 0, IdealLoop(seed=1204),
        "a reset while running returns the outputs to their reset values, and the next start reseeds the "
        "LFSR, so that the dither repeats its sequence from the seed",
        reseeded, clocks=restart + 8 + longest, starts={1, restart + 5}, resets=range(restart, restart + 3))

    # start held high, and start pulsed while running and after done
    add("start_held", quick, 31, IdealLoop(seed=1208),
        "start held high begins one search, whose dither runs on from the seed without a restart",
        lambda run: dither_repeats_lfsr(run.running_rows()) and frozen(run),
        clocks=longest, starts=range(longest))
    first = drive(IdealLoop(seed=1203), quick, 0, longest).done_clock
    if first is None:
        raise CaseError("case start_twice: done never rose")
    add("start_twice", quick, 0, IdealLoop(seed=1203),
        "starts while running and after done are ignored",
        lambda run: run.done_clock == first and dither_repeats_lfsr(run.running_rows()) and frozen(run)
        and not any(row[6] for row in run.rows[first:]),
        clocks=first + TAIL_CLOCKS, starts={1, 2 * block + 7, first + 3})
    return cases, misses


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    quick = quick_constants()
    (folder / "reset.pkg.sv").write_text(package(replace(quick, updates=quick.held + 4)))
    cases, misses = build_cases()
    if misses:
        raise CaseError("\n".join(misses))
    manifest = []
    for case in cases:
        (folder / f"{case.name}.pkg.sv").write_text(package(case.constants))
        # Every case opens with the DUT in reset, the start level already applied.
        idle = Search(case.constants, case.start_code).outputs()
        rows = [(0, case.run.rows[0][1], 0) + idle] * RESET_CLOCKS + case.run.rows
        lines = [" ".join(f"{value:x}" for value in row) for row in rows]
        (folder / f"{case.name}.vec").write_text("\n".join(lines) + "\n")
        search = case.run.search
        manifest.append(f"{case.name} {case.start_code} {len(rows)} "
                        f"{STATUS_NAMES[search.status].replace(' ', '_')} {search.code}")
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
