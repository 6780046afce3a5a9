import math
from dataclasses import dataclass, field

from . import design
from .design import IB, OUTPUT_STANDING, PIN_STANDING, device
from .devices import at, mismatch_sigma_mv

# ledger targets
HEADROOM_MARGIN_V = 0.05
INVERSION_MIN = 4.0
OFFSET_SIGMA_MAX_UA = 0.11
POLE_MIN_MHZ = 100.0
SUPPLY_MAX_UA = 135.0
SHIFT_NONLINEARITY_MAX_PCT = 1.0
AREA_MAX_UM2 = 2500.0
AREA_STRETCH_UM2 = 1500.0
FULL_SCALE_UA = 2.5
EDGE_INPUT_UA = 2 * design.INPUT_RANGE

# slope factor, and drain capacitance per um of width, used where the table has no figure
SLOPE = 1.3
DRAIN_FF_PER_UM = 1.0
BOLTZMANN_OVER_Q = 8.617e-5

OFFSET_CORNERS = ("ff_m40", "ss_m40")
POLE_CORNERS = ("ss_125", "sf_125")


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
    """Square-law view of one corner, read from the extracted device table."""

    def __init__(self, table, name, temp_c, vdd):
        self.table = table
        self.name = name
        self.temp = temp_c
        self.vdd = vdd
        self.ut = thermal_voltage(temp_c)

    def record(self, part):
        return at(self.table, self.name, part.kind, part.l)

    def vgs(self, part, current, vsb=0.0):
        if current <= 0:
            raise LedgerError(f"{part.name} has no current ({current:g} uA) at {self.name}")
        record = self.record(part)
        return record.vgs(current, part.width, part.l) + self.body(record, vsb)

    def body(self, record, vsb):
        points = sorted([(0.0, 0.0)] + [(float(key), value) for key, value in record.dvgs_vsb.items()])
        if vsb <= 0:
            return 0.0
        for (low, low_shift), (high, high_shift) in zip(points, points[1:]):
            if vsb <= high:
                return low_shift + (vsb - low) / (high - low) * (high_shift - low_shift)
        (low, low_shift), (high, high_shift) = points[-2], points[-1]
        return high_shift + (vsb - high) / (high - low) * (high_shift - low_shift)

    def vth(self, part, vsb=0.0):
        record = self.record(part)
        return record.vth + self.body(record, vsb)

    def overdrive(self, part, current, vsb=0.0):
        return self.vgs(part, current, vsb) - self.vth(part, vsb)

    def gm_over_id(self, part, current, vsb=0.0):
        """Smooth strong-to-weak inversion estimate, 2/(Vov + 2 n UT), in 1/V."""
        overdrive = max(self.overdrive(part, current, vsb), 0.0)
        return 2.0 / (overdrive + 2 * SLOPE * self.ut)

    def gm(self, part, current, vsb=0.0):
        return self.gm_over_id(part, current, vsb) * current * 1e-6

    def inversion(self, part, current):
        record = self.record(part)
        specific = 2 * SLOPE * record.kp * (part.width / part.l) * self.ut ** 2
        return current / specific

    def gate_ff(self, part):
        return self.record(part).cgg_per_um2 * part.area

    def drain_ff(self, part):
        return DRAIN_FF_PER_UM * part.width

    def copy_sigma(self, part, current, paired=True):
        """Relative sigma of one copy; paired adds the diode's own deviation."""
        sigma_v = mismatch_sigma_mv(part.kind, part.width, part.l) * 1e-3
        factor = math.sqrt(2) if paired else 1.0
        return self.gm_over_id(part, current) * sigma_v * factor

    def level(self):
        """Voltage of the triode level under the replica, which carries 1.25 IB."""
        part = device(design.LEVEL)
        record = self.record(part)
        drive = self.vdd - record.vth
        beta = record.kp * part.width / part.l
        current = 1.25 * IB
        # I = beta (drive v - v^2/2), smaller root
        disc = drive * drive - 2 * current / beta
        if disc <= 0:
            raise LedgerError(f"the level device leaves triode at {self.name}")
        return drive - math.sqrt(disc)


def corners(limits):
    return [(entry["name"], float(entry["temp"]), float(entry["vdd"])) for entry in limits["corner"]]


# node voltages of one squarer

def nodes(corner, iin):
    loop = design.loop_currents(iin)
    m1, m2, m3, m4 = device("m1"), device("m2a"), device("m3a"), device("m4a")
    x1 = corner.level()
    g = x1 + corner.vgs(device("mg"), IB, x1)
    h = x1 + corner.vgs(m4, loop["m4"], x1)
    x2 = h - corner.vgs(m2, IB, 0.0)
    for _ in range(4):
        x2 = h - corner.vgs(m2, IB, max(x2, 0.0))
    # the shared feedback device sinks m1 and both m4, taken here at this squarer's current
    d1 = corner.vgs(device("m5"), IB + 2 * loop["m4"])
    d2 = corner.vgs(device("m6a"), loop["m6"])
    d3 = corner.vdd - corner.vgs(device("mda"), loop["md"])
    return {"x1": x1, "g": g, "h": h, "x2": x2, "d1": d1, "d2": d2, "d3": d3, "loop": loop,
            "m1": m1, "m2": m2, "m3": m3, "m4": m4}


def headroom(corner):
    """Saturation margin of every stack at the two edges of the grid and at zero input."""
    rows = []
    for iin in (-EDGE_INPUT_UA, 0.0, EDGE_INPUT_UA):
        node = nodes(corner, iin)
        loop = node["loop"]
        x1, x2, g, h, d1, d2, d3 = (node[key] for key in ("x1", "x2", "g", "h", "d1", "d2", "d3"))
        m1, m2, m3 = node["m1"], node["m2"], node["m3"]
        pfet = device("p2a")
        margins = {
            "m1 (follower)": (d1 - x1) - (g - x1 - corner.vth(m1, x1)),
            "m2 (follower)": (d2 - x2) - (h - x2 - corner.vth(m2, max(x2, 0))),
            "m3 (down device)": (d3 - x2) - (g - x2 - corner.vth(m3, max(x2, 0))),
            "m5 (feedback)": x1 - (d1 - corner.vth(device("m5"))),
            "m6 (feedback)": x2 - (d2 - corner.vth(device("m6a"))),
            "p1, p2 (drain feeds)": corner.vdd - max(d1, d2) - corner.overdrive(pfet, IB),
            "feed and copy into h": corner.vdd - h - max(corner.overdrive(pfet, IB),
                                                         corner.overdrive(device("mca"), loop["md"])),
            "feed into d3": corner.vdd - d3 - corner.overdrive(pfet, IB),
            "ib pin (replica)": corner.vdd - g - 0.3,
        }
        for stack, margin in margins.items():
            rows.append([corner.name, f"{iin:+g}", stack, margin])
    return rows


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
    if not isinstance(value, (int, float)) or math.isnan(value):
        raise LedgerError(f"{ledger.name}: unjudgeable value {value!r}")
    ledger.worst = value
    ledger.worst_where = ", ".join(f"{ledger.columns[index]} {row[index]:g}" if isinstance(row[index], float)
                                   else str(row[index]) for index in where)
    if largest:
        ledger.passed = value <= limit if inclusive else value < limit
    else:
        ledger.passed = value >= limit if inclusive else value > limit
    return ledger


def headroom_ledger(all_corners):
    ledger = Ledger("headroom", f"every saturation margin at least {HEADROOM_MARGIN_V * 1000:g} mV",
                    ["corner", "Iin (uA)", "stack", "margin (V)"])
    for corner in all_corners:
        ledger.rows += headroom(corner)
    return judge(ledger, 3, HEADROOM_MARGIN_V, where=(0, 1, 2))


def inversion_ledger(all_corners):
    ledger = Ledger("inversion", f"inversion coefficient of every loop device at least {INVERSION_MIN:g} "
                    "at its smallest current, 2.5 uA", ["corner", "device", "current (uA)", "IC"])
    smallest = design.loop_currents(EDGE_INPUT_UA)["m3"]
    for corner in all_corners:
        for name in ("m1", "m2a", "m3a", "m4a"):
            part = device(name)
            current = IB if name in ("m1", "m2a") else smallest
            ledger.rows.append([corner.name, name, current, corner.inversion(part, current)])
    return judge(ledger, 3, INVERSION_MIN, where=(0, 1))


def body_ledger(all_corners):
    ledger = Ledger("body", "each loop pair on one source node, so the threshold shifts cancel exactly",
                    ["corner", "Iin (uA)", "VSB m1 = m4 (V)", "VSB m2 = m3 (V)", "residual (mV)"])
    for corner in all_corners:
        for iin in (-EDGE_INPUT_UA, 0.0, EDGE_INPUT_UA):
            node = nodes(corner, iin)
            x1, x2 = node["x1"], max(node["x2"], 0.0)
            residual = (corner.vth(node["m1"], x1) + corner.vth(node["m2"], x2)
                        - corner.vth(node["m3"], x2) - corner.vth(node["m4"], x1))
            ledger.rows.append([corner.name, f"{iin:+g}", x1, x2, abs(residual) * 1000])
    judge(ledger, 4, 0.001, largest=True, where=(0, 1))
    return ledger


def standing_terms(corner):
    """Sigma of the standing errors at d3 and h of each squarer, in uA, as (common, differential)."""
    s = PIN_STANDING
    loop = device("m3a")
    gm_loop = corner.gm(loop, IB) * 1e6
    sigma_vt_loop = mismatch_sigma_mv("nfet", loop.width, loop.l) * 1e-3
    dc = device("p2a")
    dc_sigma = corner.copy_sigma(dc, IB, paired=False) * IB

    # input copies at zero input: two at d3 and two at h, each carrying the pin standing
    nfet_copy = corner.copy_sigma(device("mxc"), s) * s
    pfet_copy = corner.copy_sigma(device("pxc"), s) * s
    copies = math.sqrt(2 * nfet_copy ** 2 + 2 * pfet_copy ** 2)
    feedback = corner.copy_sigma(device("mca"), OUTPUT_STANDING) * OUTPUT_STANDING

    # the shared m1 and its feed are common to both loops, so they cancel at out
    common = math.sqrt((gm_loop * sigma_vt_loop * math.sqrt(3) / 2) ** 2
                       + 3 * (dc_sigma / 2) ** 2 + (copies / 2) ** 2 + (feedback / 2) ** 2)
    differential = math.sqrt((copies / 2) ** 2 + (feedback / 2) ** 2 + 2 * (dc_sigma / 2) ** 2)
    return common, differential


def output_copy_sigma(corner):
    mo = corner.copy_sigma(device("moa"), OUTPUT_STANDING) * OUTPUT_STANDING
    inverter = corner.copy_sigma(device("nic"), OUTPUT_STANDING) * OUTPUT_STANDING
    return math.sqrt(2 * mo ** 2 + inverter ** 2)


def offset_ledger(all_corners):
    ledger = Ledger("offset", f"sigma of Iout at zero input under {OFFSET_SIGMA_MAX_UA:g} uA at "
                    + " and ".join(OFFSET_CORNERS),
                    ["corner", "squarer standing sigma (uA)", "output copies sigma (uA)", "sigma (uA)"])
    for corner in all_corners:
        if corner.name not in OFFSET_CORNERS:
            continue
        common, _ = standing_terms(corner)
        copies = output_copy_sigma(corner)
        total = math.sqrt(2 * common ** 2 + copies ** 2)
        ledger.rows.append([corner.name, common, copies, total])
    if sorted(row[0] for row in ledger.rows) != sorted(OFFSET_CORNERS):
        raise LedgerError("offset ledger: a corner of the ledger is missing from the limits")
    return judge(ledger, 3, OFFSET_SIGMA_MAX_UA, largest=True, inclusive=False)


def dead_zone_ledger(all_corners):
    ledger = Ledger("dead zone", "each squarer output stays positive at zero input at 3 sigma",
                    ["corner", "standing (uA)", "systematic (uA)", "3 sigma (uA)", "least output (uA)"])
    for corner in all_corners:
        node = nodes(corner, 0.0)
        loop = device("m3a")
        lam = corner.record(loop).lambda_
        vds = {"m1": node["d1"] - node["x1"], "m2": node["d2"] - node["x2"],
               "m3": node["d3"] - node["x2"], "m4": node["h"] - node["x1"]}
        systematic = IB * lam * (vds["m1"] + vds["m2"] - vds["m3"] - vds["m4"]) / 2
        common, _ = standing_terms(corner)
        least = OUTPUT_STANDING + systematic - 3 * common
        ledger.rows.append([corner.name, OUTPUT_STANDING, systematic, 3 * common, least])
    return judge(ledger, 4, 0.0, inclusive=False)


def poles(corner):
    """Each signal node's pole in MHz at the worst current over the grid."""
    s = PIN_STANDING
    low = s - design.INPUT_RANGE
    edge = design.loop_currents(EDGE_INPUT_UA)
    result = {}

    def pole(conductance, capacitance_ff):
        return conductance / (2 * math.pi * capacitance_ff * 1e-15) / 1e6

    def diode_node(diode, current, gates, drains):
        capacitance = sum(corner.gate_ff(device(name)) for name in gates)
        capacitance += sum(corner.drain_ff(device(name)) for name in drains)
        return pole(corner.gm(device(diode), current), capacitance)

    result["pin ix"] = diode_node("mxd", low, ["mxd", "mxc"], ["mxd", "pxs"])
    result["pin iy"] = diode_node("myd", low, ["myd", "myc"], ["myd", "nys"])
    result["ix inversion"] = diode_node("pxd", low, ["pxd", "pxc"], ["pxd", "mxc"])
    result["iy inversion"] = diode_node("nyd", low, ["nyd", "nyc"], ["nyd", "myc"])
    result["h"] = diode_node("m4a", edge["m3"], ["m4a", "m2a"], ["m4a", "pha", "mca", "pxc", "nyc"])
    result["d3"] = diode_node("mda", OUTPUT_STANDING, ["mda", "mca", "moa"], ["mda", "m3a", "pd3a", "mxc", "myc"])
    result["x2 (follower loop)"] = pole(corner.gm(device("m6a"), IB),
                                       corner.gate_ff(device("m6a")) + corner.drain_ff(device("p2a"))
                                       + corner.drain_ff(device("m2a")))
    result["x1 (follower loop)"] = pole(corner.gm(device("m5"), IB),
                                       corner.gate_ff(device("m5")) + corner.drain_ff(device("p1"))
                                       + corner.drain_ff(device("m1")))
    result["inverter"] = diode_node("ni", OUTPUT_STANDING, ["ni", "nic"], ["ni", "mob"])
    return result


def pole_ledger(all_corners):
    ledger = Ledger("poles", f"every node's pole at least {POLE_MIN_MHZ:g} MHz at " + " and ".join(POLE_CORNERS),
                    ["corner", "node", "pole (MHz)"])
    for corner in all_corners:
        if corner.name in POLE_CORNERS:
            for node, value in poles(corner).items():
                ledger.rows.append([corner.name, node, value])
    if sorted(corner.name for corner in all_corners if corner.name in POLE_CORNERS) != sorted(POLE_CORNERS):
        raise LedgerError("poles ledger: a corner of the ledger is missing from the limits")
    ledger.notes.append("the follower loops are given as their feedback device's gm over the gate and drain "
                        "capacitance at the follower's drain, which is the loop's unity-gain frequency")
    return judge(ledger, 2, POLE_MIN_MHZ, where=(0, 1))


def supply_ledger():
    ledger = Ledger("supply", f"every branch from vdd summed at the worst grid point under {SUPPLY_MAX_UA:g} uA",
                    ["Ix (uA)", "Iy (uA)", "total (uA)"])
    for ix in design.GRID:
        for iy in design.GRID:
            ledger.rows.append([ix, iy, sum(design.supply_branches(ix, iy).values())])
    judge(ledger, 2, SUPPLY_MAX_UA, largest=True, inclusive=False, where=(0, 1))
    worst = pick_worst(ledger.rows, 2, largest=True)
    ledger.rows = [worst]
    ledger.notes.append("branches at the worst point: " + ", ".join(
        f"{name} {value:g}" for name, value in design.supply_branches(worst[0], worst[1]).items()))
    return ledger


def shift_ledger(all_corners):
    ledger = Ledger("input shift", f"nonlinearity from the 3 sigma shift of Iin at most "
                    f"{SHIFT_NONLINEARITY_MAX_PCT:g} % of full scale",
                    ["corner", "shift sigma (uA)", "output error at the edge (uA)", "nonlinearity (%)"])
    for corner in all_corners:
        _, differential = standing_terms(corner)
        error = EDGE_INPUT_UA * 3 * differential / (2 * IB)
        ledger.rows.append([corner.name, differential, error, 100 * error / FULL_SCALE_UA])
    return judge(ledger, 3, SHIFT_NONLINEARITY_MAX_PCT, largest=True)


def area_ledger(offset):
    """Gate area of this sizing, scaled to what the offset ledger needs, against the area rows."""
    ledger = Ledger("gate area", f"gate area that the offset ledger needs under {AREA_MAX_UM2:g} um2",
                    ["group", "gate area (um2)"])
    groups = {}
    for part in design.DEVICES:
        groups[part.role] = groups.get(part.role, 0.0) + part.area
    ledger.rows = [[role, area] for role, area in sorted(groups.items())]
    total = sum(area for _, area in ledger.rows)
    ledger.rows.append(["all", total])

    # mismatch sigma falls as the square root of area, so a missed offset scales the floor up
    scale = max(1.0, (offset.worst / OFFSET_SIGMA_MAX_UA) ** 2)
    needed = total * scale
    ledger.rows.append(["needed by the offset ledger", needed])
    ledger.worst = needed
    ledger.worst_where = "all devices"
    ledger.passed = needed < AREA_MAX_UM2
    ledger.notes.append(f"the needed area is {needed / AREA_MAX_UM2:.2f} of the {AREA_MAX_UM2:g} um2 row "
                        f"and {needed / AREA_STRETCH_UM2:.2f} of the {AREA_STRETCH_UM2:g} um2 stretch row, "
                        "before any routing, rings or spacing")
    return ledger


def all_ledgers(table, limits):
    corner_list = [Corner(table, name, temp, vdd) for name, temp, vdd in corners(limits)]
    result = [
        headroom_ledger(corner_list),
        inversion_ledger(corner_list),
        body_ledger(corner_list),
        offset_ledger(corner_list),
        dead_zone_ledger(corner_list),
        pole_ledger(corner_list),
        supply_ledger(),
        shift_ledger(corner_list),
    ]
    offset = next(ledger for ledger in result if ledger.name == "offset")
    return result + [area_ledger(offset)]
