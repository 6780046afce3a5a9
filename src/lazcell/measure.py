import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, vectors):
    """Values of an operating point written by ngspice's wrdata, one per vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise MeasureError(f"{path}: expected one operating-point row, found {len(rows)}")
    try:
        numbers = [float(word) for word in rows[0]]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value in {rows[0]}") from error

    # wrdata writes a scale column before every vector
    if len(numbers) != 2 * vectors:
        raise MeasureError(f"{path}: expected {vectors} vectors, found {len(numbers) / 2:g}")
    values = numbers[1::2]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: value that is not finite in {values}")
    return values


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lazcell.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    copies = commands.add_parser("mirror", help="ratio error of each (input, output) pair of currents")
    copies.add_argument("--data", default="mirror.dat")
    copies.add_argument("--ratio", type=float, action="append", required=True,
                        help="nominal ratio of each pair, in the file's order")
    copies.set_defaults(run=mirror)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
