# ============================================================================
# search_study.py  Trim search constants against the loop model
# ============================================================================
"""Run as ``python3 -m model.search_study [--jobs 3] [--out FILE] [--figures CORNER=FILE ...]``.

Every figure comes from model.loop with the constants in model.search and
the generated Pnom. A corner runs on the block figures that --figures names
(the figures.json of a model bench run there, rho = 1), or else on the
stand-in figures of Parameters.nominal with the corner's rho.
Block powers of many seeds come from loop.Plants and pnom_study's integer
copy of the search's block arithmetic. The searches of a corner run as lanes
of one loop.Plants, each deciding in its own model.search.Search, and stop
when done has risen in every lane.
"""

import argparse
import json
import math
import os
import sys
import time
from dataclasses import replace
from multiprocessing import Pool

import numpy as np

from model import bench, coefficients, loop, pnom_study, search, sndr

CORNERS = ("tt", "slow_cold", "fast_hot")
STARTS = (0, 31)
OFFSETS_MV = (0.0, 9.0, -9.0, 18.0, -18.0)

# Run lengths
SEEDS_PER_CODE = 12                # lanes per centre code in the block runs
WARM_CLOCKS = 300000               # dropped, the block power drifts for ~400k clocks
KEPT_CLOCKS = 150000
OFFSET_CENTRES = 9                 # centre codes either side of nominal for the offsets
SEARCH_SEEDS = 40
OVERLOAD_CODES = (0, 2)
OVERLOAD_BLOCKS = 16
TONE_CLOCKS = 2048 + 65536

# Limits
WRONG_STEP_LIMIT = 0.001
INFORMATIVE_PCT = (-20.0, 30.0)    # RC span printed apart in the wrong-step count
RESIDUAL_LIMIT_PCT = 4.0
SETTLE_STRETCH = 65536


# ----------------------------------------------------------------------------
# RC of a code
# ----------------------------------------------------------------------------

def rc_error_pct(parameters, code, rho):
    """Integrator 1's RC at a code against T / k1, in percent."""
    return 100.0 * (rho * parameters.rc1(code) / (coefficients.T / coefficients.K1) - 1.0)


def nominal_code(parameters, rho):
    """Fractional code at which the RC is nominal."""
    codes = np.arange(loop.CODES)
    errors = [rc_error_pct(parameters, code, rho) for code in codes]
    return float(np.interp(0.0, errors, codes))


def crossing(centres, values, target, near):
    """Fractional centre code where values cross target, nearest to near."""
    found = []
    for (c0, v0), (c1, v1) in zip(zip(centres, values), zip(centres[1:], values[1:])):
        if (v0 - target) * (v1 - target) <= 0 and v0 != v1:
            found.append(c0 + (target - v0) / (v1 - v0) * (c1 - c0))
    if not found:
        return math.nan
    return min(found, key=lambda c: abs(c - near))


# corner -> block figures, filled from the command line before the workers fork
FIGURES = {}
FIGURES_SOURCE = {}


def corner_parameters(corner, offset_v=0.0):
    """Parameters and rho of a corner, with offset_v added at the input."""
    if corner in FIGURES:
        parameters = loop.Parameters.from_blocks(FIGURES[corner])
        return replace(parameters, offset_v=parameters.offset_v + offset_v), 1.0
    return replace(loop.Parameters.nominal(corner), offset_v=offset_v), loop.CORNERS[corner][0]


def run_blocks(constants, clocks):
    """Whole decisions' worth of blocks that last at least this many clocks."""
    per_decision = 2 * constants.pairs * (constants.skip + constants.length)
    return 2 * constants.pairs * -(-clocks // per_decision)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def block_run(task):
    """Steady block powers of every centre code 1 to 30 at one corner."""
    corner, offset_mv, centres, constants = task
    parameters, rho = corner_parameters(corner, offset_mv * 1e-3)
    lanes = np.repeat(centres, SEEDS_PER_CODE)
    seeds = [int(1000 * c + s + 17 * offset_mv) for c, s in zip(lanes, np.tile(np.arange(SEEDS_PER_CODE), len(centres)))]
    plants = loop.Plants(parameters, seeds, rho=rho)
    warm = run_blocks(constants, WARM_CLOCKS)
    begin = time.process_time()
    powers, signs, runs = pnom_study.block_powers(plants, constants, lanes, warm + run_blocks(constants, KEPT_CLOCKS))
    return {"corner": corner, "offset_mv": offset_mv, "centres": lanes,
            "powers": powers[:, warm:], "signs": signs[warm:], "runs": runs[:, warm:], "peak1": plants.peak1,
            "seconds": time.process_time() - begin}


def applied_powers(run, pnom):
    """Mean P / Pnom, its standard error, overload fraction and longest run
    for every applied code."""
    rows = {}
    centres, signs = run["centres"], run["signs"]
    for code in range(loop.CODES):
        parts = [run["powers"][centres == code - 1][:, signs == 1], run["powers"][centres == code + 1][:, signs == -1]]
        longest = [run["runs"][centres == code - 1][:, signs == 1], run["runs"][centres == code + 1][:, signs == -1]]
        values = np.concatenate([p.ravel() for p in parts])
        if values.size == 0:
            continue
        # a lane's blocks are correlated, so the error comes from lane means
        lane_means = np.concatenate([p.mean(axis=1) for p in parts if p.size])
        overload = values >= search.POWER_MAX
        rows[code] = {"p": values.mean() / pnom, "error": lane_means.std(ddof=1) / math.sqrt(lane_means.size) / pnom,
                      "overload": overload.mean(), "longest": int(max(r.max() for r in longest if r.size))}
    return rows


def decisions(run, constants, pnom):
    """Steps that every lane's blocks give, with the code held at the lane's
    centre, exactly as Search._end_block and Search.step take them: M pairs
    to a decision, or a full step up at once after a pair of overloaded
    blocks. Returns one array of steps per lane."""
    powers, signs, centres = run["powers"], run["signs"], run["centres"]
    error = (powers - pnom) >> constants.error_shift
    error = np.clip(error, -search.ERROR_MAX, search.ERROR_MAX)
    plus, minus = error[:, signs == 1], error[:, signs == -1]
    both_overloaded = (powers[:, signs == 1] >= search.POWER_MAX) & (powers[:, signs == -1] >= search.POWER_MAX)
    engine = search.Search(constants, 0)
    steps = []
    for lane in range(powers.shape[0]):
        taken, total, count = [], 0, 0
        for pair in range(plus.shape[1]):
            if both_overloaded[lane, pair]:
                taken.append(search.OVERLOAD_STEP)
                total = count = 0
                continue
            total += int(plus[lane, pair]) ** 2 - int(minus[lane, pair]) ** 2
            count += 1
            if count == constants.pairs:
                taken.append(engine.step(total, int(centres[lane])))
                total = count = 0
        steps.append(np.array(taken, np.int64))
    return steps


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def search_lanes(parameters, rho, constants, starts, seeds):
    """Searches of many seeds at once, each exactly as model.search.run
    clocks model.search.Search around loop.Plant, up to done.

    Blocks start and end on the same clocks in every running lane, so the
    lanes share one loop.Plants and the resonator runs on arrays. At each
    block end every running lane's power goes into its own Search, whose
    _end_block makes the decision and the freeze.
    """
    lanes = len(seeds)
    plants = loop.Plants(parameters, seeds, rho=rho)
    engines = [search.Search(constants, start) for start in starts]
    block = constants.skip + constants.length
    limit = constants.updates * 2 * constants.pairs * block + 3
    done_clock = [None] * lanes
    begin = time.process_time()

    # start code held for two clocks, start asserted on the second
    for clock in range(2):
        trims = np.array([engine.outputs()[0] for engine in engines])
        bits = plants.clock(trims, 0, 0, 0)
        for engine, bit in zip(engines, bits):
            engine.clock(int(bit), clock)

    clock = 2
    phase, lfsr = 0, search.LFSR_SEED
    while clock < limit and not all(engine.done for engine in engines):
        running = np.array([engine.running for engine in engines])
        trims = np.array([engine.outputs()[0] for engine in engines])
        enables = running.astype(np.int64)
        power, longest, phase, lfsr = pnom_study.measure_block(plants, constants, trims, enables, phase, lfsr)
        clock += block

        # block end in every lane that ran it
        for lane in np.flatnonzero(running):
            engine = engines[lane]
            engine.power = int(power[lane])
            engine.overload = bool(longest[lane] > search.RUN_LIMIT)
            engine.phase = phase
            engine.lfsr = lfsr
            engine._end_block()
            if engine.done:
                done_clock[lane] = clock
    seconds = time.process_time() - begin
    return [{"code": engine.code, "status": search.STATUS_NAMES[engine.status], "done_clock": done_clock[lane],
             "decisions": engine.decisions, "clocks": done_clock[lane] or clock,
             "error_pct": rc_error_pct(parameters, engine.code, rho)}
            for lane, engine in enumerate(engines)], seconds, clock


def corner_searches(task):
    """SEARCH_SEEDS searches from one end at one corner, as one set of lanes."""
    corner, start, constants = task
    parameters, rho = corner_parameters(corner)
    seeds = [100 * seed + start for seed in range(SEARCH_SEEDS)]
    results, seconds, clocks = search_lanes(parameters, rho, constants, [start] * len(seeds), seeds)
    for result, seed in zip(results, seeds):
        result.update(corner=corner, start=start, seed=seed)
    return {"corner": corner, "start": start, "searches": results, "seconds": seconds, "clocks": clocks}


def overload_run(task):
    """Fixed codes at fast_hot with the excitation on, as the F7 transistor run."""
    code, constants = task
    parameters, rho = corner_parameters("fast_hot")
    plants = loop.Plants(parameters, list(range(8)), rho=rho)
    powers, _, runs = pnom_study.block_powers(plants, constants, code, OVERLOAD_BLOCKS, dither=False)
    return {"code": code, "powers": powers, "runs": runs, "peak1": plants.peak1,
            "error_pct": rc_error_pct(parameters, code, rho)}


def tone_run(task):
    corner, code = task
    parameters, rho = corner_parameters(corner)
    clocks = np.arange(TONE_CLOCKS)
    volts = coefficients.FULL_SCALE * 10 ** (-6 / 20) * np.sin(2 * np.pi * coefficients.TONE_HZ * clocks * coefficients.T)
    begin = time.process_time()
    bits = loop.bits(parameters, code, volts, 1, rho=rho)
    seconds = time.process_time() - begin
    return {"corner": corner, "code": code, "error_pct": rc_error_pct(parameters, code, rho),
            "sndr_db": sndr.sndr_db(bits[-65536:]), "seconds": seconds}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

class Report:
    def __init__(self):
        self.lines = []
        self.failures = []

    def __call__(self, text=""):
        print(text, flush=True)
        self.lines.append(text)

    def verdict(self, name, passed, detail):
        self(f"{'PASS' if passed else 'FAIL'}  {name}: {detail}")
        if not passed:
            self.failures.append(name)


def study(jobs, out):
    constants = search.default_constants()
    if constants.pnom == 0:
        raise RuntimeError("model/pnom.py holds no Pnom yet: run make pnom first")
    pnom = constants.pnom
    report = Report()
    report("Trim search study")
    report("Generated by `make search-study` (python3 -m model.search_study) at commit "
           f"{bench.source_commit()}. Do not edit.")
    report()
    for corner in CORNERS:
        source = FIGURES_SOURCE.get(corner, f"stand-in figures of Parameters.nominal, rho {loop.CORNERS[corner][0]}")
        report(f"  {corner:<10} {source}")
    report()
    for name, value in vars(constants).items():
        report(f"  {name:<14} {value}")
    report()

    tasks = [(corner, 0.0, list(range(1, 31)), constants) for corner in CORNERS]
    parameters_tt, rho_tt = corner_parameters("tt")
    centre = round(nominal_code(parameters_tt, rho_tt))
    offset_centres = list(range(centre - OFFSET_CENTRES // 2, centre + OFFSET_CENTRES // 2 + 1))
    tasks += [("tt", offset, offset_centres, constants) for offset in OFFSETS_MV if offset]
    tone_tasks = [(corner, round(nominal_code(*corner_parameters(corner)))) for corner in CORNERS]

    # Longest first, so that the workers finish together. The block runs
    # at tt and fast_hot take longest, because lanes that reach OTA1's
    # rails run in substeps.
    with Pool(jobs) as pool:
        pending_blocks = {index: pool.apply_async(block_run, (tasks[index],)) for index in (0, 2)}
        pending_searches = [pool.apply_async(corner_searches, ((corner, start, constants),))
                            for corner in CORNERS for start in STARTS]
        pending_blocks.update({index: pool.apply_async(block_run, (task,))
                               for index, task in enumerate(tasks) if index not in pending_blocks})
        pending_blocks = [pending_blocks[index] for index in range(len(tasks))]
        pending_overload = [pool.apply_async(overload_run, ((code, constants),)) for code in OVERLOAD_CODES]
        pending_tones = [pool.apply_async(tone_run, (task,)) for task in tone_tasks]
        runs = [pending.get() for pending in pending_blocks]
        corner_runs = [pending.get() for pending in pending_searches]
        overloads = [pending.get() for pending in pending_overload]
        tones = [pending.get() for pending in pending_tones]
    searches = [result for run in corner_runs for result in run["searches"]]

    by_corner = {run["corner"]: run for run in runs if run["offset_mv"] == 0.0}
    targets = {}

    # P against RC
    report(f"1. Block power against RC, steady dither: {run_blocks(constants, KEPT_CLOCKS)} blocks a lane after the first "
           f"{run_blocks(constants, WARM_CLOCKS)}, {SEEDS_PER_CODE} lanes per centre code")
    report("   Peak x1 is the largest differential x1 of the lanes centred at the code, over the whole run.")
    for corner in CORNERS:
        parameters, rho = corner_parameters(corner)
        rows = applied_powers(by_corner[corner], pnom)
        report(f"  {corner}")
        report("    code   RC %    P/Pnom   error   overload   longest run   peak x1 V")
        falls = []
        dips = []
        largest = None
        previous = None
        for code, row in rows.items():
            centred = by_corner[corner]["peak1"][by_corner[corner]["centres"] == code]
            peak = f"{centred.max():9.3f}" if centred.size else f"{'':9}"
            report(f"    {code:4d} {rc_error_pct(parameters, code, rho):+6.1f}   {row['p']:7.4f}  {row['error']:6.4f}"
                   f"   {row['overload']:8.3f}   {row['longest']:11d}   {peak}")
            if previous is not None:
                fall = previous["p"] - row["p"]
                if largest is None or fall > largest[0]:
                    largest = (fall, code, fall / math.hypot(row["error"], previous["error"]))
                if fall > 0:
                    dips.append(code)
                    if fall > 2 * math.hypot(row["error"], previous["error"]):
                        falls.append(code)
            previous = row
        report(f"    mean P below the code under it at codes {dips if dips else 'none'}")
        if largest[0] > 0:
            report(f"    largest fall {100 * largest[0]:.2f}% of Pnom, from code {largest[1] - 1} to {largest[1]} "
                   f"({largest[2]:.1f} standard errors)")
        else:
            report(f"    no fall: the smallest rise is {-100 * largest[0]:.2f}% of Pnom, from code {largest[1] - 1} "
                   f"to {largest[1]}")
        report.verdict(f"P monotonic in RC at {corner}", not falls,
                       f"P falls by more than two standard errors at codes {falls}" if falls else "no fall beyond two standard errors")
        centres = sorted(rows)
        targets[corner] = crossing(centres, [rows[c]["p"] for c in centres], 1.0, nominal_code(parameters, rho))
        report(f"    Pnom crossing at code {targets[corner]:.2f}, nominal RC at code {nominal_code(parameters, rho):.2f}")
    report()

    # wrong steps
    report(f"2. Decisions with the code held, {constants.pairs} pairs each")
    report("   A step away from the Pnom crossing is wrong; centres within one code of it are listed but not counted.")
    report("   Mean step is the mean signed step toward the crossing, in codes.")
    counted = wrong = counted_inside = wrong_inside = 0
    for corner in CORNERS:
        run = by_corner[corner]
        steps = decisions(run, constants, pnom)
        report(f"  {corner} (crossing at code {targets[corner]:.2f})")
        report("    centre   RC %    decisions   toward   hold    away   mean step")
        parameters, rho = corner_parameters(corner)
        for code in range(1, 31):
            taken = np.concatenate([steps[lane] for lane in np.flatnonzero(run["centres"] == code)])
            toward = 1 if code < targets[corner] else -1
            share = {"toward": np.mean(taken * toward > 0), "hold": np.mean(taken == 0),
                     "away": np.mean(taken * toward < 0)}
            near = abs(code - targets[corner]) < 1 or math.isnan(targets[corner])
            if not near:
                counted += taken.size
                wrong += int(np.sum(taken * toward < 0))
                if INFORMATIVE_PCT[0] <= rc_error_pct(parameters, code, rho) <= INFORMATIVE_PCT[1]:
                    counted_inside += taken.size
                    wrong_inside += int(np.sum(taken * toward < 0))
            report(f"    {code:6d} {rc_error_pct(parameters, code, rho):+6.1f}   {taken.size:9d}   {share['toward']:6.3f}  "
                   f"{share['hold']:6.3f}  {share['away']:6.3f}   {np.mean(taken * toward):+9.2f}"
                   f"{'   (near)' if near else ''}")
    rate = wrong / counted if counted else math.nan
    report.verdict("wrong-step rate", counted > 0 and rate < WRONG_STEP_LIMIT,
                   f"{wrong} of {counted} decisions stepped away, {100 * rate:.2f}% against {100 * WRONG_STEP_LIMIT:.1f}%")
    report(f"   Within {INFORMATIVE_PCT[0]:+.0f}% to {INFORMATIVE_PCT[1]:+.0f}% RC, where P rises steadily at every corner, "
           f"{wrong_inside} of {counted_inside} decisions stepped away ({100 * wrong_inside / max(counted_inside, 1):.2f}%).")
    report()

    # offsets
    report("3. Pnom crossing at tt against input offset")
    report("   offset mV   crossing code   nominal code   difference")
    nominal = nominal_code(parameters_tt, rho_tt)
    shifts = []
    for run in sorted((r for r in runs if r["corner"] == "tt"), key=lambda r: abs(r["offset_mv"]) * 10 + r["offset_mv"]):
        centres = sorted(set(run["centres"].tolist()))
        means = [run["powers"][run["centres"] == c].mean() / pnom for c in centres]
        code = crossing(centres, means, 1.0, nominal)
        shifts.append(code - nominal)
        report(f"   {run['offset_mv']:+9.1f}   {code:13.2f}   {nominal:12.2f}   {code - nominal:+10.2f}")
    report.verdict("offset crossings within one code", all(abs(s) <= 1 for s in shifts),
                   f"worst difference {max(shifts, key=lambda s: abs(s) if not math.isnan(s) else math.inf):+.2f} codes")
    report()

    # searches
    report(f"4. Searches, {SEARCH_SEEDS} seeds from each end at each corner")
    report("   Clocks run from start to done; a search that never froze counts as a miss.")
    report("   corner      start   worst RC %   mean RC %   within 4%   median clocks   most clocks   settled  limit  held")
    misses = []
    for corner in CORNERS:
        for start in STARTS:
            mine = [s for s in searches if s["corner"] == corner and s["start"] == start]
            errors = [s["error_pct"] for s in mine]
            worst = max(errors, key=abs)
            done = [s["done_clock"] for s in mine]
            finished = [d for d in done if d is not None]
            most = max(finished, default=None)
            median = int(np.median(finished)) if finished else None
            statuses = [sum(s["status"] == name for s in mine) for name in ("settled", "update limit", "held")]
            within = sum(abs(e) <= RESIDUAL_LIMIT_PCT for e in errors)
            misses += [s for s in mine if abs(s["error_pct"]) > RESIDUAL_LIMIT_PCT or s["done_clock"] is None]
            report(f"   {corner:<10} {start:6d}   {worst:+10.1f}   {np.mean(errors):+9.1f}   {within:5d}/{len(mine):<3d}"
                   f"   {median if median is not None else 'never':>13}   {most if most is not None else 'never':>11}"
                   f"   {statuses[0]:7d}  {statuses[1]:5d}  {statuses[2]:4d}")
            report.verdict(f"residual from {start} at {corner}", abs(worst) <= RESIDUAL_LIMIT_PCT and None not in done,
                           f"worst {worst:+.1f}% against ±{RESIDUAL_LIMIT_PCT:.0f}%")
    finished = [s["done_clock"] for s in searches if s["done_clock"] is not None]
    longest = max((s["done_clock"] or math.inf) for s in searches)
    report(f"   clocks to done over all searches: median {int(np.median(finished)) if finished else 'none'}, "
           f"worst {longest}")
    report(f"   stretch: done within {SETTLE_STRETCH} clocks in every run: {'yes' if longest <= SETTLE_STRETCH else 'no'}"
           f" (longest {longest})")
    report("   misses (outside ±4 % or never done):" + ("" if misses else " none"))
    for miss in misses:
        report(f"     {miss['corner']:<10} from {miss['start']:2d} seed {miss['seed']:5d}: code {miss['code']:2d}, "
               f"{miss['error_pct']:+.1f}% RC, {miss['status']}, done at {miss['done_clock'] or 'never'}")
    report("   frozen code, status and clocks to done of every seed:")
    for corner in CORNERS:
        for start in STARTS:
            mine = [s for s in searches if s["corner"] == corner and s["start"] == start]
            report(f"     {corner:<10} from {start:2d}")
            for row in range(0, len(mine), 5):
                report("       " + "   ".join(f"{s['code']:2d} {s['status'][:7]:<7} {s['done_clock'] or 'never':>7}"
                                             for s in mine[row:row + 5]))
    report()

    # overload
    report("5. fast_hot at fixed codes, input shorted, excitation on")
    report("   code   RC %    P/Pnom   overloaded blocks   longest run   peak x1 V")
    for run in overloads:
        report(f"   {run['code']:4d} {run['error_pct']:+6.1f}   {run['powers'].mean() / pnom:6.3f}   "
               f"{np.mean(run['powers'] >= search.POWER_MAX):17.3f}   {run['runs'].max():11d}   {run['peak1'].max():8.3f}")
    report()

    # SNDR and run time
    report("6. -6 dBFS 500 Hz tone at the code nearest nominal RC, 65536 points after 2048")
    for run in tones:
        report(f"   {run['corner']:<10} code {run['code']:2d} ({run['error_pct']:+.1f}% RC)   SNDR {run['sndr_db']:6.2f} dB"
               f"   {run['seconds']:.1f} CPU s for {TONE_CLOCKS} clocks")
    for run in corner_runs:
        report(f"   searches from {run['start']:2d} at {run['corner']:<10} {run['seconds']:6.1f} CPU s for "
               f"{len(run['searches'])} lanes over {run['clocks']} clocks")
    for run in runs:
        report(f"   block run at {run['corner']:<10} offset {run['offset_mv']:+5.1f} mV  {run['seconds']:6.1f} CPU s "
               f"for {run['centres'].size} lanes")
    report()
    report(f"{len(report.failures)} of the checks above failed" if report.failures else "every check above passed")

    if out:
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        with open(out, "w") as handle:
            handle.write("\n".join(report.lines) + "\n")
    return not report.failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.search_study", description="Trim search constants against the loop model")
    parser.add_argument("--jobs", type=int, default=2, help="worker processes, at most 3")
    parser.add_argument("--out", default="studies/search_study.txt", help="text copy of the report")
    parser.add_argument("--figures", action="append", default=[], metavar="CORNER=FILE",
                        help="block figures of a corner, figures.json of a model bench run")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must lie in 1 to 3")
    for item in args.figures:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            parser.error(f"--figures {item!r}: give CORNER=FILE with CORNER one of {', '.join(CORNERS)}")
        try:
            with open(path) as handle:
                FIGURES[corner] = json.load(handle)
            loop.Parameters.from_blocks(FIGURES[corner])
        except (OSError, ValueError) as error:
            parser.error(f"--figures {item!r}: {error}")
        FIGURES_SOURCE[corner] = f"block figures {path}, model bench at commit {FIGURES[corner].get('commit', 'not recorded')}"
    passed = study(args.jobs, args.out)
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
