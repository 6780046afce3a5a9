import numpy
import pytest

from conftest import measure_failure, measure_figure

# the bench's record: 2 us at steps of 0.2 ns
TIME = numpy.arange(10001) * 0.2e-9


def write(folder, value, time=TIME):
    (folder / "settle.dat").write_text("".join(f"{t:.17g} {v:.17g}\n" for t, v in zip(time, value)))


def run(folder, monkeypatch, capsys):
    return measure_figure("settle", "iout_pp_na", folder, monkeypatch, capsys)


def failure(folder, monkeypatch, capsys):
    return measure_failure("settle", folder, monkeypatch, capsys)


def ring(amplitude, frequency=40e6, offset=-1e-7):
    return offset + amplitude * numpy.sin(2 * numpy.pi * frequency * TIME)


@pytest.mark.parametrize("swing_na", [49.0, 51.0])
def test_a_ring_near_the_limit(tmp_path, monkeypatch, capsys, swing_na):
    # a 40 MHz ring of the given peak-to-peak, sampled 125 times a period; the sampled peaks lie within
    # 1 - cos(pi / 125) of the true ones
    write(tmp_path, ring(swing_na / 2 * 1e-9))
    measured = run(tmp_path, monkeypatch, capsys)
    assert measured == pytest.approx(swing_na, rel=1e-3)
    assert (measured <= 50) == (swing_na <= 50)


def test_an_oscillation_of_twenty_microamperes(tmp_path, monkeypatch, capsys):
    write(tmp_path, ring(10e-6, frequency=25e6))
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(20000, rel=1e-3)


def test_only_the_last_200_ns_count(tmp_path, monkeypatch, capsys):
    # a pulse response of 5 uA that has died out 300 ns before the end, and 10 nA steps at the window's edges
    value = numpy.full(TIME.size, -1e-7)
    value[(TIME > 100e-9) & (TIME < 1700e-9)] = 5e-6
    value[TIME < 1800e-9 - 1e-12] += 1e-6
    write(tmp_path, value)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(0.0, abs=1e-9)
    value[-1] += 10e-9
    write(tmp_path, value)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("order", [(3e-9, -5e-9), (-5e-9, 3e-9)])
def test_highest_and_lowest_in_either_order(tmp_path, monkeypatch, capsys, order):
    value = numpy.zeros(TIME.size)
    value[-600] = order[0]
    value[-300] = order[1]
    write(tmp_path, value)
    assert run(tmp_path, monkeypatch, capsys) == pytest.approx(8.0, rel=1e-6)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    assert "cannot read" in failure(tmp_path, monkeypatch, capsys)


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, ring(1e-9))
    with (tmp_path / "settle.dat").open("a") as record:
        record.write("2.0e-06 1.0e-07x\n")
    assert "unparsed" in failure(tmp_path, monkeypatch, capsys)


def test_a_second_vector_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "settle.dat").write_text("".join(f"{t:g} 0 {t:g} 0\n" for t in TIME))
    assert "expected 2 columns" in failure(tmp_path, monkeypatch, capsys)


def test_time_that_does_not_rise_fails(tmp_path, monkeypatch, capsys):
    time = TIME.copy()
    time[5000] = time[4999]
    write(tmp_path, ring(1e-9), time)
    assert "does not rise" in failure(tmp_path, monkeypatch, capsys)


def test_a_record_shorter_than_the_window_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, ring(1e-9)[:1000], TIME[:1000])
    assert "not more than the window" in failure(tmp_path, monkeypatch, capsys)


def test_a_coarse_record_fails(tmp_path, monkeypatch, capsys):
    # 1 ns steps can miss a 40 MHz ring's peaks; the bench steps at most 0.2 ns
    coarse = TIME[::5]
    write(tmp_path, 1e-8 * numpy.sin(2 * numpy.pi * 40e6 * coarse), coarse)
    assert "more than 2e-10 s" in failure(tmp_path, monkeypatch, capsys)
