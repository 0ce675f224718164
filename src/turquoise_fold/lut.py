"""Device tables: gm/ID, ID/W, gm/gds, fT, VDSAT and capacitances over bias, L and temperature."""

import math
import multiprocessing
import signal
import sys
import threading
import zipfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
import pandas as pd

from . import ngspice
from .kit import Kit, KitError

CORNERS = {
    "typ": ("mos_tt", "res_typ"),
    "ff": ("mos_ff", "res_bcs"),
    "ss": ("mos_ss", "res_wcs"),
    "sf": ("mos_sf", "res_typ"),
    "fs": ("mos_fs", "res_typ"),
}
TEMPS = (-40.0, 27.0, 125.0)
# The unit floor and ceiling, and 2.5 um, where the narrow-width slope of sg13_hv_nmos at L = 0.5 um turns.
WIDTHS = (2.0, 2.5, 5.0)
VGS = {"start": 0.0, "stop": 3.3, "step": 0.05}
# VDS runs finer where gds changes fastest, near the knee; each segment is one dc sweep.
VDS = ({"start": 0.1, "stop": 0.55, "step": 0.05}, {"start": 0.6, "stop": 3.3, "step": 0.1})
VSB = tuple(step * 0.125 for step in range(17))
# PSP reports the overlap and junction capacitances apart from the intrinsic ones, and the drain's white noise
# (sid), its flicker noise at 1 Hz (sfl) and the flicker exponent in use (lp_ef) beside them.
QUANTITIES = ["ids", "gm", "gmb", "gds", "vth", "vdss", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "sid", "sfl",
              "lp_ef"]
AXES = ["temp", "l_um", "w_um", "vsb", "vds", "vgs"]
TABLE_QUANTITIES = ["id_w", "gm_id", "gm_gds", "ft", "vth", "vdsat", "gmb_gm", "cgg_w", "cgs_w", "cgd_w",
                    "cgdol_w", "cjd_w", "sid_w", "sfl_w"]
# The noise densities reach 1e-61 A^2/Hz per um in weak inversion, below the range of float32.
DOUBLE = ("sid_w", "sfl_w")
# The frequency of the flicker density in the tables
NOISE_HZ = 10e3
# How often a corner's sweep files are counted for the temperature that its ngspice run has reached
POLL_SECONDS = 1.0


class LutError(ValueError):
    pass


def parse_list(text: str, what: str, convert=str) -> list:
    """A comma-separated option; an empty or unconvertible item is an error."""
    items = [item.strip() for item in str(text).split(",")]
    if not items or any(not item for item in items):
        raise LutError(f"{what} must be a comma-separated list, not '{text}'")
    try:
        values = [convert(item) for item in items]
    except ValueError:
        raise LutError(f"{what} must be a comma-separated list of numbers, not '{text}'") from None
    if convert is float and not all(math.isfinite(value) for value in values):
        raise LutError(f"{what} holds a value that is not finite: '{text}'")
    if len(set(values)) != len(values):
        raise LutError(f"{what} names a value twice: '{text}'")
    return values


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    polarity: str
    l_um: float
    w_um: float

    @property
    def drain(self):
        return "d" if self.polarity == "n" else "dp"

    @property
    def gate(self):
        return "g" if self.polarity == "n" else "gp"

    @property
    def bulk(self):
        return "b" if self.polarity == "n" else "bp"


def plan(kit: Kit, devices: list, lengths: list, corners: list, temps: list, widths: list = WIDTHS) -> list:
    """Check every option before anything runs, and return the instances."""
    for corner in corners:
        if corner not in CORNERS:
            raise LutError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    instances = []
    for model in devices:
        try:
            kind = kit.device(model)
        except KitError as error:
            raise LutError(str(error)) from None
        for length in lengths:
            if length < kind.min_l_um - 1e-9:
                raise LutError(f"L = {length} um is below the minimum of {kind.min_l_um} um for {model}")
            if abs(length * 1000 - round(length * 1000 / 5) * 5) > 1e-6:
                raise LutError(f"L = {length} um is off the 5 nm grid")
            for width in widths:
                if width < kind.min_w_um - 1e-9:
                    raise LutError(f"W = {width} um is below the minimum of {kind.min_w_um} um for {model}")
                if abs(width * 1000 - round(width * 1000 / 5) * 5) > 1e-6:
                    raise LutError(f"W = {width} um is off the 5 nm grid")
                tag = f"{kind.polarity.upper()}{len(instances)}"
                instances.append(Instance(tag, model, kind.polarity, length, width))
    for temp in temps:
        if not -55 <= temp <= 150:
            raise LutError(f"temperature {temp} C is outside the models' range of -55 to 150 C")
    return instances


def _points(sweep: dict) -> int:
    return round((sweep["stop"] - sweep["start"]) / sweep["step"]) + 1


def _runs(temps: list) -> list:
    return [{"temp": temp, "vsb": vsb, "vds": vds, "file": f"sweep_{t}_{b}_{s}.txt"}
            for t, temp in enumerate(temps) for b, vsb in enumerate(VSB) for s, vds in enumerate(VDS)]


def render_deck(corner: str, instances: list, temps: list) -> str:
    mos, res = CORNERS[corner]
    runs = _runs(temps)
    environment = jinja2.Environment(loader=jinja2.PackageLoader("turquoise_fold", "templates"),
                                     undefined=jinja2.StrictUndefined)
    return environment.get_template("lut.sp.j2").render(
        corner=corner, mos=mos, res=res, devices=instances, quantities=QUANTITIES,
        runs=runs, vgs=VGS)


def _read_sweep(path: Path, instances: list, vds: dict) -> tuple:
    """VGS and VDS indices of every row, and each instance's quantities, from one dc sweep."""
    if not path.is_file():
        raise LutError(f"ngspice wrote no {path.name}")
    with path.open() as handle:
        header = handle.readline().split()
    try:
        data = pd.read_csv(path, sep=r"\s+", skiprows=1, header=None, dtype=float, engine="c").to_numpy()
    except (ValueError, pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise LutError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise LutError(f"{path.name} has {data.shape[1]} columns under {len(header)} names")
    expected = _points(VGS) * _points(vds)
    if data.shape[0] != expected:
        raise LutError(f"{path.name} has {data.shape[0]} points, not {expected}")
    if not np.all(np.isfinite(data)):
        raise LutError(f"{path.name} holds a value that is not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    wanted = ["v(g)", "v(d)"] + [f"@n.x{i.name.lower()}.n{i.model}[{q}]" for i in instances for q in QUANTITIES]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise LutError(f"{path.name} lacks {', '.join(missing[:3])}")
    gate = np.rint((columns["v(g)"] - VGS["start"]) / VGS["step"]).astype(int)
    drain = np.rint((columns["v(d)"] - vds["start"]) / vds["step"]).astype(int)
    found = {}
    for instance in instances:
        def value(quantity):
            return np.abs(columns[f"@n.x{instance.name.lower()}.n{instance.model}[{quantity}]"])
        ids, gm, gds = value("ids"), value("gm"), value("gds")
        # The gate sees its overlap capacitances too; without them fT reads about 28 % high.
        cgg = value("cgg") + value("cgsol") + value("cgdol")
        width = instance.w_um
        with np.errstate(divide="ignore", invalid="ignore"):
            found[instance] = {
                "id_w": ids / width,
                "gm_id": gm / ids,
                "gm_gds": gm / gds,
                "ft": gm / (2 * math.pi * cgg),
                "vth": value("vth"),
                "vdsat": value("vdss"),
                "gmb_gm": value("gmb") / gm,
                "cgg_w": cgg / width,
                "cgs_w": value("cgs") / width,
                "cgd_w": value("cgd") / width,
                "cgdol_w": value("cgdol") / width,
                "cjd_w": value("cjd") / width,
                # White, and flicker at 10 kHz by the model's own exponent (1.152 for sg13_hv_pmos), per um
                "sid_w": value("sid") / width,
                "sfl_w": value("sfl") / NOISE_HZ ** value("lp_ef") / width,
            }
    return gate, drain, found


def axes(lengths: list, widths: list, temps: list) -> dict:
    """The table's axes in the order of its arrays."""
    vds = np.concatenate([np.linspace(s["start"], s["stop"], _points(s)) for s in VDS])
    return {"temp": np.array(sorted(temps), dtype=float), "l_um": np.array(sorted(lengths), dtype=float),
            "w_um": np.array(sorted(widths), dtype=float), "vsb": np.array(VSB, dtype=float),
            "vds": np.round(vds, 6), "vgs": np.round(np.linspace(VGS["start"], VGS["stop"], _points(VGS)), 6)}


def sweep_corner(kit: Kit, corner: str, instances: list, temps: list, folder: Path) -> dict:
    """One ngspice process for the corner; the models load once. Returns the table's arrays."""
    ngspice.prepare(folder, kit)
    for stale in folder.glob("sweep_*.txt"):
        stale.unlink()
    deck = folder / f"lut_{corner}.sp"
    deck.write_text(render_deck(corner, instances, temps))
    stop = threading.Event()
    watch = threading.Thread(target=_tell_temperatures, args=(folder, corner, temps, stop), daemon=True)
    watch.start()
    try:
        ngspice.run(deck, kit, timeout=3600)
    finally:
        stop.set()
        watch.join()
    _say(f"lut: {corner} reading its {len(_runs(temps))} sweeps")
    grid = axes(sorted({i.l_um for i in instances}), sorted({i.w_um for i in instances}), temps)
    shape = tuple(len(axis) for axis in grid.values())
    models = sorted({instance.model for instance in instances})
    arrays = {f"{model}.{q}": np.full(shape, np.nan, dtype=np.float64 if q in DOUBLE else np.float32)
              for model in models for q in TABLE_QUANTITIES}
    offsets = np.cumsum([0] + [_points(s) for s in VDS])
    for run in _runs(temps):
        # Each sweep's text is read once and removed; a corner's would take about 1 GB.
        gate, drain, found = _read_sweep(folder / run["file"], instances, run["vds"])
        (folder / run["file"]).unlink()
        drain = drain + offsets[VDS.index(run["vds"])]
        t = list(grid["temp"]).index(run["temp"])
        b = VSB.index(run["vsb"])
        for instance, values in found.items():
            l = list(grid["l_um"]).index(instance.l_um)
            w = list(grid["w_um"]).index(instance.w_um)
            for quantity, column in values.items():
                arrays[f"{instance.model}.{quantity}"][t, l, w, b, drain, gate] = column
    for name, array in arrays.items():
        if not np.all(np.isfinite(array)):
            raise LutError(f"the {corner} sweep left {np.count_nonzero(~np.isfinite(array))} points of {name} unset "
                           "or not finite")
    arrays.update({f"axis.{name}": axis for name, axis in grid.items()})
    arrays["corner"] = np.array(corner)
    arrays["devices"] = np.array(models)
    return arrays


def _tell_temperatures(folder: Path, corner: str, temps: list, stop: threading.Event) -> None:
    """Each temperature of a corner's run as it starts, from the count of sweep files written so far.

    ngspice writes one file a sweep, all of one temperature before the next, and keeps them until it ends.
    """
    per_temp = len(VSB) * len(VDS)
    told = 0
    _say(f"lut: {corner} sweeping at {temps[0]:g} C")
    while not stop.wait(POLL_SECONDS):
        reached = min(len(list(folder.glob("sweep_*.txt"))) // per_temp, len(temps) - 1)
        while told < reached:
            told += 1
            _say(f"lut: {corner} sweeping at {temps[told]:g} C")


def _say(line: str) -> None:
    """One write a line, so that the workers' lines don't run into each other."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def _worker_signals() -> None:
    """Workers leave Ctrl-C to the parent, and stop their ngspice run when the parent terminates them."""
    def stop(signum, frame):
        # SystemExit ends the worker without a traceback, and subprocess.run kills ngspice on the way out.
        raise SystemExit(1)

    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, stop)


def _corner_job(kit_name: str, corner: str, instances: list, temps: list, folder: Path, partial: Path) -> Path:
    """Sweep one corner and write its table under a temporary name."""
    from .kit import get_kit
    _say(f"lut: {corner} started")
    arrays = sweep_corner(get_kit(kit_name), corner, instances, temps, folder)
    _say(f"lut: {corner} writing its table")
    with partial.open("wb") as handle:
        np.savez_compressed(handle, **arrays)
    return partial


def build(kit: Kit, devices: list, lengths: list, corners: list, temps: list, out: Path, jobs: int,
          widths: list = WIDTHS) -> list:
    """Sweep every corner into build/lut/CORNER.npz; the tables appear only when all are complete."""
    instances = plan(kit, devices, lengths, corners, temps, widths)
    out.mkdir(parents=True, exist_ok=True)
    partials = {corner: out / f".{corner}.npz.partial" for corner in corners}
    errors = []
    finished = []

    def report(corner, failed=False):
        finished.append(corner)
        _say(f"lut: {corner} {'failed' if failed else 'finished'} ({len(finished)} of {len(corners)} corners done)")

    pool = multiprocessing.get_context("fork").Pool(max(1, min(jobs, len(corners))), initializer=_worker_signals)
    try:
        running = {corner: pool.apply_async(_corner_job, (kit.name, corner, instances, temps, out / "runs" / corner,
                                                          partials[corner]),
                                            callback=lambda _, corner=corner: report(corner),
                                            error_callback=lambda _, corner=corner: report(corner, True))
                   for corner in corners}
        pool.close()
        for corner, job in running.items():
            try:
                job.get()
            except (ngspice.NgspiceError, LutError, KitError, OSError) as error:
                errors.append(f"{corner}: {error}")
        pool.join()
        if errors:
            raise LutError("; ".join(errors))
    except BaseException:
        # A stopped or failed sweep leaves neither tables nor its raw text, which grows to about 1 GB a corner.
        pool.terminate()
        pool.join()
        for partial in partials.values():
            partial.unlink(missing_ok=True)
        for corner in corners:
            for text in (out / "runs" / corner).glob("sweep_*.txt"):
                text.unlink(missing_ok=True)
        raise
    finals = []
    for corner, partial in partials.items():
        final = out / f"{corner}.npz"
        partial.replace(final)
        finals.append(final)
    return finals


def read(path) -> dict:
    """A table's arrays, every quantity of every device over the full grid."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"no table at {path}")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise LutError(f"cannot read {path}: {error}") from None
    needed = [f"axis.{name}" for name in AXES] + ["devices"]
    missing = [name for name in needed if name not in arrays]
    if missing:
        raise LutError(f"{path} lacks {', '.join(missing)}")
    shape = tuple(len(arrays[f"axis.{name}"]) for name in AXES)
    for model in arrays["devices"]:
        for quantity in TABLE_QUANTITIES:
            array = arrays.get(f"{model}.{quantity}")
            if array is None:
                raise LutError(f"{path} lacks {quantity} of {model}")
            if array.shape != shape:
                raise LutError(f"{path}: {quantity} of {model} has the shape {array.shape}, not {shape}")
    return arrays
