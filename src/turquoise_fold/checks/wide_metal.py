"""Spacing beside wide metal lines: M1.e, M1.f, Mn.e, Mn.f and TM2.bR."""

import math
from dataclasses import dataclass

import klayout.db as db

from .gds import Gds, Result, place, um


@dataclass(frozen=True)
class Rule:
    name: str
    layers: tuple
    width_nm: int      # a line wider than this is wide
    run_nm: int        # over a parallel run longer than this
    space_nm: int


# SG13G2 Open Source Layout Rules, sections Metal1, Metal(n=2-5) and TopMetal2
RULES = [
    Rule("M1.e", ("metal1",), 300, 1000, 220),
    Rule("M1.f", ("metal1",), 10000, 10000, 600),
    Rule("Mn.e", ("metal2", "metal3", "metal4", "metal5"), 390, 1000, 240),
    Rule("Mn.f", ("metal2", "metal3", "metal4", "metal5"), 10000, 10000, 600),
    Rule("TM2.bR", ("topmetal2",), 5000, 50000, 5000),
]
SEARCH_NM = 1000   # neighbours this far beyond the limit are measured and reported too


@dataclass(frozen=True)
class Facing:
    """A stretch of space that faces a wide part: its distance, and where it runs along its direction."""
    distance: int
    direction: tuple
    low: float
    high: float
    polygon: db.Polygon


def _direction(edge: db.Edge) -> tuple:
    """The unit direction of an edge, the same for both senses."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    dx, dy = round(dx / length, 6), round(dy / length, 6)
    return (dx, dy) if (dx, dy) > (0, 0) else (-dx, -dy)


def _along(point: db.Point, direction: tuple) -> float:
    return point.x * direction[0] + point.y * direction[1]


def facings(metal: db.Region, wide: db.Region, within: int) -> list:
    """Every stretch of space or notch closer than `within` that has a wide part on at least one side.

    The other side may be a thin line, another wide line or the same polygon. Only the part of the stretch
    that lies beside the wide part counts towards its run.
    """
    wide_edges = wide.edges()
    found = []
    for pair in metal.space_check(within, False, db.Region.Projection, None, None, None).each():
        first, second = pair.first, pair.second
        direction = _direction(second)
        spans = []
        for edge, facing in ((first, second), (second, first)):
            limits = sorted(_along(point, direction) for point in (facing.p1, facing.p2))
            for part in (db.Edges([edge]) & wide_edges).each():
                ends = sorted(_along(point, direction) for point in (part.p1, part.p2))
                low, high = max(ends[0], limits[0]), min(ends[1], limits[1])
                if high > low:
                    spans.append((low, high))
        for low, high in spans:
            found.append(Facing(pair.distance(), direction, low, high, pair.polygon(0)))
    return found


def runs(found: list) -> list:
    """Groups of facing stretches that touch, as (distance, run, centre), the run counted along each direction.

    A line whose edge steps by a few nanometres runs on across the step, so its stretches are joined.
    """
    region = db.Region([facing.polygon for facing in found]).sized(1)
    groups = []
    for polygon in region.merged().each():
        members = [facing for facing in found if polygon.inside(facing.polygon.bbox().center())]
        run = 0.0
        for direction in {facing.direction for facing in members}:
            spans = sorted((f.low, f.high) for f in members if f.direction == direction)
            total, reach = 0.0, -math.inf
            for low, high in spans:
                if high > reach:
                    total += high - max(low, reach)
                    reach = high
            run = max(run, total)
        groups.append((max(f.distance for f in members), run, polygon.bbox().center()))
    return groups


def smallest(found: list, run_nm: int) -> tuple | None:
    """The least space below which the stretches run on for more than run_nm, with its run and place."""
    for distance in sorted({facing.distance for facing in found}):
        long = [group for group in runs([f for f in found if f.distance <= distance]) if group[1] > run_nm]
        if long:
            return min(long, key=lambda group: group[0])
    return None


def measure(gds: Gds, rule: Rule, layer: str) -> Result:
    result = Result(f"{rule.name} {layer}", gds.name)
    metal = gds.region(layer)
    half = rule.width_nm // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        result.status = "NOT EXERCISED"
        result.lines.append(f"no line wider than {um(rule.width_nm)}")
        return result
    found = facings(metal, wide, rule.space_nm + SEARCH_NM)
    worst = smallest(found, rule.run_nm)
    if worst is None:
        result.lines.append(f"{wide.count()} wide shapes, no neighbour within {um(rule.space_nm + SEARCH_NM)} "
                            f"over a run above {um(rule.run_nm)}")
        return result
    distance, run, where = worst
    short = [group for group in runs([f for f in found if f.distance < rule.space_nm]) if group[1] > rule.run_nm]
    result.lines.append(f"{wide.count()} wide shapes, {len(found)} facing stretches measured, smallest space "
                        f"{um(distance)} over a run of {um(run)} at {place(where)}, limit {um(rule.space_nm)}")
    if short:
        result.fail(f"{len(short)} runs closer than {um(rule.space_nm)}")
    return result


def check_wide_metal(gds_path) -> list:
    gds = Gds(gds_path)
    return [measure(gds, rule, layer) for rule in RULES for layer in rule.layers]
