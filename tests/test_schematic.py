import re
import sys
import tomllib
from pathlib import Path

import pytest

from lazcell.analysis import design

sys.path.insert(0, "xschem")
import benches  # noqa: E402
import multiplier  # noqa: E402

SIZING = tomllib.loads(Path("design/multiplier/sizing.toml").read_text())
SCHEMATIC = Path("xschem/multiplier.sch").read_text()


def instances(text):
    return re.findall(r"\{name=(\w+) W=([\d.]+) L=([\d.]+) nf=(\d+) mult=(\d+) model=(\w+)_01v8 ", text)


# generated files against a fresh run of their generators

def test_schematic_and_symbol_are_fresh():
    assert multiplier.schematic(SIZING) == SCHEMATIC
    assert Path("xschem/multiplier.sym").read_text() == multiplier.symbol_text("multiplier", multiplier.ports(SIZING))


@pytest.mark.parametrize("bench", sorted(benches.BENCHES))
def test_benches_are_fresh(bench):
    nodesets = Path("xschem/multiplier.nodeset").read_text().strip()
    assert benches.typed(bench, SIZING, nodesets) == Path(f"xschem/tb_{bench}.sch").read_text()


# the schematic holds exactly the sizing table's units

def test_every_unit_is_an_instance_at_its_size():
    drawn = {name: (float(w), float(l), int(fingers), kind) for name, w, l, fingers, _, kind in instances(SCHEMATIC)}
    expected = {f"{name}_{index}": (entry["w"], entry["l"], 1, entry["kind"])
                for name, entry in SIZING["device"].items() for index in range(entry["units"])}
    assert drawn == expected


def test_no_instance_is_multiplied():
    assert {mult for *_, mult, _ in instances(SCHEMATIC)} == {"1"}


def test_ports_follow_the_plan():
    ports = multiplier.ports(SIZING)
    assert ports[:6] == ["vdd", "vss", "ix", "iy", "ib", "out"]
    for name, entry in SIZING["trim"].items():
        assert [port for port in ports if re.fullmatch(rf"{name}\d+", port)] == [f"{name}{bit}" for bit in range(entry["bits"])]


def test_each_bit_has_the_units_of_its_weight():
    for name, entry in SIZING["trim"].items():
        prefix = design.TRIM_PREFIX[name]
        for bit, (weight, kind) in enumerate(zip(entry["weights"], entry["kinds"])):
            units = weight if kind == "fine" else weight // entry["coarse_steps"]
            assert SIZING["device"][f"{prefix}{bit}"]["units"] == units


# node sets hold only the core, whose nodes do not move with the codes

def test_node_sets_leave_the_trims_free():
    names = re.findall(r"^\.nodeset v\(([\w.]+)\)=", Path("xschem/multiplier.nodeset").read_text(), re.M)
    assert names and not [name for name in names if re.match(r"(xdut\.nt|trim_)", name)]
