from . import design

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
PORTS = ("vdd", "vss", "ix", "iy", "ib", "out")


def instances(devices=None):
    """One SPICE line for every unit of every device, named DEVICE_K as the layout names them."""
    lines = []
    for part in devices or design.DEVICES:
        for index in range(part.units):
            lines.append(f"X{part.name}_{index} {part.drain} {part.gate} {part.source} {part.bulk} "
                         f"{MODELS[part.kind]} w={part.w:g} l={part.l:g}")
    return lines


def subcircuit(devices=None, name="multiplier"):
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", *instances(devices), f".ends {name}", ""])
