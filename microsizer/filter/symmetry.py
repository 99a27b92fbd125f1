# -----------------------------------------------------------------------------
# symmetry.py  Arm symmetry of the filter netlists
# -----------------------------------------------------------------------------

import collections
import dataclasses
import math
import re
from pathlib import Path

from microsizer.filter import sizing as sizing_file

GROUND = "vss"
GRID = 0.005                # drawing grid, um
SIZES = ("w", "l")
MULTIPLIERS = ("m", "mult", "mf")
VALUE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*$", re.IGNORECASE)


class SymmetryError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist reader
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    name: str
    kind: str               # resistor, capacitor or the model of an unknown kind
    nodes: tuple
    model: str
    sizes: tuple            # grid steps of w and l, None where absent
    multiplier: float
    extra: tuple
    line: int


def _number(text, where, label):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SymmetryError(f"{where}: value '{text}' of {label} is not a plain number")
    return value


def _steps(value):
    return math.floor(value / GRID + 0.5)


def _kind(model):
    if "__res_" in model:
        return "resistor"
    if "__cap_" in model:
        return "capacitor"
    return model


def _net(name):
    name = name.lower()
    return GROUND if name == "0" else name


def _logical_lines(text, path):
    """Lines with their continuations joined, as (number, text)."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not found:
                raise SymmetryError(f"{path}:{number}: continuation without a line before it")
            first, joined = found[-1]
            found[-1] = (first, joined + " " + stripped[1:])
            continue
        found.append((number, stripped))
    return found


def _instance(number, text, path):
    where = f"{path}:{number}"
    fields = re.sub(r"\s*=\s*", "=", text).split()
    positional = [field for field in fields if "=" not in field]
    keyed = [field for field in fields if "=" in field]
    if len(positional) < 3 or fields[:len(positional)] != positional:
        raise SymmetryError(f"{where}: cannot read device line '{text}'")
    name, nodes, model = positional[0], positional[1:-1], positional[-1].lower()

    parameters = {}
    for field in keyed:
        key, _, value = field.partition("=")
        if not key or not value:
            raise SymmetryError(f"{where}: cannot read parameter '{field}' of {name}")
        parameters[key.lower()] = _number(value, where, f"{key} on {name}")

    sizes = tuple(_steps(parameters.pop(key)) if key in parameters else None for key in SIZES)
    multiplier = 1.0
    for key in MULTIPLIERS:
        multiplier *= parameters.pop(key, 1.0)
    extra = tuple(sorted((key, float(f"{value:.9g}")) for key, value in parameters.items()))
    return Device(name, _kind(model), tuple(_net(node) for node in nodes), model, sizes,
                  float(f"{multiplier:.9g}"), extra, number)


def read(path, cell):
    """Devices of the subcircuit cell, and the plain R elements as (name, nodes, line)."""
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path}: netlist not found")
    text = path.read_text(errors="replace")
    lines = [(number, line) for number, line in _logical_lines(text, path) if line]
    if not lines:
        raise SymmetryError(f"{path}: netlist is empty")

    inside, closed = False, False
    devices, elements = [], []
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if not inside:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                inside = True
            continue
        if line.startswith("*"):
            continue
        if head == ".ends":
            closed = True
            break
        if head.startswith("x"):
            devices.append(_instance(number, line, path))
            continue

        # plain elements, parasitic C and the ties of floating wires
        if head[0] not in "cr" or len(words) != 4 or not VALUE.match(words[3]):
            raise SymmetryError(f"{path}:{number}: cannot read line '{line}'")
        if head.startswith("r"):
            elements.append((words[0], (_net(words[1]), _net(words[2])), number))

    if not inside:
        raise SymmetryError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise SymmetryError(f"{path}: subcircuit {cell} has no .ends")
    if not devices:
        raise SymmetryError(f"{path}: subcircuit {cell} holds no devices")
    return devices, elements


# -----------------------------------------------------------------------------
# Stages of the sizing
# -----------------------------------------------------------------------------

def _stages(sizing):
    try:
        sizing_file.check(sizing)
    except sizing_file.SizingFileError as error:
        raise SymmetryError(f"sizing: {error}") from None
    return sizing["stages"]


def expected_starts(stage, arm):
    """Start nets that the ring asks of one arm, as (strings, capacitors) counters."""
    inputs = [net.lower() for net in stage["inputs"]]
    phases = len(inputs)
    strings = collections.Counter()
    capacitors = collections.Counter()
    strings[inputs[arm]] += stage["resistor"]["parallel"]
    if stage["kind"] == "interpolating":
        for offset in (-1, 1):
            strings[inputs[(arm + offset) % phases]] += stage["neighbour"]["parallel"]
    else:
        capacitors[inputs[(arm + stage["capacitor"]["shift"]) % phases]] += 1
    return strings, capacitors


# -----------------------------------------------------------------------------
# Strings and capacitor groups
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Part:
    start: str
    signature: tuple
    devices: list
    inner: list = dataclasses.field(default_factory=list)    # string nets from the output


@dataclasses.dataclass
class Arm:
    strings: list = dataclasses.field(default_factory=list)
    capacitors: list = dataclasses.field(default_factory=list)

    def key(self):
        return (tuple(sorted(part.signature for part in self.strings)),
                tuple(sorted(part.signature for part in self.capacitors)))


@dataclasses.dataclass
class Survey:
    stages: dict
    dummies: collections.Counter
    problems: list


def _unit(device):
    return (device.model, device.sizes, device.multiplier, device.extra)


def _chains(resistors, internal, problems):
    """Resistor strings through internal nets, as (end, end, [units in order])."""
    ends = collections.defaultdict(list)
    for device in resistors:
        for net in device.nodes[:2]:
            if net in internal:
                ends[net].append(device)

    # units joined by internal nets, one group per string
    group = {device.name: device.name for device in resistors}

    def root(name):
        while group[name] != name:
            group[name] = group[group[name]]
            name = group[name]
        return name

    for touching in ends.values():
        for device in touching[1:]:
            group[root(device.name)] = root(touching[0].name)

    # nets that end or branch spoil their whole string
    faulty = set()
    for net, touching in sorted(ends.items()):
        names = ", ".join(device.name for device in touching)
        if len(touching) == 1:
            problems.append(f"{names}: internal net {net} leads nowhere")
        elif len(touching) > 2:
            problems.append(f"{names}: internal net {net} branches to {len(touching)} units")
        else:
            continue
        faulty.add(root(touching[0].name))

    # walk from every outer end
    found, seen = [], set()
    for device in resistors:
        if device.name in seen or root(device.name) in faulty:
            continue
        outer = [net for net in device.nodes[:2] if net not in internal]
        if not outer:
            continue
        first = outer[0]
        chain, net, current = [], first, device
        while True:
            seen.add(current.name)
            chain.append(current)
            a, b = current.nodes[:2]
            net = b if a == net else a
            if net not in internal:
                break
            current = next(other for other in ends[net] if other is not current)
        found.append((first, net, chain))

    loops = collections.defaultdict(list)
    for device in resistors:
        if device.name not in seen and root(device.name) not in faulty:
            loops[root(device.name)].append(device.name)
    for names in loops.values():
        problems.append(f"{', '.join(names)}: units on a loop of internal nets")
    return found


def survey(path, sizing):
    """Arms of every stage, the dummies, and the faults met on the way."""
    stages = _stages(sizing)
    devices, elements = read(path, sizing["cell"])
    problems = []

    # stage nets, ranked from the filter input
    owner = {}
    rank = {}
    for index, stage in enumerate(stages):
        for net in stage["inputs"]:
            rank.setdefault(net.lower(), 0)
        for arm, net in enumerate(stage["outputs"]):
            owner[net.lower()] = (stage["name"], arm)
            rank[net.lower()] = index + 1
    stage_nets = set(rank)

    # device kinds, dummies apart
    dummies = collections.Counter()
    resistors, capacitors = [], []
    for device in devices:
        if device.kind not in ("resistor", "capacitor"):
            problems.append(f"{device.name}: line {device.line}, model {device.model} "
                            "is neither a resistor nor a capacitor")
            continue
        if all(net == GROUND for net in device.nodes):
            dummies[device.kind] += 1
            continue
        if device.kind == "resistor" and len(device.nodes) not in (2, 3):
            problems.append(f"{device.name}: resistor with {len(device.nodes)} terminals")
            continue
        if device.kind == "capacitor" and len(device.nodes) != 2:
            problems.append(f"{device.name}: capacitor with {len(device.nodes)} terminals")
            continue
        (resistors if device.kind == "resistor" else capacitors).append(device)

    touched = {net for device in resistors + capacitors for net in device.nodes}
    internal = touched - stage_nets - {GROUND}
    for name, nodes, number in elements:
        if any(net in touched and net != GROUND for net in nodes):
            problems.append(f"{name}: line {number}, plain resistor element on a device net")

    # bodies and plates must sit on stage nets or ground
    for device in resistors:
        if len(device.nodes) == 3 and device.nodes[2] in internal:
            problems.append(f"{device.name}: body on internal net {device.nodes[2]}")
    for device in capacitors:
        for net in device.nodes:
            if net in internal:
                problems.append(f"{device.name}: capacitor plate on internal net {net}, "
                                "which no stage net reaches")

    arms = {stage["name"]: [Arm() for _ in stage["outputs"]] for stage in stages}

    def place(ends, names):
        """Arm of the higher ranked end, the other end, and whether it came first."""
        first, second = ends
        if rank.get(second, -1) > rank.get(first, -1):
            first, second = second, first
        if first not in owner:
            problems.append(f"{names}: runs from {ends[0]} to {ends[1]} and reaches "
                            "no stage output")
            return None
        return owner[first], second, first == ends[0]

    # strings, oriented from the output
    for start, end, chain in _chains(resistors, internal, problems):
        names = ", ".join(unit.name for unit in chain)
        placed = place((start, end), names)
        if placed is None:
            continue
        (stage, arm), other, forward = placed
        if not forward:
            chain = chain[::-1]
        signature = tuple(_unit(unit) + (unit.nodes[2] if len(unit.nodes) == 3 else None,)
                          for unit in chain)
        net, inner = (start if forward else end), []
        for unit in chain[:-1]:
            first, second = unit.nodes[:2]
            net = second if first == net else first
            inner.append(net)
        arms[stage][arm].strings.append(Part(other, signature, [u.name for u in chain], inner))

    # capacitor groups by their two nets
    groups = collections.defaultdict(list)
    for device in capacitors:
        if any(net in internal for net in device.nodes):
            continue
        placed = place(device.nodes, device.name)
        if placed is None:
            continue
        (stage, arm), other, forward = placed
        groups[(stage, arm, other)].append((_unit(device) + (forward,), device.name))
    for (stage, arm, other), units in sorted(groups.items()):
        units.sort()
        arms[stage][arm].capacitors.append(
            Part(other, tuple(unit for unit, _ in units), [name for _, name in units]))

    return Survey(arms, dummies, problems)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def _units(count):
    return f"{count} unit" if count == 1 else f"{count} units"


def _size_text(unit):
    sizes, multiplier, extra = unit[1:4]
    words = [f"{key}={steps * GRID:.3f}".rstrip("0").rstrip(".")
             for key, steps in zip(SIZES, sizes) if steps is not None]
    if multiplier != 1:
        words.append(f"m={multiplier:g}")
    words += [f"{key}={value:g}" for key, value in extra]
    return " ".join(words) or "no size"


def _unit_difference(odd, usual, last):
    """Words for the first field in which two unit signatures differ."""
    if odd[0] != usual[0]:
        return f"model {odd[0]}", usual[0]
    if odd[1:4] != usual[1:4]:
        return _size_text(odd), _size_text(usual)
    if last == "body":
        return f"body on {odd[4]}", usual[4]
    return (f"top plate on the {'output' if odd[4] else 'input'}",
            f"on the {'output' if usual[4] else 'input'}")


def _describe_string(part, usual, others):
    if len(part.signature) != len(usual.signature):
        return (f"string from {part.start} has {_units(len(part.signature))}, "
                f"{others} {len(usual.signature)}")
    for index, (mine, theirs) in enumerate(zip(part.signature, usual.signature), start=1):
        if mine != theirs:
            said, instead = _unit_difference(mine, theirs, "body")
            return (f"string from {part.start}, unit {index} from the output "
                    f"({part.devices[index - 1]}) has {said}, {others} {instead}")
    return f"string from {part.start} differs"


def _describe_group(part, usual, others):
    if len(part.signature) != len(usual.signature):
        return (f"capacitor to {part.start} has {_units(len(part.signature))}, "
                f"{others} {len(usual.signature)}")
    extra = collections.Counter(part.signature) - collections.Counter(usual.signature)
    missing = collections.Counter(usual.signature) - collections.Counter(part.signature)
    mine, theirs = next(iter(extra)), next(iter(missing))
    said, instead = _unit_difference(mine, theirs, "plate")
    return (f"capacitor to {part.start} has {_units(sum(extra.values()))} with {said}, "
            f"{others} {instead}")


def _offsets(stage, arm, net):
    inputs = [name.lower() for name in stage["inputs"]]
    phases = len(inputs)
    return {(index - arm + phases // 2) % phases - phases // 2
            for index, name in enumerate(inputs) if name == net}


def _pair(stage, odd_arm, odd_parts, usual_arm, usual_parts):
    """Match the parts that only the odd arm holds with those only the usual arm holds.

    Parts are matched on the ring offset first, because equal signatures can
    sit on different offsets, as the two neighbour strings of an interpolating
    stage do.
    """
    def near(part, other):
        return bool(_offsets(stage, odd_arm, part.start)
                    & _offsets(stage, usual_arm, other.start))

    odd_only, pool = [], list(usual_parts)
    for part in sorted(odd_parts, key=lambda part: not any(
            near(part, other) for other in pool if other.signature == part.signature)):
        same = [other for other in pool if other.signature == part.signature]
        if not same:
            odd_only.append(part)
            continue
        pool.remove(max(same, key=lambda other: near(part, other)))

    pairs = []
    for part in odd_only:
        ranked = sorted(pool, key=lambda other: (not near(part, other),
                                                 len(other.signature) != len(part.signature)))
        usual = ranked[0] if ranked else None
        if usual is not None:
            pool.remove(usual)
        pairs.append((part, usual))
    return pairs, pool


def _arm_differences(stage, odd_arm, odd, usual_arm, usual, others):
    found = []
    for kind, describe, noun, toward in (("strings", _describe_string, "string", "from"),
                                         ("capacitors", _describe_group, "capacitor", "to")):
        pairs, left = _pair(stage, odd_arm, getattr(odd, kind), usual_arm, getattr(usual, kind))
        for part, match in pairs:
            if match is None:
                found.append(f"extra {noun} {toward} {part.start} of "
                             f"{_units(len(part.signature))}, {others} have none like it")
            else:
                found.append(describe(part, match, others))
        for part in left:
            found.append(f"lacks the {noun} of {_units(len(part.signature))} "
                         f"that {others} hold")
    return found


def _contents(arm):
    strings = ", ".join(f"{_units(len(part.signature))} from {part.start}"
                        for part in sorted(arm.strings, key=lambda part: part.start))
    groups = ", ".join(f"{_units(len(part.signature))} to {part.start}"
                       for part in sorted(arm.capacitors, key=lambda part: part.start))
    return f"strings {strings or 'none'}, capacitors {groups or 'none'}"


def _starts(parts):
    return collections.Counter(part.start for part in parts)


def _listed(counter):
    return ", ".join(sorted(counter.elements())) or "none"


def compare(found, sizing):
    """Problems of the arms of every stage in a survey."""
    problems = []
    for stage in _stages(sizing):
        arms = found.stages[stage["name"]]
        name = stage["name"]

        # devices and sizes against the majority
        keys = collections.Counter(arm.key() for arm in arms)
        common, count = keys.most_common(1)[0]
        if count * 2 > len(arms):
            odd = [index for index, arm in enumerate(arms) if arm.key() != common]
            usual_arm = next(index for index, arm in enumerate(arms) if arm.key() == common)
            others = "the other arms" if len(odd) == 1 else "the majority"
            for index in odd:
                for text in _arm_differences(stage, index, arms[index], usual_arm,
                                             arms[usual_arm], others):
                    problems.append(f"{name} arm {index}: {text}")
        elif len(keys) > 1:
            problems.append(f"{name}: no majority among {len(arms)} arms, "
                            f"{len(keys)} different")
            for index, arm in enumerate(arms):
                problems.append(f"{name} arm {index}: {_contents(arm)}")

        # start nets under rotation of the ring
        for index, arm in enumerate(arms):
            strings, capacitors = expected_starts(stage, index)
            if _starts(arm.strings) != strings:
                problems.append(f"{name} arm {index}: strings start at "
                                f"{_listed(_starts(arm.strings))}, the ring asks for "
                                f"{_listed(strings)}")
            if _starts(arm.capacitors) != capacitors:
                problems.append(f"{name} arm {index}: capacitors go to "
                                f"{_listed(_starts(arm.capacitors))}, the ring asks for "
                                f"{_listed(capacitors)}")
    return problems


def check(path, sizing):
    """Every problem of arm symmetry in the netlist; empty when all arms match."""
    found = survey(path, sizing)
    return found.problems + compare(found, sizing)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def format_report(problems, found=None):
    lines = []
    if found is not None:
        for name, arms in found.stages.items():
            lines.append(f"{name:4s} {len(arms)} arms  {_contents(arms[0])}  (arm 0)")
        dummies = ", ".join(f"{count} {kind}s" for kind, count in sorted(found.dummies.items()))
        lines.append(f"dummies apart: {dummies or 'none'}")
    lines += problems
    lines.append("SYMMETRY PASS" if not problems else f"SYMMETRY FAIL ({len(problems)} problems)")
    return "\n".join(lines) + "\n"
