"""The operating-point solver: each device's state from the device tables, and the widths that give it."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .design import GRID_NM
from .lookup import Table
from .lut import CORNERS, LutError


class SizingError(ValueError):
    pass


class UnreachableDiode(SizingError):
    """A bias diode that no length of the tables lets reach its VGS above the unit floor."""


def settle(step, start: float, what: str, condition, damping: float = 0.5, floor: float | None = None,
           tolerance: float = 1e-6) -> float:
    """The fixed point of x = step(x); a value that does not settle is an error, never a result."""
    value = start
    for _ in range(80):
        new = step(value)
        if abs(new - value) < tolerance:
            return new
        value += damping * (new - value)
        if floor is not None:
            value = max(floor, value)
    raise SizingError(f"{what} did not settle at {condition[0]} and {condition[1]:g} C")


def two_counts(step, start: float, what: str, condition, tolerance: float = 1e-4) -> float:
    """The wider of two widths that the steps swing between, each asked for at the other's unit count.

    Where the unit count changes with the width, the narrow width's units are too wide for the pinned gm/ID and
    the wide width's too narrow, so no width holds the pin exactly. The wider one keeps at least the current
    density asked. Any other failure to settle is an error.
    """
    value = start
    for _ in range(80):
        value = step(value)
    first = step(value)
    second = step(first)
    if abs(second - value) < tolerance and abs(first - value) >= tolerance:
        return max(value, first)
    raise SizingError(f"{what} did not settle at {condition[0]} and {condition[1]:g} C")


def least(values: dict) -> tuple:
    """The key and value of the smallest entry; ties go to the first."""
    if not values:
        raise SizingError("nothing to pick the least of")
    key = min(values, key=lambda k: values[k])
    return key, values[key]


def greatest(values: dict) -> tuple:
    """The key and value of the largest entry; ties go to the first."""
    if not values:
        raise SizingError("nothing to pick the greatest of")
    key = max(values, key=lambda k: values[k])
    return key, values[key]


def least_room(vgs: dict, windows: dict) -> tuple:
    """The condition whose VGS lies closest to, or furthest beyond, an end of its window, and that room."""
    return least({c: min(vgs[c] - low, high - vgs[c]) for c, (low, high) in windows.items()})


def load_tables(folder: Path) -> dict:
    tables = {}
    for corner in CORNERS:
        path = Path(folder) / f"{corner}.npz"
        if path.is_file():
            tables[corner] = Table.load(path)
    if not tables:
        raise SizingError(f"no device tables in {folder}; run turquoise-fold lut first")
    return tables


@dataclass
class Device:
    name: str
    l_um: float
    w_um: float = 0.0
    units: int = 1

    @property
    def unit_um(self) -> float:
        return self.w_um / self.units


@dataclass
class Bias:
    """Node voltages and every device's state at one corner and temperature."""
    corner: str
    temp: float
    nodes: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)


class Solver:
    """Devices at their currents and voltages from the tables, at every corner and temperature that they hold.

    A block's sizing gives each device its L and the table it is read from (table_model), and decides in
    plan_units how a width is drawn in units.
    """
    # Told each step as it starts, where set
    progress = None

    def __init__(self, tables: dict, table_model, min_unit_um: float, max_unit_um: float):
        self.tables = tables
        self.table_model = table_model
        self.min_unit_um, self.max_unit_um = min_unit_um, max_unit_um
        first = next(iter(tables.values()))
        self.lengths = [float(length) for length in first.axes[1]]
        self.temps = [float(temp) for temp in first.axes[0]]
        self.conditions = [(corner, temp) for corner in tables for temp in self.temps]
        self.devices = {}

    def step(self, text: str) -> None:
        if self.progress:
            self.progress(f"size: {text}")

    # Units: every width that the sizing sets is one that the layout can draw

    def plan_units(self, name: str, width: float) -> dict:
        """Unit counts of the device and its matched group for a reference width."""
        raise NotImplementedError

    def unit_width(self, name: str, width: float) -> float:
        """The unit width that a reference width is drawn at, not below the floor."""
        counts = self.plan_units(name, width)
        return max(self.min_unit_um, width / counts[name])

    def set_width(self, name: str, width: float, round_up: bool = False) -> None:
        """Set a reference to a drawable width, and its group's members to the same unit."""
        counts = self.plan_units(name, width)
        unit_nm = max(self.min_unit_um * 1000, width * 1000 / counts[name]) / GRID_NM
        unit_nm = (math.ceil(unit_nm - 1e-9) if round_up else round(unit_nm)) * GRID_NM
        for member, count in counts.items():
            device = self.devices[member]
            device.units, device.w_um = count, count * unit_nm / 1000

    # One device at a current, VDS and VSB

    def state(self, condition, name: str, current: float, vds: float, vsb: float) -> dict:
        corner, temp = condition
        device = self.devices[name]
        if vds < 0.1 or vsb < 0:
            raise SizingError(f"{name} would sit at VDS = {vds:.3f} V, VSB = {vsb:.3f} V at {corner} and {temp:g} C, "
                              "outside the tables")
        table = self.tables[corner]
        try:
            vgs = table.vgs_at_current(self.table_model(name), current / device.w_um, device.l_um, device.unit_um,
                                       vds, vsb, temp)
            found = table.point(self.table_model(name), device.l_um, device.unit_um, vgs, vds, vsb, temp)
        except LutError as error:
            raise SizingError(f"{name} at {corner} and {temp:g} C: {error}") from None
        found.update(vgs=vgs, vds=vds, vsb=vsb, id=current, gm=found["gm_id"] * current,
                     gds=found["gm_id"] * current / found["gm_gds"])
        return found

    def diode(self, condition, name: str, current: float) -> dict:
        vgs = settle(lambda v: self.state(condition, name, current, v, 0.0)["vgs"], 1.0,
                     f"the diode {name}", condition, damping=1.0)
        return self.state(condition, name, current, vgs, 0.0)

    def current(self, condition, name: str, vgs: float, vds: float, vsb: float) -> float:
        """Drain current of a device at a bias, as the mirrors copy it."""
        corner, temp = condition
        device = self.devices[name]
        try:
            id_w = self.tables[corner].at_vgs(self.table_model(name), "id_w", device.l_um, device.unit_um, vgs, vds,
                                              vsb, temp)
        except LutError as error:
            raise SizingError(f"{name} at {corner} and {temp:g} C: {error}") from None
        return id_w * device.w_um

    def mirrored_diode(self, condition, diode: str, source: str, source_vgs: float, source_vds) -> tuple:
        """VGS of a diode that carries the current of a mirror output, whose VDS follows the diode's VGS."""
        def step(vgs):
            current = self.current(condition, source, source_vgs, source_vds(vgs), 0.0)
            return self.state(condition, diode, current, vgs, 0.0)["vgs"]

        vgs = settle(step, 1.0, f"the diode {diode} on {source}", condition, damping=1.0)
        return vgs, self.current(condition, source, source_vgs, source_vds(vgs), 0.0)

    def width_at(self, condition, name: str, current: float, gm_id: float, vds: float, vsb: float) -> float:
        """The width at which the device, drawn in its units, has the given gm/ID at its current."""
        corner, temp = condition
        device = self.devices[name]
        table = self.tables[corner]

        def width(guess: float) -> float:
            try:
                id_w = table.at_gm_id(self.table_model(name), "id_w", gm_id, device.l_um,
                                      self.unit_width(name, guess), vds, vsb, temp)
            except LutError as error:
                raise SizingError(f"{name}: {error}") from None
            return current / id_w

        start = width(self.max_unit_um)
        try:
            return settle(width, start, f"the width of {name}", condition, damping=1.0, tolerance=1e-4)
        except SizingError:
            return two_counts(width, start, f"the width of {name}", condition)

    def size_diode(self, name: str, line, windows: dict, shortest: float) -> None:
        """The bias diode at the shortest L of the tables from shortest up at which a drawable width reaches every
        lower bound.

        line(condition) gives the diode's VGS in the network. It sits on the lower bound at the worst condition,
        which leaves the output the most swing, unless that crosses an upper bound somewhere; then the diode takes
        the width with the most room to both sides.
        """
        device = self.devices[name]
        floor, ceiling = self.min_unit_um, 8 * self.max_unit_um

        lower_bounds = {c: (low, math.inf) for c, (low, _) in windows.items()}

        def room(width: float, bounds: dict = windows) -> float:
            self.set_width(name, width)
            return least_room({c: line(c) for c in bounds}, bounds)[1]

        def lowest_room(width: float) -> float:
            return room(width, lower_bounds)

        for length in [length for length in self.lengths if length >= shortest - 1e-9]:
            device.l_um = length
            if lowest_room(floor) < 0:
                continue

            # The widest width that still reaches every lower bound
            narrow, wide = floor, ceiling
            if lowest_room(wide) >= 0:
                narrow = wide
            for _ in range(30):
                middle = math.sqrt(narrow * wide)
                if lowest_room(middle) >= 0:
                    narrow = middle
                else:
                    wide = middle
            chosen = narrow
            if room(chosen) < 0:
                # Golden-section search, in log W, for the most room to both sides
                low, high = floor, narrow
                for _ in range(30):
                    first = low * (high / low) ** 0.382
                    second = low * (high / low) ** 0.618
                    if room(first) < room(second):
                        low = first
                    else:
                        high = second
                chosen = math.sqrt(low * high)
            self.set_width(name, chosen)
            return
        raise UnreachableDiode(f"{name} can't reach its VGS at any length of the tables up to {self.lengths[-1]:g} um "
                               f"without going below the unit floor of {floor} um")
