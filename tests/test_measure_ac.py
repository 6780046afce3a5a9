import os
import shutil
import subprocess

import numpy
import pytest

from conftest import measure_failure, measure_figures

# the bench's sweep, ac dec 20 1k 10g
FREQUENCY = 1e3 * 10 ** (numpy.arange(141) / 20)


def write(folder, response, frequency=FREQUENCY):
    lines = [f"{f:.17g} {value.real:.17g} {value.imag:.17g}" for f, value in zip(frequency, response)]
    (folder / "ac.dat").write_text("".join(line + "\n" for line in lines))


def run(folder, monkeypatch, capsys):
    return measure_figures("ac", folder, monkeypatch, capsys)


def failure(folder, monkeypatch, capsys):
    return measure_failure("ac", folder, monkeypatch, capsys)


def pole(corner_hz, frequency=FREQUENCY):
    return 1 / (1 + 1j * frequency / corner_hz)


# second-order low pass wn^2 / (s^2 + 2 z wn s + wn^2) peaks by 1 / (2 z sqrt(1 - z^2)) at
# wn sqrt(1 - 2 z^2). The resonance is placed on the sweep point at 10 MHz because the figure is the
# largest sampled rise.

def second_order(peaking):
    ratio = 10 ** (-peaking / 20)
    damping = numpy.sqrt((1 - numpy.sqrt(1 - ratio ** 2)) / 2)
    natural = 1e7 / numpy.sqrt(1 - 2 * damping ** 2)
    s = 1j * FREQUENCY / natural
    return 1 / (s ** 2 + 2 * damping * s + 1)


@pytest.mark.parametrize("peaking", [0.95, 1.05])
def test_peaking_at_the_limit(tmp_path, monkeypatch, capsys, peaking):
    write(tmp_path, second_order(peaking))
    measured = run(tmp_path, monkeypatch, capsys)["peaking_db"]
    assert measured == pytest.approx(peaking, abs=0.01)
    assert (measured < 1) == (peaking < 1)


# |H| = 1 / sqrt(1 + (f / fp)^2), so the ratio 10^(-3/20) to the 1 kHz value is reached at
# f^2 = 10^0.3 (fp^2 + 1 kHz^2) - fp^2

def test_single_pole_bandwidth(tmp_path, monkeypatch, capsys):
    corner = 37e6
    write(tmp_path, pole(corner))
    expected = numpy.sqrt(10 ** 0.3 * (corner ** 2 + 1e6) - corner ** 2)
    figures = run(tmp_path, monkeypatch, capsys)
    assert figures["bandwidth_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-6)


# bumps in dB over log f, on sweep points at 1 MHz and 100 MHz, ahead of a pole at 5 GHz that takes
# under 0.002 dB at 100 MHz

def two_peaks(first_db, second_db):
    decades = numpy.log10(FREQUENCY)
    bumps = first_db * numpy.exp(-((decades - 6) / 0.1) ** 2) + second_db * numpy.exp(-((decades - 8) / 0.1) ** 2)
    return 10 ** (bumps / 20) * pole(5e9)


@pytest.mark.parametrize("first_db, second_db", [(1.5, 0.8), (0.8, 1.5)])
def test_larger_of_two_peaks(tmp_path, monkeypatch, capsys, first_db, second_db):
    write(tmp_path, two_peaks(first_db, second_db))
    assert run(tmp_path, monkeypatch, capsys)["peaking_db"] == pytest.approx(max(first_db, second_db), abs=0.01)


def test_response_that_never_falls_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, pole(20e9))
    assert "never falls 3 dB" in failure(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("start", [100.0, 1.002e3])
def test_sweep_not_from_1khz_fails(tmp_path, monkeypatch, capsys, start):
    frequency = start * 10 ** (numpy.arange(141) / 20)
    write(tmp_path, pole(37e6, frequency), frequency)
    assert "not at 1 kHz" in failure(tmp_path, monkeypatch, capsys)


def garble(word):
    def change(lines):
        words = lines[40].split()
        words[2] = word
        return lines[:40] + [" ".join(words)] + lines[41:]
    return change


def short_row(lines):
    return lines[:40] + [" ".join(lines[40].split()[:2])] + lines[41:]


@pytest.mark.parametrize("change, message", [
    (None, "cannot read"),
    (garble("abc"), "unparsed"),
    (garble("nan"), "not finite"),
    (short_row, "expected 3 columns"),
    (lambda lines: [], "no ac rows"),
])
def test_bad_file_fails(tmp_path, monkeypatch, capsys, change, message):
    if change is not None:
        write(tmp_path, pole(37e6))
        lines = (tmp_path / "ac.dat").read_text().splitlines()
        (tmp_path / "ac.dat").write_text("".join(line + "\n" for line in change(lines)))
    assert message in failure(tmp_path, monkeypatch, capsys)


# ngspice's own wrdata of a complex vector, from a current into R || C with its corner at 15.9 MHz

def test_ngspice_wrdata_columns(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = ["* rc low pass", "iin 0 in dc 0 ac 1", "r1 in 0 1k", "c1 in 0 10p", "gout out 0 in 0 1m",
            "vout out 0 0", ".control", "set num_threads=1", "ac dec 20 1k 10g", "wrdata ac.dat i(vout)",
            ".endc", ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env={**os.environ, "OMP_NUM_THREADS": "1"})
    corner = 1 / (2 * numpy.pi * 1e3 * 10e-12)
    expected = numpy.sqrt(10 ** 0.3 * (corner ** 2 + 1e6) - corner ** 2)
    assert run(tmp_path, monkeypatch, capsys)["bandwidth_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
