import textwrap

from scipy.optimize import least_squares

from . import derivation, design
from .budget import BUDGET_PCT, COARSE, SAMPLES
from .design import IB_LOOP, STANDING
from .devices import at

GENERATOR = "python -m lazcell.analysis"
TABLE_CORNERS = ("tt_27", "ss_m40", "ff_m40", "ss_125", "sf_125", "ff_125")


def _format(value):
    if isinstance(value, float):
        if value == 0 or 1e-3 <= abs(value) < 1e5:
            return f"{value:.3f}"
        return f"{value:.3e}"
    return str(value)


def table(columns, rows):
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    lines += ["| " + " | ".join(_format(item) for item in row) + " |" for row in rows]
    return lines


# what the drawn DACs deliver where it differs from the ledger's sizing, from a run of the schematic
AS_DRAWN = {
    "trim_out": "as drawn, trim_out's bits hang on the same fine and coarse gate lines (ntf, ntc) as the other "
                "three trims, so its step is theirs and not the 0.02 uA that the mismatch ledger sized: 5.12 nA "
                "of Iout a step, and +0.588 and -0.598 uA at full code, from operating points at tt_27 with zero "
                "inputs and one bit set at a time on the schematic of commit 658349e (the fine bits keep their "
                "relative weights, and each coarse bit gives 30.5 of its 32 steps). That short range is part of "
                "the offset miss that signoff/pending lists.",
}


def sizing_toml(trims, devices=None):
    lines = [f"# written by {GENERATOR}; make analysis rewrites it, so edit the analysis instead", ""]
    for part in list(devices or design.DEVICES) + design.trim_devices(trims):
        lines += [
            f"[device.{part.name}]",
            f'kind = "{part.kind}"',
            f"w = {part.w:g}",
            f"l = {part.l:g}",
            "fingers = 1",
            f"units = {part.units}",
            f'role = "{part.role}"',
            f'drain = "{part.drain}"',
            f'gate = "{part.gate}"',
            f'source = "{part.source}"',
            f'where = "{part.where}"',
            "",
        ]
    for size in ("dac", "dac_coarse", "dac_sink", "dac_switch", "dac_logic"):
        kind, w, l = design.SIZES[size]
        lines += [f"[unit.{size}]", f'kind = "{kind}"', f"w = {w:g}", f"l = {l:g}", ""]
    for trim in trims:
        if trim.name in AS_DRAWN:
            lines += textwrap.wrap(AS_DRAWN[trim.name], 100, initial_indent="# ", subsequent_indent="# ")
        lines += [
            f"[trim.{trim.name}]",
            f"bits = {trim.bits}",
            f"step = {trim.step_ua:g}",
            f'unit = "{trim.unit}"',
            f"weights = [{', '.join(str(weight) for weight in trim.weights)}]",
            f"kinds = [{', '.join(f'{chr(34)}{kind}{chr(34)}' for kind in trim.kinds)}]",
            f"coarse_steps = {COARSE}",
            f"signed = {'true' if trim.signed else 'false'}",
            f"full_ua = {trim.full_ua:g}",
            f"gate_um2 = {trim.gate_um2:.1f}",
            f'where = "{trim.where}"',
            "",
        ]
    return "\n".join(lines)


def mobility_fit(table_data, corner, part):
    """theta and kp of I = kp/2 (W/L) Vov^2 / (1 + theta Vov), fitted to one unit's diode table."""
    record = at(table_data, corner, part)
    ratio = part.w / part.l
    points = [(current / ratio, vgs) for current, vgs in sorted(record.vgs_table.items())
              if current / ratio >= 1.0]

    def residual(params):
        vth, kp, theta = params
        errors = []
        for density, vgs in points:
            overdrive = max(vgs - vth, 1e-6)
            errors.append((kp / 2 * overdrive ** 2 / (1 + theta * overdrive) - density) / density)
        return errors

    fit = least_squares(residual, [record.vth, record.kp, 0.1], bounds=([0, 1, 0], [2, 2000, 5]))
    return fit.x


# matched pairs whose error reaches a squarer's Iin, its gain or out: (reference, copies, what it moves)
PAIRS = [
    ("mr", "mrc", "every DC current, so the loops' bias and with it the gain"),
    ("mrp", "pf1a, pf2a, pf1b, pf2b", "each loop's bias, so its gain and its standing output"),
    ("mrp", "pfha, pfda, pfhb, pfdb", "each squarer's standing output, and its Iin through the difference of h and d3"),
    ("m1a, m2a", "m3a, m4a (and squarer b's)", "the loop's offset, so the standing output and the gain"),
    ("mda", "mca", "squarer a's Iin, by half the closure current's error"),
    ("mdb", "mcb", "squarer b's Iin"),
    ("mda", "moa", "out, through path a's gain and standing"),
    ("mdb", "mob", "out, through path b's gain and standing"),
    ("ni", "nic", "out, through path b's gain and standing"),
    ("ndx, ndy", "ndix, ndcx0, ndcx1 (and y)", "both squarers' Iin, the pull half"),
    ("mpnx, mpny", "mpcx0, mpcx1 (and y)", "both squarers' Iin, the inverted pull half"),
    ("pfx, pfy", "pfix, pfcx0, pfcx1 (and y)", "both squarers' Iin, the push half with the FVF bias"),
    ("nwx, nwy", "nwix, nwcx0, nwcx1 (and y)", "both squarers' Iin, where the FVF bias is removed"),
    ("mnpx, mnpy", "mncx0, mncx1 (and y)", "both squarers' Iin, the inverted push half"),
]

CHECKS = [
    "Three ledger figures are compared with ngspice runs of the same devices, typed out from the sizing "
    "table by `tests/test_analysis.py`. The squarer law at |Iin| = 5 uA is held within 10 % of a dc sweep "
    "of squarer a with ideal injection at tt_27. The inverter node's pole is held within 0.6 to 1.4 times "
    "the frequency where that node's impedance falls 3 dB in an ac run of the block at ss_125. The delays "
    "of the two output paths and their difference are held within 25 % of an ac run of the output paths "
    "alone at sf_125 and fs_125. The pole test prints the same comparison for the pin ix and for h and d3, "
    "which sit inside the closure loop and which the ledger takes without the loop's feedback.",
    "The mismatch ledgers are compared with Monte Carlo runs of the kit by `tests/test_mismatch_sim.py`. "
    "The calibration is held within 0.7 to 1.4 times the spread of 48 samples of one nfet mirror (ni into "
    "nic) and one pfet mirror (mda into moa) at tt_27, with another seed than the calibration's. The "
    "untrimmed sigma of squarer a's Iin error is held within 0.6 to 1.6 times that of 20 fixed-seed runs of "
    "the whole block at zero input. Four fixed-seed samples and one run without mismatch are trimmed at 27 C "
    "by the plan's search, with ideal current sources in place of the DACs, and swept over the grid at "
    "ss_125; the median nonlinearity of the samples is held within half and twice the ledger's median, and "
    "the run without mismatch below the ledger's worst sample.",
]

TOPOLOGY = [
    "Both squarers run at half scale. Each loop carries IB/2 = 5 uA in M3 and M4 at zero input and "
    "takes half the input current, (Ix + Iy)/2 for squarer a and (Ix - Iy)/2 for squarer b, so each "
    "squarer gives IO = Iin^2/(2 IB) and the output paths restore the factor 2. Half scale was chosen "
    "with the supply ledger: the same design at full scale carries about 150 uA at the grid's corner "
    "before the trims, against 120 uA here. The cost is that an error in a squarer's Iin counts twice at "
    "out, which the mismatch ledgers show.",
    "The loop is the up-down loop of the paper. M1 and M4 share the source node x1, and M2 and M3 share "
    "x2, so each pair sees one source-bulk voltage. The followers M1 and M2 are two loop units each at "
    "IB/4 and M3 and M4 are four units, so the loop's bias is IB/2 with every device at one current "
    "density at zero input. Each follower is held by a flipped voltage follower whose feedback device "
    "(M5, M6) takes its gate from the follower's drain through an nfet level shift (M7, M8), which keeps "
    "the follower saturated hot. An nfet gate capacitor in inversion at each follower's drain (C1, C2) "
    "sets the dominant pole of that loop below the level shift's pole; its channel goes to vss through a "
    "triode nfet (r1, r2, gate at vdd), whose resistance adds a zero to the loop and flattens the "
    "follower's closed-loop response. A third, smaller capacitor at h (C3) makes h the dominant pole of "
    "the closure loop, so that its crossing lies below the follower loops'. The closure loop's gain "
    "gm3/gm4 is 1 at zero input and rises as Iin falls (closure b in the loop ledger, at Iin = -2.5 uA), "
    "most where a squarer takes the whole input, and there the follower and closure loops act together; "
    "the loop ledger holds each loop alone and cannot show whether the block settles, which the settle "
    "bench judges, over mismatch as well. The gate g of M1 and M3 is a "
    "narrow diode at IB/4, so x1 sits at the difference of two overdrives and follows the loop's "
    "overdrive over temperature.",
    "Every current of the order of IB comes from one reference. The ib pin is a diode of eight units, "
    "one unit of which feeds a cascoded pfet reference diode, and every DC feed is a whole number of pfet "
    "units at IB/8. The feeds of h and d3 are cascoded to the reference's drain voltage, and the "
    "followers' feeds sit close to it.",
    "Each squarer closes its loop through a pfet diode md at d3, which takes IO plus a standing current "
    f"of {STANDING:g} uA, and its copy mc into h. The standing current keeps md conducting at zero input "
    "and cancels at out. Squarer a's output is a copy of md at twice its current, which sources into out "
    "through a pfet cascode whose pole matches the inverter's. Squarer b's output is a full copy into "
    "the 2:1 nfet inverter, which sinks twice that current from out, so out carries 2 (IO_a - IO_b).",
    "Each input pin is held by an nfet translinear pair. The pull half is a cascoded diode at the pin and "
    "the push half an nfet from the folding node q, whose gate sits one replica stack above ground, so "
    f"both halves carry {design.QUIESCENT:g} uA at zero input. The push half is folded through a pfet FVF "
    "at q. Half copies of the two halves and of their inversions inject +Iin/2 into h and -Iin/2 into d3 "
    "of each squarer, so that every node gets a source and a sink and no standing current. Every copy is "
    "cascoded to its reference's drain voltage, and the FVF bias that each pfet copy carries is removed "
    "by one reference unit.",
    "The four trims are DACs of one pfet unit in weak inversion, sized by the mismatch ledger. A fine "
    "unit carries one step and a coarse unit, the same device on its own gate line, sixteen steps. The "
    "search measures every bit's weight at 27 C, so the bits need not be binary, only free of gaps: each "
    "bit is the largest whole number of units that stays within one step of the sum of the bits below it "
    "at three sigma of their mismatch, which makes the radix fall below two where the units match poorly. "
    "Every trim sums its set bits at one node and carries a sign bit that sends the sum into one of two "
    "nfet diodes. trim_a and trim_b copy that current into h of their squarer and take the same from d3, "
    "or the reverse with the sign set, so that the current into the squarer stays; trim_bal copies it into "
    "squarer b's loop bias and both its feeds, so that the gain moves and the standing output stays, or "
    "takes it from them; and trim_out sources it into out or sinks it through the second diode.",
]


# branches that double at full scale
SCALED = ("pf1", "pf2", "pfh", "pfd", "md", "mc", "moa", "mob", "pfi", "pfc", "mpn", "mpc")


def scale_supplies():
    """Worst supply over the grid at half scale, and with every scaled branch doubled."""
    half = full = 0.0
    for ix in design.GRID:
        for iy in design.GRID:
            branches = design.supply_branches(ix, iy)
            half = max(half, sum(branches.values()))
            full = max(full, sum(value * (2 if name.rstrip("abxy") in SCALED else 1)
                                 for name, value in branches.items()))
    return half, full


def calibration_section(calibrations):
    lines = ["## Mismatch calibration", "",
             "Each matched unit size is calibrated against the kit's Monte Carlo at tt_27 (the `_mm` library "
             "sections, fixed seed), with 100 diode and copy pairs at the unit's design current and at four "
             "times it (80 and 320 nA for the DAC unit). The spread of the copies is fitted to sigma^2 = 2 "
             "((gm/ID AVT)^2 + Abeta^2)/(W L) with gm/ID from the device table, once for each size and once "
             "for the type. A device takes its own size's pair of coefficients and draws a threshold and a "
             "current-factor deviation from them.", ""]
    rows = []
    for device, calibration in sorted(calibrations.items()):
        rows.append([device, "all sizes", calibration.avt, calibration.abeta])
        for key, (avt, abeta) in sorted(calibration.sizes.items()):
            rows.append([device, key, avt, abeta])
    lines += table(["type", "size", "AVT (mV um)", "Abeta (% um)"], rows)
    lines += ["", "The pair sets, with the measured sigma of a copy against its diode and the fit's:", ""]
    rows = [[key, current, ratio, 100 * measured, 100 * fitted]
            for calibration in calibrations.values() for key, current, ratio, measured, fitted in calibration.points]
    lines += table(["size", "current (uA)", "gm/ID (1/V)", "measured sigma (%)", "fitted sigma (%)"], rows)
    lines.append("")
    return lines


def render(ledgers, table_data, limits, attempts=(), calibrations=None, trims=()):
    loop = design.device("m3a")
    lines = [f"<!-- written by {GENERATOR}; make analysis rewrites it -->", "", "# Hand analysis of the multiplier", ""]
    lines += [
        "The multiplier is two translinear squarers after the Radioengineering paper (Low Voltage High "
        "Performance CMOS Current Mode Four-Quadrant Analog Multiplier Circuit, sections 2.1 and 2.2), "
        "redrawn for sky130 on one 1.8 V supply. This report derives the squarer law, reads the parameters "
        "of every unit device of the kit at every corner, states the topology and checks it against the "
        "design targets with one ledger for each hazard. The sizes are written to "
        "`design/multiplier/sizing.toml`.",
        "",
        "## Derivation",
        "",
        "Every step below was done with sympy. Equation numbers are the paper's.",
        "",
    ]
    for label, text in derivation.steps():
        lines.append(f"- {label}: `{text}`")
    lines.append("")

    vth, kp, theta = mobility_fit(table_data, "tt_27", loop)
    kn = kp * 1e-6 * loop.width / loop.l
    derived = derivation.mobility_term(theta, kn, IB_LOOP * 1e-6)
    paper = derivation.paper_mobility_term(theta, kn, IB_LOOP * 1e-6)
    lines += [
        "The first-order mobility term that sympy derives depends on Iin and vanishes at zero input and at "
        "the edge of conduction, so it does not agree with the constant of equation (16). It does not "
        "cancel between the squarers either, where the paper's section 2.3.2 expects it to, and it leaves a "
        "gain error and a cubic term in Iout.",
        "",
        f"A fit of I = kp/2 (W/L) Vov^2 / (1 + theta Vov) to the loop unit's diode table at tt_27, over "
        f"densities of 1 uA per square and more, gives vth = {vth:.3f} V, kp = {kp:.1f} uA/V^2 and theta = "
        f"{theta:.3f} 1/V. With the loop's M3 (W/L = {loop.width / loop.l:g}, kn = {kn * 1e6:.1f} uA/V^2) at "
        f"IB/2 the derived term is at most {abs(derived) * 1e9:.2f} nA in size, against {paper * 1e9:.2f} nA "
        "for the paper's constant.",
        "",
    ]

    lines += ["## Device parameters", "",
              "The values below come from the short ngspice runs of `lazcell.analysis.devices`, one deck for "
              "each corner and device type, holding every unit size that the block uses. VGS is the diode "
              "voltage of one unit at 2.5 uA (VSG for the pfet), and kp is per square.", ""]
    rows = []
    sizes = sorted({(part.kind, part.w, part.l) for part in design.DEVICES})
    for corner in TABLE_CORNERS:
        for size in sizes:
            record = at(table_data, corner, size)
            rows.append([corner, size[0], size[1], size[2], record.vth, record.kp, record.lambda_,
                         record.cgg_per_um2, record.vgs(2.5)])
    lines += table(["corner", "device", "W (um)", "L (um)", "vth (V)", "kp (uA/V2)", "lambda (1/V)",
                    "cgg (fF/um2)", "VGS at 2.5 uA (V)"], rows)
    lines.append("")

    lines += ["## Topology", ""]
    half, full = scale_supplies()
    for paragraph in TOPOLOGY:
        lines += [paragraph.format(half=half, full=full), ""]
    lines += table(["device", "type", "W (um)", "L (um)", "units", "role", "drain", "gate", "source", "where"],
                   [[part.name, part.kind, part.w, part.l, part.units, part.role, part.drain, part.gate,
                     part.source, part.where] for part in design.DEVICES])
    lines += ["", "Every matched pair whose error reaches a squarer's Iin, its gain or out:", ""]
    lines += table(["reference", "copies", "what its error moves"], [list(pair) for pair in PAIRS])
    lines += ["", "The trims, sized by the mismatch ledger:", ""]
    lines += table(["trim", "bits", "step", "unit", "bit weights (steps)", "full current (uA)",
                    "gate area (um2)", "where"],
                   [[trim.name, trim.bits, trim.step_ua, trim.unit, " ".join(str(weight) for weight in trim.weights),
                     trim.full_ua, trim.gate_um2, trim.where] for trim in trims])
    lines += ["", *(f"{note[0].upper()}{note[1:]}" for note in AS_DRAWN.values()), ""]
    lines += calibration_section(calibrations)

    lines += ["## Ledgers", ""]
    summary = [[ledger.name, ledger.target, ledger.worst, ledger.worst_where, "met" if ledger.passed else "missed"]
               for ledger in ledgers]
    lines += table(["ledger", "target", "worst", "where", "verdict"], summary)
    lines.append("")
    for ledger in ledgers:
        lines += [f"### {ledger.name.capitalize()}", "", f"Target: {ledger.target}. Verdict: "
                  f"{'met' if ledger.passed else 'missed'}, worst {_format(ledger.worst)} at {ledger.worst_where}.", ""]
        lines += table(ledger.columns, ledger.rows)
        lines.append("")
        for note in ledger.notes:
            lines += [note[0].upper() + note[1:] + ".", ""]

    lines += ["## Checks against ngspice", ""]
    for paragraph in CHECKS:
        lines += [paragraph, ""]

    if attempts:
        lines += ["## Attempts", "",
                  "Each attempt below changes the chosen sizes in one way and runs every ledger again. The "
                  "table gives each ledger's worst figure, with the chosen sizes first, and a star marks a "
                  "ledger that the attempt meets.", ""]
        names = [ledger.name for ledger in ledgers]
        rows = [["chosen sizes", "", *[_mark(ledger) for ledger in ledgers]]]
        for title, change, results in attempts:
            rows.append([title, change, *[_mark(ledger) for ledger in results]])
        lines += table(["attempt", "change", *names], rows)
        lines.append("")

    lines += budget_section(ledgers, attempts)

    missed = [ledger for ledger in ledgers if not ledger.passed]
    lines += ["## Misses", ""]
    if missed:
        lines += ["These ledgers miss their targets with the topology and sizes above. They stay missed until "
                  "the design changes, and no target is eased.", ""]
        lines += [f"- {ledger.name}: worst {_format(ledger.worst)} at {ledger.worst_where} ({ledger.target})"
                  for ledger in missed]
    else:
        lines.append("Every ledger meets its target.")
    lines.append("")
    return "\n".join(lines)


def budget_section(ledgers, attempts):
    """What the budget of the nonlinearity over mismatch shows, written from the ledgers."""
    found = {ledger.name: ledger for ledger in ledgers}
    nonlinearity = found["nonlinearity over mismatch"]
    residual = found["trim residual"]
    worst = next(row for row in nonlinearity.rows if row[0] == nonlinearity.worst_where)
    best_title, best = None, None
    for title, _, results in attempts:
        figure = next(ledger for ledger in results if ledger.name == nonlinearity.name)
        if best is None or figure.worst < best.worst:
            best_title, best = title, figure
    lines = ["## Budget of the nonlinearity over mismatch", ""]
    text = (f"The budget does not close. With the chosen sizes the worst of {len(nonlinearity.rows) * SAMPLES} runs is "
            f"{nonlinearity.worst:.2f} % at {nonlinearity.worst_where}, against {BUDGET_PCT:g} %. There the core's "
            f"systematic share is {worst[1]:.2f} %, its random share {worst[2]:.2f} % and the input path's "
            f"{worst[3]:.2f} %, so the random parts are cut first. Both grow with the copies' mismatch and not "
            "with any constant that a trim can null: a copy's error changes with its current, which in the "
            "class-AB stage swings from its quiescent to several times it, and the error of the closure copy "
            "multiplies IO, which leaves a cubic term. The copy error at the grid's edges reaches "
            f"{residual.worst:.0f} nA of Iin at {residual.worst_where}, and each 10 nA of Iin error is 0.4 % of "
            "full scale at half scale.")
    if best is not None:
        text += (f" The best attempt, {best_title}, brings the worst run to {best.worst:.2f} % at "
                 f"{best.worst_where}, and its poles ledger shows the cost. No attempt reaches the budget, and "
                 "the chosen sizes keep the bandwidth, since the input units set the pole of the pins and the "
                 "closure units that of d3.")
    lines += [text, ""]
    return lines


def _mark(ledger):
    return f"{_format(ledger.worst)}{' *' if ledger.passed else ''}"
