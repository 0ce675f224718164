"""The project's own layout checks, in KLayout Python on the built GDS."""
