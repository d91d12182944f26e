#!/usr/bin/env python3
# ============================================================================
# tracking.py  Tracking bench driver with restarts after simulator stops
# ============================================================================
"""Run as a signoff command bench: ``python3 scripts/tracking.py``.

benches/tracking.sp holds one DC level a run. The three levels run from
power-up side by side, one ngspice process each. When ngspice stops with
"timestep too small", the level restarts from the accepted point nearest
the middle of the last low clock phase before the stop: every named node
gets an ``.ic`` (no ``uic``, so the operating point solves the devices' inner
nodes), and every PWL time and the stop time are shifted by the restart
time. A restart that stops in the same clock steps back one more clock. The
records are stitched, and the deck's own measures run on the stitched record
in a second ngspice process.

``--stop-at T`` ends the first run of the middle level at T as if ngspice had
stopped there, and ``--compare`` runs that level unbroken as well and prints
how the two records agree (the restart check of the design review).
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import clock                                          # noqa: E402
from model.blocks import BlockError, compose, _environment   # noqa: E402

DECK = ROOT / "benches" / "tracking.sp"
LEVELS = (("low", -0.4), ("mid", 0.0), ("high", 0.4))
MAX_RESTARTS = 10                  # a level, before it prints no figure
DENSE_STEP_S = 0.1e-9              # vertex spacing on the edges around a stop

_STOP = re.compile(r"timestep too small", re.IGNORECASE)
_FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfailed!"),
    re.compile(r"^\s*fatal\b", re.IGNORECASE),
)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FIGURES = ("vin_v", "bit_mean", "error_pct", "power_uw",
           "x1p_min_v", "x1p_max_v", "x1n_min_v", "x1n_max_v",
           "x2p_min_v", "x2p_max_v", "x2n_min_v", "x2n_max_v",
           "cm_settle_us", "window_truncation_pct", "latch_reset_clocks")


class TrackingError(RuntimeError):
    """A run failed in a way that a restart does not mend."""


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def _logical_lines(text):
    """Physical lines joined with their '+' continuations."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _inline(text, folder):
    """Relative includes read into the text, so the deck runs from any folder."""
    out = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            path = (folder / match.group(1)).resolve()
            if not path.is_file():
                raise TrackingError(f"{line.strip()}: {path} is missing (run make netlists)")
            out.append(f"* {line.strip()}")
            out.extend(_inline(path.read_text(), path.parent).splitlines())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


@dataclass
class Deck:
    """The composed deck split into circuit, analysis and measures."""

    title: str
    circuit: list                   # logical lines, .tran and .save left out
    tran: list                      # tstep, tstop, tstart, tmax words
    saves: list                     # the deck's own saved vectors
    measures: list                  # control lines after 'run'


def split_deck(text):
    lines = _logical_lines(text)
    title, body = lines[0], lines[1:]
    circuit, control, tran, saves = [], None, None, []
    for line in body:
        word = line.strip().lower()
        if control is not None:
            if word == ".endc":
                break
            control.append(line)
        elif word == ".control":
            control = []
        elif word.startswith(".tran"):
            tran = _tokens(line)[1:]
        elif word.startswith(".save"):
            saves += line.split()[1:]
        elif word == ".end":
            break
        else:
            circuit.append(line)
    if tran is None or len(tran) != 4:
        raise TrackingError("the deck needs one '.tran tstep tstop tstart tmax' line")
    if control is None:
        raise TrackingError("the deck has no .control block")
    runs = [i for i, line in enumerate(control) if line.strip().lower() == "run"]
    if len(runs) != 1:
        raise TrackingError("the deck's .control block must hold exactly one 'run'")
    measures = [line for line in control[runs[0] + 1:] if not line.strip().lower().startswith("rusage")]
    return Deck(title, circuit, tran, saves, measures)


def set_param(lines, name, value):
    """The deck's '.param NAME = ...' line set to value."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=", re.IGNORECASE)
    hits = [i for i, line in enumerate(lines) if pattern.match(line)]
    if len(hits) != 1:
        raise TrackingError(f"the deck must define .param {name} exactly once")
    out = list(lines)
    out[hits[0]] = f".param {name} = {value!r}"
    return out


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(word):
    match = _NUMBER.match(word)
    if not match:
        raise TrackingError(f"{word!r} is not a number")
    return float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)


def _tokens(text):
    """Words of a PWL list, a {...} expression counting as one word."""
    words, depth, word = [], 0, ""
    for char in text:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if depth == 0 and char in " \t,":
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)
    return words


def shift_time(word, shift):
    if word.startswith("{"):
        return f"{{({word[1:-1]}) - {shift!r}}}"
    return repr(spice_number(word) - shift)


def _pwl(line):
    """Head, words and tail of a PWL source line, or None for any other line;
    other time-dependent sources are refused."""
    lower = line.lower()
    if not re.match(r"^[vi]\S*\s", lower):
        return None
    if re.search(r"\b(pulse|sin|exp|sffm|am|trnoise|trrandom)\s*\(", lower):
        raise TrackingError(f"{line.split()[0]}: only PWL sources can be shifted for a restart")
    match = re.search(r"\bpwl\s*\(", lower)
    if not match:
        return None
    close = line.rindex(")")
    inner, tail = line[match.end():close], line[close + 1:]
    if re.search(r"\b(r|td)\s*=", tail.lower()) or re.search(r"\b(r|td)\s*=", inner.lower()):
        raise TrackingError(f"{line.split()[0]}: a repeating or delayed PWL cannot be shifted")
    words = _tokens(inner)
    if len(words) % 2:
        raise TrackingError(f"{line.split()[0]}: PWL with an odd number of words")
    return line[:match.end()], words, f"){tail}"


def _edit_pwls(lines, edit):
    """Each PWL source line replaced by edit(line, head, words, tail)."""
    out = []
    for line in lines:
        parts = _pwl(line)
        out.append(line if parts is None else edit(line, *parts))
    return out


def shift_sources(lines, shift):
    """Every PWL source moved earlier by shift."""
    def shifted(line, head, words, tail):
        for i in range(0, len(words), 2):
            words[i] = shift_time(words[i], shift)
        return head + " ".join(words) + tail
    return _edit_pwls(lines, shifted)


def densify(lines, start, end, step):
    """Vertices every step added on the sloped pieces of numeric PWLs that lie
    within start to end. They sit on the same straight lines, so the waveform
    is unchanged and only the breakpoints, and with them the time steps, move."""
    def denser(line, head, words, tail):
        try:
            times = [spice_number(word) for word in words[0::2]]
        except TrackingError:
            return line
        values = words[1::2]
        new = [words[0], words[1]]
        for k in range(1, len(times)):
            t1, t2 = times[k - 1], times[k]
            if t1 >= start and t2 <= end and values[k - 1] != values[k]:
                a, b = values[k - 1].strip("{}"), values[k].strip("{}")
                count = math.ceil((t2 - t1) / step)
                for j in range(1, count):
                    fraction = j / count
                    new += [repr(t1 + fraction * (t2 - t1)), f"{{({a}) + (({b}) - ({a})) * {fraction!r}}}"]
            new += [words[2 * k], words[2 * k + 1]]
        return head + " ".join(new) + tail
    return _edit_pwls(lines, denser)


def driven_nodes(lines):
    """Nodes that a voltage source of the deck holds against ground."""
    nodes = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("v") and len(words) > 2:
            if words[2] == "0":
                nodes.add(words[1].lower())
            if words[1] == "0":
                nodes.add(words[2].lower())
    return nodes


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Names and a points-by-vectors array of an ngspice binary raw file (real data)."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TrackingError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    if "complex" in re.search(r"Flags:\s*(.*)", header).group(1):
        raise TrackingError(f"{path}: complex data")
    table = header.split("Variables:\n", 1)[1].strip().splitlines()
    names = [row.split()[1] for row in table[:count]]
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    points = min(points, values.size // count)
    return names, values[:points * count].reshape(points, count).copy()


def write_raw(path, names, values, title):
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    rows = "".join(f"\t{i}\t{name}\t{kind}\n" for i, (name, kind) in enumerate(zip(names, kinds)))
    header = (f"Title: {title}\nDate: stitched\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {values.shape[0]}\nVariables:\n{rows}Binary:\n")
    with open(path, "wb") as handle:
        handle.write(header.encode())
        handle.write(np.ascontiguousarray(values, dtype="<f8").tobytes())


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    text: str
    stopped: bool
    analysis_s: float


def ngspice(deck_path, env):
    """One batch run; its output is kept beside the deck."""
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=env,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                              text=True, errors="replace")
    except OSError as error:
        raise TrackingError(f"ngspice did not start: {error}") from None
    text = f"{done.stdout}\n---- stderr ----\n{done.stderr}"
    deck_path.with_suffix(".log").write_text(text)
    stopped = bool(_STOP.search(text))
    bad = [line.strip() for line in text.splitlines()
           if any(p.search(line) for p in _FAILURES) and not _STOP.search(line)]
    if done.returncode != 0 and not stopped:
        raise TrackingError(f"{deck_path.name}: ngspice exited with status {done.returncode}")
    if bad:
        raise TrackingError(f"{deck_path.name}: {'; '.join(bad[:3])}")
    analysis = sum(float(x) for x in re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", text))
    return Run(text, stopped, analysis)


# ----------------------------------------------------------------------------
# One level
# ----------------------------------------------------------------------------

@dataclass
class Level:
    name: str
    vin: float
    restarts: list = field(default_factory=list)      # (stop time, restart time)
    figures: dict = field(default_factory=dict)
    analysis_s: float = 0.0
    failure: str = ""


def segment_text(deck, circuit, shift, tstop_expr, saves, ics, stop_at=None, dense=()):
    lines = list(circuit)
    for start, end, step in dense:
        lines = densify(lines, start, end, step)
    lines = shift_sources(lines, shift) if shift else lines
    if stop_at is not None:
        stop = repr(stop_at - shift)
    else:
        stop = shift_time(tstop_expr, shift) if shift else tstop_expr
    tstep, _, tstart, tmax = deck.tran
    # KLU, which factors the extracted integrator 1's wiring capacitance
    # faster than Sparse on CI's stock ngspice
    lines.append(".options klu")
    lines.append(f".tran {tstep} {stop} {tstart} {tmax}")
    lines += [".save " + " ".join(saves[i:i + 16]) for i in range(0, len(saves), 16)]
    lines += [f".ic v({node})={value!r}" for node, value in ics]
    # quit ends the batch run here, or ngspice goes on to complain of the
    # circuit whose analysis it stopped
    lines += [".control", "set filetype=binary", "run", "write segment.raw", "rusage all", "quit 0", ".endc", ".end"]
    return "\n".join([deck.title] + lines) + "\n"


def restart_point(time, tend, back):
    """Index of the accepted point nearest the middle of the low phase
    'back' clocks before the one that held the stop."""
    period, delay = clock.PERIOD, clock.DELAY
    k = math.floor((tend - delay) / period)
    target = delay + (k - 1 - back + 0.75) * period
    if target <= delay:
        raise TrackingError(f"stop at {tend:.6e} s: no whole clock before it to restart from")
    return int(np.argmin(np.abs(time - target))), target


def run_level(level, deck, env, folder, names, tstop, stop_at=None):
    """Segments until the level's stop time; the stitched record."""
    folder.mkdir(parents=True, exist_ok=True)
    circuit = set_param(deck.circuit, "vin", level.vin)
    fixed = driven_nodes(circuit)
    ic_names = [n for n in names if n.startswith("v(") and n[2:-1].lower() not in fixed]
    saves = [n for n in names if n != "time"]
    tstop_expr = deck.tran[1]

    record, shift, back, last_clock, dense = None, 0.0, 0, None, []
    while True:
        index = len(level.restarts)
        ics = []
        if record is not None:
            row = record[-1]
            ics = [(name[2:-1], float(row[names.index(name)])) for name in ic_names]
        path = folder / f"segment{index}.sp"
        path.write_text(segment_text(deck, circuit, shift, tstop_expr, saves, ics,
                                     stop_at if index == 0 else None, dense))
        (folder / "segment.raw").unlink(missing_ok=True)
        run = ngspice(path, env)
        level.analysis_s += run.analysis_s
        raw = folder / "segment.raw"
        if not raw.is_file():
            raise TrackingError(f"{path.name}: ngspice wrote no record")
        got, values = read_raw(raw)
        if sorted(got) != sorted(names):
            raise TrackingError(f"{path.name}: the record's vectors differ from the names run's")
        values = values[:, [got.index(name) for name in names]]
        values[:, 0] += shift
        # the first point of a restart repeats the accepted point it started from
        record = values if record is None else np.vstack([record, values[1:]])
        tend = record[-1, 0]
        forced = stop_at is not None and index == 0
        if not run.stopped and not forced:
            # the stitched end is set to the stop time itself: a window's
            # measures move with femtoseconds there
            if abs(tend - tstop) > 1e-15:
                raise TrackingError(f"{path.name}: ended at {tend:.9e} s, not at {tstop:.9e} s")
            record[-1, 0] = tstop
            return record

        # restart
        if len(level.restarts) >= MAX_RESTARTS:
            raise TrackingError(f"stopped at {tend:.6e} s after {MAX_RESTARTS} restarts")
        this_clock = math.floor((tend - clock.DELAY) / clock.PERIOD)
        back = back + 1 if this_clock == last_clock else 0
        last_clock = this_clock
        # The same steps would meet the same NaN again, so the edges around the
        # stop get vertices every 0.1 ns, four times denser at each repeat.
        dense.append((tend - clock.PERIOD, tend + clock.PERIOD, DENSE_STEP_S / 4 ** back))
        at, target = restart_point(record[:, 0], tend, back)
        record = record[:at + 1]
        shift = float(record[-1, 0])
        level.restarts.append((tend, shift))


def measure(level, deck, record, names, folder, env):
    raw = folder / "stitched.raw"
    write_raw(raw, names, record, f"tracking {level.name}")
    # batch ngspice wants a circuit even where the control block only loads a record
    text = "\n".join([f"tracking measures of level {level.name}", "rnull null 0 1", ".control", f"load {raw.name}"]
                     + deck.measures + ["quit 0", ".endc", ".end"]) + "\n"
    path = folder / "measures.sp"
    path.write_text(text)
    run = ngspice(path, env)
    if run.stopped:
        raise TrackingError("the measure run reported a simulator stop")
    return parse_measures(run.text.split("---- stderr ----")[0])


def parse_measures(text):
    """The deck's figures, each printed exactly once and finite."""
    for line in text.splitlines():
        if line.startswith(("run ended", "common modes settled")):
            raise TrackingError(line.strip())
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in FIGURES:
        words = found.get(name, [])
        if len(words) != 1:
            raise TrackingError(f"the measures printed {name} {len(words)} times")
        try:
            value = float(words[0])
        except ValueError:
            raise TrackingError(f"{name} = {words[0]} is not a number") from None
        if not math.isfinite(value):
            raise TrackingError(f"{name} = {words[0]} is not finite")
        figures[name] = value
    return figures


def node_names(deck, env, folder):
    """Every vector a run can save, from a run that stops after its first
    step, and the bench's stop time."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = list(deck.circuit)
    lines.append(f".csparam tstop_bench = {deck.tran[1]}")
    lines.append(".tran 1p 2p")
    lines += [".control", "set filetype=binary", "run", "write names.raw",
              "set numdgt=17", "print tstop_bench", "quit 0", ".endc", ".end"]
    path = folder / "names.sp"
    path.write_text("\n".join([deck.title] + lines) + "\n")
    run = ngspice(path, env)
    found = re.search(r"tstop_bench = (\S+)", run.text)
    if run.stopped or not found:
        raise TrackingError("the names run failed")
    names, _ = read_raw(folder / "names.raw")
    keep = ["time"] + [n for n in names if n.startswith("v(") and "#" not in n]
    for name in deck.saves:
        if name.lower() not in keep:
            keep.append(name.lower())
    return keep, float(found.group(1))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def compare(unbroken, forced, names, restart_s):
    """Largest node difference from the restart to the next clock edge, and
    the clocks after the restart whose bits agree before the first that differs."""
    t_u, t_f = unbroken[:, 0], forced[:, 0]
    edge = clock.DELAY + math.ceil((restart_s - clock.DELAY) / clock.PERIOD) * clock.PERIOD
    rows = (t_f > restart_s) & (t_f < edge)
    diff = {name: float(np.max(np.abs(np.interp(t_f[rows], t_u, unbroken[:, i]) - forced[rows, i])))
            for i, name in enumerate(names) if name.startswith("v(")}
    bit, bitb = names.index("v(bit)"), names.index("v(bitb)")
    first = math.ceil((restart_s - clock.DELAY) / clock.PERIOD)
    last = math.floor((min(t_u[-1], t_f[-1]) - clock.DELAY) / clock.PERIOD) - 1
    agree = 0
    for k in range(first, last + 1):
        sample = clock.DELAY + (k + 0.75) * clock.PERIOD
        a = np.interp(sample, t_u, unbroken[:, bit]) > np.interp(sample, t_u, unbroken[:, bitb])
        b = np.interp(sample, t_f, forced[:, bit]) > np.interp(sample, t_f, forced[:, bitb])
        if a != b:
            break
        agree += 1
    return diff, agree, last - first + 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/tracking.py", description=__doc__.splitlines()[0])
    parser.add_argument("--deck", type=Path, default=DECK, help="the bench deck (default %(default)s)")
    parser.add_argument("--level", action="append", choices=[name for name, _ in LEVELS],
                        help="run only this level (repeatable); the bench's figures need all three")
    parser.add_argument("--stop-at", type=float, help="end the middle level's first run here, in s")
    parser.add_argument("--compare", action="store_true", help="with --stop-at, also run it unbroken")
    args = parser.parse_args(argv)
    if args.compare and args.stop_at is None:
        parser.error("--compare needs --stop-at")

    try:
        env = _environment(os.environ)
    except BlockError as error:
        print(f"tracking.py: {error}", file=sys.stderr)
        return 2
    folder = Path(env["SIGNOFF_DIR"])
    try:
        source = args.deck.resolve()
        text = compose(_inline(source.read_text(), source.parent), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        deck = split_deck(text)
        names, tstop = node_names(deck, env, folder / "names")
    except (TrackingError, BlockError) as error:
        print(f"tracking.py: {error}", file=sys.stderr)
        return 1

    if args.stop_at is not None:
        return restart_check(deck, env, folder, names, tstop, args)

    levels = [Level(name, vin) for name, vin in LEVELS if not args.level or name in args.level]

    def work(level):
        try:
            record = run_level(level, deck, env, folder / level.name, names, tstop)
            level.figures = measure(level, deck, record, names, folder / level.name, env)
        except (TrackingError, BlockError, ValueError) as error:
            level.failure = str(error)
        return level

    with ThreadPoolExecutor(max_workers=len(levels)) as pool:
        list(pool.map(work, levels))
    return report(levels)


def report(levels):
    for level in levels:
        stops = ", ".join(f"stop at {stop * 1e6:.3f} us, restart from {at * 1e6:.3f} us"
                          for stop, at in level.restarts) or "no stop"
        print(f"level {level.name} (vin {level.vin:+.1f} V): {len(level.restarts)} restarts ({stops})")
        if level.failure:
            print(f"level {level.name}: no figure, {level.failure}")
        for key, value in level.figures.items():
            print(f"{level.name}_{key} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"restarts = {sum(len(level.restarts) for level in levels)}")
    print(f"analysis_s = {sum(level.analysis_s for level in levels):.1f}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")

    failed = [level.name for level in levels if level.failure]
    if len(levels) < len(LEVELS):
        print("not every level was run: no error_pct or power_uw")
        return 1
    if failed:
        print(f"levels {', '.join(failed)} did not complete: no error_pct or power_uw")
        return 1
    figures = [level.figures for level in levels]
    latch = sum(f["latch_reset_clocks"] for f in figures)
    print(f"latch_reset_clocks = {latch:g}")
    if latch:
        print("the SR latch changed while the StrongARM was in reset: no error_pct or power_uw")
        return 1
    print(f"error_pct = {max(f['error_pct'] for f in figures):.6g}")
    print(f"power_uw = {sum(f['power_uw'] for f in figures) / len(figures):.6g}")
    for side in ("x1p", "x1n", "x2p", "x2n"):
        print(f"{side}_min_v = {min(f[f'{side}_min_v'] for f in figures):.6g}")
        print(f"{side}_max_v = {max(f[f'{side}_max_v'] for f in figures):.6g}")
    print(f"cm_settle_us = {max(f['cm_settle_us'] for f in figures):.6g}")
    print(f"window_truncation_pct = {max(f['window_truncation_pct'] for f in figures):.6g}")
    return 0


def restart_check(deck, env, folder, names, tstop, args):
    """The middle level stopped at --stop-at and restarted, beside the same level unbroken."""
    forced, unbroken = Level("forced", 0.0), Level("unbroken", 0.0)

    def work(level):
        stop_at = args.stop_at if level is forced else None
        record = run_level(level, deck, env, folder / level.name, names, tstop, stop_at=stop_at)
        level.figures = measure(level, deck, record, names, folder / level.name, env)
        return record

    runs = [forced] + ([unbroken] if args.compare else [])
    try:
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            records = list(pool.map(work, runs))
    except (TrackingError, BlockError) as error:
        print(f"tracking.py: {error}", file=sys.stderr)
        return 1
    restart = forced.restarts[0][1]
    print(f"forced stop at {args.stop_at * 1e6:.3f} us, restart from {restart * 1e6:.4f} us")
    print(f"forced_error_pct = {forced.figures['error_pct']:.6g}")
    if args.compare:
        diff, agree, clocks = compare(records[1], records[0], names, restart)
        worst = max(diff, key=diff.get)
        outputs = max(diff[f"v(xdut.{node})"] for node in ("x1p", "x1n", "x2p", "x2n"))
        print(f"unbroken_error_pct = {unbroken.figures['error_pct']:.6g}")
        print(f"largest node difference up to the next clock edge at {worst}")
        print(f"restart_node_diff_uv = {diff[worst] * 1e6:.4g}")
        print(f"restart_x_diff_uv = {outputs * 1e6:.4g}")
        print(f"restart_bits_agree = {agree}")
        print(f"restart_clocks_after = {clocks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
