import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lazcell.analysis import design, devices
from lazcell.analysis.devices import DeviceError, Run, at, extract, load, size_key

CORNERS = Path(__file__).parents[1] / "signoff" / "multiplier.limits.toml"

# two unit sizes of each type keep the extraction short
PARTS = [design.device(name) for name in ("m3a", "ni", "mda", "pfha")]
NFET = PARTS[0]
PFET = PARTS[2]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = tmp_path_factory.mktemp("build")
    extract(PARTS, CORNERS, folder)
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
    nfet, pfet = at(table, "tt_27", NFET), at(table, "tt_27", PFET)
    assert 0.3 < nfet.vth < 0.8
    assert 100 < nfet.kp < 400
    assert 0.5 < pfet.vth < 1.2
    assert 20 < pfet.kp < 200
    for device in (nfet, pfet):
        assert 0 < device.lambda_ < 0.5
        assert 3 < device.cgg_per_um2 < 10
        assert 0 < device.dvgs_vsb[0.2] < device.dvgs_vsb[0.4]


def test_table_holds_every_size(build):
    document = json.loads((build / "analysis" / "devices.json").read_text())
    assert document["sizes"] == sorted({size_key(part.kind, part.w, part.l) for part in PARTS})


def test_interpolated_vgs_matches_direct_run(table, tmp_path):
    # 3 uA lies between two currents of the table, so this holds the interpolation
    direct = direct_diode_vgs(tmp_path, 3, NFET.w, NFET.l)
    nfet = at(table, "tt_27", NFET)
    assert abs(nfet.vgs(3) - direct) < 0.002

    # a third more current must show
    assert abs(nfet.vgs(4) - direct) > 0.010


def test_lambda_and_cgg_match_direct_run(table, tmp_path):
    # The table takes lambda as the drain current's slope between two drain voltages over their mean,
    # and cgg from the model's own figure. Here one unit at the table's reference gate voltage is run
    # at both drain voltages in a deck of its own, and its gate's ac current at 1 MHz, which also
    # holds the overlap capacitance, gives cgg.
    nfet = at(table, "tt_27", NFET)
    gate = nfet.vgs(devices.REFERENCE_CURRENT)
    low, high = devices.DRAIN_SOURCE
    netlist = [f"vg g 0 dc {gate:.6f} ac 1", f"vd d 0 {low}",
               f"x1 d g 0 0 sky130_fd_pr__nfet_01v8 w={NFET.w:g} l={NFET.l:g}"]
    control = [f"dc vd {low} {high} {high - low:g}", "let id = -i(vd)",
               f"let lambda = (id[1] - id[0]) / {high - low:g} / ((id[1] + id[0]) / 2)", "print lambda > direct.txt",
               "ac lin 1 1meg 1meg", "let cgg = -imag(i(vg)) / (2 * pi * 1e6)", "print cgg >> direct.txt"]
    direct = direct_run(tmp_path, "* nfet at a fixed bias", netlist, control, ("lambda", "cgg"))

    assert nfet.lambda_ == pytest.approx(direct["lambda"], rel=0.1)
    assert nfet.cgg_per_um2 * NFET.w * NFET.l == pytest.approx(direct["cgg"] * 1e15, rel=0.1)


def test_vgs_is_continuous_at_table_ends(table):
    nfet = at(table, "tt_27", NFET)
    for current in (devices.CURRENTS[0], devices.CURRENTS[-1]):
        inside = nfet.vgs(current * (1 - 1e-6))
        outside = nfet.vgs(current * (1 + 1e-6))
        assert abs(inside - outside) < 1e-4
    assert nfet.vgs(0.01) < nfet.vgs(1) < nfet.vgs(40) < nfet.vgs(80)
    with pytest.raises(DeviceError, match="positive current"):
        nfet.vgs(0)


def test_corner_order(table):
    vth = {corner: at(table, corner, NFET).vth for corner in ("ss_m40", "tt_27", "ff_125")}
    assert vth["ss_m40"] > vth["tt_27"] > vth["ff_125"]


def test_unknown_size_fails(table):
    with pytest.raises(DeviceError, match="no nfet_w3_l3 at tt_27"):
        at(table, "tt_27", ("nfet", 3.0, 3.0))


# cache

def test_cache_is_reused(build, tmp_path, monkeypatch):
    folder = tmp_path / "build" / "analysis"
    folder.mkdir(parents=True)
    shutil.copy(build / "analysis" / "devices.json", folder / "devices.json")

    def refuse(run, folder):
        raise DeviceError(f"{run.folder_name} was simulated again")

    monkeypatch.setattr(devices, "simulate", refuse)
    assert extract(PARTS, CORNERS, tmp_path / "build") == load(build / "analysis" / "devices.json")

    # a new size changes the decks, so the cache no longer serves
    with pytest.raises(DeviceError, match="simulated again"):
        extract(PARTS + [design.device("mg")], CORNERS, tmp_path / "build")


NFET_KEY = size_key("nfet", 1.0, 4.0)
PFET_KEY = size_key("pfet", 2.0, 1.0)


@pytest.mark.parametrize("change, message", [
    (lambda document: document["table"]["tt_27"][NFET_KEY].pop("kp"), f"tt_27 {NFET_KEY} has no kp"),
    (lambda document: document["table"]["ss_125"].pop(PFET_KEY), f"ss_125 {PFET_KEY} is missing"),
    (lambda document: document["table"].pop("ff_m40"), "no corner ff_m40"),
    (lambda document: document["table"]["tt_27"][NFET_KEY].update(vth="0.5x"), "vth is not a number"),
    (lambda document: document["table"]["tt_27"][NFET_KEY]["vgs"].pop("2.5"), "has no entry for 2.5"),
    (lambda document: document["table"]["tt_27"][NFET_KEY]["dvgs_vsb"].update({"0.4": None}), "not a number"),
    (lambda document: document.pop("deck_hash"), "no deck_hash"),
    (lambda document: document.pop("sizes"), "no sizes"),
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
    run = Run("tt_27", "nfet", deck, ("vgs_1_10",), ((1.0, 4.0),))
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
