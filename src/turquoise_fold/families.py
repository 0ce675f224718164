"""Mirror families and matched devices, and the unit counts that a common centroid allows."""

import math
from fractions import Fraction

# Each family is one array, its reference first; every member takes the reference's model, L and unit width.
FAMILIES = {
    "VBP": ("Q11", "Q3", "Q4", "QB5"),
    "VBN": ("QB1", "QB2", "QB3", "QT"),
    "cascode": ("Q7", "Q8"),
    "mirror": ("Q9", "Q10"),
    "p_cascode": ("Q5", "Q6"),
}

# The pair is drawn in two cross-coupled rows, and the clamps as single fingers on either side of VBP.
PAIR = ("Q1", "Q2")
CLAMPS = ("Q12", "Q13")
MATCHED = {**FAMILIES, "pair": PAIR, "clamp": CLAMPS}


class FamilyError(ValueError):
    pass


def family_of(name: str) -> tuple | None:
    """The matched group that a device belongs to, if any."""
    for members in MATCHED.values():
        if name in members:
            return members
    return None


def reference_of(name: str) -> str:
    members = family_of(name)
    return members[0] if members else name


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
        raise FamilyError(f"{describe(tuple(counts))} at {':'.join(str(c) for c in counts.values())} units can't be "
                          f"centred: {', '.join(singles)} each have an odd number of fingers in a row, and only the "
                          "two ends of a row take a single finger")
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
