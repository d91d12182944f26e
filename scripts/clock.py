#!/usr/bin/env python3
# ============================================================================
# clock.py  Bench clock written out edge by edge
# ============================================================================
"""Run as ``python3 scripts/clock.py CLOCKS OUT``.

A repeating PWL loses breakpoints: ngspice's position-in-period arithmetic
can round just below the period, and the vertices of that period then are
no breakpoints, so a step can span the comparator's decision. Every vertex
of every clock is therefore written out here for the whole run.
"""

import argparse
import sys

PERIOD = 976.5625e-9
DELAY = 10e-6                      # the supply ramp of the decks
EDGE = 1e-9
VERTICES = 10                      # one every 0.1 ns on each edge
PER_LINE = 6


def vertices(clocks):
    points = [(0.0, "0")]
    for clock in range(clocks):
        start = DELAY + clock * PERIOD
        for half, levels in ((0.0, range(VERTICES + 1)), (PERIOD / 2, range(VERTICES, -1, -1))):
            for step, level in enumerate(levels):
                points.append((start + half + step * EDGE / VERTICES, f"{{{level / VERTICES:g} * vdd}}"))
    return points


def source(clocks, name="vclk", node="sclk"):
    if clocks < 1:
        raise ValueError(f"{clocks} clocks: at least one is needed")
    points = [f"{time:.10e} {value}" for time, value in vertices(clocks)]
    rows = [" ".join(points[i:i + PER_LINE]) for i in range(0, len(points), PER_LINE)]
    return (f"* {clocks} clocks, written by scripts/clock.py; do not edit\n"
            f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/clock.py", description="bench clock, every vertex written out")
    parser.add_argument("clocks", type=int)
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text = source(args.clocks)
    except ValueError as error:
        print(f"clock.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
