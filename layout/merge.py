#!/usr/bin/env python3
# ============================================================================
# merge.py  Extracted netlist reduced for simulation
# ============================================================================
"""Usage: merge.py EXTRACTED.spice MERGED.spice"""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

# Poly resistors, from the kit's typical corner: sheet resistance (ohm),
# width offset seen by the body (m) and contact resistance times w (ohm m)
RESISTORS = {"rppd":  (260.0, 0.012e-6, 35e-6),
             "rhigh": (1360.0, -0.08e-6, 80e-6)}
AREA_CAP      = 90e-6      # F/m2, body to substrate
PERIMETER_CAP = 25e-12     # F/m
SECTION_DELAY = 1e-9       # s, largest RC/6 of one merged section
LEAK          = 1e12       # ohm, the extractor's tie of a floating net
FLOOR         = 1e-18      # F, smallest capacitor kept from floating nets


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

    @property
    def nodes(self):
        return [self.drain, self.gate, self.source, self.bulk]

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


class Element:
    """A capacitor, resistor or subcircuit instance other than a MOS."""

    def __init__(self, tokens, where):
        self.name = tokens[0]
        if self.name[0] in "xX":
            split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
            if split < 3:
                raise MergeError(f"{where}: cannot read {' '.join(tokens)!r}")
            self.nodes, self.model, self.rest = tokens[1:split - 1], tokens[split - 1], tokens[split:]
        else:
            if len(tokens) < 4:
                raise MergeError(f"{where}: cannot read {' '.join(tokens)!r}")
            self.nodes, self.model, self.rest = tokens[1:3], None, tokens[3:]
        self.where = where
        self.text = " ".join(tokens)

    def param(self, key):
        found = [token.split("=", 1)[1] for token in self.rest if token.lower().startswith(key + "=")]
        return number(found[0], self.where) if len(found) == 1 else None

    def line(self):
        return self.text


def resistor(element):
    """The kit data of a plain poly resistor segment, or None."""
    if not isinstance(element, Element) or element.model not in RESISTORS:
        return None
    keys = sorted(token.split("=", 1)[0].lower() for token in element.rest)
    if keys != ["l", "w"] or len(element.nodes) != 3:
        return None
    return RESISTORS[element.model]


def capacitor(element):
    return isinstance(element, Element) and element.name[0] in "cC" and len(element.rest) == 1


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


def series(items, ports):
    """Join chains of resistor segments into sections, with their capacitors moved to the ends."""
    uses = defaultdict(list)
    load = defaultdict(float)
    for item in items:
        if capacitor(item):
            value = number(item.rest[0], item.where)
            for net in set(item.nodes):
                load[net] += value
        elif not isinstance(item, str):
            for terminal, net in enumerate((item[0] if isinstance(item, list) else item).nodes):
                uses[net].append((item, terminal))

    def joins(net):
        if net in ports or len(uses[net]) != 2:
            return False
        (one, end_one), (other, end_other) = uses[net]
        return (one is not other and end_one < 2 and end_other < 2 and resistor(one) and resistor(other)
                and one.model == other.model and one.nodes[2] == other.nodes[2]
                and one.param("w") == other.param("w"))

    inner = {net for net in uses if joins(net)}
    moved = {}
    sections = {}
    for item in items:
        if not resistor(item) or id(item) in sections:
            continue
        net = next((net for net in item.nodes[:2] if net not in inner), None)
        if net is None:
            continue
        chain, nets, device = [], [net], item
        while True:
            chain.append(device)
            net = device.nodes[1] if device.nodes[0] == net else device.nodes[0]
            nets.append(net)
            if net not in inner:
                break
            device = next(other for other, _ in uses[net] if other is not device)

        # Sections so short that RC/6, the delay that lumping loses, stays
        # under SECTION_DELAY. The dither legs are distributed lines with
        # about 100 ns of it, which a single device would drop.
        sheet, offset, contact = RESISTORS[item.model]
        width = item.param("w")
        lengths = [device.param("l") for device in chain]
        ohms = [sheet * length / (width + offset) + 2 * contact / width for length in lengths]
        farads = sum(AREA_CAP * length * width + PERIMETER_CAP * 2 * length for length in lengths)
        farads += sum(load[net] for net in nets[1:-1])
        count = min(len(chain), math.ceil(math.sqrt(sum(ohms) * farads / (6 * SECTION_DELAY))))
        bounds = [round(index * len(chain) / count) for index in range(count + 1)]

        # Each joint drops two contacts, whose resistance goes into l at the
        # typical sheet resistance, so the corners keep it to 0.1%. LVS takes
        # the added length as an error, so a chain that would gain more than
        # 0.5% stays as drawn.
        joint = 2 * contact * (width + offset) / (width * sheet)
        if len(chain) - count < 1 or (len(chain) - count) * joint > 0.005 * sum(lengths):
            continue
        for device in chain:
            sections[id(device)] = []
        for first, last in zip(bounds, bounds[1:]):
            resistance = sum(ohms[first:last])
            for index in range(first + 1, last):
                along = sum(ohms[first:index]) / resistance
                moved[nets[index]] = ((nets[first], 1 - along), (nets[last], along))
            length = sum(lengths[first:last]) + (last - first - 1) * joint
            tokens = [chain[first].name, nets[first], nets[last], item.nodes[2], item.model,
                      f"l={length:.9g}", f"w={width:.9g}"]
            sections[id(item)].append(Element(tokens, item.where))

    out = []
    for item in items:
        if id(item) not in sections:
            out.append(item)
        else:
            out += sections[id(item)]
    return out, moved


def floating(items, ports):
    """Fold nets held only by capacitors and leak resistors into capacitors between their neighbours."""
    def leak(item):
        return (isinstance(item, Element) and item.name[0] in "rR" and len(item.rest) == 1
                and number(item.rest[0], item.where) >= LEAK)

    held = defaultdict(list)
    for item in items:
        if isinstance(item, str):
            continue
        for net in (item[0] if isinstance(item, list) else item).nodes:
            held[net] += [] if capacitor(item) else [item]
    lone = sorted(net for net, users in held.items()
                  if net not in ports and net not in ("0", "gnd") and all(leak(user) for user in users))
    folded = set(lone)

    # the capacitors between the remaining nets are exact, as a Schur complement
    coupling = defaultdict(lambda: defaultdict(float))
    out = []
    for item in items:
        touched = not isinstance(item, (str, list)) and folded & set(item.nodes)
        if touched and capacitor(item) and item.nodes[0] != item.nodes[1]:
            one, other = item.nodes
            value = number(item.rest[0], item.where)
            coupling[one][other] += value
            coupling[other][one] += value
        elif not (touched and (capacitor(item) or leak(item))):
            out.append(item)
    for net in lone:
        star = coupling.pop(net, {})
        total = sum(star.values())
        for other in star:
            del coupling[other][net]
        pairs = list(star.items()) if total > 0 else []
        for index, (one, first) in enumerate(pairs):
            for other, second in pairs[index + 1:]:
                coupling[one][other] += first * second / total
                coupling[other][one] += first * second / total

    kept = [(one, other, value) for one in sorted(coupling) for other, value in coupling[one].items()
            if one < other and value >= FLOOR]
    for index, (one, other, value) in enumerate(kept):
        out.append(Element([f"Cfloating{index}", one, other, f"{value:.6g}"], "floating nets"))
    return out, len(lone)


def join(items, moved):
    """Capacitors moved to the chain ends, and parallel ones summed."""
    out = []
    joined = {}
    for item in items:
        if not capacitor(item):
            out.append(item)
            continue
        value = number(item.rest[0], item.where)
        for one, share_one in moved.get(item.nodes[0], ((item.nodes[0], 1.0),)):
            for other, share_other in moved.get(item.nodes[1], ((item.nodes[1], 1.0),)):
                if one == other:
                    continue
                pair = tuple(sorted((one, other)))
                if pair not in joined:
                    joined[pair] = [item, 0.0, 0]
                    out.append(pair)
                joined[pair][1] += value * share_one * share_other
                joined[pair][2] += 1

    # a capacitor shared out to two pairs keeps its name on the first
    names = set()
    for index, item in enumerate(out):
        if isinstance(item, tuple):
            first, value, count = joined[item]
            name, suffix = first.name, 0
            while name in names:
                suffix += 1
                name = f"{first.name}_{suffix}"
            names.add(name)
            same = count == 1 and tuple(sorted(first.nodes)) == item and first.nodes[0] not in moved \
                and first.nodes[1] not in moved
            out[index] = first if same else Element([name, *item, f"{value:.6g}"], first.where)
    return out


def shorted(item):
    nodes = (item[0] if isinstance(item, list) else item).nodes
    return len(set(nodes)) == 1


def reduce(items, ports, counts):
    """Floating nets, series sections, parallel capacitors and shorted devices of one subcircuit."""
    def kinds(items):
        return sum(bool(resistor(item)) for item in items), sum(capacitor(item) for item in items)

    before = kinds(items)
    items, lone = floating(items, ports)
    items, moved = series(items, ports)
    items = join(items, moved)
    dropped = [item for item in items if not isinstance(item, str) and shorted(item)]
    items = [item for item in items if isinstance(item, str) or not shorted(item)]
    after = kinds(items)
    counts["resistors"] = [counts["resistors"][0] + before[0], counts["resistors"][1] + after[0]]
    counts["capacitors"] = [counts["capacitors"][0] + before[1], counts["capacitors"][1] + after[1]]
    counts["shorted"] += len(dropped)
    counts["floating"] += lone
    return items


def merge(text, source="netlist"):
    """Return the reduced netlist and its counts before and after."""
    lines = []
    items = None
    groups = {}
    ports = set()
    counts = {"mos": [0, 0], "resistors": [0, 0], "capacitors": [0, 0], "shorted": 0, "floating": 0}

    for line_number, card in cards(text, source):
        where = f"{source}:{line_number}"
        stripped = card.strip()
        if not stripped or stripped.startswith("*"):
            (lines if items is None else items).append(card)
            continue
        tokens = stripped.split()
        word = tokens[0].lower()

        if word == ".subckt":
            if items is not None:
                raise MergeError(f"{where}: .subckt inside a .subckt")
            lines.append(card)
            items, ports = [], set(tokens[2:])
            groups.clear()
            continue
        if word == ".ends":
            if items is None:
                raise MergeError(f"{where}: .ends with no .subckt")
            for item in reduce(items, ports, counts):
                if isinstance(item, list):
                    counts["mos"][1] += 1
                    lines.append(merged_card(item) if len(item) > 1 else item[0].line())
                else:
                    lines.append(item if isinstance(item, str) else item.line())
            lines.append(card)
            items = None
            continue
        if word.startswith("."):
            raise MergeError(f"{where}: cannot handle {tokens[0]}")
        if items is None:
            raise MergeError(f"{where}: element outside a .subckt")
        if word[0] not in "crx":
            raise MergeError(f"{where}: cannot handle element {tokens[0]}")

        element = Element(tokens, where)
        if element.model is None or not MOS_MODEL.match(element.model):
            element.text = stripped
            items.append(element)
            continue
        device = Mos(tokens, where)
        counts["mos"][0] += 1
        key = device.key()
        if key in groups:
            groups[key].append(device)
        else:
            groups[key] = [device]
            items.append(groups[key])

    if items is not None:
        raise MergeError(f"{source}: .subckt never ends")
    return "\n".join(lines) + "\n", counts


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
        merged, counts = merge(text, str(source))
    except (OSError, MergeError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    target.write_text(merged)
    print("merge.py: {} MOS fingers to {} devices, {} resistor segments to {} sections, "
          "{} floating nets folded, {} capacitors to {}, {} shorted devices dropped, in {}".format(
              *counts["mos"], *counts["resistors"], counts["floating"], *counts["capacitors"],
              counts["shorted"], target))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
