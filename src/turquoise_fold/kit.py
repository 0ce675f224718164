"""Process kits that turquoise-fold can size and draw for."""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class DeviceType:
    name: str          # kit model name
    polarity: str      # "n" or "p"
    min_l_um: float
    min_w_um: float


@dataclass(frozen=True)
class Kit:
    name: str
    devices: dict

    @property
    def root(self) -> Path:
        if not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set")
        root = Path(os.environ["PDK_ROOT"]) / self.name
        if not root.is_dir():
            raise KitError(f"{self.name} is not installed under PDK_ROOT")
        return root

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    def device(self, name: str) -> DeviceType:
        try:
            return self.devices[name]
        except KeyError:
            known = ", ".join(sorted(self.devices))
            raise KitError(f"device '{name}' is not a device of {self.name} (known: {known})") from None


KITS = {
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        devices={
            # Gat.a3 and Gat.a4 of the SG13G2 layout rules; Act.a for the width.
            "sg13_hv_nmos": DeviceType("sg13_hv_nmos", "n", 0.45, 0.15),
            "sg13_hv_pmos": DeviceType("sg13_hv_pmos", "p", 0.40, 0.15),
        },
    ),
}


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"kit '{name}' is not supported (supported: {', '.join(KITS)})") from None
