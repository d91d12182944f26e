# ============================================================================
# test_merge.py  Extracted netlist reduced for simulation
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge.py"
CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "fingers.spice"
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
    _, counts = merged
    assert counts["mos"] == [8, 5]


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
    for name in ("X8", "C0", "Cw1", "Rfloat0"):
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


# ----------------------------------------------------------------------------
# Series resistors and shorted dummies
# ----------------------------------------------------------------------------

def elements(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XCR":
            found[words[0]] = words[1:]
    return found


def value(word):
    return merge.number(word.split("=")[-1], "test")


def capacitance(text, one, other):
    return sum(value(words[2]) for name, words in elements(text).items()
               if name.startswith("C") and sorted(words[:2]) == sorted([one, other]))


def resistance(words):
    sheet, offset, contact = merge.RESISTORS[words[3]]
    length, width = value(words[4]), value(words[5])
    return sheet * length / (width + offset) + 2 * contact / width


@pytest.fixture(scope="module")
def series():
    return merge.merge((CASES / "series.spice").read_text(), "series.spice")


def test_chain_becomes_one_device_of_equal_resistance(series):
    found = elements(series[0])
    assert found["X0"][:4] == ["in", "out", "vss", "rppd"]
    assert "X1" not in found and "X2" not in found
    segment = resistance(["in", "n1", "vss", "rppd", "l=100u", "w=1u"])
    assert resistance(found["X0"]) == pytest.approx(3 * segment, rel=1e-9)


def test_inner_capacitors_go_to_the_nearer_end(series):
    text = series[0]
    # n1 sits a third of the way from in, n2 two thirds
    assert capacitance(text, "in", "vss") == pytest.approx(3e-15)
    assert capacitance(text, "out", "vss") == pytest.approx(3e-15 + 0.5e-15)
    assert capacitance(text, "in", "out") == pytest.approx(2e-15 * 2 / 3 + 1e-15 * 5 / 9)
    assert "n1" not in text and "n2" not in text


def test_chains_stop_at_ports_other_widths_and_other_devices(series):
    found = elements(series[0])
    # X16 and X17 would gain 1.1% of their length in contacts, past LVS's margin
    for name in ("X3", "X4", "X5", "X6", "X7", "X8", "X10", "X16", "X17"):
        assert name in found
    assert found["X6"][-1] == "w=2u"


def test_shorted_dummies_dropped(series):
    found = elements(series[0])
    assert not {"X11", "X12", "X13", "X14"} & set(found)
    assert "X15" in found and "d1" not in series[0]
    assert series[1]["shorted"] == 3
    assert series[1]["resistors"] == [13, 9]


def test_names_stay_unique(series):
    names = [line.split()[0] for line in series[0].splitlines()
             if line and line[0] in "XCR"]
    assert len(names) == len(set(names))


def test_long_line_keeps_sections_and_its_capacitance():
    text, counts = merge.merge((CASES / "line.spice").read_text(), "line.spice")
    found = elements(text)
    sections = [words for words in found.values() if words[3:4] == ["rppd"]]
    assert 1 < len(sections) < 40
    total = sum(resistance(words) for words in sections)
    segment = resistance(["a", "n1", "vss", "rppd", "l=48.92u", "w=0.5u"])
    assert total == pytest.approx(40 * segment, rel=1e-9)
    total = sum(value(words[2]) for name, words in found.items() if name.startswith("C"))
    assert total == pytest.approx(39 * 0.5e-15)
    # every section's own RC/6 within the limit
    for words in sections:
        length, width = value(words[4]), value(words[5])
        own = merge.AREA_CAP * length * width + merge.PERIMETER_CAP * 2 * length
        ends = [capacitance(text, net, "vss") for net in words[:2]]
        assert resistance(words) * (own + sum(ends)) / 6 < 3 * merge.SECTION_DELAY


# ----------------------------------------------------------------------------
# Floating nets
# ----------------------------------------------------------------------------

def test_floating_nets_fold_into_exact_capacitors():
    text, counts = merge.merge((CASES / "floating.spice").read_text(), "floating.spice")
    assert counts["floating"] == 2
    assert "f1" not in text and "f2" not in text and "Rfloat" not in text
    # Schur complement of C_ff = [[9, -1], [-1, 5]] fF, whose inverse is [[5, 1], [1, 9]] / 44
    assert capacitance(text, "a", "b") == pytest.approx(2e-15 / 44, rel=1e-5)
    assert capacitance(text, "a", "vss") == pytest.approx(4e-15 + 66e-15 / 44, rel=1e-5)
    assert capacitance(text, "b", "vss") == pytest.approx(33e-15 / 44, rel=1e-5)
