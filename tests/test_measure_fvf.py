import argparse
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lazcell import measure
from lazcell.measure import MeasureError, follower_conductances, read_wrdata

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "xschem" / "tb_fvf.sch"
DEVICE_VECTORS = ["gm1", "gmb1", "gds1", "gm5", "gds5", "gds_bias", "id1", "id5"]
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def run_kit(folder, amplitude=1):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
    assert library.is_file(), f"{library} is missing"
    deck = (CASES / "fvf_kit.sp").read_text()
    deck = deck.replace("KIT_LIBRARY", str(library)).replace("AMPLITUDE", str(amplitude))
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True,
                   env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = read_wrdata(folder / "fvf_devices.dat", len(DEVICE_VECTORS))
    return dict(zip(DEVICE_VECTORS, values))


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fvf_kit")
    return folder, run_kit(folder)


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["fvf"]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in lines if "=" in line)}


# hand calculation at 1 kHz, with g1 and bias at ac ground and the 5 uA source at x1 open.
# The bias pfet feeds M1, so at d1 gds1 (vd - vx) - (gm1 + gmb1) vx = -gds_bias vd, and M1
# lifts d1 by vd = vx (gm1 + gmb1 + gds1) / (gds1 + gds_bias). The drive leaves x1 through
# M5, and through M1 into the bias pfet's ro, i = (gm5 + gds_bias) vd + gds5 vx, so
#   R = 1 / ((gm5 + gds_bias) (gm1 + gmb1 + gds1) / (gds1 + gds_bias) + gds5),
# near 1 / (gm5 (gm1 + gmb1) (ro1 || ro_bias)).

def hand_resistance(device):
    gain = (device["gm1"] + device["gmb1"] + device["gds1"]) / (device["gds1"] + device["gds_bias"])
    return 1.0 / ((device["gm5"] + device["gds_bias"]) * gain + device["gds5"])


def agrees(measured, hand):
    return abs(measured / hand - 1.0) <= 0.2


def test_bias_point(kit):
    _, device = kit
    assert device["id1"] == pytest.approx(2.5e-6, rel=0.05)
    assert device["id5"] == pytest.approx(7.5e-6, rel=0.05)


def test_resistance_matches_hand(kit, monkeypatch, capsys):
    folder, device = kit
    resistance = figures(folder, monkeypatch, capsys)["resistance_ohm"]
    assert agrees(resistance, hand_resistance(device)), (resistance, hand_resistance(device))


def test_half_gm5_is_caught(kit, monkeypatch, capsys):
    folder, device = kit
    resistance = figures(folder, monkeypatch, capsys)["resistance_ohm"]
    assert not agrees(resistance, hand_resistance({**device, "gm5": device["gm5"] / 2}))


def test_double_drive_is_caught(tmp_path, monkeypatch, capsys):
    device = run_kit(tmp_path, amplitude=2)
    resistance = figures(tmp_path, monkeypatch, capsys)["resistance_ohm"]
    assert not agrees(resistance, hand_resistance(device))


def test_conductances_from_the_two_runs(kit):
    folder, device = kit
    at_x1 = read_wrdata(folder / "fvf.dat", 4)[1:]
    at_d1 = read_wrdata(folder / "fvf_d1.dat", 3)
    solved = follower_conductances(at_x1, at_d1)
    expected = {"gm5": device["gm5"], "gds5": device["gds5"], "gm1": device["gm1"] + device["gmb1"],
                "gds1": device["gds1"], "gds_bias": device["gds_bias"]}
    assert solved == pytest.approx(expected, rel=0.02)


def test_printed_conductances_match_the_kit(kit, monkeypatch, capsys):
    folder, device = kit
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["fvf"]) == 0
    [line] = [line for line in capsys.readouterr().out.splitlines() if line.startswith("small-signal")]
    printed = {name: 1e-6 * float(value) for name, value in
               (entry.split() for entry in line.split(": ", 1)[1].split(", "))}
    expected = {"gm5": device["gm5"], "gds5": device["gds5"], "gm1": device["gm1"] + device["gmb1"],
                "gds1": device["gds1"], "gds_bias": device["gds_bias"]}
    assert printed == pytest.approx(expected, rel=0.02)


def test_case_runs_the_bench_commands():
    def commands(lines):
        return [line for line in lines if line.startswith(("ac ", "alter ", "wrdata fvf.", "wrdata fvf_d1."))]

    bench = commands(BENCH.read_text().splitlines())
    assert len(bench) == 6
    assert commands((CASES / "fvf_kit.sp").read_text().splitlines()) == bench


def test_singular_runs_fail():
    with pytest.raises(MeasureError, match="do not separate"):
        follower_conductances([25.0, 2700.0, -4e-4], [50.0, 5400.0, -8e-4])


GOOD = "1e3 26.7 1e3 26.7 1e3 2780 1e3 -3.95e-4\n"
GOOD_D1 = "1e3 -12567 1e3 3080 1e3 -4.38e-4\n"


@pytest.mark.parametrize("text, text_d1, message", [
    (None, GOOD_D1, "cannot read"),
    (GOOD, None, "cannot read"),
    ("", GOOD_D1, "one operating-point row"),
    ("1e3 26.7 1e3 26.7 1e3 2780 1e3 -3.95e-4x\n", GOOD_D1, "unparsed"),
    ("1e3 26.7 1e3 26.7 1e3 2780\n", GOOD_D1, "expected 4 vectors"),
    (GOOD, "1e3 -12567 1e3 3080\n", "expected 3 vectors"),
    ("1e3 0 1e3 0 1e3 2780 1e3 -3.95e-4\n", GOOD_D1, "no ac voltage"),
])
def test_bad_data_fails(tmp_path, monkeypatch, capsys, text, text_d1, message):
    for name, content in (("fvf.dat", text), ("fvf_d1.dat", text_d1)):
        if content is not None:
            (tmp_path / name).write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["fvf"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    with pytest.raises(MeasureError, match=message):
        measure.fvf(argparse.Namespace(data="fvf.dat", drain_data="fvf_d1.dat"))
