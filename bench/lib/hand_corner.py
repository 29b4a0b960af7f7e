"""A block bench's hand run: its corner at either wire load and its figures file, kept apart from the table
generator so the tables' fingerprint stays put."""

import re
from pathlib import Path

from lib import tables
from lib.common import BenchError

WIRE_PARAM = re.compile(r"(?m)^(\.param .*\bwire=)1$")


def corner_at(name, folder, wire=1.0):
    """tables.corner_from_table with the wire-load factor of its header set to `wire`."""
    wire = float(wire)
    if not wire > 0:
        raise BenchError(f"the wire-load factor must be positive, not {wire:g}")
    corner = tables.corner_from_table(name, folder)
    text = corner.header.read_text()
    text, count = WIRE_PARAM.subn(rf"\g<1>{wire:g}", text)
    if count != 1:
        raise BenchError(f"{corner.header} holds {count} wire parameters, expected one")
    corner.header.write_text(text)
    corner.wire = wire
    return corner


def write_figures(folder, figures, digits=6):
    """The figures as `name = value` lines, printed and written to the run folder's figures.txt."""
    lines = [f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in figures.items()]
    text = "\n".join(lines) + "\n"
    (Path(folder) / "figures.txt").write_text(text)
    print(text, end="")
