import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lazcell.analysis import devices
from lazcell.analysis.devices import DeviceError, Run, at, extract, load, mismatch_sigma_mv

CORNERS = Path(__file__).parents[1] / "signoff" / "multiplier.limits.toml"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("build")
    extract(CORNERS, folder)
    return folder


@pytest.fixture(scope="module")
def table(build):
    return load(build / "analysis" / "devices.json")


def direct_run(folder, title, netlist, control, names):
    """One device at tt_27 in its own deck, with the control lines printing `names` to direct.txt."""
    corner = next(corner for corner in devices.read_corners(CORNERS) if corner["name"] == "tt_27")
    deck = "\n".join([
        title,
        f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {corner["process"]}',
        f".temp {corner['temp']}",
        *netlist,
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        *control,
        ".endc",
        ".end",
        "",
    ])
    (folder / "direct.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", "direct.spice"], cwd=folder, check=True, capture_output=True,
                   env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    return devices.read_results(folder / "direct.txt", names)


def direct_diode_vgs(folder, current_ua, w, l):
    netlist = [f"i1 0 d {current_ua}u", f"x1 d d 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}"]
    control = ["op", "let vgs = v(d)", "print vgs > direct.txt"]
    return direct_run(folder, "* nfet diode", netlist, control, ("vgs",))["vgs"]


def garble(table_path, folder, change):
    document = json.loads(table_path.read_text())
    change(document)
    path = folder / "devices.json"
    path.write_text(json.dumps(document))
    return path


# typical values

def test_typical_values_are_plausible(table):
    nfet = at(table, "tt_27", "nfet", 1)
    pfet = at(table, "tt_27", "pfet", 1)
    assert 0.3 < nfet.vth < 0.8
    assert 100 < nfet.kp < 400
    assert 0.5 < pfet.vth < 1.2
    assert 20 < pfet.kp < 200
    for device in (nfet, pfet):
        assert 0 < device.lambda_ < 0.5
        assert 3 < device.cgg_per_um2 < 10
        assert 0 < device.dvgs_vsb[0.2] < device.dvgs_vsb[0.4]


def test_interpolated_vgs_matches_direct_run(table, tmp_path):
    direct = direct_diode_vgs(tmp_path, 10, 2, 1)
    nfet = at(table, "tt_27", "nfet", 1)
    assert abs(nfet.vgs(10, 2, 1) - direct) < 0.005

    # twice the current, or half the width, must show
    assert abs(nfet.vgs(20, 2, 1) - direct) > 0.020
    assert abs(nfet.vgs(10, 1, 1) - direct) > 0.020


def test_lambda_and_cgg_match_direct_run(table, tmp_path):
    # The table takes lambda from two drain voltages and cgg from the model's own figure. Here the
    # same W/L = 4 nfet at the table's 10 uA per square gate voltage gives gds/id at the middle
    # drain voltage, and the gate's ac current at 1 MHz, which also holds the overlap capacitance.
    nfet = at(table, "tt_27", "nfet", 1)
    netlist = [f"vg g 0 dc {nfet.vgs_per_square[10.0]:.6f} ac 1", "vd d 0 0.75",
               "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1"]
    device = "@m.x1.msky130_fd_pr__nfet_01v8"
    control = ["op", f"let lambda = {device}[gds] / {device}[id]", "print lambda > direct.txt",
               "ac lin 1 1meg 1meg", "let cgg = -imag(i(vg)) / (2 * pi * 1e6)", "print cgg >> direct.txt"]
    direct = direct_run(tmp_path, "* nfet at a fixed bias", netlist, control, ("lambda", "cgg"))

    assert nfet.lambda_ == pytest.approx(direct["lambda"], rel=0.1)
    assert nfet.cgg_per_um2 * 4 == pytest.approx(direct["cgg"] * 1e15, rel=0.1)


def test_vgs_is_continuous_at_table_ends(table):
    nfet = at(table, "tt_27", "nfet", 1)
    for density in (1.0, 22.5):
        inside = nfet.vgs(density * 4 * (1 - 1e-6), 4, 1)
        outside = nfet.vgs(density * 4 * (1 + 1e-6), 4, 1)
        assert abs(inside - outside) < 1e-5
    assert nfet.vgs(0.5 * 4, 4, 1) < nfet.vgs(4, 4, 1) < nfet.vgs(90, 4, 1) < nfet.vgs(200, 4, 1)
    with pytest.raises(DeviceError, match="L = 1"):
        nfet.vgs(10, 2, 2)


def test_corner_order(table):
    vth = {corner: at(table, corner, "nfet", 1).vth for corner in ("ss_m40", "tt_27", "ff_125")}
    assert vth["ss_m40"] > vth["tt_27"] > vth["ff_125"]


# cache

def test_cache_is_reused(build, tmp_path, monkeypatch):
    folder = tmp_path / "build" / "analysis"
    folder.mkdir(parents=True)
    shutil.copy(build / "analysis" / "devices.json", folder / "devices.json")

    def refuse(run, folder):
        raise DeviceError(f"{run.folder_name} was simulated again")

    monkeypatch.setattr(devices, "simulate", refuse)
    assert extract(CORNERS, tmp_path / "build") == load(build / "analysis" / "devices.json")

    document = json.loads((folder / "devices.json").read_text())
    document["deck_hash"] = "0" * 64
    (folder / "devices.json").write_text(json.dumps(document))
    with pytest.raises(DeviceError, match="simulated again"):
        extract(CORNERS, tmp_path / "build")


@pytest.mark.parametrize("change, message", [
    (lambda document: document["table"]["tt_27"]["nfet"]["1"].pop("kp"), "tt_27 nfet L = 1 has no kp"),
    (lambda document: document["table"]["ss_125"]["pfet"].pop("2"), "ss_125 pfet L = 2 is missing"),
    (lambda document: document["table"].pop("ff_m40"), "no corner ff_m40"),
    (lambda document: document["table"]["tt_27"].pop("pfet"), "no pfet at tt_27"),
    (lambda document: document["table"]["tt_27"]["nfet"]["1"].update(vth="0.5x"), "vth is not a number"),
    (lambda document: document["table"]["tt_27"]["nfet"]["4"]["vgs_per_square"].pop("10"), "has no entry for 10"),
    (lambda document: document["table"]["tt_27"]["nfet"]["4"]["dvgs_vsb"].update({"0.4": None}), "not a number"),
    (lambda document: document.pop("deck_hash"), "no deck_hash"),
])
def test_load_rejects_garbled_table(build, tmp_path, change, message):
    path = garble(build / "analysis" / "devices.json", tmp_path, change)
    with pytest.raises(DeviceError, match=message):
        load(path)


def test_load_rejects_truncated_json(build, tmp_path):
    text = (build / "analysis" / "devices.json").read_text()
    path = tmp_path / "devices.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(DeviceError, match="not valid JSON"):
        load(path)


# results files

def test_missing_result_file(tmp_path):
    deck = "* no results\ni1 0 a 1m\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    run = Run("tt_27", "nfet", deck, ("vgs_1_10",))
    with pytest.raises(DeviceError, match="missing result file"):
        devices.simulate(run, tmp_path / "run")


def test_result_file_strict(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text("vgs_1_10 = 7.8e-01\nwarning: something\n")
    with pytest.raises(DeviceError, match="unparsed line"):
        devices.read_results(path, ("vgs_1_10",))
    path.write_text("vgs_1_10 = 7.8e-01\n")
    with pytest.raises(DeviceError, match="missing cgg_1"):
        devices.read_results(path, ("vgs_1_10", "cgg_1"))


# mismatch

def test_mismatch_area_law():
    assert mismatch_sigma_mv("nfet", 2, 2) == 1.7
    assert mismatch_sigma_mv("pfet", 1, 4) == pytest.approx(2.95)
