"""The turquoise-fold command."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import __version__, netlist, ngspice, tomlfile
from .design import CONDITIONS, DesignError, load_design
from .checks.gds import CheckError
from .kit import KitError, get_kit
from .layout import top
from .layout.cells import CELLS
from .layout.geometry import LayoutError
from .layout.magic import cell_tcl
from .lut import LutError
from .ngspice import NgspiceError
from .predict import PredictionMiss
from .sim import SEED, SimError
from .size import SizingError
from .datasheet import RUN as SIGNOFF_RUN, DatasheetError
from .vamodel import ModelError
from .views import ViewError

# size writes its design here, and the other steps take it from here unless --design names another
SIZED = Path("build/design/fc_ota.toml")
COMMITTED = Path("design/fc_ota.toml")


def _netlist(args) -> None:
    for path in netlist.render_cells(args.design, args.kit, args.out, echo=lambda line: None):
        print(f"wrote {path}")


def _layout(args) -> None:
    netlist.render_cells(args.design, args.kit)
    design = load_design(args.design, args.kit)
    command = "turquoise-fold layout ota"
    scripts = {f"{name}.tcl": cell_tcl(build(design), command) for name, build in CELLS.items()}
    scripts["fc_ota.tcl"] = cell_tcl(top.fc_ota(design), command)
    for path in netlist.write(scripts, args.out):
        print(f"wrote {path}")


def _views(args) -> None:
    from . import views
    netlist.render_cells(args.design, args.kit)
    gds = Path("build/gds") / f"{views.CELL}.gds"
    if not gds.is_file() or gds.stat().st_mtime < args.design.stat().st_mtime:
        print(f"{gds} is missing or older than {args.design}, so the layout step runs first: "
              f"make gds DESIGN={args.design}", flush=True)
        if subprocess.run(["make", "gds", f"DESIGN={args.design}"]).returncode != 0:
            raise views.ViewError("make gds failed, so there is no layout to take the views from")
    print(f"views of the design {args.design} and the layout {gds}")

    # The symbol and the netlist that it includes
    cells = {name: (netlist.CELLS_FOLDER / f"{name}.spice").read_text() for name in netlist.CELLS}
    ports = views.subckt_ports(cells[views.CELL])
    texts = {f"{views.CELL}.sym": views.symbol(ports, str(netlist.CELLS_FOLDER / f"{views.CELL}.spice")),
             f"{views.CELL}.spice": views.netlist_view(cells, str(args.design))}

    # The LEF, checked before it is written
    raw = views.magic_lef(gds, args.out / f"{views.CELL}.lef", get_kit(args.kit).magicrc)
    lef = views.finish_lef(raw, str(gds), {port: views.PLACES[port][2] for port in ports})
    problems = views.lef_problems(lef, ports) + views.outline_problems(lef, views.gds_outline(gds))
    if problems:
        raise views.ViewError(f"the LEF can't serve the level above: {'; '.join(problems)}")
    texts[f"{views.CELL}.lef"] = lef

    # The Verilog-A model from the extracted block at tt and 27 C, and its OSDI
    from . import sim, vamodel
    design = load_design(args.design, args.kit)
    conditions = design.bench_parameters() if design.conditions != CONDITIONS else {}
    corner, temp = vamodel.FIT_POINT
    runs = args.out / "runs"
    print(f"the model's figures of the extracted block at {corner} and {temp:g} C, through signoff sim", flush=True)
    setup = sim.load_setup(args.config)
    nominal = vamodel.block_figures(setup, runs / "nominal", [corner], [temp], args.jobs, _figures, conditions)
    second = vamodel.block_figures(setup, runs / "second_load", [corner], [temp], args.jobs, _figures,
                                   dict(conditions, cl=vamodel.SECOND_LOAD),
                                   benches={"loop": vamodel.BENCHES["loop"]})
    load_pf, iref_ua = design.conditions["cl_pf"], design.conditions["iref_ua"]
    parameters = vamodel.fit(nominal[(corner, temp)], second[(corner, temp)], load_pf * 1e-12,
                             ngspice.number(vamodel.SECOND_LOAD), iref_ua * 1e-6,
                             vamodel.reference_voltage(args.design))
    texts[f"{views.CELL}.va"] = vamodel.render(parameters, views.COMMAND,
                                               f"{args.design} and {gds}", load_pf, iref_ua)
    for path in netlist.write(texts, args.out):
        print(f"wrote {path}")
    osdi = vamodel.compile_model(args.out / f"{views.CELL}.va", args.out / f"{views.CELL}.osdi")
    print(f"wrote {osdi}")


def _figures(line: str) -> None:
    """signoff sim's line of a run's figures; its verdicts on rows don't apply to the model's runs."""
    if not line.strip().startswith(("row ", "Not a sign-off")):
        print(line)


def _model(args) -> None:
    """The committed Verilog-A model in the benches against the extracted block, as a user would run it."""
    from . import sim, vamodel
    setup = sim.load_setup(args.config)
    out = args.out or Path("build/model")

    # The committed model against the fit that views ota made from this layout's extraction
    built = Path("build/views") / args.model.name
    if not built.is_file():
        raise vamodel.ModelError(f"no fresh fit at {built}; run make views first")
    drift = vamodel.parameter_drift(vamodel.read_parameters(args.model.read_text()),
                                    vamodel.read_parameters(built.read_text()))
    print(f"{args.model} against the fresh fit {built}, each parameter within "
          f"{vamodel.REBUILT_TOLERANCE:.0%}")
    for name, old, new, share, within in drift:
        print(f"  {name:<10}{old:>14.6g}{new:>14.6g}{share:>10.3%}  {'within' if within else 'OUTSIDE'}")
    moved = [name for name, *_, within in drift if not within]
    if moved:
        raise vamodel.ModelError(f"the committed model lies more than {vamodel.REBUILT_TOLERANCE:.0%} from a fresh "
                                 f"fit on {', '.join(moved)}; make update takes the fresh one")

    osdi = vamodel.compile_model(args.model, out / "fc_ota.osdi")
    points = [vamodel.FIT_POINT] + vamodel.OTHER_POINTS
    design = load_design(args.design, args.kit)
    conditions = design.bench_parameters() if design.conditions != CONDITIONS else {}
    print(f"the extracted block at {', '.join(f'{c} and {t:g} C' for c, t in points)}, through signoff sim",
          flush=True)
    block = {}
    for point in points:
        block.update(vamodel.block_figures(setup, out / "block" / f"{point[0]}_{point[1]:g}", [point[0]],
                                           [point[1]], args.jobs, lambda line: None, conditions))
    corner, temp = vamodel.FIT_POINT
    figures = vamodel.model_figures(osdi, Path("benches"), out / "model", get_kit(args.kit), temp)
    print(f"{args.model} against the extracted block at {corner} and {temp:g} C")
    rows = vamodel.compare(block[vamodel.FIT_POINT], figures)
    print(vamodel.table(rows))
    for point in vamodel.OTHER_POINTS:
        print(f"\nthe same model against the block at {point[0]} and {point[1]:g} C, as figures only")
        print(vamodel.table(vamodel.compare(block[point], figures)).replace("MISSED", "outside"))
    missed = [row.name for row in rows if not row.met]
    if missed:
        raise vamodel.ModelError(f"the model misses the block at {corner} and {temp:g} C on {', '.join(missed)}")
    print(f"CHECK PASS: the model meets the block on all {len(rows)} figures at {corner} and {temp:g} C")


def _datasheet(args) -> None:
    from . import datasheet
    datasheet.build(args.signoff_run, args.config, args.design, get_kit(args.kit))


def _layouts(config: Path) -> list:
    """The GDS of every cell that the sign-off configuration lists."""
    data = tomlfile.read(config, "the sign-off configuration", CheckError)
    library = data.get("library", {})
    cells = list(library.get("cells", []))
    own = {entry.get("name"): entry for entry in data.get("cell", [])}
    cells += [name for name in own if name not in cells]
    if not cells:
        raise CheckError(f"{config} lists no cells")
    paths = []
    for cell in cells:
        pattern = own.get(cell, {}).get("layout", library.get("layout"))
        if pattern == "":
            # signoff's mark of a cell that is not drawn yet; signoff/pending lists it as cell:NAME
            print(f"{cell} is not laid out yet, so not checked")
            continue
        if not isinstance(pattern, str):
            raise CheckError(f"{config} gives no layout for {cell}")
        paths.append(Path(pattern.replace("{cell}", cell)))
    if not paths:
        raise CheckError(f"{config} lists no cell with a layout")
    return paths


def _finish(results) -> None:
    for result in results:
        print(result.report())
    failed = [f"{result.check} {result.cell}" for result in results if result.status == "FAIL"]
    if failed:
        raise CheckError(f"{len(failed)} of {len(results)} checks failed: {', '.join(failed)}")
    passed = sum(result.status == "PASS" for result in results)
    print(f"CHECK PASS: {passed} passed, {len(results) - passed} not exercised")


def _points(args, setup) -> tuple:
    from . import sim
    corners = setup.corners if args.corners == "all" else sim.parse_list(args.corners, "--corners", setup.corners)
    temps = setup.temps if args.temps == "all" else [float(t) for t in sim.parse_list(args.temps, "--temps")]
    return corners, temps


def _runs(setup, bench: str, names: list, out: Path, corners: list, temps: list, jobs: int) -> dict:
    """A bench that feeds no row, on the schematic at every corner and temperature, read back run by run."""
    from . import sim
    try:
        sim.require_netlists(netlist.CELLS_FOLDER, list(netlist.CELLS))
    except sim.SimError as error:
        raise CheckError(str(error)) from None
    if sim.run_signoff(setup, bench, out, corners, temps, jobs=jobs) != 0:
        raise CheckError(f"the runs of the {bench} bench failed; see {out}")
    try:
        runs = sim.read_runs(out / "spec" / bench, names)
    except sim.SimError as error:
        raise CheckError(str(error)) from None
    wanted = {(corner, float(temp)) for corner in corners for temp in temps}
    if set(runs) != wanted:
        raise CheckError(f"the {bench} bench ran at {len(runs)} points, not the {len(wanted)} asked for")
    return runs


def _headroom(args) -> None:
    from . import sim
    from .checks.headroom import NAMES, check_headroom
    setup = sim.load_setup(args.config)
    corners, temps = _points(args, setup)
    runs = _runs(setup, "operating_point", NAMES, args.out or Path("build/headroom"), corners, temps, args.jobs)
    _finish([check_headroom(runs)])


def _cross(args) -> None:
    from . import sim, size
    from .checks.cross import slew_rows, ugf_rows
    setup = sim.load_setup(args.config)
    corners, temps = _points(args, setup)
    out = args.out or Path("build/cross")
    design = load_design(args.design, args.kit)
    load_f = size.load_spec(args.spec).cl

    # The rows' worst points come from the loop and slew benches at every point
    values = []
    for bench in ("loop", "slew"):
        if sim.run_signoff(setup, bench, out / bench, corners, temps, jobs=args.jobs) != 0:
            raise CheckError(f"the runs of the {bench} bench failed; see {out / bench}")
        values += sim.read_values(out / bench / "spec" / "values.csv")
    rows = {row.name: row for row in setup.rows}
    points = {("tt", 27.0)}
    for name in ("ugf", "slew_rise", "slew_fall"):
        found = sim.worst(rows[name], values)
        if found is None:
            raise CheckError(f"the {name} row has no values")
        points.add((found.corner, found.temp))

    def at(row, point):
        found = [v.value for v in values if v.row == row and (v.corner, v.temp) == point]
        if len(found) != 1:
            raise CheckError(f"the {row} row has {len(found)} values at {point[0]} {point[1]:g} C")
        return found[0]

    needed_corners = sorted({corner for corner, _ in points})
    needed_temps = sorted({temp for _, temp in points})
    operating = _runs(setup, "operating_point", ["ids_q3", "ids_qt"], out / "operating_point", needed_corners,
                      needed_temps, args.jobs)
    step = _runs(setup, "step", ["tau_ns"], out / "step", needed_corners, needed_temps, args.jobs)
    points = sorted(points)
    currents = {p: {"i3": abs(operating[p]["ids_q3"]) * design.device("Q3").units,
                    "tail": abs(operating[p]["ids_qt"]) * design.device("QT").units} for p in points}
    slew = {p: {"rise_vus": at("slew_rise", p), "fall_vus": at("slew_fall", p)} for p in points}
    _finish([slew_rows(points, slew, currents, load_f),
             ugf_rows(points, {p: at("ugf", p) for p in points}, {p: step[p]["tau_ns"] for p in points})])


def _margin(args) -> None:
    import shutil
    from . import margin, netlist, sim
    from .layout.cells import CELLS, PORTS, floorplan, trunks
    setup = sim.load_setup(args.config)
    out = args.out or Path("build/margin")

    # Wiring of the drawn cells, from signoff's extraction
    done = subprocess.run(["signoff", "extract", str(args.config)] + list(CELLS), capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-400:]}")
    try:
        capacitance = margin.wiring({cell: Path("build/extracted") / f"{cell}.spice" for cell in CELLS},
                                    {cell: PORTS[cell] for cell in CELLS})
    except margin.MarginError as error:
        raise CheckError(str(error)) from None

    # Routes of the first floorplan, trunk to trunk
    design = load_design(args.design, args.kit)
    cells = {name: CELLS[name](design) for name in CELLS}
    ends = {(name, net): span for name, cell in cells.items() for net, span in trunks(cell).items()}
    routing = margin.routes(floorplan(cells), ends)

    def loop_pm(schematics, folder) -> float:
        shutil.rmtree(folder, ignore_errors=True)
        code = sim.run_signoff(setup, "loop", folder, [margin.CORNER[0]], [margin.CORNER[1]], jobs=1,
                               schematics=schematics, echo=lambda line: None)
        values = [v for v in sim.read_values(folder / "spec" / "values.csv") if v.row == "phase_margin"]
        if code != 0 or len(values) != 1:
            raise CheckError(f"the loop bench failed at ff and -40 C; see {folder}")
        return values[0].value

    schematic = loop_pm(None, out / "schematic")

    # This design's own sensitivities, 10 fF on one term at a time, which the estimate uses
    probes = {"F1": ("F1", "VSS"), "F2": ("F2", "VSS"), "MG": ("MG", "VSS"), "F1-F2": ("F1", "F2")}
    measured = {}
    for term, (first, second) in probes.items():
        name = f"probe_{term.replace('-', '')}"
        texts = netlist.render(design, "turquoise-fold check margin", str(args.design),
                               loads={"PROBE": (first, second, 10.0)})
        netlist.write(texts, out / f"{name}_cells")
        measured[term] = (schematic - loop_pm(out / f"{name}_cells", out / name)) / 10.0
    estimated, added = margin.estimate(schematic, capacitance, routing, measured)

    # The second simulation: the same capacitance as capacitors on the schematic, and OUT's too
    out_ff = sum(capacitance.nodes["OUT"].values()) + margin.route_capacitance(routing, "OUT")
    loads = {"F1": ("F1", "VSS", added["F1"]), "F2": ("F2", "VSS", added["F2"]), "MG": ("MG", "VSS", added["MG"]),
             "F1F2": ("F1", "F2", added["F1-F2"]), "OUT": ("OUT", "VSS", out_ff)}
    netlist.write(netlist.render(design, "turquoise-fold check margin", str(args.design), loads=loads),
                  out / "loaded_cells")
    simulated = loop_pm(out / "loaded_cells", out / "loaded")

    print(f"{'node':<7}" + "".join(f"{cell:>11}" for cell in CELLS) + f"{'routes':>11}{'added':>11}  fF")
    for node in ("F1", "F2", "MG", "OUT"):
        total = added.get(node, out_ff)
        print(f"{node:<7}" + "".join(f"{capacitance.nodes[node].get(cell, 0.0):11.2f}" for cell in CELLS)
              + f"{margin.route_capacitance(routing, node):11.2f}{total:11.2f}")
    route_coupling = added["F1-F2"] - sum(capacitance.coupling.values())
    print(f"{'F1-F2':<7}" + "".join(f"{capacitance.coupling.get(cell, 0.0):11.2f}" for cell in CELLS)
          + f"{route_coupling:11.2f}{added['F1-F2']:11.2f}")
    print("routes (um): " + ", ".join(f"{net} {route.length:.1f}" for net, route in sorted(routing.items())))
    print("loss in deg per fF, measured here and used, against design review L4's: " + ", ".join(
        f"{term} {measured[term]:.3f} against {margin.SENSITIVITY[term]:.3f}" for term in probes))
    print(f"phase margin at ff and -40 C: schematic {schematic:.2f} deg, estimated {estimated:.2f} deg, "
          f"schematic with the capacitance added {simulated:.2f} deg ({estimated - simulated:+.2f} deg)")
    if not margin.agrees(estimated, simulated):
        raise CheckError(f"the estimate {estimated:.2f} deg lies more than {margin.AGREEMENT_DEG:g} deg from the "
                         f"loop bench with the same capacitance added, {simulated:.2f} deg")
    if not margin.verdict(estimated):
        raise CheckError(f"the estimated phase margin {estimated:.2f} deg lies under the goal of "
                         f"{margin.GOAL_DEG:g} deg")
    print(f"CHECK PASS: the estimate meets the goal of {margin.GOAL_DEG:g} deg")


def _check(args) -> None:
    if args.what == "margin":
        _margin(args)
    elif args.what == "headroom":
        _headroom(args)
    elif args.what == "cross":
        _cross(args)
    elif args.what == "model":
        _model(args)
    elif args.what == "ring":
        from .checks.ring import check_ring, load_input
        ring_input = load_input(args.input)
        design = load_design(args.design, args.kit)
        gds = args.gds or [Path(f"build/gds/{ring_input.cell}.gds")]
        _finish([check_ring(path, design, ring_input) for path in gds])
    else:
        from .checks.lu_b import check_lu_b
        from .checks.wide_metal import check_wide_metal
        results = []
        for path in args.gds or _layouts(args.config):
            results.append(check_lu_b(path))
            results.extend(check_wide_metal(path))
        _finish(results)


def _lut(args) -> None:
    from . import lut
    from .kit import get_kit
    kit = get_kit(args.kit)
    devices = lut.parse_list(args.dev, "--dev")
    lengths = lut.parse_list(args.L, "--L", float)
    widths = lut.parse_list(args.W, "--W", float)
    corners = lut.parse_list(args.corners, "--corners")
    temps = lut.parse_list(args.temps, "--temps", float)
    for path in lut.build(kit, devices, lengths, corners, temps, args.out, args.jobs, widths):
        print(f"wrote {path}")


def _capacitance(text: str) -> float:
    import re
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([pf]?)", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a capacitance such as 1p")
    scale = {"p": 1.0, "f": 1e-3, "": 1e12}[match.group(2)]
    value = float(match.group(1)) * scale
    if not 0 < value < 1e3:
        raise argparse.ArgumentTypeError(f"'{text}' is not a load between 0 and 1 nF")
    return value


def _size(args) -> None:
    from . import predict, size
    from .kit import get_kit
    kit = get_kit(args.kit)
    spec = size.load_spec(args.spec, args.cl)
    print(f"size: reading the device tables in {args.lut}")
    sizer = size.Sizer(spec, size.load_tables(args.lut))
    sizer.progress = print
    figures = sizer.run()
    command = "turquoise-fold size ota"
    text = size.design_text(sizer, figures, str(args.spec), command)

    # The design becomes fc_ota.toml only once it has passed its check, so that `make update` never takes a
    # rejected one; an earlier run's file goes first.
    final, rejected = args.out / "fc_ota.toml", args.out / "fc_ota.rejected.toml"
    final.unlink(missing_ok=True)
    rejected.unlink(missing_ok=True)
    path = netlist.write({"fc_ota.checking.toml": text}, args.out)[0]
    print(size.report(sizer, figures))
    # The noise target is a stretch goal of the specification's, printed and not enforced
    missed = [name for name, _, _, met in sizer.budgets(figures) if not met and "stretch" not in name]

    # Prediction check on the typical buffer at 27 C
    print("size: prediction check in ngspice, on the typical buffer at 27 C")
    design = load_design(path, args.kit)
    supply = {"vdd": spec.vdd, "vcm": spec.vcm, "iref": spec.iref, "cl": spec.cl}
    simulated = predict.simulate(design, kit, args.benches, args.work, str(path), supply)
    bias = figures["operating_point"]
    predicted = dict(figures["typ_27"], pm_deg=figures["phase_margin"]["pm_deg"])
    predicted.update(figures["noise"]["typ_27"])
    for name in predict.DEVICES:
        state = bias.states[name]
        predicted[f"gm_{name}"] = state["gm"]
        predicted[f"vgs_{name}"] = state["vgs"]
        predicted[f"headroom_{name}"] = state["vds"] - state["vdsat"]
    for node in predict.BIAS_LINES:
        predicted[f"node_{node}"] = bias.nodes[node]
    rows = predict.compare(predicted, simulated)
    print(predict.report(rows, simulated))
    misses = [row.name for row in rows if row.miss]
    if missed or misses:
        path.replace(rejected)
        raise predict.PredictionMiss(f"{len(misses)} prediction misses and {len(missed)} budgets missed; the design "
                                     f"is left in {rejected}")
    path.replace(final)
    if final.absolute() == SIZED.absolute():
        print(f"wrote {final}, which sim, layout and views now read unless --design names another; `make update` "
              f"copies it to {COMMITTED}, the committed design")
    else:
        print(f"wrote {final}; sim, layout and views read it with --design {final}")


def _sim(args) -> int:
    from . import sim
    return sim.main(args)


class Help(argparse.ArgumentDefaultsHelpFormatter):
    """Every option's default at the end of its help, unless the help names it already."""

    def _get_help_string(self, action):
        if "default" in (action.help or ""):
            return action.help
        return super()._get_help_string(action)


def parser() -> argparse.ArgumentParser:
    cores = len(os.sched_getaffinity(0))
    top = argparse.ArgumentParser(prog="turquoise-fold", formatter_class=Help)
    top.add_argument("--version", action="version", version=f"%(prog)s {__version__}")
    steps = top.add_subparsers(dest="step", required=True)

    def step(name: str, about: str, block: bool = True):
        command = steps.add_parser(name, help=about, description=about, formatter_class=Help)
        if block:
            command.add_argument("block", choices=["ota"], help="the block, the folded-cascode OTA")
        return command

    def design(command, what: str):
        command.add_argument("--design", type=Path, default=None,
                             help=f"{what} (default: {SIZED}, which size writes, or {COMMITTED} where there is "
                                  "none)")
        command.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")

    def jobs(command):
        command.add_argument("-j", "--jobs", type=int, default=cores,
                             help="cores to share, one ngspice thread each (default: every core that this "
                                  "process may use, %(default)s here)")

    for name, run, out, about in [
        ("netlist", _netlist, "build/cells", "schematic netlists of the cells"),
        ("layout", _layout, "build/layout", "Magic Tcl of the cells, after the netlists into build/cells"),
        ("views", _views, "build/views", "the xschem symbol, the LEF, the schematic netlist and the Verilog-A "
                                         "model of the block, from the design and its layout in build/gds; the "
                                         "model is fitted to signoff sim runs of the extracted block at tt and "
                                         "27 C (the loop bench into 1 and 2 pF, and the slew, supply, swing, "
                                         "amplifier and load benches) and compiled with openvaf"),
    ]:
        command = step(name, about)
        design(command, "design file to render")
        command.add_argument("--out", type=Path, default=Path(out), help="folder of the written files")
        if name == "views":
            command.add_argument("--config", type=Path, default=Path("signoff/fc_ota.toml"),
                                 help="sign-off configuration with the benches of the model's figures")
            jobs(command)
        command.set_defaults(run=run)

    sheet = step("datasheet", "doc/datasheet.md and its plots from a full signoff run", block=False)
    sheet.add_argument("--run", dest="signoff_run", type=Path, default=SIGNOFF_RUN,
                       help="folder of the signoff run")
    sheet.add_argument("--config", type=Path, default=Path("signoff/fc_ota.toml"), help="sign-off configuration")
    design(sheet, "design file of the schematic's slew plot")
    sheet.set_defaults(run=_datasheet)

    table = step("lut", "device tables from ngspice, one process per corner", block=False)
    table.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")
    table.add_argument("--dev", default="sg13_hv_nmos,sg13_hv_pmos", help="device models, with commas")
    table.add_argument("--L", default="0.5,1,2,4,10", help="lengths in um, with commas")
    table.add_argument("--W", default="2,2.5,5", help="widths in um, from the unit floor to the unit ceiling")
    table.add_argument("--corners", default="typ,ff,ss,sf,fs", help="corners, with commas")
    table.add_argument("--temps", default="-40,27,125", help="temperatures in C, with commas")
    table.add_argument("--out", type=Path, default=Path("build/lut"), help="folder of the tables and their runs")
    table.add_argument("--jobs", type=int, default=cores,
                       help="corners swept at once (default: every core that this process may use, %(default)s "
                            "here, at most one a corner)")
    table.set_defaults(run=_lut)

    sizing = step("size", "gm/ID sizing into build/design and its prediction check")
    sizing.add_argument("--spec", type=Path, default=Path("specs/fc_ota.toml"), help="sizing targets and pins")
    sizing.add_argument("--cl", type=_capacitance, default=None,
                        help="load capacitance, such as 1p (default: cl_pf of the sizing targets)")
    sizing.add_argument("--kit", default="ihp-sg13g2", help="process kit under PDK_ROOT")
    sizing.add_argument("--lut", type=Path, default=Path("build/lut"), help="folder of the device tables")
    sizing.add_argument("--out", type=Path, default=Path("build/design"), help="folder of the written design file")
    sizing.add_argument("--benches", type=Path, default=Path("benches"), help="benches of the prediction check")
    sizing.add_argument("--work", type=Path, default=Path("build/predict"), help="run folder of the check")
    sizing.set_defaults(run=_size)

    simulation = step("sim", "the benches at the corners through signoff sim, after the netlists into build/cells")
    simulation.add_argument("--corners", default="all", help="all, or corners of the limits file with commas")
    simulation.add_argument("--temps", default="all", help="all, or temperatures in C with commas")
    simulation.add_argument("--bench", default="all", help="all benches that feed a row, or names with commas")
    simulation.add_argument("--mc", type=int, default=None,
                            help="mismatch samples a point for the rows that have any, or 0 to leave those rows "
                                 "out (default: each row's own, the specification's 40)")
    simulation.add_argument("--seed", type=int, default=SEED, help="draw of the samples, as signoff sim's --seed")
    simulation.add_argument("--post-layout", action="store_true",
                            help="the extracted netlist of fc_ota, extracted first where it is missing or older "
                                 "than build/gds/fc_ota.gds")
    jobs(simulation)
    simulation.add_argument("--study", choices=["clamps", "crossings"],
                            help="a study outside sign-off (default: none, the benches of the rows)")
    design(simulation, "design file, rendered into build/cells before the runs")
    simulation.add_argument("--config", type=Path, default=Path("signoff/fc_ota.toml"),
                            help="sign-off configuration with the benches and the limits")
    simulation.add_argument("--out", type=Path, default=None,
                            help="run folder (default: build/sim, or build/sim_post with --post-layout)")
    simulation.set_defaults(run=_sim)

    check = step("check", "own checks: layout checks on the built GDS, and the headroom, cross-check and margin "
                 "reports on the schematic", block=False)
    check.add_argument("what", choices=["ring", "rules", "headroom", "cross", "margin", "model"],
                       help="the check to run")
    check.add_argument("--model", type=Path, default=Path("views/fc_ota.va"),
                       help="model: the Verilog-A model to compile and hold against the extracted block")
    check.add_argument("--gds", type=Path, nargs="+",
                       help="ring and rules: layouts to check (default: those of the configuration)")
    design(check, "design file of the ring check, the cross-check and the margin estimate")
    check.add_argument("--input", type=Path, default=Path("checks/guard_ring.toml"), help="the ring check's input")
    check.add_argument("--config", type=Path, default=Path("signoff/fc_ota.toml"), help="sign-off configuration")
    check.add_argument("--spec", type=Path, default=Path("specs/fc_ota.toml"), help="the load of the cross-check")
    check.add_argument("--corners", default="all", help="headroom and cross: all, or corners with commas")
    check.add_argument("--temps", default="all", help="headroom and cross: all, or temperatures with commas")
    jobs(check)
    check.add_argument("--out", type=Path, default=None,
                       help="run folder (default: build/headroom, build/cross, build/margin or build/model)")
    check.set_defaults(run=_check)
    return top


def _default_design(args) -> Path:
    """The design that size wrote last, or the committed one where it has written none."""
    if SIZED.is_file():
        chosen, why = SIZED, "the one that size wrote last"
    else:
        chosen, why = COMMITTED, f"the committed one, as there is no {SIZED} from size"
    # The checks that read only built files have no use for a design
    if not (args.step == "check" and args.what in ("rules", "headroom")):
        print(f"design {chosen}, {why}; --design names another")
    return chosen


def main(argv=None) -> int:
    # Progress reaches a pipe or a log line by line, as it reaches a terminal
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    args = parser().parse_args(argv)
    if getattr(args, "design", COMMITTED) is None:
        args.design = _default_design(args)
    try:
        return args.run(args) or 0
    except (DesignError, KitError, LayoutError, CheckError, LutError, NgspiceError, SizingError,
            PredictionMiss, SimError, ViewError, ModelError, DatasheetError) as error:
        print(f"turquoise-fold: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"turquoise-fold: {args.step} stopped by Ctrl-C", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
