"""The trim search of the multiplier's benches: its driver netlist and its ngspice control lines.

Each trim is searched against the figure that only it moves, at 27 C: trim_a against the odd part of
Iout along Ix = Iy, trim_b along Ix = -Iy, trim_bal against the even part at (+-5, 0) and (0, +-5)
taken from Iout(0, 0), and trim_out last against Iout(0, 0). Each trim's sign is chosen from its
figure first, each bit's weight is then measured once with that sign, the code is computed from the
measured weights with the lowest bits clear, and the best of the codes that set none, one, two or
three of those bits is kept.

The operating points of the search are points of a few dc sweeps of one schedule source, so that each
starts from the solution before it. Each trim pin is driven by a behavioural source at vdd times its
base code, which the control lines alter, toggled wherever the schedule says, and the input currents
follow the schedule as well. Every sweep starts at the zero codes and ramps to its base codes. The
tables are fixed, so every run costs the same count of points.
"""
import argparse
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

EDGE = 5.0          # uA, the grid's edge
SEARCH_TEMP = 27
LOW_BITS = 3        # the candidates set none, one, two or three of the lowest bits
IDLE = -1           # schedule value outside every stage: base codes, no input from the schedule
RAMP = 6            # steps of each sweep's ramp from the zero codes to its base codes
TOGGLE_RAMP = 1     # steps over which the schedule changes its toggled pins
TIME_START = "trim search starts"   # echoed before the search's first rusage, and after its last
TIME_END = "trim search ends"

# figures from the points that they need
FIGURES = {
    "trim_a": ([(EDGE, EDGE), (-EDGE, -EDGE)], "({0} - {1}) / 2"),
    "trim_b": ([(EDGE, -EDGE), (-EDGE, EDGE)], "({0} - {1}) / 2"),
    "trim_bal": ([(EDGE, 0), (-EDGE, 0), (0, EDGE), (0, -EDGE), (0, 0)], "({0} + {1} + {2} + {3}) / 4 - {4}"),
    "trim_out": ([(0, 0)], "{0}"),
}
# a balance bit moves squarer b's gain alike on both axes, so its weight is taken on the Ix axis alone
WEIGHT_FIGURES = {**FIGURES, "trim_bal": ([(EDGE, 0), (-EDGE, 0), (0, 0)], "({0} + {1}) / 2 - {2}")}


@dataclass(frozen=True)
class Trim:
    name: str
    weights: tuple      # nominal steps of each magnitude bit, bit 0 first
    signed: bool

    @property
    def magnitude_bits(self):
        return len(self.weights)

    @property
    def pins(self):
        return [f"{self.name}{bit}" for bit in range(self.magnitude_bits + (1 if self.signed else 0))]

    @property
    def sign_pin(self):
        return f"{self.name}{self.magnitude_bits}" if self.signed else None

    def zero_pins(self):
        """Every pin low: no magnitude, sign clear."""
        return [0] * len(self.pins)


def trims(sizing):
    """The four trims of a sizing table, in the order of the search."""
    table = sizing["trim"]
    return [Trim(name, tuple(table[name]["weights"]), bool(table[name]["signed"]))
            for name in ("trim_a", "trim_b", "trim_bal", "trim_out")]


def read(path="design/multiplier/sizing.toml"):
    return trims(tomllib.loads(Path(path).read_text()))


@dataclass
class Stage:
    """One dc sweep of the schedule source: its points as (position, Ix, Iy, toggled pins, base weight)."""
    name: str
    start: int
    points: list = field(default_factory=list)

    def __post_init__(self):
        # ramp from the zero codes to the base codes at zero input
        for step in range(RAMP + 1):
            self.points.append((self.start + step, 0.0, 0.0, frozenset(), step / RAMP))
        self.measured = 0

    @property
    def end(self):
        return self.points[-1][0]

    def add(self, ix, iy, toggles=()):
        toggles = frozenset(toggles)
        position = self.end + (TOGGLE_RAMP if toggles != self.points[-1][3] else 1)
        self.points.append((position, ix, iy, toggles, 1.0))
        self.measured += 1
        return f"{self.name}[{position - self.start}]"

    def figure(self, name, toggles=(), table=FIGURES):
        points, formula = table[name]
        return "(" + formula.format(*(self.add(ix, iy, toggles) for ix, iy in points)) + ")"


# the sign of the figure's change when a trim's magnitude rises with its sign clear: a clear sign adds
# to h and takes from d3 (trim_a, trim_b), lowers squarer b's gain (trim_bal) or sources into out
SENSE = {"trim_a": 1, "trim_b": -1, "trim_bal": 1, "trim_out": 1}
# squarer b's share of the balance figure at the grid's edge, 2 (2.5 uA)^2 / (4 IB/2), which a gain
# change of the balance trim scales
BALANCE_FULL_UA = 0.625


class Search:
    """The stages and control lines of the whole search, built once for a set of trims."""

    def __init__(self, trimmed):
        self.trims = {trim.name: trim for trim in trimmed}
        self.stages = []
        self.lines = []
        self._build()

    @property
    def points(self):
        return sum(stage.end - stage.start + 1 for stage in self.stages)

    @property
    def measured(self):
        return sum(stage.measured for stage in self.stages)

    def stage(self, name):
        start = self.stages[-1].end + 2 if self.stages else 0
        stage = Stage(name, start)
        self.stages.append(stage)
        return stage

    def run(self, stage):
        self.add(f"dc vsched {stage.start} {stage.end} 1", "set last = $curplot", "setplot const",
                 f"let {stage.name} = {{$last}}.i(vout)", "destroy $last")

    def add(self, *lines):
        self.lines += lines

    def base(self, trim, vector):
        for bit in range(trim.magnitude_bits):
            self.add(f"alter vbase_{trim.pins[bit]} dc = {vector}[{bit}]")

    def sign(self, trim, value):
        self.add(f"alter vbase_{trim.sign_pin} dc = {value}")

    def choose_sign(self, trim, start):
        """The sign whose magnitude moves the figure at `start` toward zero."""
        self.add(f"let negative_{trim.name} = ({start}) * {SENSE[trim.name]} gt 0")
        self.sign(trim, f"negative_{trim.name}")

    # stages

    def _build(self):
        a, b, balance, out = (self.trims[name] for name in ("trim_a", "trim_b", "trim_bal", "trim_out"))
        for trim in self.trims.values():
            name = trim.name
            self.add(f"let c_{name} = vector({trim.magnitude_bits}) * 0", f"let w_{name} = vector({trim.magnitude_bits}) * 0",
                     f"let negative_{name} = 0")
            self.base(trim, f"c_{name}")
            self.sign(trim, 0)

        # the input trims' figures at zero, which set their signs
        zero = self.stage("zero")
        start = {name: zero.figure(name) for name in ("trim_a", "trim_b")}
        self.run(zero)
        for trim in (a, b):
            self.choose_sign(trim, start[trim.name])

        # weights of the input trims with their signs set, a bit of each toggled together
        weights = self.stage("weights_input")
        start = {name: weights.figure(name) for name in ("trim_a", "trim_b")}
        toggled = {bit: {name: weights.figure(name, {trim.pins[bit] for trim in (a, b) if bit < trim.magnitude_bits})
                         for name in ("trim_a", "trim_b")} for bit in range(max(a.magnitude_bits, b.magnitude_bits))}
        self.run(weights)
        for trim in (a, b):
            name = trim.name
            self.add(f"let f0_{name} = {start[name]}")
            for bit in range(trim.magnitude_bits):
                self.add(f"let w_{name}[{bit}] = {toggled[bit][name]} - f0_{name}")
            self._code(trim, f"f0_{name}")
        rough = self._candidates([a, b], "cross")

        # the balance and offset trims' signs from the figures where the input trims left them, then their
        # weights, a bit of each toggled together
        self.choose_sign(balance, rough["trim_bal"])
        self.choose_sign(out, rough["trim_out"])
        weights = self.stage("weights_balance")
        start_bal, start_weight, start_out = (weights.figure("trim_bal"), weights.figure("trim_bal", table=WEIGHT_FIGURES),
                                              weights.figure("trim_out"))
        toggled = []
        for bit in range(max(balance.magnitude_bits, out.magnitude_bits)):
            pins = {trim.pins[bit] for trim in (balance, out) if bit < trim.magnitude_bits}
            figure = weights.figure("trim_bal", pins, WEIGHT_FIGURES)
            toggled.append((figure, weights.points[-1][0] - weights.start))
        self.run(weights)
        self.add(f"let f0_trim_bal = {start_bal}", f"let d0 = {start_weight}", f"let f0_trim_out = {start_out}")
        for bit, (figure, index) in enumerate(toggled):
            if bit < balance.magnitude_bits:
                self.add(f"let w_trim_bal[{bit}] = {figure} - d0")
            if bit < out.magnitude_bits:
                self.add(f"let w_trim_out[{bit}] = weights_balance[{index}] - f0_trim_out")
        self._code(balance, "f0_trim_bal")
        settled = self._candidates([balance], "cross")
        self._code(out, settled["trim_out"])
        self._candidates([out], "zero")

    def _code(self, trim, start):
        """The code of one trim from its figure at `start` and its measured weights, lowest bits clear."""
        name, bits = trim.name, trim.magnitude_bits
        code = f"c_{name}"
        self.add(f"let s_{name} = 2 * (mean(w_{name}) ge 0) - 1", f"let weight = w_{name} * s_{name}",
                 f"let target = -({start}) * s_{name}")
        if name == "trim_bal":
            # squarer b's gain goes as IB/2 over IB/2 plus the balance current, so each weight, measured
            # alone from zero, and the target are turned into the figure's linear part before they are added
            self.add(f"let bend = (1 - 2 * negative_{name}) / {BALANCE_FULL_UA:g}e-6",
                     "let weight = weight / (1 - bend * weight)", "let target = target / (1 - bend * target)")
        # a figure within the simulator's noise of zero is in range whichever sign was chosen
        self.add(f"let range_{name} = (target ge -weight[0] / 2) and (target le mean(weight) * length(weight))",
                 "let remaining = target")
        for bit in reversed(range(LOW_BITS, bits)):
            self.add(f"let {code}[{bit}] = remaining ge weight[{bit}]",
                     f"let remaining = remaining - {code}[{bit}] * weight[{bit}]")
        for bit in range(LOW_BITS):
            self.add(f"let {code}[{bit}] = 0")
        self.base(trim, code)

    def _candidates(self, group, kind):
        """The codes that set none, one, two or three of the lowest bits, the trims of a group together.

        Returns the other trims' figures at the candidate kept for the group's first trim."""
        stage = self.stage("candidates_" + group[0].name)
        figures, others = [], []
        extra = [name for name in ("trim_bal", "trim_out") if kind == "cross" and name not in [t.name for t in group]]
        for count in range(LOW_BITS + 1):
            pins = {pin for trim in group for pin in trim.pins[:count]}
            figures.append([stage.figure(trim.name, pins) for trim in group])
            others.append({name: stage.figure(name, pins) for name in extra})
        self.run(stage)
        found = {}
        for index, trim in enumerate(group):
            name, code = trim.name, f"c_{trim.name}"
            self.add("let best = 0", f"let fbest = {figures[0][index]}")
            if index == 0:
                self.add(*(f"let kept_{other} = {others[0][other]}" for other in extra))
            for count in range(1, LOW_BITS + 1):
                self.add(f"if abs({figures[count][index]}) lt abs(fbest)", f"  let best = {count}",
                         f"  let fbest = {figures[count][index]}")
                if index == 0:
                    self.add(*(f"  let kept_{other} = {others[count][other]}" for other in extra))
                self.add("end")
            for bit in range(LOW_BITS):
                self.add(f"let {code}[{bit}] = best gt {bit}")
            self.base(trim, code)
            self.add(f"let residual_{name} = fbest")
        return {other: f"kept_{other}" for other in extra}


def drivers(trimmed, found=None):
    """Netlist lines of the schedule source, the base sources and the behavioural pin and input drivers."""
    found = found or Search(trimmed)
    points = [point for stage in found.stages for point in stage.points]

    def table(value, default):
        # the value at each point of the schedule, linear between them, and its default while idle
        pairs = [(IDLE, default)]
        for index, point in enumerate(points):
            if index == 0 or index == len(points) - 1 or value(point) != value(points[index - 1]) \
                    or value(point) != value(points[index + 1]) or point[0] != points[index - 1][0] + 1:
                pairs.append((point[0], value(point)))
        pairs.append((points[-1][0] + 1, default))
        return "pwl(v(vsched), " + ", ".join(f"{x:g},{y:g}" for x, y in pairs) + ")"

    lines = [f"Vsched vsched 0 {IDLE}", f"Bblend blend 0 V = {table(lambda point: point[4], 1.0)}"]
    for trim in trimmed:
        for pin, zero in zip(trim.pins, trim.zero_pins()):
            toggle = table(lambda point: 1.0 if pin in point[3] else 0.0, 0.0)
            code = f"(v(base_{pin}) + v(toggle_{pin}) - 2 * v(base_{pin}) * v(toggle_{pin}))"
            lines += [f"Vbase_{pin} base_{pin} 0 {zero}", f"Btoggle_{pin} toggle_{pin} 0 V = {toggle}",
                      f"B{pin} {pin} 0 V = {{vdd}} * ({zero} + v(blend) * ({code} - {zero}))"]
    lines += [f"Bschedule_ix 0 ixs I = {table(lambda point: point[1] * 1e-6, 0.0)}",
              f"Bschedule_iy 0 iys I = {table(lambda point: point[2] * 1e-6, 0.0)}"]
    return lines


def report(trimmed):
    """Lines that print each code (a signed trim's sign as its top bit), its range flag and its residual."""
    lines = []
    for trim in trimmed:
        name, bits = trim.name, trim.magnitude_bits
        value = " + ".join(f"c_{name}[{bit}] * {2 ** bit}" for bit in range(bits))
        if trim.signed:
            value += f" + negative_{name} * {2 ** bits}"
        lines += [f"let {name}_code = {value}", f"let {name}_in_range = range_{name}",
                  f"let {name}_residual_ua = residual_{name} * 1e6",
                  f"print {name}_code {name}_in_range {name}_residual_ua"]
    return lines


def cost(trimmed):
    """Sweeps, points swept and points measured of one search."""
    found = Search(trimmed)
    return len(found.stages), found.points, found.measured


# the search's time in a run's log, and its cost against the CI budget

_COUNT = re.compile(r"trim search: (\d+) sweeps (\d+) points (\d+) measured\s*$")
_ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)\s*$")


def timed(text):
    """Points swept and seconds of analysis of the one search in a run's log."""
    lines = text.splitlines()
    counts = [match for match in map(_COUNT.match, lines) if match]
    if len(counts) != 1:
        raise ValueError(f"the log has {len(counts)} lines of the search's count, not one")

    def analysis_after(marker):
        places = [index for index, line in enumerate(lines) if line.strip() == marker]
        if len(places) != 1:
            raise ValueError(f"the log has {len(places)} lines '{marker}', not one")
        following = lines[places[0] + 1] if places[0] + 1 < len(lines) else ""
        match = _ANALYSIS.match(following.strip())
        if not match:
            raise ValueError(f"no analysis time follows '{marker}': {following!r}")
        return float(match[1])

    seconds = analysis_after(TIME_END) - analysis_after(TIME_START)
    if not seconds > 0:
        raise ValueError(f"the search took {seconds} s of analysis, which is not a time")
    return int(counts[0][2]), seconds


def budget(logs, cores, further=(), budget_s=3600):
    """Lines that set the search's points times the time of one against the CI budget."""
    if not logs:
        raise ValueError("no run log to time the search in")
    runs = {Path(log).parent.name: timed(Path(log).read_text()) for log in logs}
    slowest = max(runs, key=lambda name: runs[name][1])
    points, seconds = runs[slowest]
    if any(count != points for count, _ in runs.values()):
        raise ValueError("the runs' searches differ in their count of points")
    typical = statistics.median(time for _, time in runs.values())
    total = sum(time for _, time in runs.values())
    lines = [f"trim search: {points} points a run; {seconds / points:.3f} s a point and {seconds:.1f} s a run in the slowest "
             f"of {len(runs)} runs ({slowest}), {typical / points:.3f} s a point and {typical:.1f} s a run at the median",
             f"trim search in this sign-off: {len(runs)} runs, {total:.0f} s of one core, {total / cores:.0f} s on {cores} cores, "
             f"against the CI budget of {budget_s} s"]
    for name, count in further:
        lines.append(f"trim search in {name}, not configured: {count} runs x {points} points x {typical / points:.3f} s = "
                     f"{count * typical:.0f} s of one core, {count * typical / cores:.0f} s on {cores} cores, against {budget_s} s")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lazcell.search", description=budget.__doc__)
    parser.add_argument("logs", nargs="*", help="run logs of searched runs")
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--further", action="append", default=[], metavar="ROW=RUNS",
                        help="a row that the configuration leaves out, with its count of runs")
    args = parser.parse_args(argv)
    try:
        further = []
        for item in args.further:
            name, _, count = item.partition("=")
            further.append((name, int(count)))
        lines = budget(args.logs, args.cores, further)
    except (OSError, ValueError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
