"""Sizing for the load: currents chosen from CL, the phase-margin prediction and the supply refusal."""

import dataclasses
import re

import pytest

from turquoise_fold import ngspice, operating, sim
from turquoise_fold.blocks.fc_ota import check as predict
from turquoise_fold.blocks.fc_ota import netlist, predictions, size
from turquoise_fold.design import CONDITIONS, load_design
from turquoise_fold.kit import get_kit

from conftest import ROOT

KIT = get_kit("ihp-sg13g2")
PINNED = ROOT / "specs" / "fc_ota.toml"
UNPINNED = ROOT / "specs" / "fc_ota_unpinned.toml"


@pytest.fixture(scope="module")
def tables(made_tables):
    return size.load_tables(made_tables)


@pytest.fixture(scope="module")
def committed(tables):
    """The committed sizing targets, whose currents are pinned, sized again."""
    sizer = size.Sizer(size.load_spec(PINNED), tables)
    return sizer, sizer.run()


@pytest.fixture(scope="module")
def two_picofarads(tables):
    sizer = size.Sizer(size.load_spec(UNPINNED, 2.0), tables)
    return sizer, sizer.run()


def test_pinned_currents_keep_the_committed_design(committed):
    sizer, figures = committed
    text = size.design_text(sizer, figures, "specs/fc_ota.toml", "turquoise-fold size ota")
    assert text == (ROOT / "design" / "fc_ota.toml").read_text()
    assert (sizer.fold, sizer.tail) == (pytest.approx(40e-6), pytest.approx(50e-6))


def test_tail_against_the_slew_by_hand(two_picofarads):
    """At 2 pF, SR x CL with the output's parasitics is about 61.5 uA at ss and 125 C. The mirror gives I3 about 4 %
    above its nominal there, so the least step of IREF that carries it is 60 uA, and the tail is 60 / 0.8 = 75 uA,
    a whole half step of IREF."""
    sizer, figures = two_picofarads
    by_hand = 30e6 * (2e-12 + figures["ss_125"]["cout_pf"] * 1e-12)
    assert 61e-6 < by_hand < 62e-6
    assert sizer.fold == pytest.approx(60e-6) and sizer.tail == pytest.approx(75e-6)
    mirrored = sizer.bias(size.UGF_CORNER).states["Q3"]["id"]
    assert mirrored >= by_hand > mirrored * (sizer.fold - 10e-6) / sizer.fold
    assert sizer.fold / sizer.tail <= 0.8
    assert figures["ss_125"]["slew_vus"] >= 30.0


def loop_figures(design, folder, corner, temp) -> dict:
    """The loop bench at one point on a design's netlists, in its own load."""
    cells = netlist.write(netlist.render(design, "turquoise-fold size ota", "test"), folder / "cells")
    run = ngspice.prepare(folder / f"loop_{corner}", KIT)
    deck = run / "loop.sp"
    deck.write_text(predict.bench_deck((ROOT / "benches" / "loop.sp").read_text(),
                                       [str(path.resolve()) for path in cells], corner, temp,
                                       design.bench_parameters()))
    return predict.parse_figures(ngspice.run(deck, KIT, strict=False), ["ugf_mhz", "pm_deg"])


def refused(tables, load_pf: float, refusal) -> tuple:
    """A load that size refuses, sized as far as its refusal, with its predictions."""
    sizer = size.Sizer(size.load_spec(UNPINNED, load_pf), tables)
    with pytest.raises(refusal):
        sizer.run(search=False)
    return sizer, sizer.predict()


@pytest.mark.parametrize("load", ["0.55", "1", "2", "2.71"])
def test_ugf_and_phase_margin_predictions_against_the_loop_bench(load, request, tables, tmp_path):
    """The UGF at tt and 27 C within the prediction check's 20 % and the phase margin at ff and -40 C within
    its 1 deg, at the ends of the earlier sweep in Sizing of fc_ota and between. Size refuses 0.55 pF for its
    phase margin, which is checked as sized up to its refusal; 1 pF is the committed design. With the cascodes
    at a gm/ID of 9, 2.71 pF fits the supply target."""
    if load == "0.55":
        sizer, figures = refused(tables, 0.55, size.LoadTooSmall)
    elif load == "2.71":
        sizer = size.Sizer(size.load_spec(UNPINNED, 2.71), tables)
        figures = sizer.run(search=False)
    else:
        sizer, figures = request.getfixturevalue({"1": "committed", "2": "two_picofarads"}[load])
    path = tmp_path / "design.toml"
    path.write_text(size.design_text(sizer, figures, "test", "test"))
    design = load_design(path)
    typical = loop_figures(design, tmp_path, "typ", 27.0)
    margin = loop_figures(design, tmp_path, "ff", -40.0)
    assert figures["typ_27"]["ugf_mhz"] == pytest.approx(typical["ugf_mhz"], rel=predict.TOLERANCES["ugf"])
    assert figures["phase_margin"]["pm_deg"] == pytest.approx(margin["pm_deg"], abs=predict.TOLERANCES["pm_deg"])


def test_a_load_just_above_the_largest_that_fits_is_refused(tables):
    with pytest.raises(size.SupplyTooHigh) as refused:
        size.Sizer(size.load_spec(UNPINNED, 2.72), tables).run()
    message = str(refused.value)
    needed = float(re.search(r"needs ([0-9.]+) uA", message).group(1))
    largest = float(re.search(r"the largest load that fits is ([0-9.]+) pF", message).group(1))
    assert needed > 225.0
    assert 2.69 <= largest < 2.72


def test_a_load_far_above_the_range_names_the_largest_that_fits(tables):
    """50 pF needs far more than the supply target at rest; the steps of I3 are sized for their own loads, not
    for 50 pF, whose UGF target no pair meets, so the search finds the same largest load as just above it."""
    with pytest.raises(size.SupplyTooHigh) as refused_load:
        size.Sizer(size.load_spec(UNPINNED, 50.0), tables).run()
    message = str(refused_load.value)
    assert "at rest" in message
    largest = float(re.search(r"the largest load that fits is ([0-9.]+) pF", message).group(1))
    assert 2.69 <= largest < 2.72


class Step:
    """A stand-in for the sizing of one step of I3: I3 above a bound can't be sized, and the supply is twice I3
    plus a rest, with 50 fF at the output and I3 mirrored as it is."""
    unsized_above = 75e-6
    rest = 30e-6

    def __init__(self, spec, tables):
        self.spec, self.fold = spec, spec.fold

    def size_devices(self):
        if self.fold > self.unsized_above:
            raise size.SizingError("planted")

    def worst_supply(self):
        return ("ff", -40.0), 2 * self.fold + self.rest

    def bias(self, condition):
        return operating.Bias(*condition, states={"Q3": {"id": self.fold}})

    def output_capacitance(self, bias):
        return 50e-15


@pytest.mark.parametrize("unsized_above, rest, fold", [
    (75e-6, 30e-6, 70e-6),    # 90 and 80 uA can't be sized
    (85e-6, 30e-6, 80e-6),    # 90 uA can't be sized
    (85e-6, 66e-6, 70e-6),    # 90 uA can't be sized and 80 uA draws 226 uA
    (95e-6, 50e-6, 80e-6),    # 90 uA draws 230 uA
])
def test_the_largest_load_passes_over_steps_that_dont_fit(monkeypatch, unsized_above, rest, fold):
    monkeypatch.setattr(Step, "unsized_above", unsized_above)
    monkeypatch.setattr(Step, "rest", rest)
    monkeypatch.setattr(size, "Sizer", Step)
    largest = size.largest_load(size.load_spec(UNPINNED, 50.0), None)
    assert largest == pytest.approx(fold / 30e6 - 50e-15)


def test_no_load_fits_when_no_step_can_be_sized(monkeypatch):
    monkeypatch.setattr(Step, "unsized_above", 0.0)
    monkeypatch.setattr(size, "Sizer", Step)
    assert size.largest_load(size.load_spec(UNPINNED, 50.0), None) is None


# Pins of some currents, and the choice of the others

def chosen(tables, text: str, load_pf: float = 1.0) -> tuple:
    spec = size.load_spec(UNPINNED, load_pf)
    spec = dataclasses.replace(spec, **text)
    sizer = size.Sizer(spec, tables)
    sizer.choose_currents(spec.cl + 0.03e-12, 1.0)
    return sizer.fold, sizer.tail


def test_a_pinned_tail_frees_i3(tables):
    fold, tail = chosen(tables, {"tail": 60e-6})
    assert (fold, tail) == (pytest.approx(40e-6), 60e-6)


def test_a_pinned_i3_frees_the_tail(tables):
    fold, tail = chosen(tables, {"fold": 40e-6})
    assert (fold, tail) == (40e-6, pytest.approx(50e-6))


def test_free_currents_at_one_picofarad_are_the_committed_ones(tables):
    assert chosen(tables, {}) == (pytest.approx(40e-6), pytest.approx(50e-6))


def test_a_pinned_tail_that_leaves_no_i3_is_refused(tables):
    with pytest.raises(size.SizingError, match="pinned tail of 10 uA leaves no I3"):
        chosen(tables, {"tail": 10e-6})


def test_the_pair_ceiling_raises_the_tail(tables):
    """A UGF target that asks the pair for more gm/ID than its ceiling raises the tail to 2 gm1 / ceiling."""
    fold, tail = chosen(tables, {"ugf": 200e6})
    sizer = size.Sizer(size.load_spec(UNPINNED, 1.0), tables)
    sizer.choose_currents(1.03e-12, 1.0)
    gm1 = 2 * 3.141592653589793 * 200e6 * 1.03e-12
    assert tail >= 2 * gm1 / sizer.pair_ceiling > 50e-6
    assert fold <= 0.8 * tail


def test_the_unpinned_targets_differ_only_in_the_currents():
    pinned, unpinned = size.load_spec(PINNED), size.load_spec(UNPINNED)
    assert unpinned.fold is None and unpinned.tail is None
    assert dataclasses.replace(unpinned, fold=pinned.fold, tail=pinned.tail) == pinned


# The benches' conditions

def test_every_bench_holds_the_specifications_conditions():
    spec = size.load_spec(PINNED)
    assert (spec.cl * 1e12, spec.iref * 1e6, spec.vcm) == pytest.approx(
        (CONDITIONS["cl_pf"], CONDITIONS["iref_ua"], CONDITIONS["vcm_v"]))
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        sim.check_conditions(deck)


@pytest.mark.parametrize("old, new, message", [
    (" cl=1p ", " cl=2p ", "sets cl=2p, not the specification's 1e-12"),
    (" iref=10u ", " iref=9u ", "sets iref=9u"),
    (" vcm=1.65", " vcm=1.6", "sets vcm=1.6"),
    (" cl=1p ", " ", "sets no cl"),
    (" cl=1p ", " cl=one ", "sets cl=one"),
])
def test_a_bench_with_other_conditions_fails(tmp_path, old, new, message):
    deck = tmp_path / "loop.sp"
    text = (ROOT / "benches" / "loop.sp").read_text()
    assert old in text
    deck.write_text(text.replace(old, new, 1))
    with pytest.raises(sim.SimError, match=message):
        sim.check_conditions(deck)


def test_conditions_reach_the_deck():
    text = (ROOT / "benches" / "loop.sp").read_text()
    deck = predict.bench_deck(text, [], "typ", 27.0, {"cl": "2p", "iref": "10u", "vcm": "1.65"})
    assert ".param vdd=3.3 cl=2p iref=10u vcm=1.65" in deck
    with pytest.raises(ngspice.NgspiceError, match="0 .param lines that set load"):
        predict.bench_deck(text, [], "typ", 27.0, {"load": "2p"})


def test_sim_passes_the_designs_conditions(monkeypatch, tmp_path):
    asked = []

    def record(setup, bench, out, corners, temps, samples=None, *rest, parameters=None, **options):
        asked.append(parameters)
        return 0

    monkeypatch.setattr(sim, "run_signoff", record)
    monkeypatch.chdir(ROOT)
    setup = sim.load_setup(ROOT / "signoff" / "fc_ota.toml")
    sim.simulate(setup, ["loop"], ["tt"], [27.0], tmp_path, None, None, False, 1, echo=lambda line: None,
                 parameters={"cl": "2p", "iref": "10u", "vcm": "1.65"})
    assert asked == [{"cl": "2p", "iref": "10u", "vcm": "1.65"}]


# The noise prediction of each group against the devices' own noise at the operating point

NOISE_OP = """* Noise of one unit of Q1, Q3 and Q9 at the buffer's operating point
VDD vdd 0 3.3
VSS vss 0 0
VINP inp 0 1.65
IREF vdd iref 10u
XDUT vdd vss inp out out iref fc_ota
CL out 0 1p
.control
set num_threads=1
option temp=27
op
{prints}
.endc
.end
"""
UNITS = {"Q1": "xpair.xq1_1.nsg13_hv_nmos", "Q3": "xfold.xq3_1.nsg13_hv_pmos", "Q9": "xmirror.xq9_1.nsg13_hv_nmos"}


def test_noise_groups_against_the_operating_point_by_hand(committed, tmp_path):
    """Each group's input-referred power at 10 kHz: 2 sides x units x (sid + sfl / f^ef) of one unit, over gm1
    squared, from ngspice's own operating point of the committed cells at tt and 27 C."""
    sizer, figures = committed
    names = [f"{quantity}_{name}" for name in UNITS for quantity in ("sid", "sfl", "ef", "gm")]
    prints = "\n".join(f'echo "{quantity}_{name} = $&@n.xdut.{path}[{variable}]"' for name, path in UNITS.items()
                       for quantity, variable in (("sid", "sid"), ("sfl", "sfl"), ("ef", "lp_ef"), ("gm", "gm")))
    run = ngspice.prepare(tmp_path, KIT)
    cells = [str(path) for path in sorted((ROOT / "cells").glob("*.spice"))]
    (run / "noise_op.sp").write_text(predict.bench_deck(NOISE_OP.format(prints=prints), cells, "typ", 27.0))
    op = predict.parse_figures(ngspice.run(run / "noise_op.sp", KIT), names)
    design = load_design(ROOT / "design" / "fc_ota.toml")
    units = {name: design.device(name).units for name in UNITS}
    gm1 = op["gm_Q1"] * units["Q1"]
    by_hand = {name: 2 * units[name] * (op[f"sid_{name}"] + op[f"sfl_{name}"] / 1e4 ** op[f"ef_{name}"]) / gm1 ** 2
               for name in UNITS}
    assert op["ef_Q3"] == pytest.approx(1.152) and op["ef_Q1"] == pytest.approx(1.0)
    predicted = figures["noise"]["typ_27"]
    total = (predicted["vn_10k_nv"] * 1e-9) ** 2
    for group, name in predictions.NOISE_GROUPS.items():
        assert predicted[f"share_{group}_pct"] / 100 * total == pytest.approx(by_hand[name], rel=0.10), group


def test_a_largest_load_that_never_settles_fails(monkeypatch):
    """Output parasitics that grow twice as fast as the load they are sized for drive the search away."""
    def runaway(self, bias):
        return 50e-15 + 2 * (self.spec.cl - self.fold / 30e6)

    monkeypatch.setattr(Step, "unsized_above", 1.0)
    monkeypatch.setattr(Step, "output_capacitance", runaway)
    monkeypatch.setattr(size, "Sizer", Step)
    with pytest.raises(size.SizingError, match="I3 of 90 uA drives did not settle in 6 rounds"):
        size.largest_load(size.load_spec(UNPINNED, 50.0), None)
