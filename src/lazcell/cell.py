import json
from dataclasses import dataclass, field
from pathlib import Path

from .geometry import Rect, bounding, um
from .magic import TclWriter, kit_info
from .symbol import symbol_text


@dataclass
class Unit:
    name: str
    footprint: object
    lower_left: tuple
    nets: dict
    flipped: bool = False

    def place(self, rect):
        box = self.footprint.bbox
        x, y = self.lower_left
        dx = x - box.x0
        if self.flipped:
            return Rect(rect.x0 + dx, y + box.y1 - rect.y1, rect.x1 + dx, y + box.y1 - rect.y0)
        return rect.moved(dx, y - box.y0)

    @property
    def bbox(self):
        return self.place(self.footprint.bbox)

    @property
    def core(self):
        return self.place(self.footprint.core)

    @property
    def diffusion(self):
        return self.place(self.footprint.diffusion)

    def terminal(self, name):
        return self.place(self.footprint.terminals[name])

    def params(self):
        return dict(self.footprint.params)


@dataclass
class Port:
    name: str
    layer: str
    rect: Rect


@dataclass
class Cell:
    name: str
    kit: str = "sky130A"
    generator: str = ""
    units: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        kit_info(self.kit)

    def add_unit(self, unit):
        if any(other.name == unit.name for other in self.units):
            raise ValueError(f"{self.name}: instance name {unit.name} used twice")
        self.units.append(unit)
        return unit

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))

    def add_port(self, name, layer, rect):
        self.ports.append(Port(name, layer, rect))

    def merge(self, other, dx, dy):
        """Place another cell's contents flat into this one, renumbering its dummies."""
        dummies = sum(1 for unit in self.units if unit.name.startswith("dummy_"))
        for unit in other.units:
            name = unit.name
            if name.startswith("dummy_"):
                name = f"dummy_{dummies}"
                dummies += 1
            x, y = unit.lower_left
            self.add_unit(Unit(name, unit.footprint, (x + dx, y + dy), dict(unit.nets), unit.flipped))
        self.shapes += [(layer, rect.moved(dx, dy)) for layer, rect in other.shapes]
        self.ports += [Port(port.name, port.layer, port.rect.moved(dx, dy)) for port in other.ports]
        self.groups += other.groups
        for ring in other.rings:
            x0, y0, x1, y1 = ring["enclose"]
            self.rings.append(dict(ring, enclose=[x0 + um(dx), y0 + um(dy), x1 + um(dx), y1 + um(dy)]))

    def port_names(self):
        names = []
        for port in self.ports:
            if port.name not in names:
                names.append(port.name)
        return names

    def extent(self):
        return bounding([unit.bbox for unit in self.units] + [rect for _, rect in self.shapes])

    def tcl(self, gds_path):
        writer = TclWriter(self.name, self.kit)
        for unit in self.units:
            writer.device(unit.name, unit.footprint.model, unit.footprint.params,
                          (unit.bbox.x0, unit.bbox.y0), unit.flipped)
        for layer, rect in self.shapes:
            writer.paint(layer, rect)
        for port in self.ports:
            writer.port(port.name, port.layer, port.rect)
        return writer.text(gds_path)

    def spice(self):
        lines = [f"* {self.name}, written by lazcell's {self.generator or 'cell'} generator",
                 f".subckt {self.name} {' '.join(self.port_names())}"]
        for unit in self.units:
            params = unit.params()
            nets = " ".join(unit.nets[terminal] for terminal in ("d", "g", "s", "b"))
            lines.append(f"X{unit.name} {nets} {unit.footprint.model} "
                         f"w={params['w']:g} l={params['l']:g} nf={params['nf']}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def manifest(self, gds_path):
        return {
            "cell": self.name,
            "gds": gds_path,
            "groups": self.groups,
            "rings": self.rings,
            "ports": self.port_names(),
            "extent_um": self.extent().as_um(),
        }

    def write(self, build="build"):
        build = Path(build)
        gds = f"{build}/gds/{self.name}.gds"
        outputs = {
            build / "magic" / f"{self.name}.tcl": self.tcl(f"../gds/{self.name}.gds"),
            build / "netlists" / f"{self.name}.spice": self.spice(),
            build / "manifests" / f"{self.name}.json": json.dumps(self.manifest(gds), indent=1) + "\n",
            build / "xschem" / "symbols" / f"{self.name}.sym": symbol_text(self.name, self.port_names()),
        }
        written = []
        for path, text in outputs.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            if path.is_file() and path.read_text() == text:
                continue
            path.write_text(text)
            written.append(path)
        return written


def ring_entry(name, tap, enclose):
    return {"name": name, "tap": tap, "enclose": [um(v) for v in
                                                  (enclose.x0, enclose.y0, enclose.x1, enclose.y1)]}
