import os
import re
import shutil
import subprocess

import numpy
import pytest
from spicelib import RawWrite, Trace

from conftest import measure_failure, measure_figure

# the bench's grid, tran 15.625n 10u after linearize
STEP = 15.625e-9
TIME = numpy.arange(641) * STEP
OMEGA = 2 * numpy.pi * 1e6
PEAK = 5e-6


def write(folder, time, value, name="i(vout)"):
    raw = RawWrite(fastacces=False, numtype="double")
    raw.add_trace(Trace("time", time))
    raw.add_trace(Trace(name, value, whattype="current", numerical_type="double"))
    raw.save(folder / "thd.raw")


def sine(harmonics, time=TIME):
    """5 uA at 1 MHz plus each harmonic's share of it (%), on a dc offset, with a start-up kick that
    the two settling periods must leave out."""
    value = PEAK * numpy.sin(OMEGA * time) + 0.3e-6
    for order, share in harmonics.items():
        value += share / 100 * PEAK * numpy.sin(order * OMEGA * time + 0.4 * order)
    return value + 2e-6 * numpy.exp(-time / 0.1e-6)


def exact(harmonics):
    return float(numpy.sqrt(sum(share ** 2 for order, share in harmonics.items() if order <= 9)))


def run(folder, monkeypatch, capsys):
    return measure_figure("thd", "thd_pct", folder, monkeypatch, capsys)


def failure(folder, monkeypatch, capsys):
    return measure_failure("thd", folder, monkeypatch, capsys)


# 1.2^2 + 1.5^2 + 0.3^2 + 0.2^2 is 3.82 (%^2), and the ninth harmonic makes up the rest of the total.
# The 11th lies beyond the sum and must not count.

@pytest.mark.parametrize("total", [1.99, 2.01])
def test_thd_at_the_limit(tmp_path, monkeypatch, capsys, total):
    harmonics = {2: 1.2, 3: 1.5, 5: 0.3, 7: 0.2, 9: numpy.sqrt(total ** 2 - 3.82), 11: 1.0}
    write(tmp_path, TIME, sine(harmonics))
    measured = run(tmp_path, monkeypatch, capsys)
    assert measured == pytest.approx(total, abs=1e-3)
    assert (measured < 2) == (total < 2)


@pytest.mark.parametrize("harmonics", [
    {2: 1.5, 3: 0.5},
    {2: 0.5, 3: 1.5},
    {4: 0.2, 7: 1.1},
    {3: 0.1, 8: 2.4},
])
def test_each_harmonic_counts(tmp_path, monkeypatch, capsys, harmonics):
    write(tmp_path, TIME, sine(harmonics))
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(exact(harmonics), abs=1e-3)


def test_record_one_sample_short_fails(tmp_path, monkeypatch, capsys):
    time = TIME[:-2]
    write(tmp_path, time, sine({2: 1.0}, time))
    assert "expected 512 samples" in failure(tmp_path, monkeypatch, capsys)


def test_grid_that_is_not_uniform_fails(tmp_path, monkeypatch, capsys):
    time = TIME.copy()
    time[300] += 0.1 * STEP
    write(tmp_path, time, sine({2: 1.0}, time))
    assert "not on a grid" in failure(tmp_path, monkeypatch, capsys)


def test_file_without_the_trace_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, TIME, sine({2: 1.0}), name="i(vx)")
    assert "no trace i(vout)" in failure(tmp_path, monkeypatch, capsys)


def test_value_that_is_not_finite_fails(tmp_path, monkeypatch, capsys):
    value = sine({2: 1.0})
    value[20] = numpy.nan
    write(tmp_path, TIME, value)
    assert "not finite" in failure(tmp_path, monkeypatch, capsys)


def truncate(folder):
    data = (folder / "thd.raw").read_bytes()
    (folder / "thd.raw").write_bytes(data[:len(data) // 2])


def text(folder):
    (folder / "thd.raw").write_text("* not a raw file\n0 1e-6\n")


def empty(folder):
    (folder / "thd.raw").write_bytes(b"")


def remove(folder):
    (folder / "thd.raw").unlink()


@pytest.mark.parametrize("damage, message", [
    (remove, "cannot read"),
    (truncate, "not a readable raw file"),
    (text, "not a readable raw file"),
    (empty, "no plot"),
])
def test_bad_file_fails(tmp_path, monkeypatch, capsys, damage, message):
    write(tmp_path, TIME, sine({2: 1.0}))
    damage(tmp_path)
    assert message in failure(tmp_path, monkeypatch, capsys)


# ngspice's fourier takes the last period of the run with its own interpolation, so it agrees to a
# few hundredths of a percent, not to the rounding of the record

def test_against_ngspice_fourier(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = ["* distorted sine",
            "bsig 0 out i = 5u * sin(2 * pi * 1meg * time) + 0.15u * sin(4 * pi * 1meg * time + 0.3)"
            " + 0.1u * sin(6 * pi * 1meg * time)",
            "vout out 0 0",
            ".control", "set num_threads=1", "tran 15.625n 10u", "fourier 1meg i(vout)",
            "linearize i(vout)", "write thd.raw", ".endc", ".end", ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True,
                               text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    [fourier] = re.findall(r"No\. Harmonics: 10, THD: (\S+) %", completed.stdout)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(float(fourier), abs=0.05)


# a tone between the harmonics, as a ringing loop leaves it, aliased below the record's Nyquist rate

@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_a_tone_between_the_harmonics_just_past_1_pct_fails(tmp_path, monkeypatch, capsys, share, passes):
    tone = share / 100 * PEAK * numpy.sin(2 * numpy.pi * 19.4e6 * TIME)
    # 19.4 MHz lies off the bins of the eight-period record, so its power spreads; scale it to the share
    record = (TIME >= 2e-6 - STEP / 2) & (TIME < 10e-6 - STEP / 2)
    spectrum = numpy.abs(numpy.fft.rfft(tone[record]))
    between = numpy.delete(spectrum, numpy.arange(0, len(spectrum), 8))
    fundamental = numpy.abs(numpy.fft.rfft(PEAK * numpy.sin(OMEGA * TIME[record])))[8]
    tone *= share / (100 * numpy.sqrt(numpy.sum(between ** 2)) / fundamental)
    write(tmp_path, TIME, PEAK * numpy.sin(OMEGA * TIME) + tone)
    if passes:
        assert run(tmp_path, monkeypatch, capsys) < 0.05
    else:
        assert "between its harmonics" in failure(tmp_path, monkeypatch, capsys)
