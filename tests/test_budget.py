import math
from types import SimpleNamespace

import numpy
import pytest

from lazcell.analysis import budget, design, mismatch
from lazcell.analysis.budget import DacDraws, Settings, ideal
from lazcell.analysis.design import IB_LOOP, STANDING
from lazcell.analysis.ledgers import LedgerError, nonlinearity


# a corner whose every device has one gm/ID, for the propagation alone

class FlatCorner:
    name = "flat_27"
    temp = 27.0

    def __init__(self, ratio=10.0):
        self.ratio = ratio
        self.devices = design.DEVICES
        self._parts = {part.name: part for part in design.DEVICES}

    def part(self, name):
        return self._parts[name]

    def gm(self, part, current):
        return self.ratio * current * 1e-6


class Fixed:
    """Fixed draws: threshold (V) and factor of each named device, every other device at zero."""

    def __init__(self, threshold=None, factor=None, samples=1):
        self.samples = samples
        names = [part.name for part in design.DEVICES]
        self.threshold = {name: numpy.zeros(samples) for name in names}
        self.factor = {name: numpy.zeros(samples) for name in names}
        for name, value in (threshold or {}).items():
            self.threshold[name] = numpy.full(samples, value)
        for name, value in (factor or {}).items():
            self.factor[name] = numpy.full(samples, value)


def errors(threshold=None, factor=None, ratio=10.0):
    return budget.Errors(FlatCorner(ratio), Fixed(threshold, factor))


# propagation

def test_copy_error_by_hand():
    # a copy 2 mV above its reference at gm/ID = 10/V sinks 2 % less, and 1 % more factor gives 1 % back
    found = errors({"ndcx0": 0.002}, {"ndcx0": 0.01}).copy("ndcx0", "ndx", 1.0)
    assert found[0] == pytest.approx(-0.02 + 0.01)
    swapped = errors({"ndx": 0.002}).copy("ndcx0", "ndx", 1.0)
    assert swapped[0] == pytest.approx(0.02)


def test_group_sets_other_errors_to_zero():
    draws = Fixed({"ndcx0": 0.002, "mca": 0.002})
    core = budget.Errors(FlatCorner(), draws, (budget.CORE,))
    assert core.copy("ndcx0", "ndx", 1.0)[0] == 0.0
    assert core.copy("mca", "mda", 1.0)[0] != 0.0


def test_ideal_block_gives_the_product():
    quiet = errors()
    values = budget.random_grid(quiet, Settings.zero(1))
    assert numpy.max(numpy.abs(values)) < 1e-12


def test_closure_with_a_copy_error_by_hand():
    # with mc 10 % above md at zero input, Ic (2 + c) = 2 S + 2 IO, and IO comes from the shift c Ic/2
    terms = budget.squarer_terms(errors(), "a", 0.0, 0.0)
    terms["copy"] = 0.1
    current = budget.closure_current(terms)
    shift = 0.1 * current / 2
    assert current == pytest.approx((2 * STANDING + 2 * shift ** 2 / (4 * IB_LOOP)) / 2.1, rel=1e-6)


@pytest.mark.parametrize("name, value, hand", [
    ("a", 0.1, 0.1),                 # (Ix + Iy) T/(2 IB/2) restored by two, at Ix = Iy = 5 uA
    ("b", 0.1, -0.1),
    ("balance", 0.1, 0.1 * 2 * 2.5 ** 2 / (4 * IB_LOOP ** 2)),
    ("out", 0.1, 0.1),
])
def test_each_trim_moves_its_figure_by_hand(name, value, hand):
    settings = Settings.zero(1)
    setattr(settings, name, numpy.full(1, value))
    quiet = errors()
    found = budget.figures(lambda points: (budget.random_grid(quiet, settings, points) + ideal(points))[:, 0])
    assert found[name] == pytest.approx(hand, rel=0.02)
    assert budget.SENSITIVITY[name] * value == pytest.approx(hand, rel=0.02)
    for other in budget.ORDER:
        if other != name and not (name == "balance" and other == "out"):
            assert abs(found[other]) < 0.02 * abs(hand)


def test_nonlinearity_by_hand():
    points = budget.grid_points()
    clean = ideal(points)
    assert nonlinearity(clean)[0] == pytest.approx(0.0, abs=1e-12)
    # 25 nA per uA of Ix alone is orthogonal to the product: 125 nA at the edge, 5 % of 2.5 uA
    tilted = clean + numpy.array([[0.025 * ix] for ix, _ in points])
    assert nonlinearity(tilted)[0] == pytest.approx(5.0)


def test_nonlinearity_takes_the_worst_in_both_orders():
    points = budget.grid_points()
    small = ideal(points) + numpy.array([[0.01 * ix] for ix, _ in points])
    large = ideal(points) + numpy.array([[0.03 * iy] for _, iy in points])
    both = numpy.hstack([small, large])
    assert nonlinearity(both).tolist() == pytest.approx([2.0, 6.0])
    assert nonlinearity(both[:, ::-1]).tolist() == pytest.approx([6.0, 2.0])


def test_nonlinearity_rejects_a_grid_of_the_wrong_shape():
    with pytest.raises(LedgerError):
        nonlinearity(ideal()[:-1])


def test_half_steps_by_hand():
    # Ta = Tb = T leaves T Iy/5 and the balance D leaves D (Ix^2 + Iy^2)/200 after the fit; at the grid's
    # corner that is T + D/4
    step = 0.005
    settings = Settings(*(numpy.full(1, step / 2) for _ in range(3)), numpy.zeros(1))
    figure = nonlinearity(budget.random_grid(errors(), settings) + ideal())[0]
    assert figure == pytest.approx(100 * (step / 2 + step / 2 / 4) / 2.5, rel=1e-3)


# DACs

def flat_dac(name="trim", signed=False, span=1.0, sigma=0.1):
    return budget.size_dac(name, "uA", 0.005, span, sigma, sigma, budget.COARSE, 1.0, signed)


def test_dac_has_no_gap_at_three_sigma():
    dac = flat_dac()
    assert dac.span >= 1.0
    assert min(dac.margins()) >= 0
    assert dac.full_current == pytest.approx(dac.span)


def test_poorer_units_need_more_bits():
    assert flat_dac(sigma=0.2).bits > flat_dac(sigma=0.02).bits


def test_units_too_poor_for_any_bit_fail():
    with pytest.raises(LedgerError, match="match too poorly"):
        flat_dac(sigma=0.5)


def quiet_draws(dac):
    units = {"fine": (0.0, 0.0, 1.0), "coarse": (0.0, 0.0, 1.0), "sink": (0.0, 0.0, 1.0)}
    return DacDraws(dac, units, 4, numpy.random.default_rng(1))


@pytest.mark.parametrize("signed", [False, True])
def test_code_reaches_within_half_a_step(signed):
    dac = flat_dac(signed=signed)
    draws = quiet_draws(dac)
    targets = numpy.array([0.0, 0.1234, -0.3071, 0.4])
    bits, within = draws.code(targets, 27.0)
    assert numpy.all(within)
    assert numpy.max(numpy.abs(draws.value(bits, 27.0) - targets)) <= dac.step / 2 + 1e-12


@pytest.mark.parametrize("signed", [False, True])
def test_target_just_past_the_range_is_out(signed):
    dac = flat_dac(signed=signed)
    draws = quiet_draws(dac)
    edge = dac.range
    _, within = draws.code(numpy.array([edge - dac.step, edge + dac.step, -edge - dac.step, 0.0]), 27.0)
    assert within.tolist() == [True, False, False, True]


def test_measured_weights_absorb_a_bit_error():
    # a bit 3 % heavy (over two of its sigma) is found by its measured weight, and the code still lands
    # within half a step
    dac = flat_dac(sigma=0.05)
    draws = quiet_draws(dac)
    draws.factor[5] = numpy.full(4, 0.03)
    targets = numpy.linspace(-0.45, 0.45, 4)
    bits, _ = draws.code(targets, 27.0)
    assert numpy.max(numpy.abs(draws.value(bits, 27.0) - targets)) <= dac.step / 2 + 1e-12


def test_a_bit_threshold_drifts_with_temperature():
    # in weak inversion the current follows exp(-dVT/(n UT)), so a bit 1 mV off moves by 1/(n UT) per volt
    dac = flat_dac()
    draws = quiet_draws(dac)
    draws.threshold[3] = numpy.full(4, 0.001)
    cold, hot = draws.weights(-40.0)[3][0], draws.weights(125.0)[3][0]
    nominal = dac.weights[3] * dac.step
    assert cold < hot < nominal
    assert (nominal - cold) / nominal == pytest.approx(0.001 / (1.3 * 8.617e-5 * 233.15), rel=1e-3)


# ledgers that judge, from studies with fixed figures

def offset_study(values):
    corners = [SimpleNamespace(name=f"c{index}") for index in range(len(values))]
    return SimpleNamespace(corners=corners, offset=lambda corner: values[corners.index(corner)])


@pytest.mark.parametrize("reverse", [False, True])
def test_offset_limit_edges(reverse):
    def passed(sigma):
        values = [(0.0, sigma), (0.0, 0.01)]
        return budget.offset_ledger(offset_study(values[::-1] if reverse else values)).passed

    assert passed(0.319 / 3)
    assert not passed(0.321 / 3)


def budget_study(worst):
    corners = [SimpleNamespace(name=f"c{index}") for index in range(len(worst))]
    shares = lambda corner: {"systematic": 0.1, "core": 0.1, "input": 0.1, "steps": 0.1,
                             "all": worst[corners.index(corner)], "median": 0.1}
    return SimpleNamespace(corners=corners, shares=shares)


@pytest.mark.parametrize("reverse", [False, True])
def test_budget_limit_edges(reverse):
    def passed(value):
        values = [value, 0.5]
        return budget.budget_ledger(budget_study(values[::-1] if reverse else values)).passed

    assert passed(1.59)
    assert passed(1.6)
    assert not passed(1.61)


def test_budget_with_a_missing_figure_fails():
    with pytest.raises((LedgerError, TypeError, ValueError)):
        budget.budget_ledger(budget_study([None, 0.5]))


# calibration fit

def synthetic(avt, abeta):
    measured, ratios = [], {}
    for key, area in (("nfet_w1_l4", 4.0), ("nfet_w1_l1", 1.0)):
        for current, ratio in ((1.25, 12.0), (5.0, 6.0)):
            sigma = math.sqrt(2 * ((ratio * avt * 1e-3) ** 2 + (abeta * 1e-2) ** 2) / area)
            measured.append((key, area, current, sigma))
            ratios[(key, current)] = ratio
    return measured, ratios


def test_fit_recovers_known_coefficients():
    measured, ratios = synthetic(4.0, 1.5)
    found = mismatch.fit("nfet", measured, ratios)
    assert found.avt == pytest.approx(4.0, rel=1e-3)
    assert found.abeta == pytest.approx(1.5, rel=1e-3)
    assert found.coefficients("nfet_w1_l1") == pytest.approx((4.0, 1.5), rel=1e-3)
    for _, _, _, sigma, fitted in found.points:
        assert fitted == pytest.approx(sigma, rel=1e-3)


def test_fit_without_a_threshold_term_fails():
    measured, ratios = synthetic(0.0, 1.5)
    with pytest.raises(mismatch.MismatchError):
        mismatch.fit("nfet", measured, ratios)


def test_spreads_reject_a_missing_or_dead_copy():
    configs = (("nfet_w1_l4", 4.0, 1.25, "s0_1p25"),)
    values = {f"c_s0_1p25_{index}": 1.25e-6 * (1 + 0.01 * index) for index in range(3)}
    assert mismatch.spreads(values, configs, pairs=3)[0][3] == pytest.approx(0.01)
    with pytest.raises(mismatch.MismatchError, match="no result"):
        mismatch.spreads({key: value for key, value in values.items() if not key.endswith("_2")}, configs, pairs=3)
    with pytest.raises(mismatch.MismatchError, match="no current"):
        mismatch.spreads({**values, "c_s0_1p25_1": 0.0}, configs, pairs=3)


def test_draws_repeat_with_their_seed():
    calibrations = {"nfet": mismatch.Calibration("nfet", 4.0, 1.0, (), {}),
                    "pfet": mismatch.Calibration("pfet", 6.0, 0.0, (), {})}
    first = mismatch.Draws(calibrations, design.DEVICES, 400, 3)
    second = mismatch.Draws(calibrations, design.DEVICES, 400, 3)
    assert numpy.array_equal(first.threshold["m3a"], second.threshold["m3a"])
    part = design.device("m3a")
    assert numpy.std(first.threshold["m3a"]) == pytest.approx(4e-3 / math.sqrt(part.area), rel=0.1)
