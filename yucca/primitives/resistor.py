# ----------------------------------------------------------------------------
# resistor.py  Interleaved xhigh_po resistor array in a substrate ring
# ----------------------------------------------------------------------------

from .arrange import FILLER, balanced_arrangement
from .layout import Layout, Cell, PrimitiveError, Rect, subckt, snap
from .ring import TAP_WIDTH, draw_ring

# kit widths of xhigh_po and the generator's drawn extent
WIDTHS = {1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
LENGTH_RANGE = (2.0, 200.0)
END_LENGTH = 2160          # xpolycontact at each end
LENGTH_TRIM = 160          # the generator shortens the body by this
SPACING = 480              # res_spacing of the generator
PAD_END = (100, 2000)      # metal1 pad, from each end of the unit

# channel routing
STUB = 320
VIA = 260
TRACK = 320
TRACK_PITCH = 500
CHANNEL_MARGIN = 600
RING_GAP = 1500
DUMMY_TIE = 600
PIN = 1200


def unit_height(length_nm):
    return length_nm - LENGTH_TRIM + 2 * END_LENGTH


def check_resistors(resistors):
    if not resistors:
        raise PrimitiveError("resistors", "the resistor list is empty")
    counts = {}
    for entry in resistors:
        if len(entry) != 2:
            raise PrimitiveError("resistors", f"{entry!r} is not a [name, units] pair")
        name, units = entry
        if not isinstance(name, str) or not name.isidentifier() or name in ("VSS",):
            raise PrimitiveError("resistors", f"{name!r} is not a usable resistor name")
        if name in counts:
            raise PrimitiveError("resistors", f"{name} is listed twice")
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise PrimitiveError("resistors", f"{name} has {units!r} units, at least 1 is needed")
        counts[name] = units
    return counts


def chains(rows, counts):
    """Series order of the units of each resistor, as (row, column, entry side)."""
    if len(rows) == 3:
        return {name: three_row_chain(rows, name, count) for name, count in counts.items()}
    result = {}
    for name in counts:
        order = []
        for row_index, row in enumerate(rows):
            columns = [column for column, unit in enumerate(row) if unit == name]
            if row_index == 1 and order and columns:
                # enter the upper row next to where the lower row left off
                if abs(columns[-1] - order[-1][1]) < abs(columns[0] - order[-1][1]):
                    columns.reverse()
            order.extend((row_index, column) for column in columns)
        # the lower row's last unit must leave through its top when a second row follows
        lower = sum(1 for row_index, _ in order if row_index == 0)
        upper = len(order) - lower
        if lower and upper:
            first_side = "bottom" if lower % 2 else "top"
        else:
            first_side = "bottom"
        sides = []
        side = first_side
        for index, (row, _) in enumerate(order):
            if index and row != order[index - 1][0]:
                # the top of row 0 meets the bottom of row 1, so the side repeats
                side = "top" if side == "bottom" else "bottom"
            sides.append(side)
            side = "top" if side == "bottom" else "bottom"
        result[name] = [(row, column, entry) for (row, column), entry in zip(order, sides)]
    return result


def three_row_chain(rows, name, count):
    """One resistor's units in series over three rows, as (row, column, entry side).

    Channel k lies below row k, so a unit of row k joins channels k and
    k + 1 and the chain is an Eulerian path over the four channels. Each
    row is run end to end, and the runs turn at the array's ends.
    """
    places = [[column for column, unit in enumerate(row) if unit == name] for row in rows]
    lower, middle, upper = (len(columns) for columns in places)
    flipped = False
    if middle % 2 == 0 and upper % 2 and not lower % 2:
        # built upside down, so the odd channels lie below the middle row
        places.reverse()
        lower, upper = upper, lower
        flipped = True

    if middle % 2:
        runs = [(0, places[0]), (1, places[1][::-1]), (2, places[2])]
        start = "bottom" if lower % 2 or not lower else "top"
    elif middle and not (lower % 2 and upper % 2):
        if not upper:
            runs = [(0, places[0]), (1, places[1][::-1])]
        elif not lower:
            runs = [(2, places[2][::-1]), (1, places[1])]
        else:
            # one middle unit up, the upper row back, the rest of the middle out
            runs = [(0, places[0]), (1, places[1][-1:]), (2, places[2][::-1]), (1, places[1][:-1])]
        start = "bottom" if lower % 2 or not lower else "top"
    elif not middle and not (lower and upper):
        runs = [(0, places[0]), (2, places[2])]
        start = "bottom"
    else:
        raise PrimitiveError("resistors", f"{name} = {count} has {lower}, {middle} and {upper} units in the lower, "
                                          "middle and upper rows, which no series chain runs through")

    order = [(row, column) for row, columns in runs for column in columns]
    chain = []
    channel = None
    for row, column in order:
        if channel is None:
            entry = start
        elif channel in (row, row + 1):
            entry = "bottom" if channel == row else "top"
        else:
            raise AssertionError("series link crosses channels")
        chain.append((row, column, entry))
        channel = row + 1 if entry == "bottom" else row
    if flipped:
        chain = [(2 - row, column, "top" if entry == "bottom" else "bottom") for row, column, entry in chain]
    return chain


def resistor_array(name, resistors, width=2.85, length=10.0, rows=2, columns=None):
    """Resistors of whole xhigh_po units, interleaved about a common centroid.

    Spare slots of the grid hold fillers, units with both ends on VSS. Each
    filler end joins a met2 track that lands on the ring's met1.
    """
    counts = check_resistors(resistors)
    if width not in WIDTHS:
        raise PrimitiveError("width", f"{width} um is not a kit width of xhigh_po ({sorted(WIDTHS)})")
    if not isinstance(length, (int, float)) or not LENGTH_RANGE[0] <= length <= LENGTH_RANGE[1]:
        raise PrimitiveError("length", f"{length} um is outside {LENGTH_RANGE[0]} to {LENGTH_RANGE[1]} um")
    length_nm = round(length * 1000)
    if length_nm % 10:
        raise PrimitiveError("length", f"{length} um is not on the 10 nm grid")

    device = f"sky130_fd_pr__res_xhigh_po_{WIDTHS[width]}"
    width_nm = round(width * 1000)
    height = unit_height(length_nm)
    pitch = width_nm + SPACING
    placement = balanced_arrangement(counts, rows, columns)
    columns = len(placement[0])
    series = chains(placement, counts)

    # links per channel: (channel, net, terminals, end); channel 0 is below row 0
    links = []
    ports = []
    stub_offset = snap(min(700, width_nm // 2 - 330))

    def terminal_x(row, column, side):
        # a channel between two rows takes the lower row's stubs left of
        # centre and the upper row's right of it, so they never meet
        centre = (column + 1) * pitch + width_nm // 2
        if side == "top" and row + 1 < rows:
            return centre - stub_offset
        if side == "bottom" and row > 0:
            return centre + stub_offset
        return centre

    def channel_of(row, side):
        return row if side == "bottom" else row + 1

    for resistor, units in series.items():
        ends = []
        for index, (row, column, entry) in enumerate(units):
            exit_side = "top" if entry == "bottom" else "bottom"
            if index == 0:
                ends.append((row, column, entry))
            if index + 1 < len(units):
                next_row, next_column, next_entry = units[index + 1]
                channel = channel_of(row, exit_side)
                if channel != channel_of(next_row, next_entry):
                    raise AssertionError("series link crosses channels")
                links.append((channel, f"{resistor}_{index + 1}",
                              [(row, column, exit_side), (next_row, next_column, next_entry)], None))
            else:
                ends.append((row, column, exit_side))
        for suffix, terminal in zip("AB", ends):
            net = f"{resistor}{suffix}"
            ports.append(net)
            links.append((channel_of(terminal[0], terminal[2]), net, [terminal], "pin"))

    # filler ends, one VSS track per channel and side
    span = (columns + 2) * pitch
    fillers = [(row, column) for row, units in enumerate(placement)
               for column, unit in enumerate(units) if unit is FILLER]
    ties = {}
    for row, column in fillers:
        for side in ("bottom", "top"):
            left = terminal_x(row, column, side) < span / 2
            ties.setdefault((channel_of(row, side), left), []).append((row, column, side))
    for (channel, _), terminals in sorted(ties.items()):
        links.append((channel, "VSS", terminals, "ring"))

    # tracks by the left-edge rule, ports and ties run to the nearer side
    left_edge, right_edge = -RING_GAP - 1000, span + RING_GAP + 1000
    ring_x = (-RING_GAP - TAP_WIDTH // 2, span - SPACING + RING_GAP + TAP_WIDTH // 2)
    intervals = {}
    for channel, net, terminals, end in links:
        xs = [terminal_x(*terminal) for terminal in terminals]
        if end == "pin":
            xs.append(left_edge if xs[0] < span / 2 else right_edge)
        elif end == "ring":
            xs.append(ring_x[0] if xs[0] < span / 2 else ring_x[1])
        lo, hi = min(xs) - TRACK, max(xs) + TRACK
        intervals.setdefault(channel, []).append((lo, hi, net, xs, terminals, end))
    tracks = {}
    for channel, items in intervals.items():
        ends_at = []
        for lo, hi, net, xs, terminals, end in sorted(items, key=lambda item: item[:3]):
            for track, reach in enumerate(ends_at):
                if lo >= reach + TRACK_PITCH - TRACK:
                    ends_at[track] = hi
                    break
            else:
                ends_at.append(hi)
                track = len(ends_at) - 1
            tracks.setdefault(channel, []).append((track, net, xs, terminals, end))
    depth = {channel: len({item[0] for item in tracks.get(channel, [])}) for channel in range(rows + 1)}
    heights = [CHANNEL_MARGIN * 2 + max(1, depth[channel]) * TRACK_PITCH for channel in range(rows + 1)]
    # the channels between rows share one height, so the rows keep one pitch
    # and the point symmetry holds in y
    if rows > 2:
        heights[1:rows] = [max(heights[1:rows])] * (rows - 1)

    # vertical layout: channel 0, row 0, channel 1, row 1, ...
    row_y = []
    y = heights[0]
    for row in range(rows):
        row_y.append(y)
        y += height + heights[row + 1]
    total_height = y
    layout = Layout(name)

    # units and fillers, dummies at both ends of every row
    for row in range(rows):
        for column in range(columns + 2):
            x = column * pitch
            instance = f"r_{column}_{row}"
            layout.gencell(device, instance, x, row_y[row], Rect(0, 0, width_nm, height),
                           w=width, l=f"{length_nm / 1000:.3f}", guard=0, nx=1, m=1)

    def pad(row, column, side):
        x = column * pitch
        y0 = row_y[row] + (PAD_END[0] if side == "bottom" else height - PAD_END[1])
        y1 = row_y[row] + (PAD_END[1] if side == "bottom" else height - PAD_END[0])
        return Rect(x + 100, y0, x + width_nm - 100, y1)

    def track_y(channel, track):
        base = 0 if channel == 0 else row_y[channel - 1] + height
        return base + CHANNEL_MARGIN + track * TRACK_PITCH + TRACK_PITCH // 2

    # stubs, vias and tracks
    half_stub, half_via, half_track = STUB // 2, VIA // 2, TRACK // 2
    for channel, items in tracks.items():
        for track, net, xs, terminals, end in items:
            ty = track_y(channel, track)
            layout.paint("metal2", Rect(min(xs) - half_track, ty - half_track, max(xs) + half_track, ty + half_track))
            for x, (row, column, side) in zip(xs, terminals):
                terminal_pad = pad(row, column + 1, side)
                if side == "top":
                    stub = Rect(x - half_stub, terminal_pad.y0 + 200, x + half_stub, ty + half_stub)
                else:
                    stub = Rect(x - half_stub, ty - half_stub, x + half_stub, terminal_pad.y1 - 200)
                layout.paint("metal1", stub)
                layout.paint("via1", Rect(x - half_via, ty - half_via, x + half_via, ty + half_via))
            if end == "ring":
                layout.paint("via1", Rect(xs[-1] - half_via, ty - half_via, xs[-1] + half_via, ty + half_via))

    # ring, with the dummies tied to it
    inner = Rect(-RING_GAP, 0, span - SPACING + RING_GAP, total_height)
    outer = draw_ring(layout, "ptap", inner, port_index=len(ports) + 1)
    for row in range(rows):
        for column, edge in ((0, inner.x0), (columns + 1, inner.x1)):
            for side in ("bottom", "top"):
                dummy_pad = pad(row, column, side)
                tie_y = dummy_pad.cy
                x0 = edge - 300 if column == 0 else dummy_pad.x1 - 200
                x1 = dummy_pad.x0 + 200 if column == 0 else edge + 300
                layout.paint("metal1", Rect(x0, tie_y - DUMMY_TIE // 2, x1, tie_y + DUMMY_TIE // 2))

    # port labels outside the ring
    for index, port in enumerate(ports, start=1):
        channel, track, edge = next((channel, track, xs[-1]) for channel, items in tracks.items()
                                    for track, net, xs, _, _ in items if net == port)
        ty = track_y(channel, track)
        reach = Rect(edge - 10, ty - half_track, edge + 10, ty + half_track)
        if edge == left_edge:
            pin = Rect(outer.x0 - PIN, ty - half_track, outer.x0 - 200, ty + half_track)
            layout.paint("metal2", Rect(pin.x0, pin.y0, reach.x1, pin.y1))
        else:
            pin = Rect(outer.x1 + 200, ty - half_track, outer.x1 + PIN, ty + half_track)
            layout.paint("metal2", Rect(reach.x0, pin.y0, pin.x1, pin.y1))
        layout.label(port, "metal2", pin, index)

    # netlist in series order, then dummies and fillers
    body = []
    for resistor, units in series.items():
        for index, (row, column, entry) in enumerate(units):
            a = f"{resistor}A" if index == 0 else f"{resistor}_{index}"
            b = f"{resistor}B" if index + 1 == len(units) else f"{resistor}_{index + 1}"
            body.append(f"X{resistor}_{index + 1} {a} {b} VSS {device} l={length_nm / 1000:.3f}")
    for row in range(rows):
        for column in (0, columns + 1):
            body.append(f"XD_{column}_{row} VSS VSS VSS {device} l={length_nm / 1000:.3f}")
    for row, column in fillers:
        body.append(f"XD_{column + 1}_{row} VSS VSS VSS {device} l={length_nm / 1000:.3f}")
    cell_ports = ports + ["VSS"]
    cell = Cell(name, layout.tcl(), subckt(name, cell_ports, body), cell_ports, layout.bbox)
    cell.extra["placement"] = placement
    return cell
