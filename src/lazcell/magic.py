from .geometry import GRID_NM, check_grid

KITS = {
    "sky130A": {
        "library": "sky130",
        "models": {
            "nfet": "sky130_fd_pr__nfet_01v8",
            "pfet": "sky130_fd_pr__pfet_01v8",
        },
    },
}

# magic paint names
LAYERS = {
    "nwell", "psd", "nsd", "psc", "nsc", "li", "mcon", "m1", "via1", "m2", "via2", "m3",
}


class KitError(ValueError):
    pass


def kit_info(kit):
    if kit not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{kit}': lazcell draws only for {known}")
    return KITS[kit]


def model_name(kit, device):
    models = kit_info(kit)["models"]
    if device not in models:
        raise KitError(f"kit '{kit}' has no device type '{device}' (known: {', '.join(sorted(models))})")
    return models[device]


def _internal(value_nm):
    return str(check_grid(value_nm) // GRID_NM)


def _box(rect):
    return "box values " + " ".join(_internal(v) for v in (rect.x0, rect.y0, rect.x1, rect.y1))


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text else "0"


def gencell_args(params):
    return " ".join(f"{key} {_number(value) if isinstance(value, float) else value}"
                    for key, value in params)


class TclWriter:
    def __init__(self, cell, kit="sky130A"):
        self.kit = kit
        self.library = kit_info(kit)["library"]
        self.cell = cell
        self.lines = [
            "drc off",
            "units internal",
            "snap internal",
            f"load {cell} -silent",
        ]
        self.port_count = 0

    def device(self, instance, model, params, lower_left, flipped=False):
        x, y = lower_left
        self.lines.append(f"box values {_internal(x)} {_internal(y)} {_internal(x)} {_internal(y)}")
        self.lines.append(f"magic::gencell {self.library}::{model} {instance} {gencell_args(params)}")
        if flipped:
            # upsidedown mirrors about the bounding box's centre line, so the box stays put
            self.lines.append(f"select cell {instance}")
            self.lines.append("upsidedown")
        self.lines.append("select clear")

    def paint(self, layer, rect):
        if layer not in LAYERS:
            raise ValueError(f"unknown paint layer '{layer}'")
        self.lines.append(_box(rect))
        self.lines.append(f"paint {layer}")

    def port(self, name, layer, rect):
        self.port_count += 1
        self.lines.append(_box(rect))
        self.lines.append(f"label {name} FreeSans 0.1um 0 0 0 c {layer}")
        self.lines.append(f"port make {self.port_count}")

    def text(self, gds_path):
        tail = [
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(self.lines + tail) + "\n"
