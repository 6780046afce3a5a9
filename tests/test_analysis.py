import math
import tomllib
from pathlib import Path

import numpy
import pytest

from lazcell.analysis import __main__ as analysis
from lazcell.analysis import budget, design, devices, ledgers, mismatch, netlist
from lazcell.analysis.design import IB_LOOP, RESTORE, STANDING, UNIT
from lazcell.analysis.ledgers import Ledger, LedgerError, judge, judge_range, pick_worst

from conftest import flat, run_deck

LIMITS = "signoff/multiplier.limits.toml"


@pytest.fixture(scope="module")
def table():
    return devices.extract(design.all_parts(), LIMITS, "build")


def corner_list(table, dropped=None):
    limits = tomllib.loads(Path(LIMITS).read_text())
    return [ledgers.Corner(table, name, temp, vdd) for name, temp, vdd in ledgers.corners(limits)
            if name != dropped]


def corner_of(table, name):
    return next(corner for corner in corner_list(table) if corner.name == name)


@pytest.fixture(scope="module")
def calibrations(table):
    return mismatch.calibrate(table, design.all_parts(), LIMITS, "build")


@pytest.fixture(scope="module")
def evaluated(table, calibrations):
    limits = tomllib.loads(Path(LIMITS).read_text())
    return analysis.evaluate(table, limits, calibrations, design.DEVICES, analysis.footprints("build/footprints"))


@pytest.fixture(scope="module")
def results(evaluated):
    return {ledger.name: ledger for ledger in evaluated[0]}


@pytest.fixture(scope="module")
def trims(evaluated):
    return evaluated[1]


# committed files

def test_fresh_run_equals_committed(tmp_path):
    analysis.run(tmp_path / "design", tmp_path / "doc", "build", LIMITS)
    assert (tmp_path / "design" / "sizing.toml").read_text() == Path("design/multiplier/sizing.toml").read_text()
    assert (tmp_path / "doc" / "hand-analysis.md").read_text() == Path("doc/hand-analysis.md").read_text()


def test_files_name_their_generator():
    assert "python -m lazcell.analysis" in Path("design/multiplier/sizing.toml").read_text().splitlines()[0]
    assert "python -m lazcell.analysis" in Path("doc/hand-analysis.md").read_text().splitlines()[0]


def test_sizing_lists_every_device_and_trim():
    sizing = tomllib.loads(Path("design/multiplier/sizing.toml").read_text())
    trims = [design.Trim(name, entry["bits"], entry["step"], entry["unit"], entry["full_ua"], entry["gate_um2"],
                         entry["where"], tuple(entry["weights"]), tuple(entry["kinds"]), entry["signed"])
             for name, entry in sizing["trim"].items()]
    drawn = list(design.DEVICES) + design.trim_devices(trims)
    assert sorted(sizing["device"]) == sorted(part.name for part in drawn)
    for entry in sizing["device"].values():
        assert {"kind", "w", "l", "fingers", "units", "drain", "gate", "source"} <= set(entry)
    assert sorted(sizing["trim"]) == ["trim_a", "trim_b", "trim_bal", "trim_out"]


def test_every_net_has_a_driver_and_a_load():
    nets = {}
    for part in design.DEVICES:
        for terminal in (part.drain, part.gate, part.source):
            nets[terminal] = nets.get(terminal, 0) + 1
    lonely = sorted(net for net, count in nets.items() if count < 2 and net not in netlist.PORTS)
    assert not lonely, f"nets with one connection: {lonely}"


def test_matched_devices_share_one_unit():
    assert {design.device(name).size for name in ("m1a", "m2a", "m3a", "m4a", "m1b", "m4b")} == {"loop"}
    assert design.device("moa").units == RESTORE * design.device("mda").units
    assert design.device("nic").units == RESTORE * design.device("ni").units
    assert design.device("mob").units == design.device("mdb").units


# verdicts at the limit

def ledger_of(values):
    ledger = Ledger("test", "target", ["where", "value"])
    ledger.rows = [[f"row{index}", value] for index, value in enumerate(values)]
    return ledger


def test_least_limit_edges():
    assert judge(ledger_of([0.0501, 0.2]), 1, 0.05).passed
    assert not judge(ledger_of([0.0499, 0.2]), 1, 0.05).passed


def test_greatest_limit_edges():
    assert judge(ledger_of([134.9, 10]), 1, 135, largest=True, inclusive=False).passed
    assert not judge(ledger_of([135.1, 10]), 1, 135, largest=True, inclusive=False).passed
    assert not judge(ledger_of([135.0, 10]), 1, 135, largest=True, inclusive=False).passed


@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_inclusive_edges(reverse):
    def passed(value):
        values = [value, 10.0][::-1] if reverse else [value, 10.0]
        return judge(ledger_of(values), 1, 135, largest=True).passed

    assert passed(134.9)
    assert passed(135.0)
    assert not passed(135.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_exclusive_edges(reverse):
    def passed(value):
        values = [value, 1.0][::-1] if reverse else [value, 1.0]
        return judge(ledger_of(values), 1, 0.0, inclusive=False).passed

    assert passed(0.001)
    assert not passed(0.0)
    assert not passed(-0.001)


@pytest.mark.parametrize("reverse", [False, True])
def test_range_edges(reverse):
    def verdict(value):
        values = [value, 1.0][::-1] if reverse else [value, 1.0]
        return judge_range(ledger_of(values), 1, 0.94, 1.06)

    assert verdict(1.059).passed and verdict(0.941).passed
    assert not verdict(1.061).passed and not verdict(0.939).passed
    assert verdict(1.061).worst == 1.061 and verdict(0.939).worst == 0.939


@pytest.mark.parametrize("largest", [False, True])
def test_worst_in_both_orders(largest):
    forward = pick_worst([["a", 1.0], ["b", 2.0]], 1, largest)
    backward = pick_worst([["b", 2.0], ["a", 1.0]], 1, largest)
    assert forward == backward == (["b", 2.0] if largest else ["a", 1.0])


@pytest.mark.parametrize("first", [False, True])
@pytest.mark.parametrize("largest", [False, True])
@pytest.mark.parametrize("bad", [float("nan"), None, "x"])
def test_unjudgeable_value_fails(bad, largest, first):
    values = [bad, 0.2, 0.3] if first else [0.2, bad, 0.3]
    with pytest.raises(LedgerError):
        judge(ledger_of(values), 1, 0.05, largest=largest)
    with pytest.raises(LedgerError):
        judge_range(ledger_of(values), 1, 0.0, 1.0)


def test_empty_ledger_fails():
    with pytest.raises(LedgerError):
        judge(ledger_of([]), 1, 0.05)
    with pytest.raises(LedgerError):
        judge_range(ledger_of([]), 1, 0.0, 1.0)


def test_supply_picks_the_worst_grid_point():
    trims = [design.Trim("trim_x", 4, 0.01, "uA", 2.5, 1.0, "test trim")]
    supply = ledgers.supply_ledger(trims)
    worst = max(sum(design.supply_branches(ix, iy, trims).values()) for ix in design.GRID for iy in design.GRID)
    assert supply.worst == worst
    # the trim's full current and the DACs' gate lines, one reference unit and a sixteenth
    assert supply.worst == pytest.approx(ledgers.supply_ledger(()).worst + 2.5 + design.UNIT * 17 / 16)


def test_edge_of_conduction():
    assert design.loop_currents(2 * IB_LOOP)["m3"] == 0.0
    assert design.loop_currents(-2 * IB_LOOP)["m4"] == 0.0
    with pytest.raises(ValueError, match="out of range"):
        design.loop_currents(2 * IB_LOOP + 0.01)


@pytest.mark.parametrize("current", [-5.0, -0.5, 0.0, 2.0, 5.0])
def test_class_ab_halves(current):
    pull, push = design.class_ab(current)
    assert pull - push == pytest.approx(current)
    assert math.sqrt(pull) + math.sqrt(push) == pytest.approx(2 * math.sqrt(design.QUIESCENT))


# missing or garbled inputs

def test_missing_limits_fail(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        analysis.run(tmp_path, tmp_path, "build", tmp_path / "absent.toml")


def test_garbled_parameter_table_fails(tmp_path, table):
    cache = tmp_path / "devices.json"
    cache.write_text(Path("build/analysis/devices.json").read_text().replace('"kp"', '"kq"', 1))
    with pytest.raises(devices.DeviceError):
        devices.load(cache)


def test_corner_missing_from_table_fails(table):
    limits = tomllib.loads(Path(LIMITS).read_text())
    trimmed = {name: value for name, value in table.items() if name != "ff_m40"}
    with pytest.raises(devices.DeviceError):
        ledgers.all_ledgers(trimmed, limits, design.DEVICES, lambda part: 1.0)


def test_area_needs_footprints(table):
    with pytest.raises(LedgerError, match="footprint"):
        ledgers.area_ledger(design.DEVICES, None)


@pytest.mark.parametrize("ledger, dropped", [
    (ledgers.pole_ledger, "ss_125"),
    (ledgers.pole_ledger, "sf_125"),
])
def test_ledger_corner_missing_from_limits_fails(table, ledger, dropped):
    ledger(corner_list(table))
    with pytest.raises(LedgerError, match="missing"):
        ledger(corner_list(table, dropped))


# hand calculations from the device table's own records

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
SLOPE = 1.3

# kinds whose hand figure disagrees with the ledger, with the reason
MISSES = {}


def thermal(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def unit(table, corner, name):
    return devices.at(table, corner, design.device(name))


def gm(table, corner, name, current):
    """gm in S of a device at a total current, from two points of its diode curve."""
    part = design.device(name)
    record = unit(table, corner, name)
    per_unit = current / part.units
    step = 0.05 * per_unit
    return part.units * 2 * step * 1e-6 / (record.vgs(per_unit + step) - record.vgs(per_unit - step))


def row_of(ledger, *keys):
    [row] = [row for row in ledger.rows if row[:len(keys)] == list(keys)]
    return row


def headroom_by_hand(table, results, calibrations, trims):
    # the cascode of d3's feed at ff_125 and zero input: its source sits one VSG (with the well's pull)
    # above vcp, d3 one closure VSG below vdd, and it saturates at its overdrive over 1.2
    corner = "ff_125"
    vdd = 1.8
    vcp = vdd - unit(table, corner, "mvcp").vgs(UNIT)
    cascode = unit(table, corner, "kfda")
    source = vcp + cascode.vgs(UNIT)
    source = vcp + cascode.vgs(UNIT) + cascode.body(vdd - source)
    d3 = vdd - unit(table, corner, "mda").vgs(STANDING)
    margin = source - d3 - max((cascode.vgs(UNIT) - cascode.vth) / 1.2, 3 * thermal(125))
    figure = ledgers.headroom(corner_of(table, corner), 0.0, 0.0)["kfda"]
    return figure, margin, 0.02


def inversion_by_hand(table, results, calibrations, trims):
    # m3a at the edge, I3 = IB/2 - Iin + Iin^2/(2 IB), against the specific current 2 n kp W/L UT^2
    part = design.device("m3a")
    edge = design.INPUT_RANGE
    current = IB_LOOP - edge + edge ** 2 / (4 * IB_LOOP)
    specific = 2 * SLOPE * unit(table, "tt_27", "m3a").kp * part.width / part.l * thermal(27) ** 2
    return row_of(results["inversion"], "tt_27", "m3a")[3], current / specific, 0.05


def law_by_hand(table, results, calibrations, trims):
    # the square law of equation (11) at the edge: IO = Iin^2/(4 IB/2), which the loop must give within 15 %
    row = row_of(results["square law"], "tt_27")
    return row[1], design.INPUT_RANGE ** 2 / (4 * IB_LOOP), 0.15 * row[3]


def gain_by_hand(table, results, calibrations, trims):
    # out = 2 (IO_a - IO_b) with IO = ((Ix + Iy)/2)^2/(2 IB) gives exactly Ix Iy/IB, so every quadrant
    # gain must be one within 15 % at the cold typical corner
    row = row_of(results["gain over temperature"], "tt_m40")
    return sum(row[1:5]) / 4, 1.0, 0.15


def feedthrough_by_hand(table, results, calibrations, trims):
    # Iin error of squarer a at tt_27 and zero input: its copy mc into h works at VSD = vdd - h while
    # the diode md sits at its own VSG, so mc gives lambda times the difference more, and half of that
    # extra current shifts Iin. The feeds of h and d3 share one cascode level and leave nothing.
    corner = corner_of(table, "tt_27")
    v, _ = ledgers.levels(corner, 0.0, 0.0)
    closure = unit(table, "tt_27", "mda")
    extra = closure.lambda_ * ((1.8 - v["ha"]) - closure.vgs(STANDING)) * STANDING
    return row_of(results["linear feedthrough"], "tt_27")[1], extra / 2, 0.002


def copy_sigma(table, calibrations, name, current, corner="tt_27"):
    """Relative current sigma of one device alone, from its size's calibrated coefficients."""
    part = design.device(name)
    avt, abeta = calibrations[part.kind].coefficients(devices.size_key(part.kind, part.w, part.l))
    ratio = gm(table, corner, name, current) / (current * 1e-6)
    return math.sqrt((ratio * avt * 1e-3) ** 2 + (abeta * 1e-2) ** 2) / math.sqrt(part.area)


def pairs_by_hand(table, results, calibrations, trims):
    # mob alone moves out by twice its error on the standing current of squarer b
    hand = 1e3 * RESTORE * STANDING * copy_sigma(table, calibrations, "mob", STANDING)
    return row_of(results["mismatch pairs"], "mob")[6], hand, 0.08 * hand


def untrimmed_by_hand(table, results, calibrations, trims):
    # the squarers' gain ratio at tt_27: the output copies and their diodes, the followers' feeds over the
    # loop bias, and the loop thresholds through the followers' gm over the bias
    output = {"moa": 2 * STANDING, "mda": STANDING, "mob": STANDING, "mdb": STANDING, "nic": 2 * STANDING,
              "ni": STANDING}
    variance = sum(copy_sigma(table, calibrations, name, current) ** 2 for name, current in output.items())
    half = IB_LOOP / 2
    for name in ("pf1a", "pf2a", "pf1b", "pf2b"):
        variance += (half / IB_LOOP * copy_sigma(table, calibrations, name, half)) ** 2
    loop_gm = gm(table, "tt_27", "m1a", half) * 1e6
    for tag in "ab":
        for index in range(1, 5):
            part = design.device(f"m{index}{tag}")
            avt, abeta = calibrations["nfet"].coefficients(devices.size_key("nfet", part.w, part.l))
            variance += (loop_gm * avt * 1e-3 / math.sqrt(part.area) / IB_LOOP) ** 2
            variance += (abeta * 1e-2 / math.sqrt(part.area) / 2) ** 2
    hand = 100 * math.sqrt(variance)
    return row_of(results["untrimmed mismatch"], "tt_27")[6], hand, 0.12 * hand


def trims_by_hand(table, results, calibrations, trims):
    # trim_out nulls Iout at zero input, so its sigma is the untrimmed sigma of Iout there (worst process
    # against the typical corner)
    hand = row_of(results["untrimmed mismatch"], "tt_27")[1]
    return row_of(results["trims"], "trim_out")[2], hand, 0.15 * hand


def residual_by_hand(table, results, calibrations, trims):
    # half the input trims' step; the residual itself is held against trimmed runs in tests/test_mismatch_sim.py
    return row_of(results["trim residual"], "ss_125")[4], 1e3 * budget.STEPS["a"] / 2, 1e-9


def offset_by_hand(table, results, calibrations, trims):
    # at tt_27 the search nulls Iout at zero input to within the offset trim's step, which leaves a
    # uniform error of step/sqrt(12)
    hand = budget.STEPS["out"] / math.sqrt(12)
    return row_of(results["offset"], "tt_27")[2], hand, 0.25 * hand


def budget_by_hand(table, results, calibrations, trims):
    # half steps of both input trims and of the balance trim: T Iy/5 + D (Ix^2 + Iy^2)/200 after the fit,
    # T + D/4 at the grid's corner
    step = budget.STEPS["a"] / 2
    return row_of(results["nonlinearity over mismatch"], "tt_27")[4], 100 * (step + step / 4) / 2.5, 1e-3


def dead_zone_by_hand(table, results, calibrations, trims):
    # least output = standing + systematic + random - DACs, with the row's own terms
    row = row_of(results["dead zone"], "tt_27", "a")
    return row[6], STANDING + row[3] + row[4] - row[5], 1e-9


def pole_by_hand(table, results, calibrations, trims):
    # the inverter diode at ss_125 and the ac bias: gm of ni at squarer b's closure current over the
    # gates of ni and nic and 1 fF per um of the drains of kni and mob
    corner = corner_of(table, "ss_125")
    _, flow = ledgers.levels(corner, *ledgers.AC_BIAS)
    current = flow["closureb"]
    cgg = unit(table, "ss_125", "ni").cgg_per_um2
    capacitance = cgg * (design.device("ni").area + design.device("nic").area)
    capacitance += design.device("kni").width + design.device("mob").width
    pole = gm(table, "ss_125", "ni", current) / (2 * math.pi * capacitance * 1e-15) / 1e6
    return row_of(results["poles"], "ss_125", "ni")[2], pole, 0.05 * pole


def loops_by_hand(table, results, calibrations, trims):
    # squarer b's closure at sf_125: the loop gain is gm3/gm4 at the ac bias, I3 = IB/2 + IO + 2.5 and
    # I4 = IB/2 + IO - 2.5 with IO = 2.5^2/(2 IB)
    io = 2.5 ** 2 / (4 * IB_LOOP)
    hand = gm(table, "sf_125", "m3b", IB_LOOP + io + 2.5) / gm(table, "sf_125", "m4b", IB_LOOP + io - 2.5)
    return row_of(results["loops"], "sf_125", "closure b")[2], hand, 0.02 * hand


def delay_by_hand(table, results, calibrations, trims):
    # each path's delay is the sum of 1/(2 pi p) over its nodes, so the difference follows the rows of poles
    poles = {row[1]: row[2] for row in results["poles"].rows if row[0] == "sf_125"}
    tau = lambda node: 1e3 / (2 * math.pi * poles[node])
    difference = abs((tau("d3a") + tau("yoa")) - (tau("d3b") + tau("ni") + tau("zi")))
    return row_of(results["delay"], "sf_125")[3], difference, 1e-6


def supply_by_hand(table, results, calibrations, trims):
    # at Ix = Iy = -5 uA: the bench's IB, ten reference-side units, four follower feeds and four shifts at
    # 2.5 uA, four feeds of 3.75 uA, the closures and their output copies, both input stages at full
    # push, and the trims: their full currents, the gate lines (one unit and a sixteenth), and twice the
    # magnitude for the flip mirror and the unit or output current that the full current leaves out
    pull, push = design.class_ab(-5.0)
    inputs = design.squarer_inputs(-5.0, -5.0)
    closures = {tag: inputs[tag] ** 2 / (4 * IB_LOOP) + STANDING for tag in "ab"}
    total = 10 + 10 * UNIT + 4 * 2.5 + 4 * 2.5 + 4 * 3.75
    total += 2 * closures["a"] + 2 * closures["b"] + RESTORE * closures["a"] + closures["b"]
    total += 2 * (UNIT + (push + 2.5) * 2.5 + pull / 2 * 3)
    total += sum(trim.full_ua for trim in trims)
    full = {trim.name: trim.full_ua for trim in trims}
    total += UNIT * 17 / 16 + 2 * full["trim_a"] + 2 * full["trim_b"] + 2 * full["trim_bal"] / 3
    figure = sum(design.supply_branches(-5.0, -5.0, trims).values())
    return figure, total, 0.01


def gate_area_by_hand(table, results, calibrations, trims):
    total = sum(part.w * part.units * part.l for part in design.DEVICES) + sum(trim.gate_um2 for trim in trims)
    return row_of(results["gate area"], "all")[1], total, 1e-6


def body_by_hand(table, results, calibrations, trims):
    # m1 and m4 share x1 and m2 and m3 share x2, all four of one unit, so the shifts cancel
    return row_of(results["body"], "tt_27", "+0")[4], 0.0, 1e-6


HAND = {
    "headroom": headroom_by_hand,
    "inversion": inversion_by_hand,
    "square law": law_by_hand,
    "gain over temperature": gain_by_hand,
    "linear feedthrough": feedthrough_by_hand,
    "mismatch pairs": pairs_by_hand,
    "untrimmed mismatch": untrimmed_by_hand,
    "trims": trims_by_hand,
    "trim residual": residual_by_hand,
    "offset": offset_by_hand,
    "nonlinearity over mismatch": budget_by_hand,
    "dead zone": dead_zone_by_hand,
    "poles": pole_by_hand,
    "loops": loops_by_hand,
    "delay": delay_by_hand,
    "supply": supply_by_hand,
    "gate area": gate_area_by_hand,
    "body": body_by_hand,
}


def test_every_ledger_has_a_hand_calculation(results):
    assert sorted(HAND) == sorted(results)


@pytest.mark.parametrize("kind", list(HAND))
def test_ledger_figure_by_hand(kind, table, results, calibrations, trims):
    figure, hand, tolerance = HAND[kind](table, results, calibrations, trims)
    agrees = abs(figure - hand) <= tolerance
    if kind in MISSES:
        print(f"listed miss, {kind}: ledger {figure:.4g}, hand {hand:.4g} ({MISSES[kind]})")
        assert not agrees, f"{kind} now agrees with the hand calculation and leaves MISSES"
    else:
        assert agrees, f"{kind}: ledger {figure:.4g}, hand {hand:.4g}"


# second simulations: one squarer, one node and the output paths, each typed out from the sizing

def simulate(folder, corner, body, control):
    """Run a deck of the block's devices at one corner in its own folder; control prints name = value lines."""
    return run_deck(folder, corner.name.split("_")[0], corner.temp, body, control)


def squarer_law(tmp_path, corner):
    """(IO(+edge) + IO(-edge))/2 - IO(0) of squarer a with ideal injection, from one dc sweep."""
    parts = design.reference() + design.squarer("a")
    body = "\n".join(["Vdd vdd 0 1.8", "Iib vdd ib 10u", "Vin vin 0 0",
                      "Bh 0 ha I={v(vin)*1e-6}", "Bd d3a 0 I={v(vin)*1e-6}", flat(parts)])
    probe = "@m.xmda_0.msky130_fd_pr__pfet_01v8[id]"
    edge = design.INPUT_RANGE
    folder = simulate(tmp_path / f"law_{corner.name}", corner, body,
                      [f"save all {probe}", f"dc Vin -{edge:g} {edge:g} {edge:g}", f"wrdata law.dat {probe}"])
    data = numpy.loadtxt(folder / "law.dat")
    closure = numpy.abs(data[:, 1]) * 1e6
    return (closure[0] + closure[2]) / 2 - closure[1]


def test_squarer_law_against_a_sweep(tmp_path, table):
    corner = corner_of(table, "tt_27")
    edge = design.INPUT_RANGE
    zero = ledgers.squarer_output(corner, "a", 0.0)
    hand = (ledgers.squarer_output(corner, "a", edge) + ledgers.squarer_output(corner, "a", -edge)) / 2 - zero
    simulated = squarer_law(tmp_path, corner)
    assert hand == pytest.approx(simulated, rel=0.1)

    # the law itself, a doubled bias and a swapped sign would each be far off
    assert simulated == pytest.approx(edge ** 2 / (4 * IB_LOOP), rel=0.15)
    assert not math.isclose(simulated, edge ** 2 / (8 * IB_LOOP), rel_tol=0.3)
    assert simulated > 0


def block_body(extra=""):
    return "\n".join(["Vdd vdd 0 1.8", "Iib vdd ib 10u", "Vx vx 0 0", "Vy vy 0 0",
                      "Bix 0 ix I={v(vx)*1e-6}", "Biy 0 iy I={v(vy)*1e-6}",
                      "Vout out outs 0", "Vmid outs 0 0.9", flat(design.DEVICES), extra])


def test_inverter_pole_against_an_ac_run(tmp_path, table):
    # a small current into ni at the ac bench's bias; the node's impedance falls 3 dB at its pole
    corner = corner_of(table, "ss_125")
    ix, iy = ledgers.AC_BIAS
    simulated = {}
    for node in ("ni", "ix", "ha", "d3a"):
        folder = simulate(tmp_path / f"pole_{node}", corner, block_body(f"Iac 0 {node} 0 ac 1"),
                          [f"alter vx dc={ix:g}", f"alter vy dc={iy:g}", "ac dec 80 1e4 3e9",
                           f"wrdata pole.dat v({node})"])
        data = numpy.loadtxt(folder / "pole.dat")
        magnitude = numpy.hypot(data[:, 1], data[:, 2])
        simulated[node] = data[numpy.argmax(magnitude < magnitude[0] / math.sqrt(2)), 0] / 1e6
    hand = ledgers.poles(corner)
    for node, value in simulated.items():
        print(f"{node} at ss_125: hand {hand[node]:.1f} MHz, ac run {value:.1f} MHz")

    # only ni is held: ix is loaded by the input's own loop, and h and d3 sit inside the closure loop
    assert 0.6 < hand["ni"] / simulated["ni"] < 1.4


OUTPUT_PATHS = ["mr", "mrc", "mrp", "kpr", "mrl", "prl", "ncp", "mvcp", "pcn", "mvcn", "nck", "mvck",
                "mda", "mca", "mdb", "mcb", "moa", "koa", "mob", "kni", "ni", "nic", "kno"]


def path_delay(tmp_path, corner, path, levels, flow):
    """Low-frequency group delay in ns from a small current out of one closure node to out."""
    parts = [design.device(name) for name in OUTPUT_PATHS]
    body = "\n".join(["Vdd vdd 0 1.8", "Iib vdd ib 10u", f"Vha ha 0 {levels['ha']:.4f}",
                      f"Vhb hb 0 {levels['hb']:.4f}",
                      f"Ia d3a 0 dc {flow['closurea']:.6f}u ac {1 if path == 'a' else 0}",
                      f"Ib d3b 0 dc {flow['closureb']:.6f}u ac {1 if path == 'b' else 0}",
                      "Vout out 0 0.9", flat(parts)])
    folder = simulate(tmp_path / f"delay_{path}_{corner.name}", corner, body,
                      ["ac dec 10 100k 10meg", "wrdata delay.dat i(vout)"])
    data = numpy.loadtxt(folder / "delay.dat")
    phase = numpy.unwrap(numpy.angle(data[:, 1] + 1j * data[:, 2]))
    return -(phase[-1] - phase[0]) / (2 * math.pi * (data[-1, 0] - data[0, 0])) * 1e9


@pytest.mark.parametrize("name", ["sf_125", "fs_125"])
def test_output_path_delays_against_an_ac_run(tmp_path, table, name):
    corner = corner_of(table, name)
    levels, flow = ledgers.levels(corner, *ledgers.AC_BIAS)
    simulated = {path: path_delay(tmp_path, corner, path, levels, flow) for path in "ab"}
    hand = ledgers.path_delays(corner, alone=True)
    difference, expected = hand["a"] - hand["b"], simulated["a"] - simulated["b"]
    print(f"{name}: hand {hand['a']:.3f} and {hand['b']:.3f} ns, ac run {simulated['a']:.3f} and "
          f"{simulated['b']:.3f} ns")
    assert difference == pytest.approx(expected, rel=0.25)
    for path in "ab":
        assert hand[path] == pytest.approx(simulated[path], rel=0.25)


# the damping of the follower loops: a capacitor in series with a triode nfet

@pytest.mark.parametrize("name", ["tt_27", "ss_125"])
def test_damping_resistance_against_an_op_run(tmp_path, table, name):
    # r1a alone with its gate at vdd and 10 mV across it; the square law's resistance must hold within 30 %,
    # which a factor of 2 or the overdrive taken from the wrong end of the supply would not
    corner = corner_of(table, name)
    part = design.device("r1a")
    hand = corner.triode_ohms(part, corner.vdd)
    simulated = simulate_ohms(tmp_path / f"triode_{name}", corner, part)
    print(f"r1a at {name}: square law {hand / 1e3:.1f} kOhm, op run {simulated / 1e3:.1f} kOhm")
    assert hand == pytest.approx(simulated, rel=0.3)


def simulate_ohms(folder, corner, part):
    body = "\n".join(["Vdd vdd 0 1.8", "Ve e1a 0 0.01", flat([part])])
    folder = simulate(folder, corner, body, ["op", "let r = 0.01 / -i(ve)", "wrdata ohms.dat r"])
    return float(numpy.loadtxt(folder / "ohms.dat")[1])


def test_triode_resistance_fails_when_the_device_is_off(table):
    corner = corner_of(table, "tt_27")
    with pytest.raises(LedgerError, match="not on"):
        corner.triode_ohms(design.device("r1a"), 0.3)


def test_damped_node_by_hand():
    # 1 uS on 10 fF, with 300 fF through 20 kOhm: far apart, the poles are g/(C + Cn) and (C + Cn)/(R C Cn)
    poles, zero = ledgers.damped_node(1e-6, 10.0, 300.0, 20e3)
    hand_low = 1e-6 / (2 * math.pi * 310e-15) / 1e6
    hand_high = 310e-15 / (2 * math.pi * 20e3 * 300e-15 * 10e-15) / 1e6
    assert poles[0] == pytest.approx(hand_low, rel=0.02)
    assert poles[1] == pytest.approx(hand_high, rel=0.02)
    assert zero == pytest.approx(1 / (2 * math.pi * 20e3 * 300e-15) / 1e6, rel=1e-9)


def test_a_zero_on_a_pole_cancels_it():
    alone = ledgers.phase_margin(100.0, [1.0, 200.0])
    assert ledgers.phase_margin(100.0, [1.0, 50.0, 200.0], [50.0]) == pytest.approx(alone, abs=1e-6)
    # a zero below the crossing adds phase, one far above it adds almost none
    assert ledgers.phase_margin(100.0, [1.0, 100.0, 200.0], [60.0]) > ledgers.phase_margin(100.0, [1.0, 100.0, 200.0])
    assert ledgers.phase_margin(100.0, [1.0, 200.0], [1e6]) == pytest.approx(alone, abs=0.1)
