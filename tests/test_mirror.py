import os
import re
import shutil
import subprocess

import pytest

from lazcell import checks, footprint, primitives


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
