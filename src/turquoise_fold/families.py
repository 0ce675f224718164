"""Common-centroid patterns of matched devices, and the unit counts that they allow."""

import math
from fractions import Fraction


class FamilyError(ValueError):
    pass


def describe(members: tuple) -> str:
    return ":".join(members)


def _even(counts: dict, reason: str) -> None:
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
            raise FamilyError(f"{name} has {count} units; {reason}, so its count must be even")


def centred_pairs(counts: dict) -> list:
    """A palindromic order of drain-sharing finger pairs, so that every member's centroid is the array's centre.

    Each member needs an even unit count, and at most one member an odd number of pairs, which takes the middle.
    """
    _even(counts, "fingers are drawn in pairs that share a drain")
    pairs = {name: count // 2 for name, count in counts.items()}
    odd = [name for name, number in pairs.items() if number % 2]
    if len(odd) > 1:
        raise FamilyError(f"{describe(tuple(counts))} at {':'.join(str(c) for c in counts.values())} units can't be "
                          f"centred: {', '.join(odd)} each have an odd number of finger pairs")

    order = _spread({name: number // 2 for name, number in pairs.items()})
    return order + odd + order[::-1]


def _spread(counts: dict) -> list:
    """The members in turn, each placed by the share still owed to it, so that none bunches at one end."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for step in range(1, total + 1):
        name = max(counts, key=lambda n: (Fraction(counts[n] * step, total) - placed[n], counts[n],
                                          -list(counts).index(n)))
        placed[name] += 1
        order.append(name)
    return order


def two_rows(counts: dict) -> list:
    """The lower row of an array in two rows, as (member, fingers) from left to right, fingers 1 or 2.

    The upper row is this one turned by half a turn about the array's centre, so every member has half its
    fingers in each row and its centroid at the array's centre. A member with an odd number of fingers in a
    row takes a single finger at one end of it, which the row's end dummy closes, so at most two can.
    """
    _even(counts, "in two rows turned about the centre each row holds half of them")
    row = {name: count // 2 for name, count in counts.items()}
    singles = [name for name, number in row.items() if number % 2]
    if len(singles) > 2:
        raise FamilyError(f"{_named(counts)} can't be centred: {', '.join(singles)} each have an odd number of "
                          "fingers in a row, and only the two ends of a row take a single finger")
    return _row(row)


def four_rows(counts: dict, paired=()) -> tuple:
    """The lower rows of an array in four rows, the outer pair's and the inner pair's, each as in two_rows.

    From the bottom the rows are the outer lower, the inner lower, the inner upper and the outer upper, and each
    upper row is its lower row turned by half a turn about the array's centre. With the rows centred on one
    point at an even pitch, every member's centroid is the array's, however it is shared between the two pairs
    of rows. The VBN family at 4:4:2:20 units, QB2 and QB3 as single fingers, QT (T) and QB1 (R) as pairs:

        QB3 T T T QB2       outer upper, 8 units
          T R T QB2         inner upper, 7 units
          QB2 T R T         inner lower
        QB2 T T T QB3       outer lower

    The outer rows take the odd unit of a row's total, and the members' shares of them depart least, in sum,
    from those rows' part of the total. A member in paired never takes a single finger.
    """
    _even(counts, "in four rows each upper row repeats its lower row turned about the centre")
    shares = {name: count // 2 for name, count in counts.items()}
    total = sum(shares.values())
    outer_length = (total + 1) // 2
    if outer_length == total:
        raise FamilyError(f"{_named(counts)} can't fill four rows: the inner rows would be empty")

    # Shares of the outer rows by the members in turn, keeping the least departure for each length and number
    # of single fingers in the two rows
    best = {(0, 0, 0): (0, ())}
    for name, share in shares.items():
        reached = {}
        for (length, outer_singles, inner_singles), (departure, split) in best.items():
            for outer in range(share + 1):
                inner = share - outer
                if name in paired and (outer % 2 or inner % 2):
                    continue
                state = (length + outer, outer_singles + outer % 2, inner_singles + inner % 2)
                if state[0] > outer_length or state[1] > 2 or state[2] > 2:
                    continue
                found = (departure + abs(outer * total - share * outer_length), split + (outer,))
                if state not in reached or found < reached[state]:
                    reached[state] = found
        best = reached
    finished = [found for (length, _, _), found in best.items() if length == outer_length]
    if not finished:
        kept = [name for name in counts if name in paired]
        held = f", with {', '.join(kept)} in pairs" if kept else ""
        raise FamilyError(f"{_named(counts)} can't be centred in four rows: no share of the members between the "
                          f"two pairs of rows leaves at most two single fingers a row{held}")
    _, split = min(finished)
    outer = dict(zip(shares, split))
    return _row(outer), _row({name: share - outer[name] for name, share in shares.items()})


def _named(counts: dict) -> str:
    return f"{describe(tuple(counts))} at {':'.join(str(c) for c in counts.values())} units"


def _row(row: dict) -> list:
    """A row's members as (member, fingers) from left to right: pairs spread, the single fingers at its ends."""
    singles = [name for name, number in row.items() if number % 2]
    pairs = {name: number // 2 for name, number in row.items() if number // 2}
    middle = [(name, 2) for name in _spread(pairs)]
    ends = [(name, 1) for name in singles]
    return ends[:1] + middle + ends[1:]


def centrable_counts(ratios: dict, limit: int = 400):
    """Whole unit counts in the given current ratios that can be centred, smallest first."""
    base = {name: Fraction(ratio).limit_denominator(100) for name, ratio in ratios.items()}
    for name, value in base.items():
        if value <= 0 or abs(float(value) - ratios[name]) > 1e-9 * abs(ratios[name]):
            raise FamilyError(f"the current of {name} is no simple ratio of {describe(tuple(ratios))}")
    scale = math.lcm(*(value.denominator for value in base.values()))
    whole = {name: int(value * scale) for name, value in base.items()}
    factor = 1
    while max(whole.values()) * factor <= limit:
        counts = {name: value * factor for name, value in whole.items()}
        try:
            centred_pairs(counts)
        except FamilyError:
            pass
        else:
            yield counts
        factor += 1
