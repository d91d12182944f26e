# ============================================================================
# blocks.py  Block runs that feed the loop model, at the corner of the run
# ============================================================================
"""Every block figure that the loop model takes, simulated at one corner.

``measure()`` runs the decks below with ngspice in batch, one thread each, in
the run folder that signoff gives a command bench, and returns the figures.
Nothing is cached and nothing is read from another bench: each call writes
its decks and simulates them again. Run as ``python3 -m model.blocks`` under
a command bench to print every figure as ``name = value``.

The environment is the one that signoff gives a command bench:
SIGNOFF_HEADER and SIGNOFF_NETLIST (files that each deck includes),
SIGNOFF_DIR (where the decks run) and SPICE_USERINIT_DIR (its .spiceinit,
which loads the kit's OSDI models). The corner's supply, temperature,
references and bias reach the decks as .params and options of the header.
The decks instantiate integrator1, integrator2, comparator, dac, bias and
trim_driver, so the bench lists all six in its cell key.

| Key | Unit | Deck | Figure |
|---|---|---|---|
| r1_in, r1_dac, r1_x | ohm | benches/model/passives.sp | R1in, R1dac and R1x of integrator 1 in its cell, DC, mean of both sides; input legs 10 mV either side of vcm, DAC and dither legs at vrefp and vrefn, summing nodes held at vcm |
| r2a, r2_dac, r2_excite | ohm | passives.sp | R2a, R2dac and R2x of integrator 2 in its cell, the same way |
| ron1, ron2 | ohm | passives.sp | on-resistance of bit 4's transmission gate (16 units) in each integrator's bank at code 16, summing node at vcm, mean of both sides; not the DAC switches |
| c1, c2 | F | passives.sp | 32-tuples: C(code) of each bank from its output to its summing node in its cell, AC at 10 kHz, mean of both sides |
| ota1_a0 | V/V | benches/model/ota1.sp | OTA1 DC gain, -d(outp - outn) / d(vgp - vgn) at +-50 mV of x1 in the DC fixture of ota_gain.sp, where OTA1 drives R2a into integrator 2's virtual ground |
| ota1_ugf_hz | Hz | ota1.sp | OTA1 gain-bandwidth product, A(f) f at 10 kHz on its 20 dB/decade slope (code 0) |
| offset_v | V | ota1.sp | OTA1 input offset, vgp - vgn at zero output, at the fixture's operating point with no mismatch drawn |
| noise_uvrms | uVrms | ota1.sp | integrator 1 input-referred noise, 1 Hz to 4 kHz, as benches/noise.sp |
| static_out_v, static_in_v | V | ota1.sp | 69-tuples: x1 = outp - outn from rail to rail, and the input error vgp - vgn that holds it (it falls as x1 rises: vgp drives outn); x1 less the error is swept from -1.7 to +1.7 V |
| ota2_a0 | V/V | benches/model/ota2.sp | OTA2 gain at 1 Hz in integrator 2 (code 0), loaded by its bank and the comparator as in the loop |
| ota2_ugf_hz | Hz | ota2.sp | OTA2 gain-bandwidth product, A(f) f at 100 kHz on its 20 dB/decade slope |
| static2_out_v, static2_in_v | V | ota2.sp | 69-tuples: x2 = outp - outn from rail to rail in integrator 2's DC fixture, and suma - sumb; x2 less the error is swept from -1.7 to +1.7 V |
| delay_overdrive_v | V | benches/loop_delay.sp | 6-tuple of differential comparator overdrives, 10 uV to 300 mV |
| delay_s | s | loop_delay.sp | loop delay from CLK to the DAC1 edge at each overdrive, the worse direction |
| k2, k2dac, kx | 1 | benches/model/step2.sp | dicts code -> coefficient at codes 0, 16 and 31 of x2[n+1] = x2[n] - k2 x1 - k2dac FS b - kx FS e, x2's steady change per clock, so OTA2's bandwidth is in them; integrator 1 at the same code drives x1 |
| step1_c0_v, step1_c16_v, step1_c31_v | V | benches/step.sp | integrator 1's x1 step per clock at codes 0, 16 and 31, to compare the model with; no parameter comes from it |
| cpu_s | s | all | dict deck -> CPU time of its ngspice run, user and system |

FS = vrefp - vrefn and T = 976.5625 ns. Every deck runs with the options of
the header (gear, reltol 1e-3 in signoff/regata.toml) except loop_delay.sp,
which resolves overdrives down to 10 uV and runs at reltol 1e-4 as in
studies/extra.toml, and the two step decks, which solve with KLU.
"""

import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_DECKS = ROOT / "benches" / "model"

STATIC_POINTS = 69                 # dc sweep -1.7 to 1.7 V in 0.05 V, ota1.sp and ota2.sp
STEP_CODES = (0, 16, 31)
OVERDRIVES = (("10u", 10e-6), ("100u", 100e-6), ("1m", 1e-3),
              ("10m", 10e-3), ("100m", 100e-3), ("300m", 300e-3))

HEADER_TOKEN = "$SIGNOFF_HEADER"
NETLIST_TOKEN = "$SIGNOFF_NETLIST"


class BlockError(RuntimeError):
    """A block run failed, or a figure it printed cannot be used."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Deck:
    """One ngspice run: its source, the figures it must print, extra options."""

    name: str
    source: Path
    figures: tuple
    options: str = ""
    reason: str = ""


# The extracted integrator 1 couples some 480 nets through 2351 capacitors,
# and Sparse 1.3 spends most of a transient factoring that matrix. KLU cuts
# it about tenfold; it breaks .noise, so only the transient decks take it.
KLU_REASON = "KLU, because Sparse 1.3 factors the extracted integrator 1 about ten times slower"

DECKS = (
    Deck("passives", MODEL_DECKS / "passives.sp",
         ("r1_in", "r1_dac", "r1_x", "r2a", "r2_dac", "r2_excite", "ron1", "ron2")
         + tuple(f"c1_{code}" for code in range(32))
         + tuple(f"c2_{code}" for code in range(32))),
    Deck("ota1", MODEL_DECKS / "ota1.sp",
         ("ota1_a0", "ota1_ugf_hz", "offset_v", "noise_uvrms")
         + tuple(f"static_out_v_{k}" for k in range(STATIC_POINTS))
         + tuple(f"static_in_v_{k}" for k in range(STATIC_POINTS))),
    Deck("ota2", MODEL_DECKS / "ota2.sp",
         ("ota2_a0", "ota2_ugf_hz")
         + tuple(f"static2_out_v_{k}" for k in range(STATIC_POINTS))
         + tuple(f"static2_in_v_{k}" for k in range(STATIC_POINTS))),
    Deck("step2", MODEL_DECKS / "step2.sp",
         tuple(f"{name}_c{code}" for name in ("k2", "k2dac", "kx") for code in STEP_CODES),
         options="klu", reason=KLU_REASON),
    Deck("loop_delay", ROOT / "benches" / "loop_delay.sp",
         tuple(f"delay_{label}_ns" for label, _ in OVERDRIVES),
         options="reltol=1e-4",
         reason="the deck resolves overdrives down to 10 uV, far below what reltol 1e-3 tracks at a 0.6 V common mode"),
    Deck("step1", ROOT / "benches" / "step.sp",
         tuple(f"step_c{code}_v" for code in STEP_CODES),
         options="klu", reason=KLU_REASON),
)


def compose(text, header, netlist, options="", reason=""):
    """Deck text with the run's header and netlist included after the title.

    A deck of benches/model names both files by HEADER_TOKEN and
    NETLIST_TOKEN; a bench deck reused as it is has neither, and gets both
    includes after its title line, as signoff gives them to a deck.
    """
    for path in (header, netlist):
        if re.search(r"\s", str(path)):
            raise BlockError(f"include path {path!r} holds white space, which .include cannot take")
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise BlockError("a deck must start with a title line")
    includes = [f".include {header}", f".include {netlist}"]
    if options:
        includes += [f"* {reason}", f".options {options}"]
    if HEADER_TOKEN in text or NETLIST_TOKEN in text:
        if text.count(HEADER_TOKEN) != 1 or text.count(NETLIST_TOKEN) != 1:
            raise BlockError(f"a deck names {HEADER_TOKEN} and {NETLIST_TOKEN} once each")
        body = []
        for line in lines[1:]:
            if HEADER_TOKEN in line:
                body.append(includes[0])
            elif NETLIST_TOKEN in line:
                body.extend(includes[1:])
            else:
                body.append(line)
        return "\n".join([lines[0]] + body) + "\n"
    return "\n".join([lines[0]] + includes + lines[1:]) + "\n"


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

# lines that void a run: ngspice errors, failed measures, stopped analyses
_FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\bfailed!"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE),
)

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


def _cards(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def _subcircuits(netlist_text):
    """Each subcircuit of a netlist: its instances' cells and its words."""
    cells = {}
    current = None
    for card in _cards(netlist_text):
        words = card.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            current = cells.setdefault(words[1], {"instances": set(), "words": set(words[2:])})
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["words"].update(words)
            if words[0].startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                if plain:
                    current["instances"].add(plain[-1])
    return cells


def flat_probes(text, netlist_text):
    """Deck text whose probes into an extracted cell name its flat nets.

    A deck probes a cell's inner net by its schematic path (xint1.xtrimp.x4).
    An extracted cell is flat and names that net by the path joined with
    underscores (xtrimp_x4), so the path is rewritten for every instance of
    a cell that holds no subcircuit of the netlist.
    """
    cells = _subcircuits(netlist_text)
    flat = {name for name, cell in cells.items() if not cell["instances"] & cells.keys()}
    instances = {}
    for card in _cards(text):
        words = card.lower().split()
        if words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] in flat:
                instances[words[0]] = plain[-1]

    def rewrite(match):
        instance, path = match.group(1), match.group(2)
        cell = instances.get(instance.lower())
        if cell is None or "." not in path:
            return match.group(0)
        net = path.replace(".", "_")
        if net.lower() not in cells[cell]["words"]:
            raise BlockError(f"probe {match.group(0)}: the extracted {cell} has no net {net}")
        return f"{instance}.{net}"

    return re.sub(r"(?<![\w.])(x\w+)\.([\w.]*\w)", rewrite, text, flags=re.IGNORECASE)


def check_run(returncode, text, deck="deck"):
    """Raise BlockError if ngspice failed: exit status, an error, a failed measure."""
    if returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with status {returncode}")
    bad = [line.strip() for line in text.splitlines() if any(p.search(line) for p in _FAILURES)]
    if bad:
        shown = "; ".join(bad[:5]) + ("; ..." if len(bad) > 5 else "")
        raise BlockError(f"{deck}: ngspice reported {len(bad)} failure line(s): {shown}")


def parse_figures(text, names, deck="deck"):
    """Each named figure, printed exactly once as 'name = number' in text.

    A figure that is missing, printed more than once, empty, not a number or
    not finite raises BlockError, so that a stale or failed value never
    reaches the model.
    """
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in wanted:
            found.setdefault(match.group(1), []).append(match.group(2).strip())
    values = {}
    for name in names:
        printed = found.get(name, [])
        if not printed:
            said = [line.strip() for line in text.splitlines() if "no figure" in line]
            raise BlockError(f"{deck}: figure {name} is missing from the run's output"
                             + (f" ({'; '.join(said[:3])})" if said else ""))
        if len(printed) > 1:
            raise BlockError(f"{deck}: figure {name} is printed {len(printed)} times")
        word = printed[0]
        if not word:
            raise BlockError(f"{deck}: figure {name} is empty")
        try:
            value = float(word)
        except ValueError:
            raise BlockError(f"{deck}: figure {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{deck}: figure {name} = {word!r} is not finite")
        values[name] = value
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _environment(environ):
    """The run's files and folder, checked, and the environment for ngspice."""
    env = dict(os.environ)
    env.update(environ)
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(key)]
    if missing:
        raise BlockError(f"{', '.join(missing)} unset: run under a signoff command bench")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[key]).is_file():
            raise BlockError(f"{key} = {env[key]} is not a file")
    if not Path(env["SIGNOFF_DIR"]).is_dir():
        raise BlockError(f"SIGNOFF_DIR = {env['SIGNOFF_DIR']} is not a folder")
    init = env.get("SPICE_USERINIT_DIR")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise BlockError("SPICE_USERINIT_DIR holds no .spiceinit, so ngspice would not load the kit's "
                         "OSDI models: run under a signoff command bench")
    return env


def _cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck, env):
    """Write one deck into SIGNOFF_DIR, run it, and return its figures and CPU time."""
    folder = Path(env["SIGNOFF_DIR"])
    path = folder / f"blocks_{deck.name}.sp"
    log = folder / f"blocks_{deck.name}.log"
    log.unlink(missing_ok=True)
    text = flat_probes(deck.source.read_text(), Path(env["SIGNOFF_NETLIST"]).read_text())
    path.write_text(compose(text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], deck.options, deck.reason))
    before = _cpu_children()
    try:
        # two pipes: ngspice's notes on stderr would otherwise land inside stdout lines
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, errors="replace")
    except OSError as error:
        raise BlockError(f"{deck.name}: ngspice did not start: {error}") from None
    cpu = _cpu_children() - before
    log.write_text(f"{done.stdout}\n---- stderr ----\n{done.stderr}")
    check_run(done.returncode, f"{done.stdout}\n{done.stderr}", deck.name)
    return parse_figures(done.stdout, deck.figures, deck.name), cpu


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _positive(figures, names):
    for name in names:
        if figures[name] <= 0:
            raise BlockError(f"figure {name} = {figures[name]!r} must be positive")


def measure(environ=os.environ):
    """Run every block deck at the environment's corner; the keys are in the module's table."""
    env = _environment(environ)
    figures, cpu = {}, {}
    for deck in DECKS:
        values, cpu[deck.name] = run_deck(deck, env)
        figures.update(values)

    _positive(figures, ("r1_in", "r1_dac", "r1_x", "r2a", "r2_dac", "r2_excite", "ron1", "ron2",
                        "ota1_a0", "ota1_ugf_hz", "ota2_a0", "ota2_ugf_hz", "noise_uvrms")
              + tuple(f"c{bank}_{code}" for bank in (1, 2) for code in range(32))
              + tuple(f"delay_{label}_ns" for label, _ in OVERDRIVES)
              + tuple(f"{name}_c{code}" for name in ("k2", "k2dac", "kx") for code in STEP_CODES))

    result = {key: figures[key] for key in ("r1_in", "r1_dac", "r1_x", "r2a", "r2_dac", "r2_excite", "ron1", "ron2",
                                            "ota1_a0", "ota1_ugf_hz", "ota2_a0", "ota2_ugf_hz",
                                            "offset_v", "noise_uvrms")}
    result["c1"] = tuple(figures[f"c1_{code}"] for code in range(32))
    result["c2"] = tuple(figures[f"c2_{code}"] for code in range(32))
    result["static_out_v"] = tuple(figures[f"static_out_v_{k}"] for k in range(STATIC_POINTS))
    result["static_in_v"] = tuple(figures[f"static_in_v_{k}"] for k in range(STATIC_POINTS))
    result["static2_out_v"] = tuple(figures[f"static2_out_v_{k}"] for k in range(STATIC_POINTS))
    result["static2_in_v"] = tuple(figures[f"static2_in_v_{k}"] for k in range(STATIC_POINTS))
    result["delay_overdrive_v"] = tuple(volts for _, volts in OVERDRIVES)
    result["delay_s"] = tuple(figures[f"delay_{label}_ns"] * 1e-9 for label, _ in OVERDRIVES)
    for name in ("k2", "k2dac", "kx"):
        result[name] = {code: figures[f"{name}_c{code}"] for code in STEP_CODES}
    for code in STEP_CODES:
        result[f"step1_c{code}_v"] = figures[f"step_c{code}_v"]
    result["cpu_s"] = cpu
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def lines(result):
    """'name = value' lines: tuples as name_0, name_1, ..., dicts as name_KEY."""
    out = []
    for name, value in result.items():
        if isinstance(value, dict):
            out += [f"{name}_{key} = {item:.10g}" for key, item in value.items()]
        elif isinstance(value, tuple):
            out += [f"{name}_{index} = {item:.10g}" for index, item in enumerate(value)]
        else:
            out.append(f"{name} = {value:.10g}")
    return out


def main():
    try:
        result = measure()
    except BlockError as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(result)))
    print(f"cpu_total_s = {sum(result['cpu_s'].values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
