import math

from scipy.optimize import least_squares

from . import derivation, design
from .design import IB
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


def sizing_toml():
    lines = [f"# written by {GENERATOR}; make analysis rewrites it, so edit the analysis instead", ""]
    for part in design.DEVICES:
        lines += [
            f"[device.{part.name}]",
            f'kind = "{part.kind}"',
            f"w = {part.w:g}",
            f"l = {part.l:g}",
            "fingers = 1",
            f"units = {part.units}",
            f'role = "{part.role}"',
            f'where = "{part.where}"',
            "",
        ]
    return "\n".join(lines)


def mobility_fit(table_data, corner, length):
    """theta and kp of I = kp/2 (W/L) Vov^2 / (1 + theta Vov), fitted to the diode table."""
    record = at(table_data, corner, "nfet", length)
    points = sorted(record.vgs_per_square.items())

    def residual(params):
        vth, kp, theta = params
        errors = []
        for density, vgs in points:
            overdrive = max(vgs - vth, 1e-6)
            errors.append((kp / 2 * overdrive ** 2 / (1 + theta * overdrive) - density) / density)
        return errors

    fit = least_squares(residual, [record.vth, record.kp, 0.1], bounds=([0, 1, 0], [2, 2000, 5]))
    vth, kp, theta = fit.x
    return vth, kp, theta


def render(ledgers, table_data, limits):
    loop = design.device("m3a")
    lines = [f"<!-- written by {GENERATOR}; make analysis rewrites it -->", "", "# Hand analysis of the multiplier", ""]

    lines += [
        "The multiplier is two translinear squarers after the Radioengineering paper (Low Voltage High "
        "Performance CMOS Current Mode Four-Quadrant Analog Multiplier Circuit, sections 2.1 and 2.2), "
        "redrawn for sky130 on one 1.8 V supply. This report derives the squarer law, reads the device "
        "parameters of the kit at every corner, states the topology branch by branch and checks it against "
        "the design targets with one ledger for each hazard. The sizes are written to "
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

    vth, kp, theta = mobility_fit(table_data, "tt_27", loop.l)
    kn = kp * 1e-6 * loop.width / loop.l
    derived = derivation.mobility_term(theta, kn, IB * 1e-6)
    paper = derivation.paper_mobility_term(theta, kn, IB * 1e-6)
    lines += [
        "The first-order mobility term that sympy derives depends on Iin and vanishes at zero input and "
        "at the edge of conduction, so it does not agree with the constant of equation (16). It also does "
        "not cancel between the squarers, where the paper's section 2.3.2 expects it to, and it leaves a "
        "gain error and a cubic term in Iout.",
        "",
        f"A fit of I = kp/2 (W/L) Vov^2 / (1 + theta Vov), with theta held at zero or above, to the nfet "
        f"diode table at tt_27 and L = {loop.l:g} um gives vth = {vth:.3f} V, kp = {kp:.1f} uA/V^2 and "
        f"theta = {theta:.3f} 1/V.",
        "",
    ]
    if theta < 1e-3:
        lines += ["The long loop devices show no measurable mobility reduction over the table's currents, "
                  "so the term is below 0.01 nA at this sizing.", ""]
    else:
        lines += [f"With the loop devices (W/L = {loop.width / loop.l:g}, kn = {kn * 1e6:.1f} uA/V^2) the derived "
                  f"term is at most {abs(derived) * 1e9:.2f} nA in size, against {paper * 1e9:.2f} nA for the "
                  "paper's constant.", ""]

    lines += ["## Device parameters", "",
              "The values below come from the short ngspice runs of `lazcell.analysis.devices`, one deck for "
              "each corner and device type, with W/L = 4 devices at the lengths used. VGS is the diode voltage "
              "at 10 uA per square (VSG for the pfet).", ""]
    rows = []
    lengths = sorted({part.l for part in design.DEVICES})
    for corner in TABLE_CORNERS:
        for kind in ("nfet", "pfet"):
            for length in lengths:
                record = at(table_data, corner, kind, length)
                rows.append([corner, kind, length, record.vth, record.kp, record.lambda_,
                             record.cgg_per_um2, record.vgs_per_square[10.0]])
    lines += table(["corner", "device", "L (um)", "vth (V)", "kp (uA/V2)", "lambda (1/V)", "cgg (fF/um2)",
                    "VGS at 10 uA/sq (V)"], rows)
    lines.append("")

    lines += ["## Topology", "",
              "Each squarer is an up-down loop: the follower M1 and the diode M4 share the source node x1, "
              "and the follower M2 and the down device M3 share x2. Both followers carry IB and hold their "
              "sources through the feedback devices M5 and M6. M1 and M5 are shared by both loops, since x1 "
              "sits at the same level in both. The gate g of M1 and M3 is the ib pin itself, a replica of M1 "
              "over a triode level, so x1 sits at the level's voltage at every corner. M3's drain d3 takes "
              "the loop's free current through the pfet diode md, which a copy mc repeats into h, so the "
              "loop settles at I3 = IB - Iin + IO and I4 = IB + Iin + IO.",
              "",
              "The input pins are an nfet diode (ix) and a pfet diode (iy), each with a standing current of "
              f"{design.PIN_STANDING:g} uA. Their copies and one inversion each inject -Iin into d3 and +Iin "
              "into h. Both outputs carry a standing current of "
              f"{design.OUTPUT_STANDING:g} uA, which keeps md conducting at zero input and cancels at out, "
              "where squarer a's copy meets the inverted copy of squarer b.", ""]
    lines += table(["device", "type", "W (um)", "L (um)", "units", "role", "where"],
                   [[part.name, part.kind, part.width, part.l, part.units, part.role, part.where]
                    for part in design.DEVICES])
    lines.append("")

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

    missed = [ledger for ledger in ledgers if not ledger.passed]
    lines += ["## Misses", ""]
    if missed:
        lines += ["These ledgers miss their targets with the topology and sizes above. They stay missed "
                  "until the design changes, and no target is eased.", ""]
        lines += [f"- {ledger.name}: worst {_format(ledger.worst)} at {ledger.worst_where} ({ledger.target})"
                  for ledger in missed]
    else:
        lines.append("Every ledger meets its target.")
    lines.append("")
    return "\n".join(lines)
