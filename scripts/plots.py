# ============================================================================
# plots.py  Datasheet plots from the model bench's run folders
# ============================================================================
"""Run as ``python3 scripts/plots.py RUNS DOC``. RUNS is either a folder
holding one model bench run per corner (``make plots`` writes RUNS/CORNER)
or the output of a whole ``signoff run`` (build/signoff/regata)."""

import argparse
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import bench, coefficients, loop, sndr  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
LEVELS_DBFS = (-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2)
SIZE = (6.0, 3.6)


def load(runs, corner):
    folder = os.path.join(runs, "spec", "model", corner)
    if not os.path.isdir(folder):
        folder = os.path.join(runs, corner, "spec", "model", corner)
    archive = os.path.join(folder, "model_run.npz")
    figures = os.path.join(folder, "figures.json")
    for path in (archive, figures):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path} is missing: run `make plots` first")
    with open(figures) as handle:
        return dict(np.load(archive)), json.load(handle)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def spectrum(run, out, label):
    bits = run["bits_from_0"]
    value = sndr.sndr_db(bits)
    power = sndr.spectrum(bits)
    power = power / power.max()
    frequency = np.arange(power.size) * coefficients.FS_CLOCK / bits.size
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), lw=0.6)
    axes.axvline(sndr.BAND_HZ, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dB, tone at 0)")
    axes.set_title(f"Output spectrum, -6 dBFS at 500 Hz, tt, model, SNDR {value:.1f} dB")
    axes.text(0.01, 0.02, label, transform=axes.transAxes, fontsize=7, color="grey")
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def sndr_against_level(run, figures, out):
    parameters = loop.Parameters.from_blocks(figures)
    code = int(run["trim_from_0"][-1])
    values = [sndr.sndr_db(bench.tone_bits(parameters, code, level)) for level in LEVELS_DBFS]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(LEVELS_DBFS, values, "o-")
    axes.axhline(76, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR against level, 500 Hz, tt, code {code}, model")
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    return dict(zip(LEVELS_DBFS, values))


def code_at_error(figures, error_pct):
    """Fractional code at which integrator 1's RC error is error_pct."""
    errors = [bench.rc_errors_pct(figures, code)[0] for code in range(loop.CODES)]
    return float(np.interp(error_pct, errors, np.arange(loop.CODES)))


def trim_search(runs_by_corner, out, label):
    figure, axes = plt.subplots(figsize=SIZE)
    last_change = 0
    for index, (corner, (run, figures)) in enumerate(runs_by_corner.items()):
        colour = f"C{index}"
        low, high = code_at_error(figures, -4.0), code_at_error(figures, 4.0)
        axes.axhspan(low, high, color=colour, alpha=0.12, lw=0)
        axes.axhline(code_at_error(figures, 0.0), color=colour, lw=0.6, ls=":")
        for start, style in (("0", "-"), ("31", "--")):
            trim = run[f"trim_from_{start}"]
            last_change = max(last_change, int(np.flatnonzero(np.diff(trim))[-1]) + 1)
            axes.plot(np.arange(trim.size), trim, style, color=colour, lw=0.8, label=f"{corner}, from {start}")
    axes.set_xlim(0, 1.2 * last_change)
    axes.set_xlabel("Clock")
    axes.set_ylabel("Applied TRIM code")
    axes.set_title("Trim search, model (nominal RC dotted, ±4% shaded)")
    axes.text(0.01, 0.02, label, transform=axes.transAxes, fontsize=7, color="grey")
    axes.legend(fontsize=6, ncol=3, loc="upper right")
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/plots.py", description="Regata datasheet plots")
    parser.add_argument("runs", help="folder with one model bench run per corner")
    parser.add_argument("doc", help="folder for the PNG files")
    parser.add_argument("--run", default="model bench runs of make plots", help="the run named on the plots")
    args = parser.parse_args(argv)
    try:
        runs = {corner: load(args.runs, corner) for corner in CORNERS}
    except FileNotFoundError as error:
        parser.error(str(error))
    run, figures = runs["tt"]
    spectrum(run, os.path.join(args.doc, "spectrum.png"), args.run)
    levels = sndr_against_level(run, figures, os.path.join(args.doc, "sndr_level.png"))
    trim_search(runs, os.path.join(args.doc, "trim_search.png"), args.run)
    for level, value in levels.items():
        print(f"sndr at {level:+d} dBFS: {value:.2f} dB")


if __name__ == "__main__":
    main()
