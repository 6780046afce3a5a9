import math
import shutil
import tomllib
from pathlib import Path

import pytest

from lazcell.analysis import __main__ as analysis
from lazcell.analysis import design, devices, ledgers, squarer
from lazcell.analysis.ledgers import Ledger, LedgerError, judge, pick_worst

LIMITS = "signoff/multiplier.limits.toml"


@pytest.fixture(scope="module")
def table():
    return devices.extract(LIMITS, "build")


@pytest.fixture(scope="module")
def tt(table):
    return ledgers.Corner(table, "tt_27", 27.0, 1.8)


# committed files

def test_fresh_run_equals_committed(tmp_path):
    analysis.run(tmp_path / "design", tmp_path / "doc", "build", LIMITS)
    assert (tmp_path / "design" / "sizing.toml").read_text() == Path("design/multiplier/sizing.toml").read_text()
    assert (tmp_path / "doc" / "hand-analysis.md").read_text() == Path("doc/hand-analysis.md").read_text()


def test_files_name_their_generator():
    assert "python -m lazcell.analysis" in Path("design/multiplier/sizing.toml").read_text().splitlines()[0]
    assert "python -m lazcell.analysis" in Path("doc/hand-analysis.md").read_text().splitlines()[0]


def test_sizing_lists_every_device():
    sizing = tomllib.loads(Path("design/multiplier/sizing.toml").read_text())["device"]
    assert sorted(sizing) == sorted(part.name for part in design.DEVICES)
    for entry in sizing.values():
        assert {"kind", "w", "l", "fingers", "units"} <= set(entry)


# verdicts at the limit

def ledger_of(values):
    ledger = Ledger("test", "target", ["where", "value"])
    ledger.rows = [[f"row{index}", value] for index, value in enumerate(values)]
    return ledger


def test_least_limit_edges():
    assert judge(ledger_of([0.0501, 0.2]), 1, 0.05).passed
    assert not judge(ledger_of([0.0499, 0.2]), 1, 0.05).passed


def test_greatest_limit_edges():
    assert judge(ledger_of([134.9, 10]), 1, 135, largest=True, inclusive=False).passed
    assert not judge(ledger_of([135.1, 10]), 1, 135, largest=True, inclusive=False).passed
    assert not judge(ledger_of([135.0, 10]), 1, 135, largest=True, inclusive=False).passed


@pytest.mark.parametrize("largest", [False, True])
def test_worst_in_both_orders(largest):
    forward = pick_worst([["a", 1.0], ["b", 2.0]], 1, largest)
    backward = pick_worst([["b", 2.0], ["a", 1.0]], 1, largest)
    assert forward == backward == (["b", 2.0] if largest else ["a", 1.0])


@pytest.mark.parametrize("bad", [float("nan"), None, "x"])
def test_unjudgeable_value_fails(bad):
    with pytest.raises(LedgerError):
        judge(ledger_of([0.2, bad]), 1, 0.05)


def test_empty_ledger_fails():
    with pytest.raises(LedgerError):
        judge(ledger_of([]), 1, 0.05)


def test_supply_picks_the_worst_grid_point():
    supply = ledgers.supply_ledger()
    worst = max(sum(design.supply_branches(ix, iy).values()) for ix in design.GRID for iy in design.GRID)
    assert supply.worst == worst


def test_edge_of_conduction():
    assert design.loop_currents(2 * design.IB)["m3"] == 0.0
    assert design.loop_currents(-2 * design.IB)["m4"] == 0.0
    with pytest.raises(ValueError, match="out of range"):
        design.loop_currents(2 * design.IB + 0.01)


# missing or garbled inputs

def test_missing_limits_fail(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        analysis.run(tmp_path, tmp_path, "build", tmp_path / "absent.toml")


def test_garbled_parameter_table_fails(tmp_path, table):
    cache = tmp_path / "devices.json"
    cache.write_text(Path("build/analysis/devices.json").read_text().replace('"kp"', '"kq"', 1))
    with pytest.raises(devices.DeviceError):
        devices.load(cache)


def test_corner_missing_from_table_fails(table):
    limits = tomllib.loads(Path(LIMITS).read_text())
    trimmed = {name: value for name, value in table.items() if name != "ff_m40"}
    with pytest.raises(devices.DeviceError):
        ledgers.all_ledgers(trimmed, limits)


# second simulation: the squarer core at the hand analysis's own node voltages

def core(tmp_path, tt, iin, ib=design.IB, sign=1):
    assert shutil.which("ngspice"), "ngspice is not installed"
    d3 = ledgers.nodes(tt, iin)["d3"]
    return squarer.simulate(tmp_path / f"core_{iin:g}_{ib:g}_{sign}", iin, ib, d3, branch_sign=sign)


def test_squarer_law(tmp_path, tt):
    expected = 5.0 ** 2 / (4 * design.IB)
    assert core(tmp_path, tt, 5.0) == pytest.approx(expected, rel=0.05)


def test_squarer_law_catches_doubled_bias(tmp_path, tt):
    expected = 5.0 ** 2 / (4 * design.IB)
    assert not math.isclose(core(tmp_path, tt, 5.0, ib=2 * design.IB), expected, rel_tol=0.05)


def test_squarer_law_catches_swapped_sign(tmp_path, tt):
    expected = 5.0 ** 2 / (4 * design.IB)
    assert not math.isclose(core(tmp_path, tt, 5.0, sign=-1), expected, rel_tol=0.05)
