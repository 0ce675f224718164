"""Spacing beside wide metal lines: M1.e, M1.f, Mn.e, Mn.f and TM2.bR."""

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


RULES = [
    Rule("M1.e", ("metal1",), 300, 1000, 220),
    Rule("M1.f", ("metal1",), 10000, 10000, 600),
    Rule("Mn.e", ("metal2", "metal3", "metal4", "metal5"), 390, 1000, 240),
    Rule("Mn.f", ("metal2", "metal3", "metal4", "metal5"), 10000, 10000, 600),
    Rule("TM2.bR", ("topmetal2",), 5000, 50000, 5000),
]
SEARCH_NM = 1000   # neighbours this far beyond the limit are measured and reported too


def measure(gds: Gds, rule: Rule, layer: str) -> Result:
    result = Result(f"{rule.name} {layer}", gds.name)
    metal = gds.region(layer)
    half = rule.width_nm // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        result.status = "NOT EXERCISED"
        result.lines.append(f"no line wider than {um(rule.width_nm)}")
        return result
    pairs = list(metal.separation_check(wide, rule.space_nm + SEARCH_NM, False, db.Region.Projection,
                                        None, rule.run_nm + 1, None).each())
    if not pairs:
        result.lines.append(f"{wide.count()} wide shapes, no neighbour within {um(rule.space_nm + SEARCH_NM)} "
                            f"over a run above {um(rule.run_nm)}")
        return result
    worst = min(pairs, key=lambda pair: pair.distance())
    short = [pair for pair in pairs if pair.distance() < rule.space_nm]
    result.lines.append(f"{wide.count()} wide shapes, {len(pairs)} pairs measured, smallest space "
                        f"{um(worst.distance())} at {place(worst.bbox().center())}, limit {um(rule.space_nm)}")
    if short:
        result.fail(f"{len(short)} pairs closer than {um(rule.space_nm)}")
    return result


def check_wide_metal(gds_path) -> list:
    gds = Gds(gds_path)
    return [measure(gds, rule, layer) for rule in RULES for layer in rule.layers]
