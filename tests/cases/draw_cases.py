"""Planted layouts for the own layout checks, drawn into a build folder at test time."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, METAL1_TEXT, METAL2, PSD, METAL5, TOPMETAL2 = (
    (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (10, 0), (14, 0), (67, 0), (134, 0))
VIA2, METAL3, METAL3_TEXT = (29, 0), (30, 0), (30, 25)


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


def wide_pair(out, name, layer, width, run, space):
    """Two wide lines side by side."""
    drawing = Drawing(name)
    drawing.box(layer, 0, 0, width, run)
    drawing.box(layer, width + space, 0, 2 * width + space, run)
    return drawing.write(out / f"{name}.gds")


def notch(out, name, layer, arm, run, gap):
    """One polygon shaped as a U, whose two wide arms face each other across the gap."""
    drawing = Drawing(name)
    drawing.box(layer, 0, 0, 2 * arm + gap, arm)
    drawing.box(layer, 0, arm, arm, arm + run)
    drawing.box(layer, arm + gap, arm, 2 * arm + gap, arm + run)
    return drawing.write(out / f"{name}.gds")


def hook(out, name, layer, width, run, gap, finger=0.2):
    """A wide line whose own thin finger turns back beside it."""
    drawing = Drawing(name)
    drawing.box(layer, 0, 0, width, run)
    drawing.box(layer, 0, run, width + gap + finger, run + finger)
    drawing.box(layer, width + gap, 0, width + gap + finger, run)
    return drawing.write(out / f"{name}.gds")


def jog(out, name, layer, width, run, spaces, neighbour=0.3):
    """A wide line whose edge steps back halfway along a thin neighbour, spaces (lower, upper) from it."""
    drawing = Drawing(name)
    lower, upper = spaces
    right = width + min(lower, upper)
    drawing.box(layer, 0, 0, right - lower, run / 2)
    drawing.box(layer, 0, run / 2, right - upper, run)
    drawing.box(layer, right, 0, right + neighbour, run)
    return drawing.write(out / f"{name}.gds")


def steps(out, name, layer, width, spaces, step=0.8, neighbour=0.3):
    """A wide line whose edge steps back and forth every `step` um along a thin neighbour, at the given spaces."""
    drawing = Drawing(name)
    right = width + min(spaces)
    for index, space in enumerate(spaces):
        drawing.box(layer, 0, index * step, right - space, (index + 1) * step)
    drawing.box(layer, right, 0, right + neighbour, len(spaces) * step)
    return drawing.write(out / f"{name}.gds")


def thin_pieces(out, name, layer, width, run, space, neighbour=0.3):
    """A wide line beside a thin line drawn in short overlapping pieces."""
    drawing = Drawing(name)
    drawing.box(layer, 0, 0, width, run)
    start = 0.0
    while start < run:
        drawing.box(layer, width + space, start, width + space + neighbour, min(run, start + 0.6))
        start += 0.5
    return drawing.write(out / f"{name}.gds")


def pieces(out, name, layer, width, run, space, neighbour=0.3):
    """A wide line drawn as three overlapping boxes beside a thin line."""
    drawing = Drawing(name)
    for start in (0.0, run / 3 - 0.1, 2 * run / 3 - 0.1):
        drawing.box(layer, 0, start, width, min(run, start + run / 3 + 0.2))
    drawing.box(layer, width + space, 0, width + space + neighbour, run)
    return drawing.write(out / f"{name}.gds")


# Folding nodes: two Metal2 lines, each tied through Via2 to a labelled Metal3 pad

def folding_lines(out, name, space, run=3.0, shield=False):
    """F1 and F2 side by side on Metal2, space apart over run, with a VDD line between them if asked."""
    drawing = Drawing(name)
    nets = [("F1", 0.0), ("F2", 0.26 + space)]
    if shield:
        nets.append(("VDD", 0.26 + (space - 0.26) / 2))
    for net, x in nets:
        drawing.box(METAL2, x, 0, x + 0.26, run)
        drawing.box(VIA2, x + 0.03, run - 0.23, x + 0.23, run - 0.03)
        drawing.box(METAL3, x, run - 0.5, x + 0.26, run + 0.5)
        drawing.text(METAL3_TEXT, net, x + 0.13, run)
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
        # Two wide lines facing each other, and one wide polygon facing itself across a notch
        "m1_e_pair_inside": wide_pair(out, "m1_e_pair_inside", METAL1, 0.5, 3.0, 0.221),
        "m1_e_pair_outside": wide_pair(out, "m1_e_pair_outside", METAL1, 0.5, 3.0, 0.219),
        "m2_e_pair_inside": wide_pair(out, "m2_e_pair_inside", METAL2, 0.5, 3.0, 0.241),
        "m2_e_pair_outside": wide_pair(out, "m2_e_pair_outside", METAL2, 0.5, 3.0, 0.239),
        "m5_e_pair_inside": wide_pair(out, "m5_e_pair_inside", METAL5, 0.5, 3.0, 0.241),
        "m5_e_pair_outside": wide_pair(out, "m5_e_pair_outside", METAL5, 0.5, 3.0, 0.239),
        "m1_e_notch_inside": notch(out, "m1_e_notch_inside", METAL1, 0.5, 3.0, 0.221),
        "m1_e_notch_outside": notch(out, "m1_e_notch_outside", METAL1, 0.5, 3.0, 0.219),
        "m2_e_notch_inside": notch(out, "m2_e_notch_inside", METAL2, 0.5, 3.0, 0.241),
        "m2_e_notch_outside": notch(out, "m2_e_notch_outside", METAL2, 0.5, 3.0, 0.239),
        "m5_e_notch_inside": notch(out, "m5_e_notch_inside", METAL5, 0.5, 3.0, 0.241),
        "m5_e_notch_outside": notch(out, "m5_e_notch_outside", METAL5, 0.5, 3.0, 0.239),
        "m5_f_pair_inside": wide_pair(out, "m5_f_pair_inside", METAL5, 11.0, 11.0, 0.61),
        "m5_f_pair_outside": wide_pair(out, "m5_f_pair_outside", METAL5, 11.0, 11.0, 0.59),
        "tm2_pair_inside": wide_pair(out, "tm2_pair_inside", TOPMETAL2, 5.1, 50.1, 5.01),
        "tm2_pair_outside": wide_pair(out, "tm2_pair_outside", TOPMETAL2, 5.1, 50.1, 4.99),
        "m1_e_hook_inside": hook(out, "m1_e_hook_inside", METAL1, 0.5, 3.0, 0.221),
        "m1_e_hook_outside": hook(out, "m1_e_hook_outside", METAL1, 0.5, 3.0, 0.219),
        "m1_e_jog_outside": jog(out, "m1_e_jog_outside", METAL1, 0.5, 3.0, (0.23, 0.219)),
        "m1_e_jog_inside": jog(out, "m1_e_jog_inside", METAL1, 0.5, 3.0, (0.23, 0.221)),
        "m2_e_pieces_outside": pieces(out, "m2_e_pieces_outside", METAL2, 0.5, 3.0, 0.239),
        "m1_e_thin_pieces_outside": thin_pieces(out, "m1_e_thin_pieces_outside", METAL1, 0.5, 3.0, 0.219),
        # Three stretches of 0.8 um, none long enough alone, that run on across 5 nm steps
        "m1_e_steps_outside": steps(out, "m1_e_steps_outside", METAL1, 0.5, (0.219, 0.214, 0.219)),
        "m1_e_steps_inside": steps(out, "m1_e_steps_inside", METAL1, 0.5, (0.226, 0.221, 0.226)),
        # The probes that found the blind spots, as they were drawn
        "probe_m1_pair": wide_pair(out, "probe_m1_pair", METAL1, 0.5, 3.0, 0.20),
        "probe_m5_f_pair": wide_pair(out, "probe_m5_f_pair", METAL5, 11.0, 11.0, 0.5),
        "probe_m1_notch": notch(out, "probe_m1_notch", METAL1, 0.5, 3.0, 0.20),
        "folding_close": folding_lines(out, "folding_close", 0.675),
        "folding_track": folding_lines(out, "folding_track", 0.68),
        "folding_shielded": folding_lines(out, "folding_shielded", 0.68, shield=True),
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
