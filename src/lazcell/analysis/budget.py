import math
from dataclasses import dataclass

import numpy

from . import design
from .design import FVF_BIAS, IB_LOOP, RESTORE, SCALE, STANDING, UNIT
from .devices import TRIM_TEMP, size_key
from .ledgers import (SLOPE, Corner, Ledger, LedgerError, judge, levels, nonlinearity, pick_worst, process_of,
                      squarer_output, systematic_output, thermal_voltage)
from .mismatch import Draws

FEED = IB_LOOP - STANDING
FOLLOWER = IB_LOOP / 2
EDGE = design.INPUT_RANGE

# groups of random error; a device of an input pin belongs to the input path, every other one to the core
CORE = "core"
INPUT = "input path"
GROUPS = (CORE, INPUT)


def group_of(name):
    return INPUT if name.endswith(("x", "y", "x0", "x1", "y0", "y1")) else CORE


def weak_inversion_ratio(temp_c):
    """gm/ID in 1/V of a device in weak inversion."""
    return 1 / (SLOPE * thermal_voltage(temp_c))


class Errors:
    """Relative current error of every matched copy against its reference at one corner, one column a sample."""

    def __init__(self, corner, draws, groups=GROUPS):
        self.corner = corner
        self.draws = draws
        self.groups = tuple(groups)
        self.samples = draws.samples
        self._ratios = {}

    def gm_over_id(self, name, current):
        key = (name, round(current, 9))
        if key not in self._ratios:
            part = self.corner.part(name)
            self._ratios[key] = self.corner.gm(part, current) / (current * 1e-6)
        return self._ratios[key]

    def zero(self):
        return numpy.zeros(self.samples)

    def copy(self, copy, reference, current):
        """Copy over reference less one at the copy's current, from the threshold and current-factor draws."""
        if group_of(copy) not in self.groups:
            return self.zero()
        draws = self.draws
        return (-self.gm_over_id(copy, current) * (draws.threshold[copy] - draws.threshold[reference])
                + draws.factor[copy] - draws.factor[reference])

    def loop(self, tag):
        """Sum of the loop's threshold draws in V, up devices less down devices, and its factor term."""
        if CORE not in self.groups:
            return self.zero(), self.zero()
        threshold, factor = self.draws.threshold, self.draws.factor
        offset = (threshold[f"m1{tag}"] + threshold[f"m2{tag}"] - threshold[f"m3{tag}"] - threshold[f"m4{tag}"])
        ratio = (factor[f"m3{tag}"] + factor[f"m4{tag}"] - factor[f"m1{tag}"] - factor[f"m2{tag}"]) / 2
        return offset, ratio


def injected(errors, ix, iy):
    """Error current (uA) that the input stages add at each squarer node, beyond the ideal +-Iin."""
    result = {node: errors.zero() for node in ("ha", "hb", "d3a", "d3b")}
    for pin, current in (("x", ix), ("y", iy)):
        pull, push = design.class_ab(current)
        carried = push + FVF_BIAS
        bias = errors.copy(f"nw{pin}", "mr", FVF_BIAS)
        for index, node in enumerate(design.INJECTIONS[pin]["minus"]):
            result[node] = result[node] + (
                -pull / 2 * errors.copy(f"ndc{pin}{index}", f"nd{pin}", pull / 2)
                + carried / 2 * errors.copy(f"pfc{pin}{index}", f"pf{pin}", carried / 2)
                + FVF_BIAS / 2 * (bias - errors.copy(f"nwc{pin}{index}", "mr", FVF_BIAS / 2)))
        inverted_pull = errors.copy(f"ndi{pin}", f"nd{pin}", pull / 2)
        inverted_push = errors.copy(f"pfi{pin}", f"pf{pin}", carried / 2)
        removal = errors.copy(f"nwi{pin}", "mr", FVF_BIAS / 2)
        for index, node in enumerate(design.INJECTIONS[pin]["plus"]):
            result[node] = result[node] + (
                pull / 2 * (inverted_pull + errors.copy(f"mpc{pin}{index}", f"mpn{pin}", pull / 2))
                - carried / 2 * inverted_push + FVF_BIAS / 2 * (removal - bias)
                - push / 2 * errors.copy(f"mnc{pin}{index}", f"mnp{pin}", push / 2))
    return result


def squarer_terms(errors, tag, ix, iy, nodes=None):
    """Feeds, loop bias, closure copy and injected errors of one squarer at a grid point."""
    nodes = nodes if nodes is not None else injected(errors, ix, iy)
    chain = errors.copy("mrc", "mr", UNIT)
    feed_h = FEED * (1 + chain) * (1 + errors.copy(f"pfh{tag}", "mrp", FEED))
    feed_d3 = FEED * (1 + chain) * (1 + errors.copy(f"pfd{tag}", "mrp", FEED))
    followers = sum(FOLLOWER * (1 + chain) * (1 + errors.copy(f"pf{k}{tag}", "mrp", FOLLOWER)) for k in (1, 2))
    offset, ratio = errors.loop(tag)
    follower_gm = errors.corner.gm(errors.corner.part(f"m1{tag}"), FOLLOWER) * 1e6
    return {"iin": design.squarer_inputs(ix, iy)[tag], "injected_h": nodes[f"h{tag}"],
            "injected_d3": nodes[f"d3{tag}"], "feed_h": feed_h, "feed_d3": feed_d3,
            "bias": followers * (1 + ratio) + follower_gm * offset,
            "copy": errors.copy(f"mc{tag}", f"md{tag}", STANDING)}


def input_error(terms, current, shift=0.0):
    """Error of a squarer's Iin (uA), half of I4 - I3 less the ideal, at a closure current.

    A balance current goes to both feeds alike, so it leaves the difference.
    """
    return (terms["feed_h"] - terms["feed_d3"] + terms["injected_h"] - terms["injected_d3"]
            + terms["copy"] * current) / 2 + shift


def closure_current(terms, shift=0.0, balance=0.0):
    """Closure diode current of one squarer, from I3 + I4 = 2 bias + 2 IO and IO = Iin^2/(4 bias).

    A shift steers current from d3 to h; a balance current adds to the loop bias and to both feeds.
    """
    bias = terms["bias"] + balance
    feeds = terms["feed_h"] + terms["feed_d3"] + 2 * balance
    injected_sum = terms["injected_h"] + terms["injected_d3"]
    current = STANDING + terms["iin"] ** 2 / (4 * IB_LOOP)
    for _ in range(4):
        iin = terms["iin"] + input_error(terms, current, shift)
        io = iin ** 2 / (4 * bias)
        current = (2 * bias + 2 * io - feeds - injected_sum) / (2 + terms["copy"])
    return current


@dataclass
class Settings:
    """Trim values of every sample: Iin shifts of a and b and a balance current (uA), and a shift of Iout (uA)."""
    a: numpy.ndarray
    b: numpy.ndarray
    balance: numpy.ndarray
    out: numpy.ndarray

    @classmethod
    def zero(cls, samples):
        return cls(*(numpy.zeros(samples) for _ in range(4)))


def output_copies(errors):
    return (errors.copy("moa", "mda", RESTORE * STANDING), errors.copy("mob", "mdb", STANDING),
            errors.copy("nic", "ni", RESTORE * STANDING))


def random_output(errors, settings, ix, iy, copies=None):
    """Iout less the ideal product at one grid point, for every sample."""
    moa, mob, nic = copies if copies is not None else output_copies(errors)
    nodes = injected(errors, ix, iy)
    closure_a = closure_current(squarer_terms(errors, "a", ix, iy, nodes), settings.a)
    closure_b = closure_current(squarer_terms(errors, "b", ix, iy, nodes), settings.b, settings.balance)
    out = RESTORE * ((1 + moa) * closure_a - (1 + mob) * (1 + nic) * closure_b) + settings.out
    return out - ix * iy / design.IB


def random_grid(errors, settings, points=None):
    """Iout less the ideal product over the grid (or the points given), one row a point."""
    points = points if points is not None else grid_points()
    copies = output_copies(errors)
    return numpy.array([random_output(errors, settings, ix, iy, copies) for ix, iy in points])


def grid_points():
    return [(ix, iy) for iy in design.GRID for ix in design.GRID]


def ideal(points=None):
    """Ix Iy/IB at every point, one row a point."""
    return numpy.array([[ix * iy / design.IB] for ix, iy in (points or grid_points())])


# the trim search, as the benches run it: each trim against the figure that only it moves

SEARCH_POINTS = {"diagonal": [(EDGE, EDGE), (-EDGE, -EDGE)], "antidiagonal": [(EDGE, -EDGE), (-EDGE, EDGE)],
                 "axes": [(EDGE, 0.0), (-EDGE, 0.0), (0.0, EDGE), (0.0, -EDGE)], "zero": [(0.0, 0.0)]}


def figures(read):
    """The four search figures from a function that gives Iout (uA) at a list of grid points."""
    diagonal = read(SEARCH_POINTS["diagonal"])
    antidiagonal = read(SEARCH_POINTS["antidiagonal"])
    zero = read(SEARCH_POINTS["zero"])[0]
    axes = read(SEARCH_POINTS["axes"])
    return {"a": (diagonal[0] - diagonal[1]) / 2, "b": (antidiagonal[0] - antidiagonal[1]) / 2,
            "balance": sum(axes) / 4 - zero, "out": zero}


# change of each figure for one uA of its trim: an Iin shift T of squarer a moves Iout by (Ix + Iy) T/(2 IB/2)
# times the restore, a balance current D lowers squarer b's gain by D/(IB/2), and the offset trim adds itself
SENSITIVITY = {"a": RESTORE * SCALE * 2 * EDGE / (2 * IB_LOOP),
               "b": -RESTORE * SCALE * 2 * EDGE / (2 * IB_LOOP),
               "balance": RESTORE * (SCALE * EDGE) ** 2 / (4 * IB_LOOP ** 2),
               "out": 1.0}
ORDER = ("a", "b", "balance", "out")


# trim DACs

DAC_SIGMAS = 3.0
FINE_UNITS_MAX = 2 * 16


@dataclass(frozen=True)
class Dac:
    """A trim DAC of fine units at the step and coarse units at `coarse` steps, with measured bit weights.

    Each bit is a whole number of one kind of unit, and no bit may exceed the sum of the bits below it plus
    one step at three sigma of their mismatch, so every value within range is reached with measured weights.
    """
    name: str
    quantity: str
    step: float             # uA of the nulled quantity per fine unit
    coarse: int             # fine steps per coarse unit
    weights: tuple          # fine steps of each bit, bit 0 first
    kinds: tuple            # "fine" or "coarse" for each bit
    sigma_fine: float       # relative current sigma of one fine unit at 27 C
    sigma_coarse: float
    current_per_step: float  # uA of DAC current per step of the quantity
    signed: bool = False     # a sign bit flips the magnitude through an nfet mirror instead of a fixed half

    @property
    def bits(self):
        return len(self.weights)

    @property
    def span(self):
        return sum(self.weights) * self.step

    @property
    def range(self):
        """Largest setting on either side of zero."""
        return self.span if self.signed else self.span / 2

    @property
    def full_current(self):
        return sum(self.weights) * self.step * self.current_per_step

    @property
    def bits_with_sign(self):
        return self.bits + (1 if self.signed else 0)

    def counts(self):
        """(kind, units) of each bit."""
        return [(kind, weight if kind == "fine" else weight // self.coarse)
                for weight, kind in zip(self.weights, self.kinds)]

    def units(self):
        fine = sum(count for kind, count in self.counts() if kind == "fine")
        return fine, sum(count for kind, count in self.counts() if kind == "coarse")

    def bit_sigmas(self):
        """Current sigma of each bit in uA of the quantity."""
        return [weight * self.step * (self.sigma_fine if kind == "fine" else self.sigma_coarse) / math.sqrt(count)
                for weight, (kind, count) in zip(self.weights, self.counts())]

    def margins(self):
        """Headroom of each bit above the first, in steps, against the bits below it at three sigma."""
        result, below, variance = [], 0, 0.0
        for index, (weight, sigma) in enumerate(zip(self.weights, self.bit_sigmas())):
            own = (sigma / self.step) ** 2
            if index:
                result.append(1 + below - weight - DAC_SIGMAS * math.sqrt(own + variance))
            below += weight
            variance += own
        return result


def size_dac(name, quantity, step, span, sigma_fine, sigma_coarse, coarse, current_per_step, signed=False):
    """Greedy bit weights: each bit as large as its unit allows without a gap at three sigma."""
    weights, kinds, below, variance = [1], ["fine"], 1, sigma_fine ** 2
    while below * step < span:
        best = None
        for kind, size, unit_sigma in (("fine", 1, sigma_fine), ("coarse", coarse, sigma_coarse * coarse)):
            if kind == "fine" and below >= FINE_UNITS_MAX:
                continue
            count = 1
            while True:
                weight = (count + 1) * size
                if 1 + below - weight - DAC_SIGMAS * math.sqrt((count + 1) * unit_sigma ** 2 + variance) < 0:
                    break
                count += 1
            needed = math.ceil((span / step - below) / size)
            count = min(count, max(needed, 1))
            weight = count * size
            if 1 + below - weight - DAC_SIGMAS * math.sqrt(count * unit_sigma ** 2 + variance) < 0:
                continue
            if best is None or weight > best[0]:
                best = (weight, kind, count * unit_sigma ** 2)
        if best is None:
            raise LedgerError(f"{name}: no bit fits above {below} steps; the units match too poorly")
        weights.append(best[0])
        kinds.append(best[1])
        below += best[0]
        variance += best[2]
    return Dac(name, quantity, step, coarse, tuple(weights), tuple(kinds), sigma_fine, sigma_coarse,
               current_per_step, signed)


class DacDraws:
    """Threshold (V) and factor draws of every bit of one DAC against its reference, one column a sample."""

    def __init__(self, dac, units, samples, generator):
        """units gives (AVT in mV um, Abeta in % um, gate area) of the fine unit, the coarse unit and the sink."""
        self.dac = dac
        self.threshold, self.factor = [], []
        for kind, count in dac.counts():
            avt, abeta, unit_area = units[kind]
            area = count * unit_area
            self.threshold.append(generator.normal(0.0, avt * 1e-3 / math.sqrt(area), samples))
            self.factor.append(generator.normal(0.0, abeta * 1e-2 / math.sqrt(area), samples))
        # the flip mirror of a signed DAC, or the fixed-half sink, is as large as the DAC's units together
        avt, abeta, unit_area = units["sink"]
        fine, coarse = dac.units()
        area = 2 * (fine + coarse) * unit_area
        self.sink_threshold = generator.normal(0.0, avt * 1e-3 / math.sqrt(area), samples)
        self.sink_factor = generator.normal(0.0, abeta * 1e-2 / math.sqrt(area), samples)

    def weights(self, temp_c):
        """Each bit's value in uA of the quantity at a temperature; the units sit in weak inversion."""
        ratio = weak_inversion_ratio(temp_c)
        return [weight * self.dac.step * (1 - ratio * threshold + factor)
                for weight, threshold, factor in zip(self.dac.weights, self.threshold, self.factor)]

    def sink(self, temp_c):
        ratio = weak_inversion_ratio(temp_c)
        return 1 - ratio * self.sink_threshold + self.sink_factor

    def code(self, target, temp_c):
        """Bits (sign last when signed) nearest the target with the weights measured at temp_c, and whether
        the target lies within range."""
        weights = self.weights(temp_c)
        if self.dac.signed:
            negative = target < 0
            scale = numpy.where(negative, self.sink(temp_c), 1.0)
            remaining = numpy.abs(target) / scale
            reach = sum(weights) * scale
        else:
            negative = None
            remaining = target + self.dac.span / 2 * self.sink(temp_c)
            reach = sum(weights) / 2
        bits = []
        for weight in reversed(weights):
            on = remaining >= weight
            bits.append(on)
            remaining = remaining - numpy.where(on, weight, 0.0)
        bits.reverse()
        # the best of the code found and the one a step above it
        upper = list(bits)
        upper[0] = numpy.ones_like(bits[0])
        better = numpy.abs(self.value(upper + [negative], temp_c) - target) < numpy.abs(
            self.value(bits + [negative], temp_c) - target)
        bits[0] = numpy.where(better & ~bits[0], True, bits[0])
        return bits + [negative], numpy.abs(target) <= reach

    def value(self, bits, temp_c):
        *bits, negative = bits
        weights = self.weights(temp_c)
        total = sum(numpy.where(bit, weight, 0.0) for bit, weight in zip(bits, weights))
        if self.dac.signed:
            return numpy.where(negative, -total * self.sink(temp_c), total)
        return total - self.dac.span / 2 * self.sink(temp_c)


# the search at 27 C and the figures at a corner

class Process:
    """One process's trim corner and the draws of a run: the search there, then any corner with its codes."""

    def __init__(self, trim_corner, draws, dac_draws, groups=GROUPS, systematic=True, quantized=True):
        self.trim_corner = trim_corner
        self.draws = draws
        self.dac_draws = dac_draws
        self.groups = groups
        self.systematic = systematic
        self.quantized = quantized
        self.codes, self.within = {}, {}
        self.targets = {}
        self.settings = self._search()

    def read(self, corner, settings, points):
        errors = Errors(corner, self.draws, self.groups)
        if self.systematic:
            base = numpy.array([[systematic_output(corner, ix, iy)] for ix, iy in points])
        else:
            base = ideal(points)
        return random_grid(errors, settings, points) + base

    def _search(self):
        settings = Settings.zero(self.draws.samples)
        for name in ORDER:
            found = figures(lambda points: self.read(self.trim_corner, settings, points))
            target = getattr(settings, name) - found[name] / SENSITIVITY[name]
            self.targets[name] = target
            if self.quantized:
                bits, within = self.dac_draws[name].code(target, self.trim_corner.temp)
                self.codes[name], self.within[name] = bits, within
                value = self.dac_draws[name].value(bits, self.trim_corner.temp)
            else:
                value = target
            setattr(settings, name, value)
        return settings

    def settings_at(self, corner):
        if not self.quantized:
            return self.settings
        values = {name: self.dac_draws[name].value(self.codes[name], corner.temp) for name in ORDER}
        return Settings(**values)

    def grid(self, corner):
        return self.read(corner, self.settings_at(corner), grid_points())

    def iin_error(self, corner, tag, ix, iy, trimmed=True):
        """Error of one squarer's Iin (uA) with the trims set, less the ideal."""
        errors = Errors(corner, self.draws, self.groups)
        settings = self.settings_at(corner) if trimmed else Settings.zero(self.draws.samples)
        terms = squarer_terms(errors, tag, ix, iy)
        shift = getattr(settings, tag)
        current = closure_current(terms, shift, settings.balance if tag == "b" else 0.0)
        return input_error(terms, current, shift)


# the study that the mismatch ledgers read

SAMPLES = 20
SAMPLE_SEED = 20261224
SIGMA_SAMPLES = 400
SIGMA_SEED = 20261225
DAC_SEED = 20261226
RANGE_SIGMAS = 4.0
OFFSET_TARGET_UA = 0.32
BUDGET_PCT = 1.6
COARSE = design.COARSE_STEPS
NAMES = {"a": "trim_a", "b": "trim_b", "balance": "trim_bal", "out": "trim_out"}
QUANTITIES = {"a": "uA of squarer a's Iin", "b": "uA of squarer b's Iin",
              "balance": "uA of squarer b's loop bias", "out": "uA of Iout"}
# a step of 5 nA of Iin is 0.1 % of nonlinearity, a balance step of 5 nA is 0.1 % of squarer b's gain
STEPS = {"a": 0.005, "b": 0.005, "balance": 0.005, "out": 0.02}
# every trim adds or removes current with a sign bit, so none carries a fixed half; the input trims add
# to h and take the same from d3 (or the reverse), so the current into a squarer stays
SIGNED = ("a", "b", "balance", "out")
# DAC current for each uA of the quantity: the balance current goes to the loop bias and to both feeds
CURRENT_PER_STEP = {"a": 1.0, "b": 1.0, "balance": 3.0, "out": 1.0}


class Isolated:
    """Draws with every device but the named ones set to zero."""

    def __init__(self, draws, names):
        self.samples = draws.samples
        zero = numpy.zeros(draws.samples)
        self.threshold = {name: (value if name in names else zero) for name, value in draws.threshold.items()}
        self.factor = {name: (value if name in names else zero) for name, value in draws.factor.items()}


class Study:
    """The runs of the mismatch ledgers: 20 samples for the worst-sample figures, 400 for the sigmas."""

    def __init__(self, table, corner_list, calibrations, devices):
        self.corners = corner_list
        self.calibrations = calibrations
        self.devices = devices
        self.trim = {}
        for corner in corner_list:
            process = process_of(corner.name)
            if process not in self.trim:
                self.trim[process] = Corner(table, f"{process}_{TRIM_TEMP}", float(TRIM_TEMP), corner.vdd, devices)
        self.draws = Draws(calibrations, devices, SAMPLES, SAMPLE_SEED)
        self.sigma_draws = Draws(calibrations, devices, SIGMA_SAMPLES, SIGMA_SEED)
        self.targets = {process: Process(corner, self.sigma_draws, None, quantized=False)
                        for process, corner in self.trim.items()}
        self.dacs = self._size_dacs()
        self.dac_draws = self._dac_draws(SAMPLES, DAC_SEED)
        self.sigma_dac_draws = self._dac_draws(SIGMA_SAMPLES, DAC_SEED + 1)
        self.runs = {process: Process(corner, self.draws, self.dac_draws) for process, corner in self.trim.items()}
        self.sigma_runs = {process: Process(corner, self.sigma_draws, self.sigma_dac_draws)
                           for process, corner in self.trim.items()}

    def process_of(self, corner):
        return process_of(corner.name)

    def unit_sigma(self, size):
        """Relative sigma of one DAC unit; the units sit in weak inversion, where gm/ID is 1/(n UT)."""
        kind, w, l = design.SIZES[size]
        return self.calibrations[kind].sigma(weak_inversion_ratio(TRIM_TEMP), w * l, size_key(kind, w, l))

    def error_spread(self, name):
        """|mean| + RANGE_SIGMAS sigma of the setting each trim must reach, worst process, and its sigma."""
        worst, sigma_of_worst = 0.0, 0.0
        for process in self.targets.values():
            values = process.targets[name]
            reach = abs(float(numpy.mean(values))) + RANGE_SIGMAS * float(numpy.std(values))
            if reach > worst:
                worst, sigma_of_worst = reach, float(numpy.std(values))
        return worst, sigma_of_worst

    def _size_dacs(self):
        dacs = {}
        for name in ORDER:
            reach, _ = self.error_spread(name)
            signed = name in SIGNED
            dacs[name] = size_dac(NAMES[name], QUANTITIES[name], STEPS[name], reach if signed else 2 * reach,
                                  self.unit_sigma("dac"), self.unit_sigma("dac_coarse"), COARSE,
                                  CURRENT_PER_STEP[name], signed)
        return dacs

    def _dac_draws(self, samples, seed):
        units = {}
        for role, size in (("fine", "dac"), ("coarse", "dac_coarse"), ("sink", "dac_sink")):
            kind, w, l = design.SIZES[size]
            units[role] = (*self.calibrations[kind].coefficients(size_key(kind, w, l)), w * l)
        generator = numpy.random.default_rng(seed)
        return {name: DacDraws(self.dacs[name], units, samples, generator) for name in ORDER}

    # figures of the ledgers

    def pair_rows(self, corner):
        """Each matched device's sigma at each squarer's Iin and at out at zero input, its draws alone.

        A reference's deviation reaches every copy of it, so it has its own row, and the rows add in power.
        """
        rows = []
        for name, reference in matched_devices():
            draws = Isolated(self.sigma_draws, {name})
            errors = Errors(corner, draws)
            out = random_output(errors, Settings.zero(draws.samples), 0.0, 0.0)
            nodes = injected(errors, 0.0, 0.0)
            shifts = []
            for tag in "ab":
                terms = squarer_terms(errors, tag, 0.0, 0.0, nodes)
                shifts.append(input_error(terms, closure_current(terms)))
            part = corner.part(name)
            rows.append([name, reference, group_of(name), f"{part.units} x {part.w:g}/{part.l:g}",
                         1e3 * float(numpy.std(shifts[0])), 1e3 * float(numpy.std(shifts[1])),
                         1e3 * float(numpy.std(out))])
        return rows

    def untrimmed(self, corner):
        """Sigma of Iout at zero input and of each Iin error, and the gain mismatches, with every trim at zero."""
        process = self.targets[self.process_of(corner)]
        error = {(tag, point): process.iin_error(corner, tag, *point, trimmed=False)
                 for tag in "ab" for point in ((0.0, 0.0), (EDGE, 0.0), (-EDGE, 0.0), (0.0, EDGE), (0.0, -EDGE))}
        span = 2 * SCALE * EDGE

        def gain(tag, plus, minus, sign=1.0):
            return sign * (error[(tag, plus)] - error[(tag, minus)]) / span

        x = gain("a", (EDGE, 0.0), (-EDGE, 0.0)) - gain("b", (EDGE, 0.0), (-EDGE, 0.0))
        y = gain("a", (0.0, EDGE), (0.0, -EDGE)) - gain("b", (0.0, EDGE), (0.0, -EDGE), -1.0)
        errors = Errors(corner, self.sigma_draws)
        moa, mob, nic = output_copies(errors)
        gains = {}
        for tag in "ab":
            terms = squarer_terms(errors, tag, 0.0, 0.0)
            gains[tag] = IB_LOOP / terms["bias"]
        squarers = (1 + moa) * gains["a"] / ((1 + mob) * (1 + nic) * gains["b"]) - 1
        out = random_output(errors, Settings.zero(self.sigma_draws.samples), 0.0, 0.0)
        sigma = lambda values: float(numpy.std(values))
        return [sigma(out), sigma(error[("a", (0.0, 0.0))]), sigma(error[("b", (0.0, 0.0))]),
                100 * sigma(x), 100 * sigma(y), 100 * sigma(squarers)]

    def residual(self, corner):
        """What the 27 C trim leaves at a corner: Iin drift, copy error at the grid's edges, steps, DAC drift."""
        process = self.sigma_runs[self.process_of(corner)]
        worst = self.runs[self.process_of(corner)]
        drift = [1e3 * float(numpy.std(process.iin_error(corner, tag, 0.0, 0.0))) for tag in "ab"]
        edges = []
        for tag in "ab":
            zero = worst.iin_error(corner, tag, 0.0, 0.0)
            for point in SEARCH_POINTS["diagonal"] + SEARCH_POINTS["antidiagonal"] + SEARCH_POINTS["axes"]:
                edges.append(numpy.abs(worst.iin_error(corner, tag, *point) - zero))
        edge = 1e3 * float(numpy.max(edges))
        step = 1e3 * max(self.dacs["a"].step, self.dacs["b"].step) / 2
        dac = max(float(numpy.max(numpy.abs(draws.value(worst.codes[name], corner.temp)
                                            - draws.value(worst.codes[name], worst.trim_corner.temp))))
                  for name, draws in self.dac_draws.items() if name in ("a", "b"))
        return [*drift, edge, step, 1e3 * dac]

    def offset(self, corner):
        """Mean and sigma of Iout at zero input after the trim, from the 400-sample run."""
        process = self.sigma_runs[self.process_of(corner)]
        values = process.read(corner, process.settings_at(corner), SEARCH_POINTS["zero"])[0]
        return float(numpy.mean(values)), float(numpy.std(values))

    def shares(self, corner):
        """Worst-sample nonlinearity of each share of the budget alone, and of all together."""
        trim = self.trim[self.process_of(corner)]
        figures_of = {}
        for label, groups, systematic in (("systematic", (), True), ("core", (CORE,), False),
                                          ("input", (INPUT,), False)):
            run = Process(trim, self.draws, self.dac_draws, groups, systematic, quantized=False)
            figures_of[label] = float(numpy.max(nonlinearity(run.grid(corner))))
        half_steps = Settings(*(numpy.full(1, self.dacs[name].step / 2) for name in ("a", "b", "balance")),
                              numpy.zeros(1))
        quiet = Errors(corner, Isolated(self.draws, set()))
        figures_of["steps"] = float(nonlinearity(random_grid(quiet, half_steps) + ideal())[0])
        together = nonlinearity(self.runs[self.process_of(corner)].grid(corner))
        figures_of["all"] = float(numpy.max(together))
        figures_of["median"] = float(numpy.median(together))
        return figures_of

    def standing(self, corner):
        """For each squarer, the trimmed closure current's mean - 3 sigma less the standing current at zero
        input, and three sigma of its DACs' error at full code on the sum of h and d3."""
        process = self.sigma_runs[self.process_of(corner)]
        settings = process.settings_at(corner)
        errors = Errors(corner, self.sigma_draws)
        result = {}
        for tag, names in (("a", ("a",)), ("b", ("b", "balance"))):
            terms = squarer_terms(errors, tag, 0.0, 0.0)
            closure = closure_current(terms, getattr(settings, tag), settings.balance if tag == "b" else 0.0)
            random = float(numpy.mean(closure) - 3 * numpy.std(closure)) - STANDING
            variance = sum(self.dac_sigma(name) ** 2 for name in names)
            result[tag] = (random, 3 * math.sqrt(variance))
        return result

    def dac_sigma(self, name):
        """Sigma (uA) of a DAC's error on the closure current at full code: an input trim's added output
        against the output it takes, halved, and for the balance trim the bias output against the mean of
        the feed outputs, each output taken as matched to the others as the DAC's units are."""
        variance = sum(sigma ** 2 for sigma in self.dacs[name].bit_sigmas())
        if name == "balance":
            return math.sqrt(variance * (1 + 0.25 + 0.25))
        return math.sqrt(2 * variance) / 2


def matched_devices():
    """(device, the device it is matched to) of every device whose mismatch reaches a squarer or out."""
    found = [(f"m{k}{tag}", f"loop {tag}") for tag in "ab" for k in range(1, 5)]
    seen = {name for name, _ in found}
    for copy, reference in copy_pairs():
        for name, other in ((reference, copy), (copy, reference)):
            if name not in seen:
                seen.add(name)
                found.append((name, other if name == copy else "its copies"))
    return found


def copy_pairs():
    """(copy, reference) of every matched pair whose error reaches a squarer or out."""
    pairs = [("mrc", "mr")]
    for tag in "ab":
        pairs += [(f"pf1{tag}", "mrp"), (f"pf2{tag}", "mrp"), (f"pfh{tag}", "mrp"), (f"pfd{tag}", "mrp"),
                  (f"mc{tag}", f"md{tag}")]
    pairs += [("moa", "mda"), ("mob", "mdb"), ("nic", "ni")]
    for pin in "xy":
        pairs += [(f"nw{pin}", "mr"), (f"nwi{pin}", "mr"), (f"ndi{pin}", f"nd{pin}"), (f"pfi{pin}", f"pf{pin}")]
        for index in (0, 1):
            pairs += [(f"ndc{pin}{index}", f"nd{pin}"), (f"pfc{pin}{index}", f"pf{pin}"),
                      (f"nwc{pin}{index}", "mr"), (f"mpc{pin}{index}", f"mpn{pin}"),
                      (f"mnc{pin}{index}", f"mnp{pin}")]
    return pairs


# ledgers

def printed(ledger, column, where=(0,)):
    """A ledger that lists figures without a target; its worst is the largest of one column."""
    row = pick_worst(ledger.rows, column, largest=True)
    ledger.worst = row[column]
    ledger.worst_where = " ".join(str(row[index]) for index in where)
    ledger.passed = True
    return ledger


def pairs_ledger(study):
    corner = next(corner for corner in study.corners if corner.name == "tt_27")
    ledger = Ledger("mismatch pairs", "every matched device whose error reaches a squarer's Iin or out, listed",
                    ["device", "matched to", "group", "units x W/L", "Iin a (nA)", "Iin b (nA)", "out (nA)"])
    ledger.rows = sorted(study.pair_rows(corner), key=lambda row: -row[6])
    total = [math.sqrt(sum(row[index] ** 2 for row in ledger.rows)) for index in (4, 5, 6)]
    ledger.notes.append("sigma at tt_27 and zero input of each device's own draw, from "
                        f"{SIGMA_SAMPLES} samples; the rows add in power to {total[0]:.0f} nA and {total[1]:.0f} nA "
                        f"at the Iin of a and b and {total[2]:.0f} nA at out. A row of zero at out is a device whose "
                        "error cancels between the squarers at zero input and shows only with signal")
    return printed(ledger, 6)


def untrimmed_ledger(study):
    ledger = Ledger("untrimmed mismatch", "sigma with every trim at zero, printed",
                    ["corner", "Iout at zero (uA)", "Iin error a (uA)", "Iin error b (uA)",
                     "x copies a - b (%)", "y copies a - b (%)", "squarers a / b (%)"])
    for corner in study.corners:
        ledger.rows.append([corner.name, *study.untrimmed(corner)])
    ledger.notes.append("the copies' gain is the slope of a squarer's Iin error over the full input swing of one "
                        "pin; the squarers' gain mismatch is the ratio of their loop biases with the output "
                        f"copies; {SIGMA_SAMPLES} samples")
    return printed(ledger, 1)


def trims_ledger(study):
    ledger = Ledger("trims", f"every sample's setting within range, and no gap between codes at {DAC_SIGMAS:g} sigma",
                    ["trim", "quantity", "error sigma", f"range (mean + {RANGE_SIGMAS:g} sigma)", "step", "bits",
                     "fine units", "coarse units", "full current (uA)", "least margin (steps)", "runs out of range"])
    for name in ORDER:
        dac = study.dacs[name]
        reach, sigma = study.error_spread(name)
        outside = sum(int(numpy.sum(~run.within[name])) for run in study.runs.values())
        fine, coarse = dac.units()
        ledger.rows.append([dac.name, dac.quantity, sigma, reach, dac.step, dac.bits_with_sign, fine, coarse,
                            dac.full_current, min(dac.margins()), outside])
    ledger.notes.append(f"a fine unit is one step, a coarse unit {COARSE} steps; bit weights, fine units first, "
                        + "; ".join(f"{study.dacs[name].name} {', '.join(str(weight) for weight in study.dacs[name].weights)}"
                                    for name in ORDER))
    ledger.notes.append("the range is the mean and four sigma of the setting the search finds at 27 C, worst process; "
                        f"runs out of range count the {SAMPLES} samples at each process's trim corner")
    worst = pick_worst(ledger.rows, 10, largest=True)
    margin = pick_worst(ledger.rows, 9)
    ledger.worst, ledger.worst_where = worst[10], worst[0]
    ledger.passed = worst[10] == 0 and margin[9] >= 0
    if worst[10] == 0:
        ledger.worst, ledger.worst_where = margin[9], margin[0]
    return ledger


def residual_ledger(study):
    ledger = Ledger("trim residual", "what the 27 C trim leaves at -40 and 125 C, printed",
                    ["corner", "drift of Iin a (nA)", "drift of Iin b (nA)", "copy error at the edges (nA)",
                     "half step (nA)", "DAC drift (nA)"])
    for corner in study.corners:
        if corner.temp in (-40.0, 125.0):
            ledger.rows.append([corner.name, *study.residual(corner)])
    ledger.notes.append(f"the drift is the sigma of each Iin error at zero input with the codes found at 27 C "
                        f"({SIGMA_SAMPLES} samples); the search nulls the odd part at the grid's edges, so this "
                        "holds the copies' error that varies with signal as well. The copy error at the edges is the "
                        f"largest change of an Iin error from zero input to a search point, worst of {SAMPLES} "
                        "samples, and the DAC drift the largest change of an input trim's value from 27 C")
    return printed(ledger, 3)


def offset_ledger(study):
    ledger = Ledger("offset", f"mean +- 3 sigma of Iout at zero input after the trim within +-{OFFSET_TARGET_UA:g} uA",
                    ["corner", "mean (uA)", "sigma (uA)", "mean - 3 sigma (uA)", "mean + 3 sigma (uA)", "worst (uA)"])
    for corner in study.corners:
        mean, sigma = study.offset(corner)
        ledger.rows.append([corner.name, mean, sigma, mean - 3 * sigma, mean + 3 * sigma,
                            abs(mean) + 3 * sigma])
    ledger.notes.append(f"{SIGMA_SAMPLES} samples, each trimmed at its process's 27 C corner with quantized codes "
                        "and measured with the DAC's own drift; the systematic offset of the hand model is included")
    return judge(ledger, 5, OFFSET_TARGET_UA, largest=True)


def budget_ledger(study):
    ledger = Ledger("nonlinearity over mismatch", f"worst of {SAMPLES} samples at every corner at most "
                    f"{BUDGET_PCT:g} %", ["corner", "core systematic (%)", "core random (%)", "input path (%)",
                                          "DAC steps (%)", "sum of shares (%)", "all together (%)", "median (%)"])
    for corner in study.corners:
        shares = study.shares(corner)
        total = shares["systematic"] + shares["core"] + shares["input"] + shares["steps"]
        ledger.rows.append([corner.name, shares["systematic"], shares["core"], shares["input"], shares["steps"],
                            total, shares["all"], shares["median"]])
    ledger.notes.append("each share is the worst sample of that error alone, trimmed at 27 C with exact settings "
                        "and measured at the corner; all together adds the quantized codes and the DACs' drift. "
                        f"The worst over the corners is the worst of {SAMPLES * len(study.corners)} runs")
    return judge(ledger, 6, BUDGET_PCT, largest=True)


def dead_zone_ledger(study):
    ledger = Ledger("dead zone", "each squarer's closure current positive at zero input at 3 sigma, with its "
                    "DACs at full code at 3 sigma", ["corner", "squarer", "standing (uA)", "systematic (uA)",
                                                    "random mean - 3 sigma (uA)", "DACs at 3 sigma (uA)",
                                                    "least output (uA)"])
    for corner in study.corners:
        v, _ = levels(corner, 0.0, 0.0)
        found = study.standing(corner)
        for tag in "ab":
            systematic = squarer_output(corner, tag, 0.0, v) - squarer_output(corner, tag, 0.0)
            random, dacs = found[tag]
            ledger.rows.append([corner.name, tag, STANDING, systematic, random, dacs,
                                STANDING + systematic + random - dacs])
    ledger.notes.append(f"{SIGMA_SAMPLES} samples with their codes from 27 C; each DAC's outputs are taken as "
                        "matched to each other as its units are")
    return judge(ledger, 6, 0.0, inclusive=False, where=(0, 1))


def mismatch_ledgers(study):
    return [pairs_ledger(study), untrimmed_ledger(study), trims_ledger(study), residual_ledger(study),
            offset_ledger(study), budget_ledger(study), dead_zone_ledger(study)]


def trims(study):
    """The trims as the sizing table, supply and area ledgers count them."""
    result = []
    fine = design.SIZES["dac"]
    coarse = design.SIZES["dac_coarse"]
    sink = design.SIZES["dac_sink"]
    switch = design.SIZES["dac_switch"]
    for name in ORDER:
        dac = study.dacs[name]
        fine_units, coarse_units = dac.units()
        outputs = 3 if name == "balance" else 1
        gate = outputs * (fine_units * fine[1] * fine[2] + coarse_units * coarse[1] * coarse[2])
        gate += outputs * 2 * dac.bits * switch[1] * switch[2]
        sinks = (fine_units + coarse_units) * (1.0 if dac.signed else 0.5)
        gate += outputs * sinks * sink[1] * sink[2]
        result.append(design.Trim(dac.name, dac.bits_with_sign, dac.step, dac.quantity, dac.full_current, gate,
                                  design.TRIM_WHERE[dac.name], dac.weights, dac.kinds, dac.signed))
    return result
