# ----------------------------------------------------------------------------
# mim.py  Array of cap_mim_m3_1 units
# ----------------------------------------------------------------------------

from .layout import Layout, Cell, PrimitiveError, Rect, subckt
from .route import wire

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
SIZE_RANGE = (2.0, 30.0)

# kit unit, as Magic's generator draws it (nm from its lower left)
BOT_SURROUND = 200         # met3 around the capm
TOP_INSET = 395            # met4 top plate inside the unit
CONTACT_END = 1460         # met3 carried right under the bottom-plate contact

# array
GAP = 1200                 # the generator's own spacing between units
BUS = 1000
PIN = 1000


def _check_count(parameter, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise PrimitiveError(parameter, f"{value!r} units, at least 1 is needed")


def _check_size(parameter, value):
    low, high = SIZE_RANGE
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
        raise PrimitiveError(parameter, f"{value!r} um is outside the kit's {low} to {high} um")
    value_nm = round(value * 1000)
    if abs(value * 1000 - value_nm) > 1e-6 or value_nm % 10:
        raise PrimitiveError(parameter, f"{value} um is not on the 10 nm grid")
    return value_nm


def unit_size(width_nm, length_nm):
    """Extent of one generated unit in nm, bottom-plate contact included."""
    return width_nm + 2 * BOT_SURROUND + CONTACT_END, length_nm + 2 * BOT_SURROUND


def mim_array(name, columns, rows, width, length):
    """columns x rows units of width x length um, top plates on met4, bottoms on met3."""
    _check_count("columns", columns)
    _check_count("rows", rows)
    width_nm = _check_size("width", width)
    length_nm = _check_size("length", length)
    unit_width, unit_height = unit_size(width_nm, length_nm)
    pitch_x, pitch_y = unit_width + GAP, unit_height + GAP
    layout = Layout(name)

    # units
    for row in range(rows):
        for column in range(columns):
            layout.gencell(DEVICE, f"c_{column}_{row}", column * pitch_x, row * pitch_y,
                           Rect(0, 0, unit_width, unit_height),
                           w=f"{width_nm / 1000:.3f}", l=f"{length_nm / 1000:.3f}", nx=1, ny=1)

    # bottom plates as one met3 sheet, with the pin strip below it
    sheet = Rect(0, 0, (columns - 1) * pitch_x + unit_width, (rows - 1) * pitch_y + unit_height)
    layout.paint("metal3", sheet)
    layout.paint("metal3", Rect(sheet.x0, -PIN, sheet.x1, 0))

    # top plates joined up each column and along a bus above the array
    plate_x0, plate_x1 = TOP_INSET, width_nm + 2 * BOT_SURROUND - TOP_INSET
    plate_y1 = length_nm + 2 * BOT_SURROUND - TOP_INSET
    bus = Rect(plate_x0, sheet.y1 + GAP, (columns - 1) * pitch_x + plate_x1, sheet.y1 + GAP + BUS)
    for column in range(columns):
        x = column * pitch_x
        for row in range(rows):
            y = row * pitch_y
            reach = (row + 1) * pitch_y + TOP_INSET if row + 1 < rows else bus.y0
            layout.paint("metal4", Rect(x + plate_x0, y + plate_y1 - BOT_SURROUND,
                                        x + plate_x1, reach + BOT_SURROUND))
    wire(layout, "met4", [(bus.x0 + BUS // 2, bus.cy), (bus.x1 - BUS // 2, bus.cy)], BUS)

    # ports at the top and bottom edges
    middle = bus.cx
    half = min(PIN, bus.width // 2)
    layout.label("TOP", "metal4", Rect(middle - half, bus.y0, middle + half, bus.y1), 1)
    layout.label("BOT", "metal3", Rect(middle - half, -PIN, middle + half, 0), 2)

    # netlist, one kit instance per unit
    body = []
    for row in range(rows):
        for column in range(columns):
            body.append(f"XC_{column}_{row} TOP BOT {DEVICE} "
                        f"w={width_nm / 1000:.3f} l={length_nm / 1000:.3f}")
    ports = ["TOP", "BOT"]
    cell = Cell(name, layout.tcl(), subckt(name, ports, body), ports, layout.bbox)
    cell.extra["units"] = columns * rows
    return cell
