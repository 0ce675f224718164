"""The sim step: the benches at the corners of the specification through `signoff sim`, and their figures."""

import csv
import itertools
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, tomlfile
from .design import CONDITIONS, load_design
from .predict import parse_figures

# signoff sim names each run's folder CORNER_temp_T, and CORNER_temp_T_sample_N under mismatch
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?\d+(?:\.\d+)?)(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?"
                        r"(?:_sample_(?P<sample>\d+))?$")
WHERE = re.compile(r"^(?P<corner>[a-z]+)(?P<settings>(?: [a-z_]\w*=[^\s,=]+)+)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>.+))?$")
SETTING = re.compile(r" ([a-z_]\w*)=([^\s,=]+)")
# signoff's statistic of a row's samples at one point, such as "sigma of 40 samples"
STATISTIC = re.compile(r"^\w+ of (?P<count>\d+) samples$")
EXTRACTED = Path("build/extracted/fc_ota.spice")
LAYOUT = Path("build/gds/fc_ota.gds")
# The first draw of samples, as make sim and make sim-post take it
SEED = 11
# How often the run folders of a signoff sim are looked at for finished runs
POLL_SECONDS = 1.0


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """A row of the specification: its figure, its limit and whether it gates anything."""
    name: str
    bench: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    temps: tuple
    samples: int | None = None
    corners: tuple = ()
    # Other settings of the row's points, such as a bench parameter, as (name, values)
    settings: tuple = ()

    def verdict(self, value: float) -> str:
        if self.minimum is None and self.maximum is None:
            return "printed"
        met = ((self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum))
        if met:
            return "met"
        return "missed (stretch)" if self.stretch else "MISSED"

    def limit(self) -> str:
        parts = []
        if self.minimum is not None:
            parts.append(f">= {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"<= {self.maximum:g}")
        return " and ".join(parts) or "printed"


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    temp: float
    value: float
    unit: str
    netlist: str
    vdd: float | None = None
    sample: int | None = None
    settings: tuple = ()
    # The samples behind a statistic such as the sigma of a point
    count: int | None = None


@dataclass(frozen=True)
class Setup:
    """What the sign-off configuration gives the sim step: benches, rows, corners and temperatures."""
    config: Path
    benches: dict
    rows: list
    corners: list
    temps: list


def load_setup(config: Path) -> Setup:
    data = tomlfile.read(config, "the sign-off configuration", SimError)
    benches = {}
    for bench in data.get("bench", []):
        if not isinstance(bench, dict) or "name" not in bench or "deck" not in bench:
            raise SimError(f"{config} has a [[bench]] without a name and a deck")
        benches[bench["name"]] = Path(bench["deck"])
    included = data.get("include")
    if not isinstance(included, str):
        raise SimError(f"{config} includes no limits file")
    limits = tomlfile.read(Path(included), "the limits file", SimError)
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(corner, str) for corner in corners):
        raise SimError(f"{included} names no corners")

    # The specification's rows, then the project's own
    rows, temps = [], set()
    for source, entry in [(included, entry) for entry in limits.get("spec", [])] + \
            [(config, entry) for entry in data.get("spec", [])]:
        try:
            bench, _ = entry["figure"].split(".", 1)
            at = tuple(float(temp) for temp in entry.get("at", {}).get("temp", []))
            settings = tuple((name, tuple(value) if isinstance(value, list) else (value,))
                             for name, value in entry.get("at", {}).items() if name != "temp")
            own = tuple(entry.get("corners", []))
            if any(corner not in corners for corner in own):
                raise ValueError(f"corners {list(own)} of {entry['name']} are not all corners of {included}")
            rows.append(Row(entry["name"], bench, entry["figure"], entry.get("unit", ""),
                            _number(entry.get("min")), _number(entry.get("max")), bool(entry.get("stretch", False)), at,
                            entry.get("samples"), own, settings))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise SimError(f"{source} has a [[spec]] row that can't be read: {error}") from None
        temps.update(at)
    if not rows or not temps:
        raise SimError(f"{included} holds no rows with temperatures")
    return Setup(config, benches, rows, corners, sorted(temps))


def _number(value) -> float | None:
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"limit {value!r} is not a number")
    return float(value)


def run_signoff(setup: Setup, bench: str, out: Path, corners: list, temps: list, samples: int | None = None,
                seed: int | None = None, schematic: bool = True, jobs: int = 1, echo=print, vdd: float | None = None,
                schematics: Path | None = None, parameters: dict | None = None, progress=None) -> int:
    """One `signoff sim` of a bench; its lines are passed on as they come, and its exit code returned.

    signoff prints its lines only when every run has ended, so progress, where given, is called with the run
    folders that have finished since its last call.
    """
    if shutil.which("signoff") is None:
        raise SimError("signoff is not on PATH")
    if bench not in setup.benches:
        raise SimError(f"{setup.config} has no [[bench]] named {bench}")
    command = ["signoff", "sim", str(setup.config), bench, "-j", str(jobs), "--out", str(out)]
    # Without corners or temperatures, signoff runs each row at its own
    if corners is not None:
        command += ["--corner", ",".join(corners)]
    if temps is not None:
        command += ["--at", "temp=" + ",".join(f"{temp:g}" for temp in temps)]
    if vdd is not None:
        command += ["--at", f"vdd={vdd:g}"]
    for name, value in (parameters or {}).items():
        command += ["--at", f"{name}={value}"]
    if schematics is not None:
        command += ["-D", f"schematics={schematics}"]
    if schematic:
        command.append("--schematic")
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    watch = RunWatch(out / "spec" / bench, time.time()) if progress else None
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = queue.Queue()
    threading.Thread(target=_pass_lines, args=(process.stdout, lines), daemon=True).start()
    looked = time.monotonic()
    while True:
        try:
            line = lines.get(timeout=POLL_SECONDS)
        except queue.Empty:
            line = ""
        if line is None:
            break
        if watch and (line or time.monotonic() - looked >= POLL_SECONDS):
            # signoff prints once its runs have ended, so one idle look at a run is enough from then on
            _report(progress, watch.poll(once=bool(line)))
            looked = time.monotonic()
        if line:
            line = line.rstrip()
            echo(f"  {line[:157]}..." if len(line) > 160 else f"  {line}")
    code = process.wait()
    if watch:
        _report(progress, watch.poll(once=True))
    return code


def _pass_lines(stream, lines: queue.Queue) -> None:
    for line in stream:
        lines.put(line)
    lines.put(None)


def _report(progress, finished: list) -> None:
    if finished:
        progress(finished)


class RunWatch:
    """The runs of one signoff sim that have ended: run folders with a log and no process at work in them.

    signoff opens a run's log just before it starts ngspice in that folder, so a folder counts only once it has
    been found idle at two looks in a row. Logs older than the command are an earlier run's, which signoff
    removes as it starts.
    """

    def __init__(self, folder: Path, since: float):
        self.folder, self.since = folder.resolve(), since
        self.idle, self.finished = set(), set()

    def poll(self, once: bool = False) -> list:
        """The runs that have ended since the last look; once counts a run at its first idle look."""
        logs = set()
        for log in self.folder.glob("*/run.log"):
            try:
                if log.stat().st_mtime >= self.since:
                    logs.add(log.parent)
            except OSError:
                continue
        idle = logs - self.finished - working_folders()
        ended = idle if once else idle & self.idle
        self.idle = idle - ended
        self.finished |= ended
        return sorted(ended)


def working_folders() -> set:
    """The working folders of the processes that this user may read, from /proc."""
    found = set()
    for entry in Path("/proc").glob("[0-9]*"):
        try:
            found.add(Path(os.readlink(entry / "cwd")))
        except OSError:
            continue
    return found


def run_name(folder: Path, settings: list) -> str:
    """A run folder's name as signoff prints its point, such as "tt ramp=1u temp=125.0 sample 110003"."""
    name = folder.name
    for setting in settings:
        name = name.replace(f"_{setting}_", f" {setting}=")
    return name.replace("_sample_", " sample ")


def read_values(path: Path) -> list:
    """The rows' values that a signoff sim left in spec/values.csv; an unreadable line is an error."""
    if not path.is_file():
        raise SimError(f"signoff sim left no {path}")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise SimError(f"{path} does not have the columns row, where, value, unit and netlist")
        for line in reader:
            where = WHERE.match(line["where"] or "")
            settings = dict(SETTING.findall(where["settings"])) if where else {}
            statistic = STATISTIC.match(where["statistic"]) if where and where["statistic"] else None
            try:
                value = float(line["value"])
                temp = float(settings.pop("temp"))
                vdd = float(settings.pop("vdd")) if "vdd" in settings else None
            except (KeyError, TypeError, ValueError):
                value = math.nan
            if where is None or not math.isfinite(value) or (where["statistic"] and statistic is None):
                raise SimError(f"{path} holds a line that can't be read: {line}")
            values.append(Value(line["row"], where["corner"], temp, value, line["unit"], line["netlist"], vdd,
                                int(where["sample"]) if where["sample"] else None, tuple(sorted(settings.items())),
                                int(statistic["count"]) if statistic else None))
    return values


def read_runs(folder: Path, names: list, pattern: re.Pattern = RUN_FOLDER) -> dict:
    """The printed figures of every run of a bench that has no row, keyed by (corner, temperature).

    pattern reads a run folder's name into its corner, temperature and, where it has them, supply and sample.
    """
    if not folder.is_dir():
        raise SimError(f"signoff sim left no runs in {folder}")
    runs = {}
    for run in sorted(folder.iterdir()):
        match = pattern.match(run.name)
        groups = match.groupdict() if match else {}
        if match is None or groups.get("sample") is not None:
            raise SimError(f"{run} is not a run folder of one corner and temperature")
        log = run / "run.log"
        if not log.is_file():
            raise SimError(f"{run} holds no run.log")
        figures = parse_figures(log.read_text(errors="replace"), names)
        bad = [name for name in names if not isinstance(figures.get(name), float) or not math.isfinite(figures[name])]
        if bad:
            raise SimError(f"{log} gives no number for {', '.join(bad[:4])}")
        point = (match["corner"], float(match["temp"]))
        runs[point + ((float(groups["vdd"]),) if groups.get("vdd") else ())] = figures
    if not runs:
        raise SimError(f"signoff sim left no runs in {folder}")
    return runs


def worst(row: Row, values: list) -> Value | None:
    """The value nearest to failing the row: the least for a lower limit, the greatest for an upper one."""
    mine = [value for value in values if value.row == row.name]
    if not mine:
        return None
    if row.minimum is not None:
        return min(mine, key=lambda value: value.value)
    return max(mine, key=lambda value: value.value)


def corner_tables(rows: list, values: list, temps: list) -> str:
    """One table a corner: each row's value at each temperature, the worst sample where it has samples."""
    width = max([len(row.name) for row in rows] + [15])
    lines = []
    for corner in sorted({value.corner for value in values}, key=_corner_order):
        lines.append(f"{corner:<{width - 10}}" + "".join(f"{temp:>12g} C" for temp in temps))
        for row in rows:
            cells = []
            for temp in temps:
                found = worst(row, [v for v in values if v.corner == corner and v.temp == temp])
                cells.append(f"{found.value:14.4g}" if found else f"{'-':>14}")
            if any(cell.strip() != "-" for cell in cells):
                lines.append(f"  {row.name:<{width}}" + "".join(cells) + f"  {row.unit}")
        lines.append("")
    return "\n".join(lines)


def samples_behind(row: Row, values: list) -> int:
    """The fewest samples behind any point of a row that takes samples, or 0 where it has no values."""
    mine = [value for value in values if value.row == row.name]
    if not mine:
        return 0
    if all(value.count is not None for value in mine):
        return min(value.count for value in mine)
    if all(value.sample is not None for value in mine):
        points = {}
        for value in mine:
            points.setdefault((value.corner, value.temp, value.vdd, value.settings), set()).add(value.sample)
        return min(len(samples) for samples in points.values())
    raise SimError(f"the values of {row.name} don't say how many samples each point took")


@dataclass(frozen=True)
class Verdict:
    row: Row
    worst: Value | None
    word: str


NO_VALUES = "no values"


def judge(rows: list, values: list, left_out: tuple = ()) -> list:
    """Each row's worst value and verdict. A row judged on fewer samples than it names is not judged.

    Rows in left_out take samples that the run did not draw.
    """
    verdicts = []
    for row in rows:
        found = worst(row, values)
        if row.name in left_out:
            word = "not judged, no samples"
        elif found is None:
            word = NO_VALUES
        elif row.samples and (taken := samples_behind(row, values)) < row.samples:
            word = f"not judged, {taken} of {row.samples} samples"
        else:
            word = row.verdict(found.value)
        verdicts.append(Verdict(row, found, word))
    return verdicts


def exit_code(verdicts: list, failed: list) -> int:
    """1 for a run without values and for a binding row missed on at least the samples that it names, else 0.

    signoff sim's own exit does not count, as it also judges a row on fewer samples than the row names.
    """
    return int(bool(failed) or any(verdict.word in (NO_VALUES, "MISSED") for verdict in verdicts))


def worst_table(verdicts: list, values: list) -> str:
    """The worst point of each row with a limit; a printed row gives its range instead."""
    width = max([len(verdict.row.name) for verdict in verdicts] + [15]) + 2
    lines = [f"{'row':<{width}}{'worst':>10}  {'unit':<8}{'at':<18}{'limit':<14}verdict"]
    for verdict in verdicts:
        row, found = verdict.row, verdict.worst
        if found is None:
            lines.append(f"{row.name:<{width}}{'':>10}  {row.unit:<8}{'':<18}{row.limit():<14}{verdict.word}")
            continue
        if row.minimum is None and row.maximum is None:
            mine = [value.value for value in values if value.row == row.name]
            lines.append(f"{row.name:<{width}}{'':>10}  {row.unit:<8}{'':<18}{'printed':<14}"
                         f"from {min(mine):.4g} to {max(mine):.4g}")
            continue
        at = f"{found.corner} {found.temp:g} C" + (f" #{found.sample}" if found.sample is not None else "")
        lines.append(f"{row.name:<{width}}{found.value:10.4g}  {row.unit:<8}{at:<18}{row.limit():<14}{verdict.word}")
    return "\n".join(lines)


def _corner_order(corner: str) -> int:
    order = ["tt", "ss", "ff", "sf", "fs"]
    return order.index(corner) if corner in order else len(order)


def parse_list(text: str, what: str, allowed: list | None = None) -> list:
    items = [item.strip() for item in text.split(",")]
    if not items or any(not item for item in items):
        raise SimError(f"{what} must be a comma-separated list, not '{text}'")
    if allowed is not None:
        unknown = [item for item in items if item not in allowed]
        if unknown:
            raise SimError(f"{what} names {', '.join(unknown)}, which the configuration does not have "
                           f"({', '.join(allowed)})")
    return items


def extract(config: Path, design: Path, echo=print) -> None:
    """signoff extract of fc_ota where its extracted netlist is missing or older than its GDS."""
    if not LAYOUT.is_file():
        raise SimError(f"--post-layout needs the layout {LAYOUT}, which does not exist yet; run "
                       f"`turquoise-fold layout ota && make gds DESIGN={design}` first")
    if EXTRACTED.is_file() and EXTRACTED.stat().st_mtime >= LAYOUT.stat().st_mtime:
        echo(f"extracted netlist {EXTRACTED} is newer than {LAYOUT}")
        return
    if shutil.which("signoff") is None:
        raise SimError("signoff is not on PATH")
    echo(f"extracting {LAYOUT} with signoff extract")
    done = subprocess.run(["signoff", "extract", str(config), "fc_ota"], capture_output=True, text=True)
    if done.returncode != 0 or not EXTRACTED.is_file():
        raise SimError(f"signoff extract of fc_ota failed: {(done.stdout + done.stderr).strip()[-400:]}")
    echo(f"wrote {EXTRACTED}")


def used_parameters(deck: Path, parameters: dict) -> dict:
    """The parameters that a bench uses beyond its .param lines; signoff refuses to set one that it never uses.

    The slew and settling steps, for one, run between fixed levels of the specification's, not about vcm.
    """
    body = "\n".join(line for line in deck.read_text().splitlines() if not re.match(r"\s*\.param\b", line, re.I))
    return {name: value for name, value in parameters.items() if re.search(rf"\b{name}\b", body)}


def check_conditions(deck: Path) -> None:
    """A bench's .param line holds the specification's load, reference current and common mode by name."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise SimError(f"cannot read the bench {deck}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        if re.match(r"\s*\.param\b", line, re.I):
            found.update(dict(re.findall(r"\b(\w+)=(\S+)", line)))
    expected = {"cl": CONDITIONS["cl_pf"] * 1e-12, "iref": CONDITIONS["iref_ua"] * 1e-6, "vcm": CONDITIONS["vcm_v"]}
    for name, value in expected.items():
        if name not in found:
            raise SimError(f"the bench {deck} sets no {name} in a .param line")
        if not math.isclose(ngspice.number(found[name]), value, rel_tol=1e-9):
            raise SimError(f"the bench {deck} sets {name}={found[name]}, not the specification's {value:g}")


def require_netlists(folder: Path, cells: list) -> None:
    """Every schematic that signoff sim reads, reported once with the command that makes them."""
    missing = [cell for cell in cells if not (folder / f"{cell}.spice").is_file()]
    if missing:
        raise SimError(f"there is no {folder / (missing[0] + '.spice')}"
                       + (f" nor {len(missing) - 1} more netlists" if len(missing) > 1 else "")
                       + "; `make cells` (turquoise-fold netlist ota) writes them")


def describe_points(corners: list | None, temps: list | None) -> str:
    if corners is None and temps is None:
        return "each row's corners and temperatures"
    at_corners = ", ".join(corners) if corners else "each row's corners"
    at_temps = ", ".join(f"{temp:g}" for temp in temps) + " C" if temps else "each row's temperatures"
    return at_corners + " and " + at_temps


def bench_runs(setup: Setup, bench: str, corners: list | None, temps: list | None, samples: int | None) -> tuple:
    """The ngspice runs of a bench, and the samples of each point of its rows that have any.

    Corners or temperatures of None are each row's own. A row with samples takes them from --mc, or else its own,
    and none with --mc 0.
    """
    rows = [row for row in setup.rows if row.bench == bench]
    nominal, sampled, per_point = set(), set(), 0
    for row in rows:
        points = {(corner, temp) + settings for corner in (corners or row.corners or setup.corners)
                  for temp in (temps or row.temps)
                  for settings in itertools.product(*[[(name, value) for value in values]
                                                      for name, values in row.settings])}
        if row.samples:
            if samples != 0:
                sampled |= points
                per_point = max(per_point, samples if samples is not None else row.samples)
        else:
            nominal |= points
    if not rows:
        nominal = {(corner, temp) for corner in (corners or setup.corners) for temp in (temps or setup.temps)}
    return len(nominal) + len(sampled) * per_point, per_point


def simulate(setup: Setup, benches: list, corners: list | None, temps: list | None, out: Path, samples: int | None,
             seed: int | None, post_layout: bool, jobs: int, echo=print, parameters: dict | None = None) -> tuple:
    """Run each bench through signoff sim; returns the rows' values and the benches whose runs failed.

    A bench that feeds no row has failed where signoff sim exits non-zero. A bench with rows is judged from its
    values alone, and has failed only where they can't be read.
    """
    if post_layout and not EXTRACTED.is_file():
        raise SimError(f"--post-layout needs the extracted netlist of fc_ota ({EXTRACTED}), which does not exist")

    # Mismatch samples only for the benches of rows that have them, as signoff's spec check runs them
    plan = {bench: samples if any(row.bench == bench and row.samples for row in setup.rows) else None
            for bench in benches}
    runs = {bench: bench_runs(setup, bench, corners, temps, samples) for bench in benches}
    total = sum(count for count, _ in runs.values())
    done = 0
    values, failed = [], []
    for number, bench in enumerate(benches, 1):
        count, per_point = runs[bench]
        rows = [row for row in setup.rows if row.bench == bench]
        settings = ["temp", "vdd"] + sorted({name for row in rows for name, _ in row.settings} - {"temp", "vdd"})

        def finished(folders: list, bench: str = bench, settings: list = settings) -> None:
            nonlocal done
            done += len(folders)
            echo(f"  [{done}/{total} runs] {bench} {run_name(folders[-1], settings)}"
                 + (f" and {len(folders) - 1} more" if len(folders) > 1 else ""))

        echo(f"[{number}/{len(benches)}] {bench} at {describe_points(corners, temps)}"
             + (f", {per_point} samples a point from seed {seed if seed is not None else 0}" if per_point else ""))
        if rows and count == 0:
            echo("  not run: each of its rows takes samples, and --mc 0 draws none")
            continue
        folder = out / bench
        code = run_signoff(setup, bench, folder, corners, temps, plan[bench], seed, not post_layout, jobs,
                           parameters=used_parameters(setup.benches[bench], parameters or {}), progress=finished)
        if not rows:
            if code != 0:
                failed.append(bench)
            continue
        try:
            values += read_values(folder / "spec" / "values.csv")
        except SimError as error:
            echo(f"  {error}")
            failed.append(bench)
    return values, failed


def prepare(args, netlist) -> tuple:
    """The configuration, the block's netlists rendered from the design, the extracted netlist where asked, and the
    corners and temperatures of the command line; netlist is the block's netlist module."""
    setup = load_setup(args.config)
    if args.mc is not None and (args.mc < 0 or args.mc == 1):
        raise SimError(f"--mc takes 0, which leaves the rows with samples out, or 2 or more samples, not {args.mc}")
    netlist.render_cells(args.design, args.kit)
    require_netlists(netlist.CELLS_FOLDER, list(netlist.CELLS))
    if args.post_layout:
        extract(args.config, args.design)
    if args.out is None:
        args.out = Path("build/sim_post" if args.post_layout else "build/sim")
    corners = None if args.corners == "all" else parse_list(args.corners, "--corners", setup.corners)
    temps = None if args.temps == "all" else [float(t) for t in parse_list(args.temps, "--temps")]
    return setup, corners, temps


def main(args, setup: Setup, corners: list | None, temps: list | None) -> int:
    """The benches of the rows, or those that --bench names, and the table of their worst points."""
    if args.bench == "all":
        benches = [bench for bench in setup.benches if any(row.bench == bench for row in setup.rows)]
    else:
        benches = parse_list(args.bench, "--bench", list(setup.benches))
    for bench in benches:
        check_conditions(setup.benches[bench])

    # A design sized for another load, reference or common mode is simulated in its own
    design = load_design(args.design, args.kit)
    parameters = design.bench_parameters() if design.conditions != CONDITIONS else {}
    if parameters:
        print("the design's conditions: " + ", ".join(f"{name} = {value}" for name, value in parameters.items()))
    values, failed = simulate(setup, benches, corners, temps, args.out, args.mc, args.seed, args.post_layout,
                              args.jobs, parameters=parameters)
    rows = [row for row in setup.rows if row.bench in benches]
    verdicts = judge(rows, values, tuple(row.name for row in rows if row.samples and args.mc == 0))
    print()
    print(f"Figures on the {'extracted netlist' if args.post_layout else 'schematic'}, by corner")
    print(corner_tables(rows, values, sorted({value.temp for value in values})))
    print("Worst point of each row")
    print(worst_table(verdicts, values))

    missed = [verdict.row.name for verdict in verdicts if verdict.word == "MISSED"]
    crashed = sorted(set(failed) | {verdict.row.bench for verdict in verdicts if verdict.word == NO_VALUES})
    if missed:
        print(f"rows missed: {', '.join(missed)}", file=sys.stderr)
    if crashed:
        print(f"simulations failed in {', '.join(crashed)}; see {args.out}", file=sys.stderr)
    return exit_code(verdicts, failed)
