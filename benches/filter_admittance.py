#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# filter_admittance.py  Filter input admittance, one-sided and antiphase drive
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from microsizer import ngspice  # noqa: E402

NETLIST = Path("build/netlist/ppf8_filter.spice")
FREQUENCIES = (20e6, 240e6, 500e6)
DRIVES = {
    "one-sided": ("1 0", "0 0"),
    "antiphase": ("0.5 0", "0.5 180"),
}


def deck(drive, process="ss", res="high", cap="high", temp=125):
    plus, minus = DRIVES[drive]
    lines = [f"* filter input admittance at vp, {drive} drive",
             ngspice.header(process, res, cap), f".temp {temp}", NETLIST.read_text(),
             f"vp vp 0 dc 0.9 ac {plus}", f"vn vn 0 dc 0.9 ac {minus}",
             "xdut vp vn out0 out1 out2 out3 out4 out5 out6 out7 0 ppf8_filter"]
    lines += [f"cl{index} out{index} 0 50f" for index in range(8)]
    lines.append(".control")
    for index, frequency in enumerate(FREQUENCIES):
        lines += [f"ac lin 1 {frequency} {frequency}",
                  "let y = -i(vp)/v(vp)",
                  f"let g{index} = real(y)",
                  f"let c{index} = imag(y)/(2*pi*{frequency})",
                  f"print g{index} c{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    if not NETLIST.is_file():
        sys.exit(f"filter_admittance: {NETLIST} not found, run 'make schematic' first")
    names = [f"{kind}{index}" for index in range(len(FREQUENCIES)) for kind in ("g", "c")]
    print("drive       frequency   G (mS)   C (pF)   at ss_hot")
    for drive in DRIVES:
        found = ngspice.run(deck(drive), Path("build/study") / f"admittance_{drive}", figures=names)
        for index, frequency in enumerate(FREQUENCIES):
            print(f"{drive:10s} {frequency / 1e6:6.0f} MHz  {found[f'g{index}'] * 1e3:7.3f}  "
                  f"{found[f'c{index}'] * 1e12:7.3f}")


if __name__ == "__main__":
    main()
