from . import footprint
from .cell import Cell, Unit, ring_entry
from .geometry import Rect, bounding

# routing grid, nm
TRACK = 260          # via1 is 0.26 um square, so a track is exactly one via wide
PITCH = 400          # track width plus metal2 spacing
VIA_END = 30         # metal1 beyond via1 along a stub (via.5a - via.4a)
CLEAR = 200          # from a device's drawn edge to the nearest track
GAP = 300            # between unit cores, above the 0.27 um diffusion spacing
RING = 500           # tap ring width
RING_CLEAR = 300     # inside the ring, to any device or wire
WELL_OVER = 200      # n-well beyond the n-tap ring

TAPS = {
    "ptap": {"diff": "psd", "contact": "psc"},
    "ntap": {"diff": "nsd", "contact": "nsc"},
}
DEVICE_TAP = {"nfet": "ptap", "pfet": "ntap"}
QUAD_DEVICES = ("m1", "m2", "m3", "m4")


def ring(cell, tap, enclose, net="bulk", width=RING, name="ring"):
    """Closed tap ring with li1 and metal1 on top, drawn just outside `enclose`."""
    if tap not in TAPS:
        raise ValueError(f"unknown tap type '{tap}' (ptap or ntap)")
    if width < RING:
        raise ValueError(f"ring width {width} nm is below {RING} nm")
    outer = enclose.grown(width)
    sides = [
        Rect(outer.x0, outer.y0, enclose.x0, outer.y1),
        Rect(enclose.x1, outer.y0, outer.x1, outer.y1),
        Rect(outer.x0, outer.y0, outer.x1, enclose.y0),
        Rect(outer.x0, enclose.y1, outer.x1, outer.y1),
    ]
    middle = width // 2
    layers = TAPS[tap]
    strips = {"contact": 85, "li": 165, "mcon": 85, "m1": 165}
    for side in sides:
        cell.paint(layers["diff"], side)
    for layer, half in strips.items():
        inset = middle - half
        line = enclose.grown(width - inset)
        core = enclose.grown(inset)
        for strip in (Rect(line.x0, line.y0, core.x0, line.y1), Rect(core.x1, line.y0, line.x1, line.y1),
                      Rect(line.x0, line.y0, line.x1, core.y0), Rect(line.x0, core.y1, line.x1, line.y1)):
            cell.paint(layers["contact"] if layer == "contact" else layer, strip)
    if tap == "ntap":
        cell.paint("nwell", outer.grown(WELL_OVER))
    left = sides[0]
    label = Rect.around(left.cx, left.cy, 2 * strips["m1"], 2 * strips["m1"])
    cell.add_port(net, "m1", label)
    cell.rings.append(ring_entry(name, tap, enclose))
    return outer


def interleaved(counts):
    """Units of every device taken in turn until each has all of its units."""
    left = dict(counts)
    sequence = []
    while any(left.values()):
        for name in counts:
            if left[name]:
                sequence.append(name)
                left[name] -= 1
    return sequence


def centroid_sequence(counts):
    """Half of a common-centroid row: each device gets half its units, interleaved."""
    for name, count in counts.items():
        if count < 2 or count % 2:
            raise ValueError(f"{name} has {count} units; a common-centroid pattern needs an even count")
    return interleaved({name: count // 2 for name, count in counts.items()})


def _via(cell, cx, track):
    via = Rect.around(cx, track.cy, TRACK, TRACK)
    cell.paint("m1", via.grown(0, VIA_END, 0, VIA_END))
    cell.paint("via1", via)


def _stub(cell, terminal, track, width=None):
    """Vertical metal1 from a terminal to a track, with its via."""
    width = terminal.width if width is None else width
    if track.cy < terminal.y0:
        stub = Rect(terminal.cx - width // 2, track.cy, terminal.cx - width // 2 + width, terminal.y0 + 50)
    else:
        stub = Rect(terminal.cx - width // 2, terminal.y1 - 50, terminal.cx - width // 2 + width, track.cy)
    cell.paint("m1", stub)
    _via(cell, terminal.cx, track)


def _gate_width(pad):
    return max(140, min(TRACK, pad.width) // 10 * 10)


def _tie_dummy(cell, unit, reach_y):
    """Gate, source and drain of a dummy joined over the gate side, then taken to the ring."""
    pad, source, drain = unit.terminal("g"), unit.terminal("s"), unit.terminal("d")
    if unit.flipped:
        cell.paint("m1", Rect(source.x0, pad.y0, drain.x1, source.y0 + 10))
        width = _gate_width(pad)
        cell.paint("m1", Rect(pad.cx - width // 2, reach_y, pad.cx - width // 2 + width, pad.y1))
    else:
        cell.paint("m1", Rect(source.x0, source.y1 - 10, drain.x1, pad.y1))
        width = _gate_width(pad)
        cell.paint("m1", Rect(pad.cx - width // 2, pad.y0, pad.cx - width // 2 + width, reach_y))


def _strip_offsets(footprints):
    offsets = set()
    for fp in footprints:
        core = fp.core
        for name in ("s", "d"):
            offsets.add(fp.terminals[name].cx - core.cx)
    return sorted(offsets)


def _two_row_pitch(base, offsets):
    """Column pitch and row shift that keep every channel stub of one row clear of the other's."""
    need = TRACK + 140
    pitch = base
    while True:
        best = None
        for shift in range(0, pitch, 10):
            worst = min(min((a - b - shift) % pitch, (b + shift - a) % pitch)
                        for a in offsets for b in offsets)
            if worst >= need and (best is None or worst > best[0]):
                best = (worst, shift)
        if best:
            return pitch, best[1]
        pitch += 10


def _check_device(device):
    if device not in DEVICE_TAP:
        raise ValueError(f"unknown device type '{device}' (nfet or pfet)")


def _diode_tie(cell, unit):
    """Drain joined to the gate pad over the gate, clear of the source strip."""
    pad, source, drain = unit.terminal("g"), unit.terminal("s"), unit.terminal("d")
    left = max(pad.cx, source.x1 + 140)
    if unit.flipped:
        cell.paint("m1", Rect(left, pad.y0, drain.x1, drain.y0 + 10))
    else:
        cell.paint("m1", Rect(left, drain.y1 - 10, drain.x1, pad.y1))


def _array(cell, device, prints, pattern, nets, gate_nets, sd_nets, with_ring, bulk="bulk", ring_name="ring"):
    """Rows of units with gate tracks outside and source and drain tracks in the channel.

    One row has its gates on top. A second row is mirrored below the shared channel,
    shifted so that no channel stub of one row meets one of the other.
    """
    rows = len(pattern)
    slot = max(fp.core.width for fp in prints.values())
    pitch, shift = slot + GAP, 0
    if rows == 2:
        pitch, shift = _two_row_pitch(slot + GAP, _strip_offsets(prints.values()))

    placed = []
    dummy_count = 0
    unit_count = {key: 0 for key in prints}
    for row_index, row in enumerate(pattern):
        row_units = []
        for column, key in enumerate(row):
            # a dummy copies the unit beside it
            if key == "dummy":
                fp = prints[row[1] if column == 0 else row[-2]]
                unit_name = f"dummy_{dummy_count}"
                dummy_count += 1
                unit_nets = {"d": bulk, "g": bulk, "s": bulk, "b": bulk}
            else:
                fp = prints[key]
                unit_name = f"{key}_{unit_count[key]}"
                unit_count[key] += 1
                unit_nets = dict(nets[key], b=bulk)
            core_x = column * pitch + row_index * shift + (slot - fp.core.width) // 2
            x = core_x - (fp.core.x0 - fp.bbox.x0)
            row_units.append((key, fp, unit_name, unit_nets, x))
        placed.append(row_units)

    top_units = []
    for key, fp, unit_name, unit_nets, x in placed[0]:
        y = fp.bbox.y0 - fp.diffusion.y0
        top_units.append((key, cell.add_unit(Unit(unit_name, fp, (x, y), unit_nets))))
    channel_top = min(unit.core.y0 for _, unit in top_units) - CLEAR
    sd_tracks = {}
    for index, net in enumerate(sd_nets):
        upper = channel_top - index * PITCH
        sd_tracks[net] = Rect(0, upper - TRACK, 0, upper)
    channel_bottom = channel_top - (len(sd_nets) - 1) * PITCH - TRACK

    bottom_units = []
    if rows == 2:
        for key, fp, unit_name, unit_nets, x in placed[1]:
            # the mirrored core's top sits CLEAR below the channel
            y = channel_bottom - CLEAR - (fp.bbox.y1 - fp.core.y0)
            bottom_units.append((key, cell.add_unit(Unit(unit_name, fp, (x, y), unit_nets, flipped=True))))

    all_units = top_units + bottom_units
    content_top = max(unit.core.y1 for _, unit in top_units)
    gate_tracks = {}
    for index, net in enumerate(gate_nets):
        lower = content_top + CLEAR + index * PITCH
        gate_tracks[net] = [Rect(0, lower, 0, lower + TRACK)]
    if rows == 2:
        content_bottom = min(unit.core.y0 for _, unit in bottom_units)
        for index, net in enumerate(gate_nets):
            upper = content_bottom - CLEAR - index * PITCH
            gate_tracks[net].append(Rect(0, upper - TRACK, 0, upper))

    ring_top = max(track.y1 for tracks in gate_tracks.values() for track in tracks) + RING_CLEAR
    ring_bottom = (min(track.y0 for tracks in gate_tracks.values() for track in tracks)
                   if rows == 2 else channel_bottom) - RING_CLEAR

    # stubs from the devices to their tracks
    for key, unit in all_units:
        pad = unit.terminal("g")
        if key == "dummy":
            # reach the middle of the ring's metal1, not just its inner edge
            _tie_dummy(cell, unit, ring_bottom - RING // 2 if unit.flipped else ring_top + RING // 2)
            continue
        for terminal in ("s", "d"):
            net = unit.nets[terminal]
            if net in sd_tracks:
                _stub(cell, unit.terminal(terminal), sd_tracks[net])
            elif terminal == "d" and net == unit.nets["g"]:
                _diode_tie(cell, unit)
            else:
                raise ValueError(f"{cell.name}: net {net} of {unit.name} has no track")
        gate_track = gate_tracks[unit.nets["g"]][1 if unit.flipped else 0]
        _stub(cell, pad, gate_track, _gate_width(pad))

    left = min(unit.core.x0 for _, unit in all_units)
    right = max(unit.core.x1 for _, unit in all_units)

    # two rows: the gate tracks above and below meet on vertical metal1 at the right
    if rows == 2:
        for index, net in enumerate(gate_nets):
            x = right + GAP + index * PITCH + TRACK // 2
            upper, lower = gate_tracks[net]
            cell.paint("m1", Rect(x - TRACK // 2, lower.cy, x + TRACK // 2, upper.cy))
            _via(cell, x, upper)
            _via(cell, x, lower)
        # metal2 runs 85 nm past the last via on two adjacent edges (m2.5)
        right = right + GAP + (len(gate_nets) - 1) * PITCH + TRACK + 85

    def span(track):
        return Rect(left, track.y0, right, track.y1)

    for net, track in sd_tracks.items():
        if net == bulk and with_ring:
            # a source track on the ring's own net is tied onto the ring's left side
            tie = left - RING_CLEAR - RING // 2
            cell.paint("m2", Rect(tie - TRACK // 2 - 85, track.y0, right, track.y1))
            _via(cell, tie, track)
            continue
        cell.paint("m2", span(track))
        cell.add_port(net, "m2", Rect(left, track.y0, left + TRACK, track.y1))
    for net, tracks in gate_tracks.items():
        for track in tracks:
            cell.paint("m2", span(track))
        cell.add_port(net, "m2", Rect(left, tracks[0].y0, left + TRACK, tracks[0].y1))

    enclose = Rect(left - RING_CLEAR, ring_bottom, right + RING_CLEAR, ring_top)
    if with_ring:
        ring(cell, DEVICE_TAP[device], enclose, net=bulk, name=ring_name)
    elif device == "pfet":
        cell.paint("nwell", enclose)
    for net, track in sd_tracks.items():
        cell.tracks.setdefault(net, []).append(span(track))
    for net, tracks in gate_tracks.items():
        cell.tracks.setdefault(net, []).append(span(tracks[0]))
    return cell


def quad(name, device, sizes, rows=1, dummies=True, with_ring=True, kit="sky130A",
         cache="build/footprints"):
    """Translinear loop quad M1 to M4, common-centroid in one or two rows.

    `sizes` maps m1 .. m4 to (W um, L um, units).
    """
    _check_device(device)
    if rows not in (1, 2):
        raise ValueError("a quad has one or two rows")
    if sorted(sizes) != list(QUAD_DEVICES):
        raise ValueError(f"a quad needs sizes for exactly {', '.join(QUAD_DEVICES)}")
    prints = {key: footprint.get(device, w, l, "top", kit, cache) for key, (w, l, _) in sizes.items()}
    counts = {key: sizes[key][2] for key in QUAD_DEVICES}
    half = centroid_sequence(counts)
    if rows == 1:
        pattern = [half + half[::-1]]
    else:
        if len({sizes[key][1] for key in QUAD_DEVICES}) != 1:
            raise ValueError("a two-row quad needs one L for all four devices")
        pattern = [half, half[::-1]]
    if dummies:
        pattern = [["dummy"] + row + ["dummy"] for row in pattern]

    cell = Cell(name, kit, generator="quad")
    nets = {key: {"d": f"d{key[1]}", "g": f"g{key[1]}", "s": f"s{key[1]}"} for key in QUAD_DEVICES}
    sd_nets = [f"{kind}{index}" for index in "1234" for kind in "sd"]
    gate_nets = [f"g{index}" for index in "1234"]
    _array(cell, device, prints, pattern, nets, gate_nets, sd_nets, with_ring)
    cell.groups.append({"name": "loop", "devices": counts})
    cell.ports.sort(key=lambda port: _port_order(port.name))
    return cell


def mirror_sequence(counts):
    """One row, mirrored about its middle but for the odd units placed there, and its centred devices.

    A device is centred where all of its units pair off about the middle or its odd unit sits in
    the very middle, which the first device (the input) takes where it can.
    """
    half = interleaved({name: count // 2 for name, count in counts.items()})
    odd = [name for name, count in counts.items() if count % 2]
    first = next(iter(counts))
    if first in odd:
        odd.remove(first)
        odd.insert(len(odd) // 2, first)
    centred = [name for name, count in counts.items() if count % 2 == 0]
    if len(odd) % 2:
        centred.append(odd[len(odd) // 2])
    return half + odd + half[::-1], centred


def mirror(name, device, w, l, input_units, output_units, dummies=True, with_ring=True, diode=True,
           kit="sky130A", cache="build/footprints"):
    """Current mirror of equal units: a diode-connected input and one or more outputs.

    `output_units` lists the unit count of each output, so (2,) is a 2:1 copy. Without `diode`
    the input's drain is its own port, `in_drain`, for a cascode that closes the diode outside.
    The matched group holds the centred devices only, since the odd units of the others sit
    beside the middle.
    """
    _check_device(device)
    if input_units < 1 or not output_units or min(output_units) < 1:
        raise ValueError("a mirror needs at least one unit in its input and in every output")
    unit_print = footprint.get(device, w, l, "top", kit, cache)
    outputs = [f"out{index}" for index in range(len(output_units))]
    counts = {"in": input_units, **dict(zip(outputs, output_units))}
    row, centred = mirror_sequence(counts)
    if dummies:
        row = ["dummy"] + row + ["dummy"]

    cell = Cell(name, kit, generator="mirror")
    nets = {key: {"d": key, "g": "in", "s": "rail"} for key in counts}
    drains = outputs
    if not diode:
        nets["in"]["d"] = "in_drain"
        drains = ["in_drain"] + outputs
    prints = {key: unit_print for key in counts}
    _array(cell, device, prints, [row], nets, ["in"], drains + ["rail"], with_ring)
    if len(centred) > 1:
        cell.groups.append({"name": "mirror", "devices": {key: counts[key] for key in counts if key in centred}})
    order = ["in"] + drains + ["rail", "bulk"]
    cell.ports.sort(key=lambda port: order.index(port.name))
    return cell


def _port_order(net):
    if net == "bulk":
        return (9, 0)
    return (int(net[1]), "dgs".index(net[0]))


SECTION_GAP = 1000    # between the p-tap ring and the n-well of a mixed cell
VIA2 = 280


def _jumper(cell, x, tracks):
    """Metal3 joining metal2 tracks, crossing whatever lies between on metal1 and metal2."""
    for track in tracks:
        via = Rect.around(x, track.cy, VIA2, VIA2)
        cell.paint("m2", Rect(track.x1, track.y0, via.x1 + 95, track.y1))
        cell.paint("m2", via.grown(50, 30))
        cell.paint("via2", via)
    low = min(track.cy for track in tracks)
    high = max(track.cy for track in tracks)
    cell.paint("m3", Rect(x - 170, low - 170, x + 170, high + 170))


def fvf(name, feedback, bias, follower=None, kit="sky130A", cache="build/footprints"):
    """Flipped voltage follower: the nfet feedback device and the pfet bias of the follower's drain.

    `feedback`, `bias` and `follower` are (W um, L um, units). Without a follower its gate and
    drain are left to the block, and the cell's `drain` port is the follower's drain.
    """
    nfets = {"m5": feedback}
    nets = {"m5": {"d": "source", "g": "drain", "s": "rail"}}
    gate_nets, sd_nets = ["drain"], ["source", "rail"]
    if follower is not None:
        nfets["m1"] = follower
        nets["m1"] = {"d": "drain", "g": "in", "s": "source"}
        gate_nets, sd_nets = ["drain", "in"], ["source", "drain", "rail"]
    prints = {key: footprint.get("nfet", w, l, "top", kit, cache) for key, (w, l, _) in nfets.items()}
    row = interleaved({key: size[2] for key, size in nfets.items()})

    lower = Cell(f"{name}_n", kit)
    _array(lower, "nfet", prints, [["dummy"] + row + ["dummy"]], nets, gate_nets, sd_nets, True, ring_name="ptap")
    upper = Cell(f"{name}_p", kit)
    bias_print = {"p1": footprint.get("pfet", bias[0], bias[1], "top", kit, cache)}
    _array(upper, "pfet", bias_print, [["dummy"] + ["p1"] * bias[2] + ["dummy"]],
           {"p1": {"d": "drain", "g": "bias", "s": "supply"}}, ["bias"], ["drain", "supply"], True,
           bulk="supply", ring_name="ntap")

    # the n-well section sits above the p-tap ring
    lower_top = max(rect.y1 for layer, rect in lower.shapes if layer in ("psd", "m1"))
    upper_bottom = min(rect.y0 for layer, rect in upper.shapes if layer == "nwell")
    dy = lower_top + SECTION_GAP - upper_bottom
    drains = lower.tracks["drain"] + [track.moved(0, dy) for track in upper.tracks["drain"]]

    cell = Cell(name, kit, generator="fvf")
    cell.merge(lower, 0, 0)
    cell.merge(upper, 0, dy)
    cell.ports = [port for port in cell.ports if not (port.name == "drain" and port.rect.y0 > lower_top)]

    # drain net: pfet drains to the feedback gates, over both rings on metal3
    _jumper(cell, max(track.x1 for track in drains) + 600, drains)
    order = ["in", "drain", "source", "bias", "rail", "supply", "bulk"]
    cell.ports.sort(key=lambda port: order.index(port.name))
    return cell
