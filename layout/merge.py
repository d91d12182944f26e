#!/usr/bin/env python3
# ============================================================================
# merge.py  Parallel MOS fingers of an extracted netlist joined
# ============================================================================
"""Usage: merge.py EXTRACTED.spice MERGED.spice"""

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def cards(text, source):
    """Yield (line number, card) with continuation lines joined."""
    pending = None
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if pending is None:
                raise MergeError(f"{source}:{line_number}: continuation with no card before it")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (line_number, line.rstrip())
    if pending is not None:
        yield pending


class Mos:
    def __init__(self, tokens, where):
        self.where = where
        self.name = tokens[0]
        split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        if split != 6:
            raise MergeError(f"{where}: {self.name} has {split - 2} nodes, a MOS needs 4")
        self.drain, self.gate, self.source, self.bulk = tokens[1:5]
        self.model = tokens[5]
        self.params = {}
        for token in tokens[6:]:
            key, sep, value = token.partition("=")
            if not sep or not key or not value:
                raise MergeError(f"{where}: {self.name}: cannot read parameter {token!r}")
            key = key.lower()
            if key in self.params:
                raise MergeError(f"{where}: {self.name}: parameter {key} given twice")
            self.params[key] = value
        for key in ("w", "l") + JUNCTIONS:
            if key not in self.params:
                raise MergeError(f"{where}: {self.name}: no {key}")
        self.count = number(self.params.get("m", "1"), where)
        if self.count <= 0 or self.count != int(self.count):
            raise MergeError(f"{where}: {self.name}: m = {self.params['m']} is no positive whole number")
        self.junctions = {key: number(self.params[key], where) for key in JUNCTIONS}

    def key(self):
        """Devices with equal keys are parallel fingers of one device."""
        others = []
        for name, value in sorted(self.params.items()):
            if name in JUNCTIONS or name == "m":
                continue
            try:
                others.append((name, float(f"{number(value, self.where):.9g}")))
            except MergeError:
                others.append((name, value.lower()))
        # The kit's wrapper computes its own junctions when as is zero, so a
        # finger with as = 0 never joins one that gives them.
        computed = self.junctions["as"] <= 1e-50
        ends = tuple(sorted((self.drain, self.source)))
        return (self.model.lower(), self.gate, self.bulk, ends, tuple(others), computed)

    def line(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def merged_card(group):
    # The kit scales delvto and factuo with 1/sqrt(m w l), so the merged
    # device keeps its fingers' offset statistics. Its w and l errors are one
    # draw for all fingers, as for the schematic's single instance.
    first = group[0]
    total = sum(device.count for device in group)
    sums = dict.fromkeys(JUNCTIONS, 0.0)
    for device in group:
        swapped = device.drain != first.drain
        for key in JUNCTIONS:
            target = SWAPPED[key] if swapped else key
            sums[target] += device.junctions[key] * device.count
    for key in JUNCTIONS:
        first.params[key] = f"{sums[key] / total:.9g}"
    first.params["m"] = str(int(total))
    return first.line()


def merge(text, source="netlist"):
    """Return the merged netlist and the MOS counts before and after."""
    out = []
    groups = {}
    inside = False
    before = 0

    for line_number, card in cards(text, source):
        where = f"{source}:{line_number}"
        stripped = card.strip()
        if not stripped or stripped.startswith("*"):
            out.append(card)
            continue
        word = stripped.split()[0].lower()

        if word == ".subckt":
            if inside:
                raise MergeError(f"{where}: .subckt inside a .subckt")
            inside = True
            groups.clear()
            out.append(card)
            continue
        if word == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends with no .subckt")
            inside = False
            out.append(card)
            continue
        if word.startswith("."):
            raise MergeError(f"{where}: cannot handle {stripped.split()[0]}")
        if not inside:
            raise MergeError(f"{where}: element outside a .subckt")

        tokens = stripped.split()
        kind = word[0]
        if kind in "cr":
            if len(tokens) < 4:
                raise MergeError(f"{where}: cannot read {stripped!r}")
            out.append(card)
            continue
        if kind != "x":
            raise MergeError(f"{where}: cannot handle element {tokens[0]}")

        split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        if split < 3:
            raise MergeError(f"{where}: cannot read {stripped!r}")
        if not MOS_MODEL.match(tokens[split - 1]):
            out.append(card)
            continue

        device = Mos(tokens, where)
        before += 1
        key = device.key()
        if key in groups:
            groups[key].append(device)
        else:
            groups[key] = [device]
            out.append(groups[key])

    if inside:
        raise MergeError(f"{source}: .subckt never ends")

    lines = []
    after = 0
    for item in out:
        if isinstance(item, list):
            after += 1
            lines.append(merged_card(item) if len(item) > 1 else item[0].line())
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", before, after


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        merged, before, after = merge(text, str(source))
    except (OSError, MergeError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    target.write_text(merged)
    print(f"merge.py: {before} MOS fingers to {after} devices in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
