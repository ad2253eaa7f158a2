# ----------------------------------------------------------------------------
# device_cases.py  Writes MOS, resistor and PNP cases for the checks
# ----------------------------------------------------------------------------

import klayout.db as db

NWELL       = (64, 20)
DIFF        = (65, 20)
TAP         = (65, 44)
POLY        = (66, 20)
RESISTOR    = (66, 13)
LICON       = (66, 44)
LOCALI      = (67, 20)
MCON        = (67, 44)
METAL1      = (68, 20)
VIA1        = (68, 44)
METAL2      = (69, 20)
VIA2        = (69, 44)
METAL3      = (70, 20)
VIA3        = (70, 44)
METAL4      = (71, 20)
CAPM        = (89, 44)
PNP_MARKER  = (82, 44)
NSDM        = (93, 44)
LABEL_LI    = (67, 5)
LABEL_MET3  = (70, 5)
LABEL_MET4  = (71, 5)

KIT_PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# routing, in nm
CUT          = 150
STUB         = 200
STUB_SPACE   = 400
TRACK        = 300
TRACK_PITCH  = 800
TRACK_MARGIN = 2000

# device sizes, in nm
HEAD      = 1000
PIECE     = 1000
GATE_HEAD = 1000
UNIT      = 5000


class Case:
    """A cell of devices whose terminals are joined by net name.

    Every terminal is a pad up to met1. A net runs as a met2 stub from each of
    its pads straight down to a met3 track of its own below the devices, or up
    to one above them while side is "above". A net with tracks on both sides
    joins them by a met4 riser at the left. A net whose name does not begin
    with an underscore is labelled on its track, and a terminal given no net
    stays unconnected.
    """

    def __init__(self, cell="device_case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.terminals = []
        self.side = "below"
        self.kit = None

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def label(self, text, point, layer=LABEL_MET3, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(*point)))

    def pad(self, x0, y0, x1, y1, cell=None):
        """li, contacts and met1 over a conductor; returns the met1 box."""
        cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
        for layer in (LICON, MCON):
            self.box(layer, cx - 85, cy - 85, cx + 85, cy + 85, cell)
        box = (x0 + 100, y0 + 100, x1 - 100, y1 - 100)
        self.box(LOCALI, *box, cell)
        self.box(METAL1, *box, cell)
        return box

    def terminal(self, net, box, dx=0, dy=0):
        if net is not None:
            self.terminals.append((net, self.side, (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)))

    # devices

    def resistor(self, x, y, bottom=None, top=None, width=1000, length=4000):
        """Body from y + 1000 to y + 1000 + length, heads of 1000 nm below and above."""
        self.box(POLY, x, y, x + width, y + 2 * HEAD + length)
        self.box(RESISTOR, x, y + HEAD, x + width, y + HEAD + length)
        self.terminal(bottom, self.pad(x, y, x + width, y + HEAD))
        self.terminal(top, self.pad(x, y + HEAD + length, x + width, y + 2 * HEAD + length))

    def mos(self, x, y, source=None, drain=None, gate=None, gates=1, length=500, height=2000):
        """Diffusion from x, crossed by gates of length nm, PIECE nm apart."""
        self.box(DIFF, x, y, x + PIECE * (gates + 1) + length * gates, y + height)
        for index in range(gates):
            gx = x + PIECE + index * (PIECE + length)
            self.box(POLY, gx, y - 300, gx + length, y + height + 200)
            head = (gx - 250, y + height + 200, gx + length + 250, y + height + 200 + GATE_HEAD)
            self.box(POLY, *head)
            self.terminal(gate, self.pad(*head))
        last = x + gates * (PIECE + length)
        self.terminal(source, self.pad(x, y, x + PIECE, y + height))
        self.terminal(drain, self.pad(last, y, last + PIECE, y + height))

    def _pnp_body(self, cell):
        self.box(NWELL, 0, 0, UNIT, UNIT, cell)
        self.box(PNP_MARKER, 0, 0, UNIT, UNIT, cell)
        self.box(DIFF, 1500, 1500, 3500, 3500, cell)
        for box in ((500, 500, 4500, 1000), (500, 4000, 4500, 4500),
                    (500, 1000, 1000, 4000), (4000, 1000, 4500, 4000)):
            self.box(TAP, *box, cell)
            self.box(NSDM, *box, cell)
        emitter = self.pad(1500, 1500, 3500, 3500, cell)
        base = self.pad(500, 500, 4500, 1000, cell)
        return emitter, base

    def pnp(self, x, y, emitter=None, base=None, kit=True):
        """Emitter 2 um square at x + 1500, y + 1500, n-tap base ring in n-well.

        kit places the device in a cell named like the kit's PNP, which
        carries Emitter and Base labels of its own.
        """
        if kit:
            if self.kit is None:
                self.kit = self.layout.create_cell(KIT_PNP)
                self.kit_pads = self._pnp_body(self.kit)
                self.label("Emitter", (2500, 2500), LABEL_LI, self.kit)
                self.label("Base", (2500, 750), LABEL_LI, self.kit)
            self.top.insert(db.CellInstArray(self.kit.cell_index(), db.Trans(x, y)))
            pads = self.kit_pads
        else:
            cell = self.layout.create_cell(f"pnp_{x}_{y}")
            pads = self._pnp_body(cell)
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        self.terminal(emitter, pads[0], x, y)
        self.terminal(base, pads[1], x, y)

    # routing

    def _route(self):
        extent = self.top.bbox()
        edges = {"below": extent.bottom - TRACK_MARGIN, "above": extent.top + TRACK_MARGIN}
        steps = {"below": -TRACK_PITCH, "above": TRACK_PITCH}

        # stubs, kept apart on each side
        used = {"below": [], "above": []}
        stubs = {}
        for net, side, box in self.terminals:
            for x in range(box[0] + STUB, box[2] - STUB + 1, 50):
                if all(abs(x - other) >= STUB_SPACE for other in used[side]):
                    break
            else:
                raise ValueError(f"no room for a stub of {net} on {box}")
            used[side].append(x)
            stubs.setdefault((net, side), []).append((x, (box[1] + box[3]) // 2))

        # tracks, and risers for nets on both sides
        nets = list(dict.fromkeys(net for net, _ in stubs))
        both = [net for net in nets if (net, "below") in stubs and (net, "above") in stubs]
        risers = {net: extent.left - TRACK_MARGIN - index * TRACK_PITCH for index, net in enumerate(both)}
        counts = {"below": 0, "above": 0}
        for (net, side), points in stubs.items():
            track_y = edges[side] + counts[side] * steps[side]
            counts[side] += 1
            for x, pad_y in points:
                self.box(VIA1, x - CUT // 2, pad_y - CUT // 2, x + CUT // 2, pad_y + CUT // 2)
                self.box(METAL2, x - STUB // 2, min(track_y, pad_y) - STUB // 2,
                         x + STUB // 2, max(track_y, pad_y) + STUB // 2)
                self.box(VIA2, x - CUT // 2, track_y - CUT // 2, x + CUT // 2, track_y + CUT // 2)
            xs = [x for x, _ in points] + ([risers[net]] if net in risers else [])
            left, right = min(xs) - TRACK, max(xs) + TRACK
            self.box(METAL3, left, track_y - TRACK // 2, right, track_y + TRACK // 2)
            if net in risers:
                x = risers[net]
                self.box(VIA3, x - CUT // 2, track_y - CUT // 2, x + CUT // 2, track_y + CUT // 2)
                self.box(METAL4, x - STUB // 2, edges["below"] - len(stubs) * TRACK_PITCH,
                         x + STUB // 2, edges["above"] + len(stubs) * TRACK_PITCH)
            if not net.startswith("_") and (side == "below" or net not in risers):
                self.label(net, (left + TRACK // 2, track_y))

    def write(self, path):
        self._route()
        self.layout.write(str(path))
        return path
