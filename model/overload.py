# ============================================================================
# overload.py  Clock, excitation and dither of the overload run
# ============================================================================
"""Run as ``python3 -m model.overload stimulus CLOCKS FILE``, or
``... post`` under a signoff post script."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model import measure, search
from scripts import clock

SAMPLE_COLUMNS = ("bit", "excite", "dither", "x1p", "x1n", "x2p", "x2n")


class OverloadError(RuntimeError):
    pass


def schedule(clocks):
    """excite and dither of every clock, as the search drives them from its
    start at clock 0. Neither depends on the bits, which are fed as 0."""
    engine = search.Search(search.default_constants(), 0)
    engine.clock(0, 1)
    excite, dither = [], []
    for k in range(clocks):
        _, level, bit, enable, _, _ = engine.outputs()
        if not enable:
            raise OverloadError(f"the search stopped at clock {k}")
        excite.append(level)
        dither.append(bit)
        engine.clock(0)
    return excite, dither


def stimulus(clocks):
    """Text of build/overload/stimulus.inc for benches/overload.sp."""
    excite, dither = schedule(clocks)
    lines = ["* stimulus.inc  Clock, EXCITE and DITHER of benches/overload.sp, written by",
             "* `python3 -m model.overload stimulus`; do not edit",
             f"* LFSR seed {search.LFSR_SEED}, excitation fs/16",
             "",
             f".param nclocks = {clocks}",
             "",
             clock.clock_source(clocks),
             clock.source("vexc", "exc_in", clock.level_points(excite)),
             clock.source("vdth", "dth_in", clock.level_points(dither))]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Check of a run's samples
# ----------------------------------------------------------------------------

def read_samples(path):
    """Columns of clocks.txt, one row a clock from the first clock of the
    window, and the index of that clock."""
    samples, clocks = measure.load_samples(path, SAMPLE_COLUMNS, OverloadError)
    if clocks.size < 1:
        raise OverloadError(f"{path} must hold time and {len(SAMPLE_COLUMNS)} finite columns")
    if not np.array_equal(clocks, clocks[0] + np.arange(clocks.size)):
        raise OverloadError(f"{path}: samples are not one a clock")
    return samples, int(clocks[0])


def mismatches(samples, first):
    """Clocks of the run whose sampled EXCITE or DITHER differs from the
    search's, by signal."""
    count = first + samples["excite"].size
    excite, dither = schedule(count)
    wrong = {}
    for name, wanted in (("excite", excite), ("dither", dither)):
        read = (samples[name] > 0.5).astype(int)
        wrong[name] = np.flatnonzero(read != np.array(wanted[first:])) + first
    return wrong


def post():
    samples, first = read_samples(Path(os.environ.get("SIGNOFF_DIR", ".")) / "clocks.txt")
    status = 0
    for name, clocks in mismatches(samples, first).items():
        print(f"{name}_clocks_off_schedule = {clocks.size}")
        if clocks.size:
            print(f"model.overload: {name} differs from the search's at {clocks.size} clocks, "
                  f"first at clock {clocks[0]}", file=sys.stderr)
            status = 1
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.overload", description="stimulus of the overload run")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("stimulus", help="write the clock, EXCITE and DITHER for benches/overload.sp")
    write.add_argument("clocks", type=int)
    write.add_argument("file")
    commands.add_parser("post", help="check the sampled EXCITE and DITHER of the run in SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if args.command == "stimulus":
            text = stimulus(args.clocks)
            Path(args.file).parent.mkdir(parents=True, exist_ok=True)
            Path(args.file).write_text(text)
        else:
            return post()
    except (OverloadError, OSError, ValueError) as error:
        print(f"model.overload: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
