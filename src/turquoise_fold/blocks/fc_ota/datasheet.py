"""The block's datasheet from a full signoff run, with plots from bench runs on that run's extracted netlist."""

import json
import shutil
import subprocess
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from ... import ngspice
from ...design import load_design
from ...kit import Kit
from ...predict import bench_deck, parse_figures
from ...sim import RUN_FOLDER, Row, SimError, load_setup, read_values, worst
from ...views import LEF_DIRECTIONS
from .. import BlockError
from . import netlist
from .symbol import PLACES

OUT = Path("doc/datasheet.md")
PLOTS = Path("doc/datasheet")
COMMAND = "turquoise-fold datasheet"
NOMINAL = ("tt", 27.0)
PLOT_LIMIT = 100 * 1024
# The loop's corners at the temperatures where they are slowest and fastest
LOOP_POINTS = [("tt", 27.0), ("ss", 125.0), ("ff", -40.0)]
# signoff's typical corner is named typ in the decks' model libraries
KIT_CORNERS = {"tt": "typ"}
# The windows of the slew bench's two edges, in ns: its input steps at 50 ns and 1.25 us
SLEW_EDGES = [(40, 120), (1240, 1320)]

# The reference paper's figures, for comparison only (Design of a folded cascode operational transconductance
# amplifier for biosignal recording, section 4)
PAPER = {"gain_db": 47.0, "power_mw": 0.770, "supply_v": 1.8}

PINS = {
    "VDD": "3.3 V supply", "VSS": "ground", "INP": "non-inverting input", "INN": "inverting input",
    "OUT": "output", "IREF": "reference current of 10 uA into the pin, which sets every bias current",
}


class DatasheetError(BlockError):
    pass


@dataclass
class Summary:
    row: Row
    worst: object
    typical: float | None
    best: float

    @property
    def margin(self) -> float | None:
        if self.row.minimum is not None:
            return self.worst.value - self.row.minimum
        if self.row.maximum is not None:
            return self.row.maximum - self.worst.value
        return None


def summaries(rows: list, values: list) -> list:
    """Each row's worst, typical and best value over the run's points; a row with no value is an error."""
    found = []
    for row in rows:
        mine = [value for value in values if value.row == row.name]
        if not mine:
            raise DatasheetError(f"the run holds no value of the row {row.name}")
        # A row with no limit has no worst side, so its least value stands in that column
        limited = row.minimum is not None or row.maximum is not None
        pick = (lambda chosen: worst(row, chosen)) if limited else (lambda chosen: min(chosen, key=lambda v: v.value))
        upper = row.minimum is None and limited
        best = (min if upper else max)(v.value for v in mine)
        nominal = [v for v in mine if (v.corner, v.temp) == NOMINAL]
        found.append(Summary(row, pick(mine), pick(nominal).value if nominal else None, best))
    return found


def number(value: float | None) -> str:
    """A figure as the datasheet prints it, four significant digits."""
    return "-" if value is None else f"{value:.4g}"


def run_facts(run: Path) -> dict:
    """Commit, signoff version, date and verdict of a signoff run, from its report and the tree."""
    report = run / "report.json"
    if not report.is_file():
        raise DatasheetError(f"no signoff report at {report}; run `signoff run signoff/fc_ota.toml` first")
    try:
        data = json.loads(report.read_text())
    except ValueError:
        raise DatasheetError(f"{report} can't be read") from None
    if data.get("not_run"):
        raise DatasheetError(f"the run in {run} left checks out ({', '.join(data['not_run'])}); the datasheet needs "
                             "a full signoff run")
    missing = [key for key in ("version", "verdict", "figures") if not data.get(key)]
    if missing:
        raise DatasheetError(f"{report} gives no {', '.join(missing)}")
    done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if done.returncode != 0 or dirty.returncode != 0:
        raise DatasheetError("the commit can't be read from git")
    commit = done.stdout.strip() + (" with changes not committed" if dirty.stdout.strip() else "")
    date = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"version": data["version"], "verdict": data["verdict"], "commit": commit, "date": date,
            "figures": data["figures"]}


# Plots

def _circuit(text: str) -> str:
    """A bench's lines before its control block."""
    return text.split("\n.control", 1)[0] + "\n"


def _with_output(text: str, lines: list) -> str:
    """A bench with lines added at the end of its control block."""
    if "\n.endc" not in text:
        raise DatasheetError("the bench has no control block to add to")
    head, tail = text.rsplit("\n.endc", 1)
    return head + "\n" + "\n".join(lines) + "\n.endc" + tail


def _run(deck_text: str, cells: list, corner: str, temp: float, folder: Path, kit: Kit, data: str) -> list:
    """Run a plot's deck in ngspice and read the columns that its wrdata wrote."""
    run = ngspice.prepare(folder, kit)
    deck = run / "plot.sp"
    deck.write_text(bench_deck(deck_text, cells, corner, temp))
    ngspice.run(deck, kit, timeout=1800, strict=False)
    path = run / data
    if not path.is_file():
        raise DatasheetError(f"the plot's run wrote no {data}; see {run}")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        try:
            rows.append([float(value) for value in line.split()])
        except ValueError:
            raise DatasheetError(f"{path} holds a line that can't be read: {line}") from None
    if not rows:
        raise DatasheetError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]


WRITE = ["set wr_singlescale", "set wr_vecnames"]


def plots(run: Path, design_path: Path, kit: Kit, benches: Path, work: Path, out: Path) -> list:
    """Every plot of the datasheet as (file, what it shows, the bench run it comes from)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    extracted = run / "netlists" / "fc_ota.spice"
    if not extracted.is_file():
        raise DatasheetError(f"the run holds no extracted netlist at {extracted}")
    layout = [str(extracted.resolve())]
    if work.exists():
        shutil.rmtree(work)
    out.mkdir(parents=True, exist_ok=True)
    made = []

    def save(figure, name, what, source):
        path = out / name
        figure.tight_layout()
        figure.savefig(path, dpi=90)
        plt.close(figure)
        if path.stat().st_size > PLOT_LIMIT:
            raise DatasheetError(f"{path} is {path.stat().st_size // 1024} kB, over the 100 kB of a plot")
        made.append((name, what, source))

    # Loop gain at tt, ss and ff
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    text = (benches / "loop.sp").read_text()
    for corner, temp in LOOP_POINTS:
        deck = _with_output(text, WRITE + ["let gain_db = real(loop_db)", "let phase_deg = real(loop_deg)",
                                            "wrdata loop.txt gain_db phase_deg"])
        frequency, gain, angle = _run(deck, layout, KIT_CORNERS.get(corner, corner), temp,
                                      work / f"loop_{corner}", kit, "loop.txt")
        magnitude.semilogx(frequency, gain, label=f"{corner}, {temp:g} C")
        phase.semilogx(frequency, angle, label=f"{corner}, {temp:g} C")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend()
    save(figure, "loop.png", "the loop gain of the unity-gain buffer at tt and 27 C, ss and 125 C and ff and -40 C",
         "benches/loop.sp on the run's extracted netlist")

    # Slew step with and without the clamps, on the schematic, each edge drawn on its own
    figure, edges = plt.subplots(1, 2, figsize=(6.4, 3.6), sharey=True)
    design = load_design(design_path, kit.name)
    text = (benches / "slew.sp").read_text()
    for clamps, label in ((True, "with the clamps"), (False, "without the clamps")):
        folder = work / ("slew_clamps" if clamps else "slew_no_clamps")
        cells = netlist.write(netlist.render(design, COMMAND, str(design_path), clamps=clamps), folder / "cells")
        deck = _with_output(text, WRITE + ["wrdata slew.txt v(out) v(inp)"])
        time, output, drive = _run(deck, [str(path.resolve()) for path in cells], "typ", 27.0, folder / "run", kit,
                                   "slew.txt")
        nanoseconds = [t * 1e9 for t in time]
        for axis in edges:
            if clamps:
                axis.plot(nanoseconds, drive, color="grey", linewidth=0.8, label="input")
            axis.plot(nanoseconds, output, label=f"output, {label}")
    for axis, (start, stop), title in zip(edges, SLEW_EDGES, ("rising edge", "falling edge")):
        axis.set_xlim(start, stop)
        axis.set_xlabel("time (ns)")
        axis.set_title(title)
    edges[0].set_ylabel("voltage (V)")
    edges[1].legend(fontsize="small")
    save(figure, "slew.png", "the large step of the unity-gain buffer at tt and 27 C, with and without Q12/Q13",
         "benches/slew.sp on the schematic, with the clamps and with fc_clamp left out")

    # Offset of the run's 40 samples at tt and 27 C
    samples = []
    folders = (run / "spec" / "offset").iterdir() if (run / "spec" / "offset").is_dir() else []
    for folder in sorted(folders):
        match = RUN_FOLDER.match(folder.name)
        if not match or match["sample"] is None or (match["corner"], float(match["temp"])) != NOMINAL:
            continue
        found = parse_figures((folder / "run.log").read_text(errors="replace"), ["vos_mv"]).get("vos_mv")
        if not isinstance(found, float):
            raise DatasheetError(f"{folder / 'run.log'} gives no vos_mv")
        samples.append(found)
    if not samples:
        raise DatasheetError(f"the run holds no offset samples at tt and 27 C in {run / 'spec' / 'offset'}")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.hist(samples, bins=12, color="tab:blue", edgecolor="white")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    save(figure, "offset.png", f"the input offset of the run's {len(samples)} mismatch samples at tt and 27 C",
         "the offset bench's runs of the signoff run")

    # Input-referred noise density
    deck = _circuit((benches / "noise.sp").read_text()) + "\n".join(
        [".control", "set num_threads=1", "noise v(out) vinp dec 10 10 10meg", "setplot noise1"] + WRITE +
        ["wrdata noise.txt inoise_spectrum", ".endc", ".end"]) + "\n"
    frequency, density = _run(deck, layout, "typ", 27.0, work / "noise", kit, "noise.txt")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(frequency, [value * 1e9 for value in density])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "noise.png", "the input-referred noise density at tt and 27 C, from 10 Hz to 10 MHz",
         "the circuit of benches/noise.sp on the run's extracted netlist, with a noise sweep")

    # Output swing
    deck = _with_output((benches / "swing.sp").read_text(), WRITE + ["wrdata swing.txt v(out) gain_db"])
    sweep, output, gain = _run(deck, layout, "typ", 27.0, work / "swing", kit, "swing.txt")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(output, gain)
    axis.set_xlabel("output (V)")
    axis.set_ylabel("open-loop gain (dB)")
    save(figure, "swing.png", "the open-loop gain along the output swing at tt and 27 C",
         "benches/swing.sp on the run's extracted netlist")

    # Start-up
    deck = _with_output((benches / "startup.sp").read_text(),
                        ["setplot tran1"] + WRITE + ["wrdata startup.txt v(vdd) v(out) vbp_line vcn_line idd"])
    time, supply, output, vbp, vcn, current = _run(deck, layout, "typ", 27.0, work / "startup", kit, "startup.txt")
    figure, (voltages, currents) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    micro = [t * 1e6 for t in time]
    for values, label in ((supply, "VDD"), (output, "OUT"), (vbp, "VDD - VBP"), (vcn, "VCN")):
        voltages.plot(micro, values, label=label)
    voltages.set_ylabel("voltage (V)")
    voltages.legend()
    currents.plot(micro, [value * 1e6 for value in current])
    currents.set_ylabel("supply current (uA)")
    currents.set_xlabel("time (us)")
    save(figure, "startup.png", "the start-up from a 10 us supply ramp at tt and 27 C",
         "benches/startup.sp on the run's extracted netlist")
    return made


# The document

def render(run: Path, config: Path, rows: list, values: list, facts: dict, made: list, pending: Path) -> str:
    stats = summaries(rows, values)
    lines = [
        f"<!-- written by {COMMAND} from the signoff run in {run}, with its plots in {PLOTS} -->",
        "# fc_ota",
        "",
        "fc_ota is a wide-swing folded-cascode OTA with slew clamps and the bias network that feeds it, in",
        "SG13G2 3.3 V CMOS (sg13_hv_nmos and sg13_hv_pmos). Its input pair is NMOS, the folding sources PMOS,",
        "and a wide-swing cascode mirror gives a single-ended output. One reference current into IREF sets",
        "every bias.",
        "",
        "## The run",
        "",
        f"Every figure here is from `signoff run {config}` at commit {facts['commit']}, with signoff",
        f"{facts['version']}, on {facts['date']}, whose verdict was {facts['verdict']}. The figures are those",
        f"of its spec/values.csv, copied unchanged to {PLOTS / 'values.csv'}, on the extracted block at the 15",
        "points of the specification. Typical is the figure at tt and 27 C.",
        "",
        "## Pins",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
    ]
    for pin, (_, _, direction) in PLACES.items():
        lines.append(f"| {pin} | {LEF_DIRECTIONS[direction].lower()} | {PINS[pin]} |")

    def table(title: str, chosen: list, note: str) -> None:
        lines.extend(["", f"## {title}", "", note, "",
                      "| row | unit | limit | worst | at | typical | best | margin |",
                      "|---|---|---|---|---|---|---|---|"])
        for item in chosen:
            at = f"{item.worst.corner} {item.worst.temp:g} C"
            limit = item.row.limit() if (item.row.minimum is not None or item.row.maximum is not None) else "none"
            lines.append(f"| {item.row.name} | {item.row.unit} | {limit} | {number(item.worst.value)} | {at} | "
                         f"{number(item.typical)} | {number(item.best)} | {number(item.margin)} |")

    table("Specification", [s for s in stats if not s.row.stretch],
          "The worst of each row is the point nearest its limit, and the margin is its distance from the limit.")
    table("Stretch rows", [s for s in stats if s.row.stretch],
          "A stretch row gates nothing in signoff, and a missed one is listed in signoff/pending.")

    figures = facts["figures"]
    area = figures.get("fc_ota.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError("the run's report gives no fc_ota.area_um2")
    supply = next((s for s in stats if s.row.name == "supply_current"), None)
    gain = next((s for s in stats if s.row.name == "dc_gain"), None)
    if supply is None or gain is None or supply.typical is None or gain.typical is None:
        raise DatasheetError("the run holds no typical supply current or DC gain")
    cells = ("fc_pair", "fc_mirror", "fc_fold", "fc_bias", "fc_clamp")
    unread = [name for name in cells if not isinstance(figures.get(f"{name}.area_um2"), (int, float))]
    if unread:
        raise DatasheetError(f"the run's report gives no area of {', '.join(unread)}")
    lines += ["", "## Area", "", f"The block is {number(area)} um2, its five cells "
              + ", ".join(f"{name} {number(figures[name + '.area_um2'])}" for name in cells)
              + " um2, by signoff's lvs check.",
              "", "## The reference paper", "",
              "Design of a folded cascode operational transconductance amplifier for biosignal recording, in its",
              f"section 4, gives a flat gain of {PAPER['gain_db']:g} dB and an average power of "
              f"{PAPER['power_mw']:.3f} mW at {PAPER['supply_v']:g} V in 0.18 um",
              f"CMOS. fc_ota's typical DC gain is {number(gain.typical)} dB and its typical power "
              f"{number(supply.typical * 3.3 / 1000)} mW at 3.3 V. The",
              "two are set side by side for comparison only, since the process, the supply and the load differ.",
              "", "## Plots", ""]
    for name, what, source in made:
        lines += [f"![{what}]({PLOTS.name}/{name})", "", f"{what[0].upper()}{what[1:]}, from {source}.", ""]
    lines += ["## Open items", "", "signoff/pending lists what is not met or not built yet:", ""]
    open_rows = [line.split()[0] for line in pending.read_text().splitlines() if line.strip() and
                 not line.startswith("#")]
    lines += [f"- {key}" for key in open_rows] or ["- nothing"]
    return "\n".join(lines) + "\n"


def load_values(path: Path) -> list:
    """The values of a run's spec/values.csv; a missing or garbled file is an error."""
    try:
        return read_values(path)
    except SimError as error:
        raise DatasheetError(str(error)) from None


def build(run: Path, config: Path, design: Path, kit: Kit, out: Path = OUT, plots_folder: Path = PLOTS,
          echo=print) -> Path:
    setup = load_setup(config)
    values = load_values(run / "spec" / "values.csv")
    facts = run_facts(run)
    echo(f"the signoff run in {run}: commit {facts['commit']}, signoff {facts['version']}, {facts['date']}")
    made = plots(run, design, kit, Path("benches"), Path("build/datasheet"), plots_folder)
    for name, _, _ in made:
        echo(f"wrote {plots_folder / name}")
    shutil.copyfile(run / "spec" / "values.csv", plots_folder / "values.csv")
    out.write_text(render(run, config, setup.rows, values, facts, made, Path("signoff/pending")))
    echo(f"wrote {out}")
    return out


def check(text: str, rows: list, values: list) -> list:
    """Every figure of the datasheet's tables against the run's values: an empty list passes."""
    problems = []
    stats = {item.row.name: item for item in summaries(rows, values)}
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] in stats:
            found[cells[0]] = cells
    for name, item in stats.items():
        cells = found.get(name)
        if cells is None:
            problems.append(f"the row {name} is not in the datasheet")
            continue
        expected = [number(item.worst.value), number(item.typical), number(item.best), number(item.margin)]
        shown = [cells[3], cells[5], cells[6], cells[7]]
        if shown != expected:
            problems.append(f"the row {name} shows {shown}, the run gives {expected}")
        at = f"{item.worst.corner} {item.worst.temp:g} C"
        if cells[4] != at:
            problems.append(f"the row {name} has its worst at {cells[4]}, the run at {at}")
    return problems

