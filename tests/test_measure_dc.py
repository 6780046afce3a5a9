import shutil
from pathlib import Path

import numpy
import pytest

from conftest import measure_failure
from lazcell import measure
from lazcell.measure import nonlinearity_pct, product_slope, quadrant_gains, read_grid

UA = 1e-6
IB = 10 * UA
STEPS = numpy.arange(-5, 6) * UA
IY, IX = (axis.ravel() for axis in numpy.meshgrid(STEPS, STEPS, indexing="ij"))
IDEAL = IX * IY / IB
ORDER = ["nonlinearity_pct"] + ["gain"] * 4 + ["supply_ua", "x_feedthrough_pct", "y_feedthrough_pct",
                                               "nonlinearity_untrimmed_pct"]


def grid_lines(iout, drawn=100 * UA, ib=IB):
    columns = numpy.broadcast_arrays(IX, IY, iout, -drawn, ib)
    table = numpy.column_stack([array for column in columns for array in (IX, column)])
    return [" ".join(f"{value:.17g}" for value in row) for row in table]


def write(folder, lines, untrimmed=None):
    (folder / "dc.dat").write_text("\n".join(lines) + "\n")
    (folder / "dc_untrimmed.dat").write_text("\n".join(untrimmed or lines) + "\n")


def run(folder, monkeypatch, capsys, command="dc"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main([command]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


def test_figures_print_in_order(tmp_path, monkeypatch, capsys):
    write(tmp_path, grid_lines(IDEAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["dc"]) == 0
    first, *lines = capsys.readouterr().out.splitlines()
    assert first.startswith("quadrant gains") and " = " not in first
    assert [line.split(" = ")[0] for line in lines] == ORDER


# Ix^2 is orthogonal to Ix Iy over the grid, so K stays 1/IB and the residual is c (Ix / 5 uA)^2,
# largest at |Ix| = 5 uA: nonlinearity = 100 c / 2.5 uA

@pytest.mark.parametrize("expected", [1.99, 2.01])
def test_nonlinearity_at_the_limit(tmp_path, monkeypatch, capsys, expected):
    bow = expected / 100 * 2.5 * UA * (IX / (5 * UA)) ** 2
    write(tmp_path, grid_lines(IDEAL + bow), grid_lines(IDEAL + 2 * bow))
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["nonlinearity_pct"] == [pytest.approx(expected, abs=1e-6)]
    assert figures["nonlinearity_untrimmed_pct"] == [pytest.approx(2 * expected, abs=1e-6)]


@pytest.mark.parametrize("gains", [[1.05, 1.02, 0.95, 0.98], [0.95, 0.98, 1.05, 1.02]])
def test_quadrant_gains_in_order(tmp_path, monkeypatch, capsys, gains):
    scale = numpy.ones_like(IX)
    for gain, (x_sign, y_sign) in zip(gains, measure.QUADRANTS):
        scale[(x_sign * IX > 0) & (y_sign * IY > 0)] = gain
    write(tmp_path, grid_lines(scale * IDEAL))
    assert run(tmp_path, monkeypatch, capsys)["gain"] == pytest.approx(gains, abs=1e-6)


@pytest.mark.parametrize("leak", [0.01, -0.01])
def test_feedthrough_of_each_sign(tmp_path, monkeypatch, capsys, leak):
    write(tmp_path, grid_lines(IDEAL + leak * IX + 0.3 * UA))
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["x_feedthrough_pct"] == [pytest.approx(100 * leak * 5 / 2.5, abs=1e-6)]
    assert figures["y_feedthrough_pct"] == [pytest.approx(0, abs=1e-6)]

    write(tmp_path, grid_lines(IDEAL + leak * IY))
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["x_feedthrough_pct"] == [pytest.approx(0, abs=1e-6)]
    assert figures["y_feedthrough_pct"] == [pytest.approx(100 * leak * 5 / 2.5, abs=1e-6)]


@pytest.mark.parametrize("peak", [(-5, -5), (5, 5)])
def test_supply_is_the_largest_draw(tmp_path, monkeypatch, capsys, peak):
    drawn = numpy.where((IX == peak[0] * UA) & (IY == peak[1] * UA), 131.8 * UA, 100 * UA)
    write(tmp_path, grid_lines(IDEAL, drawn=drawn))
    assert run(tmp_path, monkeypatch, capsys)["supply_ua"] == [pytest.approx(131.8, abs=1e-6)]


# hand calculation: Iout = 1.1 Ix Iy / IB + 0.2 uA leaves 1.1 Ix Iy / IB once Iout(0, 0) is taken
# off, so K = 1.1 / IB = 1.1e5 /A, no residual, and K IB = 1.1 in every quadrant

def test_hand_calculation(tmp_path):
    write(tmp_path, grid_lines(1.1 * IDEAL + 0.2 * UA)[::-1])
    ix, iy, iout, supply, ib = read_grid(tmp_path / "dc.dat")
    assert product_slope(ix, iy, iout) == pytest.approx(1.1e5, rel=1e-12)
    assert nonlinearity_pct(ix, iy, iout) == pytest.approx(0, abs=1e-9)
    assert quadrant_gains(ix, iy, iout, ib)[2] == pytest.approx(1.1, rel=1e-12)
    assert supply.max() == pytest.approx(100 * UA)


def drop(lines):
    return lines[:60] + lines[61:]


def repeat(lines):
    return lines[:60] + [lines[61]] + lines[61:]


def extra(lines):
    return lines + ["6e-6 6e-6 6e-6 1e-6 6e-6 0 6e-6 -1e-4 6e-6 1e-5"]


def shift(step):
    def change(lines):
        words = lines[30].split()
        words[1] = repr(float(words[1]) + step)
        return lines[:30] + [" ".join(words)] + lines[31:]
    return change


def test_grid_matches_within_a_nanoamp(tmp_path, monkeypatch, capsys):
    write(tmp_path, shift(0.5e-9)(grid_lines(IDEAL)))
    assert run(tmp_path, monkeypatch, capsys)["nonlinearity_pct"][0] < 0.01


def garble(word):
    def change(lines):
        words = lines[30].split()
        words[5] = word
        return lines[:30] + [" ".join(words)] + lines[31:]
    return change


def short_row(lines):
    return lines[:30] + [" ".join(lines[30].split()[:8])] + lines[31:]


def failure(folder, monkeypatch, capsys, command="dc"):
    return measure_failure(command, folder, monkeypatch, capsys)


@pytest.mark.parametrize("bad", ["dc.dat", "dc_untrimmed.dat"])
@pytest.mark.parametrize("change, message", [
    (drop, "grid points missing"),
    (repeat, "appears 2 times"),
    (extra, "not a point of the grid"),
    (shift(2e-9), "not a point of the grid"),
    (garble("nan"), "not finite"),
    (garble("abc"), "unparsed"),
    (short_row, "expected 5 vectors"),
    (lambda lines: [], "121 of the 121 grid points missing"),
    (lambda lines: grid_lines(IDEAL, ib=0.0), "IB is not positive"),
])
def test_bad_grid_fails(tmp_path, monkeypatch, capsys, change, message, bad):
    write(tmp_path, grid_lines(IDEAL))
    (tmp_path / bad).write_text("".join(line + "\n" for line in change(grid_lines(IDEAL))))
    assert message in failure(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("present", ["dc.dat", "dc_untrimmed.dat"])
def test_missing_grid_fails(tmp_path, monkeypatch, capsys, present):
    (tmp_path / present).write_text("\n".join(grid_lines(IDEAL)) + "\n")
    assert "cannot read" in failure(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("trimmed, untrimmed", [(0.12, -0.35), (-0.27, 0.41)])
def test_offset_keeps_its_sign(tmp_path, monkeypatch, capsys, trimmed, untrimmed):
    (tmp_path / "offset.dat").write_text(f"0 {trimmed * UA!r} 0 {untrimmed * UA!r}\n")
    figures = run(tmp_path, monkeypatch, capsys, "offset")
    assert figures == {"offset_ua": [pytest.approx(trimmed, abs=1e-6)],
                       "offset_untrimmed_ua": [pytest.approx(untrimmed, abs=1e-6)]}


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "one operating-point row"),
    ("0 1.2e-7 0 -3.5e-7\n0 1.2e-7 0 -3.5e-7\n", "one operating-point row"),
    ("0 1.2e-7 0 -3.5e-7x\n", "unparsed"),
    ("0 1.2e-7 0 nan\n", "not finite"),
    ("0 1.2e-7\n", "expected 2 vectors"),
])
def test_bad_offset_fails(tmp_path, monkeypatch, capsys, text, message):
    if text is not None:
        (tmp_path / "offset.dat").write_text(text)
    assert message in failure(tmp_path, monkeypatch, capsys, "offset")


# a second method on the simulated grid of the dc bench at tt_27 (signoff sim, nominal models)

def test_simulated_grid_against_a_direct_solve(tmp_path, capsys, monkeypatch):
    fixture = Path(__file__).parent / "fixtures"
    shutil.copy(fixture / "dc_tt_27.dat", tmp_path / "dc.dat")
    shutil.copy(fixture / "dc_untrimmed_tt_27.dat", tmp_path / "dc_untrimmed.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["dc"]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed.setdefault(name, []).append(float(value))

    rows = numpy.loadtxt(tmp_path / "dc.dat")
    ix, iy, iout, ib = rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 9]
    zero = iout[(numpy.abs(ix) < 1e-9) & (numpy.abs(iy) < 1e-9)][0]
    product = ix * iy
    [k], *_ = numpy.linalg.lstsq(product[:, None], iout - zero, rcond=None)
    residual = 100 * numpy.max(numpy.abs(iout - zero - k * product)) / 2.5e-6
    assert printed["nonlinearity_pct"][0] == pytest.approx(residual, rel=1e-4)
    gains = []
    for sx, sy in ((1, 1), (-1, 1), (-1, -1), (1, -1)):
        chosen = (numpy.sign(ix) == sx) & (numpy.sign(iy) == sy)
        [kq], *_ = numpy.linalg.lstsq(product[chosen][:, None], (iout - zero)[chosen], rcond=None)
        gains.append(kq * numpy.mean(ib))
    assert printed["gain"] == pytest.approx(gains, rel=1e-4)
    # the quadrants differ by more than the tolerance, so a swapped order would fail
    assert max(gains) - min(gains) > 1e-3
