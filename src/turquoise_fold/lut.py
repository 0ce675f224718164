"""Device tables: gm/ID, ID/W, gm/gds, fT, VDSAT and capacitances over bias, L and temperature."""

import math
import re
from concurrent.futures import ProcessPoolExecutor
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
WIDTH_UM = 5.0
VGS = {"start": 0.0, "stop": 3.3, "step": 0.05}
VDS = {"start": 0.1, "stop": 3.3, "step": 0.1}
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0)
# PSP reports the overlap and junction capacitances apart from the intrinsic ones.
QUANTITIES = ["ids", "gm", "gmb", "gds", "vth", "vdss", "cgg", "cgs", "cgd", "cgdol", "cjd"]
COLUMNS = ["device", "l_um", "temp", "vgs", "vds", "vsb", "id_w", "gm_id", "gm_gds", "ft", "vth", "vdsat",
           "gmb_gm", "cgg_w", "cgs_w", "cgd_w", "cgdol_w", "cjd_w"]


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

    @property
    def drain(self):
        return "d" if self.polarity == "n" else "dp"

    @property
    def gate(self):
        return "g" if self.polarity == "n" else "gp"

    @property
    def bulk(self):
        return "b" if self.polarity == "n" else "bp"


def plan(kit: Kit, devices: list, lengths: list, corners: list, temps: list) -> list:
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
            tag = f"{kind.polarity.upper()}{len(instances)}"
            instances.append(Instance(tag, model, kind.polarity, length))
    for temp in temps:
        if not -55 <= temp <= 150:
            raise LutError(f"temperature {temp} C is outside the models' range of -55 to 150 C")
    return instances


def render_deck(corner: str, instances: list, temps: list) -> str:
    mos, res = CORNERS[corner]
    runs = [{"temp": temp, "vsb": vsb, "file": f"sweep_{t}_{b}.txt"}
            for t, temp in enumerate(temps) for b, vsb in enumerate(VSB)]
    environment = jinja2.Environment(loader=jinja2.PackageLoader("turquoise_fold", "templates"),
                                     undefined=jinja2.StrictUndefined)
    return environment.get_template("lut.sp.j2").render(
        corner=corner, mos=mos, res=res, devices=instances, width_um=WIDTH_UM, quantities=QUANTITIES,
        runs=runs, vgs=VGS, vds=VDS)


def _read_sweep(path: Path, instances: list, temp: float, vsb: float) -> pd.DataFrame:
    if not path.is_file():
        raise LutError(f"ngspice wrote no {path.name}")
    with path.open() as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LutError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.shape[1] != len(header):
        raise LutError(f"{path.name} has {data.shape[1]} columns under {len(header)} names")
    expected = round((VGS["stop"] - VGS["start"]) / VGS["step"] + 1) * round((VDS["stop"] - VDS["start"]) / VDS["step"] + 1)
    if data.shape[0] != expected:
        raise LutError(f"{path.name} has {data.shape[0]} points, not {expected}")
    if not np.all(np.isfinite(data)):
        raise LutError(f"{path.name} holds a value that is not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    wanted = ["v(g)", "v(d)"] + [f"@n.x{i.name.lower()}.n{i.model}[{q}]" for i in instances for q in QUANTITIES]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise LutError(f"{path.name} lacks {', '.join(missing[:3])}")
    frames = []
    for instance in instances:
        def value(quantity):
            return columns[f"@n.x{instance.name.lower()}.n{instance.model}[{quantity}]"]
        ids, gm, gds, cgg = np.abs(value("ids")), np.abs(value("gm")), np.abs(value("gds")), np.abs(value("cgg"))
        with np.errstate(divide="ignore", invalid="ignore"):
            frame = pd.DataFrame({
                "device": instance.model,
                "l_um": instance.l_um,
                "temp": temp,
                "vgs": np.round(columns["v(g)"], 6),
                "vds": np.round(columns["v(d)"], 6),
                "vsb": vsb,
                "id_w": ids / WIDTH_UM,
                "gm_id": gm / ids,
                "gm_gds": gm / gds,
                "ft": gm / (2 * math.pi * cgg),
                "vth": np.abs(value("vth")),
                "vdsat": np.abs(value("vdss")),
                "gmb_gm": np.abs(value("gmb")) / gm,
                "cgg_w": cgg / WIDTH_UM,
                "cgs_w": np.abs(value("cgs")) / WIDTH_UM,
                "cgd_w": np.abs(value("cgd")) / WIDTH_UM,
                "cgdol_w": np.abs(value("cgdol")) / WIDTH_UM,
                "cjd_w": np.abs(value("cjd")) / WIDTH_UM,
            })
        frames.append(frame)
    return pd.concat(frames, ignore_index=True)


def sweep_corner(kit: Kit, corner: str, instances: list, temps: list, folder: Path) -> pd.DataFrame:
    """One ngspice process for the corner; the models load once."""
    ngspice.prepare(folder, kit)
    deck = folder / f"lut_{corner}.sp"
    deck.write_text(render_deck(corner, instances, temps))
    ngspice.run(deck, kit, timeout=1200)
    frames = [_read_sweep(folder / f"sweep_{t}_{b}.txt", instances, temp, vsb)
              for t, temp in enumerate(temps) for b, vsb in enumerate(VSB)]
    table = pd.concat(frames, ignore_index=True)
    table["corner"] = corner
    return table[["corner"] + COLUMNS]


def _corner_job(kit_name: str, corner: str, instances: list, temps: list, folder: Path, partial: Path) -> Path:
    """Sweep one corner and write its table under a temporary name."""
    from .kit import get_kit
    table = sweep_corner(get_kit(kit_name), corner, instances, temps, folder)
    table.to_csv(partial, index=False, float_format="%.6e",
                 compression={"method": "gzip", "compresslevel": 1})
    return partial


def build(kit: Kit, devices: list, lengths: list, corners: list, temps: list, out: Path, jobs: int) -> list:
    """Sweep every corner into build/lut/CORNER.csv.gz; the tables appear only when all are complete."""
    instances = plan(kit, devices, lengths, corners, temps)
    out.mkdir(parents=True, exist_ok=True)
    partials = {corner: out / f".{corner}.csv.gz.partial" for corner in corners}
    errors = []
    try:
        with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
            futures = {corner: pool.submit(_corner_job, kit.name, corner, instances, temps,
                                           out / "runs" / corner, partials[corner])
                       for corner in corners}
            for corner, future in futures.items():
                try:
                    future.result()
                except (ngspice.NgspiceError, LutError, KitError, OSError) as error:
                    errors.append(f"{corner}: {error}")
        if errors:
            raise LutError("; ".join(errors))
    except BaseException:
        for partial in partials.values():
            partial.unlink(missing_ok=True)
        raise
    finals = []
    for corner, partial in partials.items():
        final = out / f"{corner}.csv.gz"
        partial.replace(final)
        finals.append(final)
    return finals


def read(path) -> pd.DataFrame:
    path = Path(path)
    if not path.is_file():
        raise LutError(f"no table at {path}")
    try:
        table = pd.read_csv(path)
    except (OSError, ValueError, EOFError) as error:
        raise LutError(f"cannot read {path}: {error}") from None
    missing = set(COLUMNS) - set(table.columns)
    if missing:
        raise LutError(f"{path} lacks the columns {', '.join(sorted(missing))}")
    return table


def corner_of(path: Path) -> str:
    match = re.fullmatch(r"(\w+)\.csv\.gz", path.name)
    if not match:
        raise LutError(f"{path} is not named CORNER.csv.gz")
    return match.group(1)
