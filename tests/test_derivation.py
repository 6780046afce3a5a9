import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
import sympy as sp
from scipy.optimize import brentq

from lazcell.analysis.derivation import (
    I_B, I_IN, I_X, I_Y, K_N, THETA, branch_currents, conduction_state, derive, mobility_term,
    multiplier_output, paper_mobility_term, squarer_output, steps,
)

IB = 10e-6
KN = 1e-3
SRC = Path(__file__).parents[1] / "src"


@pytest.fixture(scope="module")
def derivation():
    return derive()


def overdrive(current, theta, kn):
    """V_GS - V_TH from the mobility-reduced law (2), solved exactly."""
    return (theta * current + math.sqrt(current * (current * theta**2 + 2 * kn))) / kn


def loop_output(iin, ib, theta, kn):
    """I_O that closes the loop of M1 to M4 numerically."""
    def residual(io):
        return (2 * overdrive(ib, theta, kn) - overdrive(io + ib + iin, theta, kn)
                - overdrive(io + ib - iin, theta, kn))

    return brentq(residual, max(0.0, abs(iin) - ib), 10 * ib, xtol=1e-24, rtol=1e-15)


# symbolic results

def test_squarer_is_derived(derivation):
    assert sp.simplify(derivation.squarer - I_IN**2 / (4 * I_B)) == 0


def test_branch_currents_are_squares(derivation):
    assert sp.simplify(derivation.branch_m3 - (2 * I_B + I_IN) ** 2 / (4 * I_B)) == 0
    assert sp.simplify(derivation.branch_m4 - (2 * I_B - I_IN) ** 2 / (4 * I_B)) == 0


def test_multiplier_is_derived(derivation):
    assert sp.simplify(derivation.multiplier - I_X * I_Y / I_B) == 0


def test_spurious_branch_is_reported():
    text = dict(steps())
    assert text["roots for I_O"] == "[I_in**2/(4*I_B)]"
    assert text["(9) at I_in = 5 uA, I_B = 10 uA, I_O = I_in**2/(4*I_B)"] == "residual 0"
    assert text["(9) at I_in = 25 uA, I_B = 10 uA, I_O = (11)"] != "residual 0"


# squarer numbers

def test_squarer_output_value():
    assert squarer_output(5e-6, IB) == pytest.approx(0.625e-6, rel=1e-12)


def test_squarer_output_scales_inversely_with_bias():
    assert squarer_output(5e-6, 2 * IB) == pytest.approx(squarer_output(5e-6, IB) / 2, rel=1e-12)


def test_input_sign_swaps_branches():
    assert squarer_output(-5e-6, IB) == squarer_output(5e-6, IB)
    i3, i4 = branch_currents(5e-6, IB)
    assert branch_currents(-5e-6, IB) == pytest.approx((i4, i3), rel=1e-12)
    assert i3 == pytest.approx((2 * IB + 5e-6) ** 2 / (4 * IB), rel=1e-12)
    assert i4 == pytest.approx((2 * IB - 5e-6) ** 2 / (4 * IB), rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_conduction_edge(sign):
    assert conduction_state(sign * 2 * IB, IB) == "edge"
    assert conduction_state(sign * 2.0001 * IB, IB) == "out of range"
    assert conduction_state(sign * 1.9999 * IB, IB) == "conducting"
    assert squarer_output(sign * 2 * IB, IB) == pytest.approx(IB, rel=1e-12)
    with pytest.raises(ValueError, match="out of range"):
        squarer_output(sign * 2 * IB * (1 + 1e-9), IB)


def test_edge_current_of_off_transistor():
    assert branch_currents(2 * IB, IB)[1] == pytest.approx(0.0, abs=1e-20)
    assert branch_currents(-2 * IB, IB)[0] == pytest.approx(0.0, abs=1e-20)


def test_bias_must_be_positive():
    with pytest.raises(ValueError):
        squarer_output(1e-6, 0.0)


@pytest.mark.parametrize("ix, iy", [(4e-6, 3e-6), (-4e-6, 3e-6), (4e-6, -3e-6), (-4e-6, -3e-6)])
def test_multiplier_quadrants(ix, iy):
    assert multiplier_output(ix, iy, IB) == pytest.approx(ix * iy / IB, rel=1e-12)


def test_multiplier_out_of_range():
    with pytest.raises(ValueError, match="out of range"):
        multiplier_output(15e-6, 10e-6, IB)


# mobility term

def test_mobility_term_matches_sympy(derivation):
    point = {THETA: 0.1, K_N: KN, I_B: IB, I_IN: 5e-6}
    expected = float(derivation.first_order.subs(point))
    assert mobility_term(0.1, KN, IB, 5e-6) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(-8.2864e-9, rel=1e-4)


@pytest.mark.parametrize("iin", [5e-6, -12e-6, 18e-6])
def test_mobility_term_matches_loop(iin):
    theta = 1e-3
    shift = loop_output(iin, IB, theta, KN) - loop_output(iin, IB, 0.0, KN)
    assert shift == pytest.approx(mobility_term(theta, KN, IB, iin), rel=1e-3)


def test_paper_term_is_not_the_loop_result():
    theta = 1e-3
    paper = paper_mobility_term(theta, KN, IB)
    assert abs(loop_output(0.0, IB, theta, KN)) < 1e-3 * paper
    assert mobility_term(theta, KN, IB, 5e-6) != pytest.approx(paper, rel=0.5)


def test_mobility_extreme():
    grid = [mobility_term(0.1, KN, IB, 2 * IB * step / 1000) for step in range(-1000, 1001)]
    assert mobility_term(0.1, KN, IB) == pytest.approx(min(grid), rel=1e-6)
    paper = paper_mobility_term(0.1, KN, IB)
    assert mobility_term(0.1, KN, IB) == pytest.approx(-math.sqrt(2) / 8 * paper, rel=1e-12)


def test_mobility_leaves_gain_error_in_multiplier():
    theta = 1e-3
    ix, iy = 4e-6, 3e-6
    output = loop_output(ix + iy, IB, theta, KN) - loop_output(ix - iy, IB, theta, KN)
    error = -theta * math.sqrt(2 * IB / KN) * (1 - (ix**2 + iy**2) / (2 * IB**2))
    assert output / (ix * iy / IB) - 1 == pytest.approx(error, rel=1e-3)


# report text

def test_steps_are_stable(derivation):
    assert derive().lines == derivation.lines
    assert steps() == list(derivation.lines)
    assert all(isinstance(label, str) and isinstance(text, str) for label, text in steps())


def test_steps_are_stable_across_processes():
    program = "from lazcell.analysis.derivation import steps\nfor line in steps(): print(line)"
    outputs = []
    for seed in ("0", "12345"):
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(SRC))
        result = subprocess.run([sys.executable, "-c", program], env=environment,
                                capture_output=True, check=True)
        outputs.append(result.stdout)
    assert outputs[0] == outputs[1]
    assert outputs[0].decode() == "".join(f"{line}\n" for line in steps())
