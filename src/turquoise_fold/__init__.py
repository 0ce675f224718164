"""gm/ID sizing, layout and characterisation of a folded-cascode OTA on SG13G2."""

__version__ = "0.1.0"
