"""The loop gain that the sizing reads its UGF and phase margin from, against hand calculations."""

import cmath
import math
from collections import Counter

import pytest

from turquoise_fold.design import load_design
from turquoise_fold.blocks.fc_ota.cells import PLANS, dummies
from turquoise_fold.blocks.fc_ota.predictions import NODE_DUMMIES, Loop, crossing
from turquoise_fold.blocks.fc_ota.size import named_load
from turquoise_fold.operating import SizingError

from conftest import ROOT

GM, ROUT, CL = 100e-6, 100e6, 1e-12
MIRROR_GM, MIRROR_C = 50e-6, 0.5e-12


def doublet() -> Loop:
    """A loop whose folding nodes, cascode sources, tail and INN hold no capacitance and whose devices pass on no
    feedforward current, which leaves the dominant pole at OUT and the mirror's pole with its zero at twice it."""
    cascodes = {name: (200e-6, 0.0) for name in ("Q5", "Q6", "Q7", "Q8")}
    nodes = {"OUT": (0.0, CL), "MG": (0.0, MIRROR_C), "TAIL": (2 * GM, 0.0),
             "F1": (200e-6, 0.0), "F2": (200e-6, 0.0), "S7": (200e-6, 0.0), "S8": (200e-6, 0.0)}
    passes = dict(cascodes, Q9=(MIRROR_GM, 0.0), Q10=(MIRROR_GM, 0.0))
    pair = {"gm": GM, "source": GM, "drain_gate": 0.0, "drain_source": 0.0, "tail_gate": 0.0}
    gate = {"total": 0.0, "source": 0.0, "drain": 0.0}
    return Loop(ROUT, nodes, passes, pair, gate)


def test_two_poles_and_a_zero_by_hand():
    """A(s) = gm rout / (1 + s rout CL) x (1 + s / 2 wm) / (1 + s / wm) with wm = gm9 / C(MG).

    |A| = 1 is a quadratic in w squared: with a = gm rout, t = rout CL, u = 1 / (2 wm)^2 and v = 1 / wm^2,
    t^2 v x^2 + (t^2 + v - a^2 u) x + 1 - a^2 = 0.
    """
    a, t, wm = GM * ROUT, ROUT * CL, MIRROR_GM / MIRROR_C
    u, v = 1 / (2 * wm) ** 2, 1 / wm ** 2
    b, c = t ** 2 + v - a ** 2 * u, 1 - a ** 2
    w = math.sqrt((-b + math.sqrt(b ** 2 - 4 * t ** 2 * v * c)) / (2 * t ** 2 * v))
    margin = 180 - math.degrees(math.atan(w * t) + math.atan(w / wm) - math.atan(w / (2 * wm)))
    assert 10e6 < w / (2 * math.pi) < 20e6 and 70 < margin < 80

    loop = doublet()
    s = 1j * w
    assert loop.gain(w / (2 * math.pi)) == pytest.approx(a / (1 + s * t) * (1 + s / (2 * wm)) / (1 + s / wm),
                                                         rel=1e-9)
    unity, found = crossing(loop.gain)
    assert unity == pytest.approx(w / (2 * math.pi), rel=1e-3)
    assert found == pytest.approx(margin, rel=1e-3)


def test_equal_folding_poles_lag_both_paths_alike():
    """The same loop with 100 fF on each folding node: A(s) gains the factor 1 / (1 + s C / g) of the one pole."""
    plain, folded = doublet(), doublet()
    folded.nodes["F1"] = folded.nodes["F2"] = (200e-6, 100e-15)
    folding = 200e-6 / 100e-15
    for frequency in (1e6, 30e6, 300e6):
        s = 2j * math.pi * frequency
        assert folded.gain(frequency) == pytest.approx(plain.gain(frequency) / (1 + s / folding), rel=1e-9)
    assert crossing(folded.gain)[1] < crossing(plain.gain)[1]


@pytest.mark.parametrize("scale, message", [(1e-6, "does not fall through unity"),
                                            (1e12, "does not fall through unity")])
def test_a_gain_that_never_crosses_unity_fails(scale, message):
    loop = doublet()
    with pytest.raises(SizingError, match=message):
        crossing(lambda f: scale * loop.gain(f), band=(1e3, 1e8))


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_a_gain_that_is_not_a_number_fails(value):
    with pytest.raises(SizingError, match="does not fall through unity"):
        crossing(lambda f: complex(value, 0.0))


def test_a_lag_past_180_degrees_is_a_negative_margin():
    """Three equal poles at 1 MHz with a gain of 100 lag 3 atan(4.6) = 227.8 deg where |A| = 1."""
    def gain(f):
        return 100 / (1 + 1j * f / 1e6) ** 3

    unity, margin = crossing(gain)
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    assert unity == pytest.approx(ratio * 1e6, rel=1e-6)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=1e-6)
    assert margin < 0 and cmath.phase(gain(unity)) > 0


def test_dummies_on_the_loops_nodes_are_the_layouts():
    design = load_design(ROOT / "design" / "fc_ota.toml")
    drawn = Counter()
    for cell in PLANS:
        for dummy in dummies(design, cell):
            assert dummy.drain == dummy.source, dummy
            drawn[(dummy.drain, dummy.copies)] += 1
    for node in ("OUT", "F1", "F2", "MG", "S7", "S8", "TAIL"):
        found = sorted(name for (where, name), count in drawn.items() if where == node for _ in range(count))
        assert found == sorted(NODE_DUMMIES.get(node, ())), node


@pytest.mark.parametrize("load, up, named", [
    (0.605e-12, True, "0.605"), (0.605e-12, False, "0.605"),
    (2.7084e-12, False, "2.708"), (2.7084e-12, True, "2.709"),
    (1e-12, True, "1.000"), (1e-12, False, "1.000"),
])
def test_loads_are_named_towards_those_that_hold(load, up, named):
    assert named_load(load, up) == named
