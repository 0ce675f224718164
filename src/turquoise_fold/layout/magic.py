"""Magic Tcl for a drawn cell."""

from .geometry import PAINT_ORDER, Cell


def _um(value: int) -> str:
    return f"{value / 1000:.3f}um"


def _box(rect) -> str:
    return f"box {_um(rect.x1)} {_um(rect.y1)} {_um(rect.x2)} {_um(rect.y2)}"


def cell_tcl(cell: Cell, command: str) -> str:
    """Magic Tcl that draws the cell, saves it for the cells above it and writes its GDS.

    The cells that it holds must have been saved by their own scripts before this one runs.
    """
    # A saved copy from an earlier run would be loaded and painted over, so it goes first
    lines = [f"# {cell.name}, written by {command}", "drc off", f"file delete -force {cell.name}.mag",
             f"load {cell.name}", ""]
    if cell.instances:
        lines.append("# instances")
    for placement in cell.instances:
        lines += [f"box {_um(placement.x)} {_um(placement.y)} {_um(placement.x)} {_um(placement.y)}",
                  f"getcell {placement.cell.name}"]
    for layer in PAINT_ORDER:
        rects = [rect for rect in cell.rects if rect.layer == layer]
        if rects:
            lines.append(f"# {layer}")
        for rect in rects:
            lines += [_box(rect), f"paint {layer}"]
    lines += ["", "# ports and probes"]
    for label in sorted(cell.labels, key=lambda label: label.port):
        lines += [_box(label.rect), f"label {label.text} c {label.rect.layer}"]
        if label.port:
            lines.append(f"port make {label.port}")
    lines += ["", f"save {cell.name}", f"gds write {cell.name}.gds", "quit -noprompt", ""]
    return "\n".join(lines)
