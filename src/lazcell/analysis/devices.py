import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# diode currents of one unit device, in uA; the table spans weak to strong inversion
CURRENTS = (0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.6, 2.5, 4.0, 6.0, 9.0, 14.0, 20.0, 30.0)
REFERENCE_CURRENT = 2.5
FIT_CURRENTS = (1.0, 9.0)
SOURCE_BULK = (0.2, 0.4)
DRAIN_SOURCE = (0.4, 1.0)

KEYS = ("vth", "kp", "lambda", "cgg_per_um2", "vgs", "dvgs_vsb")
RESULTS = "results.txt"
TIMEOUT = 300
LINE = re.compile(r"^(\w+) = (\S+)$")


class DeviceError(RuntimeError):
    pass


def size_key(kind, w, l):
    return f"{_device(kind)}_w{_tag(w)}_l{_tag(l)}"


def key_of(part):
    return size_key(part.kind, part.w, part.l)


@dataclass(frozen=True)
class Run:
    corner: str
    device: str
    text: str
    names: tuple
    sizes: tuple

    @property
    def folder_name(self):
        return f"{self.corner}_{self.device}"


@dataclass(frozen=True)
class Transistor:
    corner: str
    key: str
    w: float
    l: float
    vth: float
    kp: float
    lambda_: float
    cgg_per_um2: float
    vgs_table: dict
    dvgs_vsb: dict

    def vgs(self, current_ua):
        """Diode gate-source voltage (VSG for a pfet) of one unit at current_ua, in V.

        Inside the table the curve is a monotone cubic in log(current), so its slope is smooth
        enough for the loop law. Past either end the square law with the fitted kp is continued
        from the end point.
        """
        if not current_ua > 0:
            raise DeviceError(f"vgs needs a positive current, got {current_ua} uA")
        points = sorted(self.vgs_table.items())
        currents = [point[0] for point in points]
        if current_ua <= currents[0] or current_ua >= currents[-1]:
            anchor, voltage = points[0] if current_ua <= currents[0] else points[-1]
            slope = math.sqrt(2.0 / (self.kp * self.w / self.l))
            return voltage + slope * (math.sqrt(current_ua) - math.sqrt(anchor))
        return float(_curve(self.corner, self.key, tuple(points))(math.log(current_ua)))

    def body(self, vsb):
        points = sorted([(0.0, 0.0)] + list(self.dvgs_vsb.items()))
        if vsb <= 0:
            return 0.0
        for (low, low_shift), (high, high_shift) in zip(points, points[1:]):
            if vsb <= high:
                return low_shift + (vsb - low) / (high - low) * (high_shift - low_shift)
        (low, low_shift), (high, high_shift) = points[-2], points[-1]
        return high_shift + (vsb - high) / (high - low) * (high_shift - low_shift)


@lru_cache(maxsize=None)
def _curve(corner, key, points):
    return PchipInterpolator(numpy.log([point[0] for point in points]), [point[1] for point in points])


def _tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def _key(value):
    return f"{value:g}"


def _device(device):
    for short, model in DEVICES.items():
        if device in (short, model, model.removeprefix("sky130_fd_pr__")):
            return short
    raise DeviceError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")


# corners

def read_corners(corners_file):
    path = Path(corners_file)
    try:
        with path.open("rb") as stream:
            corners = tomllib.load(stream).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DeviceError(f"cannot read corners from {path}: {error}") from error
    if not isinstance(corners, list) or not corners:
        raise DeviceError(f"{path} has no [[corner]] entries")
    for index, corner in enumerate(corners):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise DeviceError(f"{path}: corner {index} has no {', '.join(missing)}")
    return corners


# decks

def deck(corner, device, sizes):
    """SPICE deck that measures every unit size of one device type at one corner."""
    device = _device(device)
    model = DEVICES[device]
    sizes = tuple(sorted(sizes))
    vdd = float(corner["vdd"])
    pfet = device == "pfet"
    source = "vdd" if pfet else "0"
    lines = [
        f"* lazcell device extraction {corner['name']} {model}",
        f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {corner["process"]}',
        f".temp {corner['temp']}",
        f"vdd vdd 0 {vdd:g}",
    ]

    # well or substrate bias for the body-effect diodes
    for vsb in SOURCE_BULK:
        lines.append(f"vb_{_tag(vsb)} b_{_tag(vsb)} 0 {vdd + vsb if pfet else -vsb:g}")

    def diode(name, current_ua, bulk, size):
        node = f"g{name}"
        feed = f"{node} 0" if pfet else f"vdd {node}"
        lines.append(f"i{name} {feed} {current_ua:g}u")
        lines.append(f"x{name} {node} {node} {source} {bulk} {model} {size}")
        return f"v(vdd) - v({node})" if pfet else f"v({node})"

    measures = []
    for index, (w, l) in enumerate(sizes):
        size = f"w={w:g} l={l:g}"
        tag = f"s{index}"
        for current in CURRENTS:
            name = f"_{tag}_{_tag(current)}"
            measures.append((f"vgs{name}", diode(name, current, source, size)))
        for vsb in SOURCE_BULK:
            name = f"b_{tag}_{_tag(vsb)}"
            measures.append((f"vgs{name}", diode(name, REFERENCE_CURRENT, f"b_{_tag(vsb)}", size)))

        # output conductance, the gate shares the reference diode's node
        gate = f"g_{tag}_{_tag(REFERENCE_CURRENT)}"
        for vds in DRAIN_SOURCE:
            name = f"_{tag}_{_tag(vds)}"
            lines.append(f"vd{name} d{name} 0 {vdd - vds if pfet else vds:g}")
            lines.append(f"xo{name} d{name} {gate} {source} {source} {model} {size}")
            measures.append((f"id{name}", f"i(vd{name})" if pfet else f"-i(vd{name})"))
        measures.append((f"cgg_{tag}", f"@m.x_{tag}_{_tag(REFERENCE_CURRENT)}.m{model}[cgg]"))

    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += [f"let {name} = {expression}" for name, expression in measures]
    lines += [f"print {name} >> {RESULTS}" for name, _ in measures]
    lines += [".endc", ".end", ""]
    return Run(corner["name"], device, "\n".join(lines), tuple(name for name, _ in measures), sizes)


def runs(corners, parts):
    sizes = {}
    for part in parts:
        sizes.setdefault(_device(part.kind), set()).add((float(part.w), float(part.l)))
    return [deck(corner, device, sizes[device]) for corner in corners for device in DEVICES if device in sizes]


def deck_hash(all_runs):
    """Hash of every deck and of this module, so a change to the reduction also invalidates the cache."""
    texts = {run.folder_name: run.text for run in all_runs}
    digest = hashlib.sha256(json.dumps(texts, sort_keys=True).encode())
    digest.update(Path(__file__).read_bytes())
    return digest.hexdigest()


# simulation

def read_results(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceError(f"missing result file {path}: {error.strerror}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise DeviceError(f"{path}:{number}: unparsed line {line!r}")
        name, word = match.groups()
        if name not in names:
            raise DeviceError(f"{path}:{number}: unexpected value {name}")
        if name in values:
            raise DeviceError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise DeviceError(f"{path}:{number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise DeviceError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise DeviceError(f"{path}: missing {', '.join(missing)}")
    return values


def simulate(run, folder):
    """Run one deck with ngspice in its own folder and return its measured values."""
    if shutil.which("ngspice") is None:
        raise DeviceError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise DeviceError("PDK_ROOT is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(run.text)

    # print appends, so a stale file from an earlier run must go first
    (folder / RESULTS).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with (folder / "ngspice.log").open("w") as log:
            completed = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                       timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{run.folder_name}: ngspice still running after {TIMEOUT} s") from None
    if completed.returncode != 0:
        raise DeviceError(f"{run.folder_name}: ngspice exited with {completed.returncode}, "
                          f"see {folder / 'ngspice.log'}")
    return read_results(folder / RESULTS, run.names)


def reduce(run, values):
    """Square-law parameters and the diode table of every unit size from one deck's values."""
    records = {}
    for index, (w, l) in enumerate(run.sizes):
        tag = f"s{index}"
        where = f"{run.folder_name} W = {w:g} L = {l:g}"
        diode = {current: values[f"vgs_{tag}_{_tag(current)}"] for current in CURRENTS}
        voltages = [diode[current] for current in CURRENTS]
        if any(high <= low for low, high in zip(voltages, voltages[1:])):
            raise DeviceError(f"{where}: diode voltage does not rise with current")

        low, high = FIT_CURRENTS
        slope = (math.sqrt(high) - math.sqrt(low)) / (diode[high] - diode[low])
        kp = 2.0 * slope ** 2 / (w / l)
        vth = diode[low] - math.sqrt(low) / slope

        reference = values[f"vgs_{tag}_{_tag(REFERENCE_CURRENT)}"]
        shift = {vsb: values[f"vgsb_{tag}_{_tag(vsb)}"] - reference for vsb in SOURCE_BULK}

        first, last = (values[f"id_{tag}_{_tag(vds)}"] for vds in DRAIN_SOURCE)
        if first <= 0 or last <= 0:
            raise DeviceError(f"{where}: drain current is not positive")
        span = DRAIN_SOURCE[1] - DRAIN_SOURCE[0]
        modulation = (last - first) / span / (0.5 * (first + last))

        records[size_key(run.device, w, l)] = {
            "w": w,
            "l": l,
            "vth": vth,
            "kp": kp,
            "lambda": modulation,
            "cgg_per_um2": values[f"cgg_{tag}"] * 1e15 / (w * l),
            "vgs": {_key(current): voltage for current, voltage in diode.items()},
            "dvgs_vsb": {_key(vsb): value for vsb, value in shift.items()},
        }
    return records


# table

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_map(where, mapping, expected):
    if not isinstance(mapping, dict):
        raise DeviceError(f"{where} is not a table")
    result = {}
    for point in expected:
        if _key(point) not in mapping:
            raise DeviceError(f"{where} has no entry for {_key(point)}")
        value = mapping[_key(point)]
        if not _number(value):
            raise DeviceError(f"{where}[{_key(point)}] is not a number: {value!r}")
        result[float(point)] = float(value)
    return result


def validate(document, source="table"):
    """Checked table {corner: {size key: record}} with numeric keys."""
    if not isinstance(document, dict):
        raise DeviceError(f"{source} is not a JSON object")
    for key in ("deck_hash", "corners", "sizes", "table"):
        if key not in document:
            raise DeviceError(f"{source} has no {key}")
    corners, sizes, table = document["corners"], document["sizes"], document["table"]
    if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
        raise DeviceError(f"{source}: corners is not a list of names")
    if not isinstance(sizes, list) or not sizes or not all(isinstance(name, str) for name in sizes):
        raise DeviceError(f"{source}: sizes is not a list of names")
    if not isinstance(table, dict):
        raise DeviceError(f"{source}: table is not an object")

    checked = {}
    for corner in corners:
        if not isinstance(table.get(corner), dict):
            raise DeviceError(f"{source} has no corner {corner}")
        checked[corner] = {}
        for key in sizes:
            where = f"{source} {corner} {key}"
            record = table[corner].get(key)
            if not isinstance(record, dict):
                raise DeviceError(f"{where} is missing")
            for name in ("w", "l") + KEYS:
                if name not in record:
                    raise DeviceError(f"{where} has no {name}")
            entry = {}
            for name in ("w", "l", "vth", "kp", "lambda", "cgg_per_um2"):
                if not _number(record[name]):
                    raise DeviceError(f"{where}: {name} is not a number: {record[name]!r}")
                entry[name] = float(record[name])
            entry["vgs"] = _check_map(f"{where} vgs", record["vgs"], CURRENTS)
            entry["dvgs_vsb"] = _check_map(f"{where} dvgs_vsb", record["dvgs_vsb"], SOURCE_BULK)
            checked[corner][key] = entry
    return checked


def load(path):
    """Read and check a cached device table."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise DeviceError(f"{path} is not valid JSON: {error}") from error
    return validate(document, str(path))


def _cached_hash(path):
    try:
        return json.loads(path.read_text()).get("deck_hash")
    except (OSError, json.JSONDecodeError, AttributeError):
        return None


TRIM_TEMP = 27


def trim_corners(corners):
    """A corner at the trim temperature for every process that has none among corners."""
    found = {(corner["process"], float(corner["temp"])) for corner in corners}
    added = []
    for corner in corners:
        process = corner["process"]
        if (process, float(TRIM_TEMP)) not in found:
            found.add((process, float(TRIM_TEMP)))
            added.append({"name": f"{process}_{TRIM_TEMP}", "process": process, "vdd": corner["vdd"],
                          "temp": TRIM_TEMP})
    return added


def extract(parts, corners_file="signoff/multiplier.limits.toml", build="build"):
    """Device table of every unit size among parts at every corner and every trim corner, from the cache
    when its decks are unchanged."""
    corners = read_corners(corners_file)
    corners = corners + trim_corners(corners)
    all_runs = runs(corners, parts)
    digest = deck_hash(all_runs)
    root = Path(build) / "analysis"
    cache = root / "devices.json"
    if cache.exists() and _cached_hash(cache) == digest:
        return load(cache)

    workers = max(1, min(len(all_runs), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, run, root / "devices" / run.folder_name) for run in all_runs]
    problems, table = [], {}
    for run, future in zip(all_runs, futures):
        try:
            records = reduce(run, future.result())
        except DeviceError as error:
            problems.append(str(error))
            continue
        table.setdefault(run.corner, {}).update(records)
    if problems:
        raise DeviceError("device extraction failed:\n" + "\n".join(problems))

    document = {
        "deck_hash": digest,
        "corners": [corner["name"] for corner in corners],
        "sizes": sorted({size_key(run.device, w, l) for run in all_runs for w, l in run.sizes}),
        "table": table,
    }
    checked = validate(document, str(cache))
    root.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(document, indent=1) + "\n")
    return checked


def at(table, corner, part):
    """The unit record of a device, a (kind, w, l) triple or a size key at one corner."""
    if isinstance(part, str):
        key = part
    elif isinstance(part, tuple):
        key = size_key(*part)
    else:
        key = key_of(part)
    try:
        record = table[corner][key]
    except KeyError:
        raise DeviceError(f"no {key} at {corner}") from None
    return Transistor(corner, key, record["w"], record["l"], record["vth"], record["kp"], record["lambda"],
                      record["cgg_per_um2"], dict(record["vgs"]), dict(record["dvgs_vsb"]))
