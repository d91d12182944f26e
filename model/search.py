# ============================================================================
# search.py  Dithered linear trim search, clock by clock
# ============================================================================
"""The trim search exactly as rtl/regata_cal.sv runs it, in integers.

Run as ``python3 -m model.search --sv`` to print the logic's constant
package from the constants below and the generated nominal measure.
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
MEASURE_BITS = 16                  # block measure, signed
SUM_BITS = 24                      # summed error over M pairs, signed
TAIL_CLOCKS = 64                   # clocks run after done, idle outputs held

# Demodulation weights of phases 0 to 7, 4 cos(2 pi (p - 1.5) / 16) rounded.
# Phases 8 to 15 take the same weights negated, as the excitation does.
WEIGHTS = (3, 4, 4, 3, 2, 1, -1, -2)
WEIGHT_BITS = 4

STATUS_RUNNING = 0
STATUS_SETTLED = 1
STATUS_UPDATE_LIMIT = 2
STATUS_HELD = 3
STATUS_NAMES = {STATUS_RUNNING: "running", STATUS_SETTLED: "settled",
                STATUS_UPDATE_LIMIT: "update limit", STATUS_HELD: "held"}

MEASURE_MAX = (1 << (MEASURE_BITS - 1)) - 1
SUM_MAX = (1 << (SUM_BITS - 1)) - 1
WEIGHT_SUM = 2 * sum(abs(weight) for weight in WEIGHTS)


def weight(phase):
    """Demodulation weight of an excitation phase 0 to 15."""
    value = WEIGHTS[phase & 7]
    return -value if phase & 8 else value


@dataclass(frozen=True)
class Constants:
    """Search constants, shared with the logic's package."""

    skip: int = 256                # S, covers the settling after a code change
    length: int = 2048             # L
    pairs: int = 4                 # M
    threshold: int = 0             # on the error summed over 2M blocks
    updates: int = 64              # U, a walk across the bank with noisy steps
    held: int = 8                  # K, several decisions hold near the crossing
    lock: int = MEASURE_MAX        # a block measure at or above this is overload
    mnom: int = 0                  # nominal block measure, from model.mnom

    def __post_init__(self):
        for name in ("skip", "length", "pairs", "updates", "held"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{name} = {value!r} must be a whole number of at least 1")
        for name in ("threshold", "lock", "mnom"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 0:
                raise ValueError(f"{name} = {value!r} must be a whole number of at least 0")
        if self.skip + self.length > 1 << 16:
            raise ValueError("skip + length must fit a 16-bit block counter")
        if WEIGHT_SUM * self.length // 16 + 16 > MEASURE_MAX:
            raise ValueError(f"length = {self.length} can overflow the {MEASURE_BITS}-bit block measure")
        for name in ("lock", "mnom"):
            if getattr(self, name) > MEASURE_MAX:
                raise ValueError(f"{name} = {getattr(self, name)} exceeds the {MEASURE_BITS}-bit block measure")
        if 2 * self.pairs * 2 * (MEASURE_MAX + 1) > SUM_MAX:
            raise ValueError(f"pairs = {self.pairs} can overflow the {SUM_BITS}-bit error sum")
        if self.threshold > SUM_MAX:
            raise ValueError(f"threshold = {self.threshold} exceeds the {SUM_BITS}-bit error sum")

    @property
    def overload_error(self):
        """Error an overloaded block adds, as low as any block can give."""
        return -(WEIGHT_SUM * self.length // 16) - self.mnom


def default_constants():
    """The constants the logic carries, with the generated nominal measure."""
    from model import mnom
    return replace(Constants(), mnom=mnom.MNOM, lock=mnom.LOCK)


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
        self.pair = 0
        self.second = False
        self.count = 0
        self.measure = 0
        self.run = 0
        self.last_bit = 0
        self.overload = False
        self.first_overload = False
        self.total = 0
        self.decisions = 0
        self.held_run = 0
        self.reversals = 0
        self.direction = 0

    def _begin(self):
        start_code = self.start_code
        self.reset()
        self.code = min(max(start_code, CODE_LOW), CODE_HIGH)
        self.running = True

    # outputs, all registered
    def dither(self):
        """+1 for the block that applies c + 1, -1 for c - 1."""
        plus_first = self.pair % 2 == 0
        return 1 if plus_first != self.second else -1

    def outputs(self):
        """trim, excite, excite_en, done, status for the coming clock."""
        if self.running:
            return self.code + self.dither(), (self.phase >> 3) & 1, 1, 0, STATUS_RUNNING
        return self.code, 0, 0, int(self.done), self.status

    # one clock
    def clock(self, bit, start=0):
        if bit not in (0, 1) or start not in (0, 1):
            raise ValueError(f"bit {bit!r} and start {start!r} must be 0 or 1")
        if not self.running:
            if start and not self.done:
                self._begin()
            return
        constants = self.constants

        if self.count >= constants.skip:
            value = weight(self.phase)
            self.measure += value if bit else -value
            self.run = self.run + 1 if self.count > constants.skip and bit == self.last_bit else 1
            if self.run > RUN_LIMIT:
                self.overload = True
        self.last_bit = bit
        self.phase = (self.phase + 1) & 15

        self.count += 1
        if self.count == constants.skip + constants.length:
            self._end_block()

    # block end, pair end and decision
    def _end_block(self):
        constants = self.constants
        overload = self.overload or self.measure >= constants.lock
        error = constants.overload_error if overload else self.measure - constants.mnom
        self.count = 0
        self.measure = 0
        self.run = 0
        self.overload = False

        if not self.second:
            self.total += error
            self.first_overload = overload
            self.second = True
            return
        self.second = False

        if self.first_overload and overload:
            self._overload_step()
            return
        self.total += error
        self.pair += 1
        if self.pair == constants.pairs:
            self._decide()

    def _decide(self):
        constants = self.constants
        self.decisions += 1
        if self.total > constants.threshold:
            step = -1
        elif self.total < -constants.threshold:
            step = 1
        else:
            step = 0
        self.total = 0
        self.pair = 0
        if step == 0 or not CODE_LOW <= self.code + step <= CODE_HIGH:
            self.held_run += 1
        else:
            self._move(step)
            self.held_run = 0
        self._check_freeze()

    def _overload_step(self):
        # Both blocks of the pair overloaded, so RC is far too low: step up,
        # and leave the held count alone, so the held exit cannot fire here.
        self.decisions += 1
        self.total = 0
        self.pair = 0
        if self.code < CODE_HIGH:
            self._move(1)
        self._check_freeze()

    def _move(self, step):
        if self.direction and step != self.direction:
            self.reversals += 1
        self.direction = step
        self.code += step

    def _check_freeze(self):
        constants = self.constants
        if self.reversals >= 3:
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
    """Search around a plant, whose clock(trim, excite, excite_en) returns
    the bit. Returns the outputs and bit of every clock as lists of tuples,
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
        bit = plant.clock(*outputs[:3])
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
            ("LOCK", fields["lock"]), ("MNOM", fields["mnom"]), ("OVERLOAD_ERROR", constants.overload_error),
            ("CODE_LOW", CODE_LOW), ("CODE_HIGH", CODE_HIGH), ("RUN_LIMIT", RUN_LIMIT),
            ("MEASURE_BITS", MEASURE_BITS), ("SUM_BITS", SUM_BITS), ("WEIGHT_BITS", WEIGHT_BITS)]
    rows += [(f"WEIGHT{phase}", value) for phase, value in enumerate(WEIGHTS)]
    width = max(len(name) for name, _ in rows)
    lines = ["// " + "=" * 76,
             "// regata_cal_pkg.sv  Trim search constants",
             "// " + "=" * 76,
             "// Generated by `make rtl-constants` (python3 -m model.search --sv) from",
             "// model/search.py and model/mnom.py. Do not edit.",
             "",
             "package regata_cal_pkg;",
             ""]
    lines += [f"  localparam int {name:<{width}} = {value};"
              for name, value in rows]
    lines += ["", "endpackage", ""]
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
