"""Netlists rendered from a block's Jinja2 templates and written into a folder."""

import os
from pathlib import Path

import jinja2

# Where the sign-off configuration's schematics lie
CELLS_FOLDER = Path("build/cells")


def environment(package: str) -> jinja2.Environment:
    """The templates of a block's package, which may import the shared macros of units.j2."""
    environment = jinja2.Environment(
        loader=jinja2.ChoiceLoader([jinja2.PackageLoader(package, "templates"),
                                    jinja2.PackageLoader("turquoise_fold", "templates")]),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["um"] = lambda value: f"{value:g}u"
    return environment


def write(texts: dict, out: Path) -> list:
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = out / name
        # A name of this process's own, since test workers render the same cells at once
        temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
        paths.append(path)
    return paths

