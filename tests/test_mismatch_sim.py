import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from lazcell.analysis import budget, design, devices, ledgers, mismatch, netlist

from conftest import flat, run_deck

LIMITS = "signoff/multiplier.limits.toml"
WORKERS = max(1, min(8, os.cpu_count() or 1))


@pytest.fixture(scope="module")
def study():
    table = devices.extract(design.all_parts(), LIMITS, "build")
    calibrations = mismatch.calibrate(table, design.all_parts(), LIMITS, "build")
    limits = tomllib.loads(Path(LIMITS).read_text())
    return budget.Study(table, ledgers.corner_list(table, limits), calibrations, design.DEVICES)


def corner_named(study, name):
    return next(corner for corner in study.corners if corner.name == name)


# the calibration against mirrors of the design, another seed

MIRRORS = {"nfet": ("ni", "nic"), "pfet": ("mda", "moa")}
MIRROR_SAMPLES = 48


def mirror_sigma(folder, kind):
    diode, copy = (design.device(name) for name in MIRRORS[kind])
    pfet = kind == "pfet"
    rail = "vdd" if pfet else "0"
    model = netlist.MODELS[kind]
    lines = ["Vdd vdd 0 1.8"]
    for index in range(MIRROR_SAMPLES):
        gate, drain = f"g{index}", f"d{index}"
        lines.append(f"I{index} {f'{gate} 0' if pfet else f'vdd {gate}'} {design.STANDING:g}u")
        lines += [f"Xd{index}_{unit} {gate} {gate} {rail} {rail} {model} w={diode.w:g} l={diode.l:g}"
                  for unit in range(diode.units)]
        lines += [f"E{index} h{index} 0 {gate} 0 1", f"V{index} h{index} {drain} 0"]
        lines += [f"Xc{index}_{unit} {drain} {gate} {rail} {rail} {model} w={copy.w:g} l={copy.l:g}"
                  for unit in range(copy.units)]
    control = ["op", *[f"print {'-' if pfet else ''}i(V{index}) >> copies.txt" for index in range(MIRROR_SAMPLES)]]
    run_deck(folder, "tt_mm", 27, "\n".join(lines), control, seed=5)
    values = [float(line.split("=")[1]) for line in (folder / "copies.txt").read_text().splitlines() if "=" in line]
    assert len(values) == MIRROR_SAMPLES
    ratios = numpy.array(values) * 1e6 / (design.STANDING * copy.units / diode.units)
    return float(numpy.std(ratios, ddof=1))


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_calibration_against_a_mirror(tmp_path, study, kind):
    diode, copy = (design.device(name) for name in MIRRORS[kind])
    corner = corner_named(study, "tt_27")
    calibration = study.calibrations[kind]
    predicted = 0.0
    for part in (diode, copy):
        ratio = corner.gm(part, design.STANDING * part.units / diode.units) / (
            design.STANDING * part.units / diode.units * 1e-6)
        key = devices.size_key(part.kind, part.w, part.l)
        predicted += calibration.sigma(ratio, part.area, key) ** 2
    predicted = math.sqrt(predicted)
    measured = mirror_sigma(tmp_path / f"mirror_{kind}", kind)
    print(f"{kind} mirror {diode.name}:{copy.name}: calibrated {100 * predicted:.2f} %, "
          f"{MIRROR_SAMPLES} samples {100 * measured:.2f} %")
    assert 0.7 < measured / predicted < 1.4


# the untrimmed Iin error of squarer a, 20 runs of the block

RUNS = 20


def block(extra=""):
    return "\n".join(["Vdd vdd 0 1.8", "Iib vdd ib 10u", "Iix 0 ix dc 0", "Iiy 0 iy dc 0",
                      "Vout out outs 0", "Vmid outs 0 0.9", flat(design.DEVICES), extra])


def loop_currents_of(folder, seed):
    probes = {name: [f"@m.x{name}_{unit}.msky130_fd_pr__nfet_01v8[id]" for unit in range(design.device(name).units)]
              for name in ("m3a", "m4a")}
    control = [f"save {' '.join(probe for group in probes.values() for probe in group)}", "op"]
    control += [f"print {' + '.join(group)} >> loop.txt" for group in probes.values()]
    run_deck(folder, "tt_mm", 27, block(), control, seed=seed)
    values = [float(line.split("=")[1]) for line in (folder / "loop.txt").read_text().splitlines() if "=" in line]
    assert len(values) == 2
    return values


def test_untrimmed_iin_error_against_runs(tmp_path, study):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda seed: loop_currents_of(tmp_path / f"run{seed}", seed), range(1, RUNS + 1)))
    errors = numpy.array([(i4 - i3) / 2 * 1e6 for i3, i4 in found])
    measured = float(numpy.std(errors, ddof=1))
    ledger = study.untrimmed(corner_named(study, "tt_27"))[1]
    print(f"Iin error of squarer a at tt_27: ledger sigma {ledger:.3f} uA, {RUNS} runs {measured:.3f} uA "
          f"(mean {numpy.mean(errors):+.3f} uA)")
    assert 0.6 < measured / ledger < 1.6


# the trimmed residual: the search at 27 C with ideal trim sources, then the grid at 125 C

TRIM_SOURCES = ["Itra d3a ha dc {a}u", "Itrb d3b hb dc {b}u",
                "Ibal1 vdd d1b dc {half}u", "Ibal2 vdd d2b dc {half}u", "Ibalh vdd hb dc {balance}u",
                "Ibald vdd d3b dc {balance}u", "Itro vdd out dc {out}u"]
TRIMMED_SEEDS = (31, 32, 33, 34)


def grid(folder, section, temp, settings, seed):
    sources = "\n".join(line.format(half=settings["balance"] / 2, **settings) for line in TRIM_SOURCES)
    control = ["dc Iix -5u 5u 1u Iiy -5u 5u 1u", "wrdata grid.dat i(Vout)"]
    run_deck(folder, section, temp, block(sources), control, seed=seed)
    data = numpy.loadtxt(folder / "grid.dat")
    assert data.shape[0] == len(design.GRID) ** 2
    return data[:, 1] * 1e6


def trimmed(folder, section, corner, seed):
    """Nonlinearity at the corner after the plan's search at 27 C, each trim against its own figure."""
    points = budget.grid_points()
    settings = dict.fromkeys(budget.ORDER, 0.0)
    for stage, name in enumerate(budget.ORDER):
        values = grid(folder / f"search{stage}", section, 27, settings, seed)
        lookup = dict(zip(points, values))
        found = budget.figures(lambda chosen: [lookup[point] for point in chosen])
        settings[name] -= found[name] / budget.SENSITIVITY[name]
    values = grid(folder / "corner", section, corner.temp, settings, seed)
    return float(ledgers.nonlinearity(values[:, None])[0]), settings


def test_trimmed_residual_against_runs(tmp_path, study):
    corner = corner_named(study, "ss_125")
    jobs = [("ss", None)] + [("ss_mm", seed) for seed in TRIMMED_SEEDS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(lambda job: trimmed(tmp_path / f"{job[0]}_{job[1]}", job[0], corner, job[1]), jobs))
    systematic = found[0][0]
    sampled = [figure for figure, _ in found[1:]]
    shares = study.shares(corner)
    print(f"ss_125 after the 27 C search: without mismatch {systematic:.2f} % (ledger {shares['systematic']:.2f} %), "
          f"{len(sampled)} samples {', '.join(f'{value:.2f}' for value in sampled)} % "
          f"(ledger median {shares['median']:.2f} %, worst {shares['all']:.2f} %)")
    for _, settings in found[1:]:
        print("  settings " + ", ".join(f"{name} {value:+.3f} uA" for name, value in settings.items()))
    assert 0.5 < numpy.median(sampled) / shares["median"] < 2.0
    assert systematic < shares["all"]
