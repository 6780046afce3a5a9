import re
from dataclasses import replace

import pytest

import synthetic
from lazcell import search
from synthetic import EDGE, IBL, Block

RELTOL = float(re.search(r"reltol=(\S+)", synthetic.SPICE["options"])[1])
# uA: ngspice keeps a point within reltol of its value, Iout stays under 4 uA and a figure weighs its points by 2
TOLERANCE = 2 * 4.0 * RELTOL
FLIPS = {"trim_a": 0.97, "trim_b": 1.03, "trim_bal": 0.97, "trim_out": 1.03}


# cases, each a block with known errors and the temperature of its run

def squarers(error_a, error_b):
    # weight errors keep the residuals off the step grid
    return lambda bare: replace(bare, error_a=error_a, error_b=error_b, flip=FLIPS,
                                gain={"trim_a": 0.02, "trim_b": -0.03})


def trim_a_end(negative, inside):
    """An error of squarer a that lies some steps within one end of trim_a's range, or beyond it if inside < 0."""
    def build(bare):
        block = replace(bare, flip=FLIPS)
        end = block.setting("trim_a", block.ones("trim_a") | (block.negative("trim_a") if negative else 0))
        needed = end - (-1 if negative else 1) * inside * block.steps["trim_a"]
        return replace(block, error_a=-needed)
    return build


def top_bit(shift, direction):
    """Squarer a with its top bit off by some steps and an error whose code sets that bit."""
    def build(bare):
        trim = bare.trim("trim_a")
        steps = trim.weights[-1] + 50
        return replace(bare, error_a=-direction * steps * bare.steps["trim_a"], flip=FLIPS,
                       shift={("trim_a", trim.magnitude_bits - 1): shift})
    return build


def balance(mismatch, offset):
    return lambda bare: replace(bare, error_a=0.07, error_b=-0.04, mismatch_b=mismatch, offset=offset, flip=FLIPS)


CASES = {
    "a_larger": (squarers(0.30, -0.12), 27),
    "b_larger": (squarers(-0.12, 0.30), 27),
    "a_full_positive": (trim_a_end(False, 0.25), 27),
    "a_full_negative": (trim_a_end(True, 0.25), 27),
    "a_top_bit_high": (top_bit(+6, +1), 27),
    "a_top_bit_low": (top_bit(-6, -1), 27),
    "a_beyond_positive": (trim_a_end(False, -60), 27),
    "a_beyond_negative": (trim_a_end(True, -60), 27),
    "gain_high_offset_low": (balance(0.015, -0.4), 27),
    "gain_low_offset_high": (balance(-0.015, 0.4), 27),
    "gain_high_wide": (balance(0.1, -0.4), 27),
    "gain_low_wide": (balance(-0.1, 0.4), 27),
    "offset_drift": (lambda bare: replace(bare, error_a=0.1, offset=0.4, drift=0.002), 85),
}


@pytest.fixture(scope="module")
def bare():
    return Block(*synthetic.read_trims())


@pytest.fixture(scope="module")
def simulate(bare, tmp_path_factory):
    runs = {}

    def simulate(case):
        if case not in runs:
            build, temp = CASES[case]
            block = build(bare)
            runs[case] = block, synthetic.run(block, tmp_path_factory.mktemp(case), temp)
        block, run = runs[case]
        assert not run.errors, "\n".join(run.errors[:6])
        return block, run

    return simulate


# figures in uA, each with the codes that the search had set when it took it

def along(block, codes, iy_sign):
    return (block.iout(EDGE, iy_sign * EDGE, codes) - block.iout(-EDGE, -iy_sign * EDGE, codes)) / 2


def even(block, codes):
    ends = [(EDGE, 0), (-EDGE, 0), (0, EDGE), (0, -EDGE)]
    return sum(block.iout(ix, iy, codes) for ix, iy in ends) / 4 - block.iout(0, 0, codes)


def one_step(figure, codes, name):
    """How far bit 0 of a trim moves a figure at the codes found, the most that the search may leave."""
    return abs(figure({**codes, name: codes[name] ^ 1}) - figure(codes))


def sign_set(block, codes, name):
    return bool(codes[name] & block.negative(name))


def test_output_sign(bare, tmp_path):
    control = [".control", f"alter iix dc = {EDGE:g}e-6", f"alter iiy dc = {EDGE:g}e-6", "op",
               "let iout_same = i(vout)", "print iout_same", f"alter iiy dc = {-EDGE:g}e-6", "op",
               "let iout_opposite = i(vout)", "print iout_opposite", ".endc"]
    run = synthetic.run(bare, tmp_path, control=control)
    assert not run.errors

    # zero codes add nothing, so the bare block is the ideal product
    product = EDGE * EDGE / (2 * IBL)
    assert run.printed["iout_same"] * 1e6 == pytest.approx(product, abs=TOLERANCE)
    assert run.printed["iout_opposite"] * 1e6 == pytest.approx(-product, abs=TOLERANCE)
    assert bare.iout(EDGE, EDGE, {}) == pytest.approx(product)


@pytest.mark.parametrize("case", ["a_larger", "b_larger"])
def test_both_squarers(simulate, case):
    block, run = simulate(case)
    codes = run.codes()
    found_a = {"trim_a": codes["trim_a"]}
    found_ab = {**found_a, "trim_b": codes["trim_b"]}

    # each code opposes its own squarer's error
    assert sign_set(block, codes, "trim_a") == (block.error_a > 0)
    assert sign_set(block, codes, "trim_b") == (block.error_b > 0)

    residual_a, residual_b = block.iin_a(0, 0, codes), block.iin_b(0, 0, codes)
    assert abs(residual_a) <= one_step(lambda c: block.iin_a(0, 0, c), codes, "trim_a") + TOLERANCE
    assert abs(residual_b) <= one_step(lambda c: block.iin_b(0, 0, c), codes, "trim_b") + TOLERANCE
    assert run.printed["trim_a_residual_ua"] == pytest.approx(along(block, found_a, +1), abs=TOLERANCE)
    assert run.printed["trim_b_residual_ua"] == pytest.approx(along(block, found_ab, -1), abs=TOLERANCE)
    assert run.printed["trim_a_in_range"] == run.printed["trim_b_in_range"] == 1


@pytest.mark.parametrize("case, negative", [("a_full_positive", False), ("a_full_negative", True)])
def test_code_at_an_end(simulate, case, negative):
    block, run = simulate(case)
    code = run.codes()["trim_a"]
    end = block.ones("trim_a") | (block.negative("trim_a") if negative else 0)
    assert run.printed["trim_a_in_range"] == 1
    assert sign_set(block, {"trim_a": code}, "trim_a") == negative
    assert abs(block.setting("trim_a", code) - block.setting("trim_a", end)) <= \
        one_step(lambda c: block.setting("trim_a", c["trim_a"]), {"trim_a": end}, "trim_a") + TOLERANCE


@pytest.mark.parametrize("case", ["a_top_bit_high", "a_top_bit_low"])
def test_top_bit_off_by_steps(simulate, case):
    block, run = simulate(case)
    codes = run.codes()
    top = block.trim("trim_a").magnitude_bits - 1
    assert codes["trim_a"] >> top & 1
    assert abs(block.iin_a(0, 0, codes)) <= one_step(lambda c: block.iin_a(0, 0, c), codes, "trim_a") + TOLERANCE


@pytest.mark.parametrize("case, negative", [("a_beyond_positive", False), ("a_beyond_negative", True)])
def test_error_beyond_the_range(simulate, case, negative):
    block, run = simulate(case)
    codes = run.codes()
    assert run.printed["trim_a_in_range"] == 0
    assert run.printed["trim_b_in_range"] == 1

    # the code stops at the end nearest the error
    assert codes["trim_a"] == block.ones("trim_a") | (block.negative("trim_a") if negative else 0)


@pytest.mark.parametrize("case", ["gain_high_offset_low", "gain_low_offset_high",
                                  "gain_high_wide",
                                  "gain_low_wide"])
def test_balance_and_offset(simulate, case):
    block, run = simulate(case)
    codes = run.codes()
    before_out = {**codes, "trim_out": 0}

    # the balance code cancels d_b, and the output code opposes what is left at zero inputs
    assert sign_set(block, codes, "trim_bal") == (block.mismatch_b < 0)
    assert sign_set(block, codes, "trim_out") == (block.iout(0, 0, before_out) > 0)

    residual = even(block, codes)
    assert abs(residual) <= one_step(lambda c: even(block, c), codes, "trim_bal") + TOLERANCE
    assert run.printed["trim_bal_residual_ua"] == pytest.approx(even(block, before_out), abs=TOLERANCE)

    offset = block.iout(0, 0, codes)
    assert abs(run.trimmed) <= one_step(lambda c: block.iout(0, 0, c), codes, "trim_out") + TOLERANCE
    assert run.trimmed == pytest.approx(offset, abs=TOLERANCE)
    assert run.printed["trim_out_residual_ua"] == pytest.approx(offset, abs=TOLERANCE)
    assert run.untrimmed == pytest.approx(block.iout(0, 0, {}), abs=TOLERANCE)


def test_offset_measured_at_the_corner(simulate):
    block, run = simulate("offset_drift")
    codes = run.codes()
    _, temp = CASES["offset_drift"]
    assert run.printed["temp_trim_c"] == search.SEARCH_TEMP
    assert run.printed["temp_measure_c"] == temp

    # trimmed at 27 C, then measured at the corner
    assert abs(block.iout(0, 0, codes)) <= one_step(lambda c: block.iout(0, 0, c), codes, "trim_out") + TOLERANCE
    assert run.printed["trim_out_residual_ua"] == pytest.approx(block.iout(0, 0, codes), abs=TOLERANCE)
    assert run.trimmed == pytest.approx(block.iout(0, 0, codes, temp), abs=TOLERANCE)
    assert run.untrimmed == pytest.approx(block.iout(0, 0, {}, temp), abs=TOLERANCE)


def test_search_lines_fix_the_count(bare):
    found = search.Search(bare.trims)
    sweeps = [line.split() for line in found.lines if line.startswith("dc ")]
    assert [(int(words[2]), int(words[3])) for words in sweeps] == [(stage.start, stage.end) for stage in found.stages]
    assert search.cost(bare.trims) == (len(sweeps), found.points, found.measured)
    assert found.points == sum(int(words[3]) - int(words[2]) + 1 for words in sweeps)

    # no sweep inside a branch or a loop, so the codes found cannot change the count
    depth = 0
    for line in found.lines:
        word = (line.split() or [""])[0]
        depth += (word in ("if", "while", "repeat", "dowhile", "foreach")) - (word == "end")
        assert not (depth and word in ("dc", "op")), line


@pytest.mark.parametrize("case", CASES)
def test_points_of_every_run(simulate, case):
    block, run = simulate(case)
    sweeps, points, measured = search.cost(block.trims)
    stages = search.Search(block.trims).stages

    # the bench runs one op before the search and one after it
    assert len(run.rows) == sweeps + 2
    assert run.rows[0] == run.rows[-1] == 1
    assert run.rows[1:-1] == [stage.end - stage.start + 1 for stage in stages]
    assert sum(run.rows[1:-1]) == points

    # ngspice drops the commas of the echo line
    echoed = re.search(r"^trim search: (\d+) sweeps,? (\d+) points,? (\d+) measured$", run.log, re.M)
    assert echoed and tuple(map(int, echoed.groups())) == (sweeps, points, measured)
