import json
from pathlib import Path

import pytest

from lazcell import footprint
from lazcell.footprint import FootprintError
from lazcell.geometry import Rect

MODEL = "sky130_fd_pr__nfet_01v8"
FIXTURE = Path(__file__).parent / "fixtures" / "nfet_w2_l1.mag"


def parse(text):
    return footprint.from_mag(text, MODEL, footprint.device_params(2.0, 1.0))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cache = tmp_path_factory.mktemp("footprints")
    return cache, footprint.get("nfet", 2.0, 1.0, cache=cache)


# committed layout

def test_fixture_terminals():
    device = parse(FIXTURE.read_text())
    gate, source, drain = (device.terminals[name] for name in ("g", "s", "d"))

    assert device.bbox == Rect(-790, -1285, 790, 1285)
    assert device.core == device.bbox
    assert device.diffusion == Rect(-790, -1155, 790, 845)
    assert (device.diffusion.width, device.diffusion.height) == (1580, 2000)

    assert gate == Rect(-480, 1005, 480, 1235)
    assert gate.x0 + gate.x1 == 0
    assert gate.y0 > device.diffusion.y1
    assert source == Rect(-760, -1155, -530, 845)
    assert drain == Rect(530, -1155, 760, 845)
    assert source.x1 < drain.x0


def test_device_params():
    assert footprint.device_params(2.0, 1.0, "bottom") == (
        ("w", 2.0), ("l", 1.0), ("nf", 1), ("guard", 0), ("topc", 0), ("botc", 1))
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        footprint.device_params(2.0, 0.212)
    with pytest.raises(ValueError, match="gate contact"):
        footprint.device_params(2.0, 1.0, "left")


# damaged layouts

def truncated(text):
    return text[:len(text) // 2]


def fractional_rect(text):
    return text.replace("rect -100 -231 100 169", "rect -100 -231 100 16.9")


def late_magscale(text):
    return text.replace("magscale 1 2\n", "").replace("<< end >>", "magscale 1 2\n<< end >>")


def word_magscale(text):
    return text.replace("magscale 1 2\n", "magscale 1 two\n")


def zero_magscale(text):
    return text.replace("magscale 1 2\n", "magscale 1 0\n")


def wrong_first_line(text):
    return text.replace("magic\n", "magik\n", 1)


@pytest.mark.parametrize("damage, message", [
    (truncated, "no '<< end >>'"),
    (fractional_rect, "bad rect line"),
    (late_magscale, "magscale after the first rect"),
    (word_magscale, "bad magscale"),
    (zero_magscale, "bad magscale"),
    (wrong_first_line, "first line is not 'magic'"),
])
def test_damaged_layout(damage, message):
    text = damage(FIXTURE.read_text())
    assert text != FIXTURE.read_text()
    with pytest.raises(FootprintError, match=message):
        parse(text)


# magic run and cache

def test_magic_matches_fixture(drawn):
    cache, device = drawn
    assert device == parse(FIXTURE.read_text())
    assert footprint.get("nfet", 2.0, 1.0, cache=cache) == device


def bbox_in_um(entry):
    entry["bbox"] = [-0.79, -1.285, 0.79, 1.285]


def negative_core(entry):
    entry["core"] = [790, 1285, -790, -1285]


def no_terminals(entry):
    del entry["terminals"]


def scalar_params(entry):
    entry["params"] = 2


def terminal_list(entry):
    entry["terminals"] = []


def empty_terminals(entry):
    entry["terminals"] = {}


@pytest.mark.parametrize("damage", [bbox_in_um, negative_core, no_terminals, scalar_params,
                                    terminal_list, empty_terminals])
def test_damaged_cache_entry(drawn, tmp_path, damage):
    [source] = drawn[0].glob("*.json")
    entry = json.loads(source.read_text())
    damage(entry)
    (tmp_path / source.name).write_text(json.dumps(entry))
    with pytest.raises(FootprintError, match="cache entry is damaged"):
        footprint.get("nfet", 2.0, 1.0, cache=tmp_path)
    assert not (tmp_path / source.stem).exists()


def test_cut_cache_entry(drawn, tmp_path):
    [source] = drawn[0].glob("*.json")
    (tmp_path / source.name).write_text(source.read_text()[:40])
    with pytest.raises(FootprintError, match="not valid JSON"):
        footprint.get("nfet", 2.0, 1.0, cache=tmp_path)


def test_layout_without_magscale_is_in_lambda():
    halves = footprint.parse_mag(FIXTURE.read_text())
    lambdas = footprint.parse_mag(FIXTURE.read_text().replace("magscale 1 2\n", ""))
    for layer, rects in halves.items():
        assert [rect.x1 - rect.x0 for rect in lambdas[layer]] == [2 * (rect.x1 - rect.x0) for rect in rects]
