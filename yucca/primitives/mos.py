# ----------------------------------------------------------------------------
# mos.py  Thick-oxide MOS rows, matched pairs and current mirrors
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .arrange import arrangement, interleave
from .layout import Cell, Layout, PrimitiveError, Rect, subckt
from .ring import TAP_WIDTH, draw_ring
from .route import via_stack

DEVICES = {
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
}
BODY = {"pfet": "VDD", "nfet": "VSS"}
RING = {"pfet": "ntap", "nfet": "ptap"}

# The kit's model bins end at L = 20.2 um, so a longer device is a stack.
LENGTH_RANGE = (0.5, 20.0)
WIDTH_MIN = 0.42


@dataclass(frozen=True)
class Outline:
    """Where Magic's generator draws a one-finger device, in nm from its lower left."""

    diffusion: int          # left edge of the diffusion
    extra_width: int        # bounding box width less L
    extra_height: int       # bounding box height less W
    gate: int               # gate bottom edge
    bar: tuple              # gate contact metal, from the gate's top edge
    tap: tuple              # (tap, contact) layers of the well or substrate tie


# Read off the generator's cells for several W and L (nf 1, guard 0, topc 1).
OUTLINES = {
    "pfet": Outline(180, 940, 810, 310, (205, 435), ("mvnsd", "mvnsc")),
    "nfet": Outline(0, 580, 570, 130, (160, 390), ("mvpsd", "mvpsc")),
}
PITCH_EXTRA = 940           # finger pitch less L, so neighbouring diffusions are 360 nm apart
WIDTH_MAX = 14.0            # keeps every diffusion within 15 um of the strap below its row (LU.3)

# strips, stubs and tracks, from the diffusion's left edge
DIFFUSION_EXTRA = 580       # diffusion length less L
STRIP = (30, 260)           # source contact metal
BAR = (310, 270)            # gate contact metal starts here and ends this far past L
STUB = 320
VIA1 = 260
VIA2 = 280
TRACK = 320
TRACK_PITCH = 640
CHANNEL_MARGIN = 400
STRIP_OVERLAP = 300
RING_GAP = 1000
SPINE = 500
SPINE_PITCH = 1100
SPINE_CLEAR = 800
SPINE_MIN = 1000
DUMMY_TIE = 600

# tap strap under every row, tied to the ring on li
STRAP = 340
STRAP_CONTACT = 170
STRAP_GAP = 300
STRAP_END = 500
STRAP_ZONE = STRAP_GAP + STRAP + 400


def _nanometres(value, parameter, grid=10):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PrimitiveError(parameter, f"{value!r} is not a size in um")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % grid:
        raise PrimitiveError(parameter, f"{value} um is not on the {grid} nm grid")
    return nm


def check_size(kind, w, l, stack):
    if kind not in DEVICES:
        raise PrimitiveError("kind", f"{kind!r} is not one of {sorted(DEVICES)}")
    width = _nanometres(w, "w")
    length = _nanometres(l, "l")
    if width < round(WIDTH_MIN * 1000):
        raise PrimitiveError("w", f"{w} um is below the kit's minimum of {WIDTH_MIN} um")
    if width > round(WIDTH_MAX * 1000):
        raise PrimitiveError("w", f"{w} um is over {WIDTH_MAX} um, which leaves diffusion more than "
                                  "15 um from its tap; draw more units")
    if not round(LENGTH_RANGE[0] * 1000) <= length <= round(LENGTH_RANGE[1] * 1000):
        raise PrimitiveError("l", f"{l} um is outside {LENGTH_RANGE[0]} to {LENGTH_RANGE[1]} um; "
                                  "a longer device is a stack of segments")
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise PrimitiveError("stack", f"{stack!r} segments, at least 1 is needed")
    return width, length


def check_devices(devices, body):
    if not devices:
        raise PrimitiveError("devices", "the device list is empty")
    names = set()
    checked = []
    for entry in devices:
        if not isinstance(entry, dict) or set(entry) != {"name", "units", "d", "g", "s"}:
            raise PrimitiveError("devices", f"{entry!r} is not a table of name, units, d, g and s")
        name, units = entry["name"], entry["units"]
        if not isinstance(name, str) or not name.isidentifier() or name.startswith("D_"):
            raise PrimitiveError("devices", f"{name!r} is not a usable device name")
        if name in names:
            raise PrimitiveError("devices", f"{name} is listed twice")
        names.add(name)
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise PrimitiveError("devices", f"{name} has {units!r} units, at least 1 is needed")
        for terminal in "dgs":
            net = entry[terminal]
            if not isinstance(net, str) or not net.isidentifier():
                raise PrimitiveError("devices", f"{name}: {net!r} is not a usable net name")
        if entry["d"] == entry["s"]:
            raise PrimitiveError("devices", f"{name} has its drain and source on {entry['d']}")
        if entry["d"] == body or entry["g"] == body:
            raise PrimitiveError("devices", f"{name} ties its drain or gate to the body {body}")
        checked.append(dict(entry))
    return checked


def port_order(devices, body):
    ports = []
    for terminal in "dgs":
        for device in devices:
            net = device[terminal]
            if net not in ports and net != body:
                ports.append(net)
    return ports + [body]


def mos_row(name, kind, devices, w, l, stack=1, pattern="centroid", rows=1, body=None):
    """Rows of one-finger units with a dummy at both ends, in a tap ring.

    A unit is a series stack of segments with one gate. Gates come out on
    one side of every row and drains and sources on the other, each net on
    a track of its own, and each track leaves through the ring to a met3
    pin. A source on the body net is tied to the ring instead.
    """
    width, length = check_size(kind, w, l, stack)
    body = BODY[kind] if body is None else body
    if not isinstance(body, str) or not body.isidentifier():
        raise PrimitiveError("body", f"{body!r} is not a usable net name")
    devices = check_devices(devices, body)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise PrimitiveError("rows", f"{rows!r} rows, at least 1 is needed")
    counts = {device["name"]: device["units"] for device in devices}
    if pattern == "centroid":
        grid = arrangement(counts, rows, parameter="devices")
    elif pattern == "interdigitated":
        if rows != 1:
            raise PrimitiveError("rows", "an interdigitated row is drawn in one row")
        grid = [interleave(counts)]
    else:
        raise PrimitiveError("pattern", f"{pattern!r} is not centroid or interdigitated")

    by_name = {device["name"]: device for device in devices}
    outline = OUTLINES[kind]
    pitch = length + PITCH_EXTRA
    unit_width = stack * pitch
    box_width = length + outline.extra_width
    box_height = width + outline.extra_height
    unit_extent = (stack - 1) * pitch + box_width
    columns = len(grid[0]) + 2
    layout = Layout(name)
    ports = port_order(devices, body)

    # Channel k lies below row k. It carries the gates of row k - 1 in its
    # lower band and the diffusions of row k in its upper band, so stubs
    # from the two rows never meet.
    bands = [{"gate": [], "diffusion": []} for _ in range(rows + 1)]
    for row, units in enumerate(grid):
        for unit in units:
            device = by_name[unit]
            for band, channel, nets in (("gate", row + 1, [device["g"]]),
                                        ("diffusion", row, [device["s"], device["d"]])):
                for net in nets:
                    if net not in bands[channel][band]:
                        bands[channel][band].append(net)
    for channel in bands:
        for nets in channel.values():
            nets.sort(key=ports.index)

    def channel_height(channel):
        tracks = len(bands[channel]["gate"]) + len(bands[channel]["diffusion"])
        strap = STRAP_ZONE if channel < rows else 0
        return 2 * CHANNEL_MARGIN + max(1, tracks) * TRACK_PITCH + strap

    # rows at one pitch, so that the array stays point-symmetric
    step = max((box_height + channel_height(channel) for channel in range(1, rows)), default=0)
    bases = [channel_height(0) + row * step for row in range(rows)]
    floors = [0] + [base + box_height for base in bases]
    top = bases[-1] + box_height + channel_height(rows)

    # units, each segment a generated device
    left = RING_GAP
    instances = []
    for row, units in enumerate(grid):
        for column, unit in enumerate([None] + units + [None]):
            x = left + column * unit_width
            for segment in range(stack):
                layout.gencell(DEVICES[kind], f"m_{column}_{row}_{segment}", x + segment * pitch,
                               bases[row], Rect(0, 0, box_width, box_height),
                               w=f"{width / 1000:.3f}", l=f"{length / 1000:.3f}", nf=1, guard=0,
                               topc=1, botc=0, full_metal=1)
            instances.append((row, column, unit, x))
    right = left + (columns - 1) * unit_width + unit_extent

    def strip(x, segment, side):
        base = x + segment * pitch + outline.diffusion
        if side == "s":
            return base + STRIP[0], base + STRIP[1]
        end = base + length + DIFFUSION_EXTRA
        return end - STRIP[1], end - STRIP[0]

    def gate_span(row):
        return bases[row] + outline.gate, bases[row] + outline.gate + width

    def bar_span(row):
        top_edge = gate_span(row)[1]
        return top_edge + outline.bar[0], top_edge + outline.bar[1]

    # stacks: join the middle diffusions and the gate metal of every unit
    for row, column, unit, x in instances:
        gate_low, gate_high = gate_span(row)
        bar = bar_span(row)
        for segment in range(stack - 1):
            ending, following = strip(x, segment, "d"), strip(x, segment + 1, "s")
            layout.paint("metal1", Rect(ending[0], gate_low, following[1], gate_high))
            base = x + segment * pitch + outline.diffusion
            layout.paint("metal1", Rect(base + length + BAR[1], bar[0], base + pitch + BAR[0], bar[1]))

    # ring
    inner = Rect(0, 0, right + RING_GAP, top)
    outer = draw_ring(layout, RING[kind], inner, hv=True, port_index=len(ports), net=body)
    ring_middle = outer.x1 - TAP_WIDTH // 2

    # straps
    tap, contact = outline.tap
    for row in range(rows):
        high = bases[row] - STRAP_GAP
        strap = Rect(STRAP_END, high - STRAP, inner.x1 - STRAP_END, high)
        layout.paint(tap, strap)
        inset = (STRAP - STRAP_CONTACT) // 2
        layout.paint(contact, Rect(strap.x0 + 2 * inset + 30, strap.y0 + inset, strap.x1 - 2 * inset - 30, strap.y1 - inset))
        layout.paint("locali", Rect(inner.x0 - 300, strap.y0, inner.x1 + 300, strap.y1))

    # dummies tied to the ring
    for row, column, unit, x in instances:
        if unit is not None:
            continue
        first, last = strip(x, 0, "s"), strip(x, stack - 1, "d")
        cap = Rect(first[0], gate_span(row)[1] - STRIP_OVERLAP, last[1], bar_span(row)[1])
        layout.paint("metal1", cap)
        tie_y = cap.cy - cap.cy % 5
        if column == 0:
            tie = Rect(inner.x0 - 300, tie_y - DUMMY_TIE // 2, cap.x0 + 200, tie_y + DUMMY_TIE // 2)
        else:
            tie = Rect(cap.x1 - 200, tie_y - DUMMY_TIE // 2, inner.x1 + 300, tie_y + DUMMY_TIE // 2)
        layout.paint("metal1", tie)

    # stubs down or up to the tracks
    def track_y(channel, band, net):
        lower = bands[channel]["gate"]
        index = lower.index(net) if band == "gate" else len(lower) + bands[channel]["diffusion"].index(net)
        return floors[channel] + CHANNEL_MARGIN + index * TRACK_PITCH + TRACK_PITCH // 2

    reach = {}

    def stub(x, low, high, channel, band, net):
        ty = track_y(channel, band, net)
        if ty < low:
            low = ty - STUB // 2
        else:
            high = ty + STUB // 2
        layout.paint("metal1", Rect(x - STUB // 2, low, x + STUB // 2, high))
        via_stack(layout, Rect(x - VIA1 // 2, ty - VIA1 // 2, x + VIA1 // 2, ty + VIA1 // 2), "met1", "met2")
        key = (channel, band, net)
        reach[key] = min(reach.get(key, x), x)

    for row, column, unit, x in instances:
        if unit is None:
            continue
        device = by_name[unit]
        centre = x + unit_extent // 2
        centre -= centre % 5
        stub(centre, *bar_span(row), row + 1, "gate", device["g"])
        gate_low = gate_span(row)[0]
        for terminal, segment in (("s", 0), ("d", stack - 1)):
            low, high = strip(x, segment, terminal)
            middle = (low + high) // 2
            middle -= middle % 5
            stub(middle, gate_low, gate_low + STRIP_OVERLAP, row, "diffusion", device[terminal])

    # tracks out through the ring, to met3 spines or onto the ring itself
    spines = {net: outer.x1 + SPINE_CLEAR + index * SPINE_PITCH
              for index, net in enumerate(ports[:-1])}
    half = TRACK // 2
    extent = {}
    for (channel, band, net), x0 in reach.items():
        ty = track_y(channel, band, net)
        if net == body:
            layout.paint("metal2", Rect(x0 - STUB // 2, ty - half, ring_middle, ty + half))
            via_stack(layout, Rect(ring_middle - VIA1 // 2, ty - VIA1 // 2,
                                   ring_middle + VIA1 // 2, ty + VIA1 // 2), "met1", "met2")
            continue
        x1 = spines[net]
        layout.paint("metal2", Rect(x0 - STUB // 2, ty - half, x1, ty + half))
        landing = via_stack(layout, Rect(x1 - VIA2 // 2, ty - VIA2 // 2, x1 + VIA2 // 2, ty + VIA2 // 2),
                            "met2", "met3")["met3"]
        low, high = extent.get(net, (landing.y0, landing.y1))
        extent[net] = (min(low, landing.y0), max(high, landing.y1))

    # met3 pins
    for index, net in enumerate(ports[:-1], start=1):
        x = spines[net]
        low, high = extent[net]
        high = max(high, low + SPINE_MIN)
        spine = Rect(x - SPINE // 2, low, x + SPINE // 2, high)
        layout.paint("metal3", spine)
        layout.label(net, "metal3", spine, index)

    # netlist
    device_name = DEVICES[kind]
    size = f"w={width / 1000:.3f} l={length / 1000:.3f}"
    body_lines = []
    counters = {}
    for row, column, unit, x in instances:
        if unit is None:
            for segment in range(stack):
                body_lines.append(f"XD_{column}_{row}_{segment} {body} {body} {body} {body} {device_name} {size}")
            continue
        device = by_name[unit]
        counters[unit] = counters.get(unit, 0) + 1
        prefix = f"X{unit}_{counters[unit]}"
        nodes = [device["s"]] + [f"{unit}_{counters[unit]}_{k}" for k in range(1, stack)] + [device["d"]]
        for segment in range(stack):
            source, drain = nodes[segment], nodes[segment + 1]
            suffix = f"_{segment + 1}" if stack > 1 else ""
            body_lines.append(f"{prefix}{suffix} {drain} {device['g']} {source} {body} {device_name} {size}")
    cell = Cell(name, layout.tcl(), subckt(name, ports, body_lines), ports, layout.bbox)
    cell.extra["placement"] = grid
    return cell


def matched_pair(name, kind="pfet", w=10.0, l=4.0, stack=1, units=2, pattern="abba", body="B"):
    """Differential pair A and B with a common source, ABBA or cross-quad."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise PrimitiveError("units", f"{units!r} units a side; an even count of 2 or more is needed")
    rows = {"abba": 1, "crossquad": 2}.get(pattern)
    if rows is None:
        raise PrimitiveError("pattern", f"{pattern!r} is not abba or crossquad")
    devices = [{"name": "MA", "units": units, "d": "DA", "g": "GA", "s": "S"},
               {"name": "MB", "units": units, "d": "DB", "g": "GB", "s": "S"}]
    return mos_row(name, kind, devices, w, l, stack=stack, pattern="centroid", rows=rows, body=body)


def current_mirror(name, outputs, kind="pfet", w=10.0, l=20.0, stack=1, rows=1, body=None):
    """Mirror outputs at whole ratios on one gate and source, in common centroid."""
    if not outputs:
        raise PrimitiveError("outputs", "the output list is empty")
    devices = []
    for entry in outputs:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise PrimitiveError("outputs", f"{entry!r} is not a [drain, units] pair")
        drain, units = entry
        if drain in ("G", "S"):
            raise PrimitiveError("outputs", f"{drain} is the mirror's gate or source")
        devices.append({"name": f"M{drain}", "units": units, "d": drain, "g": "G", "s": "S"})
    try:
        return mos_row(name, kind, devices, w, l, stack=stack, pattern="centroid", rows=rows, body=body)
    except PrimitiveError as error:
        if error.parameter == "devices":
            raise PrimitiveError("outputs", str(error).split(": ", 1)[1]) from None
        raise
