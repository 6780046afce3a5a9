import argparse
import sys
import tomllib
from pathlib import Path

from . import devices, ledgers, report


def run(design_dir, doc_dir, build="build", limits_file="signoff/multiplier.limits.toml"):
    try:
        limits = tomllib.loads(Path(limits_file).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"analysis: cannot read {limits_file}: {error}")
    table = devices.extract(limits_file, build)
    results = ledgers.all_ledgers(table, limits)
    design_dir, doc_dir = Path(design_dir), Path(doc_dir)
    design_dir.mkdir(parents=True, exist_ok=True)
    doc_dir.mkdir(parents=True, exist_ok=True)
    (design_dir / "sizing.toml").write_text(report.sizing_toml())
    (doc_dir / "hand-analysis.md").write_text(report.render(results, table, limits))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lazcell.analysis")
    parser.add_argument("--design", default="design/multiplier")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    results = run(args.design, args.doc, args.build)
    for ledger in results:
        verdict = "met" if ledger.passed else "MISSED"
        print(f"{ledger.name:12s} {verdict:7s} worst {ledger.worst:.4g} at {ledger.worst_where}")
    missed = [ledger.name for ledger in results if not ledger.passed]
    if missed:
        print(f"analysis: {len(missed)} ledgers missed: {', '.join(missed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
