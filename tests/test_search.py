# ============================================================================
# test_search.py  Trim search model, clock by clock
# ============================================================================

from dataclasses import replace

import pytest

from model import search as se

SHORT = se.Constants(skip=1, length=15, pairs=1, threshold=3000000, updates=40, held=3, error_shift=0)


class Scripted(se.Search):
    """Search whose block power is a function of the applied code, so that
    every decision can be worked out by hand. codes lists the code after
    every decision."""

    def __init__(self, constants, start_code, power, overload=lambda code: False):
        self.power_of, self.overload_of = power, overload
        self.codes = []
        super().__init__(constants, start_code)

    def _end_block(self):
        applied = self.code + self.code_dither()
        self.power = self.power_of(applied)
        self.overload = self.overload_of(applied)
        super()._end_block()

    def _apply(self, step):
        super()._apply(step)
        self.codes.append(self.code)


def start(search):
    search.clock(0, 1)
    return search


def finish(search, bit=0, limit=100000):
    clocks = 0
    while search.running and clocks < limit:
        search.clock(bit)
        clocks += 1
    return clocks


def linear(code):
    return 1000 * code


def cubic(code):
    return round(1000 * (code - 10.5) ** 3) + 10 ** 7


# ----------------------------------------------------------------------------
# Start and clamp
# ----------------------------------------------------------------------------

def test_reset_outputs_hold_the_start_code():
    assert se.Search(SHORT, 31).outputs() == (31, 0, 0, 0, 0, 0)


@pytest.mark.parametrize("start_code, code, first, second", [(0, 1, 2, 0), (31, 30, 31, 29), (12, 12, 13, 11)])
def test_first_act_clamps_the_code(start_code, code, first, second):
    search = start(se.Search(SHORT, start_code))
    assert search.code == code
    assert search.outputs() == (first, 0, 1, 1, 0, 0)
    for _ in range(16):
        search.clock(0)
    assert search.outputs()[0] == second


def test_code_dither_alternates_within_and_between_pairs():
    constants = se.Constants(skip=1, length=3, pairs=2, threshold=1 << 30)
    search = start(se.Search(constants, 10))
    trims = []
    for _ in range(16):
        trims.append(search.outputs()[0])
        search.clock(0)
    assert trims == [11] * 4 + [9] * 4 + [9] * 4 + [11] * 4


def test_start_is_ignored_once_done():
    search = Scripted(replace(SHORT, pnom=10500), 0, linear)
    finish(start(search))
    frozen = search.outputs()
    search.clock(0, 1)
    assert search.outputs() == frozen and not search.running


# ----------------------------------------------------------------------------
# Excitation and dither
# ----------------------------------------------------------------------------

def test_excite_is_bit_three_of_the_phase_from_start():
    search = start(se.Search(SHORT, 16))
    excite = []
    for _ in range(32):
        excite.append(search.outputs()[1])
        search.clock(0)
    assert excite == ([0] * 8 + [1] * 8) * 2


def test_dither_register_has_the_full_period():
    state, seen = se.LFSR_SEED, set()
    for _ in range(1 << se.LFSR_BITS):
        seen.add(state)
        state = se.lfsr_next(state)
    assert len(seen) == (1 << se.LFSR_BITS) - 1 and 0 not in seen
    assert state == se.lfsr_next(se.LFSR_SEED)


def test_dither_register_feeds_back_bits_fourteen_and_thirteen():
    assert se.lfsr_next(0b100000000000000) == 0b000000000000001
    assert se.lfsr_next(0b010000000000000) == 0b100000000000001
    assert se.lfsr_next(0b110000000000000) == 0b100000000000000
    assert se.lfsr_next(0b000000000000001) == 0b000000000000010


def test_dither_follows_the_register_and_restarts_with_every_start():
    bits, _ = se.lfsr_bits(100)
    assert bits[:16] == [1] + [0] * 13 + [1, 1]
    search = start(se.Search(SHORT, 16))
    seen = []
    for _ in range(100):
        seen.append(search.outputs()[2])
        search.clock(0)
    assert seen == bits
    search.reset()
    assert search.outputs()[2] == 0
    start(search)
    assert [search.outputs()[2]] == bits[:1]


def test_excite_enable_and_dither_fall_with_done():
    search = Scripted(replace(SHORT, pnom=10500), 0, linear)
    finish(start(search))
    assert search.outputs()[1:5] == (0, 0, 0, 1)


# ----------------------------------------------------------------------------
# Update
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [1, 14, 30])
def test_step_rounds_minus_sigma_over_t(code):
    search = se.Search(SHORT, 16)
    half = SHORT.half_steps[code]
    for size in range(1, se.STEP_LIMIT + 1):
        edge = (2 * size - 1) * half
        assert search.step(edge - 1, code) == -(size - 1)
        assert search.step(edge, code) == -size
        assert search.step(-edge + 1, code) == size - 1
        assert search.step(-edge, code) == size
    assert search.step(100 * half, code) == -se.STEP_LIMIT
    assert search.step(-100 * half, code) == se.STEP_LIMIT
    assert search.step(0, code) == 0


def test_t_scales_with_the_square_of_the_code_step():
    halves = SHORT.half_steps
    assert all(low > high for low, high in zip(halves, halves[1:]))
    assert halves[5] / halves[26] == pytest.approx(((0.70 + 0.6 * 26 / 31) / (0.70 + 0.6 * 5 / 31)) ** 2, rel=1e-6)
    assert halves[14] == pytest.approx(SHORT.threshold / 2 * (0.967 / (0.70 + 0.6 * 14 / 31)) ** 2, abs=1)


def test_nominal_threshold():
    assert se.nominal_threshold(1474635, 4, 6) == round(32 * (0.03 * 1474635 / 64) ** 2)


# ----------------------------------------------------------------------------
# Freeze exits
# ----------------------------------------------------------------------------

def test_settles_after_three_single_code_reversals():
    # P = 1000 c against Pnom = P(10.5): Sigma = 4e6 (c - 10.5), HALF about 1.7e6 to 2.7e6
    search = Scripted(replace(SHORT, pnom=10500), 0, linear)
    finish(start(search))
    assert search.codes == [5, 9, 11, 10, 11, 10, 11]
    assert (search.status, search.code, search.settles) == (se.STATUS_SETTLED, 11, 3)


def test_a_wide_swing_never_settles():
    # a cubic error swings the code between 9 and 13, reversing at every decision
    search = Scripted(replace(SHORT, pnom=10 ** 7, updates=12), 10, cubic)
    finish(start(search))
    assert search.codes == [13, 9] * 6
    assert (search.status, search.settles) == (se.STATUS_UPDATE_LIMIT, 0)


def test_update_limit():
    search = Scripted(replace(SHORT, pnom=10500, updates=2), 0, linear)
    finish(start(search))
    assert (search.status, search.code, search.decisions) == (se.STATUS_UPDATE_LIMIT, 9, 2)


def test_holds_at_the_clamp_count_only_after_a_move():
    # the error always asks for a higher code, and the start sits at the clamp
    search = Scripted(replace(SHORT, pnom=40000, updates=10), 31, linear)
    finish(start(search))
    assert (search.status, search.code, search.held_run, search.moved) == (se.STATUS_UPDATE_LIMIT, 30, 0, False)


def test_held_at_the_clamp_after_a_move():
    search = Scripted(replace(SHORT, pnom=40000, updates=10), 27, linear)
    finish(start(search))
    assert search.codes == [30, 30, 30, 30]
    assert (search.status, search.code, search.held_run) == (se.STATUS_HELD, 30, 3)


def test_no_excitation_runs_to_the_update_limit():
    search = Scripted(replace(SHORT, updates=6), 16, power=lambda code: 500)
    finish(start(search))
    assert (search.status, search.code, search.decisions) == (se.STATUS_UPDATE_LIMIT, 16, 6)


# ----------------------------------------------------------------------------
# Overload
# ----------------------------------------------------------------------------

def test_overload_pair_steps_up_by_four():
    search = Scripted(replace(SHORT, updates=3), 0, power=lambda code: 0, overload=lambda code: True)
    finish(start(search))
    assert search.codes == [5, 9, 13]
    assert (search.status, search.code, search.held_run) == (se.STATUS_UPDATE_LIMIT, 13, 0)


def test_overload_step_stops_at_the_clamp_then_holds():
    search = Scripted(replace(SHORT, updates=10), 25, power=lambda code: 0, overload=lambda code: True)
    finish(start(search))
    assert search.codes == [29, 30, 30, 30, 30]
    assert (search.status, search.code, search.held_run) == (se.STATUS_HELD, 30, 3)


def test_overload_in_one_block_only_is_a_large_power():
    search = Scripted(replace(SHORT, pnom=0, updates=1), 16, power=lambda code: 0,
                      overload=lambda code: code == 17)
    finish(start(search))
    assert search.codes == [16 - se.STEP_LIMIT]


@pytest.mark.parametrize("run, overloaded", [(16, False), (17, True)])
def test_a_run_longer_than_sixteen_overloads(run, overloaded):
    search = start(se.Search(se.Constants(skip=4, length=64), 16))
    for clock in range(4 + 40):
        search.clock(1 if 4 <= clock < 4 + run else clock % 2)
    assert search.overload == overloaded


def test_held_bits_overload_the_real_block():
    search = start(se.Search(se.Constants(skip=4, length=64, pairs=1, updates=2), 16))
    finish(search, bit=1)
    assert (search.status, search.code) == (se.STATUS_UPDATE_LIMIT, 24)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fields", [{"skip": 0}, {"length": 0}, {"pairs": 0}, {"threshold": 0},
                                    {"threshold": se.SUM_MAX}, {"pairs": 600}, {"pnom": se.POWER_MAX + 1},
                                    {"skip": 1 << 15, "length": (1 << 15) + 1}, {"radius_shift": 1.5}])
def test_bad_constants_raise(fields):
    with pytest.raises(ValueError):
        se.Constants(**fields)


@pytest.mark.parametrize("code", [-1, 32, 3.0])
def test_bad_start_code_raises(code):
    with pytest.raises(ValueError):
        se.Search(SHORT, code)


@pytest.mark.parametrize("bit, start_level", [(2, 0), (0, -1), (None, 0)])
def test_bad_clock_input_raises(bit, start_level):
    with pytest.raises(ValueError):
        se.Search(SHORT, 0).clock(bit, start_level)


class Alternating:
    """Plant whose bit alternates, whatever the search applies."""

    def __init__(self):
        self.clocks = 0

    def clock(self, trim, excite, dither, excite_en):
        self.clocks += 1
        return self.clocks % 2


@pytest.mark.parametrize("tail", [0, 1, 64])
def test_run_stops_tail_clocks_after_done(tail):
    plant = Alternating()
    result = se.run(plant, replace(SHORT, updates=3), 0, 100000, tail=tail)
    done = result["done_clock"]
    assert done is not None
    assert len(result["trace"]) == plant.clocks == done + tail
    assert all(row[1:5] == (0, 0, 0, 1) for row in result["trace"][done:])
    assert len({row[:6] for row in result["trace"][done:]}) <= 1


def test_run_without_done_reaches_its_limit():
    result = se.run(Alternating(), replace(SHORT, updates=1000, held=1000), 0, 500)
    assert result["done_clock"] is None and len(result["trace"]) == 500


def test_bad_run_length_raises():
    with pytest.raises(ValueError):
        se.run(None, SHORT, 0, 0)


# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

def test_package_text():
    text = se.package(se.Constants(skip=70, threshold=5000000000, pnom=812))
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert lines[1].startswith("// regata_cal_pkg.sv")
    assert "package regata_cal_pkg;" in lines and "endpackage" in lines
    assert "localparam int SKIP = 70;" in lines
    assert "localparam longint THRESHOLD = 5000000000;" in lines
    assert "localparam int POLE_A = 7332;" in lines
    assert "localparam int POLE_B = 3844;" in lines
    assert "localparam int PNOM = 812;" in lines
    assert "localparam int LFSR_SEED = 1;" in lines
    halves = se.Constants(threshold=5000000000).half_steps
    assert f"5'd0 : half_step = {halves[0]};" in lines
    assert f"5'd30: half_step = {halves[30]};" in lines
    assert f"default: half_step = {halves[31]};" in lines
    assert text.endswith("endpackage\n")
