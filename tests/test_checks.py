import json
import math

import gdstk
import pytest

from lazcell.checks import LayoutCheckError, check_cells, check_manifest, main, run_manifest

PITCH = 1.5
ROW = ("m1", "m2", "m3", "m4", "m4", "m3", "m2", "m1")
LOOP = {"name": "loop", "devices": {"m1": 2, "m2": 2, "m3": 2, "m4": 2}}
ENCLOSE = [-2.0, -1.0, 13.5, 1.5]
RING = {"name": "ring", "tap": "ptap", "enclose": ENCLOSE}
RING_LAYERS = {"tap": (65, 44), "li1": (67, 20), "metal1": (68, 20)}


@pytest.fixture(autouse=True)
def in_tmp_path(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)


# layout builders

def nfet(library, name="nfet", poly_width=0.2):
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0.0, 0.0), (1.0, 0.5), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0.5 - poly_width / 2, -0.15), (0.5 + poly_width / 2, 0.65),
                             layer=66, datatype=20))
    return cell


def place(top, cell, name, origin, magic=False, **transform):
    reference = gdstk.Reference(cell, origin, **transform)
    if magic:
        reference.properties = [["S_GDS_PROPERTY", 61, name.encode() + b"\x00"]]
    elif name is not None:
        reference.set_gds_property(61, name)
    top.add(reference)


def row(shifts=None, named=True, magic=False, odd_unit=None, odd_width=0.25):
    """The quad row with dummies at both ends, units moved by shifts (dx, dy in um)."""
    shifts = shifts or {}
    library = gdstk.Library()
    top = library.new_cell("quad_n_row")
    unit = nfet(library)
    wide = nfet(library, "nfet_wide", poly_width=odd_width)

    place(top, unit, "dummy_0", (-PITCH, 0.0))
    place(top, unit, "dummy_1", (len(ROW) * PITCH, 0.0))
    seen = {}
    for position, device in enumerate(ROW):
        name = f"{device}_{seen.get(device, 0)}"
        seen[device] = seen.get(device, 0) + 1
        dx, dy = shifts.get(name, (0.0, 0.0))
        place(top, wide if name == odd_unit else unit, name if named else None,
              (position * PITCH + dx, dy), magic=magic)
    return library, top


def add_ring(library, top, layers=RING_LAYERS, gap=None, abutting=False, plate=None,
             enclose=ENCLOSE, name="guard"):
    """Guard ring in its own subcell, as magic places it."""
    ring = library.new_cell(name)
    x0, y0, x1, y1 = enclose
    # abutting sides meet edge to edge, as magic writes a ring painted in one cell
    inset = 0.5 if abutting else 1.0
    segments = {
        "bottom": ((x0 - 1.0, y0 - 1.0), (x1 + 1.0, y0 - 0.5)),
        "top": ((x0 - 1.0, y1 + 0.5), (x1 + 1.0, y1 + 1.0)),
        "left": ((x0 - 1.0, y0 - inset), (x0 - 0.5, y1 + inset)),
        "right": ((x1 + 0.5, y0 - inset), (x1 + 1.0, y1 + inset)),
    }
    for layer_name, (layer, datatype) in layers.items():
        if layer_name == plate:
            ring.add(gdstk.rectangle((x0 - 1.0, y0 - 1.0), (x1 + 1.0, y1 + 1.0), layer=layer, datatype=datatype))
            continue
        for side, corners in segments.items():
            if (layer_name, side) != gap:
                ring.add(gdstk.rectangle(*corners, layer=layer, datatype=datatype))

    # a strap across the centre must not upset the check
    ring.add(gdstk.rectangle((-1.0, 0.1), (11.5, 0.4), layer=68, datatype=20))
    top.add(gdstk.Reference(ring))


def write(library, groups=(LOOP,), rings=(), cell="quad_n_row"):
    library.write_gds("quad_n_row.gds")
    manifest = {"cell": cell, "gds": "quad_n_row.gds", "groups": list(groups), "rings": list(rings)}
    with open(f"{cell}.json", "w") as stream:
        json.dump(manifest, stream)
    return f"{cell}.json"


def problems_of(manifest_path):
    with pytest.raises(LayoutCheckError) as caught:
        check_manifest(manifest_path)
    return str(caught.value)


# centroid check

@pytest.mark.parametrize("magic", [False, True])
def test_common_centroid_passes(magic):
    library, _ = row(magic=magic)
    assert check_manifest(write(library)) == (1, 0)


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("offset_nm, passes", [(9, True), (10, True), (11, False)])
def test_centroid_limit(offset_nm, passes, reverse, axis):
    shift = 2 * offset_nm / 1000
    library, _ = row(shifts={"m1_1": (shift, 0.0) if axis == "x" else (0.0, shift)})
    devices = dict(reversed(LOOP["devices"].items())) if reverse else LOOP["devices"]
    manifest = write(library, groups=[{"name": "loop", "devices": devices}])

    if passes:
        assert check_manifest(manifest) == (1, 0)
    else:
        message = problems_of(manifest)
        assert "centroid mismatch" in message
        assert f"{offset_nm}.0 nm in {axis}" in message


def test_missing_instance_names_fail():
    library, _ = row(named=False)
    message = problems_of(write(library))
    assert "m1 has no units" in message
    assert "centroid mismatch" not in message


def test_unequal_gate_area_fails():
    library, _ = row(odd_unit="m3_1")
    assert "m3 gate areas differ" in problems_of(write(library))


def test_one_percent_larger_gate_fails():
    library, _ = row(odd_unit="m3_1", odd_width=0.202)
    assert "m3 gate areas differ" in problems_of(write(library))

    # the same area drawn in a cell of its own
    library, _ = row(odd_unit="m3_1", odd_width=0.2)
    assert check_manifest(write(library)) == (1, 0)


def test_unit_count_differs():
    library, _ = row()
    group = {"name": "loop", "devices": {**LOOP["devices"], "m2": 3}}
    assert "m2 has 2 units, manifest gives 3" in problems_of(write(library, groups=[group]))


@pytest.mark.parametrize("transform, origin", [
    ({"x_reflection": True}, (1.5, 0.5)),
    ({"rotation": math.pi}, (2.5, 0.5)),
])
def test_transformed_reference(transform, origin):
    library = gdstk.Library()
    top = library.new_cell("quad_n_row")
    unit = nfet(library)
    place(top, unit, "m1_0", (0.0, 0.0))
    place(top, unit, "m1_1", (3.0, 0.0))

    # the gate sits at (2.0, 0.25) only when the transform is applied
    place(top, unit, "m2_0", origin, **transform)
    group = {"name": "pair", "devices": {"m1": 2, "m2": 1}}
    assert check_manifest(write(library, groups=[group])) == (1, 0)


def test_common_centroid_without_a_group_fails():
    library, _ = row()
    message = problems_of(write(library, groups=[]))
    assert "cell quad_n_row: m1, m2, m3, m4 share the centroid" in message
    assert "the manifest lists no group" in message


def test_units_apart_need_no_group():
    library = gdstk.Library()
    top = library.new_cell("quad_n_row")
    unit = nfet(library)
    for position, name in enumerate(["dummy_0", "in_0", "out0_0", "out1_0", "dummy_1"]):
        place(top, unit, name, (position * PITCH, 0.0))
    assert check_manifest(write(library, groups=[])) == (0, 0)


# bad inputs

def missing_gds(manifest):
    manifest["gds"] = "absent.gds"


def missing_groups(manifest):
    del manifest["groups"]


def wrong_count_type(manifest):
    manifest["groups"][0]["devices"]["m1"] = "2"


def missing_top_cell(manifest):
    manifest["cell"] = "other_row"


@pytest.mark.parametrize("damage", [missing_gds, missing_groups, wrong_count_type, missing_top_cell])
def test_bad_manifest_fails(damage):
    library, _ = row()
    path = write(library)
    with open(path) as stream:
        manifest = json.load(stream)
    damage(manifest)
    with open(path, "w") as stream:
        json.dump(manifest, stream)
    assert "bad input" in problems_of(path)


def test_unreadable_manifest_fails():
    with open("garbled.json", "w") as stream:
        stream.write('{"cell": "quad_n_row", "gds": ')
    assert "not valid JSON" in problems_of("garbled.json")
    assert "cannot read manifest" in problems_of("absent.json")


# ring check

def test_closed_ring_passes():
    library, top = row()
    add_ring(library, top)
    assert check_manifest(write(library, rings=[RING])) == (1, 1)


def test_closed_ring_of_abutting_sides_passes():
    library, top = row()
    add_ring(library, top, abutting=True)
    assert check_manifest(write(library, rings=[RING])) == (1, 1)


@pytest.mark.parametrize("abutting", [False, True])
@pytest.mark.parametrize("layer", RING_LAYERS)
def test_open_ring_fails(layer, abutting):
    library, top = row()
    add_ring(library, top, gap=(layer, "right"), abutting=abutting)
    message = problems_of(write(library, rings=[RING]))
    assert f"ring open: cell quad_n_row ring ring: {layer} " in message
    assert message.count("ring open") == 1


# the second ring sits above the first, clear of it
UPPER = [-2.0, 5.0, 13.5, 7.5]


@pytest.mark.parametrize("reverse", [False, True])
def test_every_ring_is_checked(reverse):
    library, top = row()
    add_ring(library, top)
    add_ring(library, top, gap=("metal1", "right"), enclose=UPPER, name="upper_guard")
    rings = [RING, {"name": "upper", "tap": "ptap", "enclose": UPPER}]
    groups, checked, problems = run_manifest(write(library, rings=rings[::-1] if reverse else rings))

    assert (groups, checked) == (1, 2)
    assert len(problems) == 1
    assert problems[0].startswith("ring open: cell quad_n_row ring upper: metal1 ")


@pytest.mark.parametrize("layer", RING_LAYERS)
def test_solid_plate_fails(layer):
    library, top = row()
    add_ring(library, top, plate=layer)
    message = problems_of(write(library, rings=[RING]))
    assert f"ring open: cell quad_n_row ring ring: {layer} " in message
    assert "covers the whole of" in message
    assert message.count("ring open") == 1


def test_ring_without_gds_fails():
    with open("ring.json", "w") as stream:
        json.dump({"cell": "quad_n_row", "gds": "absent.gds", "groups": [], "rings": [RING]}, stream)
    assert "not found" in problems_of("ring.json")


# command line

def test_main_reports_every_cell(capsys):
    library, top = row()
    add_ring(library, top, gap=("li1", "top"))
    manifest = write(library, rings=[RING])

    assert check_cells([manifest, "absent.json"])[:2] == (1, 1)
    assert main([manifest, "absent.json"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "check-layout: 2 cells, 1 groups, 1 rings checked"
    assert any(line.startswith("ring open: ") for line in lines)
    assert any(line.startswith("bad input: cannot read manifest absent.json") for line in lines)
    assert main([]) == 1
