"""Planted layouts for the own layout checks, drawn into a build folder at test time."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, METAL1_TEXT, METAL2, PSD, TOPMETAL2 = (
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (10, 0), (14, 0), (134, 0))


class Drawing:
    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        """A box in um."""
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def text(self, layer, string, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(string, db.DTrans(db.DVector(x, y))))

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box(CONT, x1 + 0.07, y1 + 0.07, x1 + 0.23, y1 + 0.23)

    def write(self, path):
        self.layout.write(str(path))
        return path


# LU.b: N+ active beside one tie at x 0 to 1 um

def lu_b(out, name, reaches):
    """N+ boxes whose far ends lie at the given signed distances (um) from the tie's edges."""
    drawing = Drawing(name)
    drawing.tie(0, 0, 1, 1)
    for reach in reaches:
        if reach > 0:
            drawing.box(ACTIV, 5, 0, 1 + reach, 1)
        else:
            drawing.box(ACTIV, reach, 0, -4, 1)
    return drawing.write(out / f"{name}.gds")


# Wide metal: a wide line with neighbours at the given spaces (um) on either side

def wide(out, name, layer, width, run, spaces, neighbour=0.3):
    drawing = Drawing(name)
    drawing.box(layer, 0, 0, width, run)
    left, right = spaces
    if left is not None:
        drawing.box(layer, -left - neighbour, 0, -left, run)
    if right is not None:
        drawing.box(layer, width + right, 0, width + right + neighbour, run)
    return drawing.write(out / f"{name}.gds")


# Guard ring: a small pair with two units per device and a dummy at each end

def ring(out, name, spaces=(1.2, 1.2, 1.2, 1.2), gap=False, drawn=True, pair=True, fingers=4,
         label="VSS", contacts=True):
    """spaces are left, bottom, right, top from the pair's active to the ring, in um."""
    drawing = Drawing("fc_pair")
    gates = ["TAIL"] + ["INP", "INN", "INN", "INP", "INN"][:fingers] + ["TAIL"]
    length = 1.0 * len(gates) + 0.4
    if pair:
        drawing.box(ACTIV, 0, 0, length, 2)
        for index, net in enumerate(gates):
            x = 0.4 + index * 1.0
            drawing.box(GATPOLY, x, -0.3, x + 0.5, 3.0)
            drawing.box(CONT, x + 0.17, 2.7, x + 0.33, 2.86)
            drawing.box(METAL1, x + 0.12, 2.65, x + 0.38, 2.91)
            drawing.text(METAL1_TEXT, net, x + 0.25, 2.78)
    if drawn:
        left, bottom, right, top = spaces
        x1, y1, x2, y2 = -left, -bottom, length + right, 2 + top
        width = 0.34
        sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                 (x1 - width, y1, x1, y2)]
        if gap:
            middle = (y1 + y2) / 2
            sides += [(x2, y1, x2 + width, middle - 0.5), (x2, middle + 0.5, x2 + width, y2)]
        else:
            sides.append((x2, y1, x2 + width, y2))
        for side in sides:
            drawing.box(ACTIV, *side)
            drawing.box(PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
            drawing.box(METAL1, *side)
            if contacts:
                cx, cy = (side[0] + side[2]) / 2, (side[1] + side[3]) / 2
                drawing.box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        if label:
            drawing.text(METAL1_TEXT, label, (x1 + x2) / 2, y1 - width / 2)
    return drawing.write(out / f"{name}.gds")


def draw_all(out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    cases = {
        "lu_b_inside": lu_b(out, "lu_b_inside", [19.9]),
        "lu_b_outside": lu_b(out, "lu_b_outside", [20.1]),
        "lu_b_two_right_worse": lu_b(out, "lu_b_two_right_worse", [-21.0, 23.0]),
        "lu_b_two_left_worse": lu_b(out, "lu_b_two_left_worse", [-23.0, 21.0]),
        "m1_e_inside": wide(out, "m1_e_inside", METAL1, 0.31, 1.1, (None, 0.221)),
        "m1_e_outside": wide(out, "m1_e_outside", METAL1, 0.31, 1.1, (None, 0.219)),
        "m1_e_not_wide": wide(out, "m1_e_not_wide", METAL1, 0.30, 1.1, (None, 0.20)),
        "m1_e_short_run": wide(out, "m1_e_short_run", METAL1, 0.31, 1.0, (None, 0.20)),
        "m1_e_two_right_worse": wide(out, "m1_e_two_right_worse", METAL1, 0.31, 1.1, (0.21, 0.20)),
        "m1_e_two_left_worse": wide(out, "m1_e_two_left_worse", METAL1, 0.31, 1.1, (0.20, 0.21)),
        "m1_f_inside": wide(out, "m1_f_inside", METAL1, 10.1, 10.1, (None, 0.61)),
        "m1_f_outside": wide(out, "m1_f_outside", METAL1, 10.1, 10.1, (None, 0.59)),
        "m2_e_inside": wide(out, "m2_e_inside", METAL2, 0.40, 1.1, (None, 0.241)),
        "m2_e_outside": wide(out, "m2_e_outside", METAL2, 0.40, 1.1, (None, 0.239)),
        "m2_e_not_wide": wide(out, "m2_e_not_wide", METAL2, 0.39, 1.1, (None, 0.21)),
        "tm2_inside": wide(out, "tm2_inside", TOPMETAL2, 5.1, 50.1, (None, 5.01), neighbour=2.0),
        "tm2_outside": wide(out, "tm2_outside", TOPMETAL2, 5.1, 50.1, (None, 4.99), neighbour=2.0),
        "ring_good": ring(out, "ring_good"),
        "ring_just_inside": ring(out, "ring_just_inside", spaces=(1.2, 1.001, 1.2, 1.2)),
        "ring_just_outside": ring(out, "ring_just_outside", spaces=(1.2, 0.999, 1.2, 1.2)),
        "ring_right_closer": ring(out, "ring_right_closer", spaces=(0.9, 1.2, 0.8, 1.2)),
        "ring_left_closer": ring(out, "ring_left_closer", spaces=(0.8, 1.2, 0.9, 1.2)),
        "ring_gap": ring(out, "ring_gap", gap=True),
        "ring_none": ring(out, "ring_none", drawn=False),
        "ring_no_pair": ring(out, "ring_no_pair", pair=False),
        "ring_extra_finger": ring(out, "ring_extra_finger", fingers=5),
        "ring_no_vss": ring(out, "ring_no_vss", label="VDD"),
        "ring_uncontacted": ring(out, "ring_uncontacted", contacts=False),
    }
    empty = Drawing("empty")
    cases["empty"] = empty.write(out / "empty.gds")
    garbled = out / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"this is not a stream of GDS records" * 3)
    cases["garbled"] = garbled
    return cases


if __name__ == "__main__":
    for name, path in draw_all(Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases")).items():
        print(name, path)
