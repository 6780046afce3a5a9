import os
import re
import tomllib
import subprocess
import sys
from pathlib import Path

import pytest

import lazcell
from lazcell import primitives
from lazcell.cell import Cell
from lazcell.geometry import Rect
from lazcell.magic import KitError, TclWriter

DESIGN = Path(__file__).resolve().parents[1] / "design" / "primitives.toml"
SOURCE = Path(lazcell.__file__).resolve().parents[1]
SIZES = {key: (2.0, 1.0, 2) for key in primitives.QUAD_DEVICES}


def build(folder):
    folder.mkdir(exist_ok=True)
    command = [sys.executable, "-m", "lazcell", "--design", str(DESIGN), "--out", "build", "build"]
    result = subprocess.run(command, cwd=folder, env={**os.environ, "PYTHONPATH": str(SOURCE)},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def outputs(folder):
    return {path.relative_to(folder): path.read_bytes()
            for suffix in ("tcl", "spice", "json", "sym") for path in (folder / "build").rglob(f"*.{suffix}")}


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    # each run draws its own footprints with magic, so the footprint cache is compared too.
    # both runs use the same relative --out because the manifest records the gds path under it.
    root = tmp_path_factory.mktemp("builds")
    build(root / "a")
    build(root / "b")
    return root


@pytest.fixture
def footprints(builds):
    return builds / "a" / "build" / "footprints"


# reproducible output

def test_build_is_reproducible(builds):
    first, second = outputs(builds / "a"), outputs(builds / "b")
    assert sorted(first) == sorted(second)
    design = tomllib.loads(Path("design/primitives.toml").read_text())
    cells = sum(len(entries) for entries in design.values() if isinstance(entries, list))
    assert len([path for path in first if path.parts[1] == "magic"]) == cells
    assert len([path for path in first if path.parts[1] == "xschem"]) == cells
    assert [path for path in first if path.match("footprints/*.json")]
    for path in first:
        assert first[path] == second[path], path


def test_unchanged_build_writes_nothing(builds):
    before = outputs(builds / "a")
    assert build(builds / "a") == ""
    assert outputs(builds / "a") == before


def test_writer_text():
    writer = TclWriter("pair")
    params = (("w", 2.0), ("l", 0.15), ("nf", 1))
    writer.device("m1_0", "sky130_fd_pr__nfet_01v8", params, (0, -130))
    writer.device("m1_1", "sky130_fd_pr__nfet_01v8", params, (2000, -130), flipped=True)
    writer.paint("m1", Rect(0, 0, 260, 1000))
    writer.port("g1", "m2", Rect(-130, 500, 130, 760))
    assert writer.text("../gds/pair.gds") == "\n".join([
        "drc off",
        "units internal",
        "snap internal",
        "load pair -silent",
        "box values 0 -26 0 -26",
        "magic::gencell sky130::sky130_fd_pr__nfet_01v8 m1_0 w 2 l 0.15 nf 1",
        "select clear",
        "box values 400 -26 400 -26",
        "magic::gencell sky130::sky130_fd_pr__nfet_01v8 m1_1 w 2 l 0.15 nf 1",
        "select cell m1_1",
        "upsidedown",
        "select clear",
        "box values 0 0 52 200",
        "paint m1",
        "box values -26 100 26 152",
        "label g1 FreeSans 0.1um 0 0 0 c m2",
        "port make 1",
        "gds write ../gds/pair.gds",
        "quit -noprompt",
    ]) + "\n"


# bad input

def test_unknown_kit():
    with pytest.raises(KitError, match="'nokit'"):
        TclWriter("x", kit="nokit")
    with pytest.raises(KitError, match="'nokit'"):
        Cell("x", kit="nokit")


def test_off_grid_paint():
    writer = TclWriter("x")
    with pytest.raises(ValueError, match="212 nm"):
        writer.paint("m1", Rect(0, 0, 212, 260))
    with pytest.raises(ValueError, match="unknown paint layer"):
        writer.paint("metal9", Rect(0, 0, 260, 260))

    cell = Cell("x")
    cell.paint("m1", Rect(0, 3, 260, 260))
    with pytest.raises(ValueError, match="3 nm"):
        cell.tcl("x.gds")


def test_odd_unit_count(footprints):
    sizes = {**SIZES, "m3": (2.0, 1.0, 3)}
    with pytest.raises(ValueError, match="m3 has 3 units"):
        primitives.quad("odd", "nfet", sizes, cache=footprints)


# quad

def test_unit_names(footprints):
    cell = primitives.quad("quad_n_row", "nfet", SIZES, cache=footprints)
    names = [unit.name for unit in cell.units]
    assert names == ["dummy_0", "m1_0", "m2_0", "m3_0", "m4_0",
                     "m4_1", "m3_1", "m2_1", "m1_1", "dummy_1"]


def test_netlist_repeats_units(builds):
    netlist = (builds / "a" / "build" / "netlists" / "quad_n_row.spice").read_text()
    instances = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert len(instances) == 10
    assert not re.search(r"\bm\s*=", netlist, re.IGNORECASE)

    for device in primitives.QUAD_DEVICES:
        index = device[1]
        units = [words for words in instances if words[0].startswith(f"X{device}_")]
        assert [words[0] for words in units] == [f"X{device}_0", f"X{device}_1"]
        assert units[0][1:] == units[1][1:] == [f"d{index}", f"g{index}", f"s{index}", "bulk",
                                                "sky130_fd_pr__nfet_01v8", "w=2", "l=1", "nf=1"]


def test_units_keep_their_own_size(footprints):
    sizes = {**SIZES, "m2": (4.0, 1.0, 2)}
    for dummies in (False, True):
        cell = primitives.quad("sized", "nfet", sizes, dummies=dummies, cache=footprints)
        for unit in cell.units:
            if unit.name.startswith("dummy"):
                continue
            expected = 4.0 if unit.name.startswith("m2") else 2.0
            assert unit.params()["w"] == expected, unit.name
