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
