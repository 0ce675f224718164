"""A block's views for its users: an xschem symbol, a LEF abstract and the schematic netlist they point to."""

import re
import subprocess
from pathlib import Path

# The block whose views are written when a caller names none
CELL = "fc_ota"
COMMAND = "turquoise-fold views ota"

LEF_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}

# The level above routes over the block on Metal4 and up; Metal1 to Metal3 are the block's own
BLOCKED = ["Metal1", "Metal2", "Metal3"]
OPEN = ["Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GRID_UM = 0.005


class ViewError(ValueError):
    pass


def subckt_ports(text: str, cell: str = CELL, pins: list | None = None) -> list:
    """The port order of a cell's .subckt line, which must hold the block's pins where they are given."""
    found = [line.split()[2:] for line in text.splitlines()
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(found) != 1:
        raise ViewError(f"{len(found)} .subckt lines of {cell}, not one")
    ports = [port for port in found[0] if "=" not in port]
    if pins is not None and sorted(ports) != sorted(pins):
        raise ViewError(f"the .subckt of {cell} has the ports {' '.join(ports)}, not the block's {' '.join(pins)}")
    return ports


def symbol(ports: list, source: str, places: dict, leads: dict, cell: str = CELL, command: str = COMMAND) -> str:
    """An xschem symbol of type subcircuit whose format string gives the pins in the .subckt's order.

    places holds where each pin leaves the symbol's triangle, in xschem units with y downwards, and its direction;
    leads holds the end of each pin's lead on the triangle's edge.
    """
    pins = " ".join(f"@@{port}" for port in ports)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2",
        f"* {cell}, written by {command} from {source}",
        "}",
        "G {}",
        "K {type=subcircuit",
        f'format="@name {pins} @model"',
        f'template="name=x1 model={cell}"',
        # xschem finds the netlist beside the symbol on its library path and writes its whole path
        f'spice_sym_def="tcleval(.include [abs_sym_path {cell}.spice])"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        "L 4 -60 -60 -60 60 {}",
        "L 4 -60 -60 60 0 {}",
        "L 4 -60 60 60 0 {}",
    ]
    for port in ports:
        (x, y, _), (end_x, end_y) = places[port], leads[port]
        lines.append(f"L 7 {x} {y} {end_x} {end_y} {{}}")
    for port in ports:
        x, y, direction = places[port]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={direction}}}")
    lines += [
        "T {+} -55 -37.5 0 0 0.2 0.2 {}",
        "T {-} -55 22.5 0 0 0.2 0.2 {}",
        "T {@symname} -45 -6 0 0 0.2 0.2 {}",
        "T {@name} 25 -45 0 0 0.2 0.2 {}",
    ]
    for port in ports:
        x, y, _ = places[port]
        lines.append(f"T {{{port}}} {x + 4} {y - 14} 0 0 0.12 0.12 {{}}")
    return "\n".join(lines) + "\n"


def netlist_view(cells: dict, source: str, cell: str = CELL, command: str = COMMAND) -> str:
    """The block's schematic netlist, its six cells in one file, for the symbol's .include."""
    head = f"* {cell}, written by {command} from {source}: the schematic netlists of its cells\n"
    return head + "\n".join(cells[name].rstrip("\n") + "\n" for name in cells)


def instance_nets(text: str, cell: str = CELL) -> list:
    """The nets of the one instance line that calls a cell in a netlist, in their order."""
    found = [line.split()[1:-1] for line in text.splitlines()
             if line[:1].lower() == "x" and line.split()[-1] == cell]
    if len(found) != 1:
        raise ViewError(f"{len(found)} instance lines of {cell} in the netlist, not one")
    return found[0]


def gds_outline(gds: Path) -> tuple:
    """The bounding box of the GDS's top cell over every layer, in um."""
    import klayout.db as db

    if not gds.is_file():
        raise ViewError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ViewError(f"{gds} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise ViewError(f"{gds} holds no single top cell with shapes")
    box = tops[0].dbbox()
    return tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))


def lef_script(gds: Path, out: Path, outline: tuple, cell: str = CELL, command: str = COMMAND) -> str:
    """Magic Tcl that writes the LEF of the top cell with Metal1 to Metal3 blocked over the whole cell.

    Magic's -hide writes one obstruction a layer over the extent of that layer's shapes, with the pins cut
    out at their spacing. Obstruction types painted over the cell's box, Metal2's only along its right edge
    so that the pins' windows stay, stretch those extents to the whole cell. They are painted in Magic's copy
    only, and no GDS is written. The box is the GDS's outline, not Magic's: the thick-oxide marker grows
    past the layers that Magic holds, and LEF's SIZE must cover it too.
    """
    x1, y1, x2, y2 = outline
    return "\n".join([
        f"# The LEF of {cell}, written by {command}",
        "gds readonly false",
        f"gds read {gds}",
        f"load {cell}",
        f"box values {x1:g}um {y1:g}um {x2:g}um {y2:g}um",
        "lassign [box values] x1 y1 x2 y2",
        "tech unlock obsm1",
        "tech unlock obsm2",
        "tech unlock obsm3",
        "paint obsm1",
        "paint obsm3",
        "box values [expr {$x2 - ($x2 - $x1) / 100.0}] $y1 $x2 $y2",
        "paint obsm2",
        f"lef write {out} -hide",
        "quit -noprompt",
    ]) + "\n"


def finish_lef(text: str, source: str, directions: dict, cell: str = CELL, command: str = COMMAND) -> str:
    """Magic's LEF with a first line that names its writer and a direction for each pin.

    Magic writes NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and OpenROAD warns about, so it is dropped.
    """
    lines = [f"# {cell}, written by {command} with Magic's lef write from {source}"]
    named = set()
    for line in text.splitlines():
        if line.strip() == "NOWIREEXTENSIONATPIN ON ;":
            continue
        lines.append(line)
        match = re.match(r"^\s*PIN\s+(\S+)\s*$", line)
        if match:
            name = match.group(1)
            if name not in directions:
                raise ViewError(f"the LEF has a pin {name}, which the symbol does not")
            lines.append(f"    DIRECTION {LEF_DIRECTIONS[directions[name]]} ;")
            named.add(name)
    if named != set(directions):
        raise ViewError(f"the LEF's pins are {' '.join(sorted(named))}, not {' '.join(sorted(directions))}")
    return "\n".join(lines) + "\n"


def read_lef(text: str) -> dict:
    """The macro's class, size, pins by layer and obstructions by layer; anything unread is an error."""
    macro = re.search(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S)
    if macro is None:
        raise ViewError("the LEF holds no complete MACRO")
    body = macro.group(2)
    found = {"name": macro.group(1), "class": None, "origin": None, "size": None, "pins": {}, "obs": {}}
    section, pin, layer = None, None, None
    for number, line in enumerate(body.splitlines(), start=1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "CLASS":
            found["class"] = words[1]
        elif key == "ORIGIN":
            found["origin"] = (float(words[1]), float(words[2]))
        elif key == "SIZE":
            found["size"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            section, pin = "pin", words[1]
            found["pins"][pin] = {}
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER":
            layer = words[1]
            target = found["pins"][pin] if section == "pin" else found["obs"] if section == "obs" else None
            if target is None:
                raise ViewError(f"the LEF's macro has a LAYER outside a pin or OBS at its line {number}")
            target.setdefault(layer, [])
        elif key == "RECT":
            try:
                rect = tuple(float(value) for value in words[1:5])
            except ValueError:
                raise ViewError(f"the LEF's macro has a RECT that can't be read at its line {number}") from None
            if len(rect) != 4 or layer is None or section not in ("pin", "obs"):
                raise ViewError(f"the LEF's macro has a RECT that can't be read at its line {number}")
            (found["pins"][pin] if section == "pin" else found["obs"])[layer].append(rect)
        elif key == "END" and len(words) > 1 and words[1] == pin:
            section, layer = None, None
        elif key in ("FOREIGN", "USE", "DIRECTION", "PORT", "END", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
                     "SYMMETRY", "SHAPE"):
            continue
        else:
            raise ViewError(f"the LEF's macro has a line that can't be read at its line {number}: {line.strip()}")
    for key in ("class", "origin", "size"):
        if found[key] is None:
            raise ViewError(f"the LEF's macro gives no {key.upper()}")
    return found


def lef_problems(text: str, ports: list, cell: str = CELL) -> list:
    """What keeps a LEF from serving the level above: an empty list passes."""
    lef = read_lef(text)
    problems = []
    if lef["name"] != cell:
        problems.append(f"the macro is {lef['name']}, not {cell}")
    if lef["class"] != "BLOCK":
        problems.append(f"the macro is of CLASS {lef['class']}, not BLOCK")
    if sorted(lef["pins"]) != sorted(ports):
        problems.append(f"the pins are {' '.join(sorted(lef['pins']))}, not {' '.join(sorted(ports))}")
    x1, y1 = round(-lef["origin"][0], 3), round(-lef["origin"][1], 3)
    x2, y2 = round(x1 + lef["size"][0], 3), round(y1 + lef["size"][1], 3)
    for name, layers in sorted(lef["pins"].items()):
        if set(layers) != {"Metal2"}:
            problems.append(f"the pin {name} is on {' '.join(sorted(layers))}, not on Metal2 alone")
        elif not any(abs(rect[0] - x1) < GRID_UM / 2 for rect in layers["Metal2"]):
            problems.append(f"the pin {name} does not reach the macro's left edge")
    for layer in OPEN:
        if lef["obs"].get(layer):
            problems.append(f"{len(lef['obs'][layer])} obstructions on {layer}, which the level above routes over")
    for layer in BLOCKED:
        rects = lef["obs"].get(layer, [])
        if not rects:
            problems.append(f"no obstruction on {layer}")
            continue
        if layer != "Metal2" and (x1, y1, x2, y2) not in [tuple(round(v, 3) for v in rect) for rect in rects]:
            problems.append(f"the obstruction on {layer} does not cover the whole macro")
    return problems


def outline_problems(text: str, outline: tuple) -> list:
    """Each side of the layout's outline that lies outside the LEF's SIZE; an empty list passes."""
    lef = read_lef(text)
    x1, y1 = -lef["origin"][0], -lef["origin"][1]
    macro = (x1, y1, x1 + lef["size"][0], y1 + lef["size"][1])
    problems = []
    for side, index, sense in (("left", 0, -1), ("bottom", 1, -1), ("right", 2, 1), ("top", 3, 1)):
        past = round(sense * (outline[index] - macro[index]), 3)
        if past > GRID_UM / 2:
            problems.append(f"the layout's {side} edge lies {past:.3f} um outside the LEF's SIZE")
    return problems


def magic_lef(gds: Path, out: Path, magicrc: Path, timeout: int = 600, cell: str = CELL,
              command: str = COMMAND) -> str:
    """Run Magic's lef write on a GDS and return the raw LEF."""
    out.parent.mkdir(parents=True, exist_ok=True)
    raw, script, log = (out.parent / f"lef_write.{suffix}" for suffix in ("lef", "tcl", "log"))
    raw.unlink(missing_ok=True)
    script.write_text(lef_script(gds.resolve(), raw.resolve(), gds_outline(gds), cell, command))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                              cwd=out.parent, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ViewError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ViewError(f"Magic did not write the LEF within {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    # Magic exits 0 even when a command fails, so the LEF itself is the proof
    if not raw.is_file() or raw.stat().st_size == 0:
        raise ViewError(f"Magic wrote no LEF; see {log}")
    return raw.read_text()
