"""The stated hold, noise and leakage values of a cell, read from the [[spec]] rows of signoff/ibkeep.toml."""

import math
from dataclasses import dataclass

from .spice import SimulationError, read_tables

# row name pattern, bench figure, and the bound a row must give
KINDS = {"hold": ("hold_{cell}_ms", "hold_{cell}.hold_ms", "min"),
         "hold_hot": ("hold_{cell}_hot_ms", "hold_{cell}.hold_ms", "min"),
         "ung": ("ung_{cell}_v", "noise_{cell}.ung_v", "min"),
         "leak_low": ("leak_{cell}_low_nw", "leak_{cell}.low_nw", "max"),
         "leak_high": ("leak_{cell}_high_nw", "leak_{cell}.high_nw", "max")}


@dataclass(frozen=True)
class Row:
    name: str
    bound: float
    corners: tuple
    noise: float = None
    temp: float = None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"{where}: {value!r} is not a number")
    return float(value)


def read_rows(path, cell):
    """{kind: Row} for every kind of KINDS that the configuration states for the cell."""
    rows = read_tables(path, "spec")

    found = {}
    for kind, (name_pattern, figure_pattern, bound) in KINDS.items():
        name = name_pattern.format(cell=cell)
        matches = [row for row in rows if row.get("name") == name]
        if not matches:
            continue
        if len(matches) > 1:
            raise SimulationError(f"{path}: spec row {name} is given {len(matches)} times")
        row = matches[0]
        where = f"{path}: spec row {name}"
        if row.get("figure") != figure_pattern.format(cell=cell):
            raise SimulationError(f"{where} has figure {row.get('figure')!r}, not "
                                  f"{figure_pattern.format(cell=cell)!r}")
        if bound not in row or ({"min", "max"} - {bound}) & row.keys():
            raise SimulationError(f"{where} must give {bound} alone")
        at = row.get("at", {})
        if not isinstance(at, dict):
            raise SimulationError(f"{where}: at must be a table")
        for key, value in at.items():
            if isinstance(value, list):
                raise SimulationError(f"{where}: at.{key} must be one value, as the datasheet quotes one")
        corners = row.get("corners")
        if corners is not None and (not isinstance(corners, list) or not all(isinstance(c, str) for c in corners)):
            raise SimulationError(f"{where}: corners must be a list of names")
        found[kind] = Row(name, number(row[bound], where), tuple(corners) if corners else (),
                          number(at["noise"], where) if "noise" in at else None,
                          number(at["temp"], where) if "temp" in at else None)
    for kind in ("hold", "hold_hot"):
        if kind in found and found[kind].noise is None:
            raise SimulationError(f"{path}: spec row {found[kind].name} states no noise level (at.noise)")
    return found
