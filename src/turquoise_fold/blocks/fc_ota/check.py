"""The prediction check of fc_ota: the sizing's figures held against the typical buffer in ngspice."""

import shutil
from pathlib import Path

import jinja2

from ... import ngspice
from ...design import Design
from ...kit import Kit
from ...lut import CORNERS
from ...predict import Row, bench_deck, parse_figures
from . import netlist
from .devices import MARGIN_CORNER

NOISE_SHARES = ["share_pair_pct", "share_fold_pct", "share_mirror_pct", "share_other_pct"]
BENCHES = {"loop": ["dc_gain_db", "ugf_mhz", "pm_deg"], "slew": ["rise_vus", "fall_vus"],
           "noise": ["vn_10k_nv"] + NOISE_SHARES}

# Node names of the buffer as the operating-point deck sees them
NODES = {"VDD": "vdd", "VSS": "vss", "INP": "inp", "OUT": "out", "VBN": "iref", "VBP": "xdut.vbp",
         "VCP": "xdut.vcp", "VCN": "xdut.vcn", "F1": "xdut.f1", "F2": "xdut.f2", "TAIL": "xdut.tail",
         "MG": "xdut.mg", "S7": "xdut.xmirror.s7", "S8": "xdut.xmirror.s8"}

# Device: instance of its cell in fc_ota, gate node, source node, polarity
DEVICES = {
    "Q1": ("xpair", "INP", "TAIL", "n"), "Q2": ("xpair", "OUT", "TAIL", "n"),
    "Q3": ("xfold", "VBP", "VDD", "p"), "Q4": ("xfold", "VBP", "VDD", "p"),
    "Q5": ("xfold", "VCP", "F1", "p"), "Q6": ("xfold", "VCP", "F2", "p"),
    "Q7": ("xmirror", "VCN", "S7", "n"), "Q8": ("xmirror", "VCN", "S8", "n"),
    "Q9": ("xmirror", "MG", "VSS", "n"), "Q10": ("xmirror", "MG", "VSS", "n"),
    "Q11": ("xfold", "VBP", "VDD", "p"), "Q12": ("xclamp", "VBP", "F1", "n"), "Q13": ("xclamp", "VBP", "F2", "n"),
    "QT": ("xbias", "VBN", "VSS", "n"),
    "QB1": ("xbias", "VBN", "VSS", "n"), "QB2": ("xbias", "VBN", "VSS", "n"), "QB3": ("xbias", "VBN", "VSS", "n"),
    "QB4": ("xfold", "VCP", "VDD", "p"), "QB5": ("xfold", "VBP", "VDD", "p"), "QB6": ("xbias", "VCN", "VSS", "n"),
}
# The clamps are off at rest, so their gm and headroom are not compared, only their VGS.
OFF_AT_REST = {"Q12", "Q13"}
BIAS_LINES = ("VBP", "VCP", "VCN")

TOLERANCES = {"gain_db": 3.0, "ugf": 0.20, "slew": 0.20, "gm": 0.15, "vgs_v": 0.050, "headroom_v": 0.025,
              "bias_v": 0.025, "noise": 0.20, "share_points": 10.0, "pm_deg": 1.0}


def simulate(design: Design, kit: Kit, benches: Path, folder: Path, source: str, supply: dict) -> dict:
    """Figures of the loop, slew and noise benches and the operating point at tt and 27 C, and the loop's phase
    margin at ff and -40 C.

    supply holds vdd, vcm, iref and cl of the sizing, for the operating point; the benches take the
    design's conditions through their .param lines.
    """
    if folder.exists():
        shutil.rmtree(folder)
    cells = netlist.write(netlist.render(design, "turquoise-fold size ota", source), folder / "cells")
    cells = [str(path.resolve()) for path in cells]
    simulated = {}
    for bench, names in BENCHES.items():
        run = ngspice.prepare(folder / bench, kit)
        deck = run / f"{bench}.sp"
        deck.write_text(bench_deck((benches / f"{bench}.sp").read_text(), cells, "typ", 27.0,
                                   design.bench_parameters()))
        try:
            log = ngspice.run(deck, kit, timeout=600, strict=False)
        except ngspice.NgspiceError as error:
            simulated[f"{bench}_error"] = str(error)
            continue
        simulated.update(parse_figures(log, names))

    # The loop at the sizing's phase-margin point
    run = ngspice.prepare(folder / "loop_margin", kit)
    deck = run / "loop.sp"
    deck.write_text(bench_deck((benches / "loop.sp").read_text(), cells, *MARGIN_CORNER, design.bench_parameters()))
    try:
        log = ngspice.run(deck, kit, timeout=600, strict=False)
    except ngspice.NgspiceError as error:
        simulated["loop_margin_error"] = str(error)
    else:
        margin = parse_figures(log, ["pm_deg"])
        if "pm_deg" in margin:
            simulated["pm_deg_margin"] = margin["pm_deg"]

    run = ngspice.prepare(folder / "op", kit)
    # gm of every unit, and VDS and VDSAT of each device's first unit
    units, firsts = [], []
    for name, (instance, _, _, _) in DEVICES.items():
        device = design.device(name)
        paths = [f"xdut.{instance}.x{name.lower()}_{unit}.n{device.model}" for unit in range(1, device.units + 1)]
        units += [(f"{name}_{unit}", path) for unit, path in enumerate(paths, 1)]
        firsts.append((name, paths[0]))
    environment = jinja2.Environment(loader=jinja2.PackageLoader(__package__, "templates"),
                                     undefined=jinja2.StrictUndefined)
    mos, res = CORNERS["typ"]
    deck = run / "op.sp"
    deck.write_text(environment.get_template("op.sp.j2").render(
        corner="tt", temp=27, mos=mos, res=res, cells=cells, nodes=NODES, units=units, firsts=firsts, **supply))
    try:
        log = ngspice.run(deck, kit, timeout=600, strict=False)
    except ngspice.NgspiceError as error:
        simulated["op_error"] = str(error)
        return simulated
    values = parse_figures(log, [f"node_{node}" for node in NODES] + [f"gm_{unit}" for unit, _ in units]
                           + [f"{what}_{name}" for name, _ in firsts for what in ("vds", "vdss")])
    nodes = {node: values.get(f"node_{node}") for node in NODES}
    for node in BIAS_LINES:
        if isinstance(nodes.get(node), float):
            simulated[f"node_{node}"] = nodes[node]
    for name, (_, gate, source_node, polarity) in DEVICES.items():
        gms = [values.get(f"gm_{name}_{unit}") for unit in range(1, design.device(name).units + 1)]
        if all(isinstance(gm, float) for gm in gms):
            simulated[f"gm_{name}"] = sum(abs(gm) for gm in gms)
        g, s = nodes.get(gate), nodes.get(source_node)
        if isinstance(g, float) and isinstance(s, float):
            simulated[f"vgs_{name}"] = g - s if polarity == "n" else s - g
        vds, vdss = values.get(f"vds_{name}"), values.get(f"vdss_{name}")
        if isinstance(vds, float) and isinstance(vdss, float):
            simulated[f"headroom_{name}"] = abs(vds) - abs(vdss)
    return simulated


def compare(predicted: dict, simulated: dict) -> list:
    """Rows of the check; predicted holds the typical figures, the phase margin at ff and -40 C (pm_deg), each
    device's gm, VGS and VDS - VDSAT, and the bias lines."""
    rows = [
        Row("dc_gain_db", predicted.get("dc_gain_db"), simulated.get("dc_gain_db"), "db", TOLERANCES["gain_db"]),
        Row("ugf_mhz", predicted.get("ugf_mhz"), simulated.get("ugf_mhz"), "relative", TOLERANCES["ugf"]),
        Row("pm_deg_ff_m40", predicted.get("pm_deg"), simulated.get("pm_deg_margin"), "degrees",
            TOLERANCES["pm_deg"]),
        Row("rise_vus", predicted.get("slew_vus"), simulated.get("rise_vus"), "relative", TOLERANCES["slew"]),
        Row("fall_vus", predicted.get("slew_vus"), simulated.get("fall_vus"), "relative", TOLERANCES["slew"]),
        Row("vn_10k_nv", predicted.get("vn_10k_nv"), simulated.get("vn_10k_nv"), "relative", TOLERANCES["noise"]),
    ]
    rows += [Row(share, predicted.get(share), simulated.get(share), "points", TOLERANCES["share_points"])
             for share in NOISE_SHARES]
    for name in DEVICES:
        if name not in OFF_AT_REST:
            rows.append(Row(f"gm_{name}", predicted.get(f"gm_{name}"), simulated.get(f"gm_{name}"), "relative",
                            TOLERANCES["gm"]))
        rows.append(Row(f"vgs_{name}", predicted.get(f"vgs_{name}"), simulated.get(f"vgs_{name}"), "volts",
                        TOLERANCES["vgs_v"]))
        if name not in OFF_AT_REST:
            rows.append(Row(f"headroom_{name}", predicted.get(f"headroom_{name}"), simulated.get(f"headroom_{name}"),
                            "volts", TOLERANCES["headroom_v"]))
    for node in BIAS_LINES:
        rows.append(Row(f"node_{node}", predicted.get(f"node_{node}"), simulated.get(f"node_{node}"), "volts",
                        TOLERANCES["bias_v"]))
    return [row.judge() for row in rows]


def report(rows: list, simulated: dict) -> str:
    lines = ["check            predicted   simulated  verdict"] + [row.line() for row in rows]
    for key in ("loop_error", "slew_error", "noise_error", "loop_margin_error", "op_error"):
        if key in simulated:
            lines.append(f"{key}: {simulated[key]}")
    if "pm_deg" in simulated:
        lines.append(f"phase margin of the typical buffer {simulated['pm_deg']:.1f} deg (not predicted)")
    misses = [row for row in rows if row.miss]
    if misses:
        lines.append(f"prediction check failed: {len(misses)} misses")
        lines += [f"  miss {row.name}: {row.miss}" for row in misses]
    else:
        lines.append(f"prediction check passed: {len(rows)} figures within their tolerances")
    return "\n".join(lines)
