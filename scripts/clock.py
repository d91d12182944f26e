#!/usr/bin/env python3
# ============================================================================
# clock.py  Bench clock and logic levels written out edge by edge
# ============================================================================
"""Run as ``python3 scripts/clock.py CLOCKS OUT``, or import ``scripts.clock``
from the project's root.

A repeating PWL loses breakpoints: ngspice's position-in-period arithmetic
can round just below the period, and the vertices of that period then are
no breakpoints, so a step can span the comparator's decision. Every vertex
of every clock is therefore written out here for the whole run, and the
logic's outputs with it.
"""

import argparse
import sys

PERIOD = 976.5625e-9
DELAY = 10e-6                      # the supply ramp of the decks
EDGE = 2e-9
VERTICES = 2                       # clock edge: start, middle and end
PER_LINE = 6


# ----------------------------------------------------------------------------
# Points, as (time in s, level from 0 to 1)
# ----------------------------------------------------------------------------

def edge(start, low, high, vertices=None):
    vertices = VERTICES if vertices is None else vertices
    return [(start + step * EDGE / vertices, (low * (vertices - step) + high * step) / vertices)
            for step in range(vertices + 1)]


def clock_points(clocks):
    """Rising edge k starts at DELAY + k PERIOD, the falling edge half a
    period later."""
    if clocks < 1:
        raise ValueError(f"{clocks} clocks: at least one is needed")
    points = [(0.0, 0.0)]
    for clock in range(clocks):
        start = DELAY + clock * PERIOD
        points += edge(start, 0.0, 1.0)
        points += edge(start + PERIOD / 2, 1.0, 0.0)
    return points


def level_points(levels):
    """A logic output that takes levels[k] at rising edge k, over one EDGE
    with no inner vertex. It follows the supply ramp up to levels[0]."""
    if not levels:
        raise ValueError("no clock: at least one level is needed")
    points = [(0.0, 0.0), (DELAY, float(levels[0]))]
    for clock in range(1, len(levels)):
        if levels[clock] != levels[clock - 1]:
            points += edge(DELAY + clock * PERIOD, float(levels[clock - 1]), float(levels[clock]), 1)
    return points


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

def source(name, node, points):
    """A voltage source between node and ground, levels in units of vdd."""
    words = [f"{time:.10e} {{{level:g} * vdd}}" for time, level in points]
    rows = [" ".join(words[i:i + PER_LINE]) for i in range(0, len(words), PER_LINE)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")\n"


def clock_source(clocks, name="vclk", node="sclk"):
    return source(name, node, clock_points(clocks))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/clock.py", description="bench clock, every vertex written out")
    parser.add_argument("clocks", type=int)
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        text = clock_source(args.clocks)
    except ValueError as error:
        print(f"clock.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"* {args.clocks} clocks, written by scripts/clock.py; do not edit\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
