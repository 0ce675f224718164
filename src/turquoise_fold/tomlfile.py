"""Reading the project's TOML inputs with one kind of error for each caller."""

import tomllib
from pathlib import Path


def read(path, what: str, error: type) -> dict:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"cannot read {what} {path}: {failure.strerror}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{what} {path} is not valid TOML: {failure}") from None
