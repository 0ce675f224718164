"""Interpolated look-ups in a device table, refusing any point outside it."""

from pathlib import Path

import numpy as np

from .lut import AXES, TABLE_QUANTITIES, LutError, read

QUANTITIES = TABLE_QUANTITIES

# Quantities that change by decades over the grid are interpolated as logarithms.
LOGARITHMIC = {"id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cgdol_w", "cjd_w", "sid_w", "sfl_w"}

# Below this ID/W (A/um) the swept currents are numerical noise, and gm/ID and gm/gds with them.
ID_FLOOR = 1e-12

# Grid points on each side of a point that the cubics along VDS and VGS are fitted to
WINDOW = 2

LINEAR_AXES = ("temp", "l_um", "w_um", "vsb")


class Table:
    """Linear in temperature, L, 1/W and VSB, a monotone cubic (PCHIP) along VDS and VGS."""

    def __init__(self, arrays: dict, name: str = "table"):
        self.name = name
        self.axes = [np.asarray(arrays[f"axis.{axis}"], dtype=float) for axis in AXES]
        for axis_name, axis in zip(AXES, self.axes):
            if len(axis) == 0 or np.any(np.diff(axis) <= 0):
                raise LutError(f"{name}: the {axis_name} axis does not rise steadily")
        self.logarithmic = np.array([quantity in LOGARITHMIC for quantity in QUANTITIES])
        # The narrow-width effect goes with 1/W, so widths are interpolated in 1/W.
        self.inverse_width = 1.0 / self.axes[AXES.index("w_um")]
        self.values = {}
        for device in arrays["devices"]:
            layers = []
            for quantity, logarithmic in zip(QUANTITIES, self.logarithmic):
                # Logarithms are taken before the cast to float32, which the noise densities would underflow
                values = np.asarray(arrays[f"{device}.{quantity}"], dtype=np.float64)
                if logarithmic:
                    if not np.all(values > 0):
                        raise LutError(f"{name}: {quantity} of {device} is not positive everywhere")
                    values = np.log(values)
                layers.append(values.astype(np.float32))
            self.values[str(device)] = np.stack(layers, axis=-1)

    @classmethod
    def load(cls, path) -> "Table":
        return cls(read(path), Path(path).name)

    def _values(self, device: str) -> np.ndarray:
        try:
            return self.values[device]
        except KeyError:
            raise LutError(f"{self.name} has no {device}") from None

    def _check(self, device: str, point: dict) -> None:
        self._values(device)
        for name, axis in zip(AXES, self.axes):
            value = point[name]
            if not np.isfinite(value) or value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
                raise LutError(f"{name} = {value} lies outside the {device} table ({axis[0]:g} to {axis[-1]:g})")

    def _rows(self, device: str, l_um: float, w_um: float, vds: float, vsb: float, temp: float,
              gates: slice) -> np.ndarray:
        """Rows at the VGS grid points of a slice, in log form where logarithmic, at the given VDS."""
        values = self._values(device)
        vds_axis = self.axes[AXES.index("vds")]
        drains = _window(vds_axis, vds)
        parts = [_linear(self.axes[0], temp), _linear(self.axes[1], l_um),
                 _linear(self.inverse_width, 1.0 / w_um, descending=True), _linear(self.axes[3], vsb)]
        weights = np.einsum("a,b,c,d->abcd", *(weight for _, weight in parts))
        block = values[parts[0][0], parts[1][0], parts[2][0], parts[3][0], drains, gates]
        block = np.tensordot(weights, block, axes=4)
        return _pchip(vds_axis[drains], block, vds)

    def _natural(self, rows: np.ndarray) -> np.ndarray:
        return np.where(self.logarithmic, np.exp(rows), rows)

    def point(self, device: str, l_um: float, w_um: float, vgs: float, vds: float, vsb: float,
              temp: float) -> dict:
        """Every quantity of the table at one bias point."""
        self._check(device, {"temp": temp, "l_um": l_um, "w_um": w_um, "vsb": vsb, "vds": vds, "vgs": vgs})
        vgs_axis = self.axes[-1]
        gates = _window(vgs_axis, vgs)
        rows = self._rows(device, l_um, w_um, vds, vsb, temp, gates)
        found = self._natural(_pchip(vgs_axis[gates], rows, vgs))
        return dict(zip(QUANTITIES, (float(value) for value in found)))

    def at_vgs(self, device: str, quantity: str, l_um: float, w_um: float, vgs: float, vds: float, vsb: float,
               temp: float) -> float:
        if quantity not in QUANTITIES:
            raise LutError(f"{quantity} is not a quantity of the table")
        return self.point(device, l_um, w_um, vgs, vds, vsb, temp)[quantity]

    def _curve(self, device: str, l_um: float, w_um: float, vds: float, vsb: float, temp: float) -> tuple:
        """The table's VGS axis and every quantity along it, in log form where logarithmic."""
        axis = self.axes[-1]
        self._check(device, {"temp": temp, "l_um": l_um, "w_um": w_um, "vsb": vsb, "vds": vds, "vgs": axis[0]})
        return axis, self._rows(device, l_um, w_um, vds, vsb, temp, slice(None))

    def vgs_at_current(self, device: str, id_w: float, l_um: float, w_um: float, vds: float, vsb: float,
                       temp: float) -> float:
        """VGS that draws id_w per um of width, on the rising part of the curve above the noise floor."""
        vgs, rows = self._curve(device, l_um, w_um, vds, vsb, temp)
        current = rows[:, QUANTITIES.index("id_w")]
        # The branch starts after the last point below the floor and at the last point where the curve turns up.
        starts = [0] + list(np.nonzero(current < np.log(ID_FLOOR))[0] + 1) + list(np.nonzero(np.diff(current) <= 0)[0] + 1)
        start = int(max(starts))
        branch, voltages = current[start:], vgs[start:]
        where = f"at L = {l_um} um, W = {w_um} um, VDS = {vds:.3f} V, VSB = {vsb:.3f} V"
        if not np.isfinite(id_w) or id_w <= 0 or len(branch) < 2 or not branch[0] <= np.log(id_w) <= branch[-1]:
            span = f"{np.exp(branch[0]):.3g} to {np.exp(branch[-1]):.3g}" if len(branch) else "nothing"
            raise LutError(f"ID/W = {id_w:.3g} A/um lies outside the {device} table ({span} {where})")
        return _invert(voltages, branch, float(np.log(id_w)))

    def at_current(self, device: str, quantity: str, id_w: float, l_um: float, w_um: float, vds: float,
                   vsb: float, temp: float) -> float:
        vgs = self.vgs_at_current(device, id_w, l_um, w_um, vds, vsb, temp)
        return self.at_vgs(device, quantity, l_um, w_um, vgs, vds, vsb, temp)

    def gm_id_ceiling(self, device: str, l_um: float, w_um: float, vds: float, vsb: float, temp: float) -> float:
        """gm/ID where gm/ID x fT has fallen to half its peak on the weak-inversion side.

        Past it fT falls faster than gm/ID rises, and a pair pushed there loads the folding nodes for little gm.
        """
        vgs, rows = self._curve(device, l_um, w_um, vds, vsb, temp)
        valid = rows[:, QUANTITIES.index("id_w")] >= np.log(ID_FLOOR)
        if not np.any(valid):
            raise LutError(f"{device} carries no current above the floor at L = {l_um} um")
        natural = self._natural(rows[valid])
        gm_id = natural[:, QUANTITIES.index("gm_id")]
        product = gm_id * natural[:, QUANTITIES.index("ft")]
        peak = int(np.argmax(product))
        below = np.nonzero(product[:peak] < product[peak] / 2)[0]
        if not len(below):
            raise LutError(f"gm/ID x fT of {device} does not fall to half its peak within the table at L = {l_um} um")
        first = int(below[-1])
        # Linear between the two grid points that straddle half the peak
        fraction = (product[peak] / 2 - product[first]) / (product[first + 1] - product[first])
        return float(gm_id[first] + fraction * (gm_id[first + 1] - gm_id[first]))

    def vgs_for(self, device: str, gm_id: float, l_um: float, w_um: float, vds: float, vsb: float,
                temp: float) -> float:
        """VGS on the strong-inversion side of the gm/ID peak that gives the target gm/ID."""
        vgs, rows = self._curve(device, l_um, w_um, vds, vsb, temp)
        valid = rows[:, QUANTITIES.index("id_w")] >= np.log(ID_FLOOR)
        if not np.any(valid):
            raise LutError(f"{device} carries no current above the floor at L = {l_um} um")
        vgs, curve = vgs[valid], rows[valid, QUANTITIES.index("gm_id")]
        peak = int(np.argmax(curve))
        branch, voltages = curve[peak:], vgs[peak:]
        if len(branch) < 2 or not np.all(np.diff(branch) < 0):
            raise LutError(f"gm/ID of {device} does not fall steadily above its peak at L = {l_um} um")
        if not np.isfinite(gm_id) or gm_id <= 0 or not branch[-1] <= np.log(gm_id) <= branch[0]:
            raise LutError(f"gm/ID = {gm_id} lies outside the {device} table ({np.exp(branch[-1]):.2f} to "
                           f"{np.exp(branch[0]):.2f} at L = {l_um} um, W = {w_um} um, VDS = {vds} V)")
        return _invert(voltages, -branch, -float(np.log(gm_id)))

    def at_gm_id(self, device: str, quantity: str, gm_id: float, l_um: float, w_um: float, vds: float, vsb: float,
                 temp: float) -> float:
        vgs = self.vgs_for(device, gm_id, l_um, w_um, vds, vsb, temp)
        return self.at_vgs(device, quantity, l_um, w_um, vgs, vds, vsb, temp)


def _linear(axis: np.ndarray, value: float, descending: bool = False) -> tuple:
    """The slice of grid points that a linear interpolation at value takes from an axis, and their weights.

    A descending axis is one whose values fall with the index, as 1/W does over the width axis.
    """
    if descending:
        chosen, weights = _linear(axis[::-1], value)
        last = len(axis) - 1
        return slice(last - chosen.stop + 1, last - chosen.start + 1), weights[::-1].copy()
    if len(axis) == 1:
        return slice(0, 1), np.ones(1)
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    if fraction <= 1e-12:
        return slice(index, index + 1), np.ones(1)
    if fraction >= 1 - 1e-12:
        return slice(index + 1, index + 2), np.ones(1)
    return slice(index, index + 2), np.array([1.0 - fraction, fraction])


def _window(axis: np.ndarray, value: float) -> slice:
    """The grid points of an axis around a value, at least two, as a slice."""
    index = int(np.searchsorted(axis, value))
    start, stop = max(0, index - WINDOW), min(len(axis), index + WINDOW)
    if stop - start < 2:
        start, stop = (len(axis) - 2, len(axis)) if index >= len(axis) else (0, 2)
    return slice(start, stop)


def _inner_slope(h_left: float, h_right: float, left: np.ndarray, right: np.ndarray) -> np.ndarray:
    """PCHIP derivative between two secants: their weighted harmonic mean, or zero where they differ in sign."""
    w1, w2 = 2 * h_right + h_left, h_right + 2 * h_left
    product = left * right
    agree = product > 0
    return np.where(agree, (w1 + w2) * product / (w1 * right + w2 * left + ~agree), 0.0)


def _end_slope(h0: float, h1: float, m0: np.ndarray, m1: np.ndarray) -> np.ndarray:
    """PCHIP derivative at the first point, from its secant m0 and the next one m1 (scipy's end rule)."""
    slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    slope = np.where(np.sign(slope) != np.sign(m0), 0.0, slope)
    return np.where((np.sign(m0) != np.sign(m1)) & (np.abs(slope) > 3 * np.abs(m0)), 3 * m0, slope)


def _interval(x: np.ndarray, y: np.ndarray, index: int) -> tuple:
    """The ends, values and PCHIP derivatives of one interval of the points, along the first axis of y."""
    h = np.diff(x)
    secants = np.diff(y, axis=0) / h.reshape((-1,) + (1,) * (y.ndim - 1))
    if len(x) == 2:
        return x[0], x[1], y[0], y[1], secants[0], secants[0]
    slopes = []
    for point in (index, index + 1):
        if point == 0:
            slopes.append(_end_slope(h[0], h[1], secants[0], secants[1]))
        elif point == len(x) - 1:
            slopes.append(_end_slope(h[-1], h[-2], secants[-1], secants[-2]))
        else:
            slopes.append(_inner_slope(h[point - 1], h[point], secants[point - 1], secants[point]))
    return x[index], x[index + 1], y[index], y[index + 1], slopes[0], slopes[1]


def _hermite(x0, x1, y0, y1, d0, d1, x):
    h = x1 - x0
    t = (x - x0) / h
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y0 + (t ** 3 - 2 * t ** 2 + t) * h * d0
            + (-2 * t ** 3 + 3 * t ** 2) * y1 + (t ** 3 - t ** 2) * h * d1)


def _pchip(x: np.ndarray, y: np.ndarray, at: float) -> np.ndarray:
    """The monotone cubic through the points, along the first axis of y, at one value."""
    index = int(np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2))
    return _hermite(*_interval(x, y, index), at)


def _invert(voltages: np.ndarray, rising: np.ndarray, target: float) -> float:
    """The voltage at which the monotone cubic through a rising curve reaches the target."""
    index = int(np.searchsorted(rising, target))
    if index == 0:
        return float(voltages[0])
    if rising[index - 1] == target:
        return float(voltages[index - 1])
    near = slice(max(0, index - 2), min(len(voltages), index + 2))
    args = _interval(voltages[near], rising[near], index - 1 - near.start)
    low, high = float(args[0]), float(args[1])
    args = tuple(float(value) for value in args)
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _hermite(*args, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
