"""The design file: W, L and units of every device."""

import math
from dataclasses import dataclass, field

from . import tomlfile
from .kit import Kit, KitError, get_kit

GRID_NM = 5

# The specification's conditions, which every bench holds in its .param line: load, reference current and
# common mode. A design sized for others names them in its [conditions] table.
CONDITIONS = {"cl_pf": 1.0, "iref_ua": 10.0, "vcm_v": 1.65}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    w_nm: int
    l_nm: int
    units: int

    @property
    def unit_w_nm(self) -> int:
        return self.w_nm // self.units

    @property
    def w_um(self) -> float:
        return self.w_nm / 1000

    @property
    def l_um(self) -> float:
        return self.l_nm / 1000

    @property
    def unit_w_um(self) -> float:
        return self.unit_w_nm / 1000


@dataclass(frozen=True)
class CellPlan:
    name: str
    dummies: int


@dataclass(frozen=True)
class Design:
    kit: Kit
    devices: dict
    cells: dict
    conditions: dict = field(default_factory=lambda: dict(CONDITIONS))

    def bench_parameters(self) -> dict:
        """The conditions as the benches' parameters, in ngspice's units."""
        return {"cl": f"{self.conditions['cl_pf']:g}p", "iref": f"{self.conditions['iref_ua']:g}u",
                "vcm": f"{self.conditions['vcm_v']:g}"}

    def device(self, name: str) -> Device:
        try:
            return self.devices[name]
        except KeyError:
            raise DesignError(f"the design file has no device {name}") from None

    def cell(self, name: str) -> CellPlan:
        try:
            return self.cells[name]
        except KeyError:
            raise DesignError(f"the design file has no [cell.{name}] table") from None


def _to_nm(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{what} must be a number of um, not {value!r}")
    if value <= 0:
        raise DesignError(f"{what} must be positive, not {value}")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise DesignError(f"{what} = {value} um is off the {GRID_NM} nm grid")
    return nm


def _device(name: str, entry, kit: Kit) -> Device:
    if not isinstance(entry, dict):
        raise DesignError(f"device {name} must be a table")
    for key in ("model", "w_um", "l_um", "units"):
        if key not in entry:
            raise DesignError(f"device {name} has no {key}")
    unknown = set(entry) - {"model", "w_um", "l_um", "units"}
    if unknown:
        raise DesignError(f"device {name} has unknown keys: {', '.join(sorted(unknown))}")
    try:
        kind = kit.device(entry["model"])
    except KitError as error:
        raise DesignError(f"device {name}: {error}") from None
    w_nm = _to_nm(entry["w_um"], f"W of {name}")
    l_nm = _to_nm(entry["l_um"], f"L of {name}")
    units = entry["units"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DesignError(f"units of {name} must be a whole number of at least 1, not {units!r}")
    if w_nm % units or (w_nm // units) % GRID_NM:
        raise DesignError(f"W of {name} = {w_nm / 1000} um does not divide into {units} units on the {GRID_NM} nm grid")
    if l_nm < round(kind.min_l_um * 1000):
        raise DesignError(f"L of {name} = {l_nm / 1000} um is below the minimum of {kind.min_l_um} um for {kind.name}")
    if w_nm // units < round(kind.min_w_um * 1000):
        raise DesignError(f"unit W of {name} = {w_nm / units / 1000} um is below the minimum of {kind.min_w_um} um")
    return Device(name, kind.name, kind.polarity, w_nm, l_nm, units)


def _cell(name: str, entry) -> CellPlan:
    if not isinstance(entry, dict):
        raise DesignError(f"cell {name} must be a table")
    unknown = set(entry) - {"dummies"}
    if unknown:
        raise DesignError(f"cell {name} has unknown keys: {', '.join(sorted(unknown))}")
    dummies = entry.get("dummies")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise DesignError(f"dummies of cell {name} must be a whole number, not {dummies!r}")
    return CellPlan(name, dummies)


def load_design(path, kit_name: str | None = None) -> Design:
    data = tomlfile.read(path, "the design file", DesignError)
    file_kit = data.get("kit")
    if not isinstance(file_kit, str):
        raise DesignError(f"the design file {path} names no kit")
    if kit_name is not None and kit_name != file_kit:
        raise DesignError(f"the design file is for {file_kit}, not {kit_name}")
    try:
        kit = get_kit(file_kit)
    except KitError as error:
        raise DesignError(str(error)) from None
    entries = data.get("device")
    if not isinstance(entries, dict) or not entries:
        raise DesignError(f"the design file {path} has no [device.NAME] tables")
    devices = {name: _device(name, entry, kit) for name, entry in entries.items()}
    plans = data.get("cell", {})
    if not isinstance(plans, dict):
        raise DesignError(f"[cell] of the design file {path} must hold tables")
    cells = {name: _cell(name, entry) for name, entry in plans.items()}
    return Design(kit, devices, cells, _conditions(data.get("conditions", {}), path))


def _conditions(entry, path) -> dict:
    if not isinstance(entry, dict):
        raise DesignError(f"[conditions] of the design file {path} must be a table")
    unknown = set(entry) - set(CONDITIONS)
    if unknown:
        raise DesignError(f"[conditions] of the design file {path} has unknown keys: {', '.join(sorted(unknown))}")
    conditions = dict(CONDITIONS)
    for key, value in entry.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"conditions.{key} = {value!r} in the design file {path} is not a positive number")
        conditions[key] = float(value)
    return conditions
