"""The blocks that the command knows, each a package beside the others on the shared engines."""

from dataclasses import dataclass
from importlib import import_module
from pathlib import Path


class BlockError(ValueError):
    """A step of a block's own that could not be done, such as its model's fit or its datasheet."""


@dataclass(frozen=True)
class Block:
    """A block by the name that the command takes, with its top cell, after which its package and files are named."""
    name: str
    cell: str
    about: str

    def part(self, module: str):
        """One of the block's modules, imported when a step needs it."""
        return import_module(f"{__name__}.{self.cell}.{module}")

    @property
    def spec(self) -> Path:
        return Path("specs") / f"{self.cell}.toml"

    @property
    def sized(self) -> Path:
        """The design file that size writes, and that the other steps take unless told otherwise."""
        return Path("build/design") / f"{self.cell}.toml"

    @property
    def committed(self) -> Path:
        return Path("design") / f"{self.cell}.toml"

    @property
    def config(self) -> Path:
        """The block's sign-off configuration."""
        return Path("signoff") / f"{self.cell}.toml"


BLOCKS = {block.name: block for block in [
    Block("ota", "fc_ota", "the wide-swing folded-cascode OTA with slew clamps and its bias network"),
]}
