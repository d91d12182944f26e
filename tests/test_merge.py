# ============================================================================
# test_merge.py  Parallel MOS fingers of an extracted netlist
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge.py"
CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"
spec = importlib.util.spec_from_file_location("merge", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and merge.MOS_MODEL.match(words[5]):
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:5], params)
    return found


@pytest.fixture(scope="module")
def merged():
    return merge.merge(CASE.read_text(), "fingers.spice")


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_counts(merged):
    _, before, after = merged
    assert (before, after) == (8, 5)


def test_swapped_fingers_join_and_keep_their_junction_sums(merged):
    nodes, params = devices(merged[0])["X0"]
    assert nodes == ["out", "in", "tail", "vss"]
    assert params["m"] == "3"
    # X1 is drawn the other way round, so its as joins the drain side
    assert 3 * float(params["ad"]) == pytest.approx(2e-12 + 2e-12 + 2e-12)
    assert 3 * float(params["as"]) == pytest.approx(4e-12 + 2e-12 + 2e-12)
    assert 3 * float(params["pd"]) == pytest.approx(30e-6)
    assert 3 * float(params["ps"]) == pytest.approx(40e-6)
    assert params["w"] == "10u" and params["l"] == "0.5u"


def test_another_width_stays_apart(merged):
    nodes, params = devices(merged[0])["X3"]
    assert params["w"] == "5u"
    assert "m" not in params


def test_fingers_with_m_count_each_finger(merged):
    _, params = devices(merged[0])["X4"]
    assert params["m"] == "3"
    assert 3 * float(params["as"]) == pytest.approx(2 * 1e-12 + 3e-12)
    assert 3 * float(params["ad"]) == pytest.approx(2 * 1e-12 + 1e-12)


def test_computed_junctions_stay_apart(merged):
    found = devices(merged[0])
    assert "X6" in found and "X7" in found
    assert found["X6"][1]["as"] == "0"


def test_passives_and_order_unchanged(merged):
    source = CASE.read_text().splitlines()
    lines = merged[0].splitlines()
    for name in ("X8", "X9", "X10", "C0", "Cw1", "Rfloat0"):
        assert [line for line in lines if line.startswith(name + " ")] == \
               [line for line in source if line.startswith(name + " ")]
    assert lines[0] == source[0] and lines[1] == source[1] and lines[-1] == ".ends fingers"


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("card, message", [
    ("M1 out in vss vss nmos w=1u l=1u", "cannot handle element M1"),
    ("X1 out in vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u", "3 nodes"),
    ("X1 out in vss vss sg13_lv_nmos ad=1p pd=1u ps=1u w=1u l=1u", "no as"),
    ("X1 out in vss vss sg13_lv_nmos ad=1p pd=1u as=1x ps=1u w=1u l=1u", "is not a number"),
    (".param x=1", "cannot handle .param"),
])
def test_unreadable_cards_fail(card, message):
    text = f".subckt bad out in vss\n{card}\n.ends bad\n"
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(text, "bad.spice")


def test_unclosed_subckt_fails():
    with pytest.raises(merge.MergeError, match="never ends"):
        merge.merge(".subckt bad a\nC0 a 0 1f\n", "bad.spice")


def test_command_line_exits_non_zero(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt bad a\nL0 a 0 1n\n.ends bad\n")
    assert merge.main(["merge.py", str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
