# -----------------------------------------------------------------------------
# netlist.py  SPICE netlist of the sized filter
# -----------------------------------------------------------------------------

from pathlib import Path

from microsizer import files


# -----------------------------------------------------------------------------
# Device list
# -----------------------------------------------------------------------------

def strings(stage):
    """Resistor strings of a stage as (label, from, to, series, parallel)."""
    inputs, outputs = stage["inputs"], stage["outputs"]
    phases = len(outputs)
    found = []
    for arm, node in enumerate(outputs):
        main = stage["resistor"]
        found.append((f"{arm}", inputs[arm], node, main["series"], main["parallel"]))
        if stage["kind"] == "interpolating":
            side = stage["neighbour"]
            found.append((f"{arm}m", inputs[(arm - 1) % phases], node,
                          side["series"], side["parallel"]))
            found.append((f"{arm}p", inputs[(arm + 1) % phases], node,
                          side["series"], side["parallel"]))
    return found


def capacitors(stage):
    """Capacitor groups of a stage as (label, top plate, bottom plate, units)."""
    if stage["kind"] != "rc":
        return []
    inputs, outputs = stage["inputs"], stage["outputs"]
    phases = len(outputs)
    shift = stage["capacitor"]["shift"]
    units = stage["capacitor"]["units"]
    return [(f"{arm}", node, inputs[(arm + shift) % phases], units)
            for arm, node in enumerate(outputs)]


# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

def subcircuit(sizing, ideal=False):
    """Return the subcircuit text; ideal=True writes plain R and C elements."""
    resistor = sizing["resistor_unit"]
    capacitor = sizing["capacitor_unit"]
    lines = [f".subckt {sizing['cell']} {' '.join(sizing['ports'])}"]

    for stage in sizing["stages"]:
        name = stage["name"]
        lines.append(f"* stage {name}")
        for label, start, end, series, parallel in strings(stage):
            for branch in range(parallel):
                nodes = [start]
                nodes += [f"{name}_{label}_{branch}_{k}" for k in range(1, series)]
                nodes += [end]
                for unit in range(series):
                    inst = f"{name}_{label}_{branch}_{unit}"
                    if ideal:
                        lines.append(f"R{inst} {nodes[unit]} {nodes[unit + 1]} "
                                     f"{resistor['ohms']:.6g}")
                    else:
                        lines.append(f"XR{inst} {nodes[unit]} {nodes[unit + 1]} vss "
                                     f"{resistor['model']} L={resistor['l']} mult=1 m=1")
        for label, top, bottom, units in capacitors(stage):
            for unit in range(units):
                inst = f"{name}_{label}_{unit}"
                if ideal:
                    lines.append(f"C{inst} {top} {bottom} {capacitor['farads']:.6g}")
                else:
                    lines.append(f"XC{inst} {top} {bottom} {capacitor['model']} "
                                 f"W={capacitor['w']} L={capacitor['l']} MF=1 m=1")

    lines.append(f".ends {sizing['cell']}")
    return "\n".join(lines) + "\n"


def write(sizing, path, ideal=False):
    path = Path(path)
    kind = "ideal elements" if ideal else "kit devices"
    return files.write_text(path, f"* {path.name}: written by microsizer.netlist from the "
                                  f"sizing, {kind}\n" + subcircuit(sizing, ideal))


# -----------------------------------------------------------------------------
# Phase deck for the tool's own runs
# -----------------------------------------------------------------------------

def phase_deck(sizing, tones, title, models="", ideal=False, load="50f", cell_text=None):
    """AC deck of the filter with 50 Ohm antiphase drive; prints re<t><k>, im<t><k>.

    cell_text, such as an extracted netlist, replaces the subcircuit of the sizing.
    """
    outputs = sizing["stages"][-1]["outputs"]
    lines = [f"* {title}", models, cell_text or subcircuit(sizing, ideal),
             "vp sp 0 dc 0.9 ac 0.5 0", "vn sn 0 dc 0.9 ac 0.5 180",
             "rp sp vp 50", "rn sn vn 50",
             f"xdut {' '.join(sizing['ports'][:-1])} 0 {sizing['cell']}"]
    lines += [f"cl{index} {net} 0 {load}" for index, net in enumerate(outputs)]
    lines.append(".control")
    for tone_index, tone in enumerate(tones):
        lines.append(f"ac lin 1 {tone} {tone}")
        for index, net in enumerate(outputs):
            lines.append(f"let re{tone_index}{index} = real(v({net}))")
            lines.append(f"let im{tone_index}{index} = imag(v({net}))")
            lines.append(f"print re{tone_index}{index} im{tone_index}{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def phase_figures(sizing, tones):
    """Names of the figures that phase_deck prints."""
    count = len(sizing["stages"][-1]["outputs"])
    return [f"{part}{tone}{index}" for tone in range(len(tones))
            for index in range(count) for part in ("re", "im")]


def phasors(found, tone_index, count=8):
    return [complex(found[f"re{tone_index}{index}"], found[f"im{tone_index}{index}"])
            for index in range(count)]
