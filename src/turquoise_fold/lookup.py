"""Interpolated look-ups in a device table, refusing any point outside it."""

from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .lut import COLUMNS, LutError, read

AXES = ["temp", "l_um", "vsb", "vds", "vgs"]
QUANTITIES = COLUMNS[6:]


class Table:
    def __init__(self, frame, name: str = "table"):
        self.name = name
        self.grids = {}
        for device, rows in frame.groupby("device"):
            axes = [np.unique(rows[axis].to_numpy(dtype=float)) for axis in AXES]
            shape = tuple(len(axis) for axis in axes)
            if int(np.prod(shape)) != len(rows):
                raise LutError(f"{name}: the {device} rows are not a full grid over {', '.join(AXES)}")
            ordered = rows.sort_values(AXES)
            values = ordered[QUANTITIES].to_numpy(dtype=float).reshape(shape + (len(QUANTITIES),))
            self.grids[device] = (axes, RegularGridInterpolator(axes, values, method="linear", bounds_error=True))

    @classmethod
    def load(cls, path) -> "Table":
        return cls(read(path), Path(path).name)

    def _grid(self, device: str):
        try:
            return self.grids[device]
        except KeyError:
            raise LutError(f"{self.name} has no {device}") from None

    def _check(self, device: str, point: dict) -> None:
        axes, _ = self._grid(device)
        for name, axis in zip(AXES, axes):
            value = point[name]
            if not np.isfinite(value) or value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
                raise LutError(f"{name} = {value} lies outside the {device} table ({axis[0]:g} to {axis[-1]:g})")

    def at_vgs(self, device: str, quantity: str, l_um: float, vgs: float, vds: float, vsb: float,
               temp: float) -> float:
        if quantity not in QUANTITIES:
            raise LutError(f"{quantity} is not a quantity of the table")
        return self.point(device, l_um, vgs, vds, vsb, temp)[quantity]

    def vgs_for(self, device: str, gm_id: float, l_um: float, vds: float, vsb: float, temp: float) -> float:
        """VGS on the strong-inversion side of the gm/ID peak that gives the target gm/ID."""
        vgs, curve = self._curve(device, "gm_id", l_um, vds, vsb, temp)
        peak = int(np.argmax(curve))
        branch, voltages = curve[peak:], vgs[peak:]
        if not np.all(np.diff(branch) < 0):
            raise LutError(f"gm/ID of {device} does not fall steadily above its peak at L = {l_um} um")
        if not branch[-1] <= gm_id <= branch[0]:
            raise LutError(f"gm/ID = {gm_id} lies outside the {device} table "
                           f"({branch[-1]:.2f} to {branch[0]:.2f} at L = {l_um} um, VDS = {vds} V)")
        return float(np.interp(gm_id, branch[::-1], voltages[::-1]))

    def at_gm_id(self, device: str, quantity: str, gm_id: float, l_um: float, vds: float, vsb: float,
                 temp: float) -> float:
        vgs = self.vgs_for(device, gm_id, l_um, vds, vsb, temp)
        return self.at_vgs(device, quantity, l_um, vgs, vds, vsb, temp)

    def vgs_at_current(self, device: str, id_w: float, l_um: float, vds: float, vsb: float, temp: float) -> float:
        """VGS that draws id_w per um of width, interpolated in log(ID)."""
        vgs, curve = self._curve(device, "id_w", l_um, vds, vsb, temp)
        falling = np.nonzero(np.diff(curve) <= 0)[0]
        start = int(falling[-1]) + 1 if len(falling) else 0
        branch, voltages = curve[start:], vgs[start:]
        if not np.isfinite(id_w) or not branch[0] <= id_w <= branch[-1]:
            raise LutError(f"ID/W = {id_w:.3g} A/um lies outside the {device} table "
                           f"({branch[0]:.3g} to {branch[-1]:.3g} at L = {l_um} um, VDS = {vds:.3f} V, VSB = {vsb:.3f} V)")
        return float(np.interp(np.log(id_w), np.log(branch), voltages))

    def at_current(self, device: str, quantity: str, id_w: float, l_um: float, vds: float, vsb: float,
                   temp: float) -> float:
        vgs = self.vgs_at_current(device, id_w, l_um, vds, vsb, temp)
        return self.at_vgs(device, quantity, l_um, vgs, vds, vsb, temp)


    def point(self, device: str, l_um: float, vgs: float, vds: float, vsb: float, temp: float) -> dict:
        """Every quantity of the table at one bias point."""
        values = {"temp": temp, "l_um": l_um, "vsb": vsb, "vds": vds, "vgs": vgs}
        self._check(device, values)
        _, interpolator = self._grid(device)
        found = interpolator([[values[a] for a in AXES]])[0]
        return dict(zip(QUANTITIES, (float(value) for value in found)))

    def _curve(self, device: str, quantity: str, l_um: float, vds: float, vsb: float, temp: float):
        """A quantity over the table's VGS axis at one L, VDS, VSB and temperature."""
        axes, interpolator = self._grid(device)
        self._check(device, {"temp": temp, "l_um": l_um, "vsb": vsb, "vds": vds, "vgs": axes[-1][0]})
        vgs = axes[-1]
        where = np.column_stack([np.full_like(vgs, temp), np.full_like(vgs, l_um), np.full_like(vgs, vsb),
                                 np.full_like(vgs, vds), vgs])
        return vgs, interpolator(where)[:, QUANTITIES.index(quantity)]
