"""fc_ota's sizing rules, the searches for the loads that fit, and the size step."""

import dataclasses
import math

from ... import netlist
from ...design import GRID_NM, load_design
from ...families import describe
from ...kit import get_kit
from ...lut import LutError
from ...operating import SizingError, UnreachableDiode, greatest, load_tables
from ...predict import PredictionMiss
from . import check
from .devices import CLAMPS, DEVICES, FAMILIES, MARGIN_CORNER, NMOS, NOMINAL, ORDER, PAIR, ROLES, UGF_CORNER, family_of
from .network import Network, supply_current
from .predictions import budgets, figures, noise, offset, phase_margin
from .report import design_text, report
from .spec import Spec, load_spec

# The pair grows for the noise target to at most this many times the width that the offset asks
NOISE_WIDENING = 8
# The narrowest and widest pair, in um, that the UGF target is sought between
PAIR_WIDTHS = (8.0, 2000.0)

# A branch may be raised to BRANCH_STEPS / 2 + 1 times its specified current, no further.
BRANCH_STEPS = 6
# Rounds of choosing the currents and sizing for them, until the slew target holds with the sized parasitics
CURRENT_ROUNDS = 6
# The search for the smallest load that holds the phase margin: this many steps, each this factor larger
LOAD_SEARCH = (8, 1.1)
# The search for the largest load that fits settles to this, in F
LOAD_RESOLUTION = 1e-15


class SupplyTooHigh(SizingError):
    """A load whose currents take the supply over its target."""


class LoadTooSmall(SizingError):
    """A load under which the predicted phase margin falls short of its target."""


def check_drawable(devices: dict, spec: Spec, lengths: list) -> None:
    """Every device on the grid, with units between the floor and the ceiling and an L of the tables."""
    for name in ORDER:
        device = devices[name]
        unit_nm = device.w_um * 1000 / device.units
        where = f"{name} has units of {unit_nm / 1000:.3f} um"
        if unit_nm < spec.min_unit_um * 1000 - 1e-6:
            raise SizingError(f"{where}, below the unit floor of {spec.min_unit_um} um that its layout row needs")
        if unit_nm > spec.max_unit_um * 1000 + 1e-6:
            raise SizingError(f"{where}, above the unit ceiling of {spec.max_unit_um} um")
        if abs(unit_nm - round(unit_nm / GRID_NM) * GRID_NM) > 1e-6:
            raise SizingError(f"{where}, off the {GRID_NM} nm grid")
        if not any(abs(device.l_um - length) < 1e-9 for length in lengths):
            raise SizingError(f"{name} has L = {device.l_um} um, which is not a length of the tables "
                              f"({', '.join(f'{length:g}' for length in lengths)})")
    for members in list(FAMILIES.values()) + [PAIR, CLAMPS]:
        first = devices[members[0]]
        for name in members[1:]:
            other = devices[name]
            if (other.l_um, round(other.unit_um, 6)) != (first.l_um, round(first.unit_um, 6)):
                raise SizingError(f"{name} differs from {members[0]} in L or unit width, but {describe(members)} "
                                  "must share them")


class Sizer(Network):
    """Every device of fc_ota sized for the targets, at the currents that they pin or that the load asks."""

    def __init__(self, spec: Spec, tables: dict):
        super().__init__(spec, tables)
        self.reference_widths = {}
        self.notes = []

    # Sizing steps

    def narrowest_pair(self, fits, low: float, high: float, what: str) -> None:
        """Set Q1/Q2 to the narrowest drawable width from low to high at which fits() holds."""
        def at(width):
            self.set_width("Q1", width, round_up=True)
            return fits()

        if at(low):
            return
        if not at(high):
            raise SizingError(f"no width of Q1/Q2 up to {high:.0f} um meets {what}")
        # Down to a 0.05 % step, finer than the 5 nm grid of the pair's units
        while high / low > 1.0005:
            middle = math.sqrt(low * high)
            if at(middle):
                high = middle
            else:
                low = middle
        at(high)

    def size_pair(self) -> None:
        """W of Q1/Q2 for the UGF target at ss and 125 C, at the unity crossing of the loop gain.

        A wider pair loads INN and the folding nodes more as its gm grows less, so the UGF passes a peak. The
        narrowest width that meets the target is sought below the first of a doubling series of widths that does.
        """
        spec = self.spec

        def fast():
            return phase_margin(self.bias(UGF_CORNER), self.devices, spec.cl)["ugf_mhz"] * 1e6 >= spec.ugf

        low, high = PAIR_WIDTHS[0], PAIR_WIDTHS[0]
        while True:
            self.set_width("Q1", high, round_up=True)
            if fast():
                break
            if high >= PAIR_WIDTHS[1]:
                raise SizingError(f"no width of Q1/Q2 up to {PAIR_WIDTHS[1]:.0f} um meets the UGF target at ss "
                                  "and 125 C")
            low, high = high, min(2 * high, PAIR_WIDTHS[1])
        self.narrowest_pair(fast, low, high, "the UGF target at ss and 125 C")

    def widen_pair_for_noise(self) -> None:
        """Grow Q1/Q2 until the predicted noise at ss and 125 C meets its target, but not past the width at which
        the predicted phase margin at ff and -40 C falls to its own; the noise budget then shows the miss."""
        spec = self.spec
        width = self.devices["Q1"].w_um

        def quiet():
            return noise(self.bias(UGF_CORNER), self.devices)["vn_10k_nv"] <= spec.noise_nv

        def stable():
            return phase_margin(self.bias(MARGIN_CORNER), self.devices, spec.cl)["pm_deg"] >= spec.phase_margin

        if quiet():
            return
        try:
            self.narrowest_pair(quiet, width, NOISE_WIDENING * width, "the noise target")
        except SizingError:
            self.set_width("Q1", NOISE_WIDENING * width, round_up=True)
        if stable():
            return
        # The widest pair that still holds the phase margin, by halving the span in log W
        low, high = width, self.devices["Q1"].w_um
        while high / low > 1.0005:
            middle = math.sqrt(low * high)
            self.set_width("Q1", middle, round_up=True)
            if stable():
                low = middle
            else:
                high = middle
        self.set_width("Q1", low, round_up=True)

    def widen_pair_for_offset(self) -> None:
        """Grow Q1/Q2 until the predicted offset sigma at tt and 27 C meets the budget."""
        width = self.devices["Q1"].w_um
        self.narrowest_pair(lambda: offset(self.bias(NOMINAL), self.devices, self.spec.avt) <= self.spec.offset_mv,
                            width, 50 * width,
                            "the offset budget; the mirror and folding sources take it all")

    def size_branch(self, name: str, source: str, line, windows) -> None:
        """Size a bias diode, raising the current of its branch in steps of half its start where it must.

        A higher current lifts the diode's VGS at the unit floor, which the tables' longest L can't always give.
        """
        start = self.branches[source]
        for step in range(BRANCH_STEPS + 1):
            current = start * (1 + step / 2)
            if current != self.branches[source]:
                self.branches[source] = current
                reference = family_of(source)[0]
                self.set_width(reference, self.reference_widths[reference])
            try:
                self.size_diode(name, line, windows(), ROLES[DEVICES[name]][2])
            except UnreachableDiode as error:
                failure = error
                continue
            if step:
                self.notes.append(f"{name} can't reach its VGS at {start * 1e6:g} uA at any length of the tables up "
                                  f"to {self.lengths[-1]:g} um above the unit floor of {self.spec.min_unit_um} um, "
                                  f"so its branch carries {current * 1e6:g} uA, which adds {(current - start) * 1e6:g} "
                                  "uA to the supply current")
            return
        raise UnreachableDiode(f"{failure}, even with its branch raised to {self.branches[source] * 1e6:g} uA")

    def size_diodes(self, currents: dict) -> None:
        """QB6 for VCN, then QB4 for VCP, which follows VCN through MG; currents hold I3 and the folded current."""
        vdd = self.spec.vdd
        def vcn(c):
            return self.mirrored_diode(c, "QB6", "QB5", vdd - self.lines(c)["VBP"], lambda v: vdd - v)[0]

        def vsg4(c):
            return self.mirrored_diode(c, "QB4", "QB3", self.lines(c)["VBN"], lambda v: vdd - v)[0]

        self.size_branch("QB6", "QB5", vcn,
                         lambda: {c: self.vcn_window(c, folded) for c, (_, folded) in currents.items()})

        def vcp_windows():
            windows = {}
            for c, (i3, folded) in currents.items():
                mg = self.mirror(c, vcn(c), folded)[1]
                windows[c] = self.vcp_window(c, i3, folded, mg)
            return windows

        self.size_branch("QB4", "QB3", vsg4, vcp_windows)

    # Currents from the load

    def choose_currents(self, cl_total: float, shortfall: float, least_fold: float = 0.0) -> None:
        """I3 and the tail current for the load, where the targets leave them free.

        I3 limits both slew edges, so it carries the slew target into the load at ss and 125 C, scaled by the
        ratio of the nominal I3 to the mirrored one there, and is at least least_fold. The tail is I3 over the clamp
        ratio, or more where the pair would need a gm/ID above its ceiling for gm1. I3 moves in steps of IREF and
        the tail in half steps, which keeps the families' unit counts small.
        """
        spec = self.spec
        fold_step, tail_step = spec.iref, spec.iref / 2
        need_fold = max(spec.slew * cl_total * shortfall, least_fold)
        gm1 = 2 * math.pi * spec.ugf * cl_total
        corner, temp = UGF_CORNER
        try:
            ceiling = self.tables[corner].gm_id_ceiling(NMOS, self.devices["Q1"].l_um, spec.max_unit_um, 1.5, 0.7,
                                                        temp)
        except LutError as error:
            raise SizingError(f"the pair's gm/ID ceiling at ss and 125 C: {error}") from None
        need_tail = 2 * gm1 / ceiling
        self.pair_ceiling = ceiling

        def up(value, step):
            return step * math.ceil(value / step - 1e-9)

        def down(value, step):
            return step * math.floor(value / step + 1e-9)

        if spec.tail is None and spec.fold is None:
            tail = up(max(need_tail, need_fold / spec.clamp_ratio), tail_step)
            while down(spec.clamp_ratio * tail, fold_step) < need_fold:
                tail += tail_step
            self.tail, self.fold = tail, down(spec.clamp_ratio * tail, fold_step)
        elif spec.tail is None:
            self.tail = up(max(need_tail, spec.fold / spec.clamp_ratio), tail_step)
        else:
            self.fold = down(spec.clamp_ratio * spec.tail, fold_step)
            if self.fold <= spec.tail / 2:
                raise SizingError(f"the pinned tail of {spec.tail * 1e6:g} uA leaves no I3 in steps of "
                                  f"{fold_step * 1e6:g} uA between half the tail and {spec.clamp_ratio:g} of it")

    def supply_before(self) -> float:
        """The supply current of the chosen currents: I3 + I4, which hold the tail, IREF, Q11 and the two branches."""
        return 2 * self.fold + 2 * self.spec.iref + sum(self.branches.values())

    def refuse_supply(self, needed: float, where: str, search: bool) -> None:
        spec = self.spec
        message = (f"a load of {spec.cl * 1e12:g} pF needs {needed * 1e6:.1f} uA {where}, above the supply target of "
                   f"{spec.supply * 1e6:g} uA (I3 {self.fold * 1e6:g} uA, tail {self.tail * 1e6:g} uA)")
        if search:
            largest = largest_load(spec, self.tables)
            message += (f"; the largest load that fits is {named_load(largest, up=False)} pF" if largest
                        else "; no load fits")
        raise SupplyTooHigh(message)

    def worst_supply(self) -> tuple:
        """The supply current at the worst point and where, for the present widths."""
        return greatest({c: supply_current(self.bias(c), self.spec.iref) for c in self.conditions})

    def run(self, search: bool = True) -> dict:
        """Size every device; a refused load names the largest or smallest load that passes where search is on."""
        spec = self.spec
        free = self.fold is None or self.tail is None
        cout, shortfall = 0.0, 1.0
        # The mirrored I3 at ss and 125 C and the output's parasitics come from the sizing, so the currents are
        # chosen again from them. I3 steps down while a smaller one would do and up while the sized one misses
        # the slew target, and the least that holds it is kept.
        if free:
            self.choose_currents(spec.cl, 1.0)
        held = {}
        for _ in range(CURRENT_ROUNDS):
            currents = (self.fold, self.tail)
            if self.supply_before() > spec.supply:
                self.refuse_supply(self.supply_before(), "at rest", search)
            self.size_devices()
            if not free:
                break
            bias = self.bias(UGF_CORNER)
            cout, shortfall = self.output_capacitance(bias), self.fold / bias.states["Q3"]["id"]
            held[currents] = bias.states["Q3"]["id"] >= spec.slew * (spec.cl + cout)
            if held[currents]:
                self.choose_currents(spec.cl + cout, shortfall)
                if self.fold >= currents[0] or (self.fold, self.tail) in held:
                    self.fold, self.tail = currents
                    break
            else:
                self.choose_currents(spec.cl + cout, shortfall, least_fold=currents[0] + spec.iref)
                # A pinned I3 can't rise; its slew budget is then reported as missed
                if (self.fold, self.tail) == currents:
                    break
                if held.get((self.fold, self.tail)):
                    self.size_devices()
                    break
        else:
            raise SizingError(f"the currents for a load of {spec.cl * 1e12:g} pF did not settle in "
                              f"{CURRENT_ROUNDS} rounds")
        self.step(f"predictions at the {len(self.conditions)} points")
        figures = self.predict()

        # The supply at the worst of the points, and the phase margin at ff and -40 C
        worst = figures["supply_worst_ua"] * 1e-6
        if worst > spec.supply:
            self.refuse_supply(worst, f"at {figures['supply_worst_at']}", search)
        if figures["phase_margin"]["pm_deg"] < spec.phase_margin:
            message = (f"the predicted phase margin at ff and -40 C is {figures['phase_margin']['pm_deg']:.1f} deg, "
                       f"under the target of {spec.phase_margin:g} deg, at a load of {spec.cl * 1e12:g} pF")
            if free and search:
                smallest = smallest_load(spec, self.tables)
                message += (f"; the smallest load that holds it is {named_load(smallest, up=True)} pF" if smallest else
                            f"; no load up to {LOAD_SEARCH[1] ** LOAD_SEARCH[0]:.1f} times this one holds it")
            raise LoadTooSmall(message)
        return figures

    def size_devices(self) -> None:
        """Every width for the present currents."""
        spec = self.spec
        folded = self.fold - self.tail / 2
        self.step(f"widths for I3 of {self.fold * 1e6:g} uA and a tail of {self.tail * 1e6:g} uA")

        # Mirror references and current sources at their role's gm/ID, typical corner
        for name, current, vds, vsb in (("Q11", spec.iref, 1.0, 0.0), ("QB1", spec.iref, 0.9, 0.0),
                                        ("Q5", folded, 1.5, 0.4), ("Q7", folded, 0.6, 0.3), ("Q9", folded, 0.3, 0.0)):
            width = spec.pins.get(name, {}).get("w_um")
            if width is None:
                width = self.width_at(NOMINAL, name, current, self.gm_id(name), vds, vsb)
            self.reference_widths[name] = float(width)
            self.set_width(name, float(width))
        self.set_width("Q12", float(spec.pins.get("Q12", {}).get("w_um", 2.0)))
        for name in ("QB4", "QB6"):
            self.set_width(name, spec.max_unit_um)
        self.set_width("Q1", 20.0)

        # Cascode bias diodes for the headroom of Q3/Q4 and Q9/Q10 at every condition: first at the currents of
        # the specification, then once more at those that the network's mirrors give.
        self.step(f"bias diodes QB4 and QB6 for the headroom of Q3/Q4 and Q9/Q10 at the {len(self.conditions)} "
                  "points")
        self.size_diodes({c: (self.fold, folded) for c in self.conditions})
        self.step("bias diodes QB4 and QB6 again, at the currents that the mirrors give")
        biases = {c: self.bias(c) for c in self.conditions}
        self.size_diodes({c: (b.states["Q3"]["id"], b.states["Q9"]["id"]) for c, b in biases.items()})

        # Input pair for the UGF at ss and 125 C, and wide enough for the offset budget
        self.step("input pair Q1/Q2 for the UGF at ss and 125 C and for the offset budget")
        self.size_pair()
        self.widen_pair_for_offset()
        if spec.noise_nv is not None:
            self.step("input pair Q1/Q2 against the noise target")
            self.widen_pair_for_noise()
        check_drawable(self.devices, spec, self.lengths)

    # Predictions

    def predict(self) -> dict:
        return figures(self)

    def budgets(self, found: dict) -> list:
        """(name, value, target, met) of each budget at its corner."""
        return budgets(self.spec, found)


def largest_load(spec: Spec, tables: dict) -> float | None:
    """The largest load whose currents keep the supply within its target at the worst point, in F.

    I3 steps down from the most that the target allows at rest until a sizing at it fits at every point; the
    load is then what that I3, as mirrored at ss and 125 C, drives at the slew target with the sized parasitics.
    The pair is sized for that load, whose UGF target sets the pair's share of the output's parasitics, so the
    load is sought again until it settles. A step that can't be sized is passed over.
    """
    rest = 2 * spec.iref + 2 * spec.branch
    fold = spec.iref * math.floor((spec.supply - rest) / 2 / spec.iref + 1e-9)
    while fold > 0:
        tail = spec.iref / 2 * math.ceil(fold / spec.clamp_ratio / (spec.iref / 2) - 1e-9)
        load = fold / spec.slew
        for _ in range(CURRENT_ROUNDS):
            sizer = Sizer(dataclasses.replace(spec, fold=fold, tail=tail, cl=load), tables)
            try:
                sizer.size_devices()
                fits = sizer.worst_supply()[1] <= spec.supply
            except SizingError:
                fits = False
            if not fits:
                break
            bias = sizer.bias(UGF_CORNER)
            driven = bias.states["Q3"]["id"] / spec.slew - sizer.output_capacitance(bias)
            if abs(driven - load) < LOAD_RESOLUTION:
                return driven
            load = driven
        else:
            raise SizingError(f"the load that I3 of {fold * 1e6:g} uA drives did not settle in {CURRENT_ROUNDS} rounds")
        fold -= spec.iref
    return None


def named_load(load: float, up: bool) -> str:
    """A load in pF to the fF, rounded towards the loads that hold: up for the smallest, down for the largest."""
    femtofarads = load * 1e15
    femtofarads = math.ceil(femtofarads - 1e-6) if up else math.floor(femtofarads + 1e-6)
    return f"{femtofarads / 1000:.3f}"


def smallest_load(spec: Spec, tables: dict) -> float | None:
    """The smallest of a rising series of loads whose sizing holds the phase-margin target, in F."""
    steps, factor = LOAD_SEARCH
    for step in range(1, steps + 1):
        load = spec.cl * factor ** step
        try:
            Sizer(dataclasses.replace(spec, cl=load), tables).run(search=False)
        except LoadTooSmall:
            continue
        except SizingError:
            return None
        return load
    return None


def main(args, block) -> None:
    """The size step of the command: the design sized from its targets, kept only once it passes its check."""
    kit = get_kit(args.kit)
    spec = load_spec(args.spec, args.cl)
    print(f"size: reading the device tables in {args.lut}")
    sizer = Sizer(spec, load_tables(args.lut))
    sizer.progress = print
    found = sizer.run()
    command = f"turquoise-fold size {block.name}"
    text = design_text(sizer, found, str(args.spec), command)

    # The design becomes its final file only once it has passed its check, so that `make update` never takes a
    # rejected one; an earlier run's file goes first.
    final, rejected = args.out / f"{block.cell}.toml", args.out / f"{block.cell}.rejected.toml"
    final.unlink(missing_ok=True)
    rejected.unlink(missing_ok=True)
    path = netlist.write({f"{block.cell}.checking.toml": text}, args.out)[0]
    print(report(sizer, found))
    # The noise target is a stretch goal of the specification's, printed and not enforced
    missed = [name for name, _, _, met in sizer.budgets(found) if not met and "stretch" not in name]

    # Prediction check on the typical buffer at 27 C
    print("size: prediction check in ngspice, on the typical buffer at 27 C")
    design = load_design(path, args.kit)
    supply = {"vdd": spec.vdd, "vcm": spec.vcm, "iref": spec.iref, "cl": spec.cl}
    simulated = check.simulate(design, kit, args.benches, args.work, str(path), supply)
    bias = found["operating_point"]
    predicted = dict(found["typ_27"], pm_deg=found["phase_margin"]["pm_deg"])
    predicted.update(found["noise"]["typ_27"])
    for name in check.DEVICES:
        state = bias.states[name]
        predicted[f"gm_{name}"] = state["gm"]
        predicted[f"vgs_{name}"] = state["vgs"]
        predicted[f"headroom_{name}"] = state["vds"] - state["vdsat"]
    for node in check.BIAS_LINES:
        predicted[f"node_{node}"] = bias.nodes[node]
    rows = check.compare(predicted, simulated)
    print(check.report(rows, simulated))
    misses = [row.name for row in rows if row.miss]
    if missed or misses:
        path.replace(rejected)
        raise PredictionMiss(f"{len(misses)} prediction misses and {len(missed)} budgets missed; the design "
                             f"is left in {rejected}")
    path.replace(final)
    if final.absolute() == block.sized.absolute():
        print(f"wrote {final}, which sim, layout and views now read unless --design names another; `make update` "
              f"copies it to {block.committed}, the committed design")
    else:
        print(f"wrote {final}; sim, layout and views read it with --design {final}")
