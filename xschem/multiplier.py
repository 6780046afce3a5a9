"""Types out xschem/multiplier.sch and its symbol from the sizing table.

Run from the project's root: PYTHONPATH=src python3 xschem/multiplier.py
"""
import sys
import tomllib
from pathlib import Path

from lazcell.symbol import symbol_text

SIZING = Path("design/multiplier/sizing.toml")
SCHEMATIC = Path("xschem/multiplier.sch")
SYMBOL = Path("xschem/multiplier.sym")

HEADER = "v {xschem version=3.4.7 file_version=1.2}"
SYMBOLS = {"nfet": "sky130_fd_pr/nfet_01v8.sym", "pfet": "sky130_fd_pr/pfet_01v8.sym"}
# terminal offsets of the kit's symbols, as (drain, gate, source, bulk)
TERMINALS = {"nfet": ((20, -30), (-20, 0), (20, 30), (20, 0)),
             "pfet": ((20, 30), (-20, 0), (20, -30), (20, 0))}
BULK = {"nfet": "vss", "pfet": "vdd"}
COLUMNS = 24
PITCH_X, PITCH_Y = 200, 160


def ports(sizing):
    trims = [f"{name}{bit}" for name, trim in sizing["trim"].items() for bit in range(trim["bits"])]
    return ["vdd", "vss", "ix", "iy", "ib", "out", *trims]


def instances(sizing):
    """(name, kind, W, L, fingers, drain, gate, source) of every unit, named as the layout names them."""
    for name, device in sizing["device"].items():
        fingers = device["fingers"]
        for index in range(device["units"]):
            yield (f"{name}_{index}", device["kind"], round(device["w"] * fingers, 4), device["l"], fingers,
                   device["drain"], device["gate"], device["source"])


def number(value):
    return format(value, "g")


def schematic(sizing):
    lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{written by xschem/multiplier.py from {SIZING}; edit the sizing table, not this file}} "
             "0 -200 0 0 0.4 0.4 {}"]
    # every port is inout, as the symbol that lazcell.symbol types out declares them
    for index, port in enumerate(ports(sizing)):
        lines.append(f"C {{iopin.sym}} -400 {index * 20} 0 0 {{name=p{index} lab={port}}}")
    label = 0
    for index, (name, kind, w, l, fingers, drain, gate, source) in enumerate(instances(sizing)):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} W={number(w)} L={number(l)} "
                     f"nf={fingers} mult=1 model={kind}_01v8 spiceprefix=X}}")
        for (dx, dy), net in zip(TERMINALS[kind], (drain, gate, source, BULK[kind])):
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            label += 1
    return "\n".join(lines) + "\n"


def main():
    sizing = tomllib.loads(SIZING.read_text())
    SCHEMATIC.write_text(schematic(sizing))
    SYMBOL.write_text(symbol_text("multiplier", ports(sizing)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
