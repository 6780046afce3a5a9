import shutil
import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def run_case(case, folder, vectors):
    """Run a committed case deck with its wrdata vector list filled in."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = (CASES / case).read_text().replace("VECTORS", vectors)
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
