# ============================================================================
# measure_run.py  Search measure on transistors against the model
# ============================================================================
"""Run by signoff as ``python3 -m model.measure_run`` at tt, outside CI.

The whole modulator runs on transistors with the input shorted, the code
held at the nominal code less 4 and plus 4, and EXCITE and DITHER driven as
the search drives them from its start, for two blocks of the search
constants. The block power of each block comes from the transistor bitstream
with the search's own arithmetic, and is printed beside the model's power at
the same codes, from block figures simulated in the same run.
"""

import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from model import bench, blocks, loop, search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "measure.sp"
TOP = ROOT / "spice" / "regata.spice"

FIRST_EDGE = 75                    # clock edges after the supply ramp, 20 us and 64 clocks
CODE_OFFSET = 4
BLOCKS = 2
MODEL_SEEDS = range(1, 17)
EDGE_DELAY = 1e-9                  # logic outputs start to move after the clock edge
EDGE = 1e-9
TCLK = 976.5625e-9
LOGIC_CELL = "sg13g2_buf_1"
TRAMP = 10e-6


class MeasureError(RuntimeError):
    """A transistor run failed or its bits cannot be read."""


# ----------------------------------------------------------------------------
# Drive of the logic pins
# ----------------------------------------------------------------------------

def drive_levels(clocks):
    """EXCITE and DITHER of every clock from the search's start, as
    Search.outputs gives them: phase bit 3 and the register's bit 0."""
    excite = [(clock & 15) >> 3 for clock in range(clocks)]
    dither, _ = search.lfsr_bits(clocks)
    return excite, dither


def pwl(levels, first_edge, vdd="vdd"):
    """PWL text of a logic level per clock, low before first_edge."""
    points = ["0 0"]
    previous = 0
    for clock, level in enumerate(levels):
        if level == previous:
            continue
        start = TRAMP + (first_edge + clock) * TCLK + EDGE_DELAY
        points.append(f"{start:.6e} {{{previous} * {vdd}}}")
        points.append(f"{start + EDGE:.6e} {{{level} * {vdd}}}")
        previous = level
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "\n+ ".join(rows)


def drive_text(constants, first_edge=FIRST_EDGE, blocks_run=BLOCKS):
    clocks = blocks_run * (constants.skip + constants.length)
    excite, dither = drive_levels(clocks)
    enable = [1] * clocks
    lines = ["* written by model/measure_run.py for this run",
             f".param first_edge = {first_edge}",
             f".param clocks     = {clocks}",
             ".param tstop      = {tramp + (first_edge + clocks + 1) * tclk}",
             ".csparam first_edge = {first_edge}",
             ".csparam clocks     = {clocks}"]
    for name, levels in (("exc_in", excite), ("dth_in", dither), ("en_in", enable)):
        lines.append(f"v{name} {name} 0 pwl({pwl(levels, first_edge)})")
    return "\n".join(lines) + "\n", clocks


# ----------------------------------------------------------------------------
# Block power
# ----------------------------------------------------------------------------

class _Blocks(search.Search):
    """The search's resonator and block power, with no decision."""

    def __init__(self, constants):
        super().__init__(constants, 16)
        self.powers = []
        self._begin()

    def _end_block(self):
        self.powers.append(search.POWER_MAX if self.overload else self.power)
        self.count = 0
        self.state1 = self.state2 = 0
        self.power = 0
        self.run = 0
        self.overload = False


def block_powers(bits, constants):
    """Block powers of a 0/1 bit sequence that starts with a block."""
    engine = _Blocks(constants)
    for bit in bits:
        engine.clock(int(bit))
    return engine.powers


def model_powers(parameters, constants, code, clocks, seed, idle=FIRST_EDGE):
    plant = loop.Plant(parameters, seed=seed)
    for _ in range(idle):
        plant.clock(code, 0, 0, 0)
    excite, dither = drive_levels(clocks)
    bits = [plant.clock(code, e, d, 1) for e, d in zip(excite, dither)]
    return block_powers(bits, constants)


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def read_bits(path, clocks):
    """0/1 bits from the deck's bits.txt (time, differential bit over VDD)."""
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape != (clocks, 2):
        raise MeasureError(f"{path} holds {table.shape[0]} rows of {table.shape[1]}, {clocks} of 2 expected")
    values = table[:, 1]
    if np.any(np.abs(values) < 0.5):
        raise MeasureError(f"{path}: {np.sum(np.abs(values) < 0.5)} bits lie between the rails")
    return (values > 0).astype(int)


def logic_cell(env):
    """The kit's buffer that drives every logic pin, which signoff gives a
    deck bench but not a command bench."""
    root = env.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is unset, so the kit's standard cells cannot be read")
    path = Path(root) / env.get("PDK", "ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is not a file")
    lines, keep = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(f".subckt {LOGIC_CELL} "):
            keep = True
        if keep:
            lines.append(line)
            if line.lower().startswith(".ends"):
                return "\n".join(lines) + "\n"
    raise MeasureError(f"{path} holds no complete subcircuit {LOGIC_CELL}")


def start_run(env, code, drive):
    folder = Path(env["SIGNOFF_DIR"]) / f"code_{code}"
    folder.mkdir(exist_ok=True)
    (folder / "drive.inc").write_text(drive + logic_cell(env))
    (folder / "bits.txt").unlink(missing_ok=True)
    text = DECK.read_text().replace("$REGATA_TOP", f".include {TOP}").replace("$DRIVE", ".include drive.inc")
    text = text.replace(".param trim_code = 10", f".param trim_code = {code}")
    deck = blocks.compose(text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    (folder / "measure.sp").write_text(deck)
    log = open(folder / "measure.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "measure.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                               stdout=log, stderr=subprocess.STDOUT, text=True)
    return folder, process, log


def finish_run(folder, process, log, clocks):
    returncode = process.wait()
    log.close()
    text = (folder / "measure.log").read_text(errors="replace")
    blocks.check_run(returncode, text, folder.name)
    figures = blocks.parse_figures(text, ("x1p_min_v", "x1p_max_v", "x2p_min_v", "x2p_max_v", "bits_written"),
                                   folder.name)
    return read_bits(folder / "bits.txt", clocks), figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def nominal_code(figures):
    errors = [abs(bench.rc_errors_pct(figures, code)[0]) for code in range(loop.CODES)]
    return int(np.argmin(errors))


def main():
    env = blocks._environment(os.environ)
    constants = search.default_constants()
    figures = blocks.measure(env)
    parameters = loop.Parameters.from_blocks(figures)
    centre = nominal_code(figures)
    codes = (centre - CODE_OFFSET, centre + CODE_OFFSET)
    drive, clocks = drive_text(constants)
    print(f"nominal_code = {centre}")

    runs = [start_run(env, code, drive) for code in codes]
    results = {code: finish_run(*run, clocks) for code, run in zip(codes, runs)}

    means = {}
    for code in codes:
        bits, figures_run = results[code]
        transistor = block_powers(bits, constants)
        model = np.array([model_powers(parameters, constants, code, clocks, seed) for seed in MODEL_SEEDS])
        for name, value in figures_run.items():
            if name != "bits_written":
                print(f"{name}_c{code} = {value:.4f}")
        for block, power in enumerate(transistor):
            print(f"p_transistor_c{code}_block{block} = {power}")
        print(f"p_transistor_c{code} = {np.mean(transistor):.0f}")
        print(f"p_model_c{code} = {model.mean():.0f}")
        print(f"p_model_c{code}_sigma = {model.mean(axis=1).std(ddof=1):.0f}")
        means[code] = (np.mean(transistor), model.mean())
    low, high = codes
    slope_transistor = means[high][0] - means[low][0]
    slope_model = means[high][1] - means[low][1]
    print(f"slope_transistor = {slope_transistor:.0f}")
    print(f"slope_model = {slope_model:.0f}")
    print(f"slope_signs_agree = {int(np.sign(slope_transistor) == np.sign(slope_model) != 0)}")
    print(f"pnom_constant = {constants.pnom}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"measure run: {error}", file=sys.stderr)
        sys.exit(1)
