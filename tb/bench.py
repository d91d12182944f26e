# ============================================================================
# bench.py  Trim search logic bench in Icarus
# ============================================================================
"""Run as ``python3 -m tb.bench`` from the project root (``make -s cal-rtl``).

Works in $SIGNOFF_DIR when set, else in build/cal_rtl, and prints
``failures = N`` and ``unknown_outputs = N``. Exits non-zero when any part
cannot run.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.search import default_constants, package
from tb import cases as case_writer

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "regata_cal.sv"
PACKAGE = ROOT / "rtl" / "regata_cal_pkg.sv"
BENCH = ROOT / "tb" / "regata_cal_tb.sv"
RESET_BENCH = ROOT / "tb" / "regata_cal_reset_tb.sv"
JOBS = 2


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def simulate(folder, name, top, sources, parameters, plusargs=()):
    """Compile and run one bench; returns its printed figures."""
    image = folder / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    compile_command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    compile_command += [str(source) for source in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {ran.returncode}\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    figures = {key: int(value) for key, value in re.findall(r"^(\w+) = (-?\d+)$", ran.stdout, re.MULTILINE)}
    return figures, ran.stdout


def require(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench}: printed no {', '.join(missing)}")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def run_case(folder, line):
    name, start_code, clocks, exit_name, code = line.split()
    figures, output = simulate(folder, name, "regata_cal_tb",
                               [folder / f"{name}.pkg.sv", RTL, BENCH],
                               {"START_CODE": start_code}, [f"+vectors={folder / (name + '.vec')}"])
    require(figures, ("clocks", "failures"), name)
    if figures["clocks"] != int(clocks):
        raise BenchError(f"{name}: read {figures['clocks']} of {clocks} clocks")
    misses = [text for text in output.splitlines() if text.startswith("clock ")]
    return name, int(start_code), int(clocks), exit_name, int(code), figures["failures"], misses


def run_reset(folder):
    figures, _ = simulate(folder, "reset", "regata_cal_reset_tb", [folder / "reset.pkg.sv", RTL, RESET_BENCH], {})
    require(figures, ("checked_clocks", "searches_done", "unknown_outputs"), "reset test")
    if figures["searches_done"] != 1:
        raise BenchError("reset test: the search after the second reset never finished")
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "cal_rtl"
    else:
        folder = ROOT / "build" / "cal_rtl"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    if PACKAGE.read_text() != package(default_constants()):
        raise BenchError(f"{PACKAGE.relative_to(ROOT)} is stale against model/search.py, "
                         "run make rtl-constants")

    folder = work_folder()
    try:
        manifest = case_writer.write_cases(folder)
    except (case_writer.CaseError, OSError, ValueError) as error:
        raise BenchError(f"case files not written: {error}") from None

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        reset_result = pool.submit(run_reset, folder)
        case_results = list(pool.map(lambda line: run_case(folder, line), manifest))
        reset = reset_result.result()

    print(f"{'case':<20} {'start':>5} {'clocks':>7}  {'exit':<13} {'code':>4} {'failures':>8}")
    for name, start_code, clocks, exit_name, code, failures, misses in case_results:
        print(f"{name:<20} {start_code:>5} {clocks:>7}  {exit_name.replace('_', ' '):<13} {code:>4} {failures:>8}")
        for miss in misses:
            print(f"    {miss}")
    print(f"{'reset test':<20} {'':>5} {reset['checked_clocks']:>7}  {'':<13} {'':>4} {reset['unknown_outputs']:>8} unknown")
    print(f"failures = {sum(result[5] for result in case_results)}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"cal-rtl: {error}")
