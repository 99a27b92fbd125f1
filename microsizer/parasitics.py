# -----------------------------------------------------------------------------
# parasitics.py  Wiring capacitance of an extracted filter netlist
# -----------------------------------------------------------------------------

import collections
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
    """Capacitance between each pair of nets, {(net, net): farads}, sorted names."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: extracted netlist not found")
    text = path.read_text(errors="replace")
    if f".subckt {cell}" not in text.lower().replace(".SUBCKT", ".subckt"):
        raise ParasiticsError(f"{path}: no subcircuit {cell}")
    pairs = collections.defaultdict(float)
    for number, line in enumerate(text.splitlines(), start=1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ParasiticsError(f"{path}:{number}: unreadable capacitor '{line.strip()}'")
        try:
            farads = _value(fields[3])
        except ValueError:
            raise ParasiticsError(f"{path}:{number}: unreadable value '{fields[3]}'") from None
        first, second = sorted((fields[1], fields[2]))
        pairs[(first, second)] += farads
    if not pairs:
        raise ParasiticsError(f"{path}: no wiring capacitance found")
    return dict(pairs)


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


def couplings(pairs, nets):
    """Model branches (net, net, farads) among the named nets and vss."""
    known = set(nets) | {GROUND}
    return [(first, second, farads) for (first, second), farads in pairs.items()
            if first in known and second in known and first != second]


def classes(sizing):
    """Node classes of the filter, each the outputs of one stage."""
    return {stage["name"]: list(stage["outputs"]) for stage in sizing["stages"]}


def nets(sizing):
    found = ["vp", "vn"]
    for stage in sizing["stages"]:
        found += stage["outputs"]
    return found
