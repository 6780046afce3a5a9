import os
import re
import shutil
import subprocess

import pytest

from lazcell.symbol import symbol_text

PORTS = ["in", "out0", "rail", "bulk"]
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=inout\}$", re.MULTILINE)


def pins(text):
    return [(name, (float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2)
            for x0, y0, x1, y1, name in PIN.findall(text)]


def xschem(arguments, folder):
    program = shutil.which("xschem")
    assert program, "xschem is not on the PATH"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = folder / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH "
                      f"${{XSCHEM_SHAREDIR}}/xschem_library/devices:{folder / 'symbols'}\n")
    command = [program, "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
               "-l", str(folder / "xschem.log"), *arguments]
    result = subprocess.run(command, cwd=folder, env={**os.environ, "HOME": str(home)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    log = (folder / "xschem.log").read_text() if (folder / "xschem.log").is_file() else ""
    assert result.returncode == 0, result.stdout + result.stderr + log
    return log


def place(folder, name, ports):
    (folder / "symbols").mkdir(exist_ok=True)
    (folder / "symbols" / f"{name}.sym").write_text(symbol_text(name, ports))


# text of the symbol

def test_pins_follow_the_ports():
    text = symbol_text("mirror_n_2to1", PORTS)
    assert text.startswith("v {xschem version=")
    assert [name for name, _, _ in pins(text)] == PORTS
    assert 'format="@name @pinlist @symname"' in text
    assert "type=subcircuit" in text
    assert "T {mirror_n_2to1}" in text


def test_pins_sit_on_both_edges():
    placed = pins(symbol_text("mirror_n_2to1", PORTS))
    edge = max(abs(x) for _, x, _ in placed)
    assert [x for _, x, _ in placed] == [-edge, -edge, edge, edge]
    assert len({(x, y) for _, x, y in placed}) == len(PORTS)


def test_same_ports_give_same_bytes():
    first = symbol_text("mirror_n_2to1", PORTS).encode()
    second = symbol_text("mirror_n_2to1", list(PORTS)).encode()
    assert first == second


@pytest.mark.parametrize("name, ports", [("mirror n", PORTS), ("m", ["in", "in"]), ("m", []),
                                         ("m", ["a{b"])])
def test_unusable_names_are_refused(name, ports):
    with pytest.raises(ValueError):
        symbol_text(name, ports)


# read back by xschem

def test_xschem_saves_the_symbol_unchanged(tmp_path):
    place(tmp_path, "mirror_n_2to1", PORTS)
    script = tmp_path / "save.tcl"
    script.write_text(f"xschem load {tmp_path / 'symbols' / 'mirror_n_2to1.sym'}\n"
                      f"xschem saveas {tmp_path / 'saved.sym'} symbol\n")
    xschem(["--script", str(script)], tmp_path)
    assert (tmp_path / "saved.sym").read_text() == symbol_text("mirror_n_2to1", PORTS)


def test_xschem_netlists_an_instance(tmp_path):
    place(tmp_path, "mirror_n_2to1", PORTS)
    placed = pins(symbol_text("mirror_n_2to1", PORTS))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {mirror_n_2to1.sym} 0 0 0 0 {name=x1}"]
    for index, ((_, x, y), net) in enumerate(zip(placed, "abcd")):
        flip = 1 if x > 0 else 0
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=p{index} lab={net}}}")
    (tmp_path / "tiny.sch").write_text("\n".join(lines) + "\n")

    log = xschem(["-n", "-s", "-o", str(tmp_path), "-N", "tiny.spice", "tiny.sch"], tmp_path)
    netlist = tmp_path / "tiny.spice"
    assert netlist.is_file(), log
    text = netlist.read_text()
    assert re.search(r"^x1 a b c d mirror_n_2to1$", text, re.MULTILINE), text
    assert not re.search(r"^\.subckt", text, re.MULTILINE | re.IGNORECASE), text
