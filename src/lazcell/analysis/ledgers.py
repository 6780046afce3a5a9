import math
from dataclasses import dataclass, field

import numpy
from scipy.optimize import brentq

from . import design
from .design import IB, IB_LOOP, RESTORE, SCALE, STANDING, UNIT
from .devices import at

# ledger targets
HEADROOM_MARGIN_V = 0.05
INVERSION_MIN = 4.0
LAW_NONLINEARITY_MAX_PCT = 1.0
GAIN_RANGE = (0.94, 1.06)
FEEDTHROUGH_NONLINEARITY_MAX_PCT = 1.0
POLE_MIN_MHZ = 100.0
PHASE_MARGIN_MIN_DEG = 60.0
DELAY_MAX_NS = 0.3
SUPPLY_MAX_UA = 135.0
AREA_MAX_UM2 = 2500.0
AREA_STRETCH_UM2 = 1500.0
FULL_SCALE_UA = 2.5
EDGE_INPUT_UA = 2 * design.INPUT_RANGE * SCALE

# slope factor, bulk-charge factor, drain capacitance per um of width, and the share of a box that devices fill
SLOPE = 1.3
BULK_CHARGE = 1.2
DRAIN_FF_PER_UM = 1.0
BOLTZMANN_OVER_Q = 8.617e-5
BOX_FILL = 0.65

POLE_CORNERS = ("ss_125", "sf_125")
GAIN_TEMPERATURES = (-40.0, 125.0)
AC_BIAS = (0.0, design.INPUT_RANGE)


class LedgerError(ValueError):
    pass


@dataclass
class Ledger:
    name: str
    target: str
    columns: list
    rows: list = field(default_factory=list)
    worst: float = None
    worst_where: str = ""
    passed: bool = None
    notes: list = field(default_factory=list)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


class Corner:
    """Device view of one corner, read from the extracted table of unit devices."""

    def __init__(self, table, name, temp_c, vdd, devices=None):
        self.table = table
        self.name = name
        self.temp = temp_c
        self.vdd = vdd
        self.ut = thermal_voltage(temp_c)
        self.devices = devices or design.DEVICES
        self._parts = {part.name: part for part in self.devices}
        self._records = {}

    def has(self, name):
        return name in self._parts

    def part(self, name):
        try:
            return self._parts[name]
        except KeyError:
            raise LedgerError(f"no device {name}") from None

    def record(self, part):
        key = (part.kind, part.w, part.l)
        if key not in self._records:
            self._records[key] = at(self.table, self.name, part)
        return self._records[key]

    def vgs(self, part, current, vsb=0.0, vds=None):
        """Gate-source voltage at a current; with vds, the drain's pull on the current is taken out."""
        if current <= 0:
            raise LedgerError(f"{part.name} has no current ({current:g} uA) at {self.name}")
        record = self.record(part)
        per_unit = current / part.units
        if vds is not None:
            diode = record.vgs(per_unit)
            per_unit /= 1 + record.lambda_ * (vds - diode)
        return record.vgs(per_unit) + record.body(vsb)

    def vth(self, part, vsb=0.0):
        record = self.record(part)
        return record.vth + record.body(vsb)

    def overdrive(self, part, current, vsb=0.0):
        return self.vgs(part, current, vsb) - self.vth(part, vsb)

    def vdsat(self, part, current, vsb=0.0):
        """Saturation voltage: the overdrive over the bulk-charge factor, and three thermal voltages below that."""
        return max(self.overdrive(part, current, vsb) / BULK_CHARGE, 3 * self.ut)

    def gm(self, part, current):
        """Transconductance in S from the slope of the measured diode curve."""
        step = 0.02 * current
        slope = (self.vgs(part, current + step) - self.vgs(part, current - step)) / (2 * step * 1e-6)
        return 1.0 / slope

    def triode_ohms(self, part, vgs):
        """Resistance of a device at no drain-source voltage and a gate-source voltage, from the fitted square law."""
        record = self.record(part)
        overdrive = vgs - record.vth
        if overdrive <= 0:
            raise LedgerError(f"{part.name} is not on at {self.name} ({vgs:g} V against {record.vth:.3f} V)")
        return 1.0 / (record.kp * 1e-6 * part.units * part.w / part.l * overdrive)

    def inversion(self, part, current):
        record = self.record(part)
        specific = 2 * SLOPE * record.kp * (part.width / part.l) * self.ut ** 2
        return current / specific

    def gate_ff(self, part):
        return self.record(part).cgg_per_um2 * part.area

    def drain_ff(self, part):
        return DRAIN_FF_PER_UM * part.width

    def lambda_(self, part):
        return self.record(part).lambda_


def corners(limits):
    return [(entry["name"], float(entry["temp"]), float(entry["vdd"])) for entry in limits["corner"]]


def process_of(name):
    return name.split("_")[0]


# currents of every device at a grid point

def currents(ix, iy, io=None):
    """Ideal current of every device, in uA; io replaces the ideal squarer outputs where given."""
    inputs = design.squarer_inputs(ix, iy)
    result = {}
    for tag in "ab":
        loop = design.loop_currents(inputs[tag])
        if io is not None:
            loop["m3"] += io[tag] - loop["io"]
            loop["m4"] += io[tag] - loop["io"]
            loop["closure"] += io[tag] - loop["io"]
        for name in ("m1", "m2", "m3", "m4"):
            result[f"{name}{tag}"] = loop[name]
        result[f"m5{tag}"] = loop["m1"] + loop["m4"]
        result[f"m6{tag}"] = loop["m2"] + loop["m3"]
        result[f"closure{tag}"] = loop["closure"]
    for pin, current in (("x", ix), ("y", iy)):
        pull, push = design.class_ab(current)
        result[f"pull{pin}"] = pull
        result[f"push{pin}"] = push
    return result


# node voltages

def above(corner, gate, part, current):
    """Source of a pfet whose gate is held, with its well at vdd."""
    source = gate + corner.vgs(part, current)
    for _ in range(4):
        source = gate + corner.vgs(part, current, max(corner.vdd - source, 0.0))
    return source


def below(corner, gate, part, current):
    """Source of an nfet whose gate is held, over the substrate at vss."""
    source = gate - corner.vgs(part, current)
    for _ in range(4):
        source = gate - corner.vgs(part, current, max(source, 0.0))
    return source


def levels(corner, ix, iy, io=None):
    """Node voltages of the block at a grid point from the diode table, one branch at a time."""
    part = corner.part
    flow = currents(ix, iy, io)
    vdd = corner.vdd
    v = {"vdd": vdd, "vss": 0.0, "out": vdd / 2}

    # bias
    v["ib"] = corner.vgs(part("mr"), IB)
    v["pr"] = vdd - corner.vgs(part("mrp"), UNIT)
    v["g"] = corner.vgs(part("mg"), 2 * UNIT)
    v["rl"] = corner.vgs(part("mrl"), UNIT)
    for node, diode, pfet in (("vcp", "mvcp", True), ("vcn", "mvcn", False), ("vci", "mci", False),
                              ("vcq", "mvcq", True), ("vbp", "mbp", True), ("vck", "mvck", True)):
        drop = corner.vgs(part(diode), UNIT)
        v[node] = vdd - drop if pfet else drop
    v["ypr"] = above(corner, v["vcp"], part("kpr"), UNIT)

    # squarers
    for tag in "ab":
        i1, i2, i3, i4 = (flow[f"m{k}{tag}"] for k in range(1, 5))
        m1, m2 = part(f"m1{tag}"), part(f"m2{tag}")
        x1 = v["g"] - corner.vgs(m1, i1)
        for _ in range(6):
            x1 = v["g"] - corner.vgs(m1, i1, max(x1, 0.0))
        h = x1 + corner.vgs(part(f"m4{tag}"), i4, max(x1, 0.0))
        x2 = h - corner.vgs(m2, i2)
        for _ in range(6):
            x2 = h - corner.vgs(m2, i2, max(x2, 0.0))
        s1 = corner.vgs(part(f"m5{tag}"), flow[f"m5{tag}"])
        s2 = corner.vgs(part(f"m6{tag}"), flow[f"m6{tag}"])
        d1 = s1 + corner.vgs(part(f"m7{tag}"), design.SHIFT_BIAS, s1)
        d2 = s2 + corner.vgs(part(f"m8{tag}"), design.SHIFT_BIAS, s2)
        d3 = vdd - corner.vgs(part(f"md{tag}"), flow[f"closure{tag}"])
        feed = above(corner, v["vcp"], part(f"kfh{tag}"), IB_LOOP - STANDING)
        v.update({f"x1{tag}": x1, f"x2{tag}": x2, f"h{tag}": h, f"s1{tag}": s1, f"s2{tag}": s2,
                  f"d1{tag}": d1, f"d2{tag}": d2, f"d3{tag}": d3,
                  f"yfh{tag}": feed, f"yfd{tag}": feed})

    # output paths
    closure_a, closure_b = flow["closurea"], flow["closureb"]
    v["yoa"] = above(corner, v["vck"], part("koa"), RESTORE * closure_a)
    if corner.has("kob"):
        v["yob"] = above(corner, v["vck"], part("kob"), closure_b)
    v["ni"] = corner.vgs(part("ni"), closure_b)
    v["zi"] = below(corner, v["vcn"], part("kni"), closure_b)
    v["zo"] = below(corner, v["vcn"], part("kno"), RESTORE * closure_b)

    # input stages
    for pin in "xy":
        pull, push = flow[f"pull{pin}"], flow[f"push{pin}"]
        bias = design.FVF_BIAS
        node = lambda name: f"{name}{pin}"
        v[f"i{pin}"] = corner.vgs(part(node("nd")), pull)
        v[node("zd")] = below(corner, v["vci"], part(node("kd")), pull)
        v[node("rb")] = corner.vgs(part(node("rb")), UNIT)
        v[node("vb")] = v[node("rb")] + corner.vgs(part(node("rt")), UNIT, v[node("rb")])
        v[node("q")] = above(corner, v["vbp"], part(node("pw")), bias)
        v[node("rp")] = vdd - corner.vgs(part(node("pf")), push + bias)
        v[node("yq")] = above(corner, v["vcq"], part(node("kq")), push + bias)
        v[node("pn")] = vdd - corner.vgs(part(node("mpn")), pull / 2)
        v[node("ypn")] = above(corner, v["vcq"], part(node("kpn")), pull / 2)
        v[node("np")] = corner.vgs(part(node("mnp")), push / 2)
        v[node("znp")] = below(corner, v["vci"], part(node("knp")), push / 2)
        v[node("ypi")] = above(corner, v["vcq"], part(node("kpi")), (push + bias) / 2)
        v[node("zdi")] = below(corner, v["vci"], part(node("kdi")), pull / 2)
    return v, flow


# headroom

def headroom(corner, ix, iy):
    """Saturation margin of every device that must stay saturated, at one grid point."""
    v, flow = levels(corner, ix, iy)
    part = corner.part
    vdd = v["vdd"]
    margins = {}

    def nfet(name, vds, current, vsb=0.0):
        margins[name] = vds - corner.vdsat(part(name), current, vsb)

    def pfet(name, vsd, current):
        margins[name] = vsd - corner.vdsat(part(name), current)

    nfet("mrc", v["pr"], UNIT)
    pfet("mrp", vdd - v["ypr"], UNIT)
    pfet("kpr", v["ypr"] - v["pr"], UNIT)
    pfet("pg", vdd - v["g"], 2 * UNIT)
    nfet("ncp", v["vcp"], UNIT)
    pfet("pcn", vdd - v["vcn"], UNIT)
    pfet("pci", vdd - v["vci"], UNIT)
    for name, node in (("ncq", "vcq"), ("nbp", "vbp"), ("nck", "vck")):
        nfet(name, v[node], UNIT)

    for tag in "ab":
        x1, x2, h = v[f"x1{tag}"], v[f"x2{tag}"], v[f"h{tag}"]
        d1, d2, d3 = v[f"d1{tag}"], v[f"d2{tag}"], v[f"d3{tag}"]
        s1, s2 = v[f"s1{tag}"], v[f"s2{tag}"]
        nfet(f"m1{tag}", d1 - x1, flow[f"m1{tag}"], x1)
        nfet(f"m2{tag}", d2 - x2, flow[f"m2{tag}"], x2)
        nfet(f"m3{tag}", d3 - x2, flow[f"m3{tag}"], x2)
        nfet(f"m5{tag}", x1, flow[f"m5{tag}"])
        nfet(f"m6{tag}", x2, flow[f"m6{tag}"])
        nfet(f"m7{tag}", vdd - s1, design.SHIFT_BIAS, s1)
        nfet(f"m8{tag}", vdd - s2, design.SHIFT_BIAS, s2)
        nfet(f"n7{tag}", s1, design.SHIFT_BIAS)
        nfet(f"n8{tag}", s2, design.SHIFT_BIAS)
        pfet(f"pf1{tag}", vdd - d1, flow[f"m1{tag}"])
        pfet(f"pf2{tag}", vdd - d2, flow[f"m2{tag}"])
        pfet(f"pfh{tag}", vdd - v[f"yfh{tag}"], IB_LOOP - STANDING)
        pfet(f"kfh{tag}", v[f"yfh{tag}"] - h, IB_LOOP - STANDING)
        pfet(f"pfd{tag}", vdd - v[f"yfd{tag}"], IB_LOOP - STANDING)
        pfet(f"kfd{tag}", v[f"yfd{tag}"] - d3, IB_LOOP - STANDING)
        pfet(f"mc{tag}", vdd - h, flow[f"closure{tag}"])

    closure_a, closure_b = flow["closurea"], flow["closureb"]
    pfet("moa", vdd - v["yoa"], RESTORE * closure_a)
    pfet("koa", v["yoa"] - v["out"], RESTORE * closure_a)
    if corner.has("kob"):
        pfet("mob", vdd - v["yob"], closure_b)
        pfet("kob", v["yob"] - v["ni"], closure_b)
    else:
        pfet("mob", vdd - v["ni"], closure_b)
    nfet("kni", v["ni"] - v["zi"], closure_b, v["zi"])
    nfet("ni", v["zi"], closure_b)
    nfet("nic", v["zo"], RESTORE * closure_b)
    nfet("kno", v["out"] - v["zo"], RESTORE * closure_b, v["zo"])

    for pin in "xy":
        pull, push = flow[f"pull{pin}"], flow[f"push{pin}"]
        bias = design.FVF_BIAS
        node = lambda name: v[f"{name}{pin}"]
        pin_voltage = v[f"i{pin}"]
        nfet(f"kd{pin}", pin_voltage - node("zd"), pull, node("zd"))
        nfet(f"nd{pin}", node("zd"), pull)
        nfet(f"nu{pin}", node("q") - pin_voltage, push, pin_voltage)
        pfet(f"pq{pin}", vdd - node("vb"), UNIT)
        pfet(f"pf{pin}", vdd - node("yq"), push + bias)
        pfet(f"kq{pin}", node("yq") - node("q"), push + bias)
        pfet(f"pw{pin}", node("q") - node("rp"), bias)
        nfet(f"nw{pin}", node("rp"), bias)
        nfet(f"ndi{pin}", node("zdi"), pull / 2)
        nfet(f"kdi{pin}", node("pn") - node("zdi"), pull / 2, node("zdi"))
        pfet(f"mpn{pin}", vdd - node("ypn"), pull / 2)
        pfet(f"kpn{pin}", node("ypn") - node("pn"), pull / 2)
        pfet(f"pfi{pin}", vdd - node("ypi"), (push + bias) / 2)
        pfet(f"kpi{pin}", node("ypi") - node("np"), (push + bias) / 2)
        nfet(f"nwi{pin}", node("np"), bias / 2)
        nfet(f"knp{pin}", node("np") - node("znp"), push / 2, node("znp"))
        nfet(f"mnp{pin}", node("znp"), push / 2)
        for index, target in enumerate(design.INJECTIONS[pin]["minus"]):
            nfet(f"ndc{pin}{index}", node("zdi"), pull / 2)
            nfet(f"kdc{pin}{index}", v[target] - node("zdi"), pull / 2, node("zdi"))
            pfet(f"pfc{pin}{index}", vdd - node("ypi"), (push + bias) / 2)
            pfet(f"kfc{pin}{index}", node("ypi") - v[target], (push + bias) / 2)
            nfet(f"nwc{pin}{index}", v[target], bias / 2)
        for index, target in enumerate(design.INJECTIONS[pin]["plus"]):
            pfet(f"mpc{pin}{index}", vdd - node("ypn"), pull / 2)
            pfet(f"kpc{pin}{index}", node("ypn") - v[target], pull / 2)
            nfet(f"mnc{pin}{index}", node("znp"), push / 2)
            nfet(f"knc{pin}{index}", v[target] - node("znp"), push / 2, node("znp"))
    return margins


HEADROOM_POINTS = [(0.0, 0.0), (5.0, 5.0), (-5.0, -5.0), (5.0, -5.0), (-5.0, 5.0), (5.0, 0.0), (-5.0, 0.0)]


def headroom_ledger(all_corners):
    ledger = Ledger("headroom", f"every saturation margin at least {HEADROOM_MARGIN_V * 1000:g} mV over the "
                    "grid's edge and at zero input", ["corner", "Ix, Iy (uA)", "device", "margin (V)"])
    for corner in all_corners:
        worst = {}
        for point in HEADROOM_POINTS:
            for name, margin in headroom(corner, *point).items():
                if name not in worst or margin < worst[name][1]:
                    worst[name] = (point, margin)
        for name, (point, margin) in sorted(worst.items(), key=lambda item: item[1][1])[:4]:
            ledger.rows.append([corner.name, f"{point[0]:+g}, {point[1]:+g}", name, margin])
    ledger.notes.append("each corner lists its four smallest margins; the saturation voltage is the overdrive "
                        f"from the diode table over a bulk-charge factor of {BULK_CHARGE:g}, and three thermal "
                        "voltages where that is smaller. Against the compact model's own saturation voltage this "
                        "is within 0.03 V for L of 1 um and more, and up to 0.08 V high at L = 0.5 um")
    return judge(ledger, 3, HEADROOM_MARGIN_V, where=(0, 1, 2))


# judging

def pick_worst(rows, column, largest=False):
    """Row holding the least (or greatest) value of a column; ties keep the first row."""
    if not rows:
        raise LedgerError("no rows to judge")
    for row in rows:
        value = row[column]
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise LedgerError(f"unjudgeable value {value!r} in row {row}")
    best = rows[0]
    for row in rows[1:]:
        if (row[column] > best[column]) if largest else (row[column] < best[column]):
            best = row
    return best


def judge(ledger, column, limit, largest=False, inclusive=True, where=(0,)):
    """Fill worst, where and verdict; a missing or NaN value fails the ledger."""
    row = pick_worst(ledger.rows, column, largest)
    value = row[column]
    ledger.worst = value
    ledger.worst_where = ", ".join(f"{ledger.columns[index]} {row[index]:g}" if isinstance(row[index], float)
                                   else str(row[index]) for index in where)
    if largest:
        ledger.passed = value <= limit if inclusive else value < limit
    else:
        ledger.passed = value >= limit if inclusive else value > limit
    return ledger


def judge_range(ledger, column, low, high, where=(0,)):
    """Both ends of a two-sided target; the worst row is the one farthest outside, or nearest an end."""
    for row in ledger.rows:
        value = row[column]
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise LedgerError(f"unjudgeable value {value!r} in row {row}")
    if not ledger.rows:
        raise LedgerError("no rows to judge")
    worst = min(ledger.rows, key=lambda row: min(row[column] - low, high - row[column]))
    ledger.worst = worst[column]
    ledger.worst_where = ", ".join(str(worst[index]) if not isinstance(worst[index], float)
                                   else f"{ledger.columns[index]} {worst[index]:g}" for index in where)
    ledger.passed = all(low <= row[column] <= high for row in ledger.rows)
    return ledger


# inversion and body effect

def inversion_ledger(all_corners):
    smallest = design.loop_currents(EDGE_INPUT_UA)["m3"]
    ledger = Ledger("inversion", f"inversion coefficient of every loop device at least {INVERSION_MIN:g} "
                    f"at its smallest current, {smallest:g} uA", ["corner", "device", "current (uA)", "IC"])
    for corner in all_corners:
        for name in ("m1a", "m2a", "m3a", "m4a"):
            part = corner.part(name)
            current = design.loop_currents(0.0)["m1"] if name in ("m1a", "m2a") else smallest
            ledger.rows.append([corner.name, name, current, corner.inversion(part, current)])
    return judge(ledger, 3, INVERSION_MIN, where=(0, 1))


def body_ledger(all_corners):
    ledger = Ledger("body", "each loop pair on one source node, so the threshold shifts cancel exactly",
                    ["corner", "Iin (uA)", "VSB m1 = m4 (V)", "VSB m2 = m3 (V)", "residual (mV)"])
    for corner in all_corners:
        for iin in (-EDGE_INPUT_UA, 0.0, EDGE_INPUT_UA):
            v, _ = levels(corner, iin / SCALE, 0.0)
            x1, x2 = max(v["x1a"], 0.0), max(v["x2a"], 0.0)
            part = corner.part
            residual = (corner.vth(part("m1a"), x1) + corner.vth(part("m2a"), x2)
                        - corner.vth(part("m3a"), x2) - corner.vth(part("m4a"), x1))
            ledger.rows.append([corner.name, f"{iin:+g}", x1, x2, abs(residual) * 1000])
    return judge(ledger, 4, 0.001, largest=True, where=(0, 1))


# the squarer law and the block's transfer

def squarer_output(corner, tag, iin, v=None):
    """IO of one squarer from the loop VGS1 + VGS2 = VGS3 + VGS4 on the diode table of the loop unit.

    With the node levels v, each follower's feed carries the ratio error of the reference chain,
    which moves the loop's IB.
    """
    part = corner.part
    m1, m2, m3, m4 = (part(f"m{k}{tag}") for k in range(1, 5))
    half = design.loop_currents(0.0)["m1"]
    feeds = [half, half] if v is None else [half * follower_feed_ratio(corner, v, tag, name) for name in ("pf1", "pf2")]
    left = corner.vgs(m1, feeds[0]) + corner.vgs(m2, feeds[1])
    bias = IB_LOOP * sum(feeds) / (2 * half)

    def mismatch(io):
        return corner.vgs(m3, bias + io - iin) + corner.vgs(m4, bias + io + iin) - left

    low = max(abs(iin) - bias, -bias) + 1e-6
    return brentq(mismatch, low, 4 * IB_LOOP) + bias - IB_LOOP


def follower_feed_ratio(corner, v, tag, name):
    """Ratio of a follower's feed to its nominal current, through the reference chain's drain voltages."""
    part = corner.part
    chain = 1 + corner.lambda_(part("mrc")) * (v["pr"] - v["ib"])
    node = "d1" if name == "pf1" else "d2"
    feed = 1 + corner.lambda_(part(f"{name}{tag}")) * ((v["vdd"] - v[f"{node}{tag}"]) - (v["vdd"] - v["ypr"]))
    return chain * feed


def closure_ratios(corner, v, flow):
    """Copy ratios of the closure mirrors against their diodes, from lambda and the drain voltages."""
    part = corner.part
    vdd = v["vdd"]
    ratios = {}
    for tag in "ab":
        diode = vdd - v[f"d3{tag}"]
        md = part(f"md{tag}")
        ratios[f"mc{tag}"] = 1 + corner.lambda_(md) * ((vdd - v[f"h{tag}"]) - diode)
    ratios["moa"] = 1 + corner.lambda_(part("moa")) * ((vdd - v["yoa"]) - (vdd - v["d3a"]))
    drain_b = v["yob"] if corner.has("kob") else v["ni"]
    ratios["mob"] = 1 + corner.lambda_(part("mob")) * ((vdd - drain_b) - (vdd - v["d3b"]))
    ratios["nic"] = 1 + corner.lambda_(part("nic")) * (v["zo"] - v["zi"])
    return ratios


def feed_error(corner, v, tag):
    """Systematic Iin error of one squarer from the feeds of h and d3, in uA (lambda, both cascoded)."""
    part = corner.part
    feed = IB_LOOP - STANDING
    lam = corner.lambda_(part(f"pfh{tag}"))
    reference = v["vdd"] - v["ypr"]
    into_h = feed * (1 + lam * ((v["vdd"] - v[f"yfh{tag}"]) - reference))
    into_d3 = feed * (1 + lam * ((v["vdd"] - v[f"yfd{tag}"]) - reference))
    return (into_h - into_d3) / 2


def iin_error(corner, v, flow, ratios, tag):
    """Systematic Iin error of one squarer in uA: the feeds' and the closure copy's, half each."""
    return feed_error(corner, v, tag) + (ratios[f"mc{tag}"] - 1) * flow[f"closure{tag}"] / 2


def block_output(corner, ix, iy, systematic=True):
    """Iout at one grid point from both squarer laws and, with systematic, the copy ratios of the paths."""
    v, flow = levels(corner, ix, iy)
    inputs = design.squarer_inputs(ix, iy)
    io = {}
    ratios = closure_ratios(corner, v, flow) if systematic else None
    for tag in "ab":
        iin = inputs[tag]
        if systematic:
            iin = iin + iin_error(corner, v, flow, ratios, tag)
        io[tag] = squarer_output(corner, tag, iin, v if systematic else None)
    if not systematic:
        return RESTORE * (io["a"] - io["b"])
    v, flow = levels(corner, ix, iy, io)
    ratios = closure_ratios(corner, v, flow)
    closure_a = io["a"] + STANDING
    closure_b = io["b"] + STANDING
    return RESTORE * (closure_a * ratios["moa"] - closure_b * ratios["mob"] * ratios["nic"])


def grid_figures(outputs):
    """Nonlinearity, quadrant gains and feedthrough of a 121-point grid, as the dc bench defines them.

    The quadrant gains are taken after the terms in Ix and Iy alone and in Ix^2 + Iy^2 are removed, as
    the input and balance trims remove them, and trimmed is the nonlinearity left after the terms that
    the four trims move.
    """
    x = numpy.array([point[0] for point in outputs])
    y = numpy.array([point[1] for point in outputs])
    iout = numpy.array([point[2] for point in outputs])
    zero = iout[(x == 0) & (y == 0)][0]
    z = iout - zero
    xy = x * y
    linear = numpy.stack([x, y, x * x + y * y], 1)
    slopes, *_ = numpy.linalg.lstsq(linear, z, rcond=None)
    untilted = z - linear @ slopes
    gains = {}
    for name, select in (("q1", (x > 0) & (y > 0)), ("q2", (x < 0) & (y > 0)),
                         ("q3", (x < 0) & (y < 0)), ("q4", (x > 0) & (y < 0))):
        gains[name] = float((xy[select] @ untilted[select]) / (xy[select] @ xy[select]) * IB)
    trimmed_basis = numpy.stack([xy, numpy.ones_like(x), x, y, x * x + y * y], 1)
    coefficients, *_ = numpy.linalg.lstsq(trimmed_basis, iout, rcond=None)
    trimmed = 100 * numpy.max(numpy.abs(iout - trimmed_basis @ coefficients)) / FULL_SCALE_UA
    worst = nonlinearity(iout[:, None], [(point[0], point[1]) for point in outputs])[0]
    return {"nonlinearity": float(worst), "trimmed": float(trimmed), "offset": float(zero), **gains}


def nonlinearity(total, points=None):
    """Nonlinearity (%) of every column of a grid of Iout, as the dc bench defines it; one row a point."""
    points = points if points is not None else [(ix, iy) for iy in design.GRID for ix in design.GRID]
    x = numpy.array([point[0] for point in points])
    y = numpy.array([point[1] for point in points])
    zero = numpy.flatnonzero((x == 0) & (y == 0))
    if len(zero) != 1 or total.shape[0] != len(points):
        raise LedgerError("a grid needs exactly one zero point and one row a point")
    z = total - total[zero[0]]
    xy = (x * y)[:, None]
    k = (xy * z).sum(0) / (xy * xy).sum()
    return 100 * numpy.abs(z - k * xy).max(0) / FULL_SCALE_UA


def grid(corner, systematic=True):
    if systematic:
        return [(ix, iy, systematic_output(corner, ix, iy)) for iy in design.GRID for ix in design.GRID]
    return [(ix, iy, block_output(corner, ix, iy, systematic)) for iy in design.GRID for ix in design.GRID]


def systematic_output(corner, ix, iy):
    """Iout of the hand model without mismatch, kept on the corner since the mismatch runs read it again."""
    if not hasattr(corner, "outputs"):
        corner.outputs = {}
    if (ix, iy) not in corner.outputs:
        corner.outputs[(ix, iy)] = block_output(corner, ix, iy)
    return corner.outputs[(ix, iy)]


def law_ledger(all_corners):
    ledger = Ledger("square law", f"IO at |Iin| = {EDGE_INPUT_UA:g} uA against Iin^2/(2 IB) and the "
                    f"nonlinearity the law leaves, at most {LAW_NONLINEARITY_MAX_PCT:g} % of full scale",
                    ["corner", "IO(+edge) (uA)", "IO(-edge) (uA)", "Iin^2/(2 IB) (uA)", "law gain", "nonlinearity (%)"])
    ideal = EDGE_INPUT_UA ** 2 / (4 * IB_LOOP)
    for corner in all_corners:
        zero = squarer_output(corner, "a", 0.0)
        plus = squarer_output(corner, "a", EDGE_INPUT_UA) - zero
        minus = squarer_output(corner, "a", -EDGE_INPUT_UA) - zero
        figures = grid_figures(grid(corner, systematic=False))
        ledger.rows.append([corner.name, plus, minus, ideal, (plus + minus) / (2 * ideal), figures["nonlinearity"]])
    ledger.notes.append("the loop is solved on the measured diode curves of the loop unit, with every device "
                        "saturated and its drain voltage left out, so this is the law alone")
    return judge(ledger, 5, LAW_NONLINEARITY_MAX_PCT, largest=True)


def systematic_grids(all_corners):
    return {corner.name: grid_figures(grid(corner)) for corner in all_corners}


def gain_ledger(all_corners, figures):
    low, high = GAIN_RANGE
    ledger = Ledger("gain over temperature", f"quadrant gains within {low:g} to {high:g} at "
                    + " and ".join(f"{temp:g} C" for temp in GAIN_TEMPERATURES) + " for every process",
                    ["corner", "q1", "q2", "q3", "q4", "least", "greatest"])
    for corner in all_corners:
        if corner.temp not in GAIN_TEMPERATURES:
            continue
        gains = [figures[corner.name][name] for name in ("q1", "q2", "q3", "q4")]
        ledger.rows.append([corner.name, *gains, min(gains), max(gains)])
    if not ledger.rows:
        raise LedgerError("gain ledger: no corner at the ledger's temperatures")
    for row in ledger.rows:
        row.append(min(row[5] - low, high - row[6]))
    ledger.columns.append("margin")
    ledger.notes.append("gains come from the loop law, the feeds' ratios and the copy ratios of both output "
                        "paths, with IB taken as exactly 10 uA and the terms in Ix, Iy and Ix^2 + Iy^2 "
                        "removed, as the input and balance trims remove them; the worst figure is the gain farthest outside the range")
    judge(ledger, 7, 0.0, where=(0,))
    row = pick_worst(ledger.rows, 7)
    ledger.worst = row[5] if row[5] - low < high - row[6] else row[6]
    return ledger


def feedthrough_ledger(all_corners, figures):
    ledger = Ledger("linear feedthrough", "systematic Iin error of each squarer and standing current at out, "
                    f"nonlinearity at most {FEEDTHROUGH_NONLINEARITY_MAX_PCT:g} % before trim",
                    ["corner", "Iin error a (uA)", "Iin error b (uA)", "standing at out (uA)", "nonlinearity (%)"])
    for corner in all_corners:
        v, flow = levels(corner, 0.0, 0.0)
        ratios = closure_ratios(corner, v, flow)
        errors = [iin_error(corner, v, flow, ratios, tag) for tag in "ab"]
        ledger.rows.append([corner.name, *errors, figures[corner.name]["offset"],
                            figures[corner.name]["nonlinearity"]])
    return judge(ledger, 4, FEEDTHROUGH_NONLINEARITY_MAX_PCT, largest=True)


# poles, loops and the delay of the output paths

def pole_mhz(conductance, capacitance_ff):
    return conductance / (2 * math.pi * capacitance_ff * 1e-15) / 1e6


def node_capacitance(corner, gates=(), drains=(), sources=()):
    part = corner.part
    total = sum(corner.gate_ff(part(name)) for name in gates)
    total += sum(corner.drain_ff(part(name)) for name in drains)
    total += sum(corner.gate_ff(part(name)) * 2 / 3 + corner.drain_ff(part(name)) for name in sources)
    return total


def poles(corner, ix=AC_BIAS[0], iy=AC_BIAS[1]):
    """Pole of every signal node at the ac bench's bias, in MHz."""
    v, flow = levels(corner, ix, iy)
    part = corner.part
    gm = lambda name, current: corner.gm(part(name), current)
    result = {}
    for tag in "ab":
        i3, i4 = flow[f"m3{tag}"], flow[f"m4{tag}"]
        closure = flow[f"closure{tag}"]
        injections = [f"k{kind}{pin}{index}" for pin in "xy" for kind in ("pc", "nc", "fc", "dc") for index in (0, 1)]
        at_h = [name for name in injections if part(name).drain == f"h{tag}"]
        at_d3 = [name for name in injections if part(name).drain == f"d3{tag}"]
        result[f"h{tag}"] = pole_mhz(gm(f"m4{tag}", i4), node_capacitance(
            corner, gates=[f"m4{tag}", f"m2{tag}", f"c3{tag}"], drains=[f"mc{tag}", f"kfh{tag}", *at_h]))
        copies = [f"md{tag}", f"mc{tag}"] + (["moa"] if tag == "a" else ["mob"])
        result[f"d3{tag}"] = pole_mhz(gm(f"md{tag}", closure), node_capacitance(
            corner, gates=copies, drains=[f"md{tag}", f"m3{tag}", f"kfd{tag}", *at_d3]))
        for shift, feedback, bias, node in (("m7", "m5", "n7", "s1"), ("m8", "m6", "n8", "s2")):
            result[f"{node}{tag}"] = pole_mhz(gm(f"{shift}{tag}", design.SHIFT_BIAS), node_capacitance(
                corner, gates=[f"{feedback}{tag}"], drains=[f"{bias}{tag}"]))
        result[f"x2{tag}"] = pole_mhz(gm(f"m2{tag}", flow[f"m2{tag}"]) + gm(f"m3{tag}", i3), node_capacitance(
            corner, sources=[f"m2{tag}", f"m3{tag}"], drains=[f"m6{tag}"]))
    result["yoa"] = pole_mhz(gm("koa", RESTORE * flow["closurea"]), node_capacitance(
        corner, sources=["koa"], drains=["moa"]))
    result["ni"] = pole_mhz(gm("ni", flow["closureb"]), node_capacitance(
        corner, gates=["ni", "nic"], drains=["kni", "kob" if corner.has("kob") else "mob"]))
    if corner.has("kob"):
        result["yob"] = pole_mhz(gm("kob", flow["closureb"]), node_capacitance(
            corner, sources=["kob"], drains=["mob"]))
    result["zi"] = pole_mhz(gm("kni", flow["closureb"]), node_capacitance(corner, sources=["kni"], drains=["ni"]))
    for pin in "xy":
        pull, push = flow[f"pull{pin}"], flow[f"push{pin}"]
        bias = design.FVF_BIAS
        result[f"i{pin}"] = pole_mhz(gm(f"nd{pin}", pull) + gm(f"nu{pin}", push), node_capacitance(
            corner, gates=[f"nd{pin}", f"ndi{pin}", f"ndc{pin}0", f"ndc{pin}1"], sources=[f"nu{pin}"],
            drains=[f"kd{pin}"]))
        result[f"rp{pin}"] = pole_mhz(gm(f"pf{pin}", push + bias), node_capacitance(
            corner, gates=[f"pf{pin}", f"pfi{pin}", f"pfc{pin}0", f"pfc{pin}1"], drains=[f"pw{pin}", f"nw{pin}"]))
        result[f"pn{pin}"] = pole_mhz(gm(f"mpn{pin}", pull / 2), node_capacitance(
            corner, gates=[f"mpn{pin}", f"mpc{pin}0", f"mpc{pin}1"], drains=[f"kpn{pin}", f"kdi{pin}"]))
        result[f"np{pin}"] = pole_mhz(gm(f"mnp{pin}", push / 2), node_capacitance(
            corner, gates=[f"mnp{pin}", f"mnc{pin}0", f"mnc{pin}1"], drains=[f"knp{pin}", f"kpi{pin}", f"nwi{pin}"]))
    return result


def pole_ledger(all_corners):
    ledger = Ledger("poles", f"every signal node's pole at least {POLE_MIN_MHZ:g} MHz at "
                    + " and ".join(POLE_CORNERS) + ", at the ac bench's bias", ["corner", "node", "pole (MHz)"])
    found = [corner for corner in all_corners if corner.name in POLE_CORNERS]
    if sorted(corner.name for corner in found) != sorted(POLE_CORNERS):
        raise LedgerError("poles ledger: a corner of the ledger is missing from the limits")
    for corner in found:
        for node, value in poles(corner).items():
            ledger.rows.append([corner.name, node, value])
    ledger.notes.append("a node's pole is the conductance of the device that holds it over the gate, source "
                        f"and drain capacitance on it, with {DRAIN_FF_PER_UM:g} fF per um of drain width")
    return judge(ledger, 2, POLE_MIN_MHZ, where=(0, 1))


def phase_margin(gain, poles_mhz, zeros_mhz=()):
    """Phase margin in degrees of a loop of dc gain above one with real poles and zeros in the left half-plane;
    180 where it never crosses."""
    def magnitude(frequency):
        return (gain * math.prod(math.hypot(1.0, frequency / zero) for zero in zeros_mhz)
                / math.prod(math.hypot(1.0, frequency / pole) for pole in poles_mhz))

    if magnitude(0.0) <= 1.0:
        return 180.0
    crossing = brentq(lambda frequency: magnitude(frequency) - 1.0, 0.0, 1e6 * max(poles_mhz))
    return (180.0 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles_mhz)
            + sum(math.degrees(math.atan(crossing / zero)) for zero in zeros_mhz))


def damped_node(conductance, c_node_ff, c_damping_ff, ohms):
    """(poles, zero) in MHz of a node of conductance and capacitance that also holds a capacitor in series with a
    resistor: (g + s Cn)(1 + s R C) + s C = 0 gives the poles, 1/(R C) the zero."""
    cn, c = c_node_ff * 1e-15, c_damping_ff * 1e-15
    roots = numpy.roots([ohms * c * cn, conductance * ohms * c + cn + c, conductance])
    poles = sorted(abs(root.real) / (2 * math.pi) / 1e6 for root in roots)
    return poles, 1.0 / (2 * math.pi * ohms * c) / 1e6


def loops(corner, ix=AC_BIAS[0], iy=AC_BIAS[1]):
    """(dc loop gain, poles in MHz) of every feedback loop of the block at the ac bench's bias."""
    v, flow = levels(corner, ix, iy)
    part = corner.part
    gm = lambda name, current: corner.gm(part(name), current)
    node_poles = poles(corner, ix, iy)
    result = {}
    for tag in "ab":
        i3, i4 = flow[f"m3{tag}"], flow[f"m4{tag}"]
        result[f"closure {tag}"] = (gm(f"m3{tag}", i3) / gm(f"m4{tag}", i4),
                                    [node_poles[f"h{tag}"], node_poles[f"d3{tag}"], node_poles[f"x2{tag}"]], [])
        for source, follower, other, feedback, shift, feed, drain, damping, series in (
                ("x1", "m1", "m4", "m5", "m7", "pf1", "s1", "c1", "r1"),
                ("x2", "m2", "m3", "m6", "m8", "pf2", "s2", "c2", "r2")):
            current = flow[f"{follower}{tag}"]
            g_follower = gm(f"{follower}{tag}", current)
            g_other = gm(f"{other}{tag}", flow[f"{other}{tag}"])
            g_feedback = gm(f"{feedback}{tag}", flow[f"{feedback}{tag}"])
            g_drain = (corner.lambda_(part(f"{feed}{tag}")) + corner.lambda_(part(f"{follower}{tag}"))) * current * 1e-6
            c_drain = node_capacitance(corner, gates=[f"{shift}{tag}"], drains=[f"{follower}{tag}", f"{feed}{tag}"])
            drain_poles, zero = damped_node(g_drain, c_drain, corner.gate_ff(part(f"{damping}{tag}")),
                                            corner.triode_ohms(part(f"{series}{tag}"), corner.vdd))
            c_source = node_capacitance(corner, sources=[f"{follower}{tag}", f"{other}{tag}"], drains=[f"{feedback}{tag}"])
            gain = g_feedback * g_follower / (g_follower + g_other) / g_drain
            result[f"follower {source}{tag}"] = (gain, [*drain_poles, node_poles[f"{drain}{tag}"],
                                                        pole_mhz(g_follower + g_other, c_source)], [zero])
    return result


def loop_ledger(all_corners):
    ledger = Ledger("loops", f"phase margin of every loop at least {PHASE_MARGIN_MIN_DEG:g} degrees at "
                    + " and ".join(POLE_CORNERS), ["corner", "loop", "dc gain", "first pole (MHz)",
                                                   "phase margin (deg)"])
    for corner in all_corners:
        if corner.name not in POLE_CORNERS:
            continue
        for name, (gain, loop_poles, loop_zeros) in loops(corner).items():
            ledger.rows.append([corner.name, name, gain, loop_poles[0], phase_margin(gain, loop_poles, loop_zeros)])
    ledger.notes.append("a follower loop has its dominant pole on the follower's drain, set by the output "
                        "conductance of the follower and its feed and by C1 or C2; the triode nfet in series with "
                        "that capacitor (r1, r2, its resistance from the fitted square law at vdd) adds a zero at "
                        "1/(R C) and a pole where the capacitor is cut off from the drain's own capacitance. The "
                        "level shift and the follower's source node add one pole each. A closure loop's gain is "
                        "gm3/gm4, with the poles of h, d3 and x2. "
                        "The ledger holds each loop alone at the ac bench's bias; the follower and closure "
                        "loops acting together are judged by the settle bench, not here")
    return judge(ledger, 4, PHASE_MARGIN_MIN_DEG, where=(0, 1))


def path_delays(corner, ix=AC_BIAS[0], iy=AC_BIAS[1], alone=False):
    """Group delay of each output path from its closure node to out at low frequency, in ns.

    alone leaves the squarers' own loads off the closure nodes, as in a run of the output paths alone.
    """
    v, flow = levels(corner, ix, iy)
    part = corner.part
    gm = lambda name, current: corner.gm(part(name), current)
    node_poles = poles(corner, ix, iy)
    tau = lambda pole: 1e3 / (2 * math.pi * pole)
    closure = {}
    for tag, copy in (("a", "moa"), ("b", "mob")):
        if alone:
            closure[tag] = tau(pole_mhz(gm(f"md{tag}", flow[f"closure{tag}"]), node_capacitance(
                corner, gates=[f"md{tag}", f"mc{tag}", copy], drains=[f"md{tag}"])))
        else:
            closure[tag] = tau(node_poles[f"d3{tag}"])
    extra = tau(node_poles["yob"]) if "yob" in node_poles else 0.0
    return {"a": closure["a"] + tau(node_poles["yoa"]),
            "b": closure["b"] + extra + tau(node_poles["ni"]) + tau(node_poles["zi"])}


def delay_ledger(all_corners):
    ledger = Ledger("delay", f"difference of the output paths' delays within {DELAY_MAX_NS:g} ns at the ac "
                    "bench's bias, every process at 125 C", ["corner", "path a (ns)", "path b (ns)", "difference (ns)"])
    for corner in all_corners:
        if corner.temp != 125.0:
            continue
        delays = path_delays(corner)
        ledger.rows.append([corner.name, delays["a"], delays["b"], abs(delays["a"] - delays["b"])])
    ledger.notes.append("each squarer's output carries a part in phase with Ix that cancels at out only when "
                        f"both paths delay it alike; {DELAY_MAX_NS:g} ns is 10 % of error at 50 MHz for an "
                        "in-phase part as large as the wanted signal")
    return judge(ledger, 3, DELAY_MAX_NS, largest=True)


# supply and area

def supply_ledger(trims):
    ledger = Ledger("supply", f"every branch from vdd summed at the worst grid point under {SUPPLY_MAX_UA:g} uA, "
                    "every trim at full current", ["Ix (uA)", "Iy (uA)", "total (uA)"])
    for ix in design.GRID:
        for iy in design.GRID:
            ledger.rows.append([ix, iy, sum(design.supply_branches(ix, iy, trims).values())])
    judge(ledger, 2, SUPPLY_MAX_UA, largest=True, inclusive=False, where=(0, 1))
    worst = pick_worst(ledger.rows, 2, largest=True)
    ledger.rows = [worst]
    ledger.notes.append("branches at the worst point: " + ", ".join(
        f"{name} {value:.3g}" for name, value in design.supply_branches(worst[0], worst[1], trims).items()))
    return ledger


def area_ledger(devices=None, footprint=None, trims=()):
    """Summed gate area and a box estimated from device footprints, against the area row."""
    devices = devices or design.DEVICES
    if footprint is None:
        raise LedgerError("gate area ledger: no footprint source")
    ledger = Ledger("gate area", f"box estimated from footprints under {AREA_MAX_UM2:g} um2",
                    ["group", "gate area (um2)", "footprints (um2)"])
    groups = {}
    for part in devices:
        gate, box = groups.get(part.role, (0.0, 0.0))
        groups[part.role] = (gate + part.area, box + footprint(part) * part.units)
    drawn = sum(box for _, box in groups.values()) / sum(gate for gate, _ in groups.values())
    trim_gate = sum(trim.gate_um2 for trim in trims)
    groups["trim"] = (trim_gate, trim_gate * drawn)
    ledger.rows = [[role, gate, box] for role, (gate, box) in sorted(groups.items())]
    gate_total = sum(row[1] for row in ledger.rows)
    footprint_total = sum(row[2] for row in ledger.rows)
    box_total = footprint_total / BOX_FILL
    ledger.rows.append(["all", gate_total, footprint_total])
    ledger.rows.append(["estimated box", "", box_total])
    ledger.worst = box_total
    ledger.worst_where = "estimated box"
    ledger.passed = box_total < AREA_MAX_UM2
    ledger.notes.append(f"each unit's footprint is the bounding box that Magic's generator draws without a guard "
                        f"ring; the trims take the block's ratio of footprint to gate area, and the box is the "
                        f"footprints over a fill of {BOX_FILL:g}, which leaves room for routing, one p-tap ring, "
                        "one n-well with its n-tap ring and tap strips. The box is "
                        f"{box_total / AREA_MAX_UM2:.2f} of the {AREA_MAX_UM2:g} um2 row and "
                        f"{box_total / AREA_STRETCH_UM2:.2f} of the {AREA_STRETCH_UM2:g} um2 stretch row")
    return ledger


def corner_list(table, limits, devices=None):
    return [Corner(table, name, temp, vdd, devices) for name, temp, vdd in corners(limits)]


def all_ledgers(table, limits, devices=None, footprint=None, trims=(), mismatch=(), corners_=None):
    """The nominal ledgers, with the mismatch ledgers given in their place after the feedthrough."""
    corner_list_ = corners_ or corner_list(table, limits, devices)
    figures = systematic_grids(corner_list_)
    return [
        headroom_ledger(corner_list_),
        inversion_ledger(corner_list_),
        body_ledger(corner_list_),
        law_ledger(corner_list_),
        gain_ledger(corner_list_, figures),
        feedthrough_ledger(corner_list_, figures),
        *mismatch,
        pole_ledger(corner_list_),
        loop_ledger(corner_list_),
        delay_ledger(corner_list_),
        supply_ledger(trims),
        area_ledger(devices, footprint, trims),
    ]
