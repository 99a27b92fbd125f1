# -----------------------------------------------------------------------------
# parasitics.py  Wiring capacitance of an extracted filter netlist
# -----------------------------------------------------------------------------

import collections
import math
from pathlib import Path

GROUND = "vss"


class ParasiticsError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    word = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    if word and word[-1] in scale:
        return float(word[:-1]) * scale[word[-1]]
    return float(word)


def read(path, cell="ppf8_filter"):
    """Capacitance between each pair of nets of the cell, {(net, net): farads}, sorted names."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: extracted netlist not found")
    lines = path.read_text(errors="replace").splitlines()
    heads = [number for number, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", cell]]
    if not heads:
        raise ParasiticsError(f"{path}: no subcircuit {cell}")
    ends = [number for number, line in enumerate(lines)
            if number > heads[0] and line.lower().startswith(".ends")]
    if not ends:
        raise ParasiticsError(f"{path}: subcircuit {cell} has no .ends, the netlist is cut short")

    pairs = collections.defaultdict(float)
    for number in range(heads[0] + 1, ends[0]):
        line = lines[number]
        if not line[:1] in ("C", "c"):
            continue
        where = f"{path}:{number + 1}"
        fields = line.split()
        if len(fields) < 4:
            raise ParasiticsError(f"{where}: unreadable capacitor '{line.strip()}'")
        try:
            farads = _value(fields[3])
        except ValueError:
            raise ParasiticsError(f"{where}: unreadable value '{fields[3]}'") from None
        if not math.isfinite(farads) or farads < 0.0:
            raise ParasiticsError(f"{where}: capacitance '{fields[3]}' is negative or not finite")
        first, second = sorted(_net(name) for name in fields[1:3])
        pairs[(first, second)] += farads
    if not pairs:
        raise ParasiticsError(f"{path}: no wiring capacitance found")
    return dict(pairs)


def _net(name):
    name = name.lower()
    return GROUND if name == "0" else name


# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

def totals(pairs):
    """Total wiring capacitance of each net."""
    found = collections.defaultdict(float)
    for (first, second), farads in pairs.items():
        found[first] += farads
        found[second] += farads
    return dict(found)


def classes(sizing):
    """Node classes of the filter: the outputs of each stage, and the input ports."""
    found = {stage["name"]: list(stage["outputs"]) for stage in sizing["stages"]}
    found["ports"] = list(dict.fromkeys(sizing["stages"][0]["inputs"]))
    return found


def nets(sizing):
    found = ["vp", "vn"]
    for stage in sizing["stages"]:
        found += stage["outputs"]
    return found


# -----------------------------------------------------------------------------
# Spread within each class
# -----------------------------------------------------------------------------

def spreads(pairs, sizing):
    """Capacitance of every net of each class, with the least, greatest and spread."""
    total = totals(pairs)
    found = []
    for name, members in classes(sizing).items():
        missing = [net for net in members if net not in total]
        if missing:
            raise ParasiticsError(f"class {name}: net {missing[0]} has no extracted capacitance, "
                                  "so the netlist does not hold the filter")
        values = {net: total[net] for net in members}
        least = min(values, key=values.get)
        greatest = max(values, key=values.get)
        found.append({"class": name, "nets": values, "least": least, "greatest": greatest,
                      "spread": values[greatest] - values[least]})
    return found


def spread_report(found, limit):
    """Lines of the spread check and whether every class lies within limit farads."""
    lines, failed = [], 0
    for entry in found:
        within = entry["spread"] <= limit
        failed += not within
        lines.append(f"class {entry['class']:5s} spread {entry['spread'] * 1e15:6.2f} fF "
                     f"({entry['greatest']} over {entry['least']})  "
                     f"{'within' if within else 'OVER'} {limit * 1e15:g} fF")
        lines += [f"    {net:6s} {farads * 1e15:8.2f} fF" for net, farads in entry["nets"].items()]
    verdict = "CAPACITANCE PASS" if not failed else \
        f"CAPACITANCE FAIL, {failed} of {len(found)} classes"
    return lines + [verdict], not failed
