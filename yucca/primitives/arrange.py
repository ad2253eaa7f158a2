# ----------------------------------------------------------------------------
# arrange.py  Interleaved and common-centroid unit orders
# ----------------------------------------------------------------------------

from fractions import Fraction

from .layout import PrimitiveError


def interleave(counts):
    """Spread the units of every device evenly along one sequence."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for slot in range(total):
        # the device furthest behind its even share takes the slot
        name = max(counts, key=lambda key: (Fraction(slot + 1, total) * counts[key] - placed[key],
                                            counts[key], key))
        placed[name] += 1
        order.append(name)
    return order


def arrangement(counts, rows, parameter="resistors"):
    """Unit names per row, point-symmetric about the centre of the array.

    Every position is paired with its mirror through the centre, so each
    device's centroid falls on the centre. A device with an odd count takes
    the centre position, which exists only when the array has an odd size.
    """
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PrimitiveError(parameter, f"at most one odd unit count can be centred, not {', '.join(odd)}")
    total = sum(counts.values())
    if total % rows:
        if rows == 2 and odd:
            raise PrimitiveError(parameter, f"two rows need an even unit count, {odd[0]} has {counts[odd[0]]}")
        raise PrimitiveError(parameter, f"{total} units do not fill {rows} rows")
    columns = total // rows

    # first half in row-major order, mirrored into the second
    half = interleave({name: count // 2 for name, count in counts.items() if count >= 2})
    grid = [[None] * columns for _ in range(rows)]
    for index, name in enumerate(half):
        row, column = divmod(index, columns)
        grid[row][column] = name
        grid[rows - 1 - row][columns - 1 - column] = name
    if odd:
        grid[rows // 2][columns // 2] = odd[0]
    return grid


# ============================================================================
# Balanced arrangement with fillers
# ============================================================================

FILLER = None
SPARE = ""                 # the fillers' key while placing, below every name
COLUMN_SEARCH = 16         # odd column counts tried past the smallest


def described(names, counts):
    """R1 = 97, R2 = 97 and R3 = 11."""
    words = [("a lone filler" if counts[name] == 1 else f"{counts[name]} fillers") if name == SPARE
             else f"{name} = {counts[name]}" for name in names]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def odd_counts(names, counts):
    return f"{described(names, counts)} {'is an odd count' if len(names) == 1 else 'are odd counts'}"


def balanced_arrangement(counts, rows, columns=None, parameter="resistors"):
    """Unit names per row with every device's centroid on the centre; None marks a filler.

    Two rows take even counts only and are laid out as arrangement() does.
    On one or three rows the columns are the smallest odd count that works
    unless the caller gives them. One odd device takes the centre slot and
    the others go in balanced triples, each paired with its mirror image
    for another odd device. Every other unit sits in a point-symmetric pair.
    Spare slots become fillers, which are balanced like any device. On three
    rows each device's share of the middle row keeps its units chainable in
    series (see middle_choices).
    """
    if isinstance(rows, bool) or not isinstance(rows, int) or rows not in (1, 2, 3):
        raise PrimitiveError("rows", f"{rows!r} rows; the array is drawn in 1, 2 or 3 rows")
    if columns is not None and (isinstance(columns, bool) or not isinstance(columns, int) or columns < 1):
        raise PrimitiveError("columns", f"{columns!r} columns, a whole count of 1 or more is needed")
    total = sum(counts.values())
    odd = [name for name, count in counts.items() if count % 2]
    singles = [name for name, count in counts.items() if count == 1]
    if len(singles) > 1:
        raise PrimitiveError(parameter, f"{described(singles, counts)} are single units, "
                                        "and only the centre slot balances a single unit")

    if rows == 2:
        if odd:
            raise PrimitiveError(parameter, f"{odd_counts(odd, counts)}, and two rows balance even counts only")
        if columns not in (None, total // 2):
            raise PrimitiveError("columns", f"two rows of {total} units take {total // 2} columns, not {columns}")
        return arrangement(counts, rows, parameter)

    if columns is not None:
        if columns % 2 == 0 and odd:
            raise PrimitiveError(parameter, f"{odd_counts(odd, counts)}, and {columns} columns have no centre slot "
                                            "to balance an odd count about")
        if rows * columns < total:
            raise PrimitiveError("columns", f"{rows} rows of {columns} columns hold {rows * columns} units, "
                                            f"fewer than the {total} of {parameter}")
        return place(counts, rows, columns, parameter)

    smallest = -(-total // rows) | 1
    first_error = None
    for candidate in range(smallest, smallest + 2 * COLUMN_SEARCH, 2):
        try:
            return place(counts, rows, candidate, parameter)
        except PrimitiveError as error:
            first_error = first_error or error
    raise first_error


def middle_choices(name, count):
    """Middle-row shares of one device that keep its chain in series.

    A unit in the lower row joins the channels below and above it, and so
    on up, so the units of one device must form an Eulerian path over the
    four channels. With the outer rows mirrored, an even count needs an
    even share in each outer row and two units or more in the middle.
    """
    if name == SPARE or count % 2:
        return range(count % 2, count + 1, 2)
    return range(2 if count % 4 == 2 else 4, count + 1, 4)


def split(units, columns):
    """Middle-row units of every device, each near a third of its count."""
    best = {0: (0, {})}
    for name, count in units.items():
        following = {}
        for filled, (cost, chosen) in best.items():
            for middle in middle_choices(name, count):
                reach = filled + middle
                if reach > columns:
                    break
                value = cost + (3 * middle - count) ** 2
                if reach not in following or value < following[reach][0]:
                    following[reach] = (value, {**chosen, name: middle})
        best = following
    return best.get(columns, (None, None))[1]


def place(counts, rows, columns, parameter):
    units = dict(counts)
    spare = rows * columns - sum(counts.values())
    if spare:
        units[SPARE] = spare
    singles = [name for name, count in units.items() if count == 1]
    if len(singles) > 1:
        raise PrimitiveError(parameter, f"{described(singles, units)} are single units, "
                                        "and only the centre slot balances a single unit")

    if rows == 1:
        middle = dict(units)
    else:
        middle = split(units, columns)
        if middle is None:
            raise PrimitiveError(parameter, f"{described(list(counts), counts)} cannot share {rows} rows of "
                                            f"{columns} columns with every resistor chained in series")
    outer = {name: (units[name] - middle[name]) // 2 for name in units}
    grid = [[None] * columns for _ in range(rows)]
    centre_row, centre = rows // 2, columns // 2
    half = columns // 2

    # centre slot, then triples and their mirror images
    odd = [name for name in units if middle[name] % 2]
    if odd:
        lone = [name for name in odd if units[name] == 1]
        first = lone[0] if lone else min(odd, key=lambda name: (middle[name], name != SPARE,
                                                                units[name], name))
        grid[centre_row][centre] = first
        middle[first] -= 1
        others = sorted((name for name in odd if name != first), key=lambda name: (-units[name], name))
        for one, other in zip(others[::2], others[1::2]):
            if not (triple_across(grid, one, other, middle, outer) or triple_along(grid, one, other, middle)):
                raise PrimitiveError(parameter, f"{described([one, other], units)} find no free balanced triple "
                                                f"on {rows} rows of {columns} columns")

    # point-symmetric pairs, the middle row about its centre
    row = grid[centre_row]
    free = [column for column in range(half) if row[column] is None]
    for column, name in zip(free, interleave({name: middle[name] // 2 for name in units if middle[name] >= 2})):
        row[column] = row[columns - 1 - column] = name
    if rows == 3:
        # the lower row mirrored into the upper
        free = [column for column in range(columns) if grid[0][column] is None]
        for column, name in zip(free, interleave({name: outer[name] for name in units if outer[name]})):
            grid[0][column] = grid[2][columns - 1 - column] = name
    return [[FILLER if unit == SPARE else unit for unit in units_in_row] for units_in_row in grid]


def triple_across(grid, one, other, middle, outer):
    """{(2a, 0), (-a, 1), (-a, -1)} for one device and its mirror image for the other."""
    if len(grid) != 3 or not (outer[one] and outer[other]):
        return False
    columns = len(grid[0])
    centre = columns // 2
    for a in range(1, columns // 4 + 1):
        slots = [(1, centre + 2 * a), (1, centre - 2 * a)]
        slots += [(row, centre + side * a) for row in (0, 2) for side in (1, -1)]
        if any(grid[row][column] is not None for row, column in slots):
            continue
        grid[1][centre + 2 * a] = grid[0][centre - a] = grid[2][centre - a] = one
        grid[1][centre - 2 * a] = grid[0][centre + a] = grid[2][centre + a] = other
        for name in (one, other):
            middle[name] -= 1
            outer[name] -= 1
        return True
    return False


def triple_along(grid, one, other, middle):
    """{a + b, -a, -b} in the middle row for one device and its mirror image for the other."""
    if middle[one] < 3 or middle[other] < 3:
        return False
    row = grid[len(grid) // 2]
    centre = len(row) // 2
    for a in range(1, centre + 1):
        for b in range(a + 1, centre + 1 - a):
            if any(row[centre + offset] is not None for offset in (a, -a, b, -b, a + b, -a - b)):
                continue
            row[centre + a + b] = row[centre - a] = row[centre - b] = one
            row[centre - a - b] = row[centre + a] = row[centre + b] = other
            middle[one] -= 3
            middle[other] -= 3
            return True
    return False
