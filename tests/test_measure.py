import pytest

from conftest import bench_post, bench_vectors, run_case
from lazcell import measure
from lazcell.measure import MeasureError, ratio_error_pct, read_wrdata


def run_cccs(folder, vectors):
    run_case("mirror_cccs.sp", folder, vectors)


def figures(capsys, folder, monkeypatch, *ratios):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    argv = ["mirror"] + [word for ratio in ratios for word in ("--ratio", str(ratio))]
    assert measure.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    return [float(line.split("=")[1]) for line in lines]


# hand calculation: a copy of gain 2.04 against a nominal 2 is 2 % off

def test_cccs_gain(tmp_path, capsys, monkeypatch):
    run_cccs(tmp_path, "i(vin_n) i(vout_n)")
    [error] = figures(capsys, tmp_path, monkeypatch, 2)
    assert error == pytest.approx(2.0, abs=0.01)


# the bench's pairs in the order of the post's ratios: the nfet copy 2 % off, the pfet copy 5 %

def test_bench_writes_the_pairs_in_order(tmp_path, capsys, monkeypatch):
    run_cccs(tmp_path, bench_vectors("tb_mirror.sch", "mirror.dat"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(bench_post("mirror")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [float(line.split("=")[1]) for line in lines] == pytest.approx([2.0, 5.0], abs=0.01)


def test_cccs_swapped(tmp_path, capsys, monkeypatch):
    run_cccs(tmp_path, "i(vout_n) i(vin_n)")
    [error] = figures(capsys, tmp_path, monkeypatch, 2)
    assert abs(error - 2.0) > 10


def test_each_copy_keeps_its_ratio(tmp_path, capsys, monkeypatch):
    double = "0 1e-05 0 2e-05"
    half = "0 1e-05 0 5e-06"
    cases = ((double, half, (2, 0.5), [300.0, 75.0]), (half, double, (0.5, 2), [75.0, 300.0]))
    for first, second, ratios, crossed in cases:
        (tmp_path / "mirror.dat").write_text(f"{first} {second}\n")
        assert figures(capsys, tmp_path, monkeypatch, *ratios) == [0.0, 0.0]
        assert figures(capsys, tmp_path, monkeypatch, *ratios[::-1]) == crossed


def test_just_past_one_percent():
    assert ratio_error_pct(10e-6, 20.2002e-6, 2) > 1.0
    assert ratio_error_pct(10e-6, 19.7998e-6, 2) > 1.0
    assert ratio_error_pct(10e-6, 20.1998e-6, 2) < 1.0


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "one operating-point row"),
    ("0 1e-05 0 2e-05\n0 1e-05 0 2e-05\n", "found 2"),
    ("0 1e-05 0 2e-0x\n", "unparsed"),
    ("0 1e-05\n", "expected 2 vectors"),
    ("0 1e-05 0 nan\n", "not finite"),
])
def test_bad_data_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "mirror.dat").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(tmp_path / "mirror.dat", 2)


def test_bad_data_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["mirror", "--ratio", "2"]) == 1


def test_zero_input_fails():
    with pytest.raises(MeasureError):
        ratio_error_pct(0.0, 20e-6, 2)
