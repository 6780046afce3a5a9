import argparse

import pytest

from conftest import bench_post, bench_vectors, run_case
from lazcell import measure
from lazcell.measure import MeasureError, loop_mismatch_mv


def run_sources(folder, vectors):
    run_case("quad_sources.sp", folder, vectors)


def figure(capsys, folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main(["quad"]) == 0
    [line] = capsys.readouterr().out.splitlines()
    name, value = line.split("=")
    assert name.strip() == "loop_mismatch_mv"
    return float(value)


# hand calculation: 1000 * (0.800 + 0.7905 - 0.7950 - 0.7921) = 3.4 mV

def test_sources_sum(tmp_path, capsys, monkeypatch):
    run_sources(tmp_path, "v(g1) v(g2) v(g3) v(g4)")
    assert figure(capsys, tmp_path, monkeypatch) == pytest.approx(3.4, abs=1e-6)


def test_bench_writes_the_gates_in_order(tmp_path, capsys, monkeypatch):
    assert bench_post("quad") == ["quad"]
    run_sources(tmp_path, bench_vectors("tb_quad.sch", "quad.dat"))
    assert figure(capsys, tmp_path, monkeypatch) == pytest.approx(3.4, abs=1e-6)


def test_sources_swapped(tmp_path, capsys, monkeypatch):
    run_sources(tmp_path, "v(g3) v(g4) v(g1) v(g2)")
    offset = figure(capsys, tmp_path, monkeypatch)
    assert offset == pytest.approx(-3.4, abs=1e-6)
    assert offset != pytest.approx(3.4, abs=1e-6)


def test_equal_devices_give_zero():
    assert loop_mismatch_mv(0.79, 0.79, 0.79, 0.79) == 0.0


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "one operating-point row"),
    ("0.8 0.8 0.8 0.79x 0.8 0.795 0.8 0.7921\n", "unparsed"),
    ("0.8 0.8 0.8 0.7905 0.8 0.795\n", "expected 4 vectors"),
])
def test_bad_data_fails(tmp_path, monkeypatch, capsys, text, message):
    if text is not None:
        (tmp_path / "quad.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["quad"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    with pytest.raises(MeasureError, match=message):
        measure.quad(argparse.Namespace(data="quad.dat"))
