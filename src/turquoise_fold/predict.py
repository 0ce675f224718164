"""Predicted figures judged against simulated ones, and the benches' decks and printed figures."""

import math
import re
from dataclasses import dataclass

from . import ngspice
from .lut import CORNERS


class PredictionMiss(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    predicted: float | None
    simulated: float | None
    kind: str          # "db", "relative", "volts", "degrees" or "points" of a percentage
    tolerance: float
    miss: str = ""

    def judge(self) -> "Row":
        values = (self.predicted, self.simulated)
        if any(value is None for value in values):
            self.miss = "no value" if self.simulated is None else "no prediction"
        elif any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                 for value in values):
            self.miss = "not a finite number"
        elif self.kind == "relative":
            if self.simulated == 0 or abs(self.predicted - self.simulated) / abs(self.simulated) > self.tolerance:
                self.miss = f"off by more than {self.tolerance:.0%}"
        elif abs(self.predicted - self.simulated) > self.tolerance:
            unit = {"db": "dB", "volts": "V", "degrees": "deg", "points": "points"}[self.kind]
            self.miss = f"off by more than {self.tolerance:g} {unit}"
        return self

    def line(self) -> str:
        def shown(value):
            return f"{value:12.4g}" if isinstance(value, (int, float)) and not isinstance(value, bool) else f"{str(value):>12}"
        return f"{self.name:<14}{shown(self.predicted)}{shown(self.simulated)}  {self.miss or 'ok'}"


def parse_figures(log: str, names: list) -> dict:
    """The last "name = value" of each name; a value that is not a number stays text."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if matches:
            try:
                found[name] = float(matches[-1])
            except ValueError:
                found[name] = matches[-1]
    return found


def bench_deck(text: str, cells: list, corner: str, temp: float, parameters: dict | None = None) -> str:
    """A bench with its own model and cell lines replaced by the run's, and parameters of its .param lines set."""
    mos, res = CORNERS[corner]
    lines = text.splitlines()
    kept = [line for line in lines[1:] if not re.match(r"\s*\.(lib|include|inc)\b", line, re.I)]
    for name, value in (parameters or {}).items():
        found = [index for index, line in enumerate(kept)
                 if re.match(r"\s*\.param\b", line, re.I) and re.search(rf"\b{name}=\S+", line)]
        if len(found) != 1:
            raise ngspice.NgspiceError(f"the bench has {len(found)} .param lines that set {name}, not one")
        kept[found[0]] = re.sub(rf"\b{name}=\S+", f"{name}={value}", kept[found[0]])
    head = [lines[0], f".lib cornerMOShv.lib {mos}", f".lib cornerRES.lib {res}"]
    head += [f".include {cell}" for cell in cells]
    head.append(f".temp {temp:g}")
    return "\n".join(head + kept) + "\n"

