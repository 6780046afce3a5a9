import argparse
import sys
import tomllib
from pathlib import Path

from .. import footprint
from . import budget, design, devices, ledgers, mismatch, report


def footprints(cache):
    """Footprint area in um2 of one unit of a device, as Magic's generator draws it."""
    def area(part):
        box = footprint.get(part.kind, part.w, part.l, cache=cache).bbox
        return (box.x1 - box.x0) * (box.y1 - box.y0) / 1e6
    return area


def run(design_dir, doc_dir, build="build", limits_file="signoff/multiplier.limits.toml", attempts=True):
    try:
        limits = tomllib.loads(Path(limits_file).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"analysis: cannot read {limits_file}: {error}")
    variants = [(title, change, design.build(sizes, cascoded))
                for title, change, sizes, cascoded in design.ATTEMPTS] if attempts else []
    table = devices.extract(design.all_parts(), limits_file, build)
    calibrations = mismatch.calibrate(table, design.all_parts(), limits_file, build)
    area = footprints(str(Path(build) / "footprints"))
    results, trims = evaluate(table, limits, calibrations, design.DEVICES, area)
    recorded = [(title, change, evaluate(table, limits, calibrations, built, area)[0])
                for title, change, built in variants]
    design_dir, doc_dir = Path(design_dir), Path(doc_dir)
    design_dir.mkdir(parents=True, exist_ok=True)
    doc_dir.mkdir(parents=True, exist_ok=True)
    (design_dir / "sizing.toml").write_text(report.sizing_toml(trims))
    (doc_dir / "hand-analysis.md").write_text(report.render(results, table, limits, recorded, calibrations, trims))
    return results


def evaluate(table, limits, calibrations, devices_, area):
    """Every ledger of one set of devices, with the trims that its mismatch ledger sizes."""
    corners = ledgers.corner_list(table, limits, devices_)
    study = budget.Study(table, corners, calibrations, devices_)
    trims = budget.trims(study)
    found = ledgers.all_ledgers(table, limits, devices_, area, trims, budget.mismatch_ledgers(study), corners)
    return found, trims


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lazcell.analysis")
    parser.add_argument("--design", default="design/multiplier")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    results = run(args.design, args.doc, args.build)
    for ledger in results:
        verdict = "met" if ledger.passed else "MISSED"
        print(f"{ledger.name:22s} {verdict:7s} worst {ledger.worst:.4g} at {ledger.worst_where}")
    missed = [ledger.name for ledger in results if not ledger.passed]
    if missed:
        print(f"analysis: {len(missed)} ledgers missed: {', '.join(missed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
