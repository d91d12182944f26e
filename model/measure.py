# ============================================================================
# measure.py  Search block power from a transistor run
# ============================================================================
"""Run as ``python3 -m model.measure stimulus FILE``, ``... post`` under a
signoff post script, or ``... compare --figures FIGURES RUN_FOLDER ...``."""

import argparse
import json
import math
import os
import re
import sys
import warnings
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import coefficients, loop, pnom_study, search
from scripts import clock

T = coefficients.T
RAMP_S = clock.DELAY               # tramp of benches/measure.sp
SETTLE = 80                        # clocks before the first block, a multiple of 16
TAIL = 4                           # clocks after the last block
MODEL_SEEDS = 16
SAMPLE_COLUMNS = ("bit", "excite", "dither", "excite_en", "x1p", "x1n", "x2p", "x2n")


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# What the search applies
# ----------------------------------------------------------------------------

def schedule(constants):
    """excite, dither and excite_en of every clock of the run, and the
    clock count: SETTLE clocks idle, then two blocks as the search runs
    them from its start."""
    block = constants.skip + constants.length
    clocks = SETTLE + 2 * block + TAIL
    engine = search.Search(constants, 16)
    engine.clock(0, 1)
    excite, dither, enable = [0] * clocks, [0] * clocks, [0] * clocks
    for k in range(SETTLE, SETTLE + 2 * block):
        _, excite[k], dither[k], enable[k], _, _ = engine.outputs()
        engine.clock(0)
    return excite, dither, enable, clocks


def stimulus(constants):
    """Text of build/measure/stimulus.inc for benches/measure.sp."""
    excite, dither, enable, clocks = schedule(constants)
    lines = ["* stimulus.inc  Clock and logic outputs of benches/measure.sp, written by",
             "* `python3 -m model.measure stimulus` from the search's constants",
             f"* S = {constants.skip}, L = {constants.length}, LFSR seed {search.LFSR_SEED}",
             "",
             f".param nsettle = {SETTLE}",
             f".param nblock  = {constants.skip + constants.length}",
             f".param nclocks = {clocks}",
             "",
             clock.clock_source(clocks),
             clock.source("vexc", "exc_in", clock.level_points(excite)),
             clock.source("vdth", "dth_in", clock.level_points(dither)),
             clock.source("ven", "en_in", clock.level_points(enable))]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Block power from the bits
# ----------------------------------------------------------------------------

class HeldBlocks(search.Search):
    """The search's arithmetic with the code held, keeping each block power."""

    def reset(self):
        super().reset()
        self.powers = []

    def _end_block(self):
        self.powers.append(search.POWER_MAX if self.overload else self.power)
        super()._end_block()

    def _apply(self, step):
        self.decisions += 1


def load_samples(path, columns, error):
    """The named columns of a run's clocks.txt, one row a clock, and each
    row's clock counted from the first rising edge. Any fault raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing: the run did not finish or wrote no samples")
    try:
        # an empty file is refused below by its shape, so numpy's warning adds nothing
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as failure:
        raise error(f"{path}: {failure}") from None
    if table.shape[1] != 1 + len(columns) or not np.all(np.isfinite(table)):
        raise error(f"{path} must hold time and {len(columns)} finite columns")
    clocks = np.rint((table[:, 0] - RAMP_S) / T - 0.25).astype(int)
    return {name: table[:, 1 + i] for i, name in enumerate(columns)}, clocks


def read_samples(path):
    """Columns of clocks.txt, one row a clock from the first rising edge."""
    samples, clocks = load_samples(path, SAMPLE_COLUMNS, MeasureError)
    if not np.array_equal(clocks, np.arange(clocks.size)):
        raise MeasureError(f"{path}: samples are not one a clock from clock 0")
    return samples


def block_powers(samples, constants):
    """The two block powers that the search takes from the sampled bits.

    The sampled excitation, dither and enable must be those that the
    search applies, clock for clock, or the run does not measure what the
    search would.
    """
    excite, dither, enable, clocks = schedule(constants)
    if samples["bit"].size < clocks:
        raise MeasureError(f"the run holds {samples['bit'].size} of {clocks} clocks")
    for name, wanted in (("excite", excite), ("dither", dither), ("excite_en", enable)):
        read = (samples[name][:clocks] > 0.5).astype(int)
        wrong = np.flatnonzero(read != np.array(wanted))
        if wrong.size:
            raise MeasureError(f"{name} differs from the search's at {wrong.size} clocks, first at clock {wrong[0]}")
    engine = HeldBlocks(constants, 16)
    engine.clock(0, 1)
    block = constants.skip + constants.length
    for bit in samples["bit"][SETTLE:SETTLE + 2 * block]:
        engine.clock(int(bit > 0))
    if len(engine.powers) != 2:
        raise MeasureError(f"{len(engine.powers)} blocks ended, 2 were expected")
    return engine.powers


def model_powers(parameters, constants, code, seeds=MODEL_SEEDS, noise=True):
    """Block powers of the loop model at a held code, lanes by seed, with
    the same idle clocks, excitation and dither as the deck."""
    if not noise:
        parameters = replace(parameters, noise_uvrms=0.0)
    plants = loop.Plants(parameters, list(range(1, seeds + 1)))
    for _ in range(SETTLE):
        plants.clock(code, 0, 0, 0)
    phase, lfsr = 0, search.LFSR_SEED
    powers = []
    for _ in range(2):
        power, longest, phase, lfsr = pnom_study.measure_block(plants, constants, code, 1, phase, lfsr)
        powers.append(np.where(longest > search.RUN_LIMIT, search.POWER_MAX, power))
    return np.array(powers).T


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def _trim_code(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    match = re.search(r"^trim code (\d+)", log.read_text(errors="replace"), re.M)
    if not match:
        raise MeasureError(f"{log} names no trim code")
    return int(match.group(1))


def post(constants):
    samples = read_samples(Path(os.environ.get("SIGNOFF_DIR", ".")) / "clocks.txt")
    for index, power in enumerate(block_powers(samples, constants), 1):
        print(f"power_block{index} = {power}")
        print(f"power_block{index}_over_pnom = {power / constants.pnom:.5f}")


def compare(constants, figures_path, folders):
    with open(figures_path) as handle:
        figures = json.load(handle)
    parameters = loop.Parameters.from_blocks(figures)
    rows = []
    for folder in folders:
        code = _trim_code(folder)
        transistor = block_powers(read_samples(Path(folder) / "clocks.txt"), constants)
        lanes = model_powers(parameters, constants, code)
        quiet = model_powers(parameters, constants, code, seeds=1, noise=False)[0]
        rows.append({"code": code, "transistor": transistor, "model": lanes.mean(axis=1),
                     "quiet": quiet, "folder": folder})
    if len(rows) != 2 or rows[0]["code"] == rows[1]["code"]:
        raise MeasureError("two runs at two different codes are needed")
    rows.sort(key=lambda row: row["code"])

    pnom = constants.pnom
    nominal = coefficients.T / coefficients.K1
    print(f"Block power P/Pnom (Pnom {pnom}), S {constants.skip}, L {constants.length}, "
          f"block figures {figures_path} (commit {figures.get('commit', 'not recorded')})")
    print("code   RC %     transistor: block 1, block 2, mean    "
          f"model, {MODEL_SEEDS} seeds: mean, standard error    model, no noise: mean")
    for row in rows:
        rc = 100 * (parameters.rc1(row["code"]) / nominal - 1)
        model = row["model"]
        print(f"{row['code']:4d} {rc:+6.1f}      {row['transistor'][0] / pnom:7.4f} {row['transistor'][1] / pnom:7.4f} "
              f"{np.mean(row['transistor']) / pnom:7.4f}        {model.mean() / pnom:7.4f} "
              f"{model.std(ddof=1) / math.sqrt(model.size) / pnom:7.4f}             {np.mean(row['quiet']) / pnom:7.4f}")
    slope = {name: np.sign(np.mean(rows[1][name]) - np.mean(rows[0][name])) for name in ("transistor", "model")}
    agree = slope["transistor"] == slope["model"] != 0
    print(f"slope of P from code {rows[0]['code']} to {rows[1]['code']}: transistor {slope['transistor']:+.0f}, "
          f"model {slope['model']:+.0f}, {'agree' if agree else 'DISAGREE'}")
    return agree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.measure", description="Search block power on transistors")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("stimulus", help="write the clock and logic outputs for benches/measure.sp")
    write.add_argument("file")
    commands.add_parser("post", help="print the block powers of the run in SIGNOFF_DIR")
    check = commands.add_parser("compare", help="transistor block powers beside the model's")
    check.add_argument("--figures", required=True, help="tt block figures, figures.json of a model bench run")
    check.add_argument("folders", nargs="+", help="run folders of benches/measure.sp")
    args = parser.parse_args(argv)
    constants = search.default_constants()
    try:
        if args.command == "stimulus":
            Path(args.file).parent.mkdir(parents=True, exist_ok=True)
            Path(args.file).write_text(stimulus(constants))
        elif args.command == "post":
            post(constants)
        elif not compare(constants, args.figures, args.folders):
            return 1
    except (MeasureError, OSError, ValueError) as error:
        print(f"model.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
