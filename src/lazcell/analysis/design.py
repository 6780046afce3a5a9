from dataclasses import dataclass

# currents in uA, sizes in um
IB = 10.0
INPUT_RANGE = 5.0
GRID = [float(value) for value in range(-5, 6)]
PIN_STANDING = 6.0      # standing current of each input pin diode
OUTPUT_STANDING = 1.5   # standing current of each squarer output, cancelled at out
LEVEL = "mlv"           # triode device that lifts the follower sources of M1 and M4


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float            # width of one unit
    l: float
    units: int
    role: str           # loop, follower, dc or signal
    where: str

    @property
    def width(self):
        return self.w * self.units

    @property
    def area(self):
        return self.width * self.l


def standing_feeds():
    """Net DC current into d3 and h of each squarer, with the pin standing currents they cancel."""
    s = PIN_STANDING
    return {
        ("a", "d3"): IB - OUTPUT_STANDING,
        ("a", "h"): IB - OUTPUT_STANDING,
        ("b", "d3"): IB - OUTPUT_STANDING + 2 * s,
        ("b", "h"): IB - OUTPUT_STANDING - 2 * s,
    }


def _feed(tag, node):
    current = standing_feeds()[(tag, node)]
    if current >= 0:
        return Device(f"p{node}{tag}", "pfet", 4.0, 2.0, 4, "dc", f"standing feed of {node}{tag}, {current:g} uA")
    return Device(f"n{node}{tag}", "nfet", 2.0, 4.0, 1, "dc", f"standing sink of {node}{tag}, {-current:g} uA")


def _squarer(tag):
    return [
        Device(f"m2{tag}", "nfet", 2.0, 4.0, 2, "loop", f"up device and follower, gate h{tag}, source x2{tag}"),
        Device(f"m3{tag}", "nfet", 2.0, 4.0, 2, "loop", f"down device, gate g, source x2{tag}, drain d3{tag}"),
        Device(f"m4{tag}", "nfet", 2.0, 4.0, 2, "loop", f"down device, diode at h{tag}, source x1"),
        Device(f"m6{tag}", "nfet", 4.0, 0.5, 2, "follower", f"feedback of m2{tag}, sinks x2{tag}"),
        Device(f"p2{tag}", "pfet", 4.0, 2.0, 4, "dc", f"IB into the drain of m2{tag}"),
        _feed(tag, "d3"),
        _feed(tag, "h"),
        Device(f"md{tag}", "pfet", 1.0, 1.0, 1, "signal", f"diode at d3{tag}, carries IO and the output standing"),
        Device(f"mc{tag}", "pfet", 1.0, 1.0, 1, "signal", f"copy of md{tag} into h{tag}"),
        Device(f"mo{tag}", "pfet", 1.0, 1.0, 1, "signal", f"copy of md{tag} to the output"),
    ]


DEVICES = (
    [
        Device("mg", "nfet", 2.0, 4.0, 2, "dc", "replica of m1, diode at ib, which is g"),
        Device("mr1", "nfet", 1.0, 4.0, 1, "dc", "quarter copy of IB into the pfet reference, source at r"),
        Device("mlv", "nfet", 1.0, 4.0, 1, "dc", "triode level at r under the replica, gate at vdd"),
        Device("mrp", "pfet", 4.0, 2.0, 1, "dc", "pfet reference diode at IB/4"),
        Device("m1", "nfet", 2.0, 4.0, 2, "loop", "up device and follower shared by both loops, gate g, source x1"),
        Device("m5", "nfet", 4.0, 0.5, 4, "follower", "feedback of m1, sinks x1 for both loops"),
        Device("p1", "pfet", 4.0, 2.0, 4, "dc", "IB into the drain of m1"),
        Device("pxs", "pfet", 4.0, 2.0, 3, "dc", "standing current of pin ix"),
        Device("mxd", "nfet", 1.0, 2.0, 1, "signal", "diode at ix"),
        Device("mxc", "nfet", 1.0, 2.0, 3, "signal", "copies of ix into pxd, d3a, d3b"),
        Device("pxd", "pfet", 2.0, 2.0, 1, "signal", "pfet diode of the ix inversion"),
        Device("pxc", "pfet", 2.0, 2.0, 2, "signal", "copies of the ix inversion into ha, hb"),
        Device("nys", "nfet", 2.0, 4.0, 1, "dc", "standing sink of pin iy"),
        Device("myd", "pfet", 2.0, 2.0, 1, "signal", "pfet diode at iy"),
        Device("myc", "pfet", 2.0, 2.0, 3, "signal", "copies of iy into nyd, d3a, hb"),
        Device("nyd", "nfet", 1.0, 2.0, 1, "signal", "nfet diode of the iy inversion"),
        Device("nyc", "nfet", 1.0, 2.0, 2, "signal", "copies of the iy inversion into ha, d3b"),
        Device("ni", "nfet", 1.0, 1.0, 1, "signal", "inverter diode fed by mob"),
        Device("nic", "nfet", 1.0, 1.0, 1, "signal", "inverter copy that sinks from out"),
    ]
    + _squarer("a")
    + _squarer("b")
)


def device(name):
    for entry in DEVICES:
        if entry.name == name:
            return entry
    raise KeyError(f"no device {name}")


def squarer_inputs(ix, iy):
    """Iin of squarer a and b; d3 receives -Iin and h receives +Iin."""
    return {"a": ix + iy, "b": ix - iy}


def loop_currents(iin):
    """Ideal branch currents of one squarer at its input current."""
    if abs(iin) > 2 * IB:
        raise ValueError(f"out of range: |Iin| = {abs(iin)} uA is past 2·IB")
    io = iin * iin / (4 * IB)
    return {
        "m2": IB,
        "m3": IB - iin + io, "m4": IB + iin + io,
        "m6": IB + IB - iin + io,
        "md": io + OUTPUT_STANDING, "io": io,
    }


def supply_branches(ix, iy):
    """Current of every branch drawn from vdd, in uA, the bench's IB source included."""
    s = PIN_STANDING
    branches = {
        "ib source of the bench": IB,
        "mrp": IB / 4, "p1": IB,
        "pxs": s, "pxd": s + ix, "pxc": 2 * (s + ix),
        "myd": s - iy, "myc": 3 * (s - iy),
    }
    feeds = standing_feeds()
    inputs = squarer_inputs(ix, iy)
    for tag in "ab":
        loop = loop_currents(inputs[tag])
        branches[f"p2{tag}"] = IB
        branches[f"pd3{tag}"] = max(feeds[(tag, "d3")], 0.0)
        branches[f"ph{tag}"] = max(feeds[(tag, "h")], 0.0)
        for name in ("md", "mc", "mo"):
            branches[f"{name}{tag}"] = loop["md"]
    return branches
