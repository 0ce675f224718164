"""The sim step: the benches at the corners of the specification through `signoff sim`, and their figures."""

import csv
import itertools
import math
import re
import shutil
import subprocess
import sys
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
EXTRACTED = Path("build/extracted/fc_ota.spice")
LAYOUT = Path("build/gds/fc_ota.gds")
# A line of signoff sim for one finished run: bench, corner and the point, before its figures
RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>[a-z]+) (?:\w+=\S+ )*temp=[^:]*:")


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
                schematics: Path | None = None, parameters: dict | None = None) -> int:
    """One `signoff sim` of a bench; its lines are passed on as they come, and its exit code returned."""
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
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        line = line.rstrip()
        echo(f"  {line[:157]}..." if len(line) > 160 else f"  {line}")
    return process.wait()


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
            try:
                value = float(line["value"])
                temp = float(settings.pop("temp"))
                vdd = float(settings.pop("vdd")) if "vdd" in settings else None
            except (KeyError, TypeError, ValueError):
                value = math.nan
            if where is None or not math.isfinite(value):
                raise SimError(f"{path} holds a line that can't be read: {line}")
            values.append(Value(line["row"], where["corner"], temp, value, line["unit"], line["netlist"], vdd,
                                int(where["sample"]) if where["sample"] else None, tuple(sorted(settings.items()))))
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


def worst_table(rows: list, values: list) -> str:
    """The worst point of each row with a limit; a printed row gives its range instead."""
    width = max([len(row.name) for row in rows] + [15]) + 2
    lines = [f"{'row':<{width}}{'worst':>10}  {'unit':<8}{'at':<16}{'limit':<14}verdict"]
    for row in rows:
        mine = [value.value for value in values if value.row == row.name]
        if not mine:
            continue
        if row.minimum is None and row.maximum is None:
            lines.append(f"{row.name:<{width}}{'':>10}  {row.unit:<8}{'':<16}{'printed':<14}"
                         f"from {min(mine):.4g} to {max(mine):.4g}")
            continue
        found = worst(row, values)
        at = f"{found.corner} {found.temp:g} C" + (f" #{found.sample}" if found.sample is not None else "")
        lines.append(f"{row.name:<{width}}{found.value:10.4g}  {row.unit:<8}{at:<16}{row.limit():<14}"
                     f"{row.verdict(found.value)}")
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


def extract(config: Path, echo=print) -> None:
    """signoff extract of fc_ota where its extracted netlist is missing or older than its GDS."""
    if not LAYOUT.is_file():
        raise SimError(f"--post-layout needs the layout {LAYOUT}, which does not exist yet; run "
                       "`turquoise-fold layout ota && make gds` first")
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

    Corners or temperatures of None are each row's own. A row with samples takes them from --mc, or else its own.
    """
    rows = [row for row in setup.rows if row.bench == bench]
    nominal, sampled, per_point = set(), set(), 0
    for row in rows:
        points = {(corner, temp) + settings for corner in (corners or row.corners or setup.corners)
                  for temp in (temps or row.temps)
                  for settings in itertools.product(*[[(name, value) for value in values]
                                                      for name, values in row.settings])}
        if row.samples:
            sampled |= points
            per_point = max(per_point, samples if samples is not None else row.samples)
        else:
            nominal |= points
    if not rows:
        nominal = {(corner, temp) for corner in (corners or setup.corners) for temp in (temps or setup.temps)}
    return len(nominal) + len(sampled) * per_point, per_point


def simulate(setup: Setup, benches: list, corners: list | None, temps: list | None, out: Path, samples: int | None,
             seed: int | None, post_layout: bool, jobs: int, echo=print, parameters: dict | None = None) -> tuple:
    """Run each bench through signoff sim; returns the rows' values and the benches whose runs failed."""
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
        sampled = plan[bench]

        # signoff prints one line a point, which under mismatch stands for all of that point's samples
        def counted(line: str, per_point: int = runs[bench][1]) -> None:
            nonlocal done
            if RUN_LINE.match(line.strip()):
                done += per_point if " mismatch:" in line else 1
                echo(f"  [{done}/{total} runs] {line.strip()}")
            else:
                echo(line)

        where = describe_points(corners, temps)
        echo(f"[{number}/{len(benches)}] {bench} at {where}"
             + (f", {sampled} samples from seed {seed if seed is not None else 1}" if sampled else ""))
        folder = out / bench
        code = run_signoff(setup, bench, folder, corners, temps, sampled, seed, not post_layout, jobs, counted,
                           parameters=used_parameters(setup.benches[bench], parameters or {}))
        if code != 0:
            failed.append(bench)
        if any(row.bench == bench for row in setup.rows):
            try:
                values += read_values(folder / "spec" / "values.csv")
            except SimError as error:
                echo(f"  {error}")
                failed.append(bench)
    return values, sorted(set(failed))


def main(args) -> int:
    from .netlist import CELLS, CELLS_FOLDER, render_cells
    setup = load_setup(args.config)
    render_cells(args.design, args.kit)
    require_netlists(CELLS_FOLDER, list(CELLS))
    if args.post_layout:
        extract(args.config)
    if args.out is None:
        args.out = Path("build/sim_post" if args.post_layout else "build/sim")
    corners = None if args.corners == "all" else parse_list(args.corners, "--corners", setup.corners)
    temps = None if args.temps == "all" else [float(t) for t in parse_list(args.temps, "--temps")]
    if args.study:
        return study(args, setup, corners or setup.corners, temps or setup.temps)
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
    print()
    print(f"Figures on the {'extracted netlist' if args.post_layout else 'schematic'}, by corner")
    print(corner_tables(rows, values, sorted({value.temp for value in values})))
    print("Worst point of each row")
    print(worst_table(rows, values))
    if failed:
        # signoff sim also exits non-zero when a row is missed, which is no failed simulation
        missed = [row for row in rows if (found := worst(row, values)) and row.verdict(found.value) == "MISSED"]
        crashed = [bench for bench in failed if not any(row.bench == bench for row in missed)]
        if missed:
            print(f"rows missed: {', '.join(row.name for row in missed)}", file=sys.stderr)
        if crashed:
            print(f"simulations failed in {', '.join(crashed)}; see {args.out}", file=sys.stderr)
        return 1
    return 0


def study(args, setup: Setup, corners: list, temps: list) -> int:
    from . import study as studies
    if args.post_layout:
        raise SimError("the studies run on the schematic only")
    out = args.out / "study" / args.study
    if args.study == "clamps":
        found = studies.clamps(setup, args.design, corners, temps, out, args.jobs)
        print()
        print("The slew step with and without the clamps Q12/Q13, on the schematic")
        print(studies.clamp_table(found))
    else:
        values = studies.crossings(setup, out, args.jobs)
        print()
        print("The loop and slew rows at the crossings, on the schematic")
        print(studies.crossing_table(setup.rows, values))
    return 0
