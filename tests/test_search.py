# ============================================================================
# test_search.py  Trim search model, clock by clock
# ============================================================================

from dataclasses import replace

import pytest

from model import search as se

SHORT = se.Constants(skip=1, length=15, pairs=1, threshold=0, updates=40, held=3, error_shift=0)


class Scripted(se.Search):
    """Search whose block power is a function of the applied code, so that
    every decision can be worked out by hand."""

    def __init__(self, constants, start_code, power, overload=lambda code: False):
        self.power_of, self.overload_of = power, overload
        super().__init__(constants, start_code)

    def _end_block(self):
        applied = self.code + self.dither()
        self.power = self.power_of(applied)
        self.overload = self.overload_of(applied)
        super()._end_block()


def start(search):
    search.clock(0, 1)
    return search


def finish(search, bit=0, limit=100000):
    clocks = 0
    while search.running and clocks < limit:
        search.clock(bit)
        clocks += 1
    return clocks


def square(code):
    return 100 * code * code


# ----------------------------------------------------------------------------
# Start and clamp
# ----------------------------------------------------------------------------

def test_reset_outputs_hold_the_start_code():
    assert se.Search(SHORT, 31).outputs() == (31, 0, 0, 0, 0)


@pytest.mark.parametrize("start_code, code, first, second", [(0, 1, 2, 0), (31, 30, 31, 29), (12, 12, 13, 11)])
def test_first_act_clamps_the_code(start_code, code, first, second):
    search = start(se.Search(SHORT, start_code))
    assert search.code == code
    assert search.outputs() == (first, 0, 1, 0, 0)
    for _ in range(16):
        search.clock(0)
    assert search.outputs()[0] == second


def test_dither_alternates_within_and_between_pairs():
    constants = se.Constants(skip=1, length=3, pairs=2, threshold=se.SUM_MAX)
    search = start(se.Search(constants, 10))
    trims = []
    for _ in range(16):
        trims.append(search.outputs()[0])
        search.clock(0)
    assert trims == [11] * 4 + [9] * 4 + [9] * 4 + [11] * 4


def test_start_is_ignored_once_done():
    search = Scripted(SHORT, 16, power=lambda code: 500)
    finish(start(search))
    frozen = search.outputs()
    search.clock(0, 1)
    assert search.outputs() == frozen and not search.running


# ----------------------------------------------------------------------------
# Excitation
# ----------------------------------------------------------------------------

def test_excite_is_bit_three_of_the_phase_from_start():
    search = start(se.Search(SHORT, 16))
    excite = []
    for _ in range(32):
        excite.append(search.outputs()[1])
        search.clock(0)
    assert excite == ([0] * 8 + [1] * 8) * 2


def test_excite_enable_falls_with_done():
    search = Scripted(SHORT, 16, power=lambda code: 500)
    finish(start(search))
    assert search.outputs()[1:4] == (0, 0, 1)


# ----------------------------------------------------------------------------
# Freeze exits
# ----------------------------------------------------------------------------

def test_settles_after_three_reversals():
    # P = 100 c^2 against Pnom = P(10.5): climbs to 10, then 11, 10, 11, 10
    search = Scripted(replace(SHORT, pnom=11025), 0, square)
    finish(start(search))
    assert (search.status, search.code, search.decisions, search.reversals) == (se.STATUS_SETTLED, 10, 13, 3)


def test_update_limit():
    search = Scripted(replace(SHORT, pnom=11025, updates=5), 0, square)
    finish(start(search))
    assert (search.status, search.code, search.decisions) == (se.STATUS_UPDATE_LIMIT, 6, 5)


def test_held_when_the_step_would_leave_the_clamp():
    search = Scripted(replace(SHORT, pnom=100000), 31, square)
    finish(start(search))
    assert (search.status, search.code, search.decisions) == (se.STATUS_HELD, 30, 3)


def test_held_without_excitation():
    search = Scripted(SHORT, 16, power=lambda code: 500)
    finish(start(search))
    assert (search.status, search.code, search.decisions) == (se.STATUS_HELD, 16, 3)


def test_threshold_holds_a_correlation_that_does_not_exceed_it():
    # e^2(11) - e^2(9) = 12100^2 - 8100^2 = 80800000 at c = 10, Pnom = 0
    def code(threshold):
        search = Scripted(replace(SHORT, threshold=threshold, updates=1), 10, square)
        finish(start(search))
        return search.code
    assert code(80799999) == 9
    assert code(80800000) == 10


# ----------------------------------------------------------------------------
# Overload
# ----------------------------------------------------------------------------

def test_overload_step_goes_up_without_counting_holds():
    search = Scripted(replace(SHORT, updates=3), 0, power=lambda code: 0,
                      overload=lambda code: True)
    finish(start(search))
    assert (search.status, search.code, search.held_run) == (se.STATUS_UPDATE_LIMIT, 4, 0)


def test_overload_step_stops_at_the_clamp():
    search = Scripted(replace(SHORT, updates=4), 31, power=lambda code: 0,
                      overload=lambda code: True)
    finish(start(search))
    assert (search.status, search.code, search.held_run) == (se.STATUS_UPDATE_LIMIT, 30, 0)


@pytest.mark.parametrize("run, overloaded", [(16, False), (17, True)])
def test_a_run_longer_than_sixteen_overloads(run, overloaded):
    search = start(se.Search(se.Constants(skip=4, length=64), 16))
    for clock in range(4 + 40):
        search.clock(1 if 4 <= clock < 4 + run else clock % 2)
    assert search.overload == overloaded


def test_held_bits_overload_the_real_block():
    search = start(se.Search(se.Constants(skip=4, length=64, pairs=1, updates=2), 16))
    finish(search, bit=1)
    assert (search.status, search.code) == (se.STATUS_UPDATE_LIMIT, 18)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fields", [{"skip": 0}, {"length": 0}, {"pairs": 0}, {"threshold": -1},
                                    {"threshold": se.SUM_MAX + 1}, {"pairs": 600}, {"pnom": se.POWER_MAX + 1},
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

    def clock(self, trim, excite, excite_en):
        self.clocks += 1
        return self.clocks % 2


@pytest.mark.parametrize("tail", [0, 1, 64])
def test_run_stops_tail_clocks_after_done(tail):
    plant = Alternating()
    result = se.run(plant, replace(SHORT, updates=3), 0, 100000, tail=tail)
    done = result["done_clock"]
    assert done is not None
    assert len(result["trace"]) == plant.clocks == done + tail
    assert all(row[2] == 0 and row[3] == 1 for row in result["trace"][done:])
    assert len({row[:5] for row in result["trace"][done:]}) <= 1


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
    lines = text.splitlines()
    assert lines[1].startswith("// regata_cal_pkg.sv")
    assert "package regata_cal_pkg;" in lines and "endpackage" in lines
    assert "  localparam int     SKIP        = 70;" in lines
    assert "  localparam longint THRESHOLD   = 5000000000;" in lines
    assert "  localparam int     POLE_A      = 7332;" in lines
    assert "  localparam int     POLE_B      = 3844;" in lines
    assert "  localparam int     PNOM        = 812;" in lines
    assert text.endswith("endpackage\n")
