import bisect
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
from pathlib import Path

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = (0.5, 1.0, 2.0, 4.0)
WIDTH_OVER_LENGTH = 4

# diode current densities in uA per square
FIT_DENSITIES = (0.625, 5.625)
DENSITIES = (0.625, 1.0, 2.5, 5.625, 10.0, 22.5)
REFERENCE_DENSITY = 10.0
SOURCE_BULK = (0.2, 0.4)
DRAIN_SOURCE = (0.6, 0.9)

# threshold mismatch area coefficients in mV um
AVT = {"nfet": 3.4, "pfet": 5.9}

KEYS = ("vth", "kp", "lambda", "cgg_per_um2", "vgs_per_square", "dvgs_vsb")
RESULTS = "results.txt"
TIMEOUT = 300
LINE = re.compile(r"^(\w+) = (\S+)$")


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    device: str
    text: str
    names: tuple

    @property
    def folder_name(self):
        return f"{self.corner}_{self.device}"


@dataclass(frozen=True)
class Transistor:
    corner: str
    device: str
    length: float
    vth: float
    kp: float
    lambda_: float
    cgg_per_um2: float
    vgs_per_square: dict
    dvgs_vsb: dict

    def vgs(self, current_ua, w, l):
        """Diode gate-source voltage (VSG for a pfet) of a w/l device at current_ua, in V.

        Between the measured densities the table is interpolated linearly in
        log(density). Past either end the square law with the fitted kp is
        continued from the end point, which keeps the curve continuous.
        """
        if not math.isclose(l, self.length, rel_tol=1e-9):
            raise DeviceError(f"{self.device} record is for L = {self.length:g} um, not {l:g} um")
        if current_ua <= 0 or w <= 0:
            raise DeviceError(f"vgs needs a positive current and width, got {current_ua} uA, W = {w} um")
        density = current_ua / (w / l)
        points = sorted(self.vgs_per_square.items())
        densities = [point[0] for point in points]

        if density <= densities[0] or density >= densities[-1]:
            anchor, voltage = points[0] if density <= densities[0] else points[-1]
            return voltage + math.sqrt(2.0 / self.kp) * (math.sqrt(density) - math.sqrt(anchor))

        index = bisect.bisect_right(densities, density)
        (low, low_voltage), (high, high_voltage) = points[index - 1], points[index]
        fraction = math.log(density / low) / math.log(high / low)
        return low_voltage + fraction * (high_voltage - low_voltage)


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

def deck(corner, device):
    """SPICE deck that measures every length of one device type at one corner."""
    device = _device(device)
    model = DEVICES[device]
    vdd = float(corner["vdd"])
    pfet = device == "pfet"
    source = "vdd" if pfet else "0"
    lines = [
        f"* lazcell device extraction {corner['name']} {model}",
        f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {corner["process"]}',
        f".temp {corner['temp']}",
    ]
    if pfet:
        lines.append(f"vdd vdd 0 {vdd:g}")

    # well or substrate bias for the body-effect diodes
    for vsb in SOURCE_BULK:
        lines.append(f"vb_{_tag(vsb)} b_{_tag(vsb)} 0 {vdd + vsb if pfet else -vsb:g}")

    def diode(name, current_ua, bulk, size):
        node = f"g{name}"
        feed = f"{node} 0" if pfet else f"0 {node}"
        lines.append(f"i{name} {feed} {current_ua:g}u")
        lines.append(f"x{name} {node} {node} {source} {bulk} {model} {size}")
        return f"v(vdd) - v({node})" if pfet else f"v({node})"

    measures = []
    for length in LENGTHS:
        size = f"w={WIDTH_OVER_LENGTH * length:g} l={length:g}"
        length_tag = _tag(length)

        # diodes
        for density in DENSITIES:
            name = f"_{length_tag}_{_tag(density)}"
            measures.append((f"vgs{name}", diode(name, density * WIDTH_OVER_LENGTH, source, size)))

        # body effect
        for vsb in SOURCE_BULK:
            name = f"b_{length_tag}_{_tag(vsb)}"
            current = REFERENCE_DENSITY * WIDTH_OVER_LENGTH
            measures.append((f"vgs{name}", diode(name, current, f"b_{_tag(vsb)}", size)))

        # output conductance, the gate shares the reference diode's node
        gate = f"g_{length_tag}_{_tag(REFERENCE_DENSITY)}"
        for vds in DRAIN_SOURCE:
            name = f"_{length_tag}_{_tag(vds)}"
            lines.append(f"vd{name} d{name} 0 {vdd - vds if pfet else vds:g}")
            lines.append(f"xo{name} d{name} {gate} {source} {source} {model} {size}")
            measures.append((f"id{name}", f"i(vd{name})" if pfet else f"-i(vd{name})"))

        measures.append((f"cgg_{length_tag}", f"@m.x_{length_tag}_{_tag(REFERENCE_DENSITY)}.m{model}[cgg]"))

    lines += [".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += [f"let {name} = {expression}" for name, expression in measures]
    lines += [f"print {name} >> {RESULTS}" for name, _ in measures]
    lines += [".endc", ".end", ""]
    return Run(corner["name"], device, "\n".join(lines), tuple(name for name, _ in measures))


def runs(corners):
    return [deck(corner, device) for corner in corners for device in DEVICES]


def deck_hash(all_runs):
    """Hash of every deck and of this module.

    The module source is hashed too, so a change to the reduction below also
    invalidates the cache and not only a change to a deck.
    """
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
    """Square-law parameters of every length from one deck's measured values."""
    records = {}
    for length in LENGTHS:
        length_tag = _tag(length)
        diode = {density: values[f"vgs_{length_tag}_{_tag(density)}"] for density in DENSITIES}

        low, high = FIT_DENSITIES
        slope = (math.sqrt(high) - math.sqrt(low)) / (diode[high] - diode[low])
        if not slope > 0:
            raise DeviceError(f"{run.folder_name} L = {length:g}: diode voltage does not rise with current")
        kp = 2.0 * slope ** 2
        vth = diode[low] - math.sqrt(low) / slope

        reference = diode[REFERENCE_DENSITY]
        shift = {vsb: values[f"vgsb_{length_tag}_{_tag(vsb)}"] - reference for vsb in SOURCE_BULK}

        first, last = (values[f"id_{length_tag}_{_tag(vds)}"] for vds in DRAIN_SOURCE)
        if first <= 0 or last <= 0:
            raise DeviceError(f"{run.folder_name} L = {length:g}: drain current is not positive")
        span = DRAIN_SOURCE[1] - DRAIN_SOURCE[0]
        modulation = (last - first) / span / (0.5 * (first + last))

        area = WIDTH_OVER_LENGTH * length * length
        records[_key(length)] = {
            "vth": vth,
            "kp": kp,
            "lambda": modulation,
            "cgg_per_um2": values[f"cgg_{length_tag}"] * 1e15 / area,
            "vgs_per_square": {_key(density): voltage for density, voltage in diode.items()},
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
    """Checked table {corner: {device: {length: record}}} with numeric keys."""
    if not isinstance(document, dict):
        raise DeviceError(f"{source} is not a JSON object")
    for key in ("deck_hash", "corners", "table"):
        if key not in document:
            raise DeviceError(f"{source} has no {key}")
    corners, table = document["corners"], document["table"]
    if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
        raise DeviceError(f"{source}: corners is not a list of names")
    if not isinstance(table, dict):
        raise DeviceError(f"{source}: table is not an object")

    checked = {}
    for corner in corners:
        if corner not in table:
            raise DeviceError(f"{source} has no corner {corner}")
        checked[corner] = {}
        for device in DEVICES:
            if not isinstance(table[corner], dict) or device not in table[corner]:
                raise DeviceError(f"{source} has no {device} at {corner}")
            checked[corner][device] = {}
            lengths = table[corner][device]
            for length in LENGTHS:
                where = f"{source} {corner} {device} L = {_key(length)}"
                record = lengths.get(_key(length)) if isinstance(lengths, dict) else None
                if not isinstance(record, dict):
                    raise DeviceError(f"{where} is missing")
                for key in KEYS:
                    if key not in record:
                        raise DeviceError(f"{where} has no {key}")
                entry = {}
                for key in ("vth", "kp", "lambda", "cgg_per_um2"):
                    if not _number(record[key]):
                        raise DeviceError(f"{where}: {key} is not a number: {record[key]!r}")
                    entry[key] = float(record[key])
                for key, points in (("vgs_per_square", DENSITIES), ("dvgs_vsb", SOURCE_BULK)):
                    entry[key] = _check_map(f"{where} {key}", record[key], points)
                checked[corner][device][float(length)] = entry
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


def extract(corners_file="signoff/multiplier.limits.toml", build="build"):
    """Device table for every corner, from the cache when its decks are unchanged."""
    corners = read_corners(corners_file)
    all_runs = runs(corners)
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
        table.setdefault(run.corner, {})[run.device] = records
    if problems:
        raise DeviceError("device extraction failed:\n" + "\n".join(problems))

    document = {
        "deck_hash": digest,
        "width_over_length": WIDTH_OVER_LENGTH,
        "corners": [corner["name"] for corner in corners],
        "table": table,
    }
    checked = validate(document, str(cache))
    cache.write_text(json.dumps(document, indent=1) + "\n")
    return checked


def at(table, corner, device, length):
    device = _device(device)
    try:
        record = table[corner][device][float(length)]
    except KeyError:
        raise DeviceError(f"no {device} at {corner} with L = {length:g} um") from None
    return Transistor(corner, device, float(length), record["vth"], record["kp"], record["lambda"],
                      record["cgg_per_um2"], dict(record["vgs_per_square"]), dict(record["dvgs_vsb"]))


def mismatch_sigma_mv(device, w, l):
    """Threshold sigma of one device by the area law, in mV."""
    if w <= 0 or l <= 0:
        raise DeviceError(f"mismatch needs a positive W and L, got {w} and {l}")
    return AVT[_device(device)] / math.sqrt(w * l)
