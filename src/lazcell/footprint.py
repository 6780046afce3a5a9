import hashlib
import json
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .geometry import GRID_NM, Rect, bounding, snap
from .magic import gencell_args, kit_info, model_name

# layer groups kept from the written .mag
KEEP = {
    "diff": {"ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos"},
    "contact": {"ndiffc", "pdiffc"},
    "poly": {"poly", "polycont", "nmos", "pmos"},
    "polycont": {"polycont"},
    "li": {"locali", "viali", "polycont", "ndiffc", "pdiffc"},
    "m1": {"metal1", "viali"},
}


class FootprintError(RuntimeError):
    pass


@dataclass(frozen=True)
class Footprint:
    model: str
    params: tuple
    bbox: Rect
    core: Rect
    diffusion: Rect
    terminals: dict
    layers: dict

    def to_json(self):
        return {
            "model": self.model,
            "params": [list(item) for item in self.params],
            "bbox": list(self.bbox.__dict__.values()),
            "core": list(self.core.__dict__.values()),
            "diffusion": list(self.diffusion.__dict__.values()),
            "terminals": {name: list(rect.__dict__.values()) for name, rect in self.terminals.items()},
            "layers": {name: [list(rect.__dict__.values()) for rect in rects]
                       for name, rects in self.layers.items()},
        }

    @classmethod
    def from_json(cls, data):
        try:
            if sorted(data["terminals"]) != ["d", "g", "s"]:
                raise KeyError("terminals must be exactly d, g and s")
            return cls(
                model=data["model"],
                params=tuple(tuple(item) for item in data["params"]),
                bbox=Rect(*data["bbox"]),
                core=Rect(*data["core"]),
                diffusion=Rect(*data["diffusion"]),
                terminals={name: Rect(*rect) for name, rect in data["terminals"].items()},
                layers={name: [Rect(*rect) for rect in rects] for name, rects in data["layers"].items()},
            )
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise FootprintError(f"footprint cache entry is damaged: {error!r}") from error


def device_params(w, l, gate_contact="top"):
    if gate_contact not in ("top", "bottom"):
        raise ValueError(f"gate contact must be top or bottom, not {gate_contact!r}")
    if snap(w) != round(w * 1000) or snap(l) != round(l * 1000):
        raise ValueError(f"device size W={w} L={l} is off the 5 nm grid")
    return (
        ("w", float(w)), ("l", float(l)), ("nf", 1), ("guard", 0),
        ("topc", 1 if gate_contact == "top" else 0),
        ("botc", 1 if gate_contact == "bottom" else 0),
    )


def parse_mag(text):
    """Rectangles of a Magic .mag file by layer, in nm."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise FootprintError("not a Magic layout: first line is not 'magic'")
    if "<< end >>" not in (line.strip() for line in lines):
        raise FootprintError("truncated Magic layout: no '<< end >>' line")
    # magic leaves out the magscale line where every coordinate is a whole lambda
    scale = None
    layers = {}
    layer = None
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            if layers:
                raise FootprintError(f"line {number}: magscale after the first rect")
            try:
                scale = int(words[1]) / int(words[2])
            except (IndexError, ValueError, ZeroDivisionError) as error:
                raise FootprintError(f"line {number}: bad magscale line {line!r}") from error
            if len(words) != 3 or scale <= 0:
                raise FootprintError(f"line {number}: bad magscale line {line!r}")
        elif words[0] == "<<":
            layer = words[1] if len(words) == 3 and words[2] == ">>" else None
            if layer is None:
                raise FootprintError(f"line {number}: bad section line {line!r}")
            if layer == "end":
                break
        elif words[0] == "rect" and layer is not None:
            if len(words) != 5:
                raise FootprintError(f"line {number}: bad rect line {line!r}")
            try:
                values = [int(word) for word in words[1:]]
            except ValueError as error:
                raise FootprintError(f"line {number}: bad rect line {line!r}") from error
            if scale is None:
                scale = 1.0
            # one internal unit of sky130A with magscale 1 2 is 5 nm
            unit = int(round(10 * scale))
            if unit % GRID_NM:
                raise FootprintError(f"unsupported magscale {scale}")
            layers.setdefault(layer, []).append(Rect(*(value * unit for value in values)))
    return layers


def _components(rects):
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(rect.touches(other) for other in group)]
        merged = [rect]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return [bounding(group) for group in groups]


def from_mag(text, model, params):
    raw = parse_mag(text)
    layers = {}
    for name, members in KEEP.items():
        layers[name] = sorted(rect for layer in members for rect in raw.get(layer, []))
    drawn = [rect for layer, rects in raw.items() if layer != "checkpaint" for rect in rects]
    if not drawn:
        raise FootprintError("the layout holds no shapes")
    gates = [rect for layer in ("nmos", "pmos") for rect in raw.get(layer, [])]
    if len(gates) != 1:
        raise FootprintError(f"expected one transistor channel, found {len(gates)}")
    if not layers["polycont"]:
        raise FootprintError("no gate contact")
    diffusion = bounding(layers["diff"])
    metal = _components(layers["m1"])
    polycont = bounding(layers["polycont"])
    gate = [rect for rect in metal if rect.touches(polycont)]
    contacts = [rect for rect in metal if any(rect.touches(c) for c in layers["contact"])]
    source = [rect for rect in contacts if rect.cx < gates[0].cx]
    drain = [rect for rect in contacts if rect.cx > gates[0].cx]
    if len(gate) != 1 or len(source) != 1 or len(drain) != 1:
        raise FootprintError("could not find one metal1 gate, source and drain terminal")
    return Footprint(
        model=model,
        params=tuple(params),
        bbox=bounding(drawn),
        core=bounding(rect for layer, rects in raw.items()
                      if layer not in ("checkpaint", "nwell") for rect in rects),
        diffusion=diffusion,
        terminals={"g": gate[0], "s": source[0], "d": drain[0]},
        layers=layers,
    )


def _key(kit, model, params):
    text = json.dumps([kit, model, [list(item) for item in params]])
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def magic_command(script, kit="sky130A"):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FootprintError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rcfile.is_file():
        raise FootprintError(f"no Magic startup file {rcfile}")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script]


def get(device, w, l, gate_contact="top", kit="sky130A", cache="build/footprints"):
    """Footprint of one device as Magic's generator draws it, cached by its parameters."""
    kit_info(kit)
    model = model_name(kit, device)
    params = device_params(w, l, gate_contact)
    key = _key(kit, model, params)
    cache = Path(cache)
    entry = cache / f"{key}.json"
    if entry.is_file():
        try:
            data = json.loads(entry.read_text())
        except json.JSONDecodeError as error:
            raise FootprintError(f"footprint cache entry {entry} is not valid JSON: {error}") from error
        return Footprint.from_json(data)

    folder = cache / key
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "draw.tcl"
    script.write_text("\n".join([
        "drc off",
        "load footprint -silent",
        "box values 0 0 0 0",
        f"magic::gencell {kit_info(kit)['library']}::{model} unit {gencell_args(params)}",
        "writeall force",
        "quit -noprompt",
    ]) + "\n")
    try:
        subprocess.run(magic_command("draw.tcl", kit), cwd=folder, stdin=subprocess.DEVNULL,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=True, timeout=300)
    except FileNotFoundError as error:
        raise FootprintError("magic is not installed") from error
    except subprocess.CalledProcessError as error:
        raise FootprintError(f"magic failed drawing {model}: {error.stdout.decode(errors='replace')[-2000:]}")
    written = sorted(folder.glob(f"{model}_*.mag"))
    if len(written) != 1:
        raise FootprintError(f"magic wrote {len(written)} layouts of {model} in {folder}")
    footprint = from_mag(written[0].read_text(), model, params)
    entry.write_text(json.dumps(footprint.to_json(), indent=1) + "\n")
    return footprint
