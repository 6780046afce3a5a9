import math
from dataclasses import dataclass
from functools import cache

import sympy as sp

EDGE_TOLERANCE = 1e-12

I_B, K_N, THETA = sp.symbols("I_B k_n theta", positive=True)
I_IN, I_O, I_X, I_Y = sp.symbols("I_in I_O I_x I_y", real=True)
I_DS, V_OV = sp.symbols("I_DS V_ov", positive=True)
V_GS, V_TH = sp.symbols("V_GS V_TH", real=True)
I_1, I_2, I_3, I_4 = sp.symbols("I_1 I_2 I_3 I_4", positive=True)
A_0, A_1 = sp.symbols("a_0 a_1", real=True)
COEFFICIENT, DELTA = sp.symbols("c delta", real=True)

# p and m stand for 2*I_B + I_in and 2*I_B - I_in. Declaring them positive is the
# conduction condition, and it lets sympy take the square roots of I3 and I4 without Abs.
_P, _M = sp.symbols("p m", positive=True)
_CONDUCTING = {I_B: (_P + _M) / 4, I_IN: (_P - _M) / 2}
_RESTORED = {_P: 2 * I_B + I_IN, _M: 2 * I_B - I_IN}

# exact rationals keep the root checks free of rounding
MICRO = sp.Rational(1, 10**6)
CHECK_POINTS = ((5, 10), (-15, 10), (0, 10))
OUTSIDE_POINT = (25, 10)


@dataclass(frozen=True)
class Derivation:
    squarer: sp.Expr
    branch_m3: sp.Expr
    branch_m4: sp.Expr
    multiplier: sp.Expr
    first_order: sp.Expr
    paper_term: sp.Expr
    printed_15_term: sp.Expr
    extreme_input: sp.Expr
    extreme_term: sp.Expr
    lines: tuple


def _equation(lhs, rhs):
    return f"{sp.sstr(lhs)} = {sp.sstr(rhs)}"


def _point(iin_ua, ib_ua):
    return {I_IN: iin_ua * MICRO, I_B: ib_ua * MICRO}


def _branches(io):
    return io + I_B + I_IN, io + I_B - I_IN


def _first_order_solution(loop, zeroth):
    """Order 0 and order 1 in theta of a loop residual with I_O = a_0 + a_1*theta, and a_1."""
    expanded = sp.expand(sp.series(loop.subs(I_O, A_0 + THETA * A_1), THETA, 0, 2).removeO())
    order0 = expanded.coeff(THETA, 0)
    order1 = expanded.coeff(THETA, 1)
    conducting = sp.simplify(order1.subs(A_0, zeroth).subs(_CONDUCTING))
    [solution] = sp.solve(conducting, A_1)
    return order0, order1, sp.factor(solution.subs(_RESTORED))


def derive():
    lines = []

    def add(label, text):
        lines.append((label, text))

    # square law and its inverse
    square_law = K_N / 2 * (V_GS - V_TH) ** 2
    add("square law (3)", _equation(I_DS, square_law))
    roots = sorted(sp.solve(sp.Eq(I_DS, square_law), V_GS), key=sp.default_sort_key)
    [gate] = [root for root in roots if sp.simplify(root - V_TH).is_positive]
    [below] = [root for root in roots if root != gate]
    add("gate-source voltage (4)", _equation(V_GS, gate))
    add("root discarded from (3)", f"{_equation(V_GS, below)}, below threshold for every I_DS > 0")

    # translinear loop
    def vgs(current):
        return gate.subs(I_DS, current)

    loop5 = vgs(I_1) + vgs(I_2) - vgs(I_3) - vgs(I_4)
    loop6 = sp.expand(loop5 / sp.sqrt(2 / K_N))
    add("loop (5) with (4), divided by sqrt(2/k_n)", _equation(loop6, 0))
    add("(6)", _equation(sp.sqrt(I_1) + sp.sqrt(I_2), sp.sqrt(I_3) + sp.sqrt(I_4)))

    # squarer, equation (9)
    current_m3, current_m4 = _branches(I_O)
    add("(7)", _equation(I_3, current_m3))
    add("(8)", _equation(I_4, current_m4))
    biased = {I_1: I_B, I_2: I_B, I_3: current_m3, I_4: current_m4}
    lhs9 = (sp.sqrt(I_1) + sp.sqrt(I_2)).subs(biased)
    rhs9 = sp.sqrt(current_m3) + sp.sqrt(current_m4)
    residual9 = lhs9 - rhs9
    assert sp.simplify(loop6.subs(biased) - residual9) == 0
    add("(9)", _equation(lhs9, rhs9))

    # squaring twice
    add("(9) squared, (10)", _equation(sp.expand(lhs9**2), sp.expand(rhs9**2)))
    isolated = sp.expand((lhs9**2 - current_m3 - current_m4) / 2)
    radical = sp.sqrt(current_m3) * sp.sqrt(current_m4)
    add("(10) with the radical isolated", _equation(radical, isolated))
    twice = sp.factor(sp.expand(isolated**2 - current_m3 * current_m4))
    add("(10) squared", _equation(twice, 0))
    candidates = sorted(sp.solve(twice, I_O), key=sp.default_sort_key)
    add("roots for I_O", sp.sstr(candidates))

    # keep the roots that satisfy (9) itself
    kept = []
    for candidate in candidates:
        residuals = [sp.simplify(residual9.subs(I_O, candidate).subs(_point(*point)))
                     for point in CHECK_POINTS]
        for point, residual in zip(CHECK_POINTS, residuals):
            add(f"(9) at I_in = {point[0]} uA, I_B = {point[1]} uA, I_O = {sp.sstr(candidate)}",
                f"residual {sp.sstr(residual)}")
        if all(residual == 0 for residual in residuals):
            kept.append(candidate)
    [squarer] = kept
    discarded = [candidate for candidate in candidates if candidate not in kept]
    if discarded:
        add("roots discarded", f"{sp.sstr(discarded)}, they do not satisfy (9)")
    else:
        add("roots discarded",
            "none, the I_O**2 terms cancel, so the twice squared equation is linear in I_O")
    add("(11)", _equation(I_O, squarer))

    # what the squaring lets through
    sign_condition = sp.factor(isolated.subs(I_O, squarer))
    add("sign condition of the second squaring", f"{sp.sstr(sign_condition)} >= 0")
    outside = _point(*OUTSIDE_POINT)
    flipped = lhs9 - sp.sqrt(current_m3) + sp.sqrt(current_m4)
    add(f"(9) at I_in = {OUTSIDE_POINT[0]} uA, I_B = {OUTSIDE_POINT[1]} uA, I_O = (11)",
        f"residual {sp.sstr(sp.simplify(residual9.subs(I_O, squarer).subs(outside)))}")
    add(f"{_equation(lhs9, sp.sqrt(current_m3) - sp.sqrt(current_m4))} at the same point",
        f"residual {sp.sstr(sp.simplify(flipped.subs(I_O, squarer).subs(outside)))}")

    # branch currents and conduction
    branch_m3 = sp.factor(current_m3.subs(I_O, squarer))
    branch_m4 = sp.factor(current_m4.subs(I_O, squarer))
    add("I3, (7) with (11)", _equation(I_3, branch_m3))
    add("I4, (8) with (11)", _equation(I_4, branch_m4))
    add("conduction condition",
        "Abs(I_in) < 2*I_B. I4 = 0 at I_in = 2*I_B and I3 = 0 at I_in = -2*I_B. "
        "For a larger Abs(I_in) the square law no longer describes the transistor that has "
        "run out of current, so (11) does not hold and the input is out of range.")

    # multiplier
    output1 = squarer.subs(I_IN, I_X + I_Y)
    output2 = squarer.subs(I_IN, I_X - I_Y)
    multiplier = sp.simplify(output1 - output2)
    add("(18)", _equation(sp.Symbol("I_O1"), output1))
    add("(19)", _equation(sp.Symbol("I_O2"), output2))
    add("(20)", _equation(sp.Symbol("I_O1") - sp.Symbol("I_O2"), multiplier))
    add("(20) minus I_x*I_y/I_B", sp.sstr(sp.simplify(output1 - output2 - I_X * I_Y / I_B)))

    # mobility reduction, law (2) and approximation (13)
    law2 = K_N / 2 * V_OV**2 / (1 + THETA * V_OV)
    add("mobility-reduced law (2)", _equation(I_DS, law2.subs(V_OV, V_GS - V_TH)))
    approximate = THETA * I_DS / K_N + sp.sqrt(2 * I_DS / K_N)
    add("(13)", _equation(V_GS, V_TH + approximate))
    exact_roots = sp.solve(sp.Eq(I_DS, law2), V_OV)
    [exact] = [root for root in exact_roots if sp.limit(root, THETA, 0) == sp.sqrt(2 * I_DS / K_N)]
    dropped = sp.series(exact - approximate, THETA, 0, 3)
    add("(2) solved for V_GS - V_TH, minus (13)", sp.sstr(dropped))

    def vgs13(current):
        return V_TH + approximate.subs(I_DS, current)

    loop14 = vgs13(I_1) + vgs13(I_2) - vgs13(I_3) - vgs13(I_4)
    linear = sp.factor(sp.expand(loop14).coeff(THETA, 1) * THETA)
    add("theta terms of loop (14)", sp.sstr(linear))
    add("theta terms of loop (14) with (7), (8)", sp.sstr(sp.simplify(linear.subs(biased))))
    loop15 = sp.expand(loop14.subs(biased) / sp.sqrt(2 / K_N))
    add("loop (14) with (7), (8), divided by sqrt(2/k_n)", _equation(loop15, 0))

    # first order in theta
    order0, order1, correction = _first_order_solution(loop15, squarer)
    assert sp.simplify(order0 - residual9.subs(I_O, A_0)) == 0
    add("substitution", _equation(I_O, A_0 + THETA * A_1))
    add("order theta**0", f"{_equation(order0, 0)}, which is (9), so a_0 = (11)")
    add("order theta**1", _equation(order1, 0))
    add("a_1", _equation(A_1, correction))
    first_order = THETA * correction
    paper_term = 2 * THETA / sp.sqrt(K_N) * I_B * sp.sqrt(I_B)
    add("first-order mobility term", sp.sstr(first_order))
    add("paper's term (16)", sp.sstr(paper_term))
    add("derived term divided by (16)", sp.sstr(sp.factor(sp.simplify(first_order / paper_term))))

    # the printed (15) keeps 2*theta*I_B/k_n on the left, though it cancels in (14)
    printed15 = (2 * sp.sqrt(I_B) * (sp.sqrt(2 * I_B / K_N) * THETA + 1)
                 - sp.sqrt(2 / K_N) * THETA * I_O - sp.sqrt(current_m4) - sp.sqrt(current_m3))
    _, _, printed_correction = _first_order_solution(printed15, squarer)
    printed_15_term = THETA * printed_correction
    add("first-order term of (15) as printed", sp.sstr(printed_15_term))
    add("first-order term of (15) as printed, at I_in = 0",
        sp.sstr(sp.simplify(printed_15_term.subs(I_IN, 0))))

    # largest excursion inside the conduction range
    stationary = sp.solve(sp.diff(first_order, I_IN), I_IN)
    [extreme_input] = [point for point in stationary if point.is_positive]
    extreme_term = sp.simplify(first_order.subs(I_IN, extreme_input))
    add("extreme of the derived term",
        f"{sp.sstr(extreme_term)} at Abs(I_in) = {sp.sstr(extreme_input)}")
    add("extreme divided by (16)", sp.sstr(sp.simplify(extreme_term / paper_term)))

    # multiplier with matched squarers
    def with_mobility(iin):
        return squarer.subs(I_IN, iin) + first_order.subs(I_IN, iin)

    matched = sp.expand(with_mobility(I_X + I_Y) - with_mobility(I_X - I_Y))
    left = sp.factor(sp.expand(
        first_order.subs(I_IN, I_X + I_Y) - first_order.subs(I_IN, I_X - I_Y)))
    error = sp.simplify(left / (I_X * I_Y / I_B))
    assert sp.simplify(matched - I_X * I_Y / I_B * (1 + error)) == 0
    add("theta terms left in I_O1 - I_O2, matched squarers", sp.sstr(left))
    add("(20) with the derived term, matched squarers",
        f"I_OUT = I_x*I_y/I_B*(1 + e), e = {sp.sstr(error)}")
    add("e for small I_x, I_y", sp.sstr(error.subs({I_X: 0, I_Y: 0})))
    paper_matched = sp.simplify(output1 + paper_term - output2 - paper_term - I_X * I_Y / I_B)
    add("(27), (28) in I_O1 - I_O2, minus I_x*I_y/I_B", sp.sstr(paper_matched))

    # mismatched squarers
    shape = correction * sp.sqrt(K_N)
    add("derived term of one squarer with c = theta/sqrt(k_n)", sp.sstr(COEFFICIENT * shape))
    mismatched = sp.factor(sp.expand(
        (COEFFICIENT + DELTA / 2) * shape.subs(I_IN, I_X + I_Y)
        - (COEFFICIENT - DELTA / 2) * shape.subs(I_IN, I_X - I_Y)
        - COEFFICIENT * (shape.subs(I_IN, I_X + I_Y) - shape.subs(I_IN, I_X - I_Y))))
    add("extra term in I_O1 - I_O2 for c1 = c + delta/2, c2 = c - delta/2 (theta or k_n mismatch)",
        sp.sstr(mismatched))
    add("(16) in I_O1 - I_O2 for c1 = c + delta/2, c2 = c - delta/2",
        sp.sstr(sp.simplify(2 * DELTA * I_B * sp.sqrt(I_B))))

    return Derivation(squarer=squarer, branch_m3=branch_m3, branch_m4=branch_m4,
                      multiplier=multiplier, first_order=first_order, paper_term=paper_term,
                      printed_15_term=printed_15_term, extreme_input=extreme_input,
                      extreme_term=extreme_term, lines=tuple(lines))


@cache
def _cached():
    return derive()


def steps():
    """The derivation as (label, plain text) pairs, in order."""
    return list(_cached().lines)


def report_lines():
    return [f"{label}: {text}" for label, text in steps()]


# numeric side

def _check_bias(ib):
    if not ib > 0:
        raise ValueError(f"bias current {ib} must be positive")


def conduction_state(iin, ib):
    _check_bias(ib)
    limit = 2.0 * ib
    if abs(abs(iin) - limit) <= EDGE_TOLERANCE * limit:
        return "edge"
    if abs(iin) < limit:
        return "conducting"
    return "out of range"


def squarer_output(iin, ib):
    """I_O = Iin**2/(4*IB) of one squarer, valid up to and including the edge."""
    if conduction_state(iin, ib) == "out of range":
        raise ValueError("out of range: |Iin| > 2·IB")
    return iin**2 / (4.0 * ib)


def branch_currents(iin, ib):
    """Drain currents of M3 and M4, (7) and (8) with (11)."""
    output = squarer_output(iin, ib)
    return output + ib + iin, output + ib - iin


def multiplier_output(ix, iy, ib):
    return squarer_output(ix + iy, ib) - squarer_output(ix - iy, ib)


@cache
def _mobility_functions():
    derivation = _cached()
    at_input = sp.lambdify((THETA, K_N, I_B, I_IN), derivation.first_order, "math")
    extreme = sp.lambdify((THETA, K_N, I_B), derivation.extreme_term, "math")
    return at_input, extreme


def mobility_term(theta, kn, ib, iin=None):
    """First-order mobility term of one squarer output, in amperes.

    theta is in 1/V and kn in A/V**2. With iin the term is taken at that input. Without it
    the result is the extreme over the conduction range, reached at |Iin| = sqrt(2)*IB,
    because the derived term vanishes at Iin = 0.
    """
    _check_bias(ib)
    if not kn > 0:
        raise ValueError(f"kn {kn} must be positive")
    at_input, extreme = _mobility_functions()
    if iin is None:
        return extreme(theta, kn, ib)
    if conduction_state(iin, ib) == "out of range":
        raise ValueError("out of range: |Iin| > 2·IB")
    return at_input(theta, kn, ib, iin)


def paper_mobility_term(theta, kn, ib):
    """The constant 2*theta*IB*sqrt(IB)/sqrt(kn) of (16), for comparison."""
    _check_bias(ib)
    if not kn > 0:
        raise ValueError(f"kn {kn} must be positive")
    return 2.0 * theta * ib * math.sqrt(ib) / math.sqrt(kn)
