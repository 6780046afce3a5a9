import argparse
import sys
import tomllib
from pathlib import Path

from . import primitives

DESIGN = Path("design/primitives.toml")


def catalogue(path=DESIGN, cache="build/footprints"):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"lazcell: cannot read {path}: {error}")
    cells = []
    for entry in data.get("quad", []):
        sizes = {key: (entry[key]["w"], entry[key]["l"], entry[key]["units"])
                 for key in primitives.QUAD_DEVICES}
        cells.append(primitives.quad(entry["name"], entry["device"], sizes, rows=entry.get("rows", 1),
                                     dummies=entry.get("dummies", True), cache=cache))
    for entry in data.get("mirror", []):
        cells.append(primitives.mirror(entry["name"], entry["device"], entry["w"], entry["l"],
                                       entry["input"], entry["outputs"],
                                       dummies=entry.get("dummies", True), cache=cache))
    return cells


def build(args):
    for cell in catalogue(args.design, f"{args.out}/footprints"):
        for path in cell.write(args.out):
            print(f"wrote {path}")


def cells(args):
    for cell in catalogue(args.design, f"{args.out}/footprints"):
        print(cell.name)


def check_layout(args):
    from . import checks
    names = []
    for config in args.configs:
        try:
            data = tomllib.loads(Path(config).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            print(f"check-layout: cannot read {config}: {error}")
            return 1
        names += data.get("library", {}).get("cells", [])
        names += [entry["name"] for entry in data.get("cell", []) if entry.get("layout", "x")]
    if not names:
        print("check-layout: no cells with a layout in " + " ".join(args.configs))
        return 1
    return checks.main([f"{args.out}/manifests/{name}.json" for name in names])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lazcell")
    parser.add_argument("--out", default="build")
    parser.add_argument("--design", default=str(DESIGN))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("build").set_defaults(run=build)
    commands.add_parser("cells").set_defaults(run=cells)
    checker = commands.add_parser("check-layout")
    checker.add_argument("configs", nargs="+")
    checker.set_defaults(run=check_layout)
    args = parser.parse_args(argv)
    return args.run(args) or 0


if __name__ == "__main__":
    sys.exit(main())
