import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import lazcell
from lazcell import primitives
from lazcell.__main__ import main

SOURCE = Path(lazcell.__file__).resolve().parents[1]
CONFIG = """\
[library]
cells = ["quad_n_row"]

[[cell]]
name = "multiplier"
layout = ""
"""


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    root = tmp_path_factory.mktemp("library")
    sizes = {key: (2.0, 1.0, 2) for key in primitives.QUAD_DEVICES}
    cell = primitives.quad("quad_n_row", "nfet", sizes, cache=root / "footprints")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(root)
        cell.write("build")

    # magic writes no gds folder of its own
    (root / "build" / "gds").mkdir()
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "quad_n_row.tcl"],
                   cwd=root / "build" / "magic", stdin=subprocess.DEVNULL, capture_output=True,
                   check=True, timeout=120)
    assert (root / "build" / "gds" / "quad_n_row.gds").is_file()

    (root / "signoff.toml").write_text(CONFIG)
    return root


def test_built_cell_passes(library):
    command = [sys.executable, "-m", "lazcell", "check-layout", "signoff.toml"]
    result = subprocess.run(command, cwd=library, env={**os.environ, "PYTHONPATH": str(SOURCE)},
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "check-layout: 1 cells, 1 groups, 1 rings checked\n"


def test_missing_manifest_fails(library, monkeypatch, capsys):
    monkeypatch.chdir(library)
    (library / "two.toml").write_text(CONFIG.replace('["quad_n_row"]', '["quad_n_row", "quad_p_row"]'))

    assert main(["check-layout", "two.toml"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "check-layout: 2 cells, 1 groups, 1 rings checked"
    assert lines[1].startswith("bad input: cannot read manifest build/manifests/quad_p_row.json")


def edited_manifest(library, tmp_path, edit):
    """A copy of quad_n_row's manifest under tmp_path, changed by edit, that points at the library's GDS."""
    manifest = json.loads((library / "build" / "manifests" / "quad_n_row.json").read_text())
    manifest["gds"] = str(library / manifest["gds"])
    edit(manifest)
    (tmp_path / "manifests").mkdir()
    (tmp_path / "manifests" / "quad_n_row.json").write_text(json.dumps(manifest))


def test_absent_group_device_fails(library, tmp_path, capsys):
    edited_manifest(library, tmp_path, lambda manifest: manifest["groups"][0]["devices"].update(m5=2))

    assert main(["--out", str(tmp_path), "check-layout", str(library / "signoff.toml")]) == 1
    output = capsys.readouterr().out
    assert output.startswith("check-layout: 1 cells, 1 groups, 1 rings checked\n")
    assert "unit mismatch: cell quad_n_row group loop: m5 has no units" in output


def test_built_cell_without_its_group_fails(library, tmp_path, capsys):
    edited_manifest(library, tmp_path, lambda manifest: manifest.update(groups=[]))

    assert main(["--out", str(tmp_path), "check-layout", str(library / "signoff.toml")]) == 1
    output = capsys.readouterr().out
    assert output.startswith("check-layout: 1 cells, 0 groups, 1 rings checked\n")
    assert "unit mismatch: cell quad_n_row: m1, m2, m3, m4 share the centroid" in output


def test_config_without_layouts_fails(tmp_path, capsys):
    config = tmp_path / "empty.toml"
    config.write_text('[[cell]]\nname = "multiplier"\nlayout = ""\n')
    assert main(["--out", str(tmp_path), "check-layout", str(config)]) == 1
    assert "no cells with a layout" in capsys.readouterr().out
