"""The phase margin at ff and -40 C estimated from the drawn cells, before the top cell is assembled."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ... import ngspice, sim
from ...checks.gds import CheckError
from ...design import load_design
from ...layout.arrays import trunks
from . import netlist
from .cells import CELLS, PORTS
from .floorplan import floorplan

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


def check(config: Path, design_path: Path, kit: str, out: Path) -> None:
    """The estimate at ff and -40 C from the drawn cells and the floorplan's routes, held against the loop bench with
    the same capacitance added and against the goal; prints its figures and raises CheckError on a miss."""
    setup = sim.load_setup(config)

    # Wiring of the drawn cells, from signoff's extraction
    done = subprocess.run(["signoff", "extract", str(config)] + list(CELLS), capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")
    try:
        capacitance = wiring({cell: Path("build/extracted") / f"{cell}.spice" for cell in CELLS},
                             {cell: PORTS[cell] for cell in CELLS})
    except MarginError as error:
        raise CheckError(str(error)) from None

    # Routes of the first floorplan, trunk to trunk
    design = load_design(design_path, kit)
    cells = {name: CELLS[name](design) for name in CELLS}
    ends = {(name, net): span for name, cell in cells.items() for net, span in trunks(cell).items()}
    routing = routes(floorplan(cells), ends)

    def loop_pm(schematics, folder) -> float:
        shutil.rmtree(folder, ignore_errors=True)
        code = sim.run_signoff(setup, "loop", folder, [CORNER[0]], [CORNER[1]], jobs=1,
                               schematics=schematics, echo=lambda line: None)
        values = [v for v in sim.read_values(folder / "spec" / "values.csv") if v.row == "phase_margin"]
        if code != 0 or len(values) != 1:
            raise CheckError(f"the loop bench failed at ff and -40 C; see {folder}")
        return values[0].value

    schematic = loop_pm(None, out / "schematic")

    # This design's own sensitivities, 10 fF on one term at a time, which the estimate uses
    probes = {"F1": ("F1", "VSS"), "F2": ("F2", "VSS"), "MG": ("MG", "VSS"), "F1-F2": ("F1", "F2")}
    measured = {}
    for term, (first, second) in probes.items():
        name = f"probe_{term.replace('-', '')}"
        texts = netlist.render(design, "turquoise-fold check margin", str(design_path),
                               loads={"PROBE": (first, second, 10.0)})
        netlist.write(texts, out / f"{name}_cells")
        measured[term] = (schematic - loop_pm(out / f"{name}_cells", out / name)) / 10.0
    estimated, added = estimate(schematic, capacitance, routing, measured)

    # The second simulation: the same capacitance as capacitors on the schematic, and OUT's too
    out_ff = sum(capacitance.nodes["OUT"].values()) + route_capacitance(routing, "OUT")
    loads = {"F1": ("F1", "VSS", added["F1"]), "F2": ("F2", "VSS", added["F2"]), "MG": ("MG", "VSS", added["MG"]),
             "F1F2": ("F1", "F2", added["F1-F2"]), "OUT": ("OUT", "VSS", out_ff)}
    netlist.write(netlist.render(design, "turquoise-fold check margin", str(design_path), loads=loads),
                  out / "loaded_cells")
    simulated = loop_pm(out / "loaded_cells", out / "loaded")

    print(f"{'node':<7}" + "".join(f"{cell:>11}" for cell in CELLS) + f"{'routes':>11}{'added':>11}  fF")
    for node in ("F1", "F2", "MG", "OUT"):
        total = added.get(node, out_ff)
        print(f"{node:<7}" + "".join(f"{capacitance.nodes[node].get(cell, 0.0):11.2f}" for cell in CELLS)
              + f"{route_capacitance(routing, node):11.2f}{total:11.2f}")
    route_coupling = added["F1-F2"] - sum(capacitance.coupling.values())
    print(f"{'F1-F2':<7}" + "".join(f"{capacitance.coupling.get(cell, 0.0):11.2f}" for cell in CELLS)
          + f"{route_coupling:11.2f}{added['F1-F2']:11.2f}")
    print("routes (um): " + ", ".join(f"{net} {route.length:.1f}" for net, route in sorted(routing.items())))
    print("loss in deg per fF, measured here and used, against design review L4's: " + ", ".join(
        f"{term} {measured[term]:.3f} against {SENSITIVITY[term]:.3f}" for term in probes))
    print(f"phase margin at ff and -40 C: schematic {schematic:.2f} deg, estimated {estimated:.2f} deg, "
          f"schematic with the capacitance added {simulated:.2f} deg ({estimated - simulated:+.2f} deg)")
    if not agrees(estimated, simulated):
        raise CheckError(f"the estimate {estimated:.2f} deg lies more than {AGREEMENT_DEG:g} deg from the "
                         f"loop bench with the same capacitance added, {simulated:.2f} deg")
    if not verdict(estimated):
        raise CheckError(f"the estimated phase margin {estimated:.2f} deg lies under the goal of "
                         f"{GOAL_DEG:g} deg")
    print(f"CHECK PASS: the estimate meets the goal of {GOAL_DEG:g} deg")
