"""Batch ngspice runs, one thread each, in a run folder of their own."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .kit import Kit

ERROR = re.compile(r"^\s*(error|Error|ERROR)\b|could not find|unknown subckt|no such vector|singular matrix", re.M)


class NgspiceError(RuntimeError):
    pass


def prepare(folder: Path, kit: Kit) -> Path:
    """A run folder with the kit's .spiceinit beside the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.root / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def environment(kit: Kit) -> dict:
    """The caller's environment with the kit forced, whatever PDK it held."""
    env = dict(os.environ)
    env["PDK"] = kit.name
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck: Path, kit: Kit, timeout: int = 600, strict: bool = True) -> str:
    """Run a deck in its own folder and return its log.

    A strict run fails on any error line. A bench runs with strict off, because a failed
    measure there shows up as a missing figure, which its caller counts as a miss.
    """
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment(kit),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice did not finish {deck} within {timeout} s") from None
    log = done.stdout + done.stderr
    (deck.parent / f"{deck.stem}.log").write_text(log)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode} on {deck}: {_first_error(log)}")
    match = ERROR.search(log)
    if match and strict:
        raise NgspiceError(f"ngspice reported an error on {deck}: {_first_error(log)}")
    return log


def _first_error(log: str) -> str:
    for line in log.splitlines():
        if ERROR.search(line):
            return line.strip()
    lines = [line for line in log.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no output"


NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk]?)$", re.I)
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text: str) -> float:
    """A SPICE number with its scale suffix; anything else is nan, for the caller to refuse."""
    match = NUMBER.match(text.strip())
    return float(match.group(1)) * SCALE[match.group(2).lower()] if match else math.nan
