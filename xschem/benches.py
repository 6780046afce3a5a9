"""Types out the multiplier's testbenches, xschem/tb_dc.sch, tb_offset.sch, tb_ac.sch, tb_thd.sch, tb_settle.sch
and tb_settle_trimmed.sch.

Run from the project's root after xschem/multiplier.py: PYTHONPATH=src python3 xschem/benches.py
The trim drivers and the control block of each bench but settle hold the trim search of lazcell.search, and its
node sets come from xschem/multiplier.nodeset.
"""
import sys
import tomllib
from pathlib import Path

from lazcell import measure, search
from lazcell.symbol import pin_positions

SIZING = Path("design/multiplier/sizing.toml")
NODESETS = Path("xschem/multiplier.nodeset")
HEADER = "v {xschem version=3.4.7 file_version=1.2}"
GRID = "iix -5u 5u 1u iiy -5u 5u 1u"
VECTORS = "i(vix) i(viy) i(vout) i(vdd) i(vib)"
SWEEP = "ac dec 20 1k 10g"
# 1 MHz: two periods to settle, then a record of eight periods at 64 points a period
PERIOD_NS = 1000
TRANSIENT = f"tran {PERIOD_NS / 64:g}n {10 * PERIOD_NS:g}n 0 {PERIOD_NS / 64:g}n"
# settling: a 50 nA pulse of 2 ns on Ix at -5 uA, 100 ns after the operating point, then 2 us at steps
# no longer than lazcell.measure settle accepts (0.2 ns), short enough to follow a ring at 20 to 50 MHz
SETTLE_IX_UA = -5
SETTLE_PULSE_NA = 50
SETTLE = f"tran {measure.SETTLE_STEP_S * 1e9:g}n 2u 0 {measure.SETTLE_STEP_S * 1e9:g}n"


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


class Sheet:
    def __init__(self, title):
        self.lines = [HEADER, "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{{title}}} -400 -400 0 0 0.4 0.4 {{}}",
                      "T {written by xschem/benches.py; edit it and lazcell.search, not this file} "
                      "-400 -360 0 0 0.3 0.3 {}"]
        self.labels = 0

    def label(self, x, y, net, flip=0):
        self.lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=l{self.labels} lab={net}}}")
        self.labels += 1

    def two_pin(self, symbol, x, y, attributes, top, bottom):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def code(self, x, y, name, text):
        self.lines.append(f'C {{code_shown.sym}} {x} {y} 0 0 {{name={name} only_toplevel=false value="{escape(text)}"}}')


def bench(title, sizing, nodesets, control, ix="0", iy="0", inputs=None):
    trimmed = search.trims(sizing)
    ports = ["vdd", "vss", "ix", "iy", "ib", "out", *[pin for trim in trimmed for pin in trim.pins]]
    sheet = Sheet(title)

    # supply, bias and the sink at vdd/2
    sheet.two_pin("vsource.sym", -300, 0, 'name=Vdd value="\\{vdd\\}" savecurrent=false', "vdd", "0")
    sheet.two_pin("ammeter.sym", -200, 0, "name=Vib savecurrent=false", "vdd", "ibs")
    sheet.two_pin("isource.sym", -200, 100, "name=Iib value=10u", "ibs", "ib")
    sheet.two_pin("ammeter.sym", -100, 0, "name=Vout savecurrent=false", "out", "sink")
    sheet.two_pin("vsource.sym", -100, 100, 'name=Vsink value="\\{vdd/2\\}" savecurrent=false', "sink", "0")

    # input currents into the pins, each through an ammeter
    for offset, pin, value in ((0, "ix", ix), (100, "iy", iy)):
        quoted = f'"{value}"' if " " in value or "{" in value else value
        sheet.two_pin("isource.sym", offset, 0, f"name=I{pin} value={quoted}", "0", f"{pin}s")
        sheet.two_pin("ammeter.sym", offset, 100, f"name=Vi{pin[1]} savecurrent=false", f"{pin}s", pin)

    # the multiplier
    x0, y0 = 1200, 0
    sheet.lines.append(f"C {{multiplier.sym}} {x0} {y0} 0 0 {{name=xdut}}")
    for (x, y), port in zip(pin_positions("multiplier", ports), ports):
        sheet.label(x0 + x, y0 + y, "0" if port == "vss" else port, flip=1 if x > 0 else 0)

    sheet.code(-400, 300, "drivers", "\n".join(search.drivers(trimmed)))
    if inputs:
        sheet.code(400, 300, "inputs", "\n".join(inputs))
    sheet.code(-400, 600, "nodesets", nodesets)
    sheet.code(400, 600, "commands", "\n".join(control))
    return "\n".join(sheet.lines) + "\n"


def opening():
    """The first lines: temperature sense, then the supply and the corner's temperature from a first run."""
    return ["Btemp ntemp 0 V=temper", ".control", "setplot const"]


def after_first_run():
    return ["set last = $curplot", "setplot const", "let temp_measure_c = mean({$last}.v(ntemp))"]


def trim_then_measure(trimmed):
    control = search.Search(trimmed)
    # the analysis time that rusage adds up before and after the search gives the search's own time
    return ([f"echo {search.TIME_START}", "rusage time", f"option temp={search.SEARCH_TEMP}", *control.lines,
             f"echo {search.TIME_END}", "rusage time", *search.report(trimmed),
             f"let temp_trim_c = {search.SEARCH_TEMP}", "print temp_trim_c temp_measure_c",
             f"echo trim search: {len(control.stages)} sweeps {control.points} points {control.measured} measured",
             "option temp=$&temp_measure_c"])


def dc_control(trimmed):
    return [*opening(), f"dc {GRID}", f"wrdata dc_untrimmed.dat {VECTORS}", *after_first_run(), "destroy $last",
            *trim_then_measure(trimmed), f"dc {GRID}", f"wrdata dc.dat {VECTORS}", ".endc"]


def offset_control(trimmed):
    return [*opening(), "op", *after_first_run(), "let untrimmed = {$last}.i(vout)", "destroy $last",
            *trim_then_measure(trimmed), "alter iix dc = 0", "alter iiy dc = 0", "op",
            "set last = $curplot", "setplot const", "let trimmed = {$last}.i(vout)",
            "wrdata offset.dat trimmed untrimmed", ".endc"]


def ac_control(trimmed):
    return [*opening(), "op", *after_first_run(), "destroy $last",
            *trim_then_measure(trimmed), "alter iiy dc = 5u", SWEEP, "wrdata ac.dat i(vout)", ".endc"]


def thd_control(trimmed):
    # the search runs with Iy at zero, so the run's Iy is set only after it
    return [*opening(), "op", *after_first_run(), "destroy $last",
            *trim_then_measure(trimmed), "alter iiy dc = iy_bias_ua * 1e-6", TRANSIENT,
            "linearize i(vout)", "write thd.raw", ".endc"]


def settle_control(trimmed):
    # no search: the trim codes stay at zero, which at the nominal corners lies within a few steps of the
    # codes that the search finds, and the run is one transient from the operating point
    return [".control", SETTLE, "wrdata settle.dat i(vout)", ".endc"]


def settle_trimmed_control(trimmed):
    # the search runs with both inputs at zero, so Ix's -5 uA and the row's Iy are set only after it; the
    # pulse source is at zero in every dc point and in the transient's operating point
    return [*opening(), "op", *after_first_run(), "destroy $last",
            *trim_then_measure(trimmed), f"alter iixbase dc = {SETTLE_IX_UA}u", "alter iiy dc = iy_bias_ua * 1e-6",
            SETTLE, "wrdata settle.dat i(vout)", ".endc"]


# each bench: its title, its control block and how its inputs differ from the dc bench's
BENCHES = {
    "dc": ("multiplier dc bench: Ix and Iy over the grid, trims found at 27 C", dc_control, {}),
    "offset": ("multiplier offset bench: Iout at zero inputs, trims found at 27 C", offset_control, {}),
    "ac": ("multiplier ac bench: small-signal Ix at Ix = 0 and Iy = 5 uA, trims found at 27 C", ac_control,
           {"ix": "dc 0 ac 1u"}),
    "thd": ("multiplier thd bench: Ix a 5 uA-peak 1 MHz sine at the row's Iy, trims found at 27 C", thd_control,
            {"ix": "dc 0 sin(0 5u 1meg)", "inputs": [".csparam iy_bias_ua={iy_ua}"]}),
    "settle": ("multiplier settle bench: a 50 nA pulse of 2 ns on Ix at Ix = -5 uA and the row's Iy, trims at zero",
               settle_control,
               {"ix": f"dc {SETTLE_IX_UA}u pulse({SETTLE_IX_UA}u {SETTLE_IX_UA + SETTLE_PULSE_NA / 1000:g}u "
                      "100n 0.5n 0.5n 1.5n)",
                "iy": "\\{iy_ua * 1e-6\\}"}),
    "settle_trimmed": ("multiplier settle bench with the trim codes found at 27 C: the settle bench's pulse, "
                       "Ix = -5 uA and the row's Iy, set after the search",
                       settle_trimmed_control,
                       {"ix": f"dc 0 pulse(0 {SETTLE_PULSE_NA}n 100n 0.5n 0.5n 1.5n)",
                        "inputs": ["Iixbase 0 ixs dc 0", ".csparam iy_bias_ua={iy_ua}"]}),
}


def typed(name, sizing, nodesets):
    title, control, inputs = BENCHES[name]
    return bench(title, sizing, nodesets, control(search.trims(sizing)), **inputs)


def main():
    sizing = tomllib.loads(SIZING.read_text())
    nodesets = NODESETS.read_text().strip() if NODESETS.exists() else "* no node sets yet"
    for name in BENCHES:
        Path(f"xschem/tb_{name}.sch").write_text(typed(name, sizing, nodesets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
