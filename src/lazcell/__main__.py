import argparse
import sys
import tomllib
from pathlib import Path

from . import primitives

DESIGN = Path("design/primitives.toml")


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"lazcell: cannot read {path}: {error}")


def _sized(data, sizing):
    """Entries that name devices of the sizing table get those devices' W, L and units."""
    devices = sizing.get("device", {})

    def size(name):
        if name not in devices:
            raise SystemExit(f"lazcell: the sizing table has no device {name}")
        entry = devices[name]
        return entry["w"], entry["l"], entry["units"], entry["kind"]

    for entry in data.get("sized_quad", []):
        sizes = [size(name) for name in entry["devices"]]
        if len({kind for *_, kind in sizes}) != 1:
            raise SystemExit(f"lazcell: {entry['name']} mixes device types")
        yield "quad", dict(name=entry["name"], device=sizes[0][3], rows=entry.get("rows", 1),
                           **{key: {"w": w, "l": l, "units": units}
                              for key, (w, l, units, _) in zip(primitives.QUAD_DEVICES, sizes)})
    for entry in data.get("sized_mirror", []):
        diode = size(entry["input"])
        outputs = [size(name) for name in entry["outputs"]]
        for w, l, _, kind in outputs:
            if (w, l, kind) != diode[:2] + (diode[3],):
                raise SystemExit(f"lazcell: {entry['name']} copies between unequal units")
        # a device of several units that feeds several nodes is split into one output a unit
        counts = []
        for name, (_, _, units, _) in zip(entry["outputs"], outputs):
            counts += [1] * units if name in entry.get("split", []) else [units]
        # an input whose drain is not its gate in the table is closed by a cascode outside the cell
        reference = devices[entry["input"]]
        yield "mirror", dict(name=entry["name"], device=diode[3], w=diode[0], l=diode[1],
                             input=diode[2], outputs=counts, diode=reference["drain"] == reference["gate"])
    for entry in data.get("sized_fvf", []):
        follower = size(entry["follower"])[:3] if "follower" in entry else None
        yield "fvf", dict(name=entry["name"], feedback=size(entry["feedback"])[:3],
                          bias=size(entry["bias"])[:3], follower=follower)


def catalogue(path=DESIGN, cache="build/footprints"):
    data = _read(path)
    if "sizing" in data:
        for kind, entry in _sized(data, _read(Path(path).parent / data["sizing"])):
            data.setdefault(kind, []).append(entry)
    cells = []
    for entry in data.get("quad", []):
        sizes = {key: (entry[key]["w"], entry[key]["l"], entry[key]["units"])
                 for key in primitives.QUAD_DEVICES}
        cells.append(primitives.quad(entry["name"], entry["device"], sizes, rows=entry.get("rows", 1),
                                     dummies=entry.get("dummies", True), cache=cache))
    for entry in data.get("mirror", []):
        cells.append(primitives.mirror(entry["name"], entry["device"], entry["w"], entry["l"],
                                       entry["input"], entry["outputs"], dummies=entry.get("dummies", True),
                                       diode=entry.get("diode", True), cache=cache))
    for entry in data.get("fvf", []):
        follower = entry.get("follower")
        cells.append(primitives.fvf(entry["name"], tuple(entry["feedback"]), tuple(entry["bias"]),
                                    tuple(follower) if follower else None, cache=cache))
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
