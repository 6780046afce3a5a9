import argparse
import math
import os
import sys
from collections import Counter
from itertools import product
from pathlib import Path

import numpy
from spicelib import RawRead


class MeasureError(RuntimeError):
    pass


def read_table(path):
    """Numbers of every line of a text file that is not blank, one list a line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file") from error
    table = []
    for words in (line.split() for line in text.splitlines() if line.strip()):
        try:
            table.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value in {words}") from error
    return table


def read_rows(path, vectors):
    """Values of every point written by ngspice's wrdata, one row a point and one column a vector."""
    rows = []
    for numbers in read_table(path):

        # wrdata writes a scale column before every vector
        if len(numbers) != 2 * vectors:
            raise MeasureError(f"{path}: expected {vectors} vectors, found {len(numbers) / 2:g}")
        values = numbers[1::2]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: value that is not finite in {values}")
        rows.append(values)
    return rows


def read_wrdata(path, vectors):
    """Values of an operating point written by ngspice's wrdata, one per vector."""
    rows = read_rows(path, vectors)
    if len(rows) != 1:
        raise MeasureError(f"{Path(path)}: expected one operating-point row, found {len(rows)}")
    return rows[0]


def ratio_error_pct(input_current, output_current, ratio):
    """Error of a current copy against its nominal ratio, in percent."""
    if ratio <= 0:
        raise MeasureError(f"nominal ratio {ratio} must be positive")
    if input_current == 0 or not math.isfinite(input_current):
        raise MeasureError(f"input current {input_current} cannot set a ratio")
    return 100.0 * abs(output_current / (ratio * input_current) - 1.0)


def mirror(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = read_wrdata(folder / args.data, 2 * len(args.ratio))
    for index, ratio in enumerate(args.ratio):
        error = ratio_error_pct(values[2 * index], values[2 * index + 1], ratio)
        print(f"ratio_error_pct = {error:.6g}")


def loop_mismatch_mv(v1, v2, v3, v4):
    """Offset of a translinear loop, V1 + V2 - V3 - V4, in millivolts."""
    return 1000.0 * ((v1 + v2) - (v3 + v4))


def quad(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    v1, v2, v3, v4 = read_wrdata(folder / args.data, 4)
    print(f"loop_mismatch_mv = {loop_mismatch_mv(v1, v2, v3, v4):.6g}")


def solve_pair(rows, results):
    """(x, y) of the two equations a·x + b·y = c, given the rows (a, b) and the results c."""
    (a1, b1), (a2, b2) = rows
    c1, c2 = results
    determinant = a1 * b2 - a2 * b1
    if determinant == 0 or not math.isfinite(determinant):
        raise MeasureError(f"the two ac runs do not separate the conductances: {rows}")
    return (c1 * b2 - c2 * b1) / determinant, (a1 * c2 - a2 * c1) / determinant


def follower_conductances(at_x1, at_d1):
    """gm and gds of the follower M1 and the feedback M5, and gds of the bias pfet, in siemens.

    Each run is v(x1), v(d1) and the ac current out of the fvf cell's drain port, first with
    1 A into x1 and then with 1 A into d1. The drain port carries the bias pfet's current
    alone, since M5's gate takes none. gm1 includes gmb1 because M1's source is x1.
    """
    follower, feedback, bias = [], [], []
    for (x1, d1, port), (into_x1, into_d1) in ((at_x1, (1.0, 0.0)), (at_d1, (0.0, 1.0))):
        follower_current = port + into_d1
        follower.append(((d1 - x1, -x1), follower_current))
        feedback.append(((d1, x1), follower_current + into_x1))
        bias.append((d1, port))
    gds1, gm1 = solve_pair(*zip(*follower))
    gm5, gds5 = solve_pair(*zip(*feedback))
    gds_bias = -sum(d1 * port for d1, port in bias) / sum(d1 * d1 for d1, _ in bias)
    return {"gm5": gm5, "gds5": gds5, "gm1": gm1, "gds1": gds1, "gds_bias": gds_bias}


def fvf(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    magnitude, *at_x1 = read_wrdata(folder / args.data, 4)
    at_d1 = read_wrdata(folder / args.drain_data, 3)
    if magnitude <= 0:
        raise MeasureError(f"{folder / args.data}: no ac voltage at x1")
    conductances = follower_conductances(at_x1, at_d1)

    # the bench drives 1 A into x1, so |v(x1)| in volts is the resistance in ohms
    print(f"resistance_ohm = {magnitude:.6g}")
    print("small-signal conductances (uS): "
          + ", ".join(f"{name} {1e6 * value:.4g}" for name, value in conductances.items()))


STEP = 1e-6
GRID = set(product(range(-5, 6), repeat=2))
MATCH = 1e-9
DRIVE = 5e-6
FULL_SCALE = 2.5e-6
QUADRANTS = ((1, 1), (-1, 1), (-1, -1), (1, -1))


def read_grid(path):
    """Ix, Iy, Iout, the current drawn from vdd and IB of every point of the dc grid, in amperes.

    The file is wrdata's i(vix) i(viy) i(vout) i(vdd) i(vib) after the nested sweep, and must hold
    every point of the 1 uA grid from -5 to 5 uA exactly once, in any order.
    """
    rows = read_rows(path, 5)
    points = []
    for row in rows:
        point = (round(row[0] / STEP), round(row[1] / STEP))
        near = all(abs(value - step * STEP) <= MATCH for value, step in zip(row, point))
        if not near or point not in GRID:
            raise MeasureError(f"{path}: Ix, Iy = {1e6 * row[0]:g}, {1e6 * row[1]:g} uA is not a point of the grid")
        points.append(point)

    counts = Counter(points)
    for point, count in sorted(counts.items()):
        if count > 1:
            raise MeasureError(f"{path}: Ix, Iy = {point[0]}, {point[1]} uA appears {count} times")
    missing = sorted(GRID - counts.keys())
    if missing:
        raise MeasureError(f"{path}: {len(missing)} of the {len(GRID)} grid points missing, "
                           f"the first at Ix, Iy = {missing[0][0]}, {missing[0][1]} uA")

    ix, iy, iout, vdd, ib = numpy.array(rows).T
    if (ib <= 0).any():
        raise MeasureError(f"{path}: IB is not positive at every point, least {1e6 * ib.min():g} uA")
    return ix, iy, iout, -vdd, ib


def slope(x, y):
    """Least-squares slope of y against x through the origin."""
    return float((x @ y) / (x @ x))


def from_zero(ix, iy, iout):
    """Iout less its value at Ix = Iy = 0."""
    [zero] = numpy.flatnonzero((numpy.abs(ix) <= MATCH) & (numpy.abs(iy) <= MATCH))
    return iout - iout[zero]


def product_slope(ix, iy, iout):
    """K of Iout - Iout(0, 0) = K Ix Iy over the whole grid, in 1/A."""
    return slope(ix * iy, from_zero(ix, iy, iout))


def nonlinearity_pct(ix, iy, iout):
    """Largest residual of the fit K Ix Iy to Iout - Iout(0, 0), as a share of full scale (%)."""
    residual = from_zero(ix, iy, iout) - product_slope(ix, iy, iout) * ix * iy
    return float(100 * numpy.abs(residual).max() / FULL_SCALE)


def quadrant_gains(ix, iy, iout, ib):
    """K IB fitted in each quadrant, in the order (+, +), (-, +), (-, -), (+, -) of (Ix, Iy)."""
    change = from_zero(ix, iy, iout)
    gains = []
    for x_sign, y_sign in QUADRANTS:
        inside = (x_sign * ix > MATCH) & (y_sign * iy > MATCH)
        gains.append(slope((ix * iy)[inside], change[inside]) * float(numpy.mean(ib)))
    return gains


def feedthrough_pct(drive, other, iout):
    """Iout's swing over the drive range with the other input at zero, as a signed share of full scale (%).

    The slope is fitted with an intercept, so the offset at zero inputs does not enter.
    """
    axis = numpy.abs(other) <= MATCH
    centred = drive[axis] - drive[axis].mean()
    return 100 * slope(centred, iout[axis]) * DRIVE / FULL_SCALE


def dc(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ix, iy, iout, supply, ib = read_grid(folder / args.data)
    untrimmed = read_grid(folder / args.untrimmed_data)
    gains = quadrant_gains(ix, iy, iout, ib)

    print("quadrant gains (++, -+, --, +-): " + ", ".join(f"{gain:.4f}" for gain in gains))
    print(f"nonlinearity_pct = {nonlinearity_pct(ix, iy, iout):.6g}")
    for gain in gains:
        print(f"gain = {gain:.6g}")
    print(f"supply_ua = {1e6 * supply.max():.6g}")
    print(f"x_feedthrough_pct = {feedthrough_pct(ix, iy, iout):.6g}")
    print(f"y_feedthrough_pct = {feedthrough_pct(iy, ix, iout):.6g}")
    print(f"nonlinearity_untrimmed_pct = {nonlinearity_pct(*untrimmed[:3]):.6g}")


def offset(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    trimmed, untrimmed = read_wrdata(folder / args.data, 2)
    print(f"offset_ua = {1e6 * trimmed:.6g}")
    print(f"offset_untrimmed_ua = {1e6 * untrimmed:.6g}")


REFERENCE_HZ = 1e3
CORNER_DB = -3.0


def read_columns(path, columns, analysis):
    """Every row that wrdata writes for one vector of an analysis, as one array a column.

    Each row must hold exactly the named columns, every value finite.
    """
    path = Path(path)
    rows = read_table(path)
    if not rows:
        raise MeasureError(f"{path}: no {analysis} rows")
    for row in rows:
        if len(row) != len(columns):
            raise MeasureError(f"{path}: expected {len(columns)} columns ({', '.join(columns)}), found {len(row)}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: value that is not finite in {row}")
    return numpy.array(rows).T


def read_spectrum(path):
    """Frequency and complex value of every row that wrdata writes for one ac vector."""
    frequency, real, imaginary = read_columns(path, ("frequency", "real", "imaginary"), "ac")
    return frequency, real + 1j * imaginary


def gain_db(frequency, response):
    """abs(response) in dB against its value in the first row, which must be at 1 kHz."""
    if abs(frequency[0] / REFERENCE_HZ - 1) > 1e-3:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, not at 1 kHz")
    if (numpy.diff(frequency) <= 0).any():
        raise MeasureError("the sweep frequencies do not rise from row to row")
    magnitude = numpy.abs(response)
    if magnitude[0] == 0:
        raise MeasureError("no response at 1 kHz")

    # a point of exactly zero response is -inf dB, which still brackets the corner
    with numpy.errstate(divide="ignore"):
        return 20 * numpy.log10(magnitude / magnitude[0])


def bandwidth_hz(frequency, response):
    """First frequency at which abs(response) is 3 dB under its 1 kHz value, linear in log f and dB."""
    gain = gain_db(frequency, response)
    below = numpy.flatnonzero(gain <= CORNER_DB)
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB under its 1 kHz value up to {frequency[-1]:g} Hz")
    index = below[0]
    fraction = (CORNER_DB - gain[index - 1]) / (gain[index] - gain[index - 1])
    low, high = numpy.log10(frequency[index - 1:index + 1])
    return float(10 ** (low + fraction * (high - low)))


def peaking_db(frequency, response):
    """Largest rise of abs(response) over its 1 kHz value, in dB, 0 when it never rises."""
    return float(gain_db(frequency, response).max())


def ac(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    frequency, response = read_spectrum(folder / args.data)
    bandwidth = bandwidth_hz(frequency, response)
    print(f"bandwidth_mhz = {bandwidth / 1e6:.6g}")
    print(f"peaking_db = {peaking_db(frequency, response):.6g}")


HARMONICS = range(2, 10)
GRID_TOLERANCE = 1e-6
SPURIOUS_MAX_PCT = 1.0


def read_trace(path, vector):
    """Time axis and one trace of the first plot of a raw file."""
    path = Path(path)
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    # spicelib raises many kinds of exception on a damaged file, all of them reported alike
    except Exception as error:
        raise MeasureError(f"{path}: not a readable raw file ({error})") from error
    if not raw.plots:
        raise MeasureError(f"{path}: no plot in the raw file")

    names = raw.get_trace_names()
    for name in ("time", vector):
        if name.casefold() not in (known.casefold() for known in names):
            raise MeasureError(f"{path}: no trace {name}, the file holds {', '.join(names)}")
    time = numpy.asarray(raw.get_trace("time").get_wave(), dtype=float)
    value = numpy.asarray(raw.get_trace(vector).get_wave(), dtype=float)
    if not (numpy.isfinite(time).all() and numpy.isfinite(value).all()):
        raise MeasureError(f"{path}: value that is not finite in time or {vector}")
    return time, value


def coherent_record(time, value, frequency, settle, periods, points):
    """Samples of exactly the given periods after settle periods, checked to lie on the grid T/points."""
    step = 1 / (frequency * points)
    tolerance = GRID_TOLERANCE * step
    start = settle / frequency
    end = (settle + periods) / frequency

    # ngspice's linearized axis sits a few ulp off the grid (2 us comes out as 1.999999999999996e-06),
    # so the window edges get the tolerance too
    inside = (time >= start - tolerance) & (time < end - tolerance)
    if inside.sum() != periods * points:
        raise MeasureError(f"expected {periods * points} samples from {1e6 * start:g} us to {1e6 * end:g} us, "
                           f"found {inside.sum()}")
    record_time = time[inside]
    if abs(record_time[0] - start) > tolerance or (numpy.abs(numpy.diff(record_time) - step) > tolerance).any():
        raise MeasureError(f"the record is not on a grid of {1e9 * step:g} ns from {1e6 * start:g} us "
                           "(is the trace linearized?)")
    return value[inside]


def thd_pct(time, value, frequency=1e6, settle=2, periods=8, points=64):
    """Harmonics 2 to 9 against the fundamental, from the rfft of the coherent record, in percent."""
    if periods < 1:
        raise MeasureError(f"the record needs at least one period, not {periods}")
    if 2 * HARMONICS[-1] >= points:
        raise MeasureError(f"{points} points a period cannot resolve harmonic {HARMONICS[-1]}")
    record = coherent_record(time, value, frequency, settle, periods, points)
    spectrum = numpy.abs(numpy.fft.rfft(record))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental in the record")
    harmonics = spectrum[[order * periods for order in HARMONICS]]

    # a loop that rings or oscillates puts its tone between the harmonics, where the sum never looks,
    # and an aliased tone lands there too, so such a record gives no distortion figure
    between = numpy.delete(spectrum, numpy.arange(0, len(spectrum), periods))
    spurious = 100 * numpy.sqrt(numpy.sum(between ** 2)) / fundamental
    if spurious > SPURIOUS_MAX_PCT:
        raise MeasureError(f"the record holds {spurious:.3g} % of the fundamental between its harmonics, "
                           "so the output does not follow the drive (a ringing or oscillating loop)")
    return float(100 * numpy.sqrt(numpy.sum(harmonics ** 2)) / fundamental)


def thd(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, value = read_trace(folder / args.data, args.vector)
    distortion = thd_pct(time, value, args.frequency, args.settle, args.periods, args.points)
    print(f"thd_pct = {distortion:.6g}")


SETTLE_WINDOW_S = 200e-9
SETTLE_STEP_S = 0.2e-9


def read_record(path):
    """Time and value of every row that wrdata writes for one transient vector."""
    time, value = read_columns(path, ("time", "value"), "transient")
    if (numpy.diff(time) <= 0).any():
        raise MeasureError(f"{path}: the time does not rise from row to row")
    return time, value


def swing_na(time, value, window=SETTLE_WINDOW_S, step=SETTLE_STEP_S):
    """Peak-to-peak of the value over the last window of the record, in nA of a value in amperes.

    The record must be longer than the window and step at most step inside it, so that a ring at tens of
    MHz cannot fall between its points.
    """
    start = time[-1] - window
    if time[0] >= start:
        raise MeasureError(f"the record spans {time[-1] - time[0]:g} s, not more than the window of {window:g} s")
    inside = time >= start
    spacing = numpy.diff(time[inside]).max() if inside.sum() > 1 else window
    if spacing > step * (1 + 1e-6):
        raise MeasureError(f"the record steps {spacing:g} s inside the window, more than {step:g} s")
    return float(1e9 * numpy.ptp(value[inside]))


def settle(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, value = read_record(folder / args.data)
    print(f"iout_pp_na = {swing_na(time, value):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lazcell.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    copies = commands.add_parser("mirror", help="ratio error of each (input, output) pair of currents")
    copies.add_argument("--data", default="mirror.dat")
    copies.add_argument("--ratio", type=float, action="append", required=True,
                        help="nominal ratio of each pair, in the file's order")
    copies.set_defaults(run=mirror)
    loop = commands.add_parser("quad", help="loop offset from the four gate voltages of a quad")
    loop.add_argument("--data", default="quad.dat")
    loop.set_defaults(run=quad)
    follower = commands.add_parser("fvf", help="resistance at x1 and the small-signal conductances")
    follower.add_argument("--data", default="fvf.dat", help="run with 1 A ac into x1")
    follower.add_argument("--drain-data", default="fvf_d1.dat", help="run with 1 A ac into d1")
    follower.set_defaults(run=fvf)
    grid = commands.add_parser("dc", help="nonlinearity, quadrant gains, supply and feedthrough over the dc grid")
    grid.add_argument("--data", default="dc.dat")
    grid.add_argument("--untrimmed-data", default="dc_untrimmed.dat", help="the same grid before trim")
    grid.set_defaults(run=dc)
    zero = commands.add_parser("offset", help="Iout at zero inputs, trimmed and untrimmed")
    zero.add_argument("--data", default="offset.dat")
    zero.set_defaults(run=offset)
    response = commands.add_parser("ac", help="-3 dB bandwidth and peaking of Iout against its 1 kHz value")
    response.add_argument("--data", default="ac.dat", help="wrdata of i(vout) from ac dec 20 1k 10g")
    response.set_defaults(run=ac)
    distortion = commands.add_parser("thd", help="harmonic distortion of Iout from H2 to H9, in percent")
    distortion.add_argument("--data", default="thd.raw", help="raw file written after linearize")
    distortion.add_argument("--frequency", type=float, default=1e6, help="fundamental, in Hz")
    distortion.add_argument("--settle", type=float, default=2, help="periods left out before the record")
    distortion.add_argument("--periods", type=int, default=8, help="periods in the record")
    distortion.add_argument("--points", type=int, default=64, help="samples a period")
    distortion.add_argument("--vector", default="i(vout)", help="trace of the output current")
    distortion.set_defaults(run=thd)
    ring = commands.add_parser("settle", help="peak-to-peak of Iout over the last 200 ns of a transient, in nA")
    ring.add_argument("--data", default="settle.dat", help="wrdata of i(vout) from a transient")
    ring.set_defaults(run=settle)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
