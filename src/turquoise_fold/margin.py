"""The phase margin at ff and -40 C estimated from the drawn cells, before the top cell is assembled."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice

# Loss of phase margin at ff and -40 C for each fF added on the schematic (design review L4)
SENSITIVITY = {"F1": 0.061, "F2": 0.061, "MG": 0.038, "F1-F2": 0.12}
GOAL_DEG = 65.0
# The estimate must lie this close to the loop bench with the same capacitance added
AGREEMENT_DEG = 1.0
CORNER = ("ff", -40.0)
NODES = ["F1", "F2", "MG", "OUT"]

# Top-cell routes are 0.26 um Metal3 columns, as the cells' trunks are, since Metal4 and above are left to the
# level above. They are charged with the kit's Magic extraction rules for Metal3 over the substrate: 11.994
# aF/um2 of area, 31.352 aF/um of fringe on each edge, and a sidewall coupling of 37.679 aF/um over the
# separation in um less 0.045 um.
ROUTE_WIDTH_UM = 0.26
ROUTE_FF_PER_UM = (11.994 * ROUTE_WIDTH_UM + 2 * 31.352) / 1000
SIDEWALL = (37.679e-3, -0.045)

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class MarginError(ValueError):
    pass


@dataclass
class Capacitance:
    """Wiring capacitance in fF: each node's to everything but the other folding node, by source, and F1-F2."""
    nodes: dict
    coupling: dict


def read_capacitors(path: Path) -> list:
    """(net, net, fF) of every capacitor of an extracted netlist; an unreadable capacitor line is an error."""
    if not path.is_file():
        raise MarginError(f"no extracted netlist at {path}")
    text = path.read_text(errors="replace")
    if not re.search(r"^\.subckt\s", text, re.M | re.I):
        raise MarginError(f"{path} holds no subcircuit")
    found = []
    for line in text.splitlines():
        if line[:1] not in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        value = ngspice.number(match.group(3)) * 1e15 if match else math.nan
        if not math.isfinite(value) or value < 0:
            raise MarginError(f"{path}: a capacitor line can't be read: {line}")
        found.append((match.group(1), match.group(2), value))
    return found


def net_of(node: str) -> str:
    """The net that a node of an extracted netlist lies on: RC extraction names a net's pieces NET__PIECE."""
    return node.split("__", 1)[0].upper()


def wiring(netlists: dict, expected: dict) -> Capacitance:
    """Each folding node's, MG's and OUT's capacitance in each cell, and the F1-F2 coupling in each.

    expected names the nodes that each cell's netlist must load; a node without a capacitor there means the
    extraction lost its label, and is an error rather than a zero. The pieces of a net are summed.
    """
    nodes = {node: {} for node in NODES}
    coupling = {}
    for cell, path in netlists.items():
        for first, second, value in read_capacitors(path):
            a, b = net_of(first), net_of(second)
            if a == b:
                continue
            if {a, b} == {"F1", "F2"}:
                coupling[cell] = coupling.get(cell, 0.0) + value
                continue
            for node in {a, b} & set(NODES):
                nodes[node][cell] = nodes[node].get(cell, 0.0) + value
        lost = [node for node in expected.get(cell, []) if node in NODES and cell not in nodes[node]]
        if lost:
            raise MarginError(f"{path} has no capacitance on {', '.join(lost)}")
    return Capacitance(nodes, coupling)


@dataclass
class Route:
    """One net's route in the top cell: a column at x from low to high, in um, and its length with the stubs."""
    x: float
    low: float
    high: float
    length: float


def routes(placements: dict, trunks: dict) -> dict:
    """Each net's route over its cells' trunks; trunks holds (cell, net) -> (x, low y, high y) in nm.

    The column stands at the middle trunk's x and runs between the trunks' facing ends; a trunk elsewhere
    is joined by a straight stub.
    """
    spans = {}
    for (cell, net), (x, low, high) in trunks.items():
        if cell not in placements:
            raise MarginError(f"the floorplan has no place for {cell}")
        dx, dy = placements[cell]
        spans.setdefault(net, []).append(((x + dx) / 1000, (low + dy) / 1000, (high + dy) / 1000))
    found = {}
    for net, parts in spans.items():
        if len(parts) < 2:
            continue
        xs = sorted(part[0] for part in parts)
        column = xs[(len(xs) - 1) // 2]
        low, high = min(part[2] for part in parts), max(part[1] for part in parts)
        stubs = sum(abs(part[0] - column) for part in parts)
        found[net] = Route(column, low, high, max(0.0, high - low) + stubs)
    return found


def coupling(first: Route, second: Route) -> float:
    """Sidewall coupling in fF of two parallel columns over the length they share."""
    shared = min(first.high, second.high) - max(first.low, second.low)
    space = abs(first.x - second.x) - ROUTE_WIDTH_UM
    if space <= 0 and shared > 0:
        raise MarginError(f"two columns overlap at x {first.x:.2f} and {second.x:.2f} um")
    per_um, offset = SIDEWALL
    return per_um * max(0.0, shared) / (space + offset)


def route_capacitance(routing: dict, net: str) -> float:
    """A net's route to the substrate in fF; a net that stays in one cell has none."""
    return routing[net].length * ROUTE_FF_PER_UM if net in routing else 0.0


def estimate(schematic_deg: float, capacitance: Capacitance, routing: dict,
             sensitivity: dict | None = None) -> tuple:
    """The estimated margin and the added capacitance of each term, in fF.

    sensitivity gives the loss in deg per fF of each term; the check measures this design's own, and design
    review L4's figures stand where none is given.
    """
    sensitivity = sensitivity or SENSITIVITY
    missing = [term for term in SENSITIVITY if term not in sensitivity]
    if missing:
        raise MarginError(f"no sensitivity of {', '.join(missing)}")
    added = {}
    for node in ("F1", "F2", "MG"):
        added[node] = sum(capacitance.nodes[node].values()) + route_capacitance(routing, node)
    added["F1-F2"] = sum(capacitance.coupling.values())
    if "F1" in routing and "F2" in routing:
        added["F1-F2"] += coupling(routing["F1"], routing["F2"])
    loss = sum(sensitivity[term] * value for term, value in added.items())
    return schematic_deg - loss, added


def agrees(estimate_deg: float, simulated_deg: float) -> bool:
    """The estimate within AGREEMENT_DEG of the loop bench with the same capacitance added, either side."""
    if not (math.isfinite(estimate_deg) and math.isfinite(simulated_deg)):
        raise MarginError(f"the estimate {estimate_deg} or the bench's {simulated_deg} is not a number")
    return abs(estimate_deg - simulated_deg) <= AGREEMENT_DEG


def verdict(estimate_deg: float) -> bool:
    if not math.isfinite(estimate_deg):
        raise MarginError(f"the estimate {estimate_deg} is not a number")
    return estimate_deg >= GOAL_DEG
