import os
import re
import subprocess
from pathlib import Path

from . import design

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
RESULT = re.compile(r"^io = (\S+)$")


class SquarerError(RuntimeError):
    pass


def _instance(name, drain, gate, source, part):
    model = f"sky130_fd_pr__{part.kind}_01v8"
    return f"X{name} {drain} {gate} {source} 0 {model} w={part.width:g} l={part.l:g}"


def core_deck(iin_ua, ib_ua, process, temp, d3, vdd=1.8, branch_sign=1):
    """Squarer core at the sizes of the sizing table, with an ideal copy of the loop's free current.

    d3 is held at the given voltage and the current it delivers beyond IB - Iin is copied into h, so
    the deck checks the loop law alone. branch_sign = -1 gives both branches the same sign of Iin.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SquarerError("PDK_ROOT is not set")
    part = design.device
    lines = [
        "squarer core typed out from the sizing table",
        f'.lib "{pdk}/{MODEL_LIBRARY}" {process}',
        f".temp {temp:g}",
        f".param ib={ib_ua:g}u iin={iin_ua:g}u",
        f"Vdd vdd 0 {vdd:g}",
        "Iref vdd g {ib}",
        _instance("mg", "g", "g", "r", part("mg")),
        "Iquarter vdd r {ib/4}",
        f"Xmlv r vdd 0 0 sky130_fd_pr__nfet_01v8 w={part('mlv').width:g} l={part('mlv').l:g}",
        "I1 vdd d1 {ib}",
        _instance("m1", "d1", "g", "x1", part("m1")),
        _instance("m5", "x1", "d1", "0", part("m5")),
        "I2 vdd d2 {ib}",
        _instance("m2", "d2", "h", "x2", part("m2a")),
        _instance("m6", "x2", "d2", "0", part("m6a")),
        _instance("m3", "d3", "g", "x2", part("m3a")),
        _instance("m4", "h", "h", "x1", part("m4a")),
        "Vd3 s3 d3 0",
        f"Vs s3 0 {d3:.4f}",
        f"Bh vdd h I = i(vd3) - (ib - iin) + (ib + {branch_sign:d}*iin)",
        # the ideal copy also admits a state with m3 off, so the solver starts near the live one
        ".nodeset v(h)=1.1 v(x1)=0.2 v(x2)=0.2 v(d1)=0.7 v(d2)=0.7 v(g)=1.0 v(r)=0.2",
        ".control",
        "set num_threads=1",
        "op",
        f"let io = i(vd3) - ({ib_ua:g}e-6 - {iin_ua:g}e-6)",
        "print io",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, iin_ua, ib_ua, d3, process="tt", temp=27.0, branch_sign=1):
    """IO of the squarer core in uA, from one ngspice run in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.sp").write_text(core_deck(iin_ua, ib_ua, process, temp, d3, branch_sign=branch_sign))
    try:
        run = subprocess.run(["ngspice", "-b", "core.sp"], cwd=folder, capture_output=True, text=True,
                             env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    except FileNotFoundError as error:
        raise SquarerError("ngspice is not installed") from error
    values = [RESULT.match(line.strip()) for line in run.stdout.splitlines()]
    values = [float(match.group(1)) for match in values if match]
    if run.returncode != 0 or len(values) != 1:
        raise SquarerError(f"squarer core run failed in {folder}: {run.stdout[-1000:]}{run.stderr[-1000:]}")
    return values[0] * 1e6
