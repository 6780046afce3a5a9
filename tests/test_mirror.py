import os
import re
import shutil
import subprocess

import pytest

from lazcell import checks, footprint, primitives
from lazcell.__main__ import _sized


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("footprints")


def test_two_to_one_netlist(cache):
    cell = primitives.mirror("mirror_n_2to1", "nfet", 2.0, 1.0, 1, [2], cache=cache)
    netlist = cell.spice()
    units = [line for line in netlist.splitlines() if line.startswith("X") and "dummy" not in line]
    assert [line.split()[0] for line in units] == ["Xout0_0", "Xin_0", "Xout0_1"]
    assert len({" ".join(line.split()[1:]) for line in units if "out0" in line.split()[0]}) == 1
    assert not re.search(r"\bm\s*=", netlist, re.IGNORECASE)
    assert cell.port_names() == ["in", "out0", "rail", "bulk"]


def test_odd_counts_lose_the_group(cache):
    centred = primitives.mirror("m", "nfet", 2.0, 1.0, 1, [2, 2], cache=cache)
    assert centred.groups == [{"name": "mirror", "devices": {"in": 1, "out0": 2, "out1": 2}}]
    uneven = primitives.mirror("m", "nfet", 2.0, 1.0, 1, [1], cache=cache)
    assert uneven.groups == []


def test_several_odd_counts_keep_the_centred_devices():
    assert primitives.mirror_sequence({"in": 1, "out0": 1, "out1": 1}) == (["out0", "in", "out1"], ["in"])
    assert primitives.mirror_sequence({"in": 2, "out0": 1, "out1": 1, "out2": 1}) == (
        ["in", "out0", "out1", "out2", "in"], ["in", "out1"])
    assert primitives.mirror_sequence({"in": 1, "out0": 1, "out1": 2}) == (["out1", "in", "out0", "out1"], ["out1"])


def test_odd_outputs_group_only_the_centred_devices(cache):
    cell = primitives.mirror("m", "nfet", 2.0, 1.0, 2, [1, 1, 1], cache=cache)
    assert [unit.name for unit in cell.units] == ["dummy_0", "in_0", "out0_0", "out1_0", "out2_0", "in_1", "dummy_1"]
    assert cell.groups == [{"name": "mirror", "devices": {"in": 2, "out1": 1}}]


def test_cascoded_input_has_its_own_drain(cache):
    cell = primitives.mirror("m", "nfet", 2.0, 1.0, 1, [2], diode=False, cache=cache)
    assert cell.port_names() == ["in", "in_drain", "out0", "rail", "bulk"]
    [line] = [line for line in cell.spice().splitlines() if line.startswith("Xin_")]
    assert line.split()[1:5] == ["in_drain", "in", "rail", "bulk"]


def test_sized_mirror_follows_the_table_connection():
    def device(drain, gate, units):
        return {"kind": "nfet", "w": 1.0, "l": 1.0, "units": units, "drain": drain, "gate": gate}

    sizing = {"device": {"nd": device("zd", "ix", 2), "nc": device("zc", "ix", 1),
                         "md": device("d3", "d3", 1), "mc": device("h", "d3", 2)}}
    design = {"sized_mirror": [{"name": "cascoded", "input": "nd", "outputs": ["nc"]},
                               {"name": "plain", "input": "md", "outputs": ["mc"]}]}
    entries = {entry["name"]: entry for _, entry in _sized(design, sizing)}
    assert entries["cascoded"]["diode"] is False
    assert entries["plain"]["diode"] is True
    assert entries["plain"]["input"] == 1 and entries["plain"]["outputs"] == [2]


def test_unequal_units_fail_the_centroid_check(cache, tmp_path):
    assert shutil.which("magic"), "magic is not installed"
    cell = primitives.mirror("mirror_n_2to1", "nfet", 2.0, 1.0, 1, [2], cache=cache)
    wide = footprint.get("nfet", 4.0, 1.0, cache=cache)
    for unit in cell.units:
        if unit.name == "out0_1":
            unit.footprint = wide
    cell.write(tmp_path)
    (tmp_path / "gds").mkdir()
    rcfile = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "mirror_n_2to1.tcl"],
                   cwd=tmp_path / "magic", stdin=subprocess.DEVNULL, capture_output=True, check=True)
    manifest = tmp_path / "manifests" / "mirror_n_2to1.json"
    groups, rings, problems = checks.run_manifest(manifest)
    assert any("gate areas differ" in problem for problem in problems)
