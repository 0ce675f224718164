"""The Verilog-A macromodel of the block: its parameters from the extracted block, and its check against it."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ... import ngspice, tomlfile
from ...design import CONDITIONS, load_design
from ...kit import Kit, get_kit
from ...predict import bench_deck, parse_figures
from ...sim import SimError, load_setup, read_runs, run_signoff, used_parameters
from .. import BlockError

# The figures that the model is made from and judged on, by the bench that prints them
BENCHES = {"loop": ["dc_gain_db", "ugf_mhz", "pm_deg"], "slew": ["rise_vus", "fall_vus"], "supply": ["idd_ua"],
           "swing": ["out_high_v", "out_low_v"],
           "amplifier": ["bw_mhz", "peaking_db", "cin_ff", "cdiff_ff", "driven_high_v", "driven_low_v",
                         "driven_high_ua", "driven_low_ua", "vdd_v"],
           "load": ["idd_source_ua", "idd_sink_ua"]}
FIT_POINT = ("tt", 27.0)
# Points where the model's error is given as a figure, not judged
OTHER_POINTS = [("ss", 125.0), ("ff", -40.0)]
# A second load for the loop bench, from which the block's own output capacitance follows
SECOND_LOAD = "2p"
# Width of the knee at the half-gain levels, in volts
KNEE = 0.01
# signoff's RC extraction splits the wires into another network on each run of one GDS. Between two runs the
# output capacitance, a small difference of two fitted ones, moved by 0.8 % and the other parameters by 0.02 %
# at most, so the committed model is held against a fresh fit within this share (signoff/pending, the rebuilt
# row of the model).
REBUILT_TOLERANCE = 0.05
PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)\s*(?:from\s+\S+\s*)?;\s*$")

# How far the model may lie from the extracted block: (kind, tolerance, unit)
TOLERANCES = {
    "dc_gain_db": ("absolute", 1.0, "dB"), "ugf_mhz": ("relative", 0.10, "MHz"), "pm_deg": ("absolute", 3.0, "deg"),
    "rise_vus": ("relative", 0.10, "V/us"), "fall_vus": ("relative", 0.10, "V/us"),
    "idd_ua": ("relative", 0.05, "uA"), "out_high_v": ("absolute", 0.05, "V"), "out_low_v": ("absolute", 0.05, "V"),
    "bw_mhz": ("relative", 0.10, "MHz"), "peaking_db": ("absolute", 0.5, "dB"),
    "cin_ff": ("relative", 0.10, "fF"), "cdiff_ff": ("relative", 0.10, "fF"),
    "driven_high_v": ("absolute", 0.05, "V"), "driven_low_v": ("absolute", 0.05, "V"),
    "idd_source_ua": ("relative", 0.05, "uA"), "idd_sink_ua": ("relative", 0.05, "uA"),
}
# signoff names a run's folder by its corner and settings, such as tt_cl_2p_temp_27.0; the other settings are
# the same in every run of one call, so only the corner and the temperature are read, and samples are refused
RUN = re.compile(r"^(?!.*_sample_)(?P<corner>[a-z]+)_(?:[a-z]\w*_[^_]+_)*?temp_(?P<temp>-?\d+(?:\.\d+)?)"
                 r"(?:_[a-z]\w*_[^_]+)*$")
WRAPPER = """* fc_ota as the Verilog-A model, compiled by openvaf and loaded by ngspice as OSDI
.model fc_ota_model fc_ota_va
.subckt fc_ota VDD VSS INP INN OUT IREF
NMODEL VDD VSS INP INN OUT IREF fc_ota_model
.ends fc_ota
"""


class ModelError(BlockError):
    pass


def block_figures(setup, out: Path, corners: list, temps: list, jobs: int, echo=print,
                  parameters: dict | None = None, benches: dict = BENCHES) -> dict:
    """The benches' figures on the extracted block through signoff sim, keyed by (corner, temperature)."""
    found = {}
    for bench, names in benches.items():
        if bench not in setup.benches:
            raise ModelError(f"{setup.config} has no [[bench]] named {bench}")
        folder = out / bench
        shutil.rmtree(folder, ignore_errors=True)
        # signoff sim also exits 1 where a figure misses its row, as the loop's UGF into the second load may;
        # the fit needs the figures, so only a figure that no run printed fails it
        code = run_signoff(setup, bench, folder, corners, temps, jobs=jobs, schematic=False, echo=echo,
                           parameters=used_parameters(setup.benches[bench], parameters or {}))
        try:
            runs = read_runs(folder / "spec" / bench, names, RUN)
        except SimError as error:
            raise ModelError(f"signoff sim of {bench} on the extracted block, which exited {code}, left no "
                             f"figures to fit: {error}") from None
        for point, figures in runs.items():
            found.setdefault(point, {}).update(figures)
    return found


def reference_voltage(design_path: Path) -> float:
    """VBN of the design file's operating point, the voltage of the IREF pin at the sized reference current."""
    data = tomlfile.read(design_path, "the design file", ModelError)
    value = data.get("operating_point", {}).get("nodes", {}).get("VBN")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 10:
        raise ModelError(f"operating_point.nodes.VBN of {design_path} is {value!r}, not a voltage")
    return float(value)


def fit(nominal: dict, second: dict, load: float, second_load: float, iref: float, vbn: float) -> dict:
    """The model's parameters from the block's figures at two loads, in SI units.

    The loop gain of the buffer is gm / (s (CL + C)) with a second pole p2, where C is all that OUT carries
    beside the load, the inputs' capacitance at INN included. At the unity-gain frequency
    wu / p2 = tan(90 deg - PM) and gm = wu (CL + C) / sin(PM); two loads give C and gm.
    """
    def scale(figures):
        wu = 2 * math.pi * figures["ugf_mhz"] * 1e6
        return wu / math.sin(math.radians(figures["pm_deg"]))

    first, other = scale(nominal), scale(second)
    if first <= other:
        raise ModelError("the loop is no slower into the second load, so no output capacitance follows")
    node = (other * second_load - first * load) / (first - other)
    cin, cdiff = nominal["cin_ff"] * 1e-15, nominal["cdiff_ff"] * 1e-15
    if cin < 0 or cdiff < 0:
        raise ModelError(f"the block's input capacitance is negative: {nominal['cin_ff']:.2f} fF to VSS and "
                         f"{nominal['cdiff_ff']:.2f} fF between the inputs")
    cout = node - cin - cdiff
    if cout < 0:
        raise ModelError(f"the two loads give an output capacitance of {cout * 1e15:.2f} fF once the inputs' "
                         f"{(cin + cdiff) * 1e15:.2f} fF at INN are taken out")
    total = load + node
    gm = first * total
    wu = 2 * math.pi * nominal["ugf_mhz"] * 1e6
    rout = 10 ** (nominal["dc_gain_db"] / 20) / gm
    irise, ifall = nominal["rise_vus"] * 1e6 * total, nominal["fall_vus"] * 1e6 * total
    vhigh, vlow = nominal["out_high_v"], nominal["out_low_v"]

    # At each driven limit the full slew current, faded by tanh(headroom / vsat), carries the load's current and
    # what the output resistance and the knee draw there
    def fade(headroom: float, current: float, slew: float, side: str) -> float:
        if headroom <= 0:
            raise ModelError(f"the block's driven {side} limit leaves no headroom to its rail")
        if not 0 < current < slew:
            raise ModelError(f"the block carries {current * 1e6:.2f} uA at its driven {side} limit, "
                             f"outside 0 to its slew current of {slew * 1e6:.2f} uA")
        return headroom / math.atanh(current / slew)

    def softplus(x: float) -> float:
        return x if x > 30 else math.log1p(math.exp(x))

    vdd, high, low = nominal["vdd_v"], nominal["driven_high_v"], nominal["driven_low_v"]
    sourced = (nominal["driven_high_ua"] * 1e-6 + (high - vdd / 2) / rout
               + 2 * KNEE / rout * softplus((high - vhigh) / KNEE))
    sunk = (-nominal["driven_low_ua"] * 1e-6 + (vdd / 2 - low) / rout
            + 2 * KNEE / rout * softplus((vlow - low) / KNEE))
    return {
        "cin": cin,
        "cdiff": cdiff,
        "gm": gm,
        "rout": rout,
        "cout": cout,
        "tau2": math.tan(math.radians(90 - nominal["pm_deg"])) / wu,
        "irise": irise,
        "ifall": ifall,
        "vhigh": vhigh,
        "vlow": vlow,
        "knee": KNEE,
        "vsat_high": fade(vdd - high, sourced, irise, "high"),
        "vsat_low": fade(low, sunk, ifall, "low"),
        "kdd": (nominal["idd_ua"] * 1e-6 - iref) / iref,
        "riref": vbn / iref,
    }


def render(parameters: dict, command: str, source: str, load_pf: float, iref_ua: float) -> str:
    environment = jinja2.Environment(loader=jinja2.PackageLoader(__package__, "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    shown = {name: f"{value:.6g}" for name, value in parameters.items()}
    return environment.get_template("fc_ota.va.j2").render(command=command, source=source, cl_pf=f"{load_pf:g}",
                                                            iref_ua=f"{iref_ua:g}", **shown)


def read_parameters(text: str) -> dict:
    """Each parameter of a written model by name; a parameter line that can't be read is an error."""
    found = {}
    for line in text.splitlines():
        if not line.strip().startswith("parameter"):
            continue
        match = PARAMETER.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ModelError(f"a parameter line of the model can't be read: {line.strip()}")
        found[match.group(1)] = value
    if not found:
        raise ModelError("the model holds no parameters")
    return found


def parameter_drift(committed: dict, built: dict, tolerance: float = REBUILT_TOLERANCE) -> list:
    """(name, committed, built, relative difference, within) of every parameter; one on one side only is an error."""
    if set(committed) != set(built):
        raise ModelError(f"the committed model's parameters differ from the fresh fit's: "
                         f"{' '.join(sorted(set(committed) ^ set(built)))}")
    rows = []
    for name in committed:
        old, new = committed[name], built[name]
        drift = 0.0 if old == new else abs(new - old) / abs(old) if old else math.inf
        rows.append((name, old, new, drift, drift <= tolerance))
    return rows


def compile_model(source: Path, osdi: Path, timeout: int = 300) -> Path:
    """openvaf's OSDI of a Verilog-A file; a file that doesn't compile is an error."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    if not source.is_file():
        raise ModelError(f"no Verilog-A model at {source}")
    osdi.parent.mkdir(parents=True, exist_ok=True)
    osdi.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"openvaf did not compile {source} within {timeout} s") from None
    if done.returncode != 0 or not osdi.is_file():
        text = re.sub(r"\x1b\[[0-9;]*m", "", done.stdout + done.stderr)
        lines = [line for line in text.splitlines() if "error" in line.lower()]
        raise ModelError(f"openvaf could not compile {source}: {lines[0].strip() if lines else 'no output'}")
    return osdi


def run_model(osdi: Path, text: str, run: Path, kit: Kit, temp: float) -> str:
    """A bench's log with the model in place of the block, run in ngspice with the OSDI loaded.

    The model holds no device of the kit, so the kit's typical models are loaded only because the benches
    name them.
    """
    ngspice.prepare(run, kit)
    with (run / ".spiceinit").open("a") as handle:
        handle.write(f"\nosdi {osdi.resolve()}\n")
    wrapper = run / "fc_ota_model.spice"
    wrapper.write_text(WRAPPER)
    deck = run / f"{run.name}.sp"
    deck.write_text(bench_deck(text, [str(wrapper.resolve())], "typ", temp))
    try:
        return ngspice.run(deck, kit, timeout=600, strict=False)
    except ngspice.NgspiceError as error:
        raise ModelError(str(error)) from None


def model_figures(osdi: Path, benches: Path, folder: Path, kit: Kit, temp: float) -> dict:
    """The benches' figures with the model in place of the block."""
    if folder.exists():
        shutil.rmtree(folder)
    found = {}
    for bench, names in BENCHES.items():
        log = run_model(osdi, (benches / f"{bench}.sp").read_text(), folder / bench, kit, temp)
        figures = parse_figures(log, names)
        bad = [name for name in names if not isinstance(figures.get(name), float) or not math.isfinite(figures[name])]
        if bad:
            raise ModelError(f"the model's {bench} run gives no number for {', '.join(bad)}; see {folder / bench}")
        found.update(figures)
    return found


@dataclass
class Comparison:
    name: str
    block: float
    model: float

    @property
    def error(self) -> float:
        kind = TOLERANCES[self.name][0]
        if kind == "relative":
            return (self.model - self.block) / self.block
        return self.model - self.block

    @property
    def met(self) -> bool:
        return abs(self.error) <= TOLERANCES[self.name][1]

    def line(self) -> str:
        kind, tolerance, unit = TOLERANCES[self.name]
        error = f"{self.error:+.1%}" if kind == "relative" else f"{self.error:+.3g} {unit}"
        limit = f"{tolerance:.0%}" if kind == "relative" else f"{tolerance:g} {unit}"
        return (f"{self.name:<12}{self.block:>12.4g}{self.model:>12.4g}{error:>14}{limit:>10}  "
                f"{'met' if self.met else 'MISSED'}")


def compare(block: dict, model: dict) -> list:
    """One comparison a figure; a figure missing on either side, or not a finite number, is an error."""
    rows = []
    for name in TOLERANCES:
        values = (block.get(name), model.get(name))
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in values):
            raise ModelError(f"{name} is missing or not a number: block {values[0]}, model {values[1]}")
        if TOLERANCES[name][0] == "relative" and values[0] == 0:
            raise ModelError(f"{name} of the block is 0, so no relative error follows")
        rows.append(Comparison(name, float(values[0]), float(values[1])))
    return rows


def table(rows: list) -> str:
    head = f"{'figure':<12}{'block':>12}{'model':>12}{'error':>14}{'allowed':>10}"
    return "\n".join([head] + [row.line() for row in rows])


def fitted(config: Path, design_path: Path, kit: str, gds: Path, out: Path, jobs: int, command: str) -> str:
    """The model's text, its parameters fitted to signoff sim runs of the extracted block at FIT_POINT."""
    design = load_design(design_path, kit)
    conditions = design.bench_parameters() if design.conditions != CONDITIONS else {}
    corner, temp = FIT_POINT
    runs = out / "runs"
    print(f"the model's figures of the extracted block at {corner} and {temp:g} C, through signoff sim", flush=True)
    setup = load_setup(config)
    nominal = block_figures(setup, runs / "nominal", [corner], [temp], jobs, figures_line, conditions)
    second = block_figures(setup, runs / "second_load", [corner], [temp], jobs, figures_line,
                           dict(conditions, cl=SECOND_LOAD), benches={"loop": BENCHES["loop"]})
    load_pf, iref_ua = design.conditions["cl_pf"], design.conditions["iref_ua"]
    parameters = fit(nominal[(corner, temp)], second[(corner, temp)], load_pf * 1e-12, ngspice.number(SECOND_LOAD),
                     iref_ua * 1e-6, reference_voltage(design_path))
    return render(parameters, command, f"{design_path} and {gds}", load_pf, iref_ua)


def figures_line(line: str) -> None:
    """signoff sim's line of a run's figures; its verdicts on rows don't apply to the model's runs."""
    if not line.strip().startswith(("row ", "Not a sign-off")):
        print(line)


def check(model: Path, config: Path, design_path: Path, kit: str, out: Path, jobs: int) -> None:
    """The committed model in the benches against the extracted block, as a user would run it; prints its figures
    and raises ModelError on a miss."""
    setup = load_setup(config)

    # The committed model against the fit that views ota made from this layout's extraction
    built = Path("build/views") / model.name
    if not built.is_file():
        raise ModelError(f"no fresh fit at {built}; run make views first")
    drift = parameter_drift(read_parameters(model.read_text()), read_parameters(built.read_text()))
    print(f"{model} against the fresh fit {built}, each parameter within {REBUILT_TOLERANCE:.0%}")
    for name, old, new, share, within in drift:
        print(f"  {name:<10}{old:>14.6g}{new:>14.6g}{share:>10.3%}  {'within' if within else 'OUTSIDE'}")
    moved = [name for name, *_, within in drift if not within]
    if moved:
        raise ModelError(f"the committed model lies more than {REBUILT_TOLERANCE:.0%} from a fresh "
                         f"fit on {', '.join(moved)}; make update takes the fresh one")

    osdi = compile_model(model, out / "fc_ota.osdi")
    points = [FIT_POINT] + OTHER_POINTS
    design = load_design(design_path, kit)
    conditions = design.bench_parameters() if design.conditions != CONDITIONS else {}
    print(f"the extracted block at {', '.join(f'{c} and {t:g} C' for c, t in points)}, through signoff sim",
          flush=True)
    block = {}
    for point in points:
        block.update(block_figures(setup, out / "block" / f"{point[0]}_{point[1]:g}", [point[0]], [point[1]], jobs,
                                   lambda line: None, conditions))
    corner, temp = FIT_POINT
    figures = model_figures(osdi, Path("benches"), out / "model", get_kit(kit), temp)
    print(f"{model} against the extracted block at {corner} and {temp:g} C")
    rows = compare(block[FIT_POINT], figures)
    print(table(rows))
    for point in OTHER_POINTS:
        print(f"\nthe same model against the block at {point[0]} and {point[1]:g} C, as figures only")
        print(table(compare(block[point], figures)).replace("MISSED", "outside"))
    missed = [row.name for row in rows if not row.met]
    if missed:
        raise ModelError(f"the model misses the block at {corner} and {temp:g} C on {', '.join(missed)}")
    print(f"CHECK PASS: the model meets the block on all {len(rows)} figures at {corner} and {temp:g} C")
