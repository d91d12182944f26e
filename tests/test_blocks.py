# ============================================================================
# test_blocks.py  Parsing and checking of the block runs, without ngspice
# ============================================================================

import os
import stat

import pytest

from model import blocks


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

GOOD = """
Circuit: regata loop model
op: outp 0.606 outn 0.606
m_fu                =  1.192950e+07
ota1_a0 = 8198.04
ota1_ugf_hz = 3.03652E+06
offset_v = -7.01e-12
"""


def test_figures_are_read():
    values = blocks.parse_figures(GOOD, ("ota1_a0", "ota1_ugf_hz", "offset_v"))
    assert values == {"ota1_a0": 8198.04, "ota1_ugf_hz": 3.03652e6, "offset_v": -7.01e-12}


def test_other_lines_are_ignored():
    # a measure's own line carries more words, and is not a figure asked for
    assert blocks.parse_figures(GOOD, ("ota1_a0",)) == {"ota1_a0": 8198.04}


def test_missing_figure_raises():
    with pytest.raises(blocks.BlockError, match="ota2_a0 is missing"):
        blocks.parse_figures(GOOD, ("ota1_a0", "ota2_a0"), "ota2")


def test_empty_figure_raises():
    # what ngspice's echo prints for a vector that a failed line never made
    with pytest.raises(blocks.BlockError, match="k2_c16 is empty"):
        blocks.parse_figures("k2_c16 = \n", ("k2_c16",))


@pytest.mark.parametrize("word", ["abc", "1.2.3", "0.5V", "$&fig_a0", "1e"])
def test_non_numeric_figure_raises(word):
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.parse_figures(f"r2a = {word}\n", ("r2a",))


@pytest.mark.parametrize("word", ["nan", "-nan", "NaN", "inf", "-inf", "Infinity", "1e999"])
def test_non_finite_figure_raises(word):
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.parse_figures(f"r2a = {word}\n", ("r2a",))


def test_figure_printed_twice_raises():
    # a second value under one name could be a stale one
    with pytest.raises(blocks.BlockError, match="printed 2 times"):
        blocks.parse_figures("c1_3 = 2.8e-11\nc1_3 = 2.9e-11\n", ("c1_3",))


def test_name_must_match_whole():
    with pytest.raises(blocks.BlockError, match="c1_1 is missing"):
        blocks.parse_figures("c1_10 = 3.3e-11\nxc1_1 = 2.7e-11\n", ("c1_1",))


# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------

def test_clean_run_passes():
    blocks.check_run(0, GOOD + "OSDI(debug) n.x1.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\n")


def test_exit_status_raises():
    with pytest.raises(blocks.BlockError, match="status 1"):
        blocks.check_run(1, GOOD, "ota1")


@pytest.mark.parametrize("line", [
    "Error: measure  m_fu  when(WHEN) : out of interval",
    " meas tran m_a find x2 at=2e-05 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.281e-03, timestep = 1.25e-19: trouble with node",
    "run simulation(s) aborted",
    "ERROR: no such vector v(x2p)",
])
def test_failure_line_raises(line):
    with pytest.raises(blocks.BlockError, match="failure line"):
        blocks.check_run(0, GOOD + line + "\n", "step2")


def test_failed_measure_with_an_old_value_raises():
    # a failed .meas keeps its old value, so the figure after it looks fine
    text = "Error: measure  m_a  find(AT) : out of interval\n meas tran m_a find x2 at=1 failed!\nk2_c0 = 0.53\n"
    assert blocks.parse_figures(text, ("k2_c0",)) == {"k2_c0": 0.53}
    with pytest.raises(blocks.BlockError):
        blocks.check_run(0, text, "step2")


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_tokens_become_includes():
    text = "title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\nr1 a 0 1k\n.end\n"
    deck = blocks.compose(text, "/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[:4] == ["title", ".include /run/header.spice", ".include /run/cells.spice", "r1 a 0 1k"]


def test_reused_deck_gets_includes_and_options_after_its_title():
    deck = blocks.compose("title\nr1 a 0 1k\n.end\n", "/h", "/n", "reltol=1e-4", "why").splitlines()
    assert deck == ["title", ".include /h", ".include /n", "* why", ".options reltol=1e-4", "r1 a 0 1k", ".end"]


def test_deck_without_title_raises():
    with pytest.raises(blocks.BlockError, match="title"):
        blocks.compose("\nr1 a 0 1k\n", "/h", "/n")


def test_path_with_space_raises():
    with pytest.raises(blocks.BlockError, match="white space"):
        blocks.compose("title\n", "/my run/header.spice", "/n")


HIERARCHY = """.subckt cell a b vss
xbank a b vss bank
.ends
.subckt bank a b vss
xsw a n vss sg13_lv_nmos w=1u l=1u
.ends
"""
EXTRACTED = """.subckt cell a b vss
X0 a b xbank_n vss sg13_lv_nmos w=1u l=1u m=2
C0 xbank_n vss 1f
.ends cell
"""
PROBES = "title\nxdut a b 0 cell\nir 0 xdut.xbank.n dc 0\n.control\nprint v(xdut.xbank.n) v(xdut.a)\n.endc\n"


def test_probes_into_an_extracted_cell_name_its_flat_nets():
    deck = blocks.flat_probes(PROBES, EXTRACTED)
    assert "ir 0 xdut.xbank_n dc 0" in deck
    assert "print v(xdut.xbank_n) v(xdut.a)" in deck


def test_probes_into_a_schematic_stay():
    assert blocks.flat_probes(PROBES, HIERARCHY) == PROBES


def test_probe_of_a_net_the_extraction_lacks_raises():
    with pytest.raises(blocks.BlockError, match="no net xbank_m"):
        blocks.flat_probes(PROBES.replace("xbank.n dc", "xbank.m dc"), EXTRACTED)


def test_every_deck_exists_with_a_title():
    for deck in blocks.DECKS:
        first = deck.source.read_text().splitlines()[0]
        assert first.strip() and not first.startswith((".", "*")), deck.source


# ----------------------------------------------------------------------------
# A whole run against a stand-in for ngspice
# ----------------------------------------------------------------------------

def _stand_in(tmp_path, script):
    """A run folder, header, netlist and .spiceinit, and an 'ngspice' on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    (tmp_path / "run").mkdir()
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"PATH": f"{bin_dir}{os.pathsep}{os.environ['PATH']}",
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run"),
            "SPICE_USERINIT_DIR": str(tmp_path / "init")}


# OTA2's deck with its two scalar figures only, so that a stand-in prints few lines
OTA2 = blocks.Deck("ota2", blocks.MODEL_DECKS / "ota2.sp", ("ota2_a0", "ota2_ugf_hz"))


def test_ota2_deck_asks_for_both_rails():
    deck = next(deck for deck in blocks.DECKS if deck.name == "ota2")
    for name in ("static2_out_v", "static2_in_v"):
        assert [f"{name}_{k}" for k in range(blocks.STATIC_POINTS)] == [
            figure for figure in deck.figures if figure.startswith(name)]


def test_run_reads_figures_and_keeps_deck_and_log(tmp_path):
    env = blocks._environment(_stand_in(tmp_path, 'echo "ota2_a0 = 558.4"\necho "ota2_ugf_hz = 3.1e6"\n'))
    values, cpu = blocks.run_deck(OTA2, env)
    assert values == {"ota2_a0": 558.4, "ota2_ugf_hz": 3.1e6} and cpu >= 0
    deck = (tmp_path / "run" / "blocks_ota2.sp").read_text()
    assert f".include {tmp_path / 'header.spice'}" in deck and "$SIGNOFF" not in deck
    assert "ota2_a0 = 558.4" in (tmp_path / "run" / "blocks_ota2.log").read_text()


def test_failed_ngspice_run_raises(tmp_path):
    env = blocks._environment(_stand_in(tmp_path, 'echo "ota2_a0 = 558.4"\necho "ota2_ugf_hz = 3.1e6"\nexit 1\n'))
    with pytest.raises(blocks.BlockError, match="status 1"):
        blocks.run_deck(OTA2, env)


def test_error_on_stderr_raises(tmp_path):
    script = 'echo "ota2_a0 = 558.4"\necho "ota2_ugf_hz = 3.1e6"\necho "Error: no such vector" >&2\n'
    env = blocks._environment(_stand_in(tmp_path, script))
    with pytest.raises(blocks.BlockError, match="no such vector"):
        blocks.run_deck(OTA2, env)


def test_notes_on_stderr_do_not_break_figures(tmp_path):
    script = ('printf "ota2_a0 = 558.4\\nota2_ugf_hz = 3.1e6\\n"\n'
              'echo "Note: Starting dynamic gmin stepping" >&2\n')
    env = blocks._environment(_stand_in(tmp_path, script))
    values, _ = blocks.run_deck(OTA2, env)
    assert values == {"ota2_a0": 558.4, "ota2_ugf_hz": 3.1e6}


def test_figure_left_from_an_earlier_run_is_not_read(tmp_path):
    env = blocks._environment(_stand_in(tmp_path, 'echo "ota2_a0 = 558.4"\n'))
    (tmp_path / "run" / "blocks_ota2.log").write_text("ota2_ugf_hz = 3.1e6\n")
    with pytest.raises(blocks.BlockError, match="ota2_ugf_hz is missing"):
        blocks.run_deck(OTA2, env)


def test_environment_without_signoff_raises(tmp_path):
    env = _stand_in(tmp_path, "")
    del env["SPICE_USERINIT_DIR"]
    with pytest.raises(blocks.BlockError, match="SPICE_USERINIT_DIR"):
        blocks._environment({**env, "SPICE_USERINIT_DIR": ""})
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks._environment({**env, "SIGNOFF_HEADER": ""})
