import json
import math
import re
import sys
from itertools import combinations
from pathlib import Path

import gdstk
import numpy

POLY = (66, 20)
DIFFUSION = (65, 20)
RING_LAYERS = (
    ("tap", (65, 44)),
    ("li1", (67, 20)),
    ("metal1", (68, 20)),
)

INSTANCE_PROPERTY = 61
UNIT_NAME = re.compile(r"(.+)_(\d+)")

# centroid limit in um, gate area limit relative
# The extra 1e-6 um lets an offset of exactly 10 nm pass despite float noise.
CENTROID_LIMIT = 0.010 + 1e-6
AREA_LIMIT = 1e-6

# boolean grid, smallest area counted and frame margin, in um and um^2
PRECISION = 1e-4
SLIVER_AREA = 1e-7
FRAME_MARGIN = 1.0


class LayoutCheckError(Exception):
    def __init__(self, problems):
        if isinstance(problems, str):
            problems = [problems]
        self.problems = list(problems)
        super().__init__("\n".join(self.problems))


# manifest

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _is_name(value):
    return isinstance(value, str) and value != ""


def _group_problems(index, group):
    if not isinstance(group, dict):
        return [f"groups[{index}] is not an object"]
    problems = []
    if not _is_name(group.get("name")):
        problems.append(f"groups[{index}] has no name")
    devices = group.get("devices")
    if not isinstance(devices, dict) or not devices:
        problems.append(f"groups[{index}] has no devices")
        return problems
    for device, count in devices.items():
        if not _is_name(device):
            problems.append(f"groups[{index}] has an empty device name")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            problems.append(f"groups[{index}] device {device!r} has unit count {count!r}")
    return problems


def _ring_problems(index, ring):
    if not isinstance(ring, dict):
        return [f"rings[{index}] is not an object"]
    problems = []
    if not _is_name(ring.get("name")):
        problems.append(f"rings[{index}] has no name")
    if not _is_name(ring.get("tap")):
        problems.append(f"rings[{index}] has no tap type")
    enclose = ring.get("enclose")
    if (not isinstance(enclose, list) or len(enclose) != 4
            or not all(_is_number(value) for value in enclose)):
        problems.append(f"rings[{index}] enclose is not [x0, y0, x1, y1]")
    elif enclose[0] >= enclose[2] or enclose[1] >= enclose[3]:
        problems.append(f"rings[{index}] enclose {enclose} is empty")
    return problems


def manifest_problems(data):
    if not isinstance(data, dict):
        return ["top level is not an object"]
    problems = []
    for key in ("cell", "gds"):
        if not _is_name(data.get(key)):
            problems.append(f"{key} is missing or not a string")
    for key, check in (("groups", _group_problems), ("rings", _ring_problems)):
        entries = data.get(key)
        if not isinstance(entries, list):
            problems.append(f"{key} is missing or not a list")
            continue
        for index, entry in enumerate(entries):
            problems.extend(check(index, entry))
    return problems


def load_manifest(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutCheckError(f"bad input: cannot read manifest {path}: {error.strerror}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise LayoutCheckError(f"bad input: manifest {path} is not valid JSON ({error})") from error
    problems = manifest_problems(data)
    if problems:
        raise LayoutCheckError([f"bad input: manifest {path}: {problem}" for problem in problems])
    return data


def read_top_cell(manifest):
    """Top cell named in the manifest, in um."""
    cell = manifest["cell"]
    gds = Path(manifest["gds"])
    if not gds.is_file():
        raise LayoutCheckError(f"bad input: cell {cell}: GDS {gds} not found")
    try:
        library = gdstk.read_gds(str(gds), unit=1e-6)
    except OSError as error:
        raise LayoutCheckError(f"bad input: cell {cell}: cannot read GDS {gds} ({error})") from error
    for candidate in library.cells:
        if candidate.name == cell:
            return candidate
    raise LayoutCheckError(f"bad input: cell {cell}: GDS {gds} has no cell named {cell}")


# centroid check

def instance_name(reference):
    for entry in reference.properties:
        if len(entry) == 3 and entry[0] == "S_GDS_PROPERTY" and entry[1] == INSTANCE_PROPERTY:
            value = entry[2]
            if isinstance(value, bytes):
                value = value.decode("latin-1")
            # magic ends the string with a NUL, and gdstk pads odd lengths with another
            return value.rstrip("\x00")
    return None


def find_units(top):
    """Units by device and index, plus the problems met on the way."""
    units = {}
    problems = []
    for reference in top.references:
        name = instance_name(reference)
        match = UNIT_NAME.fullmatch(name or "")
        if match is None:
            continue
        device, index = match.group(1), int(match.group(2))
        if index in units.setdefault(device, {}):
            problems.append(f"unit mismatch: cell {top.name}: instance {name} is placed more than once")
        elif reference.repetition.size > 1:
            problems.append(f"unit mismatch: cell {top.name}: instance {name} is an array reference")
        units[device][index] = reference
    return units, problems


def moments(points):
    """Area and first moments of one polygon, positive whatever its orientation."""
    x = points[:, 0]
    y = points[:, 1]
    x_next = numpy.roll(x, -1)
    y_next = numpy.roll(y, -1)
    cross = x * y_next - x_next * y
    area = cross.sum() / 2.0
    moment_x = ((x + x_next) * cross).sum() / 6.0
    moment_y = ((y + y_next) * cross).sum() / 6.0
    if area < 0:
        return -area, -moment_x, -moment_y
    return area, moment_x, moment_y


def gate(reference):
    """Gate area and centroid of one unit in top-cell coordinates."""
    poly = reference.get_polygons(layer=POLY[0], datatype=POLY[1])
    diffusion = reference.get_polygons(layer=DIFFUSION[0], datatype=DIFFUSION[1])
    area = moment_x = moment_y = 0.0
    for polygon in gdstk.boolean(poly, diffusion, "and", precision=PRECISION):
        piece = moments(polygon.points)
        area += piece[0]
        moment_x += piece[1]
        moment_y += piece[2]
    if area <= SLIVER_AREA:
        return 0.0, None, None
    return area, moment_x / area, moment_y / area


def unlisted_group_problems(cell, units):
    """Devices placed around one centroid in a cell whose manifest lists no group."""
    clusters = []
    for device, found in sorted(units.items()):
        if device == "dummy":
            continue
        gates = [gate(reference) for reference in found.values()]
        if not all(area > 0.0 for area, _, _ in gates):
            continue
        total = sum(area for area, _, _ in gates)
        x = sum(area * gate_x for area, gate_x, _ in gates) / total
        y = sum(area * gate_y for area, _, gate_y in gates) / total
        for cluster in clusters:
            if abs(cluster["x"] - x) <= CENTROID_LIMIT and abs(cluster["y"] - y) <= CENTROID_LIMIT:
                cluster["devices"].append(device)
                break
        else:
            clusters.append({"x": x, "y": y, "devices": [device]})
    return [f"unit mismatch: cell {cell}: {', '.join(cluster['devices'])} share the centroid "
            f"({cluster['x']:.4f}, {cluster['y']:.4f}), but the manifest lists no group"
            for cluster in clusters if len(cluster["devices"]) > 1]


def centroid_problems(manifest, top):
    cell = manifest["cell"]
    units, problems = find_units(top)

    # an empty list is only sound where no two devices were placed as a common-centroid group
    if not manifest["groups"]:
        problems += unlisted_group_problems(cell, units)

    for group in manifest["groups"]:
        where = f"cell {cell} group {group['name']}"
        centroids = {}

        for device, count in group["devices"].items():
            found = units.get(device, {})
            if not found:
                problems.append(f"unit mismatch: {where}: {device} has no units "
                                f"(no instance {device}_K in property {INSTANCE_PROPERTY})")
                continue
            if len(found) != count:
                problems.append(f"unit mismatch: {where}: {device} has {len(found)} units, "
                                f"manifest gives {count}")

            gates = {index: gate(reference) for index, reference in sorted(found.items())}
            empty = [f"{device}_{index}" for index, (area, _, _) in gates.items() if area == 0.0]
            if empty:
                problems.append(f"unit mismatch: {where}: no gate in {', '.join(empty)}")
                continue
            areas = [area for area, _, _ in gates.values()]
            if max(areas) - min(areas) > AREA_LIMIT * max(areas):
                listing = ", ".join(f"{device}_{index} {area:.6g}" for index, (area, _, _) in gates.items())
                problems.append(f"unit mismatch: {where}: {device} gate areas differ ({listing} um^2)")

            total = sum(areas)
            centroids[device] = (
                sum(area * x for area, x, _ in gates.values()) / total,
                sum(area * y for area, _, y in gates.values()) / total,
            )

        for first, second in combinations(centroids, 2):
            (x_first, y_first), (x_second, y_second) = centroids[first], centroids[second]
            dx = abs(x_first - x_second)
            dy = abs(y_first - y_second)
            if dx > CENTROID_LIMIT or dy > CENTROID_LIMIT:
                problems.append(
                    f"centroid mismatch: {where}: {first} at ({x_first:.4f}, {y_first:.4f}) and "
                    f"{second} at ({x_second:.4f}, {y_second:.4f}) differ by {dx * 1000:.1f} nm in x "
                    f"and {dy * 1000:.1f} nm in y (limit 10 nm)")
    return problems


# ring check

def _total_area(polygons):
    return sum(moments(polygon.points)[0] for polygon in polygons)


def ring_gap(shapes, enclose, frame):
    """Reason the shapes do not close around the enclose rectangle, or None."""
    (left, bottom), (right, top) = frame

    # merge first: gdstk joins the inner and outer pieces when abutting shapes are subtracted one by one
    shapes = gdstk.boolean(shapes, [], "or", precision=PRECISION)
    outside = gdstk.boolean(gdstk.rectangle(*frame), shapes, "not", precision=PRECISION)

    # the margin keeps the frame edge free, so the piece touching it is the whole outer region
    def on_frame(polygon):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        return (abs(x0 - left) < PRECISION or abs(y0 - bottom) < PRECISION
                or abs(x1 - right) < PRECISION or abs(y1 - top) < PRECISION)

    outer = [polygon for polygon in outside if on_frame(polygon)]
    rectangle = gdstk.rectangle(enclose[:2], enclose[2:])
    if _total_area(gdstk.boolean(outer, rectangle, "and", precision=PRECISION)) > SLIVER_AREA:
        return "does not close around"
    if _total_area(gdstk.boolean(rectangle, shapes, "not", precision=PRECISION)) <= SLIVER_AREA:
        return "covers the whole of"
    return None


def ring_problems(manifest, top):
    cell = manifest["cell"]
    problems = []
    corners = top.bounding_box()

    for ring in manifest["rings"]:
        x0, y0, x1, y1 = (float(value) for value in ring["enclose"])
        low = (x0, y0) if corners is None else (min(x0, corners[0][0]), min(y0, corners[0][1]))
        high = (x1, y1) if corners is None else (max(x1, corners[1][0]), max(y1, corners[1][1]))
        frame = ((low[0] - FRAME_MARGIN, low[1] - FRAME_MARGIN),
                 (high[0] + FRAME_MARGIN, high[1] + FRAME_MARGIN))

        for layer_name, (layer, datatype) in RING_LAYERS:
            shapes = top.get_polygons(layer=layer, datatype=datatype)
            reason = ring_gap(shapes, (x0, y0, x1, y1), frame)
            if reason is not None:
                problems.append(
                    f"ring open: cell {cell} ring {ring['name']}: {layer_name} ({layer}/{datatype}) "
                    f"{reason} ({x0:g}, {y0:g}, {x1:g}, {y1:g})")
    return problems


# entry points

def run_manifest(manifest_path):
    """Groups and rings checked and every problem found, without raising."""
    try:
        manifest = load_manifest(manifest_path)
        top = read_top_cell(manifest)
    except LayoutCheckError as error:
        return 0, 0, error.problems
    problems = centroid_problems(manifest, top) + ring_problems(manifest, top)
    return len(manifest["groups"]), len(manifest["rings"]), problems


def check_manifest(manifest_path):
    groups, rings, problems = run_manifest(manifest_path)
    if problems:
        raise LayoutCheckError(problems)
    return groups, rings


def check_cells(manifest_paths):
    groups = rings = 0
    problems = []
    for path in manifest_paths:
        cell_groups, cell_rings, cell_problems = run_manifest(path)
        groups += cell_groups
        rings += cell_rings
        problems.extend(cell_problems)
    return groups, rings, problems


def main(argv=None):
    paths = list(sys.argv[1:] if argv is None else argv)
    if not paths:
        print("check-layout: no manifests given")
        return 1
    groups, rings, problems = check_cells(paths)
    print(f"check-layout: {len(paths)} cells, {groups} groups, {rings} rings checked")
    for problem in problems:
        print(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
