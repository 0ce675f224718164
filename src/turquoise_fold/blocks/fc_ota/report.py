"""The design file that the sizing of fc_ota writes, and the report that it prints."""

from ...design import CONDITIONS
from ...lut import CORNERS
from .devices import ORDER, model

# The reference paper's figures, from a 0.18 um node at 1.8 V, printed for comparison only
PAPER = {"dc_gain_db": 47.0, "power_mw": 0.770}


def design_text(sizer, figures: dict, spec_path: str, command: str) -> str:
    d = sizer.devices
    lines = [f"# Written by {command} from {spec_path}; re-size rather than edit.",
             'kit = "ihp-sg13g2"', ""]
    lines += [f"# {note}" for note in sizer.notes] + ([""] if sizer.notes else [])
    conditions = {"cl_pf": sizer.spec.cl * 1e12, "iref_ua": sizer.spec.iref * 1e6, "vcm_v": sizer.spec.vcm}
    if any(abs(value - CONDITIONS[key]) > 1e-9 for key, value in conditions.items()):
        lines += ["# The load, reference current and common mode that the benches take for this design",
                  "[conditions]"] + [f"{key} = {value:g}" for key, value in conditions.items()] + [""]
    for name in ORDER:
        device = d[name]
        lines += [f"[device.{name}]", f'model = "{model(name)}"', f"w_um = {device.w_um:.3f}",
                  f"l_um = {device.l_um:.3f}", f"units = {device.units}", ""]
    lines += ["# One dummy finger at each end of both rows of the pair", "[cell.fc_pair]", "dummies = 4", ""]
    lines += ["# Predictions of the sizing step from the device tables", "[prediction]"]
    for label in ("typ_27", "ss_125", "ff_125"):
        for key, value in figures[label].items():
            lines.append(f"{key}_{label} = {value:.4g}")
    lines += [f"supply_ua = {figures['supply_ua']:.4g}", f"power_mw = {figures['power_mw']:.4g}",
              f"offset_sigma_mv = {figures['offset_sigma_mv']:.4g}"]
    lines += ["", "# Least VDS - VDSAT of each device over the 15 points of the specification"]
    for name, worst in figures["headroom"].items():
        lines.append(f"headroom_{name.lower()}_v = {worst['v']:.4g}  # at {worst['corner']} and {worst['temp']:g} C")
    lines += ["", "# Typical operating point at 27 C; PMOS voltages are magnitudes"]
    bias = figures["operating_point"]
    for name in ORDER:
        state = bias.states[name]
        lines += [f"[operating_point.{name}]", f"id_ua = {state['id'] * 1e6:.4g}", f"gm_us = {state['gm'] * 1e6:.4g}",
                  f"vgs_v = {state['vgs']:.4f}", f"vds_v = {state['vds']:.4f}", f"vsb_v = {state['vsb']:.4f}",
                  f"vdsat_v = {state['vdsat']:.4f}", ""]
    lines += ["[operating_point.nodes]"] + [f"{node} = {value:.4f}" for node, value in bias.nodes.items()]
    return "\n".join(lines) + "\n"


def coverage(sizer) -> str:
    """Which corners and temperatures the sizing covered, and which of the table set it lacked."""
    held = list(sizer.tables)
    lacking = [corner for corner in CORNERS if corner not in held]
    line = (f"sized over the corners {', '.join(held)} at {', '.join(f'{t:g}' for t in sizer.temps)} C, "
            "as the tables hold them")
    if lacking:
        line += f"; no table of {', '.join(lacking)}, so those corners are not covered"
    return line


def report(sizer, figures: dict) -> str:
    rows = ["device   model          W (um)   L (um)  units   ID (uA)  gm/ID   VGS (V)  VDS (V)  VDS-VDSAT worst"]
    bias = figures["operating_point"]
    for name in ORDER:
        device, state = sizer.devices[name], bias.states[name]
        gm_id = state["gm"] / state["id"] if state["id"] else 0.0
        worst = figures["headroom"].get(name)
        room = f"{worst['v']:7.3f} at {worst['corner']} {worst['temp']:g} C" if worst else "    off at rest"
        rows.append(f"{name:<8} {model(name):<13} {device.w_um:8.3f} {device.l_um:8.3f} {device.units:6d} "
                    f"{state['id'] * 1e6:9.2f} {gm_id:6.2f} {state['vgs']:9.3f} {state['vds']:8.3f}  {room}")
    rows.append("")
    rows.append("prediction          tt 27 C   ss 125 C   ff 125 C")
    for key, unit in (("dc_gain_db", "dB"), ("ugf_mhz", "MHz"), ("slew_vus", "V/us"), ("gm1_us", "uS"), ("cout_pf", "pF")):
        rows.append(f"{key:<18}" + "".join(f"{figures[c][key]:10.2f}" for c in ("typ_27", "ss_125", "ff_125")) + f"  {unit}")
    rows.append(f"supply current {figures['supply_ua']:.1f} uA, power {figures['power_mw']:.3f} mW at 3.3 V; "
                f"offset sigma {figures['offset_sigma_mv']:.2f} mV")
    pinned = sizer.spec.fold is not None and sizer.spec.tail is not None
    rows.append(f"load {sizer.spec.cl * 1e12:g} pF: I3 {sizer.fold * 1e6:g} uA and tail {sizer.tail * 1e6:g} uA, "
                + ("pinned by the targets" if pinned else "chosen from the load"))
    rows.append(f"supply current at the worst point {figures['supply_worst_ua']:.1f} uA at "
                f"{figures['supply_worst_at']}, against the sizing target of {sizer.spec.supply * 1e6:g} uA")
    typical, hot = figures["noise"]["typ_27"], figures["noise"]["ss_125"]
    rows.append(f"input-referred noise at 10 kHz {typical['vn_10k_nv']:.1f} nV/rtHz at tt and 27 C and "
                f"{hot['vn_10k_nv']:.1f} at ss and 125 C; of its power at tt and 27 C the pair takes "
                f"{typical['share_pair_pct']:.1f} %, Q3/Q4 {typical['share_fold_pct']:.1f} % and Q9/Q10 "
                f"{typical['share_mirror_pct']:.1f} %")
    margin = figures["phase_margin"]
    rows.append(f"phase margin at ff and -40 C {margin['pm_deg']:.1f} deg predicted, with the UGF at "
                f"{margin['ugf_mhz']:.1f} MHz, the folding pole at {margin['folding_pole_mhz']:.0f} MHz "
                f"({margin['folding_ff']:.0f} fF) and the mirror's at {margin['mirror_pole_mhz']:.0f} MHz "
                f"({margin['mirror_ff']:.0f} fF), against the target of {sizer.spec.phase_margin:g} deg")
    rows.append(f"reference paper, for comparison only (0.18 um node at 1.8 V): DC gain {PAPER['dc_gain_db']:g} dB, "
                f"power {PAPER['power_mw']:.3f} mW")
    rows.append("")
    rows.append(coverage(sizer))
    rows += sizer.notes
    rows.append("")
    for name, value, target, met in sizer.budgets(figures):
        rows.append(f"{'met   ' if met else 'MISSED'} {name}: {value:.3f} against {target:.3f}")
    return "\n".join(rows)
