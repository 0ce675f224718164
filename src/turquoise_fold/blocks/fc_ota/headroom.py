"""VDS - VDSAT of every device of the buffer at rest, from the schematic's operating points at each corner."""

from ...checks.gds import CheckError, Result
from .devices import HEADROOM_DEVICES, OFF_AT_REST, ORDER

# Q3/Q4 and Q9/Q10 are the devices that the cascode bias lines exist for; the rest keep saturation.
LIMITS = {name: (0.100 if name in HEADROOM_DEVICES else 0.050) for name in ORDER if name not in OFF_AT_REST}
NAMES = [f"{what}_{name.lower()}" for name in LIMITS for what in ("vds", "vdss")]


def headroom(figures: dict, name: str) -> float:
    """VDS - VDSAT of one device, as magnitudes, from the operating-point bench's figures."""
    try:
        return abs(figures[f"vds_{name.lower()}"]) - abs(figures[f"vdss_{name.lower()}"])
    except (KeyError, TypeError) as error:
        raise CheckError(f"the operating point gives no VDS or VDSAT of {name}: {error}") from None


def check_headroom(runs: dict) -> Result:
    """The least headroom of each device over the runs, keyed by (corner, temperature), against its limit."""
    result = Result("headroom", "fc_ota")
    if not runs:
        raise CheckError("no operating point to read")
    result.lines.append("on the schematic; the extracted netlist is flat and renumbered, so this report does not "
                        "run on it")
    result.lines.append(f"{len(runs)} operating points: "
                        + ", ".join(f"{corner} {temp:g} C" for corner, temp in sorted(runs)))
    for name, limit in LIMITS.items():
        values = {point: headroom(figures, name) for point, figures in runs.items()}
        point = min(values, key=lambda key: values[key])
        least = values[point]
        line = (f"{name:<5} least VDS - VDSAT {least * 1000:7.1f} mV at {point[0]} {point[1]:g} C, "
                f"limit {limit * 1000:.0f} mV")
        if least < limit:
            result.fail(f"{line}: below the limit")
        else:
            result.lines.append(line)
    return result
