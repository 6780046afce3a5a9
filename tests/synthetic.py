import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lazcell import search

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "xschem"))
import benches  # noqa: E402

SIZING = ROOT / "design" / "multiplier" / "sizing.toml"
SPICE = tomllib.loads((ROOT / "signoff" / "multiplier.toml").read_text())["spice"]
IBL = 5.0       # uA, loop bias of each squarer
EDGE = search.EDGE


def read_trims():
    """The trims and their steps (uA), both from one reading of the sizing table."""
    sizing = tomllib.loads(SIZING.read_text())
    trimmed = search.trims(sizing)
    assert all(trim.signed for trim in trimmed), "the synthetic block models signed trims only"
    return trimmed, {trim.name: sizing["trim"][trim.name]["step"] for trim in trimmed}


def bit_of(pin):
    return f"u(v({pin})-v(vdd)/2)"


@dataclass
class Block:
    """Behavioural multiplier with known errors in uA, as a subcircuit and as Python."""
    trims: list
    steps: dict
    error_a: float = 0.0        # Iin of squarer a
    error_b: float = 0.0
    mismatch_b: float = 0.0     # relative gain of squarer b
    offset: float = 0.0         # Iout at 27 C
    drift: float = 0.0          # of the offset, per kelvin
    flip: dict = field(default_factory=dict)    # trim: value with its sign pin high over value with it low
    gain: dict = field(default_factory=dict)    # trim: relative error of every weight
    shift: dict = field(default_factory=dict)   # (trim, bit): steps added to that weight

    def trim(self, name):
        return next(trim for trim in self.trims if trim.name == name)

    def actual(self, name):
        gain = self.gain.get(name, 0.0)
        return [weight * (1 + gain) + self.shift.get((name, bit), 0.0)
                for bit, weight in enumerate(self.trim(name).weights)]

    def ones(self, name):
        return (1 << self.trim(name).magnitude_bits) - 1

    def negative(self, name):
        return 1 << self.trim(name).magnitude_bits

    def setting(self, name, code=0):
        """What a trim adds at a code as printed, in uA; the zero code is 0."""
        magnitude = sum(weight for bit, weight in enumerate(self.actual(name)) if code >> bit & 1)
        if code & self.negative(name):
            return -self.flip.get(name, 1.0) * self.steps[name] * magnitude
        return self.steps[name] * magnitude

    def iin_a(self, ix, iy, codes):
        return (ix + iy) / 2 + self.error_a + self.setting("trim_a", codes.get("trim_a", 0))

    def iin_b(self, ix, iy, codes):
        return (ix - iy) / 2 + self.error_b + self.setting("trim_b", codes.get("trim_b", 0))

    def gain_b(self, codes):
        return (1 + self.mismatch_b) / (1 + self.setting("trim_bal", codes.get("trim_bal", 0)) / IBL)

    def iout(self, ix, iy, codes, temp=27):
        """Iout in uA; a trim missing from codes sits at its zero code."""
        a, b = self.iin_a(ix, iy, codes), self.iin_b(ix, iy, codes)
        offset = self.offset * (1 + self.drift * (temp - 27)) + self.setting("trim_out", codes.get("trim_out", 0))
        return (2 * a * a - 2 * self.gain_b(codes) * b * b) / (4 * IBL) + offset

    # subcircuit and deck

    def expression(self, name):
        trim = self.trim(name)
        magnitude = " + ".join(f"{weight:.12g}*{bit_of(pin)}" for weight, pin in zip(self.actual(name), trim.pins))
        sign = f"(1 - {1 + self.flip.get(name, 1.0):.12g}*{bit_of(trim.sign_pin)})"
        return f"{self.steps[name]:.12g}*({magnitude})*{sign}"

    def pins(self):
        return " ".join(pin for trim in self.trims for pin in trim.pins)

    def subcircuit(self):
        # node voltages carry currents in uA, well above ngspice's vntol
        return [
            f".subckt multiplier vdd vss ix iy ib out {self.pins()}",
            "Vsx ix vss 0",
            "Vsy iy vss 0",
            "Vsb ib vss 0",
            "Bx nx vss V=1e6*i(Vsx)",
            "By ny vss V=1e6*i(Vsy)",
            f"Ba na vss V=(v(nx)+v(ny))/2 + {self.error_a:.12g} + {self.expression('trim_a')}",
            f"Bb nb vss V=(v(nx)-v(ny))/2 + {self.error_b:.12g} + {self.expression('trim_b')}",
            f"Bg ng vss V={1 + self.mismatch_b:.12g}/(1 + {self.expression('trim_bal')}/{IBL:g})",
            f"Bo no vss V={self.offset:.12g}*(1 + {self.drift:.12g}*(temper-27)) + {self.expression('trim_out')}",
            f"Bout vss out I=1e-6*((2*v(na)*v(na) - 2*v(ng)*v(nb)*v(nb))/{4 * IBL:g} + v(no))",
            ".ends",
        ]

    def deck(self, control, temp=27):
        # signoff's options go in too, because at ngspice's default reltol a point of a sweep can keep an
        # error of the order of a balance step
        lines = ["* synthetic multiplier under the trim search", ".param vdd=1.8", f".temp {temp:g}",
                 f".options {SPICE['options']}",
                 "Vdd vdd 0 {vdd}", "Vib vdd ibs 0", "Iib ibs ib 10u", "Vout out sink 0", "Vsink sink 0 {vdd/2}",
                 "Iix 0 ixs 0", "Vix ixs ix 0", "Iiy 0 iys 0", "Viy iys iy 0",
                 *search.drivers(self.trims), f"xdut vdd 0 ix iy ib out {self.pins()} multiplier",
                 *self.subcircuit()]
        control = list(control)
        control.insert(control.index(".control") + 1, "set num_threads=1")
        return "\n".join([*lines, *control, ".end", ""])


@dataclass
class Run:
    printed: dict
    trimmed: float      # uA, Iout at zero inputs after the search
    untrimmed: float
    rows: list          # points of every analysis that ngspice ran, in order
    errors: list
    log: str

    def codes(self):
        return {name.removesuffix("_code"): round(value) for name, value in self.printed.items()
                if name.endswith("_code")}


def run(block, folder, temp=27, control=None):
    """Run the block under the offset bench's control lines, or under others that write no offset.dat."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "offset.dat" if control is None else None
    (folder / "deck.sp").write_text(block.deck(control or benches.offset_control(block.trims), temp))
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                               env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=60)
    log = completed.stdout + completed.stderr
    assert completed.returncode == 0, log[-2000:]

    # ngspice goes on after a bad control line, so its complaints are collected for the tests
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "warning"))]
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    values = [float(word) for word in data.read_text().split()] if data else [math.nan] * 4
    rows = [int(count) for count in re.findall(r"^No\. of Data Rows : (\d+)$", log, re.M)]
    return Run(printed, values[1] * 1e6, values[3] * 1e6, rows, errors, log)
