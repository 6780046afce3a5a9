"""Writes xschem/multiplier.nodeset, the node sets of the multiplier's benches.

Run from the project's root after make build: PYTHONPATH=src python3 xschem/nodeset.py
Every bench op restarts from scratch under ngspice's HSPICE compatibility, which the sign-off sets, and
without node sets the block needs gmin stepping at every point. The sets are the node voltages of one
operating point at tt and 27 C with every trim at its zero code and zero input; they only start the
Newton iterations, so a stale set costs iterations, never accuracy.
"""
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from lazcell import search

NETLIST = Path("build/xschem/multiplier.spice")
OUTPUT = Path("xschem/multiplier.nodeset")
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def deck(trimmed):
    pins = [pin for trim in trimmed for pin in trim.pins]
    lines = ["* node sets of the multiplier", f'.lib "{os.environ["PDK_ROOT"]}/{LIBRARY}" tt', ".temp 27",
             f".include {NETLIST.resolve()}", "Vdd vdd 0 1.8", "Iib vdd ib 10u", "Iix 0 ix 0", "Iiy 0 iy 0",
             "Vout out sink 0", "Vsink sink 0 0.9",
             f"xdut vdd 0 ix iy ib out {' '.join(pins)} multiplier"]
    for trim in trimmed:
        bits = trim.zero_pins()
        lines += [f"V{pin} {pin} 0 {1.8 * value:g}" for pin, value in zip(trim.pins, bits)]
    lines += [".control", "set num_threads=1", "op", "print all > nodes.txt", ".endc", ".end", ""]
    return "\n".join(lines)


def keep(name):
    """Nodes of the core only: a trim DAC's nodes move with its code, and a set that holds them at the
    zero code sends every later code into gmin stepping."""
    return name not in ("vdd", "sink") and not re.match(r"(xdut\.nt|trim_)", name)


def main():
    trimmed = search.trims(tomllib.loads(Path("design/multiplier/sizing.toml").read_text()))
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck(trimmed))
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True,
                       env={**os.environ, "OMP_NUM_THREADS": "1"})
        text = Path(folder, "nodes.txt").read_text()
    sets = [f".nodeset v({name})={float(value):.4f}"
            for name, value in re.findall(r"^((?:xdut\.)?\w+) = (\S+)$", text, re.M) if keep(name)]
    if not sets:
        raise SystemExit("nodeset: the operating point printed no node of xdut")
    OUTPUT.write_text("\n".join(sets) + "\n")
    print(f"wrote {OUTPUT}, {len(sets)} node sets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
