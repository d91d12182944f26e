# ============================================================================
# search.py  Dithered linear trim search, clock by clock
# ============================================================================
"""The trim search exactly as rtl/regata_cal.sv runs it, in integers.

Run as ``python3 -m model.search --sv`` to print the logic's constant
package from the constants below and the generated Pnom.
"""

import argparse
import math
import sys
from dataclasses import asdict, dataclass, replace

# ----------------------------------------------------------------------------
# Fixed by the trim bank and the logic
# ----------------------------------------------------------------------------

CODE_LOW, CODE_HIGH = 1, 30        # clamp, so that c - 1 and c + 1 exist
CODE_BITS = 5
RUN_LIMIT = 16                     # longest run of one bit value in a sane block
STEP_LIMIT = 4                     # largest code step of one decision
OVERLOAD_STEP = 4                  # step up after a pair of overloaded blocks
SETTLES = 3                        # single-code reversals that freeze the code
LFSR_BITS = 15                     # dither sequence, x^15 + x^14 + 1
LFSR_SEED = 1
BAND_FRACTION = 0.03               # error e at which one step is taken, of Pnom
NOMINAL_FACTOR = 0.967             # C(code) / C0 at nominal RC, 1 / 1.034
COEFF_FRAC = 12                    # resonator coefficient fraction bits
INPUT_SHIFT = 6                    # bit enters the resonator as +-64
STATE_BITS = 18                    # resonator state, saturating
POWER_BITS = 24                    # block power, saturating
ERROR_BITS = 16                    # scaled error e, saturating
SUM_BITS = 40                      # dither correlation over M pairs
TAIL_CLOCKS = 64                   # clocks run after done, idle outputs held

STATUS_RUNNING = 0
STATUS_SETTLED = 1
STATUS_UPDATE_LIMIT = 2
STATUS_HELD = 3
STATUS_NAMES = {STATUS_RUNNING: "running", STATUS_SETTLED: "settled",
                STATUS_UPDATE_LIMIT: "update limit", STATUS_HELD: "held"}

POWER_MAX = (1 << POWER_BITS) - 1
STATE_MAX = (1 << (STATE_BITS - 1)) - 1
ERROR_MAX = (1 << (ERROR_BITS - 1)) - 1
SUM_MAX = (1 << (SUM_BITS - 1)) - 1


@dataclass(frozen=True)
class Constants:
    """Search constants, shared with the logic's package."""

    skip: int = 256                # S, covers the settling after a code change
    length: int = 2048             # L, 18k clocks a decision with M = 4
    pairs: int = 4                 # M
    threshold: int = 1 << 24       # T0, Sigma of one code's step at nominal RC
    updates: int = 64              # U, a walk across the bank with noisy steps
    held: int = 8                  # K, several decisions hold near the crossing
    radius_shift: int = 5          # 32-clock resonator, settled well inside S
    power_shift: int = 5           # P near 1.4M at nominal, 10x headroom to saturation
    error_shift: int = 6           # e unsaturated for +-9 mV of input offset
    pnom: int = 0                  # nominal block power, from model.pnom

    def __post_init__(self):
        for name in ("skip", "length", "pairs", "threshold", "updates", "held", "radius_shift"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} = {value!r} must be a whole number of at least 1")
        for name in ("power_shift", "error_shift", "pnom"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 0:
                raise ValueError(f"{name} = {value!r} must be a whole number of at least 0")
        if self.pnom > POWER_MAX:
            raise ValueError(f"pnom = {self.pnom} exceeds the {POWER_BITS}-bit block power")
        if self.skip + self.length > 1 << 16:
            raise ValueError("skip + length must fit a 16-bit block counter")
        if (2 * STEP_LIMIT - 1) * max(self.half_steps) > SUM_MAX:
            raise ValueError(f"threshold = {self.threshold} exceeds the {SUM_BITS}-bit correlation")
        if self.pairs * ERROR_MAX * ERROR_MAX > SUM_MAX:
            raise ValueError(f"pairs = {self.pairs} can overflow the {SUM_BITS}-bit correlation")

    @property
    def half_steps(self):
        """Half of T(c) for every code, so that |Sigma| >= (2k - 1) HALF[c]
        rounds -Sigma / T(c) to k codes or more.

        One code is a larger part of RC at low codes, where the bank is
        small, so T scales with the square of the code's step in RC.
        """
        return tuple(max(1, round(self.threshold * (NOMINAL_FACTOR / (0.70 + 0.6 * code / 31)) ** 2 / 2))
                     for code in range(1 << CODE_BITS))

    @property
    def pole_a(self):
        """2 r cos(2 pi / 16), in units of 2^-COEFF_FRAC."""
        radius = 1 - 2.0 ** -self.radius_shift
        return round(2 * radius * math.cos(2 * math.pi / 16) * (1 << COEFF_FRAC))

    @property
    def pole_b(self):
        """r^2, in units of 2^-COEFF_FRAC."""
        radius = 1 - 2.0 ** -self.radius_shift
        return round(radius * radius * (1 << COEFF_FRAC))


def nominal_threshold(pnom, pairs, error_shift):
    """T0 = 2 (4M) (0.03 Pnom / 2^E)^2: the Sigma that M pairs give when
    the two dithered codes sit 3% of Pnom either side of it."""
    return max(1, round(2 * 4 * pairs * (BAND_FRACTION * pnom / (1 << error_shift)) ** 2))


def default_constants():
    """The constants the logic carries, with the generated Pnom and the T0
    that follows from it."""
    from model import pnom
    constants = Constants()
    return replace(constants, pnom=pnom.PNOM,
                   threshold=nominal_threshold(pnom.PNOM, constants.pairs, constants.error_shift))


def lfsr_next(state):
    """One shift of the dither register, feedback from bits 14 and 13."""
    feedback = ((state >> (LFSR_BITS - 1)) ^ (state >> (LFSR_BITS - 2))) & 1
    return ((state << 1) & ((1 << LFSR_BITS) - 1)) | feedback


def lfsr_bits(count, state=LFSR_SEED):
    """The dither bits of count clocks from a state, and the state after."""
    bits = []
    for _ in range(count):
        bits.append(state & 1)
        state = lfsr_next(state)
    return bits, state


def _saturate(value, limit):
    return max(-limit, min(limit, value))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Search:
    """One calibration engine. Call outputs(), run the loop for one clock
    with them, then clock() with the bit that the loop gave."""

    def __init__(self, constants, start_code):
        if not isinstance(start_code, int) or not 0 <= start_code < 1 << CODE_BITS:
            raise ValueError(f"start code {start_code!r} is not a {CODE_BITS}-bit code")
        self.constants = constants
        self.start_code = start_code
        self.reset()

    # reset and start
    def reset(self):
        self.running = False
        self.done = False
        self.status = STATUS_RUNNING
        self.code = self.start_code
        self.phase = 0
        self.lfsr = LFSR_SEED
        self.pair = 0
        self.second = False
        self.count = 0
        self.state1 = self.state2 = 0
        self.power = 0
        self.run = 0
        self.last_bit = 0
        self.overload = False
        self.first_error = 0
        self.first_overload = False
        self.correlation = 0
        self.decisions = 0
        self.held_run = 0
        self.moved = False
        self.last_step = 0
        self.settles = 0

    def _begin(self):
        start_code = self.start_code
        self.reset()
        self.code = min(max(start_code, CODE_LOW), CODE_HIGH)
        self.running = True

    # outputs, all registered
    def code_dither(self):
        """+1 for the block that applies c + 1, -1 for c - 1."""
        plus_first = self.pair % 2 == 0
        return 1 if plus_first != self.second else -1

    def outputs(self):
        """trim, excite, dither, excite_en, done, status for the coming clock."""
        if self.running:
            return self.code + self.code_dither(), (self.phase >> 3) & 1, self.lfsr & 1, 1, 0, STATUS_RUNNING
        return self.code, 0, 0, 0, int(self.done), self.status

    # one clock
    def clock(self, bit, start=0):
        if bit not in (0, 1) or start not in (0, 1):
            raise ValueError(f"bit {bit!r} and start {start!r} must be 0 or 1")
        if not self.running:
            if start and not self.done:
                self._begin()
            return
        constants = self.constants
        self.phase = (self.phase + 1) & 15
        self.lfsr = lfsr_next(self.lfsr)

        sample = (1 if bit else -1) << INPUT_SHIFT
        feedback = (constants.pole_a * self.state1 >> COEFF_FRAC) - (constants.pole_b * self.state2 >> COEFF_FRAC)
        output = _saturate(sample + feedback, STATE_MAX)
        self.state1, self.state2 = output, self.state1

        if self.count >= constants.skip:
            scaled = output >> constants.power_shift
            self.power = min(self.power + scaled * scaled, POWER_MAX)
            self.run = self.run + 1 if self.count > constants.skip and bit == self.last_bit else 1
            if self.run > RUN_LIMIT:
                self.overload = True
        self.last_bit = bit

        self.count += 1
        if self.count == constants.skip + constants.length:
            self._end_block()

    # block end, pair end and decision
    def _end_block(self):
        constants = self.constants
        power = POWER_MAX if self.overload else self.power
        error = _saturate((power - constants.pnom) >> constants.error_shift, ERROR_MAX)
        overload = self.overload
        self.count = 0
        self.state1 = self.state2 = 0
        self.power = 0
        self.run = 0
        self.overload = False

        if not self.second:
            self.first_error, self.first_overload = error, overload
            self.second = True
            return
        self.second = False

        # Both blocks of the pair overloaded, so RC is far too low: a full
        # step up at once, whatever the sum so far.
        if self.first_overload and overload:
            self.correlation = 0
            self.pair = 0
            self._apply(OVERLOAD_STEP)
            return
        if self.pair % 2 == 0:
            plus, minus = self.first_error, error
        else:
            plus, minus = error, self.first_error
        self.correlation += plus * plus - minus * minus
        self.pair += 1
        if self.pair == constants.pairs:
            step = self.step(self.correlation, self.code)
            self.correlation = 0
            self.pair = 0
            self._apply(step)

    def step(self, correlation, code):
        """clamp(round(-Sigma / T(c)), -4, 4) by comparisons with HALF[c]."""
        half = self.constants.half_steps[code]
        size = sum(1 for k in range(1, STEP_LIMIT + 1) if abs(correlation) >= (2 * k - 1) * half)
        return -size if correlation > 0 else size

    def _apply(self, step):
        self.decisions += 1
        code = min(max(self.code + step, CODE_LOW), CODE_HIGH)
        applied = code - self.code
        if applied == 0:
            # A search that starts on a flat stretch at the clamp must not
            # freeze there, so holds count only once the code has moved.
            if self.moved:
                self.held_run += 1
        else:
            self.moved = True
            self.held_run = 0
            # Only a reversal between single-code steps is a settle at the
            # crossing; a wide swing also reverses and must not count.
            if abs(applied) > 1:
                self.settles = 0
            elif self.last_step == -applied:
                self.settles += 1
            self.last_step = applied
            self.code = code
        self._check_freeze()

    def _check_freeze(self):
        constants = self.constants
        if self.settles >= SETTLES:
            self._freeze(STATUS_SETTLED)
        elif self.held_run >= constants.held:
            self._freeze(STATUS_HELD)
        elif self.decisions >= constants.updates:
            self._freeze(STATUS_UPDATE_LIMIT)

    def _freeze(self, status):
        self.running = False
        self.done = True
        self.status = status


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def run(plant, constants, start_code, max_clocks, start_clock=1, tail=TAIL_CLOCKS):
    """Search around a plant, whose clock(trim, excite, dither, excite_en)
    returns the bit. Returns the outputs and bit of every clock as lists of tuples,
    and the clock at which done rose (None if it never did).

    The run ends tail clocks after done rises, or at max_clocks.
    """
    if max_clocks < 1 or start_clock < 0 or tail < 0:
        raise ValueError("max_clocks must be at least 1, start_clock and tail at least 0")
    search = Search(constants, start_code)
    trace = []
    done_clock = None
    for clock in range(max_clocks):
        if done_clock is not None and clock >= done_clock + tail:
            break
        outputs = search.outputs()
        bit = plant.clock(*outputs[:4])
        trace.append(outputs + (bit,))
        search.clock(bit, int(clock == start_clock))
        if search.done and done_clock is None:
            done_clock = clock + 1
    return {"trace": trace, "code": search.code, "status": search.status,
            "done_clock": done_clock, "decisions": search.decisions}


# ----------------------------------------------------------------------------
# Logic constants
# ----------------------------------------------------------------------------

def package(constants):
    """SystemVerilog package of the constants, for rtl/."""
    fields = asdict(constants)
    rows = [("SKIP", fields["skip"]), ("LENGTH", fields["length"]), ("PAIRS", fields["pairs"]),
            ("THRESHOLD", fields["threshold"]), ("UPDATES", fields["updates"]), ("HELD", fields["held"]),
            ("POLE_A", constants.pole_a), ("POLE_B", constants.pole_b),
            ("POWER_SHIFT", fields["power_shift"]), ("ERROR_SHIFT", fields["error_shift"]),
            ("PNOM", fields["pnom"]), ("CODE_LOW", CODE_LOW), ("CODE_HIGH", CODE_HIGH),
            ("RUN_LIMIT", RUN_LIMIT), ("COEFF_FRAC", COEFF_FRAC), ("INPUT_SHIFT", INPUT_SHIFT),
            ("STATE_BITS", STATE_BITS), ("POWER_BITS", POWER_BITS), ("ERROR_BITS", ERROR_BITS),
            ("SUM_BITS", SUM_BITS), ("STEP_LIMIT", STEP_LIMIT), ("OVERLOAD_STEP", OVERLOAD_STEP),
            ("SETTLES", SETTLES), ("LFSR_BITS", LFSR_BITS), ("LFSR_SEED", LFSR_SEED)]
    width = max(len(name) for name, _ in rows)
    lines = ["// " + "=" * 76,
             "// regata_cal_pkg.sv  Trim search constants",
             "// " + "=" * 76,
             "// Generated by `make rtl-constants` (python3 -m model.search --sv) from",
             "// model/search.py and model/pnom.py. Do not edit.",
             "",
             "package regata_cal_pkg;",
             ""]
    # THRESHOLD can exceed a 32-bit int, so it is declared as a longint.
    lines += [f"  localparam {'longint' if name == 'THRESHOLD' else 'int':<7} {name:<{width}} = {value};"
              for name, value in rows]
    # HALF[c] as a case table, which every tool reads as a constant ROM
    lines += ["",
              "  function automatic longint half_step(input logic [4:0] code);",
              "    case (code)"]
    lines += [f"      5'd{code:<2}: half_step = {half};" for code, half in enumerate(constants.half_steps[:-1])]
    lines += [f"      default: half_step = {constants.half_steps[-1]};",
              "    endcase",
              "  endfunction",
              "", "endpackage", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.search", description="Regata trim search constants")
    parser.add_argument("--sv", action="store_true", help="print the logic's constant package")
    args = parser.parse_args(argv)
    constants = default_constants()
    if args.sv:
        sys.stdout.write(package(constants))
    else:
        for name, value in asdict(constants).items():
            print(f"{name:<14} {value}")


if __name__ == "__main__":
    main()
