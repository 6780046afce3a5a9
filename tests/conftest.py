import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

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
