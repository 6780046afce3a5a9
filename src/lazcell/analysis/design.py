from dataclasses import dataclass
from functools import partial

# currents in uA, sizes in um
IB = 10.0
INPUT_RANGE = 5.0
GRID = [float(value) for value in range(-5, 6)]
UNIT = IB / 8           # current of one reference unit
SCALE = 0.5             # the loops run at IB/2 and take half the input current
IB_LOOP = SCALE * IB
RESTORE = 2             # output units for each closure unit
STANDING = UNIT         # standing current of each squarer output, cancelled at out
FVF_BIAS = 2 * UNIT     # follower bias of the input stage's pfet FVF
QUIESCENT = 2 * UNIT    # class-AB quiescent current of each pin half
SHIFT_BIAS = 2 * UNIT   # bias of each level-shift follower

VDD = "vdd"
VSS = "vss"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float            # width of one unit
    l: float
    units: int
    role: str           # loop, follower, dc, signal, bias, cascode, compensation or trim
    drain: str
    gate: str
    source: str
    where: str
    size: str = ""

    @property
    def width(self):
        return self.w * self.units

    @property
    def area(self):
        return self.width * self.l

    @property
    def bulk(self):
        return VSS if self.kind == "nfet" else VDD


# unit devices; every matched device is a whole number of one of these
SIZES = {
    "reference": ("nfet", 1.0, 4.0),       # ib diode unit, UNIT each
    "low": ("nfet", 4.0, 2.0),             # low-overdrive sink unit for bias nodes near ground
    "source": ("pfet", 3.0, 2.0),          # pfet DC unit, UNIT each
    "loop": ("nfet", 1.0, 4.0),            # squarer loop unit, IB_LOOP/4 each at zero input
    "feedback": ("nfet", 12.0, 0.5),       # FVF feedback devices
    "shift": ("nfet", 4.0, 1.0),           # level-shift followers
    "closure": ("pfet", 2.0, 1.0),         # closure diode, its copy into h and the output copies
    "delay": ("pfet", 4.0, 0.5),           # cascode that matches path a's delay to the inverter's
    "inverter": ("nfet", 2.0, 1.0),        # 2:1 inverter of path b
    "cascode_n": ("nfet", 2.0, 0.5),
    "cascode_p": ("pfet", 2.0, 0.5),
    "pin": ("nfet", 1.0, 1.0),             # class-AB pair, its replica stack and its nfet copies
    "pin_cascode": ("nfet", 4.0, 0.5),
    "fvf": ("pfet", 4.0, 0.5),             # input FVF device, its copies and the pull inversion
    "fvf_cascode": ("pfet", 4.0, 0.5),
    "fvf_follower": ("pfet", 8.0, 0.5),
    "compensation": ("nfet", 6.0, 6.0),    # gate capacitor at a follower's drain, in inversion
    "closure_compensation": ("nfet", 3.2, 3.2),  # gate capacitor at h, in inversion
    "damping": ("nfet", 0.42, 2.0),        # triode nfet, gate at vdd, in series with C1 or C2
    "gate_level": ("nfet", 0.42, 4.0),     # loop gate diode
    "bias_vcp": ("pfet", 0.6, 2.0),
    "bias_vcn": ("nfet", 0.42, 4.0),
    "bias_vci": ("nfet", 0.42, 4.0),
    "bias_vcq": ("pfet", 0.42, 2.0),
    "bias_vbp": ("pfet", 0.42, 6.0),
    "bias_vck": ("pfet", 0.42, 6.0),
    "dac": ("pfet", 0.42, 2.0),             # trim DAC unit, one step, in weak inversion
    "dac_coarse": ("pfet", 0.42, 2.0),      # the same unit at sixteen steps, on its own gate line
    "dac_sink": ("nfet", 0.42, 1.0),        # unit of the flip mirrors as the mismatch ledger takes them
    "dac_switch": ("pfet", 0.42, 0.15),    # bit and sign switches, and the pull-up of each bit's inverter
    "dac_logic": ("nfet", 0.42, 0.15),     # pull-down of each bit's inverter
}


def unit(sizes, name, size, units, role, drain, gate, source, where):
    kind, w, l = sizes[size]
    return Device(name, kind, w, l, units, role, drain, gate, source, where, size)


def reference(sizes=None):
    sized = partial(unit, sizes or SIZES)
    return [
        sized("mr", "reference", 8, "dc", "ib", "ib", VSS, "ib diode, the reference of every DC current"),
        sized("mrc", "reference", 1, "dc", "pr", "ib", VSS, "one unit of IB into the pfet reference"),
        sized("mrp", "source", 1, "dc", "ypr", "pr", VDD, "pfet reference diode, cascoded like the feeds"),
        sized("kpr", "cascode_p", 1, "cascode", "pr", "vcp", "ypr", "cascode of the pfet reference"),
        sized("pg", "source", 2, "bias", "g", "pr", VDD, "feed of the loop gate diode"),
        sized("mg", "gate_level", 1, "bias", "g", "g", VSS, "gate level of m1 and m3, sets x1 by its overdrive"),
        sized("prl", "source", 1, "bias", "rl", "pr", VDD, "feed of the low-overdrive sink reference"),
        sized("mrl", "low", 1, "bias", "rl", "rl", VSS, "low-overdrive sink reference"),
        sized("ncp", "reference", 1, "bias", "vcp", "ib", VSS, "sink of the feed cascode bias"),
        sized("mvcp", "bias_vcp", 1, "bias", "vcp", "vcp", VDD, "gate of the feed cascodes"),
        sized("pcn", "source", 1, "bias", "vcn", "pr", VDD, "feed of the inverter cascode bias"),
        sized("mvcn", "bias_vcn", 1, "bias", "vcn", "vcn", VSS, "gate of the inverter cascodes"),
        sized("pci", "source", 1, "bias", "vci", "pr", VDD, "feed of the input nfet cascode bias"),
        sized("mci", "bias_vci", 1, "bias", "vci", "vci", VSS, "gate of the input nfet cascodes"),
        sized("ncq", "low", 1, "bias", "vcq", "rl", VSS, "sink of the input pfet cascode bias"),
        sized("mvcq", "bias_vcq", 1, "bias", "vcq", "vcq", VDD, "gate of the input pfet cascodes"),
        sized("nbp", "low", 1, "bias", "vbp", "rl", VSS, "sink of the input FVF follower bias"),
        sized("mbp", "bias_vbp", 1, "bias", "vbp", "vbp", VDD, "gate of the input FVF followers"),
        sized("nck", "low", 1, "bias", "vck", "rl", VSS, "sink of the delay cascode bias"),
        sized("mvck", "bias_vck", 1, "bias", "vck", "vck", VDD, "gate of the delay cascode"),
    ]


def squarer(tag, sizes=None):
    sized = partial(unit, sizes or SIZES)

    def node(name):
        return f"{name}{tag}"

    return [
        sized(f"pf1{tag}", "source", 2, "dc", node("d1"), "pr", VDD, f"feed of the follower m1{tag}"),
        sized(f"pf2{tag}", "source", 2, "dc", node("d2"), "pr", VDD, f"feed of the follower m2{tag}"),
        sized(f"m1{tag}", "loop", 2, "loop", node("d1"), "g", node("x1"), "up device and follower, source x1"),
        sized(f"m2{tag}", "loop", 2, "loop", node("d2"), node("h"), node("x2"), "up device and follower, source x2"),
        sized(f"m3{tag}", "loop", 4, "loop", node("d3"), "g", node("x2"), "down device, drain d3"),
        sized(f"m4{tag}", "loop", 4, "loop", node("h"), node("h"), node("x1"), "down device, diode at h"),
        sized(f"m5{tag}", "feedback", 1, "follower", node("x1"), node("s1"), VSS, "FVF feedback of m1, sinks x1"),
        sized(f"m6{tag}", "feedback", 1, "follower", node("x2"), node("s2"), VSS, "FVF feedback of m2, sinks x2"),
        sized(f"m7{tag}", "shift", 1, "follower", VDD, node("d1"), node("s1"), "level shift from d1 to the gate of m5"),
        sized(f"m8{tag}", "shift", 1, "follower", VDD, node("d2"), node("s2"), "level shift from d2 to the gate of m6"),
        sized(f"c1{tag}", "compensation", 1, "compensation", node("e1"), node("d1"), node("e1"),
              "damps the follower loop at d1, through r1"),
        sized(f"c2{tag}", "compensation", 1, "compensation", node("e2"), node("d2"), node("e2"),
              "damps the follower loop at d2, through r2"),
        sized(f"n7{tag}", "reference", 2, "dc", node("s1"), "ib", VSS, "bias of the level shift m7"),
        sized(f"n8{tag}", "reference", 2, "dc", node("s2"), "ib", VSS, "bias of the level shift m8"),
        sized(f"pfh{tag}", "source", 3, "dc", node("yfh"), "pr", VDD, "standing feed of h, IB/2 less the standing output"),
        sized(f"kfh{tag}", "cascode_p", 3, "cascode", node("h"), "vcp", node("yfh"), "cascode of the feed of h"),
        sized(f"pfd{tag}", "source", 3, "dc", node("yfd"), "pr", VDD, "standing feed of d3, IB/2 less the standing output"),
        sized(f"kfd{tag}", "cascode_p", 3, "cascode", node("d3"), "vcp", node("yfd"), "cascode of the feed of d3"),
        sized(f"md{tag}", "closure", 1, "signal", node("d3"), node("d3"), VDD, "closure diode, carries IO + s"),
        sized(f"mc{tag}", "closure", 1, "signal", node("h"), node("d3"), VDD, "copy of the closure into h"),
    ]


def output(sizes=None, cascoded_inverter_input=False):
    sized = partial(unit, sizes or SIZES)
    devices = [
        sized("moa", "closure", 2, "signal", "yoa", "d3a", VDD, "copy of squarer a's closure, twice its current"),
        sized("koa", "delay", 2, "signal", "out", "vck", "yoa", "cascode whose pole matches the inverter's"),
    ]
    if cascoded_inverter_input:
        devices += [
            sized("mob", "closure", 1, "signal", "yob", "d3b", VDD, "copy of squarer b's closure into the inverter"),
            sized("kob", "delay", 1, "signal", "ni", "vck", "yob", "cascode that gives mob the drain voltage of moa"),
        ]
    else:
        devices += [sized("mob", "closure", 1, "signal", "ni", "d3b", VDD, "copy of squarer b's closure into the inverter")]
    devices += [
        sized("kni", "cascode_n", 1, "signal", "ni", "vcn", "zi", "cascode of the inverter diode"),
        sized("ni", "inverter", 1, "signal", "zi", "ni", VSS, "inverter diode"),
        sized("nic", "inverter", 2, "signal", "zo", "ni", VSS, "inverter output, sinks twice squarer b's output"),
        sized("kno", "cascode_n", 2, "signal", "out", "vcn", "zo", "cascode of the inverter output"),
    ]
    return devices


# each input's +I and -I nodes; squarer a takes (ix + iy)/2 and b takes (ix - iy)/2
INJECTIONS = {
    "x": {"plus": ["ha", "hb"], "minus": ["d3a", "d3b"]},
    "y": {"plus": ["ha", "d3b"], "minus": ["d3a", "hb"]},
}


def input_stage(pin, sizes=None):
    sized = partial(unit, sizes or SIZES)

    def node(name):
        return f"{name}{pin}"

    pin_node = f"i{pin}"
    devices = [
        sized(f"kd{pin}", "pin_cascode", 2, "cascode", pin_node, "vci", node("zd"), "cascode of the pull diode"),
        sized(f"nd{pin}", "pin", 2, "signal", node("zd"), pin_node, VSS, "pull half, diode at the pin"),
        sized(f"nu{pin}", "pin", 2, "signal", node("q"), node("vb"), pin_node, "push half, from q into the pin"),
        sized(f"pq{pin}", "source", 1, "bias", node("vb"), "pr", VDD, "feed of the replica stack"),
        sized(f"rt{pin}", "pin", 1, "bias", node("vb"), node("vb"), node("rb"), "replica of the push half"),
        sized(f"rb{pin}", "pin", 1, "bias", node("rb"), node("rb"), VSS, "replica of the pull half"),
        sized(f"pf{pin}", "fvf", 4, "signal", node("yq"), node("rp"), VDD, "FVF device, carries the push half and the FVF bias"),
        sized(f"kq{pin}", "fvf_cascode", 4, "cascode", node("q"), "vcq", node("yq"), "cascode of the FVF device"),
        sized(f"pw{pin}", "fvf_follower", 1, "follower", node("rp"), "vbp", node("q"), "FVF follower, holds q"),
        sized(f"nw{pin}", "reference", 2, "dc", node("rp"), "ib", VSS, "FVF follower bias"),
        sized(f"ndi{pin}", "pin", 1, "signal", node("zdi"), pin_node, VSS, "half copy of the pull half, to be inverted"),
        sized(f"kdi{pin}", "pin_cascode", 1, "cascode", node("pn"), "vci", node("zdi"), "its cascode"),
        sized(f"mpn{pin}", "fvf", 1, "signal", node("ypn"), node("pn"), VDD, "inverted pull half, pfet diode"),
        sized(f"kpn{pin}", "fvf_cascode", 1, "cascode", node("pn"), "vcq", node("ypn"), "its cascode"),
        sized(f"pfi{pin}", "fvf", 2, "signal", node("ypi"), node("rp"), VDD, "half copy of the FVF device, to be inverted"),
        sized(f"kpi{pin}", "fvf_cascode", 2, "cascode", node("np"), "vcq", node("ypi"), "its cascode"),
        sized(f"nwi{pin}", "reference", 1, "dc", node("np"), "ib", VSS, "removes the FVF bias from the inverted push half"),
        sized(f"knp{pin}", "pin_cascode", 1, "cascode", node("np"), "vci", node("znp"), "cascode of the inverted push diode"),
        sized(f"mnp{pin}", "pin", 1, "signal", node("znp"), node("np"), VSS, "inverted push half, nfet diode"),
    ]
    for index, target in enumerate(INJECTIONS[pin]["minus"]):
        devices += [
            sized(f"ndc{pin}{index}", "pin", 1, "signal", node(f"zm{index}"), pin_node, VSS, f"sinks half the pull half from {target}"),
            sized(f"kdc{pin}{index}", "pin_cascode", 1, "cascode", target, "vci", node(f"zm{index}"), "its cascode"),
            sized(f"pfc{pin}{index}", "fvf", 2, "signal", node(f"ym{index}"), node("rp"), VDD, f"sources half the push half into {target}"),
            sized(f"kfc{pin}{index}", "fvf_cascode", 2, "cascode", target, "vcq", node(f"ym{index}"), "its cascode"),
            sized(f"nwc{pin}{index}", "reference", 1, "dc", target, "ib", VSS, "removes the FVF bias that the copy carries"),
        ]
    for index, target in enumerate(INJECTIONS[pin]["plus"]):
        devices += [
            sized(f"mpc{pin}{index}", "fvf", 1, "signal", node(f"yp{index}"), node("pn"), VDD, f"sources half the pull half into {target}"),
            sized(f"kpc{pin}{index}", "fvf_cascode", 1, "cascode", target, "vcq", node(f"yp{index}"), "its cascode"),
            sized(f"mnc{pin}{index}", "pin", 1, "signal", node(f"zp{index}"), node("np"), VSS, f"sinks half the push half from {target}"),
            sized(f"knc{pin}{index}", "pin_cascode", 1, "cascode", target, "vci", node(f"zp{index}"), "its cascode"),
        ]
    return devices


def device(name, devices=None):
    for entry in devices or DEVICES:
        if entry.name == name:
            return entry
    raise KeyError(f"no device {name}")


def closure_compensation(sizes=None):
    """The gate capacitor at h of each squarer, which makes h the dominant pole of its closure loop."""
    sized = partial(unit, sizes or SIZES)
    return [sized(f"c3{tag}", "closure_compensation", 1, "compensation", VSS, f"h{tag}", VSS,
                  "damps the closure loop at h") for tag in "ab"]


def follower_damping(sizes=None):
    """The triode nfet between the channel of each C1 and C2 and vss: a zero in each follower loop."""
    sized = partial(unit, sizes or SIZES)
    return [sized(f"r{index}{tag}", "damping", 1, "compensation", f"e{index}{tag}", VDD, VSS,
                  f"series resistance of c{index}{tag}") for tag in "ab" for index in (1, 2)]


def build(sizes=None, cascoded_inverter_input=False):
    """Every device of the block, with some unit sizes replaced where sizes names them."""
    sizes = {**SIZES, **(sizes or {})}
    # the capacitors at h and the resistors of C1 and C2 come last, so that the mismatch ledgers' draws of
    # every other device, which follow the order of this list, stay as they were before they were added
    return (reference(sizes) + squarer("a", sizes) + squarer("b", sizes)
            + output(sizes, cascoded_inverter_input) + input_stage("x", sizes) + input_stage("y", sizes)
            + closure_compensation(sizes) + follower_damping(sizes))


DEVICES = build()


# the recorded attempts against the ledgers that the chosen sizes miss
ATTEMPTS = [
    ("higher loop overdrive", "loop unit W = 0.8 um", {"loop": ("nfet", 0.8, 4.0)}, False),
    ("shorter loop devices", "loop unit W = 0.5 um, L = 2 um", {"loop": ("nfet", 0.5, 2.0)}, False),
    ("cascoded inverter input", "mob through a delay cascode like moa", {}, True),
    ("larger input units", "pin unit 2 x 2 um, input pfet unit 4 x 1 um",
     {"pin": ("nfet", 2.0, 2.0), "fvf": ("pfet", 4.0, 1.0)}, False),
    ("slower feedback, faster shift", "feedback unit W = 6 um, shift unit 8 x 0.5 um",
     {"feedback": ("nfet", 6.0, 0.5), "shift": ("nfet", 8.0, 0.5)}, False),
    ("input units at the bandwidth's edge", "pin unit 1.5 x 1.5 um, input pfet unit 4 x 0.75 um",
     {"pin": ("nfet", 1.5, 1.5), "fvf": ("pfet", 4.0, 0.75)}, False),
    ("larger closure mirrors", "closure unit 4 x 2 um, inverter unit 4 x 2 um",
     {"closure": ("pfet", 4.0, 2.0), "inverter": ("nfet", 4.0, 2.0)}, False),
    ("larger input units and closure mirrors", "pin unit 2 x 2 um, input pfet unit 4 x 1 um, closure and "
     "inverter units 4 x 2 um", {"pin": ("nfet", 2.0, 2.0), "fvf": ("pfet", 4.0, 1.0),
                                 "closure": ("pfet", 4.0, 2.0), "inverter": ("nfet", 4.0, 2.0)}, False),
    ("longer input units and closure mirrors", "pin unit 2 x 4 um, input pfet unit 4 x 2 um, closure and "
     "inverter units 4 x 4 um", {"pin": ("nfet", 2.0, 4.0), "fvf": ("pfet", 4.0, 2.0),
                                 "closure": ("pfet", 4.0, 4.0), "inverter": ("nfet", 4.0, 4.0)}, False),
]


def dac_units():
    """One unit of each trim DAC size, for the device table and the mismatch calibration."""
    return [unit(SIZES, f"dac_{size}", size, 1, "trim", "t", "t", VDD if SIZES[size][0] == "pfet" else VSS, "trim DAC unit")
            for size in ("dac", "dac_coarse", "dac_sink", "dac_switch")]


def all_parts():
    """The chosen devices, the DAC units and every attempt's devices, which one device table covers."""
    return (list(DEVICES) + dac_units()
            + [part for _, _, sizes, cascoded in ATTEMPTS for part in build(sizes, cascoded)])


# trims, sized by the mismatch ledger
COARSE_STEPS = 16
@dataclass(frozen=True)
class Trim:
    name: str
    bits: int
    step_ua: float      # step in the unit of the error it nulls
    unit: str
    full_ua: float      # current drawn from vdd at the code that draws most
    gate_um2: float     # gate area of its units, switches and fixed sinks
    where: str
    weights: tuple = ()     # steps of each bit, bit 0 first
    kinds: tuple = ()       # fine or coarse unit of each bit
    signed: bool = False    # a sign bit, the last, turns the magnitude through an nfet mirror


TRIM_WHERE = {
    "trim_a": "adds to ha and takes the same from d3a, or with its sign bit the reverse",
    "trim_b": "adds to hb and takes the same from d3b, or with its sign bit the reverse",
    "trim_bal": "adds to b's loop bias and to both its feeds, or with its sign bit takes from them",
    "trim_out": "sources into out, or with its sign bit sinks from it",
}


# the drawn trim DACs, every unit its own instance

TRIM_PREFIX = {"trim_a": "ta", "trim_b": "tb", "trim_bal": "tbal", "trim_out": "tout"}
TRIM_LINES = {"fine": ("dac", "ntf"), "coarse": ("dac_coarse", "ntc")}
# outputs of the mirrored trims, as (tag, node, units, sense): the added current goes with sense +1 and the
# taken current with sense -1 while the sign is clear, and the reverse while it is set
TRIM_OUTPUTS = {
    "trim_a": (("h", "ha", 2, 1), ("d", "d3a", 2, -1)),
    "trim_b": (("h", "hb", 2, 1), ("d", "d3b", 2, -1)),
    # half the current to each follower feed, all of it to each of h and d3
    "trim_bal": (("1", "d1b", 1, 1), ("2", "d2b", 1, 1), ("h", "hb", 2, 1), ("d3", "d3b", 2, 1)),
}


def trim_reference(sizes=None):
    """Gate lines of the DAC units: a coarse unit carries UNIT/16 and a fine unit UNIT/256."""
    sized = partial(unit, sizes or SIZES)
    return [
        sized("tr", "reference", 1, "trim", "ntc", "ib", VSS, "one unit of IB into the coarse line"),
        sized("trc", "dac_coarse", COARSE_STEPS, "trim", "ntc", "ntc", VDD, "coarse line diode"),
        sized("trf", "dac_coarse", 1, "trim", "ntfn", "ntc", VDD, "one coarse unit into the fine line's mirror"),
        sized("trn", "reference", 1, "trim", "ntfn", "ntfn", VSS, "mirror diode of the fine line's current"),
        sized("trs", "reference", 1, "trim", "ntf", "ntfn", VSS, "sinks one coarse unit from the fine line"),
        sized("trd", "dac", COARSE_STEPS, "trim", "ntf", "ntf", VDD, "fine line diode"),
    ]


def trim_bits(trim, prefix, sizes):
    """A unit device, an inverter and its switch for every magnitude bit; the inverter's output is low when set."""
    sized = partial(unit, sizes)
    devices = []
    for bit, (weight, kind) in enumerate(zip(trim.weights, trim.kinds)):
        size, line = TRIM_LINES[kind]
        units = weight if kind == "fine" else weight // COARSE_STEPS
        tap, pin, inverted = f"n{prefix}{bit}", f"{trim.name}{bit}", f"n{prefix}{bit}i"
        devices += [
            sized(f"{prefix}{bit}", size, units, "trim", tap, line, VDD, f"bit {bit}, {weight} steps"),
            sized(f"{prefix}p{bit}", "dac_switch", 1, "trim", inverted, pin, VDD, "inverter of the bit"),
            sized(f"{prefix}n{bit}", "dac_logic", 1, "trim", inverted, pin, VSS, "inverter of the bit"),
            sized(f"{prefix}s{bit}", "dac_switch", 1, "trim", f"n{prefix}m", inverted, tap,
                  "to the magnitude node when set"),
        ]
    return devices


def trim_devices(trims, sizes=None):
    """Every device of the four trim DACs and their gate lines, from the trims that the mismatch ledger sizes.

    Each DAC sums its set bits at a magnitude node, and a sign switch sends the sum into one of two nfet
    diodes. trim_out sources the sum into out directly, or sinks it through the second diode; the others
    copy each diode's current into their outputs, a pfet mirror adding and an nfet copy taking.
    """
    sizes = sizes or SIZES
    sized = partial(unit, sizes)
    devices = trim_reference(sizes)
    for trim in trims:
        prefix = TRIM_PREFIX[trim.name]
        devices += trim_bits(trim, prefix, sizes)
        sign = f"{trim.name}{trim.bits - 1}"
        magnitude, inverted = f"n{prefix}m", f"n{prefix}si"
        clear, set_ = (f"n{prefix}pd", f"n{prefix}nd") if trim.name != "trim_out" else ("out", f"n{prefix}nd")
        devices += [
            sized(f"{prefix}pq", "dac_switch", 1, "trim", inverted, sign, VDD, "inverter of the sign bit"),
            sized(f"{prefix}nq", "dac_logic", 1, "trim", inverted, sign, VSS, "inverter of the sign bit"),
            sized(f"{prefix}sp", "dac_switch", 1, "trim", clear, sign, magnitude, "magnitude out while the sign is clear"),
            sized(f"{prefix}sn", "dac_switch", 1, "trim", set_, inverted, magnitude, "magnitude into the flip while set"),
        ]
        if trim.name == "trim_out":
            devices += [
                sized(f"{prefix}fd", "reference", 2, "trim", set_, set_, VSS, "flip diode"),
                sized(f"{prefix}fc", "reference", 2, "trim", "out", set_, VSS, "flip copy, sinks from out"),
            ]
            continue
        for state, diode in (("p", clear), ("n", set_)):
            devices += [
                sized(f"{prefix}{state}d", "reference", 2, "trim", diode, diode, VSS, "diode of the magnitude"),
                sized(f"{prefix}{state}x", "reference", 2, "trim", f"n{prefix}{state}p", diode, VSS,
                      "its copy into the pfet diode"),
                sized(f"{prefix}{state}p", "source", 2, "trim", f"n{prefix}{state}p", f"n{prefix}{state}p", VDD,
                      "pfet diode of the magnitude"),
            ]
            for tag, target, units, sense in TRIM_OUTPUTS[trim.name]:
                adds = sense > 0 if state == "p" else sense < 0
                if adds:
                    devices.append(sized(f"{prefix}{state}o{tag}", "source", units, "trim", target,
                                         f"n{prefix}{state}p", VDD, f"adds to {target}"))
                else:
                    devices.append(sized(f"{prefix}{state}r{tag}", "reference", units, "trim", target, diode, VSS,
                                         f"takes from {target}"))
    return devices


# ideal currents

def squarer_inputs(ix, iy):
    """Iin of squarer a and b at half scale; h receives +Iin and d3 receives -Iin."""
    return {"a": SCALE * (ix + iy), "b": SCALE * (ix - iy)}


def loop_currents(iin):
    """Ideal branch currents of one squarer at its (half-scale) input current."""
    if abs(iin) > 2 * IB_LOOP:
        raise ValueError(f"out of range: |Iin| = {abs(iin)} uA is past 2 IB/2")
    io = iin * iin / (4 * IB_LOOP)
    half = IB_LOOP / 2
    i3 = IB_LOOP + io - iin
    i4 = IB_LOOP + io + iin
    return {"m1": half, "m2": half, "m3": i3, "m4": i4, "m5": half + i4, "m6": half + i3,
            "closure": io + STANDING, "io": io}


def class_ab(current, quiescent=QUIESCENT):
    """(pull, push) halves of a class-AB pin whose square-law pair keeps sqrt(pull) + sqrt(push) constant."""
    total = 2 * quiescent ** 0.5
    difference = current / total
    return ((total + difference) / 2) ** 2, ((total - difference) / 2) ** 2


def supply_branches(ix, iy, trims=()):
    """Current of every branch drawn from vdd, in uA, the bench's IB source and every trim at full current."""
    branches = {"ib source of the bench": IB}
    for part in reference():
        if part.kind == "pfet" and part.role in ("dc", "bias") and part.source == VDD and part.drain != "ypr":
            branches[part.name] = UNIT * part.units if part.gate == "pr" else UNIT
    branches["mrp"] = UNIT
    inputs = squarer_inputs(ix, iy)
    for tag in "ab":
        loop = loop_currents(inputs[tag])
        branches[f"pf1{tag}"] = 2 * UNIT
        branches[f"pf2{tag}"] = 2 * UNIT
        branches[f"m7{tag}"] = SHIFT_BIAS
        branches[f"m8{tag}"] = SHIFT_BIAS
        branches[f"pfh{tag}"] = IB_LOOP - STANDING
        branches[f"pfd{tag}"] = IB_LOOP - STANDING
        branches[f"md{tag}"] = loop["closure"]
        branches[f"mc{tag}"] = loop["closure"]
    branches["moa"] = RESTORE * loop_currents(inputs["a"])["closure"]
    branches["mob"] = loop_currents(inputs["b"])["closure"]
    for pin, current in (("x", ix), ("y", iy)):
        pull, push = class_ab(current)
        branches[f"pq{pin}"] = QUIESCENT / 2
        branches[f"pf{pin}"] = push + FVF_BIAS
        branches[f"pfi{pin}"] = (push + FVF_BIAS) / 2
        branches[f"pfc{pin}"] = 2 * (push + FVF_BIAS) / 2
        branches[f"mpn{pin}"] = pull / 2
        branches[f"mpc{pin}"] = 2 * pull / 2
    for trim in trims:
        branches[trim.name] = trim.full_ua
    if trims:
        branches.update(trim_overhead(trims))
    return branches


def trim_overhead(trims):
    """Currents drawn from vdd by the drawn DACs beyond the full current that the ledger counts: the gate
    lines, and for a mirrored trim the pfet diode that carries its magnitude and whichever of the units and
    the added outputs the full current leaves out (the ledger counts the units for the input trims and the
    outputs for the balance trim, each once its magnitude)."""
    branches = {"tr": UNIT, "trf": UNIT / COARSE_STEPS}
    for trim in trims:
        if trim.name in TRIM_OUTPUTS:
            ratio = sum(units for _, _, units, sense in TRIM_OUTPUTS[trim.name] if sense > 0) / 2
            branches[f"{TRIM_PREFIX[trim.name]}p"] = 2 * trim.full_ua / ratio
    return branches
