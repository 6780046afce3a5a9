"""The search's time read from a run's log, and its cost against the CI budget."""
import pytest

from lazcell import search


def log(start, end, points=211, count_lines=1, between=""):
    lines = ["Doing analysis at TEMP = 125.000000 and TNOM = 27.000000", "No. of Data Rows : 121",
             search.TIME_START, f"Total analysis time (seconds) = {start}", "No. of Data Rows : 11",
             search.TIME_END, *([between] if between else []), f"Total analysis time (seconds) = {end}",
             "trim_a_code = 3.0000000000e+00"]
    lines += [f"trim search: 6 sweeps {points} points 169 measured"] * count_lines
    return "\n".join(lines) + "\n"


def test_time_is_the_difference_of_the_two_totals():
    # the total after the search, 95.25 s, less the total before it, 10.5 s
    assert search.timed(log(10.5, 95.25)) == (211, pytest.approx(84.75))


@pytest.mark.parametrize("text", [
    "",
    log(10.5, 95.25, count_lines=0),
    log(10.5, 95.25, count_lines=2),
    log(10.5, "9.5.1"),
    log("n/a", 95.25),
    log(10.5, 95.25, between="Note: Starting dynamic gmin stepping"),
    log(95.25, 10.5),
    log(10.5, 10.5),
    log(10.5, 95.25).replace(search.TIME_END, ""),
    log(10.5, 95.25) + search.TIME_START + "\n",
], ids=["empty", "no_count", "two_counts", "garbled_end", "garbled_start", "line_between", "end_before_start",
        "no_time", "no_end_marker", "two_start_markers"])
def test_a_log_that_does_not_give_one_time_fails(text):
    with pytest.raises(ValueError):
        search.timed(text)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_the_slowest_run_is_named_in_either_order(tmp_path, order):
    times = {"fast": (10.0, 60.0), "slow": (12.0, 92.0)}
    logs = []
    for name in order:
        folder = tmp_path / name
        folder.mkdir()
        (folder / "run.log").write_text(log(*times[name]))
        logs.append(folder / "run.log")
    lines = search.budget(logs, cores=2, further=[("offset", 440)])
    assert "80.0 s a run in the slowest of 2 runs (slow)" in lines[0]
    # 50 s and 80 s: 130 s of one core, 65 s on two; the median run of 65 s times 440 runs
    assert "130 s of one core, 65 s on 2 cores" in lines[1]
    assert "440 runs x 211 points" in lines[2] and "28600 s of one core" in lines[2]


def test_runs_whose_searches_differ_fail(tmp_path):
    logs = []
    for name, points in (("a", 211), ("b", 212)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(log(1.0, 50.0, points=points))
        logs.append(tmp_path / name / "run.log")
    with pytest.raises(ValueError):
        search.budget(logs, cores=2)


def test_no_log_or_a_missing_one_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        search.budget([], cores=2)
    assert search.main(["--cores", "2", str(tmp_path / "none" / "run.log")]) == 1
    assert search.main(["--cores", "2"]) == 1
    (tmp_path / "run.log").write_text(log(1.0, 50.0))
    assert search.main(["--cores", "2", "--further", "offset=many", str(tmp_path / "run.log")]) == 1
    assert search.main(["--cores", "2", "--further", "offset=440", str(tmp_path / "run.log")]) == 0
    assert "trim search in offset, not configured: 440 runs" in capsys.readouterr().out
