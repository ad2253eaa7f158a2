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
    """Unit names per row, symmetric about the centre of the array."""
    if rows == 2:
        odd = [name for name, count in counts.items() if count % 2]
        if odd:
            raise PrimitiveError(parameter, f"two rows need an even unit count, {odd[0]} has {counts[odd[0]]}")
        row = interleave({name: count // 2 for name, count in counts.items()})
        return [row, list(reversed(row))]
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise PrimitiveError(parameter, f"one row holds at most one odd unit count, not {', '.join(odd)}")
    half = interleave({name: count // 2 for name, count in counts.items() if count >= 2})
    middle = odd[:1]
    return [half + middle + list(reversed(half))]
