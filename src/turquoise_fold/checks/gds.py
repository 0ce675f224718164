"""Reading a GDS for the own checks, and the SG13G2 layers that they use."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_text": (8, 25),
    "metal2": (10, 0),
    "metal2_text": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
}


class CheckError(Exception):
    """The check could not decide, which counts as a failure."""


@dataclass
class Result:
    check: str
    cell: str
    status: str = "PASS"          # PASS, FAIL or NOT EXERCISED
    lines: list = field(default_factory=list)

    def fail(self, text: str) -> None:
        self.status = "FAIL"
        self.lines.append(text)

    def report(self) -> str:
        return "\n".join([f"  {line}" for line in self.lines] + [f"{self.status} {self.check} {self.cell}"])


class Gds:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
        tops = list(self.layout.top_cells())
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise CheckError(f"{path} is an empty layout")
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise CheckError(f"{path} has a database unit of {self.layout.dbu} um, not 1 nm")
        self.name = self.top.name

    def region(self, name: str) -> db.Region:
        layer = self.layout.find_layer(*LAYERS[name])
        if layer is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(layer)).merged()

    def texts(self, name: str) -> list:
        """(string, point) of every text on a layer, flattened."""
        layer = self.layout.find_layer(*LAYERS[name])
        found = []
        if layer is None:
            return found
        shapes = self.top.begin_shapes_rec(layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.trans.disp))
            shapes.next()
        return found


def um(value: float) -> str:
    return f"{value / 1000:.3f} um"


def place(point) -> str:
    return f"({point.x / 1000:.3f}, {point.y / 1000:.3f})"
