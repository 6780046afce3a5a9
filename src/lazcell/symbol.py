import math
import re

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"

PITCH = 20
STUB = 20
PIN_HALF = 2.5
MIN_HALF_WIDTH = 40
LABEL_GAP = 30
LABEL_SIZE = 0.2
TITLE_SIZE = 0.3

# xschem's make_sym.awk reckons a character at 30 units per unit of text size
CHAR_WIDTH = 30

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def number(value):
    return format(value, ".16g")


def text_width(text, size):
    return len(text) * size * CHAR_WIDTH


def round_up(value, step=10):
    return step * math.ceil(value / step)


def _geometry(name, ports):
    """Rows on the left, half width and half height of a symbol, and the x of its pins' ends."""
    rows = math.ceil(len(ports) / 2)
    left, right = ports[:rows], ports[rows:]
    label_width = max(text_width(port, LABEL_SIZE) for port in left)
    label_width += max((text_width(port, LABEL_SIZE) for port in right), default=0)
    half_width = max(MIN_HALF_WIDTH, round_up((label_width + LABEL_GAP) / 2),
                     round_up(text_width(name, TITLE_SIZE) / 2))
    return rows, half_width, PITCH * rows / 2 + 10, half_width + STUB


def pin_positions(name, ports):
    """(x, y) of the end of each pin, in port order, as symbol_text draws them."""
    ports = list(ports)
    rows, _, _, pin_x = _geometry(name, ports)
    return [(-pin_x if index < rows else pin_x, PITCH * (index % rows) - PITCH * (rows - 1) / 2)
            for index in range(len(ports))]


def symbol_text(name, ports):
    ports = list(ports)
    for word in [name, *ports]:
        if not NAME.fullmatch(word):
            raise ValueError(f"{name}: {word!r} is not a plain name for an xschem symbol")
    if not ports:
        raise ValueError(f"{name}: a symbol needs at least one port")
    if len(set(ports)) != len(ports):
        raise ValueError(f"{name}: a port is listed twice")

    # first half down the left edge, the rest down the right
    rows, half_width, half_height, pin_x = _geometry(name, ports)

    # spice_sym_def stands in for the subcircuit body, so a netlist never holds an empty .subckt
    lines = [
        XSCHEM_HEADER,
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f'spice_sym_def="* {name} is defined by its lazcell netlist"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body, with every line drawn from its lower end as xschem saves it
    x0, y0, x1, y1 = -half_width, -half_height, half_width, half_height
    for edge in ((x0, y0, x1, y0), (x1, y0, x1, y1), (x0, y1, x1, y1), (x0, y0, x0, y1)):
        lines.append("L 4 " + " ".join(number(v) for v in edge) + " {}")

    # pins, in port order so that @pinlist follows it
    pins, labels = [], []
    for index, port in enumerate(ports):
        on_left = index < rows
        row = index if on_left else index - rows
        y = PITCH * row - PITCH * (rows - 1) / 2
        x = -pin_x if on_left else pin_x
        edge = -half_width if on_left else half_width
        lines.append(f"L 4 {number(min(x, edge))} {number(y)} {number(max(x, edge))} {number(y)} {{}}")
        pins.append(f"B 5 {number(x - PIN_HALF)} {number(y - PIN_HALF)} "
                    f"{number(x + PIN_HALF)} {number(y + PIN_HALF)} {{name={port} dir=inout}}")
        label_x = edge + 5 if on_left else edge - 5
        labels.append(f"T {{{port}}} {number(label_x)} {number(y - 4)} 0 {0 if on_left else 1} "
                      f"{LABEL_SIZE} {LABEL_SIZE} {{}}")
    lines += pins

    # names
    lines.append(f"T {{{name}}} {number(x0)} {number(y0 - 20)} 0 0 {TITLE_SIZE} {TITLE_SIZE} {{}}")
    lines.append(f"T {{@name}} {number(x0)} {number(y1 + 5)} 0 0 {LABEL_SIZE} {LABEL_SIZE} {{}}")
    lines += labels
    return "\n".join(lines) + "\n"
