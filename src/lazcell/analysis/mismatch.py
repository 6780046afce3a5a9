import hashlib
import json
import math
import os
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import nnls

from .devices import DEVICES, DeviceError, Run, _device, at, read_corners, simulate, size_key

# calibration pairs: unit sizes of matched devices, each at its design current and four times it
PAIRS = 100
SEED = 11
CALIBRATION_CORNER = "tt_27"
SIZES = ("reference", "loop", "pin", "inverter", "source", "closure", "fvf", "dac", "dac_coarse", "dac_sink")
CURRENTS = {"dac": (0.08, 0.32), "dac_coarse": (0.08, 0.32), "dac_sink": (0.08, 0.32)}
DESIGN_CURRENTS = (1.25, 5.0)


def calibrated_sizes(parts):
    """(size, kind, w, l) of every unit size of matched devices among parts, once for each (kind, w, l)."""
    found = {}
    for part in sorted(parts, key=lambda part: (SIZES.index(part.size) if part.size in SIZES else 99, part.name)):
        if part.size in SIZES:
            found.setdefault((part.kind, part.w, part.l), part.size)
    return sorted((size, kind, w, l) for (kind, w, l), size in found.items())


class MismatchError(DeviceError):
    pass


@dataclass(frozen=True)
class Calibration:
    """Threshold and current-factor area coefficients of one device type, in mV um and % um.

    sizes holds the same two coefficients fitted to each calibrated unit size alone, keyed by its size key,
    which is what a device of that size takes; other sizes take the type's.
    """
    device: str
    avt: float
    abeta: float
    points: tuple       # (size key, current, gm/ID in 1/V, measured sigma, fitted sigma) of every pair set
    sizes: dict

    def coefficients(self, key=None):
        return self.sizes.get(key, (self.avt, self.abeta))

    def sigma(self, gm_over_id, area, key=None):
        """Relative current sigma of one device of gate area `area` at gm/ID, as a fraction."""
        avt, abeta = self.coefficients(key)
        return math.sqrt((gm_over_id * avt * 1e-3) ** 2 + (abeta * 1e-2) ** 2) / math.sqrt(area)


def _tag(value):
    return f"{value:g}".replace(".", "p")


def currents_of(size):
    return CURRENTS.get(size, DESIGN_CURRENTS)


def deck(corner, number, unit_size, pairs=PAIRS, seed=SEED):
    """Matched pairs of one calibrated unit size at its two currents; each copy's drain follows its diode."""
    size, kind, w, l = unit_size
    device = _device(kind)
    model = DEVICES[device]
    pfet = device == "pfet"
    lines = [f"* lazcell mismatch calibration {corner['name']} {model} w={w:g} l={l:g}",
             f".option seed={seed + zlib.crc32(size_key(kind, w, l).encode()) % 10000}",
             f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {corner["process"]}_mm',
             f".temp {corner['temp']}", f"vdd vdd 0 {float(corner['vdd']):g}"]
    names, configs = [], []
    for current in currents_of(size):
        tag = f"s{number}_{_tag(current)}"
        configs.append((size_key(kind, w, l), w * l, current, tag))
        for index in range(pairs):
            node = f"{tag}_{index}"
            rail = "vdd" if pfet else "0"
            feed = f"g{node} 0" if pfet else f"vdd g{node}"
            lines += [f"i{node} {feed} {current:g}u",
                      f"xr{node} g{node} g{node} {rail} {rail} {model} w={w:g} l={l:g}",
                      f"e{node} h{node} 0 g{node} 0 1",
                      f"v{node} h{node} d{node} 0",
                      f"xc{node} d{node} g{node} {rail} {rail} {model} w={w:g} l={l:g}"]
            names.append(f"c_{node}")
    measures = [(f"c_{tag}_{index}", f"{'-' if pfet else ''}i(v{tag}_{index})")
                for _, _, _, tag in configs for index in range(pairs)]
    lines += [".control", "set num_threads=1", "set numdgt=8", "op"]
    lines += [f"let {name} = {expression}" for name, expression in measures]
    lines += [f"print {name} >> results.txt" for name, _ in measures]
    lines += [".endc", ".end", ""]
    return Run(corner["name"], f"{device}_{number}", "\n".join(lines), tuple(names), ()), tuple(configs)


def spreads(values, configs, pairs=PAIRS):
    """(size key, area, current, relative sigma) of the copies of each pair set, from copy currents in A."""
    result = []
    for key, area, current, tag in configs:
        try:
            copies = numpy.array([values[f"c_{tag}_{index}"] for index in range(pairs)]) * 1e6 / current
        except KeyError as error:
            raise MismatchError(f"{tag}: no result {error}") from None
        if not numpy.all(numpy.isfinite(copies)) or numpy.any(copies <= 0):
            raise MismatchError(f"{tag}: a copy carries no current")
        result.append((key, area, current, float(numpy.std(copies, ddof=1))))
    return result


def _solve(points, ratios):
    rows, targets = [], []
    for key, area, current, sigma in points:
        rows.append([2 * ratios[(key, current)] ** 2 / area, 2 / area])
        targets.append(sigma ** 2)
    solution, _ = nnls(numpy.array(rows), numpy.array(targets))
    if not numpy.all(numpy.isfinite(solution)) or solution[0] <= 0:
        raise MismatchError(f"{points[0][0]}: calibration gives no threshold term")
    return math.sqrt(solution[0]) * 1e3, math.sqrt(solution[1]) * 1e2


def fit(device, measured, ratios):
    """Area coefficients from the measured sigma of each pair set: sigma^2 = 2 (gm/ID^2 AVT^2 + Abeta^2) / (W L)."""
    if not measured:
        raise MismatchError(f"{device}: no pair set to calibrate on")
    avt, abeta = _solve(measured, ratios)
    sizes = {}
    for key in sorted({point[0] for point in measured}):
        sizes[key] = _solve([point for point in measured if point[0] == key], ratios)
    calibration = Calibration(device, avt, abeta, (), sizes)
    points = []
    for key, area, current, sigma in measured:
        ratio = ratios[(key, current)]
        points.append((key, current, ratio, sigma, calibration.sigma(ratio, area, key) * math.sqrt(2)))
    return Calibration(device, avt, abeta, tuple(points), sizes)


def gm_over_id(table, corner, key, current):
    """gm/ID in 1/V of one unit at a current, from two points of its diode curve."""
    record = at(table, corner, key)
    step = 0.05 * current
    return 2 * step / (record.vgs(current + step) - record.vgs(current - step)) / current


def calibrate(table, parts, corners_file="signoff/multiplier.limits.toml", build="build"):
    """Area coefficients of both device types, from pair sets of every matched unit size at the calibration corner."""
    corner = next((entry for entry in read_corners(corners_file) if entry["name"] == CALIBRATION_CORNER), None)
    if corner is None:
        raise MismatchError(f"{corners_file} has no corner {CALIBRATION_CORNER}")
    sizes = calibrated_sizes(parts)
    runs = [deck(corner, number, unit_size) for number, unit_size in enumerate(sizes)]
    digest = hashlib.sha256(json.dumps([run.text for run, _ in runs]).encode())
    root = Path(build) / "analysis"
    cache = root / "mismatch.json"
    try:
        document = json.loads(cache.read_text())
        if document.get("hash") == digest.hexdigest():
            return {device: _calibration(device, document["spreads"][device], table) for device in DEVICES}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError):
        pass

    workers = max(1, min(len(runs), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, run, root / "mismatch" / run.folder_name) for run, _ in runs]
    measured = {device: [] for device in DEVICES}
    for (_, kind, _, _), (_, configs), future in zip(sizes, runs, futures):
        measured[_device(kind)] += spreads(future.result(), configs)
    root.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"hash": digest.hexdigest(), "spreads": measured}, indent=1) + "\n")
    return {device: _calibration(device, measured[device], table) for device in DEVICES}


def _calibration(device, measured, table):
    measured = [(key, float(area), float(current), float(sigma)) for key, area, current, sigma in measured]
    ratios = {(key, current): gm_over_id(table, CALIBRATION_CORNER, key, current) for key, _, current, _ in measured}
    return fit(device, measured, ratios)


# propagation of the random errors through the block

class Draws:
    """Threshold (V) and current-factor (fraction) deviations of every device, one column a sample."""

    def __init__(self, calibrations, devices, samples, seed):
        generator = numpy.random.default_rng(seed)
        self.threshold, self.factor = {}, {}
        for part in devices:
            calibration = calibrations[_device(part.kind)]
            avt, abeta = calibration.coefficients(size_key(part.kind, part.w, part.l))
            area = part.width * part.l
            self.threshold[part.name] = generator.normal(0.0, avt * 1e-3 / math.sqrt(area), samples)
            self.factor[part.name] = generator.normal(0.0, abeta * 1e-2 / math.sqrt(area), samples)
        self.samples = samples
