import os
import re
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

from lazcell.analysis import netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_case(case, folder, vectors):
    """Run a committed case deck with its wrdata vector list filled in."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = (CASES / case).read_text().replace("VECTORS", vectors)
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)


def bench_vectors(bench, data):
    """Vectors of the bench's one wrdata command, checked to write the file the measurement reads."""
    commands = [line.split() for line in (ROOT / "xschem" / bench).read_text().splitlines()
                if line.startswith("wrdata ")]
    assert len(commands) == 1, f"{bench} has {len(commands)} wrdata commands"
    assert commands[0][1] == data
    return " ".join(commands[0][2:])


def bench_post(name):
    """Arguments that the sign-off post command of a bench gives lazcell.measure."""
    benches = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["bench"]
    [post] = [bench["post"] for bench in benches if bench["name"] == name]
    words = shlex.split(post)
    return words[words.index("lazcell.measure") + 1:]


KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def run_deck(folder, section, temp, body, control, seed=None):
    """Run one deck of the block's devices in its own folder, one thread; control prints the results."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {folder.name}"] + ([f".option seed={seed}"] if seed is not None else [])
    lines += [f'.lib "{library}" {section}', f".temp {temp:g}", body, ".control", "set num_threads=1",
              *control, ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(lines))
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                               env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
    assert completed.returncode == 0, completed.stdout[-2000:]
    return folder


def flat(parts):
    """Instances of the block's devices with vss written as ground."""
    return re.sub(r" vss( |$)", r" 0\1", "\n".join(netlist.instances(parts)), flags=re.M)


def measure_figures(command, folder, monkeypatch, capsys):
    """Runs a lazcell.measure command on a folder that stands for a bench's run, which must pass, and
    returns every printed figure by name."""
    from lazcell import measure
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main([command]) == 0
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    figures = {name: float(value) for name, value in pairs}
    assert len(figures) == len(pairs), f"a figure printed twice in {pairs}"
    return figures


def measure_figure(command, name, folder, monkeypatch, capsys):
    """Runs a lazcell.measure command that prints one figure, name, and returns it."""
    figures = measure_figures(command, folder, monkeypatch, capsys)
    assert list(figures) == [name]
    return figures[name]


def measure_failure(command, folder, monkeypatch, capsys):
    """Runs a lazcell.measure command that must fail, printing nothing, and returns its message."""
    from lazcell import measure
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert measure.main([command]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("measure: ")
    return captured.err
